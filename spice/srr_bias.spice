* srr_bias: every bias current and level of shrsr9, derived from ibias.
* Ports: VDD VSS ibias en nb vrst vbia vcmn
*   ibias  10 uA from the bench or pad, into the reference diode (through the enable switch)
*   en     1 = on; 0 = nb, vbia, vcmn pulled to VSS, every branch off, ibias dumped to VSS
*   nb     gate of the reference diode nfet_01v8 W=4 L=2 at 10 uA (the project's mirror rule:
*          L=2, W = 4 um per 10 uA)
*   vrst   about 0.7 V, NMOS source follower: sources the reset charge of both hold caps
*   vbia   gate bias of the common-gate IA: one copy of the IA's 16 units at 5 uA -> 80 uA
*   vcmn   DC bias of the AC-coupled NMOS cross-coupled gates: replica VGS of the pair device
*          at its current density, on a triode NMOS that sets the tail node near 0.3 V
* Supply current with ibias: 10 (ibias) + 5 x 2.1 (PMOS reference, 2 for the IA replica, vcmn
* stack, vrst stack) + 2.1 (follower) = 22.6 uA, under the 25 uA budget (simulated: 22.5 uA
* at tt, 20.1 at ss_cold, 24.4 at ff_hot). The narrow W=1 L=2 copy of the reference gives
* 2.1 uA, not the rule's 2.5 uA.
* Devices: as = ad = 0.29 W, ps = pd = 2 (W + 0.29); single-finger devices (nf = 1).
.subckt srr_bias VDD VSS ibias en nb vrst vbia vcmn

* enable inverter: enb drives the pull-downs; minimum devices, static signal
XMen_p enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; minimum inverter
XMen_n enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; minimum inverter

* reference: ibias -> series enable switch -> diode nb (W=4 L=2 at 10 uA, the shared rule)
XMsw nb en ibias VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series switch, < 10 mV drop at 10 uA
XMref nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; the reference diode: 10 uA, L=2 for matching and output resistance
XMoff nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en=0: nb to VSS, every mirror off
XMdump ibias enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; en=0: ibias sunk to VSS (no floating pin)

* PMOS reference: 2.1 uA mirrored from nb into a PMOS diode pb
XMn1 pb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; W=1 L=2 per the mirror rule: 2.1 uA simulated
XMpr pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; PMOS diode, L=1 for matching of its copies
XMpoff pb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en=0: pb to VDD, PMOS copies off

* IA bias: 2 x 2.1 uA into a copy of one IA unit (IA: 16 units nfet W=8 L=0.3, source at 0 V DC
* through the board's shunt coil, like this replica's source)
XMp_ia1 vbia pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy
XMp_ia2 vbia pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy: two copies, not W=4 (the kit's W=4 gives 1.4x, not 2x)
XMr_ia vbia vbia VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; IA replica: one of its 16 units
XMvb_off vbia enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en=0: IA off

* vcmn: VGS of the cross-coupled NMOS (pair: W=4 L=0.3 at 55 uA), replica at a similar W/L
* density (W=0.42 L=0.6 at 2.1 uA), on a triode NMOS whose gate is vcmn itself: its drop is
* the tail node voltage the DAC sees (0.33 V at tt, 0.25 at ss_cold, 0.40 at ff_hot), enough
* for the L=2 and L=4 mirrors (Vdsat about 0.2 V).
XMp_cm vcmn pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy
XMr_cm vcmn vcmn vt_r VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; pair replica (same W/L density)
XMa_cm vt_r vcmn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; triode, sets the tail-node voltage
XMcm_off vcmn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; en=0: pair gates to VSS

* vrst: gate stack of a narrow diode and a wide diode (2.1 uA); NMOS follower equal to the wide
* diode, biased by the same 2.1 uA, with its source at the same level, so vrst = VGS(narrow)
* (0.68 V at tt, 0.72 at ss_cold, 0.64 at ff_hot). The follower sources the reset charge of
* both hold caps (its strong direction): wide, so it stays exponential up to about 50 uA
* (0.1 V per decade); a 1.9 pF MIM takes the first charge sharing. Two 5 pF holds reset from 0.3/0.4 V settle to 1 uV
* differential; their common level sags 0.05 V (common mode, DR7).
XMp_rs vr_g pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy
XMd1_rs vr_g vr_g vr_m VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; wide diode, equal to the follower
XMd2_rs vr_m vr_m VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; narrow diode, sets the level
XMf_rs VDD vr_g vrst VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; follower, equal to the wide diode
XMb_rs vrst nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; follower bias, equal to XMn1 (2.1 uA)
XCrs vrst VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.9 pF: takes the first charge of a reset step
.ends srr_bias
