# The values of the EFLAB specification (eflab-spec.tcl in ../shared/spec beside the repository),
# read once, for every script of the product that compares with or uses one.  A missing file or
# key is an error naming it.  (The tests read the file through tests/lib.tcl on their own.)
namespace eval ::eflab {
    variable spec_file [file normalize [file join [file dirname [file dirname [file normalize [info script]]]] .. shared spec eflab-spec.tcl]]
}
proc ::eflab::spec {key} {
    variable spec_file
    if {![info exists ::eflab_spec::values]} {
        if {![file readable $spec_file]} { error "specification values $spec_file not found" }
        namespace eval ::eflab_spec {}
        uplevel #0 [list source $spec_file]
    }
    if {![dict exists $::eflab_spec::values $key]} { error "the specification has no value $key" }
    dict get $::eflab_spec::values $key
}
