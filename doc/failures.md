# Design failures

Each failure met while building shrsr9, in a few lines: what failed, the cause, the fix. Runs
named here are in the datasheet's run table or in the README's results.

## First cut (transistors, typical corner)

### srr_osc, srr_bank, srr_tail, srr_ia, srr_bias
- **Multi-finger devices.** nf > 1 gave wrong currents: the DAC's bit weights came out 1, 2,
  3, 3, 16 units. Cause: the kit's models in ngspice pick parameter sets for multi-finger
  devices inconsistently. Fix: nf = 1 everywhere; ratios from separate unit instances.
- **Width-ratio mirrors.** An IA replica of W=2 against W=64 gave 178 uA instead of 80; a
  W=4 PMOS copying a W=2 diode gave 1.4 times instead of 2. Cause: narrow and wide devices
  differ in the kit's models. Fix: copy identical units.
- **IA at L=0.15.** Its current ranged 93 to 181 uA over corners. Cause: drain-induced
  barrier lowering, the drain at the tank's common mode and the replica's at its own VGS.
  Fix: units of L=0.3.
- **Bank keepers.** Long NMOS keepers (L=20) cut the LSB to 30 % of its weight (8.3 MHz
  steps), and W=0.42 L=20 had no model at ss. Cause: the keepers' channel capacitance on the
  middle nodes. Fix: gated diode-connected PMOS pull-ups, scaled per bit.
- **Fixed MIM capacitor.** The whole tank moved +-7 % over corners (fmin 911 MHz at ff_hot,
  fmax 925 MHz at ss_cold). Cause: the MIM's area term varies about +-11.5 %. Fix: the fixed
  part is LVT NMOS gate capacitance, which moves under 5 %.
- **Bank frame in osc.sp.** The bank stayed at code 0 (991 MHz) in the transient. Cause:
  ngspice read `k[pwl]` in `alter @vb$&k[pwl]` as an index. Fix: each alter written out with
  scalar vectors; the bench prints the S1 and S2 oscillation frequencies as a guard.
- **Fixed-current S2 leg.** tau(f2)/tau(f1) was 1.20 at ss_cold. Cause: the gm step follows
  the share of tail current, not its absolute value. Fix: sub-legs that follow c4 and c5.
- **Amplitude.** 213 mV at tt with a 4 um NMOS pair trimmed to 110 uA. Cause: the amplitude
  ends near 0.75 (4/pi) I_tail R_p. Fix: a 2 um pair, trimmed near 180 uA.
- **Seed at quench release.** A 7 mV differential seed at each sample start, above the 5 mV
  start of the tau fit. Cause: the rf shunt's turn-off charge went into rf_in and the IA
  carried it into tank_p (a dummy on tank_n alone did not cure it). Fix: the quench switch
  opens about 10 ns after the shunt; the seed is under 0.3 mV.
- **Quench at ss_cold.** The quenched tank was 2 kohm and the decay with the tone 70 dB.
  Cause: the switch's gate drive is the quench common mode, 0.94 V at ss_cold. Fix: an LVT
  PMOS W=160 L=0.35 with an LVT NMOS: 39 / 114 / 29 ohm at tt / ss_cold / ff_hot.
- **Tone residual in quench.** 75 dB decay with the tone. Cause: a 40 um rf shunt with
  178 uA of IA current let too much drive through. Fix: an 80 um shunt and 80 uA: the AC
  residual fell from 29 uV to 3 uV.
- **vrst sag.** 84 mV on a 10 pF reset. Cause: a 1.1 uA follower in deep weak inversion. Fix:
  2.1 uA, a wider follower and a 1.9 pF MIM: 49 mV.

- **No tail code at ff_hot once the real detectors loaded the tank.** The trim stopped with
  "no tail code gives the target growth (tail code 63)" in the bank, osc and rx500 runs at
  ff_hot (signoff run, 2026-12-20). Cause: the two detectors' AC coupling adds about 30 uS to
  the tank, about 17 codes of the first DAC (I_base 84 uA, I_lsb 3.4 uA); the range had been
  set with 30 fF detector stubs. Fix: I_base 110 uA and I_lsb 5.2 uA; the bank bench's trim
  (signoff sim, 500 kb/s) then finds tail codes 7 / 23 / 56 at ss_cold / tt / ff_hot, 7 to
  spare at each end. I_lsb is now 2.3 % of the tt tail against the plan's 1.5 %.

