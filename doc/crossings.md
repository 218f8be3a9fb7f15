# Block benches at the crossings of the ranges

The five locked corners move process, supply, temperature and the passives
together. Here each block's shortest bench runs once at corners that pull them
apart, to find blocks that only work because two of them move in step. These
runs are not part of CI. `make crossings` repeats them and rewrites the table
below from build/crossings.

## Corners

| Corner | Devices | Supply | Temperature | Resistors and capacitors | Why |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high | slow and cold, the locked headroom corner |
| ff_hot_low_vdd | ff | 1.62 V | 105 C | low | fast and hot at low supply |
| ss_low_rc | ss | 1.62 V | -40 C | low | slow devices with low passives |
| ff_high_rc | ff | 1.98 V | 105 C | high | fast devices with high passives |

Slow and cold at 1.62 V is exactly the locked ss_cold, passives included, so
it is run under that name. For the two corners that cross the passives we took
the supply and temperature at which the devices are worst for the blocks. Slow
devices are short of headroom at 1.62 V and -40 C, where the thresholds are
highest. Fast devices leak most and run the highest currents at 1.98 V and
105 C. Low resistors with slow devices lower the buffer's gate divider
impedance and the band DAC's filter, while high resistors and capacitors with
fast devices slow the bias and filter settling.

The benches are varactor_cv (vco_varactor), gm_sweep (vco_gyrator),
buffer_drive (vco_buffer), clamp_hold (vco_clamp), bias_op and bias_wake
(vco_bias with vco_band_dac), dac_sweep (vco_band_dac) and cmloop (vco_cmfb).
Each row of signoff/vco.toml on them is judged at every crossing corner,
including gm_law, which the configuration holds at three corners only. The
tuning and wakeup benches of the whole macro are left out.

## Results

<!-- table from bench/crossings.py -->
<!-- end of table -->
