#!/usr/bin/env tclsh
# EFLAB figures of merit of the inverter (EFLAB specification §6.4(a) and §6.4(c)), from the
# extracted runs of the routed block (block/run.tcl, block/sim.tcl), of the kit ring
# (block/kitring.tcl) and of the function bench (bench/func/func.tcl, make char).
#   tclsh block/figures.tcl ?-block DIR? ?-kit DIR? ?-func FUNC_TSV? ?-out RESULTS_TSV?
# Defaults (under EFLAB_BUILD, else build/): -block block/sim, -kit figures/kitring,
# -func func/<cell>/func.tsv, -out results/figures.tsv; <cell> is the inv lab's cell (6.1.labs).
# Rows written to RESULTS_TSV (id TAB met|unmet TAB detail, read by scripts/unmet.tcl):
#   figure.inv-ring   the block ring at the typical corner (sim_<tt corner>.txt of -block) against
#                     the kit ring (the same file of -kit): frequency ratio >= 6.4.ring_freq_ratio_min
#                     and energy-per-cycle ratio <= 6.4.ring_energy_ratio_max; unmet when either
#                     term misses.
#   figure.slow.<cell>  at the slow corner and the design supply (4.1.design_supply_v): every row
#                     of func.tsv there reads the model's level (volts above VDD/2 for 1) and has a
#                     swing margin >= 0 (8.4.swing_fraction of VDD from its rail, computed from
#                     volts; the margin_pct_vdd column must agree with it), and the block's
#                     slow-corner simulation (sim_<ss corner>.txt of -block) has status PASS
#                     (oscillates with full swing).  Met only when both hold.
#   sim.accuracy      EFLAB specification §4.4 on these rings: each sim file read (the block's at the
#                     typical and the slow corner, the kit's) gives the frequency and energy per
#                     cycle of its last run again with the options tightened (block/sim.tcl:
#                     tight_freq_hz, tight_energy_per_cycle_j); each must lie within
#                     4.4.max_change_fraction of the run's (::eflab::simopts::judge).  A sim file
#                     that passed without them, or with tight_error, cannot be judged: could not
#                     run.  A simulation that failed (status FAIL, a computed miss of its own row)
#                     leaves nothing to re-run: unmet, saying so.
# Limits and names come from the specification's values (../shared/spec/eflab-spec.tcl) and the
# block's corners (block/config.tcl).  A missing, empty or garbled input file, a missing key or
# column, or an unparsed line makes the row unmet with "could not run: ..." and the script exit 1.
# A figure that was computed and missed is unmet with exit 0 (misses are listed, §12.3).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here config.tcl]
source [file join [file dirname $here] template spec.tcl]
source [file join [file dirname $here] bench lib bench.tcl]
namespace eval eflab::fig {}

proc eflab::fig::readfile {f} {
    if {![file exists $f]} { error "missing file $f" }
    set h [open $f]; set s [read $h]; close $h
    if {[string trim $s] eq ""} { error "empty file $f" }
    return $s
}

# A sim_<corner>.txt of block/sim.tcl as a dict; error on an unparsed line or a missing
# status or detail.
proc eflab::fig::read_sim {f} {
    set d [dict create]
    set n 0
    foreach line [split [readfile $f] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z0-9_]+) (.*)$} $line -> k v]} { error "unparsed line $n in $f: $line" }
        if {[dict exists $d $k]} { error "key $k twice in $f" }
        dict set d $k $v
    }
    foreach k {status detail} { if {![dict exists $d $k]} { error "no $k in $f" } }
    if {[dict get $d status] ni {PASS FAIL}} { error "status '[dict get $d status]' in $f" }
    return $d
}

# Frequency and energy per cycle of a ring simulation (dict of read_sim) of cell CELL: error
# unless the simulation passed and both are positive numbers.
proc eflab::fig::ring_values {d cell what} {
    if {[dict get $d status] ne "PASS"} { error "$what: simulation status FAIL: [dict get $d detail]" }
    if {![dict exists $d cell] || [dict get $d cell] ne $cell} {
        error "$what: the simulation is of cell '[expr {[dict exists $d cell] ? [dict get $d cell] : {}}]', expected $cell"
    }
    if {[dict exists $d energy_error]} { error "$what: no energy per cycle: [dict get $d energy_error]" }
    set r {}
    foreach k {freq_hz energy_per_cycle_j} {
        if {![dict exists $d $k]} { error "$what: no $k" }
        set v [dict get $d $k]
        if {![string is double -strict $v] || !($v > 0) || $v == Inf} { error "$what: $k '$v' is not a positive number" }
        lappend r $v
    }
    return $r
}

