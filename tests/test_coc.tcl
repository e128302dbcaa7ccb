source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Tests of the CoC bench (EFLAB specification, §5): the library procs of bench/coc on small
# self-written inputs (tests/cases/coc/), fault runs of the bench scripts with a stand-in ngspice
# that replays edited output, and the tables of this run's `make coc` (build/coc) against the
# committed reports (reports/coc*.tsv).

set ::coc_dir  [file join $::eflab::test::root bench coc]
set ::coc_case [file join $::eflab::test::cases coc]
set ::coc_build [file join $::eflab::test::build coc]
set ::coc_rep  [file join $::eflab::test::root reports]
source [file join $::coc_dir coclib.tcl]
source [file join $::coc_dir ringlib.tcl]
source [file join $::coc_dir svg.tcl]

proc near {a b {rel 1e-12}} { expr {abs($a - $b) <= $rel * max(abs($a), abs($b))} }
proc coc_compare {a b} { ::eflab::test::run [info nameofexecutable] [file join $::coc_dir compare.tcl] $a $b }
proc coc_table {name} { file join $::coc_case tables $name }
proc case {name} { ::eflab::test::readfile [file join $::coc_case $name] }
set N18 sky130_fd_pr__nfet_01v8
set NLV sky130_fd_pr__nfet_01v8_lvt
set P18 sky130_fd_pr__pfet_01v8
set PLV sky130_fd_pr__pfet_01v8_lvt

# ------------------------------------------------------------ settings against the specification

test coc.bench/settings-match-spec {L grid, L max, band, types and minimum L read from the specification; gmin within §4.4} -body {
    set r {}
    lappend r [expr {[coc::type_lgrid $::N18] eq [coc::lgrid_nm 150 2000 5]}]
    lappend r [llength [coc::type_lgrid $::PLV]] [lindex [coc::type_lgrid $::PLV] 0]
    lappend r [expr {[coc::spec 2.2.device_types] eq [list $::N18 $::NLV $::P18 $::PLV]}]
    regexp {gmin=([0-9.e+-]+)} [dict get $coc::settings options] -> g
    lappend r [expr {$g <= [::eflab::test::spec 4.4.max_gmin_s]}]
    regexp {gmin=([0-9.e+-]+)} [dict get $coc::settings ring_options] -> g2
    lappend r [expr {$g2 <= [::eflab::test::spec 4.4.max_gmin_s]}]
    regexp {abstol=([0-9.e+-]+)} [dict get $coc::settings options] -> a
    lappend r [expr {$a == [dict get $coc::settings abstol]}]
    lappend r [coc::draw_min_nm $::P18] [coc::draw_min_nm $::PLV]
} -result {1 331 350 1 1 1 1 150 350}

test coc.bench/widths-cover-spec {each type's widths: the kit's minimum W, the drawable minimum, every W a cell uses, at least 8 up to 2.0 um} -body {
    set r {}
    foreach t [coc::spec 2.2.device_types] {
        set ws [coc::widths $t]
        set n 0; foreach w $ws { if {$w <= 2000} { incr n } }
        lappend r [expr {[lindex $ws 0] == [coc::wmin_kit_nm] && [lindex $ws end] == 2000 && $n >= [::eflab::test::spec 5.2.min_width_count] && 440 in $ws}]
    }
    foreach tw [coc::cell_widths] { lassign $tw t w; lappend r [expr {$w in [coc::widths $t]}] }
    lsort -unique $r
} -result 1

test coc.bench/unknown-type-fails {a type the bench does not know is an error naming it} -body {
    list [catch {coc::type nokit_fet} e] [string match *nokit_fet* $e] [catch {coc::single_probe nokit_fet 420}]
} -result {1 1 1}
test coc.bench/width-below-minimum-fails {a width below the kit's minimum W is an error naming the width} -body {
    list [catch {coc::widths $::N18 [list [list $::N18 415]]} e] [string match {*0.415*below*minimum*} $e] \
         [catch {coc::widths $::N18 [list [list $::N18 420]]}]
} -result {1 1 0}
test coc.bench/missing-model-library-fails {a kit without the combined model library is an error naming the file} -body {
    set d [::eflab::test::scratch coc/nolib]
    file mkdir [file join $d nokit]
    ::eflab::test::with_env PDK_ROOT [file join $d nokit] { list [catch {coc::model_lib} e] [string match {*model library*sky130.lib.spice*not found*} $e] }
} -result {1 1}
test coc.bench/empty-sweep-fails {a sweep deck without devices, without supplies, and a summary of no rows are errors} -body {
    list [catch {coc::sweep_deck [dict create title t lib L corner tt temp 25 options o supplies {0.2} probes {}]} e1] [string match *empty* $e1] \
         [catch {coc::sweep_deck [dict create title t lib L corner tt temp 25 options o supplies {} probes [list [coc::single_probe $::N18 420]]]}] \
         [catch {coc::summarise {} 0.02} e3] [string match *empty* $e3]
} -result {1 1 1 1 1}

# ------------------------------------------------------------ deck writers

