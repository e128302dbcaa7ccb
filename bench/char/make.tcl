#!/usr/bin/env tclsh
# EFLAB characterisation build (make char / make char-update; EFLAB specification, §8.4, §8.5,
# §8.7).
#
#   tclsh bench/char/make.tcl build   ?RESULTS_TSV?
#   tclsh bench/char/make.tcl update
#
# build: rebuilds the views of every logic cell of template/cells.tcl (bench/char/views.tcl, in
#   build/char/views), characterises every cell at tt_025C_0v20 and ss_n40C_0v20 into
#   build/char/lib (logic cells from their RC-extracted netlists; tap and fill cells physical-only),
#   then checks: OpenSTA reads the regenerated and the committed (lib/) files with no warning;
#   the tables of §8.7 are in both; each committed figure lies within 1 % or 0.5 ps of the
#   regenerated one; each logic cell's Verilog model carries the specify delays generated from the
#   committed typical file (bench/char/lib2v.tcl); the function bench (bench/func) passes; the
#   independent re-simulation (bench/resim) of one arc per logic cell lies within 5 % or 2 ps of
#   the committed tables.  Writes build/char/report.md (figures), build/char/steps.md (the
#   steps' verdicts), each lab's datasheet from the regenerated Liberty files
#   (build/char/datasheets/<lab>/datasheet.md, scripts/datasheet.tcl -lib) and the rows
#   liberty.<corner> to RESULTS_TSV (default build/results/char.tsv).  The report and the
#   datasheets are the twins that scripts/reports.tcl (make reports) compares with reports/char.md
#   and labs/<lab>/datasheet.md.  Every step runs; exit 1 when any failed.
# update: copies build/char/lib/*.lib to lib/, writes each logic cell's specify block from the
#   new lib/eflab_tt_025C_0v20.lib, rewrites tests/faults/liberty-delay-halved.patch for the new
#   file, rewrites the labs' datasheets from the new lib/ (scripts/datasheet.tcl) and copies the
#   report to reports/char.md.  Run `make char` after it.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here charlib.tcl]
source [file join $here libread.tcl]
source [file join $root template cells.tcl]

set build [expr {[info exists env(EFLAB_BUILD)] && $env(EFLAB_BUILD) ne "" ? $env(EFLAB_BUILD) : [file join $root build]}]
set cdir [file join $build char]
set corners {tt_025C_0v20 ss_n40C_0v20}
set other_rows {tt_025C_0v40 ss_n40C_0v40 tt_025C_0v60 ss_n40C_0v60}
set tclsh [info nameofexecutable]

proc say {msg} { puts $msg; flush stdout }

# Run a command; returns {rc output}; never throws.
proc run {log args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out "" out
    ::eflab::char::writefile $log $out\n
    if {$rc == 0} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    return [list 127 $out]
}

proc note {c msg} { global ok why; set ok($c) 0; lappend why($c) $msg }

proc lastline {s} {
    set l ""
    foreach x [split $s \n] { if {[string trim $x] ne ""} { set l [string trim $x] } }
    return $l
}

# The row cells of milestone 1 (EFLAB specification, §6.1 and §6.2), from the specification's values.
proc row_cells {} {
    global root
    set f [file join $root .. shared spec eflab-spec.tcl]
    if {![file exists $f]} { error "missing the specification's values $f" }
    namespace eval ::eflab_spec {}
    uplevel #0 [list source $f]
    set r {}
    foreach {lab cell} [dict get $::eflab_spec::values 6.1.labs] { lappend r $cell }
    lappend r {*}[dict get $::eflab_spec::values 6.2.release_cells]
    return $r
}

