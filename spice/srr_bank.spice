* srr_bank: 7-bit binary capacitor bank across the tank, on unit cells of cap_mim_m3_1.
* A unit is two 1.95 x 1.95 um MIMs (about 8.8 fF each at tt), one from each tank node to a
* middle node, a 4 um NMOS switch between the two middle nodes, and the middle nodes' bias.
* Bit k is 2^k units; the layout draws the unit once and places it in rows of up to 16, whose
* units share their middle nodes, so every bit, wiring included, is copies of the unit.
* On, a unit adds about 4.4 fF across the tank; off, the middle nodes' junctions leave about
* 1 fF: a step near 3.4 fF, 1.0 MHz at 928 MHz with 20 nH.
* Q of the switched part: 1/(w R_on C_u/2) with R_on = 200 ohm per 4 um of switch: about 190
* (>= 100; see the bank Q check in the datasheet's run table).
* Middle-node bias, chosen so that nothing but the switch junctions loads a middle node:
*   on  (b = 1): the switch (VGS = VDD) and a small pull-down hold both middle nodes at VSS;
*   off (b = 0): a PMOS (gate b) feeds two diode-connected PMOS that lift the middle nodes to
*       about VDD - |Vtp| and then sit in weak inversion: megohms; one set a unit, so an off
*       bit adds neither loss nor a capacitance that breaks the binary ratio; the switch's
*       junctions are reverse biased (lower off capacitance).
* A long MOS keeper was tried first and failed (its channel capacitance cut the LSB to
* 30 % of its weight); resistor keepers need megohms per unit.
* Fixed capacitance: the gate of an LVT NMOS from each tank node to VSS, in inversion at the
* tank common mode (0.85 to 1.5 V over corners). A MIM here was tried first: its area term
* (+-11.5 %) moved the whole tank +-7 % over corners, wider than the bank; the gate oxide
* moves under 5 % (and down at ss_cold, where the MIM units move up). L = 0.3 keeps the
* channel's series resistance low. 1 um fingers, each gate contacted at both ends: the RC
* extraction puts a finger's gate node mid-finger behind half its poly and one 152 ohm contact
* from each end, 142 ohm a finger (227 at 3.125 um), 0.33 ohm from each tank port over 528.
* 528 um a side, not the first cut's 775: the drawn bank's wiring adds about 0.3 pF across the
* tank, and each 1 um finger's contact heads about 0.2 fF more (extracted).
* Unit fingers, nf = 1, as m copies (their mismatch is not simulated; netgen merges them for
* LVS, while the extracted netlist keeps every finger). Devices: as = ad = 0.29 W, ps = pd = 2 (W + 0.29), a finger.

* ROWS: n units sharing their middle nodes
.subckt srr_bank_c1 tp tn b VDD VSS
XCp tp mp sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=1 ; unit MIM, tank_p side
XCn tn mn sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=1 ; unit MIM, tank_n side
XS mp b mn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch, R_on 400 ohm a unit
XD mp b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-down: DC path of both middle nodes when on
XU u b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-up gate: off while on
XDp u mp mp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mp, then weak inversion
XDn u mn mn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mn
.ends srr_bank_c1
.subckt srr_bank_c2 tp tn b VDD VSS
XCp tp mp sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=2 ; unit MIM, tank_p side
XCn tn mn sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=2 ; unit MIM, tank_n side
XS mp b mn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch, R_on 400 ohm a unit
XD mp b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-down: DC path of both middle nodes when on
XU u b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-up gate: off while on
XDp u mp mp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mp, then weak inversion
XDn u mn mn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mn
.ends srr_bank_c2
.subckt srr_bank_c4 tp tn b VDD VSS
XCp tp mp sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=4 ; unit MIM, tank_p side
XCn tn mn sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=4 ; unit MIM, tank_n side
XS mp b mn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch, R_on 400 ohm a unit
XD mp b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-down: DC path of both middle nodes when on
XU u b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-up gate: off while on
XDp u mp mp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mp, then weak inversion
XDn u mn mn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mn
.ends srr_bank_c4
.subckt srr_bank_c8 tp tn b VDD VSS
XCp tp mp sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=8 ; unit MIM, tank_p side
XCn tn mn sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=8 ; unit MIM, tank_n side
XS mp b mn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch, R_on 400 ohm a unit
XD mp b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-down: DC path of both middle nodes when on
XU u b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-up gate: off while on
XDp u mp mp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mp, then weak inversion
XDn u mn mn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mn
.ends srr_bank_c8
.subckt srr_bank_c16 tp tn b VDD VSS
XCp tp mp sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=16 ; unit MIM, tank_p side
XCn tn mn sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=16 ; unit MIM, tank_n side
XS mp b mn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch, R_on 400 ohm a unit
XD mp b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-down: DC path of both middle nodes when on
XU u b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-up gate: off while on
XDp u mp mp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mp, then weak inversion
XDn u mn mn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts mn
.ends srr_bank_c16

.subckt srr_bank VDD VSS tank_p tank_n b0 b1 b2 b3 b4 b5 b6
* FIXED PART
XCf1 VSS tank_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=528 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 528 um of gate, tank_p side: oxide moves < 5 % over corners
XCf2 VSS tank_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 m=528 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; tank_n side, matched
* BITS: rows of 16 for bits 6 to 4, one shared row for bits 3 to 0
XB6a tank_p tank_n b6 VDD VSS srr_bank_c16 ; 64 units
XB6b tank_p tank_n b6 VDD VSS srr_bank_c16
XB6c tank_p tank_n b6 VDD VSS srr_bank_c16
XB6d tank_p tank_n b6 VDD VSS srr_bank_c16
XB5a tank_p tank_n b5 VDD VSS srr_bank_c16 ; 32 units
XB5b tank_p tank_n b5 VDD VSS srr_bank_c16
XB4 tank_p tank_n b4 VDD VSS srr_bank_c16 ; 16 units
XB3 tank_p tank_n b3 VDD VSS srr_bank_c8 ; 8 units
XB2 tank_p tank_n b2 VDD VSS srr_bank_c4 ; 4 units
XB1 tank_p tank_n b1 VDD VSS srr_bank_c2 ; 2 units
XB0 tank_p tank_n b0 VDD VSS srr_bank_c1 ; 1 unit
.ends srr_bank
