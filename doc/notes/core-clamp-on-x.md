# The clamp holds X, not the tank

## What failed
The plan placed the clamp on TP and TN. At DC the active inductor is close to a short. Its series resistance is g_x / (Gm1 Gm2), about 20 ohm with the first-cut sizes, so holding 100 mV across the tank would take about 5 mA from the clamp.

## Fix
The clamp holds the X nodes instead, which carry the inductor's state. A held X offset sets a defined inductor current, the negm pair latches the tank to the side that this current picks, and the release starts the oscillation from that state every time. In the first dev run at tt (ideal tails, clamp offset 157 mV at X) the output was within 10% of its final amplitude about 5 ns after the release. The wakeup bench checks the polarity of the tank at the release, so a swapped pair fails there.

## Open point
The clamp holds 0.6 to 1.2 V with no disturbance, far more than the planned 150 mV. A large offset drives Gm2 fully to one side and latches the tank hard. The clamp is now a sink on N against the X loads, and its offset is limited by the loads and by the sink's own compliance rather than by a resistor (the note "vco_clamp"). It must still hold 100 mV against half of TAIL1, which the latched Gm1 pair pushes back (the notes "vco_clamp: offset under the differential disturbance" and "vco_clamp: offset against the latched Gm1 pair").
