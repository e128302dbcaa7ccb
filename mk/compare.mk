# Kit comparison of the inverter (EFLAB specification, §6.3), spine: 0.20 V, typical and slow
# corners.  Extracts both cells with Magic and runs the ngspice benches (compare/compare.tcl);
# writes build/compare/compare.tsv, reports/compare.md and build/results/compare.tsv.
.PHONY: compare
compare:
	tclsh compare/compare.tcl

