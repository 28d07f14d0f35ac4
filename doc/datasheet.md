# shrsr9 datasheet

shrsr9 is a 900 MHz binary-FSK super-regenerative receiver macro on SKY130: tones at
f1 = 911 MHz (bit 0) and f2 = 919 MHz (bit 1), 500 or 250 kb/s chosen by the rate pin,
about 0.65 mW at 500 kb/s, 1.8 V (1.62 to 1.98 V), -40 to 85 C. One quenched LC oscillator
samples each bit twice, once tuned to f1 and once to f2; the sample whose tank starts
earlier wins. Two detectors turn each sample's time-to-oscillate (TTO) into a held voltage
and a latched comparator decides the bit: there is no amplitude threshold. The oscillator
is held within a few percent of critical gain (build-up time constant near 100 ns) by a
6-bit tail code, which is what resolves the 8 MHz spacing with a coil whose bandwidth is
45 MHz (Ayers, "Ultra-Low Power Receivers for Wireless Sensor Networks", section 3.4).

Sources of each figure: **X** the extracted core (srr_osc, srr_bank and srr_dets drawn and
extracted, the rest on the schematic), **S** the schematic, **M** the real-number model
(model/srr_model.sv, an estimate). Runs are named in the run column; the README's Results
give the same runs.

## Application circuit

```
                 1.16 pF                      +------------------ shrsr9 ------------------+
 50 ohm source --||------+---- rf_in ---------| srr_ia (common gate)                        |
                         |                    |                                             |
                       29 nH                  |  tank_p ---+                                |
                         |          +---------|------------+ srr_osc, srr_bank, srr_tail   |
                        VSS       20 nH,      |  tank_n ---+ srr_dets, srr_cmp, srr_bias    |
                                  Q = 20      |                                             |
                                  +-----------|  ibias <- 10 uA                             |
                                              |  clk 20 MHz, en, rate, codes -> srr_seq     |
                                              |                       data, valid ->        |
                                              +---------------------------------------------+
```

- Coil: 20 nH differential between tank_p and tank_n, Q = 20 at 915 MHz (5.75 ohm in
  series in the benches). It is the tank's whole loss; each 1 ohm of board or package
  resistance in series costs about 25 tail codes; with 0.5 ohm at each tank node no tail code
  trims at tt (signoff/pending, tail_range).
- Match: an L section from 50 ohm up to the IA's input of about 500 ohm: 1.16 pF in series
  from the source, 29 nH shunt at rf_in, which is also the IA's DC path to VSS.
- Bias: 10 uA into ibias (a diode-connected NMOS inside); en low sinks it.
- Codes: f1_code and f2_code (7 bits) and tail_code (6 bits) are static, set per corner and
  rate. A trim holds only near the supply and temperature at which it was found, and the
  codes must be found again when either moves. The benches find them on the netlist judged
  (benches/trim.ctl: the bank's AC resonance for f1 and f2, then the tail code whose
  small-signal tau is nearest 100 ns); an on-chip search against a pilot tone is later work.

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) |
| rf_in | in | RF from the match |
| tank_p, tank_n | inout | coil pins |
| ibias | in | 10 uA bias reference |
| clk | in | 20 MHz; every interval of the frame is whole cycles |
| en | in | 1 runs; 0 resets the sequencer at once and turns every bias off |
| rate | in | 0: 500 kb/s, 1: 250 kb/s |
| f1_code0..6, f2_code0..6, tail_code0..5 | in | trim codes, bit 0 first |
| data, valid | out | decided bit; valid is high for one clock when data is new |

rate and the codes are registered at each frame start; the first frame after en rises, or
after rate changes, gives no valid. The first frame starts at the third rising clk edge
after en.

Block ports (spice/, one block a file; srr_front and shrsr9 are levels):

| block | ports |
|---|---|
| srr_bias | VDD VSS ibias en nb nbc vrst vbia vcmn: nb for the tail DAC alone, nbc (the W=4 L=2 mirror rule at 12.5 uA) for the rest |
| srr_ia | VDD VSS rf_in out vb quench: common gate into tank_p, rf_in shunted while quench is high |
| srr_osc | VDD VSS tank_p tank_n tail quench tail_en vcmn |
| srr_bank | VDD VSS tank_p tank_n b0..b6 |
| srr_tail | VDD VSS tail c0..c5 s2 x2 nb vcmn: x2 turns the rate group off at 250 kb/s |
| srr_dets | VDD VSS tank_p tank_n det1_en det2_en det_rst x2 h1 h2 vrst nb |
| srr_cmp | VDD VSS inp inn en lat out nb: inputs 0.25 to 0.75 V; en 1 = preamp on; lat rising decides, lat = 0 resets (out = 0); out = 1 when inp > inn |
| srr_seq | clk en rate f1_code f2_code tail_code cmp_out; quench tail_en tc s2 bank det_rst det1_en det2_en x2 cmp_en cmp_lat data valid |

