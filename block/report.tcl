#!/usr/bin/env tclsh
# EFLAB routed block: the report (reports/block.md) from this run's results.
#   tclsh block/report.tcl ?-results DIR? ?-sim DIR? ?-out FILE?
# Defaults (under EFLAB_BUILD, else build/): -results results (block.tsv of make block,
# figures.tsv of make figures), -sim block/sim (the decks block/sim.tcl ran), -out
# block/block.md.  `make figures` runs it after block/figures.tcl; `make block-update` copies the
# file to reports/block.md; scripts/reports.tcl (make reports) compares the two.
# Read from this run: every row of block.tsv written as block.spine.<gate> and block.timing-setup,
# every row of figures.tsv, the simulator options of the last deck of each corner, the negative
# delay entries of the Liberty files the STA read (lib/, counted here), the commit (git).  From
# block/config.tcl, template/template.tcl and the specification's values: the floorplan, straps,
# density, seed, tap distance, corners, simulation counts and the timing set-up; the rest is the
# method as block/*.tcl implements it, written here as text.  The output file is deleted first; a
# missing or garbled input is an error: nothing is written and the exit status is 1.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here config.tcl]
source [file join $root template template.tcl]
source [file join $root template spec.tcl]
source [file join $root template cells.tcl]
source [file join $root bench char libread.tcl]

proc rd {f} {
    if {![file exists $f]} { error "missing $f" }
    set h [open $f]; fconfigure $h -encoding utf-8; set s [read $h]; close $h
    if {[string trim $s] eq ""} { error "empty $f" }
    return $s
}

# Rows of a results file: list of {id status detail}; error on a line without three fields.
proc rows {f} {
    set r {}
    set n 0
    foreach line [split [rd $f] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set x [split $line \t]
        if {[llength $x] != 3 || [lindex $x 1] ni {met unmet}} { error "$f line $n: not id, met|unmet, detail: $line" }
        lappend r $x
    }
    return $r
}

proc cell_text {status detail} {
    set d [string map {| /} $detail]
    expr {$status eq "met" ? "met: $d" : "**unmet**: $d"}
}

# The .options lines of the last deck (runN.sp, largest N) in DIR.
proc deck_options {dir} {
    set decks [glob -nocomplain -directory $dir run*.sp]
    if {![llength $decks]} { error "no deck run*.sp in $dir" }
    set last [lindex [lsort -integer -index 0 [lmap d $decks { list [regsub {^run([0-9]+)\.sp$} [file tail $d] {\1}] $d }]] end 1]
    set o {}
    foreach line [split [rd $last] \n] {
        if {[regexp -nocase {^\s*\.options?\s+(.*)$} $line -> x]} { lappend o [string trim $x] }
    }
    if {![llength $o]} { error "no .options line in $last" }
    join $o " "
}

# Negative cell_rise / cell_fall entries of a Liberty file: list of "PATH = VALUE".
proc negative_delays {f} {
    set lib [::eflab::libread::read $f]
    set neg {}
    dict for {cell g} [::eflab::libread::cells $lib] {
        set fl [::eflab::libread::flatten $g "cell($cell)/"]
        foreach k [lsort -dictionary [dict keys $fl]] {
            if {![regexp {/(cell_rise|cell_fall)(\([^)]*\))?/values\[} $k]} continue
            lassign [dict get $fl $k] kind v
            if {$kind ne "text" && $v < 0} { lappend neg "[regsub {\([^)]*\)/values} $k {/values}] = $v" }
        }
    }
    return $neg
}

