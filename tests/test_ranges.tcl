source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Table ranges of the Liberty files (EFLAB specification, §8.7): no delay or transition entry is
# negative, and the largest slew index is at most 8.7.max_slew_over_transition x the largest
# output transition of the same file.  Judged here on every committed lib/*.lib by this file's own
# reading (the parse of bench/char/libread.tcl; no code of the characteriser's own check), on the
# cases of tests/cases/ranges (made by tests/cases/ranges/make-cases.tcl), and the characteriser's
# index choice (bench/char/charlib.tcl: slew_bounds, index_values, range_verdict, choose_ranges,
# check_ranges, below_zero) on synthetic inputs and, with deliberate test bugs
# (tests/faults/slew-bounds-min-max-swapped.patch, tests/faults/char-top-slew-130us.patch), on
# copies.  The tests named ranges/probe-*, ranges/char-* need `make char` (build/char/run,
# build/char/views, build/char/report.md).
namespace eval ::rg {
    variable root $::eflab::test::root
    variable build $::eflab::test::build
    variable cases [file join $::eflab::test::cases ranges]
    variable charlib [file join $root bench char charlib.tcl]
}
source [file join $::rg::root bench char libread.tcl]
source $::rg::charlib

# ------------------------------------------------------------------ this file's own judge

# Value of the first complex attribute NAME in a group body, or "".
proc ::rg::cattr {body name} {
    foreach s $body {
        if {[lindex $s 0] eq "cattr" && [lindex $s 1] eq $name} { return [lindex $s 2] }
    }
    return ""
}
proc ::rg::attr {body name} {
    foreach s $body {
        if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} { return [lindex $s 2] }
    }
    return ""
}
# Every delay or transition table under BODY: list of {where type rows index_1|""}.
proc ::rg::tables {body where} {
    set out {}
    foreach s $body {
        if {[lindex $s 0] ne "group"} continue
        lassign $s - type args sub line
        switch -- $type {
            cell { lappend out {*}[tables $sub "[lindex $args 0]"] }
            pin { lappend out {*}[tables $sub "$where pin [lindex $args 0]"] }
            timing { lappend out {*}[tables $sub "$where arc [attr $sub related_pin] ->"] }
            cell_rise - cell_fall - rise_transition - fall_transition {
                set rows {}
                foreach r [cattr $sub values] { lappend rows [::eflab::libread::numlist $r "$where $type values (line $line)"] }
                if {![llength $rows]} { error "$where $type (line $line) has no values" }
                set i1 [cattr $sub index_1]
                if {$i1 ne ""} { set i1 [::eflab::libread::numlist [lindex $i1 0] "$where $type index_1 (line $line)"] }
                lappend out [list $where $type $rows $i1]
            }
            default { lappend out {*}[tables $sub $where] }
        }
    }
    return $out
}
# Problems of §8.7 ranges in one Liberty file: a list of lines, empty when it meets them.  An
# unreadable file, a template without index_1, or a file without a slew index or without a delay
# and a transition table is an error.
proc ::rg::problems {file} {
    set lib [::eflab::libread::read $file]
    set ratio [::eflab::test::spec 8.7.max_slew_over_transition]
    set tops {}
    foreach s [lindex $lib 3] {
        if {[lindex $s 0] ne "group" || [lindex $s 1] ni {lu_table_template power_lut_template}} continue
        set i1 [cattr [lindex $s 3] index_1]
        if {$i1 eq ""} { error "[file tail $file]: template [lindex $s 2] has no index_1" }
        lappend tops [list "[lindex $s 1] [lindex $s 2]" [::eflab::char::maxof [::eflab::libread::numlist [lindex $i1 0] "[lindex $s 2] index_1"]]]
    }
    set bad {}
    set trans {}
    set ndelay 0
    foreach t [tables [lindex $lib 3] ""] {
        lassign $t where type rows i1
        if {[llength $i1]} { lappend tops [list "$where $type index_1" [::eflab::char::maxof $i1]] }
        if {[string match cell_* $type]} { incr ndelay }
        set r 0
        foreach row $rows {
            incr r
            set c 0
            foreach v $row {
                incr c
                if {$v < 0} { lappend bad "$where $type at slew index $r, load index $c: $v is below zero" }
                if {[string match *_transition $type]} { lappend trans [list $v "$where $type at slew index $r, load index $c"] }
            }
        }
    }
    if {![llength $tops]} { error "[file tail $file]: no slew index (no table template)" }
    if {!$ndelay || ![llength $trans]} { error "[file tail $file]: no delay or no transition table to judge" }
    set tmax [::eflab::char::maxof [lmap x $trans {lindex $x 0}]]
    set at [lindex [lsearch -inline -index 0 -real $trans $tmax] 1]
    foreach tp $tops {
        lassign $tp what top
        if {$top > $ratio * $tmax} {
            lappend bad "$what: largest slew index $top is [format %.4f [expr {$top / $tmax}]] x the largest output transition $tmax ($at), above $ratio"
        }
    }
    return $bad
}
# The committed Liberty files of folder DIR; none is an error.
proc ::rg::libfiles {dir} {
    set f [lsort [glob -nocomplain -directory $dir *.lib]]
    if {![llength $f]} { error "no Liberty file in $dir" }
    return $f
}

