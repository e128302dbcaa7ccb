# EFLAB bench library: numbers (see bench/lib/bench.tcl).

# A plain finite decimal number as ngspice or a Liberty file prints it; anything else (nan, inf,
# "failed", a unit suffix, garbage, empty) is refused.
proc ::eflab::bench::is_number {s} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s
}

# The value of S as a double; an error naming WHAT when S is not a number or not finite.
proc ::eflab::bench::number {s what} {
    if {![is_number $s]} { error "non-numeric value '$s' for $what" }
    set v [expr {double($s)}]
    if {$v != $v || abs($v) > 1e300} { error "non-finite value '$s' for $what" }
    return $v
}

# The greatest and the least value of a list (never its last or first element); an empty list is
# an error.
proc ::eflab::bench::maxof {l} {
    if {![llength $l]} { error "maxof: empty list" }
    set m [lindex $l 0]
    foreach v $l { if {$v > $m} { set m $v } }
    return $m
}
proc ::eflab::bench::minof {l} {
    if {![llength $l]} { error "minof: empty list" }
    set m [lindex $l 0]
    foreach v $l { if {$v < $m} { set m $v } }
    return $m
}
