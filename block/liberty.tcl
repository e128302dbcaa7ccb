# EFLAB block: a small Liberty reader for the block's timing set-up (EFLAB specification §9.4).
# Plain Tcl (runs in tclsh and inside openroad).  It reads the groups, simple attributes and
# complex attributes of a Liberty file into a tree and answers two questions: the input-slew
# index of the library's delay and transition tables, and the capacitance of a cell's pin.
namespace eval eflab::lib {}

# Tokens of a Liberty text: {kind text} with kind in str, word, punct.  Comments and
# backslash-newlines are dropped.
proc eflab::lib::tokens {s} {
    regsub -all {/\*.*?\*/} $s " " s
    regsub -all -line {//.*$} $s " " s
    regsub -all {\\\r?\n} $s " " s
    set out {}
    foreach t [regexp -all -inline {"[^"]*"?|[(){}:;,]|[^\s(){}:;,"]+} $s] {
        if {[string index $t 0] eq "\""} {
            if {[string length $t] < 2 || [string index $t end] ne "\""} { error "liberty: unterminated string" }
            lappend out [list str [string range $t 1 end-1]]
        } elseif {[string length $t] == 1 && [string first $t "(){}:;,"] >= 0} {
            lappend out [list punct $t]
        } else {
            lappend out [list word $t]
        }
    }
    return $out
}

# Parse tokens into a list of statements:
#   {group NAME ARGS BODY} | {attr NAME VALUE} | {cattr NAME ARGS}
proc eflab::lib::parse_text {s} {
    variable toks [tokens $s]
    variable pos 0
    set body [parse_body 1]
    return $body
}
proc eflab::lib::peek {} {
    variable toks; variable pos
    if {$pos >= [llength $toks]} { return {eof {}} }
    lindex $toks $pos
}
proc eflab::lib::next {} {
    variable toks; variable pos
    if {$pos >= [llength $toks]} { error "liberty: unexpected end of file" }
    set t [lindex $toks $pos]; incr pos; return $t
}
proc eflab::lib::expect {text} {
    lassign [next] k t
    if {$k ne "punct" || $t ne $text} { error "liberty: expected '$text', got '$t'" }
}
proc eflab::lib::parse_body {top} {
    set out {}
    while 1 {
        lassign [peek] k t
        if {$k eq "eof"} {
            if {$top} { return $out }
            error "liberty: unexpected end of file inside a group"
        }
        if {$k eq "punct" && $t eq "\}"} {
            if {$top} { error "liberty: unbalanced '\}'" }
            next; return $out
        }
        if {$k eq "punct" && $t eq ";"} { next; continue }
        lassign [next] k name
        if {$k ne "word"} { error "liberty: expected a name, got '$name'" }
        lassign [next] k t
        if {$k eq "punct" && $t eq ":"} {
            set vals {}
            while 1 {
                lassign [peek] k2 t2
                if {$k2 eq "punct" && $t2 eq ";"} { next; break }
                if {$k2 eq "punct" && $t2 eq "\}"} break
                if {$k2 eq "eof"} { error "liberty: unexpected end of file in attribute $name" }
                next; lappend vals $t2
            }
            lappend out [list attr $name [join $vals " "]]
        } elseif {$k eq "punct" && $t eq "("} {
            set args {}
            while 1 {
                lassign [next] k2 t2
                if {$k2 eq "punct" && $t2 eq ")"} break
                if {$k2 eq "punct" && $t2 eq ","} continue
                if {$k2 eq "punct"} { error "liberty: unexpected '$t2' in the arguments of $name" }
                lappend args $t2
            }
            lassign [peek] k3 t3
            if {$k3 eq "punct" && $t3 eq "\{"} {
                next
                lappend out [list group $name $args [parse_body 0]]
            } else {
                lappend out [list cattr $name $args]
            }
        } else {
            error "liberty: expected ':' or '(' after $name, got '$t'"
        }
    }
}

