#!/usr/bin/env tclsh
# The committed reports against the reports this run regenerated (EFLAB specification §8.5: each
# figure within the Liberty tolerance, 8.5.liberty_rel_tol of the regenerated figure, or
# 8.5.liberty_abs_tol_s for a time, whichever is larger; values read through template/spec.tcl and
# judged by ::eflab::libread::within, the judge of the Liberty comparison).
#
#   tclsh scripts/reports.tcl ?-build DIR? ?-out RESULTS_TSV?
#       every report of the table below; DIR defaults to EFLAB_BUILD, else build/; RESULTS_TSV to
#       DIR/results/reports.tsv, one row report.<name> met|unmet per report.
#   tclsh scripts/reports.tcl -pair NAME COMMITTED REGENERATED
#       one pair of files, judged with the rules of report NAME (the tests use it).
# Prints one line per finding and a last line "reports: PASS ..." or "reports: FAIL ..."; exits 1
# on any finding, a missing file (committed or regenerated), or an error.
#
# Committed report -> regenerated twin (written by the build step named):
#   reports/char.md               BUILD/char/report.md          make char (bench/char/make.tcl)
#   reports/compare.md            BUILD/compare/compare.md      make compare (CMP_REPORT)
#   reports/block.md              BUILD/block/block.md          make figures (block/report.tcl)
#   reports/coc.md                BUILD/coc/coc.md              make coc (bench/coc/report.tcl)
#   labs/<lab>/datasheet.md       BUILD/char/datasheets/<lab>/datasheet.md
#                                 make char (scripts/datasheet.tcl -lib BUILD/char/lib), one per
#                                 lab cell of template/cells.tcl
#
# How two texts are compared.  Each text is cut into sections at its heading lines (lines starting
# with #); the sections are matched in order by their heading, and a section on one side only is a
# finding.  Within a matched section the non-blank lines (trailing blanks dropped) are matched in
# order by their words: a line with every figure replaced by a placeholder.  A line on one side
# only is a finding ("missing"), and so is a line whose words differ ("differs", a garbled line).
# On each matched pair of lines every figure is compared, in order, within the tolerance, and a
# figure outside it is a finding naming the report, both line numbers and both values.
#   A figure is a decimal number (optional sign, fraction, exponent) standing alone: not glued to
#   a letter, digit, underscore, dot or § on either side (so eflab__inv_1, sky130A, x28, 8e11e83 and
#   §8.5 are words, compared as text).  A minus sign is the number's own when nothing but a blank or
#   an opening bracket precedes it.  It is a time when a unit ps, ns, us, ms or s follows it after
#   at most one blank; only then does the absolute floor of 8.5.liberty_abs_tol_s apply (converted
#   to that unit).  A number text that Tcl cannot read as a finite double is a finding.
#   Near zero (the rule of EFLAB specification §4.4 for figures near zero): a figure followed by a
#   unit word (letters or %, e.g. V, fJ, %), whose committed and regenerated values are both at
#   most 8.5.liberty_rel_tol x the largest magnitude of the figures with the same unit word on the
#   two lines, is judged against 8.5.liberty_rel_tol x that largest magnitude instead (a ring's
#   trough of a few mV beside its peak, a tightened run's change of 0.006 % beside its limit of
#   1 %, where the last printed digit is noise).
#
# Lines that differ between two runs of the same commit and inputs are masked, on both sides, by
# these rules and no others (each one has tests in tests/test_reports.tcl: the masked part may
# differ, every other figure of the line is still compared):
#   commit         every report: the commit named after the word "commit" ("commit: 3380c03",
#                  "at commit 5025e61"), with a following "with uncommitted changes" or
#                  "+ uncommitted changes".  A commit named without the word is compared as text,
#                  and so is whatever follows the first commit (bench/coc/report.tcl names one
#                  commit per stage when its stages ran at different commits: such a report
#                  differs from a one-commit twin and fails).
#   host           coc: the machine's name and core count in "on HOST (N cores)".
#   seconds-column every report: the cells of a table column whose header cell is exactly
#                  "seconds" or "ngspice seconds" (run times), where a cell is a single number.
#   char-runtime   char: the run time in "corners: N s (at most".
#   block-runtime  block: the simulation's run time in "tstop T s, N s)" (T is compared).
#   coc-runtime    coc: "one ngspice session (N s)", and "CoC bench N s of ngspice time (single
#                  devices, three sessions) and N s (stacks); transient sweep N s for".
# No folder path appears in these reports, so there is no rule for one.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template spec.tcl]
source [file join $root template cells.tcl]
source [file join $root bench char libread.tcl]

