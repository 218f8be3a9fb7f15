# vco_band_dac: no headroom at the real tail levels

## What failed
bias_op now holds each tail 50 mV below the lowest level it reaches in the oscillating macro at code 7 (levels and their run are listed in the deck). At those levels every corner fails bias_headroom (`signoff sim signoff/vco.toml bias_op --corner CORNER`, schematic, 2026-12-24 14:11 UTC):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| least V_DS - V_DSAT (mV) | -103 | -11 | -134 | -90 | -215 |
| lowest TAIL1 in the macro (V) | 0.286 | 0.322 | 0.333 | 0.228 | 0.233 |

## Cause
A unit needs about V_DSAT of its mirror, plus the mirror's margin, plus the switch drop, plus V_DSAT of its cascode, which is about 0.35 V at tt. The mirror's current density is fixed by the 4/0.5 input diode, so only the cascode can be made wider. We swept single units on the present VBN and VBNC from 0.6 V down (plain ngspice, schematic models, 11:55 UTC):

| Mirror, cascode (W/L in um) | tt at 0.25 V | tt at 0.2 V | ff_hot at 0.25 V | ss_hot at 0.2 V |
|---|---|---|---|---|
| 4/0.5, 4/0.5 (the unit) | -4.5% | -9.9% | -8.1% | -16.9% |
| 4/0.5, 8/0.5 | -3.4% | -7.4% | -5.9% | -12.7% |
| 4/0.5, 16/0.5 | -3.5% | -6.9% | -5.5% | -11.3% |
| 4/0.5, 8/0.5 lvt | -4.9% | -8.5% | -7.0% | -13.0% |

None comes near 1% at 0.2 V. A wider or lvt cascode on the shared VBNC only moves its source up, which the mirror does not need.

## Status
Open, and the unit is unchanged. Holding 1% down to 0.2 V needs DAC mirrors at about a quarter of the present current density on their own gate line, with a cascode line of their own set just above the mirror's edge of saturation. Both lines would then have to be charged at wake-up. The other way is a higher replica level in the core.
