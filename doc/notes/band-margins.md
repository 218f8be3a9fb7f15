# Band margins before extraction

The tuning bench runs every band code at VTUNE 0.2 and 1.6 V. Its locked rows ask, at every corner, for a lowest frequency of at most 0.9 GHz, a highest of at least 1.1 GHz, no gap between neighbouring codes, and at least 300 mVpp differential at the output. Because extraction adds about 270 fF on each of TP and TN and about 125 fF on each of XP and XN, we aim on the schematic (with the estimated wire loads of vco_top in place) for at least 25 MHz of overlap and 350 mVpp at every corner.

## Where the bands are
The varactor's capacitance ratio went from about 2.3 to 4.3 to 5.3 with the nfet_01v8 varactor (see the note on the varactor dip), so every code now spans 1.35 to 1.48 times in frequency, and neighbouring codes overlap by 100 MHz or more. The gyrator's Cx was cut together with Gm1's drive, so the codes sit roughly where they were.

| Corner | f_min (GHz) | f_max (GHz) | Least overlap (MHz) | Least amplitude (mVpp) |
|---|---|---|---|---|
| tt | 0.583 | 1.695 | 147.7 | 477.4 |
| ss_cold | 0.628 | 1.786 | 158.7 | 470.4 |
| ss_hot | 0.483 | 1.374 | 100.7 | 533.2 |
| ff_cold | 0.721 | 2.108 | 191.6 | 309.1 |
| ff_hot | 0.536 | 1.532 | 124.6 | 355.4 |

From `signoff sim signoff/vco.toml tuning --corner CORNER --samples 0`, one corner at a time, started between 17:10 and 17:32 UTC on 2026-12-24, schematic.

## What is left
The overlap and the frequency margins meet the targets with room: 0.9 GHz is reached 179 MHz below at ff_cold and 1.1 GHz 274 MHz above at ss_hot. The least amplitude, 309 mVpp at ff_cold (codes 3 and 4 at VTUNE 1.6 V), meets the row but not the 350 mVpp target. At ff_cold the amplitude is nearly flat over the codes (309 to 374 mVpp), so recentring the bands would not raise it. It needs about 13% more negm tail at ff_cold, for example tail3_base from 24 to 28 units in the band DAC (about 0.1 mA), or more lag in Gm1's gate resistors, which the pushing at ss_hot cannot afford (see the note on supply pushing).

Note that Cx is now two 2x2 MIMs, so the X nodes are mostly Gm2's gates and the compensation capacitors. The extracted 125 fF on each X node is about a quarter of that, against 10 fF in the estimate, and will lower every band by roughly 10% on its own. With the tank's 270 fF on top, ss_hot's top of 1.374 GHz may fall to about 1.1 GHz on the extracted core. This should be checked as soon as the benches switch to the extracted core, and Cx or the Gm1 divider trimmed if it falls short.
