source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Tests of the CoC bench, spine form (EFLAB specification, §5.1 and §5.2): bench/coc/coclib.tcl
# procs on small inputs (tests/cases/coc/), bench/coc/compare.tcl on small tables, two fast
# fault runs of bench/coc/coc.tcl, and one full run of the bench (about 1 min) checked against
# the committed reports/coc.tsv.

set ::coc_dir  [file join $::eflab::test::root bench coc]
set ::coc_case [file join $::eflab::test::cases coc]
source [file join $::coc_dir coclib.tcl]

proc coc_expect_small {} {
    set exp {}
    foreach l {150 155} { foreach b {a b} { foreach p $::coc::params { lappend exp [coc::vec n 420 $l $b $p] } } }
    return $exp
}
proc coc_compare {a b} {
    ::eflab::test::run [info nameofexecutable] [file join $::coc_dir compare.tcl] $a $b
}
proc coc_table {name} { file join $::coc_case tables $name }
proc near {a b {rel 1e-12}} { expr {abs($a - $b) <= $rel * max(abs($a), abs($b))} }

# ------------------------------------------------------------ settings against the spec

test coc.bench/settings-match-spec {bench settings: L grid, band, supply, corner as the specification} -body {
    set s $::coc::settings
    set r {}
    lappend r [expr {[dict get $s l_step_nm] / 1000.0 == [::eflab::test::spec 5.1.l_grid_um]}]
    lappend r [expr {[dict get $s l_max_nm] / 1000.0 == [::eflab::test::spec 5.1.l_max_um]}]
    set minl [::eflab::test::spec 2.2.min_l_um]
    lappend r [expr {[dict get $s l_min_nm] / 1000.0 == [dict get $minl sky130_fd_pr__nfet_01v8]}]
    lappend r [expr {[dict get $s l_min_nm] / 1000.0 == [dict get $minl sky130_fd_pr__pfet_01v8]}]
    lappend r [expr {[dict get $s band_frac] == [::eflab::test::spec 5.2.flat_band_fraction]}]
    lappend r [expr {[dict get $s vdd] == [::eflab::test::spec 4.1.design_supply_v]}]
    lappend r [expr {[list [dict get $s corner] [dict get $s temp]] eq [dict get [::eflab::test::spec 4.2.corners] [dict get $s cornname]]}]
    lappend r [llength [coc::lgrid_nm [dict get $s l_min_nm] [dict get $s l_max_nm] [dict get $s l_step_nm]]]
    lappend r [regexp {gmin=([0-9.e+-]+)} [dict get $s options] -> g] [expr {$g <= [::eflab::test::spec 4.4.max_gmin_s]}]
    set r
} -result {1 1 1 1 1 1 1 371 1 1}

test coc.bench/deck-bias-points {deck: bias points (spec §5.1, PMOS mirrored), AD/PD as drawn, options, corner} -body {
    if {[::eflab::test::spec 5.1.bias_points_frac_vdd] ne {{vgs 0.5 vds 1.0} {vgs 1.0 vds 0.5}}} { error "spec bias points changed" }
    lassign [coc::deck [dict create lib LIB corner tt temp 25 vdd 0.20 devices {{n 420} {p 420}} \
        lgrid {150} acchk {} options [dict get $::coc::settings options] solver klu]] deck expect
    set r {}
    foreach want {
        {.lib LIB tt} {.temp 25} {vdd vdd 0 0.20} {vhalf vh 0 0.1}
        {xn420_150_a vdd vh 0 0 sky130_fd_pr__nfet_01v8 w=0.420 l=0.150 ad=0.1281 as=0.1281 pd=1.45 ps=1.45}
        {xn420_150_b vh vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.420 l=0.150 ad=0.1281 as=0.1281 pd=1.45 ps=1.45}
        {xp420_150_a 0 vh vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.150 ad=0.1281 as=0.1281 pd=1.45 ps=1.45}
        {xp420_150_b vh 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.420 l=0.150 ad=0.1281 as=0.1281 pd=1.45 ps=1.45}
        {.options gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear} {.options klu}
    } {
        lappend r [expr {$want in [split $deck \n]}]
    }
    lappend r [llength $expect] [expr {"@m.xp420_150_b.msky130_fd_pr__pfet_01v8\[capbd\]" in $expect}]
} -result {1 1 1 1 1 1 1 1 1 1 24 1}

# ------------------------------------------------------------ argmax and band (row a)

