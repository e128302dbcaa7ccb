source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Tests of the routed block, spine form (EFLAB specification §9, §4.3, §8.4): the judges of
# block/gates.tcl on small inputs (tests/cases/block/), the Liberty reader, the SDC against the
# specification, the block built by `make block` (build/block/), and planted faults run through
# the real tools: a cell shifted off its site (DRC), a contact removed from a route (LVS), a ring
# opened into a chain (simulation), the STA ring period on a tiny Liberty file written for tests.

set ::blk_root  $::eflab::test::root
set ::blk_case  [file join $::eflab::test::cases block]
set ::blk_build [file join $::eflab::test::build block]
source [file join $::blk_root block gates.tcl]
source [file join $::blk_root block liberty.tcl]
source [file join $::blk_root template template.tcl]

proc bcase {args} { file join $::blk_case {*}$args }
proc bbuild {args} { file join $::blk_build {*}$args }
proc st {r} { lindex $r 0 }
proc rd {f} { ::eflab::test::readfile $f }
proc wr {f s} { ::eflab::test::writefile $f $s; return $f }
proc magic_cmd {} {
    list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}
proc specdict {} {
    ::eflab::test::spec 9.4.derate_early
    return $::eflab_spec::values
}
proc techlef {} { file join $::eflab::test::build tech eflab15t.tlef }

# ------------------------------------------------------------ configuration against the spec

test block.timing-setup/config-matches-spec {block settings: stages, supply, swing, STA/sim limit, corners as the specification} -body {
    set r {}
    lappend r [expr {$eflab::block::stages == [::eflab::test::spec 9.1.ring_stages]}]
    lappend r [expr {$eflab::block::vdd == [::eflab::test::spec 4.1.design_supply_v]}]
    lappend r [expr {$eflab::block::swing_frac == [::eflab::test::spec 8.4.swing_fraction]}]
    lappend r [expr {$eflab::block::sta_vs_sim_tol == [::eflab::test::spec 9.3.sta_vs_sim_rel_tol]}]
    set c [::eflab::test::spec 4.2.corners]
    lappend r [lrange [dict get $eflab::block::corners tt_025C_0v20] 0 1] [dict get $c typical]
    lappend r [lrange [dict get $eflab::block::corners ss_n40C_0v20] 0 1] [dict get $c slow]
    lappend r [expr {$eflab::tpl::tap_cell in [::eflab::test::spec 6.2.release_cells]}]
} -result {1 1 1 1 {tt 25} {tt 25} {ss -40} {ss -40} 1}

# ------------------------------------------------------------ timing set-up (SDC, corner/RC)

test block.timing-setup/sdc-matches-spec {the SDC's derates, slew index, load and the corner/RC pairs equal §9.4 and §4.3} -body {
    eflab::gate::timing_setup_mismatches [file join $::blk_root block ring29_inv.sdc] $eflab::block::corners [specdict]
} -result {}

test block.timing-setup/sdc-values-read {the SDC values as read} -body {
    eflab::gate::sdc_values [file join $::blk_root block ring29_inv.sdc]
} -result {derate_early 0.95 derate_late 1.05 slew_index 3 load_pins 4}

proc sdc_variant {name from to} {
    set d [::eflab::test::scratch block.timing-setup/$name]
    set s [rd [file join $::blk_root block ring29_inv.sdc]]
    set n [string map [list $from $to] $s]
    if {$n eq $s} { error "variant $name: '$from' not found" }
    wr [file join $d ring29_inv.sdc] $n
}
# Each SDC value changed to just past the specification's on each side (the derates by one step of
# the SDC's two decimals, the slew index and the load by one): every change is caught.
proc sdc_line {var val} {
    # the SDC's own spacing: the names are padded to the longest, eflab_sdc_derate_early
    format "set %-22s %s" $var $val
}
foreach {key var step} {
    9.4.derate_early         eflab_sdc_derate_early 0.01
    9.4.derate_late          eflab_sdc_derate_late  0.01
    9.4.input_slew_index     eflab_sdc_slew_index   1
    9.4.output_load_inv1_pins eflab_sdc_load_pins   1
} {
    foreach {side sign} {above 1 below -1} {
        set name [string map {9.4. "" _ -} $key]-$side
        test block.timing-setup/sdc-$name "a copy of the SDC with $var one step $side the specification's $key is caught" -body {
            set v [::eflab::test::spec $key]
            set w [expr {$v + $sign * $step}]
            if {$step < 1} { set w [format %.2f $w] }
            set f [sdc_variant $name [sdc_line $var $v] [sdc_line $var $w]]
            llength [eflab::gate::timing_setup_mismatches $f $eflab::block::corners [specdict]]
        } -result 1
    }
}
test block.timing-setup/sdc-load-command-removed {a copy of the SDC without its set_load fails} -body {
    set f [sdc_variant no-load {set_load $eflab_sdc_load [all_outputs]} {}]
    string match "SDC: the SDC has no load on all outputs" [lindex [eflab::gate::timing_setup_mismatches $f $eflab::block::corners [specdict]] 0]
} -result 1
test block.timing-setup/sdc-missing {a missing SDC fails} -body {
    string match "SDC: missing file*" [lindex [eflab::gate::timing_setup_mismatches [bcase nosuch.sdc] $eflab::block::corners [specdict]] 0]
} -result 1
test block.timing-setup/sdc-value-set-twice {an SDC that sets a value twice fails} -body {
    set l [sdc_line eflab_sdc_derate_late [::eflab::test::spec 9.4.derate_late]]
    set f [sdc_variant twice $l "$l\n$l"]
    string match "*2 times*" [eflab::gate::timing_setup_mismatches $f $eflab::block::corners [specdict]]
} -result 1
test block.timing-setup/corner-rc-swapped {corner/RC pairs with tt on the max rules are caught} -body {
    set c $eflab::block::corners
    dict set c tt_025C_0v20 [lreplace [dict get $c tt_025C_0v20] 2 2 rules.openrcx.sky130A.max.calibre]
    eflab::gate::timing_setup_mismatches [file join $::blk_root block ring29_inv.sdc] $c [specdict]
} -result {{tt_025C_0v20: RC rules rules.openrcx.sky130A.max.calibre, specification rules.openrcx.sky130A.nom.calibre}}
test block.timing-setup/corner-temperature-changed {the slow corner at 25 C is caught} -body {
    set c $eflab::block::corners
    dict set c ss_n40C_0v20 [lreplace [dict get $c ss_n40C_0v20] 1 1 25]
    eflab::gate::timing_setup_mismatches [file join $::blk_root block ring29_inv.sdc] $c [specdict]
} -result {{ss_n40C_0v20: temperature 25 for ss}}
test block.timing-setup/scripts-use-config-corners {sta.tcl and sim.tcl take corner, rules and temperature from the block configuration only} -body {
    set r {}
    foreach f {sta.tcl sim.tcl} {
        set s [rd [file join $::blk_root block $f]]
        lappend r [regexp {rules\.openrcx} $s] [regexp {dict get \$eflab::block::corners \$corner} $s]
    }
    set r
} -result {0 1 0 1}

