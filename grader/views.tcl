# EFLAB grader: rebuild every view of a cell from its .mag (EFLAB specification §8.1), inside Magic.
# Writes into OUT: <cell>.gds, <cell>.lef, lvs.spice, c.spice, rc.magic.spice (Magic's RC netlist),
# rc.spice (the same with each net's capacitance counted once, grader/rccaps.tcl), and for DRC
# <cell>_taptest.gds (tap | cell | tap) and <cell>_array.gds (3 columns x 2 rows, the upper row
# mirrored, tap cells at both row ends), per §8.2.
namespace eval eflab::views {}
source [file join [file dirname [file normalize [info script]]] rccaps.tcl]

# Units of a .mag under "magscale 1 2": 0.005 um.
proc eflab::views::u {um} { expr {int(round($um / 0.005))} }

# Read the FIXED_BBOX of a .mag file (in .mag units); error if absent.
proc eflab::views::fixed_bbox {magfile} {
    set s [eflab::grade::readfile $magfile]
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $s -> x0 y0 x1 y1]} {
        error "$magfile has no FIXED_BBOX property"
    }
    list $x0 $y0 $x1 $y1
}

# Write a .mag holding instances: insts is a list of {cellname id xform bbox}.
proc eflab::views::write_parent {file name insts} {
    set s "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    foreach i $insts {
        lassign $i cell id xf bb
        append s "use $cell $id\ntimestamp 0\ntransform $xf\nbox $bb\n"
    }
    append s "<< end >>\n"
    eflab::grade::writefile $file $s
}

# Build the tap|cell|tap and the 3x2 mirrored array around CELL (its .mag in DIR).
proc eflab::views::build_arrays {cell dir tapmag} {
    set tb [fixed_bbox $tapmag]
    set cb [fixed_bbox [file join $dir $cell.mag]]
    set tw [expr {[lindex $tb 2]-[lindex $tb 0]}]
    set cw [expr {[lindex $cb 2]-[lindex $cb 0]}]
    set h  [u $eflab::tpl::row_h]
    set tap [file rootname [file tail $tapmag]]
    # tap | cell | tap
    set insts [list \
        [list $tap t0 "1 0 0 0 1 0" $tb] \
        [list $cell c0 "1 0 $tw 0 1 0" $cb] \
        [list $tap t1 "1 0 [expr {$tw+$cw}] 0 1 0" $tb]]
    write_parent [file join $dir ${cell}_taptest.mag] ${cell}_taptest $insts
    # 3 x 2 array, row 1 mirrored about its VPWR rail (shares VPWR with row 0), columns abut;
    # odd columns mirrored left-right as well, so each cell abuts itself both ways.
    set insts {}
    for {set r 0} {$r < 2} {incr r} {
        set x 0
        set yf [expr {$r == 0 ? "0 1 0" : "0 -1 [expr {2*$h}]"}]
        lappend insts [list $tap t${r}_l "1 0 $x $yf" $tb]; incr x $tw
        for {set c 0} {$c < 3} {incr c} {
            if {$c % 2} {
                lappend insts [list $cell c${r}_$c "-1 0 [expr {$x+$cw}] $yf" $cb]
            } else {
                lappend insts [list $cell c${r}_$c "1 0 $x $yf" $cb]
            }
            incr x $cw
        }
        lappend insts [list $tap t${r}_r "1 0 $x $yf" $tb]
    }
    write_parent [file join $dir ${cell}_array.mag] ${cell}_array $insts
}

# Rebuild all views.  MAG: the submitted .mag; OUT: run folder.  Returns the context dict.
proc eflab::views::build {mag out} {
    set root $eflab::grade::root
    set cell [file rootname [file tail $mag]]
    set src [file join $out src]
    file delete -force $src
    file mkdir $src
    if {![file exists $mag]} { error "missing .mag file $mag" }
    file copy -force $mag [file join $src $cell.mag]
    set tapmag [file join $root cells $eflab::tpl::tap_cell.mag]
    if {$cell ne $eflab::tpl::tap_cell} {
        if {![file exists $tapmag]} { error "missing tap cell $tapmag" }
        file copy -force $tapmag [file join $src [file tail $tapmag]]
    }
    set tapmag [file join $src [file tail $tapmag]]
    build_arrays $cell $src $tapmag
    set ctx [dict create cell $cell mag $mag out $out src $src]
    set here [pwd]
    cd $src
    addpath $src
    # GDS and LEF of the cell alone
    load $cell -dereference
    select top cell
    gds write [file join $out $cell.gds]
    lef write [file join $out $cell.lef]
    dict set ctx gds [file join $out $cell.gds]
    dict set ctx lef [file join $out $cell.lef]
    # Extraction runs in the src folder: ext2spice reads the .ext files from the current folder.
    extract style ngspice()
    extract all
    # LVS netlist (no parasitics)
    ext2spice lvs
    ext2spice -o [file join $out lvs.spice]
    dict set ctx spice_lvs [file join $out lvs.spice]
    # Netlist with capacitance
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [file join $out c.spice]
    dict set ctx spice_c [file join $out c.spice]
    # Netlist with resistance and capacitance.  Magic 8.3.629's "extresist all" ended in a
    # segmentation fault on eflab__tap_1 (no device, substrate taps): a cell whose .ext holds no
    # device line gets its rc.spice from the capacitance-only extraction (nothing to resist-extract).
    set ndev 0
    foreach e [glob -nocomplain [file join $src *.ext]] {
        if {[string match *.res.ext $e]} continue
        incr ndev [regexp -all -line {^device } [eflab::grade::readfile $e]]
    }
    dict set ctx devices $ndev
    if {$ndev > 0} {
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o [file join $out rc.magic.spice]
        ext2spice extresist off
    } else {
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o [file join $out rc.magic.spice]
    }
    foreach f {lvs.spice c.spice rc.magic.spice} {
        if {![file exists [file join $out $f]]} { error "extraction wrote no $f" }
    }
    # Magic's RC netlist counts each net's coupling capacitance twice (grader/rccaps.tcl says
    # where and why); rc.spice is that netlist with each net's capacitance counted once, checked
    # net by net against the C-only netlist.  When it cannot be corrected (Magic's RC netlist of
    # a faulty layout can join nets that the C-only netlist keeps apart) there is no rc.spice:
    # the checks that simulate it fail with the reason (eflab::grade::rc_netlist), the others run.
    file delete [file join $out rc.spice]
    if {[catch {eflab::rccaps::correct [eflab::grade::readfile [file join $out rc.magic.spice]] \
            [eflab::grade::readfile [file join $out c.spice]] $cell} text]} {
        dict set ctx rc_error $text
    } else {
        eflab::grade::writefile [file join $out rc.spice] $text
    }
    dict set ctx spice_rc [file join $out rc.spice]
    # DRC arrangements
    foreach v {taptest array} {
        load ${cell}_$v -dereference
        select top cell
        gds write [file join $out ${cell}_$v.gds]
        dict set ctx gds_$v [file join $out ${cell}_$v.gds]
        dict set ctx top_$v ${cell}_$v
    }
    cd $here
    return $ctx
}
