# ORFS hook (PRE_FLOORPLAN_TCL, POST_PDN_TCL): the combinational kr cells of the block are
# dont_touch, so that remove_buffers and the resizer keep them (list: KR_CASE/dont_touch.tcl).
source [file join $::env(KR_CASE) dont_touch.tcl]
set_dont_touch [get_cells $kr_keep]
