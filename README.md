# shrsr9: a 900 MHz BFSK super-regenerative receiver macro on SKY130

shrsr9 is a transistor-level receiver macro for the sensor link of an industrial
condition-monitoring chip: binary FSK at 911 and 919 MHz, 500 or 250 kb/s chosen by a pin, on
SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd logic), 1.8 V (1.62 to 1.98 V), -40 to 85 C.
One quenched LC oscillator samples each bit twice, once tuned to f1 and once to f2; a tone
near the tuned frequency starts the oscillation earlier, two detectors turn each sample's
time-to-oscillate into a held voltage, and a latched comparator decides the bit. No amplitude
threshold is used. The coil (20 nH, Q = 20) and the input match sit on the board.

This is the first cut: every block in transistors (schematic, marked wire-load estimates),
the sequencer in SystemVerilog, a bench for every row of the specification. Corners,
mismatch, layout and the real-number model come next; what is not met or not built yet is
listed in signoff/pending.

## Block diagram

```
        board (bench)                       shrsr9 (macro)
 50 ohm -[series C]-+- rf_in --> srr_ia (common gate, rf shunt in quench) --+
 source     [shunt L]                                                       v
                                tank_p ===+=== srr_osc: complementary cross-coupled pairs,
 coil L=20 nH, Q=20 (board) ==            |            quench switch, tail switch
                                tank_n ===+=== srr_bank (7-bit MIM)   srr_tail (6-bit DAC + S2 step)
                                          |
                         +----------------+----------------+
                         v                                 v
                 srr_det (f1): h1               srr_det (f2): h2
                         +------------> srr_cmp <----------+
                                           | cmp_out
 clk, en, rate --------------------> srr_seq (SystemVerilog) --> data, valid
 f1_code, f2_code, tail_code ------> (registered per frame; bank mux, tail code, timing)
 ibias ----------------------------> srr_bias (every bias current and level)
```

## Results

Figures from the whole sign-off run (`make test`, i.e. `signoff run signoff/shrsr9.toml`) of
2026-12-20 on this machine, all on the schematic with marked wire-load estimates (no block is
drawn yet, so the "extracted core" rows are judged on the schematic); its table is
build/signoff/shrsr9/spec/table.md. The verdict is SIGNOFF OPEN: the two rows that fail are on
signoff/pending, with the plan's budgets not met yet and the parts not built yet.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| decode_01_500k: pattern 01 at -60 dBm, 500 kb/s, errors (transistors) | 0 | 0 | 0 | 0 | met |
| decode_01_500k_typical (the project's own acceptance row) | 0 | 0 | | | met |
| decode_bit_250k: one bit 0 at 250 kb/s, errors (transistors) | 0 | 0 | | | met |
| power_250k: average supply power at 250 kb/s, logic included | <= 1.2 mW | 0.493 mW | | | met |
| buildup_tau: tau at 500 kb/s, f1 / f2 sample (osc, tto.tcl) | 70 to 150 ns | 76.9 / 89.2 | 105.6 / 110.3 | 59.6 / 65.6 | missed at ff_hot (pending) |
| held_difference: bit 0 / bit 1 (rx500 diff_mv) | >= 30 mV | 52.1 / 52.3 | 44.0 / 61.3 | 42.4 / 30.5 | met |
| quench_decay: no tone / -60 dBm tone (osc decay_db) | >= 80 dB | 86.7 / 86.4 | 90.7 / 88.1 | 80.9 / 82.1 | met |
| bank_low: lowest frequency of 128 codes | <= 902 MHz | 858.1 | 838.8 | 882.3 | met |
| bank_high: highest frequency | >= 928 MHz | 985.1 | 994.4 | 986.3 | met |
| bank_step: largest step in 902 to 928 MHz | <= 1.5 MHz | 1.03 | 1.29 | 0.81 | met |
| comparator_offset: mean -/+ 3 sigma, 50 mismatch samples | +-10 mV | -6.3 / +5.4 | | | met |
| model_agreement (model) | <= 20 % | | | | not built (pending) |
| sensitivity_250k (stretch, model) | <= -80 dBm | | | | not built |
| energy_500k (stretch) | <= 1.2 nJ/b | 1.05 | | | met |

Other figures of the same run: the trim's codes f1 / f2 / tail were 68 / 59 / 23 at tt,
60 / 53 / 7 at ss_cold and 88 / 77 / 56 at ff_hot (500 kb/s), 67 / 59 / 16 at tt at 250 kb/s;
tau_ac_ns (small-signal, f1 / f2) 97.0 / 94.0, 107.3 / 109.1, 99.3 / 84.0; amp_mv 373.7,
244.8, 360.2; the dTTO of a -60 dBm tone at f1 between the f1 and f2 samples 173, 181,
133 ns; power at 500 kb/s 0.526, 0.333, 0.758 mW (logic 0.020, 0.016, 0.027 mW); energy
1.05 nJ/b at tt; the supply current early in the first data frame's f1 sample is within
0.09 % (tt), 0.24 % (ss_cold), 0.04 % (ff_hot) of the second's (settle_pct: the bias has
settled within the first frame after en rises from the off state).

