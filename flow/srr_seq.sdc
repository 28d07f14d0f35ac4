# srr_seq: 20 MHz clock; the inputs and outputs are the macro's own pins and its analog
# blocks, given a fifth of the period either side.
current_design srr_seq

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set sync_in [get_ports {rate f1_code* f2_code* tail_code* cmp_out}]
set_input_delay 10 -clock clk $sync_in
set_output_delay 10 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en: asynchronous; its release is synchronised by two flip-flops, and every flip-flop
# holds its value while the synchroniser runs, so assertion needs a bound only
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# sign-off's derates: 5 %, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
