# vco_macro: stuck step at BIAS_EN

## What failed
The model woke from power-down (BIAS_EN rising at 10 ns, CLAMP falling at
72.5 ns, BUF_EN at 103.75 ns, code 3, VTUNE 0.9 V, tt defaults) stopped at
10.085 ns with "Timestep too small" on its bias state (ngspice by hand,
build/model/wake, 2026-12-25 07:11 UTC). The model bench never saw it,
because there the bias is on from the operating point.

## Cause
The Gm laws are parabolas in log-log fitted over the band codes, 0.3 to
3 mA. In power-down the tails went to their 1 nA floor, where the negative
curvature puts each gm about ten decades low, and the clamp's starting swing
went with the ratio of two such numbers. As the bias left zero, those terms
moved by decades within one step.

## Fix
The laws are now taken at the settled tails and scaled by the bias state,
and the clamp's starting swing by the bias as well. With the bias settled the
model is unchanged: the eight model runs of the tt bench folder (06:24 UTC)
gave the same frequencies to ten digits. The same wake-up then reaches
0.9135 GHz and 502 mVpp, and at READY (136 ns) it is already there.
