#!/usr/bin/env tclsh
# EFLAB routed block (EFLAB specification §9): build the block and run its gates.
#   tclsh block/run.tcl TECHLEF BUILD_DIR RESULTS_TSV
# Steps: ring netlist (block/ring.tcl), cell LEFs (block/lef.tcl, Magic), place and route
# (block/flow.tcl, openroad), merged GDS and drc(full) (block/merge.tcl, Magic), the kit's KLayout
# deck, extraction (block/extract.tcl, Magic), LVS (netgen), simulation at each corner
# (block/sim.tcl, ngspice, two corners in parallel), ring period (block/sta.tcl, openroad/OpenSTA)
# and the timing set-up.  Writes one line per row to RESULTS_TSV (rewritten each run) and
# BUILD_DIR/summary.txt (step times).  Exits 1 when a gate fails or cannot run; a simulated
# frequency more than 10 % from the STA period is an unmet figure, not a failure.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template template.tcl]
source [file join $root block config.tcl]
source [file join $root block gates.tcl]
lassign $argv techlef bdir rtsv
if {$rtsv eq ""} { puts stderr "usage: run.tcl TECHLEF BUILD_DIR RESULTS_TSV"; exit 1 }
set bdir [file normalize $bdir]
set techlef [file normalize $techlef]
set rtsv [file normalize $rtsv]
file mkdir $bdir [file join $bdir logs] [file dirname $rtsv]
set rh [open $rtsv w]
set failed 0
set summary {}
set top $eflab::block::top

# One result line per gate; a FAIL of a gate makes the run fail unless FIGURE.  This block is the
# spine form (one 29-stage eflab__inv_1 ring): each gate's result is written under
# block.spine.<gate>, and the specification's row block.<gate>, which speaks of the whole block of
# §9.1 (rings of nand2, nor2 and a21oi, the release cells of §6.2), stays unmet with that reason.
# block.timing-setup is about the SDC and corner/RC pairs this flow uses and is written as it is.
proc result {row status detail {figure 0}} {
    global rh failed
    set st [expr {$status eq "PASS" ? "met" : "unmet"}]
    set detail [string map {\t " " \n " "} $detail]
    if {$row eq "block.timing-setup"} {
        puts $rh "$row\t$st\t$detail"
    } else {
        set spine [string map {block. block.spine.} $row]
        puts $rh "$spine\t$st\t$detail"
        puts $rh "$row\tunmet\tspine block only (29-stage eflab__inv_1 ring, gate $st); the §9.1 block with the nand2, nor2 and a21oi rings and the §6.2 release cells is not built"
    }
    flush $rh
    puts "BLOCK $row $st: $detail"
    if {$st eq "unmet" && !$figure} { set failed 1 }
}
proc note {line} { global summary; lappend summary $line; puts "block: $line" }

# Run a command with its output to logs/NAME.log; return 1 on exit 0.  Times the step.
proc step {name args} {
    global bdir
    set log [file join $bdir logs $name.log]
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$args >& $log} err]
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    note [format "%-14s %7.1f s  %s" $name $s [expr {$rc ? "FAILED (see logs/$name.log)" : "ok"}]]
    return [expr {!$rc}]
}
proc lastlines {f {n 3}} {
    if {![file exists $f]} { return "no log" }
    set h [open $f]; set l [split [string trim [read $h]] \n]; close $h
    join [lrange $l end-[expr {$n-1}] end] " | "
}

