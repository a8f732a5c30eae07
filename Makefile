# Amesar build and test targets

SHELL := /bin/bash
.DELETE_ON_ERROR:
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/amesar.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard analog/*.sch)
NETLISTS := $(patsubst analog/%.sch,build/netlist/%.spice,$(SCHEMATICS)) build/netlist/comparator.spice
export TMPDIR ?= /tmp

.PHONY: all netlist layout pex wire layout-png comp budget sensitivity adc transitions sampler model sndr datasheet corners mc population unit signoff test clean

all: netlist rtl layout build/model/tb_convert.vvp

# Netlist every leaf schematic as a subcircuit
netlist: $(NETLISTS)

build/netlist/%.spice: analog/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt' $@ || { echo "xschem wrote no subcircuit for $<"; exit 1; }

# Join the comparator level with its two leaf cells, the drawn core's schematic
build/netlist/comparator.spice: analog/comparator.spice build/netlist/fia.spice build/netlist/latch.spice
	{ cat build/netlist/fia.spice build/netlist/latch.spice; grep -v '^\.include' analog/comparator.spice; } > $@

# Draw the comparator core in Magic and stream it to GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# Extract the drawn comparator after matching it to its schematic
pex: layout netlist
	signoff extract signoff/comparator.toml comparator

# List the extracted wire capacitance of the comparator's clock and timing nets
wire: pex
	python3 scripts/net_caps.py build/extracted/comparator.spice

# Render the layout picture kept in the documents
layout-png: doc/comparator_layout.png

doc/comparator_layout.png: build/layout/comparator.gds layout/render.py
	$${PYTHON_EXE:-python3} layout/render.py $< $@

include rtl/Makefile.inc
include flow/Makefile.inc

# Run the comparator alone at typical, 1 mV, CM 0.9 V
comp: netlist
	signoff sim $(MAIN) comp --corner tt

# Split the extracted comparator's energy per decision by part at typical
budget: layout netlist
	signoff sim signoff/analysis/comparator.toml comparator_budget --corner tt

# Shift each comparator device's threshold and find the trip point's shift at CM 0.3, 0.6 and 0.9 V
sensitivity: layout netlist
	signoff sim signoff/analysis/comparator.toml comparator_sensitivity --corner tt,ss_cold -j 2

# Run the whole converter on eight DC inputs at typical
adc: all
	signoff sim $(MAIN) adc_dc --corner tt

# Search the major transitions of the whole converter with five mismatch samples at slow and cold
TRANSITIONS_JOBS ?= 2
transitions: all
	signoff sim $(MAIN) adc_transitions --corner ss_cold --samples 5 -j $(TRANSITIONS_JOBS)

# Run the sampler bench at typical
sampler: netlist
	signoff sim $(MAIN) sampler --corner tt

# Compile the real-number model with the unchanged SAR logic around it, and compare it with the
# transistors on the eight DC inputs at typical
MODEL_SOURCES := model/tb_convert.sv model/amesar_model.sv rtl/sar_logic.sv

build/model/tb_convert.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog $(IVERILOG_FLAGS) -s tb_convert -o $@ $(MODEL_SOURCES) \
		-l $(SC_HD_VERILOG)/primitives.v -l $(SC_HD_VERILOG)/sky130_fd_sc_hd.v

model: all
	signoff sim $(MAIN) model_agreement --corner tt

# Convert the near-Nyquist sine on the model at typical
sndr: all
	signoff sim $(MAIN) sndr --corner tt

# Write the datasheet and its plots from the last signoff run of the converter
datasheet: layout-png
	python3 scripts/datasheet.py build/signoff/amesar --document doc/datasheet.md --plots doc

# Run 30 mismatch samples of the comparator offset and the DC line at typical, and record them in doc/mc.rst
# The summary is written even when samples fail, since the failures are part of the record.
MC_JOBS ?= 6
MC_COMMAND = signoff sim $(MAIN) comparator_offset adc_dc --corner tt --samples 30 -j $(MC_JOBS) --out build/signoff/mc
mc: all
	@mkdir -p build/signoff
	$(MC_COMMAND) 2>&1 | tee build/signoff/mc.log || true
	python3 scripts/sim_summary.py mc build/signoff/mc --command "$(MC_COMMAND)" --document doc/mc.rst

# Run the offset and transition benches with 20 mismatch samples at ss_cold, tt and ff_hot, and add them to doc/mc.rst
POPULATION_CORNERS := ss_cold,tt,ff_hot
POPULATION_JOBS ?= 6
POPULATION_COMMAND = signoff sim $(MAIN) comparator_offset adc_transitions --corner $(POPULATION_CORNERS) --samples 20 -j $(POPULATION_JOBS) --out build/signoff/population
population: all
	@mkdir -p build/signoff
	$(POPULATION_COMMAND) 2>&1 | tee build/signoff/population.log || true
	python3 scripts/sim_summary.py population build/signoff/population --command "$(POPULATION_COMMAND)" \
		--corners $(POPULATION_CORNERS) --document doc/mc.rst

# Run each block's shortest bench, the comparator's stress bench and the DC line at the skewed corners and the
# crossings, into doc/corners.rst
CORNERS := sf,fs,ss_hot_low,ff_hot_low,ss_cold_high,ff_cold_high,ff_hot_rc_high,ss_cold_rc_low
CORNERS_JOBS ?= 6
CORNERS_COMMAND = signoff sim signoff/corners/amesar_corners.toml comparator comparator_stress sampler dac_settle adc_dc --corner $(CORNERS) --samples 0 -j $(CORNERS_JOBS) --out build/signoff/corners
corners: all
	@mkdir -p build/signoff
	$(CORNERS_COMMAND) 2>&1 | tee build/signoff/corners.log || true
	python3 scripts/sim_summary.py corners build/signoff/corners --config signoff/corners/amesar_corners.toml --corners $(CORNERS) \
		--log build/signoff/corners.log --command "$(CORNERS_COMMAND)" --document doc/corners.rst

# Run the post-script tests; the noise estimate's test simulates the comparator's netlist
unit: netlist
	python3 tests/run_unit.py

# Judge every configuration
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff datasheet

clean:
	rm -rf build spec
