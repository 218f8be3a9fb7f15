# Tank loop margin on the extracted core

## What failed
On the extracted core the tank's common-mode loop had 28.4 degrees of phase margin at ff_cold, code 0, with its unity-gain crossing at 169 MHz. The X loop had 43.6 degrees at the same point, so both locked rows (cm_stability and core_cm_stability) failed. Figures are from `signoff sim signoff/vco_core.toml core_cmloop -j 2`, all corners, 2026-12-24 21:37 UTC, extracted core.

| Corner | Tank loop, code 0 (deg) | X loop, code 0 (deg) |
|---|---|---|
| tt | 34.6 | 50.2 |
| ss_cold | 39.8 | 50.6 |
| ss_hot | 43.3 | 55.3 |
| ff_cold | 28.4 | 43.6 |
| ff_hot | 40.5 | 56.4 |

## Cause
The loop is a two-stage amplifier. vco_cmfb drives PGT, and the tank pull-ups are the second stage, with the 6x6 MIMs from PGT to TP and TN as its Miller capacitors. On the extracted core the second stage is slow. The tank's common-mode node carries the varactor MIMs and about 0.3 pF of wiring, and PGT carries the sixteen pull-up fingers and another 0.1 pF. Our hand estimate puts the split second pole near 200 MHz at ff_cold, right at the crossover of the first cut.

Two smaller poles come from the wiring inside vco_cmfb. D1, the mirror's gate, carries 61 fF of wiring, and the sense midpoint (CMT) carries 27 fF behind about 9 kohm. The sense network alone lagged 18 degrees at 160 MHz in a scratch ac run of the first cut at ff_cold (ngspice by hand, 2026-12-24 21:45 UTC, extracted core), and we estimate the mirror's pole-zero pair at about 14 degrees.

We could not move these poles. A larger Miller capacitor would add to TP and TN, whose band is already too low, and the wiring and the pull-ups belong to the drawn core. So the crossover had to come down, which means less transconductance in the amplifier.

At a fixed current the pair's gm is set by its overdrive, and the overdrive has no room to grow. At ff_cold the tank sits at 0.96 V, the pair needs about 0.7 V of V_GS, and the cascoded tail sink gets the 0.27 V that is left. The first cut already had its cascode in triode there, with the tail source 41 mV above saturation (3 mV at ff_hot). Lower gm therefore needs less current.

## Fix
The amplifier now runs on half the current, with a longer pair and a shorter mirror:

| Device | First cut | Now | Why |
|---|---|---|---|
| M7 tail sink | 4/0.5, mult 2 (50 uA) | 2/0.5, mult 2 (25 uA) | gm and the crossover follow the current |
| M3, M4 pair | 4/0.5 | 2/0.75 | lower gm at the same V_GS as before |
| M5, M6 mirror | 4/0.5 | 4/0.35 | D1's pole rises against its wiring |

At ff_cold the pair's gm per side falls from 362 to 143 uS and the crossover from 169 to 82 MHz. The tail source has 75 mV above saturation at ff_cold and 30 mV at ff_hot. The tank sits within about 10 mV of the replica level at ss_cold, ss_hot, ff_cold and ff_hot. The cascode is still in triode at ff (38 mV short at ff_cold), as it was before, and the tail current holds at 24 uA. Both instances share the cell, so the X loop slows down too and gains margin. The operating-point figures in this note come from scratch op runs of the same deck (ngspice by hand on the extracted core, 2026-12-24 between 21:38 and 22:00 UTC for the first cut and at 22:18 UTC for the reworked core).

The results below are from `signoff sim signoff/vco_core.toml core_cmloop -j 2`, 2026-12-24 22:14 UTC, on the extracted core after `make layout`, DRC, LVS and `signoff extract`. `signoff sim signoff/vco.toml cmloop -j 2` at 22:15 UTC gave the same values.

| Corner | Tank, code 0 / 3 / 7 (deg) | X, code 0 / 3 / 7 (deg) | Tank crossover, code 0 (MHz) |
|---|---|---|---|
| tt | 61.8 / 64.2 / 66.3 | 68.2 / 70.1 / 71.7 | 59 |
| ss_cold | 63.9 / 66.2 / 67.7 | 70.7 / 72.2 / 73.7 | 62 |
| ss_hot | 66.7 / 69.5 / 72.4 | 71.3 / 73.3 / 75.1 | 43 |
| ff_cold | 56.5 / 59.5 / 61.6 | 65.6 / 67.6 / 69.1 | 82 |
| ff_hot | 63.1 / 65.4 / 67.0 | 69.2 / 70.9 / 73.3 | 52 |

The loop gain at 10 kHz fell by 4 to 7 dB at every corner. Its lowest value is 35.4 dB at ff_hot, code 0, against 36.3 dB before.

## Cost at wake-up
Half the current also halves the slew of PGT when BIAS_EN rises, because PGT starts at VDD. We measured it in a scratch transient that is not a committed bench: the cmloop deck with both loops closed, BIAS_EN stepped to VDD at 5 ns, 150 ns of transient, run by hand with ngspice on 2026-12-24 at 22:16 UTC (21:50 and 21:54 UTC for the first cut at ff_cold and ss_cold), extracted core. The table gives the time after BIAS_EN until the tank's common mode stays within 10 mV of its final level.

| Corner | First cut (ns) | Now (ns) |
|---|---|---|
| tt | 40.8 | 53.6 |
| ss_cold | 45.1 | 60.5 |
| ss_hot | 41.5 | 57.0 |
| ff_cold | 39.5 | 46.7 |
| ff_hot | 34.4 | 33.6 |

The architecture gives the bias and this loop 40 ns before the clamp is released. The first cut missed that at three corners, and the reworked loop misses it at four, by up to 21 ns, although it still settles before the clamp's release 62.5 ns after BIAS_EN. The wakeup bench has not been rerun on this core.

## Open points
The margin would come back at full current if D1 and CMT were drawn short, or with a compensation network at AOUT. Either needs a change to the layout script's drawing of vco_cmfb, not only to its sizes.
