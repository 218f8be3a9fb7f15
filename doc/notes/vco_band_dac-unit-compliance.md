# vco_band_dac: the unit cannot hold 2% down to 0.25 V at tt

With the W=4 L=0.5 mirror under a W=4 L=0.5 cascode at 25 uA, BSIM gives each device a V_DSAT of about 0.15 V at tt, and the pair loses 4.3% of its current between 0.6 V and 0.25 V on the tail. At ss_cold the same drop is 2.1%, and at 0.3 V it is 0.9%, so the ss_cold row holds while the tt row at 0.25 V fails. Moving the keeper foot, which trades the mirror's margin against the cascode's, never did better than 4.0% at tt (foot widths 0.42 to 2.5 um).

A prototype with the switch at the mirror's source compared other units at tt and 0.25 V:

| Mirror, cascode (W/L in um) | Loss at 0.25 V, tt |
|---|---|
| 4/0.5, 4/0.5 (the unit) | 4.0% |
| 4/0.5, 8/0.5 | 2.3% |
| 4/0.5, 8/0.35 | 1.9% |
| 8/0.5, 8/0.5 | 1.4% |

The last two meet the row, at the cost of about 1.4 to 2 times the gate capacitance on VBNC (and twice on VBN for the last), which slows the wake-up. Every other block is being built on the present unit, so we kept it and left the tt row at 0.25 V open.

The figures here come from plain-ngspice development runs of the block benches on the schematic netlists, not from a signoff run.
