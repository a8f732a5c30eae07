# Amesar build and test targets

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/amesar.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard analog/*.sch)
NETLISTS := $(patsubst analog/%.sch,build/netlist/%.spice,$(SCHEMATICS))
export TMPDIR ?= /tmp

.PHONY: all netlist comp adc sampler corners unit signoff test clean

all: netlist rtl

# Netlist every leaf schematic as a subcircuit
netlist: $(NETLISTS)

build/netlist/%.spice: analog/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt' $@ || { echo "xschem wrote no subcircuit for $<"; exit 1; }

include rtl/Makefile.inc

# Run the comparator alone at typical, 1 mV, CM 0.9 V
comp: netlist
	signoff sim $(MAIN) comp --corner tt

# Run the whole converter on eight DC inputs at typical
adc: all
	signoff sim $(MAIN) adc_dc --corner tt

# Run the sampler bench at typical
sampler: netlist
	signoff sim $(MAIN) sampler --corner tt

# Run the post-script tests
unit:
	python3 tests/run_unit.py

# Judge every configuration
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit logic-test signoff

clean:
	rm -rf build spec
