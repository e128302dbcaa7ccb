# EFLAB bench library: files and netlists (see bench/lib/bench.tcl).

# The text of file F; a missing file is an error naming it.
proc ::eflab::bench::readfile {f} {
    if {![file exists $f]} { error "missing file $f" }
    set h [open $f]; set s [read $h]; close $h
    return $s
}

# Write S to F through a temporary file renamed into place (a reader never sees half a file).
proc ::eflab::bench::writefile {f s} {
    file mkdir [file dirname $f]
    set tmp $f.tmp[pid]
    set h [open $tmp w]; puts -nonewline $h $s; close $h
    file rename -force $tmp $f
}

# The text of a netlist with its continuation lines ("\n+") joined.
proc ::eflab::bench::joined {text} { regsub -all {\n\+} $text " " }

# Canonical order of netlist TEXT: Magic writes the same elements in a varying order from one
# extraction to the next, and ngspice's results move with the order (by up to 0.7 % on the
# characteriser's near-zero internal energies).  In each subcircuit named in CELLS (all when
# CELLS is *), the element lines are sorted by type, then by the text after the name, then by
# the name; elements whose type letter is not in KEEP are renamed <type><k>, k the position in
# that order (from 1), those in KEEP keep their names (block/sim.tcl finds the ring's stages by instance name).
# Comment and blank lines inside a subcircuit are dropped.  Errors: a dot line inside a
# subcircuit, a subcircuit not closed, no subcircuit of CELLS.  Returns the text.
proc ::eflab::bench::canonical {text cells {keep {}}} {
    set out {}
    set elems {}
    set in 0
    set found 0
    foreach line [split [joined $text] \n] {
        set t [string trim $line]
        if {!$in} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> name] && ($cells eq "*" || $name in $cells)} {
                set in 1; incr found; set sub $name
            }
            lappend out $line
            continue
        }
        if {[regexp -nocase {^\.ends} $t]} {
            set k 0
            foreach e [lsort $elems] {
                lassign $e type rest name
                incr k
                lappend out [expr {$type in $keep ? "$name $rest" : "${type}$k $rest"}]
            }
            set elems {}
            lappend out $line
            set in 0
            continue
        }
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "."} { error "unexpected '$t' inside .subckt $sub" }
        set name [lindex $t 0]
        lappend elems [list [string toupper [string index $name 0]] [string trim [string range $t [string length $name] end]] $name]
    }
    if {!$found} { error "no .subckt [expr {$cells eq "*" ? "" : [join $cells {, }]}]" }
    if {$in} { error ".subckt $sub is not closed" }
    return [join $out \n]
}

# The ports of ".subckt CELL ..." in netlist TEXT (continuation lines joined; the port list ends
# at the first name=value parameter).  With REQUIRED (a list), the ports must be that set, in any
# order.  WHAT names the netlist in an error.  Errors: no such subcircuit; a port set that is not
# REQUIRED.
proc ::eflab::bench::subckt_ports {text cell {required {}} {what netlist}} {
    foreach line [split [joined $text] \n] {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} continue
        if {$name ne $cell} continue
        set ports {}
        foreach p [regexp -all -inline {\S+} $rest] {
            if {[string first = $p] >= 0} break
            lappend ports $p
        }
        if {[llength $required] && [lsort $ports] ne [lsort $required]} {
            error ".subckt $cell has ports {$ports}, expected the set {$required}"
        }
        return $ports
    }
    error "$what has no .subckt $cell"
}

# The same, of a netlist file F.
proc ::eflab::bench::subckt_ports_file {f cell {required {}}} {
    subckt_ports [readfile $f] $cell $required "netlist $f"
}

# One instance line "NAME node... CELL": the nodes in the order of PORTS (the subcircuit's port
# order), each the node that the dict MAP gives its port.  A port MAP does not give is an error.
proc ::eflab::bench::inst {name cell ports map} {
    set l [list $name]
    foreach p $ports {
        if {![dict exists $map $p]} { error "instance $name of $cell: port $p not connected" }
        lappend l [dict get $map $p]
    }
    lappend l $cell
    return [join $l " "]
}

# The transistors of .subckt CELL in netlist TEXT: a list of {name model}, in netlist order, one
# per X line whose model is one of the kit's MOSFET subcircuits (sky130_fd_pr__nfet_* or
# sky130_fd_pr__pfet_*).  Errors: no such subcircuit, or one that is not closed.
proc ::eflab::bench::transistors {text cell} {
    set in 0; set found 0
    set out {}
    foreach line [split [joined $text] \n] {
        set t [string trim $line]
        if {!$in} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> name] && $name eq $cell} { set in 1; set found 1 }
            continue
        }
        if {[regexp -nocase {^\.ends} $t]} { set in 0; break }
        if {[regexp -nocase {^(x\S+)\s.*?\m(sky130_fd_pr__[np]fet_\w+)(\s|$)} $t -> name model]} {
            lappend out [list $name $model]
        }
    }
    if {!$found} { error "netlist has no .subckt $cell" }
    if {$in} { error "netlist: .subckt $cell is not closed" }
    return $out
}

# The ngspice vector of a BSIM4 parameter PARAM (id, ibd, ibs, ...) of transistor DEV = {name
# model} of a cell instantiated as INST: the kit's MOSFET subcircuit MODEL holds one BSIM4
# instance named M<model> (libs.tech/combined), so the path is @m.<inst>.<name>.m<model>[param].
proc ::eflab::bench::device_vector {inst dev param} {
    lassign $dev name model
    string tolower "@m.$inst.$name.m$model\[$param\]"
}
