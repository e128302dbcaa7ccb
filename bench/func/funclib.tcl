# EFLAB function bench library (EFLAB specification, §8.4): the DC deck over corners, supplies
# and input vectors, the Icarus testbench of the cell's Verilog model, and the judgement.
# Decks run through the bench library's job runner and strict parser (bench/lib), with its
# simulator options per corner (bench/lib/simopts.tcl: the dc set, fine precision).
namespace eval ::eflab::func {
    variable here [file dirname [file normalize [info script]]]
    # Corners and supplies of §8.4 (typical and slow corners, every supply of §4.1).
    variable corners {tt_025C ss_n40C}
    variable supplies {0.20 0.40 0.60}
    # Swing limit (§8.4): the DC output within 10 % of VDD of its rail.
    variable swing 0.10
    # Fan-out of the load (§8.4): 4 copies of the cell's own RC-extracted netlist on each output.
    variable fanout 4
    # Simulator options: the bench library's dc set of each corner at the fine precision
    # (reltol 1e-5).  The bench checks that the DUT's supply current in every state, read on the
    # ground side, is resolved by them (EFLAB specification, §4.4).
    variable precision fine
}
source [file join [file dirname $::eflab::func::here] lib bench.tcl]
source [file join [file dirname $::eflab::func::here] char charlib.tcl]

# Corner name of a corner prefix and a supply: tt_025C 0.20 -> tt_025C_0v20.
proc ::eflab::func::cname {c v} {
    set mv [expr {int(round($v * 100))}]
    format %s_%dv%02d $c [expr {$mv / 100}] [expr {$mv % 100}]
}

# Bits of a state in input order: "01".
proc ::eflab::func::bits {inputs st} {
    set s ""
    foreach p $inputs { append s [dict get $st $p] }
    return $s
}

# The option values of a corner (dict as ::eflab::char::corner returns): the bench library's dc
# set at this bench's precision.
proc ::eflab::func::options {corner} {
    variable precision
    ::eflab::simopts::values [::eflab::simopts::corner_of [dict get $corner model] [dict get $corner temp]] dc $precision
}

# DC deck of one corner: the cell with a fan-out of FANOUT copies of itself on each output (each
# copy's first input on the output, its other inputs at VGND); for each supply and input vector
# an op printing every output (v<s>_<k>_<out>) and the DUT's supply current read on its ground
# side (i<s>_<k>, through the 0 V source vss between its VGND and VNB and ground).  Returns
# {deck expect}.
proc ::eflab::func::deck {cell netlist info corner supplies} {
    variable fanout
    set ports [::eflab::bench::subckt_ports_file $netlist $cell [::eflab::char::cell_ports $info]]
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    set l [::eflab::char::header "FUNCTION: $cell, fan-out of $fanout on each output" $corner $netlist [options $corner]]
    lappend l "vdd vdd 0 [lindex $supplies 0]" "vss vss 0 0"
    set map [dict create VPWR vdd VPB vdd VGND vss VNB vss]
    foreach p $inputs { lappend l "vi_$p in_$p 0 0"; dict set map $p in_$p }
    foreach o $outputs { dict set map $o out_$o }
    lappend l [::eflab::bench::inst xdut $cell $ports $map]
    foreach o $outputs {
        for {set k 1} {$k <= $fanout} {incr k} {
            set m [dict create VPWR vdd VPB vdd VGND 0 VNB 0]
            set j 0
            foreach p $inputs { dict set m $p [expr {$j == 0 ? "out_$o" : 0}]; incr j }
            foreach q $outputs { dict set m $q ld_${o}_${k}_$q }
            lappend l [::eflab::bench::inst xld_${o}_$k $cell $ports $m]
        }
    }
    lappend l ".control" "set numdgt=10" "echo $::eflab::bench::begin"
    set expect {}
    set si 0
    foreach v $supplies {
        incr si
        lappend l "alter vdd dc = $v"
        set k 0
        foreach st [::eflab::char::states $inputs] {
            foreach p $inputs { lappend l "alter vi_$p dc = [expr {[dict get $st $p] ? $v : 0}]" }
            lappend l "op"
            foreach o $outputs {
                set n "v${si}_${k}_[string tolower $o]"
                lappend l "let $n = v(out_$o)" "print $n"
                lappend expect $n
            }
            lappend l "let i${si}_${k} = i(vss)" "print i${si}_${k}"
            lappend expect i${si}_${k}
            incr k
        }
    }
    lappend l "echo $::eflab::bench::end" ".endc" ".end"
    list [join $l \n]\n $expect
}

