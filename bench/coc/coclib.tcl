# CoC bench library: device types, specification values, deck writers, the parser of ngspice's
# `show` tables, CoC arithmetic and table I/O shared by the single-device bench (coc.tcl), the
# stack bench (stack.tcl) and the ring bench (ring.tcl).  The number reader, the deck header, the
# benign-line filter and fault words, the model library and the ngspice job runner are the bench
# library's (bench/lib/bench.tcl), shared with the characteriser, the function bench, the kit
# comparison and the block simulation.  Method: EFLAB specification, §5.1-§5.3;
# "Sub-threshold channel-length optimisation thesis (Current-over-Capacitance method)", §5.1.
#
# Every proc that finds a problem raises a Tcl error whose message names it; callers turn that
# into a non-zero exit.  Nothing here writes a result file except coc::write_tsv, which writes a
# temporary file and renames it only when the whole table is in hand.

namespace eval ::coc {
    variable libdir [file dirname [file normalize [info script]]]
    variable root   [file dirname [file dirname $libdir]]

    # Device types the bench knows: polarity and a short code used in instance names (ngspice's
    # `show` cuts device names at 21 characters, so instance names stay short).  The kit names
    # the device inside each subcircuit M<type> (combined models, libs.tech/combined).
    variable types [dict create \
        sky130_fd_pr__nfet_01v8     {pol n code n18} \
        sky130_fd_pr__nfet_01v8_lvt {pol n code nlv} \
        sky130_fd_pr__pfet_01v8     {pol p code p18} \
        sky130_fd_pr__pfet_01v8_lvt {pol p code plv} \
        sky130_fd_pr__pfet_01v8_hvt {pol p code phv}]

    # Op-point parameters read per instance (BSIM4 names in ngspice).  Cgg of §5.1 (intrinsic plus
    # overlap) is cgg + cgso + cgdo + cgbo: BSIM4's cgg alone leaves the overlaps out (the AC check
    # of coc.tcl compares the sum with the AC gate capacitance).  Cdb is capbd (drain junction,
    # with AD/PD set).
    variable params {id cgg cgso cgdo cgbo capbd}
    # The stack bench also shows the junction currents, for the KCL check of the series middle node.
    variable stack_params {id cgg cgso cgdo cgbo capbd ibd ibs}

    # Table columns of coc.tsv (single devices) and stack.tsv (stacks).
    variable columns {type w_um vdd_v corner l_coc_um l_imax_um band_lo_um band_hi_um coc_best_A_per_F i_at_lcoc_A l_draw_min_um l_coc_drawn_um coc_drawn_frac seconds}
    variable stack_columns {type config w_um vdd_v corner l_coc_um l_imax_um band_lo_um band_hi_um coc_best_A_per_F i_at_lcoc_A l_single_coc_um seconds}

    # Drawn drain/source region length (um) used for AD/PD/AS/PS: a contacted diffusion end of the
    # template (0.06 enclosure + 0.17 licon + 0.075 licon-to-gate = 0.305 um).
    variable diff_len_um 0.305

    # The project's bench settings (the specification's values are read by coc::spec):
    #   widths_nm   the width sweep (§5.2: at least eight widths from the minimum to 2.0 um); the
    #               kit's minimum W and each W a cell uses are added by coc::widths
    #   options     simulator options: gmin 1e-18 S (§4.4: at most 1e-15), abstol 1e-17 A, checked
    #               against the smallest current of each figure by coc::check_sweep_abstol (§4.4:
    #               at most 1/100 of it); rshunt 1e17 ohm (1e-17 S from every node to ground, at
    #               most 2e-18 A at 0.2 V): without it the op of the pfet_01v8 series stacks at the
    #               slow corner failed Newton, gmin and source stepping and fell back to ngspice's
    #               transient op at 335 of 371 L values, which the parser refuses (see
    #               coc::check_stderr); one thread per run (.spiceinit)
    #   ring_options  the ring transients (bench/coc/ring.tcl): reltol 1e-3; the ring bench re-runs
    #               points with reltol 1e-4 (ten-fold tighter, §4.4) and reports the change
    #   solver      KLU (same values as Sparse 1.3 to the digits printed, measured in the spine run)
    #   ac_rel      tolerance of the AC gate-capacitance check
    variable settings [dict create \
        widths_nm {420 440 600 840 1000 1260 1500 2000} \
        options "gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear rshunt=1e17" \
        abstol 1e-17 \
        ring_options "gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-3 vntol=1e-7 method=gear rshunt=1e17" \
        solver klu \
        ac_rel 1e-3]
}

# ---------------------------------------------------------------- specification and kit

# The bench library: its number reader is used here under its own names (imported, not copied).
source [file join [file dirname [file dirname [file normalize [info script]]]] lib bench.tcl]
namespace eval ::eflab::bench { namespace export is_number number }
namespace eval ::coc { namespace import ::eflab::bench::is_number ::eflab::bench::number }

# A value of the EFLAB specification (template/spec.tcl).
proc ::coc::spec {key} { ::eflab::spec $key }

# The type's record; an unknown type is an error naming it.
proc ::coc::type {t} {
    variable types
    if {![dict exists $types $t]} { error "unknown device type '$t' (the bench knows: [join [dict keys $types] {, }])" }
    dict get $types $t
}
proc ::coc::pol {t}  { dict get [type $t] pol }
proc ::coc::code {t} { dict get [type $t] code }

# Minimum L of a type in nm (EFLAB specification §2.2, 2.2.min_l_um).
proc ::coc::lmin_nm {t} {
    type $t
    set m [spec 2.2.min_l_um]
    if {![dict exists $m $t]} { error "the specification (2.2.min_l_um) has no minimum L for $t" }
    expr {round([dict get $m $t] * 1000)}
}

# The shortest gate a cell may draw (§3.3 revision 2): the type's minimum L plus the gate-length
# margin of 3.3.gate_length_margin_um (0 in revision 2).
proc ::coc::draw_min_nm {t} {
    expr {[lmin_nm $t] + round([spec 3.3.gate_length_margin_um] * 1000)}
}

# The kit's minimum W and the relaxed (drawable) minimum W, in nm, from the relaxed-rule table
# (difftap.2, whose kit value a test reads from the kit's own rule sources).
proc ::coc::rules_loaded {} {
    variable root
    if {[info commands ::eflab::rules::get] eq ""} {
        namespace eval ::eflab {}
        uplevel #0 [list source [file join $root template rules.tcl]]
    }
}
proc ::coc::wmin_kit_nm {} {
    rules_loaded
    expr {round([dict get [::eflab::rules::get difftap.2] kit] * 1000)}
}
proc ::coc::wmin_draw_nm {} {
    rules_loaded
    expr {round([dict get [::eflab::rules::get difftap.2] relaxed] * 1000)}
}

