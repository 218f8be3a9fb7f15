# vco_clamp: offset margin at ff_cold

With R1 and R2 at 200 ohm each, the worst-case offset in the bench was 103 mV at ff_cold, against the 100 mV floor. The low-resistance corner lowers res_high_po by 15%, and the native path switch is at its lowest resistance when fast and cold, so the path fell to about 500 ohm.

We lengthened both resistors from L=1.2 to L=2.2 (280 ohm each). The worst-case offset is now 131 mV at ff_cold and at least 162 mV at the other corners, and the largest offset (+0.2 mA at ss_hot) grew to 604 mV. The run that showed it was build/run_buffer/clamp_hold_dev.sp at ff_cold.
