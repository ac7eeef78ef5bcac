BENCH ?= main
CORNER ?= tt

.PHONY: main bench unit signoff test pending ripple clean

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

ripple:
	tclsh scripts/flow.tcl ripple

clean:
	rm -rf build