# The model library (§2.3: the combined library is the only model source): the bench library's.
proc ::coc::model_lib {} { ::eflab::bench::model_lib }

# Corner name (typical|slow|fast) -> {model corner, temperature} (§4.2).
proc ::coc::corner {name} {
    set c [spec 4.2.corners]
    if {![dict exists $c $name]} { error "unknown corner '$name' (the specification has: [join [dict keys $c] {, }])" }
    dict get $c $name
}

# Transistors (type, W in nm) of the cells' hand-written schematics, from template/cells.tcl.
# Lines "X... d g s b TYPE w=.. l=.." (a '+' continuation is joined).  Returns a sorted list of
# {type w_nm}.
proc ::coc::cell_widths {} {
    variable root
    if {[info commands ::eflab::cells::names] eq ""} {
        namespace eval ::eflab {}
        uplevel #0 [list source [file join $root template cells.tcl]]
    }
    set out {}
    foreach c [::eflab::cells::names] {
        set sch [::eflab::cells::get $c schematic]
        if {$sch eq ""} continue
        set f [file join $root $sch]
        if {![file readable $f]} { error "schematic $f of $c not found" }
        set h [open $f]; set s [read $h]; close $h
        foreach line [split [string map {"\n+" " "} $s] \n] {
            if {![regexp -nocase {^\s*[xm]\S+\s+(.*)$} $line -> rest]} continue
            if {![regexp {(sky130_fd_pr__[a-z0-9_]+)} $rest -> t]} continue
            if {![regexp {(?:^|\s)w=([0-9.]+)(?:\s|$)} $rest -> w]} { error "$f: device without w=: $line" }
            lappend out [list $t [expr {round($w * 1000)}]]
        }
    }
    lsort -unique $out
}

# Widths (nm) swept for type T: the settings' sweep, the kit's minimum W, the drawable minimum W
# and each W a cell uses for that type.  Errors on a width below the kit's minimum.
proc ::coc::widths {t {extra {}}} {
    variable settings
    set ws [dict get $settings widths_nm]
    lappend ws [wmin_kit_nm] [wmin_draw_nm]
    foreach tw [concat [cell_widths] $extra] {
        lassign $tw ct cw
        if {$ct eq $t} { lappend ws $cw }
    }
    set ws [lsort -integer -unique $ws]
    foreach w $ws {
        if {$w < [wmin_kit_nm]} { error "width [um $w] um of $t is below the kit's minimum W [um [wmin_kit_nm]] um" }
    }
    return $ws
}

# Command-line options "-name value" of a bench script: ARGV against DEFAULTS (a dict of the
# allowed names without the dash, with their default values).  An unknown option or one without a
# value is an error naming USAGE.  Returns DEFAULTS with the given values.
proc ::coc::options {argv defaults usage} {
    set o $defaults
    set args $argv
    while {[llength $args]} {
        set args [lassign $args a]
        if {![string match -* $a] || ![dict exists $defaults [string range $a 1 end]]} { error "unknown argument '$a' (usage: $usage)" }
        if {![llength $args]} { error "$a needs a value (usage: $usage)" }
        set args [lassign $args v]
        dict set o [string range $a 1 end] $v
    }
    return $o
}

# ---------------------------------------------------------------- numbers and grid

# (coc::is_number and coc::number: the bench library's, imported above.)

# L grid in integer nanometres, lmin..lmax inclusive, step nm.
proc ::coc::lgrid_nm {lmin_nm lmax_nm step_nm} {
    if {$step_nm <= 0 || $lmax_nm < $lmin_nm} { error "bad L grid $lmin_nm..$lmax_nm step $step_nm" }
    if {($lmax_nm - $lmin_nm) % $step_nm != 0} { error "L grid end $lmax_nm not on the $step_nm nm grid from $lmin_nm" }
    set out {}
    for {set l $lmin_nm} {$l <= $lmax_nm} {incr l $step_nm} { lappend out $l }
    return $out
}

# The §5.1 L grid of type T: its minimum L to 5.1.l_max_um on the 5.1.l_grid_um grid.
proc ::coc::type_lgrid {t} {
    lgrid_nm [lmin_nm $t] [expr {round([spec 5.1.l_max_um] * 1000)}] [expr {round([spec 5.1.l_grid_um] * 1000)}]
}

proc ::coc::um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }

# AD (um^2) and PD (um) of one drain or source of width W nm, drawn as the template draws it.
proc ::coc::adpd {w_nm} {
    variable diff_len_um
    set w [expr {$w_nm / 1000.0}]
    list [format %.6g [expr {$w * $diff_len_um}]] [format %.6g [expr {2.0 * ($w + $diff_len_um)}]]
}

# ---------------------------------------------------------------- sweep decks

# The first lines of every bench deck (the bench library's header): title, model library section,
# temperature, options and, when cfg has a non-empty solver, the solver option.  cfg: title lib
# corner temp options ?solver?.
proc ::coc::deck_header {cfg} {
    ::eflab::bench::header [dict create title [dict get $cfg title] lib [dict get $cfg lib] model [dict get $cfg corner] \
        temp [dict get $cfg temp] options [dict get $cfg options] \
        more [list [expr {[dict exists $cfg solver] ? [dict get $cfg solver] : ""}]]]
}

# Instance name: x<code><tag><W nm, 4 digits><bias>, e.g. xn18w0420a.  TAG names the role.
proc ::coc::inst {t w_nm tag bias} { format "x%s%s%04d%s" [code $t] $tag $w_nm $bias }

# Node connections (d g s b) of a single device at bias point a (|Vgs| = VDD/2, |Vds| = VDD) or b
# (|Vgs| = VDD, |Vds| = VDD/2), §5.1; PMOS mirrored (source and bulk at VDD).
proc ::coc::single_nodes {t bias} {
    set c [dict create n,a {vdd vh 0 0} n,b {vh vdd 0 0} p,a {0 vh vdd vdd} p,b {vh 0 vdd vdd}]
    dict get $c [pol $t],$bias
}