test coc.bench/deck-bias-points {single devices: bias a and b of §5.1, PMOS mirrored, AD/PD as drawn, L from the loop clamped at the type's minimum} -body {
    set p [coc::single_probe $::N18 420]
    set q [coc::single_probe $::PLV 440]
    lassign [coc::sweep_deck [dict create title t lib LIB corner tt temp 25 options OPTS solver klu supplies {0.20 0.40} probes [list $p $q]]] deck expect
    set lines [split $deck \n]
    set r {}
    foreach want {
        {.lib LIB tt} {.temp 25} {.options OPTS} {.options klu} {vdd vdd 0 0.20} {vhalf vh 0 0.1}
        {xn18w0420a vdd vh 0 0 sky130_fd_pr__nfet_01v8 w=0.420 l={max(lsw,0.150)} ad=0.1281 as=0.1281 pd=1.45 ps=1.45}
        {xn18w0420b vh vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.420 l={max(lsw,0.150)} ad=0.1281 as=0.1281 pd=1.45 ps=1.45}
        {xplvw0440a 0 vh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.440 l={max(lsw,0.350)} ad=0.1342 as=0.1342 pd=1.49 ps=1.49}
        {xplvw0440b vh 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.440 l={max(lsw,0.350)} ad=0.1342 as=0.1342 pd=1.49 ps=1.49}
        { alter vdd dc=0.40} { alter vhalf dc=0.2} { alterparam lsw=$lv} { reset} { show m : id cgg cgso cgdo cgbo capbd}
    } { lappend r [expr {$want in $lines}] }
    # two loops: 0.150..0.345 without the lvt pfet, 0.350..2.000 with it
    set loops [lsearch -all -inline -glob $lines {foreach lv *}]
    lappend r [llength $loops] [lindex $loops 0 2] [lindex $loops 0 end] [lindex $loops 1 2] [lindex $loops 1 end]
    lappend r [dict size $expect] [dict get $expect 150|0.20] [llength [dict get $expect 350|0.40]]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 0.150 0.345 0.350 2.000 742 {xn18w0420a xn18w0420b} 4}

test coc.bench/stack-probe-connections {stacks: series bottom/top switching and parallel, n and p (mirrored), output at the top drain} -body {
    set r {}
    foreach {t k} [list $::N18 sb $::N18 st $::N18 pp $::P18 sb $::P18 pp] {
        lappend r [lmap l [dict get [coc::stack_probe $t 440 $k] lines] { lrange $l 0 4 }]
    }
    set r
} -result {{{xn18sbt0440a vdd vdd mn18sba 0} {xn18sbb0440a mn18sba vh 0 0} {xn18sbt0440b vh vdd mn18sbb 0} {xn18sbb0440b mn18sbb vdd 0 0}} {{xn18stt0440a vdd vh mn18sta 0} {xn18stb0440a mn18sta vdd 0 0} {xn18stt0440b vh vdd mn18stb 0} {xn18stb0440b mn18stb vdd 0 0}} {{xn18pps0440a vdd vh 0 0} {xn18ppo0440a vdd 0 0 0} {xn18pps0440b vh vdd 0 0} {xn18ppo0440b vh 0 0 0}} {{xp18sbt0440a 0 0 mp18sba vdd} {xp18sbb0440a mp18sba vh vdd vdd} {xp18sbt0440b vh 0 mp18sbb vdd} {xp18sbb0440b mp18sbb 0 vdd vdd}} {{xp18pps0440a 0 vh vdd vdd} {xp18ppo0440a 0 vdd vdd vdd} {xp18pps0440b vh 0 vdd vdd} {xp18ppo0440b vh vdd vdd vdd}}}

# ------------------------------------------------------------ the show parser

proc show_expect {} { dict create 150|0.20 {xn18w0420a xn18w0420b} 150|0.40 {xn18w0420a xn18w0420b} 155|0.20 {xn18w0420a xn18w0420b} 155|0.40 {xn18w0420a xn18w0420b} }
proc show_with {from to {count 1}} {
    set s [case show-good.out]
    set i [string first $from $s]
    if {$i < 0} { error "case edit: '$from' not in show-good.out" }
    string replace $s $i [expr {$i + [string length $from] - 1}] $to
}
test coc.bench/parser-good-output {the parser reads a real `show` run (nfet W 0.42 and the lvt pfet, two L, two supplies)} -body {
    set v [coc::parse_show [case show-good.out] [show_expect]]
    list [dict get $v 150|0.20|xn18w0420a id] [dict get $v 155|0.40|xn18w0420b capbd] [dict exists $v 150|0.20|xplvw0420a]
} -result {5.5817e-14 2.78705e-16 1}
foreach {name from to pattern} {
    nan-value        {id            5.5817e-14}   {id                   nan}   {*nan*}
    garbled-value    {cgg           1.55245e-16}  {cgg           1.55x45e-16}  {*non-numeric*}
    dropped-column   {capbd           2.79803e-16           2.67962e-16           2.93073e-16} {capbd           2.79803e-16           2.67962e-16} {*2 values for 3 devices*}
    error-line       {coc-v 0.40}                 "Error: no such vector capbd\ncoc-v 0.40"  {*fault*no such vector*}
    unparsed-line    {coc-v 0.40}                 "garbage here\ncoc-v 0.40" {*unparsed*garbage*}
    transient-op     {coc-v 0.40}                 "Note: Transient op started\ncoc-v 0.40" {*fault*Transient op*}
    repeated-context {coc-l 0.155}                {coc-l 0.150} {*printed twice*}
    garbled-device   {m.xn18w0420a.msky130_}      {m.Xn18w0420a.msky130_} {*unparsed device name*}
} {
    test coc.bench/parser-fails-$name "the parser fails on a copy of the good run with $name" -body {
        list [catch {coc::parse_show [show_with $from $to] [show_expect]} e] [string match $pattern $e]
    } -result {1 1}
}
test coc.bench/parser-fails-truncated {the parser fails on the good run cut before its end marker, and cut mid-table} -body {
    set s [case show-good.out]
    set i [string first "coc-end-of-output" $s]
    set j [string first "cgso" $s]
    list [catch {coc::parse_show [string range $s 0 [expr {$i - 1}]] [show_expect]} e1] [string match *truncated* $e1] \
         [catch {coc::parse_show [string range $s 0 [expr {$j + 8}]] [show_expect]}]
} -result {1 1 1}
test coc.bench/parser-fails-missing-device {the parser fails when an expected instance is not printed} -body {
    set e [show_expect]; dict set e 150|0.20 {xn18w0420a xn18w0420b xn18w0440a}
    list [catch {coc::parse_show [case show-good.out] $e} m] [string match {*lacks*xn18w0440a*} $m]
} -result {1 1}
test coc.bench/parser-fails-missing-context {the parser fails when an expected L and supply is not printed} -body {
    set e [show_expect]; dict set e 160|0.20 {xn18w0420a}
    list [catch {coc::parse_show [case show-good.out] $e} m] [string match {*lacks*L 0.160 um*} $m]
} -result {1 1}

