# vco_band_dac: three binary-weighted tail sinks

vco_band_dac sets the Gm1, Gm2 and negm tails from the band code, I = base + BAND x step, BAND = 4 B2 + 2 B1 + B0, and code 7 alone adds a top segment of 2 units to TAIL1 and 6 to TAIL2. Every segment is a number of units, each an nfet_01v8 W=4 L=0.5 cascode on VBNC over a W=4 L=0.15 switch over a W=4 L=0.5 mirror on the DAC's gate line (the note "vco_band_dac: filtered mirror gate line"), so one unit sinks 25 uA. The cell is `xschem/vco_band_dac.sch`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | logic supply and ground |
| VBN, VBNC | input | gate lines from vco_bias |
| BIAS_EN | input | VDD logic, high to run |
| BUF_EN | input | VDD logic from the sequencer, starts the timers that join the gate filter |
| B0, B1, B2 | input | band code, static, changed only in power-down |
| TAIL1 | output | Gm1 tail, base 13 units, step 3, top 2 |
| TAIL2 | output | Gm2 tail, base 52 units, step 9, top 6 |
| TAIL3 | output | negm tail, base 30 units, step 2 |

The unit counts are `.param` lines in one code block on the schematic (tail1_base, tail1_step and so on), and every segment's mult refers to them, so retuning a tail is a one-line change. For example, `tail2_step=9` gives TAIL2 a bit-2 segment of 36 units. The counts were last re-centred on the extracted core (the note "The core redrawn and the bands re-centred on its extraction").

## Switching

The base segments switch on BIAS_EN through two inverters, and bit k switches on Bk AND BIAS_EN through a NAND and an inverter, shared by the three tails. The top segments switch on the three bit enables together through a three-input NAND and an inverter. The logic uses L=0.35 PMOS and L=0.25 NMOS to keep ff_hot leakage in nA. The switch sits between the cascode and the mirror. An off segment then keeps its mirror in triode at 0 V, as in power-down, and puts no charge on VBN when VBNC rises at wake-up (see the note "vco_bias: unit mirrors kick VBN at wake-up"). With its gate at VDD and its source at 0.16 to 0.19 V, a unit switch drops 6.5 mV at tt and 6.7 mV at ss_cold, and vco_bias carries the same switch in its input and keeper stacks.

## Results

Tail currents in uA with every tail at 0.4 V and IREF sunk at 50 uA, from `signoff sim signoff/vco.toml dac_sweep` at the five corners (schematic of the DAC, run started 2026-12-25 20:10 UTC). dac_range (TAIL2, code 7 over code 0) is 2.327 at every corner, below the 2.7 of its own row (see "DAC range" below).

| TAIL1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 322 | 396 | 471 | 545 | 619 | 694 | 768 | 892 |
| ss_cold | 323 | 397 | 472 | 546 | 620 | 695 | 769 | 893 |
| ss_hot | 321 | 395 | 469 | 543 | 617 | 691 | 765 | 888 |
| ff_cold | 322 | 396 | 471 | 545 | 619 | 694 | 768 | 892 |
| ff_hot | 321 | 395 | 469 | 543 | 617 | 691 | 765 | 889 |

| TAIL2 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 1288 | 1511 | 1734 | 1957 | 2180 | 2403 | 2626 | 2997 |
| ss_cold | 1290 | 1514 | 1737 | 1960 | 2184 | 2407 | 2631 | 3003 |
| ss_hot | 1283 | 1505 | 1727 | 1949 | 2172 | 2394 | 2616 | 2986 |
| ff_cold | 1289 | 1512 | 1735 | 1958 | 2181 | 2404 | 2627 | 2998 |
| ff_hot | 1284 | 1506 | 1728 | 1950 | 2172 | 2395 | 2617 | 2987 |

| TAIL3 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 743 | 793 | 842 | 892 | 941 | 991 | 1040 | 1090 |
| ss_cold | 744 | 794 | 844 | 893 | 943 | 993 | 1042 | 1092 |
| ss_hot | 740 | 790 | 839 | 888 | 938 | 987 | 1036 | 1086 |
| ff_cold | 743 | 793 | 842 | 892 | 942 | 991 | 1041 | 1090 |
| ff_hot | 741 | 790 | 839 | 889 | 938 | 987 | 1037 | 1086 |

