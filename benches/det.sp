det: two srr_det in the 500 kb/s frame, driven by an ideal tank envelope
* Characterisation bench of srr_det (the project's own, no locked row).
* Tank stand-in: 915 MHz differential sine around 0.9 V, envelope 300 mV x exp((t - t0 - TTO)/tau)
* limited at 300 mV differential peak, tau = 100 ns, zero in the quenches.
*   S1 (100..900 ns): TTO = 300 ns; S2 (1000..1800 ns): TTO = 460 ns (dTTO = 160 ns).
* Both detectors share the tank as in srr_front: det1 holds while the tank runs in S2.
* Frame: reset 0..100 ns both, det1 integrates 100..900, det2 1000..1800, hold to 2000.
* A third detector (xdp) with h held at 0.5 V by a source measures the discharge current:
* no signal 0..1000 ns (I_q), full 300 mV signal 1000..2000 ns (I_clamp).
* Figures: iq_ua, iclamp_ua, diff_mv (h2 - h1 at 1950 ns, > 0 when det1 oscillated first),
* droop_mv (h1 from 950 to 1950 ns: 1 us of hold with the tank running), supply currents.
* Bias stand-ins: nb = ideal 10 uA into the diode of srr_bias; vrst = ideal 0.7 V behind 300 ohm.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include spice/srr_det.spice

Vdd vdd 0 {vdd}
Vdd_d vddd 0 {vdd}
Vdd_p vddp 0 {vdd}

* nb: srr_bias's reference diode
Iref vdd nb 10u
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* vrst: 0.7 V with 300 ohm of source resistance
Vrst vrst0 0 0.7
Rrst vrst0 vrst 300

* tank stand-in (shared by det1 and det2)
.param fr=915e6 tau=100n tto1=300n tto2=460n apk=0.3
Btp tp 0 V = 0.9 + 0.5*{apk}*sin(2*pi*{fr}*time)*(
+ u(time-100n)*u(900n-time)*min(1, exp((time-100n-{tto1})/{tau}))
+ + u(time-1000n)*u(1800n-time)*min(1, exp((time-1000n-{tto2})/{tau})))
Btn tn 0 V = 1.8 - v(tp)
* probe tank: nothing for 1000 ns, then full amplitude
Bpp pp 0 V = 0.9 + 0.5*{apk}*sin(2*pi*{fr}*time)*u(time-1000n)
Bpn pn 0 V = 1.8 - v(pp)

* frame controls (0 / vdd logic, 100 ps edges)
Vrst_c rst 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
Ven1 en1 0 PWL(0 0 100.1n 0 100.2n {vdd} 900n {vdd} 900.1n 0)
Ven2 en2 0 PWL(0 0 1000n 0 1000.1n {vdd} 1800n {vdd} 1800.1n 0)
Vx2 x2 0 0

xdet1 vddd 0 tp tn en1 rst x2 h1 nb vrst srr_det
xdet2 vddd 0 tp tn en2 rst x2 h2 nb vrst srr_det
Cw_h1 h1 0 20f ; wire-load estimate (as in srr_front)
Cw_h2 h2 0 20f ; wire-load estimate (as in srr_front)

* discharge-current probe
Vhp hp 0 0.5
xdp vddp 0 pp pn vddp 0 x2 hp nb vrst srr_det

.options method=trap reltol=1e-4
.tran 20p 2000n 0 20p

.control
set num_threads=1
save h1 h2 i(vhp) i(vdd_d) i(vrst)
run
meas tran iq avg i(vhp) from=500n to=950n
meas tran icl avg i(vhp) from=1500n to=1950n
meas tran h1e find v(h1) at=1950n
meas tran h2e find v(h2) at=1950n
meas tran h1a find v(h1) at=950n
meas tran idd_hold avg i(vdd_d) from=1850n to=1990n
meas tran idd_int avg i(vdd_d) from=300n to=850n
let iq_ua = -iq*1e6
let iclamp_ua = -icl*1e6
let ratio = icl/iq
let diff_mv = (h2e - h1e)*1000
let droop_mv = (h1e - h1a)*1000
let h1_v = h1e
let h2_v = h2e
let idd_hold_ua = -idd_hold*1e6/2
let idd_int_ua = -idd_int*1e6/2
print iq_ua iclamp_ua ratio diff_mv droop_mv h1_v h2_v idd_hold_ua idd_int_ua
.endc
.end