test coc.bench/stderr-allowed-and-refused {the error stream: completed gmin stepping passes; a fall-back, a failed stepping, an error or a garbled line fails} -body {
    set ok "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
    set r [list [catch {coc::check_stderr $ok}]]
    foreach bad {"Note: Transient op started" "Warning: Dynamic gmin stepping failed" "Error: measure ta" "Note: Starting source stepping" "xyz"} {
        lappend r [catch {coc::check_stderr "$ok$bad\n"}]
    }
    set r
} -result {0 1 1 1 1 1}

test coc.bench/ac-parser {the AC check output: good run parsed; the AC check limit 0.1 % on both sides} -body {
    set v [coc::parse_print [case ac-good.out] {cac1 cac2}]
    set sum [expr {[dict get $v {@m.xk01n18.msky130_fd_pr__nfet_01v8[cgg]}] + [dict get $v {@m.xk01n18.msky130_fd_pr__nfet_01v8[cgso]}] + [dict get $v {@m.xk01n18.msky130_fd_pr__nfet_01v8[cgdo]}] + [dict get $v {@m.xk01n18.msky130_fd_pr__nfet_01v8[cgbo]}]}]
    set ac 3.6e-16
    list [expr {[coc::ac_check $sum [dict get $v cac1] 1e-3] < 1e-4}] \
        [catch {coc::ac_check [expr {$ac * 1.00099}] $ac 1e-3}] [catch {coc::ac_check [expr {$ac * 1.00101}] $ac 1e-3}] \
        [catch {coc::ac_check [expr {$ac * 0.99901}] $ac 1e-3}] [catch {coc::ac_check [expr {$ac * 0.99899}] $ac 1e-3}] \
        [catch {coc::parse_print [string map {cac2 cacx} [case ac-good.out]] {cac1 cac2}}]
} -result {1 0 1 0 1 1}

# ------------------------------------------------------------ arithmetic

test coc.bench/argmax-both-orders {argmax: peak first, last, inside, in both orders; a tie goes to the shorter L; bad input refused} -body {
    list [coc::argmax {5 4 3 2 1}] [coc::argmax {1 2 3 4 5}] [coc::argmax {1.0e3 3.5e3 2.0e3 0.5e3}] [coc::argmax {0.5e3 2.0e3 3.5e3 1.0e3}] \
         [coc::argmax {1 5 5 2}] [catch {coc::argmax {}}] [catch {coc::argmax {1 nan 2}}]
} -result {0 4 1 2 1 1 1}
test coc.bench/band-edges-just-inside-outside {2 % band: 98.01 % in, 97.99 % out, on both sides; disjoint points counted, both orders} -body {
    set ys {98.01 97.99 100 98.01 98.02 97.99}
    list [coc::band {97.99 98.01 100 98.01 97.99} 0.02] [coc::band $ys 0.02] [coc::band [lreverse $ys] 0.02] [coc::band {100 97.9 90 80} 0.02]
} -result {{2 1 3 0} {2 2 4 1} {3 1 3 1} {0 0 0 0}}
test coc.bench/summary-coc-vs-imax-both-orders {the CoC and current maxima come from their own columns, both orders} -body {
    foreach {name is cs} {a {1.0 2.0 3.0} {30 20 10} b {3.0 2.0 1.0} {10 20 30}} {
        set rows {}
        foreach l {150 155 160} i $is c $cs { lappend rows [dict create l_nm $l i $i coc $c] }
        set arr($name) [coc::summarise $rows 0.02]
    }
    lmap n {a b} { list [dict get $arr($n) l_coc_nm] [dict get $arr($n) l_imax_nm] [dict get $arr($n) i_at_coc] }
} -result {{150 160 1.0} {160 150 1.0}}
test coc.bench/drawn-length-respects-draw-minimum-both-orders {the drawn CoC length is the best at or above the drawable minimum, CoC falling or rising with L} -body {
    set falling {}; set rising {}
    foreach l {350 355 360 365 370} c {9 8 7 6 5} {
        lappend falling [dict create l_nm $l coc $c i $c]
        lappend rising [dict create l_nm $l coc [expr {10 - $c}] i [expr {10 - $c}]]
    }
    set f [coc::summarise $falling 0.02 360]; set r [coc::summarise $rising 0.02 360]
    list [dict get $f l_coc_nm] [dict get $f l_drawn_nm] [format %.3f [dict get $f coc_drawn_frac]] [dict get $r l_drawn_nm] \
         [catch {coc::summarise $falling 0.02 400}]
} -result {350 360 0.778 370 1}

test coc.bench/probe-rows-arithmetic {single: |id|, Cgg sum, capbd, averaged; sb/st: top current, the switching device's Cgg, top capbd; pp: both currents and drains} -body {
    proc g {id cgg cd} { dict create id $id cgg $cgg cgso 1e-16 cgdo 2e-16 cgbo 0 capbd $cd ibd 0 ibs 0 }
    set vals [dict create]
    foreach l [coc::type_lgrid $::N18] {
        foreach b {a b} k {1 3} {
            dict set vals "$l|0.20|xn18w0440$b" [g [expr {-$k * 1e-12}] 1e-16 5e-16]
            dict set vals "$l|0.20|xn18sbt0440$b" [g [expr {$k * 1e-12}] 7e-16 6e-16]
            dict set vals "$l|0.20|xn18sbb0440$b" [g [expr {$k * 1e-12}] 2e-16 9e-16]
            dict set vals "$l|0.20|xn18pps0440$b" [g [expr {$k * 1e-12}] 2e-16 4e-16]
            dict set vals "$l|0.20|xn18ppo0440$b" [g 1e-14 9e-16 3e-16]
        }
    }
    set s [lindex [coc::probe_rows $vals [coc::single_probe $::N18 440] 0.20] 0]
    set b [lindex [coc::probe_rows $vals [coc::stack_probe $::N18 440 sb] 0.20] 0]
    set p [lindex [coc::probe_rows $vals [coc::stack_probe $::N18 440 pp] 0.20] 0]
    list [near [dict get $s i] 2e-12] [near [dict get $s cgg] 4e-16] [near [dict get $s coc] [expr {2e-12 / 9e-16}]] \
         [near [dict get $b cgg] 5e-16] [near [dict get $b cdb] 6e-16] \
         [near [dict get $p i] 2.01e-12] [near [dict get $p cdb] 7e-16] [catch {coc::probe_rows $vals [coc::stack_probe $::N18 440 st] 0.20} e] [string match *missing* $e]
} -result {1 1 1 1 1 1 1 1 1}

