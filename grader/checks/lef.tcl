# EFLAB grader check "lef" (EFLAB specification §8.5, LEF part; template of §3.1/§3.2).
# The LEF that the views regenerated from the .mag, and for a reference cell also the committed
# lib/<cell>.lef (or the file named by EFLAB_LEF), are each read by a strict parser (a statement
# it does not know is a failure) and checked against the template and the layout:
#   - one MACRO named as the cell, CLASS CORE (first word), SITE eflab15t, ORIGIN 0 0,
#     SIZE equal to the .mag's FIXED_BBOX;
#   - a PIN for every signal text of the layout (li1/met1/met2 texts) and for VGND and VPWR, and
#     no PIN without a text of its name in the layout;
#   - every PORT RECT on li1, met1 or met2 lies on shapes of that layer connected to a text of the
#     pin's name (net traced li1-mcon-met1-via-met2 in the GDS); nwell rects inside the n-well,
#     pwell rects inside the cell and outside the n-well;
#   - each signal pin has a li1 RECT that lies on its net and encloses an mcon square centred on
#     a li1 grid point (grader/geom.tcl, has_mcon_site);
#   - VGND and VPWR each have a met1 RECT covering the template's rail;
#   - for a reference cell: the regenerated LEF equals the committed one, comment lines aside.
source [file join [file dirname [file dirname [file normalize [info script]]]] geom.tcl]
namespace eval eflab::lef {
    variable port_layers {li1 li1 met1 met1 met2 met2}
}

