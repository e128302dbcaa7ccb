# The EFLAB grader

`grader/grade.tcl` runs inside Magic in batch mode (EFLAB specification §10.1):

    EFLAB_MAG=labs/inv/eflab__inv_1.mag EFLAB_LAB=labs/inv \
      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc grader/grade.tcl

It rebuilds every view of the submitted `.mag` (`grader/views.tcl`, §8.1), runs the checks in
`grader/checks/*.tcl`, prints one `CHECK <name> PASS|FAIL <points>/<max> <detail>` line per check
and `SCORE <got>/<max>`, and exits 1 when any check fails or the views cannot be built.

The RC netlist `rc.spice` that the function check and the characteriser simulate is
Magic's RC netlist (`rc.magic.spice`) with each net's capacitance counted
once: Magic 8.3.629's `extresist` adds every coupling capacitance to the substrate as well
(`grader/rccaps.tcl` says where and how it is corrected); the views fail to build when a net's
total capacitance then differs from the C-only netlist's by more than 1 % (tests/test_rccaps.tcl).

## Environment

| variable          | meaning |
|-------------------|---------|
| `EFLAB_MAG`       | the submitted `.mag` (the cell name is the file name); required |
| `EFLAB_LAB`       | lab folder holding the schematic `<cell>.spice`; unset: the schematic listed in `template/cells.tcl` |
| `EFLAB_OUT`       | run folder (default `build/grade/<cell>`) |
| `EFLAB_CHECKS`    | comma list of checks, or `all` (default) |
| `EFLAB_REFERENCE` | `1`: a reference cell; its LEF is compared with the committed one |
| `EFLAB_LEF`       | the committed LEF to compare with (default `lib/<cell>.lef`) |
| `EFLAB_RESULTS`   | file that collects unmet-list results (optional) |
| `PDK_ROOT`, `PYTHON_EXE` | the kit (sky130A) and a Python with the `klayout` module; a check that needs one that is unset fails naming it |

## Which checks run for which kind of cell

The kind of a cell is its `kind` in `template/cells.tcl` (`logic`, `tap`, `fill`); a cell not
listed there is graded as `logic`. A check registered for some kinds only
(`eflab::grade::register NAME POINTS PROC KINDS`) is neither run nor counted for another kind under
`EFLAB_CHECKS=all`; asked for by name it prints a FAIL line saying it does not apply.

| check          | points | logic | tap | fill | what (specification section) |
|----------------|-------:|:-----:|:---:|:----:|------------------------------|
| `drc_magic`    | 10 | yes | yes | yes | Magic `drc(full)` (euclidean) on tap\|cell\|tap and on the mirrored 3x2 array with taps; zero `drc listall why` entries (§8.2) |
| `drc_klayout`  | 10 | yes | yes | yes | the kit's `sky130A_mr.drc` (feol, beol, offgrid on; floating_met, seal off) on both arrangements; zero items in every category of the parsed report (§8.2) |
| `lvs`          | 15 | yes | yes | yes | netgen with the kit's setup: unique match, no property error, every pin matched, equal `.subckt` port order; device-free cells compared by the grader (below) (§8.3) |
| `dc_physical`  |  5 |  -  | yes | yes | extracted netlist without device, VPWR and VGND distinct nets (§8.4, cells with no logic) |
| `template`     | 10 | yes | yes | yes | FIXED_BBOX, boundary, met1 rails, an mcon site on the li1 pin grid in each signal pin, n-well/nsdm/psdm/lvtn bands at the cell edges (§3.1, §3.2) |
| `lef`          | 10 | yes | yes | yes | regenerated (and committed) LEF against template and layout; committed LEF equal to the regenerated one for a reference cell (§8.5) |
| `xor`          |  5 | yes | yes | yes | diff/poly/met1 XOR against every cell of sky130_fd_sc_hd finds no equal cell (§8.6) |

Other checks (relaxed rules and double cuts, CoC lengths, function, Liberty, re-simulation) are
registered by their own files in `grader/checks/`; each says there which kinds it applies to.

## What each check reads and writes

