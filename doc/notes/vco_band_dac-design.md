# vco_band_dac: three binary-weighted tail sinks

vco_band_dac sets the Gm1, Gm2 and negm tails from the band code, I = base + BAND x step, BAND = 4 B2 + 2 B1 + B0. Every segment is a number of units, each an nfet_01v8 W=4 L=0.5 cascode on VBNC over a W=4 L=0.15 switch over a W=4 L=0.5 mirror on VBN, so one unit sinks 25 uA. The cell is `xschem/vco_band_dac.sch`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | logic supply and ground |
| VBN, VBNC | input | gate lines from vco_bias |
| BIAS_EN | input | VDD logic, high to run |
| B0, B1, B2 | input | band code, static, changed only in power-down |
| TAIL1 | output | Gm1 tail, base 8 units, step 2 |
| TAIL2 | output | Gm2 tail, base 48 units, step 12 |
| TAIL3 | output | negm tail, base 24 units, step 2 (since the negm step was halved, see the note "Supply pushing and the amplitude") |

The unit counts are `.param` lines in one code block on the schematic (tail1_base, tail1_step and so on), and every segment's mult refers to them, so retuning a tail is a one-line change. For example, `tail2_step=12` gives TAIL2 a bit-2 segment of 48 units.

## Switching

The base segments switch on BIAS_EN through two inverters, and bit k switches on Bk AND BIAS_EN through a NAND and an inverter, shared by the three tails. The logic uses L=0.35 PMOS and L=0.25 NMOS to keep ff_hot leakage in nA. The switch sits between the cascode and the mirror. An off segment then keeps its mirror in triode at 0 V, as in power-down, and puts no charge on VBN when VBNC rises at wake-up (see the note "vco_bias: unit mirrors kick VBN at wake-up"). With its gate at VDD and its source at 0.16 to 0.19 V, a unit switch drops 6.5 mV at tt and 6.7 mV at ss_cold, and vco_bias carries the same switch in its input and keeper stacks.

## Results

Tail currents in uA with every tail at 0.4 V, from `bench/dac_sweep.sp`. One unit carries 25.4 uA at tt because the 1 Mohm beside the reference adds 1 uA to IREF. dac_range (TAIL2, code 7 over code 0) is 2.75 at every corner.

| TAIL1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 203 | 254 | 304 | 355 | 406 | 457 | 507 | 558 |
| ss_cold | 202 | 253 | 303 | 354 | 404 | 455 | 505 | 556 |
| ss_hot | 201 | 252 | 302 | 352 | 402 | 453 | 503 | 553 |
| ff_cold | 204 | 255 | 306 | 357 | 408 | 458 | 509 | 560 |
| ff_hot | 203 | 254 | 305 | 355 | 406 | 457 | 508 | 558 |

| TAIL2 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 1217 | 1522 | 1826 | 2131 | 2435 | 2739 | 3044 | 3348 |
| ss_cold | 1213 | 1516 | 1820 | 2123 | 2426 | 2729 | 3032 | 3336 |
| ss_hot | 1207 | 1509 | 1811 | 2113 | 2415 | 2717 | 3018 | 3320 |
| ff_cold | 1223 | 1528 | 1834 | 2140 | 2445 | 2751 | 3057 | 3362 |
| ff_hot | 1218 | 1523 | 1828 | 2132 | 2437 | 2741 | 3046 | 3351 |

The TAIL3 table below predates the halved negm step, and a dac_sweep run of 2026-12-24 (schematic) read TAIL3 from about 608 to 959 uA over the codes.

| TAIL3 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 406 | 507 | 609 | 710 | 812 | 913 | 1015 | 1116 |
| ss_cold | 404 | 505 | 606 | 708 | 809 | 910 | 1011 | 1112 |
| ss_hot | 402 | 503 | 604 | 704 | 805 | 906 | 1006 | 1107 |
| ff_cold | 408 | 509 | 611 | 713 | 815 | 917 | 1019 | 1121 |
| ff_hot | 406 | 508 | 609 | 711 | 812 | 914 | 1015 | 1117 |

V_DS - V_DSAT at 0.4 V from `bench/bias_op.sp` (code 7, so every segment is on). Every segment of every tail gives the same figure, since all tails sit at 0.4 V.

| Device | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| mirror (mV) | 42 | 41 | 32 | 45 | 37 |
| cascode (mV) | 52 | 114 | -24 | 118 | -15 |

Compliance, as the worst change of any tail at any code against its current at 0.6 V (op-point sweep of the tail voltage):

| Tail voltage | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.4 V | -0.41% | -0.31% | -0.88% | -0.30% | -0.78% |
| 0.3 V | -1.80% | -0.90% | -4.30% | -0.82% | -3.83% |
| 0.25 V | -4.26% | -2.08% | -8.70% | -1.85% | -7.86% |

The 2% limit at 0.3 V and ss_cold holds. The limit at 0.25 V and tt does not (see the note "vco_band_dac: the unit cannot hold 2% down to 0.25 V at tt"), and at the hot corners the tails need about 0.4 V.

In power-down the three tails leak 6 nA at ff_hot with the tails held at 0.4 V (bias_wake, itail_pd_ua), and the DAC logic shares the 3.4 nA of ipd_ua with the bias.
