* srr_det: time-to-oscillate detector of shrsr9, and the bias that both detectors share
.subckt srr_det_bias VDD VSS nb vg vcl vdz vsr

* REFERENCE LEG
XMnr vdz nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 2.1 uA from the W=4 L=2 rule
* PMOS DIODE, unit W=1 L=8 (about 0.52 uA each)
XMpd1 vdz vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpd2 vdz vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpd3 vdz vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpd4 vdz vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CLAMP REFERENCE: two units into the clamp diode, four units as in each detector's source
XMpc1 vcl vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpc2 vcl vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMc1 vcl vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMc2 vcl vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMc3 vcl vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMc4 vcl vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMsu VDD vsr vcl VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; start-up

* STEERING REFERENCE: vsr = VGS(steering device) + I R, so the clamp source sits at I R
XMps1 vsr vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMps2 vsr vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsr vsr vsr vse VSS sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as the steering device
XRsr vse VSS VSS sky130_fd_pr__res_high_po w=0.35 l=240 ; about 240 kohm: 0.25 V, the clamp's Vdsat and 0.08 V

* LVT GATE-BIAS REPLICA, common to both detectors
XMpg vg vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMr vg vg VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=18 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 18 x the pair device
.ends srr_det_bias

.subckt srr_det VDD VSS tank_p tank_n en rst x2 h vrst vg vcl vdz vsr

* TANK COUPLING, 20 fF MIM
Xcg1 gp tank_p sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
Xcg2 gn tank_n sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
Xcs1 s1 tank_n sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xcs2 s2 tank_p sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xrg1 vg gp VSS sky130_fd_pr__res_high_po w=0.35 l=108 ; 100 kohm
Xrg2 vg gn VSS sky130_fd_pr__res_high_po w=0.35 l=108 ; 100 kohm
Xrs1 s1 r1 VSS sky130_fd_pr__res_high_po w=0.35 l=32 ; 30 kohm source return
Xrs2 s2 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=32 ; 30 kohm source return
XMe1 r1 en VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; en = 0: sources float, pair off
XMe2 r2 en VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RECTIFIER PAIR
Xm1 d gp s1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; weak inversion
Xm2 d gn s2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; weak inversion

* DEAD ZONE: two units, 1.05 uA, about 10 I_q
XMz1 d vdz VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CLAMP SOURCE, static gate
XMk1 c vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMk2 c vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMk3 c vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
XMk4 c vcl VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=20 as=0.44 ad=0.44 ps=3.58 pd=3.58

* STEERING PAIR
XMdp VDD d c VSS sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; dump
XMsh x vsr c VSS sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; to h

* HOLD SWITCH
Xmsw h en x VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* HOLD CAPS
Xch h VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35
Xcsp hs VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35

* RESET AND SPARE SWITCHES
Xmrst h rst vrst VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmx h x2 hs VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmxr hs x2b vrst VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmip x2b x2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmin x2b x2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends srr_det
