#!/usr/bin/env tclsh
# EFLAB kit comparison, inverter (EFLAB specification, §6.3), spine: 0.20 V at the typical and
# slow corners.  Run by `make compare`:
#   tclsh compare/compare.tcl
# Environment: PDK_ROOT (required); EFLAB_BUILD (build folder, default build/); CMP_REPORT
# (markdown report, default reports/compare.md).
# Steps:
#  1. compare/extract.tcl in Magic, three runs: the EFLAB cell from its .mag, the kit cell from
#     `gds read` of the kit's GDS library, and the kit cell from its .mag paint (GDS pointer
#     properties removed); the two kit netlists must list the same devices and capacitors.
#  2. Area from FIXED_BBOX of the EFLAB .mag and of the kit .mag; the kit's LEF SIZE must agree.
#  3. Each netlist is copied to build/compare/net/ with its elements in a fixed order (see
#     cmp::normalize_netlist).  Per cell and corner, ngspice runs (at most 3 at once, one thread each):
#     probe  FO4 bench with a 1000 s half-period, and a DC sweep at both input states: leakage
#            of one copy with an ideal input, its DC output levels (do they pass VDD/2?), and the
#            FO4 circuit's DC DUT supply currents and output levels;
#     final  FO4 bench with half-period k * max(|tpLH|, |tpHL|) of the probe (3 digits) (k = 20, then 80,
#            then 320 while the end of a half-period is not settled): delays, one-cycle energy;
#     ring   29-stage ring of the cell, run for 12 * 29 * (|tpLH| + |tpHL|): frequency over
#            rising crossings 3 to 11 of one node.
#     A cell whose DC output levels do not pass VDD/2 gets "noswing" for the delay, energy and
#     ring figures (the final and ring runs are not made for it).
#  4. build/compare/compare.tsv, read back by the report parser; reports/compare.md;
#     build/results/compare.tsv (the unmet list line).
# Exit 1 on any failure, with build/results/compare.tsv saying unmet and why.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set build [expr {[info exists env(EFLAB_BUILD)] && $env(EFLAB_BUILD) ne "" ? [file normalize $env(EFLAB_BUILD)] : [file join $root build]}]
set out [file join $build compare]
set results [file join $build results compare.tsv]
set report [expr {[info exists env(CMP_REPORT)] && $env(CMP_REPORT) ne "" ? [file normalize $env(CMP_REPORT)] : [file join $root reports compare.md]}]
set pair [dict get $cmp::settings pair]
set row compare.[lindex $pair 0]
set todo "0.40 V and 0.60 V supplies and the fast corner (ff 125 C) not yet run"

proc result {status msg} {
    global results row
    file mkdir [file dirname $results]
    set h [open $results w]; puts $h "$row\t$status\t$msg"; close $h
}

proc die {msg} {
    puts stderr "compare: FAIL: $msg"
    result unmet "compare failed: [string map {\t { } \n { }} $msg]"
    exit 1
}

