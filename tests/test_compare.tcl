source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Tests of the kit comparison of the inverter (EFLAB specification, §6.3; every supply of §4.1 at
# every corner of §4.2; the figure of §6.4(b); the simulator resolution of §4.4):
# compare/lib.tcl procs on small inputs (tests/cases/compare/: ngspice
# outputs of the bench's own runs and variants of them made by hand, and tables), Magic runs of
# compare/extract.tcl with a kit cell the kit lacks, fast fault runs of compare/compare.tcl (two
# with a patched copy: a measure that cannot find its crossing, and options that do not resolve
# a leakage current; each stops at its first failed run), and the outputs of this run's
# `make compare` (build/compare/; the tests do not run it again) checked against the committed
# reports/compare.md.  The bench library's procs (simulator options, parser, resolution check) are
# tested in tests/test_benchlib.tcl; here in the comparison's use.

set ::cmp_dir  [file join $::eflab::test::root compare]
set ::cmp_case [file join $::eflab::test::cases compare]
set ::cmp_build [file join $::eflab::test::build compare]
source [file join $::cmp_dir lib.tcl]

proc case {name} { ::eflab::test::readfile [file join $::cmp_case $name] }
proc probe_expect {} { lindex [cmp::fo4_deck [test_cfg dc 1 probe 1]] 1 }
proc final_expect {} { lindex [cmp::fo4_deck [test_cfg dc 0 probe 0]] 1 }
proc test_cfg {args} {
    dict merge [dict create cell sky130_fd_sc_hd__inv_1 ports {A VGND VNB VPB VPWR Y} lib LIB \
        process tt temp 25 vdd 0.20 options [::eflab::simopts::options typical tran] \
        dc_option [::eflab::simopts::option_line typical dc] tran_option [::eflab::simopts::option_line typical tran] \
        fanout 4 netlist NET h 1e-3 tr 1e-6 tstep 1e-6] $args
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
# A copy of the comparison's sources in D/tree (compare/, the bench library bench/lib/, the lab's
# .mag) with D/shared standing for ../shared; returns the tree's compare folder.
proc copy_tree {d} {
    set src [file join $d tree compare]
    file mkdir $src [file join $d tree bench lib] [file join $d tree labs inv] [file join $d tree template]
    foreach f {compare.tcl extract.tcl lib.tcl} { file copy [file join $::cmp_dir $f] $src }
    foreach f [glob -directory [file join $::eflab::test::root bench lib] *.tcl] { file copy $f [file join $d tree bench lib] }
    file copy [file join $::eflab::test::root template spec.tcl] [file join $d tree template]
    file copy [file join $::eflab::test::root [lindex [dict get $::cmp::settings pair] 1]] [file join $d tree labs inv]
    file link -symbolic [file join $d shared] $::eflab::test::shared
    return $src
}

# ------------------------------------------------------------ settings against the spec

test compare.eflab__inv_1/settings-match-spec {supplies, design supply, corners, fan-out, ring stages, kit pair and figure limits as the specification} -body {
    set s $::cmp::settings
    set r {}
    lappend r [expr {[dict get $s supplies] eq [::eflab::test::spec 4.1.supplies_v]}]
    lappend r [expr {[dict get $s design_vdd] == [::eflab::test::spec 4.1.design_supply_v]}]
    lappend r [expr {[dict get $s corners] eq [::eflab::test::spec 4.2.corners]}]
    lappend r [expr {[dict get $s fanout] == [::eflab::test::spec 6.3.fanout]}]
    lappend r [expr {[dict get $s stages] == [::eflab::test::spec 9.1.ring_stages]}]
    lassign [dict get $s pair] e mag k
    lappend r [expr {$e eq [dict get [::eflab::test::spec 6.1.labs] inv]}]
    lappend r [expr {[dict get [::eflab::test::spec 6.3.kit_pairs] $e] eq $k}]
    lappend r [file exists [file join $::eflab::test::root $mag]]
    lappend r [expr {[dict get $s edp_ratio_max] == [::eflab::test::spec 6.4.edp_ratio_max]}]
    lappend r [expr {[dict get $s area_ratio_max] == [::eflab::test::spec 6.4.area_ratio_max]}]
    lappend r [expr {[dict get $s current_factor] == [::eflab::test::spec 4.4.abstol_below_current]}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

# ------------------------------------------------------------ simulator options (bench/lib/simopts.tcl)

test compare.eflab__inv_1/simopts-every-corner {options for every corner of the specification, both analyses; gmin at most the specification's limit and gmin x the largest supply at most the analysis's abstol} -body {
    set r {}
    set vmax [tcl::mathfunc::max {*}[::eflab::test::spec 4.1.supplies_v]]
    foreach c [dict keys [::eflab::test::spec 4.2.corners]] {
        foreach an {dc tran} {
            set gm [::eflab::simopts::gmin $c $an]; set ab [::eflab::simopts::abstol $c $an]
            lappend r [expr {$gm <= [::eflab::test::spec 4.4.max_gmin_s] && $gm * $vmax <= $ab}]
        }
        lappend r [expr {[::eflab::simopts::abstol $c dc] <= [::eflab::simopts::abstol $c tran]}]
    }
    list [lsort [::eflab::simopts::corners]] [lsort [dict keys [::eflab::test::spec 4.2.corners]]] $r
} -result {{fast slow typical} {fast slow typical} {1 1 1 1 1 1 1 1 1}}
# ------------------------------------------------------------ netlist

test compare.eflab__inv_1/probe-short-limits {a probe is too short when a delay measure failed or the half-period is below 20 x the larger delay (either edge); not for a cell with no swing} -body {
    set m [dict create tplh 1e-3 tphl 2e-3]
    list [::cmp::probe_short $m 1 0.0401 20] [::cmp::probe_short $m 1 0.0399 20] \
         [::cmp::probe_short [dict create tplh 2e-3 tphl 1e-3] 1 0.0399 20] \
         [::cmp::probe_short [dict create tplh -2e-3 tphl 1e-3] 1 0.0399 20] \
         [::cmp::probe_short [dict create tplh failed tphl 1e-3] 1 1e3 20] \
         [::cmp::probe_short [dict create tplh 1e-3 tphl failed] 1 1e3 20] \
         [::cmp::probe_short [dict create tphl 1e-3] 1 1e3 20] \
         [::cmp::probe_short [dict create tplh failed tphl failed] 0 1e-6 20]
} -result {0 1 1 1 1 1 1 0}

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

test compare.eflab__inv_1/fo4-deck {FO4 deck: corner, options of both analyses, driver + 3 side loads, DUT on its own supply, 4 loads, leakage copy, currents and charge on the ground side, ports in .subckt order} -body {
    lassign [cmp::fo4_deck [test_cfg dc 1 probe 0]] deck expect
    set lines [split $deck \n]
    set r {}
    foreach want {
        {.lib LIB tt} {.temp 25} {.options gmin=1e-19 abstol=1e-18 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear}
        {.include NET} {vdut vdut 0 0.2} {vlk vlk 0 0.2} {vdutg gdut 0 0} {vlkg glk 0 0}
        {vin in 0 pulse(0 0.2 0.001 1e-06 1e-06 0.000999 0.002)}
        {xdrv in 0 0 vdd vdd a sky130_fd_sc_hd__inv_1}
        {xs3 a 0 0 vdd vdd s3 sky130_fd_sc_hd__inv_1}
        {xdut a gdut gdut vdut vdut y sky130_fd_sc_hd__inv_1}
        {xl4 y 0 0 vdd vdd o4 sky130_fd_sc_hd__inv_1}
        {xlk in glk glk vlk vlk ylk sky130_fd_sc_hd__inv_1}
        {dc vin 0 0.2 0.2} {tran 1e-06 0.004}
        {meas dc lk0 find i(vlkg) at=0} {meas dc fi1 find i(vdutg) at=0.2}
        {meas tran tphl trig v(a) val=0.1 rise=1 td=0.002 targ v(y) val=0.1 fall=1 td=0.002}
        {meas tran tplh trig v(a) val=0.1 fall=1 td=0.003 targ v(y) val=0.1 rise=1 td=0.003}
        {meas tran q integ i(vdutg) from=0.00199 to=0.00399}
        {meas tran si3 find i(vdutg) at=0.00299}
    } { lappend r [expr {$want in $lines}] }
    # the DC sweep runs with the dc options, the transient with the tran options
    set idc [lsearch -exact $lines {dc vin 0 0.2 0.2}]; set itr [lsearch -exact $lines {tran 1e-06 0.004}]
    lappend r [lindex $lines [expr {$idc - 1}]] [lindex $lines [expr {$itr - 1}]]
    lappend r [llength [lsearch -all -regexp $lines {^xs\d }]] [llength [lsearch -all -regexp $lines {^xl\d }]]
    lappend r [llength [lsearch -all -regexp $lines {^x\S+ .* vdut vdut }]]
    lappend r $expect
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 {option gmin=1e-21 abstol=1e-20} {option gmin=1e-19 abstol=1e-18} 3 4 1 {lk0 lk1 yk0 yk1 fi0 fi1 fy0 fy1 tphl tplh q sy2 si2 sy3 si3 sy4 si4}}
test compare.eflab__inv_1/fo4-deck-edge-within-half {an edge time not shorter than the half-period is refused} -body {
    list [catch {cmp::fo4_deck [test_cfg dc 0 h 1e-3 tr 1e-3]} m] $m [catch {cmp::fo4_deck [test_cfg dc 0 h 1e-3 tr 0]}] \
         [catch {cmp::fo4_deck [test_cfg dc 0 h 1e-3 tr 0.999e-3]}]
} -result {1 {FO4 deck: edge time 1e-3 not within the half-period 1e-3} 1 0}

test compare.eflab__inv_1/ring-deck {ring deck: 29 stages closing on r0, alternating initial condition, crossings 3 and 11, stop at crossing 11, charge (on the ground side) and swing between them} -body {
    lassign [cmp::ring_deck [test_cfg stages 29 tstep 1e-6 tstop 1e-2 rise_a 3 rise_b 11]] deck expect
    set lines [split $deck \n]
    set r [llength [lsearch -all -regexp $lines {^xr\d+ }]]
    lappend r [expr {"xr28 r28 gr gr vdd vdd r0 sky130_fd_sc_hd__inv_1" in $lines}]
    lappend r [expr {"xr0 r0 gr gr vdd vdd r1 sky130_fd_sc_hd__inv_1" in $lines}]
    set ic [lsearch -inline -regexp $lines {^\.ic }]
    lappend r [regexp { v\(r0\)=0\.2 v\(r1\)=0 } $ic] [regexp { v\(r28\)=0\.2$} $ic]
    foreach want {{.options autostop} {.meas tran tend when v(r0)=0.1 rise=11} {vdd vdd 0 0.2} {vgr gr 0 0} {tran 1e-06 0.01}
        {meas tran ta when v(r0)=0.1 rise=3} {meas tran tb when v(r0)=0.1 rise=11}
        {meas tran qr integ i(vgr) from=$&ta to=$&tb} {meas tran rmin min v(r0) from=$&ta to=$&tb} quit} {
        lappend r [expr {$want in $lines}]
    }
    lappend r $expect
} -result {29 1 1 1 1 1 1 1 1 1 1 1 1 1 1 {ta tb qr rmax rmin}}
test compare.eflab__inv_1/ring-even-stages-fails {an even ring (no oscillation) is refused} -body {
    cmp::ring_deck [test_cfg stages 28 tstep 1e-6 tstop 1e-2 rise_a 3 rise_b 11]
} -returnCodes error -match glob -result {ring needs an odd number*}

# ------------------------------------------------------------ parser

test compare.eflab__inv_1/parse-good {outputs of the bench's own runs parse, every measure a number (the ring's autostop and its netlist measure included)} -body {
    set p [cmp::parse [case probe-good.out] [probe_expect]]
    set f [cmp::parse [case fo4-good.out] [final_expect]]
    set g [cmp::parse [case ring-good.out] {ta tb qr rmax rmin}]
    list [dict size $p] [dict get $p yk0] [dict get $p lk0] [dict size $f] [dict get $f q] [dict get $g ta] [dict get $g qr] [dict get $g tend]
} -result {10 0.1999884 5.971119e-14 9 7.73699e-15 0.00374832 5.56781e-13 0.0157017}
test compare.eflab__inv_1/parse-ring-not-ended {a ring that did not reach its last crossing: that crossing and the measures between the crossings are marked failed} -body {
    set g [cmp::parse [case ring-noend.out] {ta tb qr rmax rmin}]
    list [dict get $g ta] [dict get $g tb] [dict get $g qr] [dict get $g rmax] [dict get $g tend]
} -result {0.003748331 failed failed failed failed}
test compare.eflab__inv_1/parse-missing-variable-without-failed-measure-fails {ngspice's "no such variable" for a measure that did not fail is a fault} -body {
    cmp::parse [string map {{Error: measure  tb  when(WHEN) : out of interval} {}} [case ring-noend.out]] {ta}
} -returnCodes error -match glob -result {*Error: &tb: no such variable. (measure tb did not fail)}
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
    missing-value.out {ngspice printed no value for q}
    nan.out           {ngspice reported a fault at line *nan}
    error.out         {ngspice reported a fault*no such vector*}
    duplicate.out     {*sy2 printed twice}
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
    foreach {y i} {0.1979 1e-13  0.1981 1e-13  0.2019 1e-13  0.2021 1e-13
                   0.2 1.0500e-13  0.2 1.0502e-13  0.2 0.9500e-13  0.2 0.9498e-13} {
        lappend r [cmp::settled $y 0.2 $i 1e-13 0.2 1e-17]
    }
    lappend r [cmp::settled 0 0 0.99e-17 0 0.2 1e-17] [cmp::settled 0 0 1.01e-17 0 0.2 1e-17]
} -result {0 1 1 0 1 0 1 0 1 0}
test compare.eflab__inv_1/unsettled-names-the-half {an end of a half-period off its DC level is named} -body {
    set pm [dict create fy0 0 fy1 0.2 fi0 1e-12 fi1 1e-13]
    set ok [dict create sy2 0.2 si2 1e-13 sy3 0 si3 1e-12 sy4 0.2 si4 1e-13]
    list [cmp::unsettled $pm $ok 0.2 1e-18] [cmp::unsettled $pm [dict set ok si3 2e-12] 0.2 1e-18] \
         [cmp::unsettled $pm [dict set ok sy4 0.19] 0.2 1e-18]
} -result {{} 3h {3h 4h}}
test compare.eflab__inv_1/half-period-larger-delay-both-orders {the half-period follows the larger |delay| whichever edge it is} -body {
    lmap x [list [cmp::half_period 20 1e-4 3e-4] [cmp::half_period 20 3e-4 1e-4] [cmp::half_period 20 -5e-4 1e-4] [cmp::half_period 20 1e-4 -5e-4]] { format %.6g $x }
} -result {0.006 0.006 0.01 0.01}
test compare.eflab__inv_1/half-period-noswing-fails {a half-period from a missing delay is refused} -body {
    cmp::half_period 20 noswing 1e-4
} -returnCodes error -match glob -result {non-numeric*}
test compare.eflab__inv_1/edge-time-larger-delay-both-orders {the source edge follows the larger |delay| whichever edge it is} -body {
    lmap x [list [cmp::edge_time 50 1e-4 3e-4] [cmp::edge_time 50 3e-4 1e-4] [cmp::edge_time 50 -5e-4 1e-4] [cmp::edge_time 50 1e-4 -5e-4]] { format %.6g $x }
} -result {6e-06 6e-06 1e-05 1e-05}
test compare.eflab__inv_1/delays-agree-limits {the delays that set a run agree with its own: just inside and just outside 10 %, each side, both edges} -body {
    set r {}
    foreach {old new} {{1.099e-4 1e-5} {1e-4 1e-5}  {1.101e-4 1e-5} {1e-4 1e-5}  {0.901e-4 1e-5} {1e-4 1e-5}  {0.899e-4 1e-5} {1e-4 1e-5}
                       {1e-5 1.099e-4} {1e-5 1e-4}  {1e-5 1.101e-4} {1e-5 1e-4}} {
        lappend r [cmp::delays_agree $old $new 0.10]
    }
    set r
} -result {1 0 1 0 1 0}
test compare.eflab__inv_1/energies {energy per transition = VDD x cycle charge / 2; dynamic less the DC current over each half} -body {
    lassign [cmp::energies [dict create fi0 1e-14 fi1 3e-14] [dict create q 1e-14] 0.2 0.1] ec ed
    list [format %.4g $ec] [format %.4g $ed]
} -result {1e-15 6e-16}
test compare.eflab__inv_1/leakage {leakage power at both input states and the average} -body {
    lmap v [cmp::leakage [dict create lk0 1e-12 lk1 3e-12] 0.2] { format %.4g $v }
} -result {2e-13 6e-13 4e-13}
test compare.eflab__inv_1/ring-frequency {8 periods between crossings 3 and 11; crossings out of order refused} -body {
    list [cmp::ring_freq [dict create ta 1.0 tb 5.0] 3 11] [catch {cmp::ring_freq [dict create ta 5.0 tb 1.0] 3 11}]
} -result {2.0 1}
test compare.eflab__inv_1/ring-energy {ring energy per cycle = VDD x supply charge over the counted periods / their number; mean current; a charge that is not drawn is refused} -body {
    lassign [cmp::ring_energy [dict create ta 1.0 tb 5.0 qr 8e-14] 0.2 3 11] e i
    list [format %.4g $e] [format %.4g $i] [catch {cmp::ring_energy [dict create ta 1.0 tb 5.0 qr -8e-14] 0.2 3 11} m] $m \
         [catch {cmp::ring_energy [dict create ta 1.0 tb 5.0 qr failed] 0.2 3 11}]
} -result {2e-15 2e-14 1 {ring supply charge -8e-14 C over periods 3..11 is not positive} 1}

# ------------------------------------------------------------ simulator resolution (§4.4)

# The resolution check itself (::eflab::simopts::resolution_faults, imported here as
# cmp::resolution_faults) is tested in tests/test_benchlib.tcl (sim.accuracy/resolution-*): each
# limit on both sides, the sign, and currents it cannot judge.
test compare.eflab__inv_1/resolution-row-currents {the currents of a row: both leakage currents; with swing also the DUT's DC currents and the mean currents of the cycle and the ring} -body {
    set pm [dict create lk0 1e-15 lk1 2e-15 fi0 3e-15 fi1 4e-15]
    list [lmap c [cmp::row_currents $pm 0 "" ""] {lindex $c 0}] [lmap c [cmp::row_currents $pm 1 5e-14 6e-14] {list [lindex $c 0] [lindex $c 2] [lindex $c 3]}]
} -result {{leak_in0_w leak_in1_w} {{leak_in0_w 1e-15 dc} {leak_in1_w 2e-15 dc} {e_cycle_j 3e-15 dc} {e_cycle_j 4e-15 dc} {e_cycle_j 5e-14 tran} {ring_e_cycle_j 6e-14 tran}}}
test compare.eflab__inv_1/resolution-nearest-both-orders {the current reported nearest its limit is the smallest current / abstol, in either order, across analyses} -body {
    set ab [dict create dc 1e-23 tran 1e-19]
    set a {leak "a" 1e-20 dc}; set b {ring "b" 5e-18 tran}
    lmap l [list [cmp::smallest_current [list $a $b] $ab] [cmp::smallest_current [list $b $a] $ab]] {
        lassign $l i x of; list $i [format %.4g $x] $of
    }
} -result {{5e-18 50 {ring: b (tran)}} {5e-18 50 {ring: b (tran)}}}

# ------------------------------------------------------------ accuracy (§4.4): the tightened runs

# Two rows at the slow corner (a cell with swing, one without) and the tightened figures of each,
# each the row's value times the factor given (1.0 unless named).
proc acc_rows {} {
    set a [dict create cell e corner slow vdd_v 0.20 leak_in0_w 1e-17 leak_in1_w 2e-17 tplh_s 1e-3 tphl_s 2e-3 \
        e_cycle_j 1e-15 e_dyn_j 1e-18 ring_f_hz 10.0 ring_e_cycle_j 2e-15]
    set b [dict create cell k corner slow vdd_v 0.20 leak_in0_w 3e-18 leak_in1_w 4e-21 tplh_s noswing tphl_s noswing \
        e_cycle_j noswing e_dyn_j noswing ring_f_hz noswing ring_e_cycle_j noswing]
    dict create e,slow,0.20 $a k,slow,0.20 $b
}
proc acc_tight {rows args} {
    set t [dict create]
    dict for {key r} $rows {
        dict for {c v} $r {
            if {$c ni $::cmp::accuracy_columns || $v eq "noswing"} continue
            set f [expr {[dict exists $args $key,$c] ? [dict get $args $key,$c] : 1.0}]
            dict set t $key $c [expr {$v * $f}]
        }
    }
    return $t
}
test sim.accuracy/compare-all-within {every figure of the table re-run, none moved: met; figures without swing are not re-run} -body {
    set rows [acc_rows]
    lassign [cmp::accuracy $rows [acc_tight $rows] 0.01] ok det out
    list $ok [llength $out] [string match "10 figures of the table (leak_in0_w, *) re-run with gmin, abstol, chgtol and vntol of both analyses tightened 10-fold: worst change *" $det]
} -result {1 10 1}
foreach {name key f want} {
    delay-up-inside   e,slow,0.20,tphl_s 1.0099 1   delay-up-past   e,slow,0.20,tphl_s 1.0101 0
    ring-down-inside  e,slow,0.20,ring_f_hz 0.9901 1  ring-down-past  e,slow,0.20,ring_f_hz 0.9899 0
    leak-up-past      k,slow,0.20,leak_in0_w 1.0101 0
} {
    test sim.accuracy/compare-$name "a tightened $key of x $f: [expr {$want ? "met" : "unmet, naming it"}]" -body {
        set rows [acc_rows]
        lassign [cmp::accuracy $rows [acc_tight $rows $key $f] 0.01] ok det
        list $ok [expr {$want || [string match "*[join [lrange [split $key ,] 0 2] ,] [lindex [split $key ,] 3] moved *" $det]}]
    } -result [list $want 1]
}
test sim.accuracy/compare-near-zero-against-the-column {a figure at most 1 % of its column's largest value at the corner (leak_in1_w 4e-21 against 2e-17) is judged against 1 % of that value: moved 100 % of itself, met; moved 1.01 % of the column's largest, unmet} -body {
    set rows [acc_rows]
    lassign [cmp::accuracy $rows [acc_tight $rows k,slow,0.20,leak_in1_w 2.0] 0.01] ok1
    lassign [cmp::accuracy $rows [dict set t [acc_tight $rows] k,slow,0.20 leak_in1_w [expr {4e-21 + 0.0101 * 2e-17}]] 0.01] ok2
    list $ok1 $ok2
} -result {1 0}
test sim.accuracy/compare-missing-or-failed-run {a row whose tightened runs could not be made, or that lacks a figure, is unmet, naming it; no table at all is unmet} -body {
    set rows [acc_rows]
    set t [acc_tight $rows]
    lassign [cmp::accuracy $rows [dict set t k,slow,0.20 [dict create error "Timestep too small"]] 0.01] ok1 d1
    set t [acc_tight $rows]
    lassign [cmp::accuracy $rows [dict unset t e,slow,0.20 leak_in0_w] 0.01] ok2 d2
    lassign [cmp::accuracy $rows [dict create] 0.01] ok3 d3
    lassign [cmp::accuracy [dict create] [dict create] 0.01] ok4 d4
    list $ok1 [string match "*k,slow,0.20: the run with tightened options could not be made: Timestep too small*" $d1] \
         $ok2 [string match "*e,slow,0.20: no tightened leak_in0_w*" $d2] $ok3 $ok4 $d4
} -result {0 1 0 1 0 0 {no figure was re-run}}
test sim.accuracy/compare-worst-both-orders {the worst change is named whichever row holds it} -body {
    set rows [acc_rows]
    lassign [cmp::accuracy $rows [acc_tight $rows e,slow,0.20,tplh_s 1.005 k,slow,0.20,leak_in0_w 1.002] 0.01] ok1 d1
    lassign [cmp::accuracy $rows [acc_tight $rows e,slow,0.20,tplh_s 1.002 k,slow,0.20,leak_in0_w 1.005] 0.01] ok2 d2
    list [string match "*worst change e,slow,0.20 tplh_s: *" $d1] [string match "*worst change k,slow,0.20 leak_in0_w: *" $d2]
} -result {1 1}

# ------------------------------------------------------------ figure §6.4(b)

# Rows whose EDP ratio and area ratio (eflab / kit) are ER and AR.
proc edp_rows {er ar} {
    set k [dict create tplh_s 1e-3 tphl_s 3e-3 e_cycle_j 1e-15 e_dyn_j 5e-16 area_um2 3.7536]
    set e [dict create tplh_s 1e-5 tphl_s 3e-5 e_cycle_j [expr {$er * 1e-13}] e_dyn_j 5e-16 area_um2 [expr {$ar * 3.7536}]]
    list $e $k
}
proc edp {e k} { cmp::edp_judge $e $k [::eflab::test::spec 6.4.edp_ratio_max] [::eflab::test::spec 6.4.area_ratio_max] }
test compare.eflab__inv_1/edp-limits {each term just past its limit on each side, with the other term passing; both failing} -body {
    set em [::eflab::test::spec 6.4.edp_ratio_max]; set am [::eflab::test::spec 6.4.area_ratio_max]
    set r {}
    foreach {er ar} [list [expr {$em * 0.99}] [expr {$am * 0.99}]  [expr {$em * 1.01}] [expr {$am * 0.99}] \
                          [expr {$em * 0.99}] [expr {$am * 1.01}]  [expr {$em * 1.01}] [expr {$am * 1.01}]] {
        lassign [edp {*}[edp_rows $er $ar]] st det ratio aratio
        lappend r [list $st [format %.4g $ratio] [format %.4g $aratio]]
    }
    set r
} -result {{met 0.0099 1.98} {unmet 0.0101 1.98} {unmet 0.0099 2.02} {unmet 0.0101 2.02}}
test compare.eflab__inv_1/edp-limits-spec-values {the limits used are the specification's 1/100 and 2: EDP ratio 0.0101 / 0.0099, area ratio 2.01 / 1.99} -body {
    set r {}
    foreach {er ar} {0.0099 1.99  0.0101 1.99  0.0099 2.01  0.0101 2.01} {
        lappend r [lindex [edp {*}[edp_rows $er $ar]] 0]
    }
    set r
} -result {met unmet unmet unmet}
test compare.eflab__inv_1/edp-swapped-cells {eflab and kit exchanged: the verdict changes} -body {
    lassign [edp_rows 0.0099 1.99] e k
    list [lindex [edp $e $k] 0] [lindex [edp $k $e] 0] [format %.4g [lindex [edp $k $e] 2]]
} -result {met unmet 101}
test compare.eflab__inv_1/edp-detail {the detail gives the measured ratios, the limits and the ratio with the dynamic energy} -body {
    lindex [edp {*}[edp_rows 0.0099 1.99]] 1
} -result {EDP ratio 0.0099 (limit 0.01; mean FO4 delay x energy per transition: 2e-05 s x 9.9e-16 J = 1.98e-20 Js against 0.002 s x 1e-15 J = 2e-18 Js); with the dynamic energy the ratio is 0.01; area ratio 1.99 (limit 2: 7.47 um2 against 3.754 um2)}
test compare.eflab__inv_1/edp-cannot-judge {a missing, no-swing, non-numeric or negative input cannot be judged: unmet, saying why} -body {
    lassign [edp_rows 0.0099 1.99] e k
    set r {}
    foreach {who key val} {e tplh_s -1e-5  k tphl_s noswing  e e_cycle_j failed  k area_um2 0  e e_dyn_j noswing} {
        set ee $e; set kk $k
        if {$who eq "e"} { dict set ee $key $val } else { dict set kk $key $val }
        lassign [edp $ee $kk] st det ratio
        lappend r [list $st $det $ratio]
    }
    lappend r [lrange [edp [dict remove $e tphl_s] $k] 0 1]
} -result {{unmet {not judged: eflab tplh_s -1e-05 not positive} {}} {unmet {not judged: kit tphl_s: no swing} {}} {unmet {not judged: eflab e_cycle_j not a number ('failed')} {}} {unmet {not judged: kit area_um2 0 not positive} {}} {unmet {not judged: eflab e_dyn_j: no swing} {}} {unmet {not judged: eflab tphl_s missing}}}

test compare.eflab__inv_1/area-from-bbox-and-lef {area from FIXED_BBOX; the kit's LEF SIZE read; a .mag without FIXED_BBOX refused} -body {
    set m "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring FIXED_BBOX 0 0 276 544\n<< end >>\n"
    set lef "MACRO x_1\n  CLASS CORE ;\n  SIZE  1.380 BY  2.720 ;\nEND x_1\n"
    list [cmp::mag_bbox_um $m] [cmp::lef_size_um $lef x_1] [catch {cmp::mag_bbox_um [string map {FIXED_BBOX OTHER} $m]}] \
         [catch {cmp::lef_size_um $lef y_1}]
} -result {{1.380 2.720} {1.380 2.720} 1 1}

# ------------------------------------------------------------ table and report

set ::cmp_cells {eflab__inv_1 sky130_fd_sc_hd__inv_1}
set ::cmp_corners [dict keys [::eflab::test::spec 4.2.corners]]
set ::cmp_supplies [::eflab::test::spec 4.1.supplies_v]
test compare.eflab__inv_1/table-good {the table of a run parses, every cell at every corner and supply} -body {
    set t [cmp::read_tsv [case table-good.tsv] $::cmp_cells $::cmp_corners $::cmp_supplies]
    list [dict size $t] [dict get $t sky130_fd_sc_hd__inv_1,slow,0.20 tplh_s] [dict get $t eflab__inv_1,fast,0.60 vdd_v]
} -result {18 noswing 0.60}
foreach {name msg} {
    table-missing-figure.tsv  {non-numeric value '' for tphl_s*}
    table-noswing-leak.tsv    {non-numeric value 'noswing' for leak_in0_w*}
    table-garbled-figure.tsv  {non-numeric value '5.2x1' for ring_f_hz*}
    table-missing-row.tsv     {compare table lacks eflab__inv_1 at slow, 0.20 V}
    table-short-line.tsv      {*28 fields, expected 29}
    table-bad-header.tsv      {compare table header is not*}
    table-duplicate-row.tsv   {*eflab__inv_1,typical,0.20 twice}
    table-empty-imin-of.tsv   {compare table line 6: empty imin_of}
} {
    test compare.eflab__inv_1/report-parser-refuses-$name "the report parser rejects $name" -body {
        cmp::read_tsv [case $name] $::cmp_cells $::cmp_corners $::cmp_supplies
    } -returnCodes error -match glob -result $msg
}
test compare.eflab__inv_1/table-lacks-a-supply {a table without one of the specification's supplies is refused} -body {
    cmp::read_tsv [case table-good.tsv] $::cmp_cells $::cmp_corners [concat $::cmp_supplies 0.30]
} -returnCodes error -result {compare table lacks eflab__inv_1 at typical, 0.30 V}
proc report_of {t} {
    cmp::report_md $t $::cmp_cells $::cmp_corners $::cmp_supplies \
        [dict create extraction E bench B notes {N1} figure {figure.edp.x unmet FD} row {compare.x met RD}]
}
test compare.eflab__inv_1/report-md {report: command, commit line, a row per cell, supply and corner, no-swing rows, figure and row lines, notes} -body {
    set md [report_of [cmp::read_tsv [case table-good.tsv] $::cmp_cells $::cmp_corners $::cmp_supplies]]
    list [regexp {`make compare`} $md] [regexp -line {^commit: ([0-9a-f]{7,}( with uncommitted changes)?|not a git checkout)$} $md] \
         [regexp -all -line {^\| (eflab__inv_1|sky130_fd_sc_hd__inv_1) \| (typical|slow|fast) \([a-z]+ -?\d+ C\) \| 0\.[246]0 V \|} $md] \
         [regexp {\| sky130_fd_sc_hd__inv_1 \| slow \(ss -40 C\) \| 0.20 V \|[^\n]*\| no swing \| no swing \|} $md] \
         [regexp -line {^Figure of EFLAB specification §6.4\(b\), `figure.edp.x`: \*\*unmet\*\*. FD$} $md] \
         [regexp -line {^Row `compare.x`: \*\*met\*\*. RD$} $md] [regexp -line {^- N1$} $md]
} -result {1 1 18 1 1 1 1}
test compare.eflab__inv_1/report-states-options-per-corner {the report gives each corner's dc and tran options and the current nearest its limit} -body {
    set md [report_of [cmp::read_tsv [case table-good.tsv] $::cmp_cells $::cmp_corners $::cmp_supplies]]
    set r {}
    foreach c $::cmp_corners {
        set re "^\\| $c \\(\[^)\]*\\) \\| [string map {. \\.} [::eflab::simopts::options $c dc]] \\| [string map {. \\.} [::eflab::simopts::options $c tran]] \\| .* \\| \[0-9.e+\]+ \\|$"
        lappend r [regexp -line $re $md]
    }
    regexp -line {^\| slow \(ss -40 C\) \|.*\| (\S+ \S+) \(([^,]+), ([0-9.]+ V), ([^|]*)\) \| (\S+) \|$} $md -> i c v of x
    lappend r $i $c $v $of $x
} -result {1 1 1 {17.27 zA} sky130_fd_sc_hd__inv_1 {0.20 V} {leak_in1_w: leakage copy supply current, input high (dc)} 1727}
test compare.eflab__inv_1/report-nearest-current-both-orders {the current reported nearest its limit at a corner is the smallest ratio, whichever cell and supply has it} -body {
    set t [cmp::read_tsv [case table-good.tsv] $::cmp_cells $::cmp_corners $::cmp_supplies]
    set r {}
    foreach {a b} {eflab__inv_1,fast,0.20 sky130_fd_sc_hd__inv_1,fast,0.60  sky130_fd_sc_hd__inv_1,fast,0.60 eflab__inv_1,fast,0.20} {
        set u $t
        dict set u $a imin_ratio 150; dict set u $a imin_of first
        dict set u $b imin_ratio 120; dict set u $b imin_of second
        regexp -line {^\| fast .*\(([^,]+), [0-9.]+ V, (\S+)\) \| (\S+) \|$} [report_of $u] -> c of x
        lappend r $c $of $x
    }
    set r
} -result {sky130_fd_sc_hd__inv_1 second 120 eflab__inv_1 second 120}
test compare.eflab__inv_1/eng-format {engineering format of the report} -body {
    list [cmp::eng 1.695e-4 s] [cmp::eng -1.5685e-05 s] [cmp::eng 3.13e-16 J] [cmp::eng noswing s] [cmp::eng 522.0 Hz] [cmp::eng 3.454e-21 W]
} -result {{169.5 us} {-15.69 us} {313 aJ} {no swing} {522 Hz} {3.454 zW}}

# ------------------------------------------------------------ kit cell read from the kit

# Run compare/extract.tcl in Magic for WHICH with kit cell KCELL; returns {rc output}.
proc run_extract {d which kcell} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set envs [list CMP_OUT [file join $d out] CMP_WHICH $which CMP_KIT_CELL $kcell \
        CMP_EFLAB_MAG [file join $::eflab::test::root [lindex [dict get $::cmp::settings pair] 1]]]
    set saved {}
    foreach {k v} $envs { lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : {0 {}}}]; set ::env($k) $v }
    set r [::eflab::test::run magic -dnull -noconsole -rcfile $rc [file join $::cmp_dir extract.tcl] </dev/null]
    foreach {k old} $saved { lassign $old had v; if {$had} { set ::env($k) $v } else { unset ::env($k) } }
    return $r
}
test compare.eflab__inv_1/extract-kit-cell-not-in-kit-fails {a kit cell the kit lacks (the made-up name nokit) fails the extraction, naming the file it was looked up in, from the GDS library and from the .mag; the real name extracts} -body {
    set d [::eflab::test::scratch compare/extract-nokit]
    set gds [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    set mag [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag nokit.mag]
    lassign [run_extract $d kit nokit] rc1 out1
    lassign [run_extract $d kitmag nokit] rc2 out2
    set k [lindex [dict get $::cmp::settings pair] 2]
    lassign [run_extract $d kit $k] rc3 out3
    list $rc1 [string match "*compare/extract: cell nokit not found in $gds*" $out1] [file exists [file join $d out kit nokit.spice]] \
         $rc2 [string match "*compare/extract: missing $mag*" $out2] [file exists [file join $d out kitmag nokit.spice]] \
         $rc3 [file exists [file join $d out kit $k.spice]]
} -result {1 1 0 1 1 0 0 1}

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
test compare.eflab__inv_1/driver-failed-measure-fails {a deck whose tpHL trigger is never crossed (patched copy of compare/lib.tcl) fails the comparison once its probe runs are spent, naming the failed measure; no report written} -body {
    set d [::eflab::test::scratch compare/failedmeasure]
    set src [copy_tree $d]
    file delete [file join $src lib.tcl]
    ::eflab::test::patched_copy [file join $::cmp_dir lib.tcl] [file join $::cmp_case tphl-never-crosses.patch] $src
    lassign [run_driver [file join $src compare.tcl] [list EFLAB_BUILD [file join $d build] CMP_REPORT [file join $d c.md]]] rc out
    list $rc [regexp {probe runs up to a half-period of \S+ s did not cover 20.0 x the delays \(tpLH \S+, tpHL failed\)} $out] [file exists [file join $d c.md]] \
         [regexp {^compare.eflab__inv_1\tunmet\tcompare failed: .*did not cover .*tpHL failed} [::eflab::test::readfile [file join $d build results compare.tsv]]]
} -result {1 1 0 1}
test compare.eflab__inv_1/driver-unresolved-current-fails {options whose abstol does not resolve a leakage current (the slow corner's DC abstol raised to 1e-17 A in a copy of bench/lib/simopts.tcl) fail the comparison, naming the figure and the current} -body {
    set d [::eflab::test::scratch compare/unresolved]
    set src [copy_tree $d]
    set f [file join $d tree bench lib simopts.tcl]
    set t [::eflab::test::readfile $f]
    if {![regsub {(\n\s*slow\s+\{dc \{abstol )1e-23 } $t {\11e-17 } u]} { error "simopts.tcl copy not changed" }
    ::eflab::test::writefile $f $u
    lassign [run_driver [file join $src compare.tcl] [list EFLAB_BUILD [file join $d build] CMP_REPORT [file join $d c.md]]] rc out
    list $rc [file exists [file join $d c.md]] \
         [regexp {^compare.eflab__inv_1\tunmet\tcompare failed: simulator resolution: \S+, slow \(ss -40 C\), 0\.[246]0 V: leak_in\d_w rests on leakage copy supply current, input (low|high) = \S+ A, below 100 x abstol \(1e-17 A, dc\)} [::eflab::test::readfile [file join $d build results compare.tsv]]]
} -result {1 0 1}

# ------------------------------------------------------------ this run's `make compare`

# A report without its "commit:" line (the one line that differs between the tree that made the
# committed report and the tree that runs the test).
proc no_commit_line {s} { regsub -all -line {^commit: .*$} $s {} }
test compare.eflab__inv_1/run-matches-report {this run's make compare: the table of both cells at every supply and corner, the row met, the figure judged, every figure re-run with the options tightened and within the limit of §4.4 (sim.accuracy met), the report equal to reports/compare.md} -body {
    set t [cmp::read_tsv [::eflab::test::readfile [file join $::cmp_build compare.tsv]] $::cmp_cells $::cmp_corners $::cmp_supplies]
    set res [split [string trim [::eflab::test::readfile [file join $::eflab::test::build results compare.tsv]]] \n]
    set committed [file join $::eflab::test::root reports compare.md]
    list [dict size $t] [llength $res] [regexp {^compare.eflab__inv_1\tmet\tevery supply \(0.20, 0.40, 0.60 V\) at every corner } [lindex $res 0]] \
         [regexp {^sim.accuracy\tmet\tkit comparison: \d+ figures of the table \(leak_in0_w, .*\) re-run with gmin, abstol, chgtol and vntol of both analyses tightened 10-fold: worst change .* limit 1.0 % \(EFLAB specification §4.4\)$} [lindex $res 2]] \
         [regexp {^figure.edp.eflab__inv_1\t(met|unmet)\teflab__inv_1 against sky130_fd_sc_hd__inv_1 at 0.20 V, typical corner: EDP ratio [0-9.e+-]+ \(limit 0.01;.* area ratio [0-9.]+ \(limit 2:} [lindex $res 1]] \
         [expr {[file exists $committed] && [no_commit_line [::eflab::test::readfile $committed]] eq [no_commit_line [::eflab::test::readfile [file join $::cmp_build compare.md]]]}]
} -result {18 3 1 1 1 1}
test compare.eflab__inv_1/report-names-a-commit {the committed report names the commit of the tree that made it} -body {
    regexp -line {^commit: [0-9a-f]{7,}$} [::eflab::test::readfile [file join $::eflab::test::root reports compare.md]]
} -result 1

cleanupTests
