# vco_bias and vco_band_dac: minimum-length logic leaked 3.8 uA

The first power-down run at ff_hot drew 3.8 uA from VDD, all of it in the enable logic. A minimum-length pfet_01v8 (L=0.15) leaks 0.11 uA per um of width at ff, 1.98 V and 105 C, while at L=0.25 it leaks 10 pA and at L=0.35 less. Every logic PMOS is now L=0.35 and every logic NMOS L=0.25, and the bias plus the DAC logic draw 3.4 nA at ff_hot (bias_wake, ipd_ua). The gates are slower, which the 40 ns wake budget can easily afford.
