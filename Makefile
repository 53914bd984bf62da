# ----------------------------------------------------------------------------
# Makefile : build, benches and tests of the LNA macro
# ----------------------------------------------------------------------------

BENCH  ?= sp
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist pcno sim test signoff clean

all: netlist pcno

# ----------------------------------------------------------------------------
# Control logic to transistor-level SPICE
# ----------------------------------------------------------------------------

netlist: build/rtl/lna_ctrl.spice

build/rtl/lna_ctrl.spice: rtl/lna_ctrl.sv synth/lna_ctrl.tcl synth/write_spice.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -c synth/lna_ctrl.tcl
	tclsh synth/write_spice.tcl build/rtl/lna_ctrl.v build/rtl/lna_ctrl.spice

# ----------------------------------------------------------------------------
# Input device sizing
# ----------------------------------------------------------------------------

pcno: design/pcno.csv

design/pcno.csv doc/img/pcno_nf.png &: design/pcno.tcl
	tclsh design/pcno.tcl

# ----------------------------------------------------------------------------
# Benches, tests and sign-off
# ----------------------------------------------------------------------------

sim: netlist
	signoff sim signoff/lna.toml $(BENCH) --corner $(CORNER)

test: netlist
	tclsh tests/run.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
