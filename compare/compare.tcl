#!/usr/bin/env tclsh
# EFLAB kit comparison, inverter (EFLAB specification, §6.3): the lab cell of the inv lab against
# its kit twin, at every supply of §4.1 and every corner of §4.2 (both read from the
# specification's values).  Run by `make compare`:
#   tclsh compare/compare.tcl
# Environment: PDK_ROOT (required); EFLAB_BUILD (build folder, default build/); CMP_REPORT
# (markdown report, default reports/compare.md).
# Steps:
#  1. compare/extract.tcl in Magic, three runs: the EFLAB cell from its .mag, the kit cell from
#     `gds read` of the kit's GDS library, and the kit cell from its .mag paint (GDS pointer
#     properties removed); the two kit netlists must list the same devices and capacitors.
#  2. Area from FIXED_BBOX of the EFLAB .mag and of the kit .mag; the kit's LEF SIZE must agree.
#  3. Each netlist is copied to build/compare/net/ with its elements in a fixed order (see
#     cmp::normalize_netlist).  Per cell, corner and supply, ngspice runs (at most 3 at once, one
#     thread each; simulator options of the corner from bench/lib/simopts.tcl):
#     probe  FO4 bench with a half-period from 1 ms up by 100x until it covers 20 x the delays, and
#            a DC sweep at both input states: leakage
#            of one copy with an ideal input, its DC output levels (do they pass VDD/2?), and the
#            FO4 circuit's DC DUT supply currents and output levels;
#     final  FO4 bench with half-period k * max(|tpLH|, |tpHL|) (3 digits; k = 20, then 80, then
#            320 while the end of a half-period is not settled) and source edges of
#            max(|tpLH|, |tpHL|) / 50, from the delays of the run before; made again from its own
#            delays while they differ from those by more than 10 %: delays, one-cycle energy;
#     ring   29-stage ring of the cell, run until rising crossing 11 of one node (a count of
#            periods; at most 30 * 29 * (|tpLH| + |tpHL|)): frequency over rising crossings 3 to
#            11, the supply charge over those 8 periods (energy per cycle) and the node's swing
#            over them.
#     build/compare/runs.tsv lists each ngspice run with its time.
#     A cell whose DC output levels do not pass VDD/2 gets "noswing" for the delay, energy and
#     ring figures (the final and ring runs are not made for it): a measured result.
#  4. Every current that a figure rests on is checked against the corner's abstol and gmin
#     (EFLAB specification §4.4, cmp::resolution_faults): a current not resolved fails the
#     comparison, naming the figure and the current.  Then each row's last probe, final FO4 run
#     and ring run again with gmin, abstol, chgtol and vntol of both option sets divided by the
#     specification's 4.4.tightening_factor (cmp::tight_row); every figure of the row must move by
#     at most 4.4.max_change_fraction (cmp::accuracy): build/compare/accuracy.tsv and the row
#     sim.accuracy (met, or unmet naming the figure or the run that failed; such a failure does
#     not fail the comparison itself).
#  5. build/compare/compare.tsv, read back by the report parser; the figure of §6.4(b)
#     (cmp::edp_judge); the report (reports/compare.md); build/results/compare.tsv with the row
#     compare.<cell> (met when every supply and corner was run for both cells), the figure
#     figure.edp.<cell> (met or unmet as judged) and sim.accuracy (step 4).
# Exit 1 on any failure (the first failed run stops the others), with build/results/compare.tsv
# saying unmet and why, and no report written.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set build [expr {[info exists env(EFLAB_BUILD)] && $env(EFLAB_BUILD) ne "" ? [file normalize $env(EFLAB_BUILD)] : [file join $root build]}]
set out [file join $build compare]
set results [file join $build results compare.tsv]
set report [expr {[info exists env(CMP_REPORT)] && $env(CMP_REPORT) ne "" ? [file normalize $env(CMP_REPORT)] : [file join $root reports compare.md]}]
# The row this driver shows; named here too for a failure before the specification is read.
set row compare.eflab__inv_1

proc results {lines} {
    global results
    file mkdir [file dirname $results]
    set h [open $results w]
    foreach l $lines { puts $h [join $l \t] }
    close $h
}