test coc.bench/argmax-peak-at-first-l {argmax picks the largest value when it is first} -body {
    coc::argmax {5 4 3 2 1}
} -result 0
test coc.bench/argmax-peak-at-last-l {argmax picks the largest value when it is last} -body {
    coc::argmax {1 2 3 4 5}
} -result 4
test coc.bench/argmax-peak-inside-both-orders {argmax with a peak inside, list and its reverse} -body {
    list [coc::argmax {1.0e3 3.5e3 2.0e3 0.5e3}] [coc::argmax {0.5e3 2.0e3 3.5e3 1.0e3}]
} -result {1 2}
test coc.bench/argmax-tie-takes-shortest-l {an exact tie goes to the first (shortest) L} -body {
    coc::argmax {1 5 5 2}
} -result 1
test coc.bench/argmax-refuses-bad-input {argmax fails on an empty list and on a NaN} -body {
    list [catch {coc::argmax {}}] [catch {coc::argmax {1 nan 2}}] [catch {coc::argmax {1 failed 2}}]
} -result {1 1 1}

test coc.bench/band-edges-just-inside-outside {2 % band: 98.01 % in, 97.99 % out, on both sides} -body {
    coc::band {97.99 98.01 100 98.01 97.99} 0.02
} -result {2 1 3 0}
test coc.bench/band-unequal-both-orders {band edges and the disjoint count, list and its reverse} -body {
    set ys {98.01 97.99 100 98.01 98.02 97.99}
    list [coc::band $ys 0.02] [coc::band [lreverse $ys] 0.02]
} -result {{2 2 4 1} {3 1 3 1}}
test coc.bench/band-single-point {a sharp peak at the first L gives a one-point band} -body {
    coc::band {100 97.9 90 80} 0.02
} -result {0 0 0 0}

test coc.bench/summary-coc-vs-imax-both-orders {CoC and current maxima taken from their own columns, both orders} -body {
    set rows {}
    foreach l {150 155 160} i {1.0 2.0 3.0} coc {30 20 10} { lappend rows [dict create l_nm $l i $i coc $coc] }
    set a [coc::summarise $rows 0.02]
    set rows {}
    foreach l {150 155 160} i {3.0 2.0 1.0} coc {10 20 30} { lappend rows [dict create l_nm $l i $i coc $coc] }
    set b [coc::summarise $rows 0.02]
    list [dict get $a l_coc_nm] [dict get $a l_imax_nm] [dict get $b l_coc_nm] [dict get $b l_imax_nm]
} -result {150 160 160 150}

test coc.bench/sweep-arithmetic {Cgg = cgg+cgso+cgdo+cgbo, Cdb = capbd, averages of two points, |id|} -body {
    set vals [coc::parse_file [file join $::coc_case good.out] [coc_expect_small]]
    set r [lindex [coc::sweep $vals n 420 {150 155}] 0]
    set i   [expr {(5.5817021196e-14 + 7.0659348673e-13) / 2}]
    set cgg [expr {((1.5524498342e-16 + 2*1.0345167000e-16 + 1.3024184000e-20) + (1.5136387210e-16 + 2*1.0345167000e-16 + 1.3024184000e-20)) / 2}]
    set cdb [expr {(2.7870503446e-16 + 2.9307344670e-16) / 2}]
    set p [dict create]
    foreach b {a b} s {-1 -3} {
        foreach k {id cgg cgso cgdo cgbo capbd} v [list [expr {$s * 1e-12}] 1e-16 1e-16 1e-16 0 2e-16] {
            dict set p [string tolower [coc::vec p 420 150 $b $k]] $v
        }
    }
    set q [lindex [coc::sweep $p p 420 {150}] 0]
    list [near [dict get $r i] $i] [near [dict get $r cgg] $cgg] [near [dict get $r cdb] $cdb] \
        [near [dict get $r coc] [expr {$i / ($cgg + $cdb)}]] [near [dict get $q i] 2e-12] [near [dict get $q coc] [expr {2e-12 / 5e-16}]]
} -result {1 1 1 1 1 1}

test coc.bench/ac-check-limit-both-sides {AC gate-capacitance check: 0.099 % passes, 0.101 % fails, above and below} -body {
    set ac 3.6e-16
    list [catch {coc::ac_check [expr {$ac * 1.00099}] $ac 1e-3}] [catch {coc::ac_check [expr {$ac * 1.00101}] $ac 1e-3}] \
         [catch {coc::ac_check [expr {$ac * 0.99901}] $ac 1e-3}] [catch {coc::ac_check [expr {$ac * 0.99899}] $ac 1e-3}] \
         [catch {coc::ac_check 0 $ac 1e-3}]
} -result {0 1 0 1 1}

# ------------------------------------------------------------ parser (rows b, c)

