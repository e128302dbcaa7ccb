source [file join [file dirname [file normalize [info script]]] lib.tcl]
# Tests of the inverter's figures of merit (EFLAB specification §6.4(a) and §6.4(c)):
# block/figures.tcl run on inputs of tests/cases/figures/ (copies of block/sim.tcl and
# bench/func/func.tcl outputs, and variants written by hand or by changing one key), the energy
# per cycle of block/gates.tcl on waveforms written here, block/sim.tcl's option checks, and the
# runs of make block and make figures (build/block/sim, build/figures/kitring, build/results).

set ::fig_root $::eflab::test::root
set ::fig_case [file join $::eflab::test::cases figures]
set ::fig_build $::eflab::test::build
source [file join $::fig_root block gates.tcl]
source [file join $::fig_root block figures.tcl]

proc fcase {name} { file join $::fig_case $name }
proc rd {f} { ::eflab::test::readfile $f }
proc wr {f s} { ::eflab::test::writefile $f $s; return $f }
proc spec {k} { ::eflab::test::spec $k }

# A copy of the sim file FROM in DIR with the value of each KEY replaced (the key must be there).
proc simvar {dir name from args} {
    set s [rd $from]
    foreach {k v} $args {
        set n [regsub -line "^$k .*\$" $s "$k $v" s]
        if {$n != 1} { error "simvar: $k found $n times in $from" }
    }
    wr [file join $dir $name] $s
}

# Run block/figures.tcl on a set-up.  Options: -block_tt, -block_ss, -kit_tt (sim files),
# -func (func.tsv); defaults: the case files from the runs; "" leaves the file out.
# Returns {rc rows}: rows a dict id -> {status detail} of the results file (error unless each
# line has three fields).
proc figrun {name args} {
    set o [dict create -block_tt [fcase block_tt.txt] -block_ss [fcase block_ss.txt] \
        -kit_tt [fcase kit_tt.txt] -func [fcase func.tsv]]
    foreach {k v} $args { if {![dict exists $o $k]} { error "figrun: $k" }; dict set o $k $v }
    set d [::eflab::test::scratch figures/$name]
    file mkdir [file join $d block] [file join $d kit]
    foreach {k to} {-block_tt block/sim_tt_025C_0v20.txt -block_ss block/sim_ss_n40C_0v20.txt -kit_tt kit/sim_tt_025C_0v20.txt} {
        if {[dict get $o $k] ne ""} { file copy -force [dict get $o $k] [file join $d $to] }
    }
    set func [file join $d func.tsv]
    if {[dict get $o -func] ne ""} { file copy -force [dict get $o -func] $func }
    set out [file join $d results figures.tsv]
    lassign [::eflab::test::run tclsh [file join $::fig_root block figures.tcl] -block [file join $d block] \
        -kit [file join $d kit] -func $func -out $out] rc text
    set rows [dict create]
    foreach line [split [string trim [rd $out]] \n] {
        set f [split $line \t]
        if {[llength $f] != 3} { error "results line without three fields: $line" }
        dict set rows [lindex $f 0] [lrange $f 1 2]
    }
    list $rc $rows
}
proc row_st {r id} { lindex [dict get [lindex $r 1] $id] 0 }
proc row_det {r id} { lindex [dict get [lindex $r 1] $id] 1 }
set ::slow figure.slow.eflab__inv_1

# Block and kit sim files with given frequencies and energies per cycle (from the case files).
proc ring_pair {name fb eb fk ek} {
    set d [::eflab::test::scratch figures/pair-$name]
    list [simvar $d block.txt [fcase block_tt.txt] freq_hz $fb energy_per_cycle_j $eb] \
         [simvar $d kit.txt [fcase kit_tt.txt] freq_hz $fk energy_per_cycle_j $ek]
}
proc ring_run {name fb eb fk ek} {
    lassign [ring_pair $name $fb $eb $fk $ek] b k
    figrun $name -block_tt $b -kit_tt $k
}
# Kit ring 10 Hz, 1e-14 J; block frequencies 0.1 past the ratio limit each side, energies 0.001
# past the energy-ratio limit each side, from the specification's limits.
proc fmin {} { spec 6.4.ring_freq_ratio_min }
proc emax {} { spec 6.4.ring_energy_ratio_max }
proc f_hi {} { expr {10.0 * ([fmin] + 0.1)} }
proc f_lo {} { expr {10.0 * ([fmin] - 0.1)} }
proc e_lo {} { expr {1e-14 * ([emax] - 0.001)} }
proc e_hi {} { expr {1e-14 * ([emax] + 0.001)} }