# Tokenise LEF text: list of {token line}.  '#' starts a comment to the end of the line; ';' is
# a token of its own.
proc eflab::lef::tokens {text} {
    set r {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set i [string first # $line]
        if {$i >= 0} { set line [string range $line 0 [expr {$i-1}]] }
        set line [string map {; " ; "} $line]
        foreach t [regexp -all -inline {\S+} $line] { lappend r [list $t $n] }
    }
    return $r
}

# Parser state: tokens in ::eflab::lef::T, index in ::eflab::lef::P.
proc eflab::lef::peek {} {
    variable T; variable P
    if {$P >= [llength $T]} { return "" }
    lindex $T $P 0
}
proc eflab::lef::line {} {
    variable T; variable P
    if {$P >= [llength $T]} { return "end of file" }
    return "line [lindex $T $P 1]"
}
proc eflab::lef::next {} {
    variable T; variable P
    if {$P >= [llength $T]} { error "unexpected end of file" }
    set t [lindex $T $P 0]; incr P; return $t
}
# Read tokens up to ';' (consumed); return them.
proc eflab::lef::stmt {} {
    set r {}
    set at [line]
    while {1} {
        if {[peek] eq ""} { error "statement at $at does not end with ';'" }
        set t [next]
        if {$t eq ";"} break
        lappend r $t
    }
    return $r
}
proc eflab::lef::nums {vals n what at} {
    if {[llength $vals] != $n} { error "$what at $at: expected $n numbers, got '[join $vals { }]'" }
    foreach v $vals { if {![string is double -strict $v]} { error "$what at $at: '$v' is not a number" } }
    return $vals
}
proc eflab::lef::expect_end {name at} {
    set t [next]
    if {$t ne "END"} { error "expected END $name at $at" }
    if {$name ne ""} {
        set n [next]
        if {$n ne $name} { error "END $n where END $name was expected ([line])" }
    }
}

# Parse LEF text.  Returns a dict: macros -> {name -> macro dict}; a macro dict has class, foreign,
# origin, size, symmetry, site, pins (name -> {direction use shape ports}) and obs; ports is a list
# of {layer {rect ...}} with rects in nm {x0 y0 x1 y1}.
proc eflab::lef::parse {text} {
    variable T [tokens $text]
    variable P 0
    set macros [dict create]
    set ended 0
    while {[peek] ne ""} {
        set at [line]
        set k [next]
        switch -- $k {
            VERSION - NAMESCASESENSITIVE - NOWIREEXTENSIONATPIN - DIVIDERCHAR - BUSBITCHARS {
                set v [stmt]
                if {[llength $v] != 1} { error "$k at $at: expected one value" }
            }
            UNITS {
                while {[peek] ne "END"} { stmt }
                expect_end UNITS $at
            }
            MACRO {
                set name [next]
                dict set macros $name [parse_macro $name $at]
            }
            END {
                set n [next]
                if {$n ne "LIBRARY"} { error "END $n at $at outside a block" }
                set ended 1
                if {[peek] ne ""} { error "text after END LIBRARY ([line])" }
            }
            default { error "unknown statement '$k' at $at" }
        }
    }
    if {!$ended} { error "no END LIBRARY (file truncated?)" }
    dict create macros $macros
}

proc eflab::lef::parse_macro {name at0} {
    set m [dict create class {} foreign {} origin {} size {} symmetry {} site {} pins {} obs {}]
    while {1} {
        set at [line]
        set k [next]
        switch -- $k {
            CLASS { dict set m class [stmt] }
            FOREIGN { dict set m foreign [stmt] }
            ORIGIN { dict set m origin [nums [stmt] 2 ORIGIN $at] }
            SIZE {
                set v [stmt]
                if {[llength $v] != 3 || [lindex $v 1] ne "BY"} { error "SIZE at $at: expected 'w BY h'" }
                dict set m size [nums [list [lindex $v 0] [lindex $v 2]] 2 SIZE $at]
            }
            SYMMETRY { dict set m symmetry [stmt] }
            SITE {
                set v [stmt]
                if {[llength $v] != 1} { error "SITE at $at: expected one name" }
                dict set m site [lindex $v 0]
            }
            PIN {
                set pn [next]
                if {[dict exists $m pins $pn]} { error "PIN $pn twice ($at)" }
                dict set m pins $pn [parse_pin $pn $at]
            }
            OBS { dict set m obs [parse_port $at] }
            END {
                set n [next]
                if {$n ne $name} { error "END $n at $at inside MACRO $name" }
                return $m
            }
            default { error "unknown statement '$k' in MACRO $name at $at" }
        }
    }
}

proc eflab::lef::parse_pin {name at0} {
    set p [dict create direction {} use {} shape {} ports {}]
    while {1} {
        set at [line]
        set k [next]
        switch -glob -- $k {
            DIRECTION { dict set p direction [stmt] }
            USE { dict set p use [stmt] }
            SHAPE { dict set p shape [stmt] }
            ANTENNA* {
                set v [stmt]
                if {![llength $v] || ![string is double -strict [lindex $v 0]]} { error "$k at $at: bad value" }
                if {[llength $v] == 3 && [lindex $v 1] eq "LAYER"} continue
                if {[llength $v] != 1} { error "$k at $at: unparsed '[join $v { }]'" }
            }
            PORT { dict lappend p ports [parse_port $at] }
            END {
                set n [next]
                if {$n ne $name} { error "END $n at $at inside PIN $name" }
                return $p
            }
            default { error "unknown statement '$k' in PIN $name at $at" }
        }
    }
}

# PORT or OBS body: returns a list of {layer {rects}}.
proc eflab::lef::parse_port {at0} {
    set r {}
    set layer ""
    while {1} {
        set at [line]
        set k [next]
        switch -- $k {
            LAYER {
                set v [stmt]
                if {[llength $v] != 1} { error "LAYER at $at: expected one layer name" }
                set layer [lindex $v 0]
                lappend r [list $layer {}]
            }
            RECT {
                if {$layer eq ""} { error "RECT before any LAYER at $at" }
                set v [nums [stmt] 4 RECT $at]
                set box [lmap x $v {eflab::geom::nm $x}]
                lassign $box x0 y0 x1 y1
                if {$x0 > $x1 || $y0 > $y1} { set box [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]] }
                set last [lindex $r end]
                lset r end [list $layer [linsert [lindex $last 1] end $box]]
            }
            END { return $r }
            default { error "unsupported statement '$k' in PORT/OBS at $at" }
        }
    }
}