- **tau from the transient shorter than tau from the trim's AC (open).** osc at tt: tau_ns
  76.9 / 89.2 ns at f1 / f2 against tau_ac_ns 97.0 / 94.0 (signoff run, 2026-12-20); at
  ff_hot 59.6 against 99.3, which also misses the build-up row. At a constant sample bias
  (no quench) an earlier design grew at 96.0 ns against 95.7 from AC, and a 5 ps step moved
  tau by 0.2 %, so neither the AC method nor the time step explains it. Diagnostic run
  (osc deck at tt with a kicked second frame in place of the tone, standalone): S1 of the
  first frame 76.9 ns, S1 of the second frame 82.0 ns, S2 89.2 ns in both. The first sample
  after the operating point is fastest, and f1 samples are faster than f2 samples by more
  than the trim predicts. Cause not found yet; the next runs look at the tail and bias
  nodes across the sample start. Recorded attempts on this item: the diagnostic above only.

### srr_det
- **Tail-limited detector.** The source drive collapsed to 15 mV for 150 mV in, and I_clamp
  reached only 0.26 uA. Cause: a tail in triode puts half of its 265 fF channel on its drain.
  Fix: the limit moved out of the pair's sources.
- **Pair straight on a common-gate clamp (gate on nb).** No upper bound on the current (0.75 to
  2.55 uA from 250 to 600 mV). Cause: the source-driven pair conducts backwards and pumps the
  clamp's source below VSS. Fix: pair drains on a PMOS diode; the clamp is a PMOS current source
  in the mirror output's source.
- **NMOS limiter below the copy.** Soft: only 0.6 uA of the 1.38 uA limit was reached. Cause:
  the limiter sat in moderate inversion and needed about 0.2 V that the copy could not give
  with h >= 0.25 V. Fix: the clamp on the PMOS side, where there is headroom.
- **Weak source drive with a W=2 L=1 pair.** The gate kept only 0.56 of the swing and the
  clamp was soft at 300 mV. Cause: about 16 fF on the gate node. Fix: a W=1 L=0.5 pair, 20 fF
  couplings, and a strong-inversion PMOS copy with a wide clamp device.

### srr_cmp
- **Slow turn-on.** The preamp was not on 100 ns after en. Cause: 2 uA slewing the 400 fF
  pbias node. Fix: a 10 uA bias leg.
- **Low preamp gain.** 7.6 with W=24 L=2.5 (moderate inversion), then 6.2 with a 0.8 V load
  drop. Cause: 0.8 V on the load left 0.15 V of Vsd, and ro fell to the load resistance; a
  resistor load low enough for 0.25 V inputs cannot give 15 in one stage. Fix: two stages
  (90 kohm, then 175 kohm), gain 33 at tt.

### srr_seq and its views
- **All d_cosim outputs sat at 0 with en high from t = 0.** Cause: Verilog flip-flops start
  at x and no reset edge ever came. Fix: the wrapper rtl/srr_seq_cosim.sv gives a 0.1 to 1 ns
  reset pulse at power-up, and the frame end is decoded as u >= 39 so that any upset state
  recovers within two frames.
- **A d_cosim model path with an environment variable was neither expanded nor kept in its
  case, and a missing .vvp hangs ngspice rather than failing.** Fix: a path relative to the
  project root; decks run there (or `cd` there before the first analysis), and `make cosim`
  builds the model first.
- **The first power run of the synthesised logic was projected at over 70 minutes.** Cause:
  a 20 ps maximum step on 168 cells. Fix: a 1 ns maximum step (0.65 % from a 100 ps run) and
  KLU.
- **`>` inside an ngspice `let` is a redirect** and wrote stray files. Fix: `gt` and `lt`.
- **The power bench's frame window was one clock early.** Cause: the third clock edge was
  counted overall, not after en rose. Fix: count from the edge after en.
- **Yosys `check -assert` failed on the kit cells.** Cause: no port directions. Fix:
  `read_liberty -lib` first.

### Receiver benches (rx500, rx250)
- **"Timestep too small" at a d_cosim output event.** The rx500 transient stopped at
  3.925 us (the compare phase of the second frame) with a time step of 2.5e-23 s, in four runs
  with different trims, with KLU or Sparse, with minbreak = 1 ps, and with a 100 ohm resistor
  in series with en. Cause: an event of the d_cosim view falls a rounding error after an
  analog time point (the co-simulator's time is whole picoseconds); ngspice then asks for a
  step below its minimum. Fix: d_cosim's delay 250 ps and the output ramps 150 ps (the run
  then passed the point and decoded); as a guard, a run that still stops this way is
  simulated once more with a 19 ps maximum step, and says so.
