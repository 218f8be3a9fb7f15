# The bands on the extracted core

## What failed
Once the macro's benches simulated the extracted core, every band moved down by about a third, and the bands no longer overlap. The tuning bench read these figures on the core as drawn before the gyrator and varactor rework (`signoff sim signoff/vco.toml tuning --samples 0`, 2026-12-24, extracted core, the other blocks on their schematics):

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap (MHz) | Least amplitude (mVpp) | Run |
|---|---|---|---|---|---|
| tt | 0.400 | 1.119 | -46.2 | 501 | started 16:30 UTC |
| ss_cold | 0.416 | 1.199 | -51.7 | 433 | started 16:55 UTC |
| ff_hot | 0.394 | 1.044 | -44.9 | 493 | started 16:47 UTC |

On the schematic the same design spanned 0.585 to 1.651 GHz at tt with 15.6 MHz of overlap. So band_high and band_overlap fail.

## Cause
The drawn core adds far more wiring capacitance than the 20 fF (tank) and 10 fF (X) that vco_top estimated. Magic's extraction gives 272 fF on each of TP and TN and 120 to 128 fF on XP and XN. The largest parts are these:

| Net | To | fF |
|---|---|---|
| TP | the varactor's gate (fringe of the coupling MIM) | 79 |
| TP | VSS and VDD | 98 |
| TP | TAIL2 (the Gm2 row's tracks) | 28 |
| TP | TN | 34 |
| XP | VSS | 34 |
| XP | XN | 41 |

The X nodes carry L = Cx/(Gm1 Gm2), and their share from wiring (about 130 fF a side, with the XP-XN coupling counted twice) is of the order of Cx and Gm2's gate. The tank gains about 230 fF a side. Both lower the frequency, and the fixed tank capacitance also shrinks each code's tuning span, so the gaps open at the lower codes.

Doubling the metal2 track pitch and metal3 spine pitch of the layout script cut the TP-TN coupling from 34 to 20 fF and XP-XN from 41 to 28 fF, but the totals moved by only 2 to 4%, because most of it is area and fringe to the rails and crossings of tracks that run the full width of each row (trial extraction, not committed).

## Status
Closed by the redrawn core and the re-centred band DAC (the note "The core redrawn and the bands re-centred on its extraction"). What follows is kept as it was found. The band law had to be recentred with the extracted capacitance in the loop, and the layout needs shorter tank and X routes (rows folded around the tank, X kept local to Gm2's gates). Both rows stay on the pending list with their figures.

## After the gyrator and varactor rework
The rework (Gm1 fed through a capacitive divider, Cx cut to two 2x2 MIMs, the nfet varactor) spans 0.583 to 1.695 GHz at tt on the schematic, but it leans even harder on small capacitors. On the extracted core, the X nodes carry 137 to 145 fF of wiring, the divider's nodes (F1P, F1N, G1P, G1N) about 48 fF each, and the varactor's coupled nodes about 220 fF each. The full run of 2026-12-24 started 18:15 UTC (`signoff run signoff/vco.toml`, extracted core, the other blocks on their schematics) gave:

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap (MHz) | Least amplitude (mVpp) |
|---|---|---|---|---|
| tt | 0.299 | 0.759 | -6.5 | 595 |
| ss_cold | 0.334 | 0.838 | -4.6 | 590 |
| ss_hot | no value | no value | no value | no value |
| ff_cold | 0.363 | 0.908 | -10.6 | 386 |
| ff_hot | 0.268 | 0.663 | -8.9 | 458 |

At ss_hot code 0 runs below 0.3 GHz, so the tuning bench finds fewer than six periods in its window and stops. The divider's ratio and Cx are set by capacitors that the wiring now matches, so the next cut must be designed on the extracted netlist, with a layout that keeps these nodes short.
