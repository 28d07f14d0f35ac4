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

RESULTS_TABLE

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
