* srr_tail: 6-bit tail-current DAC of the cross-coupled NMOS pair, with the S2 step.
* Ports: VDD VSS tail c0 c1 c2 c3 c4 c5 s2 nb
*   tail    sink into the osc's tail switch (node 0.2 to 0.4 V; the mirrors need about 0.2 V)
*   c0..c5  code, c0 LSB: I = I_base + code x I_lsb
*   s2      1 = the S2 leg off: the tail falls by the fixed S2 step, so that tau at f2 equals
*           tau at f1 although the coil loses less at f2 (DR1)
*   nb      reference gate from srr_bias (nfet W=4 L=2 at 10 uA)
* Mirror rule: nfet_01v8 L=2, W = 4 um per 10 uA. The unit is lengthened for its small
* current: W=4 L=4, I_lsb about 5.2 uA (2.3 % of the tt trimmed tail near 230 uA: see the
* range below).
* Bit k is 2^k separate unit instances (the cells below double): ratio-exact, monotonic.
*   I_base about 110 uA: one W=42 L=2 mirror, always on (the narrow units and the wide base
*   differ from the W/L rule by up to 20 %; the values here are simulated).
*   S2 step, on while s2 = 0: 2 units, plus 1 unit while c4 = 1, plus 1 unit while c5 = 1:
*   about 5 % of the tail wherever it trims. The coil's 1.7 % lower loss at f2 is a fixed
*   conductance; a fixed percentage of tail current gives a fixed step of gm at every corner
*   (gm grows as the square root of the current, and the PMOS also carries the IA's 80 uA),
*   where a fixed current over-compensated at ss_cold (tau(f2)/tau(f1) = 1.20). With s2 = 0
*   the bit weights are 1 2 4 8 17 33 units: still monotonic.
* Range: code 0 .. 63 gives about 110 .. 440 uA (s2 = 0). The spread it must cover is set
*   by the mobility (gm at fixed current falls from -40 to 85 C, and the small NMOS nears
*   velocity saturation at ff_hot, while ibias is constant) and by the two detectors' load on
*   the tank (about 30 uS): the trim of the bank bench (signoff sim, 500 kb/s) found tail
*   codes 7 at ss_cold, 23 at tt and 56 at ff_hot, 7 to spare at each end. That needs I_lsb
*   near 2.3 % of the tt tail, not the 1.5 % asked (tau moves about 6 % a code at tt).
* Switches sit at the mirrors' drains; their drop is a few mV.
* Devices: as = ad = 0.29 W, ps = pd = 2 (W + 0.29); single-finger devices (nf = 1).

* one unit: I_lsb from nb
.subckt srr_tail_u1 d nb VSS
XM d nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; unit, I_lsb about 5.2 uA
.ends srr_tail_u1
.subckt srr_tail_u2 d nb VSS
X1 d nb VSS srr_tail_u1
X2 d nb VSS srr_tail_u1
.ends srr_tail_u2
.subckt srr_tail_u4 d nb VSS
X1 d nb VSS srr_tail_u2
X2 d nb VSS srr_tail_u2
.ends srr_tail_u4
.subckt srr_tail_u8 d nb VSS
X1 d nb VSS srr_tail_u4
X2 d nb VSS srr_tail_u4
.ends srr_tail_u8
.subckt srr_tail_u16 d nb VSS
X1 d nb VSS srr_tail_u8
X2 d nb VSS srr_tail_u8
.ends srr_tail_u16
.subckt srr_tail_u32 d nb VSS
X1 d nb VSS srr_tail_u16
X2 d nb VSS srr_tail_u16
.ends srr_tail_u32

.subckt srr_tail VDD VSS tail c0 c1 c2 c3 c4 c5 s2 nb
XMbase tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=42 l=2 as=12.18 ad=12.18 ps=84.58 pd=84.58 ; I_base about 110 uA
* S2 leg: on while s2 = 0
XMs2i_p s2b s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; minimum inverter, static during a sample
XMs2i_n s2b s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum inverter
XUs2 d_s2 nb VSS srr_tail_u2 ; S2 step, fixed part: 2 units
XSs2 tail s2b d_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch
XUs24 d_s24 nb VSS srr_tail_u1 ; S2 step, part that follows c4: 1 unit
XSs24a e_s24 c4 d_s24 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch, c4
XSs24b tail s2b e_s24 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch, s2 = 0
XUs25 d_s25 nb VSS srr_tail_u1 ; S2 step, part that follows c5: 1 unit
XSs25a e_s25 c5 d_s25 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch, c5
XSs25b tail s2b e_s25 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch, s2 = 0
* binary bits: units and a switch each
XU0 d0 nb VSS srr_tail_u1 ; 1 unit
XS0 tail c0 d0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch
XU1 d1 nb VSS srr_tail_u2 ; 2 units
XS1 tail c1 d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch
XU2 d2 nb VSS srr_tail_u4 ; 4 units
XS2 tail c2 d2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch
XU3 d3 nb VSS srr_tail_u8 ; 8 units
XS3 tail c3 d3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; switch, < 5 mV at 27 uA
XU4 d4 nb VSS srr_tail_u16 ; 16 units
XS4 tail c4 d4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch, < 5 mV at 54 uA
XU5 d5 nb VSS srr_tail_u32 ; 32 units
XS5 tail c5 d5 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; switch, < 5 mV at 108 uA
.ends srr_tail
