det_cell: discharge rate of h1 and h2 in srr_dets with the tank oscillating, and their skew
* Both detectors see one full-amplitude tank and start together, so their difference is the
* drawn cell's own gain skew (wiring and placement, no mismatch draw). Prints: rate1_mv_us and
* rate2_mv_us (h's fall, I_clamp / C_h, between 300 and 700 ns), skew_pct (|rate1 - rate2| over
* their mean, in %), h_end_mv (h1 at 700 ns).

* INCLUDE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/srr_dets.spice

* OPTIONS
.options method=trap reltol=1e-3

* PARAMETERS
.param vdd=1.8
* corner from the supply (1.62 V ss_cold, 1.98 V ff_hot, else tt): tank amplitude and
* common mode, vrst of srr_bias
.param amp = {vdd < 1.71 ? 0.25 : (vdd > 1.89 ? 0.36 : 0.375)}
.param cm = {vdd < 1.71 ? 0.95 : (vdd > 1.89 ? 1.6 : 1.3)}
.param vr = {vdd < 1.71 ? 0.72 : (vdd > 1.89 ? 0.64 : 0.68)}
.param fr = 915e6

* FORCE
Vdd VDD 0 {vdd}
Iref VDD nb 10u
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; srr_bias's diode
Vrst vr 0 {vr}
Rrst vr vrst 300 ; srr_bias's output
* tank stand-in at full amplitude throughout
Btp tank_p 0 V = {cm} + 0.5*{amp}*sin(2*pi*{fr}*time)
Btn tank_n 0 V = 2*{cm} - v(tank_p)
* reset to 100 ns, then both detectors integrate; 100 ps edges
Vrst_c det_rst 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
Ven det_en 0 PWL(0 0 100n 0 100.1n {vdd})
Vx2 x2 0 0

* DUT
Xdut VDD 0 tank_p tank_n det_en det_en det_rst x2 h1 h2 vrst nb srr_dets

* PROBE
.save v(h1) v(h2)

* CONTROL
.control
set num_threads=1
tran 200p 720n 0 200p
meas tran h1a find v(h1) at=300n
meas tran h1b find v(h1) at=700n
meas tran h2a find v(h2) at=300n
meas tran h2b find v(h2) at=700n
let rate1_mv_us = (h1a - h1b)/0.4e-6*1e-3
let rate2_mv_us = (h2a - h2b)/0.4e-6*1e-3
let skew_pct = 200*abs(rate1_mv_us - rate2_mv_us)/(rate1_mv_us + rate2_mv_us)
let h_end_mv = h1b*1000
print rate1_mv_us rate2_mv_us skew_pct h_end_mv
.endc
.end