# Check one parsed LEF (dict) of the cell; returns the list of failures.
proc eflab::lef::judge {ctx lef label} {
    variable port_layers
    set L $eflab::geom::L
    set cell [dict get $ctx cell]
    set fail {}
    set macros [dict get $lef macros]
    if {[dict keys $macros] ne [list $cell]} { return [list "$label: MACROs '[dict keys $macros]', expected only $cell"] }
    set m [dict get $macros $cell]
    lassign [eflab::geom::fixed_bbox_nm $ctx] x0 y0 x1 y1
    if {[lindex [dict get $m class] 0] ne "CORE"} { lappend fail "$label: CLASS '[dict get $m class]', expected CORE" }
    if {[dict get $m site] ne $eflab::tpl::site_name} { lappend fail "$label: SITE '[dict get $m site]', expected $eflab::tpl::site_name" }
    set o [lmap v [dict get $m origin] {eflab::geom::nm $v}]
    if {$o ne {0 0}} { lappend fail "$label: ORIGIN '[dict get $m origin]', expected 0 0" }
    set sz [lmap v [dict get $m size] {eflab::geom::nm $v}]
    if {$sz ne [list [expr {$x1-$x0}] [expr {$y1-$y0}]]} {
        lappend fail "$label: SIZE '[join [dict get $m size] { BY }]', FIXED_BBOX is [expr {($x1-$x0)/1000.0}] BY [expr {($y1-$y0)/1000.0}]"
    }
    # layout texts
    set pins [dict get $m pins]
    set q [list [list texts texts]]
    set a [eflab::geom::query [dict get $ctx gds] $cell $q]
    set textlayers [dict create]   ;# name -> text layers holding it
    foreach t [dict get $a texts] {
        lassign $t tl name
        if {$tl in [list [dict get $L li1_text] [dict get $L met1_text] [dict get $L met2_text]]} {
            dict lappend textlayers $name $tl
        }
    }
    dict for {name tls} $textlayers {
        if {$name ni $eflab::geom::power_names && ![dict exists $pins $name]} { lappend fail "$label: no PIN for the layout's pin $name" }
    }
    foreach r {VGND VPWR} { if {![dict exists $pins $r]} { lappend fail "$label: no PIN $r" } }
    # rect queries
    set rh [eflab::geom::nm $eflab::tpl::rail_met1_half]
    set q {}; set meaning [dict create]; set n 0
    dict for {pn p} $pins {
        if {![dict exists $textlayers $pn] && $pn ni {VPB VNB}} { lappend fail "$label: PIN $pn has no text of that name in the layout"; continue }
        foreach port [dict get $p ports] {
            foreach lr $port {
                lassign $lr layer rects
                foreach box $rects {
                    incr n
                    if {[dict exists $port_layers $layer]} {
                        if {![dict exists $textlayers $pn]} { lappend fail "$label: PIN $pn has $layer geometry but no text"; continue }
                        foreach tl [lsort -unique [dict get $textlayers $pn]] {
                            lappend q [list r$n.$tl netcovers $tl $pn [dict get $L $layer] {*}$box]
                        }
                        dict set meaning r$n [list $pn $layer $box [lsort -unique [dict get $textlayers $pn]]]
                    } elseif {$layer eq "nwell"} {
                        lappend q [list r$n covers [dict get $L nwell] {*}$box]
                        dict set meaning r$n [list $pn $layer $box {}]
                    } elseif {$layer eq "pwell"} {
                        lassign $box bx0 by0 bx1 by1
                        if {$bx0 < $x0 || $by0 < $y0 || $bx1 > $x1 || $by1 > $y1} {
                            lappend fail "$label: PIN $pn pwell RECT [um $box] leaves the cell"
                        }
                        lappend q [list r$n avoids [dict get $L nwell] {*}$box]
                        dict set meaning r$n [list $pn $layer $box {}]
                    } else {
                        lappend fail "$label: PIN $pn has geometry on layer $layer, not checked by the grader"
                    }
                }
            }
        }
    }
    set a [eflab::geom::query [dict get $ctx gds] $cell $q]
    set good [dict create]   ;# pin -> list of li1 boxes on their net
    dict for {id mm} $meaning {
        lassign $mm pn layer box tls
        if {$layer in {nwell pwell}} {
            if {[dict get $a $id] ne "1"} { lappend fail "$label: PIN $pn $layer RECT [um $box] is not [expr {$layer eq {nwell} ? {inside} : {outside}}] the n-well" }
            continue
        }
        set ans [lmap tl $tls {dict get $a $id.$tl}]
        if {"1" ni $ans} {
            lappend fail "$label: PIN $pn RECT [um $box] on $layer is off the layout's $layer of net $pn"
        } else {
            dict lappend good $pn [list $layer $box]
        }
    }
    dict for {pn p} $pins {
        if {$pn in $eflab::geom::power_names} continue
        set ok 0
        if {[dict exists $good $pn]} {
            foreach lb [dict get $good $pn] {
                lassign $lb layer box
                if {$layer eq "li1" && [eflab::geom::has_mcon_site $box]} { set ok 1 }
            }
        }
        if {!$ok} { lappend fail "$label: PIN $pn has no li1 RECT that lies on its net and encloses an mcon square centred on a li1 grid point" }
    }
    foreach {r yc} [list VGND $y0 VPWR $y1] {
        if {![dict exists $pins $r]} continue
        set rail [list $x0 [expr {$yc-$rh}] $x1 [expr {$yc+$rh}]]
        set ok 0
        if {[dict exists $good $r]} {
            foreach lb [dict get $good $r] {
                lassign $lb layer box
                lassign $box bx0 by0 bx1 by1
                if {$layer eq "met1" && $bx0 <= $x0 && $by0 <= $yc-$rh && $bx1 >= $x1 && $by1 >= $yc+$rh} { set ok 1 }
            }
        }
        if {!$ok} { lappend fail "$label: PIN $r has no met1 RECT covering its rail [um $rail]" }
    }
    return $fail
}

