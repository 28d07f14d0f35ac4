# srr_bank

srr_bank is the oscillator's 7-bit binary capacitor bank across tank_p and tank_n: 127
identical units, each two 1.95 um MIMs from the tank nodes to middle nodes that a 4 um NMOS
switch joins, tune the tank in steps of about 1 MHz, and two LVT gate capacitors of 528 um a
side give the fixed part. It has no bias input: a unit whose bit is 1 holds its middle
nodes at VSS through the switch and a small pull-down, and a unit whose bit is 0 lifts them
towards VDD - |Vtp| through a PMOS and two diode-connected PMOS that then sit at megohms, so
only the switch's junctions load an off unit. Its modes are the 128 codes on b0 to b6 (b0 the
least significant bit, 1 connects), which the sequencer sets for the f1 and the f2 sample.
Over corners the MIM units move by +23/-20 % (area and edge terms) while the gate oxide moves
under 5 %, and the drawn wiring adds about 0.3 pF across the tank, which the smaller fixed
capacitor makes up for.

The drawn cell (layout/srr_bank.tcl, `make layout`, picture `make layout-png`) places the
units in eight rows of sixteen and the fixed capacitors in a column on their left, as 1 um
LVT fingers in blocks of two rows, each gate contacted at both ends. In the RC extraction a
finger's gate sits behind about 142 ohm of contact and poly (227 ohm at the first drawing's
3.125 um), so each tank port reaches its 528 fixed gates through 0.33 ohm instead of 1.30,
and the bank's Q with an ideal 20 nH coil is at least 149 over the three corners (ss_cold).
The cell is 19,777 um^2 with 2,551 fF of wiring capacitance on all its nets (CELL.area_um2 and
CELL.wiring_fF of `signoff run signoff/srr_bank.toml`, 2026-12-21).
