* vco_top: the macro, and vco_analog, everything of it but the wake-up logic

* Estimated wire loads of the nets between blocks, one capacitor per long net.
* They are estimates, not devices, so they stay out of every leaf's LVS. The
* tank, X and tail nets carry none here, as the core's extracted netlist
* holds their wiring.
.subckt vco_analog VDD VSS IREF VTUNE B0 B1 B2 BIAS_EN CLAMP BUF_EN OUTP OUTN
xbias VDD VSS IREF BIAS_EN VBN VBNC VBP vco_bias
xdac VDD VSS VBN VBNC BIAS_EN BUF_EN B0 B1 B2 TAIL1 TAIL2 TAIL3 vco_band_dac
xcore VDD VSS TP TN XP XN VTUNE TAIL1 TAIL2 TAIL3 VBN VBNC VBP BIAS_EN PGT PGT PGX PGX vco_core
xclamp VDD VSS XP XN CLAMP VBN VBNC VBP vco_clamp
xbufferp VDD VSS TP OUTP BUF_EN VBN VBNC vco_buffer
xbuffern VDD VSS TN OUTN BUF_EN VBN VBNC vco_buffer

* wire loads
cwire_vbn VBN VSS 40f
cwire_vbnc VBNC VSS 40f
cwire_vbp VBP VSS 40f
cwire_outp OUTP VSS 20f
cwire_outn OUTN VSS 20f
.ends vco_analog

* vco_wake comes from spice/vco_wake_cosim.spice (sequencer co-simulated) or from
* build/logic/vco_wake_gates.spice (its gate netlist), whichever the bench includes.
.subckt vco_top VDD VSS IREF PD CLK32 B0 B1 B2 VTUNE OUTP OUTN READY
xwake VDD VSS PD CLK32 BIAS_EN CLAMP BUF_EN READY vco_wake
xanalog VDD VSS IREF VTUNE B0 B1 B2 BIAS_EN CLAMP BUF_EN OUTP OUTN vco_analog
cwire_bias_en BIAS_EN VSS 30f
cwire_clamp CLAMP VSS 20f
cwire_buf_en BUF_EN VSS 20f
.ends vco_top
