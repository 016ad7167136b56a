# POST_PDN_TCL: every Metal4 strap (and so every via stack down to the Metal1 rails) must lie
# in a cell-free channel made by pdn.tcl (flow/block.tcl runs the same check).
source $::env(JW_ORFS)/jw_checks.tcl
jw_check_strap_channels [ord::get_db_block]
