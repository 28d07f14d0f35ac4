# rtl/logic.mk: the sequencer srr_seq and its logic views. Included by the top Makefile;
# every recipe runs in the project root. Tools: iverilog/vvp, yosys (read_slang built
# in), tclsh, ngspice. Outputs go to build/logic/ and are not committed.
#
#   make cosim       build/logic/srr_seq.vvp, the model that benches/srr_seq_cosim.spice runs
#   make synth       build/logic/srr_seq_syn.v and .spice (sky130_fd_sc_hd, tt Liberty)
#   make seq-gl      the seq bench on the synthesised netlist (zero-delay cell models)
#   make seq-smoke   benches/seq_cosim_smoke.sp on the d_cosim view (2.5 frames, 500 kb/s)
#   make seq-power   benches/seq_power.sp on the synthesised netlist (SEQ_RATE=0 or 1)
#   make seq         benches/seq.tcl: srr_seq around the model (build/seq); failures = N
#   make flow        flow/flow.tcl: the stock OpenROAD flow and its slacks (build/flow)

PDK_ROOT  ?= /opt/pdk
LOGIC_DIR := build/logic
HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_VLOG   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_RATE  ?= 0

.PHONY: cosim synth seq-gl seq-smoke seq-power seq flow

$(LOGIC_DIR):
	mkdir -p $@

cosim: $(LOGIC_DIR)/srr_seq.vvp

$(LOGIC_DIR)/srr_seq.vvp: rtl/srr_seq.sv rtl/srr_seq_cosim.sv | $(LOGIC_DIR)
	iverilog -g2012 -Wall -s srr_seq_cosim -o $@ rtl/srr_seq_cosim.sv rtl/srr_seq.sv

synth: $(LOGIC_DIR)/srr_seq_syn.spice

$(LOGIC_DIR)/srr_seq_syn.v $(LOGIC_DIR)/srr_seq_syn_bits.v &: rtl/srr_seq.sv rtl/srr_seq_syn.tcl | $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/srr_seq_syn.log -c rtl/srr_seq_syn.tcl

$(LOGIC_DIR)/srr_seq_syn.spice: $(LOGIC_DIR)/srr_seq_syn_bits.v rtl/srr_seq_v2spice.tcl
	tclsh rtl/srr_seq_v2spice.tcl $< $(HD_SPICE) $@

# the seq bench on the synthesised netlist (the kit's functional Verilog cell models)
seq-gl: $(LOGIC_DIR)/srr_seq_gl.vvp
	vvp -n $< +seed=1 > $(LOGIC_DIR)/seq_gl.log
	tail -2 $(LOGIC_DIR)/seq_gl.log
	grep -q ' checks, 0 failures$$' $(LOGIC_DIR)/seq_gl.log

$(LOGIC_DIR)/srr_seq_gl.vvp: $(LOGIC_DIR)/srr_seq_syn.v model/srr_model.sv benches/seq_tb.sv
	iverilog -g2012 -DFUNCTIONAL -s seq_tb -o $@ $(HD_VLOG)/primitives.v \
	  $(HD_VLOG)/sky130_fd_sc_hd.v $(LOGIC_DIR)/srr_seq_syn.v model/srr_model.sv benches/seq_tb.sv

seq-smoke: cosim
	ngspice -b benches/seq_cosim_smoke.sp > $(LOGIC_DIR)/seq_cosim_smoke.log 2>&1
	grep ' = ' $(LOGIC_DIR)/seq_cosim_smoke.log | grep -v '^[a-z0-9_]* *=  *[-0-9.e+]* *[a-z]*=' || true
	grep -q '^smoke_errors = 0$$' $(LOGIC_DIR)/seq_cosim_smoke.log

seq-power: synth
	sed 's/^\.param rate=0$$/.param rate=$(SEQ_RATE)/' benches/seq_power.sp \
	  > $(LOGIC_DIR)/seq_power_r$(SEQ_RATE).sp
	ngspice -b $(LOGIC_DIR)/seq_power_r$(SEQ_RATE).sp > $(LOGIC_DIR)/seq_power_r$(SEQ_RATE).log 2>&1
	grep -E '^(logic_ua|frame_ns|valid_|data_v|clk_to_|seq_power_errors)[a-z_0-9]* = ' $(LOGIC_DIR)/seq_power_r$(SEQ_RATE).log
	grep -q '^seq_power_errors = 0$$' $(LOGIC_DIR)/seq_power_r$(SEQ_RATE).log

seq:
	tclsh benches/seq.tcl build/seq

flow:
	tclsh flow/flow.tcl build/flow
