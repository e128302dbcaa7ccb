#!/usr/bin/env tclsh
# Ring bench of the CoC method (EFLAB specification, §5.4-§5.7): device pairs ranked by the
# frequency and energy per cycle of 29-stage inverter rings, and the transient check of each lab
# gate's channel lengths.  Pre-layout netlists (bench/coc/ringlib.tcl); every device at the finger
# width of its type (§5.6, coc::finger_width) and at the CoC length of the single-device or stack
# bench; a stated wiring capacitance on every ring node (the settings' cw_F, below).
#
#   tclsh bench/coc/ring.tcl -phase pairs ?-out DIR? ?-j N?
#   tclsh bench/coc/ring.tcl -phase transient ?-out DIR? ?-j N?
#
# Reads DIR/coc.tsv and DIR/sweep.tsv (bench/coc/coc.tcl); the transient phase also DIR/stack.tsv
# (bench/coc/stack.tcl, run between the phases for the chosen pair's types) and the pairs phase's
# DIR/choice.tsv and DIR/pairs.tsv.
#  1. Pairs (§5.7, -phase pairs): every n-type x p-type of §2.2, with 1 or 2 fingers of each device, as an
#     inverter: the DC swing of §8.4 (input at each rail, fan-out of 4 copies, every supply at the
#     typical and slow corners), and the 29-stage ring at the design supply at the typical and slow
#     corners (frequency, energy per cycle, swing in the ring).  The kit's own inverter sizing
#     (sky130_fd_sc_hd__inv_1's devices, read from the kit's netlist) is run on the same ring as
#     the reference.  The choice (ring::choose): among the candidates that meet the swing
#     everywhere and oscillate with the swing at both corners, the fastest of those that reach both
#     terms of the library's figure §6.4(a) pre-layout (6.4.ring_freq_ratio_min times the kit
#     sizing's frequency, at most 6.4.ring_energy_ratio_max times its energy per cycle); else, of
#     those that reach the frequency term, the one with the least energy per cycle; else the fastest.
#  2. Transient check (§5.5, -phase transient): for the chosen inverter and for nand2, nor2 and a21oi (pre-layout,
#     the chosen pair's types and finger counts, their stack CoC lengths), the L of the n devices
#     on the ring's path is swept on the 5 nm grid over the 2 % band plus 30 nm on each side, the
#     p devices likewise where their CoC length is above the type's minimum L; L_transient is the
#     swept L of the highest ring frequency (0.20 V, typical).  Figure: |L_CoC - L_transient| at
#     most 5.5.max_dl_nm and f(L_CoC) >= 5.5.min_freq_ratio x f(L_transient).
# A run's length: 7.5 periods of an estimate from the CoC sweep's currents (ringlib), then
# within a sweep 7.5 measured periods of the variant before; a variant that shows fewer than 6 rising edges
# is run again with 4 times its length, at most twice (a limit by count); then it is written down
# as not oscillating.
# The pairs phase writes DIR/pairs.tsv, choice.tsv, review.tsv, ring-runs-pairs.tsv and the row
# coc.pairs to ring-results-pairs.tsv; the transient phase DIR/transient.tsv, tsweep.tsv,
# ring-accuracy.tsv, ring-runs-transient.tsv and the rows coc.transient.<gate> and the figure
# sim.accuracy.coc-rings to ring-results-transient.tsv.  A candidate that fails the DC swing is
# listed as failing with its DC figures; its rings are not run.

set here [file dirname [file normalize [info script]]]
source [file join $here coclib.tcl]
source [file join $here ringlib.tcl]

proc fail {msg} { puts stderr "ring.tcl: FAIL: $msg"; exit 1 }

# The per-stage wiring load (F): the mean over the 29 ring nets of the routed inverter block's
# C-only extraction (net capacitance plus the pin capacitances inside the driving and the driven
# cell), by `tclsh bench/coc/wireload.tcl` on the block that `.ci/run` built in a clean clone of
# fe4ecee (the inverter with its pfet at L 0.170): 1.26 fF (0.83 to 1.93 fF); on the block of a
# clean clone of e65cf86 (pfet at 0.150): 1.35 fF (0.83 to 2.42 fF).  tests/test_coc.tcl compares
# this value with each CI run's block (within 25 %).
set cw 1.2e-15
set fingers {1 2}

set usage "tclsh bench/coc/ring.tcl -phase pairs|transient ?-out DIR? ?-j N?"
if {[catch {coc::options $argv [dict create out [file join $::coc::root build coc] j 2 phase ""] $usage} o]} { fail $o }
dict with o {}
set jobs $j
if {$phase ni {pairs transient}} { fail "-phase must be pairs or transient (usage: $usage)" }
set out [file normalize $out]
set phase_files [dict create pairs {pairs.tsv choice.tsv review.tsv ring-runs-pairs.tsv ring-results-pairs.tsv} \
    transient {transient.tsv tsweep.tsv ring-accuracy.tsv ring-runs-transient.tsv ring-results-transient.tsv}]
