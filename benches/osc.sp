shrsr9 osc: trimmed build-up, TTO, amplitude, quench decay and bias stillness at 500 kb/s
* Frame 1 (0 .. 2000 ns) carries the -60 dBm tone at f1; frame 2 (2000 .. 4000 ns) has no
* tone and a kick at each sample start. tau comes from frame 2, so each sample starts after
* a whole frame of quench and sample, not from the operating point.
*   Q1 0-100, S1 100-900 (f1), Q2 900-1000, S2 1000-1800 (f2), C 1800-2000 (ns, + 2000)

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/srr_bias.spice
.include spice/srr_ia.spice
.include spice/srr_osc.spice
.include spice/srr_bank.spice
.include spice/srr_tail.spice
.include spice/srr_dets.spice
.include spice/srr_front.spice
.include benches/board.inc

* OPTIONS
* trap: no numerical damping of the growth (10 ps = 1/110 of a period; see the run table)
.options method=trap

* PARAMETERS
.csparam vddc = {vdd}

* FORCE
Vdd VDD 0 {vdd}
Iib VDD ibias dc 10u
Ven en 0 {vdd}
* the tail flows through every frame while en is high: tail_en stays high
vten tail_en 0 dc {vdd}
vq quench 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0
+ 1800n 0 1800.1n {vdd} 2100n {vdd} 2100.1n 0 2900n 0 2900.1n {vdd} 3000n {vdd} 3000.1n 0
+ 3800n 0 3800.1n {vdd} 4000n {vdd})
* the S2 slices are steered off in Q2 and back in C, a quench ahead of the sample
vs2 s2 0 dc 0 pwl(0 0 900n 0 900.1n {vdd} 1800n {vdd} 1800.1n 0 2900n 0 2900.1n {vdd}
+ 3800n {vdd} 3800.1n 0 4000n 0)
vdrst det_rst 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 2000n 0 2000.1n {vdd} 2100n {vdd} 2100.1n 0)
vd1en det1_en 0 dc 0 pwl(0 0 100n 0 100.1n {vdd} 900n {vdd} 900.1n 0 2100n 0 2100.1n {vdd}
+ 2900n {vdd} 2900.1n 0)
vd2en det2_en 0 dc 0 pwl(0 0 1000n 0 1000.1n {vdd} 1800n {vdd} 1800.1n 0 3000n 0 3000.1n {vdd}
+ 3800n {vdd} 3800.1n 0)
vx2 x2 0 dc 0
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
* 50 ohm source, -60 dBm available at f1 in frame 1 only: the second sine, equal and
* opposite from 2000 ns (1822 whole periods later), cancels the first
Rsrc srcv src 50
vrf srcv srcw dc 0 ac 0 sin(0 632u 911meg 0)
vrfx srcw 0 dc 0 sin(0 -632u 911meg 2000n)
* trim injection (ac 1), and the kicks of frame 2: 16 uA for 0.2 ns (3.2 fC, about 2 mV on
* the tank, under the 5 mV start of the tau fit), once the quench switch has opened
iinj tank_n tank_p dc 0 ac 1 pwl(0 0 2115n 0 2115.05n 16u 2115.25n 16u 2115.3n 0
+ 3015n 0 3015.05n 16u 3015.25n 16u 3015.3n 0)

* DUT
Xf VDD 0 rf_in tank_p tank_n ibias en quench tail_en s2 tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 b4 b5 b6
+ det_rst det1_en det2_en x2 h1 h2 nbc srr_front
Xb src rf_in tank_p tank_n 0 srr_board

* PROBE
* the DAC's drains (tail, and the slices' node ds) and its gate node nb; the tank and the coil

