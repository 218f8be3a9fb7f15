# Common-mode loop bench and its operating point

## What failed
In a clean-clone CI run the cmloop bench at tt spent about ten minutes in one operating point. Gmin and source stepping failed, and ngspice fell back to a transient operating point, which started the oscillation before it settled. Once the band DAC's mirror gates moved onto their 200 kohm, 10 pF filtered line, tt and ff_hot fell back in every run (13 fallbacks and over 25 CPU-minutes at tt in the clean-clone CI run started 14:24 UTC). Separately, a meas that failed inside the bench's loop over codes kept the value of the previous code, so a missing unity-gain crossing would have reported another code's margin.

## Cause
Three things were found, one after the other.

- The balanced point of the oscillator is unstable, and Newton started far from it.
- The 1 Gohm rshunt on every node, which the transient benches use, stopped source stepping from completing.
- The bias cell's wake-up logic (DETECT, HOLD, WAKE, CHARGING and their helpers) has latched states. Under the kit's HSPICE compatibility mode, which signoff runs, gmin and source stepping failed unless Newton started with that logic at its awake rails. With DETECT alone set high, tt converged and ff_hot did not.

The fallback also gave a wrong answer. Its transient stops before the DAC's 2 us gate filter settles, so at tt the filtered line read 0.802 V against 0.784 V on VBN, and PGT 24 mV low. The margin that CI printed at tt (46.9 degrees) came from that point.

## Fix
- A 100 ohm resistor between TP and TN damps the differential mode. It carries no common-mode current, so both loop gains are unchanged, and the balanced point becomes the only one.
- The rshunt option is gone from this bench.
- A nodeset puts every node of the bias cell's wake-up logic at its awake rail (VDD or 0, the same at every corner), beside the balanced-point levels of the tank, X, bias lines and tails. bench/fixture.py gives the same nodeset to every transient bench of vco_analog.

With these, the operating point converges by plain Newton at tt and ff_hot (trial decks from the signoff runs, 2026-12-24 about 16:20 UTC, extracted core). Each measured value is reset before its meas and checked after it, and the bench prints no phase margin at all when any code's meas failed. The loops break at vco_core's own ports (AOUT_T apart from PGT, AOUT_X apart from PGX), which the drawn core keeps.
