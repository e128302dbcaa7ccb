# EFLAB block: write the cell LEFs the block flow reads, inside Magic (EFLAB specification §9.1).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/lef.tcl
# Env: EFLAB_BLOCK_LEFDIR (output folder).  For each cell of the block: lib/<cell>.lef when it is
# committed, else `lef write` from the cell's .mag.  The tap and fill cells get CLASS CORE WELLTAP
# and CORE SPACER in the copy written here (OpenROAD's tapcell and filler_placement need them).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template template.tcl]
proc fail {msg} { puts stderr "block lef: $msg"; exit 1 }
if {![info exists env(EFLAB_BLOCK_LEFDIR)] || $env(EFLAB_BLOCK_LEFDIR) eq ""} { fail "EFLAB_BLOCK_LEFDIR is not set" }
set out [file normalize $env(EFLAB_BLOCK_LEFDIR)]
file mkdir $out
set cells [list \
    eflab__inv_1  [file join $root labs inv eflab__inv_1.mag]  CORE \
    eflab__tap_1  [file join $root cells eflab__tap_1.mag]      {CORE WELLTAP} \
    eflab__fill_1 [file join $root cells eflab__fill_1.mag]     {CORE SPACER}]
foreach {cell mag class} $cells {
    set committed [file join $root lib $cell.lef]
    set dst [file join $out $cell.lef]
    if {[file exists $committed]} {
        set h [open $committed]; set s [read $h]; close $h
        set src "committed $committed"
    } else {
        if {![file exists $mag]} { fail "missing $mag" }
        if {[catch {
            load [file rootname $mag] -dereference
            select top cell
            lef write $dst
        } err]} { fail "lef write $cell: $err" }
        if {![file exists $dst]} { fail "lef write wrote no $dst" }
        set h [open $dst]; set s [read $h]; close $h
        set src "lef write from $mag"
    }
    # Set the macro's CLASS (the first CLASS line of the macro).
    if {![regexp -line {^\s*CLASS ([^;]*);} $s -> have]} { fail "$cell: LEF has no CLASS line" }
    set have [string trim $have]
    if {$have ne $class} {
        regsub -line {^(\s*)CLASS [^;]*;} $s "\\1CLASS $class ;" s
        puts "block lef: $cell CLASS $have -> $class in the block's copy"
    }
    set h [open $dst w]; puts -nonewline $h $s; close $h
    puts "block lef: $cell ($src) -> $dst"
}
exit 0
