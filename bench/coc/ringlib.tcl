# Ring-oscillator bench library (EFLAB specification, §5.4, §5.5, §5.7): pre-layout netlists of
# the lab gates (inv, nand2, nor2, a21oi) from device records, 29-stage ring decks with an L sweep
# by `alterparam`, the DC swing deck of §8.4, and their output parsers.  Uses coclib.tcl.
#
# A sizing is a dict:
#   n, p        {type T w_nm W nf N}: the n- and p-type devices, N fingers of width W each
#   l           dict role -> L in nm; roles per gate (the device each length sets):
#                 inv    n p
#                 nand2  n (the series pair A/B)       p (the parallel pair)
#                 nor2   n (the parallel pair)         p (the series pair A/B)
#                 a21oi  n (the series pair A1/A2)     nb (B1)     p (all three)
# The ring runs through input A (A1 for a21oi); the other inputs sit at their non-controlling
# values (nand2 B = VDD, nor2 B = 0, a21oi A2 = VDD and B1 = 0).  In each series pair the device
# driven by the ring input is the one at the output.

namespace eval ::ring {
    # Measurement: the period from the 3rd to the 6th rising crossing of VDD/2 at node n0 (3
    # periods after 2 start-up periods); a run lasts 7.5 periods (6.5 needed, 15 % margin) of the
    # variant before it, the first one 7.5 periods of an estimate (ring::period_estimate, which
    # came out 1.6 to 2.6 times the measured period on the pair rings of the first full run).
    variable rise0 3
    variable nper 3
    variable tstop_periods 7.5
    variable estimate_margin 1.0
    variable roles [dict create inv {n p} nand2 {n p} nor2 {n p} a21oi {n nb p}]
    # ngspice parameter that holds each role's L (in um)
    variable lparam [dict create n lsn p lsp nb lsnb]
}

proc ::ring::roles {gate} {
    variable roles
    if {![dict exists $roles $gate]} { error "unknown gate '$gate' (inv, nand2, nor2, a21oi)" }
    dict get $roles $gate
}

# Instance lines of one device with NF fingers: "x<name>f<k> d g s b TYPE w l ad as pd ps".
proc ::ring::dev {name d g s b rec lexpr} {
    set t [dict get $rec type]; set w [dict get $rec w_nm]
    ::coc::type $t
    lassign [::coc::adpd $w] ad pd
    set out {}
    for {set k 1} {$k <= [dict get $rec nf]} {incr k} {
        lappend out "x${name}f$k $d $g $s $b $t w=[::coc::um $w] l=$lexpr ad=$ad as=$ad pd=$pd ps=$pd"
    }
    return $out
}

# The pre-layout netlist of each gate: device name, drain, gate, source, bulk and role (the device
# record n or p and the L parameter of that role).  Node m1/m2: a stack's middle node.
namespace eval ::ring {
    variable netlists [dict create \
        inv   {{mn y a vss vss n} {mp y a vdd vdd p}} \
        nand2 {{mna y a m1 vss n} {mnb m1 vdd vss vss n} {mpa y a vdd vdd p} {mpb y vdd vdd vdd p}} \
        nor2  {{mna y a vss vss n} {mnb y vss vss vss n} {mpa y a m1 vdd p} {mpb m1 vss vdd vdd p}} \
        a21oi {{mna1 y a m1 vss n} {mna2 m1 vdd vss vss n} {mnb1 y vss vss vss nb}
               {mpa1 m2 a vdd vdd p} {mpa2 m2 vdd vdd vdd p} {mpb1 y vss m2 vdd p}}]
}

# The stage subcircuit "stage a y vdd vss" of GATE with the sizing's devices (L from parameters).
proc ::ring::stage_subckt {gate sz} {
    variable lparam
    variable netlists
    if {![dict exists $netlists $gate]} { error "unknown gate '$gate'" }
    set lines [list ".subckt stage a y vdd vss"]
    foreach d [dict get $netlists $gate] {
        lassign $d name dn gn sn bn role
        set rec [dict get $sz [expr {$role eq "nb" ? "n" : $role}]]
        lappend lines {*}[dev $name $dn $gn $sn $bn $rec "{[dict get $lparam $role]}"]
    }
    lappend lines ".ends stage"
    return $lines
}

