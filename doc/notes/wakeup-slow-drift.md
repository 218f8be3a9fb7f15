# Slow frequency drift after the clamp's release

## What failed
On the extracted core with the reworked gyrator and varactor, the wakeup bench stops at 4 of 5 corners on its own settling check, because its last two 40 ns windows differ by more than 0.1% in frequency.

## What the waveform shows
We reran the tt deck of the wakeup bench by hand (the after_edge deck of `signoff sim -j 2 --out build/h7/base_wakeup signoff/vco.toml wakeup --corner tt --samples 0`, code 7, 5 ps steps, run to 431.65 ns with the nodes below saved, extracted core, 2026-12-24 21:48 UTC). PD falls at 31.65 ns, BIAS_EN rises at 94.6 ns, the clamp lets go at 157.0 ns and READY rises at 219.6 ns. Each row is a 20 ns window. Frequency and amplitude were measured at the outputs, and the other columns are window means.

| Window start (ns) | Frequency (GHz) | Output (mVpp) | VB (V) | Tank CM (V) | VTUNE (V) |
|---|---|---|---|---|---|
| 120 (clamped) | | | 0.549 | 0.954 | 0.993 |
| 140 (clamped) | | | 0.504 | 1.060 | 0.939 |
| 220 | 0.7012 | 661 | 0.328 | 1.043 | 0.895 |
| 260 | 0.6940 | 659 | 0.309 | 1.043 | 0.896 |
| 300 | 0.6908 | 658 | 0.300 | 1.043 | 0.898 |
| 340 | 0.6892 | 658 | 0.296 | 1.043 | 0.899 |
| 400 | 0.6882 | 657 | 0.294 | 1.043 | 0.900 |

From 220 ns on, the X common mode, the gyrator's Gm1 gate bias (G1P, G1N), the three tails, VBN, VBNC, VBP, the band DAC's filtered gate (vbn_filtered) and the pull-up gates PGT and PGX all stay within about 1 mV. Only the varactor's source and drain bias VB and the coupled nodes GP and GN keep moving. VB and the frequency both decay with a time constant of about 50 ns. The frequency follows VB at about 380 MHz/V. VTUNE moves by 4 mV because the bench's loop-filter node (10 kohm, 2 pF) is pulled by the varactor gates, which is a consequence and not a cause.

## Cause
The drift is in the core, in vco_varactor's bias network. GP and GN each return to VB through R1 or R2 (about 6 kohm), and VB is a divider from the tank (R3 and R4, about 51 kohm each from TP and TN, and R5, about 10 kohm to VSS). For a common-mode change, the network is

tau = (R1 || R2 + R3 || R4 || R5) x (C_GP + C_GN) = (3.0 + 7.2) kohm x about 4.7 pF = about 48 ns,

where each of GP and GN carries its 1.8 pF coupling capacitor, the varactor and about 0.22 pF of wiring. The schematic's 14 ns for the coupled node leaves out the divider's own 7.2 kohm, which both nodes share.

The disturbance comes at BIAS_EN rather than at the clamp's release. The tank's common mode rises from 0 to about 1.04 V, and through the 1.8 pF capacitors GP and GN follow most of that step, so VB reads 0.55 V at 120 ns against its final 0.294 V. The release adds only a differential step on GP and GN, which settles through R1 and R2 in about 14 ns (GP and GN agree by 240 ns). The common-mode tail then lasts well past READY, which comes 125 ns (2.6 time constants) after BIAS_EN.

To confirm the cause, we held VB at 0.2935 V with an ideal source in a scratch copy of the extracted netlist and reran the same deck (diagnostic only, 2026-12-24 21:55 UTC). The frequency then reads 0.6882 GHz in the window at READY and 0.6876 GHz at 400 ns, a drift of 0.09% over 180 ns against 1.9% without the source.

## Proposed change to the core
The common-mode time constant of the varactor bias must come down to about 20 ns or less. The kick at BIAS_EN is about 0.26 V on VB, or 14% in frequency, and it must decay below 0.1% within the 100 ns from shortly after BIAS_EN to READY.

We propose to return R1 and R2 to a stiff VB of under 1 kohm, generated apart from the tank and switched off with BIAS_EN (for example a source follower fed by the bias cell). Then tau is R1 x C_GP, about 14 ns, as the experiment above shows. This also removes the divider from the tank to VSS, which is a power-down current path, and about 29 uA of DC current from the tank in operation. VB would then no longer track the tank's common mode, so the varactor_edge row and the VTUNE sweep must be rechecked.

If the divider must stay, its Thevenin resistance has to fall. With R3, R4 and R5 five times lower (about 10, 10 and 2 kohm), tau is about (3.0 + 1.4) kohm x 4.7 pF = 21 ns, at the cost of about 146 uA through the divider and more loading of the tank.

The wakeup bench's drift figure (final_drift_pct) and frequency error at READY (freq_err_pct) judge either change.

## Status
The divider is gone. VB now comes from a replica follower with a flipped follower beside it, fed by VBP and VBN and switched by BIAS_EN (see the note on the VB source of vco_varactor). VB's impedance is below 120 ohm up to 10 MHz at every corner, so the common-mode time constant of GP and GN is about 14.5 ns, set by R1 and R2 alone. On the extracted core VB settles at 0.294 V at tt and holds within 0.1 mV from 240 ns on.

The wakeup bench on the extracted core now meets every wake-up row at ss_cold, ss_hot and ff_hot (final_drift_pct 0.093, 0.030 and 0.078). At tt (0.151) and ff_cold (0.116) it still stops on its settling check. What drifts there is VTUNE, the bench's 10 kohm and 2 pF node, which recovers with a time constant of about 30 ns from the charge that the varactor gates put onto it at BIAS_EN and at the clamp's release. Driving VTUNE through 10 ohm brought the tt figure of the first cut from 0.166 to 0.015%. The row stays open, and the options measured so far are listed in the VB source note. Mismatch samples were not run.
