# OpenRCX (openroad -no_init -exit flow/rcx.tcl): the routed jw_key_bank extracted for one
# Liberty corner, with the kit's rules of the extraction corner that flow/extraction.tcl
# (specification section 8) pairs with it.
# Env: ODB (routed block), CORNER (Liberty corner: the file name without .lib), OUT (writes
#      OUT/jw_key_bank_<CORNER>.spef, the file flow/sta.tcl reads for that corner), PDK_ROOT,
#      JW_ROOT.
source [file dirname [info script]]/common.tcl
source $jw_root/flow/extraction.tcl
set corner $::env(CORNER)
if {![dict exists $jw_extraction $corner]} {
    jw_fail "flow/extraction.tcl pairs no extraction corner with the Liberty corner $corner"
}
lassign [dict get $jw_extraction $corner] ext rules
set rules_file $pdk_root/ihp-sg13g2/libs.tech/librelane/openrcx/$rules
if {![file exists $rules_file]} { jw_fail "no OpenRCX rules file $rules_file" }
read_db $::env(ODB)
define_process_corner -ext_model_index 0 $ext
extract_parasitics -ext_model_file $rules_file
set spef $::env(OUT)/jw_key_bank_$corner.spef
write_spef $spef
puts "rcx: $corner extracted with $ext ($rules): $spef"