# Probes of the single-device bench: one per (type, W), two instances (bias a and b).
# A probe: dict kind single type T w_nm W insts {role {a NAME b NAME}} lines {instance lines}.
proc ::coc::single_probe {t w_nm} {
    lassign [adpd $w_nm] ad pd
    set lines {}
    set insts [dict create]
    foreach b {a b} {
        set n [inst $t $w_nm w $b]
        dict set insts sw $b $n
        lappend lines "$n [single_nodes $t $b] $t w=[um $w_nm] l={max(lsw,[um [lmin_nm $t]])} ad=$ad as=$ad pd=$pd ps=$pd"
    }
    dict create kind single type $t w_nm $w_nm insts $insts lines $lines
}

# Probes of the stack bench (§5.3): two devices of type T and width W at the same L.
#   sb  series, the bottom (rail-side) device switching, the top (output-side) held on
#   st  series, the top device switching, the bottom held on
#   pp  parallel, one device switching, the other held off
# Output node: the drain of the top device (series) or of both devices (parallel), at VDD (bias a)
# or VDD/2 (bias b), as the single device's drain; the switching gate at VDD/2 (a) or VDD (b).
# PMOS mirrored.  The series middle node is left to the DC solution.
proc ::coc::stack_probe {t w_nm kind} {
    lassign [adpd $w_nm] ad pd
    set p [pol $t]
    # rail, on level, off level, (gate, out) per bias
    if {$p eq "n"} {
        set rail 0; set on vdd; set off 0
        set bias [dict create a {vh vdd} b {vdd vh}]
    } else {
        set rail vdd; set on 0; set off vdd
        set bias [dict create a {vh 0} b {0 vh}]
    }
    set l "l={max(lsw,[um [lmin_nm $t]])} ad=$ad as=$ad pd=$pd ps=$pd"
    set lines {}
    set insts [dict create]
    foreach b {a b} {
        lassign [dict get $bias $b] g out
        set mid "m[code $t]${kind}${b}"
        switch -- $kind {
            sb { set devs [list top [list $out $on $mid $rail] bot [list $mid $g $rail $rail]]; set sw bot }
            st { set devs [list top [list $out $g $mid $rail] bot [list $mid $on $rail $rail]]; set sw top }
            pp { set devs [list sw [list $out $g $rail $rail] off [list $out $off $rail $rail]]; set sw sw }
            default { error "unknown stack kind '$kind' (sb, st, pp)" }
        }
        foreach {role nodes} $devs {
            set n [inst $t $w_nm "${kind}[string index $role 0]" $b]
            dict set insts $role $b $n
            lappend lines "$n $nodes $t w=[um $w_nm] $l"
        }
    }
    dict create kind $kind type $t w_nm $w_nm insts $insts lines $lines
}

# The sweep deck: every probe's instances at L = {lsw} (each type clamped at its own minimum L),
# one `alterparam lsw` + `reset` per L value, and at each L one `op` per supply (sources vdd and
# vh altered) followed by `show m` of the parameters.  Markers: "coc-l <L>" and "coc-v <V>".
# cfg: dict lib corner temp options solver supplies (V list) probes title ?params? (the op-point
# parameters shown; default coc::params).
# Returns {deck expect} where expect is a dict "L_nm|V" -> list of instance names whose values
# that context must hold (instances of a type are expected only at L >= its minimum L).
proc ::coc::sweep_deck {cfg} {
    set params [expr {[dict exists $cfg params] ? [dict get $cfg params] : $::coc::params}]
    set supplies [dict get $cfg supplies]
    if {![llength $supplies]} { error "sweep deck: no supply" }
    set probes [dict get $cfg probes]
    if {![llength $probes]} { error "sweep deck: empty sweep (no device)" }
    set lines [deck_header $cfg]
    set v0 [lindex $supplies 0]
    lappend lines ".param lsw=0.15"
    lappend lines "vdd vdd 0 $v0"
    lappend lines "vhalf vh 0 [expr {$v0 / 2.0}]"
    # L values of every type, and the instances of each type
    set lall {}
    set bytype [dict create]
    foreach p $probes {
        set t [dict get $p type]
        lappend lines {*}[dict get $p lines]
        dict for {role ab} [dict get $p insts] { dict lappend bytype $t {*}[dict values $ab] }
        lappend lall {*}[type_lgrid $t]
    }
    set lall [lsort -integer -unique $lall]
    # Segments of consecutive L values with the same set of active types.
    set segs {}
    set cur {}; set curact {}
    foreach l $lall {
        set act {}
        dict for {t names} $bytype { if {$l >= [lmin_nm $t]} { lappend act $t } }
        if {$act ne $curact && [llength $cur]} { lappend segs [list $cur $curact]; set cur {} }
        set curact $act
        lappend cur $l
    }
    if {[llength $cur]} { lappend segs [list $cur $curact] }
    set expect [dict create]
    lappend lines ".control"
    lappend lines "set numdgt=10"
    foreach seg $segs {
        lassign $seg ls act
        set names {}
        foreach t $act { lappend names {*}[dict get $bytype $t] }
        foreach l $ls { foreach v $supplies { dict set expect "$l|[format %.2f $v]" $names } }
        lappend lines "foreach lv [join [lmap l $ls { um $l }] { }]"
        lappend lines " alterparam lsw=\$lv"
        lappend lines " reset"
        lappend lines " echo coc-l \$lv"
        foreach v $supplies {
            lappend lines " alter vdd dc=$v"
            lappend lines " alter vhalf dc=[expr {$v / 2.0}]"
            lappend lines " op"
            lappend lines " echo coc-v [format %.2f $v]"
            lappend lines " show m : [join $params { }]"
        }
        lappend lines "end"
    }
    lappend lines "echo coc-end-of-output"
    lappend lines ".endc"
    lappend lines ".end"
    list "[join $lines \n]\n" $expect
}

# ---------------------------------------------------------------- parser

# Lines of a sweep run that carry no result and no fault: the bench library's benign lines and the
# repair deck's printed roots (vroot<k> = value).
proc ::coc::benign_line {line} {
    if {[::eflab::bench::benign $line]} { return 1 }
    regexp {^vroot[0-9]+c?\s+=\s+[-+]?[0-9.]+([eE][-+]?[0-9]+)?\s*$} $line
}

# Words that mark a fault in any ngspice output line: the bench library's.
proc ::coc::fault_line {line} { ::eflab::bench::fault_line $line }

