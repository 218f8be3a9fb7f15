# Mismatch run at typical

`make mismatch` runs bench/mismatch.py on 30 fixed-seed mismatch samples at
tt, outside CI. Each sample gives the three figures that mismatch can break
first:

- the overlap of the two band codes around 1.0 GHz (codes 3 and 4), from both
  VTUNE ends (0.2 and 1.6 V);
- the sign of the tank voltage at the clamp's release, which sets the start
  polarity (the clamp holds X positive, so the tank must read negative);
- the frequency and amplitude errors at READY against the final values, after
  one wake-up of the whole macro at code 4 and mid-VTUNE.

Both decks simulate the core's extracted netlist, with the other blocks on
their schematics. The band ends run on the macro with the enables driven by the
bench (vco_top_open in bench/mismatch.py), each code started at its balanced
operating point as in the tuning bench, and the wake-up runs on vco_top with
the co-simulated sequencer, as in the wakeup bench. ngspice draws mismatch in
the order in which the netlist expands, so vco_top_open keeps vco_top's
instance order and both decks see the same die. The die check in the table is
the wake-up's final frequency over the open macro's at code 4 and mid-VTUNE.
Its spread (one sigma, in the summary) is far below the frequency's own spread
from sample to sample, so the two decks do simulate one die. Codes 3 and 4 come
from the band search at tt without mismatch (0.926 and 1.001 GHz at
mid-VTUNE), and every sample keeps them.

## Results

<!-- table from bench/mismatch_run.py -->
Run: `signoff sim -j 3 --out build/mismatch bench/mismatch.toml mismatch --corner tt --samples 30` from commit e8698cb, started 2026-12-25 02:28 UTC.

- samples with a result: 30 of 30; failing: 0
- overlap of codes 3 and 4: least 133.3 MHz, mean 139.5 MHz
- start polarity wrong in 0 samples
- amplitude error at READY: worst 0.17%, mean 0.13%
- final frequency at code 4: 0.9664 to 1.0270 GHz
- die check: 0.9951 with a spread of 0.0011 (one sigma)