- **The receiver transient takes 15 to 20 minutes.** Cause: a 20 ps maximum step over
  6.3 us on about 400 devices and 254 MIM units. Fix so far: KLU (15 % faster) and the
  logic's power run on one frame with a 1 ns step; the budget of 20 minutes a corner is met
  only just (README: run times).

## Second pass: corners, mismatch, layout

### Measurements and benches (first-cut review, R6)
- **tto.tcl read a hand run's file.** A relative waveform name was looked for in the current
  folder (the project root, where the post runs) before the run folder, so a file left by a
  hand run gave 100.2 / 110.2 ns where the run's own gave 90.2 / 100.2. Fix: a relative name
  is read from $SIGNOFF_DIR alone; no SIGNOFF_DIR is an error (tests run-folder-only,
  run-folder-missing, run-folder-unset: all three fail on the first cut's tto.tcl).
- **The exit-status test passed on exit 0.** Tcl's exec fails on any output to stderr, so
  the test saw an error whatever the status. Fix: the test reads the child's status from
  -errorcode (CHILDSTATUS 1); on a copy of tto.tcl that exits 0 after its message the test
  fails with "1 NONE NONE 1".
- **rx.tcl stopped on recovered operating points.** At tt, -40 C, 1.62 V the trim's
  operating points print "Dynamic gmin stepping failed" and then "True gmin stepping
  completed"; the bench failed every line with "failed" in it (run: signoff sim
  signoff/shrsr9.toml rx500 --corner tt --at temp=-40 --at vdd=1.62, first cut, 2026-12-20).
  Fix: benches/ngspice_log.tcl takes a failed stepping method as a warning only when a later
  line says that the next method completed; tests/nglog.test holds that log and a real log
  in which every method fails. The same run then trimmed (codes 73 / 64 / 5) and went on.

### srr_osc, srr_tail, srr_bias (bias continuity, S2 step, range)
- **Floating S2 dummy.** The slices' drains jumped 240 mV at the s2 edge. Cause: the dummy
  follower floated in S1. Fix: the dummy is tied to the tail in S1; in S2 a follower on vcmn
  holds it within 20 mV of the tail.
- **DAC in triode, again.** Tail node 0.151 V against a Vdsat of 0.181 V, 52 mV across the
  W=4 tail switch. Fix: a 24 um tail switch and the vcmn replica retuned: 62 to 81 mV of
  headroom at the three corners (osc, signoff sim, schematic).
- **S2 slice fraction.** 5 % overcompensated (AC ratio 1.097 at tt); 3.6 % left 0.90 at
  250 kb/s at ss_cold and ff_hot. Cause: the bank switches' loss differs between the f1 and
  f2 codes, and so the step needed differs by corner. Fix: 4 %, 0.94 to 1.07 at both rates.
- **Kit bin at -40 C.** A W=0.42 L=19.5 slice gave a fatal BSIM bin (negative Pclm) and the
  operating point failed. Fix: slices at L <= 12; bit 0's half slice is two in series.
- **osc over its time limit.** About 190 separate DAC devices took the osc run past 20
  minutes. Fix: the DAC's fingers as m copies (their mismatch is not simulated); 756 to
  850 s a corner.
- **Bias kick at frame edges (open: bias_kick).** kick_mv 58 / 22 / 34 mV on the DAC drains
  and 5.1 / 1.2 / 2.2 mV on nb at tt / ss_cold / ff_hot (osc, schematic) against 5 and
  0.5 mV. Cause: the drains are the pairs' common source, which follows the tank's common
  mode; the bank's switches change code with 100 ps edges at the Q2 and C starts and pull it
  down 210 mV. Attempts: (1) the follower lengthened to L=1.3: nb's kick at ss_cold 0.46 mV
  but the slices' drains left the tail by more than 20 mV; (2) L=1.15: drains within 20 mV,
  nb 1.2 mV; (3) a cascode on the tail: no room at ss_cold (tank common mode 0.79 V). The
  kick settles inside the quench: tau_err_pct is 6.2 % at most.
