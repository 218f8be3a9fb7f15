# Model agreement with the extracted core

The model bench (bench/model.py) fits model/vco_macro.va at each corner from
driven blocks of the extracted core and compares it with the transistors at
VTUNE 0.9 V over the eight codes. The row (model_agreement) allows 2% on
frequency. The first fits missed it by up to 19%, and this note keeps the
attempts that got it under, with the figure of each.

## Where the parameters come from
Every block simulation runs in the same bench and corner as the comparison,
on the netlist that signoff gives it (the extracted core with the bias, band
DAC, clamp and buffers on their schematics). None of them lets the macro
oscillate by itself.

| Parameters | Block simulation |
|---|---|
| tail1 to tail3, base and per bit | operating point of each code, currents through the tails' sense sources |
| gm1 law, tank conductance and negm law, tank capacitance | the tank driven alone (X shorted by 200 pF) at three swings and 1 GHz at codes 0, 4 and 7, and AC at every code |
| cx, gx | AC of X driven alone (tank shorted) at every code |
| gm2 law, gyrator phase and delay | the tank driven with X free at every code, near its own balance, less the tank's own admittance, times the X admittance |
| varactor C-V | AC of the tank at code 3, VTUNE 0.2 to 1.6 V, with the varactor's coupling capacitor taken from the extracted netlist and simulated alone |
| clamp_offset | X offset at the end of the clamp pulse, code 3 |
| tau_bias | bias cell and DAC alone, Gm2 tail's 1% settling after BIAS_EN at code 7 |
| buffer_gain, output_resistance, output_coupling | the loaded output of the joint drives, with the buffer's output capacitor from the netlist |

All gyrator and tank laws are refined together at the end, so that the model
reproduces the driven admittances where the balance is decided.

## Why the obvious fit misses
The carrier sits a quarter below the tank's small-signal resonance, because
Gm1 and Gm2 compress at the swing the macro runs at. The frequency therefore
follows the swing steeply: at tt, code 3, it falls by about 5% for 30 mV more
swing per side. A model whose swing is off by 5% is off by about 2% in
frequency, so the amplitude equation matters as much as the inductance.

## Attempts
Each line is one `signoff sim signoff/vco.toml model --corner CORNER` run on
2026-12-25, or a rerun of the fit on a finished run's folder (marked replay).
Runs up to 06:19 compared the model with a transistor reference over 20 to
32 ns or 25 to 40 ns after the start.
Frequency error is the worst over the eight codes.

| Time (UTC) | Corner | Change | Worst frequency error | CPU (s) |
|---|---|---|---|---|
| 05:42 | tt | each port driven alone at 1 GHz (tank with X shorted, X with the tank shorted), laws from codes 0, 3 and 7 | 18.9% (model amplitude falls with the code) | 168 |
| 05:48 | tt | the tank driven with X free at the two-port balance, Gm2 taken from that joint drive | 10.9% | 214 |
| 05:50 | tt | tank-alone drives set to the joint drives' swings | 16.9% | 211 |
| replay | tt | the gyrator's excess phase as a constant, a swing term and a delay | 1.55% | |
| 05:52 | ss_hot | same | 1.67% | 203 |
| 05:54 | ff_cold | same | 5.74% (the fixed drive swings missed the ff_cold balance) | 212 |
| 05:56 | ff_cold | joint swings set around the two-port balance | 2.40% | 211 |
| 05:59 | ff_cold | a second joint drive where the first one's balance lies more than 3% from its frequency | 1.40% | 208 |
| 06:00 | ff_cold | the second drive also where the balance falls outside the swings | 2.17% | 216 |
| 06:03 | ff_cold | joint drives at codes 0, 2, 5 and 7, and all gyrator and tank laws refined together against the driven admittances | 1.87% | 217 |
| 06:05 | ff_cold | floating drive sources, so that no drive loads the tank's common mode | 1.57% | 210 |
| 06:09 | tt | drives shortened (20 ps steps, 2 to 3 ns of settling), reference 32 ns | 1.18% | 170 |
| 06:11 | ss_hot | same | 1.30% | |
| 06:14 | ss_cold | same | no figure: the model's operating point fell back to a transient | 180 |
| 06:19 | ff_cold | the joint drive at every code, placed by the balance of three anchor codes (0, 4 and 7), and the model's swing state started at 0.2 V so that its operating point converges | 1.83% | 192 |
| 06:22 | ff_cold | the transistor reference over 40 to 60 ns of a 60 ns run, as in the tuning bench | 1.51% | 259 |

