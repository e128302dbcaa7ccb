#!/usr/bin/env tclsh
# CoC channel-length bench for single devices (EFLAB specification, §5.1 and §5.2; method of the
# "Sub-threshold channel-length optimisation thesis (Current-over-Capacitance method)", §5.1).
#
#   tclsh bench/coc/coc.tcl ?-out DIR? ?-j N? ?-corners {typical slow fast}? ?-types {T ...}?
#
# Sessions (one ngspice process each, one thread, its own folder DIR/<session>/, at most N at once):
#   typical  every device type of §2.2 at every supply of §4.1, at the typical corner
#   slow     the same types at the design supply (§4.1) at the slow corner
#   fast     likewise at the fast corner
#   ac       the AC check of the Cgg sum (below)
# Each session holds one pair of instances (bias points a and b of §5.1) per (type, W) at
# L = {lsw}; a control loop sets lsw to each L of the §5.1 grid (`alterparam` + `reset`), runs
# one `op` per supply and prints the op-point parameters of every instance with `show`.  The
# widths: coc::widths (the settings' sweep from the kit's minimum W to 2.0 um, the drawable
# minimum W and each W a cell's schematic uses).
# The AC check: on 16 devices (each type at its minimum L and at 2.0 um, both bias points,
# W = the kit's minimum, 0.20 V typical) the AC gate capacitance -Im(I_g)/(2 pi f) at 1 MHz must
# equal cgg+cgso+cgdo+cgbo (the Cgg of §5.1) within 0.1 %.
#
# Writes DIR/coc.tsv (per type, W, supply, corner: CoC length, current-maximising length, 2 %
# band, best CoC, drawable columns, the session's run time), DIR/sweep.tsv (per L) and
# DIR/runs.tsv (per session: run time, devices, L values, op runs).  Any fault (an unknown type,
# a width below the kit's minimum, a missing model library, an ngspice error line, a missing,
# non-numeric or NaN value, a non-zero exit, a failed check, an empty sweep) ends with a message
# naming it and exit status 1, and no table is written.

set here [file dirname [file normalize [info script]]]
source [file join $here coclib.tcl]

proc fail {msg} { puts stderr "coc.tcl: FAIL: $msg"; exit 1 }

if {[catch {coc::options $argv [dict create out [file join $::coc::root build coc] j 2 corners {typical slow fast} types ""] \
        "tclsh bench/coc/coc.tcl ?-out DIR? ?-j N? ?-corners LIST? ?-types LIST?"} o]} { fail $o }
dict with o {}
set jobs $j
set out [file normalize $out]
if {![string is integer -strict $jobs] || $jobs < 1} { fail "-j needs a positive count" }

if {[catch {
    set lib [coc::model_lib]
    if {$types eq ""} { set types [coc::spec 2.2.device_types] }
    foreach t $types { coc::type $t; coc::lmin_nm $t }
    set design [coc::spec 4.1.design_supply_v]
    set supplies [coc::spec 4.1.supplies_v]
    foreach c $corners { coc::corner $c }
    set widths [dict create]
    foreach t $types { dict set widths $t [coc::widths $t] }
    set frac [coc::spec 5.2.flat_band_fraction]
} msg]} { fail $msg }
if {[auto_execok ngspice] eq ""} { fail "ngspice not on PATH" }
dict with coc::settings {}

file mkdir $out
# Remove the previous run's results first so a failed run leaves no table behind.
foreach f {coc.tsv sweep.tsv runs.tsv ac.tsv} { file delete -force [file join $out $f] }

# Probes and sessions.
set probes {}
dict for {t ws} $widths { foreach w $ws { lappend probes [coc::single_probe $t $w] } }
set sessions {}
foreach c $corners {
    lassign [coc::corner $c] mc temp
    set sup [expr {$c eq "typical" ? $supplies : [list $design]}]
    lassign [coc::sweep_deck [dict create title "EFLAB CoC bench, single devices, $c corner (EFLAB specification 5.1, 5.2)" \
        lib $lib corner $mc temp $temp options $options solver $solver supplies $sup probes $probes]] deck expect
    set dir [file join $out $c]
    lappend sessions [list $c $dir [coc::write_deck $dir coc $deck]]
    set expects($c) $expect
    set sups($c) $sup
}
# AC check session.
set checks {}
foreach t $types {
    foreach l [list [coc::lmin_nm $t] [expr {round([coc::spec 5.1.l_max_um] * 1000)}]] {
        foreach b {a b} { lappend checks [list $t [coc::wmin_kit_nm] $l $b] }
    }
}
lassign [coc::corner typical] mc temp
lassign [coc::ac_deck [dict create title "EFLAB CoC bench, AC check of the Cgg sum" lib $lib corner $mc temp $temp \
    vdd $design options $options checks $checks]] acdeck acexpect acnames
lappend sessions [list ac [file join $out ac] [coc::write_deck [file join $out ac] ac $acdeck]]

