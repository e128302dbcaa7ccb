# EFLAB characteriser: a strict Liberty reader and the figure-by-figure comparison of two Liberty
# files (EFLAB specification, §8.5: each committed figure lies within 1 % (or 0.5 ps) of the
# regenerated one).  Plain Tcl 8.6.
#
# The reader knows the Liberty grammar (groups, simple and complex attributes, strings, numbers,
# comments, backslash-newlines); anything else is an error naming the line.  Figures are flattened
# to "path -> value" pairs, e.g.
#   cell(eflab__inv_1)/pin(Y)/timing(A)/cell_rise/values[3,3]  ->  16.4591
namespace eval ::eflab::libread {}
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] template spec.tcl]

# Tokens: list of {kind text line}, kind in str word punct.
proc ::eflab::libread::tokens {text} {
    set out {}
    set line 1
    set n [string length $text]
    set i 0
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\n"} { incr line; incr i; continue }
        if {[string is space $c]} { incr i; continue }
        if {$c eq "\\" && [regexp -start $i {\A\\[ \t]*\r?\n} $text m]} {
            incr line; incr i [string length $m]; continue
        }
        if {$c eq "/" && [string index $text [expr {$i+1}]] eq "*"} {
            set j [string first "*/" $text [expr {$i+2}]]
            if {$j < 0} { error "liberty line $line: comment not closed" }
            incr line [regexp -all \n [string range $text $i $j]]
            set i [expr {$j + 2}]
            continue
        }
        if {$c eq "\""} {
            set j [string first "\"" $text [expr {$i+1}]]
            if {$j < 0} { error "liberty line $line: string not closed" }
            set s [string range $text [expr {$i+1}] [expr {$j-1}]]
            lappend out [list str [string map {"\\\n" ""} $s] $line]
            incr line [regexp -all \n $s]
            set i [expr {$j + 1}]
            continue
        }
        if {[string first $c "(){}:;,"] >= 0} {
            lappend out [list punct $c $line]
            incr i
            continue
        }
        if {[regexp -start $i {\A[A-Za-z0-9_.+\-!\[\]]+} $text m]} {
            lappend out [list word $m $line]
            incr i [string length $m]
            continue
        }
        error "liberty line $line: unexpected character '$c'"
    }
    return $out
}

# Parse text into a list of statements:
#   {group TYPE ARGS BODY LINE} | {attr NAME VALUE LINE} | {cattr NAME ARGS LINE}
proc ::eflab::libread::parse {text} {
    variable T [tokens $text]
    variable P 0
    set body [statements 1]
    if {$P < [llength $T]} { error "liberty line [lindex $T $P 2]: text after the library group" }
    if {[llength $body] != 1 || [lindex $body 0 0] ne "group" || [lindex $body 0 1] ne "library"} {
        error "liberty: the file is not one library group"
    }
    return [lindex $body 0]
}

proc ::eflab::libread::peek {{k 0}} {
    variable T; variable P
    set i [expr {$P + $k}]
    if {$i >= [llength $T]} { return {eof "" 0} }
    lindex $T $i
}
proc ::eflab::libread::take {kind {text ""}} {
    variable T; variable P
    set t [peek]
    if {[lindex $t 0] eq "eof"} { error "liberty: unexpected end of file (wanted '$text')" }
    if {[lindex $t 0] ne $kind || ($text ne "" && [lindex $t 1] ne $text)} {
        error "liberty line [lindex $t 2]: expected [expr {$text ne "" ? "'$text'" : $kind}], found '[lindex $t 1]'"
    }
    incr P
    return $t
}

# Statements until '}' (or end of file at top level).
proc ::eflab::libread::statements {top} {
    set out {}
    while {1} {
        set t [peek]
        if {[lindex $t 0] eq "eof"} {
            if {$top} { return $out }
            error "liberty: unexpected end of file (a group is not closed)"
        }
        if {[lindex $t 0] eq "punct" && [lindex $t 1] eq "\}"} {
            if {$top} { error "liberty line [lindex $t 2]: '\}' without a group" }
            return $out
        }
        set name [take word]
        set line [lindex $name 2]
        set name [lindex $name 1]
        set nx [peek]
        if {[lindex $nx 1] eq ":" && [lindex $nx 0] eq "punct"} {
            take punct :
            set v [peek]
            if {[lindex $v 0] ni {word str}} { error "liberty line [lindex $v 2]: attribute $name has no value" }
            take [lindex $v 0]
            take punct \;
            lappend out [list attr $name [lindex $v 1] $line]
        } elseif {[lindex $nx 1] eq "(" && [lindex $nx 0] eq "punct"} {
            take punct (
            set args {}
            while {1} {
                set a [peek]
                if {[lindex $a 0] eq "punct" && [lindex $a 1] eq ")"} { take punct ); break }
                if {[lindex $a 0] ni {word str}} { error "liberty line [lindex $a 2]: bad argument '[lindex $a 1]' of $name" }
                take [lindex $a 0]
                lappend args [lindex $a 1]
                set a [peek]
                if {[lindex $a 0] eq "punct" && [lindex $a 1] eq ","} { take punct ,; continue }
                if {[lindex $a 0] eq "punct" && [lindex $a 1] eq ")"} continue
                error "liberty line [lindex $a 2]: expected ',' or ')' in $name, found '[lindex $a 1]'"
            }
            set a [peek]
            if {[lindex $a 0] eq "punct" && [lindex $a 1] eq "\{"} {
                take punct \{
                set body [statements 0]
                take punct \}
                lappend out [list group $name $args $body $line]
            } else {
                take punct \;
                lappend out [list cattr $name $args $line]
            }
        } elseif {[lindex $nx 0] eq "eof"} {
            error "liberty line $line: unexpected end of file after $name"
        } else {
            error "liberty line [lindex $nx 2]: expected ':' or '(' after $name, found '[lindex $nx 1]'"
        }
    }
}

