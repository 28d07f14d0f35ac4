shrsr9 osc: trimmed build-up, amplitude and quench decay of the front end at 500 kb/s
* srr_front with the board (coil 20 nH, Q = 20; match; 50 ohm source), trim by the shared
* benches/trim.ctl, then one transient of two frames at 500 kb/s:
*   frame A (0 .. 2000 ns): no tone; a small kick into the tank at each sample start
*   frame B (2000 .. 4000 ns): the -60 dBm tone at f1 (632 uV open circuit), no kick
*   Q1 0-100 ns, S1 100-900 (f1), Q2 900-1000, S2 1000-1800 (f2, s2 = 1), C 1800-2000
* Writes osc_tank.dat: time, v(tank_p) - v(tank_n), the whole transient (for meas/tto.tcl:
* tau_ns of S1 and S2 of frame A, tto_ns of frame B).
* Prints: f1_code, f2_code, tail_code, tau_ac_ns (f1; f2 with the S2 step) from the trim;
*   amp_mv    differential peak in S1 of frame A
*   decay_db  no tone (Q2 of frame A), then with the tone (Q2 of frame B): 20 log10 of the
*             peak before the quench over the residual at the end of the 100 ns quench,
*             residual = max over the last 5 ns of sqrt(v^2 + (w L i)^2), v the differential
*             tank voltage and i the coil current, each less its mean over the last 10 ns of
*             the quench (the IA's DC current through the coil is bias, not oscillation).
* Transient: method=trap (no numerical damping of the growth), max step 10 ps = 1/110 of a
* period; halving it moves tau by less than 2 % (see the datasheet's run table).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.csparam vddc = {vdd}
.include spice/srr_bias.spice
.include spice/srr_ia.spice
.include spice/srr_osc.spice
.include spice/srr_bank.spice
.include spice/srr_tail.spice
.include spice/srr_det.spice
.include spice/srr_front.spice
.include benches/board.inc
.options method=trap

Vdd VDD 0 {vdd}
Iib VDD ibias dc 10u
Ven en 0 {vdd}
* frame controls (edges 100 ps, as from the kit's buffers)
vq quench 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0
+ 1800n 0 1800.1n {vdd} 2100n {vdd} 2100.1n 0 2900n 0 2900.1n {vdd} 3000n {vdd} 3000.1n 0
+ 3800n 0 3800.1n {vdd} 4000n {vdd})
vten tail_en 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd} 900n {vdd} 900.1n 0 1000n 0 1000.1n {vdd}
+ 1800n {vdd} 1800.1n 0 2100n 0 2100.1n {vdd} 2900n {vdd} 2900.1n 0 3000n 0 3000.1n {vdd}
+ 3800n {vdd} 3800.1n 0 4000n 0)
vs2 s2 0 dc 0 pwl(0 0 900n 0 900.1n {vdd} 1800n {vdd} 1800.1n 0 2900n 0 2900.1n {vdd}
+ 3800n {vdd} 3800.1n 0 4000n 0)
vdrst det_rst 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 2000n 0 2000.1n {vdd} 2100n {vdd} 2100.1n 0)
vd1en det1_en 0 dc 0 pwl(0 0 100n 0 100.1n {vdd} 900n {vdd} 900.1n 0 2100n 0 2100.1n {vdd}
+ 2900n {vdd} 2900.1n 0)
vd2en det2_en 0 dc 0 pwl(0 0 1000n 0 1000.1n {vdd} 1800n {vdd} 1800.1n 0 3000n 0 3000.1n {vdd}
+ 3800n {vdd} 3800.1n 0)
vx2 x2 0 dc 0
* tail code (DC, set by the trim) and bank bits (set by the trim; f1/f2 frame written below)
vtc0 tc0 0 dc 0
vtc1 tc1 0 dc 0
vtc2 tc2 0 dc 0
vtc3 tc3 0 dc 0
vtc4 tc4 0 dc 0
vtc5 tc5 0 dc 0
vb0 b0 0 dc 0 pwl(0 0 1n 0)
vb1 b1 0 dc 0 pwl(0 0 1n 0)
vb2 b2 0 dc 0 pwl(0 0 1n 0)
vb3 b3 0 dc 0 pwl(0 0 1n 0)
vb4 b4 0 dc 0 pwl(0 0 1n 0)
vb5 b5 0 dc 0 pwl(0 0 1n 0)
vb6 b6 0 dc 0 pwl(0 0 1n 0)