# The values an STA run applied (block/sta.tcl output) against the specification: the derates,
# slew index and load pins are the specification's (§9.4), the slews and the pin capacitance those
# of tests/cases/block/tiny.lib, the arrival ratios off the derates by what OpenSTA printed on it.
proc kv_ok {} {
    set idx {100 1000 4000 16000 50000}
    set cap 0.75
    set e [::eflab::test::spec 9.4.derate_early]; set l [::eflab::test::spec 9.4.derate_late]
    set si [::eflab::test::spec 9.4.input_slew_index]; set lp [::eflab::test::spec 9.4.output_load_inv1_pins]
    dict create sdc_derate_early $e sdc_derate_late $l sdc_slew_index $si sdc_input_slew [lindex $idx [expr {$si - 1}]] \
        lib_slew_index $idx sdc_load_pins $lp sdc_load [expr {$lp * $cap}] lib_inv1_a_cap $cap \
        late_ratio [expr {$l + 3.43e-8}] early_ratio [expr {$e + 9.05e-8}] rules [dict get [::eflab::test::spec 4.3.corner_rc] tt]
}
# KEY of kv_ok replaced by EXPR, evaluated with e, l (derates), si (slew index), idx (slews), lp
# (load pins) and want (the load the specification asks for) set.
proc kv_with {key expr} {
    set kv [kv_ok]
    set e [dict get $kv sdc_derate_early]; set l [dict get $kv sdc_derate_late]
    set si [dict get $kv sdc_slew_index]; set idx [dict get $kv lib_slew_index]
    set lp [dict get $kv sdc_load_pins]; set want [dict get $kv sdc_load]
    dict replace $kv $key [expr $expr]
}
test block.timing-setup/applied-ok {applied values equal to §9.4 pass} -body {
    st [eflab::gate::timing_applied [kv_ok] [specdict] tt]
} -result PASS
# Each applied value just past its limit on each side fails; just inside on each side passes.
# The arrival ratios may differ from the derates by 1e-4 (block/gates.tcl), the load from the
# specification's pins x the pin capacitance by 1e-9 of it; the derates and the slew are exact.
foreach {name key expr want} {
    late-ratio-just-past-above     late_ratio       {$l + 1.1e-4}      FAIL
    late-ratio-just-past-below     late_ratio       {$l - 1.1e-4}      FAIL
    late-ratio-just-inside-above   late_ratio       {$l + 0.9e-4}      PASS
    late-ratio-just-inside-below   late_ratio       {$l - 0.9e-4}      PASS
    early-ratio-just-past-above    early_ratio      {$e + 1.1e-4}      FAIL
    early-ratio-just-past-below    early_ratio      {$e - 1.1e-4}      FAIL
    early-ratio-just-inside-above  early_ratio      {$e + 0.9e-4}      PASS
    early-ratio-just-inside-below  early_ratio      {$e - 0.9e-4}      PASS
    late-derate-above              sdc_derate_late  {$l + 0.01}        FAIL
    late-derate-below              sdc_derate_late  {$l - 0.01}        FAIL
    early-derate-above             sdc_derate_early {$e + 0.01}        FAIL
    early-derate-below             sdc_derate_early {$e - 0.01}        FAIL
    slew-index-above               sdc_input_slew   {[lindex $idx $si]}            FAIL
    slew-index-below               sdc_input_slew   {[lindex $idx [expr {$si - 2}]]} FAIL
    load-just-past-above           sdc_load         {$want * (1 + 1.1e-9)} FAIL
    load-just-past-below           sdc_load         {$want * (1 - 1.1e-9)} FAIL
    load-just-inside-above         sdc_load         {$want * (1 + 0.9e-9)} PASS
    load-just-inside-below         sdc_load         {$want * (1 - 0.9e-9)} PASS
    load-one-pin-more              sdc_load         {$want * ($lp + 1) / $lp}      FAIL
    load-one-pin-fewer             sdc_load         {$want * ($lp - 1) / $lp}      FAIL
} {
    test block.timing-setup/applied-$name "applied values: [string map {- { }} $name] ($key = $expr) gives $want" -body {
        st [eflab::gate::timing_applied [kv_with $key $expr] [specdict] tt]
    } -result $want
}
test block.timing-setup/applied-rules-of-other-corner {applied values: the slow corner's RC rules at tt fail} -body {
    st [eflab::gate::timing_applied [dict replace [kv_ok] rules [dict get [::eflab::test::spec 4.3.corner_rc] ss]] [specdict] tt]
} -result FAIL
test block.timing-setup/applied-missing-key {an STA output without the load fails} -body {
    st [eflab::gate::timing_applied [dict remove [kv_ok] sdc_load] [specdict] tt]
} -result FAIL

# ------------------------------------------------------------ Liberty reader