proc eflab::lib::read {file} {
    if {![file exists $file]} { error "liberty: missing file $file" }
    set h [open $file]; set s [::read $h]; close $h
    set tree [parse_text $s]
    set libs [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $tree group] library]
    if {[llength $libs] != 1} { error "liberty: $file holds [llength $libs] library groups, expected 1" }
    return [lindex $libs 0]
}

# Statements of a group body by kind and name.
proc eflab::lib::children {body kind name} {
    set r {}
    foreach st $body {
        if {[lindex $st 0] eq $kind && [lindex $st 1] eq $name} { lappend r $st }
    }
    return $r
}
proc eflab::lib::attr {body name} {
    set a [children $body attr $name]
    if {![llength $a]} { return "" }
    lindex $a 0 2
}
proc eflab::lib::numbers {text} {
    set r {}
    foreach x [split [string map {" " ""} $text] ,] {
        if {![string is double -strict $x]} { error "liberty: '$x' is not a number" }
        lappend r $x
    }
    return $r
}

# The input-slew index of the library's delay and transition tables (cell_rise, cell_fall,
# rise_transition, fall_transition of every cell).  Every table must use the same index,
# else error.
proc eflab::lib::slew_index {file} {
    set lib [read $file]
    set body [lindex $lib 3]
    set tmpl [dict create]
    foreach g [children $body group lu_table_template] {
        dict set tmpl [lindex $g 2 0] [lindex $g 3]
    }
    set found {}
    set ntab 0
    foreach cell [children $body group cell] {
        foreach pin [children [lindex $cell 3] group pin] {
            foreach t [children [lindex $pin 3] group timing] {
                foreach st [lindex $t 3] {
                    lassign $st kind name args tb
                    if {$kind ne "group" || $name ni {cell_rise cell_fall rise_transition fall_transition}} continue
                    set tn [lindex $args 0]
                    set vars {}; set idx [dict create]
                    if {[dict exists $tmpl $tn]} {
                        set tbody [dict get $tmpl $tn]
                        foreach v {1 2 3} {
                            lappend vars [attr $tbody variable_$v]
                            set c [children $tbody cattr index_$v]
                            if {[llength $c]} { dict set idx $v [numbers [lindex $c 0 2 0]] }
                        }
                    } elseif {$tn ne "scalar"} {
                        error "liberty: table $name of cell [lindex $cell 2] uses undefined template '$tn'"
                    }
                    foreach v {1 2 3} {
                        set c [children $tb cattr index_$v]
                        if {[llength $c]} { dict set idx $v [numbers [lindex $c 0 2 0]] }
                    }
                    set k [lsearch -exact $vars input_net_transition]
                    if {$k < 0} continue
                    set v [expr {$k+1}]
                    if {![dict exists $idx $v]} { error "liberty: table $name of cell [lindex $cell 2] has no index_$v" }
                    set s [dict get $idx $v]
                    incr ntab
                    if {$found eq ""} { set found $s } elseif {$s ne $found} {
                        error "liberty: slew indices differ between tables: {$found} and {$s} (cell [lindex $cell 2] $name)"
                    }
                }
            }
        }
    }
    if {!$ntab} { error "liberty: $file has no delay or transition table indexed by input_net_transition" }
    return $found
}

# The N-th (1-based) input-slew index value.
proc eflab::lib::slew_at {file n} {
    set s [slew_index $file]
    if {$n < 1 || $n > [llength $s]} { error "liberty: slew index $n out of range (the tables have [llength $s])" }
    lindex $s [expr {$n-1}]
}

# The capacitance attribute of CELL's PIN.
proc eflab::lib::pin_cap {file cell pin} {
    set lib [read $file]
    foreach c [children [lindex $lib 3] group cell] {
        if {[lindex $c 2 0] ne $cell} continue
        foreach p [children [lindex $c 3] group pin] {
            if {[lindex $p 2 0] ne $pin} continue
            set v [attr [lindex $p 3] capacitance]
            if {![string is double -strict $v]} { error "liberty: pin $cell/$pin has no numeric capacitance" }
            return $v
        }
        error "liberty: cell $cell has no pin $pin"
    }
    error "liberty: no cell $cell in $file"
}
