* srr_cmp: latched comparator of shrsr9
.subckt srr_cmp VDD VSS inp inn en lat out nb
* Two preamp stages into a PMOS StrongARM latch. The input pair is pfet_01v8_lvt: the only
* pair with headroom for 0.75 V inputs at ss_cold. Offset about 2.2 mV sigma by hand
* (10 tt_mm seeds: 2.55 mV). Each input gate is about 0.5 pF on its hold node (estimate).

* BIAS
* 12.5 uA from nbc (a copy of its diode), so pbias settles about 30 ns after en
* (2 uA took over 100 ns: first-cut failure)
Xmbn bn nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* en switch; pull-up parks tail off
Xmbe pbias en bn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xmbu pbias en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmbp pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* PREAMP STAGE 1
* tail 1:1, W=16 L=2: saturated with about 0.1 V at 0.75 V in (ss_cold)
Xmt cs pbias VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* input pair, bodies on their common source (own n-well: no body effect, more headroom).
* W=48 L=1.25: 60 um^2 for matching, W/L = 38 for weak inversion at 5 uA (gm/I about 15/V)
Xm1 oa inp cs cs sky130_fd_pr__pfet_01v8_lvt W=48 L=1.25 as=13.92 ad=13.92 ps=96.58 pd=96.58
Xm2 ob inn cs cs sky130_fd_pr__pfet_01v8_lvt W=48 L=1.25 as=13.92 ad=13.92 ps=96.58 pd=96.58
* loads 90 kohm (325 ohm/sq x 97 um / 0.35 um): 0.45 V at 5 uA, so the pair keeps 0.3 V of Vsd
* with 0.25 V in (a 0.8 V drop left 0.15 V: ro fell to R and the gain to 6). Gain about 6.5
Xr1 oa VSS VSS sky130_fd_pr__res_high_po w=0.35 l=97
Xr2 ob VSS VSS sky130_fd_pr__res_high_po w=0.35 l=97

* PREAMP STAGE 2
* input at a fixed 0.45 V, so its loads can drop 0.7 V; both stages 33 at tt
Xmt2 cs2 pbias VDD VDD sky130_fd_pr__pfet_01v8 W=6.4 L=2 as=1.86 ad=1.86 ps=13.38 pd=13.38
Xm3 oa2 oa cs2 cs2 sky130_fd_pr__pfet_01v8_lvt W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xm4 ob2 ob cs2 cs2 sky130_fd_pr__pfet_01v8_lvt W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xr3 oa2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=188
Xr4 ob2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=188

* LATCH
* ob2 low when inp > inn: p1 side wins, qp rises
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
* resets while lat = 0
Xmr1 qp latb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmr2 qn latb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmr3 p1 latb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmr4 p2 latb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* OUTPUT
* dummy inverter on qn: equal latch loads
Xmo1 qpb qp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xmo2 qpb qp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmd1 qnb qn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xmd2 qnb qn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmo3 out qpb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmo4 out qpb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends srr_cmp
