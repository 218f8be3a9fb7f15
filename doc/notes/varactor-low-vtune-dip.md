# Varactor capacitance dips at low VTUNE

## What was seen
The varactor_cv bench shows the tank-side capacitance falling by 5.7% (tt) and 15.9% (ss_cold) between VTUNE 0.2 V and its minimum near 0.4 to 0.6 V, before the channel inverts and the capacitance rises. Between 0.2 V and about 0.5 V the frequency therefore rises with VTUNE, against its sign everywhere else. In the first tuning runs this was about 2 to 3% of frequency at the middle codes.

## Cause
With the gate resting at VSS, the pfet_01v8 moves from weak accumulation through depletion to inversion as VTUNE rises, and the depletion minimum falls inside the VTUNE range. The gate swings with the tank, which widens the dip. Shorter channels move the minimum down but shrink the capacitance ratio (L = 0.15 um gives 1.9:1).

## Status
Not fixed. We kept L = 0.35 um for a ratio of 2.3:1. A loop that locks below 0.5 V would see the tuning gain change sign, so this stands as an open item on the pending list until the varactor bias is reworked.
