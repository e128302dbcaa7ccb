#!/usr/bin/env tclsh
# The CoC report (EFLAB specification §5): reads the tables of one bench run in DIR (coc.tcl,
# stack.tcl, ring.tcl), judges the rows of §5 and writes
#   DIR/coc.md          the report (every table, the plots linked beside it)
#   DIR/coc-*.svg       CoC against L at 0.20 V typical per type (one curve per width), ring
#                       frequency against L per transient sweep
#   DIR/results.tsv     unmet-list rows coc.* (met|unmet with the reason)
#
#   tclsh bench/coc/report.tcl ?-out DIR? ?-commit TEXT? ?-command TEXT?
#
# -commit names the commit the run was made at (default: the commits the stages wrote to
# DIR/stamps.tsv, "+ uncommitted changes" where the tree differed from it).  A missing or garbled table is an error
# (exit 1, no report); a figure that misses its limit is an unmet row, not an error.

set here [file dirname [file normalize [info script]]]
source [file join $here coclib.tcl]
source [file join $here svg.tcl]
proc fail {msg} { puts stderr "report.tcl: FAIL: $msg"; exit 1 }

if {[catch {coc::options $argv [dict create out [file join $::coc::root build coc] commit "" command "make coc"] \
        "tclsh bench/coc/report.tcl ?-out DIR? ?-commit TEXT? ?-command TEXT?"} o]} { fail $o }
dict with o {}
set out [file normalize $out]
if {$commit eq ""} {
    # the commits the three stages ran at (DIR/stamps.tsv)
    if {[catch {coc::readfile [file join $out stamps.tsv]} st]} { fail "no stamps.tsv in $out: $st" }
    set byc [dict create]
    foreach l [split [string trim $st] \n] { lassign [split $l \t] stg c; dict lappend byc $c $stg }
    foreach stg {coc ring-pairs stack ring-transient} { if {[lsearch -exact [concat {*}[dict values $byc]] $stg] < 0} { fail "stamps.tsv: stage $stg did not run" } }
    if {[dict size $byc] == 1} { set commit [lindex [dict keys $byc] 0] } else {
        set commit [join [lmap {c s} $byc { format "%s (%s)" $c [join $s {, }] }] "; "]
    }
}
foreach f [glob -nocomplain -directory $out coc.md results.tsv coc-*.svg] { file delete -force $f }

proc rows {name {req {}}} {
    if {[catch {coc::read_rows [file join $::out $name] $req} r]} { fail $r }
    return $r
}
if {[catch {
    set types [coc::spec 2.2.device_types]
    set supplies [coc::spec 4.1.supplies_v]
    set design [coc::spec 4.1.design_supply_v]
    set nwmin [coc::spec 5.2.min_width_count]
    set wmax [expr {round([coc::spec 5.2.max_width_um] * 1000)}]
    set frac [coc::spec 5.2.flat_band_fraction]
    set single [coc::read_table [file join $out coc.tsv]]
} msg]} { fail $msg }
set crows [rows coc.tsv $coc::columns]
set runs  [rows runs.tsv {session seconds}]
set acr   [rows ac.tsv {type w_um l_um bias cgg_sum_F ac_gate_cap_F rel_diff}]
set srows [rows stack.tsv $coc::stack_columns]
set sruns [rows stack-runs.tsv {session seconds}]
set prow  [rows pairs.tsv {id verdict}]
set choice [lindex [rows choice.tsv {gate id n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um cw_F reason}] 0]
set trows [rows transient.tsv {gate role type verdict detail}]
set vrows [rows review.tsv {id cw_F sizing n_l_um p_l_um freq_Hz energy_J review}]
set arows [rows ring-accuracy.tsv {ring point freq_Hz freq_tightened_Hz freq_change energy_change within_limit}]
set tpts  [rows tsweep.tsv {gate role type l_um freq_Hz}]
set rruns [concat [rows ring-runs-pairs.tsv {phase session seconds}] [rows ring-runs-transient.tsv {phase session seconds}]]

# ---------------------------------------------------------------- judgements
set res {}
proc row {id st why} { lappend ::res [list $id $st $why] }
proc fmtf {v {d 4}} { if {![coc::is_number $v]} { return $v }; format %.${d}g $v }

