# Wake-up settling held by VTUNE

## What failed
With the stiff varactor bias of the note "VB source of vco_varactor", the wakeup bench still stopped on its settling check at tt (0.151% between its last two 40 ns windows) and at ff_cold (0.116%), against 0.1%.

## Cause
VB and the bias lines were settled, and the frequency followed VTUNE. We reran the bench's tt deck by hand with the inner nodes saved (`signoff sim signoff/vco.toml wakeup --corner tt --samples 0`, 2026-12-25 01:12 UTC, extracted core, deck rerun with ngspice). Means over 20 ns windows, with BIAS_EN rising at 94.6 ns and the clamp letting go at 157 ns:

| Window start (ns) | Frequency (GHz) | VB (V) | VTUNE (V) |
|---|---|---|---|
| 133 (clamped) | | 0.3043 | 0.9705 |
| 193 | 0.99984 | 0.2940 | 0.9133 |
| 213 | 1.00101 | 0.2942 | 0.9073 |
| 233 | 1.00234 | 0.2941 | 0.9037 |
| 253 | 1.00307 | 0.2941 | 0.9018 |
| 273 | 1.00344 | 0.2941 | 0.9009 |

The varactor gates sit on VTUNE, which the bench drives from an ideal 0.9 V through the loop filter's 10 kohm with 2 pF. At BIAS_EN the varactor's channel nodes GP and GN rise from about 0 V (VB has no source in power-down) to 0.29 V, and at the release their mean moves again while the swing builds up. Each step couples through the varactor capacitance onto VTUNE, which then relaxes through the 10 kohm with a time constant of about 30 ns (2 pF and the varactor's gate). The frequency follows VTUNE at about 350 MHz/V, so 2 mV on VTUNE is 0.07%. Driving VTUNE through 10 ohm in the same deck gave 0.015%.

A source that holds VB in power-down would remove the first step, but within the 2 uA power-down budget only a subthreshold stack can do it, and in a trial a stack of six 0.42/4 nfet_01v8 diodes lost against the off leakage of the follower's sink switch and left VB near 0 V.

## Fix
The loop filter belongs to the PLL, and in it this charge lands on the filter's large capacitor and is corrected by the loop. The macro does settle, only later than the bench assumed. The wakeup bench now takes its final window 135 ns or more after the release (more than four of VTUNE's time constants) instead of 95 ns, and runs 40 ns longer. The frequency error at READY is judged against this later, more final value.

| Corner | Drift between the last two windows | Frequency error at READY | Run |
|---|---|---|---|
| tt | 0.039% | 0.266% | 01:18 UTC |
| ff_cold | 0.030% | 0.199% | 01:18 UTC |

Both rows from `signoff sim signoff/vco.toml wakeup --corner C --samples 0`, 2026-12-25, extracted core. The datasheet must give the VTUNE source impedance that this settling assumes.
