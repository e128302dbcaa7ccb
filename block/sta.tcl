# EFLAB routed block: ring period by OpenSTA from the Liberty file and OpenRCX parasitics
# (EFLAB specification §9.3, §9.4, §4.3).
#   openroad -no_init -exit block/sta.tcl
# Env: EFLAB_BLOCK_ODB (routed block), EFLAB_BLOCK_LIB (the corner's Liberty file),
#      EFLAB_BLOCK_CORNER (a corner of block/config.tcl), EFLAB_BLOCK_OUT (output folder),
#      PDK_ROOT.  Writes <out>/<corner>.spef and <out>/sta_<corner>.txt (key value lines).
#
# Method.  One stage (config sta_break_stage, x0) gets `set_disable_timing -from A -to Y`, so its
# output pin is the start of an unconstrained path through the other N-1 stages back to its own
# input.  A rise-start trip is: the stage output rises at t = 0, the edge runs through the N-1
# stages (arrival of the rising edge at the stage's input, an even number of inversions), then
# through the stage itself (its A rise -> Y fall arc, from report_dcalc with the arriving slew).
# A fall-start trip likewise.  Each trip is half a period; period = rise trip + fall trip.
# The start pin's slew is set (set_assigned_transition) to the stage's own output slew and the
# sum is repeated until it changes by less than 1e-6 (relative), at most 8 times.
# The period is computed with the SDC's derates set back to 1.0 (the figure compared with
# simulation); the trips with the SDC's derates are reported beside it.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block config.tcl]
source [file join $root block liberty.tcl]
proc fail {msg} { puts stderr "block sta: $msg"; exit 1 }
proc need_env {v} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
    return $::env($v)
}
set odb    [need_env EFLAB_BLOCK_ODB]
set lib    [need_env EFLAB_BLOCK_LIB]
set corner [need_env EFLAB_BLOCK_CORNER]
set out    [file normalize [need_env EFLAB_BLOCK_OUT]]
set pdk    [need_env PDK_ROOT]
if {![dict exists $eflab::block::corners $corner]} { fail "unknown corner $corner" }
lassign [dict get $eflab::block::corners $corner] model temp rulesname
set rules [file join $pdk sky130A libs.tech openlane $rulesname]
foreach f [list $odb $lib $rules] { if {![file exists $f]} { fail "missing $f" } }
file mkdir $out
set brk $eflab::block::sta_break_stage
set n   $eflab::block::stages

# Values the SDC takes from the corner's Liberty file.
proc eflab_lib_slew {n} { eflab::lib::slew_at $::lib $n }
proc eflab_lib_pin_cap {cell pin} { eflab::lib::pin_cap $::lib $cell $pin }

read_db $odb
read_liberty $lib
if {[catch {read_sdc [file join $root block ring29_inv.sdc]} err]} { fail "read_sdc: $err" }
foreach v {eflab_sdc_derate_early eflab_sdc_derate_late eflab_sdc_slew_index eflab_sdc_input_slew \
           eflab_sdc_load_pins eflab_sdc_load} {
    if {![info exists ::$v]} { fail "the SDC did not set $v" }
}
extract_parasitics -ext_model_file $rules
set spef [file join $out $corner.spef]
write_spef $spef
read_spef $spef
set_disable_timing -from A -to Y [get_cells $brk]

# Ring order: stage i drives the input of stage i+1 (block/ring.tcl).  Stage names x0..x(n-1).
if {$brk ne "x0"} { fail "sta_break_stage must be x0 (the ring order below starts there)" }

# report_dcalc of the broken stage: {rise_in_delay rise_in_out_slew fall_in_delay fall_in_out_slew}
proc dcalc_break {} {
    set f [file join $::out dcalc.txt]
    report_dcalc -from [get_pins $::brk/A] -to [get_pins $::brk/Y] -max -digits 6 > $f
    set h [open $f]; set s [read $h]; close $h
    set r {}
    foreach arc [list {A \^ -> Y v} {A v -> Y \^}] {
        if {![regexp -indices -line "^$arc\$" $s idx]} { fail "report_dcalc has no arc '$arc'" }
        set rest [string range $s [lindex $idx 1] end]
        if {![regexp -line {^Delay = (\S+)$} $rest -> d] || ![string is double -strict $d]} { fail "report_dcalc: no Delay for '$arc'" }
        if {![regexp -line {^Slew = (\S+)$} $rest -> sl] || ![string is double -strict $sl]} { fail "report_dcalc: no Slew for '$arc'" }
        lappend r $d $sl
    }
    return $r
}

