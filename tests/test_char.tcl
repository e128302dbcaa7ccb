source [file join [file dirname [file normalize [info script]]] lib.tcl]
# The characteriser (bench/char), the function bench (bench/func), the independent
# re-simulation bench (bench/resim) and the simulator-accuracy check (EFLAB specification, §4.4,
# §8.4, §8.5).  Needs `make char` (build/char/run, build/char/views).
namespace eval ::t {
    variable root $::eflab::test::root
    variable build $::eflab::test::build
    variable cases [file join $::eflab::test::cases char]
    variable tclsh [info nameofexecutable]
    variable python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
}
source [file join $::t::root bench func funclib.tcl]
source [file join $::t::root bench char libread.tcl]

proc ::t::netlist {} { file join $::t::build char views eflab__inv_1 rc.spice }
proc ::t::model {} { file join $::t::root labs inv eflab__inv_1.v }
proc ::t::func {out args} {
    ::eflab::test::run $::t::tclsh [file join $::t::root bench func func.tcl] -out $out {*}$args
}
proc ::t::py {code} {
    ::eflab::test::run $::t::python -B -c "import sys; sys.path.insert(0, '[file join $::t::root bench resim]'); import resim; $code"
}
# A folder of links to the given tools only (for runs where a tool must be missing).
proc ::t::mag {} { file join $::t::root labs inv eflab__inv_1.mag }
proc ::t::bin {name tools} {
    set d [::eflab::test::scratch $name]
    foreach t $tools { file link -symbolic [file join $d $t] [lindex [auto_execok $t] 0] }
    return $d
}

# ------------------------------------------------------------------ sim.accuracy (§4.4)

test sim.accuracy/tightened-options-move-no-figure-over-1pct "options tightened ten-fold move no delay, transition, energy, leakage or pin capacitance by more than 1 %" -body {
    set out [::eflab::test::scratch accuracy]
    lassign [::eflab::test::run $::t::tclsh [file join $::t::root bench char accuracy.tcl] -run [file join $::t::build char run] -out $out] rc o
    set tsv [::eflab::test::readfile [file join $out accuracy.tsv]]
    list $rc [regexp {accuracy.tcl: 68 figures at slew index 3, options tightened 10-fold: worst change} $o] \
        [regexp -all -line {\tdelay\t} $tsv] [regexp -all -line {\tenergy\t} $tsv] [regexp -all -line {\tMOVED$} $tsv]
} -result {0 1 40 20 0}

test sim.accuracy/options-resolve-the-leakage "each Liberty file's options resolve the smallest current its figures rest on: gmin <= 4.4.max_gmin_s; the DC set's abstol and gmin x VDD, and the transient set's abstol (the windows' settled parts draw the leakage), at most 1/4.4.abstol_below_current of the smallest leakage current" -body {
    set div [::eflab::test::spec 4.4.abstol_below_current]
    set r {}
    foreach c {tt_025C_0v20 ss_n40C_0v20} {
        set t [::eflab::test::readfile [file join $::t::build char lib eflab_$c.lib]]
        if {![regexp -line {DC runs \.options gmin=(\S+) abstol=(\S+) } $t -> dgmin dabstol] || ![regexp -line {transients \.options gmin=(\S+) abstol=(\S+) } $t -> tgmin tabstol]} {
            error "$c: no option lines in the header"
        }
        set leaks [regexp -all -inline {value : (\S+) ;\s+related_pg_pin} $t]
        if {[llength $leaks] < 4} { error "$c: fewer than two leakage values" }
        set imin 1
        foreach {m v} $leaks { set i [expr {$v * 1e-12 / 0.2}]; if {$i < $imin} { set imin $i } }
        lappend r [expr {$dgmin <= [::eflab::test::spec 4.4.max_gmin_s] && $tgmin <= [::eflab::test::spec 4.4.max_gmin_s]}] \
            [expr {$dabstol <= $imin / $div}] [expr {$dgmin * 0.2 <= $imin / $div}] [expr {$tabstol <= $imin / $div}] [expr {$tgmin * 0.2 <= $imin / $div}]
    }
    set r
} -result {1 1 1 1 1 1 1 1 1 1}

test sim.accuracy/char-options-from-the-library {the characteriser's options of a corner are the bench library's dc and tran sets at the fine precision} -body {
    set r {}
    foreach {c name} {tt_025C_0v20 typical ss_n40C_0v20 slow} {
        set o [::eflab::char::sim_options [::eflab::char::corner $c]]
        lappend r [expr {[dict get $o dc] eq [::eflab::simopts::values $name dc fine] && [dict get $o tran] eq [::eflab::simopts::values $name tran fine]}]
    }
    lappend r [catch {::eflab::char::sim_options [dict create name x model ss temp 25 vdd 0.2]}]
} -result {1 1 1}

