* vco_core: active inductor, negative-gm pair, varactors and the two common-mode loops

.subckt vco_core VDD VSS TP TN XP XN VTUNE TAIL1 TAIL2 TAIL3 VBN VBNC VBP BIAS_EN
xgyrator VDD VSS TP TN XP XN PGX PGT TAIL1 TAIL2 vco_gyrator
xnegm TP TN TAIL3 VSS vco_negm
xvaractor TP TN VTUNE VSS vco_varactor
xcmfb_tank VDD VSS TP TN CMT PGT PGT VBN VBNC VBP BIAS_EN vco_cmfb
xcmfb_x VDD VSS XP XN CMX PGX PGX VBN VBNC VBP BIAS_EN vco_cmfb
.ends vco_core
