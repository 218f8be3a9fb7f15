# vco_core: tail levels and the common-mode reference

## Design
TAIL2 sits one V_GS of Gm2 below X, and TAIL3 one V_GS of the negm pair below the tank. Both common modes follow REF, the replica level of vco_cmfb, so REF sets how much room the band DAC's cascodes get on those two tails. The cascodes need about 0.42 V on a tail at the hot corners and about 0.28 V at the cold ones (where bias_op's cascode margin crosses zero with the tail held there). Until now REF was 0.93 to 1.14 V, and at code 7 TAIL2 and TAIL3 came down to 0.27 to 0.35 V.

REF is now higher, and it is limited by the supply:

| Part | Was | Now | Function |
|---|---|---|---|
| R3 | res_high_po 12/0.35 | 26/0.35, about 23 kohm | replica tail level, I x R3 below the lvt diode M2 |
| R4 | | res_high_po 22/0.35, about 20 kohm, from M1's drain (RD) to REF | drop that takes M1 out of saturation at 1.62 V |
| M1 | pfet_01v8 8/0.5 on VBP, drain on REF | same, drain on RD | replica current, off in power-down |

At 1.98 V, M1 keeps 0.28 to 0.29 V of V_SD and is a current source, so REF is the replica level, V_GS(M2) + I R3, about 1.21 to 1.23 V. At 1.62 V the drop in R4 leaves M1 only 0.08 to 0.09 V, so it works in triode, the replica current falls, and REF stays 0.42 to 0.46 V below VDD (1.16 to 1.20 V). At 1.8 V M1 sits near its edge with 0.13 V. The level therefore rises by 0.19 to 0.28 V where the supply has room and by only 0.045 to 0.06 V at 1.62 V, where the tank pull-ups and the X loads already leave saturation at the crest.

Both loops use the same cell, so X and the tank move together. The two new resistors per instance grew the drawn core from 53823 to 55252 um2 (`signoff run signoff/vco_core.toml --only drc,lvs`, 01:14 UTC, both passed). The gates of Gm1 follow the tank, and TAIL1 rose with them, by 0.02 to 0.03 V at 1.62 V and by 0.12 to 0.24 V at the other corners.

## Levels in the oscillating macro
Each figure is from the extracted core at code 7, VTUNE 0.9 V, read over 30 to 50 ns of a 50 ns transient. The deck is the one that bench/startpoint.py builds for the command benches (balanced start, clamp released at 2.2 ns), run by hand under the kit's spiceinit. "Before" is the core at 589d0e3 and "after" is this change, both run on 2026-12-25 between 01:10 and 01:11 UTC. A margin is the least V_DS - V_DSAT of one finger over the window.

