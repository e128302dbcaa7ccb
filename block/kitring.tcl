#!/usr/bin/env tclsh
# EFLAB kit ring of the figure of EFLAB specification §6.4(a): a 29-stage ring of the kit twin of
# the inv lab's cell (6.1.labs, 6.3.kit_pairs: sky130_fd_sc_hd__inv_1), extracted and simulated
# by the same bench as the routed block.
#   tclsh block/kitring.tcl OUTDIR NETDIR
# NETDIR: the kit comparison's netlist folder (build/compare/net, written by `make compare`, which
# runs first): NETDIR/<kitcell>.spice is the kit cell read from the kit's GDS library, extracted
# with capacitance by compare/extract.tcl (the grader's C-netlist commands), checked there (ports,
# two transistors, the GDS and .mag extractions equal) and written with its elements in a fixed
# order.  The extraction is the comparison's; this script makes none of its own.
# Steps:
#  1. OUTDIR/ring<N>_kitinv.c.spice: that subcircuit and a subcircuit ring<N>_kitinv (ports VGND
#     VPWR out) of the block's topology (block/ring.tcl): stages Xx0..Xx<N-1>, stage xI from node
#     nI to n(I+1 mod N), the buffer Xxbuf from n0 to out; VPB on VPWR, VNB on VGND as in the
#     block.  The kit ring has no routing wires: only the cells' own extracted capacitance (a
#     kit ring with wire load would be slower and spend more energy per cycle, so the ratios of
#     §6.4(a) taken against this ring are conservative).
#  2. block/sim.tcl at the block's typical corner (tt, eflab::block::vdd) with -cell <kitcell>
#     -top ring<N>_kitinv and the first stop time eflab::block::kit_tstop_guess: OUTDIR/sim_<corner>.txt.
# Exit 1 when a step fails; a failure before the simulation writes OUTDIR/sim_<corner>.txt with
# status FAIL and the reason.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here config.tcl]
source [file join $here gates.tcl]
source [file join $root template cells.tcl]
source [file join $root template spec.tcl]
lassign $argv outdir netdir
set corner ""
proc fail {msg} {
    global outdir corner
    eflab::gate::sim_fail "kit ring" $outdir $corner "could not run: $msg"
}
if {$outdir eq "" || [llength $argv] != 2} { puts stderr "usage: kitring.tcl OUTDIR NETDIR"; exit 1 }
set outdir [file normalize $outdir]

# The typical corner of the block's configuration (the specification's typical model corner).
if {[catch {
    set tmodel [lindex [dict get [::eflab::spec 4.2.corners] typical] 0]
    set ecell [dict get [::eflab::spec 6.1.labs] inv]
    set pairs [::eflab::spec 6.3.kit_pairs]
} err]} { puts stderr "kit ring: $err"; exit 1 }
foreach {c v} $eflab::block::corners { if {[lindex $v 0] eq $tmodel} { set corner $c } }
if {$corner eq ""} { puts stderr "kit ring: no corner of model $tmodel in block/config.tcl"; exit 1 }
if {![dict exists $pairs $ecell]} { fail "no kit twin of $ecell in 6.3.kit_pairs" }
set kcell [dict get $pairs $ecell]
set n $eflab::block::stages
set top ring${n}_kitinv
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
if {[auto_execok ngspice] eq ""} { fail "ngspice not found on PATH" }
file delete -force $outdir
file mkdir $outdir
set t0 [clock milliseconds]

# ---- the kit cell as the comparison extracted it
set kspice [file join [file normalize $netdir] $kcell.spice]
if {![file exists $kspice]} { fail "missing $kspice (the kit comparison's netlist: run make compare first)" }
set h [open $kspice]; set text [read $h]; close $h
regsub -all {\n\+} $text " " text
if {![regexp -line "^\\.subckt $kcell (.*)\$" $text -> ports]} { fail "no $kcell subcircuit in $kspice" }
set ports [regexp -all -inline {\S+} $ports]
if {[lsort $ports] ne [lsort {A Y VGND VPWR VNB VPB}]} { fail "$kcell ports '$ports', expected A Y VGND VPWR VNB VPB" }
if {![regexp "\n(\\.subckt $kcell .*?\n\\.ends)" "\n$text" -> sub]} { fail "no .ends of $kcell in $kspice" }
set ndev [regexp -all -line {^X\S+ .* sky130_fd_pr__[np]fet\S*( |$)} $sub]
if {$ndev != 2} { fail "$kcell: $ndev transistors extracted, expected 2" }

# ---- 1. the ring netlist
proc inst {name a y} {
    global ports kcell
    set m [dict create A $a Y $y VGND VGND VNB VGND VPWR VPWR VPB VPWR]
    set c {}
    foreach p $ports { lappend c [dict get $m $p] }
    return "$name [join $c { }] $kcell"
}
set s "* $n-stage ring of $kcell (block/kitring.tcl): the block's topology (block/ring.tcl), node n0\n"
append s "* buffered to out by xbuf; the kit cell as the kit comparison extracted it ([file tail $kspice]),\n"
append s "* no routing wires.\n\n$sub\n\n.subckt $top VGND VPWR out\n"
append s "[inst Xxbuf n0 out]\n"
for {set i 0} {$i < $n} {incr i} { append s "[inst Xx$i n$i n[expr {($i + 1) % $n}]]\n" }
append s ".ends\n"
set net [file join $outdir $top.c.spice]
set h [open $net w]; puts -nonewline $h $s; close $h

# ---- 2. simulation by the block's bench
set slog [file join $outdir sim_$corner.log]
set rc [catch {exec [info nameofexecutable] [file join $here sim.tcl] $corner $net $outdir -cell $kcell -top $top \
    -tstop $eflab::block::kit_tstop_guess >$slog 2>@1} err]
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
if {![file exists [file join $outdir sim_$corner.txt]]} { fail "block/sim.tcl wrote no result (see $slog)" }
set h [open $slog]; set l [string trim [read $h]]; close $h
puts "kit ring: $kcell, $n stages, $corner: [lindex [split $l \n] end] ($secs s in all)"
exit [expr {$rc ? 1 : 0}]
