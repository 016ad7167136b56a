# tclsh tests/spec/flow_trace.tcl SCRIPT
#
# Runs one Tcl script of the block flow (flow/rcx.tcl, flow/sta.tcl) the way openroad or sta
# would, with the tool commands replaced by stand-ins that do nothing but print what they were
# asked: one line per call, "call FILE LINE COMMAND ARGS", tab-separated (FILE and LINE of the
# calling line; ARGS the words, separated by the character 0x1f).  The script's environment comes from the caller (JW_ROOT, ODB, CORNER, OUT,
# STA_LIBS, SPEF_DIR, ...).  The SDC that read_sdc names is run too, as the tools run it, so
# that a derate it sets is seen with its own file and line.  The script's `exit N` ends the
# trace with "exit N"; an error ends it with "error MESSAGE".
#
# make test-spec (tests/spec/compare.py, check_flow) reads the lines.

set script [lindex $argv 0]

# where the stand-in was called from: the nearest frame in a file other than this one
set self [file normalize [info script]]
proc caller {} {
    global self
    for {set level [expr {[info frame] - 2}]} {$level > 0} {incr level -1} {
        set f [info frame $level]
        if {[dict exists $f file] && [file normalize [dict get $f file]] ne $self} {
            return [list [dict get $f file] [dict get $f line]]
        }
    }
    return [list ? 0]
}

proc record {cmd args} {
    lassign [caller] file line
    puts [join [list call $file $line $cmd [join $args \x1f]] \t]
}

rename source tcl_source
proc source {path} {
    record source $path
    uplevel #0 [list tcl_source $path]
}

proc read_sdc {args} {
    record read_sdc {*}$args
    uplevel #0 [list tcl_source [lindex $args end]]
}

# tool commands whose call is all that matters
foreach cmd {read_db read_lef read_def read_verilog link_design read_liberty define_corners
             define_process_corner extract_parasitics estimate_parasitics write_spef read_spef
             set_wire_rc set_layer_rc set_timing_derate unset_timing_derate set_propagated_clock
             set_load set_resistance set_annotated_delay report_checks report_check_types
             create_clock set_clock_uncertainty set_clock_transition set_input_delay
             set_output_delay set_input_transition} {
    proc $cmd {args} "record $cmd {*}\$args; return {}"
}
# queries whose answer the scripts compute with: an empty design
foreach cmd {all_clocks all_inputs all_outputs all_registers get_ports get_clocks get_pins
             get_nets delete_from_list find_timing_paths} {
    proc $cmd {args} { return {} }
}
namespace eval sta {}
foreach cmd {worst_slack total_negative_slack get_property
             sta::max_slew_violation_count sta::max_capacitance_violation_count} {
    proc $cmd {args} { return 0 }
}
# OpenSTA's capture of a report: the report runs (and is recorded), its text is empty
proc with_output_to_variable {var body} {
    upvar 1 $var text
    set text ""
    uplevel 1 $body
}

rename exit tcl_exit
proc exit {{code 0}} { return -code error -errorcode [list FLOW_TRACE_EXIT $code] "exit $code" }

if {[catch {uplevel #0 [list tcl_source $script]} msg opts]} {
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "FLOW_TRACE_EXIT"} {
        puts "exit\t[lindex $ec 1]"
    } else {
        puts "error\t[string map {\n { }} $msg]"
    }
} else {
    puts "exit\t0"
}
tcl_exit 0
