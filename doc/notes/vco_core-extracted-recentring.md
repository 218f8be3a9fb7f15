# The core redrawn and the bands re-centred on its extraction

## What failed
After the gyrator and varactor rework, the extracted core spanned only 0.30 to 0.76 GHz at tt, and no band reached 1.1 GHz at any corner (the note "The bands on the extracted core"). On the schematic the same design reached 1.69 GHz.

## Cause
Two things in the drawing cost most of the range.

First, the P and N nets ran side by side. TP sat next to TN on the spines and on the row tracks, and so did XP and XN, F1P and F1N. A capacitance between the two halves of a differential node counts twice in the differential mode, so 34 fF of TP-TN coupling acts like 68 fF on each side. In scratch runs of the old extracted netlist with single coupling groups removed (ngspice by hand, tt, 2026-12-24 evening, extracted core), the P-N couplings were the largest lever at about a fifth of the top frequency, and the wiring on the Gm1 divider nodes was next at about a third.

Second, the divider rows sat far from Gm1, so F1 and G1 carried long tracks, and the X nodes carried both the planned Cx MIMs and more wiring than Cx itself.

## Fix
The layout script now orders the metal3 spines as a mirror about VSS, with a quiet net (a bias line, a supply or a tail) between any two signal nets, and the row tracks follow the spine order with an empty slot between two signal nets. The rows are placed PMOS, CMFB NMOS, core NMOS, resistors, MIMs and then the varactor rows, so the divider sits next to Gm1. The extracted couplings fell to 11 fF for TP-TN and 3 fF for XP-XN.

The circuit changed with the drawing:

| Item | Before | Now | Why |
|---|---|---|---|
| Cx MIMs (C1, C2) | two 2x2 | removed | Gm2's gates and the X wiring give about 110 fF a side, more than the planned Cx |
| Gm1 (M1, M2) | 40/0.5 in 4 fingers | 20/0.25 in 4 fingers | a quarter of the gate area, so the divider needs less coupling capacitance |
| Divider MIMs (C5, C6) | 5.3x5.3 | 8x8 | keep the divider ratio against about 30 fF of Gm1 gate and about 80 fF of drawn wiring |
| X pull-up Miller MIMs (C3, C4) | 8x8 | 5.3x5.3 | less fixed capacitance on X (5x5 broke the kit's capm.11 rule once drawn) |
| Band DAC, TAIL1 | 8 + 2 x BAND units | 13 + 3 x BAND | re-centred on the extracted core |
| Band DAC, TAIL2 | 48 + 12 x BAND | 52 + 9 x BAND | re-centred on the extracted core |
| Band DAC, TAIL3 | 24 + 2 x BAND | 30 + 2 x BAND | amplitude at ff_cold, the corner with the least |

Magic's extraction of this core (`signoff extract signoff/vco_core.toml vco_core`, 2026-12-25 00:0X UTC) gives these totals per net:

| Net | fF |
|---|---|
| TP, TN | 289, 298 |
| XP, XN | 110, 114 |
| F1P, F1N | 43, 52 |
| G1P, G1N | 33, 37 |
| GP, GN (varactor side of the coupling MIMs) | 196, 224 |

## Results
`signoff sim signoff/vco.toml tuning --corner C --samples 0`, 2026-12-25 between 00:03 and 00:14 UTC, extracted core with the other blocks on their schematics:

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap (MHz) | Least amplitude (mVpp) |
|---|---|---|---|---|
| tt | 0.625 | 1.320 | 61.7 | 500 |
| ss_cold | 0.665 | 1.435 | 77.4 | 454 |
| ss_hot | 0.532 | 1.178 | 35.1 | 550 |
| ff_cold | 0.783 | 1.715 | 89.2 | 392 |
| ff_hot | 0.607 | 1.297 | 41.4 | 486 |

Every corner covers 0.9 to 1.1 GHz, and the design targets of finding R3-7 (at least 15 MHz of overlap and 330 mVpp) hold with room. The tightest ends are the top at ss_hot (78 MHz above 1.1 GHz) and the bottom at ff_cold (117 MHz below 0.9 GHz).

The remaining asymmetry between the P and N halves (TN carries 9 fF more than TP, GN 28 fF more than GP) comes from the ports at the end of the spine order, which sit next to the N-side nets only.
