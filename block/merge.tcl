# EFLAB routed block: merged GDS and Magic DRC (EFLAB specification §9.2), inside Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/merge.tcl
# Env: EFLAB_TECHLEF, EFLAB_BLOCK_DEF (routed DEF), EFLAB_BLOCK_OUT (output folder).
# `lef read` of the tech LEF (layers, vias), `def read` of the routed DEF with the cells' .mag
# files on the search path, `gds write` <out>/ring29_inv.gds, then drc(full) over the whole block:
# <out>/magic_drc.txt lists "style", "cell <name> <path>", "why <count> <message>", "total", "end".
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block config.tcl]
proc fail {msg} { puts stderr "block merge: $msg"; exit 1 }
foreach v {EFLAB_TECHLEF EFLAB_BLOCK_DEF EFLAB_BLOCK_OUT} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "$v is not set" }
}
set out [file normalize $env(EFLAB_BLOCK_OUT)]
file mkdir $out
set top $eflab::block::top
set celldirs [list [file join $root labs inv] [file join $root cells]]
foreach f [list $env(EFLAB_TECHLEF) $env(EFLAB_BLOCK_DEF)] { if {![file exists $f]} { fail "missing $f" } }
foreach d $celldirs { addpath $d }
if {[catch {
    lef read $env(EFLAB_TECHLEF)
    def read $env(EFLAB_BLOCK_DEF)
} err]} { fail "def read: $err" }
# Every cell of the block must come from its .mag file in the repository.
set used {}
foreach c {eflab__inv_1 eflab__tap_1 eflab__fill_1} {
    set p [cellname list filepath $c]
    set ok 0
    # (`cellname list filepath` gives the file's path without the .mag extension)
    foreach d $celldirs { if {[file normalize $p] eq [file normalize [file join $d $c]]} { set ok 1 } }
    if {!$ok} { fail "cell $c was not read from the repository's .mag files (path '$p')" }
    lappend used "cell $c $p.mag"
}
load $top
select top cell
if {[catch {gds write [file join $out $top.gds]} err]} { fail "gds write: $err" }
if {![file exists [file join $out $top.gds]]} { fail "gds write wrote no file" }

drc style drc(full)
drc euclidean on
drc check
drc catchup
set r [drc listall why]
set total 0
set lines {}
foreach {msg boxes} $r {
    set n [llength $boxes]
    incr total $n
    lappend lines "why $n $msg"
}
set h [open [file join $out magic_drc.txt] w]
puts $h "style [drc list style]"
foreach l $used { puts $h $l }
foreach l $lines { puts $h $l }
puts $h "total $total"
puts $h "end"
close $h
puts "block merge: drc(full) $total error areas"
quit -noprompt
