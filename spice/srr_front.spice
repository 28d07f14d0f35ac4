* srr_front: the analog front of shrsr9, one level that wires the blocks (included by benches).
* bias, common-gate IA, quenched complementary oscillator with its 7-bit bank and 6-bit tail DAC,
* and the two detectors (det1 integrates the f1 sample onto h1, det2 the f2 sample onto h2).
* Until the blocks are drawn, the wiring carries marked wire-load estimates:
* 50 fF on each tank node, 20 fF on each hold node.
.subckt srr_front VDD VSS rf_in tank_p tank_n ibias en quench tail_en s2
+ tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 b4 b5 b6 det_rst det1_en det2_en x2 h1 h2 nb
xbias VDD VSS ibias en nb vrst vbia vcmn srr_bias
xia   VDD VSS rf_in tank_p vbia quench srr_ia
xosc  VDD VSS tank_p tank_n tail quench tail_en vcmn srr_osc
xbank VDD VSS tank_p tank_n b0 b1 b2 b3 b4 b5 b6 srr_bank
xtail VDD VSS tail tc0 tc1 tc2 tc3 tc4 tc5 s2 nb srr_tail
xdetb VDD VSS nb dvg dvcl dvdz dvsr srr_det_bias
xdet1 VDD VSS tank_p tank_n det1_en det_rst x2 h1 vrst dvg dvcl dvdz dvsr srr_det
xdet2 VDD VSS tank_p tank_n det2_en det_rst x2 h2 vrst dvg dvcl dvdz dvsr srr_det
Cw_tank_p tank_p VSS 50f ; wire-load estimate (tank node, until srr_osc and srr_bank are drawn)
Cw_tank_n tank_n VSS 50f ; wire-load estimate (tank node, until srr_osc and srr_bank are drawn)
Cw_h1 h1 VSS 20f ; wire-load estimate (hold node, until srr_det is drawn)
Cw_h2 h2 VSS 20f ; wire-load estimate (hold node, until srr_det is drawn)
.ends srr_front