# ------------------------------------------------------------------ the committed files

test ranges/committed-files-exist "lib/ holds Liberty files (the tests below judge each)" -body {
    llength [::rg::libfiles [file join $::rg::root lib]]
} -match regexp -result {^[1-9][0-9]*$}
set ::rg::committed {}
catch { set ::rg::committed [::rg::libfiles [file join $::rg::root lib]] }
foreach f $::rg::committed {
    set c [string map {eflab_ ""} [file rootname [file tail $f]]]
    test liberty.$c/ranges-of-8.7 "lib/[file tail $f]: no delay or transition entry below zero; every template's largest slew index at most 2 x the file's largest output transition" -body {
        ::rg::problems $f
    } -result {}
}
test ranges/no-liberty-file-fails "a folder without Liberty files fails" -body {
    list [catch {::rg::libfiles [::eflab::test::scratch ranges-empty]} e] [regexp {no Liberty file in} $e]
} -result {1 1}

# ------------------------------------------------------------------ the judge on the cases

foreach name {base delay-at-zero slew-at-2x-fall slew-below-2x-fall slew-at-2x-rise} {
    test ranges/case-$name-passes "tests/cases/ranges/$name.lib passes" -body {
        ::rg::problems [file join $::rg::cases $name.lib]
    } -result {}
}
foreach {name want} {
    delay-below-zero {^eflab__inv_1 pin Y arc A -> cell_rise at slew index 5, load index 1: -0.001 is below zero$}
    one-table-negative {^eflab__inv_1 pin Y arc A -> fall_transition at slew index 1, load index 2: -0.001 is below zero$}
    second-cell-negative {^eflab__inv_1_copy pin Y arc A -> cell_fall at slew index 1, load index 1: -0.001 is below zero$}
    slew-over-2x-fall {^lu_table_template eflab_delay_5x5: largest slew index 130.3256 is 2.0010 x the largest output transition 65.1302 \(eflab__inv_1 pin Y arc A -> fall_transition at slew index 1, load index 5\), above 2.0$}
    slew-over-2x-rise {^lu_table_template eflab_delay_5x5: largest slew index 140.07 is 2.0010 x the largest output transition 70.0 \(eflab__inv_1 pin Y arc A -> rise_transition at slew index 5, load index 5\), above 2.0$}
    power-template-over-2x {^power_lut_template eflab_energy_5x5: largest slew index 130.3256 is 2.0010 x}
    table-index-over-2x {^eflab__inv_1 pin Y arc A -> cell_fall index_1: largest slew index 130.3256 is 2.0010 x}
} {
    test ranges/case-$name-fails "tests/cases/ranges/$name.lib fails with one problem (two for a top slew in both templates), named" -body {
        set p [::rg::problems [file join $::rg::cases $name.lib]]
        list [llength $p] [regexp -- $want [lindex $p 0]]
    } -result [list [expr {[string match slew-over-2x-* $name] ? 2 : 1}] 1]
}
foreach {name want} {
    garbled-entry {non-numeric value '3.5O91'}
    truncated {truncated.lib: liberty line}
    no-slew-index {template eflab_delay_5x5 has no index_1}
    no-timing {no delay or no transition table to judge}
    missing {missing Liberty file}
} {
    test ranges/case-$name-fails "tests/cases/ranges/$name.lib cannot be judged: an error, not a pass" -body {
        list [catch {::rg::problems [file join $::rg::cases $name.lib]} e] [regexp -- $want $e]
    } -result {1 1}
}
test ranges/case-slew-over-2x-names-the-largest-in-either-table "the largest transition is found in fall_transition and in rise_transition (both orders)" -body {
    set a [lindex [::rg::problems [file join $::rg::cases slew-over-2x-fall.lib]] 0]
    set b [lindex [::rg::problems [file join $::rg::cases slew-over-2x-rise.lib]] 0]
    list [regexp {65.1302 \([^)]*fall_transition} $a] [regexp {70.0 \([^)]*rise_transition} $b]
} -result {1 1}