| Corner | REF (V) | TAIL2 lowest (V) | TAIL3 lowest (V) | Tank swing per side (mVpp) | Pull-up margin (mV) | X load margin (mV) | Gm1 margin (mV) | f at code 7 (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.043, 1.232 | 0.314, 0.481 | 0.297, 0.463 | 513, 463 | 161, -9 | 232, 45 | 91, 181 | 1.196, 1.259 |
| ss_cold | 1.139, 1.198 | 0.323, 0.375 | 0.309, 0.363 | 488, 450 | -44, -85 | 33, -18 | 258, 312 | 1.301, 1.356 |
| ss_hot | 1.111, 1.156 | 0.346, 0.383 | 0.335, 0.371 | 494, 440 | -140, -159 | -98, -132 | 126, 176 | 1.061, 1.097 |
| ff_cold | 0.968, 1.233 | 0.290, 0.534 | 0.274, 0.515 | 404, 390 | 539, 265 | 588, 314 | 196, 240 | 1.506, 1.581 |
| ff_hot | 0.925, 1.207 | 0.288, 0.538 | 0.274, 0.518 | 417, 378 | 463, 183 | 482, 195 | 40, 98 | 1.176, 1.229 |

The frequency at code 7 rose by 3 to 5%. We have not separated the causes (more reverse bias on the junctions of the tank and X, and Gm1 with more V_DS). Gm2's and the negm pair's least margins grew by 20 to 50 mV.

## Why ss_hot still fails
At ss_hot and code 7 the supply cannot hold both ends of either stack. We take the figures of the core before this change:

| Stack | Lower bound | Upper bound |
|---|---|---|
| tank | TAIL3 0.47 V + its dip 0.06 V + negm V_GS 0.69 V = 1.22 V | 1.62 V - pull-up V_DSAT 0.41 V - swing 0.25 V = 0.96 V |
| X | TAIL2 0.47 V + its dip 0.03 V + Gm2 V_GS 0.70 V = 1.20 V | 1.62 V - X load V_DSAT 0.51 V - swing 0.12 V = 0.99 V |

The tank is 0.26 V short and X 0.21 V. Raising REF there pushes the pull-ups or the X loads into triode over much of the cycle (attempts 1 to 4 below), which costs amplitude and adds supply pushing, and ss_hot already fails the pushing row. The ways out lie outside these cells: a swing that is set by current and not by headroom at 1.62 V (an amplitude loop), pull-ups and X loads with a lower V_DSAT (wider devices, whose junctions moved the bands down in attempt 4 of the note "Supply pushing and the amplitude"), or DAC units with less compliance (see the note "vco_band_dac: lower-density units for the real tail levels").

## Results
bias_op holds the tails at the new levels less 50 mV. `signoff sim signoff/vco.toml bias_op --corner CORNER`, before on the core and deck at 589d0e3 (00:30 UTC, tt at 01:13 UTC) and after (01:10 UTC), least margin in mV:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| TAIL2 segments, before | -78 | -10 | -121 | -37 | -166 |
| TAIL2 segments, after | 44 | 37 | -88 | 47 | 44 |
| TAIL3 segments, before | -92 | -25 | -132 | -51 | -178 |
| TAIL3 segments, after | 43 | 28 | -99 | 47 | 43 |
| vds_margin_min, after | 43 | 28 | -99 | 47 | 43 |

The mirrors of the bias cell and the TAIL1 segments keep 38 to 51 mV, as before. bias_headroom now holds at four corners and fails at ss_hot.

`signoff sim signoff/vco.toml tuning --corner CORNER --samples 0`, extracted core, before on the core at 589d0e3 (00:30 to 01:33 UTC) and after (00:58 to 01:30 UTC), each figure as before, after:

| Corner | f_min_ghz | f_max_ghz | overlap_min_mhz | amp_min_mvpp |
|---|---|---|---|---|
| tt | 0.6222, 0.6190 | 1.3717, 1.4156 | 59.0, 59.5 | 481.4, 461.2 |
| ss_cold | 0.6479, 0.6534 | 1.4377, 1.4833 | 75.6, 72.5 | 460.7, 447.2 |
| ss_hot | 0.5314, 0.5404 | 1.1986, 1.2344 | 33.5, 32.4 | 527.9, 495.7 |
| ff_cold | 0.7825, 0.7670 | 1.7620, 1.7713 | 87.3, 86.0 | 379.2, 375.4 |
| ff_hot | 0.6275, 0.6196 | 1.3569, 1.4049 | 30.6, 34.6 | 424.6, 399.0 |

Every band, overlap and amplitude row still holds. The top band moved up by 0.5 to 3.5%, and the least amplitude fell by 1 to 6%.

`signoff sim signoff/vco.toml midband --corner CORNER`, extracted core, before on the core at 589d0e3 (00:34 to 01:13 UTC) and after (01:01 to 01:12 UTC):

| Corner | Code, before, after | Pushing before (MHz/V) | Pushing after (MHz/V) | Power before, after (mW) |
|---|---|---|---|---|
| tt | 4, 3 | -73.9 | -84.1 | 8.760, 8.136 |
| ss_cold | 3, 2 | -126.8 | -83.7 | 8.084, 7.434 |
| ss_hot | 6, 5 | -220.0 | -184.3 | 10.000, 9.372 |
| ff_cold | | | no value | |
| ff_hot | 4, 4 | -14.7 | -61.2 | 8.663, 8.828 |

The power row is judged at tt (8.136 mW). The higher bands moved the code nearest 1.0 GHz down by one at tt and at the slow corners. At ff_hot the pushing grew from 14.7 to 61.2 MHz/V. There REF now falls by 0.13 V from 1.98 to 1.62 V (1.207 to 1.076 V at code 4, hand runs as in the table of levels, 01:13 UTC), and the tank's swing at 1.62 V fell from 355 to 299 mVpp per side, while the pull-ups stay saturated. We have not separated the two effects. ss_hot fails the pushing row before and after. At ff_cold the bench stopped in its first step, the bias cell and DAC alone at code 1 and 1.8 V, whose operating point fell back to a transient. That deck holds no part of the core, and the core at 589d0e3 stops at the same deck (01:13 UTC).

The common-mode loops lost 1 to 4.5 degrees of phase margin and hold at every corner. `signoff sim signoff/vco_core.toml core_cmloop -j 3`, before on the core and deck at 589d0e3 (01:14 UTC) and after (00:57 UTC), in degrees:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before | 59.0 | 61.6 | 65.0 | 53.4 | 60.7 |
| after | 58.1 | 60.9 | 63.8 | 52.4 | 56.2 |

`signoff sim signoff/vco.toml cmloop -j 2` (01:17 UTC) gives the same figures for cm_stability.

## Bench changes
bench/bias_op.sp holds the tails 50 mV below the levels of the "after" runs above. bench/cmloop.sp needed new nodesets. With the old ones, Newton failed at the fast corners, and with the tank, tails and REF moved alone it failed at the cold corners. The Gm1 divider nodes (F1P, F1N, F1M, G1P, G1N), which sit about 0.36 V above the tank since the Gm1 lift, had no nodeset and started at 0 V. With them and with levels fitted between the cold and hot corners of each supply, the operating point converges at every corner and code.

## Attempts that failed
All are hand runs of the same deck as the table of levels on the extracted core, code 7 and VTUNE 0.9 V, 2026-12-25 00:33 to 00:45 UTC, without the kit's spiceinit. The netlist was edited for each attempt. Attempts 2 and 3 need the two instances of vco_cmfb to differ, which would take a parameter on the cell and a change in vco_core's netlist.

| # | Change | Corner | REF (V) | TAIL2, TAIL3 lowest (V) | Output (mVpp) | What went wrong |
|---|---|---|---|---|---|---|
| 1 | R3 20 um in both loops, M1 as before | ss_hot | 1.325 | 0.503, 0.513 | 219 | pull-ups in triode over the whole cycle (mean margin -116 mV), tank swing 174 mVpp per side |
| | | ff_hot | 1.118 | 0.456, 0.437 | 469 | still short at ff_hot |
| 2 | R3 20 um in the X loop alone | ss_hot | 1.325 (X) | 0.488, 0.337 | 488 | X loads in triode over the cycle (mean -180 mV) |
| 3 | R3 24 um in the X loop alone | ss_hot | 1.402 (X) | 0.512, 0.336 | 456 | code 7 went from -247 to -345 MHz/V between 1.62 and 1.98 V |
| | | ff_hot | 1.212 (X) | 0.512, 0.276 | 484 | Gm2's least margin down to 41 mV |
| 4 | R3 20 um in the tank loop alone | ss_hot | 1.325 (tank) | 0.355, 0.512 | 311 | pull-ups' least margin -245 mV |
| 5 | R4 in M1's source instead of its drain | all | 0.67 to 0.92 | 0.08 to 0.17 | | the drop lowers M1's V_SG, so the replica current and every level fell |
| 6 | 1 pF and 3 pF from TAIL2 and TAIL3 to VSS, with R3 26 um and R4 24 um | ss_hot | 1.14 | 0.374 and 0.384, 0.384 and 0.411 | 620, 656 | TAIL3 gains 26 and 53 mV, which is not enough, and the pull-ups lose a further 20 to 40 mV |

R3 and R4 were chosen from runs with R3 of 20, 24 and 26 um and R4 of 8, 16, 20 and 24 um at ss_hot, ss_cold, tt and ff_hot. With R4 at 24 um, ss_cold's TAIL3 came down to 0.349 V, only about 17 mV above what the cascodes need there. At 20 um, REF at ss_hot rose to 1.173 V and the output at code 7 fell to 521 mVpp, against 549 mVpp with 22 um in the same kind of run.

## Other benches
clamp_hold sets the X nodes at REF, which it reads from vco_cmfb's schematic. clamp_offset already failed on the core at 589d0e3, with 32.7 to 57.8 mV against 100 mV (`signoff sim signoff/vco.toml clamp_hold --corner CORNER`, 01:17 to 01:20 UTC). With this change it reads 46.7 (tt), 42.6 (ff_cold) and 54.1 mV (ff_hot), and at ss_cold and ss_hot the bench stops with "no tie level for the replica common mode" (01:15 to 01:17 UTC). At 1.62 V REF is now 1.16 to 1.20 V, and the clamp's PMOS source has no room to lift the ties there, which the note "vco_clamp: offset against the latched Gm1 pair" already lists as an open point at 1.11 to 1.14 V.

`signoff sim signoff/vco.toml wakeup --corner tt --samples 0` stops on its settling check before and after (01:22 to 01:26 UTC, run side by side). The drift between its last two 40 ns windows grew from 1.56 to 2.10%, and the frequency error at READY from 2.18 to 2.92%, with READY at 188.49 ns both times. The search picked code 4 before and code 3 after. We have not traced the extra drift. A larger common-mode step of the tank at wake-up, coupled into the varactor gates, is one candidate (see the note "Slow frequency drift after the clamp's release").

In power-down the macro draws 43.58 uA at ff_hot before and after (`signoff sim signoff/vco.toml pdcurrent --corner ff_hot`, 01:33 and 01:26 UTC), so M1 and R4 add no path. VBP goes to VDD there and turns M1 off.

## Not run
phasenoise, pd_running, vtune_sweep, gm_sweep and gyrator_drive were not run with this change, nor wakeup and pdcurrent at the other corners. gm_sweep still holds the tank and X at 1.0 V. midband gave no value at ff_cold.