The last change matters more than it looks. At ff_cold the lowest code only
starts to swing about 14 ns after the clamp lets go, and at code 4 the
frequency still falls by 0.4% between the 20-26 ns and 26-32 ns windows, so a
32 ns reference compared the model with a start-up that had not settled.

Two probes ran outside the bench. A drive through a series resonator, which
leaves the tank's harmonics free, moved code 0's joint balance at ff_cold from
0.7806 to 0.7760 GHz (transistors 0.7880 GHz), so the harmonics are not what
the describing function misses. Letting the joint drive settle for 8, 12 or
25 ns instead of 3 to 4 ns, or stepping it at 10 ps instead of 20 ps, moved
the balance by 0.3% at most.

## Result
The bench as committed, one corner at a time from 06:24 to 06:33 UTC
(`signoff sim signoff/vco.toml model --corner CORNER`, extracted core):

| Corner | Worst frequency error | Worst code | Worst amplitude error | CPU (s) |
|---|---|---|---|---|
| tt | 1.34% | 1 | 5.89% | 244 |
| ss_cold | 1.40% | 0 | 6.36% | 265 |
| ss_hot | 1.36% | 7 | 3.36% | 252 |
| ff_cold | 1.51% | 3 | 6.68% | 286 |
| ff_hot | 1.48% | 1 | 3.65% | 341 |

The bias deck was then changed to hold CLAMP high, as in the wake-up, which
moves only tau_bias. ss_cold and ff_hot gave the same figures with it (07:06 to
07:10 UTC), and tt gave 1.34% again after the model's wake-up fix (note
"vco_macro: stuck step at BIAS_EN", run 07:13 UTC, 277 CPU-seconds). The row
is met at every corner, with about a quarter of the limit to spare.
The five corners take about 23 CPU-minutes, more than twice the share we had
planned for the bench. The 60 ns transistor reference is about half of it, and
the driven blocks with their operating points most of the rest.

## What is left
At every corner the joint drive's own balance reads about 1% low in frequency
against the free-running transistors, and we have not found why. The laws
that carry the drives across the codes add up to about 0.5%, which is the
margin that the row has left. The model's output amplitude is 3 to 7% off the
transistors', partly because the model's output is a pure sine while the
transistors' peak-to-peak includes the tank's harmonics.

## The swing term at BIAS_EN
The sequencer bench, run around the model with these tt defaults, stopped at the first BIAS_EN with "timestep too small" (`signoff sim signoff/vco.toml sequencer --corner tt`, started 07:16 UTC). The model with the earlier, unfitted defaults had run. Setting ctank_swing to 0 alone let it run, so the fitted swing term was the cause. Newton's trial values of the envelope state are far larger than any real swing, and with ctank_swing at 0.27 pF/V such a trial turned the tank capacitance negative, so sqrt and the frequency gave no value. The swing that enters the capacitance is now held below 1 V by a smooth limit, which changes it by less than 0.1% at the 0.2 to 0.5 V where the term was fitted. The model bench at tt then gave 1.34% again (started 07:21 UTC), and the sequencer bench passed its 456 checks with no failure (started 07:21 UTC, 192 CPU-seconds).

## The planted buffer fault in the model
tests/faults/vco_buffer_output_cap.patch makes the buffer's output coupling capacitor a tenth of its size. We ran the model bench at tt on a clone with the patch applied (started 07:13 UTC, extracted core). Its fit read the smaller capacitor, and the model's output at code 0 fell to 195.9 mVpp, against 460 mVpp in the records run of 06:54 UTC, while its frequency error stayed at 1.36%. The row that catches the fault is buffer_swing.
