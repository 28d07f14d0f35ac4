* srr_tail: 6-bit tail-current DAC of the NMOS pair, with the S2 step as a fixed fraction
.subckt srr_tail_u1 d nb VSS
XM d nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1.2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; unit finger, I_lsb: narrow, so it follows the corner
.ends srr_tail_u1
.subckt srr_tail_u2 d ds nb VSS
X1 d nb VSS srr_tail_u1
X2 d nb VSS srr_tail_u1
XMs ds nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; S2 slice of the two units
.ends srr_tail_u2
.subckt srr_tail_u4 d ds nb VSS
X1 d ds nb VSS srr_tail_u2
X2 d ds nb VSS srr_tail_u2
.ends srr_tail_u4
.subckt srr_tail_u8 d ds nb VSS
X1 d ds nb VSS srr_tail_u4
X2 d ds nb VSS srr_tail_u4
.ends srr_tail_u8
.subckt srr_tail_u16 d ds nb VSS
X1 d ds nb VSS srr_tail_u8
X2 d ds nb VSS srr_tail_u8
.ends srr_tail_u16
.subckt srr_tail_u32 d ds nb VSS
X1 d ds nb VSS srr_tail_u16
X2 d ds nb VSS srr_tail_u16
.ends srr_tail_u32

.subckt srr_tail VDD VSS tail c0 c1 c2 c3 c4 c5 s2 rate nb vcmn
* Every finger is W=1 L=1.2 on nb: the narrow finger's current moves with the corner
* (-15 % at ss_cold, +13 % at ff_hot against ibias), as the tail the pairs need does.
* Each pair of fingers, in the base and in bits 1 to 5, carries an S2 slice of about 3.6 %
* that s2 steers to a dummy near the tail's voltage: the S2 step is a fixed fraction of the
* selected tail at every code (bit 0's slice, 0.1 uA, is left out). Nothing is switched
* open while en is high. Junctions: as = ad = 0.29 W, ps = pd = 2 (W + 0.29).

* BASE
XB00 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB01 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB02 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB03 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB04 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB05 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB06 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB07 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB08 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB09 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB10 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB11 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB12 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB13 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB14 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB15 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB16 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB17 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB18 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB19 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB20 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB21 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB22 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB23 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB24 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB25 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB26 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB27 tail ds nb VSS srr_tail_u2 ; 2 fingers
XB28 tail ds nb VSS srr_tail_u2 ; 2 fingers

* BINARY BITS
XU0 d0 nb VSS srr_tail_u1 ; 1 finger
XS0 tail c0 d0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch, < 5 mV
XU1 d1 e1 nb VSS srr_tail_u2 ; 2 fingers
XS1 tail c1 d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; switch, < 5 mV
XSs1 ds c1 e1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XU2 d2 e2 nb VSS srr_tail_u4 ; 4 fingers
XS2 tail c2 d2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; switch, < 5 mV
XSs2 ds c2 e2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XU3 d3 e3 nb VSS srr_tail_u8 ; 8 fingers
XS3 tail c3 d3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; switch, < 5 mV
XSs3 ds c3 e3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XU4 d4 e4 nb VSS srr_tail_u16 ; 16 fingers
XS4 tail c4 d4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; switch, < 5 mV
XSs4 ds c4 e4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XU5 d5 e5 nb VSS srr_tail_u32 ; 32 fingers
XS5 tail c5 d5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch, < 5 mV
XSs5 ds c5 e5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch

* S2 STEERING
XMsa tail s2b ds VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slices to the tail
XMsb dmy s2 ds VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slices to the dummy
XMdf VDD vcmn dmy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; dummy: a pair finger at the slices' density, near the tail
XMs2i_p s2b s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; inverter
XMs2i_n s2b s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; inverter
.ends srr_tail
