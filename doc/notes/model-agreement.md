# Model agreement with the extracted core

The model bench (bench/model.py) fits model/vco_macro.va at each corner from
driven blocks of the extracted core and compares it with the transistors at
VTUNE 0.9 V over the eight codes. The row (model_agreement) allows 2% on
frequency. The first fits missed it by up to 19%, and this note keeps the
attempts that got it under, with the figure of each.

## Why the obvious fit misses
The carrier sits a quarter below the tank's small-signal resonance, because
Gm1 and Gm2 compress at the swing the macro runs at. The frequency therefore
follows the swing steeply: at tt, code 3, it falls by about 5% for 30 mV more
swing per side. A model whose swing is off by 5% is off by about 2% in
frequency, so the amplitude equation matters as much as the inductance.

## Attempts
Each line is one `signoff sim signoff/vco.toml model --corner CORNER` run on
2026-12-25, or a rerun of the fit on a finished run's folder (marked replay).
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

Two probes ran outside the bench on the ff_cold folder of 06:05. A drive
through a series resonator, which leaves the tank's harmonics free, moved code
0's joint balance from 0.7806 to 0.7760 GHz (transistors 0.7880 GHz), so the
harmonics are not what the describing function misses. Letting the joint drive
settle for 12 and 25 ns instead of 4 ns moved it by 0.25%.

## What is left
At every corner the joint drive's own balance reads about 1% low in frequency
and 5% low in swing against the free-running transistors, and the laws that
carry four driven codes to all eight add up to about 0.5%. The model's output
amplitude is 6 to 8% below the transistors' for the same reason.
