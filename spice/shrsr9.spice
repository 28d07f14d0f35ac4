* shrsr9: the macro's top level (included by benches): srr_front, the comparator, the sequencer
* and kit buffers (sky130_fd_sc_hd) on every control line between the sequencer and the analog
* blocks, so that each control reaches its switches with a real edge at the corner's supply.
* srr_seq is either view of the sequencer with one port list: the d_cosim wrapper
* (benches/srr_seq_cosim.spice) or the synthesised netlist (build/logic/srr_seq_syn.spice).
* Bit 0 is f1 and bit 1 is f2: a tone at f2 builds up earlier in the f2 sample, det2 discharges
* longer, h2 < h1, and the comparator (inp = h1, inn = h2) gives 1.
.subckt shrsr9 VDD VSS rf_in tank_p tank_n ibias clk en rate
+ f1_code0 f1_code1 f1_code2 f1_code3 f1_code4 f1_code5 f1_code6
+ f2_code0 f2_code1 f2_code2 f2_code3 f2_code4 f2_code5 f2_code6
+ tail_code0 tail_code1 tail_code2 tail_code3 tail_code4 tail_code5 data valid
xseq VDD VSS clk en rate
+ f1_code0 f1_code1 f1_code2 f1_code3 f1_code4 f1_code5 f1_code6
+ f2_code0 f2_code1 f2_code2 f2_code3 f2_code4 f2_code5 f2_code6
+ tail_code0 tail_code1 tail_code2 tail_code3 tail_code4 tail_code5 cmp_out
+ s_quench s_tail_en s_tc0 s_tc1 s_tc2 s_tc3 s_tc4 s_tc5 s_s2
+ s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 s_b6 s_det_rst s_det1_en s_det2_en s_x2 s_cmp_en s_cmp_lat
+ s_data s_valid srr_seq
* quench drives the quench switch and the IA's rf shunt: the larger buffer
xbq   s_quench   VSS VSS VDD VDD quench   sky130_fd_sc_hd__buf_4
xbten s_tail_en  VSS VSS VDD VDD tail_en  sky130_fd_sc_hd__buf_2
xbt0  s_tc0      VSS VSS VDD VDD tc0      sky130_fd_sc_hd__buf_1
xbt1  s_tc1      VSS VSS VDD VDD tc1      sky130_fd_sc_hd__buf_1
xbt2  s_tc2      VSS VSS VDD VDD tc2      sky130_fd_sc_hd__buf_1
xbt3  s_tc3      VSS VSS VDD VDD tc3      sky130_fd_sc_hd__buf_1
xbt4  s_tc4      VSS VSS VDD VDD tc4      sky130_fd_sc_hd__buf_1
xbt5  s_tc5      VSS VSS VDD VDD tc5      sky130_fd_sc_hd__buf_1
xbs2  s_s2       VSS VSS VDD VDD s2       sky130_fd_sc_hd__buf_1
xbb0  s_b0       VSS VSS VDD VDD b0       sky130_fd_sc_hd__buf_1
xbb1  s_b1       VSS VSS VDD VDD b1       sky130_fd_sc_hd__buf_1
xbb2  s_b2       VSS VSS VDD VDD b2       sky130_fd_sc_hd__buf_1
xbb3  s_b3       VSS VSS VDD VDD b3       sky130_fd_sc_hd__buf_1
xbb4  s_b4       VSS VSS VDD VDD b4       sky130_fd_sc_hd__buf_1
xbb5  s_b5       VSS VSS VDD VDD b5       sky130_fd_sc_hd__buf_2
xbb6  s_b6       VSS VSS VDD VDD b6       sky130_fd_sc_hd__buf_2
xbrst s_det_rst  VSS VSS VDD VDD det_rst  sky130_fd_sc_hd__buf_2
xbd1  s_det1_en  VSS VSS VDD VDD det1_en  sky130_fd_sc_hd__buf_1
xbd2  s_det2_en  VSS VSS VDD VDD det2_en  sky130_fd_sc_hd__buf_1
xbx2  s_x2       VSS VSS VDD VDD x2       sky130_fd_sc_hd__buf_1
xbce  s_cmp_en   VSS VSS VDD VDD cmp_en   sky130_fd_sc_hd__buf_1
xbcl  s_cmp_lat  VSS VSS VDD VDD cmp_lat  sky130_fd_sc_hd__buf_1
xbdat s_data     VSS VSS VDD VDD data     sky130_fd_sc_hd__buf_2
xbval s_valid    VSS VSS VDD VDD valid    sky130_fd_sc_hd__buf_2
xfront VDD VSS rf_in tank_p tank_n ibias en quench tail_en s2
+ tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 b4 b5 b6 det_rst det1_en det2_en x2 h1 h2 nbc srr_front
xcmp VDD VSS h1 h2 cmp_en cmp_lat cmp_out nbc srr_cmp
.ends shrsr9
