# EFLAB routed block: place and route with a plain OpenROAD Tcl script (EFLAB specification §9.1, §9.2).
#   openroad -no_init -exit block/flow.tcl
# Env: EFLAB_TECHLEF (tech LEF with SITE eflab15t), EFLAB_BLOCK_LEFDIR (cell LEFs),
#      EFLAB_BLOCK_VERILOG (ring netlist), EFLAB_BLOCK_OUT (output folder).
# Writes into EFLAB_BLOCK_OUT: ring.odb, ring.def (routed, with fill), ring.v
# (write_verilog -include_pwr_gnd, tap and fill cells removed), route_drc.rpt (router violations),
# flow.summary (key value lines read by block/check_pnr.tcl).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template template.tcl]
source [file join $root block config.tcl]
proc need_env {v} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { puts stderr "block flow: $v is not set"; exit 1 }
    return $::env($v)
}
set techlef [need_env EFLAB_TECHLEF]
set lefdir  [need_env EFLAB_BLOCK_LEFDIR]
set vfile   [need_env EFLAB_BLOCK_VERILOG]
set out     [file normalize [need_env EFLAB_BLOCK_OUT]]
file mkdir $out
set top $eflab::block::top
set tap $eflab::tpl::tap_cell
set fill [lindex $eflab::tpl::fill_cells 0]
foreach f [list $techlef $vfile] { if {![file exists $f]} { puts stderr "block flow: missing $f"; exit 1 } }

# One thread: the router's result then does not depend on thread timing.
set_thread_count 1
read_lef $techlef
foreach c [list eflab__inv_1 $tap $fill] {
    set f [file join $lefdir $c.lef]
    if {![file exists $f]} { puts stderr "block flow: missing cell LEF $f"; exit 1 }
    read_lef $f
}
read_verilog $vfile
link_design $top

# Floorplan: core of rows x sites, margin around it for the output pin.
set sw $eflab::tpl::site_w
set rh $eflab::tpl::row_h
set mx [expr {$eflab::block::core_margin_sites * $sw}]
set my [expr {$eflab::block::core_margin_rows * $rh}]
set cw [expr {$eflab::block::core_sites * $sw}]
set ch [expr {$eflab::block::core_rows * $rh}]
initialize_floorplan -site $eflab::tpl::site_name \
    -die_area  [list 0 0 [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
# Routing tracks of the sky130hd platform (li1 grid of EFLAB specification §3.2).
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# Tap cells by the tap policy (template): OpenROAD's -distance is half the in-row pitch
# (checkerboard); block/check_pnr.tcl measures the placed taps against the policy.
tapcell -tapcell_master $tap -endcap_master $tap -distance [expr {$eflab::tpl::tap_max_dist_um / 2.0}]

# Power: met1 follow-pin rails, met4 straps joining the rows.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width [expr {2*$eflab::tpl::rail_met1_half}] -followpins
add_pdn_stripe -grid grid -layer met4 -width $eflab::block::strap_w_um \
    -pitch $eflab::block::strap_pitch_um -offset $eflab::block::strap_offset_um -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
pdngen
# Keep the ring: nothing in this script removes logic, but mark it all the same (after
# global_connect, see the tool notes).
foreach i [get_cells *] { set_dont_touch $i }
foreach n [get_nets n*] { set_dont_touch $n }

set_routing_layers -signal met1-met4
global_placement -density $eflab::block::density -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $eflab::block::density
detailed_placement
check_placement -verbose
global_route
detailed_route -output_drc [file join $out route_drc.rpt] -or_seed $eflab::block::seed
filler_placement $fill
check_placement -verbose

write_db  [file join $out ring.odb]
write_def [file join $out ring.def]
write_verilog -include_pwr_gnd -remove_cells [list $tap $fill] [file join $out ring.v]

# Summary for block/check_pnr.tcl.
set block [ord::get_db_block]
set h [open [file join $out flow.summary] w]
set ninst 0; set counts [dict create]
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
foreach {k v} $counts { puts $h "cells $k $v" }
set dbu [$block getDefUnits]
foreach inst [$block getInsts] {
    set bb [$inst getBBox]
    puts $h [format "inst %s %s %.3f %.3f %.3f %.3f %s" [$inst getName] [[$inst getMaster] getName] \
        [expr {[$bb xMin]/double($dbu)}] [expr {[$bb yMin]/double($dbu)}] \
        [expr {[$bb xMax]/double($dbu)}] [expr {[$bb yMax]/double($dbu)}] [$inst getOrient]]
}
set core [$block getCoreArea]
puts $h [format "core %.3f %.3f %.3f %.3f" [expr {[$core xMin]/double($dbu)}] [expr {[$core yMin]/double($dbu)}] \
    [expr {[$core xMax]/double($dbu)}] [expr {[$core yMax]/double($dbu)}]]
close $h
puts "block flow: done"
