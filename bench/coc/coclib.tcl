# CoC bench library: deck writer, ngspice print-output parser, CoC arithmetic, table I/O and
# table comparison.  Method: EFLAB specification, §5.1 and §5.2; "Sub-threshold channel-length
# optimisation thesis (Current-over-Capacitance method)", §5.1.
#
# Every proc that finds a problem raises a Tcl error whose message names it; callers turn that
# into a non-zero exit.  Nothing here writes a result file except coc::write_tsv, which writes a
# temporary file and renames it only when the whole table is in hand.

namespace eval ::coc {
    # Op-point parameters printed per instance (BSIM4 names in ngspice).
    variable params {id cgg cgso cgdo cgbo capbd}
    # Table columns (build/coc/coc.tsv, reports/coc.tsv).
    variable columns {type w_um vdd_v corner l_coc_um l_imax_um band_lo_um band_hi_um coc_best_A_per_F l_draw_min_um l_coc_drawn_um coc_drawn_frac seconds}
    # Drawn drain/source region length (um) used for AD/PD/AS/PS.
    variable diff_len_um 0.305
    # Bench settings of the spine run (bench/coc/coc.tcl).  Values from the EFLAB specification:
    # L on the 5 nm grid from the type's minimum (0.15 um for both types here, §2.2) to 2.0 um
    # (§5.1); flat band 2 % (§5.2); 0.20 V design supply (§4.1); typical corner = tt at 25 C
    # (§4.2); simulator options as §4.4 and the project rules.  devices: {type W_nm}: nfet at
    # minimum W and at the nfet W of eflab__inv_1 (0.84), pfet at minimum W and at the pfet W
    # of eflab__inv_1 as committed (0.44; labs/inv/eflab__inv_1.spice).
    # acchk: {type W_nm L_nm bias} devices of the AC gate-capacitance check.
    variable settings [dict create \
        vdd 0.20  corner tt  cornname typical  temp 25  band_frac 0.02 \
        l_min_nm 150  l_max_nm 2000  l_step_nm 5 \
        devices {{n 420} {n 840} {p 420} {p 440}} \
        acchk {{n 420 150 a} {n 420 150 b} {n 420 2000 a} {n 420 2000 b}
               {p 420 150 a} {p 420 150 b} {p 420 2000 a} {p 420 2000 b}} \
        ac_rel 1e-3 \
        options "gmin=1e-18 abstol=1e-17 chgtol=1e-20 reltol=1e-4 vntol=1e-7 method=gear" \
        solver klu \
        typename {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8}]
}

# ---------------------------------------------------------------- numbers and grid

# A plain finite decimal number as ngspice prints it; anything else (nan, inf, 'failed',
# garbage, empty) is refused.
proc ::coc::is_number {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

proc ::coc::number {s what} {
    if {![is_number $s]} { error "non-numeric value '$s' for $what" }
    set v [expr {double($s)}]
    # expr refuses nothing above, but keep a finiteness check against overflow to inf.
    if {$v != $v || abs($v) > 1e300} { error "non-finite value '$s' for $what" }
    return $v
}

# L grid in integer nanometres, lmin..lmax inclusive, step nm.
proc ::coc::lgrid_nm {lmin_nm lmax_nm step_nm} {
    if {$step_nm <= 0 || $lmax_nm < $lmin_nm} { error "bad L grid $lmin_nm..$lmax_nm step $step_nm" }
    if {($lmax_nm - $lmin_nm) % $step_nm != 0} { error "L grid end $lmax_nm not on the $step_nm nm grid from $lmin_nm" }
    set out {}
    for {set l $lmin_nm} {$l <= $lmax_nm} {incr l $step_nm} { lappend out $l }
    return $out
}

proc ::coc::um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }

# Instance name for (type n|p, W nm, L nm, bias a|b): e.g. xn420_150_a.
proc ::coc::inst {t w_nm l_nm bias} { return "x${t}${w_nm}_${l_nm}_${bias}" }

