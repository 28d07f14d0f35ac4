* srr_cmp: latched comparator of shrsr9 (decides the bit from the held voltages h1, h2).
*
* Preamp, two stages: a pfet_01v8_lvt pair (the only input pair with headroom for inputs up to
* 0.75 V at ss_cold: its source sits at about 1.5 V of 1.62 V), 5 uA a side in weak inversion
* into 90 kohm res_high_po loads to VSS (0.45 V, low enough for 0.25 V inputs), gain about 6.5;
* then a small LVT pair whose input sits at a fixed 0.45 V, into 175 kohm, gain about 5.
* Outputs at about 0.4 V, where a PMOS-input StrongARM latch has 1.4 V of drive.
* Latch: PMOS StrongARM, reset low while lat = 0; lat rising decides in a few ns; out is the
* decided side through two inverters (full swing, drives a sky130_fd_sc_hd input).
* Offset: input pair W=48 L=1.25 (sigma(Vt) = 10.9 mV um / sqrt(60 um^2) = 1.4 mV each,
* 2.0 mV for the pair); loads 0.2 %; stage 2 5.4 mV / 6.5 = 0.8 mV; latch / 33:
* about 2.2 mV sigma in all (10 tt_mm seeds: 2.55 mV).
*
* Ports:
*   VDD VSS  supply
*   inp inn  inputs, 0.25 to 0.75 V (h1, h2): each carries the gate of one input device,
*            60 um^2: up to about 0.5 pF on each hold node (an estimate, not yet measured)
*   en       1 = preamp on (36N: 100 ns before lat at 500 kb/s), 0 = all off, no current
*   lat      rising edge decides; out valid while lat = 1; lat = 0 resets the latch (out = 0)
*   out      1 when inp > inn (full swing)
*   nb       bias gate: diode nfet_01v8 W=4 L=2 at 10 uA (from srr_bias)
.subckt srr_cmp VDD VSS inp inn en lat out nb

* --- bias: nb -> 10 uA (a copy of nb's diode) -> PMOS diode. 10 uA so that pbias falls from
* VDD to its level in about 30 ns after en rises (2 uA took over 100 ns: first-cut failure) ---
Xmbn bn nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* en switch in the reference leg, and a pull-up that parks the tail's gate at VDD (off)
Xmbe pbias en bn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xmbu pbias en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmbp pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* --- preamp stage 1: tail 1:1 = 10 uA, W=16 L=2, saturated with about 0.1 V (input 0.75 V
* at ss_cold) ---
Xmt cs pbias VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* input pair, bodies on their common source (own n-well: no body effect, more headroom).
* W=48 L=1.25: 60 um^2 for matching, W/L = 38 for weak inversion at 5 uA (gm/I about 15/V)
Xm1 oa inp cs cs sky130_fd_pr__pfet_01v8_lvt W=48 L=1.25 as=13.92 ad=13.92 ps=96.58 pd=96.58
Xm2 ob inn cs cs sky130_fd_pr__pfet_01v8_lvt W=48 L=1.25 as=13.92 ad=13.92 ps=96.58 pd=96.58
* loads 90 kohm (325 ohm/sq x 97 um / 0.35 um): 0.45 V at 5 uA, so the pair keeps 0.3 V of Vsd
* with 0.25 V in (a 0.8 V drop left 0.15 V: ro fell to R and the gain to 6). Gain about 6.5
Xr1 oa VSS VSS sky130_fd_pr__res_high_po w=0.35 l=97
Xr2 ob VSS VSS sky130_fd_pr__res_high_po w=0.35 l=97

* --- preamp stage 2: its input sits at a fixed 0.45 V, so its loads can drop 0.7 V.
* tail 4 uA (W/L = 0.4 x pbias's), LVT pair W=8 L=1 (sigma(dVt) = 5.4 mV, /6.5 at the input),
* loads 175 kohm: 0.37 V at 2 uA, gain about 5; both stages 33 at tt (benches/cmp.sp) ---
Xmt2 cs2 pbias VDD VDD sky130_fd_pr__pfet_01v8 W=6.4 L=2 as=1.86 ad=1.86 ps=13.38 pd=13.38
Xm3 oa2 oa cs2 cs2 sky130_fd_pr__pfet_01v8_lvt W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xm4 ob2 ob cs2 cs2 sky130_fd_pr__pfet_01v8_lvt W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xr3 oa2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=188
Xr4 ob2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=188

* --- latch: PMOS StrongARM. ob2 is low when inp > inn, so the p1 side wins and qp rises ---
Xmli latb lat VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xmlj latb lat VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmlt ct latb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* latch inputs W=2 L=0.5: sigma(dVt) = 8 mV, divided by the preamp's gain
Xml1 p1 ob2 ct VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xml2 p2 oa2 ct VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xml3 qp qn p1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xml4 qn qp p2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xml5 qp qn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
Xml6 qn qp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
* resets (latb = 1 while lat = 0): all four internal nodes to VSS
Xmr1 qp latb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmr2 qn latb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmr3 p1 latb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmr4 p2 latb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* --- output: two inverters from qp; a dummy inverter on qn keeps the latch's loads equal ---
Xmo1 qpb qp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xmo2 qpb qp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmd1 qnb qn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xmd2 qnb qn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmo3 out qpb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmo4 out qpb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends srr_cmp