test coc.bench/parser-good-output {the parser reads a well-formed ngspice printout} -body {
    set d [coc::parse_file [file join $::coc_case good.out] [coc_expect_small]]
    list [dict size $d] [dict get $d [string tolower [coc::vec n 420 155 b capbd]]]
} -result {24 2.930734467e-16}

foreach {name file pattern} {
    truncated-mid-line   truncated.out          {*unparsed ngspice output line*}
    truncated-at-line    truncated-at-line.out  {*truncated*}
    garbled-value        garbled-value.out      {*non-numeric value*}
    garbled-line         garbled-line.out       {*unparsed ngspice output line*}
    missing-value        missing-value.out      {*lacks 1 expected value*}
    error-line           error.out              {*fault*Error: no such vector*}
} {
    test coc.bench/parser-fails-$name "the parser fails on $file" -body {
        list [catch {coc::parse_file [file join $::coc_case $file] [coc_expect_small]} msg] [string match $pattern $msg]
    } -result {1 1}
}
foreach {name file} { nan nan.out minus-nan minus-nan.out failed failed.out } {
    test coc.bench/parser-fails-on-$name "the parser fails on a '$name' value ($file)" -body {
        list [catch {coc::parse_file [file join $::coc_case $file] [coc_expect_small]} msg] [regexp -nocase {nan|failed} $msg]
    } -result {1 1}
}
test coc.bench/parser-fails-missing-file {the parser fails on a missing output file} -body {
    catch {coc::parse_file [file join $::coc_case no-such.out]}
} -result 1
test coc.bench/number-refuses-non-numbers {values refused: nan, -nan, inf, failed, empty; a number passes} -body {
    list [catch {coc::number nan x}] [catch {coc::number -nan x}] [catch {coc::number inf x}] \
         [catch {coc::number failed x}] [catch {coc::number {} x}] [coc::number 1.5e-16 x]
} -result {1 1 1 1 1 1.5e-16}

# ------------------------------------------------------------ compare.tcl (row d)

test coc.bench/drawn-length-respects-draw-minimum-both-orders {the drawn CoC length is the best at or above the drawable minimum, CoC rising or falling with L} -body {
    set falling {}; set rising {}
    foreach l {150 155 160 165 170 175 180} c {9 8 7 6 5 4 3} {
        lappend falling [dict create l_nm $l coc $c i $c]
        lappend rising [dict create l_nm $l coc [expr {10 - $c}] i [expr {10 - $c}]]
    }
    set f [coc::summarise $falling 0.02 170]
    set r [coc::summarise $rising 0.02 170]
    list [dict get $f l_coc_nm] [dict get $f l_drawn_nm] [format %.3f [dict get $f coc_drawn_frac]] \
         [dict get $r l_coc_nm] [dict get $r l_drawn_nm] [format %.3f [dict get $r coc_drawn_frac]]
} -result {150 170 0.556 180 180 1.000}
test coc.bench/drawn-length-none-drawable-fails {summarise fails when no swept length reaches the drawable minimum} -body {
    set rows [list [dict create l_nm 150 coc 1 i 1] [dict create l_nm 155 coc 2 i 2]]
    list [catch {coc::summarise $rows 0.02 170} e] [string match *drawable* $e]
} -result {1 1}
test coc.bench/compare-fails-drawn-length {compare fails when l_coc_drawn_um differs by 5 nm} -body {
    set d [::eflab::test::scratch coc/drawn]
    set tbl [::eflab::test::readfile [file join $::eflab::test::root reports coc.tsv]]
    set lines [split [string trim $tbl] \n]
    set hdr [split [lindex $lines 0] \t]
    set i [lsearch -exact $hdr l_coc_drawn_um]
    set f [split [lindex $lines 1] \t]
    lset f $i [format %.3f [expr {[lindex $f $i] + 0.005}]]
    lset lines 1 [join $f \t]
    ::eflab::test::writefile [file join $d a.tsv] "[join $lines \n]\n"
    list [llength [coc::compare [file join $d a.tsv] [file join $::eflab::test::root reports coc.tsv]]] \
         [llength [coc::compare [file join $::eflab::test::root reports coc.tsv] [file join $::eflab::test::root reports coc.tsv]]]
} -result {1 0}
test coc.bench/compare-agrees {compare passes on the same l_coc (rows reordered, numbers reformatted, an extra row)} -body {
    lindex [coc_compare [coc_table committed.tsv] [coc_table same-lcoc.tsv]] 0
} -result 0
test coc.bench/compare-fails-changed-lcoc {compare fails on an l_coc one grid step off and names the row} -body {
    lassign [coc_compare [coc_table committed.tsv] [coc_table changed-lcoc.tsv]] rc out
    list $rc [string match {*nfet_a|0.8400|0.2000|typical*0.400*0.405*} $out]
} -result {1 1}
test coc.bench/compare-fails-1nm-change {compare fails on an l_coc 1 nm off} -body {
    set d [::eflab::test::scratch coc.bench/compare-fails-1nm-change]
    set t [string map [list "typical\t0.150\t" "typical\t0.151\t"] [::eflab::test::readfile [coc_table committed.tsv]]]
    ::eflab::test::writefile [file join $d regen.tsv] $t
    lassign [coc_compare [coc_table committed.tsv] [file join $d regen.tsv]] rc out
    list $rc [string match {*pfet_a|0.4200|0.2000|typical*} $out]
} -result {1 1}
test coc.bench/compare-fails-missing-row {compare fails on a committed row missing from the regenerated table} -body {
    lassign [coc_compare [coc_table committed.tsv] [coc_table missing-row.tsv]] rc out
    list $rc [string match {*row nfet_a|0.8400|0.2000|typical*missing*} $out]
} -result {1 1}
test coc.bench/compare-fails-missing-file {compare fails on a missing file, either side} -body {
    list [lindex [coc_compare [coc_table committed.tsv] [coc_table no-such.tsv]] 0] \
         [lindex [coc_compare [coc_table no-such.tsv] [coc_table committed.tsv]] 0]
} -result {1 1}
test coc.bench/compare-fails-missing-column {compare fails on a table without l_coc_um} -body {
    lassign [coc_compare [coc_table committed.tsv] [coc_table missing-column.tsv]] rc out
    list $rc [string match {*column l_coc_um missing*} $out]
} -result {1 1}
test coc.bench/compare-fails-unparsed-line {compare fails on a short line} -body {
    lassign [coc_compare [coc_table committed.tsv] [coc_table unparsed-line.tsv]] rc out
    list $rc [string match {*unparsed line*} $out]
} -result {1 1}
test coc.bench/compare-fails-nan-lcoc {compare fails on a non-numeric l_coc} -body {
    lindex [coc_compare [coc_table nan-lcoc.tsv] [coc_table committed.tsv]] 0
} -result 1
test coc.bench/compare-fails-empty-table {compare fails when the committed table has no rows} -body {
    lindex [coc_compare [coc_table header-only.tsv] [coc_table committed.tsv]] 0
} -result 1
test coc.bench/compare-fails-wrong-arguments {compare fails without two arguments} -body {
    lindex [::eflab::test::run [info nameofexecutable] [file join $::coc_dir compare.tcl] [coc_table committed.tsv]] 0
} -result 1

