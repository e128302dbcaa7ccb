source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Tests of the kit comparison of the inverter, spine form (EFLAB specification, §6.3; 0.20 V at
# the typical and slow corners): compare/lib.tcl procs on small inputs (tests/cases/compare/:
# ngspice outputs of the bench's own runs and variants of them made by hand, and tables), fast
# fault runs of compare/compare.tcl, one run with a patched deck writer (a measure that cannot
# find its crossing, about 20 s) and one full run (about 70 s) checked against the committed
# reports/compare.md.  The row compare.eflab__inv_1 wants every supply and corner: the spine
# writes it as unmet in build/results/compare.tsv, and a test checks that it does.

set ::cmp_dir  [file join $::eflab::test::root compare]
set ::cmp_case [file join $::eflab::test::cases compare]
source [file join $::cmp_dir lib.tcl]

proc case {name} { ::eflab::test::readfile [file join $::cmp_case $name] }
proc probe_expect {} { lindex [cmp::fo4_deck [test_cfg dc 1 probe 1]] 1 }
proc final_expect {} { lindex [cmp::fo4_deck [test_cfg dc 0 probe 0]] 1 }
proc test_cfg {args} {
    dict merge [dict create cell sky130_fd_sc_hd__inv_1 ports {A VGND VNB VPB VPWR Y} lib LIB \
        process tt temp 25 vdd 0.20 options [dict get $::cmp::settings options] fanout 4 \
        netlist NET h 1e-3 tr 1e-6 tstep 1e-6] $args
}
# Run the driver with ENV (list of name value; value "" unsets) and return {rc output}.
proc run_driver {script envpairs} {
    set saved {}
    foreach {k v} $envpairs {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : {0 {}}}]
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set r [::eflab::test::run [info nameofexecutable] $script]
    foreach {k old} $saved {
        lassign $old had v
        if {$had} { set ::env($k) $v } else { unset -nocomplain ::env($k) }
    }
    return $r
}

# ------------------------------------------------------------ settings against the spec

test compare.eflab__inv_1/settings-match-spec {supply, corners, fan-out, ring stages, kit pair and gmin as the specification} -body {
    set s $::cmp::settings
    set r {}
    lappend r [expr {[dict get $s vdd] == [::eflab::test::spec 4.1.design_supply_v]}]
    set corners [::eflab::test::spec 4.2.corners]
    foreach {k v} [dict get $s corners] { lappend r [expr {[dict get $corners $k] eq $v}] }
    lappend r [dict keys [dict get $s corners]]
    lappend r [expr {[dict get $s fanout] == [::eflab::test::spec 6.3.fanout]}]
    lappend r [expr {[dict get $s stages] == [::eflab::test::spec 9.1.ring_stages]}]
    lassign [dict get $s pair] e mag k
    lappend r [expr {[dict get [::eflab::test::spec 6.3.kit_pairs] $e] eq $k}]
    lappend r [file exists [file join $::eflab::test::root $mag]]
    regexp {gmin=(\S+)} [dict get $s options] -> gmin
    regexp {abstol=(\S+)} [dict get $s options] -> abstol
    lappend r [expr {$gmin <= [::eflab::test::spec 4.4.max_gmin_s]}] [expr {$abstol == [dict get $s abstol_a]}]
} -result {1 1 1 {typical slow} 1 1 1 1 1 1}

# ------------------------------------------------------------ netlist

