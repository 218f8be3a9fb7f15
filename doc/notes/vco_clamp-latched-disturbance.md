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

## Attempt 3: a sink on N alone
The clamp is now one NMOS sink on N behind an LVT switch, with a dummy switch on P (the note "vco_clamp" has the circuit). The X loop makes up the sink's current through both X loads, so half of it lifts P and half pulls N down, and nothing needs room above X. Because only half of the sink acts on the offset, the sink must carry more than the whole of TAIL1 at code 7, about 0.87 mA.

The bench's 20 kohm ties could not feed that current: the tie level would have had to sit several volts above VDD. clamp_hold therefore changed in three places, and it still pushes half of TAIL1 at code 7 against the offset with X at the replica level.

| Part | Was | Now |
|---|---|---|
| X common mode | tie level searched in three steps, 20 kohm per node | copies of the two X loads (pfet_01v8_lvt 20/0.35, nf=2) on a gate level found by bisection, and the 20 kohm ties to the replica level itself |
| Gm1 disturbance | one floating source, plus or minus half of TAIL1 | two sinks that take half of TAIL1 from each node, then the whole of it from N, then from P |
| release_ns | from the midpoint of the CLAMP edge | from the start of the edge |

The sinks give the same differential push as before and add the common-mode current that the X loads carry in the macro, which the loads now have to supply. The sink lets go within the 0.2 ns edge, so the midpoint gave a negative time (-0.009 ns at ss_cold, 06:17 UTC). Timing from the start of the edge adds 0.1 ns to every figure. The bench also prints the load gate (xgate_v) and the load current (iload_ua).

`signoff sim signoff/vco.toml clamp_hold --corner CORNER`, schematic of the clamp, bias and DAC, offset_mv (worse sign) and release_ns:

| Sink | DAC law | Started (UTC) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 44 units | attempt 3 of the note "vco_band_dac: three binary-weighted tail sinks" (TAIL1 29 units at code 7) | 06:19 | 229.2, 0.108 | 170.6, 0.091 | 196.9, 0.103 | 307.9, 0.129 | 305.8, 0.140 |
| 44 units | today's (TAIL1 34 units) | 06:29 | 149.2, 0.107 | 107.3, 0.091 | 124.3, 0.102 | | |
| 48 units | today's | 06:31 to 06:36 | 195.3, 0.108 | 143.4, 0.092 | 165.1, 0.103 | 252.8, 0.127 | 258.5, 0.138 |

With 44 units and today's law, ss_cold kept only 7 mV of margin, so the sink has 48 units. The first runs of the changed bench left the Gm1 sinks on in its AC run, which pulled both nodes far below VSS there and spoiled cap_ff (offset and release come from other runs and were not touched). The figures in the note "vco_clamp" come from the mended bench (06:49 to 06:52 UTC), whose offsets and releases match the 48-unit row above. On the mended bench the clamp as it was reads 33.6 mV, 0.184 ns and 11.8 fF at tt (06:44 UTC), against 46.7 mV on the old bench, so the new bench is the stricter of the two.

The whole macro, with the extracted core, the 48-unit clamp and today's DAC law, held every row that we ran on it. Figures for the clamp as it was come from the full run started at 02:00 UTC, unless the table gives another start.

| Bench | Corner | This clamp | Clamp as it was | Started (UTC) |
|---|---|---|---|---|
| wakeup | tt | code 4, 1.0005 GHz, READY 188.49 ns, frequency 0.269%, amplitude 0.15% | | 06:31 |
| wakeup | ss_cold | code 3, 1.0038 GHz, READY 188.72 ns, 0.366%, 0.23% | | 06:36 |
| wakeup | ss_hot | code 6, 1.0323 GHz, READY 188.64 ns, 0.117%, 0.30% | | 06:31 |
| wakeup | ff_cold | code 1, 0.9101 GHz, READY 188.42 ns, 0.305%, 0.08% | code 2, 1.0197 GHz, 0.257%, 0.06% (06:48) | 06:36 |
| wakeup | ff_hot | code 4, 0.9815 GHz, READY 188.42 ns, 0.109%, 0.08% | | 06:36 |
| tuning | all five | lowest 0.7438 GHz (ff_cold), highest 1.2129 GHz (ss_hot), overlap 30.4 MHz (ss_hot), amplitude 390.3 mVpp (ff_cold) | 0.737, 1.205, 30.2, 387 | 06:41 to 06:52 |
| midband | tt | code 4, 8.955 mW, 1.0096 GHz, pushing 167.4 MHz/V | code 4, 8.897 mW, 0.9999 GHz, 157.5 MHz/V (06:44) | 06:39 |
| midband | ff_cold, ff_hot | pushing 73.0 and 91.4 MHz/V | 83.6, 87.9 | 06:39 |
| pd_running | ff_hot | 0.451 uA, wrong_levels 0 | | 06:31 |
| pd_running | ss_hot | 0.818 uA, wrong_levels 0 | 0.78 uA | 06:57 |
| pdcurrent | ff_hot | 0.0388 uA | 0.028 uA | 06:35 |
| cmloop | all five | phase margin 52.7 (ff_cold) to 64.2 deg (ss_hot) | 52.6 (ff_cold) | 06:35 to 06:36 |
| vtune_sweep | all five | 0 steps with the wrong sign | 0 | 06:57 to 07:03 |
| phasenoise | tt | -87.35 dBc/Hz | -87.5 dBc/Hz | 06:57 |
| tuning, 5 mismatch samples | tt | least overlap 54.5 MHz (sample 4) | 53.7 MHz (02:28) | 07:07 |
| wakeup, 5 mismatch samples | tt | amplitude at READY 0.14% at most (sample 1) | 0.14% (02:28) | 07:07 |

The clamp's released capacitance on X fell by about 7 fF per node, and the bands rose by about 1% with it. Power at tt rose by 58 uW to 8.955 mW, and the pushing at tt, which fails already, went from 157.5 to 167.4 MHz/V. At ff_cold the wakeup bench's band search now takes code 1 (see the note "vco_clamp", section Common mode), so the woken macro runs at 0.910 GHz, 10 MHz above the row's floor.

The corner runs of wakeup, tuning, midband, vtune_sweep and phasenoise used `--samples 0`. In the same benches with the 44-unit sink and DAC attempt 3 (06:20 to 06:23 UTC), wakeup held at all five corners and pd_running read 0.443 uA at ff_hot.

The offset is now the sink's surplus over half of TAIL1, set against the X loads, and it no longer depends on a PMOS source. The row holds at every corner, so the clamp was kept. The price is current in the X loop while clamped. Each X load carries about 1.05 mA at code 7, and at the slow corners the bench needs their gate within 0.1 V of VSS.
