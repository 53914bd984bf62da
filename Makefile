# ----------------------------------------------------------------------------
# Makefile : build, benches and tests of the LNA macro
# ----------------------------------------------------------------------------

BENCH          ?= sp
CORNER         ?= tt
MC_SAMPLES     ?= 200
MC_JOBS        ?= 4
CROSSINGS_JOBS ?= 4
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist model pcno layout layout-plots sim test signoff mc crossings source-bus stability-span datasheet-plots \
	model-records clean

LAYOUTS    := lna_core lna_bias rf_pad
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

all: netlist model pcno layout

# ----------------------------------------------------------------------------
# Control logic to transistor-level SPICE
# ----------------------------------------------------------------------------

netlist: build/rtl/lna_ctrl.spice

build/rtl/lna_ctrl.spice: rtl/lna_ctrl.sv synth/lna_ctrl.tcl synth/write_spice.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -c synth/lna_ctrl.tcl
	tclsh synth/write_spice.tcl build/rtl/lna_ctrl.v build/rtl/lna_ctrl.spice

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------

model: build/model/lna_model.osdi

build/model/lna_model.osdi: model/lna_model.va
	mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Input device sizing
# ----------------------------------------------------------------------------

pcno: design/pcno.csv

design/pcno.csv doc/img/pcno_nf.png &: design/pcno.tcl
	tclsh design/pcno.tcl

# ----------------------------------------------------------------------------
# Layout of the drawn blocks
# ----------------------------------------------------------------------------
# Each script draws its block in build/layout and writes CELL.gds there.

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	test -s $@

# Views of every GDS in build/layout, committed as doc/img/CELL_layout.png
layout-plots: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout doc/img

# ----------------------------------------------------------------------------
# Benches, tests and sign-off
# ----------------------------------------------------------------------------

sim: netlist
	signoff sim signoff/lna.toml $(BENCH) --corner $(CORNER)

test: netlist
	tclsh tests/run.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ----------------------------------------------------------------------------
# Sweeps outside CI
# ----------------------------------------------------------------------------
# Each writes its table into doc/ for committing, failures included.

mc: netlist
	tclsh sweeps/mc.tcl -samples $(MC_SAMPLES) -jobs $(MC_JOBS)

crossings: netlist
	tclsh sweeps/crossings.tcl -jobs $(CROSSINGS_JOBS)

source-bus: netlist
	tclsh sweeps/source_bus.tcl

# mu to 60 GHz on the schematic with estimated gate resistance
stability-span: netlist model
	tclsh sweeps/stability_span.tcl

# Curves of the extracted core and bias, committed as doc/img/*.png
datasheet-plots: netlist layout
	tclsh sweeps/datasheet_plots.tcl -jobs 2

# The model alone from each corner's card, committed as doc/model.md
model-records: netlist model layout
	tclsh sweeps/model_records.tcl

clean:
	rm -rf build