proc die {msg} {
    global row
    puts stderr "compare: FAIL: $msg"
    results [list [list $row unmet "compare failed: [string map {\t { } \n { }} $msg]"]]
    exit 1
}

proc rd {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc wr {f s} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $s; close $h }

if {[catch {source [file join $here lib.tcl]} msg]} { die "compare/lib.tcl: $msg" }
set pair [dict get $cmp::settings pair]
set row compare.[lindex $pair 0]
set fig figure.edp.[lindex $pair 0]
set supplies [dict get $cmp::settings supplies]
set corners [dict keys [dict get $cmp::settings corners]]
foreach c $corners {
    if {[catch {::eflab::simopts::options $c dc; ::eflab::simopts::options $c tran} msg]} { die $msg }
}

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
cd $sim

# ngspice runs: the bench library's job runner (bench/lib/jobs.tcl), at most its limit at once,
# one thread each; every run is logged for build/compare/runs.tsv.
namespace eval ::cmp::jobs { variable runs 0; variable log {} }

# Write a deck, run it, parse it; errors name the deck.
proc ::cmp::simulate {name deck expect prio} {
    global sim
    wr [file join $sim $name.sp] $deck
    incr ::cmp::jobs::runs
    set r [::eflab::bench::run_here [dict create name $name dir $sim deck $name.sp log [file join $sim $name.out] \
        timeout [dict get $::cmp::settings timeout_s] prio $prio]]
    lappend ::cmp::jobs::log [list $name [format %.1f [dict get $r seconds]]]
    switch -- [dict get $r status] {
        ok      {}
        aborted { error "$name: aborted" }
        timeout { error "$name: timed out after [dict get $::cmp::settings timeout_s] s" }
        exit    { error "$name: ngspice exited with an error (status [dict get $r rc])" }
        default { error "$name: [dict get $r out]" }
    }
    if {[catch {::cmp::parse [dict get $r out] $expect} m]} { error "$name: $m (see [file join $sim $name.out])" }
    return $m
}

