* srr_seq: the frame sequencer as a digital view for mixed-signal benches.
* rtl/srr_seq.sv runs under Icarus inside ngspice's d_cosim (rtl/srr_seq_cosim.sv
* packs its ports into one input and one output vector, first node = MSB).
*
* The compiled model build/logic/srr_seq.vvp is made by `make cosim` (rtl/logic.mk) and
* is not committed. d_cosim opens it by a path relative to ngspice's working folder at
* the first analysis, so the deck runs in the project root (make targets and signoff's
* command benches start there); a deck run in another folder issues `cd` to the project
* root in its .control block before the first analysis (see benches/seq_cosim_smoke.sp).
*
* Same ports, same order as the synthesised view build/logic/srr_seq_syn.spice.
* VDD and VSS are not used here: the bridges are ideal, 0 / 1.8 V out, 0.9 V in, and
* the top level buffers every output with kit cells. The input bridge's delay is 100 ps,
* d_cosim's 250 ps and the output ramps 150 ps, so an output crosses 0.9 V about 0.43 ns
* after clk does. (With 300 ps and 100 ps ramps, ngspice stopped with "Timestep too small"
* at one output event, at 3.925 us of rx500 at tt, repeatably: see docs/failures.md.)

.subckt srr_seq VDD VSS clk en rate
+ f1_code0 f1_code1 f1_code2 f1_code3 f1_code4 f1_code5 f1_code6
+ f2_code0 f2_code1 f2_code2 f2_code3 f2_code4 f2_code5 f2_code6
+ tail_code0 tail_code1 tail_code2 tail_code3 tail_code4 tail_code5 cmp_out
+ quench tail_en tc0 tc1 tc2 tc3 tc4 tc5 s2 bank0 bank1 bank2 bank3 bank4 bank5 bank6
+ det_rst det1_en det2_en x2 cmp_en cmp_lat data valid

* inputs: analog to digital, one threshold at mid-rail
Ain [clk en rate f1_code0 f1_code1 f1_code2 f1_code3 f1_code4 f1_code5 f1_code6
+ f2_code0 f2_code1 f2_code2 f2_code3 f2_code4 f2_code5 f2_code6
+ tail_code0 tail_code1 tail_code2 tail_code3 tail_code4 tail_code5 cmp_out]
+ [d_clk d_en d_rate d_f1_0 d_f1_1 d_f1_2 d_f1_3 d_f1_4 d_f1_5 d_f1_6
+ d_f2_0 d_f2_1 d_f2_2 d_f2_3 d_f2_4 d_f2_5 d_f2_6
+ d_tc_0 d_tc_1 d_tc_2 d_tc_3 d_tc_4 d_tc_5 d_cmp] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

* the sequencer: 24 bits in, 24 bits out, in the port order above
Aseq [d_clk d_en d_rate d_f1_0 d_f1_1 d_f1_2 d_f1_3 d_f1_4 d_f1_5 d_f1_6
+ d_f2_0 d_f2_1 d_f2_2 d_f2_3 d_f2_4 d_f2_5 d_f2_6
+ d_tc_0 d_tc_1 d_tc_2 d_tc_3 d_tc_4 d_tc_5 d_cmp]
+ [d_quench d_tail_en d_tco0 d_tco1 d_tco2 d_tco3 d_tco4 d_tco5 d_s2
+ d_bank0 d_bank1 d_bank2 d_bank3 d_bank4 d_bank5 d_bank6
+ d_det_rst d_det1_en d_det2_en d_x2 d_cmp_en d_cmp_lat d_data d_valid] seq_vvp
.model seq_vvp d_cosim simulation="ivlng" delay=250p sim_args=["build/logic/srr_seq.vvp"]

* outputs: digital to analog, ideal levels
Aout [d_quench d_tail_en d_tco0 d_tco1 d_tco2 d_tco3 d_tco4 d_tco5 d_s2
+ d_bank0 d_bank1 d_bank2 d_bank3 d_bank4 d_bank5 d_bank6
+ d_det_rst d_det1_en d_det2_en d_x2 d_cmp_en d_cmp_lat d_data d_valid]
+ [quench tail_en tc0 tc1 tc2 tc3 tc4 tc5 s2 bank0 bank1 bank2 bank3 bank4 bank5 bank6
+ det_rst det1_en det2_en x2 cmp_en cmp_lat data valid] seq_out
.model seq_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=150p t_fall=150p

.ends srr_seq