The top segment lifts the highest band, which falls with the supply, so that slow silicon at 105 C and 1.98 V still reaches 1.1 GHz (the note "vco_band_dac: top band short at slow silicon, 105 C and 1.98 V"). It leaves every other code as it was.

## DAC range
The plan's 2.75x came from an estimate of frequency against current with all three tails scaled together. The law re-centred on the extracted core moves TAIL1 by 2.6x and TAIL2 by 2.2x, and it covers 0.9 to 1.1 GHz at every corner with at least 30 MHz of overlap. Three other laws have been tried, each on the extracted core with the rest of the macro on its schematics, and none could be kept. The runs are `signoff sim signoff/vco.toml BENCH --corner C` (with `--samples 0` for the command benches), started on 2026-12-25 at the times given.

| # | TAIL1 (units) | TAIL2 (units) | TAIL3 (units) | dac_range | Worst band figure | Why it was not kept |
|---|---|---|---|---|---|---|
| 1 | 13 + 3 x BAND | 44 + 11 x BAND | 30 + 2 x BAND | 2.77 (tt) | overlap -16.4 MHz (ff_hot) | gaps between bands |
| 2 | 19.5 + 2.5 x BAND, in 12.5 uA half units | 40 + 10 x BAND | unchanged | 2.755 (ff_cold) to 2.767 (tt) | overlap -9.1 MHz (ff_hot) | gap between codes 0 and 1 |
| 3 | 22 + BAND | 42 + 9 B0 + 20 B1 + 44 B2 | unchanged | 2.743 (ff_cold) to 2.845 (ss_cold) | overlap 23.3 MHz (ff_hot) | pushing at ff_cold 127.2 MHz/V |

Attempt 1 had TAIL2 steps of 11 units with TAIL1 unchanged (tuning at every corner, 02:21 UTC). The larger steps opened gaps between adjacent bands: least overlap -16.4 MHz at ff_hot, -4.8 MHz at ss_hot and 4.2 MHz at tt.

Attempt 2 moved range from TAIL1 to TAIL2 and aimed to keep the product of the two tails, and so the frequency steps, as they were. TAIL1 needed a step of 2.5 units, so its segments were built from half units (all three devices W=2, same lengths). A half unit gives 11.5 uA at tt rather than 12.5 uA (narrow-width effect), so the first cut at 34 + 5 x BAND half units was raised to 39 + 5 x BAND before the tuning runs. TAIL2 was the same in both, and dac_sweep read 2.767 at tt and 2.755 at ff_cold with the first cut (05:36 UTC, schematic).

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap (MHz) | Least amplitude (mVpp) | Run |
|---|---|---|---|---|---|
| tt | 0.4643 | 1.3288 | 10.2 | 516.3 | tuning, 05:38 UTC |
| ss_hot | 0.4409 | 1.1700 | 5.5 | 525.6 | tuning, 05:37 UTC |
| ff_hot | 0.4830 | 1.3235 | -9.1 | 459.8 | tuning, 05:38 UTC |

At ff_hot code 0 reaches 0.5943 GHz and code 1 starts at 0.6033 GHz. The product of the tails is the wrong thing to hold, because the frequency follows TAIL2 far more than TAIL1. Fitting f to TAIL1^a TAIL2^b over the ends of the bands at ss_hot, of attempt 2 and of today's law, gives roughly a = 0.1 and b = 0.9. We think Gm1 (L=0.25, 0.3 to 0.9 mA) runs so far into strong inversion that its gm barely follows the current, but we have not checked it with gm_sweep. A linear law with a TAIL2 range of 2.7 has a first step of at least 25% in TAIL2, about 22% in frequency, while the varactor spans only 1.23x at ff_hot code 0. The ss_cold and ff_cold tuning runs were not made.