test coc.bench/abstol-limits {§4.4 per sweep: an in-band current of 100 x abstol passes, 99 x fails; an unresolved point below the band that abstol would lift into it fails, a resolved one or a far one passes} -body {
    proc rowsof {is cs} { set r {}; foreach l {150 155 160 165} i $is c $cs { lappend r [dict create l_nm $l i $i cgg [expr {$i / $c}] cdb 0.0 coc $c] }; return $r }
    set r {}
    foreach imin {1e-15 0.99e-15} {
        set rows [rowsof [list 1e-12 $imin 1e-12 1e-12] {50 99 100 50}]
        lappend r [catch {coc::check_sweep_abstol $rows [coc::summarise $rows 0.02] 0.02 1e-17 t}]
    }
    # a point at 97.9 % of the best whose current, 1e-16, is under 100 x abstol: with 1e-17 added it reaches 107.7 %
    set rows [rowsof {1e-12 1e-16 1e-12 1e-12} {50 97.9 100 50}]
    lappend r [catch {coc::check_sweep_abstol $rows [coc::summarise $rows 0.02] 0.02 1e-17 t} e] [string match *resolved* $e]
    # the same point at 1e-15 (100 x abstol, resolved by §4.4's standard) and at 1e-12 passes
    foreach i {1e-15 1e-12} {
        set rows [rowsof [list 1e-12 $i 1e-12 1e-12] {50 97.9 100 50}]
        lappend r [catch {coc::check_sweep_abstol $rows [coc::summarise $rows 0.02] 0.02 1e-17 t}]
    }
    # an unresolved point far below the band (9e-18 A at CoC 10) passes
    set rows [rowsof {1e-12 9e-18 1e-12 1e-12} {50 10 100 50}]
    lappend r [catch {coc::check_sweep_abstol $rows [coc::summarise $rows 0.02] 0.02 1e-17 t}]
} -result {0 1 1 1 0 0 0}

test coc.stack-series/kcl-check-limits {KCL at the series middle node: a residual 1 % under the limit (0.1 % of the current plus 2 x abstol) passes, 1 % over fails, either sign; the junction currents count} -body {
    set it 1e-12; set lim [expr {1e-3 * $it + 2e-17}]
    set r {}
    foreach d [list [expr {0.99 * $lim}] [expr {1.01 * $lim}] [expr {-0.99 * $lim}] [expr {-1.01 * $lim}]] {
        lappend r [catch {coc::kcl_check [dict create top [dict create id $it ibs 0] bot [dict create id [expr {$it - $d}] ibd 0]] t}]
    }
    # the real case: 4.82106e-14 through the top, 4.72272e-14 through the bottom, 4.90493e-16 into each junction
    lappend r [catch {coc::kcl_check [dict create top {id 4.82106e-14 ibs -4.90493e-16} bot {id 4.72272e-14 ibd -4.90493e-16}] t}]
    lappend r [catch {coc::kcl_check [dict create top {id 4.82106e-14 ibs 0} bot {id 4.72272e-14 ibd 0}] t} e] [string match {*not settled*} $e]
} -result {0 1 0 1 0 1 1}

test coc.stack-series/repair-deck {the repair deck: a source on each series middle node, a DC sweep of each over [0, VDD], the zero crossing set on it, one op and show per point} -body {
    set p [coc::stack_probe $::N18 440 sb]
    lassign [coc::repair_deck [dict create title t lib LIB corner ss temp -40 options O solver klu params $coc::stack_params probes [list $p] points {{320 0.2}} steps 400]] deck expect
    set d [split $deck \n]
    list [expr {"vm0 mn18sba 0 dc 0" in $d}] [expr {"vm1 mn18sbb 0 dc 0" in $d}] [expr {"dc vm0 -0.0005 0.2 0.0005" in $d}] \
         [expr {"meas dc vroot1 when vm1#branch=0" in $d && "meas dc vroot1c when vm1#branch=0" in $d && {dc vm1 $&lo1 $&hi1 2.5e-06} in $d}] [expr {{alter vm1 dc=$&vroot1} in $d}] [expr {"alterparam lsw=0.320" in $d}] \
         [lsort [dict get $expect 320|0.20]] [catch {coc::repair_deck [dict create title t lib L corner ss temp -40 options O params {} probes [list [coc::stack_probe $::N18 440 pp]] points {} steps 4]}]
} -result {1 1 1 1 1 1 {xn18sbb0440a xn18sbb0440b xn18sbt0440a xn18sbt0440b} 1}
test coc.stack-series/fallback-lines-only-where-judged {the transient-op fall-back lines pass only with the stack bench's allowance; the default refuses them} -body {
    set e "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    list [catch {coc::check_stderr $e}] [catch {coc::check_stderr $e $coc::op_fallback_lines} c] [dict get $c {^Note: Transient op started$}]
} -result {1 0 1}

# ------------------------------------------------------------ width and fingers (§5.6)

