# Design review: what answers each finding

The plan's review (the design review of the shrsr9 plan, DR1 to DR14) named a test or run
for each finding. This table gives the project's answer: the test or run, its figure, and
its status in this first cut (transistors, schematic with marked wire-load estimates).
"signoff run" is the whole sign-off run of `make test` (`signoff run signoff/shrsr9.toml`);
its figures are in build/signoff/shrsr9/report.json and spec/values.csv. The figures below
are those of the run recorded in the README's results table.

| DR | finding | answered by | figure (run, corner) | status |
|---|---|---|---|---|
| DR1 | one tail code for both samples; the coil loses less at f2 | srr_tail's S2 step (5 % of the tail, switched by srr_seq's s2 in S2); trim.ctl checks tau(f2, s2) against tau(f1); osc prints tau_ns for both samples; rx500 prints diff_mv for bit 0 and bit 1; rx250 decodes a bit 0 | trim tau_ac (f2 with step / f1): 0.97 tt, 1.02 ss_cold, 0.85 ff_hot at 500 kb/s, 1.24 tt at 250 kb/s; osc tau_ns f1 / f2: 76.9 / 89.2 tt, 105.6 / 110.3 ss_cold, 59.6 / 65.6 ff_hot; rx500 diff_mv bit 0 / bit 1: 52.1 / 52.3 tt, 44.0 / 61.3 ss_cold, 42.4 / 30.5 ff_hot; rx250 decodes its bit 0 (diff 110.8 mV) (signoff run) | answered at 500 kb/s at tt and ss_cold; the balance is outside 10 % at ff_hot and at 250 kb/s (pending: s2_balance), though both bits decode |
| DR2 | tau under the on-tune tone is the forced response | meas/tto.tcl takes tau only from a kicked, tone-free sample, log-slope 5 to 40 mV, and refuses an envelope that starts above 5 mV, is not exponential, or has not reached its limit; tests/tto.test holds a driven sub-critical envelope that must fail (it does); osc prints tau_ac_ns beside tau_ns | tcltest (make test): driven-subcritical and driven-not-exponential pass; osc at tt: tau_ns 76.9 / 89.2 against tau_ac_ns 97.0 / 94.0 (signoff run) | answered in the measurement; the cross-check disagrees by more than 15 % at f1 (pending: tau_agreement) |
| DR3 | detector contrast with a small amplitude | amplitude row (osc amp_mv), srr_det's clamp I_clamp / I_q = 3.6 (det.sp, tt), held difference (rx500 diff_mv) | amp_mv 373.7 tt, 244.8 ss_cold, 360.2 ff_hot; diff_mv 30.5 to 61.3 over corners (signoff run) | held difference met at every corner; amplitude 5 mV under the plan's 250 mV at ss_cold (pending: amp_ss_cold); the 60 mV aim is met only at ss_cold's bit 1 |
| DR4 | headroom at ss_cold | NMOS cross-coupled gates AC-coupled (srr_osc), bias vcmn from srr_bias; osc at ss_cold prints amp_mv and tau_ns; the trim's codes at ss_cold | osc at ss_cold: amp_mv 244.8, tau_ns 105.6 / 110.3; trim tail code 7 of 63 (7 to spare) (signoff run) | answered; amplitude as DR3 |
| DR5 | the IA drives the quenched tank | NMOS rf shunt in srr_ia switched with quench; quench switch across the tank; osc prints decay_db with no tone and with the tone | decay_db no tone / tone: 86.7 / 86.4 tt, 90.7 / 88.1 ss_cold, 80.9 / 82.1 ff_hot (signoff run) | met at every corner (on the schematic) |
| DR6 | a stored trim table goes stale | no table: benches/trim.ctl searches the codes on the netlist being judged in every osc, bank and rx run; a search that finds no code ends ngspice with an error; osc and rx print the codes they found | every osc and rx run prints f1_code, f2_code, tail_code | answered |
| DR7 | unequal, overlapping detector resets | srr_seq resets both detectors together in Q1 (det_rst) and both hold to the compare; rx500's pattern 01 puts a 1 after a 0 (and frame 0 sends a 1 before the 0) | rx500 errors 0 at tt, ss_cold and ff_hot, bit 1 after bit 0 and bit 0 after a 1 (signoff run) | answered on the schematic |
| DR8 | a rate change mid-use | srr_seq registers rate and codes at frame starts and gives no valid in the first frame after en or a rate change; the spare hold cap sits on vrst when unused (srr_det) | rtl/srr_seq_tb.sv (make seq-tb): 12 passed, 0 failed, with rate and en toggled mid-frame; the sequencer's signoff bench is not built yet (pending) | answered in the RTL; its signoff bench pending |
| DR9 | bank spread over corners | bank at every corner: fmin_mhz, fmax_mhz, step_mhz | fmin / fmax / step: 858.1 / 985.1 / 1.03 tt, 838.8 / 994.4 / 1.29 ss_cold, 882.3 / 986.3 / 0.81 ff_hot (signoff run) | met at every corner on the schematic; the extracted bank is not built yet |
| DR10 | simulation time | rx benches set minutes and print run_s (they now start from the off state: second review, case 1, at no extra simulated time, the first frame being due anyway); KLU; the logic's power run is one frame at a 1 ns step; the README records each bench's time | whole run 27.0 min wall, 123 min CPU; rx500 1193 to 1221 s a corner (signoff run); 25.7 min and rx500 1057 to 1104 s in the clean-clone CI run | whole-run budgets met; rx500 within 20 min in one run and 1 to 2 % over in the other (pending: rx500_time) |
| DR11 | comparator input pair at ss_cold | pfet_01v8_lvt two-stage preamp, gain 33 at tt (cmp.sp); cmp row with 50 mismatch samples | cmp offset mean -/+ 3 sigma: -6.3 / +5.4 mV over 50 samples (signoff run); preamp gain 33 at tt, 50 at ss_cold (cmp.sp, standalone) | met (3 sigma about 5.8 mV, under the 7.5 mV aim) |
| DR12 | rx250 decoded the symbol the bias favours | rx250 sends a bit 0 and counts a held difference of the wrong sign as an error | rx250 at tt: data 0, no extra valid, held difference +110.8 mV with the right sign, errors 0 (signoff run) | answered |
| DR13 | tail current at 250 kb/s | power_250k row (rx250 power_mw) | rx250 power_mw 0.493 at tt (signoff run); the trimmed tail is near 230 uA at tt, not the plan's 105 uA, because the amplitude asks for it (docs/failures.md) | row met; the plan's power table is exceeded (0.53 mW at 500 kb/s against 0.38) |
| DR14 | detector-to-detector offset | a mismatch run of the held difference | not run in this first cut | pending (no row; listed in signoff/pending) |

## Second review of the plan (cases read from the plan and the specification)

| case | held for the plan? | answer in this first cut |
|---|---|---|
| start-up from en: the bias settles within one frame, unchecked | yes: the rx benches started with en high from the operating point, and no row held the bias settling | fixed: rx500 and rx250 now start from the settled off state (operating point with en = 0) and raise en at 40 ns at every corner they run, so the first valid bit checks the start-up; rx500 prints settle_pct, the supply current early in the first data frame's f1 sample against the second's: 0.09 % tt, 0.24 % ss_cold, 0.04 % ff_hot (signoff run), under the 1 % the case asks. No own row holds settle_pct yet |
| C-only extraction leaves out the tank's wiring loss | yes: the coil's 5.75 ohm is the tank's whole loss, and the tail DAC's spare range is a few tens of percent of it | not built yet: the layouts are the next work; the rule is written into the pending row for the layouts (resistance of the tank, bank and cross-coupled source nets extracted or back-annotated, and every extracted-core row run on that netlist) |
