# krelog build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := krelog_bias krelog_sampler krelog_cell krelog_follower krelog_negrail \
         krelog_preamp krelog_latch krelog_drivers
NETLISTS := $(CELLS:%=build/netlist/%.spice)

LOGIC_RTL := rtl/krelog_seq.sv rtl/krelog_phases.sv rtl/krelog_logic.sv

.PHONY: all netlists logic clean

all: netlists logic

logic: build/logic/krelog_logic_cosim.vvp

include seq.mk

netlists: $(NETLISTS)

# netlist each leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Icarus image of the sequencer and phase decoder for d_cosim
# The sources are compiled at 100 ps precision: ngspice can reject a step after
# the logic has run up to 70 ps ahead, and the shim reports any gap of more than
# one tick as a time reversal.
build/logic/krelog_logic_cosim.vvp: $(LOGIC_RTL) rtl/krelog_logic_cosim.sv
	@command -v iverilog >/dev/null || { echo "iverilog not found" >&2; exit 1; }
	@mkdir -p $(@D)/src
	for file in $^; do sed -E 's|^`timescale .*|`timescale 1ns/100ps|' $$file > $(@D)/src/$$(basename $$file); done
	iverilog -g2012 -s krelog_logic_cosim -o $@ $(addprefix $(@D)/src/,$(notdir $^))

clean:
	rm -rf build
