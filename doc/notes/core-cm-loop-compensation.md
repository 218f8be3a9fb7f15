# Compensation of the common-mode loops

## What failed
The first tank loop had its Miller capacitor from the pull-up gates to the sense midpoint through a nulling resistor. The X loop built the same way showed 120 dB of loop gain with about 3 degrees of margin at 650 MHz (dev AC run at tt with ideal tails).

## Cause
The actuators are large. Two tank pull-ups give about 24 mS against roughly 1 pF of common-mode capacitance, so the common-mode pole sits near the crossover of any loop with gain. Through the 9 kohm sense network the Miller capacitor lost its effect well below that frequency.

## Fix
The Miller capacitors go straight from the driven gates to the sensed nodes. Each pair adds only its own value to each node, because the gate line is a virtual ground for the differential signal. The tank loop uses 6x6 MIMs in vco_cmfb, and the X loop adds the 8x8 MIMs in vco_gyrator. The cmloop bench at tt then gave 55.7 degrees (tank loop, code 0) and 65.6 degrees (X loop, code 0), with stand-in bias cells.
