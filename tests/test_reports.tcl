source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Tests of scripts/reports.tcl: the committed reports (reports/*.md, labs/*/datasheet.md) against
# the twins this run regenerated, every figure within the Liberty tolerance of EFLAB specification
# §8.5 (8.5.liberty_rel_tol, 8.5.liberty_abs_tol_s for times).  Inputs: tests/cases/reports/
# (committed.md and its twin regenerated.md, written by hand in the reports' forms; each variant
# below changes one figure, word, line or section of one of them), scratch copies under
# build/tests/, and the writers of two twins: scripts/datasheet.tcl -lib/-out (make char) and
# block/report.tcl (make figures).  The run of `make reports` on this build is the make target
# itself (build/results/reports.tsv); these tests do not read it.

set ::rp_root $::eflab::test::root
set ::rp_case [file join $::eflab::test::cases reports]
set ::rp_script [file join $::rp_root scripts reports.tcl]
set ::rel [::eflab::test::spec 8.5.liberty_rel_tol]
set ::abs_s [::eflab::test::spec 8.5.liberty_abs_tol_s]

proc rd {f} { ::eflab::test::readfile $f }
proc wr {f s} { ::eflab::test::writefile $f $s; return $f }

# TEXT with FROM replaced by TO; FROM must occur exactly once.
proc edit {text from to} {
    set n 0; set i 0
    while {[set j [string first $from $text $i]] >= 0} { incr n; set i [expr {$j + 1}] }
    if {$n != 1} { error "edit: '$from' found $n times" }
    string map [list $from $to] $text
}

# Judge a pair with the rules of report NAME.  C and R are texts, or "" for the case files;
# a pair of edits {from to ...} may be given for each side.  Returns {rc output}.
proc pair {tag name {cedits {}} {redits {}} {ctext ""} {rtext ""}} {
    set d [::eflab::test::scratch reports/$tag]
    set c [expr {$ctext eq "" ? [rd [file join $::rp_case committed.md]] : $ctext}]
    set r [expr {$rtext eq "" ? [rd [file join $::rp_case regenerated.md]] : $rtext}]
    foreach {a b} $cedits { set c [edit $c $a $b] }
    foreach {a b} $redits { set r [edit $r $a $b] }
    ::eflab::test::run tclsh $::rp_script -pair $name [wr [file join $d committed.md] $c] [wr [file join $d regenerated.md] $r]
}
proc verdict {res} {
    lassign $res rc out
    list $rc [regexp -line {^reports: (PASS|FAIL)} $out -> v] [expr {[info exists v] ? $v : "none"}]
}
proc g9 {x} { format %.9g $x }

# --- the case pair, the tolerance on each side ----------------------------------------------
test reports.check/case-pair-passes {the case twin (other commit, one figure 0.24 % off) passes} -body {
    lassign [pair base char] rc out
    list $rc [string match "*PASS char:*figures compared within*" $out]
} -result {0 1}

test reports.check/stale-above-fails {a committed delay just above the regenerated one by more than the tolerance fails, naming report, line and both values} -body {
    set r 9.72432
    set c [g9 [expr {$r * (1 + $::rel) * (1 + 1e-6)}]]
    lassign [pair above char [list "9.72432 us" "$c us"]] rc out
    list $rc [regexp "committed.md line 15, figure 1: committed $c, regenerated 9.72432 \\(\[^)\]*regenerated.md line 15\\)" $out]
} -result {1 1}
test reports.check/stale-below-fails {a committed delay just below the regenerated one by more than the tolerance fails} -body {
    set c [g9 [expr {9.72432 * (1 - $::rel) * (1 - 1e-6)}]]
    lassign [pair below char [list "9.72432 us" "$c us"]] rc out
    list $rc [string match "*committed $c, regenerated 9.72432*" $out]
} -result {1 1}
test reports.check/inside-above-passes {a committed delay above the regenerated one, just inside the tolerance, passes} -body {
    verdict [pair in-above char [list "9.72432 us" "[g9 [expr {9.72432 * (1 + 0.99 * $::rel)}]] us"]]
} -result {0 1 PASS}
test reports.check/inside-below-passes {a committed delay below the regenerated one, just inside the tolerance, passes} -body {
    verdict [pair in-below char [list "9.72432 us" "[g9 [expr {9.72432 * (1 - 0.99 * $::rel)}]] us"]]
} -result {0 1 PASS}
test reports.check/regenerated-side-stale-fails {the tolerance is taken on the regenerated figure: a regenerated figure moved past it fails too} -body {
    verdict [pair regen-moved char {} [list "1.93393 fF" "[g9 [expr {1.93393 * (1 - $::rel) * (1 - 1e-5)}]] fF"]]
} -result {1 1 FAIL}
test reports.check/negative-figure-compared {a negative figure keeps its sign: -0.00135084 against +0.00135084 fails} -body {
    verdict [pair negative char [list "-0.00135084 fJ" "0.00135084 fJ"]]
} -result {1 1 FAIL}

