# ORFS design config of the test block (issue 6). Used by block.mk with
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this> WORK_HOME=build/block/orfs
# KR_ROOT (the repository) and KR_CASE (the generated block folder) come from block.mk.
export DESIGN_NAME     = kr_block
export DESIGN_NICKNAME = kr_block
export PLATFORM        = sky130hd

export VERILOG_FILES = $(KR_CASE)/kr_block.v
export SDC_FILE      = $(KR_CASE)/kr_block.sdc

# the keeperroute library: committed LEF and tt Liberty, GDS built from source (build/gds)
export ADDITIONAL_LEFS = $(sort $(wildcard $(KR_ROOT)/lib/lef/*.lef))
export ADDITIONAL_LIBS = $(KR_ROOT)/lib/liberty/kr_hd__tt_027C_1v80.lib
export ADDITIONAL_GDS  = $(foreach c,$(KR_CELLS),$(KR_ROOT)/build/gds/$(c).gds)

# keep the combinational kr cells (remove_buffers); flip-flops stay touchable for CTS
export PRE_FLOORPLAN_TCL = $(KR_CASE)/dont_touch.tcl

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4
export TNS_END_PERCENT  = 100
export EQUIVALENCE_CHECK = 0
export SKIP_LAST_GASP   = 1
