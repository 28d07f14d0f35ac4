# srr_det

srr_dets is the receiver's pair of time-to-oscillate detectors with their shared bias: each
detector's LVT pair, AC-coupled across tank_p and tank_n, pulls its node d down once the tank
oscillates, which steers a static-gate clamp current of about 1 uA from the dump into its hold
cap (h1 or h2, 2.83 pF), so that h falls at a fixed rate for as long as the tank oscillates.
Its only reference is nb, the copy of the ibias diode's gate from srr_bias, from which one
srr_det_bias in the middle of the cell makes the dead-zone, clamp and steering references and
the LVT replica that biases both pairs' gates; det1 is drawn on the left and det2 as its mirror
image on the right, with their clamp sources and dead-zone sources interleaved among the bias's
own units.
det1_en and det2_en let each detector integrate (low, they open its source returns and its
hold switch), det_rst resets both hold caps to vrst together, and x2 adds the equal spare cap
to each hold node for 250 kb/s (the spare sits on vrst otherwise).
Over corners the discharge rate with the tank at full amplitude follows the clamp current, 315
mV/us at ss_cold, 344 at tt and 373 at ff_hot on the extracted cell (4 to 6 % below the
schematic, mostly 139 fF of extracted top-plate wiring on each hold node), while the two
detectors' rates differ by at most 0.006 %.
The drawn cell (layout/srr_det.tcl, `make layout`, picture `make layout-png`) is 22,064 um^2
with 1,277 fF of wiring capacitance on all its nets (CELL.area_um2 and CELL.wiring_fF of
`signoff run signoff/srr_det.toml`, 2026-12-21).