proc main {argv} {
    global root here env
    set build [expr {[info exists env(EFLAB_BUILD)] && $env(EFLAB_BUILD) ne "" ? $env(EFLAB_BUILD) : [file join $root build]}]
    set o [dict create -results [file join $build results] -sim [file join $build block sim] -out [file join $build block block.md]]
    foreach {k v} $argv {
        if {![dict exists $o $k] || $v eq ""} { error "usage: report.tcl ?-results DIR? ?-sim DIR? ?-out FILE?" }
        dict set o $k $v
    }
    # an earlier run's report goes first: a failed run leaves none to stand in for this one's
    file delete -force [dict get $o -out]
    set top $eflab::block::top
    set n $eflab::block::stages
    set corners $eflab::block::corners
    set cnames [dict keys $corners]
    set tt [lindex $cnames 0]
    set inv [lindex [::eflab::spec 6.1.labs] 1]
    set brows [rows [file join [dict get $o -results] block.tsv]]
    set frows [rows [file join [dict get $o -results] figures.tsv]]
    set gates {}
    foreach r $brows {
        lassign $r id st det
        if {[string match block.spine.* $id] || $id eq "block.timing-setup"} { lappend gates "| $id | [cell_text $st $det] |" }
    }
    if {![llength $gates]} { error "no block.spine.* row in [file join [dict get $o -results] block.tsv]" }
    set figs [lmap r $frows { lassign $r id st det; string cat "| $id | " [cell_text $st $det] " |" }]
    set opts [dict create]
    foreach c $cnames { dict set opts $c [deck_options [file join [dict get $o -sim] sim_$c]] }
    set neg {}
    foreach c $cnames {
        set lf [lindex [dict get $corners $c] 3]
        set nl [negative_delays [file join $root lib $lf]]
        lappend neg "$c (lib/$lf): [expr {[llength $nl] ? "[llength $nl]: [join $nl {, }]" : "none"}]"
    }
    if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} head]} { error "no git commit: $head" }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no 2>/dev/null} st] && [string trim $st] ne ""} { append head " with uncommitted changes" }
    set devs {}
    foreach line [split [rd [file join $root [::eflab::cells::get $inv schematic]]] \n] {
        if {[regexp {^\s*(X\S+)\s.*\s(sky130_fd_pr__\S+)\s+w=(\S+)\s+l=(\S+)} $line -> dn t w l]} { lappend devs "$dn $t W $w um L $l um" }
    }
    if {![llength $devs]} { error "no device in the schematic of $inv" }
    set sw $eflab::tpl::site_w; set rh $eflab::tpl::row_h
    set cw [format %.1f [expr {$eflab::block::core_sites * $sw}]]
    set ch [format %.1f [expr {$eflab::block::core_rows * $rh}]]
    set need [expr {$eflab::block::sim_skip_periods + $eflab::block::sim_periods + 1}]
    set np $eflab::block::sim_periods
    set tstops [join [lmap c $cnames { format "%s s (%s)" [dict get $eflab::block::sim_tstop_guess $c] $c }] " / "]
    set crn [join [lmap c $cnames { lassign [dict get $corners $c] m t r; format "%s %s C with `%s`" $c $t $r }] ", "]
    set vdd [format %.2f $eflab::block::vdd]
    set hi [format %g [expr {1.0 - $eflab::block::swing_frac}]]; set lo [format %g $eflab::block::swing_frac]
    set uniq [lsort -unique [dict values $opts]]
    if {[llength $uniq] == 1} {
        set optline "options [lindex $uniq 0] at both corners (the last deck of each corner's run)"
    } else {
        set optline "options [join [lmap c $cnames { format "%s: %s" $c [dict get $opts $c] }] {; }] (the last deck of each corner's run)"
    }
    set idx [::eflab::spec 9.4.input_slew_index]
    set ord [expr {$idx == 1 ? "1st" : $idx == 2 ? "2nd" : $idx == 3 ? "3rd" : "${idx}th"}]

    set L {}
    lappend L "# Routed block, spine form (EFLAB specification \u00a79, \u00a74.3, \u00a79.4)" ""
    lappend L "The block `$top`: a $n-stage ring of `$inv` (stage xI drives xI+1, x[expr {$n - 1}] drives x0),"
    lappend L "ring node n0 buffered by one more `$inv` (`xbuf`) to the output port `out`; tap cells by"
    lappend L "the tap policy; fill. Built by `make block` (`tclsh block/run.tcl`), rows written to"
    lappend L "`build/results/block.tsv`; the make target fails when a gate fails or cannot run. This report"
    lappend L "is written by `block/report.tcl` (`make figures`, build/block/block.md; `make block-update` copies"
    lappend L "it here) and compared with this run's by `scripts/reports.tcl` (`make reports`)." ""
    lappend L "## What runs" ""
    lappend L "| step | script | tool |" "| --- | --- | --- |"
    lappend L "| netlist | `block/ring.tcl` (structural Verilog, module `$top`) | tclsh |"
    lappend L "| cell LEFs | `block/lef.tcl`: `lib/<cell>.lef` where committed, else `lef write` of the .mag; tap and fill get `CLASS CORE WELLTAP` / `CORE SPACER` in the block's copy | Magic |"
    lappend L "| place and route | `block/flow.tcl`: floorplan $eflab::block::core_rows rows x $eflab::block::core_sites sites ($cw x $ch um core), `tapcell -endcap_master $eflab::tpl::tap_cell -distance [format %g [expr {$eflab::tpl::tap_max_dist_um / 2.0}]]`, met1 follow-pin rails + met4 straps ($eflab::block::strap_w_um um, pitch $eflab::block::strap_pitch_um, `-pins met4`), `global_placement -density $eflab::block::density`, `place_pins`, `detailed_placement`, `global_route`, `detailed_route -or_seed $eflab::block::seed` (one thread), `filler_placement eflab__fill_1`, `write_def`, `write_verilog -include_pwr_gnd -remove_cells {tap fill}`, `write_db` | openroad |"
    lappend L "| merged GDS, DRC | `block/merge.tcl`: `lef read` tech LEF, `def read` with the repository's .mag cells on the path (checked), `gds write`; `drc(full)`, `drc check`, `drc listall why` | Magic |"
    lappend L "| KLayout DRC | `block/drc_klayout.tcl`: `[::eflab::spec 8.2.klayout_deck]` with feol=1 beol=1 offgrid=1 floating_met=0 seal=0 | KLayout |"
    lappend L "| extraction | `block/extract.tcl`: `gds read` of the merged GDS, `extract all`, `ext2spice lvs` and with C (`cthresh 0`) | Magic |"
    lappend L "| LVS | `block/lvs.tcl`: layout netlist vs `write_verilog` output read by netgen's Verilog reader with the hand-written cell schematics; kit setup + `ignore class` for tap/fill | netgen |"
    lappend L "| simulation | `block/sim.tcl` per corner, both corners in parallel | ngspice |"
    lappend L "| ring period | `block/sta.tcl` per corner: Liberty + `$top.sdc` + `extract_parasitics` (OpenRCX, [join [lmap c $cnames { lassign [dict get $corners $c] m t r; format "%s: %s" $c $r }] {, }]) | openroad (OpenSTA) |"
    lappend L "" "The judges of every report are in `block/gates.tcl`; tests in `tests/test_block.tcl`." ""
    lappend L "## Results of `make block`" ""
    lappend L "Written by `make figures` at commit $head from the rows of the same build's `make block`"
    lappend L "(`build/results/block.tsv`) and `make figures` (`build/results/figures.tsv`). The cell $inv"
    lappend L "(devices of its schematic [::eflab::cells::get $inv schematic]: [join $devs {; }]); the STA"
    lappend L "reads the committed Liberty files ([join [lmap c $cnames { string cat lib/ [lindex [dict get $corners $c] 3] }] {, }]). Each gate is written as"
    lappend L "`block.spine.<gate>`; the specification's rows `block.<gate>` speak of the whole block of \u00a79.1"
    lappend L "and stay on the unmet list until the nand2, nor2 and a21oi rings and the release cells of \u00a76.2"
    lappend L "are in it." ""
    lappend L "| gate | result |" "| --- | --- |" {*}$gates ""
    lappend L "Rows of `make figures` (`block/figures.tcl`; the kit ring is sky130_fd_sc_hd__inv_1 extracted by"
    lappend L "`compare/extract.tcl` and simulated by `block/sim.tcl` in the block's topology, without routing"
    lappend L "wires, `block/kitring.tcl`):" ""
    lappend L "| figure | result |" "| --- | --- |" {*}$figs ""
    lappend L "Negative delay entries (cell_rise, cell_fall) of the Liberty files the STA read, counted by"
    lappend L "`block/report.tcl` (EFLAB specification \u00a78.7 allows none): [join $neg {; }]." ""
    lappend L "Before the re-size (the inverter of 0.84/0.415 um nfet_01v8 and 0.44/0.150 um pfet_01v8, `make block`"
    lappend L "at e4485f6 and at ebf1de3 on the branch that added the energy measure) the ring ran at 551.5 Hz (tt)"
    lappend L "and 1.366 Hz (ss), 46 times the kit ring at 2.18 times its energy per cycle, and OpenSTA's tt ring"
    lappend L "trips held one negative stage delay from negative cell_rise entries of the tt Liberty file." ""
    lappend L "## Simulation" ""
    lappend L "Extracted netlist with capacitance (Magic, hierarchical, coupling included); no resistance:"
    lappend L "`extresist all` on the hierarchical block ended in a segmentation fault (Magic 8.3.629); on a"
    lappend L "flattened copy it ran but renamed the supply port. Corners: $crn"
    lappend L "at $vdd V, `.lib ... sky130.lib.spice` with the corner's section, $optline, one thread."
    lappend L "`out` carries four `$inv` of the same extraction (fan-out of 4) on a supply and a ground of their"
    lappend L "own (`Vpwrl`, `Vgndl`). Energy per cycle: VDD x the charge of the block's supply (the $n ring"
    lappend L "stages, the output buffer `xbuf` and the block's wiring) between the first and the last of the"
    lappend L "counted rising crossings of `out`, over those $np periods, read on the ground side at `Vgnd`"
    lappend L "(over whole periods what enters by VPWR leaves by VGND; bench/lib/simopts.tcl says why)."
    lappend L "The last run is made again with gmin, abstol, chgtol and vntol divided by [::eflab::spec 4.4.tightening_factor]"
    lappend L "(EFLAB specification \u00a74.4; judged by `block/figures.tcl`, row sim.accuracy). Start: `.ic` with the ring nodes"
    lappend L "alternately VDD and 0. Run length by count of periods: first tstop $tstops; when fewer than"
    lappend L "$need rising crossings of VDD/2 are seen, the next run is sized from the period seen (at most"
    lappend L "$eflab::block::sim_tries runs). Judged on `out` and on ring node n0: frequency = $np / (time of $np periods after"
    lappend L "$eflab::block::sim_skip_periods start-up periods); in each of the $np periods the peak must reach $hi VDD and the trough"
    lappend L "$lo VDD (\u00a78.4)." ""
    lappend L "## Ring period by OpenSTA (method)" ""
    lappend L "`set_disable_timing -from A -to Y` on stage $eflab::block::sta_break_stage opens the ring; OpenSTA then times the"
    lappend L "unconstrained path from x0/Y through x1..x[expr {$n - 1}] back to x0/A. A rise-start trip: x0/Y rises at t = 0,"
    lappend L "the edge reaches x0/A rising after [expr {$n - 1}] inversions (arrival_max_rise of x0/A), then passes x0 itself"
    lappend L "(its A rise -> Y fall delay from `report_dcalc`, with the slew arriving at x0/A). The fall-start"
    lappend L "trip likewise. Each trip is half a period: period = rise trip + fall trip. The start pin's slews are"
    lappend L "set (`set_assigned_transition`) to x0's own output slews and the sum repeated until it changes by"
    lappend L "less than 1e-6 (at most 8 evaluations). The period is taken with derates set back to 1.0; with the"
    lappend L "SDC's derates on, the arrivals are checked to scale by [::eflab::spec 9.4.derate_late] (late) and [::eflab::spec 9.4.derate_early] (early). The script"
    lappend L "checks that OpenSTA has a timing path from x0/Y through every stage's input (it timed the whole ring). Observed"
    lappend L "while writing it: OpenSTA cut the loop at x0 on its own whichever stage was disabled (disabling x5"
    lappend L "left x0/Y as the start and x6..x[expr {$n - 1}] untimed), so the break stage is x0 and the check fails the run"
    lappend L "if another cut appears." ""
    lappend L "## Timing set-up (`block/$top.sdc`)" ""
    lappend L "Derates early [::eflab::spec 9.4.derate_early] / late [::eflab::spec 9.4.derate_late]; input transition = the $ord input-slew index of the corner's"
    lappend L "Liberty tables (`block/liberty.tcl` reads the file; every delay and transition table must share"
    lappend L "one slew index) on `\[all_inputs\]` (the ring has no input port, so the list is empty); load on"
    lappend L "`\[all_outputs\]` = [::eflab::spec 9.4.output_load_inv1_pins] x the capacitance of `$inv` pin A. Corner/RC pairs in"
    lappend L "`block/config.tcl`: $crn." ""
    lappend L "## Not done / open" ""
    lappend L "- The block of \u00a79.1: rings of nand2, nor2 and a21oi ($n stages each, other inputs tied by"
    lappend L "  eflab__conb_1) and the release cells of \u00a76.2 (inv_2, inv_4, buf_2 buffering ring taps) are not"
    lappend L "  built; the rows block.pnr, block.drc-magic, block.drc-klayout, block.lvs, block.sim.* and"
    lappend L "  block.sta-vs-sim stay on the unmet list for that reason."
    lappend L "- Simulation at 0.40 V and 0.60 V (rows block.sim.tt_025C_0v40 and _0v60): not run."
    lappend L "- Resistance in the simulated netlist: Magic's `extresist all` crashed on the hierarchical block;"
    lappend L "  the simulation uses the capacitance-only extraction."
    set out [dict get $o -out]
    file mkdir [file dirname $out]
    set h [open $out w]; fconfigure $h -encoding utf-8; puts $h [join $L \n]; close $h
    puts "block report: wrote $out ([llength $gates] gate rows, [llength $figs] figure rows)"
}

if {[catch {main $argv} err]} {
    puts "block report: FAIL $err"
    exit 1
}
exit 0
