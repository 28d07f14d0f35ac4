# srr_bank

srr_bank is the oscillator's 7-bit binary capacitor bank across tank_p and tank_n: 127
identical units, each two 1.95 um MIMs from the tank nodes to middle nodes that a 4 um NMOS
switch joins, tune the tank in steps of about 1 MHz, and two LVT gate capacitors of 575 um a
side give the fixed part. It has no bias input: a unit whose bit is 1 holds its middle
nodes at VSS through the switch and a small pull-down, and a unit whose bit is 0 lifts them
towards VDD - |Vtp| through a PMOS and two diode-connected PMOS that then sit at megohms, so
only the switch's junctions load an off unit. Its modes are the 128 codes on b0 to b6 (b0 the
least significant bit, 1 connects), which the sequencer sets for the f1 and the f2 sample.
Over corners the MIM units move by +23/-20 % (area and edge terms) while the gate oxide moves
under 5 %, and the drawn wiring adds about 0.3 pF across the tank, which the smaller fixed
capacitor makes up for; by the extracted resistors, that capacitor's gate contacts and poly
(about 227 ohm a finger) are the drawn bank's largest loss, which holds its Q near 100.
The drawn cell (layout/srr_bank.tcl, `make layout`, picture `make layout-png`) is 18,925 um^2
with 2,276 fF of wiring capacitance on all its nets (CELL.area_um2 and CELL.wiring_fF of
`signoff run signoff/srr_bank.toml`, 2026-12-21).