# Walk ngspice output TEXT line by line (carriage returns count as line ends): BODY runs in the
# caller's frame with the caller's variables `line` and `n` (the line number) set, for each line
# before the end marker "coc-end-of-output"; when FAULTS is 1 a line with a fault word is an error
# before BODY sees it.  Lines after the marker must be benign; a missing marker is an error.  BODY
# may use `continue`.
proc ::coc::each_line {text body {faults 1}} {
    upvar 1 line line n n
    set seen_end 0
    set n 0
    foreach line [split [string map [list \r \n] $text] \n] {
        incr n
        if {$seen_end} {
            if {![benign_line $line]} { error "ngspice output line $n after the end marker: $line" }
            continue
        }
        if {$line eq "coc-end-of-output"} { set seen_end 1; continue }
        if {$faults && [fault_line $line]} { error "ngspice reported a fault at line $n: $line" }
        set code [catch {uplevel 1 $body} res opts]
        if {$code == 1} { return -options $opts $res }
        if {$code == 3} { error "each_line: break is not allowed in the body" }
    }
    if {!$seen_end} { error "ngspice output is truncated: end marker 'coc-end-of-output' missing" }
}

# Parse the `show` output of a sweep run.  Returns a dict "L_nm|V|instance" -> dict param ->
# value.  Errors on: a fault word in any line, a line that is neither benign, a marker nor part
# of a `show` table, a non-numeric value, a table whose rows do not match its device row, a
# repeated context or device, a value outside a context, the end marker missing, and (when EXPECT
# is given, as from sweep_deck) an expected context or instance parameter not printed.  PARAMS: the
# parameters the deck shows (default coc::params).
proc ::coc::parse_show {text {expect {}} {params {}}} {
    if {![llength $params]} { set params $::coc::params }
    set out [dict create]
    set seen [dict create]
    set ctxl ""; set ctxv ""
    set cols {}
    each_line $text {
        if {[regexp {^coc-l ([0-9.]+)$} $line -> l]} {
            set ctxl [expr {round([number $l "L marker (line $n)"] * 1000)}]; set ctxv ""; set cols {}
            continue
        }
        if {[regexp {^coc-v ([0-9.]+)$} $line -> v]} {
            if {$ctxl eq ""} { error "ngspice output line $n: supply marker before any L marker" }
            set ctxv [format %.2f [number $v "supply marker (line $n)"]]
            set key "$ctxl|$ctxv"
            if {[dict exists $seen $key]} { error "ngspice output line $n: L [um $ctxl] um at $ctxv V printed twice" }
            dict set seen $key 1
            set cols {}
            continue
        }
        if {[benign_line $line]} { set cols {}; continue }
        if {[regexp {^\s+device\s+(.*)$} $line -> rest]} {
            if {$ctxv eq ""} { error "ngspice output line $n: device table outside an L/supply context" }
            set cols {}
            foreach tok $rest {
                if {![regexp {^m\.(x[a-z0-9]+)\.} $tok -> name]} { error "ngspice output line $n: unparsed device name '$tok'" }
                if {[dict exists $out "$ctxl|$ctxv|$name"]} { error "ngspice output line $n: $name printed twice at L [um $ctxl] um, $ctxv V" }
                lappend cols $name
            }
            continue
        }
        if {[regexp {^\s+model\s+(.*)$} $line -> rest]} {
            if {![llength $cols] || [llength $rest] != [llength $cols]} { error "ngspice output line $n: model row does not match its device row" }
            continue
        }
        if {[regexp {^\s+([a-z0-9]+)\s+(.*)$} $line -> p rest] && $p in $params} {
            if {![llength $cols]} { error "ngspice output line $n: parameter row '$p' without a device row" }
            if {[llength $rest] != [llength $cols]} { error "ngspice output line $n: $p row has [llength $rest] values for [llength $cols] devices" }
            foreach name $cols v $rest {
                set k "$ctxl|$ctxv|$name"
                if {[dict exists $out $k $p]} { error "ngspice output line $n: $p of $name printed twice" }
                dict set out $k $p [number $v "$p of $name at L [um $ctxl] um, $ctxv V (line $n)"]
            }
            continue
        }
        error "unparsed ngspice output line $n: $line"
    }
    set nmiss 0; set first ""
    dict for {ctx names} $expect {
        if {![dict exists $seen $ctx]} {
            incr nmiss
            if {$first eq ""} { set first "context L [um [lindex [split $ctx |] 0]] um, [lindex [split $ctx |] 1] V" }
            continue
        }
        foreach nm $names {
            foreach p $params {
                if {![dict exists $out "$ctx|$nm" $p]} {
                    incr nmiss
                    if {$first eq ""} { set first "$p of $nm at L [um [lindex [split $ctx |] 0]] um, [lindex [split $ctx |] 1] V" }
                }
            }
        }
    }
    if {$nmiss} { error "ngspice output lacks $nmiss expected value(s), first: $first" }
    return $out
}

# The error-stream lines of an op that failed Newton, gmin and source stepping and was solved by
# ngspice's transient-op fall-back (allowed where a KCL check judges the solution, stack.tcl).
variable ::coc::op_fallback_lines {
    {^Warning: Dynamic gmin stepping failed$} {^Note: Starting true gmin stepping$} {^Warning: True gmin stepping failed$}
    {^Note: True gmin stepping completed$} {^Note: Starting source stepping$} {^Warning: source stepping failed$}
    {^Note: Source stepping completed$} {^Note: Transient op started$} {^Note: Transient op finished successfully$}
}

# ngspice's standard error stream of a run (kept apart from the output, which it would otherwise
# cut in mid-line).  Every non-blank line must match one of ALLOWED (regular expressions); the
# default allows the notes of a dynamic gmin stepping that completed.  Anything else (an error, a
# warning, a failed stepping, a fall-back to the transient op) is an error naming the line.
# Returns the number of lines matched by each pattern, as a dict.
proc ::coc::check_stderr {text {allowed {}}} {
    set pats [concat {{^Note: Starting dynamic gmin stepping$} {^Note: Dynamic gmin stepping completed$}} $allowed]
    set count [dict create]
    foreach p $pats { dict set count $p 0 }
    set n 0
    foreach line [split [string map [list \r \n] $text] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set hit ""
        foreach p $pats { if {[regexp $p $line]} { set hit $p; break } }
        if {$hit eq ""} { error "ngspice error stream line $n: $line" }
        dict incr count $hit
    }
    return $count
}

proc ::coc::readfile {file} {
    if {![file readable $file]} { error "file $file missing or unreadable" }
    set h [open $file]; set s [read $h]; close $h
    return $s
}

# ---------------------------------------------------------------- CoC arithmetic

# Index of the largest value in YS (the first one on an exact tie, i.e. the shortest L).
proc ::coc::argmax {ys} {
    if {![llength $ys]} { error "argmax of an empty list" }
    set best 0
    set bv [number [lindex $ys 0] "argmax input 0"]
    for {set i 1} {$i < [llength $ys]} {incr i} {
        set v [number [lindex $ys $i] "argmax input $i"]
        if {$v > $bv} { set bv $v; set best $i }
    }
    return $best
}

