# The gyrator alone at 1 GHz

The active inductor's two promises are that Gm2 carries the inductor current without clipping and that Gm1 stays linear over the tank swing. If either fails, L rises with amplitude and frequency follows the swing. The gyrator_drive bench (bench/gyrator_drive.sp, `make gyrator-drive`, outside CI) checks both on the gyrator alone.

## Bench
The bench keeps the bias, the band DAC and both common-mode amplifiers, and leaves out the negm pair and the varactors, so that nothing but the drive sets the swing. A differential 1 GHz source drives TP and TN through 1 kohm per side and 20 pF of coupling. An AC run gives the drive for 0.175 V peak per side, and four transients correct it (secant steps, because the swing grows faster than the drive) until the tank reaches 0.35 Vpp per side. A drive 20 times smaller gives the small-signal Gm1. Each transient lasts 20 ns and the fundamentals are taken over the last ten periods.

| Figure | Meaning |
|---|---|
| gm1_compression_pct | fundamental of Gm1's differential output current over the tank's fundamental, against the same ratio at the small drive, worst code |
| gm2_tail_over_peak | Gm2's tail current over the peak of its differential output current per side (the inductor current), worst code |

The run log also gives, for codes 0, 3 and 7, the peak drain current of one Gm2 device. When it reaches the tail current the pair is fully switched at the crest.

## Results
From `make gyrator-drive` (`signoff sim signoff/vco.toml gyrator_drive --corner ss_cold --schematic`, then the same at ff_cold), started 17:38 UTC on 2026-12-24, on the schematic, with Gm1 fed through its capacitive divider and gate resistors (see the note on supply pushing).

| Corner | Code | Tank (mVpp per side) | Small-signal Gm1 (uS) | Gm1 compression | Gm2 peak per side (mA) | Gm2 device peak (mA) | Gm2 tail (mA) |
|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 350 | 642 | 13.4% | 0.44 | 1.09 | 1.20 |
| ss_cold | 3 | 350 | 927 | 10.5% | 0.90 | 2.04 | 2.10 |
| ss_cold | 7 | 349 | 1202 | 7.8% | 1.49 | 3.22 | 3.30 |
| ff_cold | 0 | 350 | 530 | 9.6% | 0.51 | 1.15 | 1.21 |
| ff_cold | 3 | 350 | 764 | 6.5% | 0.99 | 2.13 | 2.12 |
| ff_cold | 7 | 346 | 989 | 3.9% | 1.64 | 3.41 | 3.33 |

Gm2's tail is 2.04 to 2.71 times the inductor's peak current, which is what the plan asked for, but a ratio of 2 is exactly the point where a differential pair is fully switched: one device carries 91 to 100% of the tail at the crest. The plan's rule should have read "half the tail at least twice the peak", so Gm2 still clips at the planned swing and adds to L's dependence on amplitude.

Gm1 compresses most at code 0, where its tail is only 0.2 mA, and least at code 7. The divider keeps it far from the direct drive of the first cut (fully switched at the crest at ss_hot), but 10 to 13% at ss_cold's low codes is more than the few percent that the pushing stretch row needs. An earlier run of the divider without its gate resistors (16:34 UTC) read 16.3% and 11.6% at the two corners, so the resistors' attenuation helps a little.

## What is left
Both fixes need current. Gm2 needs about 1.5 times its tail for its devices to stay out of cut-off (tail2_base and tail2_step of the band DAC, about 1.2 mA more at code 3 and 1.8 V), which the 9 mW budget at tt allows only in part. Gm1's tail at code 0 (tail1_base, 8 units) could go to 12 units for about 0.1 mA. Both belong to the band DAC's law. The power at tt is 7.56 mW now (midband, 17:13 UTC), so about 0.8 mA is left in the 9 mW budget.