- **drc_magic** loads `<out>/src/<cell>_taptest.mag` and `<cell>_array.mag` (written by the views),
  verifies Magic's window shows that cell and that it holds the graded cell, and gates on
  `drc listall why` (not on `drc count`, which counts tiles of the top cell only). The detail gives
  the number of rules and error tiles per arrangement and the first messages.
- **drc_klayout** runs `klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc` with an
  absolute report path `<out>/klayout_{taptest,array}.lyrdb` (log `klayout_*.log`) under a 600 s
  time-out. `grader/klayout_report.tcl` reads the report strictly: a missing, empty or truncated
  file, a report without categories, an item of an undeclared category or a report for another top
  cell is a failure; so is a report that lacks the FEOL and BEOL anchor categories (`difftap.3`,
  `poly.2`, `li.3`, `m1.2`), which a run without `feol=1 beol=1` would produce. Items are counted
  with their `<multiplicity>`.
- **lvs** runs `netgen -batch lvs "<out>/lvs.spice CELL" "<schematic> CELL" sky130A_setup.tcl
  <out>/lvs_netgen.txt -json` (300 s time-out) and parses the report: the last `Final result:` line
  must read `Circuits match uniquely.`, `Netlists match uniquely.` must be present, and a
  `Property errors were found.` line, a `(delta=..., cutoff=...)` line, a `**Mismatch**` pin row,
  `failed pin matching`, `(no pin`, `(no matching pin)`, `Netlists do not match` or netgen's
  `has no elements and/or nodes. Not checked.` each fail. A report without a final result fails.
  The port list of the extracted `.subckt` line must equal the schematic's, in order.
  When the schematic has no device (tap and fill cells) netgen does not compare; the grader then
  requires no device in the extracted netlist, the schematic's ports as the layout's ports in the
  order of their Magic port indices (read from `<out>/src/<cell>.ext`), and the same ports joined
  into nets: none for a fill cell; VNB with VGND and VPB with VPWR for a tap cell (its body ties).
- **dc_physical** reads `<out>/lvs.spice` (no element line in the cell's subcircuit) and the cell's
  `.ext` (port nets: VPWR and VGND must both be ports and not one net).
- **template** and **lef** query the GDS through `grader/geom.py` (`$PYTHON_EXE`, KLayout's Python
  module; queries and answers are plain text). The li1 pin grid is x = 0.23 + 0.46k,
  y = 0.17 + 0.34k um; a signal pin shape (and, in the lef check, one of the pin's li1 PORT RECTs)
  must enclose the 0.17 um mcon square (ct.1) centred on a grid point, edges included, so that a
  router's mcon there lands on the pin's own li1 (the kit's li1 enclosure of mcon is 0). The
  template check also compares n-well, nsdm, psdm and lvtn at both cell edges with the template's
  bands. The template check also requires that nothing but the two rails reaches the cell's
  left and right edges on met1. The LEF parser knows the statements Magic's `lef write` produces;
  anything else is a failure (a garbled line fails the check). Each PORT RECT on li1/met1/met2 must
  lie on shapes of that layer traced (li1-mcon-met1-via-met2) to a text of the pin's name.
- **xor** runs `grader/xor.py` on the cell's GDS and `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/
  gds/sky130_fd_sc_hd.gds`: for every cell of that file and each of the 8 orientations the compared
  layers are aligned on the lower-left corner of their bounding box; a pair whose boxes differ in
  size cannot XOR to nothing and is decided without computing the XOR. The detail gives the number
  of kit cells compared; zero compared fails. It took about 0.6 s on the inv.

## Committed LEF

`lib/<cell>.lef` is the LEF Magic writes for the reference cell, copied from
`build/grade/<cell>/<cell>.lef` after a grader run whose `template` and `lef` checks passed. When a
reference layout is redrawn, the committed LEF must be refreshed the same way, or `lef` fails on the
comparison (the detail names the first differing line).

## Tests

`tests/test_grader_core.tcl` (gates fail on removed, garbled and just-past-limit inputs; reference
tap and fill cells pass every check) and `tests/test_faults_core.tcl` (planted faults of §11.1 and
§11.2 from `tests/faults/*.patch`).