test compare.eflab__inv_1/ports-from-subckt {port order read from the .subckt line, continuation lines joined} -body {
    list [cmp::subckt_ports "* x\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB\n+ VPB VPWR Y\nX0 Y A\n.ends\n" sky130_fd_sc_hd__inv_1] \
         [cmp::subckt_ports ".subckt eflab__inv_1 A Y VGND VPWR VNB VPB\n.ends\n" eflab__inv_1]
} -result {{A VGND VNB VPB VPWR Y} {A Y VGND VPWR VNB VPB}}
test compare.eflab__inv_1/ports-missing-subckt-fails {a netlist without the cell's .subckt is refused} -body {
    cmp::subckt_ports ".subckt other A Y VGND VPWR VNB VPB\n.ends\n" eflab__inv_1
} -returnCodes error -match glob -result {netlist has no .subckt eflab__inv_1}
test compare.eflab__inv_1/ports-wrong-set-fails {a .subckt lacking a port (or with an extra one) is refused} -body {
    list [catch {cmp::subckt_ports ".subckt c A Y VGND VPWR VNB\n" c}] \
         [catch {cmp::subckt_ports ".subckt c A Y VGND VPWR VNB VPB B\n" c}]
} -result {1 1}
test compare.eflab__inv_1/devices-and-caps-order-free {devices and capacitors compare independent of line order and node order} -body {
    set a "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=0.65 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=1 pd=1 as=1 ps=1 w=1 l=0.15\nC0 VPB VPWR 0.06649f\nC1 A Y 0.0476f\n"
    set b "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=1 pd=1 as=1 ps=1 w=1 l=0.15\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=0.65 l=0.15\nC0 Y A 0.0476f\nC1 VPWR VPB 0.06649f\n"
    set c [string map {0.0476f 0.0477f} $b]
    list [expr {[cmp::devices $a] eq [cmp::devices $b]}] [expr {[cmp::caps $a] eq [cmp::caps $b]}] \
         [expr {[cmp::caps $a] eq [cmp::caps $c]}] [llength [cmp::devices $a]]
} -result {1 1 0 2}

test compare.eflab__inv_1/netlist-fixed-order {the bench's netlist copy is the same whatever order Magic listed the elements in} -body {
    set a ".subckt c A Y VGND VPWR VNB VPB\nX1 Y A VPWR VPB p w=1 l=0.15\nX0 Y A VGND VNB n w=0.65 l=0.15\nC0 VPB VPWR 0.06649f\nC1 A Y 0.0476f\n.ends\n"
    set b "* other header\n.subckt c A Y VGND VPWR VNB VPB\nX0 Y A VGND VNB n w=0.65 l=0.15\nX1 Y A VPWR VPB p w=1 l=0.15\nC0 Y A 0.0476f\nC1 VPWR VPB 0.06649f\n.ends\n"
    set na [cmp::normalize_netlist $a c]
    list [expr {$na eq [cmp::normalize_netlist $b c]}] [lrange [split $na \n] 1 end-1]
} -result {1 {{.subckt c A Y VGND VPWR VNB VPB} {X0 Y A VGND VNB n w=0.65 l=0.15} {X1 Y A VPWR VPB p w=1 l=0.15} {C0 A Y 0.0476f} {C1 VPB VPWR 0.06649f} .ends}}
test compare.eflab__inv_1/netlist-unknown-line-fails {a netlist line that is neither transistor nor capacitor is refused} -body {
    list [catch {cmp::normalize_netlist ".subckt c A Y\nR0 A Y 10\n.ends\n" c} m] $m [catch {cmp::normalize_netlist ".subckt c A Y\nX0 Y A n\n" c}]
} -result {1 {netlist: unexpected line: R0 A Y 10} 1}

# ------------------------------------------------------------ decks

test compare.eflab__inv_1/fo4-deck {FO4 deck: corner, options, driver + 3 side loads, DUT on its own supply, 4 loads, leakage copy, ports in .subckt order} -body {
    lassign [cmp::fo4_deck [test_cfg dc 1 probe 0]] deck expect
    set lines [split $deck \n]
    set r {}
    foreach want {
        {.lib LIB tt} {.temp 25} {.options gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear}
        {.include NET} {vdut vdut 0 0.2} {vlk vlk 0 0.2}
        {vin in 0 pulse(0 0.2 0.001 1e-06 1e-06 0.000999 0.002)}
        {xdrv in 0 0 vdd vdd a sky130_fd_sc_hd__inv_1}
        {xs3 a 0 0 vdd vdd s3 sky130_fd_sc_hd__inv_1}
        {xdut a 0 0 vdut vdut y sky130_fd_sc_hd__inv_1}
        {xl4 y 0 0 vdd vdd o4 sky130_fd_sc_hd__inv_1}
        {xlk in 0 0 vlk vlk ylk sky130_fd_sc_hd__inv_1}
        {dc vin 0 0.2 0.2} {tran 1e-06 0.004}
        {meas tran tphl trig v(a) val=0.1 rise=1 td=0.002 targ v(y) val=0.1 fall=1 td=0.002}
        {meas tran tplh trig v(a) val=0.1 fall=1 td=0.003 targ v(y) val=0.1 rise=1 td=0.003}
        {meas tran q integ i(vdut) from=0.00199 to=0.00399}
        {meas tran si3 find i(vdut) at=0.00299}
    } { lappend r [expr {$want in $lines}] }
    lappend r [llength [lsearch -all -regexp $lines {^xs\d }]] [llength [lsearch -all -regexp $lines {^xl\d }]]
    lappend r [llength [lsearch -all -regexp $lines {^x\S+ .* vdut vdut }]]
    lappend r $expect
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 3 4 1 {lk0 lk1 yk0 yk1 fi0 fi1 fy0 fy1 tphl tplh q sy2 si2 sy3 si3 sy4 si4}}

