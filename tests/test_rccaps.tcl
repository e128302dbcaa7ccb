source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Capacitance of the RC-extracted netlists counted once (EFLAB specification §8.1, §8.4; issue 7
# item 1).  grader/rccaps.tcl corrects Magic's RC netlist (rc.magic.spice) into rc.spice; here
# each net's total capacitance in every built rc.spice is compared with the C-only netlist of
# the same extraction (within 1 %), Magic's own RC netlist must show the doubling, and
# hand-written cases (tests/cases/rccaps/) put one net just past 1 % on each side.
set root $::eflab::test::root
set build $::eflab::test::build
source [file join $root grader rccaps.tcl]
source [file join $root template cells.tcl]
set cases [file join $::eflab::test::cases rccaps]
proc rd {f} { ::eflab::test::readfile $f }

# The views folders holding rc.spice: the characteriser's (make char) and the grader's (make
# grade-all) for every logic cell.  A missing folder or file fails the test that reads it.
set logic [::eflab::cells::names logic]
foreach cell $logic {
    foreach {what dir} [list char [file join $build char views $cell] grade [file join $build grade $cell]] {
        test rccaps/$what-$cell-once "$what views of $cell: each net's total capacitance in rc.spice equals the C-only netlist's within 1 %" -body {
            foreach f {rc.spice c.spice rc.magic.spice} {
                if {![file exists [file join $dir $f]]} { error "missing [file join $dir $f]" }
            }
            eflab::rccaps::net_faults [rd [file join $dir rc.spice]] [rd [file join $dir c.spice]] $cell
        } -result {}
        test rccaps/$what-$cell-magic-doubles "$what views of $cell: Magic's own RC netlist fails the same comparison on the gate net" -body {
            set f [eflab::rccaps::net_faults [rd [file join $dir rc.magic.spice]] [rd [file join $dir c.spice]] $cell]
            regexp {(^|\{)net A: } $f
        } -result 1
    }
}

# Hand-written cell rct: the correction and the comparison.
test rccaps/case-corrects "the hand-written Magic-form RC netlist is corrected to the C-only totals" -body {
    set t [eflab::rccaps::correct [rd [file join $cases rc.magic.spice]] [rd [file join $cases c.spice]] rct]
    set ps [eflab::rccaps::pair_sums [eflab::rccaps::parse $t rct] \
        [eflab::rccaps::net_map [eflab::rccaps::parse $t rct] {A Y G S}]]
    list [eflab::rccaps::net_faults $t [rd [file join $cases c.spice]] rct] \
        [lmap k {{A S} {S Y} {G S} {A Y} {A G}} { format %.4f [expr {[dict get $ps $k] * 1e15}] }]
} -result {{} {0.3000 0.2000 0.5000 0.1000 0.0500}}

test rccaps/case-spread-kept "the correction keeps Magic's spread of a net's capacitance over its resistor nodes in proportion" -body {
    set t [eflab::rccaps::correct [rd [file join $cases rc.magic.spice]] [rd [file join $cases c.spice]] rct]
    set v {}
    foreach c [dict get [eflab::rccaps::parse $t rct] caps] {
        lassign $c n a b x
        if {$a in {A A.n0 A.t0}} { dict set v $a $x }
    }
    # A: 0.35 : 0.06 : 0.04 scaled to 0.3 fF
    lmap n {A A.n0 A.t0} { format %.5f [expr {[dict get $v $n] * 1e15}] }
} -result {0.23333 0.04000 0.02667}

test rccaps/case-magic-form-fails "the uncorrected hand-written netlist fails the per-net comparison, naming each doubled net" -body {
    set f [eflab::rccaps::net_faults [rd [file join $cases rc.magic.spice]] [rd [file join $cases c.spice]] rct]
    lmap m $f { lindex $m 1 }
} -result {A: G: S: Y:}

# One net scaled by FACTOR (its capacitors to S only) in the corrected netlist.
proc scaled {factor net} {
    set t [eflab::rccaps::correct [rd [file join $::cases rc.magic.spice]] [rd [file join $::cases c.spice]] rct]
    set out {}
    foreach line [split $t \n] {
        if {[regexp {^(C\S*) (\S+) (\S+) (\S+)f$} $line -> n a b v] && $b eq "S" && [string match $net* $a]} {
            set line [format "%s %s %s %.9gf" $n $a $b [expr {$v * $factor}]]
        }
        lappend out $line
    }
    join $out \n
}
# Y's total is 0.3 fF, of which 0.2 fF to S: a factor f on those moves Y's total by (f-1) x 2/3.
foreach {name factor fails} {
    doubled        2.0     1
    above-1pc      1.0153  1
    within-above   1.0143  0
    below-1pc      0.9847  1
    within-below   0.9857  0
} {
    test rccaps/case-net-y-$name "net Y's capacitance to the substrate x $factor: [expr {$fails ? {fails, naming Y} : {passes}}]" -body {
        set f [eflab::rccaps::net_faults [scaled $factor Y] [rd [file join $::cases c.spice]] rct]
        list [expr {[llength $f] > 0}] [expr {[lsearch -glob $f "net Y: *"] >= 0}] \
            [llength [lsearch -all -glob $f "net A: *"]] [llength [lsearch -all -glob $f "net G: *"]]
    } -result [list $fails $fails 0 0]
}

# Inputs the correction cannot read or does not know: each is an error naming it.
proc case_error {body} {
    if {[catch {uplevel 1 $body} e]} { return $e }
    return "no error"
}
set C [rd [file join $cases c.spice]]
set R [rd [file join $cases rc.magic.spice]]
test rccaps/garbled-cap-line "a capacitor line with a garbled value is an error" -body {
    case_error { eflab::rccaps::correct [string map {"C3 A.n0 S 0.06f" "C3 A.n0 S 0.0x6f"} $R] $C rct }
} -result {unparsed value '0.0x6f'}
test rccaps/short-cap-line "a capacitor line without its value is an error" -body {
    case_error { eflab::rccaps::correct [string map {"C3 A.n0 S 0.06f" "C3 A.n0 S"} $R] $C rct }
} -result {unparsed capacitor line: C3 A.n0 S}
test rccaps/unknown-line "an element line of an unknown kind is an error" -body {
    case_error { eflab::rccaps::correct [string map {"R3 G G.t0 30" "L3 G G.t0 30"} $R] $C rct }
} -result {unparsed netlist line: L3 G G.t0 30}
test rccaps/missing-subckt "a netlist without the cell's .subckt is an error" -body {
    case_error { eflab::rccaps::correct [string map {".subckt rct" ".subckt other"} $R] $C rct }
} -result {netlist has no .subckt rct}
test rccaps/missing-c-netlist "a missing C-only netlist is an error naming it" -body {
    case_error { eflab::rccaps::readfile [file join $cases nonexistent.spice] }
} -match glob -result {missing netlist *nonexistent.spice}
test rccaps/two-nets-joined "a resistor joining two nets of the C-only netlist is an error" -body {
    case_error { eflab::rccaps::correct [string map {"R3 G G.t0 30" "R3 G Y.t0 30"} $R] $C rct }
} -match glob -result {RC netlist: resistor-connected nodes * hold 2 nets of the C-only netlist (G Y), not one}
test rccaps/pair-one-side "a capacitance between two nets that the C-only netlist lacks is an error" -body {
    case_error { eflab::rccaps::correct [string map {"C8 G.t0 S 0.05f" "C8 G.t0 Y 0.05f"} $R] $C rct }
} -result {RC netlist: capacitance between G and Y is absent from the C-only netlist}
test rccaps/excess-unknown "an excess that is not the coupling total of either net is an error" -body {
    case_error { eflab::rccaps::correct [string map {"C6 Y.t0 S 0.07f" "C6 Y.t0 S 0.09f"} $R] $C rct }
} -result {RC netlist: capacitance between S and Y is 0.32 fF against 0.2 fF in the C-only netlist, and the excess is not the coupling total of either net}
test rccaps/reldiff-both-orders "the relative difference is taken against the larger value, in either order" -body {
    list [eflab::rccaps::reldiff 1.0 1.25] [eflab::rccaps::reldiff 1.25 1.0]
} -result {0.2 0.2}
test rccaps/value-suffixes "SPICE values with scale suffixes" -body {
    lmap v {0.5f 2p 3 1e-15 4a 1.5u} { format %.3g [eflab::rccaps::value $v] }
} -result {5e-16 2e-12 3 1e-15 4e-18 1.5e-06}

# Hand-written cell rck: a net whose node extresist removed (m#, left as m.t0 and m.t1).
test rccaps/killed-node-restored "a removed node's coupling capacitors are restored over its remaining nodes, its substrate share left out" -body {
    set t [eflab::rccaps::correct [rd [file join $cases killed-rc.magic.spice]] [rd [file join $cases killed-c.spice]] rck]
    set r {}
    foreach x [dict get [eflab::rccaps::parse $t rck] caps] {
        lassign $x n a b v
        if {$a in {m.t0 m.t1} || $b in {m.t0 m.t1}} { lappend r [list $a $b [format %.4f [expr {$v * 1e15}]]] }
    }
    list [eflab::rccaps::net_faults $t [rd [file join $cases killed-c.spice]] rck] [lsort $r]
} -result {{} {{m.t0 A 0.0120} {m.t0 G 0.0060} {m.t1 A 0.0080} {m.t1 G 0.0040}}}
test rccaps/killed-node-uncorrected-fails "the uncorrected netlist with a removed node fails the per-net comparison on A and G (m#'s own total is unchanged: its coupling went to the substrate)" -body {
    set f [eflab::rccaps::net_faults [rd [file join $cases killed-rc.magic.spice]] [rd [file join $cases killed-c.spice]] rck]
    lmap m $f { lindex $m 1 }
} -result {A: G: S:}
test rccaps/killed-node-ambiguous "a remaining node whose name fits two C-only nets is an error" -body {
    case_error { eflab::rccaps::correct [rd [file join $cases killed-rc.magic.spice]] \
        [string map {"C4 G S 0.5f" "C4 G S 0.5f\nC5 m A 0f"} [rd [file join $cases killed-c.spice]]] rck }
} -match glob -result {RC netlist: resistor-connected nodes {m.t0 m.t1} hold 0 nets of the C-only netlist (), not one}
test rccaps/unnamed-group "a resistor-connected group that names no C-only net is an error" -body {
    case_error { eflab::rccaps::correct [string map {m.t0 q.t0 m.t1 q.t1} [rd [file join $cases killed-rc.magic.spice]]] \
        [rd [file join $cases killed-c.spice]] rck }
} -result {RC netlist: resistor-connected nodes {q.t0 q.t1} hold 0 nets of the C-only netlist (), not one}

# A layout whose RC netlist cannot be corrected: the inverter with the li1 joining its two drains
# cut (tests/faults/inner-node-cut.patch).  Magic's RC netlist then joins both drains to the
# label Y, which the C-only netlist keeps apart; the views are still built, the function check
# fails naming the reason, and LVS runs and fails on its own.
test rccaps/uncorrectable-fails-function-only "uncorrectable RC netlist: no rc.spice, the function check fails with the reason, LVS still runs" -body {
    set d [::eflab::test::scratch rccaps-inner-cut]
    set mag [::eflab::test::patched_copy [file join $root labs inv eflab__inv_1.mag] [file join $root tests faults inner-node-cut.patch] $d]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    lassign [::eflab::test::run env -u EFLAB_REFERENCE -u EFLAB_RESULTS EFLAB_MAG=$mag EFLAB_OUT=[file join $d out] \
        EFLAB_LAB=[file join $root labs inv] EFLAB_CHECKS=function,lvs \
        [lindex [auto_execok magic] 0] -dnull -noconsole -rcfile $rcfile [file join $root grader grade.tcl] < /dev/null] rc text
    list [expr {$rc != 0}] [regexp -line {^CHECK function FAIL 0/\d+ check could not run: no RC netlist: RC netlist: } $text] \
        [regexp -line {^CHECK lvs FAIL 0/\d+ .*netlists do not match} $text] [file exists [file join $d out rc.spice]] \
        [file exists [file join $d out rc.magic.spice]]
} -result {1 1 1 0 1}

# The form check's slack: 1 aF per coupling capacitor the C-only netlist writes as 0 (at least 1 aF).
# Case rct with two zero-written capacitors on G (to A and to Y): G's excess to S may exceed its
# coupling total (0.05 fF) by up to 2 aF.
foreach {name extra fails} {inside-two-zeros 1.9 0 past-two-zeros 2.1 1} {
    test rccaps/form-slack-$name "G's excess over its coupling total by $extra aF with two zero-written couplings: [expr {$fails ? {an error} : {corrected}}]" -body {
        set cz [string map {"C4 A G 0.05f" "C4 A G 0.05f\nC5 G Y 0\nC6 G A 0"} [rd [file join $cases c.spice]]]
        set rz [string map [list "C8 G.t0 S 0.05f" "C8 G.t0 S [format %.6gf [expr {0.05 + $extra * 1e-3}]]"] [rd [file join $cases rc.magic.spice]]]
        set rc [catch {eflab::rccaps::correct $rz $cz rct} e]
        list $rc [expr {$rc ? [string match "*between G and S*not the coupling total*" $e] : 1}]
    } -result [list $fails 1]
}

cleanupTests
