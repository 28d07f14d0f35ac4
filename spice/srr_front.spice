* srr_front: the analog front of shrsr9, one level that wires the blocks
.subckt srr_front VDD VSS rf_in tank_p tank_n ibias en quench tail_en s2
+ tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 b4 b5 b6 det_rst det1_en det2_en x2 h1 h2 nbc
* The tail DAC alone takes nb; the detectors, and the comparator through the nbc port,
* take the copy.
xbias VDD VSS ibias en nb nbc vrst vbia vcmn srr_bias
xia   VDD VSS rf_in tank_p vbia quench srr_ia
xosc  VDD VSS tank_p tank_n tail quench tail_en vcmn srr_osc
xbank VDD VSS tank_p tank_n b0 b1 b2 b3 b4 b5 b6 srr_bank
xtail VDD VSS tail tc0 tc1 tc2 tc3 tc4 tc5 s2 x2 nb vcmn srr_tail
xdets VDD VSS tank_p tank_n det1_en det2_en det_rst x2 h1 h2 vrst nbc srr_dets
.ends srr_front