test compare.eflab__inv_1/ring-deck {ring deck: 29 stages closing on r0, alternating initial condition, crossings 3 and 11} -body {
    lassign [cmp::ring_deck [test_cfg stages 29 tstep 1e-6 tstop 1e-2 rise_a 3 rise_b 11]] deck expect
    set lines [split $deck \n]
    set r [llength [lsearch -all -regexp $lines {^xr\d+ }]]
    lappend r [expr {"xr28 r28 0 0 vdd vdd r0 sky130_fd_sc_hd__inv_1" in $lines}]
    lappend r [expr {"xr0 r0 0 0 vdd vdd r1 sky130_fd_sc_hd__inv_1" in $lines}]
    set ic [lsearch -inline -regexp $lines {^\.ic }]
    lappend r [regexp { v\(r0\)=0\.2 v\(r1\)=0 } $ic] [regexp { v\(r28\)=0\.2$} $ic]
    lappend r [expr {"meas tran ta when v(r0)=0.1 rise=3" in $lines}] [expr {"meas tran tb when v(r0)=0.1 rise=11" in $lines}]
    lappend r $expect
} -result {29 1 1 1 1 1 1 {ta tb rmax rmin}}
test compare.eflab__inv_1/ring-even-stages-fails {an even ring (no oscillation) is refused} -body {
    cmp::ring_deck [test_cfg stages 28 tstep 1e-6 tstop 1e-2 rise_a 3 rise_b 11]
} -returnCodes error -match glob -result {ring needs an odd number*}

# ------------------------------------------------------------ parser

test compare.eflab__inv_1/parse-good {outputs of the bench's own runs parse, every measure a number} -body {
    set p [cmp::parse [case probe-good.out] [probe_expect]]
    set f [cmp::parse [case fo4-good.out] [final_expect]]
    set g [cmp::parse [case ring-good.out] {ta tb rmax rmin}]
    list [dict size $p] [dict get $p yk0] [dict size $f] [dict get $f q] [dict get $g ta]
} -result {10 0.19997 9 -3.59352e-15 0.20609}
test compare.eflab__inv_1/parse-failed-measure-is-marked {a 'failed!' measure is marked failed, and need refuses it} -body {
    set f [cmp::parse [case failed.out] [final_expect]]
    list [dict get $f tphl] [catch {cmp::need $f tphl} m] $m
} -result {failed 1 {measure tphl failed}}
test compare.eflab__inv_1/failed-measure-fails-where-cell-swings {a failed delay with DC levels that pass VDD/2 fails the bench} -body {
    set p [cmp::parse [case probe-good.out] [probe_expect]]
    set f [cmp::parse [case failed.out] [final_expect]]
    set sw [cmp::swing $p 0.2]
    list $sw [catch {cmp::delay $f tphl $sw} m] $m [format %.7g [cmp::delay $f tplh $sw]]
} -result {1 1 {measure tphl failed} 5.809097e-05}
test compare.eflab__inv_1/noswing-from-dc-levels {failed delays of a cell whose DC high level is below VDD/2 are reported as noswing} -body {
    set p [cmp::parse [case probe-noswing.out] [probe_expect]]
    set sw [cmp::swing $p 0.2]
    list $sw [dict get $p tphl] [cmp::delay $p tphl $sw] [cmp::delay $p tplh $sw]
} -result {0 failed noswing noswing}
foreach {name msg} {
    garbled-value.out {non-numeric value*}
    garbled-line.out  {unparsed ngspice output line*}
    truncated.out     {*no end marker*}
    no-begin.out      {*begin marker*}
    missing-value.out {ngspice output lacks measure q}
    nan.out           {non-numeric value 'nan'*}
    error.out         {ngspice reported a fault*no such vector*}
    duplicate.out     {*sy2 reported twice}
} {
    test compare.eflab__inv_1/parse-refuses-$name "a garbled or incomplete output ($name) fails the parser" -body {
        cmp::parse [case $name] [final_expect]
    } -returnCodes error -match glob -result $msg
}
test compare.eflab__inv_1/parse-stepping-resolved {op-point stepping warnings followed by a finished transient op are accepted} -body {
    dict get [cmp::parse [case stepping-ok.out] [probe_expect]] yk0
} -result 0.08405837
test compare.eflab__inv_1/parse-stepping-unresolved-fails {op-point stepping warnings without a finished transient op fail} -body {
    cmp::parse [case stepping-unresolved.out] [probe_expect]
} -returnCodes error -match glob -result {*stepping failed*}
test compare.eflab__inv_1/parse-empty-fails {an empty output (ngspice did not run) fails} -body {
    cmp::parse "" {}
} -returnCodes error -match glob -result {*no begin marker*}