proc ::eflab::libread::read {file} {
    if {![file exists $file]} { error "missing Liberty file $file" }
    set h [open $file]; set s [::read $h]; close $h
    if {[catch {parse $s} r]} { error "[file tail $file]: $r" }
    return $r
}

# A finite number or error.
proc ::eflab::libread::num {s what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]} { error "non-numeric value '$s' for $what" }
    expr {double($s)}
}

# Numbers of a Liberty list string "1, 2, 3".
proc ::eflab::libread::numlist {s what} {
    set r {}
    foreach x [split $s ,] {
        set x [string trim $x]
        lappend r [num $x $what]
    }
    return $r
}

# The key of a group under its parent: TYPE(NAME), with unnamed groups told apart by their
# related_pin (timing, internal_power) or when (leakage_power).
proc ::eflab::libread::gkey {g} {
    lassign $g kind type args body
    set name [join $args ,]
    if {$name eq ""} {
        foreach s $body {
            if {[lindex $s 0] eq "attr" && [lindex $s 1] in {related_pin when}} { set name [lindex $s 2] }
        }
    }
    return "$type\($name\)"
}

# Flatten a group: dict path -> {kind value line} with kind num (a number) or text.  Lists in
# index_N and values are numbered [i] / [i,j] (from 1).
proc ::eflab::libread::flatten {g {prefix ""}} {
    set out [dict create]
    lassign $g kind type args body
    set seen [dict create]
    foreach s $body {
        switch -- [lindex $s 0] {
            attr {
                lassign $s k name val line
                set p $prefix$name
                if {[dict exists $out $p]} { error "liberty line $line: $p given twice" }
                if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $val]} {
                    dict set out $p [list num [expr {double($val)}] $line]
                } else {
                    dict set out $p [list text $val $line]
                }
            }
            cattr {
                lassign $s k name cargs line
                if {[regexp {^(index_[123]|values)$} $name]} {
                    set i 0
                    foreach row $cargs {
                        incr i
                        set j 0
                        foreach v [numlist $row "$prefix$name (line $line)"] {
                            incr j
                            set p [expr {[llength $cargs] == 1 ? "$prefix$name\[$j\]" : "$prefix$name\[$i,$j\]"}]
                            dict set out $p [list num $v $line]
                        }
                    }
                } else {
                    set p "$prefix$name\([join $cargs ,]\)"
                    if {[dict exists $out $p]} { error "liberty line $line: $p given twice" }
                    dict set out $p [list text [join $cargs ,] $line]
                }
            }
            group {
                set key [gkey $s]
                if {[dict exists $seen $key]} { error "liberty line [lindex $s 4]: group $prefix$key given twice" }
                dict set seen $key 1
                set out [dict merge $out [flatten $s "$prefix$key/"]]
                dict set out "$prefix$key" [list text group [lindex $s 4]]
            }
        }
    }
    return $out
}

# The library's time unit in seconds (time_unit : "1us").
proc ::eflab::libread::time_unit {lib} {
    foreach s [lindex $lib 3] {
        if {[lindex $s 0] eq "attr" && [lindex $s 1] eq "time_unit"} {
            set u [lindex $s 2]
            if {![regexp {^([0-9.]+)(ps|ns|us|ms|s)$} $u -> m p]} { error "liberty: unknown time_unit '$u'" }
            return [expr {$m * [dict get {ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0} $p]}]
        }
    }
    error "liberty: no time_unit"
}

# The cell groups of a library: dict name -> group.
proc ::eflab::libread::cells {lib} {
    set r [dict create]
    foreach s [lindex $lib 3] {
        if {[lindex $s 0] eq "group" && [lindex $s 1] eq "cell"} { dict set r [lindex $s 2 0] $s }
    }
    return $r
}

