# PSCT power amplifier: build, benches and tests

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIG_RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl system unit logic signoff test clean layout extraction layout-picture

all: rtl system

# trim logic for ngspice's d_cosim
rtl: $(BUILD)/rtl/pa_trim.vvp

$(BUILD)/rtl/pa_trim.vvp: rtl/pa_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# main job: the whole circuit trims itself and amplifies, at typical
system: rtl
	signoff sim signoff/pa.toml system --corner tt

# self-checking logic bench with its reset test
logic: $(BUILD)/logic/pa_trim_tb.vvp
	vvp -n $<

$(BUILD)/logic/pa_trim_tb.vvp: rtl/pa_trim.sv tests/logic/pa_trim_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# trim logic through the kit's stock OpenROAD flow, timed at its slow and fast corners
.PHONY: flow
flow:
	tclsh flow/run.tcl $(BUILD)/flow

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	tclsh tests/test_power.tcl
	tclsh tests/test_sparam.tcl
	tclsh tests/test_ringdown.tcl
	tclsh tests/test_merge.tcl
	$(MAKE) --no-print-directory model-test

# drawn core, from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(BUILD)/layout/pa_core.gds

$(BUILD)/layout/pa_core.gds: layout/pa_core.tcl layout/extblock.py ip/pa_core.spice
	mkdir -p $(dir $@)
	rm -f $@
	PA_CORE_OUT=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $@ || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# the core's extraction with its fingers merged into m, which signoff simulates
extraction: $(BUILD)/layout/pa_core_merged.spice

# signoff extract refuses a configuration whose merged netlist is not there yet, so Magic's
# netlist comes from a copy of it without that key.
$(BUILD)/layout/pa_core_merged.spice: $(BUILD)/layout/pa_core.gds layout/merge.tcl signoff/pa_core.toml tests/test_merge.tcl
	tclsh tests/test_merge.tcl | tee $(BUILD)/layout/test_merge.log
	! grep -q "Failed	[1-9]" $(BUILD)/layout/test_merge.log
	grep -v '^extracted' signoff/pa_core.toml > $(BUILD)/layout/pa_core_magic.toml
	signoff extract $(BUILD)/layout/pa_core_magic.toml pa_core
	tclsh layout/merge.tcl $(BUILD)/extracted/pa_core.spice $@

# picture of the drawn core for the documents, committed and remade by this target
layout-picture: $(BUILD)/layout/pa_core.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< doc/layout.png

signoff: rtl layout extraction
	@set -e; for config in $(CONFIG_RUNS); do signoff run $$config; done

test: unit signoff

# real-number model of the amplifier for the radio's chip simulations, with its sweep top
MODEL_BUILD := $(BUILD)/model

.PHONY: model model-test
model: $(MODEL_BUILD)/pa_model_sweep.vvp

$(MODEL_BUILD)/pa_model_sweep.vvp: model/pa_model.sv model/pa_model_sweep.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(MODEL_BUILD)/pa_model_tb.vvp: model/pa_model.sv tests/model/pa_model_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

model-test: $(MODEL_BUILD)/pa_model_sweep.vvp $(MODEL_BUILD)/pa_model_tb.vvp
	tclsh tests/model/run.tcl $(MODEL_BUILD)

clean:
	rm -rf $(BUILD)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS_OUT ?= $(BUILD)/crossings
CROSSINGS_BENCHES ?=

.PHONY: crossings
crossings: rtl
	tclsh benches/crossings.tcl $(CROSSINGS_OUT) $(CROSSINGS_BENCHES)