Xf VDD 0 rf_in tank_p tank_n ibias en quench tail_en s2 tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 b4 b5 b6
+ det_rst det1_en det2_en x2 h1 h2 nb srr_front
Xb src rf_in tank_p tank_n 0 srr_board
* 50 ohm source: -60 dBm available at f1 from 2000 ns (frame B); ac 0 for the trim
Rsrc srcv src 50
vrf srcv 0 dc 0 ac 0 sin(0 632u 911meg 2000n)
* AC injection for the trim (ac 1) and the kicks of frame A: 16 uA for 0.2 ns = 3.2 fC,
* about 2 mV on the 1.5 pF tank (well under the 5 mV start of the tau fit, and early enough
* that the envelope reaches its limit within the 800 ns sample), once the quench switch
* has opened (srr_osc opens it over about 10 ns after quench falls)
iinj tank_n tank_p dc 0 ac 1 pwl(0 0 115n 0 115.05n 16u 115.25n 16u 115.3n 0
+ 1015n 0 1015.05n 16u 1015.25n 16u 1015.3n 0)

.control
set num_threads=1
.include benches/trim.ctl
* bank frame: f1 code in Q1, S1, C; f2 code in Q2, S2 (both frames)
let os_c1 = f1_code
let os_c2 = f2_code
let os_a0 = vddc*(os_c1 - 2*floor(os_c1/2))
let os_b0 = vddc*(os_c2 - 2*floor(os_c2/2))
let os_c1 = floor(os_c1/2)
let os_c2 = floor(os_c2/2)
let os_a1 = vddc*(os_c1 - 2*floor(os_c1/2))
let os_b1 = vddc*(os_c2 - 2*floor(os_c2/2))
let os_c1 = floor(os_c1/2)
let os_c2 = floor(os_c2/2)
let os_a2 = vddc*(os_c1 - 2*floor(os_c1/2))
let os_b2 = vddc*(os_c2 - 2*floor(os_c2/2))
let os_c1 = floor(os_c1/2)
let os_c2 = floor(os_c2/2)
let os_a3 = vddc*(os_c1 - 2*floor(os_c1/2))
let os_b3 = vddc*(os_c2 - 2*floor(os_c2/2))
let os_c1 = floor(os_c1/2)
let os_c2 = floor(os_c2/2)
let os_a4 = vddc*(os_c1 - 2*floor(os_c1/2))
let os_b4 = vddc*(os_c2 - 2*floor(os_c2/2))
let os_c1 = floor(os_c1/2)
let os_c2 = floor(os_c2/2)
let os_a5 = vddc*(os_c1 - 2*floor(os_c1/2))
let os_b5 = vddc*(os_c2 - 2*floor(os_c2/2))
let os_c1 = floor(os_c1/2)
let os_c2 = floor(os_c2/2)
let os_a6 = vddc*(os_c1 - 2*floor(os_c1/2))
let os_b6 = vddc*(os_c2 - 2*floor(os_c2/2))
let os_c1 = floor(os_c1/2)
let os_c2 = floor(os_c2/2)
alter @vb0[pwl] = [ 0 $&os_a0 900n $&os_a0 900.1n $&os_b0 1800n $&os_b0 1800.1n $&os_a0 2900n $&os_a0 2900.1n $&os_b0 3800n $&os_b0 3800.1n $&os_a0 4000n $&os_a0 ]
alter @vb1[pwl] = [ 0 $&os_a1 900n $&os_a1 900.1n $&os_b1 1800n $&os_b1 1800.1n $&os_a1 2900n $&os_a1 2900.1n $&os_b1 3800n $&os_b1 3800.1n $&os_a1 4000n $&os_a1 ]
alter @vb2[pwl] = [ 0 $&os_a2 900n $&os_a2 900.1n $&os_b2 1800n $&os_b2 1800.1n $&os_a2 2900n $&os_a2 2900.1n $&os_b2 3800n $&os_b2 3800.1n $&os_a2 4000n $&os_a2 ]
alter @vb3[pwl] = [ 0 $&os_a3 900n $&os_a3 900.1n $&os_b3 1800n $&os_b3 1800.1n $&os_a3 2900n $&os_a3 2900.1n $&os_b3 3800n $&os_b3 3800.1n $&os_a3 4000n $&os_a3 ]
alter @vb4[pwl] = [ 0 $&os_a4 900n $&os_a4 900.1n $&os_b4 1800n $&os_b4 1800.1n $&os_a4 2900n $&os_a4 2900.1n $&os_b4 3800n $&os_b4 3800.1n $&os_a4 4000n $&os_a4 ]
alter @vb5[pwl] = [ 0 $&os_a5 900n $&os_a5 900.1n $&os_b5 1800n $&os_b5 1800.1n $&os_a5 2900n $&os_a5 2900.1n $&os_b5 3800n $&os_b5 3800.1n $&os_a5 4000n $&os_a5 ]
alter @vb6[pwl] = [ 0 $&os_a6 900n $&os_a6 900.1n $&os_b6 1800n $&os_b6 1800.1n $&os_a6 2900n $&os_a6 2900.1n $&os_b6 3800n $&os_b6 3800.1n $&os_a6 4000n $&os_a6 ]
* operating point as at t = 0 (Q1: quench on, tail off)
alter vq dc = $&vddc
alter vten dc = 0
alter vs2 dc = 0
save v(tank_p) v(tank_n) l.xb.lcoil#branch
tran 10p 4000n 0 10p
let vd = v(tank_p) - v(tank_n)
let va = abs(vd)
wrdata osc_tank.dat vd
meas tran os_amp max va from=100n to=900n
* guard: the oscillation of S1 and S2 of frame A must be at the trimmed f1 and f2 (a bank
* frame that did not take would show the code-0 frequency)
meas tran os_za when vd=0 rise=1 from=700n
meas tran os_zb when vd=0 rise=101 from=700n
meas tran os_zc when vd=0 rise=1 from=1600n
meas tran os_zd when vd=0 rise=101 from=1600n
let os_f1 = 100/(os_zb - os_za)/1e6
let os_f2 = 100/(os_zd - os_zc)/1e6
echo "osc: S1 oscillates at $&os_f1 MHz, S2 at $&os_f2 MHz (frame A)"
let amp_mv = os_amp*1000
echo "amp_mv = $&amp_mv"
* quench decay: peak before the quench, residual at its end (DC bias removed)
let wl = 2*pi*911e6*20e-9
foreach fr 0 2000
  let t_s0 = $fr*1e-9 + 100e-9
  let t_q0 = $fr*1e-9 + 900e-9
  let t_q1 = $fr*1e-9 + 999.9e-9
  let t_m0 = $fr*1e-9 + 989.9e-9
  let t_r0 = $fr*1e-9 + 994.9e-9
  meas tran os_pk max va from=$&t_s0 to=$&t_q0
  meas tran os_vm avg vd from=$&t_m0 to=$&t_q1
  meas tran os_im avg l.xb.lcoil#branch from=$&t_m0 to=$&t_q1
  let os_res = sqrt((vd - os_vm)^2 + (wl*(l.xb.lcoil#branch - os_im))^2)
  meas tran os_rs max os_res from=$&t_r0 to=$&t_q1
  let decay_db = 20*log10(os_pk/os_rs)
  echo "decay_db = $&decay_db"
end
.endc
.end
