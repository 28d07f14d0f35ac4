* srr_ia: common-gate isolation amplifier between the board's match and the tank
.subckt srr_ia VDD VSS rf_in out vb quench
* Junctions: as = ad = 0.29 W, ps = pd = 2 (W + 0.29). Fingers are m copies: the IA's
* mismatch is not simulated.

* COMMON-GATE DEVICE
* Each finger copies the replica in srr_bias (W=8 L=0.3 at 4.2 uA); the drain sits at the
* tank common mode, about 20 % above the replica's. Source at VSS DC through the board's
* shunt coil. L = 0.3: at 0.15 DIBL doubled the current at ff_hot.
XMcg out vb rf_in VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=13 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 13 fingers: about 65 uA, Rin about 600 ohm
XCvb vb VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.85 pF: AC ground of the gate

* RF SHUNT
* On in quench: rf_in to VSS, so the quenched tank gets >= 25 dB less drive; the source
* stays at VSS DC either way, so the bias does not move.
XMsh rf_in quench VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 80 um: about 5 ohm
.ends srr_ia