# coc.bench (§5.2): each type of §2.2 at each supply, typical: the minimum W, every W a cell uses,
# at least 8 widths from the minimum to 2.0 um.
set miss {}
foreach t $types {
    set have [dict create]
    foreach r $crows {
        if {[dict get $r type] eq $t && [dict get $r corner] eq "typical"} { dict lappend have [format %.2f [dict get $r vdd_v]] [expr {round([dict get $r w_um] * 1000)}] }
    }
    foreach v $supplies {
        set vk [format %.2f $v]
        set ws [expr {[dict exists $have $vk] ? [lsort -integer -unique [dict get $have $vk]] : {}}]
        if {[coc::wmin_kit_nm] ni $ws} { lappend miss "$t at $vk V: no row at the minimum W" }
        foreach tw [coc::cell_widths] { lassign $tw ct cw; if {$ct eq $t && $cw ni $ws} { lappend miss "$t at $vk V: no row at W [coc::um $cw] um, used by a cell" } }
        set n 0; foreach w $ws { if {$w >= [coc::wmin_kit_nm] && $w <= $wmax} { incr n } }
        if {$n < $nwmin || $wmax ni $ws} { lappend miss "$t at $vk V: $n widths (at least $nwmin up to [coc::um $wmax] um needed)" }
    }
}
set tsec ?
foreach r $runs { if {[dict get $r session] eq "typical"} { set tsec [dict get $r seconds] } }
row coc.bench [expr {[llength $miss] ? "unmet" : "met"}] [expr {[llength $miss] ? [join $miss {; }] : "[llength $types] types x [llength $supplies] supplies at the typical corner in one ngspice session ($tsec s), minimum W, the cells' widths and at least $nwmin widths to [coc::um $wmax] um"}]

# coc.corners: the slow and fast corners at the design supply, a session each.
set miss {}
foreach c {slow fast} {
    foreach t $types {
        set n 0
        foreach r $crows { if {[dict get $r type] eq $t && [dict get $r corner] eq $c && abs([dict get $r vdd_v] - $design) < 1e-9} { incr n } }
        if {$n < $nwmin} { lappend miss "$t: $n widths at the $c corner" }
    }
}
row coc.corners [expr {[llength $miss] ? "unmet" : "met"}] [expr {[llength $miss] ? [join $miss {; }] : "slow (ss, -40 C) and fast (ff, 125 C) corners at [format %.2f $design] V, a session each, every type and width"}]

# coc.stack-series / coc.stack-parallel: the n-type and p-type the labs will use (the chosen pair).
set stypes [list [dict get $choice n_type] [dict get $choice p_type]]
foreach {id cfgs} {coc.stack-series {sb st series} coc.stack-parallel {pp}} {
    set miss {}
    foreach t $stypes {
        foreach k $cfgs {
            foreach {c vs} [list typical $supplies slow [list $design]] {
                foreach v $vs {
                    set found 0
                    foreach r $srows { if {[dict get $r type] eq $t && [dict get $r config] eq $k && [dict get $r corner] eq $c && abs([dict get $r vdd_v] - $v) < 1e-9} { set found 1 } }
                    if {!$found} { lappend miss "$t $k $c [format %.2f $v] V" }
                }
            }
        }
    }
    row $id [expr {[llength $miss] ? "unmet" : "met"}] [expr {[llength $miss] ? "missing: [join $miss {, }]" : "the chosen pair's types [join $stypes { and }], configurations [join $cfgs {, }], three supplies typical and [format %.2f $design] V slow, beside the single device's CoC length"}]
}

# coc.widths (§5.6): at least 8 widths per type, the finger width chosen and written.
set fwi [dict create]
set miss {}
foreach t $types {
    if {[catch {coc::finger_width $single $t} f]} { lappend miss $f; continue }
    dict set fwi $t $f
    if {[llength [dict get $f cocs]] / 2 < $nwmin} { lappend miss "$t: [expr {[llength [dict get $f cocs]] / 2}] widths" }
}
row coc.widths [expr {[llength $miss] ? "unmet" : "met"}] [expr {[llength $miss] ? [join $miss {; }] : "finger widths [join [lmap {t f} $fwi { format "%s %s um" [coc::code $t] [coc::um [dict get $f w_nm]] }] {, }] (best CoC at [format %.2f $design] V typical of each type's widths, or the nearest the template draws)"}]