# The run of consecutive grid points around the argmax with y >= (1 - FRAC) * max.
# Returns {ibest ilo ihi nout}: nout counts points within the band outside the run.
proc ::coc::band {ys frac} {
    set ib [argmax $ys]
    set ymax [lindex $ys $ib]
    if {$ymax <= 0} { error "band: largest value $ymax is not positive" }
    set thr [expr {(1.0 - $frac) * $ymax}]
    set lo $ib
    while {$lo > 0 && [lindex $ys [expr {$lo-1}]] >= $thr} { incr lo -1 }
    set hi $ib
    set n [llength $ys]
    while {$hi < $n-1 && [lindex $ys [expr {$hi+1}]] >= $thr} { incr hi }
    set nout 0
    for {set i 0} {$i < $n} {incr i} {
        if {($i < $lo || $i > $hi) && [lindex $ys $i] >= $thr} { incr nout }
    }
    return [list $ib $lo $hi $nout]
}

# Sum of the gate capacitance parameters of one instance's values (Cgg of §5.1).
proc ::coc::cgg_of {g} {
    expr {[dict get $g cgg] + [dict get $g cgso] + [dict get $g cgdo] + [dict get $g cgbo]}
}

# Per-L rows of one probe at supply V: list of dicts l_nm ia ib i cgga cggb cgg cdba cdbb cdb coc.
#   single  I = |id|, Cgg of the device, Cdb = its capbd
#   sb/st   I = |id| of the top device (the stack current), Cgg of the switching device,
#           Cdb = capbd of the top device (the output drain)
#   pp      I = |id| of both devices, Cgg of the switching device, Cdb = capbd of both
# The parsed values of PROBE's instances at bias point B, L_NM and supply VK (formatted %.2f): a
# dict role -> parameter dict.  A missing instance is an error naming it.
proc ::coc::probe_values {vals probe l_nm vk b} {
    set g [dict create]
    dict for {role ab} [dict get $probe insts] {
        set k "$l_nm|$vk|[dict get $ab $b]"
        if {![dict exists $vals $k]} { error "missing values of [dict get $ab $b] at L [um $l_nm] um, $vk V" }
        dict set g $role [dict get $vals $k]
    }
    return $g
}

proc ::coc::probe_rows {vals probe v} {
    set t [dict get $probe type]
    set vk [format %.2f $v]
    set rows {}
    foreach l_nm [type_lgrid $t] {
        set r [dict create l_nm $l_nm]
        foreach b {a b} {
            set g [probe_values $vals $probe $l_nm $vk $b]
            if {[dict get $probe kind] in {sb st}} { kcl_check $g "[dict get $probe kind] $t W=[um [dict get $probe w_nm]] L=[um $l_nm] bias $b at $vk V" }
            switch -- [dict get $probe kind] {
                single { set i [expr {abs([dict get $g sw id])}]; set cg [cgg_of [dict get $g sw]]; set cd [dict get $g sw capbd] }
                sb     { set i [expr {abs([dict get $g top id])}]; set cg [cgg_of [dict get $g bot]]; set cd [dict get $g top capbd] }
                st     { set i [expr {abs([dict get $g top id])}]; set cg [cgg_of [dict get $g top]]; set cd [dict get $g top capbd] }
                pp     { set i [expr {abs([dict get $g sw id]) + abs([dict get $g off id])}]; set cg [cgg_of [dict get $g sw]]
                         set cd [expr {[dict get $g sw capbd] + [dict get $g off capbd]}] }
                default { error "unknown probe kind [dict get $probe kind]" }
            }
            dict set r i$b $i; dict set r cgg$b $cg; dict set r cdb$b $cd
        }
        set i   [expr {([dict get $r ia]   + [dict get $r ib])   / 2.0}]
        set cgg [expr {([dict get $r cgga] + [dict get $r cggb]) / 2.0}]
        set cdb [expr {([dict get $r cdba] + [dict get $r cdbb]) / 2.0}]
        if {$cgg <= 0 || $cdb < 0 || $cgg + $cdb <= 0} {
            error "non-physical capacitance at $t W=[um [dict get $probe w_nm]] L=[um $l_nm]: Cgg=$cgg Cdb=$cdb"
        }
        if {$i <= 0} { error "zero drain current at $t W=[um [dict get $probe w_nm]] L=[um $l_nm]" }
        dict set r i $i; dict set r cgg $cgg; dict set r cdb $cdb
        dict set r coc [expr {$i / ($cgg + $cdb)}]
        lappend rows $r
    }
    return $rows
}

# KCL at the middle node of a series stack: the top device's channel current equals the bottom
# device's plus the two junction currents at the node (the top's source junction ibs and the
# bottom's drain junction ibd), within 0.1 % plus 2 x abstol (the shunt and gmin currents and the
# printed digits).  A DC solution that ngspice reached only through its transient-op fall-back is
# thereby checked as settled: an unsettled middle node carries a charging current.
proc ::coc::kcl_check {g what} {
    variable settings
    foreach k {id ibs} { if {![dict exists $g top $k]} { error "KCL check ($what): no $k of the top device (the deck must show ibd and ibs)" } }
    foreach k {id ibd} { if {![dict exists $g bot $k]} { error "KCL check ($what): no $k of the bottom device" } }
    set it [dict get $g top id]; set ib [dict get $g bot id]
    set res [expr {$it - $ib + [dict get $g top ibs] + [dict get $g bot ibd]}]
    if {abs($res) > 1e-3 * max(abs($it), abs($ib)) + 2 * [dict get $settings abstol]} {
        error [format "KCL at the series middle node (%s): top %.6g A, bottom %.6g A, junctions %.3g and %.3g A, residual %.3g A: the operating point is not settled" \
            $what $it $ib [dict get $g top ibs] [dict get $g bot ibd] $res]
    }
}

# Whether the series probe's values at L_NM and supply V fail the KCL check at either bias point.
proc ::coc::series_kcl_fails {vals probe l_nm v} {
    set vk [format %.2f $v]
    foreach b {a b} {
        if {[catch {kcl_check [probe_values $vals $probe $l_nm $vk $b] x}]} { return 1 }
    }
    return 0
}

