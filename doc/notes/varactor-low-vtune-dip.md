# Varactor capacitance dipped at low VTUNE

## What failed
The first varactor was a pfet_01v8 in inversion mode, its channel and n-well on VTUNE and its gate coupled to the tank through a 30x30 MIM and held near VSS by res_high_po. The varactor_cv bench showed its tank-side capacitance falling by 5.7% (tt) and 15.9% (ss_cold) between VTUNE 0.2 V and about 0.5 V before the channel inverted and the capacitance rose. Frequency therefore rose with VTUNE below about 0.5 V, against its sign everywhere else, by 2 to 3% at the middle codes.

## Cause
With the gate at VSS, V_GB is -VTUNE. At 0.2 V the n-well surface is still in weak accumulation, so the pfet passes through its depletion minimum before it inverts, and the minimum lies inside the VTUNE range. The gate could not be biased below VSS to push the minimum out. Shorter channels moved the minimum down but cut the ratio (1.9:1 at L = 0.15 um).

## Fix
The varactor is now an nfet_01v8 whose gate sits on VTUNE, and whose source and drain are the coupled node, held at VSS by the same res_high_po (5/0.35). The body is the substrate at VSS. With the body and the coupled node both at 0 V, V_GB is +VTUNE, which never accumulates the p-type surface, so the capacitance only moves from depletion to inversion and rises monotonically with VTUNE. The depletion capacitance sits between VTUNE and VSS and does not load the tank.

What the tank sees at low VTUNE is the gate overlap and the source and drain junctions, so long, narrow units keep that share small: 32 units of 2/1 per side, drawn as two common-centroid rows. The MIM and resistor are unchanged.

| Corner | C at 0.2 V (fF) | C at 1.6 V (fF) | Ratio | Edge (V) | Dip |
|---|---|---|---|---|---|
| tt | 152 | 518 | 3.41 | 0.47 | none |
| ss_cold | 131 | 539 | 4.11 | 0.53 | none |
| ss_hot | 207 | 543 | 2.63 | 0.46 | none |
| ff_cold | 113 | 492 | 4.35 | 0.49 | none |
| ff_hot | 198 | 495 | 2.50 | 0.44 | none |

From `signoff sim signoff/vco.toml varactor_cv` (every corner), 16:37 UTC on 2026-12-24, schematic. The varactor_ratio (at least 2.0) and varactor_edge (at most 1.3 V) rows hold at every corner.

The edge now lies near 0.5 V instead of mid-VTUNE, and the capacitance is within 5% of its top value above about 0.9 V. The tuning gain is therefore large at low VTUNE and small, but of the right sign, at the top. The vtune_sweep bench checks the sign in the oscillating macro (below).

## VTUNE sweep
bench/vtune_sweep.py runs the macro at code 3 over VTUNE 0.2 to 1.6 V in 0.2 V steps, 40 ns after the clamp's release with a 5 ps step, and counts the steps where frequency does not fall (row vtune_monotonic, at most 0).
