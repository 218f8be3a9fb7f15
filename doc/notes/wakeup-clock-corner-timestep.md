# Timestep too small on a clock corner at 10 ps

## What failed
With a 10 ps maximum step (8 ps in an earlier trial), the wakeup bench's macro run stopped on "timestep too small" at 46.875 ns, and pd_running stopped the same way at 46.875 or 62.5 ns at tt, ss_cold and ss_hot. Both times are corners of the CLK32 source (a falling edge starts at 15.625 ns + k x 31.25 ns, a rising one at k x 31.25 ns). ngspice named a source's current as the trouble node: PD's (vpd#branch) in the wakeup deck at the default abstol, VDD's in pd_running, which sets abstol to 1 nA.

## Cause
The failure comes from where the time points fall, not from the circuit. After every breakpoint ngspice steps 1, 2, 4 and 8 ps and then whole 10 ps steps while the circuit is quiet, so the time points lie 15 ps + k x 10 ps after that breakpoint. The clock's high time of 15.425 ns put its falling corner an odd multiple of 5 ps after the other corners. From the PD corner at 31.75 ns, the grid runs through 31.765 ns and reaches 46.875 ns exactly after 1511 steps. We dumped the time points of pd_running at tt (extracted core, 2026-12-24 21:50 UTC). The run came onto 46.875 ns by a regular step, took two more points within 0.5 fs of it, and then stopped with a step of 1.25e-23 s. At steps that short a source's current cannot meet its tolerance, so the step cuts run down to ngspice's minimum.

The same grid met earlier clock corners (15.625 and 31.25 ns) without harm while the sequencer was held in reset. We did not trace ngspice's internals further. In its transient loop a step that is cut to reach a breakpoint records the step before the cut, which then bounds the step after the breakpoint, and a step that reaches the breakpoint by itself does not, which would fit what we saw.

We tried variants of pd_running at tt, run to 80 ns (130 ns for the last row), on the extracted core between 21:48 and 21:56 UTC:

| Variant | Result |
|---|---|
| 10 ps, as it was | stops at 46.875 ns (vdd#branch) |
| 10 ps, abstol 1 pA | stops at 46.875 ns (vpd#branch) |
| 10 ps, itl4 = 40 | stops at 46.875 ns |
| 10 ps, method gear | stops at 78.125 ns |
| 5 ps | passes |
| 9.9 ps | passes |
| 20 ps | passes |
| 10 ps, clock delayed by 1.234 ps | passes |
| 10 ps, clock high time 15.43 ns | passes |

The wakeup deck at tt behaved the same way. It stopped at 46.875 ns (vpd#branch) as it was and passed to 130 ns with a 15.43 ns high time.

## Fix
Every corner of the clock and PD sources now lies on a multiple of the 10 ps step, so the time points of a quiet circuit stay 5 ps away from every later corner. In both benches the clock's high time is 15.43 ns instead of 15.425 ns, so its falling corners move by 5 ps. The PD corners were already on the grid. The rule holds for the step in use: with 20 ps steps the corners would have to lie on a 20 ps grid. The wakeup bench and pd_running now run with 10 ps steps.
