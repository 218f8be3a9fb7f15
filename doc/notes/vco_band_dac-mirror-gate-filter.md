# vco_band_dac: filtered mirror gate line

The DAC's unit mirrors sit on mirror_gate. In operation it is vbn_filtered, which comes from VBN through RFILTER (res_high_po, 0.35 x 210 um, about 200 kohm) and has CFILTER (cap_mim_m3_1, 8 plates of 25 x 25 um, about 10 pF) to VSS. The pole is near 80 kHz, so VBN noise at 1 MHz is cut about 12 times.

## Power-down and wake-up
A line with a 3 us time constant cannot take part in the wake-up. When the tails come up, some tens of ns after BIAS_EN, the unit mirrors leave triode and give up gate charge, and any of it left on the filter would stay there for microseconds. So through power-down and the wake-up mirror_gate sits on VBN itself through MGVN, one nfet_01v8_lvt of W=16, a few kohm even at ss_cold, and the input diode settles that charge in ns. In power-down CFILTER sits on VBN itself through a small transmission gate (MPDN, MPDP), so that it charges with VBN after the supply comes up. From BIAS_EN on it follows VBN through RPRESET (about 50 kohm, about 0.5 us). RPRESET pulls VBN by under 4% of the difference, which is some mV at first, since VBN sits lower in power-down.

BUF_EN starts the join timer, 1 pF discharged by about 0.15 uA from a long device on VBN. Three to five us later the filter has followed VBN to within about 0.1 mV, and JOINED closes MGFN and MGFP (W=4) between mirror_gate and vbn_filtered. The same edge starts the seal timer. Its node is MGVN's gate, so MGVN opens over about a microsecond while RPRESET drains the charge that it leaves. Three to five us after the join, SEALED opens RPRESET's switch. The timers' inverters are weak and loaded, so every switch moves over about a hundred ns. Everything returns at once when BUF_EN falls. The figures are in the note "vco_band_dac: the gate filter held an offset past READY".

The phase-noise estimate holds from the seal on. Until then the tails see VBN's noise unfiltered.

## Phase noise at tt

From `signoff sim signoff/vco.toml phasenoise --corner tt` (schematic, 2026-12-24 14:12 UTC, code 2, 0.945 GHz). The bench now measures df/dI of each tail by stepping it in the oscillating core, takes each tail's current noise at 1 MHz from .noise, and adds the three tails with their correlation in one .noise run on the weighted sum.

| Term | dBc/Hz |
|---|---|
| tank thermal (Leeson) | -96.98 |
| varactor resistors, FM | -110.54 |
| TAIL1 alone, FM (36.7 pA/rtHz, 1.02 MHz/uA) | -91.54 |
| TAIL2 alone, FM (162 pA/rtHz, 0.31 MHz/uA) | -88.97 |
| TAIL3 alone, FM (71.6 pA/rtHz, -0.41 MHz/uA) | -93.73 |
| three tails together, correlated | -87.31 |
| devices of vco_bias, through the tails | -90.14 |
| devices of vco_band_dac, through the tails | -91.52 |
| total | -86.84 |

The phase_noise row (-82) is met, and the stretch (-90) is not. The largest sources are now the VBNC keeper (MKM, MKY) and the input mirror MINM, whose noise reaches the tails through the cascode gates, because each mirror runs close to the edge of saturation and degenerates its cascode only a little. After them come the DAC's own mirrors (flicker). A filter on the DAC's VBNC and larger DAC mirrors are the next steps. They were not tried.
