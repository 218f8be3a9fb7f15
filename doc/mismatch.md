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

<!-- table from bench/mismatch_run.py -->
<!-- end of table -->