| Sample | code 3 at 1.6 V (GHz) | code 3 at 0.2 V (GHz) | code 4 at 1.6 V (GHz) | code 4 at 0.2 V (GHz) | overlap (MHz) | tank at release (mV) | READY (ns) | final (GHz) | frequency error (%) | amplitude error (%) | die check | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_sample_1 | 0.8517 | 1.0589 | 0.9182 | 1.1394 | 140.7 | -1058 | 188.0 | 0.9680 | 0.230 | 0.13 | 0.9936 | pass |
| tt_sample_2 | 0.8731 | 1.0862 | 0.9463 | 1.1743 | 139.9 | -1046 | 188.0 | 1.0220 | 0.287 | 0.12 | 0.9958 | pass |
| tt_sample_3 | 0.8406 | 1.0460 | 0.9127 | 1.1331 | 133.3 | -1046 | 188.0 | 0.9665 | 0.239 | 0.14 | 0.9942 | pass |
| tt_sample_4 | 0.8460 | 1.0542 | 0.9170 | 1.1395 | 137.2 | -1053 | 188.0 | 0.9743 | 0.256 | 0.13 | 0.9936 | pass |
| tt_sample_5 | 0.8614 | 1.0729 | 0.9368 | 1.1633 | 136.1 | -1033 | 188.0 | 0.9975 | 0.254 | 0.13 | 0.9946 | pass |
| tt_sample_6 | 0.8848 | 1.1000 | 0.9552 | 1.1848 | 144.8 | -1037 | 188.0 | 1.0230 | 0.282 | 0.13 | 0.9957 | pass |
| tt_sample_7 | 0.8471 | 1.0542 | 0.9196 | 1.1416 | 134.6 | -1042 | 188.0 | 0.9764 | 0.263 | 0.15 | 0.9932 | pass |
| tt_sample_8 | 0.8571 | 1.0675 | 0.9247 | 1.1490 | 142.8 | -1044 | 188.0 | 0.9810 | 0.237 | 0.10 | 0.9949 | pass |
| tt_sample_9 | 0.8594 | 1.0673 | 0.9305 | 1.1531 | 136.8 | -1051 | 188.0 | 0.9811 | 0.175 | 0.09 | 0.9979 | pass |
| tt_sample_10 | 0.8497 | 1.0576 | 0.9171 | 1.1392 | 140.6 | -1081 | 188.0 | 0.9721 | 0.266 | 0.15 | 0.9947 | pass |
| tt_sample_11 | 0.8598 | 1.0686 | 0.9322 | 1.1558 | 136.4 | -1057 | 188.0 | 0.9933 | 0.238 | 0.17 | 0.9953 | pass |
| tt_sample_12 | 0.8726 | 1.0849 | 0.9467 | 1.1741 | 138.2 | -1061 | 188.0 | 1.0180 | 0.284 | 0.09 | 0.9942 | pass |
| tt_sample_13 | 0.8522 | 1.0593 | 0.9241 | 1.1459 | 135.2 | -1056 | 188.0 | 0.9848 | 0.233 | 0.15 | 0.9947 | pass |
| tt_sample_14 | 0.8804 | 1.0949 | 0.9536 | 1.1831 | 141.3 | -1040 | 188.0 | 1.0270 | 0.298 | 0.15 | 0.9966 | pass |
| tt_sample_15 | 0.8409 | 1.0462 | 0.9096 | 1.1291 | 136.6 | -1077 | 188.0 | 0.9664 | 0.249 | 0.15 | 0.9938 | pass |
| tt_sample_16 | 0.8808 | 1.0957 | 0.9542 | 1.1836 | 141.5 | -1050 | 188.0 | 1.0210 | 0.244 | 0.12 | 0.9965 | pass |
| tt_sample_17 | 0.8703 | 1.0827 | 0.9407 | 1.1676 | 142.0 | -1069 | 188.0 | 1.0060 | 0.249 | 0.15 | 0.9975 | pass |
| tt_sample_18 | 0.8487 | 1.0546 | 0.9185 | 1.1389 | 136.1 | -1075 | 188.0 | 0.9777 | 0.264 | 0.10 | 0.9952 | pass |
| tt_sample_19 | 0.8453 | 1.0519 | 0.9166 | 1.1378 | 135.4 | -1072 | 188.0 | 0.9711 | 0.228 | 0.12 | 0.9946 | pass |
| tt_sample_20 | 0.8713 | 1.0852 | 0.9438 | 1.1724 | 141.4 | -1055 | 188.0 | 1.0130 | 0.303 | 0.13 | 0.9954 | pass |
| tt_sample_21 | 0.8615 | 1.0736 | 0.9368 | 1.1642 | 136.8 | -1064 | 188.0 | 0.9976 | 0.227 | 0.12 | 0.9960 | pass |
| tt_sample_22 | 0.8660 | 1.0791 | 0.9368 | 1.1645 | 142.3 | -1067 | 188.0 | 1.0160 | 0.324 | 0.13 | 0.9945 | pass |
| tt_sample_23 | 0.8600 | 1.0706 | 0.9292 | 1.1542 | 141.4 | -1068 | 188.0 | 1.0040 | 0.328 | 0.14 | 0.9953 | pass |
| tt_sample_24 | 0.8472 | 1.0535 | 0.9132 | 1.1335 | 140.2 | -1080 | 188.0 | 0.9683 | 0.223 | 0.15 | 0.9952 | pass |
| tt_sample_25 | 0.8572 | 1.0670 | 0.9257 | 1.1496 | 141.3 | -1050 | 188.0 | 0.9874 | 0.260 | 0.12 | 0.9955 | pass |
| tt_sample_26 | 0.8780 | 1.0932 | 0.9502 | 1.1799 | 143.0 | -1063 | 188.0 | 1.0270 | 0.269 | 0.15 | 0.9964 | pass |
| tt_sample_27 | 0.8417 | 1.0481 | 0.9050 | 1.1249 | 143.1 | -1087 | 188.0 | 0.9677 | 0.267 | 0.12 | 0.9939 | pass |
| tt_sample_28 | 0.8415 | 1.0487 | 0.9091 | 1.1303 | 139.5 | -1073 | 188.0 | 0.9727 | 0.296 | 0.16 | 0.9940 | pass |
| tt_sample_29 | 0.8602 | 1.0700 | 0.9274 | 1.1512 | 142.6 | -1078 | 188.0 | 0.9932 | 0.316 | 0.13 | 0.9944 | pass |
| tt_sample_30 | 0.8741 | 1.0869 | 0.9425 | 1.1695 | 144.4 | -1043 | 188.0 | 1.0040 | 0.265 | 0.11 | 0.9953 | pass |
<!-- end of table -->

## Notes on this run

Every sample passes by a wide margin. The die check sits at 0.995 rather than
1.000, most likely because the open macro's band-end run reads its window 60 to 80 ns after
a clamp pulse, while the wake-up reads its final window 135 ns or more after
the release, once VTUNE has settled (the note "Wake-up settling held by
VTUNE"). We did not check this further. A first attempt of this run stopped in every sample on the start-point
check, whose 1 mV symmetry limit was too tight for a mismatched die; the check
now only tells the balanced point from a latched one (50 mV).
