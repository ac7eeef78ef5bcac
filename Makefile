BENCH ?= main
CORNER ?= tt

.PHONY: main bench unit signoff test pending fmax clean

main:
	tclsh scripts/flow.tcl main

bench:
	tclsh scripts/flow.tcl bench $(BENCH) $(CORNER)

unit:
	tclsh scripts/flow.tcl unit

signoff:
	tclsh scripts/flow.tcl signoff

test:
	tclsh scripts/flow.tcl test

pending:
	tclsh scripts/flow.tcl pending

fmax:
	tclsh scripts/flow.tcl fmax

clean:
	rm -rf build