# Summary of one sweep: dict l_coc_nm l_imax_nm band_lo_nm band_hi_nm coc_best band_nout i_at_coc
# l_drawn_nm coc_drawn_frac.  l_drawn_nm is the CoC length among the lengths a cell may draw
# (L >= DRAW_MIN_NM, EFLAB specification §3.3); coc_drawn_frac its CoC as a fraction of the best.
proc ::coc::summarise {rows frac {draw_min_nm 0}} {
    if {![llength $rows]} { error "summarise: empty sweep" }
    set cocs {}; set is {}; set ls {}
    foreach r $rows { lappend cocs [dict get $r coc]; lappend is [dict get $r i]; lappend ls [dict get $r l_nm] }
    lassign [band $cocs $frac] ib lo hi nout
    set dc {}; set dl {}
    foreach c $cocs l $ls { if {$l >= $draw_min_nm} { lappend dc $c; lappend dl $l } }
    if {![llength $dc]} { error "summarise: no swept length at or above the drawable minimum $draw_min_nm nm" }
    set id [argmax $dc]
    return [dict create \
        l_coc_nm [lindex $ls $ib] l_imax_nm [lindex $ls [argmax $is]] \
        band_lo_nm [lindex $ls $lo] band_hi_nm [lindex $ls $hi] \
        coc_best [lindex $cocs $ib] band_nout $nout i_at_coc [lindex $is $ib] \
        l_drawn_nm [lindex $dl $id] coc_drawn_frac [expr {[lindex $dc $id] / double([lindex $cocs $ib])}]]
}

# §4.4: abstol must be at most 1/100 of the smallest current a reported figure rests on.
proc ::coc::check_abstol {imin abstol what} {
    set f [spec 4.4.abstol_below_current]
    if {$abstol > $imin / $f} {
        error [format "%s: smallest current %.3g A is less than %g x abstol %.3g A (EFLAB specification §4.4)" $what $imin $f $abstol]
    }
}

# §4.4 on one sweep: the best CoC and the 2 % band rest on the currents of the points within 2 %
# of the best CoC (the band and any point of the band's level apart from it), which must each be
# at least 100 x abstol.  A point below the band's level whose current is under 100 x abstol is
# not resolved by that standard: it must stay below the band's level with abstol added to its
# current, so that no unresolved current could move the CoC length or the band.  Returns the
# smallest in-band current.
proc ::coc::check_sweep_abstol {rows sm frac abstol what} {
    set f [spec 4.4.abstol_below_current]
    set thr [expr {(1.0 - $frac) * [dict get $sm coc_best]}]
    set imin Inf
    foreach r $rows {
        set l [dict get $r l_nm]
        if {[dict get $r coc] >= $thr} {
            if {[dict get $r i] < $imin} { set imin [dict get $r i] }
        } elseif {[dict get $r i] < $f * $abstol} {
            set up [expr {([dict get $r i] + $abstol) / ([dict get $r cgg] + [dict get $r cdb])}]
            if {$up >= $thr} {
                error [format "%s: at L %s um the current %.3g A (under %g x abstol) is not resolved well enough to stay outside the band (CoC %.4g A/F with abstol added, band from %.4g A/F; EFLAB specification §4.4)" $what [um $l] [dict get $r i] $f $up $thr]
            }
        }
    }
    check_abstol $imin $abstol $what
    return $imin
}

# AC check: the AC gate capacitance must equal cgg+cgso+cgdo+cgbo within REL (relative).
proc ::coc::ac_check {sum ac rel} {
    if {$ac <= 0 || $sum <= 0} { error "AC check: non-positive capacitance (sum $sum, ac $ac)" }
    set d [expr {abs($sum - $ac) / $ac}]
    if {$d > $rel} { error [format "AC gate capacitance %.6g F differs from cgg+cgso+cgdo+cgbo %.6g F by %.3g (limit %g)" $ac $sum $d $rel] }
    return $d
}

# ---------------------------------------------------------------- the AC check deck

# One op and one single-frequency AC run on check devices (list of {type w_nm l_nm bias}) at
# supply V, each with its own gate source; prints cgg, cgso, cgdo, cgbo and the AC gate
# capacitance cac<k>.  Returns {deck expect names}.
proc ::coc::ac_deck {cfg} {
    set v [dict get $cfg vdd]
    set vh [expr {$v / 2.0}]
    set lines [deck_header $cfg]
    lappend lines "vdd vdd 0 $v"
    lappend lines "vhalf vh 0 $vh"
    set expect {}; set names {}; set prints {}; set saves {}
    set k 0
    foreach chk [dict get $cfg checks] {
        lassign $chk t w_nm l_nm b
        incr k
        set nodes [single_nodes $t $b]
        set vg [expr {[pol $t] eq "n" ? ($b eq "a" ? $vh : $v) : ($b eq "a" ? $vh : 0)}]
        lset nodes 1 gchk$k
        lassign [adpd $w_nm] ad pd
        set name [format "xk%02d%s" $k [code $t]]
        lappend lines "vgchk$k gchk$k 0 dc $vg ac 1"
        lappend lines "$name $nodes $t w=[um $w_nm] l=[um $l_nm] ad=$ad as=$ad pd=$pd ps=$pd"
        foreach p {cgg cgso cgdo cgbo} {
            set vv "@m.$name.m$t\[$p\]"
            lappend prints $vv; lappend expect $vv
        }
        lappend saves "vgchk$k#branch"
        lappend names [list $k $name $t $w_nm $l_nm $b]
        lappend expect cac$k
    }
    lappend lines ".control" "set numdgt=10" "op" "print [join $prints { }]" "echo coc-begin-ac"
    lappend lines "save [join $saves { }]" "ac lin 1 1e6 1e6"
    foreach n $names {
        set k [lindex $n 0]
        lappend lines "let cac$k = -imag(i(vgchk$k))/(2*pi*1e6)" "print cac$k"
    }
    lappend lines "echo coc-end-of-output" ".endc" ".end"
    list "[join $lines \n]\n" $expect $names
}

# Parse "name = value" lines of a print run (the AC check).  Returns a dict name -> value.
proc ::coc::parse_print {text {expect {}}} {
    set out [dict create]
    each_line $text {
        if {$line eq "coc-begin-ac" || [benign_line $line]} continue
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name val]} {
            set name [string tolower $name]
            if {[dict exists $out $name]} { error "ngspice output line $n: $name printed twice" }
            dict set out $name [number $val "$name (line $n)"]
            continue
        }
        error "unparsed ngspice output line $n: $line"
    }
    set missing {}
    foreach e $expect { if {![dict exists $out [string tolower $e]]} { lappend missing $e } }
    if {[llength $missing]} { error "ngspice output lacks [llength $missing] expected value(s), first: [lindex $missing 0]" }
    return $out
}

# ---------------------------------------------------------------- running ngspice