* CONTROL
.control
set num_threads=1
.include benches/trim.ctl
* the trim's AC tau for the post (seconds: f1, then f2 with the S2 step)
echo "$&tau_f1 $&tau_f2" > osc_trim.txt
* DAC headroom at the trimmed code: tail node less a finger's Vdsat (srr_tail is not drawn,
* so its devices keep their names in the extracted view too)
op
let os_vds = @m.xf.xtail.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let dac_headroom_mv = (v(xf.tail) - os_vds)*1000
echo "dac_headroom_mv = $&dac_headroom_mv"
echo "osc: tail node $&v(xf.tail) V, DAC finger Vdsat $&os_vds V, pair source $&v(xf.xosc.src) V"
setplot const
* bank frame: f1 code in Q1, S1, C; f2 code in Q2, S2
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
* operating point as at t = 0: Q1, quench on, s2 = 0
alter vq dc = $&vddc
alter vs2 dc = 0
save v(tank_p) v(tank_n) l.xb.lcoil#branch v(xf.tail) v(xf.xtail.ds) v(xf.nb) i(vdd)
tran 10p 3825n 0 10p
let vd = v(tank_p) - v(tank_n)
let va = abs(vd)
wrdata osc_tank.dat vd
* amplitude: differential peak of frame 2's f1 sample
meas tran os_amp max va from=2100n to=2900n
let amp_mv = os_amp*1000
echo "amp_mv = $&amp_mv"
* frequency guard: frame 2's samples must oscillate within 2 MHz of 911 and 919 MHz
meas tran os_za when vd=0 rise=1 from=2700n
meas tran os_zb when vd=0 rise=101 from=2700n
meas tran os_zc when vd=0 rise=1 from=3600n
meas tran os_zd when vd=0 rise=101 from=3600n
let os_f1 = 100/(os_zb - os_za)/1e6
let os_f2 = 100/(os_zd - os_zc)/1e6
echo "osc: S1 oscillates at $&os_f1 MHz, S2 at $&os_f2 MHz (frame 2)"
if abs(os_f1 - 911) gt 2 | abs(os_f2 - 919) gt 2
  echo "osc: ERROR a sample oscillates more than 2 MHz from 911 or 919 MHz"
  quit 1
end
* quench decay: frame 2's Q2 (no tone), then frame 1's Q2 (tone); residual with the coil
* current, each less its mean over the quench's last 10 ns (the IA's DC is bias)
let wl = 2*pi*911e6*20e-9
foreach fr 2000 0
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
* bias stillness: largest move of the DAC's drains, then of nb, within 20 ns after each
* phase edge, against the mean over the 4.4 ns before it; means over 2.2 ns (two periods)
* so that the oscillation's ripple does not count
let os_kd = 0
let os_kg = 0
foreach e 100 900 1000 1800 2000 2100 2900 3000 3800
  let os_t0 = $e*1e-9 - 4.4e-9
  let os_t1 = $e*1e-9
  meas tran os_r1 avg v(xf.tail) from=$&os_t0 to=$&os_t1
  meas tran os_r2 avg v(xf.xtail.ds) from=$&os_t0 to=$&os_t1
  meas tran os_r3 avg v(xf.nb) from=$&os_t0 to=$&os_t1
  let os_ed = 0
  let os_eg = 0
  let os_j = 0
  while os_j < 9
    let os_a0 = $e*1e-9 + os_j*2.2e-9
    let os_a1 = os_a0 + 2.2e-9
    meas tran os_m1 avg v(xf.tail) from=$&os_a0 to=$&os_a1
    meas tran os_m2 avg v(xf.xtail.ds) from=$&os_a0 to=$&os_a1
    meas tran os_m3 avg v(xf.nb) from=$&os_a0 to=$&os_a1
    let os_ed = max(os_ed, abs(os_m1 - os_r1))
    let os_ed = max(os_ed, abs(os_m2 - os_r2))
    let os_eg = max(os_eg, abs(os_m3 - os_r3))
    let os_j = os_j + 1
  end
  let os_kd = max(os_kd, os_ed)
  let os_kg = max(os_kg, os_eg)
  let os_ed = os_ed*1000
  let os_eg = os_eg*1000
  echo "osc: edge at $e ns, DAC drains move $&os_ed mV, nb $&os_eg mV"
end
let kick_mv = os_kd*1000
echo "kick_mv = $&kick_mv"
let kick_mv = os_kg*1000
echo "kick_mv = $&kick_mv"
* supply current of the front with ibias, mean over frame 1 (a whole frame)
meas tran os_idd avg i(vdd) from=0 to=2000n
let front_ua = -os_idd*1e6
echo "front_ua = $&front_ua"
.endc
.end