# Is a flattened path a time figure (the 0.5 ps floor applies)?
proc ::eflab::libread::is_time {path} {
    if {[regexp {/(cell_rise|cell_fall|rise_transition|fall_transition)(\([^)]*\))?/values\[} $path]} { return 1 }
    if {[regexp {(^|/)(max_transition|default_max_transition)$} $path]} { return 1 }
    if {[regexp {^lu_table_template\([^)]*\)/index_1\[} $path]} { return 1 }
    if {[regexp {^power_lut_template\([^)]*\)/index_1\[} $path]} { return 1 }
    if {[regexp {/(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power)(\([^)]*\))?/index_1\[} $path]} { return 1 }
    return 0
}

# Judge one figure: committed C against regenerated R.  Passes when |C - R| <= max(rel x |R|,
# abs) where abs applies to time figures only (in seconds, converted with TU).  Returns
# {ok excess} with excess = |C - R| / allowed.
proc ::eflab::libread::within {c r rel abs_s tu is_time} {
    set allowed [expr {$rel * abs($r)}]
    if {$is_time} { set allowed [expr {max($allowed, $abs_s / $tu)}] }
    set d [expr {abs($c - $r)}]
    if {$allowed == 0} { return [list [expr {$d == 0}] [expr {$d == 0 ? 0.0 : 1e300}]] }
    list [expr {$d <= $allowed}] [expr {$d / $allowed}]
}

# Compare the library-level figures (units, thresholds, templates, operating conditions) and
# the groups of CELLS of two Liberty files.  Returns {ok report} with report lines for each
# difference (every one is listed) and a summary line naming the worst figure.  REL and ABS_S
# default to the specification's 8.5.liberty_rel_tol and 8.5.liberty_abs_tol_s.
proc ::eflab::libread::compare {committed regenerated cells {rel ""} {abs_s ""}} {
    if {$rel eq ""} { set rel [::eflab::spec 8.5.liberty_rel_tol] }
    if {$abs_s eq ""} { set abs_s [::eflab::spec 8.5.liberty_abs_tol_s] }
    set lc [read $committed]
    set lr [read $regenerated]
    set tuc [time_unit $lc]
    set tur [time_unit $lr]
    if {$tuc != $tur} { return [list 0 "time_unit differs: committed [expr {$tuc}] s, regenerated [expr {$tur}] s"] }
    # library level: everything outside cell groups
    set fc [dict create]; set fr [dict create]
    foreach {lib var} [list $lc fc $lr fr] {
        set top [list group library {} [lsearch -all -inline -not -regexp [lindex $lib 3] {^group cell }]]
        set $var [flatten $top]
    }
    set cc [cells $lc]; set cr [cells $lr]
    set bad {}
    foreach cell $cells {
        if {![dict exists $cc $cell]} { lappend bad "cell $cell: missing in the committed file"; continue }
        if {![dict exists $cr $cell]} { lappend bad "cell $cell: missing in the regenerated file"; continue }
        set fc [dict merge $fc [flatten [dict get $cc $cell] "cell($cell)/"]]
        set fr [dict merge $fr [flatten [dict get $cr $cell] "cell($cell)/"]]
    }
    set n 0
    set worst 0.0; set wpath ""
    foreach p [lsort [dict keys $fr]] {
        if {![dict exists $fc $p]} { lappend bad "$p: missing in the committed file"; continue }
        lassign [dict get $fr $p] kr vr
        lassign [dict get $fc $p] kc vc lc
        if {$kr ne $kc} { lappend bad "$p: committed '$vc' (line $lc), regenerated '$vr'"; continue }
        if {$kr eq "text"} {
            if {$vr ne $vc} { lappend bad "$p: committed '$vc' (line $lc), regenerated '$vr'" }
            continue
        }
        incr n
        lassign [within $vc $vr $rel $abs_s $tur [is_time $p]] ok ex
        if {$ex > $worst || $wpath eq ""} { set worst $ex; set wpath $p }
        if {!$ok} { lappend bad "$p: committed $vc (line $lc), regenerated $vr: off by [format %.3g [expr {$vr == 0 ? 0 : 100.0 * abs($vc - $vr) / abs($vr)}]] %" }
    }
    foreach p [lsort [dict keys $fc]] {
        if {![dict exists $fr $p]} { lappend bad "$p: missing in the regenerated file" }
    }
    if {$worst == 0} {
        set sum "$n figures compared, every one equal"
    } else {
        set sum "$n figures compared; worst $wpath at [format %.3g $worst] of its allowance (1 % or 0.5 ps)"
    }
    if {$n == 0} { lappend bad "no figure compared" }
    list [expr {[llength $bad] == 0}] [join [concat $bad [list $sum]] \n]
}