# The absolute floor of §8.5 for times: 8.5.liberty_abs_tol_s, in the figure's own unit.
test reports.check/time-floor-inside-passes {a time 0.8 x the absolute floor from 0 passes, on each side of 0} -body {
    set v [g9 [expr {0.8 * $::abs_s / 1e-9}]]
    list [verdict [pair floor-in-pos char [list "Ring period 0 ns" "Ring period $v ns"]]] \
         [verdict [pair floor-in-neg char [list "Ring period 0 ns" "Ring period -$v ns"]]]
} -result {{0 1 PASS} {0 1 PASS}}
test reports.check/time-floor-past-fails {a time 1.2 x the absolute floor from 0 fails, on each side of 0} -body {
    set v [g9 [expr {1.2 * $::abs_s / 1e-9}]]
    list [verdict [pair floor-out-pos char [list "Ring period 0 ns" "Ring period $v ns"]]] \
         [verdict [pair floor-out-neg char [list "Ring period 0 ns" "Ring period -$v ns"]]]
} -result {{1 1 FAIL} {1 1 FAIL}}
test reports.check/no-floor-for-non-time {the absolute floor is for times only: 0.8 x it on a voltage against 0 fails} -body {
    set v [g9 [expr {0.8 * $::abs_s / 1e-9}]]
    verdict [pair floor-volt char [list "offset 0 V" "offset $v V"]]
} -result {1 1 FAIL}
test reports.check/time-unit-converted {the floor is converted to the figure's unit: 0.8 x it written in us passes} -body {
    set v [g9 [expr {0.8 * $::abs_s / 1e-6}]]
    verdict [pair floor-us char [list "stage delay 0 ns" "stage delay $v us"] [list "stage delay 0 ns" "stage delay 0 us"]]
} -result {0 1 PASS}

