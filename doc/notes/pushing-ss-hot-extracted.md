# Supply pushing at ss_hot on the extracted core

## What failed
On the redrawn and extracted core, with the Gm1 lift, the stiff VB source and the higher common-mode reference, the midband bench reads 227 MHz/V at ss_hot against the 100 MHz/V row (`signoff sim signoff/vco.toml midband --corner ss_hot --samples 0`, 2026-12-25 01:33 UTC, extracted core). The nearest code is 5, and the frequency and the tank's differential swing follow the supply:

| Supply (V) | Frequency (GHz) | Tank swing (mVpp, differential) |
|---|---|---|
| 1.62 | 0.9728 | 882 |
| 1.8 | 0.9233 | 992 |
| 1.98 | 0.8910 | 1069 |

The other corners hold the row: 84 MHz/V at tt and ss_cold, 61 MHz/V at ff_hot (the note "vco_core: tail levels and the common-mode reference") and 84 MHz/V at ff_cold (01:52 UTC).

## Cause
The swing grows by about a fifth from 1.62 to 1.98 V, because at 1.62 V the tank's PMOS loads run out of room at the top of the swing, and the frequency falls as the swing grows. We changed one thing at a time in scratch copies of the bench's 1.62 V and 1.98 V decks (ngspice by hand, 01:36 to 01:45 UTC, extracted netlist edited):

| Change | Pushing (MHz/V) | Swing at 1.62 V, 1.98 V (mVpp) |
|---|---|---|
| none | -227 | 882, 1069 |
| Gm1 lift removed | -210 | 924, 1094 |
| C5 and C6 (divider) 5.3x5.3 instead of 8x8 | -131 | 740, 936 |
| negm base 24 units instead of 30 | -190 | 801, 972 |
| tank and X loads at L = 0.5 | -284 | 976, 1203 |
| divider 5.3x5.3 and negm base 24 | -84 | 633, 806 |
| divider 5.3x5.3 and TAIL1 base 22 units | -159 | 714, 937 |

The lift is not the cause. Less swing on Gm1's gates (the smaller divider) and less swing overall each help, and only the two together pass. That version loses too much amplitude elsewhere: at ff_cold, code 0 and VTUNE 1.6 V, the output falls from 386 to 249 mVpp against the 300 mVpp row (tuning deck by hand, 01:45 UTC).

## In the full run
The full run started 02:00 UTC (`signoff run signoff/vco.toml -j 5`, extracted core) reads 157.5 MHz/V at tt, 159.9 at ss_cold, 249.3 at ss_hot, 83.6 at ff_cold and 87.9 at ff_hot. Before the varactor's VB source replaced its tank divider, the tt and ss_cold figures were about 84 MHz/V (the note "vco_core: tail levels and the common-mode reference"). The common-mode reference now rises with the supply below about 1.9 V, so the tank's level moves from 1.13 to 1.30 V between 1.62 and 1.98 V at tt (balanced points of the midband bench in the same run). The divider let VB follow the tank by about a quarter of that, which lowered the varactor's capacitance as the supply rose and offset part of the fall. The replica source holds VB within 13 mV over the same range. We kept the source, because the wake-up and power-down rows need it.

## Status
Open after the attempts above. The swing must stop following the supply, which means an amplitude loop on the negm tail (a peak detector against a reference), as finding R3-4 of the design review offered. Until it is built the row stays on the pending list with its figures from the full run.