- **Tail range over the whole specified range (open: tail_range, tank metal).** No code
  at tt and ff at -40 C, 1.98 V (code 0 already too fast) nor at tt and ss at 85 C, 1.62 V
  (code 63 too slow), nor with 0.5 ohm of tank metal at tt and ff_hot (bank bench, --at).
  Cause: the tail needed moves about 2.3 times with temperature (150 uA cold and high
  supply, 340 to 370 uA hot and low supply, within 5 % over process) while the DAC's
  fingers followed only the process. Attempts: (1) I_lsb 2.9 uA (1.2 % of the tt tail) with
  58 base fingers: 23 spare codes at tt; (2) L=2 fingers: LSB better, range worse (ss_cold
  at code 6, 250 kb/s below code 0). Fix: the DAC on its own reference nb (srr_bias), a
  PTAT core less a VDD / R share, W=4 fingers, and six base fingers that follow the rate
  (see the two entries below): codes 8 to 50 at the three corners and the seven crossings
  run (bank, signoff sim, 534fbfb), 10 / 28 / 49 at 250 kb/s at x_ff_cold_hv / tt /
  x_ff_rc_high. ss and tt at 85 C, 1.62 V, where the tail needed is highest, were not among
  them, and on the RC oscillator no code trims at ss, 85 C, 1.62 V (see "Trim at ss, 85 C,
  1.62 V" under Layout). Still open: with 0.5 ohm of tank metal (0.08 ohm drawn) the tail
  needed rises 40 % and the trim took code 63 at tt (bank, --at rmetal=0.5, before the
  retune).
- **Reference sized on a resistor without its temperature coefficient.** The first sizing
  of the share (XRk L=15, XRi L=1000) gave codes 17 to 45 in simulation, but ngspice leaves
  out the kit's coefficient of xhigh_po (tc1 -2.47e-3/K in its model; 110.40 / 110.41 /
  110.39 kohm at -40 / 27 / 85 C in an own op deck). With each resistor's length scaled by
  that coefficient at the corner's temperature the trim went to code 61 at ss, -40 C, 1.98 V
  (2 spare) and 65 by a DC fit of the finger current against the need. Cause: the share
  made the rise steeper than the need once the resistor falls with temperature. Fix: a DC fit
  over the ten points in both views (own deck; the need from the bank trims) and a smaller
  share, XRk L=19.3, XRi L=2200: codes 8 to 50 as simulated and 15 to 54 with the
  coefficient (bank trims at ss_cold, x_ss_cold_hv, ff_hot, x_ff_rc_high on copies of the
  run with the scaled lengths). A smaller share alone left 250 kb/s (about six codes lower)
  at code 3 at ff, -40 C, 1.98 V; so six base fingers are switched off by x2 at 250 kb/s.
- **PTAT reference alone.** The first DAC reference, a weak-inversion PTAT core over
  xhigh_po into a one-finger diode, left the tail needed spread 1.93 times in finger units
  over the ten points (cold, res low against hot, res high): 9 spare codes only with an
  LSB of 2.1 % at ff, -40 C, 1.98 V. Cause: the kit's xhigh_po has no temperature
  coefficient in ngspice (its body is a voltage-dependent expression), so the core rose
  1.5 times from -40 to 85 C against the need's 2.2. Tried: the core in moderate inversion
  (2.26 times: the 1 / R^2 law doubles the resistor's spread); a long diode against the
  fingers (W=8 L=4 on W=4 L=1.2: 1.70 times, but on the models' L-dependence of the
  threshold). Fix: a share VDD / Ri of the same resistor type subtracted in the core:
  1.42 times, the resistor's +-15 % being most of it.
- **DAC in triode at 85 C, 1.62 V.** With W=1 fingers at 4.7 uA the tail node (0.175 V)
  sat below the fingers' Vdsat (0.228 V): code 55 and a trim ratio of 0.878 (bank,
  x_ff_hot_lv). Cause: the fingers' current now rises with temperature while vcmn's replica
  runs on a fixed current. Fix: W=4 fingers at the same count (47 mV of headroom there,
  ratio 0.97), slices W=0.84 L=3.3 (four times the W/L, as the fingers), switches of bits
  2 to 5 doubled.