# --- inputs missing or garbled -------------------------------------------------------------
test reports.check/missing-twin-fails {a missing regenerated twin fails, naming it} -body {
    set d [::eflab::test::scratch reports/missing-twin]
    lassign [::eflab::test::run tclsh $::rp_script -pair char [file join $::rp_case committed.md] [file join $d none.md]] rc out
    list $rc [string match "*regenerated report*none.md is missing*" $out]
} -result {1 1}
test reports.check/missing-committed-fails {a missing committed report fails, naming it} -body {
    set d [::eflab::test::scratch reports/missing-committed]
    lassign [::eflab::test::run tclsh $::rp_script -pair char [file join $d none.md] [file join $::rp_case regenerated.md]] rc out
    list $rc [string match "*committed report*none.md is missing*" $out]
} -result {1 1}
test reports.check/empty-twin-fails {an empty twin fails (every committed line missing)} -body {
    set d [::eflab::test::scratch reports/empty-twin]
    lassign [::eflab::test::run tclsh $::rp_script -pair char [file join $::rp_case committed.md] [wr [file join $d empty.md] ""]] rc out
    list $rc [string match "*missing in the regenerated*" $out]
} -result {1 1}
test reports.check/garbled-word-fails {a line whose words differ (cell_fall garbled) fails as a differing line} -body {
    lassign [pair garbled char [list "| cell_rise | cell_fall |" "| cell_rise | cel_fall |"]] rc out
    list $rc [string match "*committed.md line 13 differs from*regenerated.md line 13 in its words*" $out]
} -result {1 1}
test reports.check/garbled-number-fails {a figure garbled into a word (9.7x2) fails} -body {
    verdict [pair garbled-num char [list "9.72432 us" "9.7x2 us"]]
} -result {1 1 FAIL}
test reports.check/unreadable-number-fails {a figure Tcl cannot read as a finite double (1e999) fails as not a number} -body {
    lassign [pair inf char [list "1.93393 fF" "1e999 fF"]] rc out
    list $rc [string match "*not a number: committed '1e999'*" $out]
} -result {1 1}
test reports.check/line-missing-in-twin-fails {a committed line that the twin lacks fails} -body {
    lassign [pair line-twin char {} [list "Liberty files: lib/eflab_tt_025C_0v20.lib (time unit 1 us, capacitance 1 fF).\n" ""]] rc out
    list $rc [string match "*committed.md line 6 missing in the regenerated*" $out]
} -result {1 1}
test reports.check/line-missing-in-committed-fails {a twin line that the committed report lacks fails} -body {
    lassign [pair line-comm char [list "Liberty files: lib/eflab_tt_025C_0v20.lib (time unit 1 us, capacitance 1 fF).\n" ""]] rc out
    list $rc [string match "*regenerated.md line 6 missing in the committed*" $out]
} -result {1 1}
test reports.check/section-missing-in-twin-fails {a committed section that the twin lacks fails} -body {
    lassign [pair sec-twin char {} [list "## Worst\n\nTwo figures for the worst-case test: 100 and 200.\n" ""]] rc out
    list $rc [string match "*section \"## Worst\" missing in the regenerated*" $out]
} -result {1 1}
test reports.check/section-missing-in-committed-fails {a twin section that the committed report lacks fails} -body {
    lassign [pair sec-comm char [list "## Worst\n\nTwo figures for the worst-case test: 100 and 200.\n" ""]] rc out
    list $rc [string match "*section \"## Worst\" missing in the committed*" $out]
} -result {1 1}
test reports.check/extra-figure-fails {a line with one figure more on one side fails} -body {
    verdict [pair extra-fig char [list "100 and 200." "100 and 200 and 300."]]
} -result {1 1 FAIL}

# Words with digits are words, compared as text; only a free-standing number is a figure.
test reports.check/words-with-digits-compared-as-text {eflab__inv_1, sky130A, x28, §8.5 and 350us changed by one digit each fail} -body {
    lmap {a b} {eflab__inv_1 eflab__inv_2 sky130A sky130B x28 x29 "§8.5)" "§8.6)" 350us 351us} {
        lindex [verdict [pair word-[string map {§ s ) {}} $a] char [list $a $b]]] 2
    }
} -result {FAIL FAIL FAIL FAIL FAIL}

# --- the worst figure named in the summary (greatest excess), both orders ----------------------
test reports.check/worst-is-greatest-excess {the summary names the figure nearest its allowance, whichever comes first} -body {
    set lo [g9 [expr {100 * (1 + 0.3 * $::rel)}]]
    set hi [g9 [expr {200 * (1 + 0.8 * $::rel)}]]
    lassign [pair worst1 char [list "100 and 200." "$lo and $hi."]] rc1 out1
    set lo2 [g9 [expr {200 * (1 + 0.3 * $::rel)}]]
    set hi2 [g9 [expr {100 * (1 + 0.8 * $::rel)}]]
    lassign [pair worst2 char [list "100 and 200." "$hi2 and $lo2."]] rc2 out2
    list $rc1 [string match "*worst: line 33, committed $hi against 200,*" $out1] \
         $rc2 [string match "*worst: line 33, committed $hi2 against 100,*" $out2]
} -result {0 1 0 1}

