# Drawing helpers for EFLAB cells (run inside Magic with the kit's magicrc).
# Coordinates are in microns; every shape of a cell is placed by hand in the cell's own
# draw script (cells/draw/<cell>.tcl) through these few procs.
set eflab_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $eflab_root template template.tcl]

proc um {v} { return "${v}um" }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc erase_rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    erase $layer
}
# A port label: text on LAYER over the rectangle, with index, class and use.
proc pin {name layer x0 y0 x1 y1 idx class use} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port $name make $idx
    port $name class $class
    port $name use $use
}
# Rails, wells, implant bands and the fixed bounding box of a cell WIDTH microns wide.
proc template_frame {w {lefclass CORE}} {
    set h $eflab::tpl::row_h
    set m $eflab::tpl::rail_met1_half
    set l $eflab::tpl::rail_li1_half
    foreach yc [list 0 $h] {
        rect metal1 0 [expr {$yc-$m}] $w [expr {$yc+$m}]
        rect locali 0 [expr {$yc-$l}] $w [expr {$yc+$l}]
        for {set x 0.23} {$x < $w} {set x [expr {$x + 0.46}]} {
            rect viali [expr {$x-0.085}] [expr {$yc-0.085}] [expr {$x+0.085}] [expr {$yc+0.085}]
        }
    }
    lassign $eflab::tpl::nwell_y ny0 ny1
    rect nwell 0 $ny0 $w $ny1
    rect pwell 0 0 $w $ny0
    # implant and threshold bands, one MASKHINTS property per layer (NSDM, PSDM, LVTN)
    set hints [dict create NSDM {} PSDM {} LVTN {}]
    foreach {layer yr} $eflab::tpl::bands {
        lassign $yr y0 y1
        dict lappend hints [string toupper $layer] 0 [expr {int(round($y0/0.005))}] [expr {int(round($w/0.005))}] [expr {int(round($y1/0.005))}]
    }
    # MASKHINTS set through "property" came out empty in Magic 8.3.629; end_cell writes them
    # into the saved .mag as "string MASKHINTS_<layer> x0 y0 x1 y1 ..." in .mag units.
    set ::eflab_maskhints $hints
    set ::eflab_npc {}
    property FIXED_BBOX "0 0 [expr {int(round($w/0.005))}] [expr {int(round($h/0.005))}]"
    property LEFsite $eflab::tpl::site_name
    property LEFclass $lefclass
    property LEFsymmetry "X Y"
}
# Rail pins VPWR / VGND on met1 and body pins VPB (nwell) / VNB (pwell).
proc rail_pins {w first_idx} {
    set h $eflab::tpl::row_h
    set m $eflab::tpl::rail_met1_half
    pin VGND metal1 0 [expr {-$m}] $w $m $first_idx inout ground
    pin VPWR metal1 0 [expr {$h-$m}] $w [expr {$h+$m}] [expr {$first_idx+1}] inout power
    pin VNB pwell 0.145 0.10 0.315 0.27 [expr {$first_idx+2}] inout ground
    pin VPB nwell 0.145 4.83 0.315 5.00 [expr {$first_idx+3}] inout power
}
proc begin_cell {name} {
    cellname rename (UNNAMED) $name
    load $name
    snap internal
}
proc end_cell {name dir} {
    select top cell
    set f [file join $dir $name.mag]
    save $f
    set h [open $f]; set s [read $h]; close $h
    set add ""
    set hints $::eflab_maskhints
    if {[llength $::eflab_npc]} {
        set r {}
        foreach v $::eflab_npc { lappend r [expr {int(round($v/0.005))}] }
        lappend hints NPC $r
    }
    foreach {k v} $hints { append add "string MASKHINTS_$k $v\n" }
    regsub -all -line {^string MASKHINTS_\S+\s*\n} $s "" s
    regsub -all -line {^string FIXED_BBOX } $s "${add}string FIXED_BBOX " s
    regsub -line {^timestamp \d+$} $s "timestamp 0" s
    set h [open $f w]; puts -nonewline $h $s; close $h
}