# figure.inv-ring from the block's and the kit's sim files.  Returns {met|unmet detail}; error
# when it cannot run.
proc eflab::fig::inv_ring {blockf kitf ecell kcell fmin emax corner vdd} {
    lassign [ring_values [read_sim $blockf] $ecell "block ring ($blockf)"] fb eb
    lassign [ring_values [read_sim $kitf] $kcell "kit ring ($kitf)"] fk ek
    set rf [expr {$fb / $fk}]
    set re [expr {$eb / $ek}]
    set miss {}
    if {!($rf >= $fmin)} { lappend miss [format "frequency ratio %.4g below %s" $rf $fmin] }
    if {!($re <= $emax)} { lappend miss [format "energy ratio %.4g above %s" $re $emax] }
    set det [format "at %s, %.2f V: block %s ring %.6g Hz, %.6g J per cycle; kit %s ring %.6g Hz, %.6g J per cycle (the kit ring has no routing wires, so the ratios are conservative); frequency ratio %.4g (limit >= %s), energy ratio %.4g (limit <= %s)" \
        $corner $vdd $ecell $fb $eb $kcell $fk $ek $rf $fmin $re $emax]
    if {[llength $miss]} { return [list unmet "[join $miss {; }]: $det"] }
    list met $det
}

# The function bench's table (bench/func/func.tcl): rows at corner CORNER and supply VDD as
# dicts.  Error on an empty file, a missing column, an unparsed line or no such row.
proc eflab::fig::func_rows {f corner vdd frac} {
    set lines [split [string trimright [readfile $f] \n] \n]
    set cols [split [lindex $lines 0] \t]
    set need {corner vdd_v inputs output volts model margin_pct_vdd}
    foreach c $need {
        if {[lsearch -exact $cols $c] < 0} { error "no column $c in $f (header: [join $cols { }])" }
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq ""} { error "empty line $n in $f" }
        set f2 [split $line \t]
        if {[llength $f2] != [llength $cols]} { error "unparsed line $n in $f: $line" }
        set r [dict create line $n]
        foreach c $cols v $f2 { dict set r $c $v }
        foreach c {vdd_v volts margin_pct_vdd} {
            if {![string is double -strict [dict get $r $c]]} { error "unparsed line $n in $f: $c '[dict get $r $c]'" }
        }
        if {[dict get $r model] ni {0 1}} { error "unparsed line $n in $f: model '[dict get $r model]'" }
        if {[dict get $r corner] eq "" || [dict get $r inputs] eq "" || [dict get $r output] eq ""} { error "unparsed line $n in $f: $line" }
        # the corner name ends in the supply (bench/func: tt_025C_0v20 is 0.20 V)
        if {![regexp {_(\d+)v(\d\d)$} [dict get $r corner] -> vi vf] || abs([scan $vi %d] + [scan $vf %d] / 100.0 - [dict get $r vdd_v]) > 1e-9} {
            error "line $n of $f: corner [dict get $r corner] does not name the supply [dict get $r vdd_v] V"
        }
        if {[dict get $r corner] ne $corner || abs([dict get $r vdd_v] - $vdd) > 1e-9} continue
        set v [dict get $r vdd_v]; set volts [dict get $r volts]
        set m [expr {[dict get $r model] ? ($volts - (1.0 - $frac) * $v) / $v : ($frac * $v - $volts) / $v}]
        if {abs(100.0 * $m - [dict get $r margin_pct_vdd]) > 0.002} {
            error "line $n of $f: margin_pct_vdd [dict get $r margin_pct_vdd] disagrees with volts $volts ([format %.4f [expr {100.0 * $m}]] %)"
        }
        dict set r margin $m
        lappend rows $r
    }
    if {![llength $rows]} { error "no row at $corner, [format %.2f $vdd] V in $f" }
    return $rows
}

