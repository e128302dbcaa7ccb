#!/usr/bin/env tclsh
# Per-stage wiring load of the routed ring block, from Magic's C-only extraction (the source of the
# ring bench's stated load, EFLAB specification §5.7):
#
#   tclsh bench/coc/wireload.tcl ?NETLIST? ?TOP?   (default build/block/extract/ring29_inv.c.spice,
#                                                   top cell ring29_inv)
#
# For each net of TOP that joins one instance's output Y to another instance's input A: the
# capacitances of TOP touching the net (coupling counted in full), plus, inside each cell, those
# touching the driver's Y pin and the driven cell's A pin.  Device junction and gate capacitances
# are not among these elements (the device models carry them), so the sum is what a pre-layout
# ring leaves out.  Prints "wireload: N nets: min X F, mean Y F, max Z F" and exits 0; exits 1 with
# a message on a missing file, a top cell or ring net not found, or an unparsed value.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set f [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build block extract ring29_inv.c.spice]}]
set top [expr {[llength $argv] > 1 ? [lindex $argv 1] : "ring29_inv"}]
proc fail {m} { puts stderr "wireload.tcl: FAIL: $m"; exit 1 }
if {![file readable $f]} { fail "netlist $f not found" }
set h [open $f]; set s [string map {"\n+" " "} [read $h]]; close $h

proc value {v} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpna]?)$} $v -> x u]} { fail "unparsed capacitance value '$v'" }
    expr {$x * [dict get {f 1e-15 p 1e-12 n 1e-9 a 1e-18 {} 1} $u]}
}
set pins [dict create]; set cur ""
set cap [dict create]   ;# subckt -> net -> F
set insts [dict create] ;# subckt -> list of {name nets cell}
foreach line [split $s \n] {
    set t [regexp -all -inline {\S+} $line]
    if {![llength $t]} continue
    set k [lindex $t 0]
    if {$k eq ".subckt"} { set cur [lindex $t 1]; dict set pins $cur [lrange $t 2 end]; continue }
    if {$k eq ".ends"} { set cur ""; continue }
    if {$cur eq ""} continue
    if {[string match C* $k]} {
        if {[llength $t] < 4} { fail "unparsed capacitor line: $line" }
        set c [value [lindex $t 3]]
        foreach n [lrange $t 1 2] {
            if {[dict exists $cap $cur $n]} { dict set cap $cur $n [expr {[dict get $cap $cur $n] + $c}] } else { dict set cap $cur $n $c }
        }
    } elseif {[string match X* $k]} {
        dict lappend insts $cur [list $k [lrange $t 1 end-1] [lindex $t end]]
    }
}
if {![dict exists $pins $top]} { fail "$f has no subcircuit $top" }
# pin capacitance of a cell's pin
proc pincap {cell pin} {
    if {![dict exists $::pins $cell]} { fail "no subcircuit $cell for an instance of it" }
    if {[lsearch -exact [dict get $::pins $cell] $pin] < 0} { return "" }
    expr {[dict exists $::cap $cell $pin] ? [dict get $::cap $cell $pin] : 0.0}
}
# drivers (Y) and loads (A) of every net of the top cell
set drv [dict create]; set ld [dict create]
foreach i [dict get $insts $top] {
    lassign $i name nets cell
    set p [dict get $pins $cell]
    if {[llength $p] != [llength $nets]} { fail "instance $name has [llength $nets] nets for the [llength $p] pins of $cell" }
    foreach pn $p n $nets {
        if {$pn eq "Y"} { dict lappend drv $n [list $name $cell] }
        if {$pn eq "A"} { dict lappend ld $n [list $name $cell] }
    }
}
set loads {}
dict for {n ds} $drv {
    if {![dict exists $ld $n]} continue
    set c [expr {[dict exists $cap $top $n] ? [dict get $cap $top $n] : 0.0}]
    foreach d $ds { set c [expr {$c + [pincap [lindex $d 1] Y]}] }
    foreach l [dict get $ld $n] { set c [expr {$c + [pincap [lindex $l 1] A]}] }
    lappend loads $c
}
if {![llength $loads]} { fail "no net of $top joins a Y pin to an A pin" }
set sum 0.0; foreach c $loads { set sum [expr {$sum + $c}] }
puts [format "wireload: %d nets: min %.4g F, mean %.4g F, max %.4g F" [llength $loads] \
    [tcl::mathfunc::min {*}$loads] [expr {$sum / [llength $loads]}] [tcl::mathfunc::max {*}$loads]]
exit 0