# ------------------------------------------------------------ the bench script: faults

test coc.bench/bench-fails-without-pdk-root {coc.tcl fails with a message when PDK_ROOT is unset or has no sky130A} -body {
    set d [::eflab::test::scratch coc.bench/bench-fails-without-pdk-root]
    lassign [::eflab::test::run env -u PDK_ROOT [info nameofexecutable] [file join $::coc_dir coc.tcl] -out [file join $d out]] rc1 out1
    file mkdir [file join $d nokit]
    lassign [::eflab::test::run env PDK_ROOT=[file join $d nokit] [info nameofexecutable] [file join $::coc_dir coc.tcl] -out [file join $d out]] rc2 out2
    list $rc1 [string match {*PDK_ROOT is not set*} $out1] $rc2 [string match {*model library*not found*} $out2] \
        [file exists [file join $d out coc.tsv]]
} -result {1 1 1 1 0}

test coc.bench/bench-fails-on-ngspice-error {coc.tcl with an unknown model in the deck (patch) exits 1 and leaves no table} -body {
    set d [::eflab::test::scratch coc.bench/bench-fails-on-ngspice-error]
    file copy [file join $::coc_dir coc.tcl] [file join $d coc.tcl]
    ::eflab::test::patched_copy [file join $::coc_dir coclib.tcl] [file join $::coc_case unknown-model.patch] $d
    ::eflab::test::writefile [file join $d out coc.tsv] "stale\n"
    ::eflab::test::writefile [file join $d out sweep.tsv] "stale\n"
    lassign [::eflab::test::run [info nameofexecutable] [file join $d coc.tcl] -out [file join $d out]] rc out
    list $rc [string match {*FAIL*} $out] [file exists [file join $d out coc.tsv]] [file exists [file join $d out sweep.tsv]] \
        [regexp {unknown subckt} [::eflab::test::readfile [file join $d out ngspice.log]]]
} -result {1 1 0 0 1}

# ------------------------------------------------------------ the real bench (row e)

