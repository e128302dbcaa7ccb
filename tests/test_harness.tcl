source [file join [file dirname [file normalize [info script]]] lib.tcl]
test harness/spec-loads {the specification's values load} -body {
    ::eflab::test::spec 3.1.site_name
} -result eflab15t
cleanupTests