- **Slow start of the DAC reference.** The core (W=5 L=1, 8 and 64 units) reached its
  current only 1.1 us after en at ss_cold, and nb 1.2 us after; a follower that charged nb
  first changed nothing. Cause: the core's 0.3 uA on about 1 pF of PMOS gates and 3 pF of
  NMOS gates. Fix: 2 and 16 units, and the start-up pulls the PMOS gates down as well as
  the NMOS gates up: 0.05 % (tt) to 1.1 % (ss, -40 C, 1.98 V) 2.2 us after en (own deck,
  before the retune above).
- **LSB over the whole code range.** Within +-10 % only over codes 14 to 43 at tt. Cause:
  the tail node falls 137 mV over the codes and the fingers sit 60 to 140 mV above Vdsat.
  Attempt: L=2 fingers, +-14 %, reverted. Fix: W=4 fingers (above), 150 mV above Vdsat at
  the tt trim: -9.4 / +5.1 % of the mean step over codes 0 to 63, -2.1 / +3.2 % over the
  codes trimmed (17 to 45) (own deck on the bank bench's netlist at tt).
- **Front power (open: power).** 340 uA (0.612 mW) at tt without the logic, against
  0.56 mW. Cause: the tail trims to 235 uA at tt for 274 mV of amplitude at ss_cold; a
  wider pair needs less tail but gives less amplitude.

### srr_det
- **Holding detector's clamp source collapsed.** 15 to 25 mV kick on the shared clamp gate,
  4 mV offset and -3.4 % gain. Fix: the source returns open and d is pulled to VDD when en
  falls.
- **Pair W=8.** The gate saw half the tank swing and nothing triggered at tt. Fix: W=4.
- **Dead zone at 10 I_q.** No discharge at ff_hot with 20 fF gate couplings. Fix: 30 fF
  couplings, dead zone about 6 I_q.
- **C_h 34 x 34 um.** 452 mV in 800 ns at ff_hot, over the 0.45 V budget. Fix: 37.5 um.
- **Narrow reference copy.** I_clamp moved -16 / +16 % over corners. Fix: four W=4 L=2
  units in series, 1.015 to 1.048 uA.
- **Clamp matching (open: det_clamp_match).** The two detectors' clamp currents differ by
  0.52 % sigma (40 seeds, own deck at tt) against 0.4 %. Attempts: (1) I_clamp 1.5 uA with
  C_h 46 um: 0.39 %, but the 50-sample offset grew to -4.2 / +4.4 mV and ss_cold's gain error
  to -2.3 %; (2) two strings of two W=3 L=20 in series: 3.6 % gain error at ff_hot and 2 pF
  of gate; (3) a diode clamp on d's high level: worse offset. The row that this budget
  serves, det_offset, is met (tt -3.9 / +3.8 mV, ff_hot -4.0 / +4.4 mV, 50 samples).

### Layout
- **Bank Q from the fixed capacitors' gates.** bank_q 97.2 to 98.9 against 100 (RC
  extraction, srr_bank.toml); the receiver's trim at tt went from tail code 23 to 55. Cause:
  each 3.13 um fixed finger's gate was contacted at one end, about 227 ohm a finger, 1.30 ohm
  from each tank port to its 184 gates, in series with about 1 pF. Fix: see the bank's
  second drawing below.
- **Drawn wiring lowered the bank's range.** The trim failed at tt on the first extraction
  ("the bank's highest frequency is below the target"). Cause: the fixed blocks and stripes
  add about 0.3 pF across the tank. Fix: fewer fixed fingers (the schematic alone now runs
  high, so --schematic bank runs no longer mean anything).
- **RC-extracted bank too slow to simulate.** About 32,000 resistors and 1,257 unmerged
  fingers: 0.25 to 0.5 s an AC point, hours a corner for the bank bench. Fix: the receiver's
  benches take Magic's C-only extraction with the fingers merged and the RC extraction's tank
  resistance back-annotated (layout/reduce_ext.tcl): bank bench 64 s at tt.
- **Extracted oscillator core has less gain.** Excess gain 12.7 % against 18.2 % on the
  schematic at a 230 uA tail (osc_core, tt). Cause: about 2.2 points from resistance, mostly
  the PMOS pair's gate poly contacted at one end (about 444 ohm a finger), and about 3.3
  points from capacitance on the NMOS gates. Not mended: the trim takes more tail.
