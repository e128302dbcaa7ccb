source [file join [file dirname [file normalize [info script]]] lib.tcl]
# The unmet list (EFLAB specification §12.3), on small self-written rows and results files.
set unmet [file join $::eflab::test::root scripts unmet.tcl]
set rows  [file join $::eflab::test::cases unmet rows.tsv]
proc unmet_run {name results} {
    set d [::eflab::test::scratch unmet/$name]
    foreach {f s} $results { ::eflab::test::writefile [file join $d $f] $s }
    ::eflab::test::run tclsh $::unmet $d $::rows
}
test unmet/row-with-no-result-is-listed {a row no results file mentions is listed} -body {
    lassign [unmet_run nores {a.tsv "r.one\tmet\tok\n"}] rc out
    list $rc [regexp {UNMET r.two } $out] [regexp {UNMET r.three } $out] [regexp {UNMET r.one } $out]
} -result {0 1 1 0}
test unmet/unmet-beats-met {a row with one met and one unmet result is listed with the reason} -body {
    lassign [unmet_run both {a.tsv "r.one\tmet\tok\n" b.tsv "r.one\tunmet\tswing 12 %\n"}] rc out
    list $rc [regexp {UNMET r.one .*swing 12 %} $out]
} -result {0 1}
test unmet/figure-missed-is-listed {an unmet id that is not a row is listed as a figure} -body {
    lassign [unmet_run fig {a.tsv "fig.x\tunmet\t11 % off\nr.one\tmet\tok\nr.two\tmet\tok\nr.three\tmet\tok\n"}] rc out
    list $rc [regexp {UNMET fig.x \[figure\] .*11 % off} $out] [regexp {unmet: 0 of 3 rows, 1 figure} $out]
} -result {0 1 1}
test unmet/all-met {all rows met: nothing listed} -body {
    lassign [unmet_run all {a.tsv "r.one\tmet\tok\nr.two\tmet\tok\nr.three\tmet\tok\n"}] rc out
    list $rc [regexp {UNMET r} $out] [regexp {unmet: 0 of 3 rows, 0 figure} $out]
} -result {0 0 1}
test unmet/garbled-results-fails {a results line with two fields fails the script} -body {
    lassign [unmet_run garbled {a.tsv "r.one\tmet\n"}] rc out
    list $rc [regexp {NOT COMPUTED} $out]
} -result {1 1}
test unmet/bad-status-fails {a results line with an unknown status fails} -body {
    lassign [unmet_run status {a.tsv "r.one\tpassed\tok\n"}] rc out
    set rc
} -result 1
test unmet/missing-rows-fails {a missing rows file fails} -body {
    set d [::eflab::test::scratch unmet/norows]
    lassign [::eflab::test::run tclsh $::unmet $d [file join $d nosuch.tsv]] rc out
    set rc
} -result 1
test unmet/missing-results-folder-fails {a missing results folder fails} -body {
    lassign [::eflab::test::run tclsh $::unmet /nonexistent/results $::rows] rc out
    set rc
} -result 1
test unmet/garbled-rows-fails {a rows file with a short line fails} -body {
    set d [::eflab::test::scratch unmet/garbledrows]
    ::eflab::test::writefile [file join $d rows.tsv] "id\tsection\tmilestone\twhat\nr.one\t1.1\n"
    ::eflab::test::writefile [file join $d res a.tsv] "r.one\tmet\tok\n"
    lassign [::eflab::test::run tclsh $::unmet [file join $d res] [file join $d rows.tsv]] rc out
    set rc
} -result 1
test unmet/real-rows-parse {the specification's rows.tsv parses and every row is listed when nothing is met} -body {
    set d [::eflab::test::scratch unmet/real]
    lassign [::eflab::test::run tclsh $::unmet $d] rc out
    set h [open [file join $::eflab::test::shared spec rows.tsv]]; set n [expr {[llength [lsearch -all -regexp [split [read $h] \n] {\S}]] - 1}]; close $h
    list $rc [regexp "unmet: $n of $n rows" $out]
} -result {0 1}
cleanupTests