test block.timing-setup/liberty-slew-index {slew index, 3rd slew and pin capacitance of the tiny Liberty} -body {
    set f [bcase tiny.lib]
    list [eflab::lib::slew_index $f] [eflab::lib::slew_at $f 3] [eflab::lib::pin_cap $f eflab__inv_1 A]
} -result {{100 1000 4000 16000 50000} 4000 0.75}
proc lib_variant {name from to} {
    set d [::eflab::test::scratch block.timing-setup/lib-$name]
    set s [rd [bcase tiny.lib]]
    set n [string map [list $from $to] $s]
    if {$n eq $s} { error "variant $name: '$from' not found" }
    wr [file join $d tiny.lib] $n
}
test block.timing-setup/liberty-inline-index-differs {a table whose inline slew index differs from the others is an error} -body {
    set f [lib_variant differs "cell_fall (delay_5x5) \{" "cell_fall (delay_5x5) \{\n index_1 (\"100, 1000, 5000, 16000, 50000\") ;"]
    list [catch {eflab::lib::slew_index $f} e] [string match "*slew indices differ*" $e]
} -result {1 1}
test block.timing-setup/liberty-inline-index-same {an inline slew index equal to the template's is accepted} -body {
    set f [lib_variant same "cell_fall (delay_5x5) \{" "cell_fall (delay_5x5) \{\n index_1 (\"100, 1000, 4000, 16000, 50000\") ;"]
    eflab::lib::slew_at $f 3
} -result 4000
test block.timing-setup/liberty-slew-index-out-of-range {a 6th slew of a 5-slew table is an error} -body {
    list [catch {eflab::lib::slew_at [bcase tiny.lib] 6} e] [string match "*out of range*" $e]
} -result {1 1}
test block.timing-setup/liberty-slew-index-below-range {a slew index 0 (below the first) is an error} -body {
    list [catch {eflab::lib::slew_at [bcase tiny.lib] 0} e] [string match "*out of range*" $e]
} -result {1 1}
test block.timing-setup/liberty-slew-index-range-ends {the first and the 5th slew of a 5-slew table are read} -body {
    list [eflab::lib::slew_at [bcase tiny.lib] 1] [eflab::lib::slew_at [bcase tiny.lib] 5]
} -result {100 50000}
test block.timing-setup/liberty-no-pin-cap {a pin without capacitance is an error} -body {
    set f [lib_variant nocap {capacitance : 0.75 ;} {}]
    list [catch {eflab::lib::pin_cap $f eflab__inv_1 A} e] [string match "*no numeric capacitance*" $e]
} -result {1 1}
test block.timing-setup/liberty-garbled {an unbalanced Liberty file is an error} -body {
    set f [lib_variant garbled "cell (eflab__inv_1) \{" "cell (eflab__inv_1) "]
    catch {eflab::lib::slew_index $f}
} -result 1
test block.timing-setup/liberty-missing {a missing Liberty file is an error} -body {
    list [catch {eflab::lib::slew_index [bcase nosuch.lib]} e] [string match "*missing file*" $e]
} -result {1 1}
test block.timing-setup/liberty-no-table {a Liberty file without delay tables is an error} -body {
    set d [::eflab::test::scratch block.timing-setup/lib-notable]
    set s [regsub {timing \(\) \{.*\n      \}\n} [rd [bcase tiny.lib]] ""]
    if {[string first "cell_rise" $s] >= 0} { error "timing group not removed" }
    set f [wr [file join $d t.lib] $s]
    list [catch {eflab::lib::slew_index $f} e] [string match "*no delay or transition table*" $e]
} -result {1 1}

# ------------------------------------------------------------ ring netlist

test block.pnr/ring-netlist {ring.tcl: 29 stages each driving the next, the last driving the first, n0 buffered to out} -body {
    set d [::eflab::test::scratch block.pnr/ring]
    set f [file join $d r.v]
    lassign [::eflab::test::run tclsh [file join $::blk_root block ring.tcl] $f 29] rc out
    set s [rd $f]
    set insts [regexp -all -inline {eflab__inv_1 (\S+) \(\.A\((\S+)\), \.Y\((\S+)\)\);} $s]
    set drv [dict create]; set ok 1
    foreach {- i a y} $insts {
        if {[dict exists $drv $y]} { set ok 0 }
        dict set drv $y $a
    }
    # follow the ring from n0: 29 steps back to n0
    set n n0; set steps 0
    while {$steps < 100} { set n [dict get $drv $n]; incr steps; if {$n eq "n0"} break }
    list $rc [expr {[llength $insts]/4}] $ok $steps [dict get $drv out] [regexp {module ring29_inv \(out\);} $s]
} -result {0 30 1 29 n0 1}
test block.pnr/ring-netlist-even-refused {ring.tcl refuses an even stage count} -body {
    lindex [::eflab::test::run tclsh [file join $::blk_root block ring.tcl] [file join [::eflab::test::scratch block.pnr/ring28] r.v] 28] 0
} -result 1

# ------------------------------------------------------------ router report judge

proc route_case {name log rpt} {
    set d [::eflab::test::scratch block.pnr/route-$name]
    list [wr [file join $d flow.log] $log] [wr [file join $d drc.rpt] $rpt]
}
test block.pnr/route-zero {0 violations at the end and an empty report pass} -body {
    st [eflab::gate::route [bcase route ok-flow.txt] [bcase route empty.rpt]]
} -result PASS
test block.pnr/route-one-violation {1 violation at the end (just past 0) fails} -body {
    set s [string map {"violations = 0." "violations = 1."} [rd [bcase route ok-flow.txt]]]
    st [eflab::gate::route {*}[route_case one $s ""]]
} -result FAIL
test block.pnr/route-report-entry {a clean log with one violation in the report fails} -body {
    st [eflab::gate::route [bcase route ok-flow.txt] [bcase route one.rpt]]
} -result FAIL
test block.pnr/route-last-count-judged-3-then-0 {counts 3 then 0: the last (0) is judged} -body {
    st [eflab::gate::route [bcase route ok-flow.txt] [bcase route empty.rpt]]
} -result PASS
test block.pnr/route-last-count-judged-0-then-3 {counts 0 then 3: the last (3) is judged} -body {
    set s [string map {"violations = 3." "violations = X." "violations = 0." "violations = 3."} [rd [bcase route ok-flow.txt]]]
    set s [string map {"violations = X." "violations = 0."} $s]
    st [eflab::gate::route {*}[route_case order $s ""]]
} -result FAIL
test block.pnr/route-no-count {a log without the router's count fails} -body {
    set s [regsub -all -line {^.*DRT-0199.*$} [rd [bcase route ok-flow.txt]] ""]
    st [eflab::gate::route {*}[route_case nocount $s ""]]
} -result FAIL
test block.pnr/route-unfinished {a log without the flow's end line fails} -body {
    set s [string map {"block flow: done" ""} [rd [bcase route ok-flow.txt]]]
    st [eflab::gate::route {*}[route_case unfinished $s ""]]
} -result FAIL
test block.pnr/route-missing-report {a missing router report fails} -body {
    st [eflab::gate::route [bcase route ok-flow.txt] [bcase route nosuch.rpt]]
} -result FAIL

