#!/usr/bin/env tclsh
# EFLAB routed block: the kit's KLayout DRC deck on the merged GDS (EFLAB specification §9.2).
#   tclsh block/drc_klayout.tcl GDS TOP LYRDB
# Switches feol, beol and offgrid on (without feol/beol the deck runs no rule), floating_met and
# seal off, two threads.  KLayout exits 0 even when it cannot write its report: the report is
# judged by eflab::gate::klayout_drc (block/gates.tcl).
lassign $argv gds top lyrdb
proc fail {msg} { puts stderr "block klayout: $msg"; exit 1 }
if {$lyrdb eq ""} { fail "usage: drc_klayout.tcl GDS TOP LYRDB" }
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
if {[auto_execok klayout] eq ""} { fail "klayout not found on PATH" }
set deck [file join $env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
foreach f [list $gds $deck] { if {![file exists $f]} { fail "missing $f" } }
set lyrdb [file normalize $lyrdb]
file delete -force $lyrdb
if {[catch {exec klayout -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$top -rd report=$lyrdb \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=0 -rd seal=0 -rd thr=2 >@ stdout 2>@ stderr} err]} {
    fail "klayout exited non-zero: [lindex [split $err \n] 0]"
}
if {![file exists $lyrdb]} { fail "klayout wrote no report $lyrdb" }