# figure.slow.<cell>: function and swing at the slow corner from the func rows, and the block's
# slow-corner simulation.  Returns {met|unmet detail}; error when it cannot run.
proc eflab::fig::slow {funcf simf corner vdd frac} {
    set rows [func_rows $funcf $corner $vdd $frac]
    set sim [read_sim $simf]
    set bad {}
    set blockfail 0
    set worst ""
    foreach r $rows {
        set why {}
        set lvl [expr {[dict get $r volts] > [dict get $r vdd_v] / 2.0 ? 1 : 0}]
        if {$lvl != [dict get $r model]} { lappend why "reads $lvl, the model gives [dict get $r model]" }
        if {[dict get $r margin] < 0} {
            lappend why [format "is %.4f %% of VDD outside the swing limit" [expr {-100.0 * [dict get $r margin]}]]
        }
        if {[llength $why]} {
            lappend bad "inputs [dict get $r inputs]: [dict get $r output] = [dict get $r volts] V [join $why { and }]"
        }
        if {$worst eq "" || [dict get $r margin] < [dict get $worst margin]} { set worst $r }
    }
    set wdet [format "worst swing margin %.4f %% of VDD at inputs %s, %s = %s V (model %s)" \
        [expr {100.0 * [dict get $worst margin]}] [dict get $worst inputs] [dict get $worst output] \
        [dict get $worst volts] [dict get $worst model]]
    set fdet "function bench at $corner, [format %.2f $vdd] V: [llength $rows] row(s), [expr {[llength $bad] ? "[llength $bad] row(s) miss: [join $bad {; }]" : "every output reads the model within the swing limit"}]; $wdet"
    if {[dict get $sim status] eq "PASS"} {
        set sdet "routed block ring at $corner: oscillates with full swing ([lindex [split [dict get $sim detail] {;}] 0])"
    } else {
        set blockfail 1
        set sdet "routed block ring at $corner: simulation FAIL: [dict get $sim detail]"
    }
    list [expr {[llength $bad] || $blockfail ? "unmet" : "met"}] "$fdet; $sdet"
}

# sim.accuracy from ring simulations: FILES a list of {what file}; LIMIT 4.4.max_change_fraction.
# Each file must hold a passed simulation with freq_hz and energy_per_cycle_j and their tightened
# values; each pair is judged by ::eflab::simopts::judge.  Returns {met|unmet detail}, the detail
# naming the largest change; error when a file cannot be judged.
proc eflab::fig::accuracy {files limit} {
    set worst -1; set wdet ""; set bad {}; set all {}; set failed {}
    foreach wf $files {
        lassign $wf what f
        set d [read_sim $f]
        if {[dict get $d status] ne "PASS"} { lappend failed "$what: simulation status FAIL, nothing to re-run"; continue }
        if {[dict exists $d tight_error]} { error "$what ($f): the run with tightened options failed: [dict get $d tight_error]" }
        if {[dict exists $d energy_error]} { error "$what ($f): no energy per cycle: [dict get $d energy_error]" }
        foreach k {freq_hz energy_per_cycle_j} {
            foreach kk [list $k tight_$k] {
                if {![dict exists $d $kk]} { error "$what ($f): no $kk" }
                if {![::eflab::bench::is_number [dict get $d $kk]]} { error "$what ($f): $kk '[dict get $d $kk]' is not a number" }
            }
            lassign [::eflab::simopts::judge [dict get $d $k] [dict get $d tight_$k] $limit] ok ch
            set one [format "%s %s %.6g -> %.6g (%.3f %%)" $what $k [dict get $d $k] [dict get $d tight_$k] [expr {100.0 * $ch}]]
            lappend all $one
            if {$ch > $worst} { set worst $ch; set wdet $one }
            if {!$ok} { lappend bad $one }
        }
    }
    if {![llength $all] && ![llength $failed]} { error "no ring simulation to judge" }
    if {![llength $all]} { return [list unmet "not judged: [join $failed {; }]"] }
    set det "ring frequency and energy per cycle with gmin, abstol, chgtol and vntol tightened [::eflab::spec 4.4.tightening_factor]-fold (EFLAB specification §4.4): largest change $wdet, limit [expr {100.0 * $limit}] %; [join $all {; }]"
    if {[llength $bad]} { return [list unmet "moved more than [expr {100.0 * $limit}] %: [join $bad {; }]; $det"] }
    if {[llength $failed]} { return [list unmet "not judged: [join $failed {; }]; $det"] }
    list met $det
}