## Frame

N = 1 at 500 kb/s, N = 2 at 250 kb/s; cycles of 50 ns.

| cycles | phase | quench | tail | bank | detectors | comparator |
|---|---|---|---|---|---|---|
| 0 .. 2N-1 | Q1 | on | tail_code, flowing | f1_code | both reset | reset |
| 2N .. 18N-1 | S1 | off | tail_code | f1_code | det1 integrates | off |
| 18N .. 20N-1 | Q2 | on | S2 slices steered off | f2_code | hold | off |
| 20N .. 36N-1 | S2 | off | tail_code less 5.2 % | f2_code | det2 integrates | off |
| 36N .. 40N-1 | C | on | slices back | f1_code | hold | preamp 36N, latch 38N, data and valid 39N |

## Electrical characteristics

Corners: ss_cold (ss, -40 C, 1.62 V, res and cap high), tt (27 C, 1.8 V), ff_hot (ff,
85 C, 1.98 V, res and cap low); min and max are over those three unless a condition says
otherwise. Input power is the available power of the 50 ohm source; tones at -60 dBm.
Runs: *CI*, `.ci/run` on a clean clone of 92e210c (2026-12-21); *sweep*, `make sweep` (rx500 at tt over the input power); *model*, the model bench
(`signoff sim signoff/shrsr9.toml model --corner C`, one corner at a time, on 60f7664,
2026-12-21).

| parameter | condition | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| data rate | rate = 0 / 1 | | 500 / 250 | | kb/s | |
| bit errors, pattern 01 | 500 kb/s, -60 dBm | | 0 | 0 | bits | X, CI |
| bit errors, a 1 after a 0 | 250 kb/s, tt | | 0 | | bits | X, CI |
| held difference, bit 0 / bit 1 | 500 kb/s | 32.3 / 43.9 | 53.4 / 46.2 | 79.6 / 52.8 | mV | X, CI |
| held difference, bit 0 / bit 1 | tt, -40 C, 1.98 V | | 76.3 / 55.3 | | mV | X, CI |
| held difference, the 1 | 250 kb/s, tt | | 27.8 | | mV | X, CI |
| input power that decodes | 500 kb/s, tt, no noise in the transistors, both bits clear of the 3-sigma offsets | -90 | | -40 | dBm | X, sweep |
| sensitivity, BER 1e-3 | 250 kb/s | -84.3 (ss_cold) | -84.4 | -77.3 (ff_hot) | dBm | M, model (estimate) |
| model's held difference against the transistors' | bit 0 / bit 1 | | 1.80 / 16.66 | 5.68 / 143.5 (ff_hot) | % | M, model |
| build-up time constant f1 / f2 | trimmed | 101.3 | 101.5 / 102.1 | 106.1 | ns | X, CI |
| tau(f2) / tau(f1) | trimmed, 500 kb/s | 0.985 | 1.007 | 1.048 | | X, CI |
| tank amplitude, kicked sample | trimmed | 305 | 402 | 416 | mV peak, differential | X, CI |
| quench decay within 100 ns | no tone / -60 dBm tone | 136.4 / 96.2 | 150.9 / 108.8 | | dB | X, CI |
| bank range | 128 codes | 823.6 to 945.5 | 844.5 to 944.7 | 869.1 to 951.4 | MHz | X, CI |
| bank step in 902 to 928 MHz | | 0.75 | 1.08 | 1.47 | MHz | X, CI |
| tail code at trim | 500 kb/s (of 63) | 25 | 28 | 37 | | X, CI |
| comparator offset, 3 sigma | 50 mismatch samples, tt | -6.28 | | +5.35 | mV | S, CI |
| detector offset, 3 sigma | 50 samples, tt and ff_hot | -4.04 | | +4.36 | mV | S, CI |
| detector gain error | against I_clamp dTTO / C_h | -1.44 | -0.93 | -0.93 | % | S, CI |
| supply power | 500 kb/s, logic included | 0.421 | 0.655 | 0.965 | mW | X, CI |
| energy per bit | 500 kb/s | 0.84 | 1.31 | 1.93 | nJ/b | X, CI |
| supply power | 250 kb/s, tt | | 0.623 | | mW | X, CI |
| supply current, en = 0 | ibias sunk | | 10.0 | | uA | S, op deck of srr_bias |

The transistor benches carry no thermal noise, so the held difference hardly depends on the
input power below -50 dBm: the weakest point that decodes in the sweep (-90 dBm) is a bound
of the benches, not a sensitivity. The sensitivity comes from the model, whose noise is the
tank's .noise density. At -30 dBm bit 0 holds only 3.2 mV and at -20 dBm the pattern fails
(1 error): the input then drives the tank well above its start level in both samples.

