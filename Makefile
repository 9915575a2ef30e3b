# Legwake build and checks; every recipe is a Tcl script
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist logic layout benches characterise crossings system-transistors datasheet flow tests signoff test plots layout-plots clean

all: netlist

netlist:
	$(TCLSH) scripts/netlist.tcl

logic:
	$(TCLSH) scripts/logic.tcl

layout:
	$(TCLSH) scripts/layout.tcl

benches: netlist
	$(TCLSH) benches/stress_gen.tcl

characterise:
	$(TCLSH) scripts/characterise.tcl

crossings: netlist layout
	$(TCLSH) scripts/crossings.tcl

system-transistors: netlist logic layout
	$(TCLSH) scripts/system_transistors.tcl

datasheet: netlist
	$(TCLSH) scripts/datasheet.tcl

flow:
	$(TCLSH) scripts/flow.tcl

tests:
	$(TCLSH) tests/run.tcl

signoff: netlist logic layout
	$(TCLSH) scripts/signoff.tcl $(CONFIGS)

test: tests signoff

plots:
	$(TCLSH) scripts/plots.tcl

layout-plots: layout
	$(TCLSH) scripts/layout_plots.tcl

clean:
	$(TCLSH) scripts/clean.tcl
