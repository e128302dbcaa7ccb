#!/usr/bin/env tclsh
# EFLAB characteriser: Liberty files from ngspice runs on the cells' RC-extracted netlists
# (EFLAB specification, §8.5 and §8.7).  Method: the header of bench/char/charlib.tcl.
#
#   tclsh bench/char/char.tcl -out DIR -libdir DIR ?-corners {tt_025C_0v20 ss_n40C_0v20}?
#         -basis NETLIST ?-cell NAME NETLIST MAG?...  ?-physical NAME MAG?...
#
#   -cell      a logic cell (kind logic in template/cells.tcl), its RC-extracted netlist and its
#              .mag (area from FIXED_BBOX)
#   -physical  a tap or fill cell: area and pg_pins only
#   -basis     RC-extracted netlist of the index-basis cell, the reference eflab__inv_1 (required)
# Writes LIBDIR/eflab_<corner>.lib per corner, DIR/<corner>/ (decks and logs) and DIR/char.tsv
# (run times).  Exit 1 with a message on any fault; no Liberty file is left behind for a corner
# that failed.
set here [file dirname [file normalize [info script]]]
source [file join $here charlib.tcl]
namespace eval ::eflab::char {}

proc fail {msg} { puts stderr "char.tcl: FAIL: $msg"; exit 1 }

set out ""; set libdir ""; set corners {tt_025C_0v20 ss_n40C_0v20}
set cells {}; set phys {}; set basisnet ""
set args $argv
while {[llength $args]} {
    set args [lassign $args a]
    switch -- $a {
        -out     { set args [lassign $args out] }
        -libdir  { set args [lassign $args libdir] }
        -corners { set args [lassign $args corners] }
        -cell    { set args [lassign $args n f m]; lappend cells [list $n $f $m] }
        -physical { set args [lassign $args n m]; lappend phys [list $n $m] }
        -basis   { set args [lassign $args basisnet] }
        default  { fail "unknown argument '$a'" }
    }
}
if {$out eq "" || $libdir eq ""} { fail "usage: char.tcl -out DIR -libdir DIR ?-corners LIST? ?-cell NAME NETLIST MAG?... ?-physical NAME MAG?..." }
if {![llength $cells] && ![llength $phys]} { fail "no cell given" }