proc rd {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc wr {f s} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $s; close $h }

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { die "PDK_ROOT is not set" }
set pdk [file join $env(PDK_ROOT) sky130A]
set lib [file join $pdk libs.tech combined sky130.lib.spice]
set magicrc [file join $pdk libs.tech magic sky130A.magicrc]
set keflef [file join $pdk libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
foreach f [list $lib $magicrc $keflef] { if {![file exists $f]} { die "missing kit file $f" } }
foreach t {magic ngspice timeout} { if {[auto_execok $t] eq ""} { die "$t is not on PATH" } }

lassign $pair ecell emag kcell
set emag [file join $root $emag]
set kmag [file join $pdk libs.ref sky130_fd_sc_hd mag $kcell.mag]
foreach f [list $emag $kmag] { if {![file exists $f]} { die "missing $f" } }

set t0 [clock milliseconds]
file delete -force $out
file mkdir $out

# ---------------------------------------------------------------- 1. extraction
set xdir [file join $out extract]
foreach which {eflab kit kitmag} {
    set env(CMP_OUT) $xdir; set env(CMP_WHICH) $which
    set env(CMP_EFLAB_MAG) $emag; set env(CMP_KIT_CELL) $kcell
    set log [file join $out extract-$which.log]
    set rc [catch {exec timeout [dict get $cmp::settings timeout_s] magic -dnull -noconsole -rcfile $magicrc [file join $here extract.tcl] </dev/null >$log 2>@1} msg]
    if {$rc || ![file exists [file join $xdir $which done]]} {
        die "Magic extraction ($which) failed, see $log: $msg"
    }
}
set net [dict create]
foreach {which cell} [list eflab $ecell kit $kcell kitmag $kcell] {
    set f [file join $xdir $which $cell.spice]
    if {![file exists $f]} { die "no netlist $f" }
    dict set net $which [rd $f]
}
if {[cmp::devices [dict get $net kit]] ne [cmp::devices [dict get $net kitmag]]
    || [cmp::caps [dict get $net kit]] ne [cmp::caps [dict get $net kitmag]]} {
    die "kit netlists from the GDS and from the .mag paint differ"
}
foreach {which cell} [list eflab $ecell kit $kcell] {
    # The benches include a copy with the elements in a fixed order (repeatable runs).
    if {[catch {cmp::normalize_netlist [dict get $net $which] $cell} t]} { die "$cell: $t" }
    wr [file join $out net $cell.spice] $t
    dict set netfile $which [file join $out net $cell.spice]
    if {[catch {cmp::subckt_ports [dict get $net $which] $cell} p]} { die $p }
    dict set ports $which $p
    set devs [cmp::devices [dict get $net $which]]
    if {[llength $devs] != 2} { die "$cell: extracted [llength $devs] transistors, expected 2: $devs" }
    dict set devices $which $devs
    if {![llength [cmp::caps [dict get $net $which]]]} { die "$cell: extracted netlist has no capacitors" }
}

# ---------------------------------------------------------------- 2. area
if {[catch {
    dict set size eflab [cmp::mag_bbox_um [rd $emag]]
    dict set size kit [cmp::mag_bbox_um [rd $kmag]]
    set lefsize [cmp::lef_size_um [rd $keflef] $kcell]
} msg]} { die $msg }
if {$lefsize ne [dict get $size kit]} { die "$kcell: LEF SIZE $lefsize differs from FIXED_BBOX [dict get $size kit]" }

# ---------------------------------------------------------------- 3. simulation
set sim [file join $out sim]
file mkdir $sim
wr [file join $sim .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
cd $sim

namespace eval ::cmp::jobs {
    variable queue {}
    variable running 0
    variable max 3
    variable runs 0
}

# Run DECK (a file name in the sim folder) from inside a coroutine; returns {status text}.
proc ::cmp::jobs::run {deck} {
    variable queue
    lappend queue [list $deck [info coroutine]]
    after idle ::cmp::jobs::pump
    return [yield]
}

proc ::cmp::jobs::pump {} {
    variable queue; variable running; variable max; variable runs
    while {$running < $max && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job deck coro
        incr running; incr runs
        set ch [open |[list ngspice -b $deck 2>@1] r]
        fconfigure $ch -blocking 0
        set tmo [after [expr {int([dict get $::cmp::settings timeout_s] * 1000)}] [list ::cmp::jobs::timeout $ch]]
        set ::cmp::jobs::buf($ch) ""
        set ::cmp::jobs::tmo($ch) 0
        fileevent $ch readable [list ::cmp::jobs::readable $ch $deck $coro $tmo]
    }
}

proc ::cmp::jobs::timeout {ch} {
    set ::cmp::jobs::tmo($ch) 1
    foreach p [pid $ch] { catch {exec kill $p} }
}

proc ::cmp::jobs::readable {ch deck coro tmo} {
    variable running
    append ::cmp::jobs::buf($ch) [read $ch]
    if {![eof $ch]} return
    after cancel $tmo
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} msg]
    set text $::cmp::jobs::buf($ch)
    set timedout $::cmp::jobs::tmo($ch)
    unset ::cmp::jobs::buf($ch) ::cmp::jobs::tmo($ch)
    wr [file rootname $deck].out $text
    incr running -1
    set status ok
    if {$timedout} { set status "timed out after [dict get $::cmp::settings timeout_s] s" } \
    elseif {$rc} { set status "ngspice exited with an error: $msg" }
    after idle [list $coro [list $status $text]]
    after idle ::cmp::jobs::pump
}