proc eflab::fig::main {argv} {
    global root env
    set build [expr {[info exists env(EFLAB_BUILD)] && $env(EFLAB_BUILD) ne "" ? [file normalize $env(EFLAB_BUILD)] : [file join $root build]}]
    set o [dict create -block [file join $build block sim] -kit [file join $build figures kitring] -func "" \
        -out [file join $build results figures.tsv]]
    if {[llength $argv] % 2} { puts stderr "usage: figures.tcl ?-block DIR? ?-kit DIR? ?-func FUNC_TSV? ?-out RESULTS_TSV?"; return 1 }
    foreach {k v} $argv {
        if {![dict exists $o $k] || $v eq ""} { puts stderr "figures: unknown option or empty value: $k '$v'"; return 1 }
        dict set o $k $v
    }
    set out [dict get $o -out]
    set results {}
    set failed 0
    set ecell eflab__inv_1
    if {[catch {
        set ecell [dict get [::eflab::spec 6.1.labs] inv]
        set kcell [dict get [::eflab::spec 6.3.kit_pairs] $ecell]
        set vdd [::eflab::spec 4.1.design_supply_v]
        set frac [::eflab::spec 8.4.swing_fraction]
        set corners [::eflab::spec 4.2.corners]
        # the block's corners of the typical and slow models, at the block's supply (= 4.1.design_supply_v)
        if {$eflab::block::vdd != $vdd} { error "block supply $eflab::block::vdd is not the design supply $vdd" }
        foreach which {typical slow} {
            set name($which) ""
            foreach {c v} $eflab::block::corners {
                if {[lrange $v 0 1] eq [dict get $corners $which]} { set name($which) $c }
            }
            if {$name($which) eq ""} { error "no $which corner ([dict get $corners $which]) in block/config.tcl" }
        }
    } err]} {
        foreach row [list figure.inv-ring figure.slow.$ecell sim.accuracy] { lappend results [list $row unmet "could not run: $err"] }
        set failed 1
    } else {
        if {[dict get $o -func] eq ""} { dict set o -func [file join $build func $ecell func.tsv] }
        set tt $name(typical); set ss $name(slow)
        if {[catch {inv_ring [file join [dict get $o -block] sim_$tt.txt] [file join [dict get $o -kit] sim_$tt.txt] \
                $ecell $kcell [::eflab::spec 6.4.ring_freq_ratio_min] [::eflab::spec 6.4.ring_energy_ratio_max] $tt $vdd} r]} {
            set r [list unmet "could not run: $r"]; set failed 1
        }
        lappend results [list figure.inv-ring {*}$r]
        if {[catch {slow [dict get $o -func] [file join [dict get $o -block] sim_$ss.txt] $ss $vdd $frac} r]} {
            set r [list unmet "could not run: $r"]; set failed 1
        }
        lappend results [list figure.slow.$ecell {*}$r]
        # §4.4 on the rings these figures rest on
        if {[catch {accuracy [list [list "block ring at $tt" [file join [dict get $o -block] sim_$tt.txt]] \
                [list "block ring at $ss" [file join [dict get $o -block] sim_$ss.txt]] \
                [list "kit ring at $tt" [file join [dict get $o -kit] sim_$tt.txt]]] [::eflab::spec 4.4.max_change_fraction]} r]} {
            set r [list unmet "could not run: $r"]; set failed 1
        }
        lappend results [list sim.accuracy {*}$r]
    }
    file mkdir [file dirname [file normalize $out]]
    set h [open $out w]
    foreach r $results {
        lassign $r row st det
        set det [string map {\t " " \n " "} $det]
        puts $h "$row\t$st\t$det"
        puts "FIGURE $row $st: $det"
    }
    close $h
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [eflab::fig::main $argv]
}
