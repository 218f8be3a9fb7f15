# Common mode of the gyrator's X nodes

## What failed
The first core left X to the ratio of its PMOS loads against the Gm1 tail, with res_high_po from each X node to the tank's common-mode sense node. The tank loop then sensed a weighted mean of the tank and X. In the tuning bench at tt (dev run with stand-in bias cells), codes 4 to 7 latched: the tank sat at 0.33 V and X at 1.35 V, and the mean still matched the replica level, so the loop was content. Moving the resistors to the replica node was worse. The X loads' excess current dragged the reference from 1.0 V to 0.23 V within 20 ns of the clamp's release and every code latched.

## Cause
X has no common-mode transconductance of its own, like the tank (finding 1 of the second review). Any resistive tie to the tank's loop couples the two levels, and a latched core has a stable state where the mean looks right.

## Fix
A second vco_cmfb instance holds X at the replica level by driving the X loads' gates. Its loop is compensated by two 8x8 MIMs from the X load gates to XP and XN (C3, C4 in vco_gyrator), which also form part of Cx. The tank pull-ups moved from vco_cmfb into vco_gyrator, so that both instances of vco_cmfb are the same cell. The cmloop bench breaks each loop at its driven gates and reports the lower phase margin.
