#!/usr/bin/env tclsh
# Grade every cell of template/cells.tcl with the Magic batch grader, and every lab's starting
# .mag (EFLAB specification §10.2): each reference must pass every check; each starting .mag must
# be graded without a crash (a SCORE line and exit status 1) and score below full.
#   tclsh scripts/grade_all.tcl ?-j N? ?CELL ...?
# Writes build/grade/<cell>/grade.out, build/grade/start_<cell>/grade.out and results lines to
# build/results/grade.tsv.  Exits 1 when a reference fails or a starting .mag is not graded as it
# should be.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template cells.tcl]
set build [expr {[info exists env(EFLAB_BUILD)] ? $env(EFLAB_BUILD) : [file join $root build]}]
set jobs 2
if {[lindex $argv 0] eq "-j"} { set jobs [lindex $argv 1]; set argv [lrange $argv 2 end] }
set cells [expr {[llength $argv] ? $argv : [eflab::cells::names]}]
foreach v {PDK_ROOT} {
    if {![info exists env($v)] || $env($v) eq ""} { puts "grade_all: $v is not set"; exit 1 }
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set results [file join $build results grade.tsv]
file mkdir [file dirname $results]
file delete $results

# One job: {name mag lab reference outdir}
set queue {}
foreach c $cells {
    set lab [eflab::cells::get $c lab]
    lappend queue [list $c [file join $root [eflab::cells::get $c mag]] $lab 1 [file join $build grade $c]]
    set st [eflab::cells::get $c start]
    if {$st ne ""} {
        lappend queue [list start:$c [file join $root $st] $lab 0 [file join $build grade start_$c]]
    }
}

proc launch {job} {
    global root magicrc results env
    lassign $job name mag lab ref out
    file mkdir $out
    set e [list env EFLAB_MAG=$mag EFLAB_OUT=$out EFLAB_REFERENCE=$ref \
        EFLAB_LAB=[expr {$lab eq "" ? "" : [file join $root $lab]}]]
    # Only reference runs write the cell.<name> result; a starting .mag is judged here.
    if {$ref} { lappend e EFLAB_RESULTS=$results }
    set cmd [list {*}$e magic -dnull -noconsole -rcfile $magicrc [file join $root grader grade.tcl] < /dev/null > [file join $out grade.out] 2>@1]
    set pid [exec {*}$cmd &]
    return $pid
}

set running {}
set done {}
set rc 0
set refs_ok 1
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        set job [lindex $queue 0]; set queue [lrange $queue 1 end]
        lappend running [list [launch $job] $job]
    }
    after 500
    set still {}
    foreach r $running {
        lassign $r pid job
        if {[catch {exec kill -0 $pid}]} { lappend done $job } else { lappend still $r }
    }
    set running $still
}
# Exit status is not available from a background exec: read the grade.out of each job.
foreach job $done {
    lassign $job name mag lab ref out
    set f [file join $out grade.out]
    set s ""
    if {[file exists $f]} { set h [open $f]; set s [read $h]; close $h }
    set checks [regexp -all -inline -line {^CHECK .*$} $s]
    set score ""
    regexp -line {^SCORE (\d+)/(\d+)$} $s -> got max
    puts "== $name ([file tail $mag])"
    foreach l $checks { puts "  $l" }
    if {![info exists got]} {
        puts "  no SCORE line: the grader crashed or was cut short (see $f)"
        puts [join [lrange [split $s \n] end-10 end] "\n  "]
        set rc 1
        if {$ref} { set refs_ok 0 } else { set h [open $results a]; puts $h "grader.start-partial\tunmet\t$name: no SCORE line (crash)"; close $h }
        continue
    }
    puts "  SCORE $got/$max"
    set nf [llength [lsearch -all -regexp $checks {^CHECK \S+ FAIL}]]
    if {$ref} {
        if {$nf || $got != $max} { set rc 1; set refs_ok 0 }
    } else {
        set ok [expr {$nf > 0 && $got < $max}]
        set h [open $results a]
        puts $h "grader.start-partial\t[expr {$ok ? "met" : "unmet"}]\t$name scored $got/$max with $nf FAIL line(s)"
        close $h
        if {!$ok} { set rc 1 }
    }
    unset got max
}
# Rows grader.reference-full and grader.start-partial speak of every lab of EFLAB specification
# §6.1: while a lab is not built they stay unmet, with the labs missing named.
source [file join $root .. shared spec eflab-spec.tcl]
set missing {}
foreach {lab cell} [dict get $::eflab_spec::values 6.1.labs] {
    if {[catch {eflab::cells::get $cell lab}]} { lappend missing $cell }
}
# A cell row (cell.<name>) asks for every check of §8 that applies, §8.7's Liberty file for each
# supply and corner among them: while lib/ lacks one of the M1 corners (typical and slow at every
# supply of §4.1), each graded cell's row stays unmet with that reason, whatever its grade.
set missing_lib {}
foreach v [dict get $::eflab_spec::values 4.1.supplies_v] {
    foreach {corner tc} {tt 025C ss n40C} {
        set name [format "%s_%s_%sv%02d" $corner $tc [expr {int($v)}] [expr {int(round(($v - int($v)) * 100))}]]
        if {![file exists [file join $root lib eflab_$name.lib]]} { lappend missing_lib $name }
    }
}
set h [open $results a]
if {[llength $missing_lib]} {
    foreach c $cells {
        puts $h "cell.$c\tunmet\tLiberty files of §8.7 not built: [join $missing_lib {, }]"
    }
}
if {!$refs_ok} {
    puts $h "grader.reference-full\tunmet\ta reference cell failed a grader check"
} elseif {[llength $missing]} {
    puts $h "grader.reference-full\tunmet\treferences graded pass ([join $cells {, }]); labs not built: [join $missing {, }]"
} else {
    puts $h "grader.reference-full\tmet\treference cells graded: [join $cells {, }]"
}
if {[llength $missing]} {
    puts $h "grader.start-partial\tunmet\tlabs not built: [join $missing {, }]"
}
close $h
exit $rc