# ------------------------------------------------------------ figure.inv-ring: limits

test figure.inv-ring/limits-are-the-specs {the limits tested here are 200 and 0.8 of eflab-spec.tcl, and figures.tcl does not type them} -body {
    set s [rd [file join $::fig_root block figures.tcl]]
    list [fmin] [emax] [regexp {[^0-9.]200[^0-9]|[^0-9.]0\.8[^0-9]} $s]
} -result {200 0.8 0}

test figure.inv-ring/freq-just-above-energy-just-below {frequency ratio 200.1, energy ratio 0.799: met, exit 0} -body {
    set r [ring_run f+e- [f_hi] [e_lo] 10 1e-14]
    list [lindex $r 0] [row_st $r figure.inv-ring] [regexp {frequency ratio 200\.1 \(limit >= 200\), energy ratio 0\.799 \(limit <= 0\.8\)} [row_det $r figure.inv-ring]]
} -result {0 met 1}
test figure.inv-ring/freq-just-below {frequency ratio 199.9 with energy ratio 0.799: unmet on the frequency only} -body {
    set r [ring_run f-e- [f_lo] [e_lo] 10 1e-14]
    set d [row_det $r figure.inv-ring]
    list [lindex $r 0] [row_st $r figure.inv-ring] [string match "frequency ratio 199.9 below 200: *" $d] [string match "*energy ratio * above*" $d]
} -result {0 unmet 1 0}
test figure.inv-ring/energy-just-above {energy ratio 0.801 with frequency ratio 200.1: unmet on the energy only} -body {
    set r [ring_run f+e+ [f_hi] [e_hi] 10 1e-14]
    set d [row_det $r figure.inv-ring]
    list [lindex $r 0] [row_st $r figure.inv-ring] [string match "energy ratio 0.801 above 0.8: *" $d] [string match "*frequency ratio * below*" $d]
} -result {0 unmet 1 0}
test figure.inv-ring/both-miss {frequency ratio 199.9 and energy ratio 0.801: unmet on both terms} -body {
    set r [ring_run f-e+ [f_lo] [e_hi] 10 1e-14]
    list [lindex $r 0] [row_st $r figure.inv-ring] [string match "frequency ratio 199.9 below 200; energy ratio 0.801 above 0.8: *" [row_det $r figure.inv-ring]]
} -result {0 unmet 1}

# Kit and block values swapped: the met set-up (block 2001 Hz, 7.99e-15 J; kit 10 Hz, 1e-14 J)
# turned around, all values or one term's.
test figure.inv-ring/swapped-all {block and kit frequencies and energies swapped: the met set-up turns unmet on both terms} -body {
    set r [ring_run swap-all 10 1e-14 [f_hi] [e_lo]]
    list [row_st $r figure.inv-ring] [regexp {below 200; energy ratio \S+ above 0.8} [row_det $r figure.inv-ring]]
} -result {unmet 1}
test figure.inv-ring/swapped-frequencies {block and kit frequencies swapped: unmet on the frequency} -body {
    set r [ring_run swap-f 10 [e_lo] [f_hi] 1e-14]
    list [row_st $r figure.inv-ring] [string match "frequency ratio * below 200: *" [row_det $r figure.inv-ring]]
} -result {unmet 1}
test figure.inv-ring/swapped-energies {block and kit energies swapped: unmet on the energy} -body {
    set r [ring_run swap-e [f_hi] 1e-14 10 [e_lo]]
    list [row_st $r figure.inv-ring] [string match "energy ratio 1.252 above 0.8: *" [row_det $r figure.inv-ring]]
} -result {unmet 1}
test figure.inv-ring/swapped-files {the kit's sim file given as the block's and the reverse: could not run (cell names), exit 1} -body {
    set r [figrun swapped-files -block_tt [fcase kit_tt.txt] -kit_tt [fcase block_tt.txt]]
    list [lindex $r 0] [row_st $r figure.inv-ring] [string match "could not run: block ring * is of cell 'sky130_fd_sc_hd__inv_1', expected eflab__inv_1" [row_det $r figure.inv-ring]]
} -result {1 unmet 1}