proc update {} {
    global root cdir corners tclsh
    foreach c $corners {
        set f [file join $cdir lib eflab_$c.lib]
        if {![file exists $f]} { error "missing $f: run make char first" }
    }
    file mkdir [file join $root lib]
    foreach c $corners {
        file copy -force [file join $cdir lib eflab_$c.lib] [file join $root lib eflab_$c.lib]
        say "updated lib/eflab_$c.lib"
    }
    foreach cell [::eflab::cells::names logic] {
        set v [::eflab::cells::get $cell verilog]
        if {$v eq ""} continue
        lassign [run [file join $cdir lib2v_update_$cell.log] $tclsh [file join $root bench char lib2v.tcl] update \
            [file join $root lib eflab_tt_025C_0v20.lib] $cell [file join $root $v]] rc out
        if {$rc} { error "lib2v update of $v: [lastline $out]" }
        say [lastline $out]
    }
    lassign [run [file join $cdir fault_patch.log] $tclsh [file join $root tests faults make-liberty-delay-halved.tcl]] rc out
    if {$rc} { error "fault patch: [lastline $out]" }
    say [lastline $out]
    lassign [run [file join $cdir datasheet_update.log] $tclsh [file join $root scripts datasheet.tcl]] rc out
    if {$rc} { error "datasheets: [lastline $out]" }
    say [lastline $out]
    if {[file exists [file join $cdir report.md]]} {
        file mkdir [file join $root reports]
        file copy -force [file join $cdir report.md] [file join $root reports char.md]
        say "updated reports/char.md"
    }
}