# ------------------------------------------------------------ figures and limits

test compare.eflab__inv_1/swing-limits {DC levels just either side of VDD/2 decide the swing, both levels} -body {
    set r {}
    foreach {y0 y1} {0.1001 0.0999  0.0999 0.0999  0.1001 0.1001  0.1 0.0  0.2 0.1} {
        lappend r [cmp::swing [dict create yk0 $y0 yk1 $y1] 0.2]
    }
    set r
} -result {1 0 0 0 0}
test compare.eflab__inv_1/settled-limits {settling: just inside and just outside the voltage and current limits} -body {
    # limits: 1 % of 0.2 V = 2 mV; 5 % of 1e-13 A + abstol 1e-17 A = 5.01e-15 A
    set r {}
    foreach {y i} {0.1979 -1e-13  0.1981 -1e-13  0.2019 -1e-13  0.2021 -1e-13
                   0.2 -1.0500e-13  0.2 -1.0502e-13  0.2 -0.9500e-13  0.2 -0.9498e-13} {
        lappend r [cmp::settled $y 0.2 $i -1e-13 0.2]
    }
    lappend r [cmp::settled 0 0 -0.99e-17 0 0.2] [cmp::settled 0 0 -1.01e-17 0 0.2]
} -result {0 1 1 0 1 0 1 0 1 0}
test compare.eflab__inv_1/unsettled-names-the-half {an end of a half-period off its DC level is named} -body {
    set pm [dict create fy0 0 fy1 0.2 fi0 -1e-12 fi1 -1e-13]
    set ok [dict create sy2 0.2 si2 -1e-13 sy3 0 si3 -1e-12 sy4 0.2 si4 -1e-13]
    list [cmp::unsettled $pm $ok 0.2] [cmp::unsettled $pm [dict set ok si3 -2e-12] 0.2] \
         [cmp::unsettled $pm [dict set ok sy4 0.19] 0.2]
} -result {{} 3h {3h 4h}}
test compare.eflab__inv_1/half-period-larger-delay-both-orders {the half-period follows the larger |delay| whichever edge it is} -body {
    lmap x [list [cmp::half_period 20 1e-4 3e-4] [cmp::half_period 20 3e-4 1e-4] [cmp::half_period 20 -5e-4 1e-4] [cmp::half_period 20 1e-4 -5e-4]] { format %.6g $x }
} -result {0.006 0.006 0.01 0.01}
test compare.eflab__inv_1/half-period-noswing-fails {a half-period from a missing delay is refused} -body {
    cmp::half_period 20 noswing 1e-4
} -returnCodes error -match glob -result {non-numeric*}
test compare.eflab__inv_1/energies {energy per transition = VDD x cycle charge / 2; dynamic less the DC current over each half} -body {
    lassign [cmp::energies [dict create fi0 -1e-14 fi1 -3e-14] [dict create q -1e-14] 0.2 0.1] ec ed
    list [format %.4g $ec] [format %.4g $ed]
} -result {1e-15 6e-16}
test compare.eflab__inv_1/leakage {leakage power at both input states and the average} -body {
    lmap v [cmp::leakage [dict create lk0 -1e-12 lk1 -3e-12] 0.2] { format %.4g $v }
} -result {2e-13 6e-13 4e-13}
test compare.eflab__inv_1/ring-frequency {8 periods between crossings 3 and 11; crossings out of order refused} -body {
    list [cmp::ring_freq [dict create ta 1.0 tb 5.0] 3 11] [catch {cmp::ring_freq [dict create ta 5.0 tb 1.0] 3 11}]
} -result {2.0 1}
test compare.eflab__inv_1/area-from-bbox-and-lef {area from FIXED_BBOX; the kit's LEF SIZE read; a .mag without FIXED_BBOX refused} -body {
    set m "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring FIXED_BBOX 0 0 276 544\n<< end >>\n"
    set lef "MACRO x_1\n  CLASS CORE ;\n  SIZE  1.380 BY  2.720 ;\nEND x_1\n"
    list [cmp::mag_bbox_um $m] [cmp::lef_size_um $lef x_1] [catch {cmp::mag_bbox_um [string map {FIXED_BBOX OTHER} $m]}] \
         [catch {cmp::lef_size_um $lef y_1}]
} -result {{1.380 2.720} {1.380 2.720} 1 1}

