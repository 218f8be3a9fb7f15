# vco_buffer: divider switch leakage

The first cut switched the gate-bias divider with a pfet_01v8 of W=2 L=0.15. With BUF_EN low at ff_hot one buffer drew 0.19 uA, almost three times its 0.07 uA share. An operating-point breakdown showed 184 nA in that switch alone, because a 0.15 um PMOS with the full supply across it leaks about 90 nA per um at 105 C. The inverter, the follower and the tail switch together leaked under 1 nA.

We lengthened the switch to L=0.5 and widened it to W=4 so that its on resistance (about 2.7 kohm) stays a small part of the 27.6 kohm upper leg. The leakage fell to 0.3 nA per buffer at ff_hot. The run that showed it was build/run_buffer/leak_buf.sp at ff_hot, and bench/buffer_drive.sp now prints ipd_ua = 3.1e-4 there.