# ------------------------------------------------------------ placement judge (taps, fill)

proc place_case {name s} {
    wr [file join [::eflab::test::scratch block.pnr/place-$name] s.txt] $s
}
proc place {f} { eflab::gate::placement $f 27.60 2 5.10 }
test block.pnr/place-ok {taps at both ends, 27.60 um apart, rows filled: pass, largest distance reported} -body {
    place [bcase place ok.summary]
} -result {PASS {2 rows filled, taps at both row ends, largest tap distance 27.60 um (limit 27.60)}}
test block.pnr/place-tap-just-past {tap cells 27.61 um apart fail} -body {
    set s [string map {"f1 eflab__fill_1 2.760 0.000 27.600" "f1 eflab__fill_1 2.760 0.000 27.610"
                       "tm0 eflab__tap_1 27.600 0.000 28.520" "tm0 eflab__tap_1 27.610 0.000 28.530"
                       "f2 eflab__fill_1 28.520" "f2 eflab__fill_1 28.530"} [rd [bcase place ok.summary]]]
    st [place [place_case past $s]]
} -result FAIL
test block.pnr/place-tap-just-inside {tap cells 27.59 um apart pass} -body {
    set s [string map {"f1 eflab__fill_1 2.760 0.000 27.600" "f1 eflab__fill_1 2.760 0.000 27.590"
                       "tm0 eflab__tap_1 27.600 0.000 28.520" "tm0 eflab__tap_1 27.590 0.000 28.510"
                       "f2 eflab__fill_1 28.520" "f2 eflab__fill_1 28.510"} [rd [bcase place ok.summary]]]
    place [place_case inside $s]
} -result {PASS {2 rows filled, taps at both row ends, largest tap distance 27.59 um (limit 27.60)}}
test block.pnr/place-largest-in-second-row {the largest tap distance is found in the second row too} -body {
    # row 1 gets 25.00 and row 0 keeps 27.60 -> 27.60; then row 0 reduced to 20.00 -> 25.00
    set s [string map {"f3 eflab__fill_1 2.300 5.100 20.000" "f3 eflab__fill_1 2.300 5.100 25.000"
                       "tm1 eflab__tap_1 20.000 5.100 20.920" "tm1 eflab__tap_1 25.000 5.100 25.920"
                       "f4 eflab__fill_1 20.920" "f4 eflab__fill_1 25.920"} [rd [bcase place ok.summary]]]
    set a [lindex [place [place_case second-a $s]] 1]
    set s [string map {"f1 eflab__fill_1 2.760 0.000 27.600" "f1 eflab__fill_1 2.760 0.000 20.000"
                       "tm0 eflab__tap_1 27.600 0.000 28.520" "tm0 eflab__tap_1 20.000 0.000 20.920"
                       "f2 eflab__fill_1 28.520" "f2 eflab__fill_1 20.920"} $s]
    set b [lindex [place [place_case second-b $s]] 1]
    list [lindex [regexp -inline {distance \S+} $a] 0] [lindex [regexp -inline {distance \S+} $b] 0]
} -result {{distance 27.60} {distance 25.00}}
test block.pnr/place-no-right-tap {a row ending in fill instead of a tap fails} -body {
    set s [string map {"inst tr1 eflab__tap_1" "inst tr1 eflab__fill_1"} [rd [bcase place ok.summary]]]
    place [place_case noright $s]
} -result {FAIL {row 1: no tap cell at the right end}}
test block.pnr/place-no-left-tap {a row starting with a ring cell fails} -body {
    set s [string map {"inst tl0 eflab__tap_1" "inst tl0 eflab__fill_1"} [rd [bcase place ok.summary]]]
    place [place_case noleft $s]
} -result {FAIL {row 0: no tap cell at the left end}}
test block.pnr/place-gap {a missing fill cell (gap) fails} -body {
    set s [regsub -line {^inst f3 .*$} [rd [bcase place ok.summary]] ""]
    place [place_case gap $s]
} -result {FAIL {row 1: gap at x = 2.300 before tm1}}
test block.pnr/place-overlap {overlapping cells fail} -body {
    set s [string map {"a0 eflab__inv_1 1.380 0.000 2.760" "a0 eflab__inv_1 1.380 0.000 2.800"} [rd [bcase place ok.summary]]]
    st [place [place_case overlap $s]]
} -result FAIL
test block.pnr/place-ring-cell-missing {one ring cell fewer than expected fails} -body {
    lindex [eflab::gate::placement [bcase place ok.summary] 27.60 3 5.10] 1
} -result {2 eflab__inv_1 placed, expected 3}
test block.pnr/place-garbled {an unparsed line and a missing core line fail} -body {
    set s [rd [bcase place ok.summary]]
    list [st [place [place_case garbled [string map {"inst a1 eflab__inv_1 0.920" "inst a1 eflab__inv_1"} $s]]]] \
         [st [place [place_case nocore [regsub -line {^core .*$} $s ""]]]] \
         [st [place [bcase place nosuch.summary]]]
} -result {FAIL FAIL FAIL}

# ------------------------------------------------------------ Magic DRC report judge

proc drc_case {name s} { wr [file join [::eflab::test::scratch block.drc-magic/$name] r.txt] $s }
test block.drc-magic/report-zero {a full-style report with total 0 passes} -body {
    eflab::gate::magic_drc [bcase drc ok.txt]
} -result {PASS {Magic drc(full): 0 errors}}
test block.drc-magic/report-one {one error (just past 0) fails and is named} -body {
    eflab::gate::magic_drc [bcase drc one.txt]
} -result {FAIL {Magic drc(full): 1 error areas: Diffusion spacing < 0.27um (diff/tap.3) (1)}}
test block.drc-magic/report-fast-style {a report in the fast style fails} -body {
    st [eflab::gate::magic_drc [drc_case fast [string map {drc(full) drc(fast)} [rd [bcase drc ok.txt]]]]]
} -result FAIL
test block.drc-magic/report-truncated {a report without its end line fails} -body {
    st [eflab::gate::magic_drc [drc_case trunc [string map {end ""} [rd [bcase drc ok.txt]]]]]
} -result FAIL
test block.drc-magic/report-inconsistent {a total that disagrees with the listed errors fails} -body {
    st [eflab::gate::magic_drc [drc_case incons [string map {"total 1" "total 0"} [rd [bcase drc one.txt]]]]]
} -result FAIL
test block.drc-magic/report-unparsed {an unparsed line fails} -body {
    st [eflab::gate::magic_drc [drc_case unparsed "[rd [bcase drc ok.txt]]garbage\n"]]
} -result FAIL
test block.drc-magic/report-missing {a missing report fails} -body {
    st [eflab::gate::magic_drc [bcase drc nosuch.txt]]
} -result FAIL

