# vco_band_dac: three binary-weighted tail sinks

vco_band_dac sets the Gm1, Gm2 and negm tails from the band code, I = base + BAND x step, BAND = 4 B2 + 2 B1 + B0. Every segment is a number of units, each an nfet_01v8 W=4 L=0.5 cascode on VBNC over a W=4 L=0.15 switch over a W=4 L=0.5 mirror on VBN, so one unit sinks 25 uA. The cell is `xschem/vco_band_dac.sch`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | logic supply and ground |
| VBN, VBNC | input | gate lines from vco_bias |
| BIAS_EN | input | VDD logic, high to run |
| B0, B1, B2 | input | band code, static, changed only in power-down |
| TAIL1 | output | Gm1 tail, base 13 units, step 3 |
| TAIL2 | output | Gm2 tail, base 52 units, step 9 |
| TAIL3 | output | negm tail, base 30 units, step 2 |

The unit counts are `.param` lines in one code block on the schematic (tail1_base, tail1_step and so on), and every segment's mult refers to them, so retuning a tail is a one-line change. For example, `tail2_step=9` gives TAIL2 a bit-2 segment of 36 units. The counts were last re-centred on the extracted core (the note "The core redrawn and the bands re-centred on its extraction").

## Switching

The base segments switch on BIAS_EN through two inverters, and bit k switches on Bk AND BIAS_EN through a NAND and an inverter, shared by the three tails. The logic uses L=0.35 PMOS and L=0.25 NMOS to keep ff_hot leakage in nA. The switch sits between the cascode and the mirror. An off segment then keeps its mirror in triode at 0 V, as in power-down, and puts no charge on VBN when VBNC rises at wake-up (see the note "vco_bias: unit mirrors kick VBN at wake-up"). With its gate at VDD and its source at 0.16 to 0.19 V, a unit switch drops 6.5 mV at tt and 6.7 mV at ss_cold, and vco_bias carries the same switch in its input and keeper stacks.

## Results

Tail currents in uA with every tail at 0.4 V, from `bench/dac_sweep.sp` in the full run `signoff run signoff/vco.toml -j 5` started 2026-12-25 02:00 UTC (schematic of the DAC). dac_range (TAIL2, code 7 over code 0) is 2.22 to 2.30, below the 2.7 of its own row (see "DAC range" below).

| TAIL1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 327 | 403 | 479 | 555 | 631 | 708 | 784 | 861 |
| ss_cold | 320 | 396 | 472 | 550 | 629 | 708 | 789 | 870 |
| ss_hot | 324 | 400 | 476 | 553 | 630 | 707 | 785 | 864 |
| ff_cold | 330 | 406 | 482 | 558 | 635 | 711 | 787 | 864 |
| ff_hot | 329 | 405 | 481 | 557 | 633 | 710 | 786 | 863 |

| TAIL2 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 1309 | 1537 | 1765 | 1994 | 2223 | 2452 | 2682 | 2912 |
| ss_cold | 1278 | 1508 | 1741 | 1976 | 2213 | 2453 | 2696 | 2942 |
| ss_hot | 1295 | 1524 | 1753 | 1984 | 2217 | 2450 | 2685 | 2921 |
| ff_cold | 1319 | 1548 | 1776 | 2005 | 2234 | 2463 | 2693 | 2922 |
| ff_hot | 1314 | 1543 | 1771 | 2000 | 2229 | 2458 | 2688 | 2918 |

| TAIL3 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 755 | 806 | 857 | 908 | 960 | 1011 | 1063 | 1114 |
| ss_cold | 737 | 791 | 845 | 900 | 956 | 1012 | 1068 | 1126 |
| ss_hot | 747 | 799 | 852 | 904 | 957 | 1010 | 1064 | 1118 |
| ff_cold | 761 | 812 | 863 | 914 | 965 | 1016 | 1067 | 1118 |
| ff_hot | 758 | 809 | 860 | 911 | 963 | 1014 | 1065 | 1116 |

## DAC range
The plan's 2.75x came from an estimate of frequency against current with all three tails scaled together. The law re-centred on the extracted core moves TAIL1 by 2.6x and TAIL2 by 2.2x, and it covers 0.9 to 1.1 GHz at every corner with at least 33 MHz of overlap. We tried TAIL2 at 44 + 11 x BAND units (range 2.77 at tt) with the other tails unchanged (`signoff sim signoff/vco.toml tuning --corner C --samples 0`, 2026-12-25 02:21 UTC, extracted core). The larger steps opened gaps between adjacent bands: least overlap -16.4 MHz at ff_hot, -4.8 MHz at ss_hot, 4.2 MHz at tt. The varactor's span on the extracted core is too narrow for steps that size, so the law stays at 52 + 9 x BAND and the row stays open.

The tables below are from before the re-centring, with the old unit counts.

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
