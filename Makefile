BENCH ?= main
CORNER ?= tt

.PHONY: main bench layout unit signoff test pending crossings mismatch fmax ripple weak model modeltest plots clean

main:
	tclsh scripts/flow.tcl main

bench:
	tclsh scripts/flow.tcl bench $(BENCH) $(CORNER)

layout:
	tclsh scripts/flow.tcl layout

unit:
	tclsh scripts/flow.tcl unit

signoff:
	tclsh scripts/flow.tcl signoff

test:
	tclsh scripts/flow.tcl test

pending:
	tclsh scripts/flow.tcl pending

crossings:
	tclsh scripts/flow.tcl crossings

mismatch:
	tclsh scripts/flow.tcl mismatch

fmax:
	tclsh scripts/flow.tcl fmax

ripple:
	tclsh scripts/flow.tcl ripple

weak:
	tclsh scripts/flow.tcl weak

plots:
	tclsh scripts/flow.tcl plots

model:
	tclsh scripts/flow.tcl model

modeltest:
	tclsh scripts/flow.tcl modeltest

clean:
	rm -rf build