# coc.pairs and coc.transient.* from the ring bench.
foreach rf {ring-results-pairs.tsv ring-results-transient.tsv} {
    if {[catch {coc::readfile [file join $out $rf]} rr]} { fail $rr }
    foreach line [split [string trim $rr] \n] {
        set f [split $line \t]
        if {[llength $f] != 3} { fail "$rf: unparsed line: $line" }
        lassign $f id st why
        if {$st ni {met unmet}} { fail "$rf: bad status in: $line" }
        lappend res [list $id $st $why]
    }
}
# coc.runtime (§5.5): the bench's run time beside the transient sweep's.
set coc_s 0.0; foreach r $runs { if {[dict get $r session] ne "ac"} { set coc_s [expr {$coc_s + [dict get $r seconds]}] } }
set st_s 0.0; foreach r $sruns { set st_s [expr {$st_s + [dict get $r seconds]}] }
set tr_s 0.0; set pr_s 0.0; set ac_s 0.0
foreach r $rruns {
    switch -- [dict get $r phase] {
        transient { set tr_s [expr {$tr_s + [dict get $r seconds]}] }
        accuracy  { set ac_s [expr {$ac_s + [dict get $r seconds]}] }
        default   { set pr_s [expr {$pr_s + [dict get $r seconds]}] }
    }
}
set ntr 0; foreach p $tpts { incr ntr }
row coc.runtime [expr {$coc_s > 0 && $tr_s > 0 ? "met" : "unmet"}] [format "CoC bench %.0f s of ngspice time (single devices, three sessions) and %.0f s (stacks); transient sweep %.0f s for %d ring runs" $coc_s $st_s $tr_s $ntr]

set h [open [file join $out results.tsv.tmp] w]
foreach r $res { puts $h [join $r \t] }
close $h

# ---------------------------------------------------------------- plots
set svgs {}
set sweep [dict create]
foreach r [rows sweep.tsv {type w_um vdd_v corner l_um coc_A_per_F}] {
    if {[dict get $r corner] ne "typical" || abs([dict get $r vdd_v] - $design) > 1e-9} continue
    dict lappend sweep "[dict get $r type]|[dict get $r w_um]" [dict get $r l_um] [dict get $r coc_A_per_F]
}
foreach t $types {
    set series {}
    dict for {k pts} $sweep {
        lassign [split $k |] kt kw
        if {$kt ne $t} continue
        set p {}
        foreach {l c} $pts { if {$l <= 1.0 || round($l * 1000) % 20 == 0} { lappend p $l $c } }
        lappend series [list "W $kw um" $p]
    }
    set series [lsort -dictionary -index 0 $series]
    set f [file join $out "coc-cocl-[coc::code $t].svg"]
    if {[catch {svg::plot $f "CoC against L: $t, [format %.2f $design] V, typical" "L (um)" "CoC (A/F)" $series} e]} { fail $e }
    lappend svgs $t [file tail $f]
}
set tsvgs [dict create]
foreach tr $trows {
    if {[dict get $tr verdict] eq "not swept"} continue
    set g [dict get $tr gate]; set ro [dict get $tr role]
    set p {}
    foreach q $tpts { if {[dict get $q gate] eq $g && [dict get $q role] eq $ro && [coc::is_number [dict get $q freq_Hz]]} { lappend p [dict get $q l_um] [dict get $q freq_Hz] } }
    if {[llength $p] < 4} continue
    set m [list [list [dict get $tr l_coc_um] "L_CoC"]]
    if {[coc::is_number [dict get $tr l_transient_um]]} { lappend m [list [dict get $tr l_transient_um] "L_tr"] }
    set f [file join $out "coc-ring-$g-$ro.svg"]
    if {[catch {svg::plot $f "29-stage $g ring at [format %.2f $design] V typical: frequency against the $ro-device L" "L of the $ro devices ($ro: [dict get $tr type]) (um)" "frequency (Hz)" [list [list "$g ring" $p]] $m} e]} { fail $e }
    dict set tsvgs "$g|$ro" [file tail $f]
}

