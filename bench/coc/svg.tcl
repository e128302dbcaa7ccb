# Small SVG line plots for the CoC report (EFLAB specification §5): one file per plot, axes with
# ticks, one polyline per series, a legend, optional vertical markers.  Plain SVG 1.1, no script.
#
#   svg::plot FILE TITLE XLABEL YLABEL SERIES ?MARKERS?
#     SERIES   list of {name {x y x y ...}}
#     MARKERS  list of {x label}: dashed vertical lines (e.g. the CoC length)
# Coordinates are written with one decimal; an empty series or a non-finite value is an error.

namespace eval ::svg {
    variable colours {#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf #000000 #aec7e8}
}

proc ::svg::esc {s} { string map {& &amp; < &lt; > &gt; \" &quot;} $s }

# "Nice" tick values covering lo..hi (about 5 of them).
proc ::svg::ticks {lo hi} {
    if {$hi <= $lo} { set hi [expr {$lo + 1.0}] }
    set raw [expr {($hi - $lo) / 5.0}]
    set mag [expr {pow(10, floor(log10($raw)))}]
    foreach m {1 2 2.5 5 10} { set step [expr {$m * $mag}]; if {$step >= $raw} break }
    set t [expr {ceil($lo / $step) * $step}]
    set out {}
    while {$t <= $hi + 1e-9 * $step} { lappend out $t; set t [expr {$t + $step}] }
    return $out
}

proc ::svg::fmt {v} {
    if {$v == 0} { return 0 }
    if {abs($v) >= 1e4 || abs($v) < 1e-2} { return [format %.3g $v] }
    return [format %g [format %.4g $v]]
}

proc ::svg::plot {file title xlabel ylabel series {markers {}}} {
    variable colours
    if {![llength $series]} { error "svg::plot $file: no series" }
    set xs {}; set ys {}
    foreach s $series {
        lassign $s name pts
        if {[llength $pts] < 4 || [llength $pts] % 2} { error "svg::plot $file: series '$name' has too few or unpaired points" }
        foreach {x y} $pts {
            if {![string is double -strict $x] || ![string is double -strict $y] || $y != $y || $x != $x} { error "svg::plot $file: series '$name': non-numeric point $x $y" }
            lappend xs $x; lappend ys $y
        }
    }
    set x0 [tcl::mathfunc::min {*}$xs]; set x1 [tcl::mathfunc::max {*}$xs]
    set y0 [tcl::mathfunc::min {*}$ys]; set y1 [tcl::mathfunc::max {*}$ys]
    if {$y0 > 0 && $y0 < 0.5 * $y1} { set y0 0.0 }
    set pad [expr {($y1 - $y0) * 0.05}]; if {$pad == 0} { set pad 1.0 }
    set y1 [expr {$y1 + $pad}]
    if {$x1 == $x0} { set x1 [expr {$x0 + 1.0}] }
    set W 640; set H 400; set L 80; set R 170; set T 36; set B 52
    set pw [expr {$W - $L - $R}]; set ph [expr {$H - $T - $B}]
    set X [list apply {{v x0 x1 L pw} { format %.1f [expr {$L + ($v - $x0) / ($x1 - $x0) * $pw}] }}]
    set Y [list apply {{v y0 y1 T ph} { format %.1f [expr {$T + $ph - ($v - $y0) / ($y1 - $y0) * $ph}] }}]
    set o {}
    lappend o "<?xml version=\"1.0\" encoding=\"UTF-8\"?>"
    lappend o "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"sans-serif\" font-size=\"11\">"
    lappend o "<rect x=\"0\" y=\"0\" width=\"$W\" height=\"$H\" fill=\"white\"/>"
    lappend o "<text x=\"[expr {$W / 2}]\" y=\"20\" text-anchor=\"middle\" font-size=\"13\">[esc $title]</text>"
    lappend o "<rect x=\"$L\" y=\"$T\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>"
    foreach t [ticks $x0 $x1] {
        set px [{*}$X $t $x0 $x1 $L $pw]
        lappend o "<line x1=\"$px\" y1=\"[expr {$T + $ph}]\" x2=\"$px\" y2=\"[expr {$T + $ph + 4}]\" stroke=\"black\"/>"
        lappend o "<text x=\"$px\" y=\"[expr {$T + $ph + 16}]\" text-anchor=\"middle\">[fmt $t]</text>"
    }
    foreach t [ticks $y0 $y1] {
        set py [{*}$Y $t $y0 $y1 $T $ph]
        lappend o "<line x1=\"[expr {$L - 4}]\" y1=\"$py\" x2=\"$L\" y2=\"$py\" stroke=\"black\"/>"
        lappend o "<line x1=\"$L\" y1=\"$py\" x2=\"[expr {$L + $pw}]\" y2=\"$py\" stroke=\"#dddddd\"/>"
        lappend o "<text x=\"[expr {$L - 6}]\" y=\"[expr {$py + 4}]\" text-anchor=\"end\">[fmt $t]</text>"
    }
    lappend o "<text x=\"[expr {$L + $pw / 2}]\" y=\"[expr {$H - 12}]\" text-anchor=\"middle\">[esc $xlabel]</text>"
    lappend o "<text x=\"16\" y=\"[expr {$T + $ph / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 16 [expr {$T + $ph / 2}])\">[esc $ylabel]</text>"
    foreach m $markers {
        lassign $m mx mlabel
        if {$mx < $x0 || $mx > $x1} continue
        set px [{*}$X $mx $x0 $x1 $L $pw]
        lappend o "<line x1=\"$px\" y1=\"$T\" x2=\"$px\" y2=\"[expr {$T + $ph}]\" stroke=\"#555555\" stroke-dasharray=\"4 3\"/>"
        lappend o "<text x=\"[expr {$px + 3}]\" y=\"[expr {$T + 12}]\" fill=\"#555555\">[esc $mlabel]</text>"
    }
    set k 0
    foreach s $series {
        lassign $s name pts
        set c [lindex $colours [expr {$k % [llength $colours]}]]
        set p {}
        foreach {x y} $pts { lappend p "[{*}$X $x $x0 $x1 $L $pw],[{*}$Y $y $y0 $y1 $T $ph]" }
        lappend o "<polyline fill=\"none\" stroke=\"$c\" stroke-width=\"1.5\" points=\"[join $p { }]\"/>"
        set ly [expr {$T + 8 + 16 * $k}]
        lappend o "<line x1=\"[expr {$L + $pw + 10}]\" y1=\"$ly\" x2=\"[expr {$L + $pw + 30}]\" y2=\"$ly\" stroke=\"$c\" stroke-width=\"2\"/>"
        lappend o "<text x=\"[expr {$L + $pw + 34}]\" y=\"[expr {$ly + 4}]\">[esc $name]</text>"
        incr k
    }
    lappend o "</svg>"
    file mkdir [file dirname $file]
    set h [open $file w]; puts $h [join $o \n]; close $h
    return $file
}
