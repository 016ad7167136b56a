# jw_key_bank: netlist to routed, filled block (OpenROAD).
# Env: OUT (run dir), LIBS (Liberty files, one OpenROAD corner each), SYN_NETLIST, JW_ROOT,
#      CORE_UTIL, THREADS, JW_LEF.
source [file dirname [info script]]/common.tcl
set out $::env(OUT)
set_thread_count $::env(THREADS)
set t_start [clock milliseconds]
proc stage {name} {
    global t_start out
    set t [expr {([clock milliseconds] - $t_start) / 1000.0}]
    puts "=== $name ($t s)"
    set f [open $out/stages.log a]; puts $f "$name $t"; close $f
}
file delete -force $out/stages.log

read_lef $tech_lef
read_lef $jw_lef
# every corner at once: repair_design and the hold repair see the slow and fast tables too
set corners {}
foreach lib $::env(LIBS) { lappend corners [file rootname [file tail $lib]] }
define_corners {*}$corners
foreach lib $::env(LIBS) c $corners { read_liberty -corner $c $lib }
read_verilog $::env(SYN_NETLIST)
link_design jw_key_bank
read_sdc $jw_root/flow/key_bank.sdc
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# ---- floorplan: core origin and size on the 0.48 x 0.42 um grid ---------------------
stage floorplan
set cell_area 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set cell_area [expr {$cell_area + [$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
}
set core_area [expr {$cell_area / $::env(CORE_UTIL)}]
# square-ish core: width a multiple of the site (0.96), height an even number of rows
set cw [expr {0.96 * ceil(sqrt($core_area) / 0.96)}]
set nrows [expr {2 * int(ceil($core_area / $cw / 7.56))}]
set ch [expr {3.78 * $nrows}]
# core origin on the 0.48 x 0.42 um track grid, far enough inside the die for the platform's
# TopMetal1/TopMetal2 core ring (offset 4.5 um, two 5 um rings 2 um apart: 16.5 um)
set cx 24.00; set cy 22.68
set dw [expr {$cx * 2 + $cw}]; set dh [expr {$cy * 2 + $ch}]
initialize_floorplan -die_area "0 0 $dw $dh" \
    -core_area "$cx $cy [expr {$cx + $cw}] [expr {$cy + $ch}]" \
    -site jw_hv_site -additional_sites jw_hv_site_2h
source $jw_root/tech/tracks.tcl
puts [format "cell area %.1f um2, core %.2f x %.2f um (%d rows)" $cell_area $cw $ch $nrows]
set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks

stage tapcell
source $jw_root/flow/tapcell.tcl

# ---- power grid: the ORFS ihp-sg13g2 platform's own pdn.tcl, unchanged: Metal1 followpins,
# TopMetal1/TopMetal2 straps and core ring, via stacks from TopMetal1 down to the Metal1 rails
# at any x (no cell has Metal2 or Via1 over a rail, docs/template.md).
stage pdn
source $::env(PLATFORM_PDN)
pdngen

# ---- placement -------------------------------------------------------------------------
stage global_placement
global_placement -density [expr {$::env(CORE_UTIL) + 0.15}]
stage detailed_placement
detailed_placement
if {[catch {check_placement -verbose -report_file_name $out/check_placement.rpt} err]} {
    jw_fail "check_placement: $err"
}
if {[jw_check_double_height $block] != 0} { jw_fail "double-height cells on wrong rails" }

# ---- electrical repair (max slew/cap/fanout) with jw_buf_* ------------------------------
stage repair_design
# the estimates' layer RC, fitted to the kit's OpenRCX extraction (flow/layer_rc.tcl): the
# tech LEF's capacitance is a third of what the kit's rules extract from the routed block
source $jw_root/flow/layer_rc.tcl
set_dont_touch [get_nets kclk_*]
estimate_parasitics -placement
# margins: a single net can extract at twice the fitted estimate (coupling to its neighbours
# and between parallel pieces of its own route, which OpenSTA loads as capacitance to ground;
# make layer-rc prints the spread), so repair aims at 40 % of the Liberty max_capacitance and
# max_transition, here and at the two repairs below
set repair_margins {-slew_margin 60 -cap_margin 60}
repair_design {*}$repair_margins
detailed_placement
if {[catch {check_placement -verbose} err]} { jw_fail "check_placement after repair_design: $err" }

# ---- clock tree: jw_buf_* on the clk net only.  Each jw_pclkbuf_1 drives its 8 key
# bits directly: no ordinary buffer may sit between the tamper clock gate and a key flop,
# so the kclk_* nets are marked dont_touch and excluded from CTS.
stage cts
# every clock net inside the 0.1 pF max_capacitance of the jw_buf tables on the extraction: a
# buffer every 100 um of trunk (about 0.035 pF of wire on the kit's max rules), leaf clusters
# of at most 10 sinks within 80 um, and at most 6 branches per tree buffer (the H-tree stops
# splitting at the design's max fanout: with its default of 15, a buffer drove 11 clusters
# across half the core, 0.25 pF)
set_max_fanout 6 [current_design]
clock_tree_synthesis -root_buf jw_buf_4 -buf_list {jw_buf_2 jw_buf_4} -sink_clustering_enable \
    -sink_clustering_size 10 -sink_clustering_max_diameter 80 -distance_between_buffers 100 \
    -clk_nets clk -repair_clock_nets
detailed_placement
if {[catch {check_placement -verbose} err]} { jw_fail "check_placement after CTS: $err" }
if {[jw_check_double_height $block] != 0} { jw_fail "double-height cells on wrong rails" }
estimate_parasitics -placement
report_clock_skew
# CTS balances clk against nothing on the kclk side: the key flops behind the slow tamper
# clock buffers capture late, so the ordinary flops they feed need hold buffers.
repair_timing -hold -hold_margin 0.10
estimate_parasitics -placement
repair_design {*}$repair_margins
detailed_placement
if {[catch {check_placement -verbose} err]} { jw_fail "check_placement after hold repair: $err" }
estimate_parasitics -placement
report_checks -path_delay min_max -format full_clock_expanded > $out/cts_timing.rpt

# ---- routing ---------------------------------------------------------------------------
stage global_route
global_route -congestion_report_file $out/congestion.rpt -verbose
# repair again on the global routes' parasitics, which know each net's layers and detours,
# then legalize and route the changed nets again
estimate_parasitics -global_routing
repair_design {*}$repair_margins
global_route -start_incremental
detailed_placement
if {[catch {check_placement -verbose} err]} { jw_fail "check_placement after route repair: $err" }
global_route -end_incremental -congestion_report_file $out/congestion_repair.rpt -verbose
stage detailed_route
# verbose 1: the pin-access summary that flow/route_checks.py reads
detailed_route -output_drc $out/drt_drc.rpt -verbose 1
set drt_viol 0
if {[file exists $out/drt_drc.rpt]} {
    set f [open $out/drt_drc.rpt]
    foreach line [split [read $f] \n] { if {[string match "*violation type*" $line]} { incr drt_viol } }
    close $f
}
puts "detailed_route violations: $drt_viol"
if {$drt_viol != 0} { jw_fail "detailed_route left $drt_viol DRC violations" }

# ---- fill ------------------------------------------------------------------------------
stage fill
filler_placement {jw_fill_4 jw_fill_2 jw_fill_1}
if {[catch {check_placement -verbose} err]} { jw_fail "check_placement after fill: $err" }
global_connect

# ---- outputs ---------------------------------------------------------------------------
stage write
# the parasitics of sign-off are not estimated here: flow/rcx.tcl extracts the routed block
# with the kit's OpenRCX rules, one extraction corner per Liberty corner (section 8)
write_def $out/jw_key_bank.def
write_db $out/jw_key_bank.odb
write_verilog $out/jw_key_bank.v
write_verilog -include_pwr_gnd $out/jw_key_bank.pg.v
report_checks -path_delay max > $out/route_timing.rpt

set std 0; set fill 0; set util_area 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[string match jw_fill_* [$m getName]]} { incr fill; continue }
    incr std
    set util_area [expr {$util_area + [$m getWidth] * [$m getHeight] / double($dbu * $dbu)}]
}
set f [open $out/floorplan.txt w]
puts $f "die_um [format %.2f $dw] [format %.2f $dh]"
puts $f "core_um [format %.2f $cw] [format %.2f $ch]"
puts $f "cells $std"
puts $f "fill $fill"
puts $f "cell_area_um2 [format %.1f $util_area]"
puts $f "utilization [format %.3f [expr {$util_area / ($cw * $ch)}]]"
puts $f "drt_violations $drt_viol"
close $f
stage done
exit 0