# One cell at one corner and supply: probe, final FO4 run(s), ring, the check of the currents
# its figures rest on.  Sets ::cmp::rows(which,corner,vdd).
proc ::cmp::chain {prio which cell corner process temp vdd} {
    global netfile ports lib size
    variable settings
    set s $settings
    set vk [vkey $vdd]
    set abstol [dict create dc [::eflab::simopts::abstol $corner dc] tran [::eflab::simopts::abstol $corner tran]]
    set gmin [dict create dc [::eflab::simopts::gmin $corner dc] tran [::eflab::simopts::gmin $corner tran]]
    set base [dict create cell $cell ports [dict get $ports $which] lib $lib process $process \
        temp $temp vdd $vdd options [::eflab::simopts::options $corner tran] \
        dc_option [::eflab::simopts::option_line $corner dc] \
        tran_option [::eflab::simopts::option_line $corner tran] \
        fanout [dict get $s fanout] netlist [dict get $netfile $which]]
    set tag ${which}_${corner}_[string map {. v} $vk]
    set what "$cell, $corner ($process $temp C), $vk V"
    # probe: half-periods from probe_h_start up by probe_h_factor (at most probe_tries runs)
    # until the half-period is at least probe_cover x the larger measured delay; a cell whose DC
    # levels show no swing needs one probe only
    set h [dict get $s probe_h_start]
    for {set try 1} {1} {incr try} {
        set cfg [dict merge $base [dict create h $h tr [expr {$h / 1000.0}] tstep [expr {$h / 1000.0}] dc 1 probe 1]]
        lassign [fo4_deck $cfg] deck expect
        set pm [simulate fo4probe_${tag}_$try $deck $expect $prio]
        set pcfg $cfg
        set sw [swing $pm $vdd]
        if {![probe_short $pm $sw $h [dict get $s probe_cover]]} break
        if {$try >= [dict get $s probe_tries]} {
            error "$tag: probe runs up to a half-period of [g $h] s did not cover [dict get $s probe_cover] x the delays (tpLH [dict get $pm tplh], tpHL [dict get $pm tphl])"
        }
        set h [expr {$h * [dict get $s probe_h_factor]}]
    }
    # The DC currents are known now: a figure resting on one the options do not resolve fails
    # the comparison here, before the longer runs.
    set f [resolution_faults $what [lsearch -all -inline -exact -index 3 [row_currents $pm $sw "" ""] dc] \
        $abstol $gmin $vdd [dict get $s current_factor]]
    if {[llength $f]} { error "simulator resolution: [join $f {; }]" }
    set d [list [delay $pm tplh $sw] [delay $pm tphl $sw]]
    lassign [leakage $pm $vdd] l0 l1 lavg
    lassign [dict get $size $which] wum hum
    set r [dict create cell $cell corner $corner process $process temp_c $temp vdd_v $vk \
        area_um2 [format %.4f [expr {$wum * $hum}]] width_um $wum height_um $hum \
        leak_in0_w [g $l0] leak_in1_w [g $l1] leak_avg_w [g $lavg] \
        y_in0_v [g [need $pm yk0]] y_in1_v [g [need $pm yk1]] \
        abstol_dc_a [dict get $abstol dc] abstol_tran_a [dict get $abstol tran] \
        gmin_dc_s [dict get $gmin dc] gmin_tran_s [dict get $gmin tran]]
    if {!$sw} {
        foreach c $::cmp::swingcols { dict set r $c noswing }
        set cur [row_currents $pm 0 "" ""]
    } else {
        # final FO4 runs
        set k [dict get $s k_start]
        for {set try 1} {1} {incr try} {
            set h [half_period $k {*}$d]
            set tr [edge_time [dict get $s edge_div] {*}$d]
            set cfg [dict merge $base [dict create h $h tr $tr tstep [expr {$h / 1000.0}] dc 0 probe 0]]
            lassign [fo4_deck $cfg] deck expect
            set fm [simulate fo4_${tag}_$try $deck $expect $prio]
            set fcfg $cfg
            set dn [list [need $fm tplh] [need $fm tphl]]
            # the settling check compares the transient's currents with the DC ones: the
            # larger (transient) abstol bounds what it resolves
            set bad [unsettled $pm $fm $vdd [dict get $abstol tran]]
            set same [delays_agree $d $dn [dict get $s delay_rel]]
            if {$same && ![llength $bad]} break
            if {$try >= [dict get $s final_tries]} {
                set why {}
                if {[llength $bad]} { lappend why "not settled at the end of half-period(s) $bad (k = $k)" }
                if {!$same} { lappend why "delays [lmap x $dn {g $x}] differ from [lmap x $d {g $x}] that set the run" }
                error "$tag: FO4 run [join $why {, }] after $try runs"
            }
            if {[llength $bad]} { set k [expr {$k * [dict get $s k_factor]}] }
            if {!$same} { set d $dn }
        }
        lassign $dn tplh tphl
        lassign [energies $pm $fm $vdd $h] ec ed
        dict set r tplh_s [g $tplh]; dict set r tphl_s [g $tphl]
        dict set r e_cycle_j [g $ec]; dict set r e_dyn_j [g $ed]
        dict set r half_period_s [g $h]; dict set r edge_s [g $tr]
        # ring: it runs until rising crossing rb of r0 (a count of periods), at most
        # ring_tstop_max x the estimate from the FO4 delays
        set pest [expr {[dict get $s stages] * (abs($tplh) + abs($tphl))}]
        set ra [dict get $s ring_rise_a]; set rb [dict get $s ring_rise_b]
        set tstop [expr {[dict get $s ring_tstop_max] * $pest}]
        set cfg [dict merge $base [dict create stages [dict get $s stages] \
            tstep [expr {$pest / [dict get $s ring_steps]}] tstop $tstop rise_a $ra rise_b $rb]]
        lassign [ring_deck $cfg] deck expect
        set rm [simulate ring_$tag $deck $expect $prio]
        set rcfg $cfg
        if {[dict get $rm ta] eq "failed" || [dict get $rm tb] eq "failed"} {
            error "$tag: the ring did not reach rising crossing $rb of r0 in [g $tstop] s (see [file join [pwd] ring_$tag.out])"
        }
        lassign [ring_energy $rm $vdd $ra $rb] re ri
        dict set r ring_f_hz [g [ring_freq $rm $ra $rb]]
        dict set r ring_e_cycle_j [g $re]
        dict set r ring_swing_v [g [expr {[need $rm rmax] - [need $rm rmin]}]]
        set cur [row_currents $pm 1 [expr {abs([need $fm q]) / (2.0 * $h)}] $ri]
    }
    lassign [smallest_current $cur $abstol] imin ix iof
    dict set r imin_a [g $imin]; dict set r imin_ratio [g $ix]; dict set r imin_of $iof
    # A figure resting on a current the options do not resolve fails the comparison.
    set f [resolution_faults $what $cur $abstol $gmin $vdd [dict get $s current_factor]]
    if {[llength $f]} { error "simulator resolution: [join $f {; }]" }
    set ::cmp::rows($which,$corner,$vk) $r
    # EFLAB specification, §4.4: the row's last probe, its final FO4 run and its ring again with
    # the corner's options tightened; a run that cannot be made is recorded (the row sim.accuracy
    # then says so), it does not fail the comparison.
    if {![info exists fcfg]} { set fcfg ""; set rcfg "" }
    if {[catch {tight_row $prio $tag $corner $vdd $pcfg $fcfg $rcfg $sw} t]} {
        if {[string match *aborted $t]} { error $t }
        set t [dict create error $t]
    }
    set ::cmp::tight($which,$corner,$vk) $t
}

