# Every target runs a Tcl script; build/ holds what they make.

CONFIG := signoff/pll.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: all netlists model test lock curves pump-steps pump-cold static-low check plots clean

all: netlists model

netlists:
	tclsh scripts/netlist.tcl

model:
	tclsh scripts/model.tcl

test:
	tclsh tests/run.tcl

lock: all
	tclsh scripts/sim.tcl $(CONFIG) loop $(CORNER)

curves: all
	tclsh scripts/sim.tcl $(CONFIG) curves $(CORNER)

pump-steps: all
	tclsh scripts/sim.tcl $(CONFIG) steps $(CORNER)

pump-cold: all
	tclsh scripts/pump_cold.tcl

static-low: all
	tclsh scripts/sim.tcl signoff/mismatch/static_low.toml pump tt --samples 64 -j $(JOBS)

check: all
	tclsh scripts/check.tcl

plots: all
	tclsh scripts/plots.tcl

clean:
	rm -rf build
