#!/usr/bin/env tclsh
# CoC channel-length bench, spine form (EFLAB specification, §5.1 and §5.2; method of the
# "Sub-threshold channel-length optimisation thesis (Current-over-Capacitance method)", §5.1).
#
#   tclsh bench/coc/coc.tcl ?-out DIR?        (default DIR = build/coc under the repository)
#
# Writes ONE ngspice deck (DIR/coc.sp) and runs ONE ngspice session (one thread, DIR/.spiceinit)
# that holds every (type, W, L, bias point) device as its own instance on two shared ideal
# sources, runs one `op` with the op-point parameters of every instance saved and printed, then one
# single-frequency `ac` on eight extra check devices whose AC gate capacitance must equal
# cgg+cgso+cgdo+cgbo (the Cgg sum used below).  Parses the printout (DIR/ngspice.log), then
# writes DIR/sweep.tsv (per L) and DIR/coc.tsv (per type, W, VDD, corner).  Any fault (missing,
# non-numeric or NaN value, an ngspice error line, a non-zero exit, a failed check) ends with a
# message and exit status 1, and no table is written.
#
# Spine scope: sky130_fd_pr__nfet_01v8 W 0.42/0.84 and sky130_fd_pr__pfet_01v8 W 0.42/0.44 at
# 0.20 V, typical corner (tt, 25 C).  The lvt types, 0.40/0.60 V and slow/fast corners are
# not run here.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here coclib.tcl]

proc fail {msg} { puts stderr "coc.tcl: FAIL: $msg"; exit 1 }

set out [file join $root build coc]
set args $argv
while {[llength $args]} {
    set args [lassign $args a]
    switch -- $a {
        -out { if {![llength $args]} { fail "-out needs a folder" }; set args [lassign $args out] }
        default { fail "unknown argument '$a' (usage: tclsh bench/coc/coc.tcl ?-out DIR?)" }
    }
}
set out [file normalize $out]

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $lib]} { fail "model library $lib not found (PDK_ROOT=$env(PDK_ROOT))" }
if {[auto_execok ngspice] eq ""} { fail "ngspice not on PATH" }

# Bench settings: coc::settings in coclib.tcl (values and their sources are listed there).
dict with coc::settings {}
set lgrid [coc::lgrid_nm $l_min_nm $l_max_nm $l_step_nm]

set t0 [clock milliseconds]
file mkdir $out
# Remove the previous run's results first so a failed run leaves no table behind.
foreach f {coc.tsv sweep.tsv ngspice.log coc.sp} { file delete -force [file join $out $f] }

lassign [coc::deck [dict create lib $lib corner $corner temp $temp vdd $vdd \
    devices $devices lgrid $lgrid acchk $acchk options $options solver $solver]] deck expect
set h [open [file join $out coc.sp] w]; puts -nonewline $h $deck; close $h
set h [open [file join $out .spiceinit] w]
puts $h "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $h

set log [file join $out ngspice.log]
set pwd [pwd]
cd $out
set rc [catch {exec ngspice -b coc.sp >$log 2>@1} msg opts]
cd $pwd
if {$rc} {
    if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
        fail "ngspice exited with status [lindex [dict get $opts -errorcode] 2] (see $log)"
    }
    fail "ngspice did not run: $msg"
}
if {[catch {coc::parse_file $log $expect} vals]} { fail "$vals (see $log)" }

# AC check of the Cgg sum.
set k 0
foreach chk $acchk {
    lassign $chk t w_nm l_nm b
    incr k
    set model [dict get $typename $t]
    set name "xk${k}${t}${w_nm}_${l_nm}_${b}"
    set sum 0.0
    foreach p {cgg cgso cgdo cgbo} { set sum [expr {$sum + [dict get $vals "@m.$name.m$model\[$p\]"]}] }
    if {[catch {coc::ac_check $sum [dict get $vals cac$k] $ac_rel} d]} { fail "$name: $d" }
    set acdev($k) $d
}

