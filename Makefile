# PSCT power amplifier: build, benches and tests

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIG_RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl system unit logic signoff test clean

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

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	tclsh tests/test_power.tcl
	tclsh tests/test_sparam.tcl

signoff: rtl
	@set -e; for config in $(CONFIG_RUNS); do signoff run $$config; done

test: unit signoff

clean:
	rm -rf $(BUILD)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS_OUT ?= $(BUILD)/crossings
CROSSINGS_BENCHES ?=

.PHONY: crossings
crossings: rtl
	tclsh benches/crossings.tcl $(CROSSINGS_OUT) $(CROSSINGS_BENCHES)
