# vco_bias: unit mirrors kick VBN at wake-up

In power-down every unit mirror on VBN sits in triode with its drain at 0 V, and once VBNC rises it saturates. A saturated channel holds about a third less charge, so the 280 mirrors hand their surplus to VBN, which only the 50 uA input diode can take back (time constant about 8 ns). With an ideal 2 ns VBNC ramp at tt, VBN jumped 111 mV and TAIL2 needed 41.5 ns to come within 1%. Units that are off but still see VBNC were the worst: with the switch at the mirror's source, their floating mirror channel emptied completely.

We made three changes. The DAC switch now sits between mirror and cascode, so an off segment keeps its mirror in triode and adds nothing (the same transient gave 34.5 mV and 32.5 ns). A 10 pF MIM reservoir is joined to VBN through a VSS-side switch until VBNC is detected, which cuts the kick to about 17 mV at code 7. The IREF bypass stays on until the same moment, so VBN waits about 9 mV below its final value, which cancels part of what is left. The bias_wake deck now settles in 14 to 34 ns at every corner for codes 0, 3 and 7.

Consumers that switch their units at the mirror's source would bring the kick back: an off unit with its cascode on dumps its whole channel charge into VBN.

The figures here come from plain-ngspice development runs of the block benches on the schematic netlists, not from a signoff run.

## Consumers in bias_wake
bias_wake stands for the blocks around the bias and the DAC with unit stacks of its own, enabled with BIAS_EN. Their count had not followed the design: it still held 86 NMOS units and 24 PMOS units from an earlier core. Counted from the schematic netlists with the sink-only clamp, there are 78 NMOS units (48 in the clamp, 12 in each buffer, 2 in each common-mode loop and 2 in the varactor's VB source) and 5 PMOS units on VBP (one in each common-mode loop, the Gm1 lift and two in the VB source). With 114 NMOS units (the old count plus the clamp's new 28) the VBP unit took 49.6 ns at ss_hot. With the real 78 and 5, `signoff sim signoff/vco.toml bias_wake --corner CORNER` (schematic, started 07:34 to 07:36 UTC) gave 16.2 to 34.0 ns for the Gm2 tail and 22.1 to 32.7 ns for the VBP unit over the five corners.
