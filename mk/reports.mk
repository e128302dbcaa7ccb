# The committed reports against this run's regenerated twins (scripts/reports.tcl): reports/char.md,
# compare.md, block.md, coc.md and each lab's datasheet.md, every figure within the Liberty
# tolerance of EFLAB specification §8.5 (8.5.liberty_rel_tol, or 8.5.liberty_abs_tol_s for times).
# The twins are written by make char (build/char/report.md, build/char/datasheets/), make compare
# (build/compare/compare.md), make figures (build/block/block.md) and make coc (build/coc/coc.md),
# so this runs after them.  Rows report.<name> go to $(RESULTS)/reports.tsv; a stale figure, a
# missing or extra line or section, or a missing twin makes this target fail.
.PHONY: reports
reports:
	tclsh scripts/reports.tcl -build $(BUILD) -out $(RESULTS)/reports.tsv
