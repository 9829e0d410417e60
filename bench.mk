# krelog whole-converter bench targets, included from the top Makefile

BENCH_BUILD := build/bench
BENCH_RTL   := rtl/krelog_seq.sv rtl/krelog_phases.sv rtl/krelog_logic.sv
BENCH_PORTS := CLK RST_N PD START DP DN Q TAPS CODE DONE READY GO EN PUMP
BENCH_LIB   := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BENCH_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic-synth

# Gate-level sequencer and phase decoder
logic-synth: $(BENCH_BUILD)/krelog_logic_gl.spice

$(BENCH_BUILD)/krelog_logic_gl.json: $(BENCH_RTL)
	@command -v yosys >/dev/null 2>&1 || { echo "bench: yosys not found on PATH" >&2; exit 1; }
	@test -f $(BENCH_LIB) || { echo "bench: no liberty $(BENCH_LIB)" >&2; exit 1; }
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BENCH_BUILD)/synth.log -p "\
	    read_slang $^; hierarchy -top krelog_logic; synth -top krelog_logic -flatten; \
	    dfflegalize -cell \$$_DLATCH_P_ 01 -cell \$$_DFF_PN0_ 01 -cell \$$_DFF_NN0_ 01 \
	        -cell \$$_DFF_PN1_ 01 -cell \$$_DFF_NN1_ 01; \
	    techmap -map $(FLOW_HOME)/platforms/sky130hd/cells_latch_hd.v; \
	    dfflibmap -liberty $(BENCH_LIB); opt; \
	    abc -liberty $(BENCH_LIB) -dont_use sky130_fd_sc_hd__lpflow_*; setundef -zero; \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean -purge; insbuf -buf sky130_fd_sc_hd__buf_2 A X; opt_clean -purge; \
	    tee -o $(BENCH_BUILD)/synth_stat.txt stat -liberty $(BENCH_LIB); \
	    write_verilog -noattr $(BENCH_BUILD)/krelog_logic_gl.v; \
	    read_liberty -lib $(BENCH_LIB); write_json $@"

# Rename the supply ports: signoff passes .param vdd, which can replace a node
# of that name on a subcircuit line.
$(BENCH_BUILD)/krelog_logic_gl.spice: $(BENCH_BUILD)/krelog_logic_gl.json measure/gl_spice.py
	python3 measure/gl_spice.py $< $(BENCH_CELLS) $@.tmp --top krelog_logic --subckt krelog_logic_gl \
	    --order "$(BENCH_PORTS)"
	sed -E 's/\bVDD\b/VPWR/g; s/\bVSS\b/VGND/g' $@.tmp > $@
	@rm -f $@.tmp