# ------------------------------------------------------------ table and report

set ::cmp_cells {eflab__inv_1 sky130_fd_sc_hd__inv_1}
test compare.eflab__inv_1/table-good {the table of a run parses, every cell at both corners} -body {
    set t [cmp::read_tsv [case table-good.tsv] $::cmp_cells {typical slow}]
    list [dict size $t] [dict get $t sky130_fd_sc_hd__inv_1,slow tplh_s]
} -result {4 noswing}
foreach {name msg} {
    table-missing-figure.tsv  {non-numeric value '' for tphl_s*}
    table-noswing-leak.tsv    {non-numeric value 'noswing' for leak_in0_w*}
    table-garbled-figure.tsv  {non-numeric value '5.2x1' for ring_f_hz*}
    table-missing-row.tsv     {compare table lacks eflab__inv_1 at slow}
    table-short-line.tsv      {*19 fields, expected 20}
    table-bad-header.tsv      {compare table header is not*}
    table-duplicate-row.tsv   {*eflab__inv_1,typical twice}
} {
    test compare.eflab__inv_1/report-parser-refuses-$name "the report parser rejects $name" -body {
        cmp::read_tsv [case $name] $::cmp_cells {typical slow}
    } -returnCodes error -match glob -result $msg
}
test compare.eflab__inv_1/report-md {report: command, commit line, a row per cell and corner, no-swing and abstol notes, not-done line} -body {
    set t [cmp::read_tsv [case table-good.tsv] $::cmp_cells {typical slow}]
    set md [cmp::report_md $t $::cmp_cells {typical slow} [dict create extraction E bench B notes {N1} unmet U]]
    list [regexp {`make compare`} $md] [regexp -line {^commit: ([0-9a-f]{7,}( with uncommitted changes)?|not a git checkout)$} $md] \
         [regexp -all -line {^\| (eflab__inv_1|sky130_fd_sc_hd__inv_1) \|} $md] \
         [regexp {\| sky130_fd_sc_hd__inv_1 \| slow [^\n]*\| no swing \| no swing \|} $md] \
         [regexp {abstol} $md] [regexp -line {^- N1$} $md] [regexp {stays unmet\): U} $md]
} -result {1 1 4 1 1 1 1}
test compare.eflab__inv_1/report-abstol-mark-limit {leakage from a current just under 10 x abstol is marked, just over is not} -body {
    set t [cmp::read_tsv [case table-good.tsv] $::cmp_cells {typical slow}]
    # 10 x abstol x 0.20 V = 2e-17 W
    dict set t eflab__inv_1,typical leak_avg_w 1.99e-17
    dict set t eflab__inv_1,typical leak_in0_w 2.01e-17
    dict set t eflab__inv_1,typical leak_in1_w 1e-12
    set md [cmp::report_md $t $::cmp_cells {typical slow} [dict create extraction E bench B notes {} unmet U]]
    regexp -line {^\| eflab__inv_1 \| typical .*$} $md row
    list [regexp {19.9 aW\u00b9 \(20.1 aW / 1 pW\)} $row]
} -result {1}
test compare.eflab__inv_1/eng-format {engineering format of the report} -body {
    list [cmp::eng 1.695e-4 s] [cmp::eng -1.5685e-05 s] [cmp::eng 3.13e-16 J] [cmp::eng noswing s] [cmp::eng 522.0 Hz]
} -result {{169.5 us} {-15.69 us} {313 aJ} {no swing} {522 Hz}}

