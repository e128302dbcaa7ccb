Inputs of tests/test_reports.tcl (scripts/reports.tcl, the committed reports against their
regenerated twins).  Written by hand in the forms of reports/*.md and labs/*/datasheet.md:
- committed.md: a committed report; regenerated.md: its twin, equal but for the commit line
  (another commit, with uncommitted changes) and cell_fall 23.2354 -> 23.2901 us (0.24 %, inside
  the tolerance).  The tests write every other variant from these two by changing one figure,
  word, line or section.
- block.tsv, figures.tsv, run1.sp: inputs of block/report.tcl (rows as block/run.tcl and
  block/figures.tcl write them, a deck's .options line as block/sim.tcl writes it).
