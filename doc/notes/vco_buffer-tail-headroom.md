# vco_buffer: tail headroom at ss_hot

With the follower's gate at 0.79 VDD (1.29 V at 1.62 V), the cascode of the tail saw 188 mV at the low point of the swing at ss_hot, against a V_DSAT of 190 mV, so the tail was at the edge of triode. At ss_cold the margin was 71 mV. The unit's V_DSAT rises from 120 mV when cold to 190 mV when hot, which outweighs the follower's source sitting 50 mV higher.

We raised the divider ratio to 0.83 VDD (R1 from L=29 to L=24, R2 from L=127 to L=134). The cascode now keeps 226 mV at ss_hot and 233 mV at ss_cold at the swing's low point, and the gate stays at 1.65 V at 1.98 V, which still leaves the follower about 1 V of drain-source voltage. The run that showed it was build/run_buffer/buffer_drive_dev.sp at ss_hot.
