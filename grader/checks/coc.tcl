# Grader check coc_length (EFLAB specification §5.1, §10.2): every transistor of a logic cell is
# drawn at the CoC length that the project's CoC bench found for its device type and width, at the
# design supply (0.20 V) and the typical corner.  Under §3.3 revision 2 gate length is the device
# parameter of §5, not a drawing width: the table's column l_coc_drawn_um is the CoC length among
# lengths at or above the type's minimum L of §2.2 (the bench's l_draw_min_um; the gate-length
# margin is 0), and the kit's DRC alone bounds the drawn length.  A gate one grid step (5 nm) off
# its CoC length, shorter or longer, fails; so does a gate at the kit minimum where the CoC length
# is longer (§10.2).  The lengths are read from the committed CoC report reports/coc.tsv (rebuilt
# and compared by the CoC tests), the devices from the extracted LVS netlist.
namespace eval eflab::check {}

# The CoC table reader of the bench (bench/coc/coclib.tcl): errors on a missing file, a missing
# column or an unparsed line.  Returns a dict {type,w} -> l_coc_drawn_um for the given vdd and corner.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bench coc coclib.tcl]
proc eflab::check::coc_table {file {vdd 0.20} {corner typical}} {
    set t [dict create]
    dict for {k r} [coc::read_table $file] {
        if {![dict exists $r l_coc_drawn_um]} { error "$file has no column l_coc_drawn_um" }
        if {![coc::is_number [dict get $r l_coc_drawn_um]]} { error "$file: l_coc_drawn_um is not a number in row $k" }
        if {abs([dict get $r vdd_v] - $vdd) < 1e-9 && [dict get $r corner] eq $corner} {
            dict set t [list [dict get $r type] [format %.3f [dict get $r w_um]]] [dict get $r l_coc_drawn_um]
        }
    }
    if {![dict size $t]} { error "$file has no row at $vdd V, $corner corner" }
    return $t
}

# Devices of an ngspice netlist written by ext2spice: a list of {name type w l}.
proc eflab::check::spice_devices {file} {
    set s [eflab::grade::readfile $file]
    set devs {}
    foreach line [split [string map {"\n+" " "} $s] \n] {
        if {![regexp -nocase {^\s*[xm](\S+)\s+(.*)$} $line -> name rest]} continue
        if {![regexp {(sky130_fd_pr__[a-z0-9_]+)} $rest -> type]} continue
        if {![regexp {(?:^|\s)w=([0-9.eE+-]+)} $rest -> w] || ![regexp {(?:^|\s)l=([0-9.eE+-]+)} $rest -> l]} {
            error "$file: device $name has no w= or l=: $line"
        }
        lappend devs [list $name $type $w $l]
    }
    return $devs
}

proc eflab::check::coc_length {ctx} {
    set root [dict get $ctx root]
    set table [coc_table [eflab::grade::env EFLAB_COC_TABLE [file join $root reports coc.tsv]]]
    set devs [spice_devices [dict get $ctx spice_lvs]]
    if {![llength $devs]} { return [list FAIL "no transistor in [file tail [dict get $ctx spice_lvs]]"] }
    set bad {}
    foreach d $devs {
        lassign $d name type w l
        set key [list $type [format %.3f $w]]
        if {![dict exists $table $key]} {
            lappend bad "X$name $type W=$w: no CoC length for this type and width"
            continue
        }
        set want [dict get $table $key]
        if {abs($l - $want) > 1e-6} { lappend bad "X$name $type W=$w L=$l, CoC length $want" }
    }
    if {[llength $bad]} { return [list FAIL [join $bad {; }]] }
    return [list PASS "[llength $devs] devices at their CoC lengths (reports/coc.tsv, 0.20 V typical)"]
}

if {[llength [info commands eflab::grade::register]]} {
    eflab::grade::register coc_length 10 eflab::check::coc_length {logic}
}
