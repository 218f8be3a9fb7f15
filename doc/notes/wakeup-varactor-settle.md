# Frequency still moving at READY at ss_cold

## What failed
In the first full signoff run the wakeup bench read a frequency error of 1.61% at READY at ss_cold, over the 1% row. Cycle by cycle, the tank frequency fell from 1.09 GHz just after the clamp's release to 1.047 GHz at 320 ns, with a time constant of roughly 50 ns.

## Cause
While clamped, the tank is latched far from its operating level (one side near 0.8 V, the other near VDD). The varactor gates follow through their 1.8 pF coupling capacitors and then relax through the 9 kohm bias resistors, about 20 ns, together with the common-mode loops and the bias. Sixty nanoseconds after the release a few millivolts were left on the gates, and the tuning gain of about 360 MHz/V turned them into the error.

## Fix
The gate resistors went from 10 um to 5 um of res_high_po (about 4.7 kohm, 11 ns). The wakeup bench at ss_cold then read 0.07% (dev run, no mismatch samples), and 0.28% at tt. The lower resistance also lowers the resistors' own FM noise.
