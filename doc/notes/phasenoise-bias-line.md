# Phase noise estimate over the row

## What failed
The phasenoise bench at tt (schematic, full signoff run started 04:26 UTC) estimated -80.9 dBc/Hz at 1 MHz against the -82 dBc/Hz row, and -81.2 dBc/Hz in the separate run at 06:20 UTC. The tank's own thermal term is -95.5 dBc/Hz and the varactor resistors' FM term -107 dBc/Hz. The FM term of the noise on the bias line VBN is -81.1 dBc/Hz and sets the total, because the frequency moves by about 6 MHz per mV on VBN.

## Cause
Every DAC tail hangs on VBN, so its low-frequency noise (about 20 nV/rtHz at 1 MHz) modulates Gm1, Gm2 and the negm tail together. This is finding DR-9.

## Status
The filtered DAC gate line is in place (see "vco_band_dac: filtered mirror gate line"). The bench now takes each tail's current noise from .noise on the whole circuit, so the DAC devices' own noise and the filter resistor's are counted. The estimate on the extracted core and its terms are in "Phase-noise bench and its operating point", section Result.