test coc.bench/real-run-matches-committed {full bench run (about 1 min) into a scratch folder agrees with reports/coc.tsv} -body {
    set d [::eflab::test::scratch coc.bench/real-run-matches-committed]
    lassign [::eflab::test::run [info nameofexecutable] [file join $::coc_dir coc.tcl] -out $d] rc out
    if {$rc != 0} { error "bench failed: $out" }
    lassign [coc_compare [file join $::eflab::test::root reports coc.tsv] [file join $d coc.tsv]] crc cout
    set t [coc::read_table [file join $d coc.tsv]]
    set ln [dict get $t "sky130_fd_pr__nfet_01v8|0.8400|0.2000|typical" l_coc_um]
    set nsweep [llength [split [string trim [::eflab::test::readfile [file join $d sweep.tsv]]] \n]]
    set ::coc_real_log [file join $d ngspice.log]
    list $rc $crc [dict size $t] [expr {$ln > 0.15}] $nsweep
} -result {0 0 4 1 1485}

# A stand-in `ngspice` first on PATH replays the real run's output (edited) and exits 0, as
# ngspice does after printing an error: coc.tcl must still fail and leave no table.
test coc.bench/bench-fails-on-bad-output-with-exit-0 {coc.tcl on replayed output: clean passes; NaN, error line, truncation fail} -body {
    if {![info exists ::coc_real_log] || ![file exists $::coc_real_log]} { error "no output of the real run to replay" }
    set d [::eflab::test::scratch coc.bench/bench-fails-on-bad-output-with-exit-0]
    ::eflab::test::writefile [file join $d bin ngspice] "#!/bin/sh\ncat \"\$COC_REPLAY\"\nexit 0\n"
    file attributes [file join $d bin ngspice] -permissions 0755
    set log [split [::eflab::test::readfile $::coc_real_log] \n]
    set i [lsearch -regexp $log {^@m\..*\[id\] = }]
    set variants [dict create \
        clean     $log \
        nan       [lreplace $log $i $i [regsub {= .*$} [lindex $log $i] {= nan}]] \
        error     [linsert $log [expr {$i+1}] "Error: no such parameter capbdx."] \
        truncated [lrange $log 0 end-100]]
    set r {}
    dict for {name lines} $variants {
        set f [file join $d $name.out]
        ::eflab::test::writefile $f [join $lines \n]
        set out [file join $d run-$name]
        ::eflab::test::writefile [file join $out coc.tsv] "stale\n"
        lassign [::eflab::test::run env PATH=[file join $d bin]:$::env(PATH) COC_REPLAY=$f \
            [info nameofexecutable] [file join $::coc_dir coc.tcl] -out $out] rc msg
        lappend r $name $rc [file exists [file join $out coc.tsv]]
    }
    set r
} -result {clean 0 1 nan 1 0 error 1 0 truncated 1 0}

# ------------------------------------------------------------ the committed report

test coc.bench/report-md-matches-tsv {reports/coc.md's table shows the rows of reports/coc.tsv} -body {
    set md [::eflab::test::readfile [file join $::eflab::test::root reports coc.md]]
    set t [coc::read_table [file join $::eflab::test::root reports coc.tsv]]
    set r {}
    dict for {k row} $t {
        set cells [lmap c {type w_um vdd_v corner l_coc_um l_imax_um band_lo_um band_hi_um} { dict get $row $c }]
        lappend r [expr {[string first "| [join $cells { | }] |" $md] >= 0}]
    }
    list [llength $r] [lsort -unique $r] [regexp -line {^commit: } $md] [string match {*tclsh bench/coc/coc.tcl*} $md]
} -result {4 1 1 1}

# Spec §5.2 asks for all four device types of §2.2 at the three supplies of §4.1 (typical
# corner).  The spine run covers two types at 0.20 V; this test lists what is missing and
# fails until the full bench exists, so that row coc.bench stays unmet.
test coc.bench/covers-all-types-and-supplies {reports/coc.tsv has a typical row for every type of spec 2.2 at every supply of spec 4.1} -body {
    set t [coc::read_table [file join $::eflab::test::root reports coc.tsv]]
    set missing {}
    foreach ty [::eflab::test::spec 2.2.device_types] {
        foreach v [::eflab::test::spec 4.1.supplies_v] {
            set found 0
            dict for {k row} $t {
                if {[dict get $row type] eq $ty && [dict get $row vdd_v] == $v && [dict get $row corner] eq "typical"} { set found 1 }
            }
            if {!$found} { lappend missing "$ty@${v}V" }
        }
    }
    set missing
} -result {}

cleanupTests
