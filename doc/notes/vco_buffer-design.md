# vco_buffer

Each output side has one vco_buffer. The tank node IN is coupled through a 150 fF cap_mim_m3_1 to the gate of an nfet_01v8_lvt source follower, whose gate is biased from a switched res_high_po divider. The follower's tail is twelve unit sinks (nfet_01v8 W=4 L=0.5 under a cascode of the same size, 25 uA each) behind an enable switch, and its source drives OUT through a 0.3 pF cap_mim_m3_1. When BUF_EN is low, the divider's PMOS switch opens, the gate falls to VSS through the lower resistor, and the tail switch opens, so no path from VDD to VSS is left.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| IN | input | tank node, about 0.95 V with 0.25 to 0.45 Vpp at 1 GHz |
| OUT | output | AC-coupled drive into the prescaler input |
| BUF_EN | input | VDD logic, active high |
| VBN | input | mirror gate line of the unit sink |
| VBNC | input | cascode gate line of the unit sink |

## Sizes

| Device | Size | Why |
|---|---|---|
| M4 follower | nfet_01v8_lvt W=20 L=0.15 nf=4 | gm/Id about 14 at 0.3 mA, V_GS about 0.8 V at ss_cold |
| M6, M7 tail | 12 units, cascode over mirror | 0.3 mA from the shared bias lines |
| M5 enable switch | nfet_01v8 W=20 L=0.15 nf=4 | under 40 mV drop at 0.3 mA |
| C1 input coupling | cap_mim_m3_1 8.5 x 8.5 um, 150 fF | 94% of the tank swing reaches the gate |
| C2 output coupling | cap_mim_m3_1 12 x 12 um, 0.3 pF | 88% into the 40 fF load |
| R1, R2 divider | res_high_po W=0.35, L=24 and L=134 | gate at 0.83 VDD, Thevenin 23 kohm, 11 uA |
| M3 divider switch | pfet_01v8 W=4 L=0.5 | long channel for leakage, about 2.7 kohm on |
| M1, M2 inverter | W=0.42 L=0.5 | pA leakage at ff_hot |

The gate sits at 0.83 VDD, which is 1.34 V at 1.62 V and 1.49 V at 1.8 V. We chose the ratio so that the follower's source stays near 0.53 V at ss_cold and the cascode keeps more than 100 mV above its V_DSAT at the swing's low point. The divider's Thevenin resistance with C1 and the gate capacitance gives a time constant of about 4 ns, which puts the high-pass corner near 40 MHz and lets the bias settle well inside 20 ns. Both MIM bottom plates (c1, met3) face the low-impedance side: the tank for C1 and the follower's source for C2.

## Results

From bench/buffer_drive.sp, with the bias lines from bench stand-ins (a wide-swing reference for VBN and a quarter-width diode for VBNC), 0.35 Vpp per side through 1 kohm, and the 40 fF plus 20 kohm to 0.9 V load on each OUT.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| out_vpp_diff_mv | 479 | 484 | 477 | 472 | 468 |
| out_vpp_side_mv | 239 | 242 | 239 | 236 | 234 |
| gain (IN to OUT at 1 GHz) | 0.705 | 0.711 | 0.698 | 0.700 | 0.691 |
| cin_ff | 12.0 | 12.8 | 12.8 | 11.4 | 11.4 |
| enable_ns (within 10% of final swing) | 5 | 8 | 10 | 3 | 3 |
| gate_dc_v | 1.49 | 1.34 | 1.34 | 1.65 | 1.65 |
| src_dc_v | 0.75 | 0.53 | 0.58 | 0.93 | 0.98 |
| tail_vds_min_mv (cascode V_DS at the low point) | 431 | 233 | 226 | 645 | 632 |
| idd_ua per side | 323 | 318 | 318 | 329 | 329 |
| ipd_ua per side, BUF_EN low | 7.7e-6 | 5.0e-6 | 1.5e-4 | 7.1e-6 | 3.1e-4 |

At ss_cold the cascode's V_DSAT is 117 mV and at ss_hot 188 mV, so the tail keeps 116 mV and 38 mV of margin at the swing's low point. With 0.45 Vpp at IN at ss_cold the cascode still sees 199 mV, and with 0.25 Vpp at ss_hot the output is 171 mVpp per side. The power-down figure is taken with the bias lines still running, which is the worse case of the two.

## Caveats

- The kit's MIM model has no bottom-plate capacitance. About 1.5 fF of met3 to substrate under C1 adds to cin_ff, so the tank sees about 14 fF, and C2 adds about 2 fF on the follower's source.
- OUT steps up by about 0.6 V when BUF_EN rises, because C2 carries the follower's new DC level, and it relaxes to 0.9 V with the load's 7 ns time constant. The step is common to both sides and does not appear in the differential output.
- The VBN and VBNC levels are those of the stand-ins. The tail margin above should be checked again once vco_bias sets the real levels.
