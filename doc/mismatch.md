# Mismatch run at typical

`make mismatch` runs bench/mismatch.py on 30 fixed-seed mismatch samples at
tt, outside CI. Each sample gives the three figures that mismatch can break
first:

- the overlap of the two band codes around 1.0 GHz (codes 2 and 3), from both
  VTUNE ends (0.2 and 1.6 V);
- the sign of the tank voltage at the clamp's release, which sets the start
  polarity (the clamp holds X positive, so the tank must read negative);
- the frequency and amplitude errors at READY against the final values, after
  one wake-up of the whole macro at code 2 and mid-VTUNE.

The band ends run on the macro with the enables driven by the bench
(vco_top_open in bench/mismatch.py), and the wake-up runs on vco_top with the
co-simulated sequencer, as in the wakeup bench. ngspice draws mismatch in the
order in which the netlist expands, so vco_top_open keeps vco_top's instance
order and both decks see the same die. The die check in the table is the
wake-up's final frequency over the open macro's at code 2 and mid-VTUNE. It
moves by 0.24% (one sigma) from sample to sample while the frequency itself
moves by about 2%, so the two decks do simulate one die. Codes 2 and 3 come
from the band search at tt without mismatch (0.957 and 1.081 GHz at
mid-VTUNE), and every sample keeps them. One sample costs about 5.2
CPU-minutes (six transients, 293 to 322 s of CPU in the first eight samples).

## Results

<!-- table from bench/mismatch_run.py -->
Run: `signoff sim -j 2 --out build/mismatch bench/mismatch.toml mismatch --corner tt --samples 30` from commit 0aa2b2e, started 2026-12-24 16:47 UTC.

- samples with a result: 19 of 22; failing: 3
- overlap of codes 2 and 3: least 87.8 MHz, mean 92.8 MHz
- start polarity wrong in 0 samples
- amplitude error at READY: worst 0.28%, mean 0.17%
- final frequency at code 2: 0.9000 to 0.9757 GHz
- die check: 0.9971 with a spread of 0.0024 (one sigma)

