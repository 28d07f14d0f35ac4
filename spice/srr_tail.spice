* srr_tail: 6-bit tail-current DAC of the NMOS pair, with the S2 step as a fixed fraction
.subckt srr_tail VDD VSS tail c0 c1 c2 c3 c4 c5 s2 x2 nb vcmn
* I = I_base + code x I_lsb. Every finger is W=4 L=1.2, a copy of the one-finger diode on
* nb (srr_bias), so I follows that reference alone. W=4: at 85 C and 1.62 V a finger carries
* 4.7 uA on a 0.17 V tail node, and a W=1 finger's Vdsat (0.23 V) left it in triode.
* Switch drops are at code 63 (own deck on the bank bench's netlist).
* Every two fingers carry an S2 slice (5.2 % of theirs; bit 0 half of one) that s2 steers to a dummy at the
* tail's voltage: the S2 step is 5.2 % of the selected tail at every code, which balances
* tau(f2) against tau(f1) within 5 % at tt, ss_cold and ff_hot at 500 kb/s and at tt at
* 250 kb/s on the extracted core, 1.07 at ff, -40 C, 1.98 V (the coil loses
* 1.75 % less at f2, and the bank's switches less at the f2 code). Nothing opens while en is high. Fingers are m copies of one unit (exact ratios; the DAC's mismatch is
* not simulated). Junctions: as = ad = 0.29 W, ps = pd = 2 (W + 0.29).

* BASE
XMb tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 m=48 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 48 fingers
XMbs ds nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3.0 m=24 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; its slices, one per two fingers

* RATE GROUP
* six more base fingers at 500 kb/s only: 250 kb/s needs about six codes less, so both
* rates trim to the same codes and keep the same spare codes at each end
XMr dr nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 m=6 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 6 fingers
XMrs er nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3.0 m=3 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; 3 slices
XSr tail x2b dr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; switch, as bit 3's
XSsr ds x2b er VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XMx2i_p x2b x2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; inverter
XMx2i_n x2b x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; inverter

* BINARY BITS
XMu0 d0 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; I_lsb, 2.81 uA at tt
XMus0a e0 nb f0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3.0 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; half a slice: two in series
XMus0b f0 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3.0 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; (the unit twice: an exact half)
XS0 tail c0 d0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; switch, 7 mV at tt
XSs0 ds c0 e0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XMu1 d1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 2 fingers
XMus1 e1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3.0 m=1 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; 1 slice
XS1 tail c1 d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; switch, 14 mV at tt
XSs1 ds c1 e1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XMu2 d2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 4 fingers
XMus2 e2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3.0 m=2 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; 2 slices
XS2 tail c2 d2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; switch, 13 mV at tt
XSs2 ds c2 e2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XMu3 d3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 8 fingers
XMus3 e3 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3.0 m=4 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; 4 slices
XS3 tail c3 d3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; switch, 10 mV at tt
XSs3 ds c3 e3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XMu4 d4 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 m=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 16 fingers
XMus4 e4 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3.0 m=8 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; 8 slices
XS4 tail c4 d4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch, 10 mV at tt
XSs4 ds c4 e4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch
XMu5 d5 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 m=32 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 32 fingers
XMus5 e5 nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=3.0 m=16 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; 16 slices
XS5 tail c5 d5 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; switch, 9 mV at tt
XSs5 ds c5 e5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; slice switch

* S2 STEERING
* In S1 the slices, the dummy and the tail are one node and the follower's drain is open;
* in S2 the slices leave through the follower, sized so that the dummy sits at the tail's
* voltage: the slices' drains do not move at either edge.
XMsa tail s2b ds VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slices to the tail: small, for little charge into ds
XMsb dmy s2 ds VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slices to the dummy
XMsd tail s2b dmy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; dummy held on the tail in S1
XMdf fd vcmn dmy VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; dummy follower: a pair finger's VGS at the slices' current
XMfd VDD s2 fd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; follower's drain, closed in S2
XMs2i_p s2b s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; inverter
XMs2i_n s2b s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; inverter
.ends srr_tail
