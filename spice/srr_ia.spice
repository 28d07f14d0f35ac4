* srr_ia: common-gate isolation amplifier between the board's match and the tank.
* Ports: VDD VSS rf_in out vb quench
*   rf_in   source of the common-gate device; DC at VSS through the board's 29 nH shunt coil
*   out     drain, on tank_p: the IA's 80 uA is drawn from the tank (the PMOS cross-coupled pair
*           supplies it, so that pair stays biased during the quench)
*   vb      gate bias vbia from srr_bias: a replica equal to one of the IA's 16 units, at 5 uA
*   quench  1 = rf shunt on: rf_in to VSS, so the quenched tank gets >= 25 dB less drive. The
*           device's source is at VSS DC either way, so its bias does not move.
* Rin = 1/(gm + gmb) at 80 uA in moderate inversion: about 500 ohm (board match Q = 3).
* The common-gate device is 16 units of W=8 L=0.3 (the cells below double), each a copy of
* the replica in srr_bias (nominally 5 uA; the bias's narrow W=1 reference copy gives 4.2 uA):
* 79 uA at tt, 64 at ss_cold, 91 at ff_hot (the drain sits at the tank common mode).
* Copies, not a W ratio: the kit's narrow and wide devices differ by 2x at equal W/L.
* L = 0.3, not 0.15: at 0.15 DIBL moved the current from 93 to 181 uA over the corners.
* Devices: as = ad = 0.29 W, ps = pd = 2 (W + 0.29). Single-finger devices: the kit's
* models bin multi-finger (nf) devices inconsistently in ngspice, so nf is not used.

* one unit of the common-gate device
.subckt srr_ia_u1 d g s VSS
XM d g s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 5 uA unit, copy of the replica
.ends srr_ia_u1
.subckt srr_ia_u2 d g s VSS
X1 d g s VSS srr_ia_u1
X2 d g s VSS srr_ia_u1
.ends srr_ia_u2
.subckt srr_ia_u4 d g s VSS
X1 d g s VSS srr_ia_u2
X2 d g s VSS srr_ia_u2
.ends srr_ia_u4

.subckt srr_ia VDD VSS rf_in out vb quench
XIa out vb rf_in VSS srr_ia_u4 ; 4 units
XIb out vb rf_in VSS srr_ia_u4 ; 4 units
XIc out vb rf_in VSS srr_ia_u4 ; 4 units
XId out vb rf_in VSS srr_ia_u4 ; 4 units: W = 128 in all, about 80 uA, gm/Id near 20 for Rin about 530 ohm
XMsh rf_in quench VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 as=23.2 ad=23.2 ps=160.58 pd=160.58 ; about 5 ohm on: 500 ohm / 5 ohm gives about 32 dB less drive in quench
XCvb vb VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.85 pF: AC ground of the common gate against the replica's 5 kohm
.ends srr_ia