# Icarus testbench of the model: every input vector in binary count order, printing
# "VEC <bits> <output values>".  Returns dict bits -> {out value ...}; errors on x/z or anything
# unparsed.
proc ::eflab::func::verilog {cell vfile info dir} {
    foreach t {iverilog vvp} { ::eflab::bench::need_tool $t }
    if {![file exists $vfile]} { error "missing Verilog model $vfile" }
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    set tb {}
    lappend tb "`timescale 1ns/1ps" "module tb;"
    foreach p $inputs { lappend tb "    reg $p;" }
    foreach o $outputs { lappend tb "    wire $o;" }
    set conn {}
    foreach p [concat $inputs $outputs] { lappend conn ".$p\($p\)" }
    lappend tb "    $cell dut ([join $conn {, }]);" "    initial begin"
    foreach st [::eflab::char::states $inputs] {
        foreach p $inputs { lappend tb "        $p = 1'b[dict get $st $p];" }
        lappend tb "        #1000000000;"
        set fmt [string repeat " %b" [llength $outputs]]
        lappend tb "        \$display(\"VEC [bits $inputs $st]$fmt\", [join $outputs {, }]);"
    }
    lappend tb "        \$display(\"END\");" "        \$finish;" "    end" "endmodule"
    file mkdir $dir
    set tbf [file join $dir tb_function.v]
    ::eflab::char::writefile $tbf [join $tb \n]\n
    set vvpf [file join $dir tb_function.vvp]
    file delete -force $vvpf
    if {[catch {exec iverilog -o $vvpf $tbf $vfile 2>@1} out]} { error "iverilog: [string trim $out]" }
    if {[string trim $out] ne ""} { error "iverilog printed: [string trim $out]" }
    if {[catch {exec vvp -n $vvpf 2>@1} out]} { error "vvp: [string trim $out]" }
    set r [dict create]
    set ended 0
    foreach line [split $out \n] {
        if {$line eq "END"} { set ended 1; continue }
        if {[regexp {^VEC ([01]+)((?: \S+)+)$} $line -> b vals]} {
            set d [dict create]
            foreach o $outputs v $vals {
                if {$v ni {0 1}} { error "the model drives $o = $v for inputs $b" }
                dict set d $o $v
            }
            dict set r $b $d
            continue
        }
        if {[regexp {finish called|^\s*$} $line]} continue
        error "vvp printed an unparsed line: $line"
    }
    if {!$ended} { error "the model testbench did not finish" }
    if {[dict size $r] != (1 << [llength $inputs])} { error "the model testbench printed [dict size $r] of [expr {1 << [llength $inputs]}] vectors" }
    return $r
}

# Judge a list of rows {corner supply bits output volts model_value}: the logic level (above
# VDD/2 is 1) must equal the model's, and the output must lie within SWING x VDD of its rail.
# Returns {ok worst_margin worst_row problems}: margin = (V - (1-swing) VDD) / VDD for a 1 and
# (swing VDD - V) / VDD for a 0; the worst is the smallest over every row.
proc ::eflab::func::judge {rows {swing 0.10}} {
    if {![llength $rows]} { error "judge: no rows" }
    set bad {}
    set worst ""; set wrow ""
    foreach r $rows {
        lassign $r c vdd b o v m
        set lvl [expr {$v > $vdd / 2.0 ? 1 : 0}]
        if {$lvl != $m} { lappend bad "$c inputs $b: $o = [::eflab::char::fmt $v] V reads $lvl, the model gives $m" }
        set margin [expr {$m ? ($v - (1.0 - $swing) * $vdd) / $vdd : ($swing * $vdd - $v) / $vdd}]
        if {$worst eq "" || $margin < $worst} { set worst $margin; set wrow $r }
        if {$margin < 0} { lappend bad "$c inputs $b: $o = [::eflab::char::fmt $v] V is [format %.3f [expr {-100.0 * $margin}]] % of VDD outside the [expr {round(100 * $swing)}] % swing limit" }
    }
    list [expr {![llength $bad]}] $worst $wrow $bad
}
