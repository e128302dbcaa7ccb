# EFLAB grader check "xor" (EFLAB specification §8.6, §1.3): a KLayout XOR of diffusion, poly and
# met1 (65/20, 66/20, 68/20) of the cell against every cell of the kit's sky130_fd_sc_hd GDS, read
# at run time, finds no equal cell (grader/xor.py: equal = empty XOR on all three layers after
# aligning the lower-left corners of the compared layers' bounding box, in any of the 8
# orientations).  Zero kit cells compared is a failure.
namespace eval eflab::xor {
    variable timeout_s 300
    variable library sky130_fd_sc_hd
    variable layers {65/20 66/20 68/20}
}

# Judge xor.py's output text; returns {PASS|FAIL detail}.
proc eflab::xor::judge {text} {
    set compared ""; set xored ""; set equal {}; set layers ""
    foreach line [split [string trim $text] \n] {
        switch -regexp -matchvar mv -- $line {
            {^layers (.+)$} { set layers [lindex $mv 1] }
            {^cell_shapes (\d+)$} { }
            {^compared (\d+)$} { set compared [lindex $mv 1] }
            {^xored (\d+)$} { set xored [lindex $mv 1] }
            {^equal (\S+) (\S+)$} { lappend equal "[lindex $mv 1] ([lindex $mv 2])" }
            default { return [list FAIL "xor.py: unparsed line '$line'"] }
        }
    }
    set want $eflab::xor::layers
    if {$layers ne $want} { return [list FAIL "xor.py compared layers '$layers', expected '$want'"] }
    if {$compared eq "" || $xored eq ""} { return [list FAIL "xor.py output has no compared/xored count"] }
    if {$compared == 0} { return [list FAIL "no kit cell was compared"] }
    if {[llength $equal]} { return [list FAIL "equal to kit cell(s) [join $equal {, }] on [join $layers {, }]"] }
    list PASS "no equal cell among $compared kit cells of $eflab::xor::library ($xored aligned pair(s) XORed, the rest differ in bounding box)"
}

proc eflab::xor::check {ctx} {
    variable timeout_s
    variable library
    set py [eflab::grade::env PYTHON_EXE]
    set pdk [eflab::grade::env PDK_ROOT]
    set kit [file join $pdk $eflab::grade::kit libs.ref $library gds $library.gds]
    if {![file exists $kit]} { return [list FAIL "missing kit library $kit"] }
    set gds [dict get $ctx gds]
    if {![file exists $gds]} { return [list FAIL "missing $gds"] }
    set log [file join [dict get $ctx out] xor.log]
    lassign [eflab::grade::run_timed $log $timeout_s $py [file join $eflab::grade::root grader xor.py] \
        $gds [dict get $ctx cell] $kit {*}$eflab::xor::layers] rc out
    if {$rc == 124} { return [list FAIL "xor.py timed out after $timeout_s s"] }
    if {$rc != 0} { return [list FAIL "xor.py exited $rc: [lindex [split [string trim $out] \n] end]"] }
    judge $out
}

eflab::grade::register xor 5 eflab::xor::check
