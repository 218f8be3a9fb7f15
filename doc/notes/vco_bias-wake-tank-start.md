# Wake-up: the tank's swing at BIAS_EN comes from its common mode

In the wakeup bench at ss_cold the clamped tank swings to about -1.1 V differential some 25 ns after BIAS_EN, rings, and sits at -0.96 V until the clamp lets go. We saved the bias lines, tails, X nodes and the pull-up gates of one whole-macro run to see where this comes from (the after_edge deck of `signoff sim signoff/vco.toml wakeup --corner ss_cold --samples 0` at code 1, rerun by hand to 170 ns with more nodes saved, schematic, 2026-12-24 17:25 UTC).

| Time (ns) | What happens |
|---|---|
| 94.9 | BIAS_EN crosses VDD/2 |
| 100 to 110 | VBNC rises to within 30 mV of its level, and the tail nodes stay near 0 V |
| 112 to 116 | the clamp's source and sink come up and lift XP to 0.49 V and XN to 0.17 V, while the tank is still at 0 V |
| 113 to 118 | the tank's common-mode loop pulls PGT down from VDD, and the pull-ups start to charge the tank |
| 117 to 124 | the tank's common mode rises from 0 to 1.18 V. The negm and Gm2 tails start to conduct once it passes about 0.5 V, and the negm pair latches the tank to the side that the clamped X picks, reaching -1.11 V at 122 ns |
| 124 to 135 | the common mode overshoots and rings back to 1.1 V, and the differential rings between -0.76 and -1.22 V |
| 135 to 157 | the tank sits at -0.96 V until CLAMP falls |

So the swing is not a kick from the bias lines, which have settled before the tank moves. It comes from the tank's start from its power-down level, which nothing defines: the tank floats to 0.003 V at ss_cold and to 1.73 V at tt (same bench at tt, 17:02 to 17:08 UTC). The loop then has to slew it by about 1.1 V with the pairs cut off for the first half of that. A power-down tie of the tank to a defined level would belong in the core. We changed nothing, because the tank is latched to the right side long before the release and the figures at READY hold at every corner (wakeup bench, schematic, 17:02 to 17:24 UTC):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code | 2 | 1 | 5 | 0 | 4 |
| f_ghz | 0.9411 | 0.9168 | 1.0095 | 0.9251 | 1.0418 |
| ready_ns | 188.48 | 188.72 | 188.63 | 188.42 | 188.42 |
| freq_err_pct | 0.160 | 0.218 | 0.048 | 0.084 | 0.073 |
| amp_err_pct | 0.07 | 0.07 | 0.07 | 0.03 | 0.01 |
