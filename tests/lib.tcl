# Shared set-up for EFLAB tests (tcltest).  Each test file sources this first.
package require tcltest 2.5
namespace import -force ::tcltest::*
::tcltest::configure -verbose {pass error} {*}$::argv

namespace eval ::eflab::test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable build [expr {[info exists ::env(EFLAB_BUILD)] ? [file normalize $::env(EFLAB_BUILD)] : [file join $root build]}]
    variable shared [file normalize [file join $root .. shared]]
    variable cases [file join $root tests cases]
    variable fixtures [file join $root tests fixtures]
}

# A fresh scratch folder for one test, under build/tests/<name>.
proc ::eflab::test::scratch {name} {
    variable build
    set d [file join $build tests [string map {/ _ : _} $name]]
    file delete -force $d
    file mkdir $d
    return $d
}

# Run a command; return {exitcode output}.  Never throws.
proc ::eflab::test::run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc == 0} { return [list 0 $out] }
    set code [lindex [dict get $opts -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        return [list [lindex [dict get $opts -errorcode] 2] $out]
    }
    return [list 127 $out]
}

# Apply a patch file (a deliberate test bug) to a copy of FILE in DIR; return the copy's path.
proc ::eflab::test::patched_copy {file patchfile dir} {
    set copy [file join $dir [file tail $file]]
    file copy -force $file $copy
    set rc [catch {exec patch --batch --quiet --no-backup-if-mismatch -o $copy.new $copy $patchfile 2>@1} out]
    if {$rc} { error "patch $patchfile did not apply: $out" }
    file rename -force $copy.new $copy
    return $copy
}

proc ::eflab::test::readfile {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc ::eflab::test::writefile {f s} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $s; close $h }

# Devices of a netlist (a hand-written schematic or ext2spice output): a sorted list of
# {name type w l}, W and L as %.4f, one per line that names a sky130_fd_pr__ model (continuation
# lines joined; comment and dot lines skipped).  A missing file, or a device line without both
# w= and l=, is an error naming the file.
proc ::eflab::test::netlist_devices {file} {
    if {![file exists $file]} { error "missing netlist $file" }
    set d {}
    foreach line [split [string map {"\n+" " "} [readfile $file]] \n] {
        if {[string index [string trim $line] 0] in {* .}} continue
        if {![regexp {^\s*(\S+)\s.*\m(sky130_fd_pr__\w+)} $line -> name type]} continue
        if {![regexp {(?:^|\s)w=([0-9.eE+-]+)} $line -> w] || ![regexp {(?:^|\s)l=([0-9.eE+-]+)} $line -> l]} {
            error "$file: device line without w= and l=: $line"
        }
        lappend d [list $name $type [format %.4f $w] [format %.4f $l]]
    }
    lsort $d
}

# The spec's values (EFLAB specification, eflab-spec.tcl).
proc ::eflab::test::spec {key} {
    variable shared
    if {![info exists ::eflab_spec::values]} { uplevel #0 [list source [file join $shared spec eflab-spec.tcl]] }
    dict get $::eflab_spec::values $key
}

# Evaluate BODY in the caller with environment variable VAR set to VAL; restore it afterwards.
proc ::eflab::test::with_env {var val body} {
    set had [info exists ::env($var)]
    if {$had} { set old $::env($var) }
    set ::env($var) $val
    set rc [catch {uplevel 1 $body} r opts]
    if {$had} { set ::env($var) $old } else { unset ::env($var) }
    return -options $opts $r
}
