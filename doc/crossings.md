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

## Findings

No block stops working at a crossing. Every bench ran and printed its
figures, and the rows that fail are rows that already fail, or nearly fail, at
the locked corners:

- bias_headroom (vco_bias with vco_band_dac) fails at all four crossings. It
  is worst with fast devices, -114 mV at ff_hot_low_vdd and -215 mV at
  ff_high_rc, which equals the locked ff_hot figure, so the passives do not
  move it. This is the DAC unit's tail compliance that is already open.
- bias_settle_vbp (vco_bias) reads 40.97 ns at ff_hot_low_vdd against its
  40 ns limit. The locked corners miss it at ff_cold (40.5 ns), and the low
  supply with fast devices is a little worse.
- cmloop (vco_cmfb) falls back to ngspice's transient operating point at
  ff_high_rc, as it does at ff_hot and tt.

Of the rows that pass, the clamp's held offset is the one the passives move
most. It falls from 162 mV at ss_cold to 133 mV at ss_low_rc, still above its
100 mV limit. gm_sweep measures transconductances, which the gyrator's MIM
capacitors do not set, so it reads the same at ss_cold and ss_low_rc.