# The figures of one row again, from its last probe PCFG, final FO4 run FCFG and ring RCFG (deck
# settings; the last two "" without swing SW) with gmin, abstol, chgtol and vntol of both analyses
# divided by 4.4.tightening_factor (::eflab::simopts::tightened; reltol is not tightened: a ring at
# reltol 1e-5 stopped with "Timestep too small").  Returns a dict figure -> value (the columns
# leak_in0_w leak_in1_w and, with swing, tplh_s tphl_s e_cycle_j e_dyn_j ring_f_hz ring_e_cycle_j).
proc ::cmp::tight_row {prio tag corner vdd pcfg fcfg rcfg sw} {
    variable settings
    set f [spec 4.4.tightening_factor]
    set tdc [::eflab::simopts::tightened [::eflab::simopts::values $corner dc] $f]
    set ttr [::eflab::simopts::tightened [::eflab::simopts::values $corner tran] $f]
    set o [dict create options [::eflab::simopts::format_values $ttr] \
        dc_option [::eflab::simopts::option_line_of $tdc] tran_option [::eflab::simopts::option_line_of $ttr]]
    lassign [fo4_deck [dict merge $pcfg $o]] deck expect
    set pm [simulate tight_fo4probe_$tag $deck $expect $prio]
    lassign [leakage $pm $vdd] l0 l1
    set t [dict create leak_in0_w [g $l0] leak_in1_w [g $l1]]
    if {!$sw} { return $t }
    lassign [fo4_deck [dict merge $fcfg $o]] deck expect
    set fm [simulate tight_fo4_$tag $deck $expect $prio]
    lassign [energies $pm $fm $vdd [dict get $fcfg h]] ec ed
    dict set t tplh_s [g [need $fm tplh]]; dict set t tphl_s [g [need $fm tphl]]
    dict set t e_cycle_j [g $ec]; dict set t e_dyn_j [g $ed]
    lassign [ring_deck [dict merge $rcfg $o]] deck expect
    set rm [simulate tight_ring_$tag $deck $expect $prio]
    set ra [dict get $settings ring_rise_a]; set rb [dict get $settings ring_rise_b]
    if {[dict get $rm ta] eq "failed" || [dict get $rm tb] eq "failed"} {
        error "$tag: the ring with tightened options did not reach rising crossing $rb of r0"
    }
    dict set t ring_f_hz [g [ring_freq $rm $ra $rb]]
    dict set t ring_e_cycle_j [g [lindex [ring_energy $rm $vdd $ra $rb] 0]]
    return $t
}

