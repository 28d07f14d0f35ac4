# srr_osc

srr_osc is the receiver's negative-resistance core across tank_p and tank_n: an NMOS and a
PMOS cross-coupled pair, each side split into unit fingers in an ABBA common centroid with
shorted dummies at the ends, cancel the loss of the external 20 nH coil and the bank, and a
wide PMOS and NMOS quench switch drawn between the two pairs holds the tank when quench is high.
Its current is the tail DAC's, taken at tail through the tail switch, and the NMOS gates are
AC-coupled from the opposite tank node by two 100 fF MIMs and held at vcmn, the bias block's
replica of the pair's gate voltage, through two poly resistors of about 100 kohm.
Its modes are tail_en, high whenever en is high so that the tail flows through every quench,
and quench, whose high level holds the tank at tens of ohms through two weak inverters that
open the switch over about 10 ns.
Over corners the pairs' gain falls hot and fast (at a fixed 230 uA the extracted core beats
the Q 20 coil's loss by 28 % at ss_cold, 8 % at tt and -9 % at ff_hot, which the tail trim makes
up), and the quenched resistance rises from 40 ohm at ff_hot to 127 ohm at ss_cold, where the
low tank common mode leaves the switches the least drive.
The drawn cell (layout/srr_osc.tcl, `make layout`, picture `make layout-png`) is 1,549 um^2
with 225 fF of wiring capacitance on all its nets (CELL.area_um2 and CELL.wiring_fF of
`signoff run signoff/srr_osc.toml`, 2026-12-21).
