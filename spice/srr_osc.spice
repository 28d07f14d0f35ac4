* srr_osc: quenched complementary cross-coupled core of shrsr9.
* Ports: VDD VSS tank_p tank_n tail quench tail_en vcmn
*   tank_p, tank_n  the tank (coil off chip, bank srr_bank across it)
*   tail     the NMOS pair's common source, through the tail switch, to the DAC srr_tail
*   quench   1 = quench switch across the tank on (transmission gate, 30 to 115 ohm; it follows
*            quench with about 10 ns edges)
*   tail_en  1 = tail switch closed: the NMOS pair runs on the DAC's current
*   vcmn     DC bias of the NMOS gates (from srr_bias), fed through 100 kohm
* Sizes: near critical gain the pairs must give -(gm_n + gm_p)/2 just above the tank's
* 1/2.3 kohm plus bank, IA and detector losses. Both pairs run in strong inversion
* (NMOS Vdsat about 0.25 V, PMOS about 0.3 V) so the gain compresses only once the tank
* swings several hundred mV, and the NMOS W/L is small so that the trimmed tail is large:
* near critical gain the amplitude ends near 0.75 x (4/pi) I_tail R_p, and >= 250 mV at
* ss_cold needs about 140 uA there (DR3). 4 um NMOS trimmed to 110 uA and gave 213 mV.
* The NMOS gates are AC-coupled (DR4): the pair's headroom no longer stacks on the PMOS's VSG,
* so at ss_cold the tank common mode (VDD - VSG_p) has room for the NMOS drain and the tail.
* Devices: as = ad = 0.29 W, ps = pd = 2 (W + 0.29); single-finger devices (nf = 1).
.subckt srr_osc VDD VSS tank_p tank_n tail quench tail_en vcmn

* NMOS cross-coupled pair, gates AC-coupled
XMn1 tank_p gn1 src VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 90 uA: small W/L, so the trim lands at 180 uA of tail (amplitude 4/pi x I x R_p); Vdsat about 0.25 V; L=0.3 for output resistance
XMn2 tank_n gn2 src VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matched to XMn1, a separate instance
XCc1 tank_n gn1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 100 fF: 8x the gate's capacitance, so the gate sees about 90 % of the swing
XCc2 tank_p gn2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; matched to XCc1
XRb1 vcmn gn1 VSS sky130_fd_pr__res_high_po_0p35 l=100 ; about 100 kohm: corner 15 MHz, far below f; 7 uS per side of loss at most
XRb2 vcmn gn2 VSS sky130_fd_pr__res_high_po_0p35 l=100 ; matched to XRb1

* PMOS cross-coupled pair, DC-coupled; carries tail + IA current (about 130 uA each at tt)
XMp1 tank_p tank_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; LVT, wide: VSG 0.63 V at tt, 0.8 V at ss_cold, leaves the tank common mode room
XMp2 tank_n tank_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; matched to XMp1

* tail switch: the pair's common source to the DAC
XMt src tail_en tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; about 100 ohm: 10 mV at 100 uA, off in quench

* quench switch across the tank: in quench the common mode sits at 1.28 V (tt), 0.94 V
* (ss_cold), 1.64 V (ff_hot), and the switch's gate drive is that common mode: both
* devices are LVT (standard ones left 2 kohm at ss_cold and the tone's residual at 70 dB).
* Its gates are driven through weak inverters (L = 1), so the switch opens over about 10 ns
* after quench falls: the IA's rf shunt (srr_ia), which opens at the quench edge itself,
* injects its channel charge into rf_in, and the IA carried that into tank_p as a 7 mV seed
* while the tank was already free; now the tank is still shorted while rf_in settles.
XMqp tank_p qb tank_n VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 as=46.4 ad=46.4 ps=320.58 pd=320.58 ; LVT, wide: quenched tank 39 ohm at tt, 114 at ss_cold (VSG 0.94 V), 29 at ff_hot: far below 2/gm_p (5 kohm)
XMqn tank_p qd tank_n VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; LVT: at ss_cold the PMOS has only 0.2 V of overdrive (common mode 0.94 V in quench) and this NMOS takes over (VGS 0.68 V)
XMqi_p qb quench VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; weak inverter: about 10 ns edges on the PMOS switch's 0.5 pF gate
XMqi_n qb quench VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=1 as=0.17 ad=0.17 ps=1.78 pd=1.78 ; weak inverter pull-down
XMqd_p qd qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; second weak inverter: the NMOS gate follows the PMOS gate
XMqd_n qd qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; second weak inverter

* balance of the IA's drain (16 x W=8 L=0.3 on tank_p): an off copy of its junctions and
* overlaps on tank_n. Without it the common-mode step at the quench release (0.1 V)
* became a 7 mV differential seed through the unequal node capacitance.
XMdum tank_n VSS VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.3 as=37.12 ad=37.12 ps=265.28 pd=265.28 ; off dummy of the IA's drain
.ends srr_osc