foreach f [dict get $phase_files $phase] { file delete -force [file join $out $f] }
dict with coc::settings {}

if {[catch {
    set lib [coc::model_lib]
    set design [coc::spec 4.1.design_supply_v]
    set supplies [coc::spec 4.1.supplies_v]
    set stages [coc::spec 9.1.ring_stages]
    set swing [coc::spec 8.4.swing_fraction]
    set fanout [coc::spec 8.4.fanout]
    set eratio [coc::spec 6.4.ring_energy_ratio_max]
    set fratio [coc::spec 6.4.ring_freq_ratio_min]
    set frac [coc::spec 5.2.flat_band_fraction]
    set single [coc::read_table [file join $out coc.tsv]]
    set types [coc::spec 2.2.device_types]
    set ntypes {}; set ptypes {}
    foreach t $types { if {[coc::pol $t] eq "n"} { lappend ntypes $t } else { lappend ptypes $t } }
    set fw [dict create]
    foreach t $types { dict set fw $t [dict get [coc::finger_width $single $t] w_nm] }
} msg]} { fail $msg }

# The single-device sweep: type|w|vdd|corner|l -> {i cgg cdb} (for run lengths only).
if {[catch {
    set sweep [dict create]
    foreach r [coc::read_rows [file join $out sweep.tsv] {type w_um vdd_v corner l_um i_avg_A cgg_avg_F cdb_avg_F}] {
        set t [dict get $r type]; set w [expr {round([dict get $r w_um] * 1000)}]
        dict set sweep "$t|$w|[dict get $r vdd_v]|[dict get $r corner]|[expr {round([dict get $r l_um] * 1000)}]" \
            [list [dict get $r i_avg_A] [dict get $r cgg_avg_F] [dict get $r cdb_avg_F]]
    }
} msg]} { fail $msg }
# The single-device figures {i cgg cdb} of type T, width W nm and length L nm at supply VK and
# CORNER from the sweep; istat_for gives the command prefix that ring::period_estimate calls.
proc istat {vk corner t w l} {
    set k "$t|$w|$vk|$corner|$l"
    if {![dict exists $::sweep $k]} { error "sweep.tsv has no row $k" }
    dict get $::sweep $k
}
proc istat_for {vk corner} { list istat $vk $corner }

# CoC length of a single device (type at its finger width), at the design supply, typical.
proc lcoc_single {t} {
    set k [format "%s|%.4f|%.4f|typical" $t [expr {[dict get $::fw $t] / 1000.0}] $::design]
    if {![dict exists $::single $k]} { error "coc.tsv has no row $k" }
    list [expr {round([dict get $::single $k l_coc_um] * 1000)}] \
         [expr {round([dict get $::single $k band_lo_um] * 1000)}] [expr {round([dict get $::single $k band_hi_um] * 1000)}]
}
# CoC length of a stack configuration (series | pp) of a type at its finger width, design supply,
# typical: {l lo hi}.
proc lcoc_stack {t config} {
    foreach r $::stack {
        if {[dict get $r type] eq $t && [dict get $r config] eq $config && [dict get $r corner] eq "typical"
            && abs([dict get $r vdd_v] - $::design) < 1e-9 && round([dict get $r w_um] * 1000) == [dict get $::fw $t]} {
            return [list [expr {round([dict get $r l_coc_um] * 1000)}] \
                [expr {round([dict get $r band_lo_um] * 1000)}] [expr {round([dict get $r band_hi_um] * 1000)}]]
        }
    }
    error "stack.tsv has no typical row for $t $config at $::design V and W [coc::um [dict get $::fw $t]] um"
}

# ---------------------------------------------------------------- job helpers

set runrows {}
# Run ring decks: JOBS is a list of {name gate sizing corner vdd tstop0 variants ?cw?} (cw: the
# wiring load, default the stated one), OPTS the simulator options (default the settings'
# ring_options); returns a dict name -> dict id -> measured dict (status ok|nomeasure ...).
# Variants not measured are run again, each alone, with 4 x their tstop, at most twice, and their
# results are kept under the job's name.
proc run_rings {phase jobs {opts ""}} {
    global out lib
    if {$opts eq ""} { set opts $::ring_options }
    set todo {}
    foreach j $jobs {
        set c [expr {[llength $j] > 7 ? [lindex $j 7] : $::cw}]
        lappend todo [concat [lrange $j 0 6] [list [lindex $j 0] $c]]
    }
    set results [dict create]
    for {set round 0} {$round <= 2 && [llength $todo]} {incr round} {
        set sess {}
        set meta [dict create]
        foreach j $todo {
            lassign $j name gate sz corner vdd tstop0 variants root jcw
            lassign [coc::corner $corner] mc temp
            set deck [ring::deck [dict create title "EFLAB ring bench: $name (EFLAB specification 5.5, 5.7)" lib $lib \
                corner $mc temp $temp options $opts vdd $vdd gate $gate sizing $sz stages $::stages cw $jcw \
                tstop0 $tstop0 variants $variants]]
            set dir [file join $out ring $name]
            lappend sess [list $name $dir [coc::write_deck $dir ring $deck]]
            dict set meta $name $j
        }
        if {[catch {coc::run_jobs $sess $::jobs} res]} { fail $res }
        set todo {}
        dict for {name r} $res {
            lassign $r rc secs log errf
            lassign [dict get $meta $name] name gate sz corner vdd tstop0 variants root jcw
            lappend ::runrows [list $phase $name $secs [llength $variants]]
            if {$rc != 0} { fail "ngspice session $name exited with status $rc (see $log)" }
            if {[catch {ring::parse [coc::readfile $log] [coc::readfile $errf] [lmap v $variants { lindex $v 0 }]} m]} { fail "$name: $m (see $log)" }
            dict for {id mv} $m {
                dict set mv round $round
                dict set results $root $id $mv
                if {[dict get $mv status] ne "ok" && $round < 2} {
                    set ld [lindex $variants [lsearch -index 0 $variants $id] 1]
                    lappend todo [list "$root.$id.r[expr {$round + 1}]" $gate $sz $corner $vdd [expr {4 * [dict get $mv tstop]}] [list [list $id $ld]] $root $jcw]
                }
            }
        }
    }
    return $results
}