# The shortest length a cell may draw (EFLAB specification §3.3, revision 2): gate length is the
# device parameter of §5, never below the type's minimum L of §2.2; the gate-length margin of
# §3.3 (3.3.gate_length_margin_um, 0 in revision 2) is added to it.  Both values are read from
# the specification's eflab-spec.tcl.
set specf [file join $root .. shared spec eflab-spec.tcl]
if {![file readable $specf]} { fail "specification values $specf not found" }
namespace eval ::eflab_spec {}
source $specf
proc draw_min_nm {tn} {
    set minl [dict get $::eflab_spec::values 2.2.min_l_um]
    if {![dict exists $minl $tn]} { fail "the specification (2.2.min_l_um) has no minimum L for $tn" }
    expr {round(([dict get $minl $tn] + [dict get $::eflab_spec::values 3.3.gate_length_margin_um]) * 1000)}
}

# Sweeps and summary.
set sweeprows {}
set table {}
set summaries {}
foreach dev $devices {
    lassign $dev t w_nm
    if {[catch {coc::sweep $vals $t $w_nm $lgrid} rows]} { fail $rows }
    set tn [dict get $typename $t]
    if {[catch {coc::summarise $rows $band_frac [draw_min_nm $tn]} s]} { fail $s }
    foreach r $rows {
        lappend sweeprows [list $tn [coc::um $w_nm] [format %.2f $vdd] $cornname [coc::um [dict get $r l_nm]] \
            {*}[lmap k {ia ib i cgga cggb cgg cdba cdbb cdb coc} { format %.6e [dict get $r $k] }]]
    }
    lappend summaries [list $tn $w_nm $s $rows]
}
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
foreach sm $summaries {
    lassign $sm tn w_nm s
    lappend table [list $tn [coc::um $w_nm] [format %.2f $vdd] $cornname \
        [coc::um [dict get $s l_coc_nm]] [coc::um [dict get $s l_imax_nm]] \
        [coc::um [dict get $s band_lo_nm]] [coc::um [dict get $s band_hi_nm]] \
        [format %.6g [dict get $s coc_best]] [coc::um [draw_min_nm $tn]] [coc::um [dict get $s l_drawn_nm]] \
        [format %.3f [dict get $s coc_drawn_frac]] $secs]
}

coc::write_tsv [file join $out sweep.tsv] \
    {type w_um vdd_v corner l_um i_a_A i_b_A i_avg_A cgg_a_F cgg_b_F cgg_avg_F cdb_a_F cdb_b_F cdb_avg_F coc_A_per_F} $sweeprows
coc::write_tsv [file join $out coc.tsv] $coc::columns $table

# Console summary (also the values at the CoC length, for the report).
puts "coc.tcl: [llength $lgrid] L values x [llength $devices] devices x 2 bias points in one ngspice session, $secs s wall"
puts [format "coc.tcl: AC gate-capacitance check, largest relative difference %.2g (limit %g)" \
    [tcl::mathfunc::max {*}[lmap k [array names acdev] { set acdev($k) }]] $ac_rel]
foreach sm $summaries {
    lassign $sm tn w_nm s rows
    set r [lindex $rows [lsearch -exact [lmap x $rows { dict get $x l_nm }] [dict get $s l_coc_nm]]]
    puts [format "coc.tcl: %s W=%s: L_coc=%s L_imax=%s band %s..%s%s  CoC=%.4g A/F  I=%.4g A Cgg=%.4g F Cdb=%.4g F" \
        $tn [coc::um $w_nm] [coc::um [dict get $s l_coc_nm]] [coc::um [dict get $s l_imax_nm]] \
        [coc::um [dict get $s band_lo_nm]] [coc::um [dict get $s band_hi_nm]] \
        [expr {[dict get $s band_nout] ? " (+[dict get $s band_nout] in-band points outside this run)" : ""}] \
        [dict get $s coc_best] [dict get $r i] [dict get $r cgg] [dict get $r cdb]]
}
puts "coc.tcl: wrote [file join $out coc.tsv] and [file join $out sweep.tsv]"
exit 0