# Write DIR/NAME.sp and DIR/.spiceinit (the bench library's: one thread).  Returns the deck path.
proc ::coc::write_deck {dir name deck} {
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    ::eflab::bench::write_spiceinit $dir
    set f [file join $dir $name.sp]
    set h [open $f w]; puts -nonewline $h $deck; close $h
    return $f
}

# Run jobs through the bench library's job runner, at most J at once (and never more than its own
# limit); each job is {name dir deck}: `ngspice -b deck` in dir, output in dir/ngspice.log, error
# stream in dir/ngspice.err.  Returns a dict name -> {rc seconds log err}.  rc is ngspice's exit
# status (a status other than 0 is a failure; 0 is not a pass: the caller parses the log); a run
# that could not start is an error.
proc ::coc::run_jobs {jobs j} {
    ::eflab::bench::need_tool ngspice
    ::eflab::bench::set_max_jobs $j
    set specs {}
    foreach job $jobs {
        lassign $job name dir deck
        lappend specs [dict create name $name dir $dir deck [file tail $deck] \
            log [file join $dir ngspice.log] err [file join $dir ngspice.err]]
    }
    set res [dict create]
    dict for {name r} [::eflab::bench::run_batch $specs] {
        set rc [dict get $r rc]
        if {[dict get $r status] eq "nostart"} { error "ngspice session $name: [dict get $r out]" }
        set dir [lindex [lsearch -inline -index 0 $jobs $name] 1]
        dict set res $name [list $rc [format %.1f [dict get $r seconds]] [file join $dir ngspice.log] [file join $dir ngspice.err]]
    }
    return $res
}

# ---------------------------------------------------------------- tables

proc ::coc::write_tsv {file header rows} {
    file mkdir [file dirname $file]
    set tmp $file.tmp[pid]
    set h [open $tmp w]
    puts $h [join $header \t]
    foreach r $rows {
        if {[llength $r] != [llength $header]} { close $h; file delete $tmp; error "write_tsv $file: row with [llength $r] fields for [llength $header] columns" }
        puts $h [join $r \t]
    }
    close $h
    file rename -force $tmp $file
}

# Read a TSV table with a header: returns a list of dicts.  Errors on a missing file, a missing
# required column (REQUIRED), a line with the wrong field count, or no rows.
proc ::coc::read_rows {file {required {}}} {
    if {![file exists $file]} { error "table $file does not exist" }
    set text [readfile $file]
    set lines [split [string trimright $text \n] \n]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} { error "$file: empty, no header" }
    set header [split [lindex $lines 0] \t]
    foreach c $required { if {$c ni $header} { error "$file: column $c missing from header" } }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [split $line \t]
        if {[llength $f] != [llength $header]} { error "$file line $n: unparsed line ([llength $f] fields, header has [llength $header]): $line" }
        set r [dict create]
        foreach c $header v $f { dict set r $c $v }
        lappend out $r
    }
    if {![llength $out]} { error "$file: no rows" }
    return $out
}

# Read a coc.tsv: returns a dict key "type|w|vdd|corner" -> dict of columns.  Errors as read_rows,
# and on a repeated key or a non-numeric w/vdd/l_coc.
proc ::coc::read_table {file} {
    set out [dict create]
    set n 1
    foreach r [read_rows $file {type w_um vdd_v corner l_coc_um}] {
        incr n
        foreach c {w_um vdd_v l_coc_um} {
            if {![is_number [dict get $r $c]]} { error "$file line $n: column $c is not a number: '[dict get $r $c]'" }
        }
        if {[dict get $r type] eq "" || [dict get $r corner] eq ""} { error "$file line $n: empty type or corner" }
        set key [format "%s|%.4f|%.4f|%s" [dict get $r type] [dict get $r w_um] [dict get $r vdd_v] [dict get $r corner]]
        if {[dict exists $out $key]} { error "$file line $n: row $key repeated" }
        dict set out $key $r
    }
    return $out
}

# Compare: every row of COMMITTED present in REGENERATED with the same l_coc_um and, where the
# committed table has it, l_coc_drawn_um (on the nm grid).  Returns a list of problems.
proc ::coc::compare {committed regenerated} {
    set a [read_table $committed]
    set b [read_table $regenerated]
    set probs {}
    dict for {k r} $a {
        if {![dict exists $b $k]} { lappend probs "row $k of $committed missing from $regenerated"; continue }
        foreach c {l_coc_um l_coc_drawn_um} {
            if {![dict exists $r $c]} continue
            if {![dict exists $b $k $c]} { lappend probs "row $k: column $c missing from $regenerated"; continue }
            if {![is_number [dict get $b $k $c]]} { lappend probs "row $k: $c is not a number in $regenerated"; continue }
            set la [expr {round([dict get $r $c] * 1000.0)}]
            set lb [expr {round([dict get $b $k $c] * 1000.0)}]
            if {$la != $lb} {
                lappend probs "row $k: $c [dict get $r $c] in $committed, [dict get $b $k $c] in $regenerated"
            }
        }
    }
    return $probs
}

# ---------------------------------------------------------------- width and fingers (§5.6)

# The widest single finger the template holds for a type, in nm: the diffusion inside its
# implant band of template/template.tcl less the relaxed implant enclosure, and for n+ diffusion
# the relaxed spacing to the n-well, for p+ diffusion the relaxed n-well enclosure.
proc ::coc::template_wmax_nm {t} {
    variable root
    rules_loaded
    if {[info commands ::eflab::tpl::on_grid] eq ""} {
        namespace eval ::eflab {}
        uplevel #0 [list source [file join $root template template.tcl]]
    }
    set rel [lambda {r} { dict get [::eflab::rules::get $r] relaxed }]
    lassign $::eflab::tpl::nwell_y nw0
    # the device bands: the second (n devices, nsdm) and third (p devices, psdm) bands
    lassign [lindex $::eflab::tpl::bands 3] nb0 nb1
    lassign [lindex $::eflab::tpl::bands 5] pb0 pb1
    if {[lindex $::eflab::tpl::bands 2] ne "nsdm" || [lindex $::eflab::tpl::bands 4] ne "psdm"} { error "template bands are not psdm/nsdm/psdm/nsdm" }
    if {[pol $t] eq "n"} {
        set lo [expr {$nb0 + [apply $rel nsd.5a]}]
        set hi [expr {min($nb1 - [apply $rel nsd.5a], $nw0 - [apply $rel difftap.9])}]
    } else {
        set lo [expr {max($pb0 + [apply $rel psd.5a], $nw0 + [apply $rel difftap.8])}]
        set hi [expr {$pb1 - [apply $rel psd.5a]}]
    }
    set w [expr {int(floor(($hi - $lo) * 1000 / 5.0 + 1e-6)) * 5}]
    return $w
}
proc ::coc::lambda {params body} { list $params $body }