proc sizing {nt pt nfn nfp ln lp} {
    dict create n [dict create type $nt w_nm [dict get $::fw $nt] nf $nfn] \
        p [dict create type $pt w_nm [dict get $::fw $pt] nf $nfp] l [dict create n $ln p $lp]
}
proc szname {sz} {
    format "%s%dx%s_%s%dx%s" [coc::code [dict get $sz n type]] [dict get $sz n nf] [coc::um [dict get $sz n w_nm]] \
        [coc::code [dict get $sz p type]] [dict get $sz p nf] [coc::um [dict get $sz p w_nm]]
}

proc ring_fig {m} {
    if {[dict get $m status] ne "ok"} { return "" }
    if {[catch {ring::figures $m $::design $::swing} f]} { fail $f }
    return $f
}

if {$phase eq "pairs"} {
# ---------------------------------------------------------------- 1. pairs

set t0 [clock milliseconds]
set cands {}
if {[catch {
    foreach nt $ntypes {
        foreach pt $ptypes {
            foreach nfn $fingers {
                foreach nfp $fingers {
                    set sz [sizing $nt $pt $nfn $nfp [lindex [lcoc_single $nt] 0] [lindex [lcoc_single $pt] 0]]
                    lappend cands [list [format c%02d [expr {[llength $cands] + 1}]] $sz]
                }
            }
        }
    }
} msg]} { fail $msg }

# The kit's inverter sizing, from the kit's netlist of sky130_fd_sc_hd__inv_1.
if {[catch {
    set kitsp [file join $env(PDK_ROOT) [coc::spec 2.1.kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set txt [coc::readfile $kitsp]
    set i0 [string first ".subckt sky130_fd_sc_hd__inv_1 " $txt]
    if {$i0 < 0} { error "$kitsp has no subcircuit sky130_fd_sc_hd__inv_1" }
    set i1 [string first ".ends" $txt $i0]
    if {$i1 < 0} { error "$kitsp: subcircuit sky130_fd_sc_hd__inv_1 has no .ends" }
    set kbody [string range $txt $i0 $i1]
    set kit [dict create]
    foreach line [split $kbody \n] {
        if {![regexp {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+w=([0-9.e+]+)u\s+l=([0-9.e+]+)u} $line -> t w l]} continue
        # the kit's netlist gives W and L in units of 1e-6 um ("650000u" = 0.65 um)
        set w_nm [expr {round($w / 1000.0)}]; set l_nm [expr {round($l / 1000.0)}]
        dict set kit [coc::pol $t] [list $t $w_nm $l_nm]
    }
    if {![dict exists $kit n] || ![dict exists $kit p]} { error "$kitsp: sky130_fd_sc_hd__inv_1 lacks an n or p device" }
    lassign [dict get $kit n] knt knw knl
    lassign [dict get $kit p] kpt kpw kpl
    set kitsz [dict create n [dict create type $knt w_nm $knw nf 1] p [dict create type $kpt w_nm $kpw nf 1] l [dict create n $knl p $kpl]]
} msg]} { fail "kit inverter sizing: $msg" }

# DC swing (§8.4): one session per corner, every candidate, every supply.
set dcj {}
foreach corner {typical slow} {
    lassign [coc::corner $corner] mc temp
    lassign [ring::dc_deck [dict create title "EFLAB pair bench: DC swing, $corner" lib $lib corner $mc temp $temp \
        options $options supplies $supplies fanout $fanout cands [concat $cands [list [list kit $kitsz]]]]] deck prints
    set dir [file join $out ring dc-$corner]
    lappend dcj [list dc-$corner $dir [coc::write_deck $dir dc $deck]]
    set dcprints($corner) $prints
}
# Swing of one candidate: list of failures (empty: meets §8.4 at every supply and corner).
proc dc_fails {id} {
    set f {}
    foreach corner {typical slow} {
        foreach v $::supplies {
            set vk [format %.2f $v]
            set hi [dict get $::dc $corner "$vk|v(o${id}lo)"]
            set lo [dict get $::dc $corner "$vk|v(o${id}hi)"]
            if {$hi < (1.0 - $::swing) * $v} { lappend f [format "%s %s V: output %.4g V with input low (limit %.4g V)" $corner $vk $hi [expr {(1.0 - $::swing) * $v}]] }
            if {$lo > $::swing * $v} { lappend f [format "%s %s V: output %.4g V with input high (limit %.4g V)" $corner $vk $lo [expr {$::swing * $v}]] }
        }
    }
    return $f
}
if {[catch {coc::run_jobs $dcj $jobs} dcres]} { fail $dcres }
set dc [dict create]
foreach corner {typical slow} {
    lassign [dict get $dcres dc-$corner] rc secs log errf
    lappend runrows [list pairs dc-$corner $secs [llength $cands]]
    if {$rc != 0} { fail "ngspice session dc-$corner exited with status $rc (see $log)" }
    if {[catch {ring::parse_dc [coc::readfile $log] [coc::readfile $errf] $supplies $dcprints($corner)} d]} { fail "dc-$corner: $d (see $log)" }
    dict set dc $corner $d
}
# Rings: one session per candidate that meets the DC swing, and corner.
set rj {}
foreach corner {typical slow} {
    set ist [istat_for [format %.2f $design] $corner]
    foreach c $cands {
        lassign $c id sz
        if {[llength [dc_fails $id]]} continue
        if {[catch {ring::period_estimate inv $sz $stages $design $cw $ist} test]} { fail "$id: $test" }
        lappend rj [list "pair-$corner-$id" inv $sz $corner $design [expr {$ring::tstop_periods * $ring::estimate_margin * $test}] [list [list $id {}]]]
    }
}
set pr [run_rings pairs $rj]

# The kit reference ring: its first run 200 times the longest candidate period measured at that
# corner (its ring is far slower), then the retries.
set kj {}
foreach corner {typical slow} {
    set pmax 0
    foreach c $cands {
        if {![dict exists $pr "pair-$corner-[lindex $c 0]"]} continue
        set m [dict get $pr "pair-$corner-[lindex $c 0]" [lindex $c 0]]
        if {[dict get $m status] eq "ok"} { set pmax [expr {max($pmax, ([dict get $m tb] - [dict get $m ta]) / double($ring::nper))}] }
    }
    if {$pmax == 0} { fail "no candidate ring oscillated at the $corner corner: no period to size the kit ring's run from" }
    lappend kj [list "kit-$corner" inv $kitsz $corner $design [expr {200 * $ring::tstop_periods * $pmax}] [list [list kit {}]]]
}
set kr [run_rings pairs $kj]


set kitfig [dict create]
foreach corner {typical slow} { dict set kitfig $corner [ring_fig [dict get $kr kit-$corner kit]] }
if {[dict get $kitfig typical] eq ""} { fail "the kit sizing's ring did not oscillate at the typical corner: no reference energy" }
set kite [dict get $kitfig typical energy]

set prow {}
foreach c $cands {
    lassign $c id sz
    set row [dict create id $id sz $sz]
    set fails [dc_fails $id]
    foreach corner {typical slow} {
        if {![dict exists $pr "pair-$corner-$id"]} { dict set row $corner ""; continue }
        set f [ring_fig [dict get $pr "pair-$corner-$id" $id]]
        dict set row $corner $f
        if {$f eq ""} { lappend fails "$corner: no oscillation within [format %.3g [dict get $pr pair-$corner-$id $id tstop]] s" } \
        elseif {![dict get $f swing_ok]} { lappend fails [format "%s ring: peak %.4g V, trough %.4g V" $corner [dict get $f hi] [dict get $f lo]] }
    }
    if {[llength $fails] && ![dict exists $pr "pair-typical-$id"]} { lappend fails "rings not run (fails the DC swing)" }
    dict set row fails $fails
    lappend prow $row
}
set neligible [llength [lsearch -all -inline -not [lmap r $prow { llength [dict get $r fails] }] {[1-9]*}]]
if {[catch {ring::choose $prow $fratio $eratio [dict get $kitfig typical freq] $kite} ch]} { fail $ch }
lassign $ch chosen why
set pairs_secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]

# Rank columns: position by typical frequency among all candidates that oscillate there.
proc rank_of {rows corner id} {
    set osc [lsearch -all -inline -not -exact [lmap r $rows { expr {[dict get $r $corner] eq "" ? "" : [list [dict get $r id] [dict get $r $corner freq]]} }] ""]
    set osc [lsort -real -decreasing -index 1 $osc]
    set i [lsearch -index 0 $osc $id]
    expr {$i < 0 ? "-" : $i + 1}
}
set ptab {}
foreach r [concat $prow [list [dict create id kit sz $kitsz typical [dict get $kitfig typical] slow [dict get $kitfig slow] fails {} ]]] {
    set sz [dict get $r sz]
    set cols [list [dict get $r id] [dict get $sz n type] [dict get $sz n nf] [coc::um [dict get $sz n w_nm]] [coc::um [dict get $sz l n]] \
        [dict get $sz p type] [dict get $sz p nf] [coc::um [dict get $sz p w_nm]] [coc::um [dict get $sz l p]]]
    foreach corner {typical slow} {
        set f [dict get $r $corner]
        if {$f eq ""} { lappend cols - - - - } else {
            lappend cols [format %.6g [dict get $f freq]] [format %.5g [dict get $f energy]] [format %.4g [dict get $f hi]] [format %.4g [dict get $f lo]]
        }
    }
    set f [dict get $r typical]
    set kf [dict get $kitfig typical]
    lappend cols [expr {$f eq "" ? "-" : [format %.4g [expr {[dict get $f freq] / [dict get $kf freq]}]]}] \
        [expr {$f eq "" ? "-" : [format %.4g [expr {[dict get $f energy] / [dict get $kf energy]}]]}]
    if {[dict get $r id] eq "kit"} {
        lappend cols - - reference "the kit's sky130_fd_sc_hd__inv_1 sizing (not a candidate)"
    } else {
        lappend cols [rank_of $prow typical [dict get $r id]] [rank_of $prow slow [dict get $r id]] \
            [expr {[llength [dict get $r fails]] ? "fails" : ([dict get $r id] eq [dict get $chosen id] ? "chosen" : "meets")}] \
            [expr {[llength [dict get $r fails]] ? [join [dict get $r fails] {; }] : "-"}]
    }
    lappend ptab $cols
}
coc::write_tsv [file join $out pairs.tsv] {id n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um tt_freq_Hz tt_energy_J tt_peak_V tt_trough_V ss_freq_Hz ss_energy_J ss_peak_V ss_trough_V tt_freq_over_kit tt_energy_over_kit tt_rank ss_rank verdict failures} $ptab
set csz [dict get $chosen sz]
coc::write_tsv [file join $out choice.tsv] {gate id n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um cw_F reason} \
    [list [list inv [dict get $chosen id] [dict get $csz n type] [dict get $csz n nf] [coc::um [dict get $csz n w_nm]] [coc::um [dict get $csz l n]] \
        [dict get $csz p type] [dict get $csz p nf] [coc::um [dict get $csz p w_nm]] [coc::um [dict get $csz l p]] [format %.3g $cw] $why]]
# ---------------------------------------------------------------- 1b. the review's rings

# The issue that asked for this bench quoted pre-layout rings of a review (29 stages, typical):
# at 0.5 fF per stage the committed eflab__inv_1 sizing 572 Hz, the nfet as two 0.42 um fingers at
# L 0.29 with the pfet at 0.17 um 1140 Hz, the same with the pfet at 0.15 um 1552 Hz; at 1.5 fF
# per stage nfet_01v8_lvt (0.42 um, L 0.45) with pfet_01v8 (0.42 um, L 0.15) at 274 x the ring of
# the kit's inverter sizing at 0.64 x its energy per cycle.  The same rings on this bench, so
# that the report can set its own figures beside them.  The pfet width of the first three is the
# committed inverter's, 0.44 um.
set N18 sky130_fd_pr__nfet_01v8; set NLV sky130_fd_pr__nfet_01v8_lvt; set P18 sky130_fd_pr__pfet_01v8
set review [list \
    rv1 0.5e-15 [dict create n [dict create type $N18 w_nm 840 nf 1] p [dict create type $P18 w_nm 440 nf 1] l [dict create n 415 p 170]] "572 Hz" \
    rv2 0.5e-15 [dict create n [dict create type $N18 w_nm 420 nf 2] p [dict create type $P18 w_nm 440 nf 1] l [dict create n 290 p 170]] "1140 Hz" \
    rv3 0.5e-15 [dict create n [dict create type $N18 w_nm 420 nf 2] p [dict create type $P18 w_nm 440 nf 1] l [dict create n 290 p 150]] "1552 Hz" \
    rv4 1.5e-15 [dict create n [dict create type $NLV w_nm 420 nf 1] p [dict create type $P18 w_nm 420 nf 1] l [dict create n 450 p 150]] "274 x the kit sizing's frequency, 0.64 x its energy" \
    rv5 1.5e-15 $kitsz "the reference of rv4"]
set vj {}
set ist [istat_for [format %.2f $design] typical]
foreach {id c sz claim} $review {
    if {$id eq "rv5"} {
        set m [dict get $kr kit-typical kit]
        set test [expr {2.0 * ([dict get $m tb] - [dict get $m ta]) / $ring::nper}]
    } elseif {[catch {ring::period_estimate inv $sz $stages $design $c $ist} test]} { fail "$id: $test" }
    lappend vj [list "review-$id" inv $sz typical $design [expr {$ring::tstop_periods * $ring::estimate_margin * $test}] [list [list $id {}]] $c]
}
set vr [run_rings pairs $vj]
set vtab {}
foreach {id c sz claim} $review {
    set f [ring_fig [dict get $vr review-$id $id]]
    lappend vtab [list $id [format %.2g $c] [szname $sz] [coc::um [dict get $sz l n]] [coc::um [dict get $sz l p]] \
        [expr {$f eq "" ? "-" : [format %.6g [dict get $f freq]]}] [expr {$f eq "" ? "-" : [format %.5g [dict get $f energy]]}] $claim]
    set vfig($id) $f
}
foreach {a b} {rv4 rv5} {
    if {$vfig($a) ne "" && $vfig($b) ne ""} {
        lappend vtab [list "$a/$b" - - - - [format %.4g [expr {[dict get $vfig($a) freq] / [dict get $vfig($b) freq]}]] \
            [format %.4g [expr {[dict get $vfig($a) energy] / [dict get $vfig($b) energy]}]] "274 and 0.64"]
    }
}
coc::write_tsv [file join $out review.tsv] {id cw_F sizing n_l_um p_l_um freq_Hz energy_J review} $vtab

puts "ring.tcl: pairs: [llength $cands] candidates, $neligible meet the swing everywhere; chosen [dict get $chosen id] ([szname $csz], n L [coc::um [dict get $csz l n]], p L [coc::um [dict get $csz l p]]); $pairs_secs s"

coc::write_tsv [file join $out ring-runs-pairs.tsv] {phase session seconds variants} $runrows
set h [open [file join $out ring-results-pairs.tsv.tmp] w]
puts $h "coc.pairs\tmet\t[llength $cands] candidate pairs and fingers, $neligible meeting the swing everywhere, ranked at 0.20 V typical and slow; choice [dict get $chosen id] ([szname $csz]): $why"
close $h
file rename -force [file join $out ring-results-pairs.tsv.tmp] [file join $out ring-results-pairs.tsv]
coc::stamp $out ring-pairs
exit 0
}

# ---------------------------------------------------------------- 2. transient check

set t1 [clock milliseconds]
if {[catch {
    set stack [coc::read_rows [file join $out stack.tsv] {type config w_um vdd_v corner l_coc_um band_lo_um band_hi_um}]
    set ch [lindex [coc::read_rows [file join $out choice.tsv] {gate id n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um}] 0]
    set csz [dict create n [dict create type [dict get $ch n_type] w_nm [expr {round([dict get $ch n_w_um] * 1000)}] nf [dict get $ch n_nf]] \
        p [dict create type [dict get $ch p_type] w_nm [expr {round([dict get $ch p_w_um] * 1000)}] nf [dict get $ch p_nf]] \
        l [dict create n [expr {round([dict get $ch n_l_um] * 1000)}] p [expr {round([dict get $ch p_l_um] * 1000)}]]]
    foreach r {n p} { coc::type [dict get $csz $r type] }
    set chosen_id [dict get $ch id]
    set cp [lsearch -inline -index 1 [lmap r [coc::read_rows [file join $out pairs.tsv] {id tt_freq_Hz tt_energy_J}] { list x [dict get $r id] $r }] $chosen_id]
    if {$cp eq ""} { error "pairs.tsv has no row of the chosen candidate $chosen_id" }
    set cpr [lindex $cp 2]
    foreach k {tt_freq_Hz tt_energy_J} { if {![coc::is_number [dict get $cpr $k]]} { error "pairs.tsv: $k of $chosen_id is not a number" } }
} msg]} { fail $msg }
set nt [dict get $csz n type]; set pt [dict get $csz p type]
set nfn [dict get $csz n nf]; set nfp [dict get $csz p nf]
# Per gate: role -> {L lo hi source} at the CoC lengths of §5.1/§5.3.
if {[catch {
    set gl [dict create]
    dict set gl inv   [dict create n [concat [lcoc_single $nt] single] p [concat [lcoc_single $pt] single]]
    dict set gl nand2 [dict create n [concat [lcoc_stack $nt series] series] p [concat [lcoc_stack $pt pp] parallel]]
    dict set gl nor2  [dict create n [concat [lcoc_stack $nt pp] parallel] p [concat [lcoc_stack $pt series] series]]
    dict set gl a21oi [dict create n [concat [lcoc_stack $nt series] series] nb [concat [lcoc_stack $nt pp] parallel] p [concat [lcoc_stack $pt series] series]]
} msg]} { fail $msg }
set ist [istat_for [format %.2f $design] typical]
set sweeps {}
set notes {}
set maxdl [coc::spec 5.5.max_dl_nm]
set fmin [coc::spec 5.5.min_freq_ratio]
foreach gate {inv nand2 nor2 a21oi} {
    set ls [dict get $gl $gate]
    set sz [dict create n [dict create type $nt w_nm [dict get $fw $nt] nf $nfn] p [dict create type $pt w_nm [dict get $fw $pt] nf $nfp] l [dict create]]
    dict for {r v} $ls { dict set sz l $r [lindex $v 0] }
    foreach role {n p} {
        lassign [dict get $ls $role] lc lo hi src
        set t [expr {$role eq "n" ? $nt : $pt}]
        if {$role eq "p" && $lc == [coc::lmin_nm $t]} {
            lappend notes [list $gate $role $t "its CoC length ($src) is the type's minimum L, [coc::um $lc] um: not swept"]
            continue
        }
        set a [expr {max([coc::lmin_nm $t], $lo - 30)}]; set b [expr {$hi + 30}]
        set vars {}
        foreach l [coc::lgrid_nm $a $b 5] { lappend vars [list "l$l" [dict create $role $l]] }
        if {[catch {ring::period_estimate $gate $sz $stages $design $cw $ist} test]} { fail "$gate: $test" }
        lappend sweeps [list "tr-$gate-$role" $gate $sz typical $design [expr {$ring::tstop_periods * $ring::estimate_margin * $test}] $vars]
        set sweepsz(tr-$gate-$role) $sz
        set sweepinfo(tr-$gate-$role) [list $gate $role $t $lc $lo $hi $src $a $b]
    }
}
# Informational: the inverter's n sweep again without wiring load (cw = 0), the thesis's inverter
# driving an identical inverter, which the CoC method models; not judged.
if {[info exists sweepinfo(tr-inv-n)]} {
    set j [lsearch -inline -index 0 $sweeps tr-inv-n]
    lappend sweeps [list tr-inv-n-noload {*}[lrange $j 1 6] 0.0]
    set sweepinfo(tr-inv-n-noload) [lreplace $sweepinfo(tr-inv-n) 0 0 inv-noload]
    set sweepsz(tr-inv-n-noload) $sweepsz(tr-inv-n)
}
set tr [run_rings transient $sweeps]
set trans_secs [format %.1f [expr {([clock milliseconds] - $t1) / 1000.0}]]

set tsum {}; set tpts {}
set gate_ok [dict create inv 1 nand2 1 nor2 1 a21oi 1]
set gate_why [dict create]
foreach s $sweeps {
    set name [lindex $s 0]
    lassign $sweepinfo($name) gate role t lc lo hi src a b
    set fs {}; set ls {}
    set missing {}
    foreach v [lindex $s 6] {
        set id [lindex $v 0]; set l [string range $id 1 end]
        set f [ring_fig [dict get $tr $name $id]]
        if {$f eq ""} { lappend missing [coc::um $l]; lappend tpts [list $gate $role $t [coc::um $l] - - - - no]; continue }
        lappend fs [dict get $f freq]; lappend ls $l
        lappend tpts [list $gate $role $t [coc::um $l] [format %.6g [dict get $f freq]] [format %.5g [dict get $f energy]] \
            [format %.4g [dict get $f hi]] [format %.4g [dict get $f lo]] [expr {[dict get $f swing_ok] ? "yes" : "no"}]]
    }
    set key [expr {[string match *_lvt $t] ? "lvt" : "01v8"}]
    set lim [dict get $maxdl $key]
    if {[llength $missing] || ![llength $fs]} {
        set verdict unmet
        set why "no oscillation at L [join $missing {, }] um"
        lappend tsum [list $gate $role $t $src [coc::um $lc] [coc::um $lo] [coc::um $hi] [coc::um $a] [coc::um $b] - - - $lim $verdict $why]
    } else {
        if {[catch {ring::transient_verdict $ls $fs $lc $lim $fmin} tv]} { fail "$name: $tv" }
        set verdict [expr {[dict get $tv ok] ? "met" : "unmet"}]
        set why [format "|L_CoC - L_transient| = %d nm (limit %d nm), f(L_CoC)/f(L_transient) = %.4f (limit %.2f)" [dict get $tv dl] $lim [dict get $tv ratio] $fmin]
        lappend tsum [list $gate $role $t $src [coc::um $lc] [coc::um $lo] [coc::um $hi] [coc::um $a] [coc::um $b] \
            [coc::um [dict get $tv l_tr]] [format %.6g [dict get $tv f_max]] [format %.4f [dict get $tv ratio]] $lim $verdict $why]
    }
    set lsf($name) [list $ls $fs]
    if {$gate eq "inv-noload"} { lset tsum end end-1 "informational ($verdict)"; continue }
    if {$verdict ne "met"} { dict set gate_ok $gate 0 }
    dict lappend gate_why $gate "$role ($t): $why"
}
foreach n $notes {
    lassign $n gate role t why
    lappend tsum [list $gate $role $t - - - - - - - - - - "not swept" $why]
    dict lappend gate_why $gate "$role ($t): $why"
}
# §4.4: the chosen inverter's ring and the inverter sweep's L_CoC and L_transient points again with
# the options tightened ten-fold; every frequency and energy per cycle must move by at most 1 %.
set tf [coc::spec 4.4.tightening_factor]
set maxch [coc::spec 4.4.max_change_fraction]
set acc_opts [coc::tighten $ring_options $tf]
set aj {}
# the chosen pair's ring: its pairs-phase figures (pairs.tsv) against a run with tightened options
set per [expr {1.0 / [dict get $cpr tt_freq_Hz]}]
set pts [list pair $chosen_id $csz {} [dict create status ok figs [dict create freq [dict get $cpr tt_freq_Hz] energy [dict get $cpr tt_energy_J]] per $per]]
foreach r $tsum {
    lassign $r gate role t src lc lo hi a b ltr
    if {$gate ne "inv" || ![coc::is_number $ltr]} continue
    foreach l [lsort -unique [list $lc $ltr]] {
        set id "l[expr {round($l * 1000)}]"
        set m [dict get $tr tr-inv-$role $id]
        lappend pts "inv-$role" $id $sweepsz(tr-inv-$role) [dict create $role [expr {round($l * 1000)}]] \
            [dict create status ok figs [ring_fig $m] per [expr {([dict get $m tb] - [dict get $m ta]) / double($ring::nper)}]]
    }
}
set accrows {}
set accok 1
foreach {what id sz ld m} $pts {
    lappend aj [list "acc-$what-$id" inv $sz typical $design [expr {$ring::tstop_periods * 1.2 * [dict get $m per]}] [list [list $id $ld]]]
}
set ar [run_rings accuracy $aj $acc_opts]
foreach {what id sz ld m} $pts {
    set f0 [dict get $m figs]
    set f1 [ring_fig [dict get $ar "acc-$what-$id" $id]]
    if {$f1 eq ""} { set accok 0; lappend accrows [list $what $id - - - - no]; continue }
    set df [expr {abs([dict get $f1 freq] / [dict get $f0 freq] - 1.0)}]
    set de [expr {abs([dict get $f1 energy] / [dict get $f0 energy] - 1.0)}]
    set ok [expr {$df <= $maxch && $de <= $maxch}]
    if {!$ok} { set accok 0 }
    lappend accrows [list $what $id [format %.6g [dict get $f0 freq]] [format %.6g [dict get $f1 freq]] [format %.3g $df] [format %.3g $de] [expr {$ok ? "yes" : "no"}]]
}
# The swept lengths whose frequency lies within the largest change the tightened options made (the
# simulator's resolution of the ring frequency) of the highest: the resolution-limited L_transient.
set fres 0.0
foreach r $accrows { if {[coc::is_number [lindex $r 4]]} { set fres [expr {max($fres, [lindex $r 4])}] } }
set tsum2 {}
foreach r $tsum {
    lassign $r gate role
    set name [expr {$gate eq "inv-noload" ? "tr-inv-n-noload" : "tr-$gate-$role"}]
    set plat -
    if {[info exists lsf($name)]} {
        lassign $lsf($name) ls fs
        set fm [tcl::mathfunc::max {*}$fs]
        set in {}
        foreach l $ls f $fs { if {$f >= (1.0 - $fres) * $fm} { lappend in $l } }
        set plat "[coc::um [tcl::mathfunc::min {*}$in]]..[coc::um [tcl::mathfunc::max {*}$in]]"
    }
    lappend tsum2 [linsert $r end-2 $plat]
}
set tsum $tsum2

coc::write_tsv [file join $out ring-accuracy.tsv] {ring point freq_Hz freq_tightened_Hz freq_change energy_change within_limit} $accrows

coc::write_tsv [file join $out transient.tsv] {gate role type coc_from l_coc_um band_lo_um band_hi_um sweep_lo_um sweep_hi_um l_transient_um f_max_Hz f_ratio limit_nm l_tr_within_resolution_um verdict detail} $tsum
coc::write_tsv [file join $out tsweep.tsv] {gate role type l_um freq_Hz energy_J peak_V trough_V swing_ok} $tpts
coc::write_tsv [file join $out ring-runs-transient.tsv] {phase session seconds variants} $runrows

# Unmet-list rows.
set h [open [file join $out ring-results-transient.tsv.tmp] w]
foreach gate {inv nand2 nor2 a21oi} {
    puts $h "coc.transient.$gate\t[expr {[dict get $gate_ok $gate] ? "met" : "unmet"}]\t[join [dict get $gate_why $gate] {; }]"
}
puts $h "sim.accuracy.coc-rings\t[expr {$accok ? "met" : "unmet"}]\tring frequency and energy per cycle with the options tightened $tf-fold: changes (frequency/energy) [join [lmap r $accrows { format "%s %s: %s/%s" [lindex $r 0] [lindex $r 1] [lindex $r 4] [lindex $r 5] }] {, }] (limit $maxch)"
close $h
file rename -force [file join $out ring-results-transient.tsv.tmp] [file join $out ring-results-transient.tsv]
puts "ring.tcl: transient sweeps: [llength $sweeps] sweeps, $trans_secs s; wrote [file join $out transient.tsv]"
coc::stamp $out ring-transient
exit 0