proc fw_table {cocs} {
    set t [dict create]
    foreach {w c} $cocs { dict set t [format "%s|%.4f|0.2000|typical" $::N18 [expr {$w / 1000.0}]] [dict create coc_best_A_per_F $c] }
    return $t
}
test coc.widths/finger-width-choice-both-orders {the best width when drawable; the nearest drawable width when the best is below the relaxed minimum W or above the template's widest finger; both orders} -body {
    set wmax [coc::template_wmax_nm $::N18]
    list [dict get [coc::finger_width [fw_table {420 9 440 8 600 7 840 5}] $::N18] w_nm] \
         [dict get [coc::finger_width [fw_table {420 5 440 7 600 8 840 9}] $::N18] w_nm] \
         [dict get [coc::finger_width [fw_table {420 5 440 9 600 8 840 7}] $::N18] w_nm] \
         [dict get [coc::finger_width [fw_table {420 5 440 6 1260 7 1500 9}] $::N18] w_nm] \
         $wmax [catch {coc::finger_width [fw_table {420 5}] $::N18} e] [catch {coc::finger_width [fw_table {440 5}] $::P18}]
} -result {440 840 440 1260 1285 1 1}

# ------------------------------------------------------------ ring library

test coc.pairs/ring-parser-mixed {a real ring run: variant a measured, variant b too short for its crossings (nomeasure)} -body {
    set m [ring::parse [case ring-mixed.out] [case ring-mixed.err] {a b}]
    list [dict get $m a status] [dict get $m a tb] [dict get $m b status] [string match {*fewer than 6 rising*} [dict get $m b msg]]
} -result {ok 0.00100151 nomeasure 1}
foreach {name edit pattern} {
    error-line       {s/^ring-end a$/Error: singular matrix\nring-end a/}  {*fault*singular*}
    unparsed-line    {s/^ring-end a$/zzz\nring-end a/}  {*unparsed*zzz*}
    nan-value        {s/^q                   =  -1.30236e-14/q                   =  nan/} {*nan*}
    missing-variant  {s/^ring-var b$/ring-var c/;s/^ring-end b$/ring-end c/} {*lacks variant b*}
    truncated        {/^coc-end-of-output$/d} {*truncated*}
    lost-value       {/^hi1 /d} {*lacks hi1 of variant a*}
} {
    test coc.pairs/ring-parser-fails-$name "the ring parser fails on a copy of the real run with $name" -body {
        set d [::eflab::test::scratch coc/ring-$name]
        ::eflab::test::writefile [file join $d x.out] [case ring-mixed.out]
        exec sed -i -e $edit [file join $d x.out]
        list [catch {ring::parse [::eflab::test::readfile [file join $d x.out]] [case ring-mixed.err] {a b}} e] [string match $pattern $e]
    } -result {1 1}
}
test coc.pairs/ring-parser-stderr-must-match {a measurement error without a failed line, or another error in the stream, fails} -body {
    set err [case ring-mixed.err]
    list [catch {ring::parse [case ring-mixed.out] "$err\nError: measure  ta  when(WHEN) : out of interval\n" {a b}} e1] [string match *measurement* $e1] \
         [catch {ring::parse [case ring-mixed.out] "$err\nError: timestep too small\n" {a b}}]
} -result {1 1 1}
test coc.pairs/ring-figures-limits {frequency and energy of 3 periods; swing just inside and just outside 10 % of VDD, high and low} -body {
    set m [dict create ta 1e-3 tb 4e-3 q -3e-13 hi0 0.1801 lo0 0.0199 hi1 0.19 lo1 0.01]
    set f [ring::figures $m 0.2 0.1]
    set r [list [near [dict get $f freq] 1000.0 1e-9] [near [dict get $f energy] 2e-14 1e-9] [dict get $f swing_ok]]
    lappend r [dict get [ring::figures [dict replace $m hi0 0.1799] 0.2 0.1] swing_ok]
    lappend r [dict get [ring::figures [dict replace $m lo1 0.0201] 0.2 0.1] swing_ok]
    lappend r [dict get [ring::figures [dict replace $m hi1 0.1799 hi0 0.2] 0.2 0.1] swing_ok]
} -result {1 1 1 0 0 0}

proc cand {id freq energy {fails {}}} { dict create id $id fails $fails typical [dict create freq $freq energy $energy] }
test coc.pairs/choice-rule-both-orders {the choice: fastest meeting both §6.4(a) terms; else least energy meeting the frequency term; else fastest; failing candidates never; order-independent; limits on both sides} -body {
    # kit: 10 Hz, 1e-14 J; terms: at least 200 x 10 Hz = 2000 Hz, at most 0.8 x 1e-14 J = 8e-15 J
    set a [cand a 2500 7e-15]; set b [cand b 3000 9e-15]; set c [cand c 4000 1e-15 {slow: no swing}]; set d [cand d 2100 7.9e-15]
    set r {}
    foreach rows [list [list $a $b $c $d] [list $d $c $b $a]] { lappend r [dict get [lindex [ring::choose $rows 200 0.8 10 1e-14] 0] id] }
    # energy limit on both sides: d at 8.01e-15 misses, a at 8e-15 meets
    set a2 [cand a 2500 8.0e-15]; set d2 [cand d 2600 8.01e-15]
    lappend r [dict get [lindex [ring::choose [list $a2 $b $d2] 200 0.8 10 1e-14] 0] id]
    # frequency limit on both sides: 1999 Hz misses, 2000 Hz meets
    lappend r [dict get [lindex [ring::choose [list [cand x 1999 1e-15] [cand y 2000 7e-15]] 200 0.8 10 1e-14] 0] id]
    # none reaches both: of those at >= 2000 Hz the least energy (e 9.5e-15 over f 9e-15? f is less)
    lassign [ring::choose [list [cand e 3000 9.5e-15] [cand f 2500 9e-15] [cand g 1000 1e-15]] 200 0.8 10 1e-14] ch why
    lappend r [dict get $ch id] [string match {*least energy*} $why]
    # none reaches the frequency term: the fastest
    lassign [ring::choose [list [cand g 1000 1e-15] [cand h 1500 5e-15]] 200 0.8 10 1e-14] ch why
    lappend r [dict get $ch id] [string match {*fastest*} $why] [catch {ring::choose [list $c] 200 0.8 10 1e-14}]
} -result {a a a y f 1 h 1 1}

