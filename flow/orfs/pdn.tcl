# Power grid of jolt-warden blocks, without pdngen: ORFS's PDN_TCL (ORFS runs pdngen after
# it) and sourced by flow/block.tcl.  Metal1 rails (-followpins, 0.30 um = the cells' rail width), Metal4
# vertical strap pairs, Metal5 horizontal straps.
# Strap-channel policy: the double-height cells (jw_dfrbp_1, jw_pdff_1) have Metal2 crossing
# their middle (VDD) rail, so a Metal4 strap's via stack down to the Metal1 rails must not
# land on a cell.  Each Metal4 pair (VDD and VSS side by side) therefore lies in a narrow
# cell-free channel (placement blockage; filled with jw_fill_* by ORFS's fill step), spaced
# so that two of the widest cells fit between channels.  Metal5 straps only meet Metal4.
# jw_check_strap_channels (flow/common.tcl) checks that every Metal4 strap lies in a channel.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set cx [expr {[$core xMin] / double($dbu)}]; set cy [expr {[$core yMin] / double($dbu)}]
set cw [expr {[$core dx] / double($dbu)}];   set ch [expr {[$core dy] / double($dbu)}]

set maxw 0
foreach inst [$block getInsts] { set maxw [expr {max($maxw, [[$inst getMaster] getWidth])}] }
set maxw [expr {$maxw / double($dbu)}]
set strap_w 1.80
set strap_s 1.20 ;# VDD and VSS straps side by side in one cell-free channel
set strap_pitch [expr {0.96 * ceil((2 * $maxw + 12.0) / 0.96)}]
set strap_x {}
# every strap pdngen will draw (it repeats the pair at the pitch up to the core edge)
for {set x [expr {$cx + $strap_pitch / 2}]} {$x + 2 * $strap_w + $strap_s <= $cx + $cw} {set x [expr {$x + $strap_pitch}]} {
    lappend strap_x $x
    set bx0 [expr {round(($x - 2.40) * $dbu)}]
    set bx1 [expr {round(($x + 2 * $strap_w + $strap_s + 2.40) * $dbu)}]
    odb::dbBlockage_create $block $bx0 [expr {round($cy * $dbu)}] $bx1 [expr {round(($cy + $ch) * $dbu)}]
}
if {[llength $strap_x] == 0} {
    puts "ERROR: core width $cw um is below one strap pitch ($strap_pitch um): no Metal4 strap fits"
    exit 1
}

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains Core -pins {Metal5}
add_pdn_stripe -grid core -layer Metal1 -width 0.30 -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_w -pitch $strap_pitch \
    -offset [expr {[lindex $strap_x 0] - $cx}] -spacing $strap_s
puts "jolt-warden: strap pitch $strap_pitch um (widest cell $maxw um), Metal4 straps at x = [join [lmap x $strap_x {format %.2f $x}] {, }] um"
add_pdn_stripe -grid core -layer Metal5 -width $strap_w -pitch 60.48 -offset 15.12 \
    -spacing [expr {60.48 / 2 - $strap_w}]
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
