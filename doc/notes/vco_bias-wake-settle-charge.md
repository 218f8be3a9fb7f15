# vco_bias: wake-up settling after the DAC filter

## What failed
Once the DAC mirrors moved behind the filtered gate line (the note "vco_band_dac: filtered mirror gate line"), bias_settle_vbp read 40.5 ns at ff_cold against its 40 ns row, and bias_settle 38.2 ns (`signoff sim signoff/vco.toml bias_wake --corner ff_cold`, schematic, 2026-12-24 16:06 UTC).

## Cause
After BIAS_EN, VBN has to settle through the 1/gm of the IREF input diode, about 1.8 kohm, and while CLAMP is high the bypass hangs the 10 pF CFILTER on it. That gives a time constant near 27 ns. Two charges of opposite sign land on this node:

- In power-down MBYP bypasses the input cascode, so the input mirror runs at V_DS near VBN and VBN sits about 10 mV below its running level (5 mV while HOLD is still high). CFILTER is charged to that level and must be brought up.
- When the cascodes start to conduct, every unit mirror leaves triode and releases gate charge. At ff_hot this lifts the DAC line by 4.5 mV.

At cold corners the first one wins and VBN ends 1.4 mV low at 125 ns. At hot corners the second one wins. VBNC adds its own error after WAKE. The wake copy holds VBNC 2 mV (ff_cold) to 17 mV (ff_hot) away from the keeper's level, because the copy's two reference mirrors run at V_DS near 1 V, and the copy's transmission gate injects about -10 mV as it opens. The single 25 uA keeper stack then needs 15 to 20 ns per time constant to recover. From the waveforms, the VBP unit current moves about 1.2% per mV of VBN error and 0.08% per mV of VBNC error at ff.

## Attempts
Plain ngspice on the signoff deck of bias_wake, schematic, 2026-12-24 16:14 to 16:36 UTC, with the kit's spinit. Figures are bias_settle / bias_settle_vbp in ns.

| Change | ff_cold | ff_hot | ss_hot |
|---|---|---|---|
| none | 38.2 / 40.5 | 32.3 / 34.2 | 36.5 / 34.1 |
| reservoir switch MRV W=1 | 26.5 / 23.1 | 46.1 / 53.5 | 42.8 / 61.0 |
| bypass W=1 | 30.5 / 28.7 | 41.8 / 47.1 | 33.8 / 32.9 |
| bypass W=4 | 40.7 / 47.0 | 23.1 / 27.2 | 32.6 / 33.7 |
| self-biased input, no MBYP (see below) | 54.8 / 61.7 | 60.0 / 67.7 | |
| three keeper stacks | 33.7 / 37.1 | 26.2 / 31.2 | 34.1 / 32.9 |
| three keeper stacks, bypass W=1.75 | 32.3 / 34.2 | 27.9 / 33.4 | 34.0 / 32.7 |

Every knob that acts on VBN alone moves the cold and the hot corner in opposite directions, because it shifts the balance between the two charges. We also tried a self-biased input, with a res_high_po between the IREF pin and VBN and the input cascode's gate on the pin, which keeps VBN at its running level in power-down. The release charge is then left alone and lifts VBN by 5 mV, so settling got worse (tt and ss corners not run). A smaller CFILTER (5 pF with 400 kohm) gave 63.8 ns at ss_hot, because CFILTER is also what absorbs the DAC's release charge.

## Fix
The keeper now has three stacks (75 uA), so VBNC recovers from the wake copy's hand-over about three times faster. The bypass transmission gate is W=1.75 on both halves, which sits between sharing the DAC's release charge with VBN quickly (hot) and keeping CFILTER off VBN (cold). The extra keeper current costs 50 uA while running and nothing in power-down.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bias_settle (ns) | 16.3 | 22.7 | 34.3 | 32.0 | 28.5 |
| bias_settle_vbp (ns) | 27.4 | 30.1 | 34.5 | 33.9 | 35.1 |
| ion_ua, bias and DAC supply | 203 | 194 | 197 | 212 | 212 |

From `signoff sim signoff/vco.toml bias_wake --corner CORNER` (schematic, 2026-12-24 17:03 to 17:04 UTC), with 86 NMOS and 24 PMOS unit loads since the clamp grew to 20 units (the note "vco_clamp: offset against the latched Gm1 pair"). The phase noise at tt read -87.8 dBc/Hz with this change alone (`signoff sim signoff/vco.toml phasenoise --corner tt`, 16:38 to 16:44 UTC) and -87.3 dBc/Hz once the clamp had grown as well (17:25 to 17:30 UTC), against -86.8 before. The power at tt is 6.98 mW (`signoff sim signoff/vco.toml midband --corner tt`, 17:27 to 17:30 UTC), of which the extra keeper stacks take 0.09 mW.

The two charges are still there and still nearly cancel. Removing both would need the self-biased input together with a DAC whose mirrors do not release charge at wake-up, which we did not try.
