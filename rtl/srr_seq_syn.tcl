# Synthesis of srr_seq on sky130_fd_sc_hd (typical Liberty), Yosys in Tcl mode:
#   TMPDIR=/tmp yosys -c rtl/srr_seq_syn.tcl      (from the project root; make synth)
# Writes build/logic/srr_seq_syn.v (bus ports), srr_seq_syn_bits.v (a port a bit) and
# srr_seq_syn.stat; the SPICE netlist is made from srr_seq_syn_bits.v by
# rtl/srr_seq_v2spice.tcl.

set out  build/logic
set lib  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# cells no signoff flow places: probes and the low-power-flow family
set dont_use {-dont_use *__probe_p_* -dont_use *__probec_p_* -dont_use *__lpflow_*}

file mkdir $out

# the cells as black boxes with port directions, for check and insbuf
yosys read_liberty -lib $lib
yosys read_slang -D SYNTHESIS rtl/srr_seq.sv --top srr_seq
yosys hierarchy -check -top srr_seq
yosys synth -top srr_seq -flatten
yosys dfflibmap -liberty $lib {*}$dont_use
yosys abc -liberty $lib {*}$dont_use
yosys opt_clean -purge
yosys setundef -zero
# constants from tie cells, so that no net is tied straight to a rail
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# an output driven by the net of another port gets a buffer: no assign in the netlist
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean
yosys check -assert
yosys tee -o $out/srr_seq_syn.stat stat -liberty $lib
# the netlist with bus ports, for gate-level simulation with the SV bench
yosys write_verilog -noattr -noexpr -nohex -nodec $out/srr_seq_syn.v
# and with one port a bit, for the SPICE converter
yosys splitnets -ports
yosys write_verilog -noattr -noexpr -nohex -nodec $out/srr_seq_syn_bits.v