# The finger width of type T (§5.6): the swept width with the best CoC at the design supply and
# the typical corner; when the template cannot draw it (below the relaxed minimum W or above the
# widest finger), the nearest swept width it can.  TABLE: a dict from read_table.
# Returns dict w_nm best_w_nm reason cocs {w_nm coc ...}.
proc ::coc::finger_width {table t} {
    set v [format %.4f [spec 4.1.design_supply_v]]
    set cocs {}
    dict for {k r} $table {
        lassign [split $k |] kt kw kv kc
        if {$kt ne $t || $kv ne $v || $kc ne "typical"} continue
        lappend cocs [list [expr {round($kw * 1000)}] [number [dict get $r coc_best_A_per_F] "coc_best of $k"]]
    }
    if {![llength $cocs]} { error "no $t row at [spec 4.1.design_supply_v] V, typical corner, to choose a finger width from" }
    set cocs [lsort -integer -index 0 $cocs]
    set best [lindex $cocs [argmax [lmap c $cocs { lindex $c 1 }]] 0]
    set wmin [wmin_draw_nm]; set wmax [template_wmax_nm $t]
    if {$best >= $wmin && $best <= $wmax} {
        set w $best
        set reason "best CoC of [llength $cocs] widths"
    } else {
        set w ""; set dmin Inf
        foreach c $cocs {
            set cw [lindex $c 0]
            if {$cw < $wmin || $cw > $wmax} continue
            if {abs($cw - $best) < $dmin} { set dmin [expr {abs($cw - $best)}]; set w $cw }
        }
        if {$w eq ""} { error "$t: no swept width between [um $wmin] and [um $wmax] um that the template can draw" }
        set reason "best CoC at [um $best] um, which the template cannot draw (drawable [um $wmin]..[um $wmax] um): nearest drawable width"
    }
    dict create w_nm $w best_w_nm $best reason $reason cocs [concat {*}$cocs]
}

# ---------------------------------------------------------------- provenance

# The commit of the repository, with "+ uncommitted changes" when tracked files differ from it.
proc ::coc::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} c]} { return "(no git commit)" }
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} st] && $st ne ""} { append c " + uncommitted changes" }
    return $c
}
# Record that STAGE ran at this commit: DIR/stamps.tsv, one line per stage.
proc ::coc::stamp {dir stage} {
    set f [file join $dir stamps.tsv]
    set lines {}
    if {[file exists $f]} {
        foreach l [split [string trim [readfile $f]] \n] { if {[lindex [split $l \t] 0] ne $stage && $l ne ""} { lappend lines $l } }
    }
    lappend lines "$stage\t[commit]"
    set h [open $f w]; puts $h [join $lines \n]; close $h
}

# Simulator options OPTS with gmin, abstol, reltol, vntol and chgtol divided by FACTOR (§4.4: the
# accuracy check tightens them ten-fold).  Every one of the five must be in OPTS.
proc ::coc::tighten {opts factor} {
    set out $opts
    foreach k {gmin abstol reltol vntol chgtol} {
        if {![regexp "(?:^|\\s)$k=(\[0-9.eE+-\]+)" $opts -> v]} { error "options '$opts' lack $k" }
        set out [regsub "((?:^|\\s)$k=)\[0-9.eE+-\]+" $out "\\1[format %g [expr {$v / double($factor)}]]"]
    }
    return $out
}

# ---------------------------------------------------------------- series middle nodes by a DC sweep

# The repair deck of the stack bench: the series probes PROBES with each middle node driven by a
# voltage source, and per point {l_nm v} of POINTS: `alterparam lsw` + `reset`, the supplies set,
# then for each middle-node source in turn a DC sweep of it over [0, VDD] in steps of VDD/STEPS
# and a second one 200 times finer over the step that brackets the zero crossing of its current,
# the voltage of that crossing (`meas dc ... when ...=0`, linear between sweep points) set on it,
# and at the end one `op` and `show` of PARAMS, under the markers of
# sweep_deck.  It replaces a series point whose op ngspice solved only through its transient-op
# fall-back and whose KCL check failed (an unsettled middle node); the repaired point passes the
# same KCL check or the bench fails.  cfg: title lib corner temp options solver params probes
# points steps.  Returns {deck expect}.
proc ::coc::repair_deck {cfg} {
    set params [dict get $cfg params]
    set lines [deck_header $cfg]
    lappend lines ".param lsw=0.15" "vdd vdd 0 0.2" "vhalf vh 0 0.1"
    set mids {}
    set names {}
    foreach p [dict get $cfg probes] {
        if {[dict get $p kind] ni {sb st}} { error "repair deck: probe [dict get $p kind] has no middle node" }
        set t [dict get $p type]
        foreach b {a b} {
            set mid "m[code $t][dict get $p kind]$b"
            set k [llength $mids]
            lappend mids $mid
            lappend lines "vm$k $mid 0 dc 0"
        }
        lappend lines {*}[dict get $p lines]
        dict for {role ab} [dict get $p insts] { lappend names {*}[dict values $ab] }
    }
    set n [dict get $cfg steps]
    set expect [dict create]
    lappend lines ".control" "set numdgt=10"
    foreach pt [dict get $cfg points] {
        lassign $pt l v
        set vk [format %.2f $v]
        dict set expect "$l|$vk" $names
        lappend lines "alterparam lsw=[um $l]" "reset" "alter vdd dc=$v" "alter vhalf dc=[expr {$v / 2.0}]"
        set d [format %.6g [expr {$v / double($n)}]]
        for {set k 0} {$k < [llength $mids]} {incr k} {
            # `meas ... when` misses a crossing in a sweep's first interval: each sweep starts
            # one step before the interval it brackets.
            lappend lines "dc vm$k -$d $v $d" "meas dc vroot${k}c when vm$k#branch=0" \
                "let lo$k = vroot${k}c - 2*$d" "let hi$k = vroot${k}c + $d" \
                "dc vm$k \$&lo$k \$&hi$k [format %.6g [expr {$d / 200.0}]]" "meas dc vroot$k when vm$k#branch=0" \
                "alter vm$k dc=\$&vroot$k"
        }
        lappend lines "op" "echo coc-l [um $l]" "echo coc-v $vk" "show m : [join $params { }]"
    }
    lappend lines "echo coc-end-of-output" ".endc" ".end"
    list "[join $lines \n]\n" $expect
}
