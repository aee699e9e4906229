# azul-rail build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BUILD := build
CELLS := azul_bias azul_ladder azul_comparator azul_comparator_droop \
         azul_driver azul_switch_hi azul_switch_lo azul_cout
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CONTROLLER := $(BUILD)/spice/azul_controller.spice

.PHONY: all env netlist synth array sim plot test signoff clean

all: netlist synth array

env:
	@tclsh scripts/check_env.tcl

# Leaf cells from xschem
netlist: env $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	@tclsh scripts/netlist.tcl $(BUILD)/xschem $<

clean:
	rm -rf $(BUILD)
