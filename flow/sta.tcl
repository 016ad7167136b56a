# OpenSTA (sta -no_init -exit flow/sta.tcl): the routed jw_key_bank at every Liberty corner
# (one OpenSTA corner per Liberty file), each on the OpenRCX extraction that flow/extraction.tcl
# (specification section 8) pairs with it, with the SDC's derates.
# Env: STA_LIBS (space-separated Liberty files), NETLIST, SPEF_DIR (flow/rcx.tcl's
#      jw_key_bank_<corner>.spef), JW_ROOT, STA_OUT (the clock period is the SDC's).
source $::env(JW_ROOT)/flow/extraction.tcl
set corners {}
foreach lib $::env(STA_LIBS) { lappend corners [file rootname [file tail $lib]] }
define_corners {*}$corners
foreach lib $::env(STA_LIBS) c $corners { read_liberty -corner $c $lib }
read_verilog $::env(NETLIST)
link_design jw_key_bank
read_sdc $::env(JW_ROOT)/flow/key_bank.sdc
# a corner without its own extraction is an error, never timed on another corner's parasitics
foreach c $corners {
    if {![dict exists $jw_extraction $c]} {
        puts "ERROR: flow/extraction.tcl pairs no extraction corner with $c"
        exit 1
    }
    set spef $::env(SPEF_DIR)/jw_key_bank_$c.spef
    if {![file exists $spef]} {
        puts "ERROR: no SPEF $spef (flow/rcx.tcl extracts one per corner)"
        exit 1
    }
    read_spef -corner $c $spef
}
set_propagated_clock [all_clocks]

# max slew or max capacitance violators of one corner, reported to the log and counted
# (sta::max_*_violation_count count the pins that violate at any corner)
proc violators {corner check} {
    with_output_to_variable text "report_check_types -corner $corner -$check -violators"
    puts $text
    return [regexp -all -line {\(VIOLATED\)\s*$} $text]
}

set flop_d [all_registers -edge_triggered -data_pins]
set total(max_slew) 0
set total(max_capacitance) 0
set out [open $::env(STA_OUT) w]
puts $out "corner setup_wns_ns hold_wns_ns setup_tns_ns max_slew_viol max_cap_viol flop_setup_wns_ns"
foreach c $corners {
    puts "=== corner $c"
    report_checks -corner $c -path_delay max -fields {slew cap fanout} -digits 3
    report_checks -corner $c -path_delay min -digits 3
    # Edge-triggered endpoints alone: the seal latch borrows time and reports slack 0, so
    # the period the block closes at follows from the flops' setup slack.
    set flop_wns 1e9
    foreach path [find_timing_paths -path_delay max -corner $c -to $flop_d] {
        set flop_wns [expr {min($flop_wns, [get_property $path slack])}]
    }
    foreach check {max_slew max_capacitance} {
        set n($check) [violators $c $check]
        incr total($check) $n($check)
    }
    puts $out [format "%s %.3f %.3f %.3f %d %d %.3f" $c \
        [worst_slack -corner $c -max] [worst_slack -corner $c -min] \
        [total_negative_slack -corner $c -max] $n(max_slew) $n(max_capacitance) $flop_wns]
}
close $out
# the counts read from the reports against OpenSTA's own count over all corners: a report
# whose form no longer matches the reading would otherwise count 0
foreach {check any} [list max_slew [sta::max_slew_violation_count] \
                         max_capacitance [sta::max_capacitance_violation_count]] {
    if {($any > 0) != ($total($check) > 0)} {
        puts "ERROR: $check: $any pins violate at some corner, the per-corner reports count $total($check)"
        exit 1
    }
}
exit 0
