* srr_det: time-to-oscillate detector of shrsr9 (det1 on h1, det2 on h2), and their shared bias
.subckt srr_det_bias VDD VSS nb vg vcl vdz vsr

* REFERENCE LEG
* four units of the W=4 L=2 rule in series (about 2 uA): the same width as nb's diode, so
* the reference tracks nb over corners (a narrow W=1 copy moved I_clamp by -16/+16 %)
XMn1 vdz nb n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMn2 n1 nb n2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMn3 n2 nb n3 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMn4 n3 nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* PMOS DIODE, four units W=1 L=8 (about 0.5 uA each; L=8 for the dead zone's matching)
XMpd1 vdz vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpd2 vdz vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpd3 vdz vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpd4 vdz vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CLAMP REFERENCE: about 1 uA into four units equal to each detector's clamp source
XMpc1 vcl vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpc2 vcl vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMc1 vcl vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMc2 vcl vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMc3 vcl vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMc4 vcl vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
* start-up: lifts vcl's 3 pF to about vsr - Vt at once, then off (vsr - vcl 0.14 to 0.2 V)
XMsu VDD vsr vcl VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 as=0.15 ad=0.15 ps=1.58 pd=1.58

* STEERING REFERENCE: vsr = VGS(steering device) + I R, so each clamp source sits at I R
XMps1 vsr vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMps2 vsr vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsr vsr vsr vse VSS sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as the steering device
XRsr vse VSS VSS sky130_fd_pr__res_high_po w=0.35 l=240 ; 240 kohm: 0.25 V, the clamp's Vdsat + 0.05 V

* LVT GATE-BIAS REPLICA, one for both detectors (its mismatch is common)
XMpg vg vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* m copies: one draw, common to both detectors; I_q about 0.09 uA a detector
XMr vg vg VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=18 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 18 pair devices
.ends srr_det_bias

* The pair pulls its rectified current from d against the dead-zone source (about 6 I_q):
* while the tank is quiet d sits near VDD and the dump takes I_clamp; once the envelope
* passes the threshold d falls below vsr and the steering device takes I_clamp from h.
*   held difference = I_clamp dTTO / C_h    (no mirror between the clamp and h)
.subckt srr_det VDD VSS tank_p tank_n en rst x2 h vrst vg vcl vdz vsr

* TANK COUPLING: the gate on one tank node, the source on the other
Xcg1 gp tank_p sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 ; 30 fF
Xcg2 gn tank_n sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 ; 30 fF
Xcs1 s1 tank_n sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; 20 fF
Xcs2 s2 tank_p sky130_fd_pr__cap_mim_m3_1 W=3 L=3 ; 20 fF
Xrg1 vg gp VSS sky130_fd_pr__res_high_po w=0.35 l=108 ; 100 kohm, 4 ns with the couplings
Xrg2 vg gn VSS sky130_fd_pr__res_high_po w=0.35 l=108 ; 100 kohm
Xrs1 s1 r1 VSS sky130_fd_pr__res_high_po w=0.35 l=32 ; 30 kohm source return
Xrs2 s2 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=32 ; 30 kohm source return
* en = 0 opens the source returns: the pair cannot rectify, d stays high and the clamp source
* stays saturated through the other sample (a collapsing drain kicks the shared vcl)
XMe1 r1 en VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; switch, about 1 kohm
XMe2 r2 en VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; switch, about 1 kohm

* RECTIFIER PAIR
Xm1 d gp s1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; weak inversion, 3.9 mV sigma
Xm2 d gn s2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; weak inversion, 3.9 mV sigma

* DEAD ZONE
XMz1 d vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; about 0.5 uA, 6 I_q
XMzu d en VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: d to VDD at once

* CLAMP SOURCE, static gate: four units as the reference's; W L = 120 um^2 at Vov about
* 0.19 V (0.5 % sigma between the two detectors), saturated down to c = 0.2 V (h 0.3 V)
XMk1 c vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMk2 c vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMk3 c vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMk4 c vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58

* STEERING PAIR
XMdp VDD d c VSS sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; dump
XMsh x vsr c VSS sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; to h

* HOLD SWITCH
Xmsw h en x VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; standard Vt: low leakage hot

* HOLD CAPS: (37.5 + 0.15)^2 um^2 x 2 fF = 2.83 pF; I_clamp x 800 ns: 0.29 V at tt, 0.32 at ff_hot
Xch h VSS sky130_fd_pr__cap_mim_m3_1 W=37.5 L=37.5
Xcsp hs VSS sky130_fd_pr__cap_mim_m3_1 W=37.5 L=37.5 ; spare, 250 kb/s

* RESET AND SPARE SWITCHES: R_on about 1 kohm, R_on C_h = 3 ns (6 ns with the spare) in the 100 ns reset
Xmrst h rst vrst VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmx h x2 hs VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmxr hs x2b vrst VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; parks the spare on vrst
Xmip x2b x2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; local inverter
Xmin x2b x2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; local inverter

.ends srr_det
