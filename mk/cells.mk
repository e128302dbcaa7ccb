# Grade every cell and every lab's starting layout (scripts/grade_all.tcl).
.PHONY: grade-all
grade-all: $(TECHLEF)
	tclsh scripts/grade_all.tcl -j 2

