# EFLAB kit comparison (EFLAB specification, §6.3): extract the EFLAB cell and the kit cell with
# the same Magic commands as the grader's C netlist (grader/views.tcl: extract style ngspice(),
# extract all, ext2spice lvs, ext2spice cthresh 0; the kit magicrc's ext2spice scale off).
# Run inside Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc compare/extract.tcl
# One Magic run per netlist.  Environment: PDK_ROOT; CMP_OUT (run folder); CMP_WHICH (eflab,
# kit or kitmag: which netlist, its folder CMP_OUT/CMP_WHICH is made fresh); CMP_EFLAB_MAG (the
# EFLAB .mag); CMP_KIT_CELL (kit cell name, in sky130_fd_sc_hd).
# Writes, under CMP_OUT:
#   eflab/<cell>.spice    the EFLAB cell, loaded from a copy of its .mag
#   kit/<cell>.spice      the kit cell, loaded by `gds read` of the kit's GDS library (its layout
#                         as shipped) in a folder of its own
#   kitmag/<cell>.spice   the kit cell again, from a copy of the kit's .mag with its
#                         GDS_FILE/GDS_START/GDS_END properties removed (its paint); the driver
#                         compares the two kit netlists
#   <which>/done          written last
# A kit cell name that the kit lacks fails the run, naming the file it was looked up in (the
# GDS library for kit, the cell's .mag for kitmag).
# Nothing is written into the repository.
proc fail {msg} { puts stderr "compare/extract: $msg"; exit 1 }

foreach v {PDK_ROOT CMP_OUT CMP_WHICH CMP_EFLAB_MAG CMP_KIT_CELL} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
}
set pdk  [file join $::env(PDK_ROOT) sky130A]
set out  [file normalize $::env(CMP_OUT)]
set emag [file normalize $::env(CMP_EFLAB_MAG)]
set kcell $::env(CMP_KIT_CELL)
set which $::env(CMP_WHICH)
set kgds [file join $pdk libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
set kmag [file join $pdk libs.ref sky130_fd_sc_hd mag $kcell.mag]
set ecell [file rootname [file tail $emag]]

if {$which ni {eflab kit kitmag}} { fail "CMP_WHICH must be eflab, kit or kitmag, not '$which'" }
# Each run reads only its own source, and fails naming the file that lacks the cell.
set src [dict get [dict create eflab $emag kit $kgds kitmag $kmag] $which]
if {![file exists $src]} { fail "missing $src" }
set dir [file join $out $which]
file delete -force $dir
file mkdir $dir

proc rd {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc wr {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# The extraction, the same for every cell: the grader's C-netlist commands.
proc extract_c {dir cell} {
    cd $dir
    load $cell -dereference
    select top cell
    if {[cellname list self] ne $cell} { fail "loaded [cellname list self], expected $cell" }
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [file join $dir $cell.spice]
    if {![file exists [file join $dir $cell.spice]]} { fail "extraction of $cell wrote no netlist" }
}

switch -- $which {
    eflab {
        # EFLAB cell: a copy of its .mag.
        file copy $emag [file join $dir $ecell.mag]
        extract_c $dir $ecell
    }
    kit {
        # Kit cell from the kit's GDS library.
        cd $dir
        gds readonly true
        gds read $kgds
        # `load` of a name the library lacks would make a new, empty cell: refuse it here.
        if {[lsearch -exact [cellname list allcells] $kcell] < 0} { fail "cell $kcell not found in $kgds" }
        extract_c $dir $kcell
    }
    kitmag {
        # Kit cell from the kit's .mag paint: a copy without the GDS pointer properties.
        set s {}
        foreach line [split [rd $kmag] \n] {
            if {[regexp {^string (GDS_FILE|GDS_START|GDS_END) } $line]} continue
            lappend s $line
        }
        wr [file join $dir $kcell.mag] [join $s \n]
        extract_c $dir $kcell
    }
}
wr [file join $dir done] "ok\n"
exit 0