set env_ok 1
foreach v {PDK_ROOT} {
    if {![info exists env($v)] || $env($v) eq ""} { puts stderr "block: $v is not set"; set env_ok 0 }
}
foreach t {openroad magic netgen klayout ngspice} {
    if {[auto_execok $t] eq ""} { puts stderr "block: $t not found on PATH"; set env_ok 0 }
}
if {![file exists $techlef]} { puts stderr "block: missing tech LEF $techlef"; set env_ok 0 }
set rows {block.pnr block.drc-magic block.drc-klayout block.lvs block.sim.tt_025C_0v20 block.sim.ss_n40C_0v20 block.sta-vs-sim block.timing-setup}
if {!$env_ok} {
    foreach r $rows { result $r FAIL "could not run: environment or tools missing (see the messages above)" }
    close $rh; exit 1
}
set magic [list magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set T0 [clock milliseconds]

# ---- netlist, LEFs, place and route ---------------------------------------------------------
set vfile [file join $bdir $top.v]
set ok [step netlist tclsh [file join $root block ring.tcl] $vfile $eflab::block::stages]
set lefdir [file join $bdir lef]
if {$ok} {
    set env(EFLAB_BLOCK_LEFDIR) $lefdir
    set ok [step lef {*}$magic [file join $root block lef.tcl] < /dev/null]
}
set pnr [file join $bdir pnr]
file delete -force $pnr
if {$ok} {
    set env(EFLAB_TECHLEF) $techlef
    set env(EFLAB_BLOCK_VERILOG) $vfile
    set env(EFLAB_BLOCK_OUT) $pnr
    set ok [step pnr openroad -no_init -exit [file join $root block flow.tcl]]
}
set pnr_ok 0
if {!$ok} {
    result block.pnr FAIL "could not run: [lastlines [file join $bdir logs pnr.log]]"
} else {
    lassign [eflab::gate::route [file join $bdir logs pnr.log] [file join $pnr route_drc.rpt]] s1 d1
    lassign [eflab::gate::placement [file join $pnr flow.summary] $eflab::tpl::tap_max_dist_um \
        [expr {$eflab::block::stages + 1}] $eflab::tpl::row_h $eflab::tpl::tap_cell] s2 d2
    set st [expr {$s1 eq "PASS" && $s2 eq "PASS" ? "PASS" : "FAIL"}]
    result block.pnr $st "$d1; $d2"
    set pnr_ok [expr {[file exists [file join $pnr ring.def]] && [file exists [file join $pnr ring.odb]]}]
}

# ---- merged GDS, Magic DRC, KLayout DRC -------------------------------------------------------
set mdir [file join $bdir merge]
file delete -force $mdir
set gds [file join $mdir $top.gds]
set merge_ok 0
if {!$pnr_ok} {
    result block.drc-magic FAIL "could not run: no routed DEF"
    result block.drc-klayout FAIL "could not run: no routed DEF"
} else {
    set env(EFLAB_BLOCK_DEF) [file join $pnr ring.def]
    set env(EFLAB_BLOCK_OUT) $mdir
    set merge_ok [step merge {*}$magic [file join $root block merge.tcl] < /dev/null]
    if {!$merge_ok} {
        result block.drc-magic FAIL "could not run: [lastlines [file join $bdir logs merge.log]]"
        result block.drc-klayout FAIL "could not run: no merged GDS"
    } else {
        result block.drc-magic {*}[lrange [eflab::gate::magic_drc [file join $mdir magic_drc.txt]] 0 1]
        set lyrdb [file join $mdir $top.lyrdb]
        step klayout tclsh [file join $root block drc_klayout.tcl] $gds $top $lyrdb
        result block.drc-klayout {*}[lrange [eflab::gate::klayout_drc $lyrdb] 0 1]
    }
}

# ---- extraction and LVS ----------------------------------------------------------------------
set xdir [file join $bdir extract]
file delete -force $xdir
set ext_ok 0
if {$merge_ok} {
    set env(EFLAB_BLOCK_GDS) $gds
    set env(EFLAB_BLOCK_OUT) $xdir
    set ext_ok [step extract {*}$magic [file join $root block extract.tcl] < /dev/null]
}
set ldir [file join $bdir lvs]
file delete -force $ldir
file mkdir $ldir
if {!$ext_ok} {
    result block.lvs FAIL "could not run: no extracted netlist"
} else {
    step lvs tclsh [file join $root block lvs.tcl] [file join $xdir $top.lvs.spice] [file join $pnr ring.v] $ldir
    result block.lvs {*}[lrange [eflab::gate::lvs [file join $ldir lvs.out] [file join $ldir lvs.json]] 0 1]
}

# ---- simulation (two corners in parallel) and STA ---------------------------------------------
set sdir [file join $bdir sim]
file delete -force $sdir
file mkdir $sdir
set corners [dict keys $eflab::block::corners]
set pids {}
if {$ext_ok} {
    set tsim [clock milliseconds]
    foreach c $corners {
        set rcf [file join $sdir $c.rc]
        set log [file join $bdir logs sim_$c.log]
        set cmd "tclsh [list [file join $root block sim.tcl]] $c [list [file join $xdir $top.c.spice]] [list $sdir] > [list $log] 2>&1; echo \$? > [list $rcf]"
        lappend pids [exec sh -c $cmd &]
    }
}
# STA while the simulations run.
set tdir [file join $bdir sta]
file delete -force $tdir
set sta [dict create]
foreach c $corners {
    set lib [file join $root lib [lindex [dict get $eflab::block::corners $c] 3]]
    if {!$pnr_ok} { dict set sta $c [list FAIL "could not run: no routed block"]; continue }
    if {![file exists $lib]} { dict set sta $c [list FAIL "could not run: missing Liberty file lib/[file tail $lib]"]; continue }
    set env(EFLAB_BLOCK_ODB) [file join $pnr ring.odb]
    set env(EFLAB_BLOCK_LIB) $lib
    set env(EFLAB_BLOCK_CORNER) $c
    set env(EFLAB_BLOCK_OUT) $tdir
    if {![step sta_$c openroad -no_init -exit [file join $root block sta.tcl]]} {
        dict set sta $c [list FAIL "could not run: [lastlines [file join $bdir logs sta_$c.log]]"]
        continue
    }
    if {[catch {eflab::gate::read_kv [file join $tdir sta_$c.txt]} kv]} {
        dict set sta $c [list FAIL "could not run: $kv"]; continue
    }
    dict set sta $c [list PASS "" $kv]
}
# Wait for the simulations (polled every 0.5 s, at most sim_polls times).
set sim [dict create]
if {$ext_ok} {
    set polls 0
    while 1 {
        set done 1
        foreach c $corners { if {![file exists [file join $sdir $c.rc]]} { set done 0 } }
        if {$done} break
        if {[incr polls] > $eflab::block::sim_polls} {
            foreach p $pids { catch {exec kill -- $p} }
            break
        }
        after 500
    }
    note [format "%-14s %7.1f s  (%s in parallel)" sim [expr {([clock milliseconds]-$tsim)/1000.0}] [join $corners " and "]]
}
foreach c $corners {
    set row block.sim.$c
    set f [file join $sdir sim_$c.txt]
    if {!$ext_ok} { result $row FAIL "could not run: no extracted netlist"; continue }
    if {![file exists [file join $sdir $c.rc]]} { result $row FAIL "could not run: simulation did not finish in [expr {$eflab::block::sim_polls/2}] s"; continue }
    if {[catch {eflab::gate::read_kv $f} kv]} { result $row FAIL "could not run: $kv"; continue }
    if {![dict exists $kv status] || ![dict exists $kv detail]} { result $row FAIL "could not run: garbled $f"; continue }
    dict set sim $c $kv
    set extra ""
    if {[dict exists $kv runs]} { set extra " ([dict get $kv runs] run(s), tstop [dict get $kv tstop_s] s, [dict get $kv seconds] s)" }
    result $row [dict get $kv status] "[dict get $kv detail]$extra"
}

# ---- STA against simulation (figure) and timing set-up ----------------------------------------
set figs {}; set fig_ok 1; set cannot 0
foreach c $corners {
    lassign [dict get $sta $c] s d kv
    if {$s ne "PASS"} { set fig_ok 0; set cannot 1; lappend figs "$c: STA $d"; continue }
    if {![dict exists $sim $c] || ![dict exists [dict get $sim $c] freq_hz]} {
        set fig_ok 0; set cannot 1; lappend figs "$c: could not run: no simulated frequency"; continue
    }
    lassign [eflab::gate::sta_vs_sim [dict get $sim $c freq_hz] [dict get $kv period_s] $eflab::block::sta_vs_sim_tol] s2 d2
    if {$s2 ne "PASS"} { set fig_ok 0 }
    lappend figs "$c: $d2"
}
# A miss is a figure (not a failure); a comparison that could not run fails.
result block.sta-vs-sim [expr {$fig_ok ? "PASS" : "FAIL"}] [join $figs "; "] [expr {!$cannot}]
# Negative stage delays in the STA trips come from negative delay entries of the Liberty tables at
# the slews the ring's stages see (EFLAB specification §8.7 allows none): a figure on the unmet list.
foreach c $corners {
    lassign [dict get $sta $c] s d kv
    if {$s ne "PASS"} continue
    if {![dict exists $kv negative_stage_delays] || ![string is integer -strict [dict get $kv negative_stage_delays]]} {
        result block.sta-vs-sim FAIL "could not run: sta_$c.txt has no negative_stage_delays count"; continue
    }
    set nneg [dict get $kv negative_stage_delays]
    if {$nneg > 0} {
        puts $rh "block.spine.sta-negative-delay.$c\tunmet\t$nneg negative stage delay(s) in OpenSTA's ring trips at $c, from negative delay entries of the Liberty table (EFLAB specification §8.7): [dict get $kv negative_stage_delay_detail]"
    } else {
        puts $rh "block.spine.sta-negative-delay.$c\tmet\tevery stage delay of OpenSTA's ring trips is positive"
    }
}

set specf [file normalize [file join $root .. shared spec eflab-spec.tcl]]
if {![file exists $specf]} {
    result block.timing-setup FAIL "could not run: missing specification values $specf"
} else {
    namespace eval ::eflab_spec {}
    source $specf
    set spec $::eflab_spec::values
    set bad [eflab::gate::timing_setup_mismatches [file join $root block $top.sdc] $eflab::block::corners $spec]
    set det {}
    foreach c $corners {
        lassign [dict get $sta $c] s d kv
        if {$s ne "PASS"} { lappend bad "$c: STA $d"; continue }
        lassign [eflab::gate::timing_applied $kv $spec [lindex [dict get $eflab::block::corners $c] 0]] s2 d2
        if {$s2 ne "PASS"} { lappend bad "$c: $d2" } else { lappend det "$c: $d2" }
    }
    if {[llength $bad]} {
        result block.timing-setup FAIL [join $bad "; "]
    } else {
        result block.timing-setup PASS "SDC and corner/RC pairs equal §9.4/§4.3; [join $det {; }]"
    }
}
close $rh
note [format "%-14s %7.1f s" total [expr {([clock milliseconds]-$T0)/1000.0}]]
set h [open [file join $bdir summary.txt] w]; puts $h [join $summary \n]; close $h
exit $failed
