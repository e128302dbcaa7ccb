# EFLAB grader checks lvs and dc_physical.
# lvs (EFLAB specification §8.3): netgen with the kit's setup compares the extracted netlist
# (lvs.spice, no parasitics) with the hand-written schematic.  A pass needs all of: a unique match,
# no property error (the setup's 1 % W and L tolerance), every pin matched, and the extracted
# .subckt port order equal to the schematic's (netgen matches pins by name, so the grader compares
# the two lines itself).  netgen exits 0 whatever the result: its report is parsed, and a report
# without a final result fails.
# A schematic with no device (tap and fill cells) gives netgen nothing to compare ("has no elements
# and/or nodes.  Not checked."), so such a cell is compared by the grader itself: no device on
# either side, the same ports in the same order, and the same ports joined into one net (a tap
# cell joins its body ties VNB to VGND and VPB to VPWR; nothing else may be joined).
# dc_physical (EFLAB specification §8.4, cells with no logic, tap and fill): no device in the
# extracted netlist and VPWR and VGND on distinct nets.
namespace eval eflab::lvs {
    variable netgen_timeout_s 300
    # Ports that a cell of the given kind joins by design (the tap cell's purpose, §3.2).
    variable kind_ties {tap {{VNB VGND} {VPB VPWR}}}
}

# The schematic of the graded cell: the lab's <cell>.spice when a lab folder is given, else the
# schematic listed in template/cells.tcl.
proc eflab::lvs::schematic_path {ctx} {
    set cell [dict get $ctx cell]
    set lab [expr {[dict exists $ctx lab] ? [dict get $ctx lab] : ""}]
    if {$lab ne ""} {
        set f [file normalize [file join $lab $cell.spice]]
        if {![file exists $f]} { error "missing schematic $f" }
        return $f
    }
    set rel [eflab::cells::get $cell schematic]
    if {$rel eq ""} { error "no schematic listed for $cell in template/cells.tcl" }
    set f [file normalize [file join $eflab::grade::root $rel]]
    if {![file exists $f]} { error "missing schematic $f" }
    return $f
}

# Read the subcircuit CELL from a SPICE file: returns a dict with ports (in order) and devices
# (element lines, continuation lines joined).  Errors when the subcircuit is missing or unclosed.
proc eflab::lvs::read_subckt {file cell} {
    set text [eflab::grade::readfile $file]
    # join continuation lines
    set lines {}
    foreach raw [split $text \n] {
        set l [string trimright $raw]
        if {[string index [string trimleft $l] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim [string range [string trimleft $l] 1 end]]"
        } else {
            lappend lines $l
        }
    }
    set in 0; set found 0; set ports {}; set devices {}
    foreach l $lines {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set w0 [string tolower [lindex $t 0]]
        if {!$in} {
            if {$w0 eq ".subckt" && [lindex $t 1] eq $cell} {
                if {$found} { error "$file defines $cell twice" }
                set in 1; set found 1
                foreach p [lrange $t 2 end] {
                    if {[string first = $p] >= 0 || [string tolower $p] eq "params:"} break
                    lappend ports $p
                }
            }
            continue
        }
        if {$w0 eq ".ends"} { set in 0; continue }
        if {$w0 eq ".subckt"} { error "$file: nested .subckt inside $cell" }
        if {[string index $w0 0] eq "."} continue
        lappend devices $t
    }
    if {!$found} { error "$file has no .subckt $cell" }
    if {$in} { error "$file: .subckt $cell has no .ends" }
    dict create ports $ports devices $devices
}