# Write a deck, run it, parse it; errors name the deck.
proc ::cmp::simulate {name deck expect} {
    wr $name.sp $deck
    lassign [::cmp::jobs::run $name.sp] status text
    if {$status ne "ok"} { error "$name: $status" }
    if {[catch {::cmp::parse $text $expect} m]} { error "$name: $m (see [file join [pwd] $name.out])" }
    return $m
}

# One cell at one corner: probe, final FO4 run(s), ring.  Sets ::cmp::rows(which,corner).
proc ::cmp::chain {which cell corner process temp} {
    global netfile ports lib size
    variable settings
    set s $settings
    set vdd [dict get $s vdd]
    set base [dict create cell $cell ports [dict get $ports $which] lib $lib process $process \
        temp $temp vdd $vdd options [dict get $s options] fanout [dict get $s fanout] \
        netlist [dict get $netfile $which]]
    set tag ${which}_$corner
    # probe
    set h [dict get $s probe_h_s]
    set cfg [dict merge $base [dict create h $h tr [expr {min(1e-6, $h / 1000.0)}] tstep [expr {$h / 1000.0}] dc 1 probe 1]]
    lassign [fo4_deck $cfg] deck expect
    set pm [simulate fo4probe_$tag $deck $expect]
    set sw [swing $pm $vdd]
    set p_tplh [delay $pm tplh $sw]
    set p_tphl [delay $pm tphl $sw]
    lassign [leakage $pm $vdd] l0 l1 lavg
    lassign [dict get $size $which] wum hum
    set r [dict create cell $cell corner $corner process $process temp_c $temp vdd_v [format %.2f $vdd] \
        area_um2 [format %.4f [expr {$wum * $hum}]] width_um $wum height_um $hum \
        leak_in0_w [g $l0] leak_in1_w [g $l1] leak_avg_w [g $lavg] \
        y_in0_v [g [need $pm yk0]] y_in1_v [g [need $pm yk1]]]
    if {!$sw} {
        foreach c {tplh_s tphl_s e_cycle_j e_dyn_j half_period_s ring_f_hz ring_swing_v} { dict set r $c noswing }
        set ::cmp::rows($which,$corner) $r
        return
    }
    # final FO4 runs
    set k [dict get $s k_start]
    for {set try 1} {1} {incr try} {
        set h [half_period $k $p_tplh $p_tphl]
        set cfg [dict merge $base [dict create h $h tr [expr {$h / 1000.0}] tstep [expr {$h / 1000.0}] dc 0 probe 0]]
        lassign [fo4_deck $cfg] deck expect
        set fm [simulate fo4_${tag}_k[expr {int($k)}] $deck $expect]
        set bad [unsettled $pm $fm $vdd]
        if {![llength $bad]} break
        if {$try >= [dict get $s k_tries]} {
            error "$tag: FO4 run not settled at the end of half-period(s) $bad with k = $k after $try runs"
        }
        set k [expr {$k * [dict get $s k_factor]}]
    }
    set tplh [need $fm tplh]; set tphl [need $fm tphl]
    lassign [energies $pm $fm $vdd $h] ec ed
    dict set r tplh_s [g $tplh]; dict set r tphl_s [g $tphl]
    dict set r e_cycle_j [g $ec]; dict set r e_dyn_j [g $ed]; dict set r half_period_s [g $h]
    # ring
    set pest [expr {[dict get $s stages] * (abs($tplh) + abs($tphl))}]
    set ra [dict get $s ring_rise_a]; set rb [dict get $s ring_rise_b]
    set cfg [dict merge $base [dict create stages [dict get $s stages] tstep [expr {$pest / 3000.0}] \
        tstop [expr {[dict get $s ring_tstop_est] * $pest}] rise_a $ra rise_b $rb]]
    lassign [ring_deck $cfg] deck expect
    set rm [simulate ring_$tag $deck $expect]
    dict set r ring_f_hz [g [ring_freq $rm $ra $rb]]
    dict set r ring_swing_v [g [expr {[need $rm rmax] - [need $rm rmin]}]]
    set ::cmp::rows($which,$corner) $r
}

