#!/usr/bin/env tclsh
# Writes the planted-fault patches of the committed typical Liberty file (EFLAB specification,
# §11.1: "a Liberty delay halved"), for the tests in tests/test_liberty.tcl:
#   tests/faults/liberty-delay-halved.patch   eflab__inv_1, pin Y, arc A, cell_rise at slew index 3,
#                                             load index 3 (the entry the re-simulation bench
#                                             re-simulates) halved
#   tests/faults/liberty-garbled-line.patch   the same entry made unreadable ("27.5x")
#   tests/faults/liberty-verilog-delay-1ps.patch  the rise delay of labs/inv/eflab__inv_1.v's
#                                             specify block 1 ps longer than the Liberty's
#   tests/faults/liberty-verilog-delay-rise-minus-1ps.patch, -fall-plus-1ps.patch,
#   -fall-minus-1ps.patch                     the rise delay 1 ps shorter, the fall delay 1 ps
#                                             longer, the fall delay 1 ps shorter
# All are deliberate test bugs, applied by tests to copies, never to lib/.  Run by
# `make char-update` after lib/ changes (a patch of an older file would no longer apply).
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench char libread.tcl]
set lib [file join $root lib eflab_tt_025C_0v20.lib]
if {![file exists $lib]} { puts "make-liberty-delay-halved: FAIL missing $lib"; exit 1 }
set h [open $lib]; set text [read $h]; close $h
set lines [split $text \n]

# Locate row 3 of cell_rise in timing(A) of pin(Y) of cell(eflab__inv_1), as bench/char writes it.
set state 0; set at -1
set n 0
foreach l $lines {
    switch -- $state {
        0 { if {[regexp {^\s*cell \(eflab__inv_1\) \{$} $l]} { set state 1 } }
        1 { if {[regexp {^\s*pin \(Y\) \{$} $l]} { set state 2 } }
        2 { if {[regexp {^\s*related_pin : "A" ;$} $l]} { set state 3 } }
        3 { if {[regexp {^\s*cell_rise \(\S+\) \{$} $l]} { set state 4; set row 0 } }
        4 {
            if {[regexp {^\s*(values \()?"[^"]*"} $l]} {
                incr row
                if {$row == 3} { set at $n; break }
            }
        }
    }
    incr n
}
if {$at < 0} { puts "make-liberty-delay-halved: FAIL cell_rise row 3 of eflab__inv_1 A -> Y not found in $lib"; exit 1 }
set line [lindex $lines $at]
if {![regexp {^(\s*(?:values \()?")([^"]*)(".*)$} $line -> pre vals post]} { puts "make-liberty-delay-halved: FAIL unreadable row: $line"; exit 1 }
set v [split $vals ,]
set x [string trim [lindex $v 2]]
set half [format %.6g [expr {$x / 2.0}]]
set garbled "[format %.6g [expr {$x / 2.0}]]x"

foreach {name new what} [list liberty-delay-halved $half "halves" liberty-garbled-line $garbled "garbles"] {
    set v2 [lreplace $v 2 2 " $new"]
    set nl "$pre[join $v2 ,]$post"
    set tmp [file join $root build tests faults $name.lib]
    file mkdir [file dirname $tmp]
    set h [open $tmp w]; puts -nonewline $h [join [lreplace $lines $at $at $nl] \n]; close $h
    catch {exec diff -u --label a/lib/eflab_tt_025C_0v20.lib --label b/lib/eflab_tt_025C_0v20.lib $lib $tmp} diff
    regsub {\nchild process exited abnormally$} $diff "" diff
    if {![string match "--- a/lib/*" $diff]} { puts "make-liberty-delay-halved: FAIL diff: $diff"; exit 1 }
    set out [file join $root tests faults $name.patch]
    set h [open $out w]
    puts $h "DELIBERATE TEST BUG (planted fault, EFLAB specification 11.1): $what the cell_rise entry of eflab__inv_1"
    puts $h "A -> Y at slew index 3, load index 3 in lib/eflab_tt_025C_0v20.lib ($x -> $new).  Applied by tests to a"
    puts $h "copy only; written by tests/faults/make-liberty-delay-halved.tcl."
    puts -nonewline $h $diff
    if {[string index $diff end] ne "\n"} { puts $h "" }
    close $h
}
# The Verilog model: the rise or the fall delay of the first specify path 1 ps (the model's time
# precision, `timescale 1ns/1ps) longer or shorter than the generated one: the limit of the
# verilog_delays check on each side, for each delay.
set vf [file join $root labs inv eflab__inv_1.v]
set h [open $vf]; set vtext [read $h]; close $h
set vlines [split $vtext \n]
set at [lsearch -regexp $vlines {^\s*\(A => Y\) = \([0-9.]+, [0-9.]+\);$}]
if {$at < 0} { puts "make-liberty-delay-halved: FAIL no specify path A => Y in $vf"; exit 1 }
regexp {^(\s*\(A => Y\) = \()([0-9.]+), ([0-9.]+)(\);)$} [lindex $vlines $at] -> pre r f post
set vdone {}
foreach {name which step} {
    liberty-verilog-delay-1ps            rise  0.001
    liberty-verilog-delay-rise-minus-1ps rise -0.001
    liberty-verilog-delay-fall-plus-1ps  fall  0.001
    liberty-verilog-delay-fall-minus-1ps fall -0.001
} {
    if {$which eq "rise"} { set old $r } else { set old $f }
    set new [format %.3f [expr {$old + $step}]]
    if {$new < 0} { puts "make-liberty-delay-halved: FAIL the $which delay $old ns is below 1 ps"; exit 1 }
    set line [expr {$which eq "rise" ? "$pre$new, $f$post" : "$pre$r, $new$post"}]
    set tmp [file join $root build tests faults $name.v]
    file mkdir [file dirname $tmp]
    set h [open $tmp w]; puts -nonewline $h [join [lreplace $vlines $at $at $line] \n]; close $h
    catch {exec diff -u --label a/labs/inv/eflab__inv_1.v --label b/labs/inv/eflab__inv_1.v $vf $tmp} diff
    regsub {\nchild process exited abnormally$} $diff "" diff
    if {![string match "--- a/labs/*" $diff]} { puts "make-liberty-delay-halved: FAIL diff: $diff"; exit 1 }
    set h [open [file join $root tests faults $name.patch] w]
    puts $h "DELIBERATE TEST BUG (planted fault, EFLAB specification 8.5): the $which delay of eflab__inv_1's specify"
    puts $h "path A => Y made 1 ps [expr {$step > 0 ? "longer" : "shorter"}] than the one generated from lib/eflab_tt_025C_0v20.lib ($old -> $new ns).  Applied"
    puts $h "by tests to a copy only; written by tests/faults/make-liberty-delay-halved.tcl."
    puts -nonewline $h $diff
    if {[string index $diff end] ne "\n"} { puts $h "" }
    close $h
    lappend vdone "$name.patch ($old -> $new ns)"
}

puts "make-liberty-delay-halved: wrote tests/faults/liberty-delay-halved.patch ($x -> $half) liberty-garbled-line.patch and [join $vdone {, }]"