proc eflab::lef::um {box} { join [lmap v $box {format %g [expr {$v/1000.0}]}] " " }

# Lines of a LEF file other than comment lines.
proc eflab::lef::content_lines {text} {
    set r {}
    foreach l [split $text \n] {
        if {[string index [string trimleft $l] 0] eq "#"} continue
        lappend r $l
    }
    return $r
}

proc eflab::lef::read_checked {ctx file label} {
    if {![file exists $file]} { return [list "" [list "$label LEF $file is missing"]] }
    set text [eflab::grade::readfile $file]
    if {[catch {parse $text} lef]} { return [list $text [list "$label LEF $file: $lef"]] }
    list $text [judge $ctx $lef $label]
}

proc eflab::lef::committed_path {ctx} {
    set f [eflab::grade::env EFLAB_LEF ""]
    if {$f ne ""} { return [file normalize $f] }
    file join $eflab::grade::root lib [dict get $ctx cell].lef
}

proc eflab::lef::check {ctx} {
    lassign [read_checked $ctx [dict get $ctx lef] regenerated] regen fail
    set notes "regenerated LEF [expr {[llength $fail] ? {has errors} : {matches template and layout}}]"
    set ref [expr {[dict exists $ctx reference] && [dict get $ctx reference] eq "1"}]
    if {$ref} {
        set cf [committed_path $ctx]
        lassign [read_checked $ctx $cf committed] comm cfail
        if {$comm ne "" && $regen ne ""} {
            set a [content_lines $regen]; set b [content_lines $comm]
            if {$a ne $b} {
                set i 0
                while {$i < [llength $a] && [lindex $a $i] eq [lindex $b $i]} { incr i }
                set fail [linsert $fail 0 "committed LEF [file tail $cf] differs from the regenerated one from its line [expr {$i+1}] on (regenerated '[string trim [lindex $a $i]]', committed '[string trim [lindex $b $i]]')"]
            } else {
                append notes "; committed [file tail $cf] equal"
            }
        }
        lappend fail {*}$cfail
    } else {
        append notes "; not a reference cell: no committed LEF compared"
    }
    if {[llength $fail]} { return [list FAIL "[llength $fail] LEF error(s): [join [lrange $fail 0 3] {; }]"] }
    list PASS $notes
}

eflab::grade::register lef 10 eflab::lef::check
