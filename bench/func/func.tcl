#!/usr/bin/env tclsh
# Function after extraction (EFLAB specification, §8.4):
#
#   tclsh bench/func/func.tcl -cell NAME -netlist RC.spice -model CELL.v -out DIR
#
# ngspice DC operating points of the RC-extracted netlist at the typical (tt, 25 C) and slow
# (ss, -40 C) corners, at 0.20, 0.40 and 0.60 V, for every input vector, each output loaded by
# a fan-out of 4: four copies of the cell's own RC-extracted netlist (their first input on the
# output).  Each output's logic level is compared with the cell's Verilog model run in Icarus
# (and the model with the function of template/cells.tcl); the swing limit is 10 % of VDD at each
# rail over every vector.  Simulator options: the bench library's dc set of each corner (fine
# precision); the DUT's supply current in every state, read on its ground side, must be resolved
# by them (EFLAB specification, §4.4), else the bench fails.  Writes DIR/func.tsv; prints the
# worst swing margin and where; last
# line "func: PASS ..." or "func: FAIL ...", exit 0 or 1.  Cells of kind tap or fill have no
# logic: asked for one, the bench fails (their DC test is elsewhere).
set here [file dirname [file normalize [info script]]]
source [file join $here funclib.tcl]

proc done {ok msg} {
    puts "func: [expr {$ok ? "PASS" : "FAIL"}] $msg"
    exit [expr {$ok ? 0 : 1}]
}

set cell ""; set netlist ""; set model ""; set out ""
set args $argv
while {[llength $args]} {
    set args [lassign $args a]
    switch -- $a {
        -cell    { set args [lassign $args cell] }
        -netlist { set args [lassign $args netlist] }
        -model   { set args [lassign $args model] }
        -out     { set args [lassign $args out] }
        default  { done 0 "unknown argument '$a'" }
    }
}
if {$cell eq "" || $netlist eq "" || $model eq "" || $out eq ""} { done 0 "usage: func.tcl -cell NAME -netlist RC.spice -model CELL.v -out DIR" }

set t0 [clock milliseconds]
if {[catch {
    foreach t {ngspice iverilog vvp} { ::eflab::bench::need_tool $t }
    ::eflab::char::pdk_lib
    set out [file normalize $out]
    set netlist [file normalize $netlist]
    if {![file exists $netlist]} { error "missing netlist $netlist" }
    set info [::eflab::char::cellinfo $cell]
    if {[dict get $info kind] ne "logic"} { error "$cell is of kind [dict get $info kind]: no logic function to check" }
    file delete -force $out
    file mkdir $out
    # The model, and the model against template/cells.tcl.
    set mv [::eflab::func::verilog $cell $model $info $out]
    set inputs [dict get $info inputs]
    set bad {}
    foreach st [::eflab::char::states $inputs] {
        set b [::eflab::func::bits $inputs $st]
        foreach o [dict get $info outputs] {
            set f [expr {[::eflab::char::evalfn [dict get $info functions $o] $st] ? 1 : 0}]
            if {[dict get $mv $b $o] != $f} { lappend bad "the model gives $o = [dict get $mv $b $o] for inputs $b, template/cells.tcl gives $f" }
        }
    }
    # ngspice, one deck per corner.
    set jobs {}
    foreach c $::eflab::func::corners {
        set corner [::eflab::char::corner [::eflab::func::cname $c 0.20]]
        lassign [::eflab::func::deck $cell $netlist $info $corner $::eflab::func::supplies] deck expect
        lappend jobs [dict create name $c dir $out deck $deck expect $expect]
    }
    set res [::eflab::char::run_jobs $jobs]
    set rows {}
    foreach c $::eflab::func::corners {
        set r [dict get $res $c]
        set corner [::eflab::char::corner [::eflab::func::cname $c 0.20]]
        set si 0
        foreach v $::eflab::func::supplies {
            incr si
            set k 0
            foreach st [::eflab::char::states $inputs] {
                set b [::eflab::func::bits $inputs $st]
                foreach o [dict get $info outputs] {
                    set volts [::eflab::char::getv $r v${si}_${k}_$o]
                    lappend rows [list [::eflab::func::cname $c $v] $v $b $o $volts [dict get $mv $b $o]]
                }
                # the levels rest on the DUT's currents, the smallest its supply current
                ::eflab::simopts::check "$cell at [::eflab::func::cname $c $v], inputs $b" \
                    [list [list "DC levels" "DUT supply current on the ground side" [::eflab::char::getv $r i${si}_$k] dc]] \
                    [dict create dc [::eflab::func::options $corner]] $v
                incr k
            }
        }
    }
    lassign [::eflab::func::judge $rows $::eflab::func::swing] ok worst wrow jbad
    lappend bad {*}$jbad
    set txt "corner\tvdd_v\tinputs\toutput\tvolts\tmodel\tmargin_pct_vdd\n"
    foreach r $rows {
        lassign $r c v b o volts m
        set margin [expr {$m ? ($volts - (1.0 - $::eflab::func::swing) * $v) / $v : ($::eflab::func::swing * $v - $volts) / $v}]
        append txt "$c\t$v\t$b\t$o\t[::eflab::char::fmt $volts]\t$m\t[format %.3f [expr {100 * $margin}]]\n"
    }
    ::eflab::char::writefile [file join $out func.tsv] $txt
    lassign $wrow wc wv wb wo wvolts wm
    set where "worst swing margin [format %.2f [expr {100 * $worst}]] % of VDD at $wc, inputs [join $inputs {}]=$wb, $wo = [::eflab::char::fmt $wvolts] V (logic $wm)"
    set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set n [llength [::eflab::char::states $inputs]]
    if {[llength $bad]} { done 0 "[join $bad {; }]; $where" }
    done 1 "$cell: $n vector(s) x [llength $::eflab::func::supplies] supplies x [llength $::eflab::func::corners] corners match the Verilog model, fan-out of 4 copies; $where; $secs s"
} err]} {
    done 0 "could not run: [lindex [split $err \n] 0]"
}