set ::cmp::pending 0
set ::cmp::errors {}
proc ::cmp::chain_body {args} {
    if {[catch {::cmp::chain {*}$args} msg]} { lappend ::cmp::errors $msg }
    incr ::cmp::pending -1
    if {$::cmp::pending == 0} { set ::cmp::done 1 }
}
set i 0
foreach {corner pc} [dict get $cmp::settings corners] {
    lassign $pc process temp
    foreach {which cell} [list eflab $ecell kit $kcell] {
        incr ::cmp::pending
        after idle [list coroutine ::cmp::co[incr i] ::cmp::chain_body $which $cell $corner $process $temp]
    }
}
vwait ::cmp::done
cd $root
if {[llength $::cmp::errors]} { die [join $::cmp::errors "; "] }

# ---------------------------------------------------------------- 4. outputs
set corners [dict keys [dict get $cmp::settings corners]]
set rows {}
foreach corner $corners { foreach which {eflab kit} { lappend rows $::cmp::rows($which,$corner) } }
set tsv [file join $out compare.tsv]
if {[catch {
    cmp::write_tsv $tsv $rows
    set table [cmp::read_tsv [rd $tsv] [list $ecell $kcell] $corners]
} msg]} { die $msg }
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

set d [dict get $devices eflab]; set dk [dict get $devices kit]
set info [dict create \
    extraction "Extraction (the same Magic commands for both cells: `extract style ngspice()`, `extract all`, `ext2spice lvs`, `ext2spice cthresh 0`, with the kit magicrc): $ecell from [lindex $pair 1] ([join $d {; }]); $kcell from `gds read` of the kit's sky130_fd_sc_hd GDS at run time ([join $dk {; }]), and again from the kit .mag with its GDS pointer properties removed: the two kit netlists list the same devices and capacitors. Area: FIXED_BBOX of each .mag (the kit's equals its LEF SIZE)." \
    bench "Bench ([dict get $cmp::settings vdd] V; ngspice options [dict get $cmp::settings options]): FO4 = ideal source (edges h/1000 long) -> driver (same cell, loaded by the DUT and [expr {[dict get $cmp::settings fanout] - 1}] more copies) -> DUT (own supply) -> [dict get $cmp::settings fanout] copies. tpLH/tpHL: DUT input 50 % to DUT output 50 %. Energy per transition = VDD x supply charge of the DUT over one full input cycle (2 transitions) / 2, at the half-period shown (k x the larger |delay|, k = 20, raised x4 until every half-period end is within 1 % VDD of the DC level and 5 % + abstol of the DC current); dynamic = the same less the DUT's DC current over each half. Leakage: VDD x supply current of one copy with its input at 0 / at VDD (DC). Ring: [dict get $cmp::settings stages] copies, frequency over [expr {[dict get $cmp::settings ring_rise_b] - [dict get $cmp::settings ring_rise_a]}] periods from rising crossing [dict get $cmp::settings ring_rise_a] of one node on. \"no swing\": the cell's DC output levels do not pass VDD/2 (the final and ring runs are then not made)." \
    notes [list] unmet $todo]
set notes {}
foreach corner $corners {
    foreach which {eflab kit} {
        set r $::cmp::rows($which,$corner)
        if {[dict get $r tplh_s] eq "noswing"} {
            lappend notes "[dict get $r cell] at $corner: DC output [dict get $r y_in0_v] V with input low and [dict get $r y_in1_v] V with input high (VDD/2 = [expr {[dict get $r vdd_v] / 2.0}] V)."
        } elseif {[dict get $r tplh_s] < 0 || [dict get $r tphl_s] < 0} {
            lappend notes "[dict get $r cell] at $corner: a negative 50 %-50 % delay was measured (the output crosses VDD/2 before the input does on that edge)."
        }
    }
}
lappend notes "Netlists, decks and ngspice outputs of a run: build/compare/ (`make compare`)."
dict set info notes $notes
if {[catch {wr $report [cmp::report_md $table [list $ecell $kcell] $corners $info]} msg]} { die $msg }
result unmet "0.20 V tt 25 C and ss -40 C done ([file tail $tsv]); $todo"
puts "compare: wrote $tsv, $report, $results ([format %.0f $secs] s, $::cmp::jobs::runs ngspice runs, at most $::cmp::jobs::max at once)"
exit 0