# ------------------------------------------------------------ driver

test compare.eflab__inv_1/driver-no-pdk-root-fails {the driver fails with a clear message, and writes unmet, when PDK_ROOT is unset} -body {
    set d [::eflab::test::scratch compare/nopdk]
    lassign [run_driver [file join $::cmp_dir compare.tcl] [list PDK_ROOT "" EFLAB_BUILD $d CMP_REPORT [file join $d c.md]]] rc out
    list $rc [regexp {PDK_ROOT is not set} $out] [::eflab::test::readfile [file join $d results compare.tsv]] [file exists [file join $d c.md]]
} -result [list 1 1 "compare.eflab__inv_1\tunmet\tcompare failed: PDK_ROOT is not set\n" 0]
test compare.eflab__inv_1/driver-wrong-kit-fails {a PDK_ROOT without the sky130A kit fails} -body {
    set d [::eflab::test::scratch compare/nokit]
    file mkdir [file join $d nokit]
    lassign [run_driver [file join $::cmp_dir compare.tcl] [list PDK_ROOT [file join $d nokit] EFLAB_BUILD $d CMP_REPORT [file join $d c.md]]] rc out
    list $rc [regexp {missing kit file} $out] [regexp {^compare.eflab__inv_1\tunmet\t} [::eflab::test::readfile [file join $d results compare.tsv]]]
} -result {1 1 1}
test compare.eflab__inv_1/driver-failed-measure-fails {a deck whose tpHL trigger is never crossed (patched copy of compare/lib.tcl) fails the comparison, no report written} -body {
    set d [::eflab::test::scratch compare/failedmeasure]
    set src [file join $d tree compare]
    file mkdir $src [file join $d tree labs inv]
    foreach f {compare.tcl extract.tcl} { file copy [file join $::cmp_dir $f] $src }
    ::eflab::test::patched_copy [file join $::cmp_dir lib.tcl] [file join $::cmp_case tphl-never-crosses.patch] $src
    file copy [file join $::eflab::test::root [lindex [dict get $::cmp::settings pair] 1]] [file join $d tree labs inv]
    lassign [run_driver [file join $src compare.tcl] [list EFLAB_BUILD [file join $d build] CMP_REPORT [file join $d c.md]]] rc out
    list $rc [regexp {measure tphl failed} $out] [file exists [file join $d c.md]] \
         [regexp {^compare.eflab__inv_1\tunmet\tcompare failed: .*measure tphl failed} [::eflab::test::readfile [file join $d build results compare.tsv]]]
} -result {1 1 0 1}

# A report without its "commit:" line (the one line that differs between the tree that made the
# committed report and the tree that runs the test).
proc no_commit_line {s} { regsub -all -line {^commit: .*$} $s {} }
test compare.eflab__inv_1/full-run-matches-report {a full run: table of both cells at both corners, the row left unmet, report equal to reports/compare.md} -body {
    set d [::eflab::test::scratch compare/full]
    lassign [run_driver [file join $::cmp_dir compare.tcl] [list EFLAB_BUILD $d CMP_REPORT [file join $d compare.md]]] rc out
    if {$rc} { error "compare run failed: $out" }
    set t [cmp::read_tsv [::eflab::test::readfile [file join $d compare compare.tsv]] $::cmp_cells {typical slow}]
    set res [::eflab::test::readfile [file join $d results compare.tsv]]
    set committed [file join $::eflab::test::root reports compare.md]
    list [dict size $t] [regexp {^compare.eflab__inv_1\tunmet\t0.20 V tt 25 C and ss -40 C done} $res] \
         [llength [split [string trim $res] \n]] \
         [expr {[file exists $committed] && [no_commit_line [::eflab::test::readfile $committed]] eq [no_commit_line [::eflab::test::readfile [file join $d compare.md]]]}]
} -result {4 1 1 1}
test compare.eflab__inv_1/report-names-a-commit {the committed report names the commit of the tree that made it} -body {
    regexp -line {^commit: [0-9a-f]{7,}$} [::eflab::test::readfile [file join $::eflab::test::root reports compare.md]]
} -result 1

cleanupTests