# --- the rules for lines that differ between runs ----------------------------------------------
test reports.rule/commit-masked {commit: another commit, with or without uncommitted changes, passes} -body {
    list [verdict [pair commit1 char {} [list "commit: 0c18e13 with uncommitted changes" "commit: 1234567"]]] \
         [verdict [pair commit2 coc {} [list "at commit 5025e61," "at commit abcdef1 + uncommitted changes,"]]]
} -result {{0 1 PASS} {0 1 PASS}}
test reports.rule/commit-line-figures-compared {commit: a figure on the commit's line is still compared (2 corners -> 3 corners fails)} -body {
    verdict [pair commit-fig char {} [list "at commit 5025e61, on vm (8 cores), over 2 corners" "at commit abcdef1, on vm (8 cores), over 3 corners"]]
} -result {1 1 FAIL}
test reports.rule/commit-only-after-word {commit: a commit named without the word "commit" is compared as text} -body {
    verdict [pair commit-bare char {} [list "drawn at e4485f6." "drawn at e4485f7."]]
} -result {1 1 FAIL}
test reports.rule/host-masked-in-coc {host: another machine and core count pass in the CoC report} -body {
    verdict [pair host coc {} [list "on vm (8 cores)" "on ci-box (16 cores)"]]
} -result {0 1 PASS}
test reports.rule/host-only-in-coc {host: the rule is the CoC report's only; in another report the same change fails} -body {
    verdict [pair host-char char {} [list "on vm (8 cores)" "on ci-box (16 cores)"]]
} -result {1 1 FAIL}
test reports.rule/host-line-figures-compared {host: the line's other figures are still compared} -body {
    verdict [pair host-fig coc {} [list "on vm (8 cores), over 2 corners" "on ci-box (16 cores), over 3 corners"]]
} -result {1 1 FAIL}
test reports.rule/seconds-column-masked {seconds-column: run times in a column headed "seconds" may differ} -body {
    verdict [pair secs char {} [list "| single, typical | 327.2 | 64 | 327.2 |" "| single, typical | 401.9 | 64 | 327.2 |"]]
} -result {0 1 PASS}
test reports.rule/seconds-column-other-columns-compared {seconds-column: another column of the same row is compared (instances 64 -> 65 fails)} -body {
    verdict [pair secs-other char {} [list "| single, typical | 327.2 | 64 | 327.2 |" "| single, typical | 401.9 | 65 | 327.2 |"]]
} -result {1 1 FAIL}
test reports.rule/seconds-column-exact-header {seconds-column: a column headed otherwise ("seconds total") is compared} -body {
    verdict [pair secs-header char {} [list "| stacks, slow | 94.3 | 24 | 94.3 |" "| stacks, slow | 94.3 | 24 | 99.9 |"]]
} -result {1 1 FAIL}
test reports.rule/seconds-column-number-cells-only {seconds-column: a cell that is not a single number is compared as text} -body {
    verdict [pair secs-text char {} [list "| stacks, slow | 94.3 |" "| stacks, slow | n/a |"]]
} -result {1 1 FAIL}
test reports.rule/char-runtime {char-runtime: the run time may differ in the char report; the cell, corner and process counts are compared} -body {
    list [verdict [pair crt char {} [list "corners: 54.2 s (at most 3" "corners: 41.4 s (at most 3"]]] \
         [verdict [pair crt-n char {} [list "corners: 54.2 s (at most 3" "corners: 41.4 s (at most 2"]]] \
         [verdict [pair crt-c char {} [list "of 3 cells at 2 corners: 54.2 s" "of 4 cells at 2 corners: 41.4 s"]]] \
         [verdict [pair crt-other block {} [list "corners: 54.2 s (at most 3" "corners: 41.4 s (at most 3"]]]
} -result {{0 1 PASS} {1 1 FAIL} {1 1 FAIL} {1 1 FAIL}}
test reports.rule/block-runtime {block-runtime: the simulation's run time may differ in the block report; tstop and the runs are compared} -body {
    list [verdict [pair brt block {} [list "tstop 0.025 s, 66.47 s)" "tstop 0.025 s, 70.1 s)"]]] \
         [verdict [pair brt-t block {} [list "tstop 0.025 s, 66.47 s)" "tstop 0.05 s, 70.1 s)"]]] \
         [verdict [pair brt-f block {} [list "f = 2656.68 Hz over 5 periods (1 run(s)" "f = 2700 Hz over 5 periods (1 run(s)"]]] \
         [verdict [pair brt-other char {} [list "tstop 0.025 s, 66.47 s)" "tstop 0.025 s, 70.1 s)"]]]
} -result {{0 1 PASS} {1 1 FAIL} {1 1 FAIL} {1 1 FAIL}}
test reports.rule/coc-runtime {coc-runtime: the CoC run times may differ in the CoC report; the other figures of those lines are compared} -body {
    list [verdict [pair ort coc {} [list "session (327.2 s)" "session (301 s)" "CoC bench 586 s" "CoC bench 600 s" "and 212 s (stacks)" "and 250 s (stacks)" "sweep 841 s for" "sweep 900 s for"]]] \
         [verdict [pair ort-n coc {} [list "for 187 ring runs" "for 190 ring runs"]]] \
         [verdict [pair ort-t coc {} [list "4 types x 3 supplies" "4 types x 2 supplies"]]] \
         [verdict [pair ort-other char {} [list "session (327.2 s)" "session (301 s)"]]]
} -result {{0 1 PASS} {1 1 FAIL} {1 1 FAIL} {1 1 FAIL}}

