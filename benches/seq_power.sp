seq_power: srr_seq's synthesised netlist alone at transistor level, two frames
* The netlist build/logic/srr_seq_syn.spice (make synth) on the kit's sky130_fd_sc_hd
* cells. clk 20 MHz (rising edges at 25 ns + k 50 ns); en rises at 40 ns, so that the
* flip-flops start from their reset (a flip-flop's operating point is not a state);
* the first frame then starts at the third rising edge after it, 175 ns. rate is a parameter
* (0: 500 kb/s, 1: 250 kb/s); codes static (f1 = 83, f2 = 45, tail = 38, chosen so
* that six of seven bank bits move at each bank change); cmp_out starts high, falls in
* the first frame at 10 N cycles and rises in the second at 10 N cycles (once a frame),
* so the second frame decides data = 1. Each output drives 5 fF (one kit buffer input
* and a short wire, as at the top level).
* Prints logic_ua, the average VDD current over the second frame, and checks that the
* first frame gives no valid and the second one valid pulse at 39 N cycles with data = 1.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/logic/srr_seq_syn.spice

.param vdd=1.8
.param rate=0
.param nn={1 + rate}
.param tclk=50n
.param tf={40 * nn * tclk}
.param t1={25n + 3 * tclk}
.param tstop={t1 + 2 * tf + 30n}

Vdd   VDD 0 {vdd}
Vclk  clk 0 pulse(0 {vdd} 25n 100p 100p {tclk / 2 - 100p} {tclk})
Ven   en  0 pwl(0 0 40n 0 40.1n {vdd})
Vrate rate 0 {rate * vdd}
Vcmp  cmp_out 0 pulse({vdd} 0 {t1 + 10 * nn * tclk} 100p 100p {tf - 100p} {2 * tf})
Vhi   hi  0 {vdd}

* f1 = 83 = 1010011b, f2 = 45 = 0101101b, tail = 38 = 100110b (LSB first)
Xseq VDD 0 clk en rate
+ hi hi 0 0 hi 0 hi
+ hi 0 hi hi 0 hi 0
+ 0 hi hi 0 0 hi cmp_out
+ quench tail_en tc0 tc1 tc2 tc3 tc4 tc5 s2 bank0 bank1 bank2 bank3 bank4 bank5 bank6
+ det_rst det1_en det2_en x2 cmp_en cmp_lat data valid srr_seq

* output loads: one kit buffer input and a short wire each
Cl1  quench 0 5f
Cl2  tail_en 0 5f
Cl3  tc0 0 5f
Cl4  tc1 0 5f
Cl5  tc2 0 5f
Cl6  tc3 0 5f
Cl7  tc4 0 5f
Cl8  tc5 0 5f
Cl9  s2 0 5f
Cl10 bank0 0 5f
Cl11 bank1 0 5f
Cl12 bank2 0 5f
Cl13 bank3 0 5f
Cl14 bank4 0 5f
Cl15 bank5 0 5f
Cl16 bank6 0 5f
Cl17 det_rst 0 5f
Cl18 det1_en 0 5f
Cl19 det2_en 0 5f
Cl20 x2 0 5f
Cl21 cmp_en 0 5f
Cl22 cmp_lat 0 5f
Cl23 data 0 5f
Cl24 valid 0 5f

.options klu
.tran 1n {tstop}

.control
set num_threads=1
save clk rate VDD valid data det_rst quench tail_en det1_en s2 det2_en vdd#branch
run
rusage time totiter tranpoints
* t1: the clock edge that starts the first frame (the third after en rises: the fourth)
meas tran t1 when v(clk)=0.9 rise=4
let nn = 1 + floor(mean(v(rate)) / mean(v(VDD)) + 0.5)
* frame boundaries from the design under test (det_rst rises at each frame start)
meas tran f2_start when v(det_rst)=0.9 rise=1
meas tran f3_start when v(det_rst)=0.9 rise=2
meas tran logic_i avg vdd#branch from=$&f2_start to=$&f3_start
let logic_ua = -logic_i * 1e6
let tfr = (f3_start - f2_start) * 1e9
echo "logic_ua = $&logic_ua"
echo "frame_ns = $&tfr"
meas tran valid_f1 max v(valid) from=0 to=$&f2_start
meas tran v_rise when v(valid)=0.9 rise=1
meas tran v_fall when v(valid)=0.9 fall=1
meas tran data_after find v(data) when v(valid)=0.9 fall=1
let v_cyc = (v_rise - f2_start) / 50n
let v_w = (v_fall - v_rise) * 1e9
echo "valid_cycle = $&v_cyc"
echo "valid_width_ns = $&v_w"
echo "valid_frame1_v = $&valid_f1"
echo "data_v = $&data_after"
* clock to output, second frame: S1 starts at edge 4 + 42 N, S2 at 4 + 60 N, valid at
* 4 + 79 N (quench and tail_en move twice a frame, det_rst once)
let k1 = 4 + 42 * nn
let k2 = 4 + 60 * nn
let k3 = 4 + 79 * nn
meas tran c1 when v(clk)=0.9 rise=$&k1
meas tran c2 when v(clk)=0.9 rise=$&k2
meas tran c3 when v(clk)=0.9 rise=$&k3
meas tran o_q   when v(quench)=0.9 fall=3
meas tran o_te  when v(tail_en)=0.9 rise=3
meas tran o_rst when v(det_rst)=0.9 fall=2
meas tran o_d1  when v(det1_en)=0.9 rise=2
meas tran o_s2  when v(s2)=0.9 rise=2
meas tran o_d2  when v(det2_en)=0.9 rise=2
let dq   = (o_q - c1) * 1e12
let dte  = (o_te - c1) * 1e12
let drst = (o_rst - c1) * 1e12
let dd1  = (o_d1 - c1) * 1e12
let ds2  = (o_s2 - c2) * 1e12
let dd2  = (o_d2 - c2) * 1e12
let dv   = (v_rise - c3) * 1e12
echo "clk_to_quench_ps = $&dq"
echo "clk_to_tail_en_ps = $&dte"
echo "clk_to_det_rst_ps = $&drst"
echo "clk_to_det1_en_ps = $&dd1"
echo "clk_to_s2_ps = $&ds2"
echo "clk_to_det2_en_ps = $&dd2"
echo "clk_to_valid_ps = $&dv"
* checks: frame length 40 N cycles from t1, valid at cycle 39 N of the second frame
let err = 0
let err = err + (abs((f2_start - t1) / 50n - 40 * nn) gt 0.05)
let err = err + (abs(tfr / 50 - 40 * nn) gt 0.01)
let err = err + (abs(v_cyc - 39 * nn) gt 0.01) + (abs(v_w - 50) gt 0.5)
let err = err + (valid_f1 gt 0.2) + (data_after lt 0.9 * mean(v(VDD)))
let err = err + (dq gt 1000) + (dte gt 1000) + (drst gt 1000) + (dd1 gt 1000)
let err = err + (ds2 gt 1000) + (dd2 gt 1000) + (dv gt 1000)
let err = err + (dq lt 0) + (dte lt 0) + (drst lt 0) + (dd1 lt 0) + (ds2 lt 0) + (dd2 lt 0)
echo "seq_power_errors = $&err"
.endc
.end
