#!/usr/bin/env tclsh
# Generate the EFLAB technology LEF at build time: the kit's sky130_fd_sc_hd technology LEF
# (read from $PDK_ROOT, never copied into the repository) with SITE eflab15t added
# (EFLAB specification §3.1: CLASS CORE, SYMMETRY Y, SIZE 0.46 BY 5.10).
#   tclsh template/techlef.tcl OUT.tlef ?nom|min|max?
source [file join [file dirname [file normalize [info script]]] template.tcl]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "techlef: PDK_ROOT is not set"; exit 1
}
lassign $argv out corner
if {$out eq ""} { puts stderr "usage: techlef.tcl OUT.tlef ?nom|min|max?"; exit 1 }
if {$corner eq ""} { set corner nom }
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__$corner.tlef]
if {![file exists $kit]} { puts stderr "techlef: missing kit technology LEF $kit"; exit 1 }
set h [open $kit]; set s [read $h]; close $h
set site [format "SITE %s\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE %.2f BY %.2f ;\nEND %s\n\n" \
    $eflab::tpl::site_name $eflab::tpl::site_w $eflab::tpl::row_h $eflab::tpl::site_name]
# Insert before the first LAYER statement, after the kit's own SITE definitions.
set i [string first "\nLAYER " $s]
if {$i < 0 || [string first "\nSITE unithd" $s] < 0} { puts stderr "techlef: $kit has no SITE/LAYER section"; exit 1 }
set s "[string range $s 0 $i]# EFLAB 15-track site (EFLAB specification 3.1)\n$site[string range $s [expr {$i+1}] end]"
file mkdir [file dirname [file normalize $out]]
set h [open $out w]; puts -nonewline $h $s; close $h
puts "techlef: wrote $out from $kit"
