#!/usr/bin/env tclsh
# Tap policy check on a placed block (template/template.md, EFLAB specification §3.2):
# in every row the first and last cell are the tap cell, and the left edges of consecutive tap
# cells are at most the template's largest tap distance apart.
#   tclsh scripts/tap_policy.tcl BLOCK.def CELL.lef ...
# Prints one line per failing row and a last line "TAPPOLICY PASS|FAIL <rows> rows <worst gap> um";
# exits 0 on PASS, 1 on FAIL, 2 when the check cannot run (a missing or unparsed file, no row).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template template.tcl]
proc bail {msg} { puts "TAPPOLICY ERROR $msg"; exit 2 }
if {[llength $argv] < 2} { bail "usage: tap_policy.tcl BLOCK.def CELL.lef ..." }
set def [lindex $argv 0]
set width [dict create]
foreach lef [lrange $argv 1 end] {
    if {![file readable $lef]} { bail "missing LEF $lef" }
    set s [read [set h [open $lef]]]; close $h
    foreach {- m w} [regexp -all -inline {MACRO\s+(\S+).*?SIZE\s+([0-9.]+)\s+BY} $s] { dict set width $m $w }
}
if {![file readable $def]} { bail "missing DEF $def" }
set s [read [set h [open $def]]]; close $h
if {![regexp {UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;} $s -> dbu]} { bail "$def has no UNITS DISTANCE MICRONS" }
if {![regexp {COMPONENTS\s+(\d+)\s*;(.*?)END COMPONENTS} $s -> ncomp body]} { bail "$def has no COMPONENTS section" }
set rows [dict create]
set n 0
foreach st [split $body ";"] {
    set st [string trim $st]
    if {$st eq ""} continue
    if {![regexp {^-\s+(\S+)\s+(\S+)\s+.*\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)} $st -> inst cell x y orient]} {
        bail "unparsed or unplaced component: $st"
    }
    incr n
    if {![dict exists $width $cell]} { bail "no LEF SIZE for $cell (instance $inst)" }
    dict lappend rows $y [list [expr {$x / double($dbu)}] $cell $inst]
}
if {$n != $ncomp} { bail "COMPONENTS says $ncomp, read $n" }
if {![dict size $rows]} { bail "no placed component" }
set tap $eflab::tpl::tap_cell
set max $eflab::tpl::tap_max_dist_um
set bad 0; set worst 0.0
foreach y [lsort -integer [dict keys $rows]] {
    set cs [lsort -real -index 0 [dict get $rows $y]]
    set yum [expr {$y / double($dbu)}]
    set first [lindex $cs 0 1]; set last [lindex $cs end 1]
    if {$first ne $tap || $last ne $tap} {
        puts "ROW y=$yum: starts with $first and ends with $last, not $tap"; incr bad; continue
    }
    set prev ""
    foreach c $cs {
        lassign $c x cell inst
        if {$cell ne $tap} continue
        if {$prev ne ""} {
            set gap [expr {$x - $prev}]
            if {$gap > $worst} { set worst $gap }
            if {$gap > $max + 1e-6} { puts "ROW y=$yum: taps at x=$prev and x=$x are [format %.3f $gap] um apart (largest $max um)"; incr bad }
        }
        set prev $x
    }
}
puts [format "TAPPOLICY %s %d rows %.3f um" [expr {$bad ? "FAIL" : "PASS"}] [dict size $rows] $worst]
exit [expr {$bad ? 1 : 0}]