Run times in that run (eight runs at once on eight cores): osc 727 / 733 / 739 s, bank 22 /
27 / 32 s, rx500 1210 / 1193 / 1221 s (tt / ss_cold / ff_hot), rx250 1619 s (tt), cmp 438 s
wall for 50 samples. The whole run took 27.0 min wall and 123 min of CPU, against the budgets
of 60 min on 8 cores and 150 min of CPU (DR10); rx500 is 1 to 2 % over its 20 min at tt and
ff_hot (pending: rx500_time). The clean-clone CI run (`.ci/run`, 2026-12-20) gave the same
figures and took 1542 s in all: rx500 1057 / 1104 / 1081 s, rx250 1537 s.

## What is pending

signoff/pending holds, one row each: the specification's rows that fail (key
`shrsr9:spec:ROW`, with the best figure), the plan's budgets not met yet, and the parts of the
specification not built yet (keys with no colon: layouts, the model, the sequencer's bench and
flow, the datasheet, the detector-offset mismatch run). `make test` and CI print it. docs/review.md
gives, for each finding of the plan's design review, the run that answers it; docs/failures.md
the design failures met on the way.

## Use

    make demo    # the main job: rx500 at the typical corner; prints the decoded bits and held differences
    make test    # tcltests, then the whole sign-off run (signoff run signoff/shrsr9.toml), then signoff/pending

Also: `make sim BENCH=osc CORNER=tt` (one bench at one corner), `make logic` (the sequencer's
d_cosim model and synthesised netlist), `make seq-tb` (the sequencer's SystemVerilog bench),
`make seq-smoke`, `make seq-power`, `make cases` (remakes tests/cases/).

## Tools the project needs

- `signoff`, the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF
  OPEN means every failing item is on signoff/pending.
- ngspice 45 (with XSPICE d_cosim), Icarus Verilog 13, Yosys (read_slang built in), tclsh 8.6
  with tcllib, GNU make; the sky130A kit under $PDK_ROOT.
- `.ci/run` installs the Debian packages (make, tcl, tcllib, git) and checks the rest.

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
| f1_code0..6, f2_code0..6, tail_code0..5 | in | static trim codes (bit 0 first), set per corner and speed |
| data, valid | out | decided bit; valid is high for one clock when data is new |

f1 = 911 MHz (bit 0), f2 = 919 MHz (bit 1). Input power is the available power of the 50 ohm
source. rate and the codes are registered at each frame start; the first frame after en rises
or rate changes gives no valid. The first frame starts at the third rising clk edge after en.

## Frame (N = 1 at 500 kb/s, N = 2 at 250 kb/s; cycles of 50 ns)

| cycles | phase | quench, rf shunt | tail | bank | detectors | comparator |
|---|---|---|---|---|---|---|
| 0 .. 2N-1 | Q1 | on | off | f1_code | both reset to vrst together | reset |
| 2N .. 18N-1 | S1 | off | tail_code | f1_code | det1 integrates | off |
| 18N .. 20N-1 | Q2 | on | off | f2_code | both hold | off |
| 20N .. 36N-1 | S2 | off | tail_code less the S2 step | f2_code | det2 integrates | off |
| 36N .. 40N-1 | C | on | off | f1_code | both hold | preamp 36N, latch 38N, data and valid 39N |

## Layout of the repository

spice/ (one block a file; srr_front and shrsr9 are the levels), rtl/ (srr_seq and its views),
benches/ (decks, the Tcl drivers, the board include, the trim script trim.ctl), meas/ (tto.tcl,
the time-to-oscillate measurement), signoff/ (configuration, the locked limits, pending),
docs/ (review.md: the design review's findings and what answers each; failures.md),
tests/ (tcltest; cases/ written by tests/gen_cases.tcl).
