seq_cosim_smoke: srr_seq's d_cosim view over 2.5 frames at 500 kb/s
* Ideal sources: clk 20 MHz (rising edges at 25 ns + k 50 ns), en high from the start,
* rate = 0, f1_code = 83, f2_code = 45, tail_code = 38, cmp_out high from 3.9 us (the
* second frame's compare phase). The first frame starts at the third rising edge
* (125 ns), the second at 2125 ns. Expected, from the clk edge t0 that starts the
* first frame (outputs follow clk by the bridges' and d_cosim's 0.5 ns): quench falls
* t0 + 100 ns, rises t0 + 900 ns, falls t0 + 1000 ns, rises t0 + 1800 ns; cmp_lat rises
* t0 + 1900 ns; no valid in the first frame; valid t0 + 3950 ns for 50 ns, data = 1.
* Printed times are from t0, except frame1_start_ns (t0 itself, from time 0).
* Runs in the project root (make seq-smoke): the d_cosim model path is relative to
* ngspice's working folder. Run elsewhere, put `cd $ROOT` (an environment variable that
* names the project root; ngspice's cd expands it, an unset one goes to HOME) first in
* the .control block.

.include benches/srr_seq_cosim.spice
.param vdd=1.8

Vclk  clk  0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
Ven   en   0 {vdd}
Vrate rate 0 0
Vcmp  cmp_out 0 pwl(0 0 3900n 0 3900.1n {vdd})
Vhi   hi   0 {vdd}
Vdd   VDD  0 {vdd}

* f1 = 83 = 1010011b, f2 = 45 = 0101101b, tail = 38 = 100110b (LSB first below)
Xseq VDD 0 clk en rate
+ hi hi 0 0 hi 0 hi
+ hi 0 hi hi 0 hi 0
+ 0 hi hi 0 0 hi cmp_out
+ quench tail_en tc0 tc1 tc2 tc3 tc4 tc5 s2 bank0 bank1 bank2 bank3 bank4 bank5 bank6
+ det_rst det1_en det2_en x2 cmp_en cmp_lat data valid srr_seq

* codes read back as numbers (bench only)
Bbank bankv 0 V = (v(bank0) + 2*v(bank1) + 4*v(bank2) + 8*v(bank3) + 16*v(bank4)
+ + 32*v(bank5) + 64*v(bank6)) / {vdd}
Btc   tcv   0 V = (v(tc0) + 2*v(tc1) + 4*v(tc2) + 8*v(tc3) + 16*v(tc4) + 32*v(tc5)) / {vdd}

.control
set num_threads=1
save clk quench tail_en s2 det_rst det1_en det2_en x2 cmp_en cmp_lat data valid bankv tcv
tran 0.1n 5.2u
* t0: the clk edge (0.9 V) that starts the first frame, the third after en
meas tran t0       when v(clk)=0.9 rise=3
meas tran q_fall1  when v(quench)=0.9 fall=1
meas tran q_rise1  when v(quench)=0.9 rise=1 td=150n
meas tran q_fall2  when v(quench)=0.9 fall=2
meas tran q_rise2  when v(quench)=0.9 rise=2 td=150n
meas tran rst_fall when v(det_rst)=0.9 fall=1
meas tran d1_rise  when v(det1_en)=0.9 rise=1
meas tran d1_fall  when v(det1_en)=0.9 fall=1
meas tran d2_rise  when v(det2_en)=0.9 rise=1
meas tran d2_fall  when v(det2_en)=0.9 fall=1
meas tran s2_rise  when v(s2)=0.9 rise=1
meas tran te_rise  when v(tail_en)=0.9 rise=1
meas tran te_min   min v(tail_en) from=150n to=4000n
meas tran ce_rise  when v(cmp_en)=0.9 rise=1
meas tran lat_rise when v(cmp_lat)=0.9 rise=1
meas tran v_rise   when v(valid)=0.9 rise=1
meas tran v_fall   when v(valid)=0.9 fall=1
meas tran data_rise when v(data)=0.9 rise=1
meas tran valid_f1 max v(valid) from=0 to=2100n
meas tran bank_s1  find v(bankv) at=500n
meas tran bank_s2  find v(bankv) at=1500n
meas tran bank_c   find v(bankv) at=2000n
meas tran tc_s1    find v(tcv) at=500n
meas tran x2_max   max v(x2)
let f1ns = t0 * 1e9
let rf  = (rst_fall - t0) * 1e9
let qf1 = (q_fall1 - t0) * 1e9
let qr1 = (q_rise1 - t0) * 1e9
let qf2 = (q_fall2 - t0) * 1e9
let qr2 = (q_rise2 - t0) * 1e9
let lr  = (lat_rise - t0) * 1e9
let vr  = (v_rise - t0) * 1e9
let vw  = (v_fall - v_rise) * 1e9
let dr  = (data_rise - t0) * 1e9
echo "frame1_start_ns = $&f1ns"
echo "det_rst_fall_ns = $&rf"
echo "quench_fall_ns = $&qf1"
echo "quench_rise_ns = $&qr1"
echo "quench_fall2_ns = $&qf2"
echo "quench_rise2_ns = $&qr2"
echo "cmp_lat_rise_ns = $&lr"
echo "valid_rise_ns = $&vr"
echo "valid_width_ns = $&vw"
echo "data_rise_ns = $&dr"
echo "valid_frame1_v = $&valid_f1"
echo "bank_s1 = $&bank_s1"
echo "bank_s2 = $&bank_s2"
echo "bank_c = $&bank_c"
echo "tc_s1 = $&tc_s1"
* pass when every edge is within 0.5 ns of the table plus the 0.5 ns view delay
let err = 0
let err = err + (abs(f1ns - 125) gt 0.5) + (abs(rf - 100.5) gt 0.5)
let err = err + (abs(qf1 - 100.5) gt 0.5) + (abs(qr1 - 900.5) gt 0.5)
let err = err + (abs(qf2 - 1000.5) gt 0.5) + (abs(qr2 - 1800.5) gt 0.5)
let err = err + (abs(lr - 1900.5) gt 0.5)
let err = err + (abs((d1_rise - rst_fall) * 1e9) gt 1) + (abs((d1_fall - q_rise1) * 1e9) gt 1)
let err = err + (abs((d2_rise - q_fall2) * 1e9) gt 1) + (abs((d2_fall - q_rise2) * 1e9) gt 1)
let err = err + (abs((s2_rise - q_rise1) * 1e9) gt 1) + (abs((te_rise - t0) * 1e9 - 0.5) gt 0.5)
let err = err + (abs((ce_rise - q_rise2) * 1e9) gt 1)
let err = err + (abs(vr - 3950.5) gt 0.5) + (abs(vw - 50) gt 0.5) + (abs(dr - 3950.5) gt 0.5)
let err = err + (valid_f1 gt 0.1) + (x2_max gt 0.1) + (te_min lt 1.7)
let err = err + (abs(bank_s1 - 83) gt 0.01) + (abs(bank_s2 - 45) gt 0.01)
let err = err + (abs(bank_c - 83) gt 0.01) + (abs(tc_s1 - 38) gt 0.01)
echo "smoke_errors = $&err"
.endc
.end
