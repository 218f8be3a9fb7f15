# Supply pushing at ss_hot

## What failed
The midband bench read 202 MHz/V at ss_hot against the 100 MHz/V row, while the other corners read 9.8 to 86 MHz/V (first full signoff run, started 04:26 UTC). The frequency fell from 0.950 to 0.877 GHz between 1.62 and 1.98 V as the tank swing grew from 496 to 651 mVpp per side.

## Cause
At ss_hot the negm tail gives more swing than the tank pull-ups can hold at 1.62 V, so the swing is limited by headroom there and by current above it. The active inductor's L rises with swing, mostly through Gm1, which sees the whole tank swing, so the frequency follows the supply through the amplitude.

## What was tried
1. The negm DAC step went from 4 to 2 units, so the upper codes swing less. Pushing at ss_hot fell to 158 MHz/V (dev run, and 158.1 in the full run of 05:49 UTC), still over the row.

## Status
Open. The next steps are a degenerated Gm1, whose L does not move with amplitude, or an amplitude loop on the negm tail. The row stays on the pending list with its best figure.
