# vco_band_dac: the gate filter held an offset past READY

## What failed
At READY the frequency was 0.85 to 1.70% away from its final value, against the 1% of wakeup_frequency. The wakeup bench had not seen it, because it took its final value from the last 40 ns window of the wake-up run itself, which ended 340 ns after PD, and checked it only against the window before. Once the final came from the same die started with its bias settled (the bench as it is now), the circuit of the time read 1.09 (tt), 1.14 (ss_cold), 0.85 (ss_hot), 1.70 (ff_cold) and 1.10% (ff_hot) (`signoff sim signoff/vco.toml wakeup --samples 0` at the five corners, extracted core, run started 2026-12-25 18:32 UTC).

A wake-up at ss_hot followed for 4.5 us (the long-run bench, run by hand on that circuit with vbn_filtered in place of mirror_gate, 18:13 UTC) shows the mechanism. The DAC's gate line sat 2.86 mV above VBN at READY and 0.94 mV above it at 4 us, and the frequency error against the settled-bias final fell from +0.94 to +0.16% over the same time.

## Cause
The unit mirrors sat on vbn_filtered, the 200 kohm and 10 pF filter node, and a W=1.75 transmission gate bypassed RFILTER while CLAMP was high. In the clamp phase the latched tank holds the tails near 0 V until the tank's common-mode loop lifts them. At ss_hot TAIL2 read 2 mV from 13 to 21 ns after BIAS_EN and 0.41 V only 53 ns after it (the after_edge deck of that run, rerun by hand with the kit's spinit and more nodes saved). The units then left triode and gave their gate charge to the line, which stood 5.2 mV above VBN 53 ns after BIAS_EN. The bypass and the input diode drain the 10 pF with a time constant of tens of ns, so 3.4 mV were left when CLAMP fell 62.5 ns after BIAS_EN, and the filter then held them for microseconds.

The bias_wake bench hid the same fault. Its final current came 120 ns after its own CLAMP fall, so it was measured against the held line. With the bypass kept closed, TAIL2 took 88 ns at ss_hot to come within 1% of its true final.

## Attempts
All from `signoff sim` of the named bench at the five corners, schematic DAC and bias, unless a line says otherwise.

1. The bypass held closed until long after READY. With W=1.75, bias_settle read 88 ns at ss_hot. With W=4 and W=7 it read 47.2 and 47.8 ns at ff_cold, since the 10 pF then hangs on VBN while the bias wakes.
2. The mirror gates on VBN through a transmission gate, with CFILTER apart and preset through 50 kohm, and joined to the gates by a timer microseconds after BUF_EN. With W=4, bias_settle read 74.7 ns at ss_cold. With W=16 it read 15 to 28 ns, but opening that gate at the join pushed the line 2 to 3.4 mV down for about a microsecond (the bias_wake deck run by hand to 14 us with the kit's spinit). A second timer that seals the preset later, slow edges and a dummy switch left 0.9 to 2.4 mV.
3. A wide gate opened at CLAMP's fall, with a narrow one until the join. Its charge at the release moved the Gm2 tail and the VBP unit by over 1%, so bias_settle read 60 to 81 ns.

## Fix
The gates sit on VBN through one wide nfet_01v8_lvt (W=16), whose gate is the seal timer's ramp. The filter joins them 3 to 5 us after BUF_EN, while the wide switch still conducts, and the wide switch then opens over about a microsecond while RPRESET drains what it leaves. The seal opens RPRESET 3 to 5 us after the join. The note "vco_band_dac: filtered mirror gate line" describes the cell.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| freq_err_pct at READY | 0.595 | 0.630 | 0.338 | 0.623 | 0.415 |
| amp_err_pct at READY | 0.41 | 0.35 | 0.71 | 0.40 | 0.39 |
| bias_settle (ns) | 24.6 | 33.1 | 15.9 | 28.0 | 21.3 |
| bias_settle_vbp (ns) | 25.3 | 27.2 | 25.1 | 27.8 | 22.2 |
| join after BUF_EN (us) | 3.89 | 4.80 | 4.74 | 3.01 | 3.39 |
| seal after BUF_EN (us) | 7.80 | 9.60 | 9.50 | 6.04 | 6.85 |
| line at READY against final (mV) | -0.26 | -0.11 | -0.18 | -0.28 | -0.32 |
| line around the join, least and most (mV) | -0.01, +0.08 | +0.02, +0.10 | +0.04, +0.13 | -0.05, +0.07 | -0.08, +0.10 |
| line around the seal, least and most (mV) | -0.11, +0.01 | -0.06, +0.00 | -0.02, +0.06 | -0.20, -0.04 | -0.18, -0.00 |

The first two rows are from `signoff sim signoff/vco.toml wakeup --samples 0` (extracted core, run started 2026-12-25 19:05 UTC) and the next two from bias_wake (19:05 UTC). The rest come from the bias_wake deck of that run extended by hand to 14 us with the kit's spinit (DAC and bias alone, tails held at 0.4 V, BUF_EN at 191 ns), with the line read against its level at 13.5 to 14 us.

What is left at READY is about 0.1 to 0.3 mV on the line, from RPRESET pulling VBN towards the filter, which still sits some mV below after power-down. Most of the rest of the frequency error comes from VTUNE, which the varactor gates kick by about 6 mV through the loop filter's 10 kohm, and which recovers with about 30 ns.
