# vco_band_dac: filtered mirror gate line

The DAC's unit mirrors no longer sit on VBN directly. They sit on vbn_filtered, which comes from VBN through RFILTER (res_high_po, 0.35 x 210 um, about 200 kohm) and has CFILTER (cap_mim_m3_1, 8 plates of 25 x 25 um, about 10 pF) to VSS. The pole is near 80 kHz, so VBN noise at 1 MHz is cut about 12 times. A transmission gate (nfet_01v8_lvt W=1.75 L=0.15, pfet_01v8_lvt W=1.75 L=0.35) bypasses RFILTER while CLAMP is high. CLAMP is high in power-down and through the wake-up until the bias and both common-mode loops have settled, and it falls before BUF_EN, so the buffers' kick at BUF_EN reaches the DAC only through the filter. vco_band_dac gets CLAMP as a new input port.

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

## Wake-up with the bypass

The first bypass used W=8 devices. Its charge at the release put a 1.3 mV dip on VBN, which moved the VBP unit current by 1.03%, and bias_settle_vbp read 65 ns at tt with CLAMP falling 60 ns after BIAS_EN. While bypassed, the 10 pF also slowed VBN's last millivolt. With W=2 devices the higher on-resistance keeps the 10 pF off VBN during the fast part of the wake-up. The DAC line then sits 0.13 mV below VBN after the release, which is about 0.8 MHz (tt, bias_wake deck run by hand, 12:05 UTC).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bias_settle (ns) | 17.2 | 24.7 | 36.5 | 38.2 | 32.3 |
| bias_settle_vbp (ns) | 27.3 | 30.5 | 34.1 | 40.5 | 34.2 |
| dac_range | 2.766 | 2.871 | 2.805 | 2.755 | 2.760 |

These come from `signoff sim signoff/vco.toml BENCH --corner CORNER` for bias_wake and dac_sweep (schematic, 2026-12-24 14:11 to 14:13 UTC). bias_settle_vbp missed its 40 ns row at ff_cold by 0.5 ns. With three VBNC keeper stacks and a W=1.75 bypass it meets it at every corner (the note "vco_bias: wake-up settling after the DAC filter"). The whole macro at tt gave freq_err_pct 0.516 and amp_err_pct 0.13 at READY (`signoff sim signoff/vco.toml wakeup --corner tt --samples 0`, 12:05 to 12:10 UTC, with the W=2 bypass), and pd_current at ff_hot is 0.0244 uA (`signoff sim signoff/vco.toml pdcurrent --corner ff_hot`, 14:13 UTC).

Note that the filter holds the DAC line for about 2 us once CLAMP falls, so any VBN error left at that moment reaches the frequency slowly after READY. No bench runs long enough to see it.
