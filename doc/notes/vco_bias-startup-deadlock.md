# vco_bias: VBNC and VBP held each other off

The first cut fed the VBNC stack from a PMOS unit on VBP, and cascoded the VBP sink with VBNC. VBNC = 0 with VBP = VDD is then a second stable state, and the operating point at ss_hot landed in it (TAIL current 0.15 nA). That state is also the power-down state, so nothing but leakage would move the cell out of it when BIAS_EN rose.

The keeper that holds VBNC is now fed through its own PMOS diode from a plain unit mirror on VBN, which is charged from IREF before BIAS_EN rises. The wake copy of the keeper runs whenever DETECT finds VBNC low, so a collapsed VBNC restarts itself. A supply ramp with BIAS_EN already high settles at tt, ss_cold and ff_hot.