# ---------------------------------------------------------------- the report
proc table {header rows} {
    set s "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach r $rows { append s "| [join [lmap c $r { string map {| \\|} $c }] { | }] |\n" }
    return $s
}
set md {}
lappend md "# CoC bench: channel lengths, stacks, widths, device pairs and the transient check" ""
lappend md "EFLAB specification, §5.1-§5.7; method of the \"Sub-threshold channel-length optimisation thesis"
lappend md "(Current-over-Capacitance method)\", §5.1 and §5.2. Every table below was written by one run of"
lappend md "`$command` (bench/coc/coc.tcl, stack.tcl, ring.tcl, then report.tcl; `make coc-update` copies it"
lappend md "here) at commit $commit, on [exec hostname] ([exec nproc] cores), one thread per ngspice run (`make coc`"
lappend md "runs at most COC_JOBS = 2 sessions at once). The CI run re-makes every table and tests/test_coc.tcl"
lappend md "compares it with this one." ""
lappend md "## Method" ""
lappend md "- Model library: the kit's combined library (§2.3), `.lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`"
lappend md "  with the corner's section; corners of §4.2 (typical tt 25 C, slow ss -40 C, fast ff 125 C)."
lappend md "- Options: `[dict get $coc::settings options]` and `.options [dict get $coc::settings solver]`;"
lappend md "  rshunt adds 1e-17 S from every node to ground: without it the op of the pfet_01v8 series"
lappend md "  stacks at the slow corner failed and fell back to ngspice's transient op at 335 of 371 L"
lappend md "  values. A single-device run whose error stream shows a fall-back, a failed stepping or any error"
lappend md "  is refused. In the stack bench the fall-back still happened at the slow corner (the number is in"
lappend md "  the run-time table below); every series point passes a KCL check at its middle node (top current"
lappend md "  = bottom current + the node's junction currents, within 0.1 % + 2 x abstol), and a point that"
lappend md "  fails it (an unsettled fall-back solution) is solved again with a source on the middle node,"
lappend md "  swept from 0 to VDD and set to the zero crossing of its current (coc::repair_deck)."
lappend md "  §4.4: the currents of every point within 2 % of a sweep's best CoC are at least 100 x abstol, and"
lappend md "  every point below the band whose current is under 100 x abstol stays below it with abstol added"
lappend md "  to its current (checked per sweep)."
lappend md "- Bias (§5.1): a) |Vgs| = VDD/2, |Vds| = VDD; b) |Vgs| = VDD, |Vds| = VDD/2; source and bulk at"
lappend md "  the rail, PMOS mirrored. I = |id|, Cgg = cgg + cgso + cgdo + cgbo (BSIM4's cgg leaves out the"
lappend md "  overlaps; an AC run checks the sum, below), Cdb = capbd with AD = AS = W x 0.305 um and"
lappend md "  PD = PS = 2 (W + 0.305 um); each averaged over a and b; CoC = I / (Cgg + Cdb)."
set acmax 0.0; foreach r $acr { set acmax [expr {max($acmax, [dict get $r rel_diff])}] }
lappend md "- AC check of the Cgg sum: on [llength $acr] devices (each type at W [coc::um [coc::wmin_kit_nm]] um, at its minimum L"
lappend md "  and at 2.0 um, both bias points, [format %.2f $design] V typical) the AC gate capacitance -Im(I_g)/(2 pi f) at"
lappend md "  1 MHz equals cgg + cgso + cgdo + cgbo within [format %.2g $acmax] (limit [dict get $coc::settings ac_rel], relative)."
lappend md "- L from the type's minimum (§2.2; 0.35 um for pfet_01v8_lvt) to 2.0 um on the 5 nm grid."
lappend md "  L_coc = argmax CoC, L_imax = argmax I (the shorter L on a tie); band = the run of L around"
lappend md "  L_coc with CoC >= 0.98 x best."
lappend md "- One ngspice session per corner holds one instance pair per (type, W) at L = {lsw}; a control"
lappend md "  loop sets lsw to each L (`alterparam`, `reset`), runs one `op` per supply and prints the"
lappend md "  op-point parameters with `show`. (One instance per L and W in a single netlist, as the spine"
lappend md "  bench did, took about 0.8 MB and superlinear time per instance to expand.)"
lappend md "- Widths: [join [lmap w [dict get $coc::settings widths_nm] { coc::um $w }] {, }] um; plus the kit's"
lappend md "  minimum W [coc::um [coc::wmin_kit_nm]] um, the drawable minimum [coc::um [coc::wmin_draw_nm]] um (relaxed"
lappend md "  difftap.2, §3.3) and each W in the cells' schematics."
lappend md ""
lappend md "Run times (ngspice wall time of each session, s):" ""
set rt {}
foreach r $runs { lappend rt [list "single, [dict get $r session]" [dict get $r seconds] [dict get $r instances] [dict get $r l_values] [dict get $r op_runs]] }
foreach r $sruns { lappend rt [list "stacks, [dict get $r session]" [dict get $r seconds] [dict get $r instances] - - "[dict get $r transient_op_fallbacks] fall-backs, [dict get $r points_by_dc_sweep] points solved again"] }
set rt [lmap r $rt { expr {[llength $r] == 5 ? [concat $r -] : $r} }]
lappend md [table {session seconds instances "L values" "op runs" "series middle nodes"} $rt]

