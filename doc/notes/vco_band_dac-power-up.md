# vco_band_dac: CFILTER lagged VBN after power-up

## What failed
The datasheet had no power-up condition, so a power-up run was built: VDD, IREF and the band pins ramped from zero over 20 ns with no initial condition, PD high, and PD released 0.5, 1 and 2 us after the ramp (`make powerup`, tt and ss_cold, extracted core). With CFILTER behind the 50 kohm preset in power-down, PD released after 0.5 us gave the frequency at READY 13.3% off its final at ss_cold (the first run of `make powerup`, started about 20:37 UTC; later runs overwrote its folder). That run still fed IREF's 1 Mohm through a DC block that starts empty and draws 0.8 uA for seconds, so about 1% of it is the bench's. The bench now leaves that resistor out.

## Cause
In power-down VBN and the capacitors on it (the bias cell's reservoir, the DAC's mirror gates and CFILTER) charge from IREF alone. A run by hand of the 0.5 us case with the kit's spinit and more nodes saved shows VBN at 0.70 V when PD falls at ss_cold, against 0.83 V once settled. CFILTER lagged VBN further behind RPRESET, and after BIAS_EN it pulled VBN through RPRESET for microseconds.

## Fix
A small transmission gate (MPDN, MPDP, W=1) holds CFILTER on VBN while BIAS_EN is low, so it charges with VBN; from BIAS_EN on the preset works as before. The datasheet now asks for PD high while the supply comes up and for at least 1 us with IREF flowing before it first falls.

| Wait after the ramp | tt, frequency / amplitude at READY (%) | ss_cold (%) |
|---|---|---|
| 0.5 us | 1.194 / 1.19 | 3.226 / 2.65 |
| 1 us | 0.279 / 0.28 | 0.345 / 0.33 |
| 2 us | 0.286 / 0.28 | 0.169 / 0.22 |

From `make powerup` (extracted core, run started 2026-12-25 21:07 UTC). READY came 168.4 (tt) and 168.6 ns (ss_cold) after PD, since PD falls in the middle of a clock period there.