# --- the whole check on a build folder -----------------------------------------------------------
# A scratch build whose twins are copies of the committed reports (so every figure is equal).
proc twin_build {name} {
    set b [::eflab::test::scratch reports/$name]
    foreach {from to} {reports/char.md char/report.md reports/compare.md compare/compare.md
                        reports/block.md block/block.md reports/coc.md coc/coc.md
                        labs/inv/datasheet.md char/datasheets/inv/datasheet.md} {
        file mkdir [file dirname [file join $b $to]]
        file copy [file join $::rp_root $from] [file join $b $to]
    }
    return $b
}
proc results {f} {
    set r [dict create]
    foreach line [split [string trim [rd $f]] \n] {
        set x [split $line \t]
        if {[llength $x] != 3} { error "results line without three fields: $line" }
        dict set r [lindex $x 0] [lindex $x 1]
    }
    return $r
}
test reports.build/twins-equal-pass {every report of the table checked against an equal twin: rows met, exit 0} -body {
    set b [twin_build equal]
    lassign [::eflab::test::run tclsh $::rp_script -build $b -out [file join $b results.tsv]] rc out
    list $rc [results [file join $b results.tsv]]
} -result {0 {report.char met report.compare met report.block met report.coc met report.datasheet.eflab__inv_1 met}}
test reports.build/missing-twin-fails {a twin missing from the build folder: its row unmet naming the file, exit 1} -body {
    set b [twin_build missing]
    file delete [file join $b block block.md]
    lassign [::eflab::test::run tclsh $::rp_script -build $b -out [file join $b results.tsv]] rc out
    list $rc [dict get [results [file join $b results.tsv]] report.block] [string match "*regenerated report *reports_missing/block/block.md is missing*" $out]
} -result {1 unmet 1}
test reports.build/stale-datasheet-fails {a datasheet twin with one figure off: its row unmet, exit 1} -body {
    set b [twin_build stale]
    set f [file join $b char datasheets inv datasheet.md]
    # the typical row's pin capacitance (the 8th cell of the tt_025C_0v20 row), moved by 2 %
    set t [rd $f]
    if {![regexp -line {^\| tt_025C_0v20 \|(?:[^|]*\|){6} ([0-9.]+) ff \|} $t -> cin]} { error "no pin capacitance in $f" }
    set moved [format %.3g [expr {$cin * 1.02}]]
    wr $f [edit $t "| $cin ff |" "| $moved ff |"]
    lassign [::eflab::test::run tclsh $::rp_script -build $b -out [file join $b results.tsv]] rc out
    list $rc [dict get [results [file join $b results.tsv]] report.datasheet.eflab__inv_1] [string match "*committed $cin, regenerated $moved*" $out]
} -result {1 unmet 1}

