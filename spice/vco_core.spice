* vco_core: active inductor, negative-gm pair, varactors and tank common-mode loop

.subckt vco_core VDD VSS TP TN XP XN VTUNE TAIL1 TAIL2 TAIL3 VBN VBNC VBP BIAS_EN
xgyrator VDD VSS TP TN XP XN PGATE CMS TAIL1 TAIL2 vco_gyrator
xnegm TP TN TAIL3 VSS vco_negm
xvaractor TP TN VTUNE VSS vco_varactor
xcmfb VDD VSS TP TN CMS PGATE PGATE VBN VBNC VBP BIAS_EN vco_cmfb
.ends vco_core