# Rough period (s) of a ring for sizing a run's length: N stages, each charging its node through
# the gate's pull-down and pull-up paths with the CoC-averaged currents of the single-device sweep
# (series paths at half the current).  ISTAT: a command prefix called with type w_nm l_nm -> {i cgg
# cdb} (per finger, at the supply and corner of the run).  Only used to size tstop.
proc ::ring::period_estimate {gate sz n vdd cw istat} {
    set lr [dict get $sz l]
    lassign [{*}$istat [dict get $sz n type] [dict get $sz n w_nm] [dict get $lr n]] in cgn cdn
    lassign [{*}$istat [dict get $sz p type] [dict get $sz p w_nm] [dict get $lr p]] ip cgp cdp
    set nfn [dict get $sz n nf]; set nfp [dict get $sz p nf]
    set sn [expr {$gate in {nand2 a21oi} ? 0.5 : 1.0}]
    set sp [expr {$gate in {nor2 a21oi} ? 0.5 : 1.0}]
    set c [expr {$nfn * ($cgn + 2 * $cdn) + $nfp * ($cgp + 2 * $cdp) + $cw}]
    expr {$n * $c * $vdd / 2.0 * (1.0 / ($sn * $nfn * $in) + 1.0 / ($sp * $nfp * $ip))}
}

