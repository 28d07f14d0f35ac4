* srr_dets: both detectors of shrsr9 and their shared bias, as drawn in one cell
.include srr_det.spice
.subckt srr_dets VDD VSS tank_p tank_n det1_en det2_en det_rst x2 h1 h2 vrst nb
xdetb VDD VSS nb dvg dvcl dvdz dvsr srr_det_bias
xdet1 VDD VSS tank_p tank_n det1_en det_rst x2 h1 vrst dvg dvcl dvdz dvsr srr_det
xdet2 VDD VSS tank_p tank_n det2_en det_rst x2 h2 vrst dvg dvcl dvdz dvsr srr_det
.ends srr_dets
