# vco_band_dac: top band short at slow silicon, 105 C and 1.98 V

## What failed
With slow silicon at 105 C and the supply at 1.98 V, a crossing of the specification's ranges, the highest band reached 1.0876 GHz against band_high's 1.1 GHz: code 7 at VTUNE 0.2 V (`signoff sim signoff/vco.toml tuning --corner ss_hot --at vdd=1.98 --samples 0`, extracted core, run started 2026-12-25 19:45 UTC).

## Why the benches passed
The locked corners put slow silicon only at 1.62 V, and the crossing runs of doc/crossings.md leave the tuning bench out. The benches also fed IREF from 50 uA with its 1 Mohm returned to a copy of VDD, so the macro sank 51.0 uA at 1.8 V and 51.2 uA at 1.98 V, and the point read about 1.10 GHz. Every bench now feeds 50 uA sunk at DC with the 1 Mohm returned through a DC block, and the own rows band_high_slow_high_supply, band_low_slow_high_supply and band_overlap_slow_high_supply hold the tuning bench at that crossing.

## Cause
The frequency falls with the supply, as in the listed pushing, and most at the top code. At 1.98 V code 7 swings 598 mVpp per side on the tank at VTUNE 0.2 V, and the compressed transconductors turn the extra swing into a lower frequency. The supply dependence itself is left to the amplitude loop named in the pushing row.

## Fix
Code 7 alone gets a top segment of 2 units on TAIL1 and 6 on TAIL2, switched by the three bit enables together. The frequency follows TAIL2 far more than TAIL1 (the note "vco_band_dac: three binary-weighted tail sinks", attempt 2), so the 5% more TAIL2 lifts the top band by about 4.4%. Codes 0 to 6, and with them the code nearest 1.0 GHz at every corner, are unchanged.

All from `signoff sim signoff/vco.toml BENCH --corner CORNER`, extracted core, IREF sunk at 50 uA: tuning runs started 2026-12-25 19:56 UTC, midband after the change 20:10 UTC, midband before it 19:45 UTC.

| Corner | f_min (GHz) | f_max (GHz) | Least overlap (MHz) | Least amplitude (mVpp) | Pushing before, after (MHz/V) |
|---|---|---|---|---|---|
| tt | 0.5917 | 1.4199 | 52.5 | 465.2 | 170.5, 171.1 |
| ss_cold | 0.6328 | 1.4975 | 68.1 | 450.6 | 170.6, 170.8 |
| ss_hot | 0.5219 | 1.2456 | 29.8 | 501.0 | 256.5, 251.8 |
| ff_cold | 0.7293 | 1.7711 | 78.5 | 377.4 | 96.0, 95.6 |
| ff_hot | 0.5894 | 1.3994 | 29.6 | 401.3 | 98.6, 97.6 |
| ss_hot at 1.98 V | 0.4786 | 1.1356 | 36.9 | 574.1 | |

bias_headroom reads -95.8 mV at ss_hot, dac_range 2.327 at every corner, and clamp_offset, whose disturbance is half of TAIL1 at code 7, 128.6 mV at ss_cold against its 100 mV row. bias_settle reads 21.8 to 33.9 ns. Before the top segment and with the former IREF source (run started 19:05 UTC) they read -98.6 mV, 2.212, 151.3 mV and 15.9 to 33.1 ns.

The other crossings that bound the bands, from the tuning bench with `--at vdd=V` (runs started 20:14 UTC):

| Crossing | f_min (GHz) | f_max (GHz) | Least overlap (MHz) | Least amplitude (mVpp) |
|---|---|---|---|---|
| ff, 1.62 V, -40 C | 0.7598 | 1.8391 | 71.0 | 344.5 |
| ff, 1.62 V, 105 C | 0.6105 | 1.4459 | 25.4 | 363.4 |
| ss, 1.98 V, -40 C | 0.5862 | 1.3780 | 74.4 | 506.0 |
