# tourdwa build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(LEAVES)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic unit run test clean

all: netlists logic unit

# xschem leaves to SPICE subcircuits
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< >/dev/null
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# pointer logic for co-simulation
logic: $(BUILD)/logic/pointer.vvp

$(BUILD)/logic/pointer.vvp: rtl/pointer.sv rtl/pointer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# unit testbench of the pointer
unit: $(BUILD)/test/pointer_tb.vvp

$(BUILD)/test/pointer_tb.vvp: rtl/pointer.sv tests/pointer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# whole modulator at the typical corner
run: all
	signoff sim signoff/tourdwa.toml modulator_dc --corner tt

# what CI runs
test: all
	tclsh tests/check.tcl

clean:
	rm -rf $(BUILD)