set t0 [clock milliseconds]
if {[catch {coc::run_jobs $sessions $jobs} res]} { fail $res }
set wall [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
dict for {name r} $res {
    lassign $r rc secs log
    if {$rc != 0} { fail "ngspice session $name exited with status $rc (see $log)" }
}

# AC check.
if {[catch {coc::check_stderr [coc::readfile [file join $out ac ngspice.err]]} e]} { fail "ac session: $e (see [file join $out ac ngspice.err])" }
if {[catch {coc::parse_print [coc::readfile [file join $out ac ngspice.log]] $acexpect} acv]} { fail "ac session: $acv (see [file join $out ac ngspice.log])" }
set acmax 0
set acrows {}
foreach n $acnames {
    lassign $n k name t w l b
    set sum 0.0
    foreach p {cgg cgso cgdo cgbo} { set sum [expr {$sum + [dict get $acv [string tolower "@m.$name.m$t\[$p\]"]]}] }
    if {[catch {coc::ac_check $sum [dict get $acv cac$k] $ac_rel} d]} { fail "AC check $t W=[coc::um $w] L=[coc::um $l] bias $b: $d" }
    if {$d > $acmax} { set acmax $d }
    lappend acrows [list $t [coc::um $w] [coc::um $l] $b [format %.6e $sum] [format %.6e [dict get $acv cac$k]] [format %.3g $d]]
}

# Sweeps and summaries.
set sweeprows {}
set table {}
set runs {}
set nl 0
foreach s $sessions {
    lassign $s c dir
    if {$c eq "ac"} continue
    set log [file join $dir ngspice.log]
    if {[catch {coc::check_stderr [coc::readfile [file join $dir ngspice.err]]} e]} { fail "$c session: $e (see [file join $dir ngspice.err])" }
    if {[catch {coc::parse_show [coc::readfile $log] $expects($c)} vals]} { fail "$c session: $vals (see $log)" }
    set secs [lindex [dict get $res $c] 1]
    set imin Inf
    foreach p $probes {
        set t [dict get $p type]; set w [dict get $p w_nm]
        foreach v $sups($c) {
            if {[catch {coc::probe_rows $vals $p $v} rows]} { fail "$c session: $rows" }
            if {[catch {coc::summarise $rows $frac [coc::draw_min_nm $t]} sm]} { fail "$c session, $t W=[coc::um $w] at $v V: $sm" }
            if {[catch {coc::check_sweep_abstol $rows $sm $frac $abstol "$c session, $t W=[coc::um $w] at $v V"} im]} { fail $im }
            if {$im < $imin} { set imin $im }
            foreach r $rows {
                lappend sweeprows [list $t [coc::um $w] [format %.2f $v] $c [coc::um [dict get $r l_nm]] \
                    {*}[lmap k {ia ib i cgga cggb cgg cdba cdbb cdb coc} { format %.6e [dict get $r $k] }]]
            }
            lappend table [list $t [coc::um $w] [format %.2f $v] $c \
                [coc::um [dict get $sm l_coc_nm]] [coc::um [dict get $sm l_imax_nm]] \
                [coc::um [dict get $sm band_lo_nm]] [coc::um [dict get $sm band_hi_nm]] \
                [format %.6g [dict get $sm coc_best]] [format %.6g [dict get $sm i_at_coc]] \
                [coc::um [coc::draw_min_nm $t]] [coc::um [dict get $sm l_drawn_nm]] \
                [format %.3f [dict get $sm coc_drawn_frac]] $secs]
        }
    }
    set nlv [llength [dict keys [dict filter $expects($c) key "*|[format %.2f [lindex $sups($c) 0]]"]]]
    lappend runs [list $c $secs [expr {[llength $probes] * 2}] $nlv [expr {$nlv * [llength $sups($c)]}] [format %.3g $imin]]
}
lappend runs [list ac [lindex [dict get $res ac] 1] [llength $checks] 2 1 -]

coc::write_tsv [file join $out sweep.tsv] \
    {type w_um vdd_v corner l_um i_a_A i_b_A i_avg_A cgg_a_F cgg_b_F cgg_avg_F cdb_a_F cdb_b_F cdb_avg_F coc_A_per_F} $sweeprows
coc::write_tsv [file join $out ac.tsv] {type w_um l_um bias cgg_sum_F ac_gate_cap_F rel_diff} $acrows
coc::write_tsv [file join $out runs.tsv] {session seconds instances l_values op_runs smallest_in_band_current_A} $runs
coc::write_tsv [file join $out coc.tsv] $coc::columns $table

puts "coc.tcl: [llength $probes] devices (type, W) x 2 bias points; sessions [join $corners {, }] and ac, at most $jobs at once, $wall s wall"
foreach r $runs { puts "coc.tcl: session [lindex $r 0]: [lindex $r 1] s, [lindex $r 2] instances, [lindex $r 3] L values, [lindex $r 4] op runs" }
puts [format "coc.tcl: AC gate-capacitance check on %d devices, largest relative difference %.2g (limit %g)" [llength $checks] $acmax $ac_rel]
puts "coc.tcl: wrote [file join $out coc.tsv], sweep.tsv and runs.tsv"
coc::stamp $out coc
exit 0
