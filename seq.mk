# krelog sequencer targets, included from the top Makefile

SEQ_BUILD   := build/seq
SEQ_RTL     := rtl/krelog_seq.sv
SEQ_LIB_DIR := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
SEQ_TT_LIB  := $(SEQ_LIB_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS   := $(SEQ_LIB_DIR)/spice/sky130_fd_sc_hd.spice
SEQ_PORTS   := CLK RST_N PD START DP DN Q CODE DONE READY SMP LOAD AZ OS FINV FINA FINB \
               COPYA COPYB RSTA RSTB BF ATA ATB LEN
SEQ_FLOW    := $(CURDIR)/$(SEQ_BUILD)/flow
SEQ_FLOW_RESULTS := $(SEQ_FLOW)/results/sky130hd/krelog_seq/base

# Stop with a message when a tool is missing
seq_need = @command -v $(1) >/dev/null 2>&1 || { echo "seq: $(1) not found on PATH" >&2; exit 1; }

.PHONY: seq-cosim seq-synth seq-flow seq-bench seq-reset

# Icarus image that d_cosim loads
seq-cosim: $(SEQ_BUILD)/krelog_seq_cosim.vvp

$(SEQ_BUILD)/krelog_seq_cosim.vvp: $(SEQ_RTL) rtl/krelog_seq_cosim.sv
	$(call seq_need,iverilog)
	@mkdir -p $(@D)
	iverilog -g2012 -s krelog_seq_cosim -o $@ $^

# Gate-level netlist and its SPICE subcircuit
seq-synth: $(SEQ_BUILD)/krelog_seq_gl.spice

$(SEQ_BUILD)/krelog_seq_gl.json: $(SEQ_RTL)
	$(call seq_need,yosys)
	@test -f $(SEQ_TT_LIB) || { echo "seq: no liberty $(SEQ_TT_LIB)" >&2; exit 1; }
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -p "\
	    read_slang $<; hierarchy -top krelog_seq; synth -top krelog_seq -flatten; \
	    dfflegalize -cell \$$_DLATCH_P_ 01 -cell \$$_DFF_PN0_ 01 -cell \$$_DFF_NN0_ 01 \
	        -cell \$$_DFF_PN1_ 01 -cell \$$_DFF_NN1_ 01; \
	    techmap -map $(FLOW_HOME)/platforms/sky130hd/cells_latch_hd.v; \
	    dfflibmap -liberty $(SEQ_TT_LIB); opt; \
	    abc -liberty $(SEQ_TT_LIB) -dont_use sky130_fd_sc_hd__lpflow_*; setundef -zero; \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean -purge; insbuf -buf sky130_fd_sc_hd__buf_2 A X; opt_clean -purge; \
	    tee -o $(SEQ_BUILD)/synth_stat.txt stat -liberty $(SEQ_TT_LIB); \
	    write_verilog -noattr $(SEQ_BUILD)/krelog_seq_gl.v; \
	    read_liberty -lib $(SEQ_TT_LIB); write_json $@"

$(SEQ_BUILD)/krelog_seq_gl.spice: $(SEQ_BUILD)/krelog_seq_gl.json measure/gl_spice.py
	$(call seq_need,python3)
	python3 measure/gl_spice.py $< $(SEQ_CELLS) $@ --top krelog_seq --subckt krelog_seq_gl \
	    --order "$(SEQ_PORTS)"

# Stock OpenROAD flow at the slow and fast corners
seq-flow:
	$(call seq_need,openroad)
	$(call seq_need,yosys)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "seq: no OpenROAD flow at FLOW_HOME" >&2; exit 1; }
	@mkdir -p $(SEQ_FLOW)
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    KRELOG_ROOT=$(CURDIR) WORK_HOME=$(SEQ_FLOW) NUM_CORES=2 finish \
	    > $(SEQ_FLOW)/flow.log 2>&1 || { tail -30 $(SEQ_FLOW)/flow.log; exit 1; }
	python3 flow/seq_report.py $(SEQ_FLOW)

# Icarus benches
seq-bench:
	$(call seq_need,iverilog)
	$(call seq_need,vvp)
	@mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -s tb_seq -o $(SEQ_BUILD)/tb_seq.vvp $(SEQ_RTL) \
	    model/krelog_adc_model.sv model/tb_seq.sv
	vvp -n $(SEQ_BUILD)/tb_seq.vvp > $(SEQ_BUILD)/tb_seq.log
	@grep -E '^(FAIL|[a-z_]+ = )' $(SEQ_BUILD)/tb_seq.log
	@grep -q '^failures = ' $(SEQ_BUILD)/tb_seq.log || { echo "seq: bench printed no failures line" >&2; exit 1; }

seq-reset:
	$(call seq_need,iverilog)
	$(call seq_need,vvp)
	@mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -s tb_reset -o $(SEQ_BUILD)/tb_reset.vvp $(SEQ_RTL) tests/seq/tb_reset.sv
	vvp -n $(SEQ_BUILD)/tb_reset.vvp > $(SEQ_BUILD)/tb_reset.log
	@grep -E '^[a-z_]+ = ' $(SEQ_BUILD)/tb_reset.log
	@grep -q '^unknown_outputs = ' $(SEQ_BUILD)/tb_reset.log || { echo "seq: reset test printed no result" >&2; exit 1; }
