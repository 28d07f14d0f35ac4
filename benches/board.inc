* board.inc: the board around shrsr9, a bench include (not part of the macro).
* Coil: 20 nH differential, Q = 20 at 915 MHz as a series R:
*   R = w L / Q = 2 pi 915e6 x 20e-9 / 20 = 5.75 ohm.
* Match: an L section from the 50 ohm source up to the IA's Rin of about 500 ohm,
*   Q = sqrt(500/50 - 1) = 3; shunt L at rf_in (also the IA's DC path to VSS):
*   X = 500/3 = 167 ohm -> 29 nH; series C at the source: X = 3 x 50 = 150 ohm -> 1.16 pF.
* Ports: src (50 ohm source node, after its 50 ohm), rf_in, tank_p, tank_n, VSS.
.subckt srr_board src rf_in tank_p tank_n VSS
Lcoil tank_p ncoil 20n
Rcoil ncoil tank_n 5.75
Cser src rf_in 1.16p
Lsh rf_in VSS 29n
.ends srr_board