test figure.inv-ring/case-files {the runs' sim files: unmet, ratios 45.97 and 2.181, both frequencies and energies and the kit ring's missing wires named} -body {
    set r [figrun runs]
    set d [row_det $r figure.inv-ring]
    list [lindex $r 0] [row_st $r figure.inv-ring] \
        [string match "frequency ratio 45.97 below 200; energy ratio 2.181 above 0.8: *" $d] \
        [regexp {block eflab__inv_1 ring 551\.516 Hz, 1\.77397e-14 J per cycle; kit sky130_fd_sc_hd__inv_1 ring 11\.9983 Hz, 8\.13229e-15 J per cycle \(the kit ring has no routing wires} $d]
} -result {0 unmet 1 1}

# ------------------------------------------------------------ figure.inv-ring: inputs that fail

foreach {name opt file pat} {
    block-garbled   -block_tt block_tt_garbled.txt   {could not run: unparsed line 5 in *}
    kit-empty       -kit_tt   func_empty.tsv         {could not run: empty file *}
    kit-no-energy   -kit_tt   kit_tt_no_energy.txt   {could not run: kit ring * no energy_per_cycle_j}
    kit-energy-error -kit_tt  kit_tt_energy_error.txt {could not run: kit ring * no energy per cycle: the supply delivered*}
    kit-status-fail -kit_tt   kit_tt_status_fail.txt {could not run: kit ring * simulation status FAIL: ring does not oscillate*}
} {
    test figure.inv-ring/$name "$name: could not run, exit 1; figure.slow is still judged" -body {
        set r [figrun $name $opt [fcase $file]]
        list [lindex $r 0] [row_st $r figure.inv-ring] [string match $pat [row_det $r figure.inv-ring]] [row_st $r $::slow]
    } -result {1 unmet 1 met}
}
test figure.inv-ring/kit-missing {no kit sim file: could not run, exit 1} -body {
    set r [figrun kit-missing -kit_tt ""]
    list [lindex $r 0] [row_st $r figure.inv-ring] [string match "could not run: missing file *sim_tt_025C_0v20.txt" [row_det $r figure.inv-ring]]
} -result {1 unmet 1}
foreach {name key val} {
    freq-zero      freq_hz 0
    freq-negative  freq_hz -551.5
    freq-text      freq_hz fast
    energy-zero    energy_per_cycle_j 0
    energy-negative energy_per_cycle_j -1.7e-14
    energy-inf     energy_per_cycle_j Inf
} {
    test figure.inv-ring/block-$name "block $key '$val': could not run, exit 1" -body {
        set d [::eflab::test::scratch figures/var-$name]
        set f [simvar $d b.txt [fcase block_tt.txt] $key $val]
        set r [figrun block-$name -block_tt $f]
        list [lindex $r 0] [row_st $r figure.inv-ring] [string match "could not run: block ring * $key '$val' is not a positive number" [row_det $r figure.inv-ring]]
    } -result {1 unmet 1}
}
test figure.inv-ring/duplicate-key {a sim file that gives freq_hz twice: could not run} -body {
    set d [::eflab::test::scratch figures/var-dupkey]
    set f [wr [file join $d b.txt] "[rd [fcase block_tt.txt]]freq_hz 1e9\n"]
    set r [figrun dupkey -block_tt $f]
    list [lindex $r 0] [string match "could not run: key freq_hz twice *" [row_det $r figure.inv-ring]]
} -result {1 1}

# ------------------------------------------------------------ energy per cycle (block/gates.tcl, block/sim.tcl)

test figure.inv-ring/energy-parse {the energy per cycle and frequency read from a block/sim.tcl output} -body {
    eflab::fig::ring_values [eflab::fig::read_sim [fcase block_tt.txt]] eflab__inv_1 block
} -result {551.5163583250269 1.773966165398405e-14}
test figure.inv-ring/supply-charge-constant {charge of a constant -2 A source current over 0.25 .. 0.75 s: 1 C} -body {
    eflab::gate::supply_charge {0 0.5 1} {-2 -2 -2} 0.25 0.75
} -result 1.0
test figure.inv-ring/supply-charge-ramp {charge of a current -t over 0.5 .. 1.5 s (window ends inside samples): 1 C} -body {
    eflab::gate::supply_charge {0 1 2} {0 -1 -2} 0.5 1.5
} -result 1.0
test figure.inv-ring/supply-charge-outside {a window past the samples is an error} -body {
    catch {eflab::gate::supply_charge {0 1 2} {0 -1 -2} 0.5 2.5} m
    set m
} -result {window 0.5 .. 2.5 outside the samples 0 .. 2}
# A triangle wave 0 .. 0.2 V of period 1 s (rising crossings of 0.1 V at k + 0.25 s) sampled every
# 1/64 s over 10 s, with a source current of -1e-12 A: VDD x 1e-12 C per cycle.
proc tri {} {
    set ts {}; set vs {}
    for {set i 0} {$i <= 640} {incr i} {
        set t [expr {$i / 64.0}]
        set p [expr {$t - floor($t)}]
        lappend ts $t
        lappend vs [expr {$p < 0.5 ? 0.4 * $p : 0.4 * (1.0 - $p)}]
    }
    list $ts $vs
}
test figure.inv-ring/energy-triangle {energy per cycle of a constant supply current over 5 periods after 2: 0.2 V x 1e-12 C, window 2.25 .. 7.25 s} -body {
    lassign [tri] ts vs
    set is [lrepeat [llength $ts] -1e-12]
    lassign [eflab::gate::energy_per_cycle $ts $vs $ts $is 0.2 2 5] st det d
    list $st [expr {abs([dict get $d energy_per_cycle_j] - 2e-13) < 1e-25}] [dict get $d window_t0_s] [dict get $d window_t1_s] [dict get $d energy_periods]
} -result {PASS 1 2.25 7.25 5}
test figure.inv-ring/energy-not-positive {a source that takes charge in: FAIL, no energy} -body {
    lassign [tri] ts vs
    lassign [eflab::gate::energy_per_cycle $ts $vs $ts [lrepeat [llength $ts] 1e-12] 0.2 2 5] st det
    list $st [string match "*no energy per cycle" $det]
} -result {FAIL 1}
test figure.inv-ring/energy-too-few-periods {fewer crossings than skip + periods + 1: FAIL} -body {
    lassign [tri] ts vs
    lassign [eflab::gate::energy_per_cycle $ts $vs $ts [lrepeat [llength $ts] -1e-12] 0.2 5 5] st det
    list $st $det
} -result {FAIL {10 rising crossings of VDD/2, need 11 for the energy per cycle}}

# block/sim.tcl's options (failures before any ngspice run).
proc tiny_ring {d} {
    set inv [rd [file join $::fig_root labs inv eflab__inv_1.spice]]
    set s "$inv\n.subckt ring29_inv VGND VPWR out\n"
    for {set i 0} {$i < 29} {incr i} { append s "Xx$i n$i n[expr {($i+1) % 29}] VGND VPWR VGND VPWR eflab__inv_1\n" }
    append s "Xxbuf n0 out VGND VPWR VGND VPWR eflab__inv_1\n.ends\n"
    wr [file join $d ring.spice] $s
}
foreach {name opts pat} {
    unknown-option {-nosuch x}                {unknown option '-nosuch'}
    option-no-value {-cell}                   {option -cell needs a value}
    bad-tstop      {-tstop -1}                {-tstop must be a positive number, not '-1'}
    no-cell        {-cell sky130_fd_sc_hd__inv_1} {no sky130_fd_sc_hd__inv_1 subcircuit in *}
    no-top         {-top ring29_kitinv}       {no ring29_kitinv subcircuit in *}
} {
    test figure.inv-ring/sim-$name "block/sim.tcl $opts: exit 1 and status FAIL" -body {
        set d [::eflab::test::scratch figures/simopt-$name]
        lassign [::eflab::test::run tclsh [file join $::fig_root block sim.tcl] tt_025C_0v20 [tiny_ring $d] $d {*}$opts] rc out
        set kv [eflab::gate::read_kv [file join $d sim_tt_025C_0v20.txt]]
        list $rc [dict get $kv status] [string match $pat [dict get $kv detail]]
    } -result {1 FAIL 1}
}

test figure.inv-ring/kitring-no-pdk {block/kitring.tcl without PDK_ROOT: exit 1, the kit sim file says FAIL, could not run} -body {
    set d [::eflab::test::scratch figures/kitring-nopdk]
    ::eflab::test::with_env PDK_ROOT "" {
        lassign [::eflab::test::run tclsh [file join $::fig_root block kitring.tcl] $d [file join $::fig_build compare net]] rc out
    }
    set kv [eflab::gate::read_kv [file join $d sim_tt_025C_0v20.txt]]
    list $rc [dict get $kv status] [dict get $kv detail]
} -result {1 FAIL {could not run: PDK_ROOT is not set}}
test figure.inv-ring/kitring-no-compare-netlist {block/kitring.tcl with a netlist folder that lacks the kit cell (no make compare): exit 1, FAIL naming the file} -body {
    set d [::eflab::test::scratch figures/kitring-nonet]
    file mkdir [file join $d net]
    lassign [::eflab::test::run tclsh [file join $::fig_root block kitring.tcl] [file join $d out] [file join $d net]] rc out
    set kv [eflab::gate::read_kv [file join $d out sim_tt_025C_0v20.txt]]
    list $rc [dict get $kv status] [string match "could not run: missing [file join $d net sky130_fd_sc_hd__inv_1.spice] *" [dict get $kv detail]]
} -result {1 FAIL 1}
test figure.inv-ring/kitring-usage {block/kitring.tcl without its folders, or with one only: exit 1} -body {
    list [lindex [::eflab::test::run tclsh [file join $::fig_root block kitring.tcl]] 0] \
         [lindex [::eflab::test::run tclsh [file join $::fig_root block kitring.tcl] [::eflab::test::scratch figures/kitring-one]] 0]
} -result {1 1}

# ------------------------------------------------------------ the runs of make block and make figures

test figure.inv-ring/built-block-energy {make block: the tt simulation's energy per cycle = VDD x charge / periods, Vpwr feeds the ring and xbuf, the load has its own supply and ground} -body {
    set kv [eflab::gate::read_kv [file join $::fig_build block sim sim_tt_025C_0v20.txt]]
    set e [dict get $kv energy_per_cycle_j]
    list [dict get $kv status] [dict get $kv cell] [expr {$e > 0}] \
        [expr {abs($e - [spec 4.1.design_supply_v] * [dict get $kv charge_c] / [dict get $kv energy_periods]) <= 1e-12 * $e}] \
        [dict get $kv energy_periods] [string match "29 ring stages of eflab__inv_1, the output buffer xbuf and the wiring of ring29_inv; *own supply and ground" [dict get $kv supply_feeds]]
} -result {PASS eflab__inv_1 1 1 5 1}
foreach {what dir cell} {block {block sim sim_tt_025C_0v20} eflab__inv_1 kit {figures kitring sim_tt_025C_0v20} sky130_fd_sc_hd__inv_1} {
    test figure.inv-ring/built-$what-deck-load-supply "the $what ring's last deck: the fan-out-of-4 load of four $cell on its own supply Vpwrl and ground Vgndl, the current of the ring's ground source Vgnd written (the ground side, bench/lib/simopts.tcl)" -body {
        set d [file join $::fig_build {*}$dir]
        set decks [lsort -dictionary [glob -directory $d run*.sp]]
        set s [rd [lindex $decks end]]
        set loads [regexp -all -inline -line {^Xload\d .*$} $s]
        set ok 0
        foreach l $loads { if {[regexp " vpwrl .*$cell\$" $l] && [regexp { vgndl } $l] && ![regexp { vpwr | vgnd } $l]} { incr ok } }
        set vl ""; set vp ""
        regexp -line {^Vpwrl vpwrl 0 (\S+)$} $s -> vl
        regexp -line {^Vpwr vpwr 0 (\S+)$} $s -> vp
        list [llength $loads] $ok [expr {$vl == $vp && $vp == [spec 4.1.design_supply_v]}] [regexp -line {^Xblk .* vpwr .*$} $s] \
            [regexp -line {^Vgnd vgnd 0 0$} $s] [regexp -line {^Vgndl vgndl 0 0$} $s] [regexp -line {^wrdata gnd\.dat i\(vgnd\)$} $s]
    } -result {4 4 1 1 1 1 1}
}
test figure.inv-ring/built-kit-ring {make figures: the kit ring oscillates with full swing at tt, with an energy per cycle, Vpwr feeding its 29 stages and xbuf} -body {
    set kv [eflab::gate::read_kv [file join $::fig_build figures kitring sim_tt_025C_0v20.txt]]
    list [dict get $kv status] [dict get $kv cell] [dict get $kv top] [expr {[dict get $kv freq_hz] > 0}] \
        [expr {[dict get $kv energy_per_cycle_j] > 0}] \
        [string match "29 ring stages of sky130_fd_sc_hd__inv_1, the output buffer xbuf and *" [dict get $kv supply_feeds]]
} -result {PASS sky130_fd_sc_hd__inv_1 ring29_kitinv 1 1 1}
test figure.inv-ring/built-kit-ring-topology {make figures: the kit ring netlist has the block's topology (xI from nI to nI+1, xbuf n0 -> out), bodies on the rails, and no wire} -body {
    set s [rd [file join $::fig_build figures kitring ring29_kitinv.c.spice]]
    regexp -line {^\.subckt sky130_fd_sc_hd__inv_1 (.*)$} $s -> ports
    regexp {\.subckt ring29_kitinv VGND VPWR out\n(.*?)\n\.ends} $s -> body
    set bad {}
    set n 0
    foreach line [split $body \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w end] ne "sky130_fd_sc_hd__inv_1"} { lappend bad $line; continue }
        set m [dict create]
        foreach p $ports c [lrange $w 1 end-1] { dict set m $p $c }
        set name [lindex $w 0]
        if {$name eq "Xxbuf"} { set want {A n0 Y out} } elseif {[regexp {^Xx(\d+)$} $name -> i]} {
            set want [list A n$i Y n[expr {($i + 1) % 29}]]; incr n
        } else { lappend bad $line; continue }
        foreach {p c} [concat $want {VPWR VPWR VPB VPWR VGND VGND VNB VGND}] {
            if {[dict get $m $p] ne $c} { lappend bad $line }
        }
    }
    list $n $bad
} -result {29 {}}
test figure.inv-ring/built-results {make figures: build/results/figures.tsv holds both rows and sim.accuracy for the rings, computed (no "could not run")} -body {
    set s [rd [file join $::fig_build results figures.tsv]]
    set r {}
    foreach line [split [string trim $s] \n] {
        lassign [split $line \t] id st det
        lappend r $id [expr {$st in {met unmet}}] [string match "could not run*" $det]
    }
    set r
} -result {figure.inv-ring 1 0 figure.slow.eflab__inv_1 1 0 sim.accuracy 1 0}

