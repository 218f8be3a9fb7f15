# vco_gyrator: Gm1 gates lifted above the tank

## Design
Gm1's common source is TAIL1, so TAIL1 sits one V_GS of Gm1 below the Gm1 gates. Until now the gates sat at the tank common mode, because R1 and R2 tie F1P and F1N to TP and TN, and TAIL1 came down to 0.19 to 0.28 V at code 7. The band DAC's TAIL1 cascodes need about 0.47 V at the hot corners (see the note "vco_band_dac: no headroom at the real tail levels").

We now lift the gates with a DC current. M9, a pfet_01v8 of 7/0.5 on VBP, drives about 20 uA into F1M, the midpoint of the divider's lead resistor (the old R5 is now R5 and R6, 9/0.35 each and about 19.9 kohm in series, as before). The current splits into F1P and F1N and leaves through R1 and R2 into the tank, so each gate sits about 10 uA x 41 kohm, or 0.4 V, above the tank common mode. TAIL1 rises by about 0.8 of that, since Gm1's threshold grows with its source voltage.

F1M is the divider's differential null. M9's drain and the F1M wiring (63 fF, mostly to VSS and quiet nets) carry only common mode, so the divider looks the same to the differential signal as before. The extraction added 1.2 to 1.5 fF on F1P, F1N, TP and TN.

R1 and R2 still tie the divider to the tank at DC. That path is the inductor's DC path: we first returned R1 and R2 to a bias node of their own (a Gm1 replica over res_high_po, fed from a PMOS copy), and the tank latched at tt with TP at 0.51 V and no oscillation, because without it nothing holds the negm pair out of its latched state at DC.

## Where the level sits
Two limits bound TAIL1 at code 7. The DAC's cascodes need TAIL1 at least about 0.465 V at ff_hot (bias_op's cascode margin crosses zero with the tail held near 0.415 V, which is 50 mV below that). Gm1's drains sit on X, which is only 0.88 V on average at ff_hot, and X and the gates each swing about 0.11 V. Gm1 therefore leaves saturation at its worst instant once TAIL1 passes about 0.54 V there. At ff_hot that leaves a window of about 75 mV, and M9 is sized to put TAIL1 near its middle.

At 1.62 V M9 runs out of headroom (F1M sits only 0.10 to 0.11 V below VDD) and works in triode, so it delivers 14 to 15 uA instead of 20 uA and the lift falls to 0.32 to 0.34 V. That is the direction we want. At the slow corners TAIL1 is already high and Gm1's drain margin is what runs short, while the 1.98 V corners, where TAIL1 is lowest, get the full current. VBP is pulled to VDD in power-down, which turns M9 off, so it needs no switch of its own.

## Figures
Each figure below is from a plain ngspice run of vco_analog on the extracted core at code 7, VTUNE 0.9 V, CLAMP released at 1 ns, read over 30 to 50 ns of a 50 ns transient, with the bias, DAC, clamp and buffers on their schematics. "Before" is the core at 544030d (runs at 00:05 to 00:10 UTC on 2026-12-25) and "after" is this change (00:12 and 00:19 UTC). The Gm1 margin is the least V_DS - V_DSAT of a Gm1 finger over the window.