lappend md "## Single devices (§5.1, §5.2)" ""
set trows2 {}
foreach r $crows {
    lappend trows2 [lmap c {type w_um vdd_v corner l_coc_um l_imax_um band_lo_um band_hi_um coc_best_A_per_F i_at_lcoc_A seconds} { dict get $r $c }]
}
lappend md [table {type w_um vdd_v corner l_coc_um l_imax_um band_lo_um band_hi_um coc_best_A_per_F i_at_lcoc_A seconds} $trows2]
lappend md "The drawable columns of reports/coc.tsv: l_draw_min_um is the type's minimum L plus the"
lappend md "gate-length margin of §3.3 (0 in revision 2), so l_coc_drawn_um equals l_coc_um in every row;"
lappend md "the grader's coc_length check compares drawn gates with l_coc_drawn_um." ""
lappend md "CoC against L at [format %.2f $design] V, typical corner, one curve per width:" ""
foreach {t f} $svgs { lappend md "- $t: \[$f\]($f)" }
lappend md ""

lappend md "## Stacks (§5.3)" ""
lappend md "The n-type and the p-type the labs will use (the pair chosen below, §5.7), two devices of one type"
lappend md "at its finger width (§5.6, below) and at the same L. sb: in series, the"
lappend md "bottom (rail-side) device switching and the top held on; st: in series, the top switching and"
lappend md "the bottom held on; pp: in parallel, one switching and the other held off. I is the output"
lappend md "current, Cgg that of the switching device, Cdb the junction capacitance of the output drain(s)"
lappend md "(the top device's in series, both in parallel); the series middle node settles to its DC value"
lappend md "and its junction capacitance is not counted. series: the L that maximises the mean CoC of sb and"
lappend md "st (a series pair is drawn at one length). l_single_coc_um: the single device's CoC length at the"
lappend md "same type, W, supply and corner." ""
lappend md [table {type config w_um vdd_v corner l_coc_um l_imax_um band_lo_um band_hi_um coc_best_A_per_F l_single_coc_um} \
    [lmap r $srows { lmap c {type config w_um vdd_v corner l_coc_um l_imax_um band_lo_um band_hi_um coc_best_A_per_F l_single_coc_um} { dict get $r $c } }]]