set ::cmp::pending 0
set ::cmp::errors {}
proc ::cmp::chain_body {args} {
    if {[catch {::cmp::chain {*}$args} msg]} {
        if {![string match *aborted $msg]} { lappend ::cmp::errors $msg }
        ::eflab::bench::abort
    }
    incr ::cmp::pending -1
    if {$::cmp::pending == 0} { set ::cmp::done 1 }
}
# The chains in priority order: the highest supply first (in the first full run the chains at
# 0.60 V took the longest, by their rings), so that the short ones fill in at the end.
set i 0
foreach vdd [lsort -real -decreasing $supplies] {
    foreach corner $corners {
        lassign [dict get $cmp::settings corners $corner] process temp
        foreach {which cell} [list eflab $ecell kit $kcell] {
            incr ::cmp::pending
            after idle [list coroutine ::cmp::co[incr i] ::cmp::chain_body $i $which $cell $corner $process $temp $vdd]
        }
    }
}
vwait ::cmp::done
cd $root
if {[llength $::cmp::jobs::log]} {
    wr [file join $out runs.tsv] "run\tseconds\n[join [lmap x $::cmp::jobs::log {join $x \t}] \n]\n"
}
if {[llength $::cmp::errors]} { die [join $::cmp::errors "; "] }

# ---------------------------------------------------------------- 4. outputs
set rows {}
foreach corner $corners {
    foreach vdd $supplies {
        foreach which {eflab kit} { lappend rows $::cmp::rows($which,$corner,[cmp::vkey $vdd]) }
    }
}
set tsv [file join $out compare.tsv]
if {[catch {
    cmp::write_tsv $tsv $rows
    set table [cmp::read_tsv [rd $tsv] [list $ecell $kcell] $corners $supplies]
} msg]} { die $msg }
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

# The figure of §6.4(b): at the design supply, typical corner.
set dv [cmp::vkey [dict get $cmp::settings design_vdd]]
if {"typical" ni $corners || [cmp::vkey [dict get $cmp::settings design_vdd]] ni [lmap v $supplies {cmp::vkey $v}]} {
    die "the specification's corners or supplies lack the typical corner or the design supply"
}
lassign [cmp::edp_judge [dict get $table $ecell,typical,$dv] [dict get $table $kcell,typical,$dv] \
    [dict get $cmp::settings edp_ratio_max] [dict get $cmp::settings area_ratio_max]] fst fdet
set fdet "$ecell against $kcell at $dv V, typical corner: $fdet"

set d [dict get $devices eflab]; set dk [dict get $devices kit]
set fo [dict get $cmp::settings fanout]
set st [dict get $cmp::settings stages]
set ra [dict get $cmp::settings ring_rise_a]; set rb [dict get $cmp::settings ring_rise_b]
set cornertext [join [lmap c $corners {format "%s (%s %s C)" $c {*}[dict get $cmp::settings corners $c]}] ", "]
set supplytext "[join [lmap v $supplies {cmp::vkey $v}] {, }] V"
set info [dict create \
    extraction "Extraction (the same Magic commands for both cells: `extract style ngspice()`, `extract all`, `ext2spice lvs`, `ext2spice cthresh 0`, with the kit magicrc): $ecell from [lindex $pair 1] ([join $d {; }]); $kcell from `gds read` of the kit's sky130_fd_sc_hd GDS at run time ([join $dk {; }]), and again from the kit .mag with its GDS pointer properties removed: the two kit netlists list the same devices and capacitors. Area: FIXED_BBOX of each .mag (the kit's equals its LEF SIZE)." \
    bench "Bench, at each supply ($supplytext) and corner ($cornertext); simulator options below. FO4 = ideal source -> driver (same cell, loaded by the DUT and [expr {$fo - 1}] more copies) -> DUT (own supply) -> $fo copies. tpLH/tpHL: DUT input 50 % to DUT output 50 %. Energy per transition = VDD x supply charge of the DUT over one full input cycle (2 transitions, from a settled state to the same state) / 2, at the half-period shown (k x the larger |delay|, k = 20, raised x4 until every half-period end is within 1 % VDD of the DC level and 5 % + abstol of the DC current; source edges the larger |delay| / 50, from the delays of the run before, the run made again until its delays agree with those within 10 %); dynamic = the same less the DUT's DC current over each half. Leakage: VDD x supply current of one copy with its input at 0 / at VDD (DC). Every supply current and charge (leakage, the DUT's DC currents, its currents at the end of each half, the cycle's charge, the ring's charge) is read on the ground side, through a 0 V source between the cells' VGND and VNB and ground: in a settled state, and over a full cycle or whole periods, what enters by VPWR and VPB leaves by VGND and VNB. Read through the source at VDD, a current carries the round-off of potentials near VDD through the models' 50 ohm body resistors: about 1e-18 A at 0.20 V in a DC reading (the kit inverter's slow-corner leakage with its input high, 1.7e-20 A on the ground side, read 1.7e-18 to 2.9e-18 A at VDD), and the charge of 8 periods of the kit ring at the slow corner and 0.40 V moved 22 % between transient abstol 1e-19 and 1e-21 read at VDD, 0.03 % read on the ground side. Ring: $st copies on one supply, run until rising crossing $rb of one node; frequency over [expr {$rb - $ra}] periods from rising crossing $ra of one node on; energy per cycle = VDD x supply charge over those periods / [expr {$rb - $ra}]. \"no swing\": the cell's DC output levels do not pass VDD/2 (the final and ring runs are then not made)." \
    notes [list] figure [list $fig $fst $fdet]]
