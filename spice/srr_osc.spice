* srr_osc: quenched complementary cross-coupled core of shrsr9
.subckt srr_osc VDD VSS tank_p tank_n tail quench tail_en vcmn
* Drawn in the layout's fingers (nf = 1): each pair side is separate unit instances for a
* common centroid (NMOS ABBA, PMOS ABBA ABBA); the wide switches are m copies of one finger,
* whose mismatch is not simulated. Junctions: as = ad = 0.29 W, ps = pd = 2 (W + 0.29).

* NMOS CROSS-COUPLED PAIR (gates AC-coupled, DR4)
XMn1a tank_p gn1 src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; finger of 2: Vov about 0.2 V, so gain compresses only at a few hundred mV
XMn1b tank_p gn1 src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; finger of 2
XMn2a tank_n gn2 src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; finger of 2
XMn2b tank_n gn2 src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; finger of 2
XCc1 tank_n gn1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF, 8x the gates: 90 % of the swing
XCc2 tank_p gn2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; matched to XCc1
XRb1 vcmn gn1 VSS sky130_fd_pr__res_high_po_0p35 l=100 ; about 100 kohm: corner 15 MHz
XRb2 vcmn gn2 VSS sky130_fd_pr__res_high_po_0p35 l=100 ; matched to XRb1

* PMOS CROSS-COUPLED PAIR (tail plus the IA's current)
XMp1a tank_p tank_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; finger of 4; LVT leaves the tank common mode room
XMp1b tank_p tank_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; finger of 4
XMp1c tank_p tank_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; finger of 4
XMp1d tank_p tank_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; finger of 4
XMp2a tank_n tank_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; finger of 4
XMp2b tank_n tank_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; finger of 4
XMp2c tank_n tank_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; finger of 4
XMp2d tank_n tank_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; finger of 4

* TAIL SWITCH
* Closed whenever en is high: the tail flows through the quench, so the DAC never steps.
XMt src tail_en tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=6 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 24 um: about 40 ohm, 10 mV at 250 uA

* QUENCH SWITCH
* Alone it holds the tank, against the pairs' 2 kohm of negative resistance. Both halves
* are LVT: the gate drive is the tank common mode (0.94 V at ss_cold). The weak inverters
* open it over about 10 ns after quench falls, once the IA's rf shunt has settled.
XMqp tank_p qb tank_n VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=16 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 160 um: 39 ohm at tt, 114 at ss_cold
XMqn tank_p qd tank_n VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 40 um: takes over at ss_cold
XMqi_p qb quench VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; weak inverter: 10 ns edges
XMqi_n qb quench VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 as=0.17 ad=0.17 ps=1.78 pd=1.78 ; weak inverter
XMqd_p qd qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; second weak inverter
XMqd_n qd qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; second weak inverter

* IA DRAIN BALANCE
* An off copy of the IA's drain junctions on tank_n: unequal node capacitance turned the
* common-mode step at the quench release into a differential seed.
XMdum tank_n VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=13 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 13 fingers, as the IA
.ends srr_osc
