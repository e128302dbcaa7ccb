# The routed block (EFLAB specification §9): place and route, merged GDS, DRC, LVS, simulation
# and the STA ring period, by block/run.tcl.  Rows go to $(RESULTS)/block.tsv; a failed gate
# makes this target fail.
.PHONY: block
block: $(TECHLEF) | check-env
	tclsh block/run.tcl $(TECHLEF) $(BUILD)/block $(RESULTS)/block.tsv

