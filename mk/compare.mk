# Kit comparison of the inverter (EFLAB specification, §6.3), spine: 0.20 V, typical and slow
# corners.  Extracts both cells with Magic and runs the ngspice benches (compare/compare.tcl).
# `make compare` writes build/compare/compare.tsv, build/compare/compare.md and
# build/results/compare.tsv; `make compare-update` rewrites the committed reports/compare.md.
.PHONY: compare compare-update
compare:
	CMP_REPORT=$(BUILD)/compare/compare.md tclsh compare/compare.tcl

compare-update:
	tclsh compare/compare.tcl