test coc.transient.inv/verdict-limits-both-sides {§5.5: |dL| 10 nm passes and 15 nm fails (01v8), 60 passes and 65 fails (lvt); f ratio 0.98 passes, 0.979 fails; L_tr from unequal frequencies in both orders} -body {
    set ls {270 275 280 285 290 295 300}
    set r {}
    # peak at 290, CoC length 280 (10 nm) and 275 (15 nm)
    set fs {97 98 99 99.5 100 99.6 99.1}
    lappend r [dict get [ring::transient_verdict $ls $fs 280 10 0.98] ok] [dict get [ring::transient_verdict $ls $fs 275 10 0.98] ok]
    lappend r [dict get [ring::transient_verdict $ls [lreverse $fs] 280 10 0.98] l_tr]
    set ls2 [coc::lgrid_nm 400 500 5]
    set fs2 {}; foreach l $ls2 { lappend fs2 [expr {$l == 470 ? 100.0 : 99.0}] }
    lappend r [dict get [ring::transient_verdict $ls2 $fs2 410 60 0.98] ok] [dict get [ring::transient_verdict $ls2 $fs2 405 60 0.98] ok]
    lappend r [dict get [ring::transient_verdict {280 285} {98 100} 280 10 0.98] ok] [dict get [ring::transient_verdict {280 285} {97.9 100} 280 10 0.98] ok]
    lappend r [catch {ring::transient_verdict {280 285} {98 100} 290 10 0.98}] [catch {ring::transient_verdict {} {} 280 10 0.98}]
} -result {1 0 280 1 0 1 0 1 1}

test coc.pairs/ring-deck {the ring deck: 29 stages, alternating .ic, the wiring load on every node, one alterparam per swept role, the crossing measurements} -body {
    set sz [dict create n {type sky130_fd_pr__nfet_01v8 w_nm 440 nf 2} p {type sky130_fd_pr__pfet_01v8 w_nm 600 nf 1} l {n 285 p 150}]
    set d [split [ring::deck [dict create title t lib LIB corner tt temp 25 options O vdd 0.2 gate inv sizing $sz stages 29 cw 1.2e-15 tstop0 1e-3 variants {{a {}} {b {n 300}}}]] \n]
    list [llength [lsearch -all -glob $d {x[0-9]* stage}]] [expr {"x28 n28 n0 vdd 0 stage" in $d}] [llength [lsearch -all -glob $d {cw* 1.2e-15}]] \
         [expr {".param lsn=0.285 lsp=0.150" in $d}] [llength [lsearch -all -glob $d {xmnf*}]] [llength [lsearch -all -glob $d {xmpf*}]] \
         [expr {"alterparam lsn=0.300" in $d}] [expr {"meas tran ta when v(n0)=0.1 rise=3" in $d}] [expr {"meas tran tb when v(n0)=0.1 rise=6" in $d}] \
         [catch {ring::deck [dict create title t lib LIB corner tt temp 25 options O vdd 0.2 gate inv sizing $sz stages 28 cw 1e-15 tstop0 1 variants {}]}] \
         [catch {ring::deck [dict create title t lib LIB corner tt temp 25 options O vdd 0.2 gate nand3 sizing $sz stages 29 cw 1e-15 tstop0 1 variants {}]}]
} -result {29 1 29 1 2 1 1 1 1 1 1}

test coc.pairs/gate-netlists {stage subcircuits: nand2 series n and parallel p with B at VDD; nor2 series p with B at 0; a21oi A1/A2 series, B1 parallel, p through B1} -body {
    set sz [dict create n {type sky130_fd_pr__nfet_01v8 w_nm 440 nf 1} p {type sky130_fd_pr__pfet_01v8 w_nm 600 nf 1} l {n 285 p 150 nb 300}]
    set r {}
    foreach g {nand2 nor2 a21oi} { lappend r [lmap l [lrange [ring::stage_subckt $g $sz] 1 end-1] { lrange $l 0 4 }] }
    set r
} -result {{{xmnaf1 y a m1 vss} {xmnbf1 m1 vdd vss vss} {xmpaf1 y a vdd vdd} {xmpbf1 y vdd vdd vdd}} {{xmnaf1 y a vss vss} {xmnbf1 y vss vss vss} {xmpaf1 y a m1 vdd} {xmpbf1 m1 vss vdd vdd}} {{xmna1f1 y a m1 vss} {xmna2f1 m1 vdd vss vss} {xmnb1f1 y vss vss vss} {xmpa1f1 m2 a vdd vdd} {xmpa2f1 m2 vdd vdd vdd} {xmpb1f1 y vss m2 vdd}}}

# ------------------------------------------------------------ SVG and wire load

test coc.widths/svg-plot {an SVG with one polyline per series and its markers; empty or non-numeric series refused} -body {
    set d [::eflab::test::scratch coc/svg]
    set f [svg::plot [file join $d p.svg] T X Y {{a {0.15 1 0.2 2 0.3 1.5}} {b {0.15 2 0.2 3}}} {{0.2 L}}]
    set s [::eflab::test::readfile $f]
    list [regexp -all {<polyline} $s] [regexp -all {stroke-dasharray} $s] [string match "<?xml*</svg>\n" $s] \
         [catch {svg::plot [file join $d q.svg] T X Y {}}] [catch {svg::plot [file join $d q.svg] T X Y {{a {0.1 nan 0.2 1}}}}]
} -result {2 1 1 1 1}