# --- the twins' writers ----------------------------------------------------------------------------
test reports.datasheet/twin-from-lib-dir {scripts/datasheet.tcl -lib -out writes the datasheet from another Liberty folder; a changed pin capacitance shows in it and fails the check} -body {
    set d [::eflab::test::scratch reports/datasheet-twin]
    file copy [file join $::rp_root lib] [file join $d lib]
    set lf [file join $d lib eflab_tt_025C_0v20.lib]
    set s [rd $lf]
    if {[regsub {(pin \(A\) \{\s*direction : input ;\s*capacitance : )([0-9.]+)} $s {\1 2.5} s] != 1} { error "no pin A capacitance" }
    wr $lf $s
    lassign [::eflab::test::run tclsh [file join $::rp_root scripts datasheet.tcl] -lib [file join $d lib] -out [file join $d out]] rc1 out1
    set tw [file join $d out inv datasheet.md]
    lassign [::eflab::test::run tclsh $::rp_script -pair datasheet.eflab__inv_1 [file join $::rp_root labs inv datasheet.md] $tw] rc2 out2
    if {![regexp -line {^\| tt_025C_0v20 \|(?:[^|]*\|){6} ([0-9.]+) ff \|} [rd [file join $::rp_root labs inv datasheet.md]] -> cin]} { error "no pin capacitance in the committed datasheet" }
    list $rc1 [file exists $tw] $rc2 [string match "*committed $cin, regenerated 2.5*" $out2]
} -result {0 1 1 1}
test reports.datasheet/twin-of-committed-lib-equal {scripts/datasheet.tcl -lib lib/ -out writes the committed datasheet} -body {
    set d [::eflab::test::scratch reports/datasheet-same]
    lassign [::eflab::test::run tclsh [file join $::rp_root scripts datasheet.tcl] -lib [file join $::rp_root lib] -out $d] rc out
    list $rc [expr {[rd [file join $d inv datasheet.md]] eq [rd [file join $::rp_root labs inv datasheet.md]]}]
} -result {0 1}
test reports.datasheet/lib-without-out-refused {scripts/datasheet.tcl -lib without -out is a usage error} -body {
    lindex [::eflab::test::run tclsh [file join $::rp_root scripts datasheet.tcl] -lib [file join $::rp_root lib]] 0
} -result 1

# block/report.tcl on the case rows and decks.  SIMS: corner -> {deck-name options ...}.
proc block_report {name args} {
    set o [dict create -block [file join $::rp_case block.tsv] -figures [file join $::rp_case figures.tsv] -sims {}]
    foreach {k v} $args { dict set o $k $v }
    set d [::eflab::test::scratch reports/block-$name]
    file mkdir [file join $d results]
    foreach {k f} {-block block.tsv -figures figures.tsv} {
        if {[dict get $o $k] ne ""} { file copy [dict get $o $k] [file join $d results $f] }
    }
    set deck [rd [file join $::rp_case run1.sp]]
    set sims [dict get $o -sims]
    if {![dict size $sims]} { set sims {tt_025C_0v20 {run1.sp {}} ss_n40C_0v20 {run1.sp {}}} }
    dict for {c decks} $sims {
        foreach {dn opts} $decks {
            set t [expr {$opts eq "" ? $deck : [regsub -line {^\.options .*$} $deck ".options $opts"]}]
            wr [file join $d sim sim_$c $dn] $t
        }
    }
    set out [file join $d block.md]
    lassign [::eflab::test::run tclsh [file join $::rp_root block report.tcl] -results [file join $d results] -sim [file join $d sim] -out $out] rc msg
    list $rc [expr {[file exists $out] ? [rd $out] : ""}] $msg
}
test reports.block/writes-rows-and-options {block/report.tcl writes every block.spine row, every figures row and the decks' options} -body {
    lassign [block_report ok] rc md
    list $rc [regexp -line {^\| block.spine.sta-vs-sim \| met: tt_025C_0v20: sim 2656.7 Hz} $md] \
        [regexp -line {^\| figure.inv-ring \| \*\*unmet\*\*: energy ratio} $md] \
        [string match "*options gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear at both corners*" $md] \
        [regexp -line {^\| block.pnr \|} $md]
} -result {0 1 1 1 0}
test reports.block/last-deck-read {block/report.tcl reads the options of the last run's deck (run10 after run9, either order of writing)} -body {
    lassign [block_report last1 -sims {tt_025C_0v20 {run9.sp abstol=9 run10.sp abstol=10} ss_n40C_0v20 {run1.sp abstol=1}}] rc1 md1
    lassign [block_report last2 -sims {tt_025C_0v20 {run10.sp abstol=10 run9.sp abstol=9} ss_n40C_0v20 {run2.sp abstol=2 run1.sp abstol=1}}] rc2 md2
    list $rc1 [string match "*tt_025C_0v20: abstol=10; ss_n40C_0v20: abstol=1 (*" $md1] \
         $rc2 [string match "*tt_025C_0v20: abstol=10; ss_n40C_0v20: abstol=2 (*" $md2]
} -result {0 1 0 1}
test reports.block/missing-figures-fails {block/report.tcl without figures.tsv fails and writes nothing} -body {
    lassign [block_report nofig -figures ""] rc md msg
    list $rc $md [string match "*missing*figures.tsv*" $msg]
} -result {1 {} 1}
test reports.block/garbled-row-fails {block/report.tcl on a results line without three fields fails} -body {
    set d [::eflab::test::scratch reports/block-garbled-in]
    set f [wr [file join $d block.tsv] "[rd [file join $::rp_case block.tsv]]block.spine.lvs met\n"]
    lassign [block_report garbled -block $f] rc md msg
    list $rc $md [string match "*not id, met|unmet, detail*" $msg]
} -result {1 {} 1}
test reports.block/deck-without-options-fails {block/report.tcl on a deck without an .options line fails} -body {
    # a deck with its .options line removed
    set b [::eflab::test::scratch reports/block-noopt2]
    file mkdir [file join $b results]
    file copy [file join $::rp_case block.tsv] [file join $::rp_case figures.tsv] [file join $b results]
    wr [file join $b sim sim_tt_025C_0v20 run1.sp] [rd [file join $::rp_case run1.sp]]
    wr [file join $b sim sim_ss_n40C_0v20 run1.sp] [regsub -line {^\.options .*$} [rd [file join $::rp_case run1.sp]] "* no options"]
    lassign [::eflab::test::run tclsh [file join $::rp_root block report.tcl] -results [file join $b results] -sim [file join $b sim] -out [file join $b block.md]] rc msg
    list $rc [file exists [file join $b block.md]] [string match "*no .options line*" $msg]
} -result {1 0 1}
# --- no twin from an earlier run stands in for this run's -----------------------------------
test reports.fresh/char-twins-removed-first {make char (bench/char/make.tcl build) removes the report and datasheet twins before anything else: a run that stops at once leaves neither} -body {
    set b [::eflab::test::scratch reports/fresh-char]
    wr [file join $b char report.md] "old\n"
    wr [file join $b char datasheets inv datasheet.md] "old\n"
    set r [::eflab::test::with_env EFLAB_BUILD $b {
        ::eflab::test::run env -u PDK_ROOT tclsh [file join $::rp_root bench char make.tcl] build [file join $b results char.tsv]
    }]
    list [lindex $r 0] [file exists [file join $b char report.md]] [file exists [file join $b char datasheets]]
} -result {1 0 0}
test reports.fresh/block-twin-removed-first {block/report.tcl removes its output first: failing on a missing input, it leaves no earlier report} -body {
    set d [::eflab::test::scratch reports/fresh-block]
    set out [wr [file join $d block.md] "old\n"]
    lassign [::eflab::test::run tclsh [file join $::rp_root block report.tcl] -results [file join $d none] -sim [file join $d none] -out $out] rc msg
    list $rc [file exists $out]
} -result {1 0}
test reports.fresh/compare-and-coc-twins-removed-first {make compare and make coc remove their reports before the first bench runs} -body {
    lassign [::eflab::test::run make -C $::rp_root -n compare coc BUILD=/nowhere] rc out
    set lines [split $out \n]
    set rmc [lsearch -regexp $lines {^rm -f /nowhere/compare/compare\.md$}]
    set cmp [lsearch -regexp $lines {compare/compare\.tcl}]
    set rmo [lsearch -regexp $lines {^rm -f \S+/coc\.tsv /nowhere/coc/coc\.md$}]
    set coc [lsearch -regexp $lines {bench/coc/coc\.tcl}]
    list $rc [expr {$rmc >= 0 && $rmc < $cmp}] [expr {$rmo >= 0 && $rmo < $coc}]
} -result {0 1 1}
# --- the near-zero rule (a figure at most rel x the line's largest figure of its unit) -----------------
# One line: a ring's peak of 0.2052 V and a trough; the near-zero limit is rel x 0.2052 V.
proc nzline {trough {peak 0.2052} {order pt}} {
    set p "lowest peak $peak V"; set t "highest trough $trough V"
    return "# Ring\n\n[expr {$order eq {pt} ? "$p, $t" : "$t, $p"}], limit 0.0200 V.\n"
}
set ::nzlim [expr {$::rel * 0.2052}]
foreach {name c r pass} [list \
    inside      0.0001 [format %.4f [expr {0.95 * $::nzlim}]] 1 \
    sign-flip   [format %.4f [expr {-0.6 * $::nzlim}]] [format %.4f [expr {0.6 * $::nzlim}]] 0 \
    above-limit [format %.4f [expr {1.05 * $::nzlim}]] 0.0001 0 \
] {
    foreach order {pt tp} {
        test reports.near-zero/$name-$order "near-zero rule, trough committed $c V against $r V beside a 0.2052 V peak ($order): [expr {$pass ? {passes} : {fails}}]" -body {
            lassign [verdict [pair nz-$name-$order block {} {} [nzline $c 0.2052 $order] [nzline $r 0.2052 $order]]] rc ok v
            list $rc $v
        } -result [list [expr {!$pass}] [expr {$pass ? "PASS" : "FAIL"}]]
    }
}
test reports.near-zero/largest-of-both-sides "the near-zero limit is taken from the larger peak of the two lines, in either order" -body {
    # committed peak 0.2052 V, regenerated peak 0.2050 V (0.1 %: within the Liberty tolerance)
    set a [verdict [pair nz-both-a block {} {} [nzline 0.0001 0.2052] [nzline 0.00205 0.2050]]]
    set b [verdict [pair nz-both-b block {} {} [nzline 0.00205 0.2050] [nzline 0.0001 0.2052]]]
    list [lindex $a 2] [lindex $b 2]
} -result {PASS PASS}
test reports.near-zero/no-unit-not-near-zero "a figure without a unit word is never judged near zero: 1 against 2 beside 1000 fails" -body {
    lindex [verdict [pair nz-nounit block {} {} "# Ring\n\nCounts 1 and 1000.\n" "# Ring\n\nCounts 2 and 1000.\n"]] 2
} -result FAIL
test reports.near-zero/other-unit-not-used "the limit comes from figures of the same unit only: a 0.0001 V trough against 0.0020 V beside 100 fJ fails" -body {
    lindex [verdict [pair nz-unit block {} {} "# Ring\n\nTrough 0.0001 V, energy 100 fJ.\n" "# Ring\n\nTrough 0.0020 V, energy 100 fJ.\n"]] 2
} -result FAIL
test reports.near-zero/largest-per-unit-both-orders "the largest magnitude per unit word, inputs in both orders" -body {
    source $::rp_script
    set f1 {{a 0.2 1.0 0 V} {b -0.5 1.0 0 V} {c 3 1.0 0 fJ}}
    list [::eflab::reports::largest_per_unit $f1] [::eflab::reports::largest_per_unit [lreverse $f1]]
} -result {{V 0.5 fJ 3} {fJ 3 V 0.5}}

cleanupTests