# ------------------------------------------------------------ KLayout report judge

proc kl_case {name s} { wr [file join [::eflab::test::scratch block.drc-klayout/$name] r.lyrdb] $s }
test block.drc-klayout/report-clean {no items in listed categories passes} -body {
    eflab::gate::klayout_drc [bcase klayout clean.lyrdb]
} -result {PASS {KLayout deck: 0 errors in 3 categories}}
test block.drc-klayout/report-one-item {one item (just past 0) fails and is named} -body {
    eflab::gate::klayout_drc [bcase klayout one.lyrdb]
} -result {FAIL {KLayout deck: 1 errors: m1.1 1}}
test block.drc-klayout/report-multiplicity {an item of multiplicity 3 counts 3} -body {
    eflab::gate::klayout_drc [bcase klayout three.lyrdb]
} -result {FAIL {KLayout deck: 3 errors: m1.1 3}}
test block.drc-klayout/report-no-feol {a report without the feol rules' categories fails} -body {
    st [eflab::gate::klayout_drc [kl_case nofeol [string map {<name>poly.1a</name> <name>x</name>} [rd [bcase klayout clean.lyrdb]]]]]
} -result FAIL
test block.drc-klayout/report-no-categories {a report listing no category fails} -body {
    set s [regsub {<categories>.*</categories>} [rd [bcase klayout clean.lyrdb]] "<categories>\n </categories>"]
    st [eflab::gate::klayout_drc [kl_case nocat $s]]
} -result FAIL
test block.drc-klayout/report-truncated {a truncated report fails} -body {
    set s [rd [bcase klayout clean.lyrdb]]
    st [eflab::gate::klayout_drc [kl_case trunc [string range $s 0 [expr {[string length $s]/2}]]]]
} -result FAIL
test block.drc-klayout/report-missing {a missing report fails} -body {
    st [eflab::gate::klayout_drc [bcase klayout nosuch.lyrdb]]
} -result FAIL

# ------------------------------------------------------------ netgen judge

proc lvs_case {name out json} {
    set d [::eflab::test::scratch block.lvs/$name]
    list [wr [file join $d lvs.out] $out] [wr [file join $d lvs.json] $json]
}
test block.lvs/report-match {the block's unique match passes} -body {
    eflab::gate::lvs [bcase lvs good.out] [bcase lvs good.json]
} -result {PASS {netgen: circuits match uniquely, pins VGND VPWR out}}
test block.lvs/report-cut-net {a cut net (netlists do not match) fails} -body {
    eflab::gate::lvs [bcase lvs cut.out] [bcase lvs cut.json]
} -result {FAIL {netgen: Netlists do not match.}}
test block.lvs/report-property-errors {a unique match followed by property errors fails} -body {
    set out "[rd [bcase lvs good.out]]\nProperty errors were found.\n"
    lindex [eflab::gate::lvs {*}[lvs_case prop $out [rd [bcase lvs good.json]]]] 1
} -result {netgen: property errors}
test block.lvs/report-pin-mismatch {a pin matching failure fails} -body {
    set out "[rd [bcase lvs good.out]]\nTop level cell failed pin matching.\n"
    st [eflab::gate::lvs {*}[lvs_case pin $out [rd [bcase lvs good.json]]]]
} -result FAIL
test block.lvs/report-json-badnets {a clean text with bad nets in the JSON fails} -body {
    set j [regsub -all {"badnets":\s*\[\s*\]} [rd [bcase lvs good.json]] {"badnets": [["x"]]}]
    if {$j eq [rd [bcase lvs good.json]]} { error "badnets not found" }
    lindex [eflab::gate::lvs {*}[lvs_case badnets [rd [bcase lvs good.out]] $j]] 1
} -result {netgen JSON: badnets not empty}
test block.lvs/report-json-pins-differ {pins that differ in the JSON fail} -body {
    set j [regsub {"out"\s*\]\s*\]} [rd [bcase lvs good.json]] {"outx" ] ]}]
    st [eflab::gate::lvs {*}[lvs_case pins [rd [bcase lvs good.out]] $j]]
} -result FAIL
test block.lvs/report-garbled {a report without a final result, or a missing JSON, fails} -body {
    set out [regsub -all -line {^Final result:.*$} [rd [bcase lvs good.out]] ""]
    list [st [eflab::gate::lvs {*}[lvs_case nofinal $out [rd [bcase lvs good.json]]]]] \
         [st [eflab::gate::lvs [bcase lvs good.out] [bcase lvs nosuch.json]]]
} -result {FAIL FAIL}

# ------------------------------------------------------------ oscillation judge

