det: offset and gain of the two detectors, their clamp and quiescent currents, droop and hold range
* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/srr_det.spice

* OPTIONS
.options method=trap reltol=1e-3

* PARAMETERS
.param vdd=1.8
* corner from the supply (1.62 V ss_cold, 1.98 V ff_hot, else tt): tank amplitude and common
* mode, TTO of the f1 sample at -60 dBm, vrst of srr_bias
.param amp = {vdd < 1.71 ? 0.25 : (vdd > 1.89 ? 0.36 : 0.375)}
.param cm = {vdd < 1.71 ? 0.95 : (vdd > 1.89 ? 1.6 : 1.3)}
.param tto = {vdd < 1.71 ? 220n : (vdd > 1.89 ? 160n : 200n)}
.param vr = {vdd < 1.71 ? 0.72 : (vdd > 1.89 ? 0.64 : 0.68)}
.param tau = 100n
.param fr = 915e6
.param dtto = 175n

* FORCE
Vdd vdd 0 {vdd}
Vdd_d vddd 0 {vdd}
Vdd_p vddp 0 {vdd}
Iref vdd nb 10u
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
Vrst1 vr1 0 {vr}
Rrst1 vr1 vrst1 300
Vrst2 vr2 0 {vr}
Rrst2 vr2 vrst2 300
Vrstp vrstp 0 {vr}
Irm 0 rm 1u
Xrm rm 0 0 sky130_fd_pr__res_high_po w=0.35 l=32

* tank stand-in, the 500 kb/s frame three times: frame 1 envelopes with equal TTO (reaching
* half their limit at tto); frames 2 and 3 steps dtto apart, det1 first, then det2 first
Btp tp 0 V = {cm} + 0.5*{amp}*sin(2*pi*{fr}*time)*(
+ u(time-100n)*u(900n-time)*min(1, 0.5*exp((time-100n-{tto})/{tau}))
+ + u(time-1000n)*u(1800n-time)*min(1, 0.5*exp((time-1000n-{tto})/{tau}))
+ + u(time-2100n-{tto})*u(2900n-time) + u(time-3000n-{tto}-{dtto})*u(3800n-time)
+ + u(time-4100n-{tto}-{dtto})*u(4900n-time) + u(time-5000n-{tto})*u(5800n-time))
Btn tn 0 V = 2*{cm} - v(tp)
* probe tank: quiet to 1 us, then full amplitude
Bpp pp 0 V = {cm} + 0.5*{amp}*sin(2*pi*{fr}*time)*u(time-1000n)
Bpn pn 0 V = 2*{cm} - v(pp)

* frame controls, 100 ps edges
Vrst_c rst 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 2000n 0 2000.1n {vdd} 2100n {vdd} 2100.1n 0
+ 4000n 0 4000.1n {vdd} 4100n {vdd} 4100.1n 0)
Ven1 en1 0 PWL(0 0 100n 0 100.1n {vdd} 900n {vdd} 900.1n 0 2100n 0 2100.1n {vdd} 2900n {vdd}
+ 2900.1n 0 4100n 0 4100.1n {vdd} 4900n {vdd} 4900.1n 0)
Ven2 en2 0 PWL(0 0 1000n 0 1000.1n {vdd} 1800n {vdd} 1800.1n 0 3000n 0 3000.1n {vdd}
+ 3800n {vdd} 3800.1n 0 5000n 0 5000.1n {vdd} 5800n {vdd} 5800.1n 0)
Vx2 x2 0 0

