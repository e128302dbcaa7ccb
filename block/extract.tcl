# EFLAB routed block: extraction of the merged GDS (EFLAB specification §9.2, §9.3), inside Magic.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/extract.tcl
# Env: EFLAB_BLOCK_GDS (merged GDS), EFLAB_BLOCK_OUT (output folder; the .ext files go there).
# Writes <out>/ring29_inv.lvs.spice (ext2spice lvs) and <out>/ring29_inv.c.spice (with
# capacitance, cthresh 0).  Resistance is not extracted: `extresist all` on this hierarchical block
# ended in a segmentation fault in Magic 8.3.629 (reports/block.md).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block config.tcl]
proc fail {msg} { puts stderr "block extract: $msg"; exit 1 }
foreach v {EFLAB_BLOCK_GDS EFLAB_BLOCK_OUT} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "$v is not set" }
}
set gds [file normalize $env(EFLAB_BLOCK_GDS)]
set out [file normalize $env(EFLAB_BLOCK_OUT)]
set top $eflab::block::top
if {![file exists $gds]} { fail "missing $gds" }
file mkdir $out
cd $out
if {[catch {gds read $gds} err]} { fail "gds read: $err" }
if {[lsearch [cellname list allcells] $top] < 0} { fail "no cell $top in $gds" }
load $top
select top cell
extract style ngspice()
extract all
ext2spice lvs
ext2spice -o [file join $out $top.lvs.spice]
ext2spice lvs
ext2spice cthresh 0
ext2spice -o [file join $out $top.c.spice]
foreach f [list $top.lvs.spice $top.c.spice] {
    if {![file exists [file join $out $f]]} { fail "extraction wrote no $f" }
}
puts "block extract: wrote $top.lvs.spice $top.c.spice"
quit -noprompt
