# krelog build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := krelog_bias krelog_sampler krelog_cell krelog_follower krelog_negrail \
         krelog_preamp krelog_latch krelog_drivers
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# netlist each leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
