# krelog build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := krelog_bias krelog_sampler krelog_cell krelog_follower krelog_negrail \
         krelog_preamp krelog_latch krelog_drivers
NETLISTS := $(CELLS:%=build/netlist/%.spice)

LOGIC_RTL := rtl/krelog_seq.sv rtl/krelog_phases.sv rtl/krelog_logic.sv

GENERATED := krelog_cell krelog_drivers krelog_follower krelog_negrail krelog_preamp krelog_sampler
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists logic schematics-check test convert speed crossings clean

all: netlists logic seq-synth logic-synth

logic: build/logic/krelog_logic_cosim.vvp

include seq.mk model.mk bench.mk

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

# check that drawn schematics match their scripts
schematics-check:
	@mkdir -p build/sch
	@for cell in $(GENERATED); do \
	    python3 tools/draw_$$cell.py build/sch/$$cell.sch || exit 1; \
	    cmp -s build/sch/$$cell.sch xschem/$$cell.sch || { echo "xschem/$$cell.sch differs from tools/draw_$$cell.py" >&2; exit 1; }; \
	    echo "schematic $$cell matches its script"; \
	done

# unit tests, then every signoff configuration whole
test: all schematics-check
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# convert sixteen levels once at the typical corner and print the codes
convert: all
	signoff sim signoff/krelog.toml conv16 --corner tt --samples 0

# cost of three levels against a tight reference at the typical corner
SPEED_RUNS := build/speed/spec

speed: all
	signoff sim signoff/krelog.toml speed speed_ref --corner tt --out build/speed
	python3 measure/speed.py $(SPEED_RUNS)/speed/tt $(SPEED_RUNS)/speed_ref/tt

clean:
	rm -rf build

# every block's shortest bench once at the crossings of process, supply, temperature and passives
CROSSING_BENCHES := bias_start sampler comparator headroom negrail delay_line follower_loop hold speed

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner ss_cold_1v9,ff_hot_1v7 --out build/crossings
	@{ echo "# Crossings"; echo; \
	   echo "Written by \`make crossings\` from \`signoff sim benches/crossings.toml\` on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d), schematic netlists."; \
	   echo "ss_cold_1v9 is ss at -40 C and 1.9 V with resistors and capacitors low; ff_hot_1v7 is ff at 105 C and 1.7 V with them high."; \
	   echo "Rows marked stretch are the project's design targets, and crossing_codes is the code error of the speed bench's three levels."; echo; \
	   cat build/crossings/spec/table.md; } > build/crossings.md
	cp build/crossings.md doc/crossings.md
	@echo "wrote doc/crossings.md"