# ------------------------------------------------------------ sim.accuracy of the rings (§4.4)

# A copy of a case sim file with its tightened values set to the run's times FF and FE.
proc tightvar {dir name from ff fe} {
    set s [rd $from]
    regexp -line {^freq_hz (\S+)$} $s -> f
    regexp -line {^energy_per_cycle_j (\S+)$} $s -> e
    simvar $dir $name $from tight_freq_hz [expr {$f * $ff}] tight_energy_per_cycle_j [expr {$e * $fe}]
}
test sim.accuracy/rings-case-files {the case files' tightened runs (changes 0.01 % to 0.05 %): met, exit 0, the largest change named} -body {
    set r [figrun acc-ok]
    list [lindex $r 0] [row_st $r sim.accuracy] [string match "*largest change block ring at tt_025C_0v20 energy_per_cycle_j * (0.050 %), limit 1.0 %*" [row_det $r sim.accuracy]]
} -result {0 met 1}
foreach {name ff fe want} {
    freq-up-inside 1.0099 1.0 met    freq-up-past 1.0101 1.0 unmet
    freq-down-inside 0.9901 1.0 met  freq-down-past 0.9899 1.0 unmet
    energy-up-inside 1.0 1.0099 met  energy-up-past 1.0 1.0101 unmet
    energy-down-inside 1.0 0.9901 met energy-down-past 1.0 0.9899 unmet
} {
    test sim.accuracy/rings-$name "the block ring's tightened frequency x $ff and energy x $fe: $want (limit 4.4.max_change_fraction, 1 %)" -body {
        set d [::eflab::test::scratch figures/accvar-$name]
        set r [figrun acc-$name -block_tt [tightvar $d b.txt [fcase block_tt.txt] $ff $fe]]
        list [lindex $r 0] [row_st $r sim.accuracy]
    } -result [list 0 $want]
}
test sim.accuracy/rings-largest-change-both-orders {the largest change is named whichever file holds it (block 0.5 % and kit 0.2 %, then the reverse)} -body {
    set d [::eflab::test::scratch figures/accvar-order]
    set r1 [figrun acc-order1 -block_tt [tightvar $d b1.txt [fcase block_tt.txt] 1.005 1.0] -kit_tt [tightvar $d k1.txt [fcase kit_tt.txt] 1.002 1.0]]
    set r2 [figrun acc-order2 -block_tt [tightvar $d b2.txt [fcase block_tt.txt] 1.002 1.0] -kit_tt [tightvar $d k2.txt [fcase kit_tt.txt] 1.005 1.0]]
    list [string match "*largest change block ring at tt_025C_0v20 freq_hz * (0.500 %)*" [row_det $r1 sim.accuracy]] \
         [string match "*largest change kit ring at tt_025C_0v20 freq_hz * (0.500 %)*" [row_det $r2 sim.accuracy]]
} -result {1 1}
test sim.accuracy/rings-no-tightened-run {a passed sim file without its tightened values: could not run, exit 1} -body {
    set d [::eflab::test::scratch figures/accvar-none]
    set f [wr [file join $d k.txt] [regsub -all -line {^tight_.*\n} [rd [fcase kit_tt.txt]] ""]]
    set r [figrun acc-none -kit_tt $f]
    list [lindex $r 0] [row_st $r sim.accuracy] [string match "could not run: kit ring * no tight_freq_hz" [row_det $r sim.accuracy]]
} -result {1 unmet 1}
test sim.accuracy/rings-tightened-run-failed {a tightened run that failed (tight_error): could not run, exit 1} -body {
    set d [::eflab::test::scratch figures/accvar-err]
    set f [wr [file join $d b.txt] "[regsub -all -line {^tight_.*\n} [rd [fcase block_tt.txt]] ""]tight_error ngspice tight: Timestep too small\n"]
    set r [figrun acc-err -block_tt $f]
    list [lindex $r 0] [row_st $r sim.accuracy] [string match "could not run: block ring * the run with tightened options failed: ngspice tight: Timestep too small" [row_det $r sim.accuracy]]
} -result {1 unmet 1}
test sim.accuracy/rings-garbled-tightened-value {a tightened frequency that is not a number: could not run} -body {
    set d [::eflab::test::scratch figures/accvar-garbled]
    set r [figrun acc-garbled -block_ss [simvar $d s.txt [fcase block_ss.txt] tight_freq_hz fast]]
    list [lindex $r 0] [row_st $r sim.accuracy] [string match "could not run: *tight_freq_hz 'fast' is not a number" [row_det $r sim.accuracy]]
} -result {1 unmet 1}
test sim.accuracy/rings-failed-simulation {a slow-corner ring that did not oscillate leaves nothing to re-run: unmet (not judged), exit 0} -body {
    set r [figrun acc-ssfail -block_ss [fcase block_ss_fail.txt]]
    list [lindex $r 0] [row_st $r sim.accuracy] [string match "not judged: block ring at ss_n40C_0v20: simulation status FAIL, nothing to re-run; *" [row_det $r sim.accuracy]]
} -result {0 unmet 1}

