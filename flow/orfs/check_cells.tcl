# POST_DETAIL_PLACE / POST_CTS / PRE_FINAL_REPORT hook: only jolt-warden cells, the
# double-height cells on VSS-VDD-VSS rails (flow/common.tcl), tamper clocks unbuffered.
source $::env(JW_ORFS)/jw_checks.tcl
jw_check_only_jw_cells
if {[jw_check_double_height [ord::get_db_block]] != 0} { jw_fail "double-height cells on wrong rails" }
jw_check_tamper_clocks