set notes {}
set noswing {}
foreach corner $corners {
    foreach vdd $supplies {
        foreach c [list $ecell $kcell] {
            set r [dict get $table $c,$corner,[cmp::vkey $vdd]]
            set at "$c at $corner, [dict get $r vdd_v] V"
            if {[dict get $r tplh_s] eq "noswing"} {
                lappend noswing $at
                lappend notes "$at: no swing (a measured result): DC output [dict get $r y_in0_v] V with input low and [dict get $r y_in1_v] V with input high (VDD/2 = [format %.2f [expr {[dict get $r vdd_v] / 2.0}]] V)."
            } elseif {[dict get $r tplh_s] < 0 || [dict get $r tphl_s] < 0} {
                lappend notes "$at: a negative 50 %-50 % delay was measured (the output crosses VDD/2 before the input does on that edge)."
            }
        }
    }
}
# EFLAB specification, §4.4: the table's figures again with the options tightened.
set tk [dict create]
foreach k [array names ::cmp::tight] {
    lassign [split $k ,] which corner vk
    dict set tk [expr {$which eq "eflab" ? $ecell : $kcell}],$corner,$vk $::cmp::tight($k)
}
if {[catch {cmp::accuracy $table $tk [cmp::spec 4.4.max_change_fraction]} a]} { die "accuracy: $a" }
lassign $a accok accdet accrows
set atxt "row\tfigure\tbase\ttightened\tchange_pct\tjudged_against\tverdict\n"
foreach r $accrows { append atxt [join $r \t]\n }
wr [file join $out accuracy.tsv] $atxt
lappend notes "Accuracy (EFLAB specification §4.4), [expr {$accok ? "met" : "not met"}]: $accdet (build/compare/accuracy.tsv)."
lappend notes "Netlists, decks and ngspice outputs of a run: build/compare/ (`make compare`)."
dict set info notes $notes
set rdet "every supply ($supplytext) at every corner ($cornertext) run for $ecell and $kcell ([llength $rows] rows in [file tail $tsv]); no swing: [expr {[llength $noswing] ? [join $noswing {; }] : {none}}]"
dict set info row [list $row met $rdet]
if {[catch {wr $report [cmp::report_md $table [list $ecell $kcell] $corners $supplies $info]} msg]} { die $msg }
results [list [list $row met $rdet] [list $fig $fst $fdet] [list sim.accuracy [expr {$accok ? "met" : "unmet"}] "kit comparison: $accdet"]]
puts "compare: wrote $tsv, $report, $results ([format %.0f $secs] s, $::cmp::jobs::runs ngspice runs, at most $::eflab::bench::max_jobs at once)"
puts "compare: $fig $fst: $fdet"
exit 0
