# Checks shared by the jolt-warden ORFS hooks.
source $::env(JW)/flow/common.tcl

# Nothing but jolt-warden cells in the design.
proc jw_check_only_jw_cells {} {
    set bad {}
    foreach inst [[ord::get_db_block] getInsts] {
        set m [[$inst getMaster] getName]
        if {![string match jw_* $m]} { lappend bad "[$inst getName] ($m)" }
    }
    if {[llength $bad]} { jw_fail "non-jolt-warden cells: [lrange $bad 0 9]" }
    puts "jolt-warden: [llength [[ord::get_db_block] getInsts]] instances, all jw_*"
}

# Every jw_pclkbuf_1 output net reaches only jw_pdff_1 clock pins (no buffer between), and
# every jw_pdff_1 is clocked so.
proc jw_check_tamper_clocks {} {
    set n 0; set nff 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] eq "jw_pdff_1"} { incr nff }
    }
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] ne "jw_pclkbuf_1"} { continue }
        set net [[$inst findITerm X] getNet]
        foreach it [$net getITerms] {
            set m [[[$it getInst] getMaster] getName]
            if {[$it getInst] eq $inst} { continue }
            if {$m ne "jw_pdff_1" || [[$it getMTerm] getName] ne "CLK"} {
                jw_fail "tamper clock [$net getName] drives [[$it getInst] getName] ($m)"
            }
            incr n
        }
    }
    if {$n != $nff} { jw_fail "$nff jw_pdff_1, but only $n clocked directly by a jw_pclkbuf_1" }
    puts "jolt-warden: tamper clock nets drive all $n jw_pdff_1 CLK pins directly"
}
