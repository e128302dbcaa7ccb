# Inputs of tests/test_benchlib.tcl (the bench library, bench/lib/)

Written by hand in the form ngspice 45 prints a batch run of a deck whose `.control` block echoes
the library's markers (eflab-meas-begin, eflab-meas-end) around its results:
- `good.out`: a transient's initial-solution table before the begin marker, three values between
  the markers (two with a measure's tail).
- Variants of it, one fault each: `garbled-value.out` (a value 3.6x), `unparsed.out` (a value with
  a word after it), `noend.out`, `nobegin.out` (no end or begin marker), `empty.out`, `twice.out`
  (d1_1 printed twice), `after-end.out` (an error line after the end marker), `failed.out` (a
  failed integral measure), `toosmall.out` (Timestep too small), `nan.out`, `stepfail.out` (dynamic
  gmin stepping failed, nothing completed), `stepfail-recovered.out` (true gmin stepping completed
  after it), `tranop.out` (every op-point method failed, the transient op finished),
  `tranop-unfinished.out` (the same, not finished), `novariable.out` (ngspice's "no such variable"
  for a measure that did not fail).
- `block-sim.out`: the output of a block/sim.tcl deck (markers around tran and wrdata, progress
  lines ending in carriage returns); `block-sim-toosmall.out`: the same run stopped by Timestep too
  small (the message of the kit ring at reltol 1e-5, issue 7).