- **Bank, second drawing.** The fixed fingers were already contacted at both ends: Magic's
  RC extraction puts each gate node mid-finger, behind half its poly and one contact from
  each end, (203 + 80 W[um]) / 2 ohm a finger. Fix: 1 um fingers, 528 a side: 0.333 ohm from
  each port to its fixed gates, bank_q 165.5 / 148.8 / 180.8 (signoff run of srr_bank.toml),
  tail code 27 at tt. 576 fingers gave 0.307 ohm but fmax fell to 946.7 MHz (the contact ends'
  wiring); separate taps a row split VSS in the C-only extraction; one tap a block side mended it.
- **RC-extracted oscillator too slow in the receiver.** The osc bench at tt had not finished
  in 30 minutes with srr_osc's RC extraction (tt integration run). Cause: about 660 gate and
  strap resistors on the core's fastest nodes. Fix: the receiver's benches take srr_osc's
  C-only extraction (tank metal 0.08 ohm differential by calculation); srr_osc.toml keeps the
  RC extraction for the cell's own row (pending: osc_rc).
- **Trim at ss, 85 C, 1.62 V (open: tail_range, osc_rc).** The tail range was judged at the
  three corners and the seven crossings of make crossings, which leave out ss and tt at
  85 C, 1.62 V, the hot, low-supply points where the first tail range had run out of codes.
  Review runs at ss, 85 C, 1.62 V, res and cap high, 500 kb/s, pattern 1 0 1 at -60 dBm
  (not repeated in the project) found the tail out of codes there. With srr_osc's RC
  extraction tail code 63 leaves the small-signal tau at f1 well above 150 ns, neither hold
  node moves in the bit-0 frame, and the bit is decoded wrong. With the C-only extraction
  that the receiver's benches take, the trim takes code 63 with none spare and the pattern
  decodes. Cause: the tail needed is highest there, and the RC extraction adds the PMOS gate
  poly's loss (about 2.2 points of excess gain, see "Extracted oscillator core has less
  gain"). Not mended. Codes 8 to 50 hold only for the points run.
