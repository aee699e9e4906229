# azul-rail build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := azul_bias azul_ladder azul_comparator azul_comparator_droop \
         azul_driver azul_switch_hi azul_switch_lo azul_cout
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONTROLLER := $(BUILD)/spice/azul_controller.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all env netlist synth array layout sim plot clk-low sweep crossings test signoff clean

all: netlist synth array layout

env:
	@tclsh scripts/check_env.tcl

# Leaf cells from xschem, and the bias with its loop opened for the stability probe
LOOP := $(BUILD)/xschem/azul_bias_loop.spice
netlist: env $(NETLISTS) $(LOOP)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	@tclsh scripts/netlist.tcl $(BUILD)/xschem $<

$(LOOP): $(BUILD)/xschem/azul_bias.spice scripts/loop_probe.tcl
	@tclsh scripts/loop_probe.tcl $< $@

# Controller through Yosys to the kit's transistor netlists
synth: env $(CONTROLLER)

$(CONTROLLER): rtl/azul_controller.sv scripts/synth.tcl scripts/controller_spice.tcl
	@mkdir -p $(BUILD)/synth $(BUILD)/spice
	@echo "synth: azul_controller"
	@yosys -q -l $(BUILD)/synth/yosys.log -c scripts/synth.tcl
	@grep -E "cells$$" $(BUILD)/synth/stat.txt | head -1
	@tclsh scripts/controller_spice.tcl $(BUILD)/synth/azul_controller.json $@

# Drawn sense core
LAYOUTS := $(BUILD)/layout/azul_comparator.gds $(BUILD)/layout/azul_comparator_droop.gds \
           $(BUILD)/layout/azul_bias.gds $(BUILD)/layout/azul_ladder.gds

layout: env $(LAYOUTS)

$(LAYOUTS) &: scripts/layout.tcl
	@mkdir -p $(BUILD)/layout
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc scripts/layout.tcl > $(BUILD)/layout/magic.log 2>&1 || { tail -5 $(BUILD)/layout/magic.log; exit 1; }
	@grep "^layout:" $(BUILD)/layout/magic.log

# Layout picture for the docs
doc/sense_core_layout.png: $(LAYOUTS) scripts/layout_png.py
	@klayout -zz -r scripts/layout_png.py -rd gds="$(LAYOUTS)" -rd png=$@

# Switch array, written out unit by unit
array: spice/azul_array.spice

spice/azul_array.spice: scripts/array.tcl
	@tclsh scripts/array.tcl $@

# Main run: the whole regulator at tt, plotted to a PNG
sim plot: all
	@tclsh scripts/main_run.tcl bench/function.sp $(BUILD)/main

# Wake-up with CLK held low, outside sign-off
clk-low: all
	@tclsh scripts/main_run.tcl bench/wakeup.sp $(BUILD)/main clk-low

# Load sweep across one switch unit at 2 mA, outside sign-off.
# The steps are a tenth of the high unit's current with the supply less
# 1.4 V across it, from the switch bench: 357 uA at ff_cold, 106 uA at ss_hot.
SWEEP_FF := 2.000m,2.036m,2.071m,2.107m,2.143m,2.179m,2.214m,2.250m,2.286m,2.321m
SWEEP_SS := 2.000m,2.011m,2.021m,2.032m,2.042m,2.053m,2.064m,2.074m,2.085m,2.095m

# Run both corners, then fail if either missed
sweep: all
	@status=0; \
	signoff sim signoff/azul_rail.toml sweep --corner ff_cold --at iload=$(SWEEP_FF) -j 4 --out $(BUILD)/sweep/ff_cold || status=1; \
	signoff sim signoff/azul_rail.toml sweep --corner ss_hot --at iload=$(SWEEP_SS) -j 4 --out $(BUILD)/sweep/ss_hot || status=1; \
	exit $$status

# Block benches at the crossings of the specification's ranges, outside sign-off
CROSSINGS := ss_cold_rc_low,ff_hot_low_vdd,ff_cold_rc_high

# Run both sets, then fail if either missed
crossings: all
	@status=0; \
	signoff sim bench/crossings.toml bias comparator switch --corner $(CROSSINGS) -j 2 --out $(BUILD)/crossings/blocks || status=1; \
	signoff sim bench/crossings.toml sense --corner $(CROSSINGS) --samples 5 -j 2 --out $(BUILD)/crossings/sense || status=1; \
	exit $$status

# Own tests
test: all
	@tclsh tests/run.tcl

# Sign-off, every configuration
signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