| Sample | code 2 at 1.6 V (GHz) | code 2 at 0.2 V (GHz) | code 3 at 1.6 V (GHz) | code 3 at 0.2 V (GHz) | overlap (MHz) | tank at release (mV) | READY (ns) | final (GHz) | frequency error (%) | amplitude error (%) | die check | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_sample_1 | 0.8408 | 1.0436 | 0.9526 | 1.1783 | 91.1 | -1304 | 188.0 | 0.9262 | 0.123 | 0.16 | 0.9940 | pass |
| tt_sample_2 | 0.8634 | 1.0721 | 0.9751 | 1.2067 | 97.0 | -1292 | 188.0 | 0.9557 | 0.209 | 0.17 | 0.9985 | pass |
| tt_sample_3 | 0.8197 | 1.0168 | 0.9290 | 1.1487 | 87.8 | -1279 | 188.0 | 0.9037 | 0.193 | 0.21 | 0.9954 | pass |
| tt_sample_4 | 0.8353 | 1.0356 | 0.9441 | 1.1672 | 91.5 | -1298 | 188.0 | 0.9196 | 0.195 | 0.21 | 0.9938 | pass |
| tt_sample_5 | 0.8543 | 1.0634 | 0.9683 | 1.2005 | 95.0 | -1272 | 188.0 | 0.9441 | 0.169 | 0.13 | 0.9949 | pass |
| tt_sample_6 | 0.8819 | 1.1000 | 1.0011 | 1.2433 | 98.9 | -1297 | 188.0 | 0.9757 | 0.133 | 0.09 | 0.9957 | pass |
| tt_sample_7 | none | none | none | none | none | none | none | none | none | none | none | no result: see the run folder |
| tt_sample_8 | 0.8478 | 1.0511 | 0.9587 | 1.1853 | 92.4 | -1284 | 188.0 | 0.9355 | 0.193 | 0.21 | 0.9975 | pass |
| tt_sample_9 | 0.8128 | 1.0053 | 0.9174 | 1.1337 | 87.9 | -1287 | 188.0 | 0.9000 | 0.190 | 0.28 | 1.0031 | pass |
| tt_sample_10 | 0.8413 | 1.0439 | 0.9518 | 1.1771 | 92.1 | -1281 | 188.0 | 0.9283 | 0.208 | 0.16 | 0.9966 | pass |
| tt_sample_11 | 0.8457 | 1.0506 | 0.9565 | 1.1839 | 94.1 | -1293 | 188.0 | 0.9354 | 0.170 | 0.16 | 0.9978 | pass |
| tt_sample_12 | 0.8634 | 1.0747 | 0.9792 | 1.2140 | 95.5 | -1308 | 188.0 | 0.9531 | 0.146 | 0.12 | 0.9943 | pass |
| tt_sample_13 | 0.8420 | 1.0469 | 0.9564 | 1.1845 | 90.5 | -1295 | 188.0 | 0.9313 | 0.172 | 0.12 | 0.9970 | pass |
| tt_sample_14 | 0.8721 | 1.0823 | 0.9889 | 1.2232 | 93.4 | -1303 | 188.0 | 0.9657 | 0.127 | 0.15 | 0.9990 | pass |
| tt_sample_15 | 0.8351 | 1.0384 | 0.9481 | 1.1742 | 90.3 | -1288 | 188.0 | 0.9228 | 0.174 | 0.12 | 0.9960 | pass |
| tt_sample_16 | 0.8633 | 1.0696 | 0.9744 | 1.2039 | 95.2 | -1307 | 188.0 | 0.9544 | 0.162 | 0.22 | 0.9992 | pass |
| tt_sample_17 | 0.8531 | 1.0551 | 0.9623 | 1.1878 | 92.9 | -1314 | 188.0 | 0.9439 | 0.171 | 0.23 | 1.0008 | pass |
| tt_sample_18 | 0.8344 | 1.0368 | 0.9463 | 1.1715 | 90.4 | -1285 | 188.0 | 0.9231 | 0.179 | 0.17 | 0.9980 | pass |
| tt_sample_19 | 0.8400 | 1.0422 | 0.9505 | 1.1755 | 91.8 | -1292 | 188.0 | 0.9271 | 0.154 | 0.20 | 0.9961 | pass |
| tt_sample_20 | 0.8648 | 1.0765 | 0.9817 | 1.2170 | 94.8 | -1292 | 188.0 | 0.9576 | 0.129 | 0.14 | 0.9972 | pass |
| tt_sample_21 | none | none | none | none | none | none | none | none | none | none | none | no result: see the run folder |
| tt_sample_22 | none | none | none | none | none | none | none | none | none | none | none | no result: see the run folder |
<!-- end of table -->

## Notes on this run

The run was stopped at 17:51 UTC after sample 20, to leave the machine's two
simulation slots to the crossing runs, so samples 21 and 22 were cut and 23 to
30 have not run. `make mismatch` repeats all 30 with the same seeds.

Sample 7 gave no result. Its band-end deck finished code 2 at VTUNE 0.2 V in
36 s and then made no progress on code 2 at 1.6 V until the bench's 20-minute
limit ended it. The same kind of stall hit code 4 at mid-VTUNE in a trial of
the band search at tt without mismatch (over 4 CPU-minutes for 30 ns, against
12 s for codes 0 to 3). Both were on vco_top_open, and the tuning bench, which
simulates vco_analog alone, has not shown it, so the cause is not known yet.

Every sample that finished passes by a wide margin. The least overlap of codes
2 and 3 is 87.8 MHz, the start polarity is right in all of them (the tank reads
about -1.3 V at the release), and the worst amplitude error at READY is 0.28%
against the 10% limit. The final frequency at code 2 spans 0.900 to 0.976 GHz,
so in the slowest sample code 2 sits right at the bottom of the band at
mid-VTUNE, where code 3 would be the nearer code.