foreach {name base tight want} {
    up-inside 100 100.99 1   up-past 100 101.01 0   down-inside 100 99.01 1   down-past 100 98.99 0
    neg-inside -0.002 -0.00201998 1   neg-past -0.002 -0.00202002 0
} {
    test sim.accuracy/judge-$name "accuracy judge just [string map {- { }} $name] 1 %" -body {
        lindex [::eflab::char::accuracy_judge $base $tight [::eflab::test::spec 4.4.max_change_fraction]] 0
    } -result $want
}
test sim.accuracy/judge-near-zero-against-the-table {a figure near zero (at most 1 % of its table's largest entry) is judged against 1 % of that entry, just inside and just past, each side; one just above that size by its own change} -body {
    set f [::eflab::test::spec 4.4.max_change_fraction]
    list [::eflab::char::accuracy_judge -0.0005 -0.00149 $f 0.1] [::eflab::char::accuracy_judge -0.0005 -0.00151 $f 0.1] \
         [lindex [::eflab::char::accuracy_judge -0.0005 0.00049 $f 0.1] 0] [lindex [::eflab::char::accuracy_judge -0.0005 0.00051 $f 0.1] 0] \
         [lrange [::eflab::char::accuracy_judge 0.0011 0.00112 $f 0.1] 0 0] [lindex [::eflab::char::accuracy_judge 0.0011 0.00112 $f 0.1] 2]
} -match regexp -result {^\{1 0\.009[89]\d* table\} \{0 0\.010[01]\d* table\} 1 0 0 self$}

test sim.accuracy/accuracy-reads-the-spec {accuracy.tcl takes its limit and factor from the specification (4.4.max_change_fraction, 4.4.tightening_factor), and types neither 0.01 nor 10} -body {
    set t [::eflab::test::readfile [file join $::t::root bench char accuracy.tcl]]
    list [regexp {spec 4\.4\.max_change_fraction} $t] [regexp {spec 4\.4\.tightening_factor} $t] [regexp {set (limit|factor) (0\.01|10)\M} $t]
} -result {1 1 0}

test sim.accuracy/missing-run-fails "the accuracy check without a characterisation run fails" -body {
    lassign [::eflab::test::run $::t::tclsh [file join $::t::root bench char accuracy.tcl] -run [::eflab::test::scratch acc-none] \
        -out [::eflab::test::scratch acc-none-out]] rc o
    list $rc [regexp {accuracy.tcl: FAIL: missing manifest} $o]
} -result {1 1}

test sim.accuracy/garbled-deck-fails "a deck whose options line differs from the run's record fails" -body {
    set run [::eflab::test::scratch acc-garbled]
    file copy [file join $::t::build char run manifest.tcl] $run
    source [file join $run manifest.tcl]
    foreach {j d} [dict get $manifest jobs] {
        set deck [dict get $d deck]
        set new [file join $run [file tail [file dirname $deck]] [file tail $deck]]
        file mkdir [file dirname $new]
        set t [::eflab::test::readfile $deck]
        regsub -line {^\.options .*$} $t {.options gmin=1e-12} t
        ::eflab::test::writefile $new $t
        dict set manifest jobs $j deck $new
    }
    ::eflab::test::writefile [file join $run manifest.tcl] "set manifest [list $manifest]\n"
    lassign [::eflab::test::run $::t::tclsh [file join $::t::root bench char accuracy.tcl] -run $run -out [file join $run out]] rc o
    list $rc [regexp {does not hold the run's options line} $o]
} -result {1 1}

# ------------------------------------------------------------------ leakage and internal power (issue 7, item 2)

# The DC run of the inverter at corner C (build/char/run, make char) parsed with the bench library's
# parser; and the inverter's transistors (canonical netlist of the run).
proc ::t::dcrun {c} {
    ::eflab::bench::parse [::eflab::test::readfile [file join $::t::build char run $c dc_eflab__inv_1.log]] {s0_ileak s1_ileak s0_idd s1_idd}
}
proc ::t::devs {} {
    ::eflab::bench::transistors [::eflab::test::readfile [file join $::t::build char run netlists eflab__inv_1.spice]] eflab__inv_1
}
# Leakage values of the regenerated Liberty file of corner C: dict when -> W.
proc ::t::libleak {c} {
    set t [::eflab::test::readfile [file join $::t::build char lib eflab_$c.lib]]
    set d [dict create]
    foreach {m w v} [regexp -all -inline {when : "([^"]*)" ;\s*value : (\S+) ;} $t] { dict set d $w [expr {$v * 1e-12}] }
    return $d
}
# The issue's limit for the leakage against the devices' own currents: 1 %.
set ::t::leak_dev_limit 0.01
test sim.accuracy/leakage-equals-off-device-current "the Liberty leakage per input state, / VDD, equals the channel current of the off device read from the same DC run (its BSIM4 id inside the kit's subcircuit) within 1 %, at both corners (A low: the nfet is off; A high: the pfet)" -body {
    set r {}
    foreach c {tt_025C_0v20 ss_n40C_0v20} {
        set dc [::t::dcrun $c]
        set leak [::t::libleak $c]
        foreach {k when pol} {0 !A nfet 1 A pfet} {
            set off [lsearch -all -inline -glob [::t::devs] "* sky130_fd_pr__${pol}_*"]
            if {[llength $off] != 1} { error "$c: [llength $off] ${pol}s in the netlist" }
            set id [::eflab::bench::getv $dc s${k}_[string tolower [lindex $off 0 0]]_id]
            set il [expr {[dict get $leak $when] / 0.2}]
            lappend r [expr {abs($il - $id) <= $::t::leak_dev_limit * abs($id)}]
        }
    }
    set r
} -result {1 1 1 1}
test sim.accuracy/leakage-is-read-on-the-ground-side "the reported leakage is the ground-side reading of the DC run (s<k>_ileak), and that equals the off device's channel and junction currents (id + |ibd| + |ibs|) to 1e-4; the VPWR-side reading (s<k>_idd) is another number" -body {
    set r {}
    foreach c {tt_025C_0v20 ss_n40C_0v20} {
        set dc [::t::dcrun $c]
        set leak [::t::libleak $c]
        foreach {k when pol} {0 !A nfet 1 A pfet} {
            set x [string tolower [lindex [lsearch -inline -glob [::t::devs] "* sky130_fd_pr__${pol}_*"] 0]]
            set dev [expr {[::eflab::bench::getv $dc s${k}_${x}_id] + abs([::eflab::bench::getv $dc s${k}_${x}_ibd]) + abs([::eflab::bench::getv $dc s${k}_${x}_ibs])}]
            set il [::eflab::bench::getv $dc s${k}_ileak]
            lappend r [expr {abs([dict get $leak $when] - 0.2 * $il) <= 1e-5 * abs(0.2 * $il)}] [expr {abs($il - $dev) <= 1e-4 * $dev}] \
                [expr {[::eflab::bench::getv $dc s${k}_idd] != -$il}]
        }
    }
    set r
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# Internal power of one arc by hand: slew index 3, load index 3 of A -> Y, both corners, from the
# values the test reads itself out of the same run: the VPWR charge q<w>_3 of the transient (ngspice:
# negative while VPWR supplies), the copy's VPWR current settled in each input state (is1_3 before
# the rising input edge, is2_3 before the falling one, is3_3 at the run's end), the output's 50 % crossing
# (input edge + ramp/2 + delay d<w>_3), the integration end te<w>_3 and, for the rising output
# (window 2: A falls), the load's share C_load x VDD x (v_end - v_start).
test char.power/internal-energy-by-hand "rise_power\[3,3\] and fall_power\[3,3\] of the Liberty file equal VDD x (the VPWR charge less the settled VPWR current over the window) less, rising, C_load VDD dV (about C_load VDD^2), computed here from the run's own values" -body {
    source [file join $::t::build char run manifest.tcl]
    set r {}
    foreach c {tt_025C_0v20 ss_n40C_0v20} {
        set vdd [dict get $manifest corners $c corner vdd]
        set cl [lindex [dict get $manifest corners $c index loads] 2]
        set tm [dict get $manifest jobs $c/tran_eflab__inv_1_A_Y_s3 timing]
        set tr [::eflab::bench::parse [::eflab::test::readfile [file join $::t::build char run $c tran_eflab__inv_1_A_Y_s3.log]] {}]
        # VPWR currents delivered (positive), settled: input low before the rising edge (is1_3),
        # input high before the falling edge (is2_3), input low at the end (is3_3)
        set i1 [expr {-[::eflab::bench::getv $tr is1_3]}]
        set i2 [expr {-[::eflab::bench::getv $tr is2_3]}]
        set i3 [expr {-[::eflab::bench::getv $tr is3_3]}]
        set fl [::eflab::libread::flatten [dict get [::eflab::libread::cells [::eflab::libread::read [file join $::t::build char lib eflab_$c.lib]]] eflab__inv_1] ""]
        foreach {w tname ts ia ib} [list 1 fall_power [dict get $tm t1] $i1 $i2  2 rise_power [dict get $tm t2] $i2 $i3] {
            set q [expr {-[::eflab::bench::getv $tr q${w}_3]}]
            set t50 [expr {$ts + [dict get $tm ramp] / 2.0 + [::eflab::bench::getv $tr d${w}_3]}]
            set te [::eflab::bench::getv $tr te${w}_3]
            set e [expr {$vdd * ($q - $ia * ($t50 - $ts) - $ib * ($te - $t50))}]
            if {$w == 2} {
                set dv [expr {[::eflab::bench::getv $tr vt2_3] - [::eflab::bench::getv $tr vs2_3]}]
                # the load's share C_load VDD dV is C_load VDD^2 to 1 %: the output swings from its
                # low level (1.55 mV at the typical corner) to within 0.05 mV of VDD
                lappend r [expr {abs($cl * $vdd * $dv - $cl * $vdd * $vdd) <= 0.01 * $cl * $vdd * $vdd}]
                set e [expr {$e - $cl * $vdd * $dv}]
            }
            set lv [lindex [dict get $fl "pin(Y)/internal_power(A)/$tname\(eflab_energy_5x5)/values\[3,3\]"] 1]
            lappend r [expr {abs($e / 1e-15 - $lv) <= 1e-5 * abs($lv) + 1e-9}]
        }
    }
    set r
} -result {1 1 1 1 1 1}
# arc_tables on a synthetic run (one load): the settled VPWR currents is<n> of the copy must lie within
# settle_i (5 %) of the DC run's VPWR current of their state, just inside and just past each side.
proc ::t::synth_tables {f1 {drop ""} {i0 -1e-16} {i1 -2e-16}} {
    set res [dict create d1_1 1e-3 t1_1 1e-3 te1_1 1.5 q1_1 -1e-16 qi1_1 1e-16 vt1_1 0.0 vs1_1 0.2 ve1_1 0.0 \
        d2_1 1e-3 t2_1 1e-3 te2_1 2.5 q2_1 -3e-16 qi2_1 -1e-16 vt2_1 0.2 vs2_1 0.0 ve2_1 0.2 \
        is1_1 [expr {$i0 * $f1}] is2_1 $i1 is3_1 $i0]
    if {$drop ne ""} { dict unset res $drop }
    set dc [dict create s0_idd $i0 s1_idd $i1 s0_iin_a 0 s1_iin_a 0 s0_v_y 0.2 s1_v_y 0.0]
    ::eflab::char::arc_tables [dict create in A out Y sense negative_unate side {}] [dict create inputs A outputs Y] \
        [::eflab::char::corner tt_025C_0v20] {1e-15} [list $res] [list [dict create t1 1.0 t2 2.0 tstop 3.0 ramp 0.1]] $dc {3}
}
foreach {name f want} {up-inside 1.049 0 up-past 1.051 1 down-inside 0.951 0 down-past 0.949 1} {
    test char.power/settled-current-$name "a settled VPWR current x $f of the DC run's: [expr {$want ? "the run fails, naming it" : "accepted"}]" -body {
        list [catch {::t::synth_tables $f} m] [expr {!$want || [string match "slew index 3 load index 1 window 1: the VPWR current * A of the initial state is not settled to its DC value -1e-16 A (within 5 %)" $m]}]
    } -result [list $want 1]
}
test char.power/settled-current-missing-fails {a run without the settled current of a state fails} -body {
    list [catch {::t::synth_tables 1.0 is2_1} m] $m
} -result {1 {no ngspice value is2_1}}
test sim.accuracy/energy-rests-on-the-smaller-settled-current "an energy rests on the smaller of the window's two settled VPWR currents, whichever state draws less (state 0 1e-16 A and state 1 2e-16 A, then the reverse)" -body {
    set r {}
    foreach {i0 i1} {-1e-16 -2e-16 -2e-16 -1e-16} {
        set T [::t::synth_tables 1.0 "" $i0 $i1]
        foreach f {fall_power rise_power} {
            set c [lsearch -exact -inline -index 0 [dict get $T currents] "$f\[3,1\]"]
            lappend r [format %.3g [lindex $c 2]]
        }
    }
    set r
} -result {1e-16 1e-16 1e-16 1e-16}
test char.power/synthetic-energy {the synthetic run's energies by the method: falling VDD (Q - I0 dta - I1 dtb), rising less C VDD dV} -body {
    set T [::t::synth_tables 1.0]
    # fall: t50 = 1 + 0.05 + 1e-3; VDD (1e-16 - 1e-16 x 0.051 - 2e-16 x 0.449); rise: t50 = 2.051
    list [format %.6g [lindex [dict get $T fall_power] 0 0]] [format %.6g [lindex [dict get $T rise_power] 0 0]]
} -result [list [format %.6g [expr {0.2 * (1e-16 - 1e-16 * 0.051 - 2e-16 * 0.449) / 1e-15}]] [format %.6g [expr {(0.2 * (3e-16 - 2e-16 * 0.051 - 1e-16 * 0.449) - 1e-15 * 0.2 * 0.2) / 1e-15}]]]

test char.power/report-says-what-it-integrates "the Liberty header and the characterisation report say which rails the internal energy integrates and that the input pin's charge is not in it" -body {
    set r {}
    foreach f [list [file join $::t::build char lib eflab_tt_025C_0v20.lib] [file join $::t::build char lib eflab_ss_n40C_0v20.lib] [file join $::t::build char report.md]] {
        set t [string map {"\n * " " " "\n" " "} [::eflab::test::readfile $f]]
        lappend r [regexp {the supply rails VPWR and VPB \(one source; VGND and VNB are not integrated\)} $t] [regexp {input pin's charge is not included} $t]
    }
    set r
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------ the characteriser's parser and runs

foreach {file want} {
    ngspice_ok.out.txt ok
    ngspice_stepfail_recovered.out.txt ok
    ngspice_failed.out.txt {ngspice reported a fault at line \d+: Error: measure  q1_1}
    ngspice_unparsed.out.txt {unparsed ngspice output line \d+: te1_1 = 2.28e-03 volts}
    ngspice_noend.out.txt {no end marker}
    ngspice_stepfail.out.txt {Dynamic gmin stepping failed \(no later method completed\)}
    ngspice_toosmall.out.txt {Timestep too small}
    ngspice_nan.out.txt {ngspice reported a fault at line \d+: vt1_1 += +nan}
} {
    test char/parse-[file rootname $file] "the measure parser on $file: $want" -body {
        set t [::eflab::test::readfile [file join $::t::cases $file]]
        if {[catch {::eflab::bench::parse $t {d1_1 q1_1 te1_1 vt1_1}} r]} {
            expr {[regexp -- $want $r] ? "matched" : "other error: $r"}
        } else {
            expr {$want eq "ok" && [llength $r] == 8 ? "ok" : "parsed: $r"}
        }
    } -result [expr {$want eq "ok" ? "ok" : "matched"}]
}
test char/parse-missing-value "the parser fails when an expected measure is absent" -body {
    list [catch {::eflab::bench::parse [::eflab::test::readfile [file join $::t::cases ngspice_ok.out.txt]] {d1_1 d2_1}} r] $r
} -result {1 {ngspice printed no value for d2_1}}

test char/measure-failed-run-fails "a transient whose output never falls: the run fails on the failed measure" -body {
    set d [::eflab::test::scratch stuck]
    set net [file join $::t::cases stuck_inv.spice]
    set info [::eflab::char::cellinfo eflab__inv_1]
    set arc [lindex [::eflab::char::arcs A Y {Y {!$A}}] 0]
    set corner [::eflab::char::corner tt_025C_0v20]
    lassign [::eflab::char::tran_deck eflab__inv_1 $net $info $corner [dict get [::eflab::char::sim_options $corner] tran] \
        $arc 1e-6 {2e-15 4e-15} 2e-4 1e-7] deck expect
    list [catch {::eflab::char::run_jobs [list [dict create name stuck dir $d deck $deck expect $expect]]} e] \
        [regexp {stuck: ngspice reported a fault at line \d+: .*measure +d1_1 .*} $e]
} -result {1 1}

test char/missing-netlist-fails "the characteriser with a missing netlist fails" -body {
    set d [::eflab::test::scratch char-missing]
    lassign [::eflab::test::run $::t::tclsh [file join $::t::root bench char char.tcl] -out $d -libdir $d/lib \
        -basis [::t::netlist] -cell eflab__inv_1 [file join $d none.spice] [file join $::t::root labs inv eflab__inv_1.mag]] rc o
    list $rc [regexp {char.tcl: FAIL: missing netlist} $o] [file exists $d/lib/eflab_tt_025C_0v20.lib]
} -result {1 1 0}

test char/netlist-ports-must-be-the-pins "a netlist whose .subckt lacks the input A (an unfinished layout) or has a port more is refused before any run, naming the ports; no Liberty file" -body {
    set d [::eflab::test::scratch char-ports]
    set extra [file join $d extra.spice]
    ::eflab::test::writefile $extra [string map {".subckt eflab__inv_1 A Y VGND" ".subckt eflab__inv_1 A B Y VGND"} [::eflab::test::readfile [file join $::t::cases stuck_inv.spice]]]
    set r {}
    foreach {tag net} [list missing [file join $::t::cases noport_inv.spice] extra $extra] {
        lassign [::eflab::test::run $::t::tclsh [file join $::t::root bench char char.tcl] -out $d/$tag -libdir $d/$tag/lib \
            -basis [::t::netlist] -cell eflab__inv_1 $net [file join $::t::root labs inv eflab__inv_1.mag]] rc o
        lappend r $rc [regexp {char.tcl: FAIL: cell eflab__inv_1: \.subckt eflab__inv_1 has ports \{[^\}]*\}, expected the set \{A Y VGND VPWR VNB VPB\}} $o] \
            [file exists $d/$tag/lib/eflab_tt_025C_0v20.lib] [file exists $d/$tag/tt_025C_0v20]
    }
    set r
} -result {1 1 0 0 1 1 0 0}
test char/wrong-kit-fails "a PDK_ROOT holding only the made-up kit nokit fails clearly" -body {
    set d [::eflab::test::scratch char-nokit]
    file mkdir [file join $d pdk nokit libs.tech combined]
    ::eflab::test::with_env PDK_ROOT [file join $d pdk] {
        lassign [::eflab::test::run $::t::tclsh [file join $::t::root bench char char.tcl] -out $d/run -libdir $d/lib \
            -basis [::t::netlist] -cell eflab__inv_1 [::t::netlist] [file join $::t::root labs inv eflab__inv_1.mag]] rc o
    }
    list $rc [regexp {model library .*sky130A.* not found} $o]
} -result {1 1}

test char/pdk-root-unset-fails "without PDK_ROOT the characteriser fails clearly" -body {
    set d [::eflab::test::scratch char-nopdk]
    set old $::env(PDK_ROOT); unset ::env(PDK_ROOT)
    set r [::eflab::test::run $::t::tclsh [file join $::t::root bench char char.tcl] -out $d/run -libdir $d/lib \
        -basis [::t::netlist] -cell eflab__inv_1 [::t::netlist] [file join $::t::root labs inv eflab__inv_1.mag]]
    set ::env(PDK_ROOT) $old
    list [lindex $r 0] [regexp {PDK_ROOT is not set} [lindex $r 1]]
} -result {1 1}

test char/not-a-logic-cell-fails "a tap cell given as a logic cell fails" -body {
    set d [::eflab::test::scratch char-tap]
    lassign [::eflab::test::run $::t::tclsh [file join $::t::root bench char char.tcl] -out $d -libdir $d/lib \
        -basis [::t::netlist] -cell eflab__tap_1 [::t::netlist] [file join $::t::root cells eflab__tap_1.mag]] rc o
    list $rc [regexp {kind tap: give it with -physical} $o]
} -result {1 1}

test char/deterministic "the regenerated Liberty files equal the committed ones figure for figure" -body {
    set r {}
    foreach c {tt_025C_0v20 ss_n40C_0v20} {
        lassign [::eflab::libread::compare [file join $::t::root lib eflab_$c.lib] [file join $::t::build char lib eflab_$c.lib] \
            {eflab__inv_1 eflab__tap_1 eflab__fill_1} 0.0 0.0] ok rep
        lappend r $ok
    }
    set r
} -result {1 1}

test char/arcs-and-states "arcs of the inverter and of a two-input function; states in binary count order" -body {
    list [::eflab::char::arcs A Y {Y {!$A}}] [::eflab::char::arcs {A B} Y {Y {!($A && $B)}}] [::eflab::char::states {A B}] \
        [::eflab::char::liberty_function {!($A && $B)}]
} -result {{{in A out Y sense negative_unate side {}}} {{in A out Y sense negative_unate side {B 1}} {in B out Y sense negative_unate side {A 1}}} {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} (!(A&B))}

test char/non-unate-refused "a non-unate arc (xor) is refused, not guessed" -body {
    list [catch {::eflab::char::arcs {A B} Y {Y {$A ^ $B}}} e] $e
} -result {1 {arc A -> Y is not unate: not supported by this characteriser}}

# ------------------------------------------------------------------ function (§8.4)

test function/reference-passes "the inverter's RC netlist matches its model at both corners and every supply, swing within 10 %" -body {
    set out [::eflab::test::scratch func-ok]
    lassign [::t::func $out -cell eflab__inv_1 -netlist [::t::netlist] -model [::t::model]] rc o
    set tsv [::eflab::test::readfile [file join $out func.tsv]]
    list $rc [regexp {func: PASS eflab__inv_1: 2 vector\(s\) x 3 supplies x 2 corners .*worst swing margin} $o] [llength [split [string trim $tsv] \n]]
} -result {0 1 13}

test function/wrong-model-fails "a model that is a buffer fails (the netlist inverts)" -body {
    lassign [::t::func [::eflab::test::scratch func-buf] -cell eflab__inv_1 -netlist [::t::netlist] -model [file join $::t::cases eflab__inv_1_buf.v]] rc o
    # the netlist's output at input 0 reads 1 (within the swing of §8.4 at 0.20 V), against the model's 0
    set y ""
    regexp {tt_025C_0v20 inputs 0: Y = (\S+) V reads 1, the model gives 0} $o -> y
    list $rc [regexp {the model gives Y = 1 for inputs 1} $o] [expr {[string is double -strict $y] && $y >= (1.0 - [::eflab::test::spec 8.4.swing_fraction]) * [::eflab::test::spec 4.1.design_supply_v]}]
} -result {1 1 1}

test function/undriven-model-fails "a model whose output is z fails" -body {
    lassign [::t::func [::eflab::test::scratch func-z] -cell eflab__inv_1 -netlist [::t::netlist] -model [file join $::t::cases eflab__inv_1_xout.v]] rc o
    list $rc [regexp {the model drives Y = z} $o]
} -result {1 1}

test function/iverilog-missing-fails "without iverilog the function check fails" -body {
    set bin [::t::bin func-noiv {ngspice}]
    ::eflab::test::with_env PATH $bin {
        lassign [::t::func [::eflab::test::scratch func-noiv-out] -cell eflab__inv_1 -netlist [::t::netlist] -model [::t::model]] rc o
    }
    list $rc [regexp {tool iverilog not found} $o]
} -result {1 1}

test function/ngspice-missing-fails "without ngspice the function check fails" -body {
    set bin [::t::bin func-nong {iverilog vvp}]
    ::eflab::test::with_env PATH $bin {
        lassign [::t::func [::eflab::test::scratch func-nong-out] -cell eflab__inv_1 -netlist [::t::netlist] -model [::t::model]] rc o
    }
    list $rc [regexp {tool ngspice not found} $o]
} -result {1 1}

test function/missing-netlist-fails "a missing netlist fails" -body {
    lassign [::t::func [::eflab::test::scratch func-nonet] -cell eflab__inv_1 -netlist /nonexistent/rc.spice -model [::t::model]] rc o
    list $rc [regexp {missing netlist} $o]
} -result {1 1}

test function/missing-model-fails "a missing Verilog model fails" -body {
    lassign [::t::func [::eflab::test::scratch func-nomodel] -cell eflab__inv_1 -netlist [::t::netlist] -model /nonexistent/m.v] rc o
    list $rc [regexp {missing Verilog model} $o]
} -result {1 1}

test function/garbled-netlist-fails "a netlist whose subcircuit is cut fails" -body {
    set d [::eflab::test::scratch func-garbled]
    set t [::eflab::test::readfile [::t::netlist]]
    regsub {\n\.ends\s*} $t "\n" t
    ::eflab::test::writefile [file join $d rc.spice] $t
    lassign [::t::func [file join $d out] -cell eflab__inv_1 -netlist [file join $d rc.spice] -model [::t::model]] rc o
    list $rc [regexp {func: FAIL could not run} $o]
} -result {1 1}

test function/netlist-without-input-port-fails "a netlist whose .subckt lacks the input A is refused before any run" -body {
    lassign [::t::func [::eflab::test::scratch func-noport] -cell eflab__inv_1 -netlist [file join $::t::cases noport_inv.spice] -model [::t::model]] rc o
    list $rc [regexp {func: FAIL could not run: \.subckt eflab__inv_1 has ports \{Y VGND VPWR VNB VPB\}, expected the set \{A Y VGND VPWR VNB VPB\}} $o]
} -result {1 1}
test function/stuck-netlist-fails "a netlist whose output never falls fails the function and the swing" -body {
    lassign [::t::func [::eflab::test::scratch func-stuck] -cell eflab__inv_1 -netlist [file join $::t::cases stuck_inv.spice] -model [::t::model]] rc o
    list $rc [regexp {inputs 1: Y = \S+ V reads 1, the model gives 0} $o]
} -result {1 1}

test function/tap-cell-refused "asked for a tap cell, the function bench fails (no logic)" -body {
    lassign [::t::func [::eflab::test::scratch func-tap] -cell eflab__tap_1 -netlist [::t::netlist] -model [::t::model]] rc o
    list $rc [regexp {kind tap: no logic function} $o]
} -result {1 1}

# swing limit 10 % at each rail, just past on each side; rows {corner vdd bits out volts model}
foreach {name v m want} {
    high-inside 0.18002 1 1   high-past 0.17998 1 0
    low-inside  0.01998 0 1   low-past  0.02002 0 0
} {
    test function/swing-limit-$name "DC output just [string map {- { }} $name] the 10 % swing limit at 0.20 V" -body {
        lindex [::eflab::func::judge [list [list tt_025C_0v20 0.20 1 Y $v $m]]] 0
    } -result $want
}
foreach {name v m want} { high-inside 0.54006 1 1 high-past 0.53994 1 0 low-inside 0.05994 0 1 low-past 0.06006 0 0 } {
    test function/swing-limit-0v60-$name "DC output just [string map {- { }} $name] the 10 % swing limit at 0.60 V" -body {
        lindex [::eflab::func::judge [list [list tt_025C_0v60 0.60 1 Y $v $m]]] 0
    } -result $want
}

test function/single-corner-fails "one corner/supply outside the swing while the rest pass: fails, names only it" -body {
    set rows {}
    foreach c {tt_025C ss_n40C} {
        foreach v {0.2 0.4 0.6} {
            set n [::eflab::func::cname $c $v]
            lappend rows [list $n $v 0 Y [expr {$v * 0.99}] 1] [list $n $v 1 Y [expr {$v * 0.01}] 0]
        }
    }
    lset rows 9 4 [expr {0.4 * 0.12}]
    lassign [::eflab::func::judge $rows] ok worst wrow bad
    list $ok [llength $bad] [lindex $wrow 0] [regexp {^ss_n40C_0v40 inputs 1: Y = 0.048 V is 2.000 % of VDD outside} [lindex $bad 0]]
} -result {0 1 ss_n40C_0v40 1}

foreach {order rows} {
    first  {{a 0.2 0 Y 0.19 1} {b 0.2 0 Y 0.185 1} {c 0.2 1 Y 0.001 0}}
    last   {{c 0.2 1 Y 0.001 0} {a 0.2 0 Y 0.19 1} {b 0.2 0 Y 0.185 1}}
} {
    test function/worst-swing-is-smallest-margin-$order "the worst swing is the smallest margin, in either order of the rows" -body {
        lassign [::eflab::func::judge $rows] ok worst wrow
        list $ok [format %.3f $worst] [lindex $wrow 0]
    } -result {1 0.025 b}
}

# ------------------------------------------------------------------ independent re-simulation (§8.5)

test resim/shares-no-code "the re-simulation bench imports only Python's standard library and names no characteriser file" -body {
    set t [::eflab::test::readfile [file join $::t::root bench resim resim.py]]
    set mods {}
    foreach {m a b} [regexp -all -inline -line {^\s*(?:import (\S+)|from (\S+) import)} $t] { lappend mods [expr {$a ne "" ? $a : $b}] }
    list [lsort $mods] [regexp {tclsh|charlib|libread|['"]char['"]} $t] [llength [glob -nocomplain -directory [file join $::t::root bench resim] *]]
} -result {{argparse os re shutil subprocess sys time} 0 1}

foreach {name sim tab want} {
    rel-up-inside 104.99 100 1   rel-up-past 105.01 100 0   rel-down-inside 95.01 100 1   rel-down-past 94.99 100 0
    abs-up-inside 0.0000029 0.000001 1   abs-up-past 0.0000031 0.000001 0
    abs-down-inside 0.0000011 0.000003 1   abs-down-past 0.0000009 0.000003 0
} {
    test resim/judge-limit-$name "re-simulation judge just [string map {- { }} $name] 5 % or 2 ps (time unit 1 us)" -body {
        lassign [::t::py "print(int(resim.judge($sim, $tab, 1e-6)\[0\]))"] rc o
        string trim $o
    } -result $want
}

test resim/worst-error-both-orders "the worst re-simulation error is the largest, in either order" -body {
    lassign [::t::py "a=('x',True,0.01,0.2); b=('y',False,0.09,1.8); print(resim.worst_error(\[a,b\])\[0\], resim.worst_error(\[b,a\])\[0\])"] rc o
    string trim $o
} -result {y y}

test resim/liberty-function-parser "Liberty boolean functions" -body {
    lassign [::t::py "print(resim.bool_eval('(!A)', {'A':1}), resim.bool_eval('!(A&B)', {'A':1,'B':1}), resim.bool_eval('(A+B)*C\\'', {'A':0,'B':1,'C':0}), resim.bool_eval('!((A1&A2)|B1)', {'A1':1,'A2':0,'B1':0}))"] rc o
    string trim $o
} -result {0 0 1 1}

test resim/reference-passes "the committed tables of the inverter's arc re-simulate within 5 % or 2 ps at both corners" -body {
    set out [::eflab::test::scratch resim-ok]
    lassign [::eflab::test::run $::t::python [file join $::t::root bench resim resim.py] --cell eflab__inv_1 --mag [::t::mag] \
        --out $out --liberty [file join $::t::root lib eflab_tt_025C_0v20.lib] --liberty [file join $::t::root lib eflab_ss_n40C_0v20.lib]] rc o
    list $rc [regexp {resim: PASS eflab__inv_1 A -> Y at slew index 3, load index 3 in 2 Liberty file\(s\): worst error} $o] \
        [regexp -all -line {\tok$} [::eflab::test::readfile [file join $out resim.tsv]]] \
        [file exists [file join $out extract eflab__inv_1.spice]]
} -result {0 1 8 1}

# Issue 7 item 1: the re-simulation must not share the netlist file with the characteriser.
test resim/own-extraction "the characterisation gate and the grader's resim check give the bench the layout (--mag), not a netlist" -body {
    set r {}
    foreach f {bench/char/make.tcl grader/checks/char.tcl} {
        set t [::eflab::test::readfile [file join $::t::root $f]]
        set i [string last resim.py $t]
        set call [string range $t $i [expr {$i + 300}]]
        lappend r [regexp -- {--mag } $call] [regexp -- {--netlist} $call]
    }
    set r
} -result {1 0 1 0}
test resim/own-extraction-is-capacitance-only "the bench's own netlist holds the devices and capacitors, no resistor, under .subckt eflab__inv_1" -body {
    set out [::eflab::test::scratch resim-own]
    ::eflab::test::run $::t::python [file join $::t::root bench resim resim.py] --cell eflab__inv_1 --mag [::t::mag] \
        --out $out --liberty [file join $::t::root lib eflab_tt_025C_0v20.lib]
    set t [::eflab::test::readfile [file join $out extract eflab__inv_1.spice]]
    list [regexp -line {^\.subckt eflab__inv_1 A Y VGND VPWR VNB VPB$} $t] [llength [regexp -all -line -inline {^X\S+ .*sky130_fd_pr__} $t]] \
        [expr {[llength [regexp -all -line -inline {^C\S+ } $t]] > 0}] [llength [regexp -all -line -inline {^R\S+ } $t]]
} -result {1 2 1 0}
test resim/missing-layout-fails "a missing layout fails the re-simulation, naming it" -body {
    lassign [::eflab::test::run $::t::python [file join $::t::root bench resim resim.py] --cell eflab__inv_1 \
        --mag [file join $::t::cases nonexistent eflab__inv_1.mag] --out [::eflab::test::scratch resim-nomag] \
        --liberty [file join $::t::root lib eflab_tt_025C_0v20.lib]] rc o
    list $rc [regexp {resim: FAIL could not run: missing layout \S*nonexistent/eflab__inv_1.mag} $o]
} -result {1 1}
test resim/magic-missing-fails "without magic the re-simulation of a layout fails" -body {
    set bin [::t::bin resim-nomagic {ngspice}]
    ::eflab::test::with_env PATH $bin {
        lassign [::eflab::test::run $::t::python [file join $::t::root bench resim resim.py] --cell eflab__inv_1 --mag [::t::mag] \
            --out [::eflab::test::scratch resim-nomagic-out] --liberty [file join $::t::root lib eflab_tt_025C_0v20.lib]] rc o
    }
    list $rc [regexp {tool magic not found} $o]
} -result {1 1}
test resim/layout-without-devices-fails "a layout whose extraction holds no device fails the re-simulation" -body {
    set d [::eflab::test::scratch resim-nodev]
    file copy [file join $::t::root cells eflab__fill_1.mag] [file join $d eflab__inv_1.mag]
    lassign [::eflab::test::run $::t::python [file join $::t::root bench resim resim.py] --cell eflab__inv_1 \
        --mag [file join $d eflab__inv_1.mag] --out [file join $d out] --liberty [file join $::t::root lib eflab_tt_025C_0v20.lib]] rc o
    list $rc [regexp {resim: FAIL could not run: .*holds no device} $o]
} -result {1 1}
test resim/netlist-and-layout-exclusive "the bench takes a layout or a netlist, not both" -body {
    lassign [::eflab::test::run $::t::python [file join $::t::root bench resim resim.py] --cell eflab__inv_1 --mag [::t::mag] \
        --netlist [::t::netlist] --out [::eflab::test::scratch resim-both] --liberty [file join $::t::root lib eflab_tt_025C_0v20.lib]] rc o
    list [expr {$rc != 0}] [regexp {not allowed with argument} $o]
} -result {1 1}

test resim/ngspice-missing-fails "without ngspice the re-simulation fails" -body {
    set bin [::t::bin resim-nong {}]
    ::eflab::test::with_env PATH $bin {
        lassign [::eflab::test::run $::t::python [file join $::t::root bench resim resim.py] --cell eflab__inv_1 --netlist [::t::netlist] \
            --out [::eflab::test::scratch resim-nong-out] --liberty [file join $::t::root lib eflab_tt_025C_0v20.lib]] rc o
    }
    list $rc [regexp {tool ngspice not found} $o]
} -result {1 1}

test resim/stuck-netlist-fails "a netlist whose output never falls fails the re-simulation" -body {
    lassign [::eflab::test::run $::t::python [file join $::t::root bench resim resim.py] --cell eflab__inv_1 \
        --netlist [file join $::t::cases stuck_inv.spice] --out [::eflab::test::scratch resim-stuck] \
        --liberty [file join $::t::root lib eflab_tt_025C_0v20.lib]] rc o
    list $rc [regexp {resim: FAIL could not run: eflab_tt_025C_0v20: no falling crossing} $o]
} -result {1 1}

# Just past the 5x5 grid on each side, for each index (the other at 3).
foreach {tag opt v want} {
    slew-6 --slew-index 6 {\(6, 3\)}   slew-0 --slew-index 0 {\(0, 3\)}
    load-6 --load-index 6 {\(3, 6\)}   load-0 --load-index 0 {\(3, 0\)}
} {
    test resim/off-grid-point-$tag-fails "a table point just outside the 5x5 grid ($opt $v) fails" -body {
        lassign [::eflab::test::run $::t::python [file join $::t::root bench resim resim.py] --cell eflab__inv_1 --netlist [::t::netlist] \
            --out [::eflab::test::scratch resim-grid-$tag] --liberty [file join $::t::root lib eflab_tt_025C_0v20.lib] $opt $v] rc o
        list $rc [regexp "table point $want outside" $o]
    } -result {1 1}
}

# ------------------------------------------------------------------ the grader's function check

test function/grader-check "the grader's function check passes on the reference inverter" -body {
    uplevel #0 [list source [file join $::t::root grader lib.tcl]]
    uplevel #0 [list source [file join $::t::root grader checks char.tcl]]
    set ctx [dict create cell eflab__inv_1 out [::eflab::test::scratch grader-func] spice_rc [::t::netlist] \
        lab [file join $::t::root labs inv] root $::t::root kind logic reference 1]
    lindex [eflab::charcheck::function $ctx] 0
} -result PASS

cleanupTests