# Judge a netgen LVS report (the text of its output file).  Returns {PASS|FAIL detail}.
proc eflab::lvs::judge_netgen {text} {
    set finals [regexp -all -inline -line {^Final result:.*$} $text]
    if {![llength $finals]} { return [list FAIL "netgen report has no final result (run incomplete)"] }
    set final [string trim [lindex $finals end]]
    set why {}
    if {$final ne "Final result: Circuits match uniquely."} { lappend why "'$final'" }
    if {[regexp -line {has no elements and/or nodes\.\s+Not checked} $text]} { lappend why "netgen did not compare (no elements)" }
    if {[regexp -line {^Netlists do not match} $text]} { lappend why "netlists do not match" }
    if {![regexp -line {^Netlists match uniquely\.$} $text]} {
        if {[regexp -line {^Netlists match uniquely with property errors\.} $text]} {
            lappend why "netlists match only with property errors"
        } else {
            lappend why "no 'Netlists match uniquely.' line"
        }
    }
    if {[regexp -line {^Property errors were found\.} $text]} { lappend why "property errors were found" }
    set deltas [regexp -all -inline -line {^.*\(delta=[^)]*\).*$} $text]
    if {[llength $deltas]} { lappend why "property mismatch: [string trim [regsub -all {\s+} [lindex $deltas 0] { }]]" }
    if {[regexp -line {\*\*Mismatch\*\*} $text]} { lappend why "pin rows marked **Mismatch**" }
    if {[regexp -line {failed pin matching} $text]} { lappend why "top level cell failed pin matching" }
    if {[regexp -line {\(no pin} $text]} { lappend why "a node has no pin" }
    if {[regexp -line {\(no matching pin\)} $text]} { lappend why "a pin has no matching pin" }
    if {[llength $why]} { return [list FAIL [join $why {; }]] }
    list PASS "netgen: circuits match uniquely, no property error, all pins matched"
}

# Union-find root of N in the dict variable PV (name -> parent).
proc eflab::lvs::find {pv n} {
    upvar $pv p
    while {[dict exists $p $n] && [dict get $p $n] ne $n} { set n [dict get $p $n] }
    return $n
}

# Ports and nets of a flat Magic .ext file: returns a dict with ports (name -> index) and
# groups (list of sorted lists of port names on one net).  Errors on a hierarchical .ext.
proc eflab::lvs::ext_nets {extfile} {
    set text [eflab::grade::readfile $extfile]
    set ports [dict create]
    set parent [dict create]
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq ""} continue
        switch -- [lindex $t 0] {
            use - merge { error "$extfile is hierarchical ([lindex $t 0] line): only flat cells are compared without netgen" }
            port {
                set n [lindex $t 1]; set i [lindex $t 2]
                if {![string is integer -strict $i]} { error "$extfile: unparsed port line: $t" }
                dict set ports $n $i
                if {![dict exists $parent $n]} { dict set parent $n $n }
            }
            equiv {
                set a [find parent [lindex $t 1]]; set b [find parent [lindex $t 2]]
                dict set parent $a $b
                if {![dict exists $parent $b]} { dict set parent $b $b }
            }
        }
    }
    set g [dict create]
    foreach n [dict keys $ports] { dict lappend g [find parent $n] $n }
    set groups {}
    dict for {r ns} $g { lappend groups [lsort $ns] }
    dict create ports $ports groups [lsort $groups]
}

# Group port names under a list of ties (pairs joined by design).
proc eflab::lvs::group_names {names ties} {
    set grp [dict create]
    foreach n $names { dict set grp $n [list $n] }
    foreach t $ties {
        lassign $t a b
        if {![dict exists $grp $a] || ![dict exists $grp $b]} continue
        set merged [lsort -unique [concat [dict get $grp $a] [dict get $grp $b]]]
        foreach n $merged { dict set grp $n $merged }
    }
    set r {}
    dict for {n g} $grp { lappend r $g }
    lsort -unique $r
}