test coc.pairs/wireload-case {wireload.tcl on a self-written netlist: net capacitance plus the driver's Y and the load's A pin capacitance, negative coupling included} -body {
    lassign [::eflab::test::run [info nameofexecutable] [file join $::coc_dir wireload.tcl] [file join $::coc_case wireload.spice] top] rc out
    list $rc $out
} -result {0 {wireload: 2 nets: min 1.7e-15 F, mean 1.8e-15 F, max 1.9e-15 F}}
test coc.pairs/wireload-bad-input {wireload.tcl fails on a missing file, a garbled value and a netlist without the top cell} -body {
    set d [::eflab::test::scratch coc/wireload]
    ::eflab::test::writefile [file join $d g.spice] [string map {0.5f 0.5x} [case wireload.spice]]
    list [lindex [::eflab::test::run [info nameofexecutable] [file join $::coc_dir wireload.tcl] [file join $d none.spice] top] 0] \
         [lindex [::eflab::test::run [info nameofexecutable] [file join $::coc_dir wireload.tcl] [file join $d g.spice] top] 0] \
         [lindex [::eflab::test::run [info nameofexecutable] [file join $::coc_dir wireload.tcl] [file join $::coc_case wireload.spice] nokit_top] 0]
} -result {1 1 1}
test coc.pairs/stated-load-matches-block {the ring bench's stated per-stage load is within 25 % of the mean of this run's routed block extraction} -body {
    set f [file join $::eflab::test::build block extract ring29_inv.c.spice]
    lassign [::eflab::test::run [info nameofexecutable] [file join $::coc_dir wireload.tcl] $f] rc out
    if {$rc} { error "wireload.tcl: $out" }
    regexp {mean ([0-9.e+-]+) F} $out -> mean
    set src [::eflab::test::readfile [file join $::coc_dir ring.tcl]]
    regexp -line {^set cw ([0-9.e+-]+)$} $src -> cw
    list [expr {abs($cw - $mean) <= 0.25 * $mean}] [format %.2g $cw]
} -result {1 1.2e-15}

# ------------------------------------------------------------ table comparison (compare.tcl)

test coc.bench/compare-agrees {compare passes on the same l_coc (rows reordered, numbers reformatted, an extra row)} -body {
    lindex [coc_compare [coc_table committed.tsv] [coc_table same-lcoc.tsv]] 0
} -result 0
test coc.bench/compare-fails-changed-lcoc {compare fails on an l_coc one grid step off and names the row} -body {
    lassign [coc_compare [coc_table committed.tsv] [coc_table changed-lcoc.tsv]] rc out
    list $rc [string match {*nfet_a|0.8400|0.2000|typical*0.400*0.405*} $out]
} -result {1 1}
foreach {name a b} {missing-row committed.tsv missing-row.tsv missing-file committed.tsv no-such.tsv missing-column committed.tsv missing-column.tsv
                    unparsed-line committed.tsv unparsed-line.tsv nan-lcoc nan-lcoc.tsv committed.tsv empty-table header-only.tsv committed.tsv} {
    test coc.bench/compare-fails-$name "compare fails: $name" -body {
        lindex [coc_compare [coc_table $a] [coc_table $b]] 0
    } -result 1
}

# ------------------------------------------------------------ bench scripts: faults

test coc.bench/bench-fails-without-pdk-root {coc.tcl fails with a message when PDK_ROOT is unset or has no sky130A, and writes no table} -body {
    set d [::eflab::test::scratch coc.bench/bench-fails-without-pdk-root]
    lassign [::eflab::test::run env -u PDK_ROOT [info nameofexecutable] [file join $::coc_dir coc.tcl] -out [file join $d out]] rc1 out1
    file mkdir [file join $d nokit]
    lassign [::eflab::test::run env PDK_ROOT=[file join $d nokit] [info nameofexecutable] [file join $::coc_dir coc.tcl] -out [file join $d out]] rc2 out2
    list $rc1 [string match {*PDK_ROOT is not set*} $out1] $rc2 [string match {*model library*not found*} $out2] [file exists [file join $d out coc.tsv]]
} -result {1 1 1 1 0}
test coc.bench/bench-fails-unknown-type {coc.tcl -types with a type it does not know fails naming it} -body {
    lassign [::eflab::test::run [info nameofexecutable] [file join $::coc_dir coc.tcl] -out [::eflab::test::scratch coc/unknown] -types nokit_fet] rc out
    list $rc [string match {*unknown device type 'nokit_fet'*} $out]
} -result {1 1}

test coc.pairs/ring-bench-needs-phase {ring.tcl without -phase, or with an unknown one, fails naming the usage} -body {
    set d [::eflab::test::scratch coc/ringphase]
    lassign [::eflab::test::run [info nameofexecutable] [file join $::coc_dir ring.tcl] -out $d] rc1 o1
    lassign [::eflab::test::run [info nameofexecutable] [file join $::coc_dir ring.tcl] -phase nokit -out $d] rc2 o2
    list $rc1 [string match {*-phase must be pairs or transient*} $o1] $rc2
} -result {1 1 1}
test coc.stack-series/stack-bench-needs-choice {stack.tcl without the ring bench's choice.tsv fails naming it and writes no table} -body {
    set d [::eflab::test::scratch coc/stacknochoice]
    file copy [file join $::coc_build coc.tsv] [file join $d coc.tsv]
    lassign [::eflab::test::run [info nameofexecutable] [file join $::coc_dir stack.tcl] -out $d] rc o
    list $rc [string match {*choice.tsv*} $o] [file exists [file join $d stack.tsv]]
} -result {1 1 0}