# A trapezoid ring waveform: period P, levels lo..hi; in period k the output rises over
# 0.05..0.15 P to HIS(k) (default hi), falls over 0.55..0.65 P to LOS(k) (default lo) and stays
# there until the next period's rise.
proc wave {P lo hi nper {his {}} {los {}}} {
    set ts {}; set vs {}
    set prev $lo
    for {set k 0} {$k < $nper} {incr k} {
        set h [expr {$k < [llength $his] && [lindex $his $k] ne "" ? [lindex $his $k] : $hi}]
        set l [expr {$k < [llength $los] && [lindex $los $k] ne "" ? [lindex $los $k] : $lo}]
        set t0 [expr {$k * $P}]
        foreach {f v} [list 0.05 $prev 0.15 $h 0.55 $h 0.65 $l] {
            lappend ts [expr {$t0 + $f*$P}]; lappend vs $v
        }
        set prev $l
    }
    list $ts $vs
}
proc osc {w} { lassign $w ts vs; eflab::gate::oscillation $ts $vs 0.2 2 5 0.10 }
test block.sim.tt_025C_0v20/osc-full-swing {a full-swing ring passes with the right frequency} -body {
    lassign [osc [wave 1e-3 0.0 0.2 10]] s d dd
    list $s [format %.6g [dict get $dd freq_hz]] [dict get $dd periods]
} -result {PASS 1000 5}
test block.sim.tt_025C_0v20/osc-peak-just-low-one-period {one measured period peaking at 0.1799 V (0.9 VDD less 0.1 mV) fails} -body {
    st [osc [wave 1e-3 0.0 0.2 10 {{} {} {} {} 0.1799}]]
} -result FAIL
test block.sim.tt_025C_0v20/osc-peak-just-high {peaks at 0.1801 V pass} -body {
    st [osc [wave 1e-3 0.0 0.1801 10]]
} -result PASS
test block.sim.tt_025C_0v20/osc-trough-just-high-one-period {one trough at 0.0201 V fails} -body {
    st [osc [wave 1e-3 0.0 0.2 10 {} {{} {} {} 0.0201}]]
} -result FAIL
test block.sim.tt_025C_0v20/osc-trough-just-low {troughs at 0.0199 V pass} -body {
    st [osc [wave 1e-3 0.0199 0.2 10]]
} -result PASS
test block.sim.tt_025C_0v20/osc-worst-peak-either-order {the lowest peak is reported whichever period holds it} -body {
    lassign [osc [wave 1e-3 0.0 0.2 10 {{} {} {} 0.19 {} 0.185}]] s1 d1 dd1
    lassign [osc [wave 1e-3 0.0 0.2 10 {{} {} {} 0.185 {} 0.19}]] s2 d2 dd2
    list $s1 [dict get $dd1 hi_worst] $s2 [dict get $dd2 hi_worst]
} -result {PASS 0.185 PASS 0.185}
test block.sim.tt_025C_0v20/osc-worst-trough-either-order {the highest trough is reported whichever period holds it} -body {
    lassign [osc [wave 1e-3 0.0 0.2 10 {} {{} {} {} 0.01 {} 0.015}]] s1 d1 dd1
    lassign [osc [wave 1e-3 0.0 0.2 10 {} {{} {} {} 0.015 {} 0.01}]] s2 d2 dd2
    list [dict get $dd1 lo_worst] [dict get $dd2 lo_worst]
} -result {0.015 0.015}
test block.sim.tt_025C_0v20/osc-start-up-ignored {a low first peak (start-up) is not judged} -body {
    st [osc [wave 1e-3 0.0 0.2 10 {0.1}]]
} -result PASS
test block.sim.tt_025C_0v20/osc-too-few-periods {7 rising crossings (need 8) fail: does not oscillate long enough} -body {
    lassign [osc [wave 1e-3 0.0 0.2 7]] s d
    list $s [string match "*need 8*" $d]
} -result {FAIL 1}
test block.sim.tt_025C_0v20/osc-just-enough-periods {exactly 8 rising crossings (2 start-up + 5 measured + 1) pass} -body {
    lassign [osc [wave 1e-3 0.0 0.2 8]] s d dd
    list $s [dict get $dd ncross]
} -result {PASS 8}
test block.sim.tt_025C_0v20/osc-flat {a flat waveform and an empty one fail} -body {
    list [st [eflab::gate::oscillation {0 1 2 3} {0.2 0.2 0.2 0.2} 0.2 2 5 0.1]] \
         [st [eflab::gate::oscillation {} {} 0.2 2 5 0.1]]
} -result {FAIL FAIL}
test block.sim.ss_n40C_0v20/osc-slow-ring {a 1.7 s period ring passes at its own frequency} -body {
    lassign [osc [wave 1.7 0.0 0.2 9]] s d dd
    list $s [format %.5g [dict get $dd freq_hz]]
} -result {PASS 0.58824}
test block.sim.ss_n40C_0v20/wrdata-garbled {a garbled wrdata line is an error; a good file reads} -body {
    set d [::eflab::test::scratch block.sim.ss_n40C_0v20/wrdata]
    set g [wr [file join $d g.dat] " 0.0 0.1\n 1e-3 x\n"]
    set f [wr [file join $d f.dat] " 0.0 0.1\n 1e-3 0.2\n"]
    list [catch {eflab::gate::read_wrdata $g}] [eflab::gate::read_wrdata $f]
} -result {1 {{0.0 1e-3} {0.1 0.2}}}
# (block/sim.tcl reads its ngspice output with the bench library's strict parser:
# tests/test_benchlib.tcl tests it on a block-simulation log.)

# ------------------------------------------------------------ STA against simulation (figure)

test block.sta-vs-sim/within {10 % apart on either side passes, just past fails} -body {
    set r {}
    foreach k {1.0999 1.1001 0.9001 0.8999} {
        lappend r [st [eflab::gate::sta_vs_sim [expr {$k * 1000.0}] 1e-3 0.10]]
    }
    set r
} -result {PASS FAIL PASS FAIL}
test block.sta-vs-sim/not-run {a missing frequency or period fails} -body {
    list [st [eflab::gate::sta_vs_sim "" 1e-3 0.1]] [st [eflab::gate::sta_vs_sim 1000 nan 0.1]] [st [eflab::gate::sta_vs_sim 1000 0 0.1]]
} -result {FAIL FAIL FAIL}

# ------------------------------------------------------------ the built block (make block)