Attempt 3 keeps the range in TAIL2 but gives its bits other weights than 1:2:4, so that no step exceeds about 22% (TAIL2 levels 42, 51, 62, 71, 86, 95, 106 and 115 units). TAIL2 at code 7 stays at 115 units, so its level in the macro and bias_headroom do not change, and TAIL1 is nearly flat, which lowers it at code 7 from 34 to 29 units. The generator then took one unit count per bit (tail2_bit0 and so on) in place of a step.

| Corner | dac_range | Lowest (GHz) | Highest (GHz) | Least overlap (MHz) | Least amplitude (mVpp) | bias_headroom (mV) | Midband code, pushing (MHz/V) |
|---|---|---|---|---|---|---|---|
| tt | 2.754 | 0.5203 | 1.3483 | 42.4 | 497.4 | 43.2 | 4, 167.9 |
| ss_cold | 2.845 | 0.5575 | 1.4149 | 55.7 | 466.5 | 28.1 | 3, 197.3 |
| ss_hot | 2.790 | 0.4926 | 1.1678 | 32.2 | 502.3 | -99.0 | run stopped |
| ff_cold | 2.743 | 0.6030 | 1.7000 | 52.1 | 436.4 | 47.0 | 2, 127.2 |
| ff_hot | 2.749 | 0.5371 | 1.3271 | 23.3 | 446.2 | 42.9 | 4, 98.1 |

dac_sweep and bias_op ran at 06:30 UTC (schematic of the bias and the DAC), tuning at 06:06 UTC (tt, ss_hot, ff_hot) and 06:11 UTC (ss_cold, ff_cold), and midband at 06:11 UTC (tt) and 06:25 to 06:26 UTC (the others, with the first, 44-unit version of the sink-only clamp in place). The power at tt is 8.853 mW at code 4. Every band, overlap and amplitude row held, and so did bias_headroom wherever it holds today. The wakeup bench at every corner, run with this law and the first, 44-unit version of the sink-only clamp (06:20 to 06:23 UTC), held all its rows, with READY at 188.4 to 188.7 ns and at most 0.37% frequency error. Supply pushing, however, rose at ff_cold from 83.6 MHz/V (full run at 02:00 UTC) to 127.2 MHz/V, and at ff_hot from 87.9 to 98.1 MHz/V. The pushing row holds at both fast corners today, so the law was put back. With today's law and the 48-unit sink-only clamp, midband reads 73.0 MHz/V at ff_cold and 91.4 MHz/V at ff_hot (06:39 UTC), so we put the rise down to the law. At ff_cold its midband search takes code 2, where today's law gives code 1, and we have not separated which of the two tails moves the slope.

The law stays at 13 + 3 x BAND, 52 + 9 x BAND and 30 + 2 x BAND, and the row stays open. A TAIL2 range of 2.7 leaves the overlap rows little room on the present varactor, and attempt 3 shows that the power and overlap rows can hold with it. What is left is the pushing at the fast corners, which the open pushing row (the note "Supply pushing at ss_hot on the extracted core") would have to solve first.

The tables below are from before the re-centring, with the old unit counts.

V_DS - V_DSAT at 0.4 V from `bench/bias_op.sp` (code 7, so every segment is on). Every segment of every tail gives the same figure, since all tails sit at 0.4 V.

| Device | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| mirror (mV) | 42 | 41 | 32 | 45 | 37 |
| cascode (mV) | 52 | 114 | -24 | 118 | -15 |

Compliance, as the worst change of any tail at any code against its current at 0.6 V (op-point sweep of the tail voltage):

| Tail voltage | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.4 V | -0.41% | -0.31% | -0.88% | -0.30% | -0.78% |
| 0.3 V | -1.80% | -0.90% | -4.30% | -0.82% | -3.83% |
| 0.25 V | -4.26% | -2.08% | -8.70% | -1.85% | -7.86% |

The 2% limit at 0.3 V and ss_cold holds. The limit at 0.25 V and tt does not (see the note "vco_band_dac: the unit cannot hold 2% down to 0.25 V at tt"), and at the hot corners the tails need about 0.4 V.

In power-down the three tails leak 6 nA at ff_hot with the tails held at 0.4 V (bias_wake, itail_pd_ua), and the DAC logic shares the 3.4 nA of ipd_ua with the bias.
