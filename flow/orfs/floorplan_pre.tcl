# PRE_FLOORPLAN_TCL: protect the tamper clock network before any repair step runs.
# Each jw_pclkbuf_1 must drive its key flops (jw_pdff_1) directly: its output net is
# dont_touch (no buffer inserted, the buffer itself not removed), as in flow/block.tcl.  The
# instances themselves are not dont_touch: CTS must connect the clock tree to the
# jw_pclkbuf_1 inputs (and repair may buffer a key flop's D); the polymorphic cells are
# dont_use, so no repair step can size a cell into or out of them.  check_cells.tcl checks
# after placement, CTS and routing that every key flop is still clocked straight from a
# jw_pclkbuf_1.
source $::env(JW_ORFS)/jw_checks.tcl
jw_check_only_jw_cells
set n_net 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] ne "jw_pclkbuf_1"} { continue }
    set net [[$inst findITerm X] getNet]
    if {$net eq "NULL"} { jw_fail "[$inst getName]: X unconnected" }
    set_dont_touch [get_nets [$net getName]]
    incr n_net
}
puts "jolt-warden: dont_touch on $n_net tamper clock nets"
