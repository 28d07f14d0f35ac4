* srr_bias: every bias current and level of shrsr9, from ibias
.subckt srr_bias VDD VSS ibias en nb nbc vrst vbia vcmn
* nb, the DAC's own reference, feeds only the tail DAC; ni, the ibias diode's gate, feeds
* the static PMOS reference leg; every block that switches (detectors, comparator, vrst)
* takes the copy nbc, so no edge of theirs reaches the DAC. Supply with ibias: 37.4 uA at
* tt, 31.3 at ss_cold, 43.0 at ff_hot; 10.0 with en low. Junctions: as = ad = 0.29 W,
* ps = pd = 2 (W + 0.29); nf = 1.

* ENABLE
XMen_p enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; minimum inverter
XMen_n enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum inverter

* REFERENCE DIODE (ni)
XMsw ni en ibias VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series switch, < 10 mV at 10 uA
XMref ni ni VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; the mirror rule: W=4 L=2 at 10 uA
XMoff ni enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: every mirror off
XMdump ibias enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; en = 0: ibias sunk, no floating pin

* DAC REFERENCE (nb)
* The pairs' need is set by the coil, not the MOS corner: about 150 uA at -40 C and high
* supply, 340 to 370 uA at 85 C and low supply, within 5 % over process. So nb is its own
* reference: a weak-inversion PTAT core, I R = n UT ln 8 - Ii R, less a share Ii = VDD / Ri
* on the same resistor type, which steepens the rise with temperature and makes low supply
* give more, as the need does. ngspice leaves out the kit's temperature coefficient of
* xhigh_po (-2.5e-3/K in its model; a constant 110 kohm from -40 to 85 C here), so the
* share is sized for both: the trim keeps >= 8 spare codes at each end at every corner and
* crossing with the resistor as simulated, and with it scaled by the kit's coefficient.
XMk1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; unit side, weak inversion
XMk8 vx vn vs VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 8 units
XRk vs VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=19.3 ; about 142 kohm
XMis ri enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: share off
XRi ri vs VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2200 ; 114 x XRk: the share
XMkp1 vx vx VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; PMOS diode, L=4 for its copies
XMkp2 vn vx VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy into the unit side
XMko nb vx VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 8 copies: one finger, 2.81 uA at tt
XMd nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; one DAC finger: exact ratio at every corner
XMdoff nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: DAC off
XMkoff vn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: core off
XMkpoff vx en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: core off
* START-UP
* st falls on a sink from ni until two core copies lift it; while it is low, the core's
* NMOS gates are pulled up and its PMOS gates (12 copies, about 1 pF, which the core's own
* 0.4 uA took 1 us to move) down. The tail overshoots (about 2.9 times at 0.2 us) and is
* within 0.6 % of its level 1.4 us after en rises at tt (start-up deck).
XMst vx stb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; start: PMOS gates down
XMsv vn st VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; start: NMOS gates up
XMsi_p stb st VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; inverter
XMsi_n stb st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; inverter
XMsp st vx VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two core copies
XMsn st ni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; sink, about 0.1 uA from ibias
XMsoff st en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: start-up off

* PMOS REFERENCE
XMn1 pb ni VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; W=1 L=2 of the rule: 2.1 uA
XMpr pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; PMOS diode, L=1 for its copies
XMpoff pb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: PMOS copies off

* COPY OF THE REFERENCE (nbc)
* Five copies into four W=1 L=2 diodes: each nbc mirror runs 25 % above the rule (W=4 L=2
* at 12.5 uA), which lifts bit 0 at ss_cold from 26 to 32 mV and charges the detectors'
* clamp gate in rx250's first frame. nbc slews from 0 at start-up: 10.5 uA into 1.6 pF
* (2.1 uA into 3.3 pF took 2 us at ss_cold, and the first valid bit was lost).
XMp_c nbc pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 5 copies
XMc nbc nbc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 4 diodes: nbc at 12.5 uA of the rule
XCc nbc VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; about 1.6 pF: kicks of detectors and comparator
XMcoff nbc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: copies off

* IA BIAS
* 2 x 2.1 uA into a copy of one IA finger (source at 0 V DC, as the IA's through the coil)
XMp_ia1 vbia pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy
XMp_ia2 vbia pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy: two, not W=4
XMr_ia vbia vbia VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; one IA finger
XMvb_off vbia enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: IA off

* NMOS PAIR GATE BIAS (vcmn)
* vcmn = VGS of a pair finger, on a triode NMOS. The replica runs at a tenth of the pair's
* density; the triode's drop rises with temperature as the pair's overdrive does, so the
* pair's common source lands 60 to 80 mV above the DAC's Vdsat at every corner, and low
* enough for the pair's drains at ss_cold.
XMp_cm vcmn pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy
XMr_cm vcmn vcmn vt_r VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pair finger replica
XMa_cm vt_r vcmn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; triode: DAC drains at Vdsat + 60 to 80 mV over corners
XMcm_off vcmn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en = 0: pair gates to VSS

* RESET LEVEL (vrst)
* vrst = VGS of the narrow diode: the follower equals the wide diode at the same current.
* The follower sources both hold caps' reset charge; the MIM takes the first share.
XMp_rs vr_g pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy
XMd1_rs vr_g vr_g vr_m VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; wide diode, equal to the follower
XMd2_rs vr_m vr_m VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; narrow diode, sets the level
XMf_rs VDD vr_g vrst VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; follower
XMb_rs vrst nbc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; follower bias, 2.1 uA, on the copy
XCrs vrst VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.9 pF: first charge of a reset
.ends srr_bias
