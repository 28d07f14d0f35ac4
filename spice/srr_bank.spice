* srr_bank: 7-bit binary capacitor bank across the tank, on unit cells of cap_mim_m3_1.
* Ports: VDD VSS tank_p tank_n b0 b1 b2 b3 b4 b5 b6   (b0 LSB; 1 = unit caps connected)
* A unit is two 1.95 x 1.95 um MIMs (about 8.8 fF each at tt), one from each tank node to a
* middle node; bit k has 2^k units in parallel (the cells below double, so each bit is exact
* copies of the unit) and one NMOS switch of W = 2^k x 4 um between its two middle nodes.
* The switch and the bit's bias devices have W, junction areas and perimeters scaled by 2^k
* (one device each, nf = 1: the kit's models bin multi-finger devices inconsistently in
* ngspice). On, a unit adds about 4.4 fF across the tank; off, the middle nodes' junctions
* leave about 1 fF: a step near 3.4 fF, 1.0 MHz at 928 MHz with 20 nH.
* Q of the switched part: 1/(w R_on C_u/2) with R_on = 200 ohm per 4 um of switch: about 190
* (>= 100; see the bank Q check in the datasheet's run table).
* Middle-node bias, chosen so that nothing but the switch junctions loads a middle node:
*   on  (b = 1): the switch (VGS = VDD) and a small pull-down hold both middle nodes at VSS;
*   off (b = 0): a PMOS (gate b) feeds two diode-connected PMOS that lift the
*       middle nodes to about VDD - |Vtp| and then sit in weak inversion: megohms, and,
*       like every bias device here, scaled with the bit (2^k x 0.42 um), so an off bit
*       adds neither loss nor a capacitance that breaks the binary ratio; the switch's
*       junctions are reverse biased (lower off capacitance).
* A long MOS keeper was tried first and failed (its channel capacitance cut the LSB to
* 30 % of its weight); resistor keepers need megohms per unit.
* Fixed capacitance: the gate of an LVT NMOS from each tank node to VSS, in inversion at the
* tank common mode (0.85 to 1.5 V over corners). A MIM here was tried first: its area term
* (+-11.5 %) moved the whole tank +-7 % over corners, wider than the bank; the gate oxide
* moves under 5 % (and down at ss_cold, where the MIM units move up). L = 0.3 keeps the
* channel's series resistance low (Q of the fixed part above 200 at tt).
* Range (bank bench): 862-991 MHz at tt, 842-1000 at ss_cold, 886-991 at ff_hot; step in
* 902-928 MHz 1.03 / 1.29 / 0.81 MHz.
* Devices: as = ad = 0.29 W, ps = pd = 2 (W + 0.29).

* one unit: a MIM from each tank node to its middle node
.subckt srr_bank_c1 tp tn mp mn
XCp tp mp sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 ; unit cell
XCn tn mn sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 ; unit cell
.ends srr_bank_c1
.subckt srr_bank_c2 tp tn mp mn
X1 tp tn mp mn srr_bank_c1
X2 tp tn mp mn srr_bank_c1
.ends srr_bank_c2
.subckt srr_bank_c4 tp tn mp mn
X1 tp tn mp mn srr_bank_c2
X2 tp tn mp mn srr_bank_c2
.ends srr_bank_c4
.subckt srr_bank_c8 tp tn mp mn
X1 tp tn mp mn srr_bank_c4
X2 tp tn mp mn srr_bank_c4
.ends srr_bank_c8
.subckt srr_bank_c16 tp tn mp mn
X1 tp tn mp mn srr_bank_c8
X2 tp tn mp mn srr_bank_c8
.ends srr_bank_c16
.subckt srr_bank_c32 tp tn mp mn
X1 tp tn mp mn srr_bank_c16
X2 tp tn mp mn srr_bank_c16
.ends srr_bank_c32
.subckt srr_bank_c64 tp tn mp mn
X1 tp tn mp mn srr_bank_c32
X2 tp tn mp mn srr_bank_c32
.ends srr_bank_c64


.subckt srr_bank VDD VSS tank_p tank_n b0 b1 b2 b3 b4 b5 b6
* fixed part: gate capacitance of LVT NMOS in inversion, one from each tank node to VSS
XCf1 VSS tank_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=775 l=0.3 as=224.8 ad=224.8 ps=1550.6 pd=1550.6 ; fixed, tank_p side: gate oxide moves < 5 % over corners, a MIM 12 to 20 %
XCf2 VSS tank_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=775 l=0.3 as=224.8 ad=224.8 ps=1550.6 pd=1550.6 ; fixed, tank_n side, matched
* bit k: 2^k units; switch 2^k x 4 um; pull-down, gated pull-up and two diodes 2^k x 0.42 um
XC0 tank_p tank_n m0p m0n srr_bank_c1 ; 1 unit
XS0 m0p b0 m0n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch, R_on 400 ohm / 1
XD0 m0p b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-down: DC path of both middle nodes (through the switch) when on
XU0 u0 b0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pull-up gate: off while the bit is on (no static current)
XDp0 u0 m0p m0p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts m0p, then weak inversion
XDn0 u0 m0n m0n VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; diode: lifts m0n
XC1 tank_p tank_n m1p m1n srr_bank_c2 ; 2 units
XS1 m1p b1 m1n VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=17.16 pd=17.16 ; switch, R_on 400 ohm / 2
XD1 m1p b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.84 pd=2.84 ; pull-down: DC path of both middle nodes (through the switch) when on
XU1 u1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.84 pd=2.84 ; pull-up gate: off while the bit is on (no static current)
XDp1 u1 m1p m1p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.84 pd=2.84 ; diode: lifts m1p, then weak inversion
XDn1 u1 m1n m1n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.84 pd=2.84 ; diode: lifts m1n
XC2 tank_p tank_n m2p m2n srr_bank_c4 ; 4 units
XS2 m2p b2 m2n VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=34.32 pd=34.32 ; switch, R_on 400 ohm / 4
XD2 m2p b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.48 ad=0.48 ps=5.68 pd=5.68 ; pull-down: DC path of both middle nodes (through the switch) when on
XU2 u2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.48 ad=0.48 ps=5.68 pd=5.68 ; pull-up gate: off while the bit is on (no static current)
XDp2 u2 m2p m2p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.48 ad=0.48 ps=5.68 pd=5.68 ; diode: lifts m2p, then weak inversion
XDn2 u2 m2n m2n VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.48 ad=0.48 ps=5.68 pd=5.68 ; diode: lifts m2n
XC3 tank_p tank_n m3p m3n srr_bank_c8 ; 8 units
XS3 m3p b3 m3n VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 as=9.28 ad=9.28 ps=68.64 pd=68.64 ; switch, R_on 400 ohm / 8
XD3 m3p b3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 as=0.96 ad=0.96 ps=11.36 pd=11.36 ; pull-down: DC path of both middle nodes (through the switch) when on
XU3 u3 b3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.96 ad=0.96 ps=11.36 pd=11.36 ; pull-up gate: off while the bit is on (no static current)
XDp3 u3 m3p m3p VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.96 ad=0.96 ps=11.36 pd=11.36 ; diode: lifts m3p, then weak inversion
XDn3 u3 m3n m3n VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.96 ad=0.96 ps=11.36 pd=11.36 ; diode: lifts m3n
XC4 tank_p tank_n m4p m4n srr_bank_c16 ; 16 units
XS4 m4p b4 m4n VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 as=18.56 ad=18.56 ps=137.28 pd=137.28 ; switch, R_on 400 ohm / 16
XD4 m4p b4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.92 ad=1.92 ps=22.72 pd=22.72 ; pull-down: DC path of both middle nodes (through the switch) when on
XU4 u4 b4 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 as=1.92 ad=1.92 ps=22.72 pd=22.72 ; pull-up gate: off while the bit is on (no static current)
XDp4 u4 m4p m4p VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 as=1.92 ad=1.92 ps=22.72 pd=22.72 ; diode: lifts m4p, then weak inversion
XDn4 u4 m4n m4n VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 as=1.92 ad=1.92 ps=22.72 pd=22.72 ; diode: lifts m4n
XC5 tank_p tank_n m5p m5n srr_bank_c32 ; 32 units
XS5 m5p b5 m5n VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 as=37.12 ad=37.12 ps=274.56 pd=274.56 ; switch, R_on 400 ohm / 32
XD5 m5p b5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 as=3.84 ad=3.84 ps=45.44 pd=45.44 ; pull-down: DC path of both middle nodes (through the switch) when on
XU5 u5 b5 VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 as=3.84 ad=3.84 ps=45.44 pd=45.44 ; pull-up gate: off while the bit is on (no static current)
XDp5 u5 m5p m5p VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 as=3.84 ad=3.84 ps=45.44 pd=45.44 ; diode: lifts m5p, then weak inversion
XDn5 u5 m5n m5n VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 as=3.84 ad=3.84 ps=45.44 pd=45.44 ; diode: lifts m5n
XC6 tank_p tank_n m6p m6n srr_bank_c64 ; 64 units
XS6 m6p b6 m6n VSS sky130_fd_pr__nfet_01v8 w=256 l=0.15 as=74.24 ad=74.24 ps=549.12 pd=549.12 ; switch, R_on 400 ohm / 64
XD6 m6p b6 VSS VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 as=7.68 ad=7.68 ps=90.88 pd=90.88 ; pull-down: DC path of both middle nodes (through the switch) when on
XU6 u6 b6 VDD VDD sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 as=7.68 ad=7.68 ps=90.88 pd=90.88 ; pull-up gate: off while the bit is on (no static current)
XDp6 u6 m6p m6p VDD sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 as=7.68 ad=7.68 ps=90.88 pd=90.88 ; diode: lifts m6p, then weak inversion
XDn6 u6 m6n m6n VDD sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 as=7.68 ad=7.68 ps=90.88 pd=90.88 ; diode: lifts m6n
.ends srr_bank
