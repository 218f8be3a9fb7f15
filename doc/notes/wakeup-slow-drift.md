# Slow frequency drift after the clamp's release

## What failed
On the extracted core with the reworked gyrator and varactor, the wakeup bench stops at 4 of 5 corners on its own settling check, because its last two 40 ns windows differ by more than 0.1% in frequency.

## What the waveform shows
We read the tt after_edge run of the clean-clone CI run started 19:25 UTC (extracted core, PD falling at 31.65 ns, READY at 219.6 ns). Frequency and amplitude were measured at the outputs in 20 ns windows:

| Window start (ns) | Frequency (GHz) | Output (mVpp) | Tank (mVpp, differential) |
|---|---|---|---|
| 200 | 0.7077 | 663 | 984 |
| 220 | 0.7012 | 661 | 982 |
| 240 | 0.6970 | 660 | 981 |
| 260 | 0.6940 | 659 | 980 |
| 280 | 0.6921 | 659 | 979 |
| 300 | 0.6908 | 658 | 978 |

The frequency falls by 2.4% over 100 ns after READY, with a time constant of some tens of ns, while the amplitude stays within 1%. The 180 ns window reads 0.53 GHz because BUF_EN rises inside it.

## Cause
The cause is not traced yet. Candidates are nodes with a long RC that move with the clamp's release: the varactor's source and drain bias (VB, from the tank level through about 51 kohm, with 10 kohm to VSS and the coupled nodes behind 6 kohm), the Gm1 divider's bias resistors (about 38 kohm with the divider capacitors), and the band DAC's gate filter once its bypass opens.

## Status
Open, on the pending list under the wake-up rows.