# ------------------------------------------------------------------ slew bounds at their use site

# Synthetic probe results (probe_deck's names): input charge 0.4 fC each way at 0.2 V (Cin 2 fF,
# loads 2, 4, 8, 16, 32 fF); output transitions linear in the load from the probe loads 1 and 10 fF.
# W1 and W2: {transition at 2 fF, at 32 fF} of windows 1 and 2 (us).
proc ::rg::pres {w1 w2} {
    set r [dict create qi1_1 4e-16 qi2_1 -4e-16]
    foreach w {1 2} tt [list $w1 $w2] {
        lassign $tt a b
        set slope [expr {($b - $a) / 30.0}]
        dict set r t${w}_1 [expr {($a - $slope) * 1e-6}]
        dict set r t${w}_2 [expr {($a + 8 * $slope) * 1e-6}]
        dict set r d${w}_1 1e-6
        dict set r d${w}_2 2e-6
    }
    return $r
}
# The slew bounds of the interpreter INTERP on unequal inputs in both orders, against the rule
# (the bottom the smallest transition at load index 1, the top 2 x the largest at load index 5).
# Returns "ok" or the first mismatch.
proc ::rg::bounds_check {interp} {
    foreach {l1 l5 want} {
        {3e-6 2e-6} {5e-6 7e-6} {2e-6 1.4e-5}
        {2e-6 3e-6} {7e-6 5e-6} {2e-6 1.4e-5}
        {2e-6 3e-6} {5e-6 7e-6} {2e-6 1.4e-5}
    } {
        set got [$interp eval [list ::eflab::char::slew_bounds $l1 $l5]]
        foreach g $got w $want { if {abs($g - $w) > 1e-12 * $w} { return "slew_bounds $l1 $l5 gave $got, want $want" } }
    }
    # at the use site: index_values on probe results with the windows in both orders
    foreach {w1 w2} {{5 65} {4 94}  {4 94} {5 65}  {4 65} {5 94}  {5 94} {4 65}} {
        set i [$interp eval [list ::eflab::char::index_values [pres $w1 $w2] [::eflab::char::corner tt_025C_0v20]]]
        set lo [dict get $i lo]; set hi [dict get $i hi]
        set slews [dict get $i slews]
        set want [list 4e-6 188e-6 4e-6 170e-6]
        foreach g [list $lo $hi [lindex $slews 0] [lindex $slews end]] w $want {
            if {abs($g - $w) > 1e-9 * $w} { return "index_values with windows $w1 $w2 gave lo $lo hi $hi slews $slews, want lo 4e-6 hi 188e-6, slews 4e-6 .. 170e-6" }
        }
    }
    return ok
}
# A child interpreter holding bench/char/charlib.tcl, or the text of FILE in its place (the
# copy is evaluated as if it stood at bench/char/charlib.tcl, so its own `source` lines find
# their files).
proc ::rg::charlib_interp {{file ""}} {
    set i [interp create]
    if {$file eq ""} {
        $i eval [list source $::rg::charlib]
    } else {
        $i eval [list info script $::rg::charlib]
        $i eval [::eflab::test::readfile $file]
    }
    return $i
}

test ranges/slew-bounds-min-max-both-orders "slew_bounds and index_values on unequal transitions in both orders: bottom = smallest at load index 1, top = 2 x largest at load index 5" -body {
    set i [::rg::charlib_interp]
    set r [::rg::bounds_check $i]
    interp delete $i
    set r
} -result ok
test ranges/slew-bounds-swapped-copy-caught "a copy of charlib.tcl with min and max swapped in slew_bounds (tests/faults/slew-bounds-min-max-swapped.patch) fails the check above" -body {
    set d [::eflab::test::scratch ranges-swapped]
    set copy [::eflab::test::patched_copy $::rg::charlib [file join $::rg::root tests faults slew-bounds-min-max-swapped.patch] $d]
    set i [::rg::charlib_interp $copy]
    set r [::rg::bounds_check $i]
    interp delete $i
    list [regexp {deliberate test bug} [::eflab::test::readfile $copy]] [regexp {^slew_bounds 3e-6 2e-6 5e-6 7e-6 gave 3e-0?6 1e-0?5,} $r]
} -result {1 1}
test ranges/unpatched-copy-passes "the same mechanism on an unpatched copy passes (the copy is read as charlib.tcl)" -body {
    set d [::eflab::test::scratch ranges-copy]
    file copy -force $::rg::charlib [file join $d charlib.tcl]
    set i [::rg::charlib_interp [file join $d charlib.tcl]]
    set r [::rg::bounds_check $i]
    interp delete $i
    set r
} -result ok

