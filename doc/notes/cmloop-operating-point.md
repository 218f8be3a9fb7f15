# Common-mode loop bench and its operating point

## What failed
In a clean-clone CI run the cmloop bench at tt spent about ten minutes in one operating point. Gmin and source stepping failed, and ngspice fell back to a transient operating point, which started the oscillation before it settled. Separately, a meas that failed inside the bench's loop over codes kept the value of the previous code, so a missing unity-gain crossing would have reported another code's margin.

## Cause
The balanced point of the oscillator is unstable, and only the tank and X nodes had a nodeset. The bias lines, the loop outputs and the tails started from zero, far from the solution.

## Fix
The nodeset now covers the bias lines, both loop outputs and the three tails, at the balanced point's levels (VDD-referred where they hang from VDD). At tt source stepping then completes without the transient fallback (run of 2026-12-24 about 14:05 UTC, schematic, plain ngspice on the signoff deck, 7.5 CPU-minutes for the 12 AC runs). Each measured value is reset before its meas and checked after it, and the bench prints no phase margin at all when any code's meas failed, so the row fails. The bench now breaks the loops at vco_core's own ports (AOUT_T apart from PGT, AOUT_X apart from PGX), which the drawn core keeps.

## Still open
Once the band DAC's mirror gates moved onto their 200 kohm, 10 pF filtered line, tt fell back to the transient operating point again (13 fallbacks, over 25 CPU-minutes in the clean-clone CI run started 14:24 UTC), as ff_hot already did. A nodeset on the filtered line alone did not help in a trial run at tt. It stands on the open items as cmloop_op_fallback.
