* vco_core: active inductor, negative-gm pair, varactors and the two common-mode loops

* Each common-mode amplifier's output (AOUT_T, AOUT_X) and the gates that it
* drives (PGT, PGX) are separate ports, so that a bench can break either loop
* on the drawn core. vco_top joins them.
.subckt vco_core VDD VSS TP TN XP XN VTUNE TAIL1 TAIL2 TAIL3 VBN VBNC VBP BIAS_EN
+ AOUT_T PGT AOUT_X PGX
xgyrator VDD VSS TP TN XP XN PGX PGT TAIL1 TAIL2 VBP vco_gyrator
xnegm TP TN TAIL3 VSS vco_negm
xvaractor TP TN VTUNE VSS VDD VBN VBP BIAS_EN vco_varactor
xcmfb_tank VDD VSS TP TN CMT AOUT_T PGT VBN VBNC VBP BIAS_EN vco_cmfb
xcmfb_x VDD VSS XP XN CMX AOUT_X PGX VBN VBNC VBP BIAS_EN vco_cmfb
.ends vco_core
