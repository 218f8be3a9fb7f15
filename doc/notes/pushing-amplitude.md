# Supply pushing and the amplitude

## What failed
The midband bench read 202 MHz/V at ss_hot against the 100 MHz/V row in the first full signoff run (started 04:26 UTC), and 154.9 MHz/V in the clean-clone CI run started 14:24 UTC, while the other corners read 9.8 to 86 MHz/V. Between 1.62 and 1.98 V the tank swing at ss_hot grew from 408 to 524 mVpp per side and the frequency fell with it.

## Cause
At ss_hot the negm tail gives more swing than the tank pull-ups can hold at 1.62 V, so the swing is limited by headroom there (about 0.3 V of V_SD left at the crest) and by current above it. Gm1 saw the whole tank swing: with 0.45 mA of tail at code 5 and about 1.7 mS, its pair was fully switched at the crest. Its large-signal Gm1 therefore fell as the swing grew, L = Cx/(Gm1 Gm2) rose, and the frequency followed the supply through the amplitude. The gyrator_drive bench also shows Gm2 fully switched at the crest at the planned swing (see the note on the gyrator alone at 1 GHz), which adds to the same effect.

## Design
Gm1 is now driven from the tank through a capacitive divider, so that the pair sees about a third of the tank swing at the same DC level and headroom:

| Part | Size | Function |
|---|---|---|
| C5, C6 | 5.3x5.3 MIM, about 60 fF | from TP and TN to the divider nodes F1P and F1N |
| Gm1 | 40/0.5 nfet_01v8_lvt, nf = 4 | about 120 fF of gate, the divider's lower arm |
| R1, R2 | res_high_po 40/0.35, about 38 kohm | hold F1P and F1N at the tank level |
| R3, R4 | two res_high_po 0.8/0.35 in parallel, about 0.9 kohm | in series with each Gm1 gate |
| R5 | res_high_po 19/0.35, about 20 kohm | across F1P and F1N |
| Cx | two 2x2 MIMs | cut to match the smaller Gm1, so the bands stay where they were |

The divider alone fixed the pushing but cost the active inductor most of its Q: with Cx cut, the X nodes' own conductance weighs twice as much, and the output amplitude at ff_cold, code 7, VTUNE 1.6 V fell from 315 to 209 mVpp (dev decks of the first cut and of attempt 3 with the first varactor, 16:47 UTC). R3 and R4 make the divider a low-pass whose phase lag grows with frequency, and a lag in the gyrator loop raises the inductor's Q. R5 adds a lead that falls with frequency. Together they lift the Q at the fast, high codes, where the swing is smallest, and trim it at the slow, low codes, where the swing and the compression are largest.

## Attempts
All figures are from the schematic on 2026-12-24. "dev deck" means the macro deck of bench/fixture.py run by hand at one code and measured over its last 20 ns.

| # | Change | Pushing, ss_hot | Other figures | Run |
|---|---|---|---|---|
| 1 | negm DAC step from 4 to 2 units | 158 MHz/V | | full run started 05:49 UTC |
| - | Gm1 source degeneration, res_high_po 2/0.35 per side | 17 MHz/V at 0.39 GHz | TAIL1 fell to 0.08 V, rejected | dev deck, ss_hot code 5, 16:13 UTC |
| - | Gm1 40/0.5 through a divider of about 1/2, Cx 4.5x4.5 | 104 MHz/V | | dev deck, ss_hot code 5, 16:13 UTC |
| 2 | Gm1 40/0.5 through a divider of about 1/3, Cx 2x2 | 32.5 MHz/V (code 4) | tt 4.1 MHz/V, tt power 6.78 mW | `signoff sim signoff/vco.toml midband --corner ss_hot`, 16:15 UTC; tt 16:16 UTC |
| 3 | attempt 2 with the nfet_01v8 varactor | 36.3 MHz/V (code 5) | amp_min 214.7 mVpp at ff_cold (tuning, 16:37 UTC) | midband ss_hot, 16:20 UTC |
| 4 | attempt 3 with R3, R4 (2 x 0.5/0.35) and 320/0.35 pull-ups | 88.1 MHz/V (code 7) | the pull-ups' junctions moved the bands down, 10.4 mW at ss_hot; rejected | midband ss_hot, 16:58 UTC |
| 5 | attempt 3 with R3, R4 (2 x 0.8/0.35), R5 and 160/0.35 pull-ups | 99.7 MHz/V (code 7) | with the varactor's edge near 0.5 V, mid-VTUNE sat at the bottom of each band and the search took code 7 (10.4 mW at ss_hot) | midband ss_hot, 17:05 UTC |
| 6 | attempt 5 with the varactor's source and drain biased near 0.3 V (edge near 0.8 V) | 47.4 MHz/V (code 5) | see below | midband ss_hot, 17:10 UTC |

Between attempts 4 and 5 the series resistance was chosen on dev decks (ss_hot code 4 at 1.62 and 1.98 V, and ff_cold code 7 at VTUNE 1.6 V, 16:50 to 17:05 UTC). With an ideal 730 ohm and 20 kohm they gave 42 MHz/V and 313 mVpp, and with 880 ohm and 20 kohm 50 MHz/V and 338 mVpp. The least amplitude and the pushing move against each other through the Q, because the swing at ss_hot's low codes is about twice that at ff_cold's high codes.

## Results
With attempt 6, from `signoff sim signoff/vco.toml midband --corner CORNER --samples 0`, one corner at a time, started between 17:10 and 17:23 UTC on 2026-12-24, schematic:

| Corner | Code | Swing at 1.62 / 1.8 / 1.98 V (mVpp per side) | Pushing (MHz/V, signed) | Power at the corner's own run (mW) |
|---|---|---|---|---|
| tt | 3 | 367 / 394 / 408 | +16.3 | 7.56 |
| ss_cold | 2 | 397 / 433 / 450 | -18.9 | 6.83 |
| ss_hot | 5 | 438 / 559 / 610 | -47.4 | 9.00 |
| ff_cold | 1 | 238 / 247 / 254 | +26.4 | 6.11 |
| ff_hot | 4 | 271 / 280 / 292 | -37.6 | 8.17 |

The power row is judged at tt only (7.56 mW against 9 mW).

## Status
The pushing row (100 MHz/V) holds at every corner. The stretch row (30 MHz/V) is missed at ss_hot (47.4 MHz/V) and ff_hot (37.6 MHz/V) after six recorded attempts. The swing at ss_hot still grows by about 27% from 1.62 to 1.8 V, because it stays limited by the pull-ups' headroom at 1.62 V. Two changes would remove the rest, and both lie outside these cells: a Gm2 tail about 1.5 times larger, so that Gm2 no longer switches fully at the crest, and an amplitude loop on the negm tail, so that the swing is set by current at every corner.
