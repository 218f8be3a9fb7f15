# Phase-noise bench and its operating point

## What failed
In the last CI run the phasenoise bench did not finish in 30 minutes at tt. Every analysis of its active small-signal deck (eight of them) fell back to ngspice's transient operating point. We ran the bench as it stood (`signoff sim signoff/vco.toml phasenoise --corner tt -j 2`, started 2026-12-24 21:34 UTC, extracted core) and stopped it by hand after 350 s of CPU. By then its other decks had fallen back too: five of the eight band-search codes and two of the six tail transients, which start with the clamp held.

The fallback also gives a slightly different point. In a trial of the damped deck at code 3 it left TP at 1.0451 V, where Newton later found 1.0456 V.

## Cause
The undamped tank has a balanced point (TP = TN, XP = XN) and two latched ones, and the bias cell's wake-up logic has latched states of its own. From a cold start, Newton, gmin stepping and source stepping all fail under the kit's HSPICE compatibility mode. A nodeset of the tank, X and bias-line levels, as in the cmloop bench, does converge. In trials it failed again with VBN, VBNC and VBP 70 to 120 mV off, or with the tank and X set at 0.9 V instead of 1.04 V, so fixed levels would not survive a change of the core.

## Fix
The bench finds the balanced point of each code in three operating points, each of which converges on its own, and starts every other deck of that code there. No voltage of the core is written in the bench.

| Step | Circuit | Newton starts from | Converges by |
|---|---|---|---|
| 1 | bias cell and band DAC, the DAC tails held at VDD/2 | wake-up logic at its awake rails | dynamic gmin stepping |
| 2 | band DAC, core, clamp and buffers, with VBN, VBNC and VBP forced to the levels of step 1 and 100 ohm between TP and TN | nothing | dynamic gmin stepping |
| 3 | the whole circuit with the same 100 ohm | every node of steps 1 and 2 | plain Newton |

The 100 ohm carries no current at a symmetric point, so the point of step 3 is also an equilibrium of the undamped circuit, and it is the one around which the small-signal decks must linearise the tank. The bench stops when TP - TN or XP - XN exceeds 1 mV there, or when the active deck's own operating point lands more than 1 mV away from it.

Note that IREF has no load in step 2 and floats to about 52 V. It is left out of the nodeset for step 3, which fell back to a transient when it was included.

The transients start at the same balanced point with CLAMP low. CLAMP is then raised at 0.2 ns to set the X offset and released at 2 ns, so the oscillation starts the same way in every run. The band search bisects over the codes, because the frequency rises with the code, and compares the result with the code below. At tt on today's core it runs codes 4, 6 and 7.

The bench searches every ngspice log for "Transient op started" and stops with an error when it is found.

## Sensitivities
Each tail's df/dI comes from two transients with the tail moved by 2% of its own current either way, and the tuning gain from VTUNE 0.85 and 0.95 V. Every run has the same start and the same window (40 to 60 ns), so the slow drift after the clamp's release cancels in the differences. One-sided steps were tried first. Their gains up and down differed by 1% (TAIL1), 10% (TAIL2) and 7% (TAIL3), so central differences are used.

## Result
The figures below come from `signoff sim signoff/vco.toml phasenoise --corner tt -j 2`, started 2026-12-24 21:51 UTC, on the extracted core with the bias cell, band DAC, clamp and buffers on their schematics. No deck fell back to a transient operating point. The bench made 23 ngspice runs in 355 s of CPU. A repeat started 22:06 UTC gave the same figures in 396 s of CPU on a busier machine.

| Figure | Value |
|---|---|
| code, carrier | 7, 0.6861 GHz |
| tank swing, differential | 973 mVpp |
| passive tank | Q 2.22, Rp 849 ohm, resonance 0.7075 GHz |
| noise factor, signal power | 355, 139 uW |
| tuning gain | -180 MHz/V |

Each term at 1 MHz offset:

| Term | Current | df/dI | Current noise | dBc/Hz |
|---|---|---|---|---|
| tank, thermal (Leeson) | | | | -92.98 |
| TAIL1 (Gm1) alone | 558.7 uA | 0.3087 MHz/uA | 55.2 pA/rtHz | -98.38 |
| TAIL2 (Gm2) alone | 3350.8 uA | 0.0843 MHz/uA | 271.7 pA/rtHz | -95.81 |
| TAIL3 (negm) alone | 971.2 uA | -0.0653 MHz/uA | 89.4 pA/rtHz | -107.68 |
| three tails together, with their correlation | | | | -92.74 |
| varactor bias | | | | -105.48 |
| pn_1mhz_dbc | | | | -89.73 |

The row (at most -82 dBc/Hz) is met. The stretch target (-90 dBc/Hz) is missed by 0.27 dB.

The row is set at tt only, but we ran the bench at two more corners to see that every operating point converges there too (same command with `--corner ss_cold -j 1` and `--corner ff_hot -j 1`, both started 21:58 UTC). Neither fell back.

| Corner | Carrier (code 7) | Thermal | Tails' FM | pn_1mhz_dbc | CPU |
|---|---|---|---|---|---|
| ss_cold | 0.7791 GHz | -94.64 | -92.33 | -90.03 | 378 s |
| ff_hot | 0.5902 GHz | -88.80 | -90.01 | -86.34 | 390 s |

## What sets the figure
The thermal term and the tails' FM term are about equal. Of the tails' FM power, 74% is flicker noise. By device it comes from:

| Source | Share of the tails' FM power |
|---|---|
| VBN diode of the bias cell (XMINM, nfet_01v8 W=4 L=0.5), flicker | 39.6% |
| the two bias-cell devices on the same gate (XMKM, XMPM), flicker | 21.9% |
| the DAC's gate filter resistor (RFILTER), thermal | 14.7% |
| the DAC's unit mirrors on the filtered line, flicker | about 17% |

Three circuit changes would lower the tails' term. The VBN devices of the bias cell and the DAC's unit mirrors can be given more gate area at the same W/L, since flicker power falls with W L. A larger RFILTER with the same CFILTER cuts both the VBN noise and the resistor's own noise at 1 MHz, which goes as the square root of 4kT/R over 2 pi f C. A larger RFILTER also slows the settling of the filtered line after the clamp's release, so it must be checked on the wakeup bench. Halving the tails' FM power would give about -91.0 dBc/Hz, by arithmetic on the terms above. The thermal term needs a higher Q or more swing from the active inductor.

## The same start in the other command benches
The tuning, vtune_sweep and midband benches and the wakeup bench's band search used to start from the clamp held at t = 0, with a nodeset of the latched tank. On the redrawn core 7 of the 16 tuning runs at tt fell back to a transient operating point (`signoff sim signoff/vco.toml tuning --corner tt --samples 0`, 2026-12-25 00:09 UTC, extracted core), and trials with plain Newton, more iterations, or gmin and source stepping alone converged in 2 of 16 at most.

The three-step balanced point now lives in bench/startpoint.py and serves all of them. Each code (and each supply in midband) gets its point once, and its transients run in one ngspice process from there, with the clamp pulsed as above. measure/ngspice.py now stops any command bench whose log shows "Transient op started", so no bench relies on the fallback. The tuning bench at tt gave 0.627 to 1.324 GHz with 62 MHz of least overlap and no fallback, against 0.625 to 1.320 GHz and 61.7 MHz from the clamped start (same command at 00:20 UTC, extracted core), in 165 s of CPU.

Step 1 then fell back at ff_cold in midband's 1.8 V and 1.62 V decks (`signoff sim signoff/vco.toml midband --corner ff_cold --samples 0`, 2026-12-25 01:47 and 01:50 UTC). With rough levels for the bias cell's analog nodes and lines in its nodeset (after the cmloop bench) the 1.8 V deck converged by gmin stepping, and with 1 Gohm shunts on every node in step 1 only, the 1.62 V deck converged by source stepping (trials by hand). The shunts move the bias lines by parts per million, and steps 2 and 3 run without them. midband at ff_cold then ran without a fallback (01:53 UTC).

The mismatch bench keeps its own decks, because its instance order must match the wake-up deck's for both to draw the same die. It starts each code from the balanced point of the circuit built from its cells, renamed into vco_top_open's hierarchy, and its check only tells a balanced point from a latched one (50 mV), since a mismatched die sits a few mV off symmetry.
