# OpenSTA (sta -no_init -exit flow/sta.tcl): the routed jw_key_bank at every Liberty corner
# (one OpenSTA corner per Liberty file).
# Env: STA_LIBS (space-separated Liberty files), NETLIST, SPEF, JW_ROOT, STA_OUT (the clock period is the SDC's).
set corners {}
foreach lib $::env(STA_LIBS) { lappend corners [file rootname [file tail $lib]] }
define_corners {*}$corners
foreach lib $::env(STA_LIBS) c $corners { read_liberty -corner $c $lib }
read_verilog $::env(NETLIST)
link_design jw_key_bank
read_sdc $::env(JW_ROOT)/flow/key_bank.sdc
# block.tcl writes one SPEF per corner (<name>_<corner>.spef) when it ran with several corners
set spef_root [file rootname $::env(SPEF)]
foreach c $corners {
    if {[file exists ${spef_root}_$c.spef]} {
        read_spef -corner $c ${spef_root}_$c.spef
    } else {
        read_spef -corner $c $::env(SPEF)
    }
}
set_propagated_clock [all_clocks]

set flop_d [all_registers -edge_triggered -data_pins]
set out [open $::env(STA_OUT) w]
puts $out "corner setup_wns_ns hold_wns_ns setup_tns_ns max_slew_viol max_cap_viol flop_setup_wns_ns"
foreach c $corners {
    puts "=== corner $c"
    report_checks -corner $c -path_delay max -fields {slew cap fanout} -digits 3
    report_checks -corner $c -path_delay min -digits 3
    report_check_types -corner $c -max_slew -max_capacitance -violators
    # Edge-triggered endpoints alone: the seal latch borrows time and reports slack 0, so
    # the period the block closes at follows from the flops' setup slack.
    set flop_wns 1e9
    foreach path [find_timing_paths -path_delay max -corner $c -to $flop_d] {
        set flop_wns [expr {min($flop_wns, [get_property $path slack])}]
    }
    puts $out [format "%s %.3f %.3f %.3f %d %d %.3f" $c \
        [worst_slack -corner $c -max] [worst_slack -corner $c -min] \
        [total_negative_slack -corner $c -max] \
        [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] \
        $flop_wns]
}
close $out
exit 0
