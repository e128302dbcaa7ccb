#!/usr/bin/env tclsh
# EFLAB test runner: runs every tests/test_*.tcl (or those named) in its own tclsh,
# reads tcltest's summary and FAILED lines, writes build/results/tests.tsv (rows of the
# specification shown met or not by tests named "<row id>/...") and prints
# "N passed, N failed" as its last line.  Exits 1 when any test fails (other than a listed
# miss in tests/misses.tsv), is skipped, or a file ends without a tcltest summary.
set root  [file dirname [file dirname [file normalize [info script]]]]
set build [expr {[info exists env(EFLAB_BUILD)] ? $env(EFLAB_BUILD) : [file join $root build]}]
set files [lsort [glob -nocomplain [file join $root tests test_*.tcl]]]
if {[llength $argv]} {
    set files {}
    foreach a $argv { lappend files [file normalize $a] }
}
if {![llength $files]} { puts "no test files"; puts "0 passed, 1 failed"; exit 1 }

# Listed misses: test name <TAB> reason.  They are reported, put on the unmet list, and do
# not fail the run.
set misses [dict create]
set mf [file join $root tests misses.tsv]
if {[file exists $mf]} {
    set h [open $mf]
    foreach line [split [read $h] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 2} { puts "tests/misses.tsv: unparsed line: $line"; exit 1 }
        dict set misses [lindex $f 0] [lindex $f 1]
    }
    close $h
}

set passed 0; set failed 0; set skipped 0; set bad {}
set names [dict create]      ;# test name -> pass|fail
set missed {}
foreach f $files {
    set t0 [clock milliseconds]
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    set sum ""
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> n]} { dict set names $n pass }
        if {[regexp {^==== (\S+) FAILED} $line -> n]} { dict set names $n fail }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> tt p s fl]} {
            set sum [list $tt $p $s $fl]
        }
    }
    set log [file join $build tests logs [file rootname [file tail $f]].log]
    file mkdir [file dirname $log]
    set h [open $log w]; puts $h $out; close $h
    if {$sum eq ""} {
        puts "FILE [file tail $f]: no tcltest summary (crash or exit before cleanupTests), see $log"
        puts [join [lrange [split $out \n] end-15 end] \n]
        lappend bad [file tail $f]; incr failed; continue
    }
    lassign $sum tt p s fl
    if {$s > 0} { puts "FILE [file tail $f]: $s skipped test(s): a skip is a failure here"; incr skipped $s }
    incr passed $p
    puts [format "%-34s %3d passed %3d failed  %6.1f s" [file tail $f] $p $fl $secs]
    if {$fl > 0} {
        foreach line [split $out \n] { if {[regexp {^==== \S+ FAILED} $line]} { puts "   $line" } }
    }
}
set realfail 0
foreach {n st} $names {
    if {$st ne "fail"} continue
    if {[dict exists $misses $n]} { lappend missed $n } else { incr realfail }
}
# Results for the unmet list: rows named by test prefixes.
set rows [dict create]
foreach {n st} $names {
    set i [string first / $n]
    if {$i < 0} continue
    set row [string range $n 0 [expr {$i-1}]]
    if {![dict exists $rows $row]} { dict set rows $row {} }
    if {$st eq "fail"} { dict lappend rows $row $n }
}
file mkdir [file join $build results]
set h [open [file join $build results tests.tsv] w]
foreach row [lsort [dict keys $rows]] {
    set fails [dict get $rows $row]
    if {[llength $fails]} {
        puts $h "$row\tunmet\ttests failed: [join $fails {, }]"
    } else {
        puts $h "$row\tmet\tall tests named $row/... passed"
    }
}
foreach n $missed { puts $h "test:$n\tunmet\tlisted miss: [dict get $misses $n]" }
close $h
foreach n $missed { puts "listed miss (does not fail CI): $n -- [dict get $misses $n]" }
set nfail [expr {$realfail + [llength $bad] + $skipped}]
puts "tests: $passed passed, $nfail failed"
exit [expr {$nfail > 0 ? 1 : 0}]