lappend md "## Width and fingers (§5.6)" ""
lappend md "Best CoC (A/F) of each width at [format %.2f $design] V, typical corner; the finger width is the width"
lappend md "of the best CoC, or the nearest swept width the template draws (from the relaxed minimum W,"
lappend md "[coc::um [coc::wmin_draw_nm]] um, to the widest finger of the type's implant band)." ""
set wr {}
dict for {t f} $fwi {
    set c {}
    foreach {w v} [dict get $f cocs] { lappend c "[coc::um $w]: [fmtf $v 5]" }
    lappend wr [list $t [join $c {; }] [coc::um [dict get $f w_nm]] [dict get $f reason]]
}
lappend md [table {type "W (um): best CoC (A/F)" "finger W (um)" reason} $wr]

lappend md "## Device pairs (§5.7)" ""
lappend md "Every n-type x p-type of §2.2, each at its finger width and CoC length (0.20 V, typical), with 1"
lappend md "or 2 fingers of each device, as an inverter: a 29-stage ring at [format %.2f $design] V at the typical"
lappend md "and slow corners (frequency from the 3rd to the 6th rising crossing of VDD/2, energy per cycle"
lappend md "= VDD x supply charge over those 3 periods / 3), and the DC swing of §8.4 (input at each rail,"
lappend md "fan-out of 4 copies, every supply, typical and slow corners). Wiring load on every ring node:"
lappend md "[fmtf [dict get $choice cw_F] 3] F, the mean per-stage load of the routed inverter block's C-only"
lappend md "extraction (bench/coc/wireload.tcl: net capacitance plus the pin capacitances inside the driving"
lappend md "and the driven cell; the device models carry the junction and gate capacitances); tests/test_coc.tcl"
lappend md "compares it with the CI block's extraction. Ring transients use reltol 1e-3 (`[dict get $coc::settings ring_options]`)."
lappend md "The kit row is sky130_fd_sc_hd__inv_1's own sizing (its devices read from the kit's netlist) on the"
lappend md "same ring and load: the reference of the ratios (§6.4(a) asks for at least"
lappend md "[coc::spec 6.4.ring_freq_ratio_min] x its frequency at no more than [coc::spec 6.4.ring_energy_ratio_max] x its energy per cycle)." ""
lappend md [table {id n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um tt_freq_Hz tt_energy_J tt_peak_V tt_trough_V ss_freq_Hz ss_energy_J tt_freq_over_kit tt_energy_over_kit tt_rank ss_rank verdict failures} \
    [lmap r $prow { lmap c {id n_type n_nf n_w_um n_l_um p_type p_nf p_w_um p_l_um tt_freq_Hz tt_energy_J tt_peak_V tt_trough_V ss_freq_Hz ss_energy_J tt_freq_over_kit tt_energy_over_kit tt_rank ss_rank verdict failures} { dict get $r $c } }]]
lappend md "**The bench's choice for eflab__inv_1** (the next issue draws it): [dict get $choice n_nf] finger(s) of"
lappend md "[dict get $choice n_type] W [dict get $choice n_w_um] um at L [dict get $choice n_l_um] um, and"
lappend md "[dict get $choice p_nf] finger(s) of [dict get $choice p_type] W [dict get $choice p_w_um] um at L"
lappend md "[dict get $choice p_l_um] um (candidate [dict get $choice id]): [dict get $choice reason]." ""

lappend md "### The review's figures beside this bench's" ""
lappend md "The issue that asked for this bench quoted a review's CoC figures and pre-layout rings. The CoC of"
set k42 [format "%s|0.4200|%.4f|typical" sky130_fd_pr__nfet_01v8 $design]
set k84 [format "%s|0.8400|%.4f|typical" sky130_fd_pr__nfet_01v8 $design]
if {[dict exists $single $k42] && [dict exists $single $k84]} {
    lappend md "nfet_01v8 at [format %.2f $design] V typical: [fmtf [dict get $single $k42 coc_best_A_per_F] 5] A/F at W 0.42 um and [fmtf [dict get $single $k84 coc_best_A_per_F] 5] A/F at"
    lappend md "W 0.84 um here (review: about 8700 and 3400 A/F). The review's rings, run on this bench (same"
} else {
    lappend md "nfet_01v8 at W 0.42 and 0.84 um is not in this run's table. The review's rings, run on this bench (same"
}
lappend md "stages, options and corner; the load per stage as the review stated it):" ""
lappend md [table {id "load (F)" sizing n_l_um p_l_um freq_Hz energy_J review} [lmap r $vrows { lmap c {id cw_F sizing n_l_um p_l_um freq_Hz energy_J review} { dict get $r $c } }]]
lappend md "The sizings of the pair table differ from the review's: fingers here are drawn at"
lappend md "[coc::um [coc::wmin_draw_nm]] um or wider (the relaxed difftap.2 of §3.3; the review used the kit's 0.42 um), each"
lappend md "type's finger width is its own best-CoC width (§5.6), and the per-stage load is the routed block's"
lappend md "[fmtf [dict get $choice cw_F] 3] F rather than 0.5 or 1.5 fF." ""

