# Phase noise estimate over the row

## What failed
The phasenoise bench at tt (schematic, full signoff run started 04:26 UTC) estimated -80.9 dBc/Hz at 1 MHz against the -82 dBc/Hz row, and -81.2 dBc/Hz in the separate run at 06:20 UTC. The tank's own thermal term is -95.5 dBc/Hz and the varactor resistors' FM term -107 dBc/Hz. The FM term of the noise on the bias line VBN is -81.1 dBc/Hz and sets the total, because the frequency moves by about 6 MHz per mV on VBN.

## Cause
Every DAC tail hangs on VBN, so its low-frequency noise (about 20 nV/rtHz at 1 MHz) modulates Gm1, Gm2 and the negm tail together. This is finding DR-9.

## Status
Open. The planned fix is a filtered DAC gate line, an RC of about 200 kohm and 10 pF, bypassed until READY so that the wake-up kicks of the other blocks do not settle through it. The estimate does not yet count the DAC devices' own noise, which adds to the same term, so the figure is optimistic by an amount not yet known.