test ranges/index-values-garbled-probe-fails "index_values on probe results without a transition, or with a zero transition range, is an error" -body {
    set p [::rg::pres {5 65} {4 94}]
    set c [::eflab::char::corner tt_025C_0v20]
    list [catch {::eflab::char::index_values [dict remove $p t1_2] $c} e1] [regexp {no ngspice value t1_2} $e1] \
        [catch {::eflab::char::index_values [dict merge $p {t1_1 0 t1_2 0 t2_1 0 t2_2 0}] $c} e2] [regexp {bad transition range} $e2]
} -result {1 1 1 1}
test ranges/round-sig-down "the top candidates are rounded down to 2 significant digits" -body {
    lmap x {120 119.99 0.0413 43000 43999 1.05} { ::eflab::char::round_sig_down $x }
} -result {120.0 110.0 0.041 43000.0 43000.0 1.0}
test ranges/round-sig-down-refuses-zero "a candidate of zero or below is an error" -body {
    list [catch {::eflab::char::round_sig_down 0} e] $e
} -result {1 {round_sig_down: 0 is not above zero}}
test ranges/slew-grid "5 slews from the bottom to the top itself, geometric, 2 significant digits; a top not above the bottom fails" -body {
    list [lmap x [::eflab::char::slew_grid 1.8e-6 28e-6] {::eflab::char::fmt [expr {$x / 1e-6}]}] \
        [catch {::eflab::char::slew_grid 2e-6 2e-6}]
} -result {{1.8 3.6 7.1 14 28} 1}

# ------------------------------------------------------------------ the verdict on one candidate

# delays {label value ...} transitions {label value ...}; DAT: a delay at the margin
# (range_delay_margin x the slew), DBELOW: 0.9995 x it; TAT: the transition at which the slew x
# (1 + range_slew_margin) is 8.7.max_slew_over_transition x it, TBELOW: 0.9995 x it.
foreach {name delays trans want} {
    delay-at-margin          {a DAT b 9e-6}     {x 30e-6 y 60e-6}  1
    delay-below-margin       {a DBELOW b 9e-6}  {x 30e-6 y 60e-6}  0
    delay-below-margin-other {b 9e-6 a DBELOW}  {x 30e-6 y 60e-6}  0
    delay-negative           {a -1e-6 b 9e-6}   {x 30e-6 y 60e-6}  0
    slew-at-ratio            {a 9e-6 b 9e-6}    {x 20e-6 y TAT}    1
    slew-past-ratio          {a 9e-6 b 9e-6}    {x 20e-6 y TBELOW} 0
    slew-at-ratio-other      {a 9e-6 b 9e-6}    {y TAT x 20e-6}    1
    slew-past-ratio-other    {a 9e-6 b 9e-6}    {y TBELOW x 20e-6} 0
} {
    test ranges/verdict-$name "range_verdict at a slew of 42 us: $name" -body {
        set top 42e-6
        set dat [expr {$::eflab::char::range_delay_margin * $top}]
        set tat [expr {$top * (1.0 + $::eflab::char::range_slew_margin) / [::eflab::test::spec 8.7.max_slew_over_transition]}]
        set m [list DAT $dat DBELOW [expr {0.9995 * $dat}] TAT $tat TBELOW [expr {0.9995 * $tat}]]
        lindex [::eflab::char::range_verdict $top [string map $m $delays] [string map $m $trans]] 0
    } -result $want
}
test ranges/verdict-names-smallest-delay-and-largest-transition-both-orders "range_verdict names the smallest delay and the largest transition, whichever comes first" -body {
    set r {}
    foreach d {{a 3e-6 b -1e-6} {b -1e-6 a 3e-6}} t {{x 30e-6 y 60e-6} {y 60e-6 x 30e-6}} {
        set v [lindex [::eflab::char::range_verdict 40e-6 $d $t] 1]
        lappend r [regexp {smallest delay -1 us \(b\), largest transition 60 us \(y\)} $v]
    }
    set r
} -result {1 1}
test ranges/verdict-empty-fails "range_verdict without delays is an error" -body {
    catch {::eflab::char::range_verdict 40e-6 {} {x 1e-6}}
} -result 1