* DUT
Xdb vddd 0 nb vg vcl vdz vsr srr_det_bias
Xdet1 vddd 0 tp tn en1 rst x2 h1 vrst1 vg vcl vdz vsr srr_det
Xdet2 vddd 0 tp tn en2 rst x2 h2 vrst2 vg vcl vdz vsr srr_det
Cw_h1 h1 0 20f ; wire-load estimate (as in srr_front)
Cw_h2 h2 0 20f ; wire-load estimate (as in srr_front)
* clamp-current probe: a third detector on its own bias (its start kicks no shared node),
* h held at 0.45 V
Vhp hp 0 0.45
Xdbp vddp 0 nb vgp vclp vdzp vsrp srr_det_bias
Xdp vddp 0 pp pn vddp 0 x2 hp vrstp vgp vclp vdzp vsrp srr_det

* PROBE
* max step 200 ps, 5.5 points a period (100 ps: offset_mv within 0.02 mV, gain_err_pct 0.002)
.csparam mm = {MC_MM_SWITCH}

* CONTROL
.control
set num_threads=1
* a mismatch sample needs frame 1 alone (det_offset); the nominal run adds the gain frames
if mm gt 0
  save h1 h2
  tran 200p 2000n 0 200p
else
  save h1 h2 i(vhp) i(vrst1) i(vrst2) i(vdd_d) rm xdp.s1 xdp.s2 xdp.r1 xdp.r2
  tran 200p 6000n 0 200p
end
meas tran h1a find v(h1) at=950n
meas tran h1e find v(h1) at=1950n
meas tran h2e find v(h2) at=1950n
meas tran h1min min v(h1)
meas tran h2min min v(h2)
let offset_mv = (h1e - h2e)*1000
let droop_mv = (h1e - h1a)*1000
let hold_margin_mv = 1000*min(h1min, h2min)
if mm gt 0
  print offset_mv droop_mv hold_margin_mv
else
  meas tran icl avg i(vhp) from=1500n to=1950n
  meas tran idz avg i(vhp) from=500n to=950n
  meas tran vs1 avg v(xdp.s1) from=500n to=950n
  meas tran vs2 avg v(xdp.s2) from=500n to=950n
  meas tran vr1 avg v(xdp.r1) from=500n to=950n
  meas tran vr2 avg v(xdp.r2) from=500n to=950n
  meas tran rmv find v(rm) at=50n
  meas tran idd avg i(vdd_d) from=1850n to=1990n
  meas tran h2f2 find v(h2) at=3950n
  meas tran h1f2 find v(h1) at=3950n
  meas tran h1f3 find v(h1) at=5950n
  meas tran h2f3 find v(h2) at=5950n
  meas tran h1b find v(h1) at=1999n
  meas tran h2b find v(h2) at=1999n
  meas tran h1r find v(h1) at=2099n
  meas tran h2r find v(h2) at=2099n
  meas tran q1 integ i(vrst1) from=2000n to=2100n
  meas tran q2 integ i(vrst2) from=2000n to=2100n
  meas tran h1min6 min v(h1)
  meas tran h2min6 min v(h2)
* C_h from the reset charge, I_clamp from the probe, the difference with its offset removed
  let ch1 = -q1/(h1r - h1b)
  let ch2 = -q2/(h2r - h2b)
  let ch = (ch1 + ch2)/2
  let iclamp = -icl
  let iq = (vs1 - vr1 + vs2 - vr2)/(rmv/1u)
  let dh = ((h2f2 - h1f2) - (h2f3 - h1f3))/2
  let dh_ideal = iclamp*175e-9/ch
  let gain_err_pct = 100*(dh/dh_ideal - 1)
  let hold_margin_mv = 1000*min(h1min6, h2min6)
  let iq_ua = iq*1e6
  let iclamp_ua = iclamp*1e6
  let ratio = iclamp/iq
  let idz_leak_na = -idz*1e9
  let idd_ua = -idd*1e6/2
  let ch_pf = ch*1e12
  let dh_mv = dh*1000
  let full_mv = iclamp*800e-9/ch*1000
  print offset_mv gain_err_pct iq_ua iclamp_ua droop_mv hold_margin_mv
  print ch_pf dh_mv ratio full_mv idz_leak_na idd_ua
end
.endc
.end