# ------------------------------------------------------------ figure.slow.eflab__inv_1

test figure.slow.eflab__inv_1/case-files {the runs' func.tsv and slow block simulation: met, worst margin 9.9815 % at input 1 (the last row)} -body {
    set r [figrun slow-runs]
    set d [row_det $r $::slow]
    list [lindex $r 0] [row_st $r $::slow] [string match "*2 row(s), every output reads the model within the swing limit; worst swing margin 9.9815 % of VDD at inputs 1, Y = 3.70707e-05 V (model 0); routed block ring at ss_n40C_0v20: oscillates with full swing (out: f = 1.36632 Hz*" $d]
} -result {0 met 1}
test figure.slow.eflab__inv_1/function-miss {one ss 0.20 V vector reads the wrong level, the other passes: unmet} -body {
    set r [figrun slow-fmiss -func [fcase func_ss_function_miss.tsv]]
    list [lindex $r 0] [row_st $r $::slow] [string match "*2 row(s), 1 row(s) miss: inputs 0: Y = 0.09 V reads 0, the model gives 1 and is 45.0000 % of VDD outside the swing limit; worst swing margin -45.0000 % of VDD at inputs 0,*" [row_det $r $::slow]]
} -result {0 unmet 1}
foreach {name file st inputs margin} {
    swing-just-below-first func_ss_swing_below_first.tsv unmet 0 -0.0010
    swing-just-below-last  func_ss_swing_below_last.tsv  unmet 1 -0.0010
    swing-just-above-first func_ss_swing_above_first.tsv met   0 0.0010
    swing-just-above-last  func_ss_swing_above_last.tsv  met   1 0.0010
} {
    test figure.slow.eflab__inv_1/$name "one ss 0.20 V vector's swing margin $margin % of VDD (row of inputs $inputs), the other 9.98 %: $st, worst named" -body {
        set r [figrun slow-$name -func [fcase $file]]
        list [lindex $r 0] [row_st $r $::slow] [string match "*worst swing margin $margin % of VDD at inputs $inputs,*" [row_det $r $::slow]]
    } -result [list 0 $st 1]
}
foreach {name file st} {
    tt-fails-ss-passes  func_tt_fails_ss_passes.tsv met
    ss-fails-tt-passes  func_ss_fails_tt_passes.tsv unmet
    ss-0v40-fails       func_ss_0v40_fails.tsv      met
} {
    test figure.slow.eflab__inv_1/$name "$name: only the slow corner at 0.20 V counts: $st" -body {
        set r [figrun slow-$name -func [fcase $file]]
        list [lindex $r 0] [row_st $r $::slow] [string match "function bench at ss_n40C_0v20, 0.20 V: 2 row(s)*" [row_det $r $::slow]]
    } -result [list 0 $st 1]
}
test figure.slow.eflab__inv_1/block-slow-fails {the function bench passes, the block's slow simulation FAILs (swing): unmet, the reason quoted} -body {
    set r [figrun slow-blockfail -block_ss [fcase block_ss_fail.txt]]
    list [lindex $r 0] [row_st $r $::slow] [string match "*every output reads the model within the swing limit;*routed block ring at ss_n40C_0v20: simulation FAIL: swing: out: f = 1.2 Hz*" [row_det $r $::slow]]
} -result {0 unmet 1}
foreach {name opt file pat} {
    no-ss-0v20-row  -func     func_no_ss_0v20.tsv       {could not run: no row at ss_n40C_0v20, 0.20 V in *}
    no-margin-column -func    func_no_margin_column.tsv {could not run: no column margin_pct_vdd in *}
    short-line      -func     func_short_line.tsv       {could not run: unparsed line 5 in *}
    volts-not-number -func    func_volts_not_a_number.tsv {could not run: unparsed line 5 in *: volts 'low'}
    margin-disagrees -func    func_margin_disagrees.tsv {could not run: line 5 of * margin_pct_vdd 5.000 disagrees with volts 3.70707e-05 *}
    corner-vdd-disagree -func func_corner_vdd_disagree.tsv {could not run: line 10 of * corner ss_n40C_0v20 does not name the supply 0.40 V}
    func-empty      -func     func_empty.tsv            {could not run: empty file *}
    func-missing    -func     {}                        {could not run: missing file *func.tsv}
    block-ss-missing -block_ss {}                       {could not run: missing file *sim_ss_n40C_0v20.txt}
    block-ss-garbled -block_ss block_tt_garbled.txt     {could not run: unparsed line 5 in *}
} {
    test figure.slow.eflab__inv_1/$name "$name: could not run, exit 1; figure.inv-ring is still judged" -body {
        set r [figrun slow-$name $opt [expr {$file eq "" ? "" : [fcase $file]}]]
        list [lindex $r 0] [row_st $r $::slow] [string match $pat [row_det $r $::slow]] [row_st $r figure.inv-ring]
    } -result {1 unmet 1 unmet}
}