lappend md "## Transient check (§5.5)" ""
lappend md "The chosen pair's types and finger counts; each gate pre-layout with its CoC lengths (inv: single"
lappend md "devices; nand2: n series, p parallel; nor2: n parallel, p series; a21oi: n A1/A2 series, B1"
lappend md "parallel, p series); the ring through input A (A1) with the other inputs at their non-controlling"
lappend md "values. The L of the role's devices on the 5 nm grid over the 2 % band plus 30 nm each side,"
lappend md "29 stages, the same wiring load, [format %.2f $design] V typical. Figure (§5.5): |L_CoC - L_transient| <="
lappend md "10 nm (01v8 types) or 60 nm (lvt types), and f(L_CoC) >= 0.98 x f(L_transient)." ""
lappend md [table {gate role type coc_from l_coc_um band_lo_um band_hi_um sweep_lo_um sweep_hi_um l_transient_um f_max_Hz f_ratio limit_nm l_tr_within_resolution_um verdict detail} \
    [lmap r $trows { lmap c {gate role type coc_from l_coc_um band_lo_um band_hi_um sweep_lo_um sweep_hi_um l_transient_um f_max_Hz f_ratio limit_nm l_tr_within_resolution_um verdict detail} { dict get $r $c } }]]
lappend md "l_tr_within_resolution_um: the swept lengths whose ring frequency lies within the simulator's"
lappend md "resolution of the highest (the largest frequency change of the tightened-options runs below): where"
lappend md "the curve is that flat, the grid point of the highest frequency is not resolved, and the figure is"
lappend md "judged on L_transient as found (the argmax), as §5.5 defines it. The row inv-noload is the inverter's"
lappend md "sweep again without wiring load (an inverter driving an identical one, the case the CoC method"
lappend md "models, thesis §5.1); it is not judged." ""
lappend md "Ring frequency against L:" ""
dict for {k f} $tsvgs { lappend md "- [string map {| {, }} $k]: \[$f\]($f)" }
lappend md ""
lappend md "Simulator accuracy of the rings (§4.4): the chosen inverter's ring and the inverter sweep's L_CoC and"
lappend md "L_transient points again with gmin, abstol, reltol, vntol and chgtol divided by [coc::spec 4.4.tightening_factor]:" ""
lappend md [table {ring point freq_Hz freq_tightened_Hz freq_change energy_change within_limit} [lmap r $arows { dict values $r }]]
lappend md "## Run time (§5.5, row coc.runtime)" ""
lappend md [table {part "ngspice seconds"} [list \
    [list "CoC bench, single devices (typical, slow, fast sessions)" [format %.0f $coc_s]] \
    [list "CoC bench, stacks (typical, slow)" [format %.0f $st_s]] \
    [list "device pairs (DC swing of [expr {[llength $prow] - 1}] candidates, rings of those that meet it, the kit sizing's and the review's rings)" [format %.0f $pr_s]] \
    [list "transient sweeps ($ntr ring runs)" [format %.0f $tr_s]] \
    [list "ring accuracy check (tightened options)" [format %.0f $ac_s]]]]
lappend md "## Rows of the specification" ""
lappend md [table {row status detail} $res]
set h [open [file join $out coc.md] w]; puts $h [join $md \n]; close $h
file rename -force [file join $out results.tsv.tmp] [file join $out results.tsv]
puts "report.tcl: wrote [file join $out coc.md], [llength [glob -directory $out coc-*.svg]] plots, results.tsv ([llength $res] rows)"
exit 0
