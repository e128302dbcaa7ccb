# Cell characterisation (EFLAB specification, §8.4, §8.5, §8.7): views of every logic cell,
# Liberty files at tt_025C_0v20 and ss_n40C_0v20 (build/char/lib), OpenSTA read, comparison with
# the committed lib/ files, Verilog specify delays, function bench and independent
# re-simulation.  Rows liberty.* go to $(RESULTS)/char.tsv; a failed step makes this target fail.
# `make char-update` copies the regenerated Liberty files to lib/, rewrites the Verilog models'
# specify blocks and the Liberty fault patches; run `make char` after it.
.PHONY: char char-update char-accuracy
char: | check-env
	tclsh bench/char/make.tcl build $(RESULTS)/char.tsv

char-update: | check-env
	tclsh bench/char/make.tcl update

# EFLAB specification, §4.4 (row sim.accuracy; the test sim.accuracy/... runs the same).
char-accuracy: | check-env
	tclsh bench/char/accuracy.tcl -run $(BUILD)/char/run -out $(BUILD)/char/accuracy

