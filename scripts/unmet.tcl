#!/usr/bin/env tclsh
# The unmet list (EFLAB specification §12.3): every row of the specification's rows.tsv not shown
# met by this run, and every figure missed, each with its reason.
#   tclsh scripts/unmet.tcl ?RESULTS_DIR? ?ROWS_TSV?
# RESULTS_DIR (default build/results) holds *.tsv files written by this run's build steps and tests,
# one line per result: <id> TAB met|unmet TAB <detail>.  A row is met when at least one result
# says met and none says unmet.  Ids that are not rows (figures, listed test misses) are listed
# when unmet.  Exit 0 when the list was computed (whatever it holds); exit 1 on a missing or
# garbled rows file or results file.
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv rdir rows
if {$rdir eq ""} { set rdir [file join $root build results] }
if {$rows eq ""} { set rows [file join $root .. shared spec rows.tsv] }

proc fail {msg} { puts "UNMET LIST NOT COMPUTED: $msg"; exit 1 }

if {![file readable $rows]} { fail "rows file $rows is missing" }
set h [open $rows]; set lines [split [read $h] \n]; close $h
set order {}; set info [dict create]
set n 0
foreach line $lines {
    incr n
    if {[string trim $line] eq ""} continue
    set f [split $line \t]
    if {[llength $f] != 4} { fail "$rows line $n: expected 4 tab-separated fields: $line" }
    if {$n == 1} {
        if {$f ne {id section milestone what}} { fail "$rows: unexpected header: $line" }
        continue
    }
    lassign $f id sec ms what
    if {[dict exists $info $id]} { fail "$rows line $n: duplicate row id $id" }
    lappend order $id
    dict set info $id [list $sec $ms $what]
}
if {![llength $order]} { fail "$rows has no rows" }

set met [dict create]; set unmet [dict create]; set extra {}
if {![file isdirectory $rdir]} { fail "results folder $rdir is missing" }
set files [lsort [glob -nocomplain -directory $rdir *.tsv]]
foreach rf $files {
    set h [open $rf]; set rl [split [read $h] \n]; close $h
    set n 0
    foreach line $rl {
        incr n
        if {[string trim $line] eq ""} continue
        set f [split $line \t]
        if {[llength $f] != 3} { fail "[file tail $rf] line $n: expected id, status, detail: $line" }
        lassign $f id st det
        if {$st ni {met unmet}} { fail "[file tail $rf] line $n: status must be met or unmet: $line" }
        if {![regexp {^[A-Za-z0-9_.:/+-]+$} $id]} { fail "[file tail $rf] line $n: bad id: $line" }
        if {$st eq "met"} { dict lappend met $id "[file tail $rf]: $det" } else { dict lappend unmet $id "[file tail $rf]: $det" }
        if {![dict exists $info $id] && $id ni $extra} { lappend extra $id }
    }
}

set listed 0
puts "UNMET LIST (EFLAB specification §12.3), from [llength $files] results file(s) in $rdir"
foreach id $order {
    lassign [dict get $info $id] sec ms what
    if {[dict exists $unmet $id]} {
        set why [join [dict get $unmet $id] "; "]
    } elseif {[dict exists $met $id]} {
        continue
    } else {
        set why "not built or not shown met by this run ($what)"
    }
    incr listed
    puts "UNMET $id \[§$sec, $ms\] $why"
}
set figs 0
foreach id $extra {
    if {![dict exists $unmet $id]} continue
    incr figs
    puts "UNMET $id \[figure\] [join [dict get $unmet $id] {; }]"
}
set nmet [expr {[llength $order] - $listed}]
puts "unmet: $listed of [llength $order] rows, $figs figure(s) missed; $nmet rows met by this run"
if {$listed || $figs} { puts "release: not cut while the unmet list holds a row" }
exit 0