proc build {results} {
    global root cdir corners other_rows tclsh env build
    set t0 [clock milliseconds]
    # the twins of the committed report and datasheets go first: a run that stops early leaves
    # none from an earlier run for scripts/reports.tcl to compare
    file delete -force [file join $cdir report.md] [file join $cdir datasheets]
    set fails {}
    set steps {}
    set lc [file join $root bench char libcheck.tcl]
    # per-corner verdicts for the rows
    global ok why
    foreach c $corners { set ok($c) 1; set why($c) {} }

    # 1. views
    set vdir [file join $cdir views]
    file delete -force $vdir
    set rcfile [file join [::eflab::char::pdk_lib_root] sky130A libs.tech magic sky130A.magicrc]
    set t [clock milliseconds]
    lassign [run [file join $cdir views.log] env EFLAB_CHAR_VIEWS=$vdir magic -dnull -noconsole -rcfile $rcfile \
        [file join $root bench char views.tcl] < /dev/null] rc out
    lappend steps [list views $rc [expr {([clock milliseconds]-$t)/1000.0}] [lastline $out]]
    if {$rc} { error "views could not be built: [lastline $out] (log [file join $cdir views.log])" }
    set logic [::eflab::cells::names logic]
    set phys [concat [::eflab::cells::names tap] [::eflab::cells::names fill]]
    # 2. characterise
    set args [list -out [file join $cdir run] -libdir [file join $cdir lib] -corners $corners \
        -basis [file join $vdir eflab__inv_1 rc.spice]]
    foreach cell $logic {
        lappend args -cell $cell [file join $vdir $cell rc.spice] [file join $root [::eflab::cells::get $cell mag]]
    }
    foreach cell $phys { lappend args -physical $cell [file join $root [::eflab::cells::get $cell mag]] }
    set t [clock milliseconds]
    lassign [run [file join $cdir char.log] $tclsh [file join $root bench char char.tcl] {*}$args] rc out
    set charsecs [expr {([clock milliseconds]-$t)/1000.0}]
    lappend steps [list characterise $rc $charsecs [lastline $out]]
    if {$rc} {
        foreach c $corners { note $c "characterisation failed: [lastline $out]" }
    }
    set cells [lsort [concat $logic $phys]]
    set regen {}; set comm {}
    foreach c $corners {
        lappend regen [file join $cdir lib eflab_$c.lib]
        lappend comm [file join $root lib eflab_$c.lib]
    }
    # 3. OpenSTA, content, comparison
    foreach c $corners rf $regen cf $comm {
        foreach {what f} [list regenerated $rf committed $cf] {
            lassign [run [file join $cdir sta_${what}_$c.log] $tclsh $lc sta $f] rc out
            lappend steps [list "sta $what $c" $rc 0 [lastline $out]]
            if {$rc} { note $c "OpenSTA on the $what file: [lastline $out]" }
            lassign [run [file join $cdir content_${what}_$c.log] $tclsh $lc content $f {*}$cells] rc out
            lappend steps [list "content $what $c" $rc 0 [lastline $out]]
            if {$rc} { note $c "tables of §8.7 in the $what file: [lastline $out]" }
        }
        lassign [run [file join $cdir compare_$c.log] $tclsh $lc compare $cf $rf {*}$cells] rc out
        lappend steps [list "compare $c" $rc 0 [lastline $out]]
        if {$rc} { note $c "committed vs regenerated: [lastline $out]" }
    }
    # 3b. the labs' datasheets from the regenerated Liberty files: the twins of the committed
    # datasheets for scripts/reports.tcl
    set dsdir [file join $cdir datasheets]
    file delete -force $dsdir
    lassign [run [file join $cdir datasheets.log] $tclsh [file join $root scripts datasheet.tcl] \
        -lib [file join $cdir lib] -out $dsdir] rc out
    lappend steps [list datasheets $rc 0 [lastline $out]]
    # 4. per logic cell: Verilog delays, function, re-simulation
    set py [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
    foreach cell $logic {
        set v [::eflab::cells::get $cell verilog]
        set net [file join $vdir $cell rc.spice]
        lassign [run [file join $cdir lib2v_$cell.log] $tclsh [file join $root bench char lib2v.tcl] check \
            [lindex $comm 0] $cell [file join $root $v] [file join $cdir lib2v $cell]] rc out
        lappend steps [list "verilog delays $cell" $rc 0 [lastline $out]]
        if {$rc} { note tt_025C_0v20 "$cell Verilog delays: [lastline $out]" }
        set t [clock milliseconds]
        lassign [run [file join $build func $cell.log] $tclsh [file join $root bench func func.tcl] -cell $cell \
            -netlist $net -model [file join $root $v] -out [file join $build func $cell]] rc out
        lappend steps [list "function $cell" $rc [expr {([clock milliseconds]-$t)/1000.0}] [lastline $out]]
        set t [clock milliseconds]
        set la {}
        foreach f $comm { lappend la --liberty $f }
        # the re-simulation extracts its own netlist from the layout (bench/resim/resim.py --mag)
        lassign [run [file join $build resim $cell.log] $py [file join $root bench resim resim.py] --cell $cell \
            --mag [file join $root [::eflab::cells::get $cell mag]] --out [file join $build resim $cell] {*}$la] rc out
        lappend steps [list "resim $cell" $rc [expr {([clock milliseconds]-$t)/1000.0}] [lastline $out]]
        if {$rc} { foreach c $corners { note $c "$cell re-simulation: [lastline $out]" } }
    }
    # 5. row cells present?
    set missing {}
    foreach cell [row_cells] {
        if {[catch {::eflab::cells::get $cell kind}]} { lappend missing $cell }
    }
    # 6. results and report
    file mkdir [file dirname $results]
    set h [open $results w]
    foreach c $corners {
        set have "cells [join $cells {, }]"
        if {$ok($c) && ![llength $missing]} {
            puts $h "liberty.$c\tmet\t$have: regenerated, read by OpenSTA with no warning, tables of 8.7, committed figures within 1 % or 0.5 ps, resim within 5 % or 2 ps"
        } else {
            set r $why($c)
            if {[llength $missing]} { lappend r "row cells not built yet: [join $missing {, }] ($have done[expr {$ok($c) ? " and passing" : ""}])" }
            puts $h "liberty.$c\tunmet\t[join $r {; }]"
        }
    }
    foreach c $other_rows {
        puts $h "liberty.$c\tunmet\tnot built: bench/char characterises tt_025C_0v20 and ss_n40C_0v20 only"
    }
    close $h
    set secs [expr {([clock milliseconds]-$t0)/1000.0}]
    if {[catch {report $steps $cells $logic $secs $charsecs} err]} {
        lappend steps [list report 1 0 "report could not be written: $err"]
    }
    set nf 0
    foreach s $steps {
        lassign $s name rc dt line
        say [format "%-28s %s  %s" $name [expr {$rc ? "FAIL" : "ok  "}] $line]
        if {$rc} { incr nf }
    }
    say "char: [expr {$nf ? "FAIL $nf step(s) failed" : "PASS every step"}]; results in $results; [format %.1f $secs] s"
    return [expr {$nf ? 1 : 0}]
}

proc ::eflab::char::pdk_lib_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    return $::env(PDK_ROOT)
}

