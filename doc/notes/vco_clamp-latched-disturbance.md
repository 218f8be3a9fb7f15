# vco_clamp: offset against the latched Gm1 pair

## What failed
clamp_hold used to push 0.2 mA against the clamp, with bench stand-ins for the bias lines. While the clamp holds X, the tank is latched and the Gm1 pair steers its whole tail into one X node, so the X loads leave half the tail as a differential current. At code 7 that is 0.28 mA. The bench now builds vco_bias and vco_band_dac at code 7, measures TAIL1 with the tail at 0.6 V (its full current), and pushes half of it. It ties each X node through 20 kohm to a level that it steps three times, so that the clamped common mode sits on the replica level of vco_cmfb (REF), where the X loop would hold it. With the clamp as it was (16 units, 0.4 mA), clamp_offset failed at four corners:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| TAIL1 at code 7 (uA) | 560 | 566 | 566 | 561 | 563 |
| replica level (V) | 1.041 | 1.137 | 1.112 | 0.965 | 0.924 |
| offset_mv, worse sign | 98.6 | 92.7 | 107.3 | 77.8 | 98.2 |
| offset_nom_mv | 331 | 342 | 406 | 254 | 317 |
| release_ns | 0.67 | 0.79 | 0.76 | 0.66 | 0.54 |

These are plain ngspice runs of the new deck (schematic, 2026-12-24 17:05 to 17:07 UTC, corner headers as signoff writes them).

## Cause
The offset is (I - i) times the path resistance. With I = 0.4 mA and i = 0.28 mA only 0.12 mA is left, and the path is 0.64 kohm at ff_cold, which gives 78 mV. The clamp was sized for a 0.2 mA push, where I was twice the disturbance.

## Fix
Source and sink are now 20 units each (0.5 mA), so I is again about 1.8 times the push and 0.22 mA is left across the path. The path, the switches and the release are unchanged.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset_mv, worse sign | 180.5 | 171.0 | 198.9 | 141.1 | 177.1 |
| offset_nom_mv | 412 | 412 | 489 | 318 | 397 |
| offset_max_mv | 645 | 644 | 760 | 497 | 623 |
| release_ns | 0.63 | 0.78 | 0.76 | 0.60 | 0.10 |
| cap_ff per node, released | 11.7 | 12.1 | 12.1 | 10.9 | 10.8 |
| cm_shift_mv from the replica level | -27 | -158 | -210 | -7 | -6 |
| idd_ua while clamped | 469 | 417 | 403 | 489 | 496 |
| ipd_ua, power-down | 1.5e-5 | 9.7e-6 | 2.7e-4 | 2.0e-5 | 2.8e-4 |

From `signoff sim signoff/vco.toml clamp_hold --corner CORNER` (schematic, 2026-12-24 17:31 to 17:33 UTC). In power-down the X nodes are tied at the replica level itself. At ff_hot the switches' charge bump stays under a tenth of the larger offset, so release_ns is the collapse of the offset itself.

## Open point
At the slow corners the replica level is 1.11 to 1.14 V on a 1.62 V supply. With P another 0.2 V higher, the PMOS source and its native switch run out of headroom, the source delivers 0.40 to 0.42 mA against the sink's 0.5 mA, and the ties cannot lift the common mode to the replica level (it stays 0.16 to 0.21 V below). In the macro the X loop would have to supply this 80 to 100 uA through the X loads while clamped. A native source switch of W=30 halves the shortfall (cm_shift -65 and -96 mV at ss_cold and ss_hot, plain ngspice, 17:02 UTC) but adds 5 fF to P, so we left it at W=10. The whole-macro wakeup bench is the check that the X loop copes.

## After the core's rework
The re-centred band DAC and the lifted Gm1 gates put TAIL1 at code 7 near 865 uA, so the clamp now meets about 0.43 mA, and the common-mode loops' replica level rose to about 1.2 V for the DAC's TAIL2 and TAIL3 headroom (the note "vco_core: tail levels and the common-mode reference"). With the clamp unchanged, `signoff sim signoff/vco.toml clamp_hold` (2026-12-25 01:41 UTC, schematic of the clamp, bias and DAC) gave:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| half of TAIL1 (uA) | 433 | 437 | 438 | 433 | 435 |
| replica level (V) | 1.231 | | | 1.229 | 1.205 |
| offset_mv, worse sign | 46.7 | no value | no value | 42.6 | 54.1 |
| release_ns | 0.70 | | | 0.64 | 0.57 |

At ss_cold and ss_hot the bench finds no tie level. At 1.62 V the clamped P node sits near 1.4 V, the native source switch loses its overdrive to the body effect, and the PMOS units behind it fall into triode. In a scratch run at tt with the disturbance off, the source delivered 441 uA of its 500 uA, with 0.25 V across the switch (01:58 UTC).

We tried two versions in scratch copies of the same decks (01:50 to 02:05 UTC, all five corners):

| Version | tt | ss_cold, ss_hot | ff_cold | ff_hot | Capacitance on X |
|---|---|---|---|---|---|
| 28 units, pfet_01v8 10/0.15 source switch, shorter path resistors | no tie level | no tie level | 102 mV | 125 mV, release 1.27 ns | 15 fF |
| 28 units, pfet_01v8_lvt 30/0.35 source and path switches | 163 mV | no tie level | 142 mV | 162 mV | 19 to 35 fF |

The second holds the row where the supply is 1.8 V or more, at two to three times the capacitance on X, and still fails at 1.62 V, where no PMOS source has room above a 1.4 V node. The clamp stays as it was and the row stays open. The way out is a clamp that needs no source above the X level, or an X level of its own below the tank's.
