# ORFS hook (PRE_PDN_TCL): global_connect skips dont_touch instances (ODB-0383), which would
# leave the kept cells without VPWR/VGND/VPB/VNB: lift dont_touch while the PDN connects them.
source [file join $::env(KR_CASE) dont_touch.tcl]
unset_dont_touch [get_cells $kr_keep]