| Corner | Gate lift (V) | M9 current (uA) | TAIL1 lowest, before (V) | after (V) | Gm1 margin, before (mV) | after (mV) | Gm1 current per finger, before, after (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.41 | 20.3 | 0.241 | 0.576 | 395 | 90 | 104.4, 108.3 |
| ss_cold | 0.32 | 14.7 | 0.275 | 0.547 | 518 | 253 | 106.4, 107.4 |
| ss_hot | 0.34 | 14.3 | 0.283 | 0.555 | 378 | 119 | 103.4, 108.7 |
| ff_cold | 0.37 | 21.4 | 0.193 | 0.500 | 490 | 196 | 103.5, 108.4 |
| ff_hot | 0.41 | 21.8 | 0.186 | 0.502 | 343 | 41 | 92.0, 109.2 |

The gate lift is the mean of G1P less the mean of TP. At ff_hot and code 0, where TAIL1 is highest, TAIL1 reaches 0.602 V and the Gm1 margin is 36 mV, the least we found.

Gm1's current grew by 1 to 19% at code 7 because the DAC's TAIL1 segments left triode, most at ff_hot, where they had lost 16%. Gm1's gm followed, and with it the inductance: the frequency at code 7 and VTUNE 0.9 V rose by 3.6% (tt), 1.6% (ss_hot) and 5.7% (ff_hot), and at code 0 by 2.7% at ff_hot. This is the band the DAC was designed for, not a new shift. The tuning and midband benches at tt, before (00:04 UTC, on the core at 544030d) and after (00:14 UTC), both on the extracted core:

| Figure | Before | After |
|---|---|---|
| lowest frequency, code 0 at VTUNE 1.6 V (GHz) | 0.6251 | 0.6188 |
| highest frequency, code 7 at VTUNE 0.2 V (GHz) | 1.3201 | 1.3674 |
| least overlap, codes 0 and 1 both times (MHz) | 61.7 | 58.5 |
| least amplitude (mVpp) | 499.9 | 480.6 |
| midband code, frequency at 1.8 V (GHz) | 3, 0.9230 | 3, 0.9378 |
| power at tt (mW) | 8.061 | 8.078 |
| supply pushing (MHz/V) | 67.3 | 61.9 |

The commands were `signoff sim signoff/vco.toml tuning --corner tt --samples 0` and `signoff sim signoff/vco.toml midband --corner tt`. Code 0 moved down by 0.4 to 1.0%, although its DAC current did not change. We think this comes from Gm1's drain now sitting closer to the edge of saturation, which raises its gate-drain capacitance and output conductance, but we did not separate the two.

In power-down the macro draws 43.58 uA at ff_hot both before and after the change (`signoff sim signoff/vco.toml pdcurrent --corner ff_hot`, 00:18 UTC on the core at 544030d and 00:16 UTC with this change), so M9 adds no path. That current fails pd_current on its own and is not traced here.

The levels that bias_op holds were taken again from the same kind of run on the extracted core, and the deck lists them with their run. With them, `signoff sim signoff/vco.toml bias_op --corner CORNER` (00:13 UTC) gives:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| least margin of a TAIL1 segment (mV) | 46 | 42 | 39 | 47 | 36 |
| least margin of a TAIL2 segment (mV) | -78 | -10 | -121 | -37 | -166 |
| least margin of a TAIL3 segment (mV) | -92 | -25 | -132 | -51 | -178 |
| vds_margin_min (mV) | -92 | -25 | -132 | -51 | -178 |

Every TAIL1 segment now holds. The row still fails on the TAIL2 and TAIL3 cascodes. Those tails sit one V_GS of Gm2 below X and one V_GS of the negm pair below the tank, both set by the replica level of vco_cmfb, and they were already below the DAC's compliance before this change (at ff_hot, -151 and -146 mV with the schematic levels that the deck held until now, in a plain ngspice run of the deck with TAIL1 held at 0.45 V, 00:08 UTC). The TAIL1 margin had hidden them.

## Other benches
vco_gyrator gained a VBP pin for M9, and vco_core passes its own VBP to it. The gm_sweep and gyrator_drive decks still place the gyrator with ten pins, so ngspice stops on them ("Too few parameters for subcircuit type vco_gyrator", `signoff sim signoff/vco.toml gm_sweep --corner tt`, 00:20 UTC). In a plain ngspice copy of gm_sweep with VBP on a PMOS unit diode at 25 uA (00:21 UTC), Gm1 at code 0 moved by -0.4% (tt), -0.6% (ss_hot) and +0.5% (ff_cold), and frequency_exponent went from 0.689 to 0.680 at tt, with ideal tail sinks. With VBP at VDD the figures are those of the old cell. Both decks need VBP on their gyrator line.

The common-mode loops lost 3 to 4 degrees of phase margin (`signoff sim signoff/vco.toml cmloop --corner CORNER`, core at 544030d against this change, 00:20 to 00:22 UTC):

| Corner | Before (deg) | After (deg) |
|---|---|---|
| tt | 61.9 | 59.0 |
| ff_cold | 57.2 | 53.4 |

We have not separated the coupling of F1M into the loop's nodes from the change of operating point. The wake-up is as before. `signoff sim signoff/vco.toml wakeup --corner tt --samples 0` stops on its settling check both before and after (00:24 and 00:26 UTC), with 1.571% and 1.574% between its last two 40 ns windows and READY at 188.49 ns both times.

Not run with this change: phasenoise, clamp_hold, pd_running, vtune_sweep, bias_wake, and tuning, midband, cmloop and wakeup at the other corners.
