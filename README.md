# shrsr9: a 900 MHz BFSK super-regenerative receiver macro on SKY130

shrsr9 is a transistor-level receiver macro for the sensor link of an industrial
condition-monitoring chip: binary FSK at 911 and 919 MHz, 500 or 250 kb/s chosen by a pin, on
SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd logic), 1.8 V (1.62 to 1.98 V), -40 to 85 C.
One quenched LC oscillator samples each bit twice, once tuned to f1 and once to f2; a tone
near the tuned frequency starts the oscillation earlier, two detectors turn each sample's
time-to-oscillate into a held voltage, and a latched comparator decides the bit. No amplitude
threshold is used. The coil (20 nH, Q = 20) and the input match sit on the board.

## How it works

The tail current flows through the whole frame and the quench switch alone holds the tank,
so the tail DAC's drains and its reference node nb never step at a frame edge. nb is the
DAC's own reference, a PTAT core less a share proportional to the supply, because the pairs'
need follows the coil, temperature and supply rather than the MOS corner; every other block
takes a copy of ibias (nbc). The DAC is 48 base fingers, 6 more at 500 kb/s only, and 63
binary fingers on nb, each pair of fingers carrying a 5.2 % slice that s2 steers between
the tail and a dummy held at the tail node from the Q2 start: the S2 step is the same
fraction of the tail at every code, and balances the coil's lower loss at f2.
Each detector is an LVT pair AC-coupled across the tank; once the envelope passes a dead zone
of about 6 I_q it steers a static-gate clamp current of about 1 uA out of its hold cap, so the
held difference is I_clamp dTTO / C_h with no mirror in the signal path. srr_osc, srr_bank
and the two detectors with their shared bias (srr_dets) are drawn in Magic; the receiver's
benches run on their extractions.

```
        board (bench)                       shrsr9 (macro)
 50 ohm -[series C]-+- rf_in --> srr_ia (common gate, rf shunt in quench) --+
 source     [shunt L]                                                       v
                                tank_p ===+=== srr_osc: complementary cross-coupled pairs,
 coil L=20 nH, Q=20 (board) ==            |            quench switch, tail switch
                                tank_n ===+=== srr_bank (7-bit MIM)   srr_tail (6-bit DAC, S2 slices)
                                          |
                         +-------- srr_dets (det1: h1, det2: h2, shared bias) --------+
                                           +----------> srr_cmp <---------------------+
                                                           | cmp_out
 clk, en, rate --------------------> srr_seq (SystemVerilog) --> data, valid
 f1_code, f2_code, tail_code ------> (registered per frame on a gated clock; bank mux, S2, timing)
 ibias ----------------------------> srr_bias (nb for the DAC, nbc and every other bias)
```

## Results

