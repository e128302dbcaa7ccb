# EFLAB

Graded layout labs and a sub-threshold standard-cell library for SKY130 (sky130A), in Tcl.
What the product must meet is the EFLAB specification (`../shared/spec/`); the channel lengths
follow the method of the "Sub-threshold channel-length optimisation thesis (Current-over-Capacitance
method)", §5.1, measured on this kit by the project's own bench.

## The two commands

    make grade      # main job, default: rebuild and grade the inv lab's reference cell
    make test       # build every view and report, run the tests, print the unmet list

`make grade LAB=inv CELL=eflab__inv_1` is the default; the grader prints one
`CHECK <name> PASS|FAIL <points>/<max> <detail>` line per check and `SCORE <got>/<max>`, and exits
non-zero when any check fails. To grade a student's layout:

    EFLAB_MAG=path/to/eflab__inv_1.mag EFLAB_LAB=labs/inv \
      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc grader/grade.tcl

Requires `PDK_ROOT` (with sky130A), `PYTHON_EXE` (a Python with the klayout module) and, for the
block, `FLOW_HOME`; Magic, netgen, KLayout, ngspice, Icarus Verilog, OpenROAD and OpenSTA on PATH.
`.ci/run` checks and installs what it can, then runs `make test`.

## Layout of the repository
- `labs/<lab>/`: one lab's sources together: reference `.mag`, `start/` (the deliberately
  incomplete starting `.mag`), the hand-written schematic (`.spice`), the Verilog model (`.v`),
  the instructions (`README.md`) and the datasheet (`datasheet.md`).
- `cells/`: release cells that are not labs (tap, fill) and `cells/draw/`, the hand-placement
  scripts that wrote each `.mag`.
- `template/`: template constants (`template.tcl`), the template document (`template.md`), the
  relaxed-rule table (`rules.tcl`), the cell list (`cells.tcl`), the reader of the specification's
  values (`spec.tcl`) and the technology-LEF generator.
- `grader/`: the Magic batch grader (`grade.tcl`), view rebuilding (`views.tcl`) and one file of
  checks per topic in `grader/checks/`.
- `bench/`: the CoC bench (`bench/coc`: single devices, stacks, device pairs and the transient
  check, `make coc`; its report is reports/coc.md), the characteriser (`bench/char`), the function bench and
  the independent re-simulation bench (`bench/resim`); `bench/lib/` is the bench library that the CoC bench,
  the characteriser, the function bench, the kit comparison and the block simulation share (number reader,
  netlist ports and instances, deck header, the strict ngspice output parser, the job runner, the simulator
  options per corner of EFLAB specification §4.4 and where supply currents are read).  The re-simulation
  bench shares none of it, on purpose.
- `block/`: the routed block (OpenROAD script, SDC, merge, DRC, LVS, simulation, STA), the kit
  twin's ring in the block's topology (`block/kitring.tcl`) and the inverter's figures of merit of
  §6.4(a)/(c) (`block/figures.tcl`, `make figures`).
- `compare/`: the kit comparison at every supply and corner (`make compare`, reports/compare.md)
  with the figure of §6.4(b); simulator options per corner in the bench library (`bench/lib/simopts.tcl`).
- `lib/`: committed LEF and Liberty views.  `reports/`: short committed reports.
- `tests/`: tcltest files (`tests/run.tcl` runs them), `tests/cases/` (self-written inputs),
  `tests/faults/` (deliberate test bugs as patches applied to copies), `tests/fixtures/`.
- `scripts/unmet.tcl`: the unmet list (EFLAB specification §12.3).
- `scripts/reports.tcl` (`make reports`, last in `make build-all`): every figure of reports/*.md and labs/*/datasheet.md against the twin this run regenerated (build/char/report.md and datasheets/, build/compare/compare.md, build/block/block.md by `block/report.tcl`, build/coc/coc.md), within the Liberty tolerance of §8.5.
