Design review of shrsr9: what answers each finding
===================================================

Each finding of the design review of the plan (DR1 to DR14), of its review of the first cut
(R1 to R8), of its review of the revised plan (P1 to P5) and of the second review's two cases,
with the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. Runs named here:

- *schematic runs*: ``signoff sim signoff/shrsr9.toml BENCH --corner C`` on the redesigned
  blocks before any was drawn (2026-12-21);
- *tt integration runs*: the same at tt on the drawn and extracted srr_osc, srr_bank and
  srr_dets (2026-12-21);
- *crossings run*: ``make crossings`` (signoff/crossings.toml; on bff9736, 2026-12-21);
- *own runs of bff9736*: ``signoff sim`` of osc, bank, rx500 and rx250 on the final circuits
  with the drawn cells extracted (2026-12-21);
- *CI run*: ``.ci/run`` on a clean clone of 2d09bd1 (circuits of bff9736; README, Results).
- *CI attempt on db57368*: ``.ci/run`` on a clean clone of db57368 (25 % more detector
  bias): its receiver benches ran to the end; its osc bench timed out under the load of
  other runs, so the run failed (README, Results);
- *own runs of db57368*: rx500 at the crossings ss and ff, -40 C, 1.98 V
  (signoff/crossings.toml); *make mismatch on 35f162c* (the same circuits).
- *final CI run*: ``.ci/run`` on a clean clone of 92e210c (the circuits of db57368, the
  model, seq and flow benches; README, Results): its receiver figures equal the CI attempt's;
  its osc figures are within 0.2 % of the CI run of 2d09bd1 (tau 101.5 / 102.1 ns at tt,
  amplitude 401.8 mV).

