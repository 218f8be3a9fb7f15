# vco_clamp

The clamp holds a differential offset on the gyrator's X nodes while CLAMP is high, with P above N. It is one NMOS sink on N. Forty-eight unit sinks, each a cascode on VBNC over a mirror on VBN as in the band DAC, pull 1.2 mA out of N through the switch M1. The X loop holds the common mode of X, so it makes up the 1.2 mA through both X loads, and P gains 0.6 mA while N loses 0.6 mA. Nothing sits between VDD and X, so the clamp needs no room above the X level, which is 1.16 to 1.23 V on a 1.62 V supply. When CLAMP falls, M1 cuts the sink off N and the X nodes keep only M1's and the dummy's junctions and overlaps.

While the clamp holds X, the tank is latched and the Gm1 pair steers its whole tail into one X node, which acts as half of TAIL1 (0.43 mA at code 7) against the offset. The sink's own half must be larger than that, so the sink must carry more than TAIL1. The rest, about 0.17 mA, moves P and N apart against the output resistance of the X loads until the sink's cascode leaves saturation, so the offset is set by those currents and not by a resistor.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | not used inside, kept for the macro's port list |
| VSS | supply | ground |
| P | inout | X node held high |
| N | inout | X node held low |
| CLAMP | input | VDD logic, active high |
| VBN | input | mirror gate line of the unit sink |
| VBNC | input | cascode gate line of the unit sink |
| VBP | input | not used inside, kept for the macro's port list |

## Sizes

| Device | Size | Why |
|---|---|---|
| M1 switch | nfet_01v8_lvt W=10 L=0.15 nf=2 | N is the low node, so an LVT switch keeps its overdrive at 1.2 mA |
| M2, M3 sink | 48 units, nfet_01v8 W=4 L=0.5 cascode over W=4 L=0.5 mirror | 1.2 mA, against TAIL1 of at most 0.88 mA at code 7 |
| M4 dummy | nfet_01v8_lvt W=10 L=0.15 nf=2, gate and source on VSS | gives P the same junction and overlap as N |

In power-down VBN and VBNC are low, so the sink draws nothing although CLAMP stays high.

## Results

From `signoff sim signoff/vco.toml clamp_hold --corner CORNER`, started 2026-12-25 06:49 to 06:52 UTC (schematic of the clamp, bias and DAC). The bench builds vco_bias and vco_band_dac at code 7 and reads TAIL1 and the replica level of vco_cmfb. It loads P and N with copies of the X loads whose gate level it searches, so that the clamped common mode sits on the replica level, and ties each node through 20 kohm to that level. Two current sinks stand for the latched Gm1 pair. They take half of TAIL1 from each node, then the whole of it from N (along the offset) and then from P (against it).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| half of TAIL1 (uA) | 433 | 437 | 438 | 433 | 436 |
| replica level (V) | 1.231 | 1.198 | 1.156 | 1.229 | 1.205 |
| offset_mv, against | 195.3 | 143.4 | 165.1 | 252.8 | 258.5 |
| offset_nom_mv, balanced | 842 | 593 | 623 | 1190 | 1164 |
| release_ns | 0.108 | 0.092 | 0.103 | 0.127 | 0.138 |
| X load gate (V) | 0.444 | 0.091 | 0.064 | 0.776 | 0.770 |
| both X loads while clamped (mA) | 2.09 | 2.10 | 2.10 | 2.09 | 2.10 |
| cap_ff per node, released | 4.5 | 4.7 | 4.8 | 4.2 | 4.2 |

release_ns runs from the start of the CLAMP edge until P - N stays below a tenth of its balanced value. M1 turns off early in the 0.2 ns edge, and the X loads then charge N within about 0.1 ns. The released capacitance is taken at 1 GHz with P and N driven in antiphase and the bias off. It is about 7 fF per node less than with the clamp of PMOS source, resistor path and sink (11.8 fF at tt on the same bench), and the bands moved up by about 1% with it.

## Common mode

While clamped, each X load carries half of TAIL1 plus half of the sink, about 1.05 mA at code 7, against 0.43 mA while running. At the slow corners the bench needs the loads' gate within 0.1 V of VSS for that, so the X loop's amplifier runs near the bottom of its range. When CLAMP falls, the loop must take the extra 0.6 mA per load back, and X will rise until it has. The whole-macro wakeup bench covers both. Its rows held at every corner with this clamp (see the note "vco_clamp: offset against the latched Gm1 pair").

The macro's X loop cannot go as far as the bench's search. We reran the wakeup bench's own deck at ss_hot from its run folder with X and PGX saved (ngspice by hand, started 07:09 UTC, extracted core). Right after BIAS_EN the sink pulls X's common mode down to about 0.26 V before the loop catches up. Over the last 12 ns before the release X sits at 0.94 V, 0.22 V below the replica level, with PGX at 0.34 V, the bottom of the X amplifier's range, and P - N is still 0.62 V. At the release X rises to 1.34 V and is back near 1.21 V within 5 to 13 ns. The bench's gate level of 0.06 to 0.09 V at the slow corners is therefore out of the loop's reach, and the bench holds X on the replica level where the macro does not.

The command benches start the core from a balanced point and pulse CLAMP for its first 2.2 ns, which the X loop cannot follow. With this clamp the short band-search runs of the wakeup bench read 3 to 4% higher at ff_cold than before (code 1 at 0.960 GHz against 0.930 GHz), so the search takes code 1 there, and the woken macro settles at 0.910 GHz where it settled at 1.020 GHz on code 2. That still meets the 0.9 GHz floor, with 10 MHz to spare. We think the search windows (15 to 30 ns) still see X recovering from the pulse, but we have not traced it.

The zero crossings of the search runs at ff_cold (the run of 07:21 UTC, `signoff sim signoff/vco.toml wakeup --corner ff_cold --samples 0`) show the cause. The tank stays still for about 14 ns after the release, and the oscillation then starts a few percent fast and settles downward. Code 2 read 1.070 GHz at 18 ns, 1.046 GHz at 23 ns and 1.044 GHz at 26 ns, against 1.02 GHz settled, and code 1 read 0.951, 0.933 and 0.929 GHz. The search's 15 to 30 ns window therefore saw code 2 farther from 1.0 GHz than code 1. The search runs now last 50 ns and are measured over their last 15 ns (bench/startpoint.py), and the same bench then took code 2 and settled at 1.0253 GHz (started 07:36 UTC), with READY at 188.43 ns and 0.30% frequency error at READY. The late start itself is left as it is, since it still leaves about 45 ns before READY.

## Caveats

- CLAMP drives the gate of M1 only, an estimated 15 to 20 fF.
- The sink adds 48 unit mirrors to VBN and 48 cascodes to VBNC, where the clamp used to load them with 20 each and VBP with 20 PMOS units.
- The offset depends on VBN and VBNC only through the unit current, and it tracks TAIL1 because both come from the same units.