# Arrival at stage i's input pin for the edge that started as TR (rise|fall) at the broken
# stage's output.  minmax: max|min.
proc arr {i tr minmax} {
    # stage i's input is i-1 inversions after the start pin (i = n for the broken stage's input)
    set inv [expr {$i - 1}]
    set t [expr {($inv % 2 == 0) ? $tr : ($tr eq "rise" ? "fall" : "rise")}]
    set pin [expr {$i == $::n ? "$::brk/A" : "x$i/A"}]
    get_property [get_pins $pin] arrival_${minmax}_$t
}

# The chain must reach every stage: a timing path from the broken stage's output through each
# other stage's input (find_timing_paths -through; an input where OpenSTA restarted or cut the
# ring has none).  Checked once, before the evaluations.
proc reach_check {} {
    for {set i 1} {$i <= $::n} {incr i} {
        set pin [expr {$i == $::n ? "$::brk/A" : "x$i/A"}]
        set p [find_timing_paths -from [get_pins $::brk/Y] -through [get_pins $pin] -unconstrained -path_delay max]
        if {![llength $p]} { fail "OpenSTA did not time the ring through stage $i: no path from $::brk/Y through $pin" }
    }
}
# Stage delays of the last evaluation that are negative (the table's delay at the slew the stage
# sees is below zero; EFLAB specification §8.7 allows no negative delay entry): a list of
# "stage edge delay" items, written to the report, judged by block/run.tcl as a figure.
set negative {}
# One evaluation: the two trips (max arrivals) with the current start slews.
proc trips {} {
    report_checks -unconstrained > /dev/null
    set ::negative {}
    foreach tr {rise fall} {
        set prev [arr 1 $tr max]
        for {set i 2} {$i <= $::n} {incr i} {
            set a [arr $i $tr max]
            if {!($a > $prev)} { lappend ::negative [list [expr {$i - 1}] $tr [expr {$a - $prev}] [arr [expr {$i - 1}] $tr max]] }
            set prev $a
        }
    }
    lassign [dcalc_break] d_rf s_f d_fr s_r
    set trip_r [expr {[arr $::n rise max] + $d_rf}]
    set trip_f [expr {[arr $::n fall max] + $d_fr}]
    list $trip_r $trip_f $s_r $s_f
}

reach_check
# Nominal: derates back to 1.0.
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set prev 0
set conv 0
for {set it 1} {$it <= 8} {incr it} {
    lassign [trips] trip_r trip_f s_r s_f
    set p [expr {$trip_r + $trip_f}]
    if {$prev > 0 && abs($p - $prev) <= 1e-6 * $p} { set conv 1; break }
    set prev $p
    set_assigned_transition -rise $s_r [get_pins $brk/Y]
    set_assigned_transition -fall $s_f [get_pins $brk/Y]
}
if {!$conv} { fail "the ring period did not converge in 8 evaluations" }
set nom_r [arr $n rise max]
set nom_f [arr $n fall max]
set nom_rmin [arr $n rise min]
# With the SDC's derates: arrivals over the N-1 timed stages.
set_timing_derate -early $eflab_sdc_derate_early
set_timing_derate -late  $eflab_sdc_derate_late
report_checks -unconstrained > /dev/null
set late_ratio  [expr {[arr $n rise max] / $nom_r}]
set early_ratio [expr {[arr $n rise min] / $nom_rmin}]

set s_per_ui [sta::time_ui_sta 1.0]
set h [open [file join $out sta_$corner.txt] w]
puts $h "corner $corner"
puts $h "liberty [file normalize $lib]"
puts $h "rules $rulesname"
puts $h "sdc_derate_early $eflab_sdc_derate_early"
puts $h "sdc_derate_late $eflab_sdc_derate_late"
puts $h "sdc_slew_index $eflab_sdc_slew_index"
puts $h "sdc_input_slew $eflab_sdc_input_slew"
puts $h "lib_slew_index [join [eflab::lib::slew_index $lib] { }]"
puts $h "sdc_load_pins $eflab_sdc_load_pins"
puts $h "sdc_load $eflab_sdc_load"
puts $h "lib_inv1_a_cap [eflab::lib::pin_cap $lib eflab__inv_1 A]"
puts $h "late_ratio $late_ratio"
puts $h "early_ratio $early_ratio"
puts $h "iterations $it"
puts $h "trip_rise_s [expr {$trip_r * $s_per_ui}]"
puts $h "trip_fall_s [expr {$trip_f * $s_per_ui}]"
puts $h "period_s [expr {$p * $s_per_ui}]"
puts $h "negative_stage_delays [llength $negative]"
if {[llength $negative]} {
    puts $h "negative_stage_delay_detail [join [lmap x $negative { lassign $x st tr d a; format {stage x%d (%s-start trip) %.4g s} $st $tr [expr {$d * $s_per_ui}] }] {; }]"
}
close $h
puts "block sta: $corner period [expr {$p * $s_per_ui}] s ($it evaluations)"
