# EFLAB bench library: ngspice decks and output (see bench/lib/bench.tcl).

namespace eval ::eflab::bench {
    # The markers every deck echoes around its results (the parser reads only between them).
    variable begin eflab-meas-begin
    variable end   eflab-meas-end
    # .spiceinit of every run folder: HSPICE-compatible numbers, no model check, one thread.
    variable spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# The kit's model library (EFLAB specification, §2.3: the combined library is the only model
# source): $PDK_ROOT/<2.1.kit>/<2.3.model_library>.  PDK_ROOT unset or the file missing is an error.
proc ::eflab::bench::model_lib {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set lib [file join $::env(PDK_ROOT) [::eflab::spec 2.1.kit] [::eflab::spec 2.3.model_library]]
    if {![file readable $lib]} { error "model library $lib not found (PDK_ROOT=$::env(PDK_ROOT))" }
    return $lib
}

# A tool on PATH (looked up afresh: Tcl remembers what it found before PATH changed), or an error.
proc ::eflab::bench::need_tool {name} {
    unset -nocomplain ::auto_execs($name)
    if {[auto_execok $name] eq ""} { error "tool $name not found on PATH" }
}

# Write DIR/.spiceinit (the settings above).
proc ::eflab::bench::write_spiceinit {dir} {
    variable spiceinit
    writefile [file join $dir .spiceinit] $spiceinit
}

# The first lines of a deck, as a list.  CFG: dict of
#   title     the title line (required)
#   comments  more comment lines (optional list)
#   lib model the model library and its section (the corner's model: tt, ss, ff)
#   temp      temperature, C
#   options   the .options string (bench/lib/simopts.tcl)
#   more      further .options strings (optional list: "noinit noacct", "klu", ...)
#   include   netlist files to .include (optional list)
proc ::eflab::bench::header {cfg} {
    foreach k {title lib model temp options} {
        if {![dict exists $cfg $k]} { error "deck header: no $k" }
    }
    set l [list "* [dict get $cfg title]"]
    if {[dict exists $cfg comments]} { foreach c [dict get $cfg comments] { lappend l "* $c" } }
    lappend l ".lib [dict get $cfg lib] [dict get $cfg model]" ".temp [dict get $cfg temp]" ".options [dict get $cfg options]"
    if {[dict exists $cfg more]} { foreach o [dict get $cfg more] { if {$o ne ""} { lappend l ".options $o" } } }
    if {[dict exists $cfg include]} { foreach f [dict get $cfg include] { lappend l ".include $f" } }
    return $l
}

# Lines ngspice 45 prints in a batch run that carry no result and no fault.
proc ::eflab::bench::benign {line} {
    foreach re {
        {^\s*$}
        {^Note: Compatibility modes selected:[ a-z]*$}
        {^Circuit: \* }
        {^Reset re-loads circuit \* }
        {^option SCALE: Scale is set to [-+0-9.eE]+ for instance and model parameters$}
        {^Doing analysis at TEMP = [-0-9.]+ and TNOM = [-0-9.]+$}
        {^Using (SPARSE [0-9.]+|KLU) as Direct Linear Solver$}
        {^(\s*Reference value\s*:\s*[-+0-9.eE]+)+\s*$}
        {^No\. of Data Rows\s*:\s*[0-9]+\s*$}
        {^Note: Simulation executed from \.control section\s*$}
        {^Initial Transient Solution$}
        {^-+$}
        {^Node\s+Voltage$}
        {^----\s+-------$}
        {^\s*binary raw file\s}
        {^Note: Starting (dynamic gmin|true gmin|source) stepping$}
        {^Note: Autostop after [-+0-9.eE]+ s, all measurement conditions are fulfilled\.$}
        {^\s*Measurements for Transient Analysis\s*$}
        {^ngspice-[0-9]+ done$}
        {^\s*BSIM4v?[0-9]*: Berkeley Short Channel IGFET Model-4\s*$}
    } {
        if {[regexp $re $line]} { return 1 }
    }
    return 0
}

# A line that names a fault (error, warning, failure, a non-number, a time step too small, a
# fall-back to the transient operating point, ...): 1 or 0.
proc ::eflab::bench::fault_line {line} {
    regexp -nocase {\merror|\mwarning|fail|\mfatal|\mabort|singular|too small|no convergence|\mnan\M|\minf\M|cannot|can't|could not|not found|unknown|timestep|transient op} $line
}

# Parse the output TEXT of a deck whose results lie between the begin and end markers.
# Returns a dict name -> number (names case-folded, as ngspice prints them).
#   Before the begin marker: only benign lines and the initial-solution table ("node value").
#   Between the markers: benign lines and "name = number" lines (a measure's "targ=", "from=" or
#   "at=" tail allowed); after the end marker: benign lines only.
#   An operating-point method that failed ("Warning: Dynamic gmin stepping failed", true gmin,
#   source) is accepted only when a later one completes before any result and before the end
#   marker; the transient-op fall-back counts as one only with -tranop accept.
#   Errors on: any other fault line, an unparsed line, a non-numeric value, a name printed twice,
#   a missing marker, and a name of EXPECT not printed.
# Options:
#   -failed error|mark   a measure ngspice reports as failed ("Error: measure ..." and
#                        "meas ... failed!") is a fault (error, the default), or is returned as
#                        the word "failed" for the caller to judge (mark; a later measure that uses
#                        it through $&name may then report "no such variable", accepted for a
#                        failed one only).  With mark, a name of EXPECT that failed counts as
#                        printed.
#   -tranop refuse|accept  ngspice's fall-back to a transient operating point after every
#                        op-point method failed: a fault (refuse, the default: the toolchain notes
#                        saw it report an unsettled level at the slow corner) or a completed method
#                        (accept, the kit comparison's choice, whose figures are checked apart).
proc ::eflab::bench::parse {text expect args} {
    variable begin; variable end
    set o [dict create -failed error -tranop refuse]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "parse: unknown option $k" }
        dict set o $k $v
    }
    if {[dict get $o -failed] ni {error mark}} { error "parse: -failed must be error or mark" }
    if {[dict get $o -tranop] ni {refuse accept}} { error "parse: -tranop must be refuse or accept" }
    set mark [expr {[dict get $o -failed] eq "mark"}]
    set tranop [expr {[dict get $o -tranop] eq "accept"}]
    set out [dict create]
    set state pre
    set n 0
    set pending ""
    set rhs 0
    # ngspice ends its progress lines with a carriage return only.
    foreach line [split [string map {\r \n} $text] \n] {
        incr n
        if {$state eq "post"} {
            if {[benign $line]} continue
            error "ngspice output line $n after the end marker: $line"
        }
        if {[regexp {^Warning: (Dynamic gmin|True gmin|Source|source) stepping failed$} $line]} {
            set pending "line $n: $line"; continue
        }
        if {[regexp {^Note: (Dynamic gmin|True gmin|Source|source) stepping completed$} $line]} {
            set pending ""; continue
        }
        if {$tranop && $line eq "Note: Transient op started"} continue
        if {$tranop && $line eq "Note: Transient op finished successfully"} {
            if {$pending eq ""} { error "ngspice output line $n: transient op without a stepping failure" }
            set pending ""; continue
        }
        if {$line eq $begin} {
            if {$state ne "pre"} { error "ngspice output line $n: a second begin marker" }
            if {$pending ne ""} { error "ngspice reported a fault at $pending (no later method completed)" }
            set state meas; continue
        }
        if {$line eq $end} {
            if {$state ne "meas"} { error "ngspice output line $n: end marker without begin marker" }
            if {$pending ne ""} { error "ngspice reported a fault at $pending (no later method completed)" }
            set state post; continue
        }
        if {$mark} {
            if {[regexp {^Error: measure\s+(\S+)\s} $line -> name]} {
                dict set out [string tolower $name] failed; continue
            }
            if {[regexp {^\s*\.?meas\s+\S+\s+(\S+)\s.*\sfailed!\s*$} $line -> name]} {
                dict set out [string tolower $name] failed; continue
            }
            if {[regexp {^Error: &(\w+): no such variable\.$} $line -> name]} {
                set name [string tolower $name]
                if {!([dict exists $out $name] && [dict get $out $name] eq "failed")} {
                    error "ngspice output line $n: $line (measure $name did not fail)"
                }
                set rhs 1; continue
            }
            if {$line eq {Error: RHS "" invalid} && $rhs} { set rhs 0; continue }
        }
        if {[fault_line $line]} { error "ngspice reported a fault at line $n: [string trim $line]" }
        if {[benign $line]} continue
        if {$state eq "pre"} {
            if {[regexp {^[A-Za-z0-9_.#:\[\]]+\s+[-+0-9.eE]+$} $line]} continue
            if {[regexp {^\s*\w+\s*=\s*\S} $line]} { error "ngspice output line $n: a value before the begin marker: $line" }
            error "unparsed ngspice output line $n: $line"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)(\s+(targ|from|at)=.*)?$} $line -> name val]} {
            if {$pending ne ""} { error "ngspice reported a fault at $pending (no later method completed)" }
            set name [string tolower $name]
            if {[dict exists $out $name]} {
                if {[dict get $out $name] eq "failed"} continue
                error "ngspice output line $n: $name printed twice"
            }
            dict set out $name [number $val "$name (ngspice output line $n)"]
            continue
        }
        error "unparsed ngspice output line $n: $line"
    }
    if {$state eq "pre"} { error "ngspice output has no begin marker (deck not run?)" }
    if {$state eq "meas"} { error "ngspice output has no end marker (run cut short?)" }
    foreach e $expect {
        if {![dict exists $out [string tolower $e]]} { error "ngspice printed no value for $e" }
    }
    return $out
}

# The number NAME of a parsed result RES (names are case-folded); a missing or failed value is an
# error.
proc ::eflab::bench::getv {res name} {
    set n [string tolower $name]
    if {![dict exists $res $n]} { error "no ngspice value $name" }
    set v [dict get $res $n]
    if {$v eq "failed"} { error "measure $name failed" }
    return $v
}