# The kit ring of figure.inv-ring against the kit comparison's own ring (compare/lib.tcl's ring
# deck and measures, a bench apart from block/sim.tcl) on the same extracted kit netlist
# (block/kitring.tcl reads the comparison's build/compare/net), typical
# corner, 0.20 V: the two benches must agree within 5 % on frequency and 15 % on energy per cycle
# (the block's topology adds the buffer stage xbuf and its fan-out of 4 on node n0, which the
# comparison's ring lacks: 1.3 % and 7.8 % apart between `make compare-update` at 21f5170 and
# `make figures` at 8e11e83).  A factor of 2 or a
# swapped figure fails.  Reads this run's build/compare/compare.tsv and build/figures/kitring.
proc two_bench_kit {} {
    set t [::eflab::test::readfile [file join $::fig_build compare compare.tsv]]
    set lines [split [string trim $t] \n]
    set hdr [split [lindex $lines 0] \t]
    set row {}
    foreach line [lrange $lines 1 end] {
        set r [dict create]
        foreach k $hdr v [split $line \t] { dict set r $k $v }
        if {[dict get $r cell] eq "sky130_fd_sc_hd__inv_1" && [dict get $r corner] eq "typical" && [dict get $r vdd_v] == 0.2} { set row $r }
    }
    if {$row eq ""} { error "compare.tsv has no kit row at typical, 0.20 V" }
    set kv [dict create]
    foreach line [split [::eflab::test::readfile [file join $::fig_build figures kitring sim_tt_025C_0v20.txt]] \n] {
        if {[regexp {^(\S+) (.*)$} $line -> k v]} { dict set kv $k $v }
    }
    foreach k {freq_hz energy_per_cycle_j} { if {![dict exists $kv $k]} { error "kit ring result has no $k" } }
    list [expr {[dict get $kv freq_hz] / [dict get $row ring_f_hz]}] [expr {[dict get $kv energy_per_cycle_j] / [dict get $row ring_e_cycle_j]}]
}
test figure.inv-ring/kit-ring-two-benches-agree {the kit ring of the block's bench and of the kit comparison agree: frequency within 5 %, energy per cycle within 15 %} -body {
    lassign [two_bench_kit] rf re
    list [expr {abs($rf - 1.0) <= 0.05}] [expr {abs($re - 1.0) <= 0.15}]
} -result {1 1}

cleanupTests