- **Detectors at hot with low supply (open: det_hot_low).** At ff, 85 C, 1.62 V the det
  bench's detectors never discharged (crossings run). The bench takes the tank's drive from
  the supply (ss_cold's 0.25 V and 0.95 V there), so this is the detectors' threshold with a
  weak drive when hot; the extracted cell showed that 10 % less gate swing cuts the discharge
  rate about four times at ff_hot. Not mended yet.
- **Cold with high supply on the extracted core.** rx500 at tt, -40 C, 1.98 V stops in the
  trim: tail code 0 already builds up faster than 100 ns (verification run of b12350b).
  With srr_osc's RC extraction the same crossing trimmed to code 11 (crossings run): the
  gate poly's loss shifted the range. Fixed with the tail range: code 18 at that point,
  errors 0, 45.7 / 61.1 mV (own run of bff9736).
- **S2 balance on the extracted core.** rx250's trim gave tau(f2)/tau(f1) = 0.874 at tt
  and osc's transient 0.940 (CI run of 602af05), against 1.070 and 1.058 on the schematic;
  rx500's bit 0 held only 25.1 mV at tt. Cause: with the drawn bank and core the f2 codes
  lose less than the f1 codes, so f2 needs a larger step; the step also acts about 1.4 times
  more on 1/tau at 250 kb/s than at 500 kb/s (lower tail code). Attempts, each the trim's AC
  ratio on the extracted core (bank bench; a copy of its deck with the 250 kb/s target):
  (1) slices at L=12, 3.1 %: 0.876 at tt, 500 kb/s; (2) L=6, 5.8 %: 1.016 at 500 kb/s,
  1.117 at 250 kb/s; (3) L=6.6, 5.3 %: 0.987 / 1.005 / 0.994 at tt / ss_cold / ff_hot at
  500 kb/s, and 0.981 in rx250's own trim at tt. Fix: L=6.6. rx500 at tt then held
  36.5 / 39.3 mV, at ff_hot 47.0 / 50.2 mV (own runs of 3c65549, signoff sim).
- **Slices on the W=4 fingers.** Slices of four times the W/L (W=0.84 L=3.3) carried
  4.8 % of a pair of fingers, not 5.3 %: AC ratio 0.972 / 0.964 / 1.008 at tt / ss_cold /
  ff_hot, and rx500 at ss_cold held bit 0 at only 25.1 mV against 45.5 mV for bit 1 (own
  runs of c523dd3). Cause: narrow and wide devices scale differently in the kit's models
  (see "Width-ratio mirrors"). Fix: L=3.0, 5.2 % by an own op deck: 0.996 / 0.981 / 1.039
  (bank trims of bff9736).
- **First valid bit lost at ss_cold: the bias of the detectors came up late.** rx500 at
  ss_cold held bit 0 at -62.9 mV (CI run of 602af05), then -48.9 mV with the S2 step fixed
  (own run); rx250 at tt held its frame-0 zero at -95.0 mV. The waveforms showed the tank
  building up in time (supply current up) while det1 began to discharge 200 ns late, and no
  detector discharging at all in frame 0. Cause: nbc, the copy of the reference that biases
  the detectors, the comparator and vrst, slewed from 0 with 2.1 uA into 3.3 pF: 2 us after
  en at ss_cold (own start-up deck of srr_bias and srr_dets), and the detectors' clamp gate
  followed 0.7 us later, into frame 1. Fix: two copies (4.2 uA) into 1.6 pF; nbc settles in
  0.3 us and the detectors' bias within 1.6 us at ss_cold (start-up deck).
- **Bit 0 under 30 mV at ss_cold (held_difference).** After the start-up and S2
  fixes above rx500 decodes at every corner, but bit 0 holds 26.0 mV at ss_cold against
  43.1 mV for bit 1 (own run of bff9736). Attempts on this row: (1) the S2 slice at 5.3 %
  on W=1 fingers: -48.9 mV (the late detector bias hid it); (2) nbc's start-up: 29.8 mV;
  (3) the DAC's own reference with slices at 4.8 %: 25.1 mV, then at 5.2 %: 26.0 mV (AC
  ratio 0.981, transient 0.985). Cause, as far as found: the f1 sample's TTO lead for a
  tone at f1 is 125.9 ns at ss_cold against 163.9 at ff_hot (osc dtto_ns), where the bank's
  step is largest (1.47 MHz) and the amplitude lowest (306 mV). (4) 25 % more detector,
  comparator and vrst current through nbc (five W=2 L=1 copies into four W=1 L=2 diodes,
  6.3 uA more): rx500 errors 0 and 53.4 / 46.2, 32.3 / 52.8, 79.6 / 43.9 mV (bit 0 / bit 1)
  at tt / ss_cold / ff_hot, hold_margin_mv >= 406.6, power 0.655 mW at tt; at tt, -40 C,
  1.98 V 76.3 / 55.3 mV (own runs of 4d2c526; the same in the CI attempt on db57368). Fix: (4), landed; srr_bias then draws 37.4 uA at tt with ibias
  (6.8 uA more, own op deck).
- **rx250's start-up frame (decode_bit_250k).** Frame 0 (a 0, the first frame after en)
  held -95.0 mV (CI run of 602af05), then -18.6 mV with nbc's start-up fixed (own run of
  31a5b10): at 250 kb/s frame 0's f1 sample starts 375 ns after en, while the detectors'
  clamp gate reaches 98 % of its level only 1.4 us after en at tt (start-up deck), so det1
  discharges with about 87 % of I_clamp and its f1 sample's TTO is about 90 ns longer than
  in later frames. Attempts: (1) nbc's start-up (-95.0 to -18.6 mV); (2) the S2 step and
  the DAC's own reference (-8.1 mV, own run of bff9736); (3) 25 % more current through nbc,
  which also charges the clamp gate 25 % faster: frame 0 held +68.4 mV and the 1 after it
  27.8 mV, errors 0 (rx250 at tt, own run of 4d2c526). Fix: (3), landed with the entry
  above.
- **Bit 1 at ff, -40 C, 1.98 V (open: held_difference_ff_cold_hv).** With 25 % more
  detector bias the crossing holds 92.1 / 28.9 mV (bit 0 / bit 1, errors 0; own run of
  db57368, signoff/crossings.toml); it held 29.4 / 73.4 mV before, on bff9736 (the order of
  those two figures as printed: frame 1 first). What was seen: the trim takes tail code 8
  there and its AC ratio tau(f2)/tau(f1) is 1.094, against 0.98 to 1.04 at the three
  corners, so the f2 sample builds up about 9 % slower. The S2 step is 5.2 % of the tail at
  every code, so the balance of losses at f1 and f2 differs at this crossing; which loss was
  not measured. Not attempted yet.

## Real-number model