# Comparison of a device-free schematic with the layout (see the file header).
proc eflab::lvs::compare_device_free {ctx sch lay} {
    variable kind_ties
    set cell [dict get $ctx cell]
    set kind [eflab::grade::kind $ctx]
    set why {}
    set nd [llength [dict get $lay devices]]
    if {$nd} { lappend why "the schematic has no device, the layout has $nd: [lindex [dict get $lay devices] 0]" }
    set ext [eflab::lvs::ext_nets [file join [dict get $ctx src] $cell.ext]]
    set lports [dict get $ext ports]
    set sports [dict get $sch ports]
    foreach p $sports { if {![dict exists $lports $p]} { lappend why "schematic port $p is not a layout port" } }
    dict for {p i} $lports { if {$p ni $sports} { lappend why "layout port $p is not in the schematic" } }
    set order {}
    foreach p [lsort -integer -index 1 [lmap {p i} $lports {list $p $i}]] { lappend order [lindex $p 0] }
    if {![llength $why] && $order ne $sports} {
        lappend why "port order: layout (port indices) '$order', schematic '$sports'"
    }
    set ties [expr {[dict exists $kind_ties $kind] ? [dict get $kind_ties $kind] : {}}]
    set want [group_names $sports $ties]
    set got [dict get $ext groups]
    if {![llength $why] && $got ne $want} {
        lappend why "nets of the ports: layout [join [lmap g $got {join $g =}] {, }], expected [join [lmap g $want {join $g =}] {, }]"
    }
    if {[llength $why]} { return [list FAIL "device-free comparison: [join $why {; }]"] }
    list PASS "device-free comparison (netgen does not compare cells without devices): no device, ports '$sports' in order, nets [join [lmap g $got {join $g =}] {, }]"
}

proc eflab::lvs::check_lvs {ctx} {
    variable netgen_timeout_s
    set cell [dict get $ctx cell]
    set schf [schematic_path $ctx]
    set sch [read_subckt $schf $cell]
    set layf [dict get $ctx spice_lvs]
    set lay [read_subckt $layf $cell]
    if {![llength [dict get $sch devices]]} {
        return [compare_device_free $ctx $sch $lay]
    }
    set pdk [eflab::grade::env PDK_ROOT]
    set setup [file join $pdk $eflab::grade::kit libs.tech netgen ${eflab::grade::kit}_setup.tcl]
    if {![file exists $setup]} { return [list FAIL "missing netgen setup $setup"] }
    set netgen [eflab::grade::tool netgen]
    set out [dict get $ctx out]
    set rep [file join $out lvs_netgen.txt]
    file delete -force $rep [file join $out lvs_netgen.json]
    set here [pwd]
    cd $out
    set r [eflab::grade::run_timed [file join $out lvs_netgen.log] $netgen_timeout_s $netgen -batch lvs \
        "[file normalize $layf] $cell" "$schf $cell" $setup $rep -json]
    cd $here
    lassign $r rc text
    if {$rc == 124} { return [list FAIL "netgen timed out after $netgen_timeout_s s"] }
    if {$rc != 0} { return [list FAIL "netgen exited $rc: [lindex [split [string trim $text] \n] end]"] }
    if {![file exists $rep]} { return [list FAIL "netgen wrote no report $rep"] }
    lassign [judge_netgen [eflab::grade::readfile $rep]] st detail
    set lp [dict get $lay ports]; set sp [dict get $sch ports]
    if {$lp ne $sp} {
        set st FAIL
        set detail "port order differs: extracted '.subckt $cell $lp', schematic '.subckt $cell $sp'; $detail"
    } else {
        append detail "; port order '$sp' equal"
    }
    list $st $detail
}

# dc_physical: the extracted netlist holds no device, and VPWR and VGND are distinct nets.
proc eflab::lvs::check_dc_physical {ctx} {
    set cell [dict get $ctx cell]
    set lay [read_subckt [dict get $ctx spice_lvs] $cell]
    set why {}
    set nd [llength [dict get $lay devices]]
    if {$nd} { lappend why "$nd device(s) extracted: [lindex [dict get $lay devices] 0]" }
    set ext [ext_nets [file join [dict get $ctx src] $cell.ext]]
    foreach p {VPWR VGND} {
        if {![dict exists [dict get $ext ports] $p]} { lappend why "no port $p in the layout" }
    }
    foreach g [dict get $ext groups] {
        if {"VPWR" in $g && "VGND" in $g} { lappend why "VPWR and VGND are one net ([join $g =])" }
    }
    if {[llength $why]} { return [list FAIL [join $why {; }]] }
    list PASS "no device; VPWR and VGND distinct (nets [join [lmap g [dict get $ext groups] {join $g =}] {, }])"
}

eflab::grade::register lvs 15 eflab::lvs::check_lvs
eflab::grade::register dc_physical 5 eflab::lvs::check_dc_physical {tap fill}
