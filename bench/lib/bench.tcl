# EFLAB bench library: what the ngspice benches share, in one place (issue 7, item 6).  Sourced by
# the CoC bench (bench/coc), the characteriser (bench/char), the function bench (bench/func), the
# kit comparison (compare/) and the block simulation (block/sim.tcl, block/kitring.tcl):
#
#   source [file join $repo bench lib bench.tcl]
#
# One file per topic, all in namespace ::eflab::bench (the simulator options in ::eflab::simopts):
#   numbers.tcl   the strict number reader (is_number, number) and the least/greatest of a list
#   netlist.tcl   files, the subcircuit-port reader, the instance writer, the transistors of a
#                 subcircuit and their BSIM4 current vectors
#   ngspice.tcl   the model library, the deck header, .spiceinit, the benign-line filter, the
#                 fault words and the strict parser of ngspice's control-mode output
#   jobs.tcl      the ngspice job runner (at most N processes at once, one thread each)
#   simopts.tcl   simulator options per corner (EFLAB specification, §4.4), the tightened set of
#                 the accuracy test, the resolution check, and where supply currents are read
#
# The independent re-simulation bench (bench/resim/resim.py) does NOT use this library, on
# purpose: it must share no code with the characteriser (EFLAB specification, §8.5), so that a
# fault in the library cannot hide itself by appearing in both.
#
# Every proc that finds a problem raises a Tcl error naming it; nothing here passes, skips or
# guesses on a fault.
if {[info exists ::eflab::bench::loaded]} return
namespace eval ::eflab::bench {
    variable loaded 1
    variable dir  [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $dir]]
}
if {[info commands ::eflab::spec] eq ""} {
    source [file join $::eflab::bench::root template spec.tcl]
}
foreach ::eflab::bench::f {numbers.tcl netlist.tcl ngspice.tcl jobs.tcl simopts.tcl} {
    source [file join $::eflab::bench::dir $::eflab::bench::f]
}
unset ::eflab::bench::f
