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
| Block | Bench | Crossing | Row | Figure | Limit | Result | Run |
|---|---|---|---|---|---|---|---|
| vco_varactor | varactor_cv | ss_cold | varactor_ratio | cv_ratio = 2.194 | at least 2 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_varactor | varactor_cv | ff_hot_low_vdd | varactor_ratio | cv_ratio = 2.238 | at least 2 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_varactor | varactor_cv | ss_low_rc | varactor_ratio | cv_ratio = 2.118 | at least 2 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_varactor | varactor_cv | ff_high_rc | varactor_ratio | cv_ratio = 2.322 | at least 2 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_varactor | varactor_cv | ss_cold | varactor_edge | cv_edge_v = 1.03 | at most 1.3 V | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_varactor | varactor_cv | ff_hot_low_vdd | varactor_edge | cv_edge_v = 0.7376 | at most 1.3 V | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_varactor | varactor_cv | ss_low_rc | varactor_edge | cv_edge_v = 1.027 | at most 1.3 V | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_varactor | varactor_cv | ff_high_rc | varactor_edge | cv_edge_v = 0.7431 | at most 1.3 V | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_gyrator | gm_sweep | ss_cold | gm_law | frequency_exponent = 0.6272 | at least 0.5 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_gyrator | gm_sweep | ff_hot_low_vdd | gm_law | frequency_exponent = 0.6566 | at least 0.5 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_gyrator | gm_sweep | ss_low_rc | gm_law | frequency_exponent = 0.6272 | at least 0.5 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_gyrator | gm_sweep | ff_high_rc | gm_law | frequency_exponent = 0.6566 | at least 0.5 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_buffer | buffer_drive | ss_cold | buffer_swing | out_vpp_diff_mv = 482.5 | at least 300 mVpp | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_buffer | buffer_drive | ff_hot_low_vdd | buffer_swing | out_vpp_diff_mv = 460.9 | at least 300 mVpp | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_buffer | buffer_drive | ss_low_rc | buffer_swing | out_vpp_diff_mv = 456.4 | at least 300 mVpp | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_buffer | buffer_drive | ff_high_rc | buffer_swing | out_vpp_diff_mv = 492.6 | at least 300 mVpp | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_clamp | clamp_hold | ss_cold | clamp_offset | offset_mv = 161.9 | at least 100 mV | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_clamp | clamp_hold | ff_hot_low_vdd | clamp_offset | offset_mv = 162.6 | at least 100 mV | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_clamp | clamp_hold | ss_low_rc | clamp_offset | offset_mv = 133 | at least 100 mV | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_clamp | clamp_hold | ff_high_rc | clamp_offset | offset_mv = 198 | at least 100 mV | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_clamp | clamp_hold | ss_cold | clamp_release | release_ns = 0.6817 | at most 1 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_clamp | clamp_hold | ff_hot_low_vdd | clamp_release | release_ns = 0.4842 | at most 1 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_clamp | clamp_hold | ss_low_rc | clamp_release | release_ns = 0.7485 | at most 1 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_clamp | clamp_hold | ff_high_rc | clamp_release | release_ns = 0.1318 | at most 1 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias, vco_band_dac | bias_op | ss_cold | bias_headroom | vds_margin_min = -0.01134 | at least 0 V | fail | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias, vco_band_dac | bias_op | ff_hot_low_vdd | bias_headroom | vds_margin_min = -0.1141 | at least 0 V | fail | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias, vco_band_dac | bias_op | ss_low_rc | bias_headroom | vds_margin_min = -0.01119 | at least 0 V | fail | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias, vco_band_dac | bias_op | ff_high_rc | bias_headroom | vds_margin_min = -0.2146 | at least 0 V | fail | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias | bias_wake | ss_cold | bias_settle | settle_ns = 24.69 | at most 40 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias | bias_wake | ff_hot_low_vdd | bias_settle | settle_ns = 38.8 | at most 40 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias | bias_wake | ss_low_rc | bias_settle | settle_ns = 23.33 | at most 40 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias | bias_wake | ff_high_rc | bias_settle | settle_ns = 24.33 | at most 40 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias | bias_wake | ss_cold | bias_settle_vbp | settle_vbp_ns = 30.47 | at most 40 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias | bias_wake | ff_hot_low_vdd | bias_settle_vbp | settle_vbp_ns = 40.97 | at most 40 ns | fail | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias | bias_wake | ss_low_rc | bias_settle_vbp | settle_vbp_ns = 31.19 | at most 40 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_bias | bias_wake | ff_high_rc | bias_settle_vbp | settle_vbp_ns = 26.38 | at most 40 ns | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_band_dac | dac_sweep | ss_cold | dac_range | dac_range = 2.871 | at least 2.7 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_band_dac | dac_sweep | ff_hot_low_vdd | dac_range | dac_range = 2.77 | at least 2.7 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_band_dac | dac_sweep | ss_low_rc | dac_range | dac_range = 2.88 | at least 2.7 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_band_dac | dac_sweep | ff_high_rc | dac_range | dac_range = 2.765 | at least 2.7 | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_cmfb | cmloop | ss_cold | cm_stability | phase_margin_deg = 61.39 | at least 45 deg | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_cmfb | cmloop | ff_hot_low_vdd | cm_stability | phase_margin_deg = 67.12 | at least 45 deg | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_cmfb | cmloop | ss_low_rc | cm_stability | phase_margin_deg = 60.87 | at least 45 deg | pass | 5608df1, started 2026-12-24 17:56 UTC |
| vco_cmfb | cmloop | ff_high_rc | cm_stability | phase_margin_deg = 65.25 | at least 45 deg | pass, transient OP fallback | 5608df1, started 2026-12-24 17:56 UTC |

Rows that fail or give no value:

- vco_bias, vco_band_dac, bias_headroom at ss_cold: -0.01134
- vco_bias, vco_band_dac, bias_headroom at ff_hot_low_vdd: -0.1141
- vco_bias, vco_band_dac, bias_headroom at ss_low_rc: -0.01119
- vco_bias, vco_band_dac, bias_headroom at ff_high_rc: -0.2146
- vco_bias, bias_settle_vbp at ff_hot_low_vdd: 40.97
<!-- end of table -->

## Findings

The whole run took 14 minutes of wall time on two simulation slots. Every
bench but cmloop finished within the first three minutes.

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
- cmloop (vco_cmfb) falls back to ngspice's transient operating point 8
  times at ff_high_rc, as it does at ff_hot and tt, and takes about 13 minutes
  there. Its margin of 65.2 deg still passes, but it rests on those operating
  points.

Of the rows that pass, the clamp's held offset is the one the passives move
most. It falls from 162 mV at ss_cold to 133 mV at ss_low_rc, still above its
100 mV limit. gm_sweep measures transconductances, which the gyrator's MIM
capacitors do not set, so it reads the same at ss_cold and ss_low_rc.
