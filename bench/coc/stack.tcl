#!/usr/bin/env tclsh
# Stack benches (EFLAB specification, §5.3): two devices of one type and width, at the same L,
#   sb  in series, the bottom (rail-side) device switching, the top (output-side) held on
#   st  in series, the top device switching, the bottom held on
#   pp  in parallel, one device switching, the other held off
# biased as the single device of §5.1 (the switching gate at VDD/2 with the output at VDD, and at
# VDD with the output at VDD/2; PMOS mirrored).  CoC = I / (Cgg + Cdb) with I the stack's output
# current, Cgg that of the switching device and Cdb the junction capacitance of the output drain(s)
# (the top device's in series, both devices' in parallel).  The series middle node settles to its
# DC value and its junction capacitance is not counted: it is charged only when the bottom device
# switches, and the transient check of §5.5 (bench/coc/ring.tcl) times the whole gate.
# "series" in the table is the L that maximises the mean CoC of sb and st: a series pair is drawn
# at one length.
#
#   tclsh bench/coc/stack.tcl ?-out DIR? ?-coc COC.TSV? ?-j N? ?-corners {typical slow}?
#
# The n-type and the p-type the labs will use, the pair the ring bench chose (DIR/choice.tsv,
# `ring.tcl -phase pairs`), each at its finger width (coc::finger_width on COC.TSV, default
# DIR/coc.tsv: the single-device bench's table); typical corner at the three supplies of §4.1 in one session, the
# slow corner at the design supply in another.  Writes DIR/stack.tsv (with the single device's
# CoC length of the same type, W, supply and corner beside each row, from COC.TSV),
# DIR/stack-sweep.tsv and DIR/stack-runs.tsv.  Faults end with a message and exit status 1, no
# table written.

set here [file dirname [file normalize [info script]]]
source [file join $here coclib.tcl]

proc fail {msg} { puts stderr "stack.tcl: FAIL: $msg"; exit 1 }

if {[catch {coc::options $argv [dict create out [file join $::coc::root build coc] coc "" j 2 corners {typical slow}] \
        "tclsh bench/coc/stack.tcl ?-out DIR? ?-coc COC.TSV? ?-j N? ?-corners LIST?"} o]} { fail $o }
dict with o {}
set cocf $coc; set jobs $j
set out [file normalize $out]
if {$cocf eq ""} { set cocf [file join $out coc.tsv] }
foreach f {stack.tsv stack-sweep.tsv stack-runs.tsv} { file delete -force [file join $out $f] }

if {[catch {
    set lib [coc::model_lib]
    set types [coc::spec 2.2.device_types]
    set design [coc::spec 4.1.design_supply_v]
    set supplies [coc::spec 4.1.supplies_v]
    set frac [coc::spec 5.2.flat_band_fraction]
    foreach c $corners { coc::corner $c }
    set single [coc::read_table $cocf]
    # the n-type and p-type the labs will use: the pair the ring bench chose (DIR/choice.tsv)
    set ch [lindex [coc::read_rows [file join $out choice.tsv] {n_type p_type}] 0]
    set types [list [dict get $ch n_type] [dict get $ch p_type]]
    foreach t $types { coc::type $t }
    set fw [dict create]
    foreach t $types { dict set fw $t [dict get [coc::finger_width $single $t] w_nm] }
} msg]} { fail $msg }
dict with coc::settings {}

set probes {}
foreach t $types { foreach k {sb st pp} { lappend probes [coc::stack_probe $t [dict get $fw $t] $k] } }
set sessions {}
foreach c $corners {
    lassign [coc::corner $c] mc temp
    set sup [expr {$c eq "typical" ? $supplies : [list $design]}]
    lassign [coc::sweep_deck [dict create title "EFLAB CoC stack bench, $c corner (EFLAB specification 5.3)" \
        lib $lib corner $mc temp $temp options $options solver $solver supplies $sup probes $probes params $coc::stack_params]] deck expect
    set dir [file join $out stack-$c]
    lappend sessions [list $c $dir [coc::write_deck $dir stack $deck]]
    set expects($c) $expect
    set sups($c) $sup
}
if {[catch {coc::run_jobs $sessions $jobs} res]} { fail $res }
dict for {name r} $res {
    lassign $r rc secs log
    if {$rc != 0} { fail "ngspice session $name exited with status $rc (see $log)" }
}

