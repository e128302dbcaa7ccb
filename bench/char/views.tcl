# Rebuild the views of every logic cell of template/cells.tcl for the characteriser, inside Magic
# (EFLAB specification, §8.1): the grader's own view builder, into a folder of the
# characteriser's, so that a grade running at the same time cannot change a netlist under it.
#   EFLAB_CHAR_VIEWS=DIR magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bench/char/views.tcl
# EFLAB_CHAR_CELLS: the cells (default: every logic cell), each from its reference .mag.
# Writes DIR/<cell>/{rc.spice,c.spice,...}; exits 1 when a view cannot be built.
set eflab_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $eflab_root template template.tcl]
source [file join $eflab_root grader lib.tcl]
source [file join $eflab_root grader views.tcl]
source [file join $eflab_root template cells.tcl]
set rc 0
if {[catch {
    set dir [eflab::grade::env EFLAB_CHAR_VIEWS]
    set cells [eflab::grade::env EFLAB_CHAR_CELLS [eflab::cells::names logic]]
    foreach cell $cells {
        set mag [file join $eflab_root [eflab::cells::get $cell mag]]
        set out [file join $dir $cell]
        file delete -force $out
        file mkdir $out
        set ctx [eflab::views::build $mag $out]
        if {[dict exists $ctx rc_error]} { error "$cell: [dict get $ctx rc_error]" }
        puts "views.tcl: $cell -> $out"
    }
} err]} {
    puts "views.tcl: FAIL: [lindex [split $err \n] 0]"
    set rc 1
}
exit $rc