namespace eval ::eflab::reports {
    variable rel   [::eflab::spec 8.5.liberty_rel_tol]
    variable abs_s [::eflab::spec 8.5.liberty_abs_tol_s]
    variable units {ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0}
    # name glob, rule name, regexp whose capture groups are masked
    variable rules {
        *     commit        {\mcommit:? ([0-9a-f]{7,40}(?: with uncommitted changes| \+ uncommitted changes)?)\M}
        coc   host          {\mon (\S+) \(([0-9]+) cores\)}
        char  char-runtime  {\mcorners: ([0-9.]+) s \(at most\M}
        block block-runtime {\mtstop [0-9.eE+-]+ s, ([0-9.]+) s\)}
        coc   coc-runtime   {\mone ngspice session \(([0-9.]+) s\)}
        coc   coc-runtime   {\mCoC bench ([0-9.]+) s of ngspice time \(single devices, three sessions\) and ([0-9.]+) s \(stacks\); transient sweep ([0-9.]+) s for\M}
    }
    variable seconds_headers {seconds {ngspice seconds}}
}

proc ::eflab::reports::readfile {f} {
    if {![file exists $f]} { error "missing $f" }
    set h [open $f]; fconfigure $h -encoding utf-8; set s [read $h]; close $h
    return $s
}

# LINE with the capture groups of every rule of report NAME replaced by <masked:RULE>.
proc ::eflab::reports::mask {name line} {
    variable rules
    foreach {glob rule re} $rules {
        if {![string match $glob $name]} continue
        set out ""; set start 0
        while {[llength [set m [regexp -inline -indices -start $start $re $line]]]} {
            lassign [lindex $m 0] wa wb
            if {$wb < $wa} break
            set seg [string range $line $start $wb]
            foreach sp [lreverse [lrange $m 1 end]] {
                lassign $sp a b
                if {$a < 0} continue
                set seg [string replace $seg [expr {$a - $start}] [expr {$b - $start}] "<masked:$rule>"]
            }
            append out $seg
            set start [expr {$wb + 1}]
        }
        set line "$out[string range $line $start end]"
    }
    return $line
}

# Split a table row into cells on unescaped pipes; returns {cells} (first and last empty parts
# of the leading and trailing pipe included).
proc ::eflab::reports::cells {line} {
    split [string map {\\| \x01} $line] |
}

# The lines of TEXT for report NAME: a list of {number masked_text}, with the seconds-column rule
# applied; blank lines dropped, trailing blanks trimmed.
proc ::eflab::reports::lines {name text} {
    variable seconds_headers
    set raw [split $text \n]
    set out {}
    set mcols {}
    set intable 0
    for {set i 0} {$i < [llength $raw]} {incr i} {
        set l [string trimright [lindex $raw $i]]
        set next [string trimright [lindex $raw [expr {$i + 1}]]]
        if {[string index $l 0] eq "|" && [regexp {^\|(\s*:?-+:?\s*\|)+$} $next]} {
            # a table header: the columns to mask
            set mcols {}
            set k 0
            foreach c [cells $l] { if {[string trim $c] in $seconds_headers} { lappend mcols $k }; incr k }
            set intable 1
        } elseif {[string index $l 0] eq "|" && $intable} {
            if {[llength $mcols]} {
                set cs [cells $l]
                foreach k $mcols {
                    if {$k < [llength $cs] && [regexp {^\s*[0-9]+(\.[0-9]+)?\s*$} [lindex $cs $k]]} {
                        lset cs $k " <masked:seconds-column> "
                    }
                }
                set l [string map {\x01 \\|} [join $cs |]]
            }
        } else {
            set intable 0; set mcols {}
        }
        if {[string trim $l] eq ""} continue
        lappend out [list [expr {$i + 1}] [mask $name $l]]
    }
    return $out
}