set table {}; set sweeprows {}; set runs {}
foreach s $sessions {
    lassign $s c dir
    set log [file join $dir ngspice.log]
    # At the slow corner some series stacks' op reaches its solution only through ngspice's
    # transient-op fall-back; the error stream may say so, and every series point then passes the
    # KCL check of coc::probe_rows (middle node settled) or the run fails.
    if {[catch {coc::check_stderr [coc::readfile [file join $dir ngspice.err]] $coc::op_fallback_lines} ec]} { fail "$c session: $ec (see [file join $dir ngspice.err])" }
    set nfb [dict get $ec {^Note: Transient op started$}]
    if {[catch {coc::parse_show [coc::readfile $log] $expects($c) $coc::stack_params} vals]} { fail "$c session: $vals (see $log)" }
    set secs [lindex [dict get $res $c] 1]
    # Series points whose middle node the op left unsettled (KCL check): solved again by a DC sweep
    # of a source at the middle node (coc::repair_deck), in one more session of this corner.
    set bad [dict create]
    foreach p $probes {
        if {[dict get $p kind] ni {sb st}} continue
        foreach v $sups($c) {
            foreach l [coc::type_lgrid [dict get $p type]] {
                if {[coc::series_kcl_fails $vals $p $l $v]} { dict lappend bad [list $l $v] $p }
            }
        }
    }
    set nrep [dict size $bad]
    if {$nrep} {
        set rprobes [lsort -unique [concat {*}[dict values $bad]]]
        lassign [coc::corner $c] mc temp
        lassign [coc::repair_deck [dict create title "EFLAB CoC stack bench, $c corner: series middle nodes by bisection" \
            lib $lib corner $mc temp $temp options $options solver $solver params $coc::stack_params \
            probes $rprobes points [dict keys $bad] steps 400]] rdeck rexpect
        set rdir [file join $out stack-$c-repair]
        if {[catch {coc::run_jobs [list [list repair $rdir [coc::write_deck $rdir repair $rdeck]]] 1} rres]} { fail $rres }
        lassign [dict get $rres repair] rrc rsecs rlog rerr
        if {$rrc != 0} { fail "ngspice session $c repair exited with status $rrc (see $rlog)" }
        if {[catch {coc::check_stderr [coc::readfile $rerr]} e]} { fail "$c repair session: $e (see $rerr)" }
        if {[catch {coc::parse_show [coc::readfile $rlog] $rexpect $coc::stack_params} rv]} { fail "$c repair session: $rv (see $rlog)" }
        dict for {k v} $rv { dict set vals $k $v }
        set secs [format %.1f [expr {$secs + $rsecs}]]
    }
    set imin Inf
    foreach t $types {
        set w [dict get $fw $t]
        foreach v $sups($c) {
            set key [format "%s|%.4f|%.4f|%s" $t [expr {$w / 1000.0}] $v $c]
            if {![dict exists $single $key]} { fail "$cocf has no single-device row $key to set beside the stacks" }
            set lsingle [dict get $single $key l_coc_um]
            set byk [dict create]
            foreach p $probes {
                if {[dict get $p type] ne $t} continue
                set k [dict get $p kind]
                if {[catch {coc::probe_rows $vals $p $v} rows]} { fail "$c session: $rows" }
                dict set byk $k $rows
            }
            # the series pair: mean CoC (and mean current) of sb and st at each L
            set ser {}
            foreach a [dict get $byk sb] b [dict get $byk st] {
                lappend ser [dict create l_nm [dict get $a l_nm] i [expr {([dict get $a i] + [dict get $b i]) / 2.0}] \
                    coc [expr {([dict get $a coc] + [dict get $b coc]) / 2.0}] \
                    cgg [expr {([dict get $a cgg] + [dict get $b cgg]) / 2.0}] cdb [expr {([dict get $a cdb] + [dict get $b cdb]) / 2.0}]]
            }
            dict set byk series $ser
            foreach k {sb st series pp} {
                set rows [dict get $byk $k]
                if {[catch {coc::summarise $rows $frac} sm]} { fail "$c, $t $k at $v V: $sm" }
                if {[catch {coc::check_sweep_abstol $rows $sm $frac $abstol "$c, $t $k at $v V"} im]} { fail $im }
                if {$im < $imin} { set imin $im }
                lappend table [list $t $k [coc::um $w] [format %.2f $v] $c \
                    [coc::um [dict get $sm l_coc_nm]] [coc::um [dict get $sm l_imax_nm]] \
                    [coc::um [dict get $sm band_lo_nm]] [coc::um [dict get $sm band_hi_nm]] \
                    [format %.6g [dict get $sm coc_best]] [format %.6g [dict get $sm i_at_coc]] $lsingle $secs]
                foreach r $rows {
                    lappend sweeprows [list $t $k [coc::um $w] [format %.2f $v] $c [coc::um [dict get $r l_nm]] \
                        [format %.6e [dict get $r i]] [format %.6e [dict get $r cgg]] [format %.6e [dict get $r cdb]] [format %.6e [dict get $r coc]]]
                }
            }
        }
    }
    lappend runs [list $c $secs [expr {[llength $probes] * 4}] [format %.3g $imin] $nfb $nrep]
}
coc::write_tsv [file join $out stack-sweep.tsv] {type config w_um vdd_v corner l_um i_avg_A cgg_avg_F cdb_avg_F coc_A_per_F} $sweeprows
coc::write_tsv [file join $out stack-runs.tsv] {session seconds instances smallest_in_band_current_A transient_op_fallbacks points_by_dc_sweep} $runs
coc::write_tsv [file join $out stack.tsv] $coc::stack_columns $table
foreach r $runs { puts "stack.tcl: session [lindex $r 0]: [lindex $r 1] s, [lindex $r 2] instances, [lindex $r 4] op runs through the transient-op fall-back, [lindex $r 5] series points solved again by a DC sweep of the middle node" }
puts "stack.tcl: finger widths [join [lmap {t w} $fw { format "%s %s" [coc::code $t] [coc::um $w] }] {, }]; wrote [file join $out stack.tsv]"
coc::stamp $out stack
exit 0
