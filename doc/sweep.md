# Input-power sweep

The receiver without mismatch decodes pattern 1 0 1 at 500 kb/s without error from -90 to
-30 dBm available at tt, 27 C, 1.8 V (transistors, d_cosim sequencer), and fails from -25 dBm
up: bit 1 comes out as 0 with a held difference of the wrong sign. The held difference stays
at or above the held_difference row's 30 mV from -80 to -40 dBm. It is 27.71 mV for bit 1 at
-90 dBm and 3.17 mV for bit 0 at -30 dBm. That 3.17 mV lies inside the comparator's offset
(-6.28 to +5.35 mV at 3 sigma, CI run of 92e210c), so a die decodes at -30 dBm only if its
offset is small. The strongest point with both bits clear of the offsets is -40 dBm
(46.43 / 56.63 mV).

Run: make sweep on de4a1e7, 2026-12-21 (-80 to -20 dBm in 10 dB steps), and the points
-90 and -25 dBm by their targets (make build/sweep/p-90.rc build/sweep/p-25.rc) on bac6b71,
2026-12-21, whose rx.tcl and circuits equal de4a1e7's. Each point is rx500 (benches/rx.tcl)
in its own signoff sim with pin_dbm set; -60 dBm is the bench's own amplitude, 632.5e-6 V.
Table by meas/sweep.tcl (build/sweep/table.md, copied here); curve doc/held_pin.png, make plots.

| P_in (dBm) | errors | held difference bit 0 / bit 1 (mV) | least hold margin (mV) | power (mW) | result |
|---|---|---|---|---|---|
| -90 | 0 | 43.21 / 27.71 | 610.0 | 0.6549 | decoded, held difference under 30 mV |
| -80 | 0 | 53.38 / 44.25 | 555.4 | 0.6551 | decoded |
| -70 | 0 | 51.79 / 45.09 | 501.1 | 0.6552 | decoded |
| -60 | 0 | 53.42 / 46.21 | 444.5 | 0.6554 | decoded |
| -50 | 0 | 60.11 / 57.97 | 385.7 | 0.6557 | decoded |
| -40 | 0 | 46.43 / 56.63 | 334.8 | 0.6569 | decoded |
| -30 | 0 | 3.17 / 30.24 | 307.1 | 0.6667 | decoded, held difference under 30 mV |
| -25 | 1 | 1.78 / -0.92 | 298.9 | 0.6901 | 1 error, held difference under 30 mV |
| -20 | 1 | 1.72 / -1.53 | 294.8 | 0.7552 | 1 error, held difference under 30 mV |

Bit 0 is frame 1 (f1), bit 1 frame 2 (f2); the hold margin is the least distance of either
hold node from a rail in the two data frames.

- The transient has no noise: the weakest decoded point is the weakest run, not a
  sensitivity. The sensitivity row is the model's (bit error rate estimate).
- Strong inputs: the tank's envelope early in each sample follows the input (0.64 mV at -80
  dBm, 159 mV at -30 dBm, 25 ns into frame 1's S1; rx_env.dat of each point), so from about
  -30 dBm both samples pass 150 mV within 25 ns, on tone or 8 MHz off it, and both detectors
  integrate almost the whole phase: the difference collapses.
- Frame 0 (a 1 before the first valid) holds 22.5 mV at -90 dBm and 275.0 mV at -20 dBm
  (command.log of each point); it is not judged.