test block.pnr/built-block {the built block: 0 router violations, taps by the tap policy, rows filled} -body {
    set a [eflab::gate::route [bbuild logs pnr.log] [bbuild pnr route_drc.rpt]]
    set b [eflab::gate::placement [bbuild pnr flow.summary] $eflab::tpl::tap_max_dist_um 30 $eflab::tpl::row_h]
    list [st $a] [st $b]
} -result {PASS PASS}
test block.pnr/flow-deterministic {a second run of the flow writes the same routed DEF} -body {
    set d [::eflab::test::scratch block.pnr/rerun]
    set ::env(EFLAB_TECHLEF) [techlef]
    set ::env(EFLAB_BLOCK_LEFDIR) [bbuild lef]
    set ::env(EFLAB_BLOCK_VERILOG) [bbuild ring29_inv.v]
    set ::env(EFLAB_BLOCK_OUT) $d
    lassign [::eflab::test::run openroad -no_init -exit [file join $::blk_root block flow.tcl]] rc out
    list $rc [expr {[rd [file join $d ring.def]] eq [rd [bbuild pnr ring.def]]}]
} -result {0 1}
test block.pnr/flow-missing-verilog {the flow fails without its netlist} -body {
    set d [::eflab::test::scratch block.pnr/noverilog]
    set ::env(EFLAB_TECHLEF) [techlef]
    set ::env(EFLAB_BLOCK_LEFDIR) [bbuild lef]
    set ::env(EFLAB_BLOCK_VERILOG) [file join $d nosuch.v]
    set ::env(EFLAB_BLOCK_OUT) $d
    expr {[lindex [::eflab::test::run openroad -no_init -exit [file join $::blk_root block flow.tcl]] 0] != 0}
} -result 1
test block.drc-magic/built-block {the built block's merged GDS: Magic drc(full) 0, from the repository's .mag cells} -body {
    set s [rd [bbuild merge magic_drc.txt]]
    list [st [eflab::gate::magic_drc [bbuild merge magic_drc.txt]]] [regexp -all -line {^cell eflab__\S+ \S+\.mag$} $s]
} -result {PASS 3}
test block.drc-klayout/built-block {the built block's merged GDS: KLayout deck 0 errors in 236 categories} -body {
    eflab::gate::klayout_drc [bbuild merge ring29_inv.lyrdb]
} -result {PASS {KLayout deck: 0 errors in 236 categories}}
test block.lvs/built-block {the built block: netgen matches uniquely} -body {
    st [eflab::gate::lvs [bbuild lvs lvs.out] [bbuild lvs lvs.json]]
} -result PASS
foreach c {tt_025C_0v20 ss_n40C_0v20} {
    test block.sim.$c/built-block "the built block at $c oscillates with full swing" -body {
        set kv [eflab::gate::read_kv [bbuild sim sim_$c.txt]]
        list [dict get $kv status] [expr {[dict get $kv freq_hz] > 0}] [dict get $kv out_periods] \
             [expr {[dict get $kv out_hi_worst] >= 0.18 && [dict get $kv out_lo_worst] <= 0.02}]
    } -result {PASS 1 5 1}
}

# ------------------------------------------------------------ planted faults through the tools

# Merge a DEF copy (Magic), once per fault; returns the output folder.
proc merge_def {name def} {
    set d [::eflab::test::scratch block.fault/$name]
    set f [wr [file join $d ring.def] $def]
    set ::env(EFLAB_TECHLEF) [techlef]
    set ::env(EFLAB_BLOCK_DEF) $f
    set ::env(EFLAB_BLOCK_OUT) $d
    lassign [::eflab::test::run {*}[magic_cmd] [file join $::blk_root block merge.tcl] < /dev/null] rc out
    if {$rc} { error "merge failed: [string range $out end-300 end]" }
    return $d
}
set ::fault_shift ""
proc shifted {} {
    if {$::fault_shift ne ""} { return $::fault_shift }
    set def [rd [bbuild pnr ring.def]]
    if {![regsub {(- x5 eflab__inv_1 \+ PLACED \( )(\d+)( \d+ \))} $def {\1X\2\3} def]} { error "x5 not found" }
    regexp {X(\d+)} $def -> x
    set def [string map [list X$x [expr {$x + 100}]] $def]
    set ::fault_shift [merge_def shift $def]
}
test block.drc-magic/fault-shifted-cell {x5 moved 0.1 um off its site: Magic drc(full) reports errors} -body {
    set d [shifted]
    lassign [eflab::gate::magic_drc [file join $d magic_drc.txt]] s det
    list $s [regexp {: (\d+) error areas} $det -> n] [expr {$n > 0}]
} -result {FAIL 1 1}
test block.drc-klayout/fault-shifted-cell {x5 moved 0.1 um off its site: the KLayout deck reports errors} -body {
    set d [shifted]
    lassign [::eflab::test::run tclsh [file join $::blk_root block drc_klayout.tcl] [file join $d ring29_inv.gds] ring29_inv [file join $d k.lyrdb]] rc out
    list $rc [st [eflab::gate::klayout_drc [file join $d k.lyrdb]]]
} -result {0 FAIL}
test block.drc-klayout/missing-gds {the KLayout runner fails on a missing GDS} -body {
    set d [::eflab::test::scratch block.drc-klayout/nogds]
    lindex [::eflab::test::run tclsh [file join $::blk_root block drc_klayout.tcl] [file join $d no.gds] ring29_inv [file join $d k.lyrdb]] 0
} -result 1
test block.lvs/fault-removed-contact {the only contact of x11's output to its route removed: LVS fails} -body {
    set def [rd [bbuild pnr ring.def]]
    # the route of the net driven by x11 (its last via onto li1 at x11's pin is dropped)
    if {![regexp {\n    - (n\d+) \( x12 A \) \( x11 Y \)[^;]*;} $def blk net]} { error "net of x11 not found" }
    set vias [regexp -all -inline {NEW li1 \( \d+ \d+ \) L1M1_PR_MR} $blk]
    if {[llength $vias] < 2} { error "route without two li1 contacts" }
    set nb [string map [list " [lindex $vias end]" ""] $blk]
    set d [merge_def lvscut [string map [list $blk $nb] $def]]
    set ::env(EFLAB_BLOCK_GDS) [file join $d ring29_inv.gds]
    set ::env(EFLAB_BLOCK_OUT) [file join $d ext]
    lassign [::eflab::test::run {*}[magic_cmd] [file join $::blk_root block extract.tcl] < /dev/null] rc1 o1
    lassign [::eflab::test::run tclsh [file join $::blk_root block lvs.tcl] [file join $d ext ring29_inv.lvs.spice] [bbuild pnr ring.v] [file join $d lvs]] rc2 o2
    list $rc1 $rc2 [eflab::gate::lvs [file join $d lvs lvs.out] [file join $d lvs lvs.json]]
} -result {0 0 {FAIL {netgen: Netlists do not match.}}}
test block.lvs/missing-layout-netlist {the LVS runner fails on a missing layout netlist} -body {
    set d [::eflab::test::scratch block.lvs/nolayout]
    lindex [::eflab::test::run tclsh [file join $::blk_root block lvs.tcl] [file join $d no.spice] [bbuild pnr ring.v] $d] 0
} -result 1

