# Wake-up errors judged against another die

## What failed
The wakeup bench took its final frequency and amplitude from a separate deck that instantiated vco_analog, while the wake runs instantiated vco_top. In the mismatch run of 2026-12-24 05:49 UTC (schematic) the amplitude error at READY read 7.9% at tt sample 4, against 0.76% without mismatch. The reference window also sat 59 to 79 ns after its own release, about where READY falls after the wake run's release, so a slow drift showed up in both and cancelled.

## Cause
ngspice draws each device's mismatch from one stream in the order in which the netlist expands. vco_top's kit cells (the wake-up logic) expand before the analog blocks, so with the same seed every analog device of the reference deck got another draw. The reference was another die.

## Fix
The final values now come from the last 40 ns of the same wake run, 95 ns or more after the clamp's release, which is more than four times the slowest settling constant we know of (the varactor gate's, about 11 ns). The bench fails when the frequencies of its last two 40 ns windows differ by more than 0.1%, so a drift that has not settled can never pass as final. Two decks compare one die only when their instance order is exactly the same.
