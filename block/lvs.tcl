#!/usr/bin/env tclsh
# EFLAB routed block: LVS by netgen (EFLAB specification §9.2).
#   tclsh block/lvs.tcl LAYOUT_SPICE REFERENCE_VERILOG OUTDIR
# LAYOUT_SPICE: Magic's extraction of the merged GDS (block/extract.tcl); REFERENCE_VERILOG:
# OpenROAD's write_verilog -include_pwr_gnd of the block.  The reference's cells are the
# hand-written schematics (labs/inv/eflab__inv_1.spice, cells/<tap and fill>.spice), read with
# netgen's own Verilog reader.  Setup: the kit's sky130A_setup.tcl, then `ignore class` for the
# project's tap and fill cells.  Writes OUTDIR/lvs.out and OUTDIR/lvs.json; judged by
# eflab::gate::lvs (block/gates.tcl): netgen exits 0 whether or not the circuits match.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template template.tcl]
source [file join $root block config.tcl]
lassign $argv lay ref outdir
proc fail {msg} { puts stderr "block lvs: $msg"; exit 1 }
if {$outdir eq ""} { fail "usage: lvs.tcl LAYOUT_SPICE REFERENCE_VERILOG OUTDIR" }
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
if {[auto_execok netgen] eq ""} { fail "netgen not found on PATH" }
set top $eflab::block::top
set kit [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
set cellsp [list [file join $root labs inv eflab__inv_1.spice] [file join $root cells $eflab::tpl::tap_cell.spice]]
foreach f $eflab::tpl::fill_cells { lappend cellsp [file join $root cells $f.spice] }
foreach f [list $lay $ref $kit {*}$cellsp] { if {![file exists $f]} { fail "missing $f" } }
set outdir [file normalize $outdir]
file mkdir $outdir
file delete -force [file join $outdir lvs.out] [file join $outdir lvs.json]
set setup [file join $outdir setup.tcl]
set h [open $setup w]
puts $h "source [list $kit]"
puts $h "foreach c [list [list $eflab::tpl::tap_cell {*}$eflab::tpl::fill_cells]] {"
puts $h "    foreach k {1 2} { if {\[lsearch \[cells list -all -circuit\$k\] \$c\] >= 0} { ignore class \"-circuit\$k \$c\" } }"
puts $h "}"
close $h
set script [file join $outdir lvs_run.tcl]
set h [open $script w]
puts $h "set l \[readnet spice [list [file normalize $lay]]\]"
puts $h "set s \[readnet spice [list [lindex $cellsp 0]]\]"
foreach f [lrange $cellsp 1 end] { puts $h "readnet spice [list $f] \$s" }
puts $h "readnet verilog [list [file normalize $ref]] \$s"
puts $h "lvs \"\$l $top\" \"\$s $top\" [list $setup] [list [file join $outdir lvs.out]] -json"
close $h
cd $outdir
if {[catch {exec netgen -batch source $script >& [file join $outdir netgen.log]} err]} {
    fail "netgen exited non-zero: [lindex [split $err \n] 0]"
}
foreach f {lvs.out lvs.json} { if {![file exists [file join $outdir $f]]} { fail "netgen wrote no $f" } }
puts "block lvs: wrote $outdir/lvs.out"
