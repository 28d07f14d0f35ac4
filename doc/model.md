# Real-number model

model/srr_model.sv is shrsr9's analog part in real-number SystemVerilog, on srr_seq's ports:
srr_seq drives it in Icarus as it drives the transistors. One module a block: the tank's
envelope, two detectors and the comparator. The equations follow Ayers, "Ultra-Low Power
Receivers for Wireless Sensor Networks", section 5.3.1 (the parallel RLC with -gm and its
driven and natural responses) and section 5.3.2 (the BFSK time-to-oscillate comparison).

- **Tank** (complex envelope in the tone's frame):
  da/dt = (sigma (1 - |a|^2/A_lim^2) - j (w_rf - w0)) a + K (V_src + n).
  sigma = 1/tau(f0) in a sample (kicked transient, plus the trim's AC slope per tail code),
  -decay_db ln10 / 20 / 100 ns in the quench, -1/tau_tank with the tail off. K = |H(f0)| /
  tau_ac from the AC gain source-to-tank, so a tone 8 MHz off starts as much weaker as the
  transistors' tank makes it (reject_db). n: the tank's noise referred to the source, from
  .noise. Each step is integrated exactly with the coefficients of its start, the limit by the
  closed form of the undriven equation; steps of 5 % of the growth, at most 20 ns (1 ns for
  the comparison with the transistors: 0.4 % from 0.5 ns steps at tt).
- **Detectors**: s = clip(1/2 + 0.8 (A^2 - A_on^2)/(A_90^2 - A_10^2)), C_h dh/dt = -I_clamp s
  (C_h doubled with x2). Each detector's A_on is the envelope at its step-equivalent turn-on in
  its own sample of the kicked frame; the width and I_clamp / C_h come from the envelope drive
  of srr_dets fed by srr_bias.
- **Comparator**: out = (h1 - h2 > V_os) at cmp_lat, V_os from benches/cmp.sp at the corner.

Figures come from the model bench (benches/model.tcl, `signoff sim signoff/shrsr9.toml model
--corner C`), all at the corner and none taken from the two tone frames it is compared on:
the trims at 500 and 250 kb/s, AC and .noise at the trimmed samples (KLU off), a PWL run of
srr_front from the operating point (frame 0 the -60 dBm tone at f1, frame 1 at f2, frame 2 no
tone and a kick at each sample), the detectors' envelope drive and the comparator. The
defaults in the model are the tt figures of run model_tt.

## Findings

- The receiver's transient runs (20 ps steps, trapezoidal) put the tank about 1 MHz low: an LC
  alone rings at 909.68 MHz at 20 ps against 910.67 MHz (910.43 at 10 ps, 910.61 at 5 ps),
  and the kicked frame oscillates at 909.63 / 917.17 MHz against the AC resonances 911.02 /
  918.64 MHz at tt. With the AC tuning the model (by hand on an early run's figures) missed
  the transistors' held difference by 17 and 6 %, the envelope's times 20 to 40 ns off; with
  the kicked frame's tuning they agree within 7 ns. held_error_pct uses the transient's
  tuning; the records and sens_dbm use it less the integration's shift (model_phys.par). With
  that tuning the model holds 74.7 / 66.3 mV at tt against 59.5 / 41.5 mV: the 20 ps receiver
  runs (rx500's held_difference too) understate the held difference of the circuit.
- The detectors turn on at about 85 % of the tank's limit (345 mV of 407 mV at tt), where the
  envelope grows slowly: a few mV of turn-on move the held difference by several mV. In the
  tone frames det2 turns on 6 to 9 mV lower than in the kicked frame (15 mV at ff_hot), which
  the model leaves out; that is most of bit 1's error at tt and its failure at ff_hot.
- The stand-in bias of the det bench (10 uA into a diode) gives 25 % less I_clamp than
  srr_bias's nbc: 0.345 against 0.430 mV/ns in the receiver at tt. The model bench feeds
  srr_dets from srr_bias.

## Results

Model bench of 60f7664, one corner at a time (`signoff sim signoff/shrsr9.toml model --corner C
--out build/runs/model_C`, 2026-12-21, about 21 to 22 minutes a corner on a loaded machine, the
transistor run 14 to 16 of them):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| held_error_pct bit 0 / bit 1 (model_agreement, <= 20 %) | 1.80 / 16.66 | 0.74 / 3.63 | 5.68 / 143.51 |
| transistors' held difference, mV | 60.61 / 49.84 | 45.27 / 57.71 | 91.94 / 47.11 |
| model's held difference, mV | 59.52 / 41.53 | 44.93 / 55.62 | 97.17 / -20.50 |
| limit amp_mv f1 / f2 (kicked frame) | 407.2 / 393.3 | 311.2 / 307.1 | 419.0 / 396.1 |
| det1_on_mv / det2_on_mv (kicked frame) | 347.2 / 342.4 | 263.5 / 262.5 | 399.9 / 387.6 |
| record errors, 10,000 bits at 500 / 250 kb/s, -60 dBm | 0 / 0 | 0 / 0 | 0 / 0 |
| sens_dbm at 250 kb/s (an estimate; stretch <= -80) | -84.4 | -84.3 | -77.3 |

At ff_hot det2 turns on at 98 % of the f2 sample's limit, where the envelope creeps: in the
f2 tone frame the transistors' det2 turns on at 373 mV, 15 mV below its kicked-frame value,
and the model's 388 mV comes 150 ns later, so bit 1 fails. A d-node charge model calibrated
with a slow amplitude ramp (det deck by hand at ff_hot and tt) moved bit 1 at ff_hot to 27.8
mV but gave no consistent calibration at tt; it is not in the model.

The fault tests/faults/dets_spare_on.patch (both spare hold caps on at 500 kb/s), applied by
hand to a copy of the working tree just before 7ca04b6 (the drive still taken at 911 and 919 MHz,
not at the resonances) and run at tt: the transistors' held difference
30.43 / 25.02 mV, the model's 7.39 / 57.61 mV, held_error_pct 75.71 / 130.26: model_agreement
fails at tt.

make model-ber and make model-records from run model_tt's model_phys.par (build/model/, 10,000
bits a point, 50,000-bit records at -60 dBm, noise seed 3; 2026-12-21): errors 0 of 50,000 at
500 kb/s and 0 of 50,000 at 250 kb/s. Bit error rate (build/model/ber.dat; a 1e-3 rate near -79.4
dBm at 500 kb/s and -85.1 dBm at 250 kb/s by the log-linear line between the neighbouring
points):

| pin_dbm | 500 kb/s | 250 kb/s |
|---|---|---|
| -72 | 0 / 10,000 | |
| -74 | 0 | |
| -76 | 0 | 0 |
| -78 | 2.0e-4 | 0 |
| -80 | 1.9e-3 | 0 |
| -82 | 8.5e-3 | 0 |
| -84 | 2.72e-2 | 3.0e-4 |
| -86 | 7.43e-2 | 2.6e-3 |
| -88 | | 1.71e-2 |
| -90 | | 6.33e-2 |