Not met: the stretch energy row (1.2 nJ/b; 1.31 at tt) and the plan's budgets that
signoff/pending lists (power 0.56 mW, bias 25 uA, and others, each with its figure).

## Area and power by block

| block | area (um^2) | supply current at tt, 500 kb/s (uA) |
|---|---|---|
| srr_osc (drawn) | 1,549 | the tail's current: 238 at code 28 |
| srr_bank (drawn) | 19,777 | 0 |
| srr_dets (drawn) | 22,064 | with srr_cmp: about 17, the remainder of the total |
| srr_tail | 717 of gates, not drawn | (counted with srr_osc) |
| srr_bias | 2,719 of devices (258 gates, 1,684 MIM, 777 poly), not drawn | 37.4, ibias included |
| srr_ia | 443 of devices, not drawn | 64.2 |
| srr_cmp | 425 of devices, not drawn | 30 while enabled, a tenth of the frame |
| srr_seq (routed by the stock flow) | 5,787 die (285 cells, 2,746 of cells) | 7.6 (logic_mw 0.0137) |
| total | | 364 (0.655 mW) |

Areas of drawn cells are CELL.area_um2 of each cell's own `signoff run` (2026-12-21);
srr_seq's is the die of the flow bench's routed result (`signoff sim signoff/shrsr9.toml
flow`, acc2c95); the others are the sums of W L of their devices from the schematic, a floor
for their layout.
Currents: the total, the logic and the tail code from the CI run's rx500 at tt, the tail from
the CI run's bank trim (237.8 uA at code 28); srr_bias and srr_ia
from operating-point decks of those blocks at tt (en high, quench low), 2026-12-21; the
comparator's from its bias (12.5 uA reference, 12.5 and 5 uA tails).

## Curves

All drawn by `make plots` (plots/, gnuplot) from the runs named in each title; the layout
pictures by `make layout-png`.

![tank envelope and held voltages](rx_envelope.png)

The receiver decoding 1 0 1 at -60 dBm, tt (rx500, make sweep's -60 dBm point). Each sample
starts from the quenched tank at about 0.2 mV and builds up with tau near 100 ns; the
on-tune sample (frame 1's first, frame 2's second) crosses the detectors' dead zone earlier,
so its detector discharges longer.

![tau against tail code](tau_code.png)

The trim's small-signal tau at f1 and f2 against the tail code (tau bench, tt). The trim
takes the code nearest 100 ns; the S2 step holds the two curves together.

![bank frequency against code](bank_code.png)

Tank frequency over the 128 bank codes (bank bench, tt, extracted bank).

![held difference against input power](held_pin.png)

Held difference against the available input power (make sweep, rx500 at tt, transistors,
no noise). Inputs from -90 to -40 dBm decode with both bits clear of the comparator's and
detectors' offsets. At -30 dBm the sweep decodes without mismatch, but bit 0's 3.2 mV lies
inside the comparator's offset, so a die decodes there only if its offset is small. At -25
and -20 dBm the tank passes the detectors' threshold within about 25 ns in both samples, on
tune or 8 MHz off, and the difference collapses (1 error).

![bit error rate against input power](ber_pin.png)

Bit error rate against input power, an estimate from the model (make model-ber: 10,000 bits
a point from the model's tt figures of run model_tt, noise from the tank's .noise density,
seed 3). A BER of 1e-3 falls near -79.4 dBm at 500 kb/s and -85.1 dBm at 250 kb/s. The
model agrees with the transistors' held difference within 17 % at tt and ss_cold and not
at ff_hot (bit 1, 143.5 %), where the detectors turn on at 98 % of the tank's limit:
model_agreement stays pending there, and so the ff_hot estimate is the least sure.

![srr_osc](srr_osc.png) ![srr_bank](srr_bank.png) ![srr_dets](srr_det.png)

The drawn cells: srr_osc (the cross-coupled pairs in ABBA with dummies, the quench switch
between them), srr_bank (unit MIM cells, every bit's wiring a copy of the unit's) and
srr_dets (the two detectors mirrored about their shared bias).

## Input range

Weakest input that decodes in the transistors: -90 dBm (sweep point -90, errors 0, bit 1 at
27.7 mV, under the 30 mV row); the weakest with both bits >= 30 mV: -80 dBm. These are bounds
of noiseless benches. With noise, the estimate is the model's sensitivity above. Strongest
that decodes with both bits clear of the offsets: -40 dBm (46.4 / 56.6 mV). At -30 dBm the
sweep decodes without mismatch, but bit 0's 3.2 mV lies inside the comparator's offset (-6.28
to +5.35 mV at 3 sigma) and the detectors' (-4.04 to +4.36 mV), so a die decodes there only
if its offset is small. -25 dBm gives 1 error without mismatch.