Severity: serious (a row or the decision at risk), moderate (a budget), minor.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 20 18

   * - ID
     - failing case
     - severity
     - fix, or why none
     - test or run
     - figure and status
   * - DR1
     - one tail code for both samples; the coil loses 1.7 % less at f2
     - serious
     - S2 step: 5.2 % slices of every pair of DAC fingers and of the base, steered by s2
       from the Q2 start (srr_tail, srr_seq)
     - osc tau_ratio (own row tau_balance); rx500 diff_mv for both bits
     - tau_ratio 1.007 / 0.985 / 1.048 at tt / ss_cold / ff_hot on the extracted core (CI
       run); met; diff_mv for bit 0 at ss_cold 26.0 mV, then 32.3 mV with 25 % more detector
       current (own run of 4d2c526; CI attempt on db57368): met
   * - DR2
     - tau under the on-tune tone is the forced response
     - serious
     - tau from a kicked, tone-free second frame; tto.tcl refuses an envelope that never
       regenerates
     - tests/tto.test (driven-subcritical, driven-not-exponential); osc tau_ac_ns beside
       tau_ns
     - tcltest passes; tau_err_pct within 4.65 % on the extracted core (CI run); met
   * - DR3
     - detector contrast with a small amplitude
     - serious
     - amplitude >= 250 mV; clamp I_clamp about 11.7 I_q with a dead zone (srr_det)
     - own row amplitude (osc amp_mv); det bench iq_ua, iclamp_ua
     - amp_mv 402.6 / 306.3 / 416.3 on the extracted core (CI run); I_clamp / I_q 11.2 to
       12.2; met
   * - DR4
     - headroom at ss_cold
     - serious
     - NMOS pair AC-coupled; DAC headroom held by the vcmn replica
     - own row dac_headroom (osc dac_headroom_mv)
     - 156.0 / 143.1 / 133.9 mV on the extracted core (CI run; W=4 fingers); met
   * - DR5
     - the IA drives the quenched tank
     - serious
     - rf shunt in quench; quench switch alone holds the tank while the tail flows
     - quench_decay (osc decay_db, no tone and tone)
     - 151.0 / 108.8, 136.4 / 96.3, 143.4 / 111.0 dB on the extracted core (CI run); met
   * - DR6
     - a stored trim table goes stale
     - serious
     - no table: benches/trim.ctl searches the codes on the netlist judged; no code is an
       ERROR
     - every osc, bank and rx run prints its codes
     - the extracted core trims to other codes than the schematic (f1_code 66 against 70 at
       tt); answered
   * - DR7
     - unequal, overlapping detector resets
     - serious
     - both detectors reset together in Q1, hold about 22N cycles
     - rx500 (pattern 01 after a 1)
     - rx500 errors 0 at the three corners (CI run); answered in the sequencer
   * - DR8
     - a rate change mid-use
     - moderate
     - rate and codes registered at frame starts (now on a gated clock); no valid after en or
       a rate change
     - seq bench: srr_seq around the model at both rates, en and rate toggled mid-frame;
       make seq-gl, the same bench on the synthesised netlist
     - seq failures 0 of 168,524 checks (own run on branch seq; make seq-gl the same); met
   * - DR9
     - bank spread over corners
     - serious
     - budget re-derived; the drawn bank's wiring taken into its fixed part
     - bank_low, bank_high, bank_step on the extracted bank
     - fmin / fmax / step 844.5 / 944.7 / 1.08, 823.6 / 945.5 / 1.47, 869.1 / 951.4 /
       0.75 MHz at tt / ss_cold / ff_hot (CI run); met
   * - DR10
     - simulation time
     - moderate
     - rx from the settled off state; KLU; the bank's extraction reduced for simulation
       (layout/reduce_ext.tcl); m copies where mismatch is not simulated
     - run times in the README
     - rx500 1459 to 1606 s a corner (CI run); pending (rx500_time)
   * - DR11
     - comparator input pair at ss_cold
     - moderate
     - pfet_01v8_lvt preamp, unchanged
     - comparator_offset (50 samples)
     - -6.28 / +5.35 mV at tt (CI run); met
   * - DR12
     - rx250 decoded the symbol the bias favours
     - serious
     - rx250 sends a 0 then a 1; a wrong held sign is an error in either frame
     - decode_bit_250k
     - rx250 at tt: frame 0's 0 held -8.1 mV, the wrong sign (own run of bff9736; start-up
       of the detectors' clamp gate); with 25 % more detector current +68.4 mV and the 1
       27.8 mV, errors 0 (own run of 4d2c526; CI attempt on db57368): met
   * - DR13
     - tail current at 250 kb/s
     - minor
     - one S2 fraction serves both rates; six base fingers off at 250 kb/s (x2), where the
       tail needed is about six codes lower
     - power_250k
     - 0.607 mW at tt (CI run); met
   * - DR14
     - detector-to-detector offset
     - serious
     - one shared replica; clamp without a mirror; matched devices interleaved in the layout
     - own row det_offset (50 samples, tt and ff_hot)
     - -3.94 / +3.77 mV tt, -4.04 / +4.36 mV ff_hot (CI run, det bench); met
   * - R1
     - the tail DAC kicks the shared reference at every frame edge
     - serious
     - tail flows through the quench; the DAC has its own reference nb (a PTAT core, no
       switching block on it), the others take nbc; S2 steered to a dummy held at the tail
     - osc kick_mv, tau_err_pct (own row tau_agreement)
     - tau_err_pct <= 4.65 % (CI run), met; kick_mv 55.7 / 22.0 / 74.7 mV drains and 1.97 /
       0.78 / 0.94 mV nb at tt / ss_cold / ff_hot (CI run) against 5 and 0.5 mV: pending
       (bias_kick), the bank's switching moves the tank common mode at the Q2 and C starts
   * - R2
     - the held difference is a small difference of two large discharges
     - serious
     - no mirror between clamp and h; static-gate clamp sources of W=1.5 L=20
     - det_offset, det_gain
     - gain_err_pct -0.93 / -1.44 / -1.25 %; clamp matching 0.52 % sigma against 0.4 %
       (pending: det_clamp_match); make mismatch (5 seeds, rx500 at tt, on 35f162c): errors
       0, held differences 35.0 to 73.2 mV (on 72e210d one sample held 24.6 / 29.2 mV)
   * - R3
     - hold nodes leave the mirror's range at ff_hot
     - serious
     - I_clamp x 800 ns / C_h 0.26 to 0.32 V
     - own row hold_floor (rx500 hold_margin_mv)
     - rx500 hold_margin_mv >= 444.5 / 508.1 / 406.6 mV at tt / ss_cold / ff_hot (CI attempt on db57368; before: 499.4 / 548.4 / 465.2, CI run); met
   * - R4
     - the tail DAC in triode
     - serious
     - vcmn replica retuned; 24 um tail switch
     - dac_headroom
     - met (DR4)
   * - R5
     - 250 kb/s not trimmed; rx250 blind to a stuck data bit
     - serious
     - the S2 fraction balances both rates; rx250 prints the trim's ratio; a 1 after a 0
     - own row tau_balance_250k; decode_bit_250k
     - rx250's trim 0.991 at tt (own run of bff9736), met; six base fingers follow the
       rate, so both rates trim to the same codes (10 / 28 / 49 at the extremes and tt)
   * - R6
     - measurements that read the wrong data or check nothing
     - serious
     - tto.tcl reads the run folder alone; the exit-status test reads the status; rx.tcl
       takes a recovered operating point as a warning (benches/ngspice_log.tcl); osc's
       frequency guard ends the run
     - tests run-folder-*, program-exit, tests/nglog.test
     - each fails on its broken form (doc/failures.md); rx500 at tt, -40 C, 1.62 V now
       trims and decodes (errors 0, first-cut circuits)
   * - R7
     - the schematic not drawable
     - moderate
     - redrawn in the layout's fingers; srr_osc, srr_bank, srr_dets drawn
     - lvs of each drawn cell
     - drc, lvs, pex pass (signoff/srr_osc.toml, srr_bank.toml, srr_det.toml)
   * - R8
     - the S2 step fixed units; bit 1 collapses where the tail trims low
     - serious
     - S2 as a fixed fraction of every finger
     - tau_balance; the crossings; own rows decode_cold and held_difference_cold
     - balance met at the three corners; tt, -40 C, 1.98 V trims to code 18 and decodes
       (45.7 / 61.1 mV; own run of bff9736); codes 8 to 50 at every crossing; with 0.5 ohm
       of tank metal no code at tt (pending: tail_range); ff, -40 C, 1.98 V trims to code 8
       with an AC ratio of 1.094 and bit 1 holds 28.9 mV (own run of db57368; pending:
       held_difference_ff_cold_hv)
   * - R11
     - no tail code trims at ss, 85 C, 1.62 V, which the crossings leave out
     - serious
     - none yet
     - review runs at that crossing
     - C-only: code 63, none spare, decodes; RC: decoded wrong; open (tail_range, osc_rc)
   * - P1
     - the detectors' quiescent current gives an offset of its own
     - serious
     - dead zone above I_q before the clamp; shared replica
     - det_offset at tt and ff_hot
     - met (DR14)
   * - P2
     - a gain mirror matched by area is slower than the sample
     - serious
     - no mirror in the signal path
     - det_gain (two steps 175 ns apart)
     - -0.93 / -1.44 / -1.25 %; met
   * - P3
     - steering the tail into a dump cannot start up in time
     - serious
     - the tail flows through the quench; nbc from two copies into 1.6 pF (0.3 us; 2.1 uA
       into 3.3 pF took 2 us at ss_cold and lost the first valid bit)
     - rx500 settle_pct; the first valid bit
     - settle_pct -0.146 / -0.146 / -0.091 %, first valid bit decoded at the three corners
       (own runs of bff9736); met
   * - P4
     - power and the DAC's top range
     - serious
     - IA at 62 uA; code registers on a gated clock (logic 7.7 uA, was 11); tank metal
       0.08 ohm (osc) and 0.10 ohm (bank) calculated
     - rx500 power_mw; bank with rmetal 0.5 and 1 ohm
     - 0.655 mW at tt with the logic (own run of 4d2c526): pending (power); with 0.5 ohm
       no tail code at tt and ss_cold, code 62 at ff_hot (make crossings' metal run):
       pending (tail_range)
   * - P5
     - the CI budget on extracted netlists
     - moderate
     - m copies; the bank's reduced extraction; tau from the second frame
     - run times in the README
     - CI run of 2d09bd1: shrsr9 sign-off 2850 s, whole CI 3112 s, 240 CPU-minutes; rx500
       1459 to 1606 s a corner: over budget, pending (rx500_time)
   * - case 1
     - start-up from en unchecked
     - serious
     - rx benches start from en = 0 and raise en at 40 ns; nbc's start-up sped up (P3)
     - rx500 settle_pct and the first valid bit
     - first valid bit decoded at tt, ss_cold, ff_hot and at -40 C, 1.98 V (own runs of
       bff9736); met
   * - case 2
     - C-only extraction leaves out the tank's wiring loss
     - serious
     - srr_osc and srr_bank extracted with rc; the bank's RC netlist is too large to
       simulate in the receiver, so its C-only extraction carries the RC extraction's tank
       resistance (0.33 ohm to the fixed gates, 0.10 ohm to the units)
     - bank_q on the RC-extracted bank (signoff/srr_bank.toml)
     - bank_q 165.5 / 148.8 / 180.8 (signoff run of srr_bank.toml); met

Crossings
---------

``make crossings`` on bff9736 (bank, det and cmp at the seven crossings; the bank with 0.5
and 1 ohm of metal at each tank node at tt, ss_cold and ff_hot):

- bank: every crossing trims, tail codes 18 (tt, -40 C, 1.98 V), 30 (ss, -40 C, 1.98 V), 8
  (ff, -40 C, 1.98 V), 33 (ff, 85 C, 1.62 V), 22 (tt, -40 C, 1.62 V), 14 (ss, res and cap
  low), 50 (ff, res and cap high); fmin 814.6 to 880.3 MHz, fmax 934.9 to 963.0 MHz, step
  0.87 to 1.47 MHz.
- cmp: met at every crossing (offset -0.02 mV nominal, decision 0.46 to 2.48 ns).
- det: met at six crossings; at ff, 85 C, 1.62 V the detectors do not discharge (pending
  det_hot_low). The bench drives them there with ss_cold's tank amplitude (0.25 V) chosen
  from the supply, while the tank trims to 364 uA at that crossing; the receiver at that
  crossing decodes, errors 0, 35.6 / 56.4 mV (own run of bff9736).
- tank metal: with 0.5 ohm at each node no tail code at tt and ss_cold, code 62 at ff_hot;
  with 1 ohm none (pending tail_range). The drawn tank has about 0.18 ohm in all.
- rx500 at -40 C, 1.98 V (the own rows' point, run at each corner): errors 0; 45.7 / 61.1 mV
  at tt, 26.3 / 52.6 mV at ss, 29.4 / 73.4 mV at ff (own runs of bff9736, as printed, frame
  1 first). With 25 % more detector bias (db57368), bit 0 / bit 1: 76.3 / 55.3 mV at tt (CI
  attempt on db57368), 31.5 / 65.2 mV at ss and 92.1 / 28.9 mV at ff (own runs of db57368):
  bit 1 at ff is under 30 mV (pending held_difference_ff_cold_hv).