Runs behind the figures: the *CI run* (`.ci/run` on a clean clone of 92e210c with ../shared
beside it, an empty HOME, eight cores, 2026-12-21: SIGNOFF PASS for srr_osc, srr_bank and
srr_det; for shrsr9 every spec item passed but model_agreement, which is pending, and the
faults check failed 1 of 3 (dets_spare_on: model_agreement fails without the fault too, so
signoff can't judge it), which was not on signoff/pending then: SIGNOFF FAIL, exit 1; the
row shrsr9:faults:dets_spare_on was added to signoff/pending after it, without a new CI run), *own runs* of the same circuits
(`signoff sim`, named in each row) and each drawn cell's own `signoff run`. The datasheet
(doc/datasheet.md) gives the figures with their minimum and maximum; doc/design_review.rst
names the run of every figure; signoff/pending lists what is not met.

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| tau_ns f1 / f2 (buildup_tau) | 70 to 150 ns | 101.5 / 102.1 | 102.8 / 101.3 | 101.3 / 106.1 | CI run |
| tau_err_pct f1 / f2 (tau_agreement) | +-10 % | 3.63 / 4.74 | 3.11 / 3.55 | 3.51 / 4.42 | CI run |
| tau_ratio f2 / f1, transient (tau_balance) | 0.9 to 1.1 | 1.007 | 0.985 | 1.048 | CI run |
| trim's AC ratio at 500 kb/s | | 0.996 | 0.981 | 1.039 | CI run (bank's trim) |
| tau_ratio at 250 kb/s (tau_balance_250k) | 0.9 to 1.1 | 0.991 | | | CI run (rx250's trim) |
| tail code (of 63), 500 kb/s | >= 6 spare | 28 | 37 | 25 | CI run |
| tto_ns f1 / f2 sample, tone at f1 (dtto) | | 239.9 / 373.1 (133.2) | 220.5 / 346.1 (125.6) | 237.4 / 400.4 (163.0) | CI run |
| amp_mv (amplitude) | >= 250 mV | 401.8 | 305.5 | 415.6 | CI run |
| decay_db no tone / tone (quench_decay) | >= 80 dB | 150.9 / 108.8 | 136.4 / 96.2 | 143.5 / 111.0 | CI run |
| kick_mv drains / nb (R1: 5 / 0.5 mV) | | 55.7 / 1.98 | 21.9 / 0.78 | 74.7 / 0.94 | CI run (pending bias_kick) |
| front_ua (front with ibias, no logic) | | 352.5 | 250.4 | 474.1 | CI run |
| dac_headroom_mv | >= 50 mV | 156.0 | 143.1 | 133.9 | CI run |
| bank fmin / fmax / step (bank rows) | <= 902 / >= 928 / <= 1.5 MHz | 844.5 / 944.7 / 1.08 | 823.6 / 945.5 / 1.47 | 869.1 / 951.4 / 0.75 | CI run |
| det offset_mv, mean -/+ 3 sigma, 50 samples (det_offset) | +-5 mV | -3.94 / +3.77 | | -4.04 / +4.36 | CI run (schematic detectors, det bench) |
| comparator offset_mv, mean -/+ 3 sigma, 50 samples | +-10 mV | -6.28 / +5.35 | | | CI run (schematic) |
| det gain_err_pct (det_gain) | +-3 % | -0.93 | -1.44 | -1.25 | CI run (det bench) |
| rx500 errors (decode_01_500k) | 0 | 0 | 0 | 0 | CI run |
| rx500 diff_mv bit 0 / bit 1 (held_difference) | >= 30 mV | 53.4 / 46.2 | 32.3 / 52.8 | 79.6 / 43.9 | CI run |
| rx500 at -40 C, 1.98 V: errors, diff_mv (decode_cold, held_difference_cold at tt) | 0, >= 30 mV | 0, 76.3 / 55.3 | 0, 31.5 / 65.2 | 0, 92.1 / 28.9 (pending) | tt: CI run; ss, ff: own runs of db57368 (signoff/crossings.toml) |
| rx500 hold_margin_mv (hold_floor) | >= 250 mV | 444.5 | 508.1 | 406.6 | CI run |
| rx500 settle_pct (start-up, first valid frame) | | -0.107 | -0.130 | -0.062 | CI run |
| rx500 power_mw, energy_nj | <= 1.2 nJ/b (stretch) | 0.655, 1.311 | 0.421, 0.843 | 0.965, 1.930 | CI run |
| bank_q (srr_bank alone, RC) | >= 100 | 165.5 | 148.8 | 180.8 | signoff run of srr_bank.toml |
| quenched tank (srr_osc alone, RC) | <= 150 ohm | 57.1 | 126.7 | 39.7 | signoff run of srr_osc.toml |

rx250 at tt (CI run): trim tau_ratio 0.991 (tau_balance_250k), tail code 28, the 1 held
27.8 mV, errors 0 (decode_bit_250k; frame 0's 0 held +68.4 mV in the own run of 4d2c526),
power 0.623 mW (power_250k). The same receiver figures came out of the CI attempt on db57368,
whose osc bench timed out at 60 minutes under the load of other runs on the machine.

Input power (make sweep, rx500 at tt, no mismatch; doc/sweep.md): errors 0 from -90 to -30 dBm,
1 error at -25 and -20 dBm; held difference >= 30 mV for both bits from -80 to -40 dBm. The
strongest point that decodes with both bits clear of the offsets is -40 dBm (46.4 / 56.6 mV).
At -30 dBm bit 0 holds 3.2 mV, inside the comparator's offset of -6.28 to +5.35 mV at 3 sigma,
so a die decodes there only if its offset is small. The benches have no thermal noise: the
sensitivity is the model's estimate (doc/model.md).

Tail trims at the three corners and the seven crossings run (bank, own runs of bff9736): codes
18 / 30 / 8 at tt / ss / ff with -40 C and 1.98 V, 33 at ff, 85 C, 1.62 V, 22 at tt, -40 C,
1.62 V, 14 at ss with res and cap low, 50 at ff with res and cap high, so codes 8 to 50 in all;
at 250 kb/s 28 at tt, 10 and 49 at the two extremes. With the kit's temperature coefficient of
xhigh_po applied by hand (ngspice leaves it out): 54 at ss_cold, 45 at ss, -40 C, 1.98 V, 15 at
ff_hot, 36 at ff with res and cap high. ss and tt at 85 C, 1.62 V, where the tail needed is
highest, were not among the crossings run. At ss, 85 C, 1.62 V the C-only oscillator trims only
at the last code, 63, with none spare, and on the RC oscillator no code trims (review runs at
that crossing, not repeated in the project; pending tail_range and osc_rc).

make mismatch (rx500 at tt, 5 fixed seeds) on 35f162c (the circuits of db57368), 2026-12-21:
errors 0 in every sample; held differences bit 0 / bit 1 73.2 / 49.0, 51.9 / 66.8, 35.0 /
39.5, 48.8 / 49.5 and 35.1 / 43.9 mV (samples 1 to 5). On 72e210d, before the last bias and
DAC changes, sample 2 held 24.6 / 29.2 mV. The target also starts rx500 without mismatch at tt and at
-40 C, 1.98 V; those two repeat the CI's runs and were stopped by hand, so that make mismatch
exited 1 with them not measured; the rows of the five samples, decode_mismatch and
held_difference_mismatch, are met.

Drawn cells (CELL.area_um2 of each cell's own signoff run, 2026-12-21): srr_osc 1,549 um^2,
srr_bank 19,777 um^2, srr_dets 22,064 um^2. drc, lvs and pex pass on all three.

Run times in the CI run (eight cores): the whole .ci/run 6166 s, of which the shrsr9
spec checks 3740 s and its faults 2127 s; rx500 1917 / 1956 / 2017 s at tt / ss_cold /
ff_hot and 1639 s at tt, -40 C, 1.98 V; rx250 2449 s; model 1383 / 1310 / 1197 s; seq 2 s;
flow 2.4 minutes; osc 21 / 23 / 22 minutes. Over the plan's 20 minutes a corner for rx500
and 45 minutes and 150 CPU-minutes for the whole run: pending rx500_time. Under the load of
other runs (about 13 on eight cores) rx500 took 4086 to 4181 s a corner and rx250 4751 s, and
the osc bench passed its 60 minutes (CI attempt on db57368): the CI run needs the machine
alone.

Sequencer (own runs on branch seq, 2026-12-21, `signoff sim signoff/shrsr9.toml seq|flow`):
the seq bench, srr_seq around the real-number model in Icarus (227 frames, 181 random bits
decided at 500 and 250 kb/s, en and rate toggled at 40 random points, every output checked
each cycle, no unknown output once en has been low), failures 0 of 168,524 checks; with the
planted fault valid_early 5,748. The kit's stock OpenROAD flow (sky130hd, 2 threads,
2.3 min) routes srr_seq with 0 DRC violations; OpenSTA on the routed database with a 5 %
derate: setup slack 8.439 / 9.341 ns and hold slack 0.642 / 0.163 ns at ss_100C_1v60 /
ff_n40C_1v95 (the worst setup path is en's 10 ns bound to the resets). The flow's own `make
lvs` fails as installed (KLayout: pin count mismatch in the concatenated CDL) and is not run.

Model (model bench of 60f7664, `signoff sim signoff/shrsr9.toml model --corner C`, one
corner at a time, 2026-12-21; doc/model.md): held_error_pct bit 0 / bit 1 1.80 / 16.66 % at
tt, 0.74 / 3.63 % at ss_cold, 5.68 / 143.5 % at ff_hot (model_agreement pending at ff_hot);
sens_dbm -84.4 / -84.3 / -77.3 dBm, an estimate with the noise of the tank's .noise density;
10,000-bit records at both rates without error at each corner. make model-ber (run model_tt):
BER 1e-3 near -79.4 dBm at 500 kb/s and -85.1 dBm at 250 kb/s. The model bench found that the
receiver's 20 ps transients put the tank about 1 MHz low (an LC alone rings at 909.68 MHz at
20 ps against 910.67 MHz): the held differences of rx500 are those of the integration, and the
model with the circuit's tuning holds more (74.7 / 66.3 against 59.5 / 41.5 mV at tt).

## Pins (subcircuit `shrsr9`)

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) |
| rf_in | in | RF from the board's match (series C, shunt L to VSS: the DC path) |
| tank_p, tank_n | inout | coil pins; the coil is outside the drawn core |
| ibias | in | bias reference: 10 uA into a diode-connected NMOS |
| clk | in | 20 MHz (50 ns): every interval of the frame is whole cycles |
| en | in | 1 runs; 0 resets srr_seq at once and turns every bias off |
| rate | in | 0: 500 kb/s, 1: 250 kb/s |
| f1_code0..6, f2_code0..6, tail_code0..5 | in | static trim codes (bit 0 first), set per corner and speed; found again when the supply or temperature moves |
| data, valid | out | decided bit; valid is high for one clock when data is new |

f1 = 911 MHz (bit 0), f2 = 919 MHz (bit 1). Input power is the available power of the 50 ohm
source. rate and the codes are registered at each frame start; the first frame after en rises
or rate changes gives no valid. The first frame starts at the third rising clk edge after en.

## Frame (N = 1 at 500 kb/s, N = 2 at 250 kb/s; cycles of 50 ns)

| cycles | phase | quench, rf shunt | tail | bank | detectors | comparator |
|---|---|---|---|---|---|---|
| 0 .. 2N-1 | Q1 | on | tail_code (flows on) | f1_code | both reset to vrst together | reset |
| 2N .. 18N-1 | S1 | off | tail_code | f1_code | det1 integrates | off |
| 18N .. 20N-1 | Q2 | on | S2 slices steered off | f2_code | both hold | off |
| 20N .. 36N-1 | S2 | off | tail_code less the S2 step | f2_code | det2 integrates | off |
| 36N .. 40N-1 | C | on | slices steered back | f1_code | both hold | preamp 36N, latch 38N, data and valid 39N |

## Use

    make demo        # the main job: rx500 at the typical corner; prints the decoded bits and held differences
    make test        # tcltests, the drawn cells' own sign-off, the whole sign-off run, signoff/pending
    make sim BENCH=osc CORNER=tt   # one bench at one corner
    make layout      # the drawn cells into build/layout/ (Magic); make layout-png redraws doc/*.png
    make extract     # the bank's reduced extraction for the receiver's benches
    make crossings   # outside CI: short benches at the crossings of the specified ranges, tank metal
    make mismatch    # outside CI: rx500 at tt with 5 fixed mismatch seeds
    make -j3 sweep   # outside CI: rx500 at tt from -90 to -20 dBm (table: doc/sweep.md)
    make plot-runs   # outside CI: the bank and tau benches at tt behind the curves
    make plots       # the curves in doc/*.png (gnuplot-nox) from those runs and the model's BER
    make model-run   # outside CI: the model bench at tt (build/runs/model_tt), doc/model.md
    make -j2 model-ber model-records   # outside CI: the model's BER curve and 50,000-bit records

Also `make logic` (the sequencer's d_cosim model and synthesised netlist), `make seq-gl` (the
seq bench on the synthesised netlist), `make seq-smoke`, `make seq-power`, `make cases` (remakes tests/cases/), `make seq` (the seq
bench into build/seq) and `make flow` (the stock OpenROAD flow of srr_seq into build/flow).

## Tools the project needs

- `signoff`, the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF
  OPEN means every failing item is on signoff/pending.
- ngspice 45 (with XSPICE d_cosim), Icarus Verilog, Yosys (read_slang built in), Magic,
  Netgen, KLayout, tclsh 8.6 with tcllib, GNU make; the sky130A kit under $PDK_ROOT;
  OpenROAD and its flow scripts (ORFS) under $FLOW_HOME for `make flow`; for make plots,
  Debian's gnuplot-nox.
- `.ci/run` installs the Debian packages (make, tcl, tcllib, git) and checks the rest.

## Layout of the repository

spice/ (one block a file; srr_front, srr_dets and shrsr9 are levels), rtl/ (srr_seq and its
views), flow/ (srr_seq's stock OpenROAD flow: config, SDC, flow.tcl), model/ (the
real-number model), benches/ (decks, the Tcl drivers, the board include, the trim script
trim.ctl), meas/ (tto.tcl, sweep.tcl), plots/ (the curves' gnuplot scripts and their driver),
layout/ (Magic Tcl of each drawn cell; reduce_ext.tcl and the bank's back-annotation),
signoff/ (configurations, the locked limits, pending), doc/ (the datasheet, the design review
table design_review.rst, failures.md, sweep.md, the cell notes, pictures and curves), tests/
(tcltest; cases/ written here, faults/ the planted faults).