set t0 [clock milliseconds]
if {[catch {
    set out [file normalize $out]
    set libdir [file normalize $libdir]
    ::eflab::char::pdk_lib
    ::eflab::char::need_tool ngspice
    set basis $::eflab::char::basis
    if {$basisnet eq ""} { error "no -basis netlist (the RC-extracted netlist of the reference $basis)" }
    set basisnet [file normalize $basisnet]
    if {![file exists $basisnet]} { error "missing basis netlist $basisnet" }
    set basisnet [::eflab::char::canonical_netlist $basisnet [file join $out netlists basis_$basis.spice] $basis]
    set binfo [::eflab::char::cellinfo $basis]
    if {[catch {::eflab::bench::subckt_ports_file $basisnet $basis [::eflab::char::cell_ports $binfo]} err]} { error "basis cell $basis: $err" }
    set barc [lindex [::eflab::char::arcs [dict get $binfo inputs] [dict get $binfo outputs] [dict get $binfo functions]] 0]
    set cinfo [dict create]
    foreach c $cells {
        lassign $c n f m
        set i [::eflab::char::cellinfo $n]
        if {[dict get $i kind] ne "logic"} { error "cell $n is of kind [dict get $i kind]: give it with -physical" }
        if {![file exists $f]} { error "missing netlist $f of $n" }
        set f [::eflab::char::canonical_netlist [file normalize $f] [file join $out netlists $n.spice] $n]
        # the netlist's ports are the cell's pins (a netlist without them, as from an unfinished
        # layout, would leave the devices floating: refused here, before any run)
        if {[catch {::eflab::bench::subckt_ports_file $f $n [::eflab::char::cell_ports $i]} err]} { error "cell $n: $err" }
        dict set i netlist $f
        dict set i area [::eflab::char::mag_area $m]
        dict set i arcs [::eflab::char::arcs [dict get $i inputs] [dict get $i outputs] [dict get $i functions]]
        if {![llength [dict get $i arcs]]} { error "cell $n has no timing arc" }
        dict set cinfo $n $i
    }
    foreach c $phys {
        lassign $c n m
        set i [::eflab::char::cellinfo $n]
        if {[dict get $i kind] ni {tap fill}} { error "cell $n is of kind [dict get $i kind], not a physical-only cell" }
        dict set i area [::eflab::char::mag_area $m]
        dict set cinfo $n $i
    }
    set cdict [dict create]
    set copts [dict create]
    foreach cn $corners {
        dict set cdict $cn [::eflab::char::corner $cn]
        # the corner's options from the bench library (bench/lib/simopts.tcl): dc and tran sets
        dict set copts $cn [::eflab::char::sim_options [dict get $cdict $cn]]
    }
    foreach cn $corners { file delete -force [file join $libdir eflab_$cn.lib] [file join $out $cn] }

    # Stage 1: DC runs at the corner's dc options: the basis cell with its drive currents (the
    # probe's hold and ramp) and the leakage per state of each logic cell.
    set jobs {}
    foreach cn $corners {
        set corner [dict get $cdict $cn]
        set o [dict get $copts $cn dc]
        lassign [::eflab::char::dc_deck $basis $basisnet $binfo $corner $o 1] deck expect
        lappend jobs [dict create name $cn/probe_dc dir [file join $out $cn] deck $deck expect $expect]
        dict for {n i} $cinfo {
            if {[dict get $i kind] ne "logic"} continue
            lassign [::eflab::char::dc_deck $n [dict get $i netlist] $i $corner $o 0] deck expect
            lappend jobs [dict create name $cn/dc_$n dir [file join $out $cn] deck $deck expect $expect]
        }
    }
    set r1 [::eflab::char::run_jobs $jobs]
    # Stage 2: probe transients of the basis cell at the corner's tran options.
    set jobs {}
    foreach cn $corners {
        set corner [dict get $cdict $cn]
        set o [dict get $copts $cn tran]
        set hold [::eflab::char::probe_hold [dict get $r1 $cn/probe_dc] $binfo $corner]
        lassign [::eflab::char::probe_deck $basis $basisnet $binfo $corner $o $barc $hold [dict get $r1 $cn/probe_dc]] deck expect
        lappend jobs [dict create name $cn/probe_tran dir [file join $out $cn] deck $deck expect $expect]
    }
    set r2 [::eflab::char::run_jobs $jobs]
    # Stage 3: table transients.  The manifest (DIR/manifest.tcl) records what each deck is, for
    # the accuracy check (bench/char/accuracy.tcl) that re-runs some of them.
    set manifest [dict create corners {} jobs {} cells {}]
    foreach cn $corners {
        dict set manifest corners $cn [dict create options [dict get $copts $cn] corner [dict get $cdict $cn] lib [file join $libdir eflab_$cn.lib]]
    }
    # The index values of each corner, the top slew from range probes of the basis cell
    # (::eflab::char::choose_ranges; EFLAB specification, §8.7).
    set plan [dict create]
    foreach cn $corners {
        dict set plan $cn [dict create corner [dict get $cdict $cn] opts [dict get $copts $cn tran] pres [dict get $r2 $cn/probe_tran] \
            dir [file join $out $cn] cell $basis netlist $basisnet info $binfo \
            arcs [::eflab::char::arcs [dict get $binfo inputs] [dict get $binfo outputs] [dict get $binfo functions]]]
    }
    set ranges [::eflab::char::choose_ranges $plan]
    dict for {cn i} $ranges {
        foreach p [dict get $i probes] { puts "char.tcl: $cn top slew [expr {[lindex $p 1] ? "kept" : "rejected"}]: [lindex $p 2]" }
    }
    set jobs {}
    set timings [dict create]
    set index [dict create]
    foreach cn $corners {
        set corner [dict get $cdict $cn]
        set idx [dict get $ranges $cn]
        dict set index $cn $idx
        dict set manifest corners $cn index $idx
        dict for {n i} $cinfo {
            if {[dict get $i kind] ne "logic"} continue
            set ai 0
            foreach arc [dict get $i arcs] {
                incr ai
                set si 0
                foreach s [dict get $idx slews] {
                    incr si
                    set hold [::eflab::char::table_hold $idx $s]
                    lassign [::eflab::char::tran_deck $n [dict get $i netlist] $i $corner [dict get $copts $cn tran] $arc $s [dict get $idx loads] $hold \
                        [expr {[lindex [dict get $idx slews] 0] / $::eflab::char::tmax_div}]] deck expect tm
                    set jn $cn/tran_${n}_[dict get $arc in]_[dict get $arc out]_s$si
                    lappend jobs [dict create name $jn dir [file join $out $cn] deck $deck expect $expect]
                    dict set timings $jn $tm
                    dict set manifest jobs $jn [dict create deck [file join $out $cn [file tail $jn].sp] corner $cn cell $n arc $arc slew_index $si timing $tm]
                }
            }
        }
    }
    set r3 [::eflab::char::run_jobs $jobs]
    # Assemble and write.
    set rep "corner\tjob\tseconds\n"
    foreach r [list $r1 $r2 $r3] {
        dict for {jn v} $r { append rep "[lindex [split $jn /] 0]\t[lindex [split $jn /] 1]\t[format %.1f [dict get $v _seconds]]\n" }
    }
    foreach cn $corners {
        set corner [dict get $cdict $cn]
        set idx [dict get $index $cn]
        set libcells {}
        foreach n [lsort [dict keys $cinfo]] {
            set i [dict get $cinfo $n]
            set c [dict create name $n kind [dict get $i kind] area [dict get $i area]]
            if {[dict get $i kind] eq "logic"} {
                set dcres [dict get $r1 $cn/dc_$n]
                # leakage per state: VDD x the DC current read on the ground side
                set leak [dict create]
                set cur {}
                set k 0
                foreach st [::eflab::char::states [dict get $i inputs]] {
                    set il [::eflab::char::getv $dcres s${k}_ileak]
                    dict set leak [::eflab::char::when $st] [expr {$il * [dict get $corner vdd]}]
                    lappend cur [list "leakage([::eflab::char::when $st])" "DC current on the ground side" $il dc]
                    incr k
                }
                set arcs {}
                set caps [dict create]
                foreach arc [dict get $i arcs] {
                    set tr {}; set tms {}
                    for {set si 1} {$si <= 5} {incr si} {
                        set jn $cn/tran_${n}_[dict get $arc in]_[dict get $arc out]_s$si
                        lappend tr [dict get $r3 $jn]
                        lappend tms [dict get $timings $jn]
                    }
                    set tab [::eflab::char::arc_tables $arc $i $corner [dict get $idx loads] $tr $tms $dcres]
                    lappend cur {*}[dict get $tab currents]
                    lappend arcs [list $arc $tab]
                    if {![dict exists $caps [dict get $arc in]]} {
                        dict set caps [dict get $arc in] [list [dict get $tab cap_rise] [dict get $tab cap_fall]]
                    }
                }
                foreach p [dict get $i inputs] {
                    if {![dict exists $caps $p]} { error "cell $n: input $p has no arc, so no measured pin capacitance" }
                }
                # EFLAB specification, §4.4: every current these figures rest on is resolved by
                # the options of its analysis (at least 100 x abstol and 100 x gmin x VDD).
                ::eflab::simopts::check "$n at $cn" $cur [dict get $copts $cn] [dict get $corner vdd]
                dict set c inputs [dict get $i inputs]
                dict set c outputs [dict get $i outputs]
                dict set c functions [dict get $i functions]
                dict set c leak $leak
                dict set c caps $caps
                dict set c arcs $arcs
            }
            lappend libcells $c
        }
        set libd [dict create corner $corner index $idx cells $libcells options [dict get $copts $cn]]
        ::eflab::char::check_ranges $libd
        set text [::eflab::char::liberty_text $libd]
        ::eflab::char::writefile [file join $libdir eflab_$cn.lib] $text
        puts "char.tcl: wrote [file join $libdir eflab_$cn.lib]"
    }
    dict for {n i} $cinfo {
        if {[dict get $i kind] eq "logic"} { dict set manifest cells $n $i }
    }
    foreach cn $corners {
        dict for {n i} $cinfo {
            if {[dict get $i kind] ne "logic"} continue
            dict set manifest jobs $cn/dc_$n [dict create deck [file join $out $cn dc_$n.sp] corner $cn cell $n]
        }
    }
    ::eflab::char::writefile [file join $out manifest.tcl] "# written by bench/char/char.tcl\nset manifest [list $manifest]\n"
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    append rep "all\ttotal\t[format %.1f $secs]\n"
    ::eflab::char::writefile [file join $out char.tsv] $rep
    puts "char.tcl: [llength $corners] corner(s), [dict size $cinfo] cell(s) in [format %.1f $secs] s"
} err]} {
    foreach cn $corners { file delete -force [file join $libdir eflab_$cn.lib] }
    fail $err
}
exit 0