# ngspice vector for a parameter of the device inside a kit subcircuit instance.
proc ::coc::vec {t w_nm l_nm bias param} {
    set model [expr {$t eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    return "@m.[inst $t $w_nm $l_nm $bias].m${model}\[$param\]"
}

# ---------------------------------------------------------------- deck

# cfg: dict with keys lib corner temp vdd devices (list of {t w_nm}) lgrid (nm list)
#      acchk (list of {t w_nm l_nm bias}) options
# Returns the list of vector names the deck prints (the parser's expected keys).
proc ::coc::deck {cfg} {
    variable params
    variable diff_len_um
    set vdd  [dict get $cfg vdd]
    set vh   [expr {$vdd / 2.0}]
    set lines {}
    set expect {}
    lappend lines "* EFLAB CoC bench (EFLAB specification, sections 5.1 and 5.2): one op point per device and bias"
    lappend lines ".lib [dict get $cfg lib] [dict get $cfg corner]"
    lappend lines ".temp [dict get $cfg temp]"
    lappend lines ".options [dict get $cfg options]"
    # KLU instead of Sparse 1.3: the 2968-device deck ran in 32 s against 78 s, and its printed
    # values (10 digits) were identical to those of the Sparse run of the same deck.
    if {[dict exists $cfg solver] && [dict get $cfg solver] ne ""} { lappend lines ".options [dict get $cfg solver]" }
    # Ideal shared sources.  nfet: source/bulk 0.  pfet: source/bulk vdd (mirrored).
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vhalf vh 0 $vh"
    # Bias a: |Vgs| = VDD/2, |Vds| = VDD.  Bias b: |Vgs| = VDD, |Vds| = VDD/2.
    set conn [dict create \
        n,a {vdd vh 0 0}   n,b {vh vdd 0 0} \
        p,a {0 vh vdd vdd} p,b {vh 0 vdd vdd}]
    set saves {}
    foreach dev [dict get $cfg devices] {
        lassign $dev t w_nm
        set w  [um $w_nm]
        set ad [format %.6g [expr {$w_nm / 1000.0 * $diff_len_um}]]
        set pd [format %.6g [expr {2.0 * ($w_nm / 1000.0 + $diff_len_um)}]]
        set model [expr {$t eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        foreach l_nm [dict get $cfg lgrid] {
            foreach b {a b} {
                lappend lines "[inst $t $w_nm $l_nm $b] [dict get $conn $t,$b] $model w=$w l=[um $l_nm] ad=$ad as=$ad pd=$pd ps=$pd"
                set vs {}
                foreach p $params { lappend vs [vec $t $w_nm $l_nm $b $p]; lappend expect [vec $t $w_nm $l_nm $b $p] }
                lappend saves "save [join $vs { }]"
            }
        }
    }
    # AC check devices: own gate source with an AC stimulus; drain/source/bulk on the ideal
    # shared nodes (AC ground).  The AC gate current gives the total gate capacitance.
    set acprints {}
    set acsaves {}
    set k 0
    foreach chk [dict get $cfg acchk] {
        lassign $chk t w_nm l_nm b
        incr k
        set c [dict get $conn $t,$b]
        set gnode "gchk$k"
        set vg [expr {$t eq "n" ? ($b eq "a" ? $vh : $vdd) : ($b eq "a" ? $vh : 0)}]
        set c [lreplace $c 1 1 $gnode]
        set w  [um $w_nm]
        set ad [format %.6g [expr {$w_nm / 1000.0 * $diff_len_um}]]
        set pd [format %.6g [expr {2.0 * ($w_nm / 1000.0 + $diff_len_um)}]]
        set model [expr {$t eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
        set name "xk${k}${t}${w_nm}_${l_nm}_${b}"
        lappend lines "vgchk$k $gnode 0 dc $vg ac 1"
        lappend lines "$name $c $model w=$w l=[um $l_nm] ad=$ad as=$ad pd=$pd ps=$pd"
        set vs {}
        foreach p {cgg cgso cgdo cgbo} {
            set v "@m.$name.m${model}\[$p\]"
            lappend vs $v; lappend expect $v
        }
        lappend saves "save [join $vs { }]"
        lappend acsaves "save vgchk$k#branch"
        lappend acprints "let cac$k = -imag(i(vgchk$k))/(2*pi*1e6)" "print cac$k"
        lappend expect "cac$k"
    }
    lappend lines ".control"
    lappend lines "set numdgt=10"
    # Save only the op-point parameters (and the check sources' currents), then print them all
    # once: one `print all` was measured faster than one `print` per instance, same values.
    lappend lines {*}$saves
    lappend lines "echo coc-begin-op"
    lappend lines "op"
    lappend lines "print all"
    if {[llength $acprints]} {
        lappend lines "echo coc-begin-ac"
        # Drop the op-parameter saves before the ac (they were measured to cost as much again).
        lappend lines "delete all"
        lappend lines {*}$acsaves
        lappend lines "ac lin 1 1e6 1e6"
        lappend lines {*}$acprints
    }
    lappend lines "echo coc-end-of-output"
    lappend lines ".endc"
    lappend lines ".end"
    return [list [join $lines \n]\n $expect]
}

# ---------------------------------------------------------------- parser

# Lines ngspice 45 prints around a batch op/ac run that carry no result and no fault.
proc ::coc::benign_line {line} {
    foreach re {
        {^\s*$}
        {^Note: Compatibility modes selected:[ a-z]*$}
        {^Circuit: \* eflab coc bench }
        {^option SCALE: Scale is set to [-+0-9.eE]+ for instance and model parameters$}
        {^Doing analysis at TEMP = [-0-9.]+ and TNOM = [-0-9.]+$}
        {^Using (SPARSE [0-9.]+|KLU) as Direct Linear Solver$}
        {^\s*Reference value\s*:\s*[-+0-9.eE]+\s*$}
        {^No\. of Data Rows\s*:\s*[0-9]+\s*$}
        {^Note: Simulation executed from \.control section\s*$}
        {^coc-begin-op$}
        {^coc-begin-ac$}
    } {
        if {[regexp $re $line]} { return 1 }
    }
    return 0
}

# Parse ngspice output TEXT (print of single-row vectors: "name = value").  Returns a dict
# name -> double.  Errors on: any line with an error/warning word, any line neither benign nor
# "name = number", a non-numeric or NaN value, a repeated name, a missing end marker, and (when
# EXPECT is given) any expected name not printed.
proc ::coc::parse_print {text {expect {}}} {
    set out [dict create]
    set seen_end 0
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trimright $line \r]
        if {$seen_end && [string trim $line] ne ""} {
            if {![benign_line $line]} { error "ngspice output line $n after the end marker: $line" }
            continue
        }
        if {[regexp -nocase {\m(error|fatal|failed|abort|aborted|singular|warning|cannot|can't|could not|not found|unknown|too small|no convergence|nan|inf)\M} $line]} {
            error "ngspice reported a fault at line $n: $line"
        }
        if {$line eq "coc-end-of-output"} { set seen_end 1; continue }
        if {[benign_line $line]} continue
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name val]} {
            set name [string tolower $name]
            if {[dict exists $out $name]} { error "ngspice output line $n: $name printed twice" }
            dict set out $name [number $val "$name (line $n)"]
            continue
        }
        error "unparsed ngspice output line $n: $line"
    }
    if {!$seen_end} { error "ngspice output is truncated: end marker 'coc-end-of-output' missing" }
    set missing {}
    foreach e $expect {
        if {![dict exists $out [string tolower $e]]} { lappend missing $e }
    }
    if {[llength $missing]} {
        error "ngspice output lacks [llength $missing] expected value(s), first: [lindex $missing 0]"
    }
    return $out
}

proc ::coc::parse_file {file {expect {}}} {
    if {![file readable $file]} { error "ngspice output file $file missing or unreadable" }
    set h [open $file]; set text [read $h]; close $h
    return [parse_print $text $expect]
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
# Returns {ibest ilo ihi nout}: nout counts points within the band outside the run (0 when the
# band is one interval).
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

# From parsed values build the per-L sweep of one (type, W): list of dicts with
# l_nm ia ib cgga cggb cdba cdbb i cgg cdb coc.
proc ::coc::sweep {vals t w_nm lgrid} {
    set rows {}
    foreach l_nm $lgrid {
        set r [dict create l_nm $l_nm]
        foreach b {a b} {
            set g {}
            foreach p {id cgg cgso cgdo cgbo capbd} {
                set k [string tolower [vec $t $w_nm $l_nm $b $p]]
                if {![dict exists $vals $k]} { error "missing value $k" }
                dict set g $p [dict get $vals $k]
            }
            dict set r i$b   [expr {abs([dict get $g id])}]
            dict set r cgg$b [expr {[dict get $g cgg] + [dict get $g cgso] + [dict get $g cgdo] + [dict get $g cgbo]}]
            dict set r cdb$b [dict get $g capbd]
        }
        set i   [expr {([dict get $r ia]   + [dict get $r ib])   / 2.0}]
        set cgg [expr {([dict get $r cgga] + [dict get $r cggb]) / 2.0}]
        set cdb [expr {([dict get $r cdba] + [dict get $r cdbb]) / 2.0}]
        if {$cgg <= 0 || $cdb < 0 || $cgg + $cdb <= 0} {
            error "non-physical capacitance at $t W=[um $w_nm] L=[um $l_nm]: Cgg=$cgg Cdb=$cdb"
        }
        if {$i <= 0} { error "zero drain current at $t W=[um $w_nm] L=[um $l_nm]" }
        dict set r i $i
        dict set r cgg $cgg
        dict set r cdb $cdb
        dict set r coc [expr {$i / ($cgg + $cdb)}]
        lappend rows $r
    }
    return $rows
}

# Summary of one sweep: dict l_coc_nm l_imax_nm band_lo_nm band_hi_nm coc_best band_nout
# l_drawn_nm coc_drawn_frac.  l_drawn_nm is the CoC length among the lengths a cell may draw,
# L >= DRAW_MIN_NM (the relaxed poly width of template/rules.tcl, EFLAB specification §3.3);
# coc_drawn_frac its CoC as a fraction of the best over the whole sweep.
proc ::coc::summarise {rows frac {draw_min_nm 0}} {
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
        coc_best [lindex $cocs $ib] band_nout $nout \
        l_drawn_nm [lindex $dl $id] coc_drawn_frac [expr {[lindex $dc $id] / double([lindex $cocs $ib])}]]
}

# AC check: the AC gate capacitance must equal cgg+cgso+cgdo+cgbo within REL (relative).
proc ::coc::ac_check {sum ac rel} {
    if {$ac <= 0 || $sum <= 0} { error "AC check: non-positive capacitance (sum $sum, ac $ac)" }
    set d [expr {abs($sum - $ac) / $ac}]
    if {$d > $rel} { error [format "AC gate capacitance %.6g F differs from cgg+cgso+cgdo+cgbo %.6g F by %.3g (limit %g)" $ac $sum $d $rel] }
    return $d
}

# ---------------------------------------------------------------- tables

proc ::coc::write_tsv {file header rows} {
    set tmp $file.tmp[pid]
    set h [open $tmp w]
    puts $h [join $header \t]
    foreach r $rows { puts $h [join $r \t] }
    close $h
    file rename -force $tmp $file
}

# Read a coc.tsv: returns a dict key "type|w|vdd|corner" -> dict of columns.  Errors on a
# missing file, a missing required column, a line with the wrong field count, a repeated key,
# a non-numeric w/vdd/l_coc, or no rows.
proc ::coc::read_table {file} {
    if {![file exists $file]} { error "table $file does not exist" }
    if {![file readable $file]} { error "table $file is unreadable" }
    set h [open $file]; set text [read $h]; close $h
    set lines [split [string trimright $text \n] \n]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} { error "$file: empty, no header" }
    set header [split [lindex $lines 0] \t]
    foreach c {type w_um vdd_v corner l_coc_um} {
        if {$c ni $header} { error "$file: column $c missing from header" }
    }
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [split $line \t]
        if {[llength $f] != [llength $header]} { error "$file line $n: unparsed line ([llength $f] fields, header has [llength $header]): $line" }
        set r [dict create]
        foreach c $header v $f { dict set r $c $v }
        foreach c {w_um vdd_v l_coc_um} {
            if {![is_number [dict get $r $c]]} { error "$file line $n: column $c is not a number: '[dict get $r $c]'" }
        }
        if {[dict get $r type] eq "" || [dict get $r corner] eq ""} { error "$file line $n: empty type or corner" }
        set key [format "%s|%.4f|%.4f|%s" [dict get $r type] [dict get $r w_um] [dict get $r vdd_v] [dict get $r corner]]
        if {[dict exists $out $key]} { error "$file line $n: row $key repeated" }
        dict set out $key $r
    }
    if {![dict size $out]} { error "$file: no rows" }
    return $out
}

# Compare: every row of COMMITTED present in REGENERATED with the same l_coc_um and, where the
# committed table has it, l_coc_drawn_um (on the nm
# grid).  Returns a list of problems (empty when they agree); errors if a table can't be read.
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
