# Band plan moved up with the real DAC

## What failed
With the first bias and DAC cells in place, the tuning bench at ff_cold read f_min 0.973 GHz (band_low needs 0.9 GHz or less) and amp_min 255 mVpp at code 0 (the row needs 300 mVpp). The same core had covered ff_cold with stand-in bias cells.

## Cause
The stand-in cells ran their cascodes near triode and gave less current than the real DAC, which carries 25.4 uA per unit. The frequency follows the tails as about I^0.64 (gm_sweep), so every band moved up by roughly 15%. At code 0 the negm tail (16 units) was too small for the swing at the fast corner.

## Fix
Cx grew from two 5.4x5.4 to two 6.3x6.3 MIMs, and the negm tail's base went from 16 to 24 units. Tuning then read 0.786 to 2.01 GHz with at least 383 mVpp at ff_cold and 0.462 to 1.25 GHz at ss_hot (schematic, dev runs with no mismatch samples).