- **Model tuned by the AC resonance.** The model's held difference missed the transistors' by
  17 % (bit 0) and 6 % (bit 1) at tt (by hand on an early run's figures), its envelope 20 to
  40 ns off in the off-tune samples.
  Cause: the transient runs (20 ps, trapezoidal) put the tank about 1 MHz low (an LC alone:
  909.68 MHz at 20 ps against 910.67), and the kicked frame oscillates 1.4 MHz below the AC
  resonance. Fix: the model takes the kicked frame's tuning for the comparison, and that less
  the integration's shift for the records and sens_dbm (doc/model.md).
- **Detector bias stand-in.** With srr_dets fed by 10 uA into a diode (as the det bench), the
  model's discharge rate was 0.345 mV/ns against 0.430 in the receiver at tt. Cause: srr_bias
  gives the detectors 25 % more current through nbc. Fix: the model bench feeds srr_dets from
  srr_bias.
- **Detector turn-on from the stand-in alone.** One turn-on for both detectors (350 mV, near
  the envelope drive's) left bit 1 28 % off at tt (the model by hand on a tt run's figures). Cause: in the receiver det2 turns on lower than
  det1 (342 against 347 mV in the kicked frame, 6 to 9 mV lower again with a tone on), close
  to the tank's limit where the envelope grows slowly. Fix: each detector's turn-on from its
  own kicked sample; the tone's share is left out (bit 1: 16.7 % at tt, model bench of
  60f7664).
- **Bit 1 at ff_hot (open).** held_error_pct 143.5 %: the model's held difference -20.5 mV
  against the transistors' 47.1 mV. Cause: det2 turns on at 388 mV of the f2 sample's 396 mV
  limit (kicked frame), where the envelope creeps; in the f2 tone frame the transistors' det2
  turns on at 373 mV, and the model's 150 ns later. Attempts: (1) the tank's tuning moving with
  amplitude (kicked frame, +0.2 MHz at the limit): bit 1 -36.7 mV; (2) a d-node charge model
  calibrated by the envelope drive and a slow amplitude ramp (by hand): 27.8 mV at ff_hot, but
  no consistent calibration at tt; (3) a generalized limiter sigma (1 - (|a|/A_lim)^p), on
  the idea that a softer limit lets the tone raise the steady amplitude by K |V| / r (r, the
  rate back to the limit, 2 sigma in the model). The kicked frames of runs model_tt,
  model_ss_cold and model_ff_hot (half-cycle peaks, by a script by hand) give p = 2.00 to 2.13
  over 0.3 to 0.97 A_lim and r = 2.14 to 2.50 sigma over the last 10 % (ff_hot f1 / f2: 2.14 /
  2.50): the limit is as hard as the model's or harder, so K |V| / r is 12 mV at ff_hot f2, not
  more than the model's 15. The model with p = r / sigma, rerun by hand on the three runs'
  model.par: held_error_pct 3.3 / 10.4 % at tt, 1.7 / 4.3 % at ss_cold, 5.0 / 115.0 % at
  ff_hot (bit 1 -7.1 mV); with the fitted p 3.5 / 12.5, 1.0 / 3.0, 3.9 / 140.0 %. Even p = 1
  gives bit 1 at ff_hot 21.9 mV (53 %). The f2 tone frame's amplitude at the end of S2
  (looked at, not fitted) is 10 mV above the kicked frame's at ff_hot (406 against 396 mV) and
  14 mV at tt: the tone's rise at the limit is no larger than the model's K |V| / 2 sigma, so
  det2's lower turn-on with the tone comes from elsewhere. Not in the model. Not fixed;
  model_agreement stays pending.

## Runs

- **osc timed out in CI (CI attempt on db57368).** The osc bench passed its 60 minutes at
  every corner and rx500 took 4086 to 4181 s a corner (1558 to 1606 s in the CI run of
  2d09bd1). Cause: the run shared the eight cores with an input-power sweep and the model's
  runs (load about 13). Fix: CI runs with the machine to itself; the osc bench's time-out is
  unchanged.
- **The model's fault not judged (CI run of 92e210c).** dets_spare_on fails model_agreement
  at every corner (80.76 / 132.26 % at tt), but the row already fails at ff_hot without it,
  so signoff can't count it as caught, and the CI run ended SIGNOFF FAIL. Fix: the fault
  stays listed in signoff/pending until model_agreement is met; no CI run since.
