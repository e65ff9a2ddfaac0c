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

.PHONY: all netlists logic unit layout run swing crossed sine test clean

all: netlists logic unit layout

# xschem leaves to SPICE subcircuits
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< >/dev/null
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# drawn blocks, one Magic script each
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
layout: $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(DRAWN)))

$(BUILD)/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@
	if [ -f layout/lib/$*_extblock.py ]; then $(LAYOUT_PYTHON) layout/lib/$*_extblock.py $@; fi

# the channel script sources its procs from layout/lib
$(BUILD)/gds/channel.gds: $(wildcard layout/lib/channel_*.tcl)

# picture of the drawn channel, committed
doc/channel.png: $(BUILD)/gds/channel.gds layout/lib/channel_render.py
	klayout -zz -r layout/lib/channel_render.py

# Magic writes rppd without EXTBlock, so the ladder's GDS gets it afterwards.
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
$(BUILD)/gds/ladder.gds: $(wildcard layout/lib/ladder_*.tcl) layout/lib/ladder_extblock.py

# picture of the drawn ladder for the documents, committed
doc/ladder.png: $(BUILD)/gds/ladder.gds layout/lib/ladder_render.py
	$(LAYOUT_PYTHON) layout/lib/ladder_render.py $< $@

# pointer logic for co-simulation, and the same RTL on the kit's cells for the
# deck that needs a fine time step, where the co-simulation cannot roll back
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
logic: $(BUILD)/logic/pointer.vvp $(BUILD)/logic/pointer_cells.spice

CELL_LIB := $(CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
SYNTH := read_verilog -sv rtl/pointer.sv; synth -top pointer -flatten; dfflibmap -liberty $(CELL_LIB); abc -liberty $(CELL_LIB)
SYNTH += ; hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge

$(BUILD)/logic/pointer.json: rtl/pointer.sv
	@mkdir -p $(@D)
	yosys -q -l $(@D)/pointer_synth.log -p '$(SYNTH); write_json $@' >/dev/null

$(BUILD)/logic/pointer_cells.spice: $(BUILD)/logic/pointer.json rtl/cells_to_spice.tcl
	tclsh rtl/cells_to_spice.tcl $< $(CELLS)/spice/sg13g2_stdcell.spice pointer $@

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

# integrator swing with a -3 dBFS sine at ff_cold, recorded in the datasheet
swing: all
	signoff sim records/records.toml swing --corner ff_cold

# each block's shortest bench at the crossed corners, recorded in the README
# A run that prints no figures fails the target once all runs are done.
CROSSED_BENCHES := ota_op stability loop_coeff bias_start dac_match switch_ron threshold sr_latch clock_skew
CROSSED_CORNERS := ss_fastrc_cold ff_slowrc_hot ff_hot_low ss_cold_high
crossed: all
	@mkdir -p $(BUILD)/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim records/records.toml $$0 --corner $$1 --out $(BUILD)/crossed/$$0.$$1 >$(BUILD)/crossed/$$0.$$1.log 2>&1; grep -h "^$$0 " $(BUILD)/crossed/$$0.$$1.log || { echo "$$0 $$1: no figures"; exit 1; }'

# -3 dBFS sine through the whole modulator at tt and ss_hot, TI-RDWA on and off,
# with a picture of the typical run's spectrum with TI-RDWA on
# A run that prints no figures fails the target once all runs are done. The
# picture is still drawn whenever its own run gave a record. SINE_BENCHES and
# SINE_CORNERS on the command line run a part of the four.
SINE_BENCHES := sine sine_nodwa
SINE_CORNERS := tt ss_hot
sine: all
	@mkdir -p $(BUILD)/sine
	status=0; \
	for bench in $(SINE_BENCHES); do for corner in $(SINE_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'rm -f $(BUILD)/sine/$$0.$$1.codes; signoff sim records/sine.toml $$0 --corner $$1 --out $(BUILD)/sine/$$0.$$1 >$(BUILD)/sine/$$0.$$1.log 2>&1; grep -h "^$$0 .*sndr_db=[-0-9]" $(BUILD)/sine/$$0.$$1.log && cp $(BUILD)/sine/$$0.$$1/spec/$$0/$$1/codes.txt $(BUILD)/sine/$$0.$$1.codes || { echo "$$0 $$1: no figures"; exit 1; }' || status=1; \
	if [ -f $(BUILD)/sine/sine.tt.codes ]; then tclsh benches/sine_plot.tcl $(BUILD)/sine/sine.tt.codes 7 doc/sine_spectrum.png "tt, TI-RDWA on" || status=1; fi; \
	exit $$status

# what CI runs
test: all
	tclsh tests/check.tcl

clean:
	rm -rf $(BUILD)