# ------------------------------------------------------------------ the characteriser's write check

# A library dict as char.tcl gives liberty_text: one inverter whose tables are all V except the
# entries of EDITS (table {row col value} ...); slews (us) as given, loads 1..5 fF.
proc ::rg::libd {slews v edits {cells 1}} {
    set tabs [dict create]
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set tabs $t [lrepeat 5 [lrepeat 5 $v]] }
    foreach {t e} $edits {
        lassign $e r c x
        set rows [dict get $tabs $t]
        lset rows [expr {$r-1}] [expr {$c-1}] $x
        dict set tabs $t $rows
    }
    set arc [dict create in A out Y sense negative_unate side {}]
    set cell [dict create name eflab__inv_1 kind logic area 1.0 inputs A outputs Y functions {Y {!$A}} \
        leak {!A 1e-12 A 2e-12} caps {A {1e-15 1e-15}} arcs [list [list $arc $tabs]]]
    set cl [expr {$cells ? [list $cell] : [list [dict create name eflab__tap_1 kind tap area 1.0]]}]
    dict create corner [::eflab::char::corner tt_025C_0v20] \
        index [dict create slews [lmap s $slews {expr {$s * 1e-6}}] loads {1e-15 2e-15 3e-15 4e-15 5e-15} cin 1e-15 tresp 1e-6] \
        cells $cl options [::eflab::char::sim_options [::eflab::char::corner tt_025C_0v20]]
}
test ranges/check-passes "check_ranges: positive tables, top slew below 2 x the largest transition: {top tmax}" -body {
    ::eflab::char::check_ranges [::rg::libd {1 2 3 4 9} 5.0 {}]
} -result {9 5}
foreach {name edits want} {
    delay-below-zero {cell_rise {5 1 -0.001}} {eflab__inv_1 arc A -> Y cell_rise at slew index 5 \(9 us\), load index 1 \(1 ff\): -0.001}
    transition-below-zero {fall_transition {2 3 -0.001}} {eflab__inv_1 arc A -> Y fall_transition at slew index 2 \(2 us\), load index 3 \(3 ff\): -0.001}
    below-zero-as-written {cell_fall {1 1 -1e-7}} {cell_fall at slew index 1 .*: -1e-07}
} {
    test ranges/check-$name-fails "check_ranges: $name is an error naming the cell, arc, table, slew and load" -body {
        list [catch {::eflab::char::check_ranges [::rg::libd {1 2 3 4 9} 5.0 $edits]} e] [regexp -- $want $e] [regexp {not written} $e]
    } -result {1 1 1}
}
test ranges/check-two-negatives-both-named "check_ranges names every negative entry" -body {
    catch {::eflab::char::check_ranges [::rg::libd {1 2 3 4 9} 5.0 {cell_rise {1 1 -1} fall_transition {5 5 -2}}]} e
    list [regexp {2 delay or transition entries below zero} $e] [regexp {cell_rise at slew index 1 } $e] [regexp {fall_transition at slew index 5 } $e]
} -result {1 1 1}
test ranges/check-zero-passes "check_ranges: an entry of exactly zero is not below zero" -body {
    lindex [::eflab::char::check_ranges [::rg::libd {1 2 3 4 9} 5.0 {cell_rise {5 1 0}}]] 0
} -result 9
test ranges/check-negative-power-passes "check_ranges judges delays and transitions only (internal power below zero is reported, EFLAB specification, §8.7)" -body {
    lindex [::eflab::char::check_ranges [::rg::libd {1 2 3 4 9} 5.0 {fall_power {1 1 -0.002}}]] 0
} -result 9
foreach {name slews edits want} {
    at-2x-fall         {1 2 3 4 10}     {fall_transition {5 5 5}}                           0
    past-2x-fall       {1 2 3 4 10.01}  {fall_transition {5 5 5}}                           1
    at-2x-rise-first   {1 2 3 4 12}     {rise_transition {1 1 6} fall_transition {5 5 5.5}} 0
    past-2x-rise-first {1 2 3 4 12.01}  {rise_transition {1 1 6} fall_transition {5 5 5.5}} 1
    at-2x-fall-last    {1 2 3 4 12}     {rise_transition {1 1 5.5} fall_transition {5 5 6}} 0
    past-2x-fall-last  {1 2 3 4 12.01}  {rise_transition {1 1 5.5} fall_transition {5 5 6}} 1
} {
    test ranges/check-slew-$name "check_ranges: largest slew index against 2 x the largest transition ($name)" -body {
        set r [catch {::eflab::char::check_ranges [::rg::libd $slews 1.0 $edits]} e]
        list $r [expr {$r ? [regexp {largest slew index .* is above 2 x the largest output transition of the file} $e] : 1}]
    } -result [list $want 1]
}
test ranges/check-physical-only-uses-the-probe "check_ranges on a file without logic cells judges against the basis cell's range probe" -body {
    set l [::rg::libd {1 2 3 4 9} 1.0 {} 0]
    dict set l index probes {{9 1 ok}}
    dict set l index probe_tmax 4.5e-6
    set a [::eflab::char::check_ranges $l]
    dict set l index probe_tmax 4.49e-6
    set b [catch {::eflab::char::check_ranges $l} e]
    list $a $b [regexp {basis cell's range probe} $e]
} -result {{9 4.5} 1 1}
test ranges/check-physical-only-without-probe-fails "check_ranges on a file without logic cells and without a range probe cannot judge: an error" -body {
    list [catch {::eflab::char::check_ranges [::rg::libd {1 2 3 4 9} 1.0 {} 0]} e] [regexp {cannot be judged} $e]
} -result {1 1}
test ranges/check-missing-table-fails "check_ranges with a table missing is an error" -body {
    set l [::rg::libd {1 2 3 4 9} 1.0 {}]
    set c [lindex [dict get $l cells] 0]
    set at [lindex [dict get $c arcs] 0]
    lset at 1 [dict remove [lindex $at 1] cell_fall]
    dict set c arcs [list $at]
    dict set l cells [list $c]
    catch {::eflab::char::check_ranges $l}
} -result 1

test ranges/char-refuses-negative-table "a copy of char.tcl that skips the range probe and keeps the typical top slew of 130 us (tests/faults/char-top-slew-130us.patch) fails naming the arc, slew and load, and writes no Liberty file" -body {
    set d [::eflab::test::scratch ranges-char-130us]
    set copy [::eflab::test::patched_copy [file join $::rg::root bench char char.tcl] [file join $::rg::root tests faults char-top-slew-130us.patch] $d]
    set real [file join $::rg::root bench char char.tcl]
    set net [file join $::rg::build char views eflab__inv_1 rc.spice]
    if {![file exists $net]} { error "missing $net (run make char)" }
    # the copy runs as if it stood at bench/char/char.tcl, so that it sources the real charlib.tcl
    set w [file join $d run-copy.tcl]
    ::eflab::test::writefile $w [join [list \
        [list set argv [list -out [file join $d run] -libdir [file join $d lib] -corners tt_025C_0v20 -basis $net \
            -cell eflab__inv_1 $net [file join $::rg::root labs inv eflab__inv_1.mag]]] \
        [list set argv0 $real] [list info script $real] [list eval [::eflab::test::readfile $copy]]] \n]
    lassign [::eflab::test::run [info nameofexecutable] $w] rc o
    list $rc [regexp {char.tcl: FAIL: eflab_tt_025C_0v20: \d+ delay or transition entr(y|ies) below zero \(EFLAB specification, §8.7\), not written: (\S.*; )?eflab__inv_1 arc A -> Y cell_rise at slew index 5 \(130 us\), load index 1 \(\S+ ff\): -} $o] \
        [llength [glob -nocomplain -directory [file join $d lib] *.lib]]
} -result {1 1 0}

# ------------------------------------------------------------------ internal power below zero (report)

test ranges/below-zero-both-orders "below_zero: the lowest entry, its place and the largest entry, whichever order" -body {
    list [::eflab::char::below_zero {{-0.002 0.1} {0.05 -0.001}}] [::eflab::char::below_zero {{-0.001 0.05} {0.1 -0.002}}]
} -result {{count 2 n 4 lowest -0.002 at {1 1} largest 0.1} {count 2 n 4 lowest -0.002 at {2 2} largest 0.1}}
test ranges/below-zero-none "below_zero: a table without an entry below zero" -body {
    dict get [::eflab::char::below_zero {{0 0.1} {0.05 0.2}}] count
} -result 0
test ranges/below-zero-empty-fails "below_zero on an empty table is an error" -body {
    catch {::eflab::char::below_zero {}}
} -result 1
test ranges/char-report-names-power-below-zero "build/char/report.md reports each internal-power table's entries below zero against its largest entry, at both corners" -body {
    set t [::eflab::test::readfile [file join $::rg::build char report.md]]
    list [regexp -all {Internal-power entries below zero \(EFLAB specification, §8.7\):} $t] \
        [regexp -all -line {^- eflab__inv_1 A -> Y (rise|fall)_power: (no entry below zero\.|\d+ of 25 entries below zero; the lowest, -\S+ fJ at slew index \d, load index \d, is \S+ % of the table's largest entry, \S+ fJ\.)$} $t]
} -result {2 4}

# ------------------------------------------------------------------ the index choice of the last make char

proc ::rg::manifest {} {
    set f [file join $::rg::build char run manifest.tcl]
    if {![file exists $f]} { error "missing $f (run make char)" }
    source $f
    return $manifest
}
test ranges/probe-candidates-follow-the-rule "each corner's top-slew candidates of the last make char: from hi / (1 + range_slew_margin) rounded down, each next range_shrink x the one before rounded down, every one rejected but the last, at most range_probes; the file's top slew is the kept one" -body {
    set m [::rg::manifest]
    set r {}
    dict for {cn c} [dict get $m corners] {
        set idx [dict get $c index]
        set p [dict get $idx probes]
        set ok [expr {[llength $p] >= 1 && [llength $p] <= $::eflab::char::range_probes}]
        set want [::eflab::char::round_sig_down [expr {[dict get $idx hi] / (1.0 + $::eflab::char::range_slew_margin) / 1e-6}]]
        set k 0
        foreach x $p {
            incr k
            if {[lindex $x 0] != $want} { set ok 0 }
            if {[lindex $x 1] != ($k == [llength $p])} { set ok 0 }
            set want [::eflab::char::round_sig_down [expr {$want * $::eflab::char::range_shrink}]]
        }
        set lib [::eflab::libread::read [dict get $c lib]]
        set top [::eflab::libread::flatten [list group library {} [lsearch -all -inline -not -regexp [lindex $lib 3] {^group cell }]]]
        if {[lindex [dict get $top {lu_table_template(eflab_delay_5x5)/index_1[5]}] 1] != [lindex $p end 0]} { set ok 0 }
        lappend r $cn $ok
    }
    set r
} -result {tt_025C_0v20 1 ss_n40C_0v20 1}
test ranges/probe-count-exhausted-fails "choose_ranges with one probe run allowed, at the typical corner (first candidate rejected in the last make char), is an error naming the corner and the candidate" -body {
    set m [::rg::manifest]
    set cn tt_025C_0v20
    set c [dict get $m corners $cn]
    if {[lindex [dict get $c index probes] 0 1]} { error "the first candidate was kept in the last make char: this test needs a rejected one" }
    # the step probe of the last make char, run again (its deck as written)
    set dir [::eflab::test::scratch ranges-exhausted]
    set pres [dict get [::eflab::char::run_jobs [list [dict create name probe_tran dir $dir \
        deck [::eflab::test::readfile [file join $::rg::build char run $cn probe_tran.sp]] expect {qi1_1 qi2_1 t1_1 t1_2 t2_1 t2_2 d1_1 d1_2 d2_1 d2_2}]]] probe_tran]
    set net [file join $::rg::build char run netlists basis_eflab__inv_1.spice]
    set info [::eflab::char::cellinfo eflab__inv_1]
    set plan [dict create $cn [dict create corner [dict get $c corner] opts [dict get $c options tran] pres $pres \
        dir $dir cell eflab__inv_1 netlist $net info $info \
        arcs [::eflab::char::arcs A Y {Y {!$A}}]]]
    set old $::eflab::char::range_probes
    set ::eflab::char::range_probes 1
    set rc [catch {::eflab::char::choose_ranges $plan} e]
    set ::eflab::char::range_probes $old
    list $rc [regexp "no top slew index value kept in 1 probe runs per corner .*$cn: slew [lindex [dict get $c index probes] 0 0] us: smallest delay" $e]
} -result {1 1}

cleanupTests