# A stand-in `ngspice` first on PATH replays this run's real output of each session (edited) and
# exits 0, as ngspice does after printing an error: the bench must fail and leave no table.
proc replay_bench {name edit} {
    set d [::eflab::test::scratch coc.bench/replay-$name]
    foreach s {typical slow fast ac} {
        foreach x {log err} {
            set src [file join $::coc_build $s ngspice.$x]
            if {![file exists $src]} { error "no output of this run's coc.tcl to replay ($src)" }
            file copy $src [file join $d $s.$x]
        }
    }
    if {$edit ne ""} {
        lassign $edit f cmd
        if {[string match "append *" $cmd]} {
            set h [open [file join $d $f] a]; puts $h [string range $cmd 7 end]; close $h
        } else { exec sed -i -e $cmd [file join $d $f] }
    }
    ::eflab::test::writefile [file join $d bin ngspice] "#!/bin/sh\ns=\$(basename \$(pwd))\ncat \"$d/\$s.log\"\ncat \"$d/\$s.err\" >&2\nexit 0\n"
    file attributes [file join $d bin ngspice] -permissions 0755
    set out [file join $d run]
    ::eflab::test::writefile [file join $out coc.tsv] "stale\n"
    lassign [::eflab::test::run env PATH=[file join $d bin]:$::env(PATH) [info nameofexecutable] [file join $::coc_dir coc.tcl] -out $out] rc msg
    list $rc [file exists [file join $out coc.tsv]] $msg
}
test coc.bench/replay-clean-passes {coc.tcl on this run's own output, replayed, writes its table} -body {
    lrange [replay_bench clean {}] 0 1
} -result {0 1}
foreach {name edit pattern} {
    nan         {typical.log {0,/^         id  /s/^\(         id  *\)[0-9.e+-]*/\1nan/}}  {*nan*}
    error-line  {slow.log {0,/^coc-v/s/^coc-v/Error: no such parameter\ncoc-v/}}            {*fault*}
    truncated   {fast.log {/coc-end-of-output/,$d}}                                       {*truncated*}
    fallback    {slow.err {append Note: Transient op started}}                           {*error stream*Transient op*}
    ac-garbled  {ac.log {s/^cac3 = .*/cac3 = 1.2x3e-16/}}                                 {*non-numeric*}
} {
    test coc.bench/replay-fails-$name "coc.tcl on its replayed output with $name exits 1 and leaves no table" -body {
        lassign [replay_bench $name $edit] rc tsv msg
        list $rc $tsv [string match $pattern $msg]
    } -result {1 0 1}
}

# ------------------------------------------------------------ this run's tables (make coc)

test coc.bench/real-run-matches-committed {this run's build/coc/coc.tsv has every committed row of reports/coc.tsv at the same CoC lengths} -body {
    lassign [coc_compare [file join $::coc_rep coc.tsv] [file join $::coc_build coc.tsv]] rc out
    list $rc [dict size [coc::read_table [file join $::coc_rep coc.tsv]]] [dict size [coc::read_table [file join $::coc_build coc.tsv]]]
} -match glob -result {0 * *}
test coc.bench/covers-all-types-and-supplies {reports/coc.tsv has a typical row for every type of §2.2 at every supply of §4.1} -body {
    set t [coc::read_table [file join $::coc_rep coc.tsv]]
    set missing {}
    foreach ty [::eflab::test::spec 2.2.device_types] {
        foreach v [::eflab::test::spec 4.1.supplies_v] {
            set found 0
            dict for {k row} $t { if {[dict get $row type] eq $ty && [dict get $row vdd_v] == $v && [dict get $row corner] eq "typical"} { set found 1 } }
            if {!$found} { lappend missing "$ty@${v}V" }
        }
    }
    set missing
} -result {}

# Tables other than coc.tsv: the same key columns; lengths and verdicts equal, figures within 1 %.
proc same_table {name keys exact figs} {
    set a [coc::read_rows [file join $::coc_rep coc-$name.tsv]]
    set b [coc::read_rows [file join $::coc_build $name.tsv]]
    set probs {}
    if {[llength $a] != [llength $b]} { lappend probs "[llength $a] committed rows, [llength $b] regenerated" }
    set bk [dict create]
    foreach r $b { dict set bk [lmap k $keys { dict get $r $k }] $r }
    foreach r $a {
        set k [lmap c $keys { dict get $r $c }]
        if {![dict exists $bk $k]} { lappend probs "row $k missing"; continue }
        set s [dict get $bk $k]
        foreach c $exact { if {[dict get $r $c] ne [dict get $s $c]} { lappend probs "$k: $c [dict get $r $c] committed, [dict get $s $c] regenerated" } }
        foreach c $figs {
            set x [dict get $r $c]; set y [dict get $s $c]
            if {[coc::is_number $x] && [coc::is_number $y]} {
                if {abs($x - $y) > 0.01 * max(abs($x), abs($y))} { lappend probs "$k: $c $x committed, $y regenerated" }
            } elseif {$x ne $y} { lappend probs "$k: $c $x committed, $y regenerated" }
        }
    }
    return $probs
}
test coc.stack-series/real-run-matches-committed {this run's stack table equals reports/coc-stack.tsv: lengths exact, CoC within 1 %} -body {
    same_table stack {type config w_um vdd_v corner} {l_coc_um l_imax_um band_lo_um band_hi_um l_single_coc_um} {coc_best_A_per_F}
} -result {}
test coc.pairs/real-run-matches-committed {this run's pair table and choice equal reports/coc-pairs.tsv and coc-choice.tsv (figures within 1 %)} -body {
    concat [same_table pairs {id} {n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um verdict} {tt_freq_Hz tt_energy_J ss_freq_Hz ss_energy_J}] \
           [same_table choice {gate} {id n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um} {}]
} -result {}
test coc.transient.inv/real-run-matches-committed {this run's transient table equals reports/coc-transient.tsv (L_transient and verdicts exact, frequencies within 1 %)} -body {
    same_table transient {gate role} {type l_coc_um sweep_lo_um sweep_hi_um l_transient_um verdict} {f_max_Hz f_ratio}
} -result {}

test coc.bench/report-names-run {reports/coc.md names its command and commit and shows the rows of reports/coc.tsv and its plots} -body {
    set md [::eflab::test::readfile [file join $::coc_rep coc.md]]
    set r {}
    foreach row [coc::read_rows [file join $::coc_rep coc.tsv]] {
        lappend r [expr {[string first "| [join [lmap c {type w_um vdd_v corner l_coc_um l_imax_um band_lo_um band_hi_um} { dict get $row $c }] { | }] |" $md] >= 0}]
    }
    set svgs {}
    foreach f [regexp -all -inline {\(coc-[a-z0-9-]+\.svg\)} $md] { lappend svgs [file exists [file join $::coc_rep [string trim $f ()]]] }
    list [lsort -unique $r] [regexp {`make coc`} $md] [regexp {at commit [0-9a-f]{7}} $md] [expr {[llength $svgs] >= 5}] [lsort -unique $svgs]
} -result {1 1 1 1 1}

cleanupTests