# The figures of a (masked) line: {skeleton figures}; figures a list of {text value unit_s
# is_time unit_word}.  value is "" when the text is not a finite double; unit_word is the word of
# letters or % that follows the number after at most one blank ("" when none).
proc ::eflab::reports::figures {line} {
    variable units
    set skel ""
    set figs {}
    set pos 0
    set n [string length $line]
    foreach m [regexp -all -inline -indices {[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?} $line] {
        lassign $m a b
        set before [expr {$a > 0 ? [string index $line [expr {$a - 1}]] : ""}]
        set after [string index $line [expr {$b + 1}]]
        if {[regexp {[[:alnum:]_.\u00a7]} $before] || [regexp {[[:alnum:]_]} $after]} continue
        # a following ".digit" would have been taken by the pattern; "1.2.3" leaves ".3": a word
        if {$after eq "." && [regexp {[0-9]} [string index $line [expr {$b + 2}]]]} continue
        if {$before eq "-"} {
            set bb [expr {$a > 1 ? [string index $line [expr {$a - 2}]] : ""}]
            if {$bb eq "" || [regexp {[[:space:](\[]} $bb]} { incr a -1 }
        }
        set text [string range $line $a $b]
        set val ""
        if {![catch {expr {double($text)}} v] && $v == $v && abs($v) != Inf} { set val $v }
        set unit 1.0; set is_time 0
        if {[regexp {^ ?(ps|ns|us|ms|s)(?![[:alnum:]_])} [string range $line [expr {$b + 1}] end] -> u]} {
            set unit [dict get $units $u]; set is_time 1
        }
        # the unit word (letters or %) after the number, at most one blank between; "" if none
        set uword ""
        regexp {^ ?([[:alpha:]%]+)} [string range $line [expr {$b + 1}] end] -> uword
        append skel [string range $line $pos [expr {$a - 1}]] "\u00a4"
        set pos [expr {$b + 1}]
        lappend figs [list $text $val $unit $is_time $uword]
    }
    append skel [string range $line $pos end]
    list $skel $figs
}

# The largest magnitude per unit word among FIGS (figures of both sides of one line pair):
# dict unit_word -> value; figures without a unit word or value are left out.
proc ::eflab::reports::largest_per_unit {figs} {
    set big [dict create]
    foreach f $figs {
        lassign $f t v u tm w
        if {$w eq "" || $v eq ""} continue
        if {![dict exists $big $w] || abs($v) > [dict get $big $w]} { dict set big $w [expr {abs($v)}] }
    }
    return $big
}

# The near-zero rule (the one of EFLAB specification §4.4 for a figure near zero, applied to a
# line of a report): a figure with unit word W whose committed and regenerated values are both
# at most rel x the largest magnitude of a W figure on the same line pair (BIG) is judged against
# rel x that largest magnitude.  Returns {near_zero ok excess}; near_zero 0 leaves the figure to
# the Liberty tolerance.
proc ::eflab::reports::near_zero {vc vr w big} {
    variable rel
    if {$w eq "" || ![dict exists $big $w]} { return {0 0 0} }
    set lim [expr {$rel * [dict get $big $w]}]
    if {$lim <= 0 || abs($vc) > $lim || abs($vr) > $lim} { return {0 0 0} }
    set d [expr {abs($vc - $vr)}]
    list 1 [expr {$d <= $lim}] [expr {$d / $lim}]
}

# Longest common subsequence of two lists of strings: list of {i j} index pairs.
proc ::eflab::reports::lcs {a b} {
    set n [llength $a]; set m [llength $b]
    # L(i,j) = LCS length of a[i..] and b[j..]
    for {set i $n} {$i >= 0} {incr i -1} { set L($i,$m) 0 }
    for {set j $m} {$j >= 0} {incr j -1} { set L($n,$j) 0 }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set ai [lindex $a $i]
        for {set j [expr {$m - 1}]} {$j >= 0} {incr j -1} {
            if {$ai eq [lindex $b $j]} {
                set L($i,$j) [expr {$L([expr {$i+1}],[expr {$j+1}]) + 1}]
            } else {
                set x $L([expr {$i+1}],$j); set y $L($i,[expr {$j+1}])
                set L($i,$j) [expr {$x >= $y ? $x : $y}]
            }
        }
    }
    set r {}
    set i 0; set j 0
    while {$i < $n && $j < $m} {
        if {[lindex $a $i] eq [lindex $b $j]} { lappend r [list $i $j]; incr i; incr j
        } elseif {$L([expr {$i+1}],$j) >= $L($i,[expr {$j+1}])} { incr i } else { incr j }
    }
    return $r
}

# Sections of a list of lines: list of {heading lines}; heading is the masked skeleton of the
# heading line ("" for lines before the first heading).
proc ::eflab::reports::sections {lines} {
    set secs {}
    set head ""; set cur {}; set started 0
    foreach l $lines {
        if {[string index [lindex $l 1] 0] eq "#"} {
            if {$started || [llength $cur]} { lappend secs [list $head $cur] }
            set head [lindex [figures [lindex $l 1]] 0]; set cur [list $l]; set started 1
        } else {
            lappend cur $l
        }
    }
    if {$started || [llength $cur]} { lappend secs [list $head $cur] }
    return $secs
}

proc ::eflab::reports::short {s {n 140}} {
    set s [string trim $s]
    expr {[string length $s] > $n ? "[string range $s 0 [expr {$n - 4}]] ..." : $s}
}

# Compare the committed text C (file label CF) with the regenerated text R (label RF) under the
# rules of report NAME.  Returns {findings nfigs worst} where worst is {excess cline text} of the
# figure nearest its allowance (excess = |C - R| / allowed).
proc ::eflab::reports::compare {name c r cf rf} {
    variable rel; variable abs_s
    set sc [sections [lines $name $c]]
    set sr [sections [lines $name $r]]
    set bad {}
    set nfig 0
    set worst {}
    set pairs [lcs [lmap s $sc { lindex $s 0 }] [lmap s $sr { lindex $s 0 }]]
    set pi 0; set pj 0
    foreach p [concat $pairs [list [list [llength $sc] [llength $sr]]]] {
        lassign $p i j
        for {} {$pi < $i} {incr pi} {
            set s [lindex $sc $pi]
            lappend bad "$cf line [lindex $s 1 0 0]: section \"[short [lindex $s 1 0 1] 80]\" missing in the regenerated $rf"
        }
        for {} {$pj < $j} {incr pj} {
            set s [lindex $sr $pj]
            lappend bad "$rf line [lindex $s 1 0 0]: section \"[short [lindex $s 1 0 1] 80]\" missing in the committed $cf"
        }
        if {$i >= [llength $sc]} break
        set la [lindex $sc $i 1]; set lb [lindex $sr $j 1]
        set fa [lmap l $la { figures [lindex $l 1] }]
        set fb [lmap l $lb { figures [lindex $l 1] }]
        set lp [lcs [lmap f $fa { lindex $f 0 }] [lmap f $fb { lindex $f 0 }]]
        set x 0; set y 0
        foreach q [concat $lp [list [list [llength $la] [llength $lb]]]] {
            lassign $q qi qj
            # unmatched lines between matches: pair them up as "differs", the rest "missing"
            set onlyc {}; set onlyr {}
            for {} {$x < $qi} {incr x} { lappend onlyc [lindex $la $x] }
            for {} {$y < $qj} {incr y} { lappend onlyr [lindex $lb $y] }
            set k 0
            foreach lc $onlyc {
                if {$k < [llength $onlyr]} {
                    set lr [lindex $onlyr $k]
                    lappend bad "$cf line [lindex $lc 0] differs from $rf line [lindex $lr 0] in its words: committed \"[short [lindex $lc 1]]\", regenerated \"[short [lindex $lr 1]]\""
                } else {
                    lappend bad "$cf line [lindex $lc 0] missing in the regenerated $rf: \"[short [lindex $lc 1]]\""
                }
                incr k
            }
            foreach lr [lrange $onlyr $k end] {
                lappend bad "$rf line [lindex $lr 0] missing in the committed $cf: \"[short [lindex $lr 1]]\""
            }
            if {$qi >= [llength $la]} break
            set lc [lindex $la $qi]; set lr [lindex $lb $qj]
            set big [largest_per_unit [concat [lindex $fa $qi 1] [lindex $fb $qj 1]]]
            set k 0
            foreach gc [lindex $fa $qi 1] gr [lindex $fb $qj 1] {
                incr k
                lassign $gc tc vc uc tmc wc
                lassign $gr tr vr ur tmr wr
                if {$vc eq "" || $vr eq ""} {
                    lappend bad "$cf line [lindex $lc 0], figure $k: not a number: committed '$tc', regenerated '$tr' ($rf line [lindex $lr 0])"
                    continue
                }
                incr nfig
                # a time compares in the regenerated figure's unit (the units are words of the
                # skeleton, so they are equal here)
                lassign [near_zero $vc $vr $wr $big] nz ok ex
                if {!$nz} { lassign [::eflab::libread::within $vc $vr $rel $abs_s $ur $tmr] ok ex }
                if {![llength $worst] || $ex > [lindex $worst 0]} { set worst [list $ex [lindex $lc 0] $tc $tr] }
                if {!$ok} {
                    set off [expr {$vr == 0 ? "from 0" : "off by [format %.3g [expr {100.0 * abs($vc - $vr) / abs($vr)}]] %"}]
                    set allowed [expr {$nz ? "[format %g [expr {100 * $rel}]] % of the line's largest $wr figure, [format %g [dict get $big $wr]] (near zero)" : "[format %g [expr {100 * $rel}]] %[expr {$tmr ? " or [format %g $abs_s] s" : ""}]"}]
                    lappend bad "$cf line [lindex $lc 0], figure $k: committed $tc, regenerated $tr ($rf line [lindex $lr 0]): $off, allowed $allowed: \"[short [lindex $lc 1]]\""
                }
            }
            incr x; incr y
        }
        set pi [expr {$i + 1}]; set pj [expr {$j + 1}]
    }
    list $bad $nfig $worst
}

# Judge one pair of files; returns {ok detail findings}.
proc ::eflab::reports::judge {name cf rf} {
    foreach {what f} [list committed $cf regenerated $rf] {
        if {![file exists $f]} { return [list 0 "the $what report $f is missing" [list "the $what report $f is missing"]] }
    }
    lassign [compare $name [readfile $cf] [readfile $rf] $cf $rf] bad nfig worst
    if {$nfig == 0 && ![llength $bad]} { lappend bad "no figure compared between $cf and $rf" }
    if {[llength $worst] && [lindex $worst 0] == 0} {
        set w "every figure equal"
    } elseif {[llength $worst]} {
        lassign $worst ex wl wc wr
        set w "worst: line $wl, committed $wc against $wr, at [format %.3g $ex] of the allowance"
    } else { set w "no figure" }
    if {[llength $bad]} {
        set more [expr {[llength $bad] > 3 ? "; and [expr {[llength $bad] - 3}] more" : ""}]
        return [list 0 "[llength $bad] finding(s): [join [lrange $bad 0 2] {; }]$more ($nfig figures compared; $w)" $bad]
    }
    list 1 "$nfig figures compared within [format %g [expr {100 * $::eflab::reports::rel}]] % (or [format %g $::eflab::reports::abs_s] s for times); $w" {}
}

# The reports and their twins: list of {name committed regenerated}.
proc ::eflab::reports::table {root build} {
    set t [list \
        [list char    [file join $root reports char.md]    [file join $build char report.md]] \
        [list compare [file join $root reports compare.md] [file join $build compare compare.md]] \
        [list block   [file join $root reports block.md]   [file join $build block block.md]] \
        [list coc     [file join $root reports coc.md]     [file join $build coc coc.md]]]
    foreach cell [::eflab::cells::names logic] {
        set lab [::eflab::cells::get $cell lab]
        if {$lab eq ""} continue
        lappend t [list datasheet.$cell [file join $root $lab datasheet.md] \
            [file join $build char datasheets [file tail $lab] datasheet.md]]
    }
    return $t
}

proc ::eflab::reports::main {argv} {
    global root env
    if {[lindex $argv 0] eq "-pair"} {
        if {[llength $argv] != 4} { error "usage: reports.tcl -pair NAME COMMITTED REGENERATED" }
        lassign $argv - name cf rf
        lassign [judge $name $cf $rf] ok det bad
        foreach b $bad { puts "REPORT $name: $b" }
        puts "reports: [expr {$ok ? "PASS" : "FAIL"}] $name: $det"
        return [expr {$ok ? 0 : 1}]
    }
    set build [expr {[info exists env(EFLAB_BUILD)] && $env(EFLAB_BUILD) ne "" ? $env(EFLAB_BUILD) : [file join $root build]}]
    set out ""
    foreach {k v} $argv {
        switch -- $k {
            -build { set build $v }
            -out { set out $v }
            default { error "usage: reports.tcl ?-build DIR? ?-out RESULTS_TSV? | -pair NAME COMMITTED REGENERATED" }
        }
    }
    set build [file normalize $build]
    if {$out eq ""} { set out [file join $build results reports.tsv] }
    set rows {}
    set nbad 0
    foreach t [table $root $build] {
        lassign $t name cf rf
        set cl [string map [list $root/ {}] $cf]; set rl [string map [list $root/ {}] $rf]
        if {[catch {judge $name $cf $rf} res]} { set res [list 0 "could not run: $res" [list "could not run: $res"]] }
        lassign $res ok det bad
        foreach b $bad { puts "REPORT $name: [string map [list $root/ {}] $b]" }
        set det [string map [list $root/ {} \t { } \n { }] $det]
        puts "REPORT $name: [expr {$ok ? "PASS" : "FAIL"}] $cl against $rl: $det"
        lappend rows "report.$name\t[expr {$ok ? "met" : "unmet"}]\t$cl against $rl: $det"
        if {!$ok} { incr nbad }
    }
    file mkdir [file dirname $out]
    set h [open $out w]; fconfigure $h -encoding utf-8; puts $h [join $rows \n]; close $h
    puts "reports: [expr {$nbad ? "FAIL $nbad of [llength $rows] report(s) differ from their regenerated twins" : "PASS [llength $rows] report(s) within the tolerance of their regenerated twins"}]; rows in $out"
    return [expr {$nbad ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::eflab::reports::main $argv} rc]} {
        puts "reports: FAIL $rc"
        exit 1
    }
    exit $rc
}