# Report lines on internal-power entries below zero (EFLAB specification, §8.7: each reported with
# its size against the table's largest entry), per table of each logic cell in LC (libread cells).
proc power_below_zero_lines {lc logic} {
    set L {}
    foreach cell $logic {
        set fl [::eflab::libread::flatten [dict get $lc $cell] ""]
        foreach k [lsort [dict keys $fl {pin(*)/internal_power(*)/*_power(*)/values\[1,1\]}]] {
            regexp {^(pin\(([^)]*)\)/internal_power\(([^)]*)\)/(\w+)\([^)]*\)/values)} $k -> pre o i t
            set rows {}
            for {set r 1} {[dict exists $fl "$pre\[$r,1\]"]} {incr r} {
                set row {}
                for {set c 1} {[dict exists $fl "$pre\[$r,$c\]"]} {incr c} { lappend row [lindex [dict get $fl "$pre\[$r,$c\]"] 1] }
                lappend rows $row
            }
            set b [::eflab::char::below_zero $rows]
            set what "$cell $i -> $o $t"
            if {![dict get $b count]} { lappend L "- $what: no entry below zero."; continue }
            set lg [dict get $b largest]
            set size [expr {$lg > 0 ? "[format %.3g [expr {100.0 * abs([dict get $b lowest]) / $lg}]] % of the table's largest entry, [::eflab::char::fmt $lg] fJ" : "the table's largest entry, [::eflab::char::fmt $lg] fJ, is not above zero"}]
            lappend L "- $what: [dict get $b count] of [dict get $b n] entries below zero; the lowest, [::eflab::char::fmt [dict get $b lowest]] fJ at slew index [lindex [dict get $b at] 0], load index [lindex [dict get $b at] 1], is $size."
        }
        if {![llength [dict keys $fl {pin(*)/internal_power(*)/*_power(*)/values\[1,1\]}]]} { error "$cell has no internal-power table" }
    }
    set L [linsert $L 0 "Internal-power entries below zero (EFLAB specification, §8.7):" ""]
    lappend L ""
    return $L
}

# build/char/report.md: the figures of each logic cell at each corner and the run times.
proc report {steps cells logic secs charsecs} {
    global cdir corners
    set L {}
    lappend L "# Characterisation report" ""
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} head]} { set head "not a git checkout" } else {
        if {![catch {exec git -C $root status --porcelain --untracked-files=no 2>/dev/null} st] && [string trim $st] ne ""} { append head " with uncommitted changes" }
    }
    lappend L "Generated by \`make char\` (bench/char/make.tcl); EFLAB specification, §8.4, §8.5, §8.7."
    lappend L "commit: $head" ""
    lappend L "Liberty files: lib/eflab_tt_025C_0v20.lib, lib/eflab_ss_n40C_0v20.lib (time unit 1 us, capacitance 1 fF,"
    lappend L "leakage 1 pW, internal energy 1 fJ).  Method: the header of bench/char/charlib.tcl." ""
    lappend L "Internal power (rise_power, fall_power): VDD x the charge drawn from the supply rails VPWR and VPB (one"
    lappend L "source; VGND and VNB are not integrated) over the integration window, less that source's current settled"
    lappend L "in the initial and the final state in the same run (each within 5 % of the DC run's), less C_load x VDD x"
    lappend L "dV_out on a rising output.  The input pin's charge is not included (it is"
    lappend L "the pin capacitance's), nor is the load's switching energy (left to the timer).  Leakage: VDD x the DC"
    lappend L "current of the cell read on its ground side (VGND and VNB), which equals the off devices' channel and"
    lappend L "junction currents (bench/lib/simopts.tcl says why it is not read at VPWR)." ""
    foreach c $corners {
        set f [file join $cdir lib eflab_$c.lib]
        if {![file exists $f]} { lappend L "## $c" "" "not generated" ""; continue }
        set lib [::eflab::libread::read $f]
        set top [::eflab::libread::flatten [list group library {} [lsearch -all -inline -not -regexp [lindex $lib 3] {^group cell }]]]
        set idx1 {}; set idx2 {}
        for {set i 1} {$i <= 5} {incr i} {
            lappend idx1 [lindex [dict get $top lu_table_template(eflab_delay_5x5)/index_1\[$i\]] 1]
            lappend idx2 [lindex [dict get $top lu_table_template(eflab_delay_5x5)/index_2\[$i\]] 1]
        }
        lappend L "## $c" ""
        lappend L "Slew index (us): [join [lmap x $idx1 {::eflab::char::fmt $x}] {, }]; load index (fF): [join [lmap x $idx2 {::eflab::char::fmt $x}] {, }]."
        set odc ""; set otr ""
        regexp -line {DC runs \.options (.*),$} [::eflab::char::readfile $f] -> odc
        regexp -line {transients \.options (.*); every} [::eflab::char::readfile $f] -> otr
        if {$odc eq "" || $otr eq ""} { error "$f: no simulator options in its header" }
        lappend L "Simulator options (bench/lib/simopts.tcl): DC runs $odc; transients $otr." ""
        lappend L "| cell | arc | cell_rise | cell_fall | rise_tr | fall_tr | rise_power | fall_power | pin cap | leakage per state |"
        lappend L "|---|---|---|---|---|---|---|---|---|---|"
        set lc [::eflab::libread::cells $lib]
        foreach cell $logic {
            set fl [::eflab::libread::flatten [dict get $lc $cell] ""]
            set leak {}
            foreach k [lsort [dict keys $fl leakage_power(*)/value]] {
                regexp {leakage_power\((.*)\)/value} $k -> w
                lappend leak "$w: [lindex [dict get $fl $k] 1] pW"
            }
            foreach k [lsort [dict keys $fl {pin(*)/timing(*)/cell_rise(*)/values\[3,3\]}]] {
                regexp {^pin\(([^)]*)\)/timing\(([^)]*)\)/} $k -> o i
                set v {}
                foreach t {cell_rise cell_fall rise_transition fall_transition} {
                    lappend v "[lindex [dict get $fl [lindex [dict keys $fl "pin($o)/timing($i)/$t\(*)/values\\\[3,3\\\]"] 0]] 1] us"
                }
                foreach t {rise_power fall_power} {
                    lappend v "[lindex [dict get $fl [lindex [dict keys $fl "pin($o)/internal_power($i)/$t\(*)/values\\\[3,3\\\]"] 0]] 1] fJ"
                }
                lappend L "| $cell | $i -> $o | [join $v { | }] | [lindex [dict get $fl pin($i)/capacitance] 1] fF | [join $leak {, }] |"
            }
        }
        lappend L "" "Table figures at slew index 3, load index 3." ""
        lappend L {*}[power_below_zero_lines $lc $logic]
    }
    lappend L "Characterisation of [llength $cells] cells at [llength $corners] corners: [format %.1f $charsecs] s (at most 3 ngspice"
    lappend L "processes, one thread each; per-deck times in build/char/run/char.tsv)." ""
    ::eflab::char::writefile [file join $cdir report.md] [join $L \n]
    # The steps of this build (not committed: they judge the committed files themselves).
    set S {}
    lappend S "# Characterisation build steps" "" "| step | verdict | seconds | detail |" "|---|---|---|---|"
    foreach s $steps {
        lassign $s name rc dt line
        lappend S "| $name | [expr {$rc ? "FAIL" : "ok"}] | [format %.1f $dt] | [string map {| /} $line] |"
    }
    lappend S "" "Whole build: [format %.1f $secs] s." ""
    ::eflab::char::writefile [file join $cdir steps.md] [join $S \n]
}

set mode [lindex $argv 0]
if {[catch {
    switch -- $mode {
        build {
            set results [lindex $argv 1]
            if {$results eq ""} { set results [file join $build results char.tsv] }
            file mkdir $cdir
            exit [build $results]
        }
        update { update; exit 0 }
        default { error "usage: make.tcl build ?RESULTS_TSV? | update" }
    }
} err]} {
    puts "char: FAIL $err"
    # a build that could not run still writes its rows
    if {$mode eq "build"} {
        catch {
            set results [expr {[lindex $argv 1] ne "" ? [lindex $argv 1] : [file join $build results char.tsv]}]
            file mkdir [file dirname $results]
            set h [open $results w]
            foreach c [concat $corners $other_rows] { puts $h "liberty.$c\tunmet\tcharacterisation build could not run: [string map {\t { } \n { }} $err]" }
            close $h
        }
    }
    exit 1
}
