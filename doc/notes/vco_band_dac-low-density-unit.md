# vco_band_dac: lower-density units for the real tail levels

bias_headroom still fails at every corner with the unit unchanged: -102 mV (tt), -11 mV (ss_cold), -134 mV (ss_hot), -90 mV (ff_cold) and -215 mV (ff_hot), each the cascode of a TAIL1 segment (`signoff sim signoff/vco.toml bias_op --corner CORNER`, schematic, 2026-12-24 17:04 UTC, after the keeper and bypass change in the note "vco_bias: wake-up settling after the DAC filter"). This note records what we tried towards holding each tail within 1% of its 0.6 V current down to about 0.2 V.

## Why the unit cannot get there on VBN and VBNC
On the shared VBNC the lowest tail voltage that keeps a cascode saturated is about VBNC minus the cascode's threshold, whatever the cascode's width, so only a lower cascode line helps. A lower cascode line only helps once the mirror itself needs less V_DS, so the mirror must run at a lower current density on a gate line of its own. The mirror's gate voltage is set by the density of the input diode in vco_bias, which also serves every other unit in the macro.

## Attempts
Each attempt is a single unit at 25 uA with its own wide-swing input diode of the same size and a cascode line from a stack of its own cascode over a triode foot, all fed by ideal 25 uA sources. The tail is swept from 0.1 to 0.7 V. These are plain ngspice runs with the kit's corner models and spinit (2026-12-24 17:04 to 17:08 UTC). "1% level" is the lowest tail voltage where the current is within 1% of its value at 0.6 V. The margins are V_DS - V_DSAT at 0.18 V, the lowest held level in bias_op.

| Unit (mirror, cascode W/L in um) | | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 4/0.5, 4/0.5 (today's unit) | loss at 0.2 V | 9.1% | 4.9% | 15.6% | 4.5% | 14.8% |
| | 1% level (V) | 0.33 | 0.29 | 0.39 | 0.29 | 0.38 |
| 1. 16/0.5, 16/0.5 | loss at 0.2 V | 1.8% | 1.3% | 3.2% | 1.4% | 3.1% |
| | 1% level (V) | 0.26 | 0.23 | 0.28 | 0.25 | 0.29 |
| | mirror, cascode margin (mV) | 9, -10 | 18, 19 | -5, -49 | 17, 25 | -6, -42 |
| 2. 32/0.5, 32/1 | loss at 0.2 V | 1.3% | 1.0% | 2.1% | 1.1% | 2.1% |
| | 1% level (V) | 0.23 | 0.20 | 0.25 | 0.21 | 0.25 |
| | mirror, cascode margin (mV) | 4, 11 | 12, 37 | -6, -22 | 11, 40 | -6, -18 |

Even at an eighth of today's density the hot corners need 0.25 V on the tail, while TAIL1 comes down to 0.233 V at ff_hot in the oscillating macro. An eighth-density DAC would also carry about 27 pF of mirror gate on its line (192 units of 32 x 0.5 um).

Attempt 3 looked at the wake-up. At BIAS_EN every on segment's mirror leaves triode and releases gate charge onto its line (the note "vco_bias: wake-up settling after the DAC filter"). We switched 192 units on at once, on a line made by two input diodes at 50 uA with 20 pF, and timed the total tail current to 1% (plain ngspice, 17:04 UTC):

| Unit | tt kick, 1% time | ff_cold kick, 1% time |
|---|---|---|
| 4/0.5, 4/0.5 | 16 mV, 153 ns | 20 mV, 151 ns |
| 16/0.5, 16/0.5 | 48 mV, 241 ns | 48 mV, 219 ns |
| 32/0.5, 32/0.5 | 65 mV, 334 ns | 64 mV, 311 ns |

The bare line is far slower than the real one, which has the reservoir and the charge balance described in the other note, but the ratio holds: a lower-density unit releases three to four times the charge, and bias_settle has about 5 ns left at ss_hot. In power-down, IREF keeps VBN charged. A DAC line of another density would need its own share of IREF, split by a PMOS pair that would lift the IREF pin by about a volt.

## Status
Closed for TAIL1, by raising TAIL1 rather than changing the unit. The Gm1 gates now sit about 0.4 V above the tank (see the note "vco_gyrator: Gm1 gates lifted above the tank"), and TAIL1 comes down only to 0.50 V at ff_hot and 0.58 V at tt in the oscillating macro. The unit is unchanged, and every TAIL1 segment holds at least 36 mV of margin in bias_op at every corner (`signoff sim signoff/vco.toml bias_op --corner CORNER`, 2026-12-25 00:13 UTC, with the levels of the extracted core).

TAIL2 and TAIL3 are now raised the same way, from the core. vco_cmfb's replica level is higher and limited by the supply (see the note "vco_core: tail levels and the common-mode reference"), and every TAIL2 and TAIL3 segment holds 28 to 47 mV of margin in bias_op at tt, ss_cold, ff_cold and ff_hot (`signoff sim signoff/vco.toml bias_op --corner CORNER`, 2026-12-25 01:10 UTC, with the levels of the extracted core). TAIL1 rose with the tank (lowest 0.70 V at tt and 0.75 V at ff_hot), and its segments keep 40 to 50 mV. bias_headroom still fails at ss_hot, where the TAIL2 and TAIL3 cascodes are 88 and 99 mV short, because at 1.62 V the tank and X cannot sit high enough for the cascodes and still leave the PMOS loads their room. No unit that fits the present bias scheme holds 1% at 0.2 V at the hot corners, so the findings above still apply there. dac_range is unchanged at 2.756 to 2.878 (`signoff sim signoff/vco.toml dac_sweep --corner CORNER`, 2026-12-24 16:38 UTC), since the unit and the DAC law are as they were.