# A 29-stage chain (x28 drives a dead-end node instead of x0's input): no oscillation.
test block.sim.tt_025C_0v20/fault-open-ring {an opened ring does not oscillate: sim.tcl exits 1 and says so} -body {
    set d [::eflab::test::scratch block.sim.tt_025C_0v20/open]
    set inv [rd [file join $::blk_root labs inv eflab__inv_1.spice]]
    set s "$inv\n.subckt ring29_inv VGND VPWR out\n"
    for {set i 0} {$i < 29} {incr i} {
        set y [expr {$i == 28 ? "dead" : "x[expr {$i+1}]/A"}]
        append s "Xx$i x$i/A $y VGND VPWR VGND VPWR eflab__inv_1\n"
    }
    append s "Xxbuf x0/A out VGND VPWR VGND VPWR eflab__inv_1\nC0 x0/A VGND 1f\n.ends\n"
    set f [wr [file join $d open.spice] $s]
    lassign [::eflab::test::run tclsh [file join $::blk_root block sim.tcl] tt_025C_0v20 $f $d] rc out
    set kv [eflab::gate::read_kv [file join $d sim_tt_025C_0v20.txt]]
    list $rc [dict get $kv status] [string match "*does not oscillate*" [dict get $kv detail]]
} -result {1 FAIL 1}
test block.sim.ss_n40C_0v20/missing-netlist {sim.tcl fails on a missing netlist and writes a FAIL} -body {
    set d [::eflab::test::scratch block.sim.ss_n40C_0v20/nonet]
    lassign [::eflab::test::run tclsh [file join $::blk_root block sim.tcl] ss_n40C_0v20 [file join $d no.spice] $d] rc out
    list $rc [dict get [eflab::gate::read_kv [file join $d sim_ss_n40C_0v20.txt]] status]
} -result {1 FAIL}

# ------------------------------------------------------------ STA on a tiny Liberty file

set ::tiny_sta ""
proc tiny_sta {} {
    if {$::tiny_sta ne ""} { return $::tiny_sta }
    set d [::eflab::test::scratch block.sta-vs-sim/tiny]
    set ::env(EFLAB_BLOCK_ODB) [bbuild pnr ring.odb]
    set ::env(EFLAB_BLOCK_LIB) [bcase tiny.lib]
    set ::env(EFLAB_BLOCK_CORNER) tt_025C_0v20
    set ::env(EFLAB_BLOCK_OUT) $d
    lassign [::eflab::test::run openroad -no_init -exit [file join $::blk_root block sta.tcl]] rc out
    if {$rc} { error "sta.tcl failed: [string range $out end-400 end]" }
    set ::tiny_sta [eflab::gate::read_kv [file join $d sta_tt_025C_0v20.txt]]
}
test block.sta-vs-sim/sta-tiny-liberty {STA on the tiny Liberty: period = rise trip + fall trip, converged, trips differ} -body {
    set kv [tiny_sta]
    set p [dict get $kv period_s]; set r [dict get $kv trip_rise_s]; set f [dict get $kv trip_fall_s]
    list [expr {abs($p - $r - $f) <= 1e-12 * $p}] [expr {$r > 0 && $f > 0 && $r != $f}] \
         [expr {[dict get $kv iterations] <= 8}] [dict get $kv rules]
} -result {1 1 1 rules.openrcx.sky130A.nom.calibre}
test block.sta-vs-sim/sta-tiny-liberty-bounds {the period lies between 29 x the smallest and 29 x the largest table delays, doubled} -body {
    # tiny.lib: delays 1000 .. 13000 ns over the whole table
    set p [dict get [tiny_sta] period_s]
    list [expr {$p > 2 * 29 * 1000e-9}] [expr {$p < 2 * 29 * 13000e-9}]
} -result {1 1}
test block.timing-setup/applied-on-tiny-liberty {the SDC applied by OpenSTA on the tiny Liberty: 3rd slew 4000, load 4 x 0.75, derates seen} -body {
    set kv [tiny_sta]
    list [st [eflab::gate::timing_applied $kv [specdict] tt]] [dict get $kv sdc_input_slew] [dict get $kv sdc_load]
} -result {PASS 4000 3.0}
test block.sta-vs-sim/sta-tiny-no-negative-delay {STA on the tiny Liberty (positive delays only) reports no negative stage delay} -body {
    dict get [tiny_sta] negative_stage_delays
} -result 0
test block.sta-vs-sim/sta-reach-check-fails-on-a-cut {a copy of sta.tcl with a second stage disabled (tests/faults/sta-second-cut.patch) fails naming the first stage it did not reach} -body {
    set d [::eflab::test::scratch block.sta-vs-sim/cut]
    file mkdir [file join $d blk block]
    foreach f [glob -directory [file join $::blk_root block] *] { file copy $f [file join $d blk block] }
    ::eflab::test::patched_copy [file join $::blk_root block sta.tcl] [file join $::eflab::test::root tests faults sta-second-cut.patch] [file join $d blk block]
    set ::env(EFLAB_BLOCK_ODB) [bbuild pnr ring.odb]
    set ::env(EFLAB_BLOCK_LIB) [bcase tiny.lib]
    set ::env(EFLAB_BLOCK_CORNER) tt_025C_0v20
    set ::env(EFLAB_BLOCK_OUT) [file join $d out]
    lassign [::eflab::test::run openroad -no_init -exit [file join $d blk block sta.tcl]] rc out
    list [expr {$rc != 0}] [string match {*did not time the ring through stage 6*} $out] [file exists [file join $d out sta_tt_025C_0v20.txt]]
} -result {1 1 0}
test block.sta-vs-sim/sta-liberty-without-inv-cap {STA fails when the Liberty file has no eflab__inv_1 A capacitance} -body {
    set d [::eflab::test::scratch block.sta-vs-sim/nocap]
    set lib [wr [file join $d t.lib] [string map {"capacitance : 0.75 ;" ""} [rd [bcase tiny.lib]]]]
    set ::env(EFLAB_BLOCK_ODB) [bbuild pnr ring.odb]
    set ::env(EFLAB_BLOCK_LIB) $lib
    set ::env(EFLAB_BLOCK_CORNER) tt_025C_0v20
    set ::env(EFLAB_BLOCK_OUT) $d
    lassign [::eflab::test::run openroad -no_init -exit [file join $::blk_root block sta.tcl]] rc out
    list [expr {$rc != 0}] [file exists [file join $d sta_tt_025C_0v20.txt]]
} -result {1 0}

cleanupTests
