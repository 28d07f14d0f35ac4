* srr_det: time-to-oscillate detector of shrsr9 (one of two; det1 on h1, det2 on h2).
*
* An nfet_01v8_lvt pair, AC-coupled to the tank, rectifies the tank voltage; its current is
* copied through a PMOS and an NMOS mirror onto the hold cap C_h at h while en = 1.
* Each pair device is driven on its gate from one tank node and on its source from the other,
* so its Vgs swings with about 0.7 of the whole differential tank voltage: in weak inversion
* the pair's mean current is I_q I0(vgs_pk / n Ut), several times I_clamp at 250 mV.
* The clamp is a PMOS current source (1:1 copy of I_clamp from nb) in the source of the PMOS
* mirror's output: below I_clamp it sits in triode and the pair current passes; above it,
* it saturates and h falls at the fixed rate I_clamp / C_h, whatever the amplitude
* (benches/det.sp, tt: 1.31, 1.34, 1.35 uA at 250, 300, 600 mV differential peak).
* The quiescent I_q is set by the pair's gate bias, an LVT replica fed from nb:
* I_q = 0.37 uA at tt (I_clamp / I_q = 3.6; 3.0 at ff_hot, 4.5 at ss_cold).
*   held difference between the two detectors = (I_clamp - I_q) dTTO / C_h
* C_h = 2.47 pF MIM (+ junctions, + srr_front's 20 fF wire-load estimate): I_clamp x 800 ns / C_h = 0.42 V at tt,
*   0.47 V at cap low: h stays >= 0.23 V from vrst = 0.7 V only if the tank oscillates the
*   whole sample (worst case; open: listed in signoff/pending as hold_range).
* x2 = 1 adds the spare cap (equal size) for 250 kb/s; x2 = 0 keeps the spare on vrst.
* rst = 1 resets h (and the spare through the x2 switch when it is in use) to vrst.
* Supply (tt): 3.6 uA quiescent (replica 1.4, clamp reference 1.3, pair and its copy 0.7),
* up to about 8 uA while the tank oscillates (the pair runs whenever the tank does).
*
* Ports:
*   VDD VSS      supply
*   tank_p tank_n tank nodes (AC-coupled, 20 fF + 20 fF MIM on each: about 13 fF of load and
*                 about 32 kohm of loss a side, through the source returns)
*   en           1 = integrate (discharge h), 0 = hold
*   rst          1 = reset h to vrst (keep en = 0 while resetting)
*   x2           1 = spare hold cap on h (250 kb/s), 0 = spare cap held on vrst
*   h            hold node (to srr_cmp; the 20 fF wire-load estimate sits in srr_front)
*   nb           bias gate: diode nfet_01v8 W=4 L=2 at 10 uA (from srr_bias)
*   vrst         reset level, about 0.7 V (from srr_bias)
.subckt srr_det VDD VSS tank_p tank_n en rst x2 h nb vrst

* --- bias: nb -> PMOS mirror -> LVT replica (gate bias vg of the pair) ---
* W/L = 1/8 of nb's W=4 L=2 (lengthened for matching): 0.69 uA at tt (0.68..0.72 over corners)
Xmbn pb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
* PMOS mirror 1:1, L=8 for matching (sigma(I) about 3 % between the two, only scales I_q)
Xmpd pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmpo vg pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
* LVT replica: 2.5 x the pair device's width at 0.69 uA, so each pair device carries about
* 0.19 uA (weak inversion; the 30 kohm source returns take a little) and I_q = 0.37 uA at tt
Xmr vg vg VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 as=0.73 ad=0.73 ps=5.58 pd=5.58
* gate bias resistors, 100 kohm each: R x (20 fF + 10 fF) = 3 ns, well above the 1.1 ns RF period
* (they load the tank by < 1 uS) and short against the 100 ns quench for settling
Xrg1 vg gp VSS sky130_fd_pr__res_high_po w=0.35 l=108
Xrg2 vg gn VSS sky130_fd_pr__res_high_po w=0.35 l=108

* --- coupling: 20 fF MIM to each gate and each source; each works into about 10 fF of node
* capacitance, so a tank node carries 2 x 20 fF in series with 10 fF = about 13 fF of load ---
* top plate (c0) on the device side, bottom plate (met3) on the tank, which is driven hard
Xcg1 gp tank_p sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xcg2 gn tank_n sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xcs1 s1 tank_n sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xcs2 s2 tank_p sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* --- rectifier pair: Vgs(M1) follows v(tank_p) - v(tank_n), Vgs(M2) the opposite ---
* W=1 L=0.5: weak inversion; small, so the 20 fF couplings keep about 0.7 of the tank swing on
* gate and source (W=2 L=1 kept 0.56 on the gate); sigma(Vt) = 7.7 mV each (I_q's mismatch
* enters only as I_q x TTO). Drains on a PMOS diode well above the sources, so the pair never
* conducts backwards (a first cut with the pair straight on a cascode pumped that node below
* VSS and gave no upper bound on the current)
Xm1 pd gp s1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xm2 pd gn s2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* source returns: 30 kohm to VSS, 3.5 x the 20 fF coupling reactance (the source follows the
* tank); they load each tank node by about 32 kohm (3 % of its loss)
Xrs1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=32
Xrs2 s2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=32

* --- pair current -> h: PMOS mirror 1:1 with the clamp in its output's source, then NMOS 1:1 ---
* PMOS diode and copy, W=0.5 L=4: strong inversion (|Vov| about 0.6 V at 2 uA), so the copy
* keeps most of its drive when the clamp takes its 0.1 V of saturation from the copy's source
Xmpa pd pd VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
Xmpb nd pd w VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
* clamp: PMOS current source in the copy's source, a 1:1 copy of the reference leg below
* (1.3 uA from nb). Below I_clamp it sits in triode (w a few mV under VDD) and the copy passes
* the pair current; above it, w falls, the clamp saturates and passes I_clamp alone
* W=8 L=2: moderate inversion, saturated 0.12 V below VDD (a sharp knee)
Xmpl w pcl VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xmpr pcl pcl VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* reference leg: W/L = 1/4 of nb's W=4 L=2 -> 1.3 uA at tt (L=8 for matching)
Xmcr pcl nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
* NMOS mirror 1:1 into h, W=2 L=4 (Vdsat about 0.15 V: saturated down to h = 0.25 V)
Xmna nd nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmnb x nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* --- switch (gate = en): opens the path for the hold. Standard-Vt, L=0.5: off leakage at
* ff_hot far below C_h x 2 mV / 1.1 us (benches/det.sp: a few uV in 1 us) ---
Xmsw h en x VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* --- hold caps: C_h = (35 + 0.15)^2 um^2 x 2 fF = 2.47 pF each (main and spare) ---
Xch h VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35
Xcsp hs VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35

* --- reset and spare switches, nfet_01v8 W=2 L=0.3: R_on about 1 kohm at vrst = 0.7 V,
* R_on C_h = 2.5 ns (5 ns with the spare) against the 100 ns reset ---
Xmrst h rst vrst VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmx h x2 hs VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xmxr hs x2b vrst VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* x2b: local inverter for the spare's parking switch (x2 is static within a frame)
Xmip x2b x2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xmin x2b x2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends srr_det
