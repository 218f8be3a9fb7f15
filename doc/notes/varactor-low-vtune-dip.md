# Varactor capacitance dipped at low VTUNE

## What failed
The first varactor was a pfet_01v8 in inversion mode, its channel and n-well on VTUNE and its gate coupled to the tank through a 30x30 MIM and held near VSS by res_high_po. The varactor_cv bench showed its tank-side capacitance falling by 5.7% (tt) and 15.9% (ss_cold) between VTUNE 0.2 V and about 0.5 V before the channel inverted and the capacitance rose. Frequency therefore rose with VTUNE below about 0.5 V, against its sign everywhere else, by 2 to 3% at the middle codes.

## Cause
With the gate at VSS, V_GB is -VTUNE. At 0.2 V the n-well surface is still in weak accumulation, so the pfet passes through its depletion minimum before it inverts, and the minimum lies inside the VTUNE range. The gate could not be biased below VSS to push the minimum out. Shorter channels moved the minimum down but cut the ratio (1.9:1 at L = 0.15 um).

## Fix
The varactor is now an nfet_01v8 whose gate sits on VTUNE, and whose source and drain are the coupled node. The body is the substrate at VSS. V_GB is then +VTUNE, which never accumulates the p-type surface, so the capacitance only moves from depletion to inversion and rises monotonically with VTUNE. The depletion capacitance sits between VTUNE and VSS and does not load the tank.

With the coupled node at VSS the edge fell near 0.5 V, so mid-VTUNE sat at the bottom of every band and midband's search took code 7 at ss_hot. The coupled nodes are therefore held through R1 and R2 (res_high_po 5/0.35) at VB, about 0.3 V, which a divider makes from the tank level: R3 and R4 (50/0.35) from TP and TN to VB, R5 (9/0.35) from VB to VSS. The tank's differential signal cancels at VB, and the divider draws about 30 uA from the tank. The edge follows VB + Vt and lies near 0.8 V, and the reverse-biased junctions load the tank less than before. The divider has since given way to a replica follower on the bias lines at the same level (the note "VB source of vco_varactor"), which settles faster at wake-up and draws nothing in power-down.

What the tank sees at low VTUNE is the gate overlap and the source and drain junctions, so long, narrow units keep that share small: 32 units of 2/1 per side, drawn as two common-centroid rows. The 30x30 coupling MIM is unchanged.

| Corner | C at 0.2 V (fF) | C at 1.6 V (fF) | Ratio | Edge (V) | Dip |
|---|---|---|---|---|---|
| tt | 104 | 499 | 4.80 | 0.79 | none |
| ss_cold | 110 | 519 | 4.73 | 0.86 | none |
| ss_hot | 121 | 520 | 4.29 | 0.76 | none |
| ff_cold | 90 | 476 | 5.29 | 0.83 | none |
| ff_hot | 102 | 477 | 4.68 | 0.72 | none |

From `signoff sim signoff/vco.toml varactor_cv` (every corner), 17:10 UTC on 2026-12-24, schematic. The bench drives TP at 1.0 V DC, so VB is that of a 1.0 V tank. The varactor_ratio (at least 2.0) and varactor_edge (at most 1.3 V) rows hold at every corner.

## VTUNE sweep
bench/vtune_sweep.py runs the macro at code 3 over VTUNE 0.2 to 1.6 V in 0.2 V steps, 40 ns after the clamp's release with a 5 ps step, and counts the steps where frequency does not fall (row vtune_monotonic, at most 0).

| Corner | f at 0.2 V (GHz) | f at 1.6 V (GHz) | Wrong-sign steps | Least gain (MHz/V) | Largest gain (MHz/V) |
|---|---|---|---|---|---|
| tt | 1.295 | 0.913 | 0 | 19.9 | 652.5 |
| ss_cold | 1.374 | 0.975 | 0 | 20.4 | 783.0 |
| ss_hot | 1.042 | 0.757 | 0 | 23.3 | 420.7 |
| ff_cold | 1.615 | 1.130 | 0 | 15.8 | 1049.4 |
| ff_hot | 1.170 | 0.832 | 0 | 16.0 | 530.4 |

From `signoff sim signoff/vco.toml vtune_sweep --corner CORNER --samples 0`, one corner at a time, started between 17:16 and 17:36 UTC on 2026-12-24, schematic, about 2 CPU-minutes per corner. Frequency falls at every step and corner. The gain is largest between 0.6 and 1.0 V, around the edge, and falls to about 20 MHz/V between 1.4 and 1.6 V, where the channel is fully inverted.

## Status
The dip is gone at every corner, and the new row vtune_monotonic (at most 0 wrong-sign steps) holds. The tuning gain now varies about 30:1 over the VTUNE range, which the loop filter must accept, and the varactor bias resistors' FM noise in the phase-noise estimate should be taken at the gain of the operating point.