# Ring deck: N stages of GATE, node n<k> -> n<k+1>, a wiring capacitance CW (F) on every node,
# alternating .ic, and one transient per variant.  VARIANTS: list of {id ldict} (ldict: role ->
# L nm for the roles that change).  Per variant: alterparam + reset, tran to tstop, then the
# crossings of VDD/2 at the 3rd and 6th rising edge of n0 (3 periods after 2 start-up periods),
# the supply charge between them, and the lowest peak and highest trough of n0 and n1 over them.
# The first variant runs to TSTOP0; each next one to 7.5 measured periods of the one before
# when that one was measured, else to the previous tstop.
# cfg: lib corner temp options vdd gate sizing stages cw tstop0 variants title.
proc ::ring::deck {cfg} {
    variable lparam
    set gate [dict get $cfg gate]
    set sz [dict get $cfg sizing]
    set v [dict get $cfg vdd]
    set n [dict get $cfg stages]
    if {$n < 3 || $n % 2 == 0} { error "a ring needs an odd number of stages, at least 3 (got $n)" }
    set roles [roles $gate]
    set lines [::coc::deck_header $cfg]
    set ps {}
    foreach r $roles {
        if {![dict exists $sz l $r]} { error "sizing of $gate has no length for role $r" }
        lappend ps "[dict get $lparam $r]=[::coc::um [dict get $sz l $r]]"
    }
    lappend lines ".param [join $ps { }]"
    lappend lines {*}[stage_subckt $gate $sz]
    lappend lines "vdd vdd 0 $v"
    set ic {}
    for {set k 0} {$k < $n} {incr k} {
        lappend lines "x$k n$k n[expr {($k + 1) % $n}] vdd 0 stage"
        lappend lines "cw$k n$k 0 [format %.6g [dict get $cfg cw]]"
        lappend ic "v(n$k)=[expr {$k % 2 ? 0 : $v}]"
    }
    lappend lines ".ic [join $ic { }]"
    set vh [expr {$v / 2.0}]
    set t0 [dict get $cfg tstop0]
    lappend lines ".control" "set numdgt=10"
    lappend lines "let tstop = [format %.6g $t0]" "let tstp = tstop/2000"
    foreach var [dict get $cfg variants] {
        lassign $var id ld
        lappend lines "echo ring-var $id"
        dict for {r l} $ld {
            if {$r ni $roles} { error "variant $id: role $r is not a role of $gate" }
            lappend lines "alterparam [dict get $lparam $r]=[::coc::um $l]"
        }
        lappend lines "reset" "echo ring-tstop \$&tstop"
        lappend lines "tran \$&tstp \$&tstop"
        variable rise0; variable nper; variable tstop_periods
        lappend lines "meas tran ta when v(n0)=$vh rise=$rise0" "meas tran tb when v(n0)=$vh rise=[expr {$rise0 + $nper}]"
        lappend lines "meas tran q integ i(vdd) from=ta to=tb"
        lappend lines "meas tran hi0 max v(n0) from=ta to=tb" "meas tran lo0 min v(n0) from=ta to=tb"
        lappend lines "meas tran hi1 max v(n1) from=ta to=tb" "meas tran lo1 min v(n1) from=ta to=tb"
        lappend lines "let tstop = $tstop_periods*(tb-ta)/$nper" "let tstp = tstop/2000"
        lappend lines "echo ring-end $id"
    }
    lappend lines "echo coc-end-of-output" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Lines of a transient run that carry no result and no fault: the CoC bench's benign lines (the
# bench library's, which hold the initial-solution table's heading) and the table's rows.
proc ::ring::benign {line} {
    if {[::coc::benign_line $line]} { return 1 }
    regexp {^\S+\s+[-+0-9.eE]+$} $line
}

# Parse a ring run: TEXT its output, ERR its error stream.  Returns a dict id -> dict status
# ok|nomeasure, tstop, and for ok: ta tb q hi0 lo0 hi1 lo1 (numbers).  A variant whose crossing
# measurements failed (fewer rising edges than needed within its tstop) is "nomeasure"; the error
# stream may then hold only the measurement errors that follow from it, one per failed line of the
# output.  Any other fault, an unparsed line, a value outside a variant, a variant printed twice or
# missing (EXPECT: the ids), a measured variant lacking a value, or a missing end marker is an
# error.
proc ::ring::parse {text err expect} {
    variable rise0
    set out [dict create]
    set cur ""
    set nfailed 0
    set meas {ta tb q hi0 lo0 hi1 lo1}
    ::coc::each_line $text {
        if {[regexp {^ring-var (\S+)$} $line -> id]} {
            if {$cur ne ""} { error "ngspice output line $n: variant $id starts inside variant $cur" }
            if {[dict exists $out $id]} { error "ngspice output line $n: variant $id printed twice" }
            set cur $id
            dict set out $id [dict create status ok failed {}]
            continue
        }
        if {[regexp {^ring-end (\S+)$} $line -> id]} {
            if {$id ne $cur} { error "ngspice output line $n: end of variant $id inside variant '$cur'" }
            set cur ""; continue
        }
        if {$cur ne "" && [regexp {^ring-tstop ([-+0-9.eE]+)$} $line -> ts]} {
            dict set out $cur tstop [::coc::number $ts "tstop of $cur (line $n)"]; continue
        }
        if {$cur ne "" && [regexp {^\s*meas tran (\S+) .* failed!$} $line -> m] && $m in $meas} {
            dict set out $cur failed [concat [dict get $out $cur failed] $m]
            incr nfailed
            continue
        }
        if {[::coc::fault_line $line]} { error "ngspice reported a fault at line $n: $line" }
        if {[benign $line]} continue
        if {$cur ne "" && [regexp {^(\S+)\s+=\s+(\S+)(\s.*)?$} $line -> name val]} {
            if {$name ni $meas} { error "ngspice output line $n: unexpected value $name" }
            if {[dict exists $out $cur $name]} { error "ngspice output line $n: $name of $cur printed twice" }
            dict set out $cur $name [::coc::number $val "$name of variant $cur (line $n)"]
            continue
        }
        error "unparsed ngspice output line $n: $line"
    } 0
    if {$cur ne ""} { error "ngspice output: variant $cur has no end" }
    foreach id $expect {
        if {![dict exists $out $id]} { error "ngspice output lacks variant $id" }
        if {![dict exists $out $id tstop]} { error "ngspice output lacks the tstop of variant $id" }
        set f [dict get $out $id failed]
        if {[llength $f]} {
            # a run too short for the crossings: ta or tb failed, and with them what uses them
            if {"ta" ni $f && "tb" ni $f} { error "variant $id: measurement(s) [join $f {, }] failed with both crossings found" }
            dict set out $id status nomeasure
            dict set out $id msg "fewer than [expr {$rise0 + $::ring::nper}] rising crossings of VDD/2 within [dict get $out $id tstop] s"
            continue
        }
        foreach m $meas { if {![dict exists $out $id $m]} { error "ngspice output lacks $m of variant $id" } }
    }
    # the error stream: only the measurement errors that follow the failed lines
    set c [::coc::check_stderr $err {
        {^Error: measure\s+(ta|tb)\s+when\(WHEN\) : out of interval$}
        {^Error: measure\s+(q|hi0|lo0|hi1|lo1)\s+\S+ : bad syntax, cannot evaluate right hand side of (from|to)=(ta|tb)$}
        {^Warning from checkvalid: vector (ta|tb) is not available or has zero length\.$}
        {^Error: RHS "[0-9.]+\*\(tb-ta\)/[0-9]+" invalid$}
    }]
    set nerr 0
    dict for {p k} $c { if {[string match {^Error: measure*} $p]} { incr nerr $k } }
    if {$nerr != $nfailed} { error "$nerr measurement error(s) in the error stream for $nfailed failed measurement line(s) in the output" }
    return $out
}

# Figures of one measured variant: freq (Hz), energy per cycle (J), swing (the lowest peak and the
# highest trough of n0 and n1, V) and whether they meet §8.4 (within SWING x VDD of each rail).
proc ::ring::figures {m vdd swing} {
    variable nper
    set per [expr {([dict get $m tb] - [dict get $m ta]) / double($nper)}]
    if {$per <= 0} { error "non-positive period" }
    set e [expr {-[dict get $m q] * $vdd / double($nper)}]
    set hi [expr {min([dict get $m hi0], [dict get $m hi1])}]
    set lo [expr {max([dict get $m lo0], [dict get $m lo1])}]
    set ok [expr {$hi >= (1.0 - $swing) * $vdd && $lo <= $swing * $vdd}]
    dict create freq [expr {1.0 / $per}] energy $e hi $hi lo $lo swing_ok $ok
}

# DC swing deck (§8.4): per candidate sizing of an inverter, two copies, input at 0 and at VDD,
# each loaded by FANOUT copies of the same inverter; one op per supply.  CANDS: list of {id
# sizing}.  Prints v(o<id>lo) (input low: output must be high) and v(o<id>hi).
proc ::ring::dc_deck {cfg} {
    variable lparam
    set lines [::coc::deck_header $cfg]
    set sup [dict get $cfg supplies]
    lappend lines "vdd vdd 0 [lindex $sup 0]"
    set prints {}
    foreach c [dict get $cfg cands] {
        lassign $c id sz
        set n [dict get $sz n]; set p [dict get $sz p]
        lappend lines ".subckt inv_$id a y vdd vss"
        lappend lines {*}[dev mn y a vss vss $n [::coc::um [dict get $sz l n]]]
        lappend lines {*}[dev mp y a vdd vdd $p [::coc::um [dict get $sz l p]]]
        lappend lines ".ends"
        foreach {tag in} {lo 0 hi vdd} {
            lappend lines "xd${id}$tag $in o${id}$tag vdd 0 inv_$id"
            for {set k 1} {$k <= [dict get $cfg fanout]} {incr k} { lappend lines "xl${id}${tag}$k o${id}$tag ol${id}${tag}$k vdd 0 inv_$id" }
            lappend prints "v(o${id}$tag)"
        }
    }
    lappend lines ".control" "set numdgt=10"
    foreach v $sup {
        lappend lines "alter vdd dc=$v" "op" "echo dc-v [format %.2f $v]" "print [join $prints { }]"
    }
    lappend lines "echo coc-end-of-output" ".endc" ".end"
    list "[join $lines \n]\n" $prints
}

# Parse a DC swing run (TEXT its output, ERR its error stream): dict "V|vector" -> value; every
# expected vector at every supply.
proc ::ring::parse_dc {text err supplies prints} {
    ::coc::check_stderr $err
    set out [dict create]
    set v ""
    ::coc::each_line $text {
        if {[regexp {^dc-v ([0-9.]+)$} $line -> v]} { continue }
        if {[::coc::benign_line $line]} continue
        if {[regexp {^\s*(v\(\S+\))\s+=\s+(\S+)\s*$} $line -> name val]} {
            if {$v eq ""} { error "ngspice output line $n: value before a supply marker" }
            if {[dict exists $out "$v|$name"]} { error "ngspice output line $n: $name at $v V printed twice" }
            dict set out "$v|$name" [::coc::number $val "$name at $v V (line $n)"]
            continue
        }
        error "unparsed ngspice output line $n: $line"
    }
    foreach s $supplies {
        foreach p $prints {
            if {![dict exists $out "[format %.2f $s]|$p"]} { error "ngspice output lacks $p at [format %.2f $s] V" }
        }
    }
    return $out
}

# The pair choice of §5.7.  ROWS: list of dicts with id, fails (list; empty: meets the swing
# everywhere and oscillates with it at both corners) and typical (dict with freq and energy).
# KITF, KITE: the kit sizing's ring frequency and energy per cycle on the same bench; FRATIO and
# ERATIO: the two terms of the library's figure §6.4(a) (at least FRATIO x the kit's frequency at
# no more than ERATIO x its energy per cycle).  Among the rows without failures:
#   1. those that meet both terms: the fastest;
#   2. else those that meet the frequency term: the least energy per cycle;
#   3. else the fastest.
# Returns {row reason}; no row without failures: an error.
proc ::ring::choose {rows fratio eratio kitf kite} {
    set el {}
    foreach r $rows { if {![llength [dict get $r fails]]} { lappend el $r } }
    if {![llength $el]} { error "no candidate pair meets the swing of §8.4 at every supply and corner and oscillates at both corners" }
    set n [llength $el]
    set fast [lmap x [lsort -real -decreasing -index 0 [lmap r $el { list [dict get $r typical freq] $r }]] { lindex $x 1 }]
    set both {}; set freq {}
    foreach r $fast {
        set fok [expr {[dict get $r typical freq] >= $fratio * $kitf}]
        set eok [expr {[dict get $r typical energy] <= $eratio * $kite}]
        if {$fok && $eok} { lappend both $r }
        if {$fok} { lappend freq $r }
    }
    if {[llength $both]} {
        return [list [lindex $both 0] "the fastest of the $n candidates that meet the swing at every supply and corner and oscillate at both corners, among the [llength $both] that reach both terms of §6.4(a) pre-layout (at least $fratio x the kit sizing's frequency at no more than $eratio x its energy per cycle)"]
    }
    if {[llength $freq]} {
        set least [lindex [lsort -real -increasing -index 0 [lmap r $freq { list [dict get $r typical energy] $r }]] 0 1]
        return [list $least "none of the $n candidates that meet the swing reaches both terms of §6.4(a) pre-layout; of the [llength $freq] that reach at least $fratio x the kit sizing's frequency, the one with the least energy per cycle"]
    }
    list [lindex $fast 0] "none of the $n candidates that meet the swing reaches $fratio x the kit sizing's frequency: the fastest"
}

# The transient figure of §5.5 on one sweep: LS (nm) and FS (Hz) the swept lengths and ring
# frequencies, LC the CoC length (one of LS), LIM the largest |L_CoC - L_transient| (nm), FMIN
# the least f(L_CoC)/f(L_transient).  Returns dict l_tr f_max ratio dl ok.
proc ::ring::transient_verdict {ls fs lc lim fmin} {
    if {![llength $ls] || [llength $ls] != [llength $fs]} { error "transient sweep: empty or unpaired lengths and frequencies" }
    set ic [lsearch -exact $ls $lc]
    if {$ic < 0} { error "transient sweep: the CoC length $lc nm is not among the swept lengths" }
    set i [::coc::argmax $fs]
    set ltr [lindex $ls $i]
    set ratio [expr {[lindex $fs $ic] / double([lindex $fs $i])}]
    set dl [expr {abs($lc - $ltr)}]
    dict create l_tr $ltr f_max [lindex $fs $i] ratio $ratio dl $dl ok [expr {$dl <= $lim && $ratio >= $fmin}]
}
