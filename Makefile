# Legwake build and checks; every recipe is a Tcl script
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all schematic netlist benches characterise datasheet tests signoff test plots clean

all: netlist

schematic:
	$(TCLSH) scripts/schematic.tcl legwake_bias
	$(TCLSH) scripts/schematic.tcl legwake_switch
	$(TCLSH) scripts/schematic.tcl legwake_ea
	$(TCLSH) scripts/schematic.tcl legwake_buffer
	$(TCLSH) scripts/schematic.tcl legwake_pass
	$(TCLSH) scripts/schematic.tcl legwake_pg

netlist:
	$(TCLSH) scripts/netlist.tcl

benches: netlist
	$(TCLSH) benches/stress_gen.tcl

characterise:
	$(TCLSH) scripts/characterise.tcl

datasheet: netlist
	$(TCLSH) scripts/datasheet.tcl

tests:
	$(TCLSH) tests/run.tcl

signoff: netlist
	$(TCLSH) scripts/signoff.tcl $(CONFIGS)

test: tests signoff

plots:
	$(TCLSH) scripts/plots.tcl

clean:
	$(TCLSH) scripts/clean.tcl
