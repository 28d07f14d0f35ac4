# Design review: what answers each finding

The plan's review (the design review of the shrsr9 plan, DR1 to DR14) named a test or run
for each finding. This table gives the project's answer: the test or run, its figure, and
its status in this first cut (transistors, schematic with marked wire-load estimates).
"signoff run" is the whole sign-off run of `make test` (`signoff run signoff/shrsr9.toml`);
its figures are in build/signoff/shrsr9/report.json and spec/values.csv. The figures below
are those of the run recorded in the README's results table.

| DR | finding | answered by | figure (run, corner) | status |
|---|---|---|---|---|
| DR1 | one tail code for both samples; the coil loses less at f2 | srr_tail's S2 step (5 % of the tail, switched by srr_seq's s2 in S2); trim.ctl checks tau(f2, s2) against tau(f1); osc prints tau_ns for both samples; rx500 prints diff_mv for bit 0 and bit 1; rx250 decodes a bit 0 | RESULTS_DR1 | STATUS_DR1 |
| DR2 | tau under the on-tune tone is the forced response | meas/tto.tcl takes tau only from a kicked, tone-free sample, log-slope 5 to 40 mV, and refuses an envelope that starts above 5 mV, is not exponential, or has not reached its limit; tests/tto.test holds a driven sub-critical envelope that must fail (it does); osc prints tau_ac_ns beside tau_ns | tcltest (make test): driven-subcritical and driven-not-exponential pass; RESULTS_DR2 | answered in the measurement; STATUS_DR2 |
| DR3 | detector contrast with a small amplitude | amplitude row (osc amp_mv), srr_det's clamp I_clamp / I_q = 3.6 (det.sp, tt), held difference (rx500 diff_mv) | RESULTS_DR3 | STATUS_DR3 |
| DR4 | headroom at ss_cold | NMOS cross-coupled gates AC-coupled (srr_osc), bias vcmn from srr_bias; osc at ss_cold prints amp_mv and tau_ns; the trim's codes at ss_cold | RESULTS_DR4 | STATUS_DR4 |
| DR5 | the IA drives the quenched tank | NMOS rf shunt in srr_ia switched with quench; quench switch across the tank; osc prints decay_db with no tone and with the tone | RESULTS_DR5 | STATUS_DR5 |
| DR6 | a stored trim table goes stale | no table: benches/trim.ctl searches the codes on the netlist being judged in every osc, bank and rx run; a search that finds no code ends ngspice with an error; osc and rx print the codes they found | every osc and rx run prints f1_code, f2_code, tail_code | answered |
| DR7 | unequal, overlapping detector resets | srr_seq resets both detectors together in Q1 (det_rst) and both hold to the compare; rx500's pattern 01 puts a 1 after a 0 (and frame 0 sends a 1 before the 0) | RESULTS_DR7 | STATUS_DR7 |
| DR8 | a rate change mid-use | srr_seq registers rate and codes at frame starts and gives no valid in the first frame after en or a rate change; the spare hold cap sits on vrst when unused (srr_det) | rtl/srr_seq_tb.sv (make seq-tb): 12 passed, 0 failed, with rate and en toggled mid-frame; the sequencer's signoff bench is not built yet (pending) | answered in the RTL; its signoff bench pending |
| DR9 | bank spread over corners | bank at every corner: fmin_mhz, fmax_mhz, step_mhz | RESULTS_DR9 | STATUS_DR9 |
| DR10 | simulation time | rx benches start with the bias settled, set minutes, print run_s; the README records each bench's time | RESULTS_DR10 | STATUS_DR10 |
| DR11 | comparator input pair at ss_cold | pfet_01v8_lvt two-stage preamp, gain 33 at tt (cmp.sp); cmp row with 50 mismatch samples | RESULTS_DR11 | STATUS_DR11 |
| DR12 | rx250 decoded the symbol the bias favours | rx250 sends a bit 0 and counts a held difference of the wrong sign as an error | RESULTS_DR12 | STATUS_DR12 |
| DR13 | tail current at 250 kb/s | power_250k row (rx250 power_mw) | RESULTS_DR13 | STATUS_DR13 |
| DR14 | detector-to-detector offset | a mismatch run of the held difference | not run in this first cut | pending (no row; listed in signoff/pending) |

## Second review of the plan (cases read from the plan and the specification)

| case | held for the plan? | answer in this first cut |
|---|---|---|
| start-up from en: the bias settles within one frame, unchecked | CASE1_HELD | CASE1_ANSWER |
| C-only extraction leaves out the tank's wiring loss | yes: the coil's 5.75 ohm is the tank's whole loss, and the tail DAC's spare range is a few tens of percent of it | not built yet: the layouts are the next work; the rule is written into the pending row for the layouts (resistance of the tank, bank and cross-coupled source nets extracted or back-annotated, and every extracted-core row run on that netlist) |
