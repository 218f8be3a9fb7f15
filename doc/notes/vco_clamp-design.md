# vco_clamp

The clamp is a floating offset source across the tank nodes P and N. Twenty PMOS unit sources from VBP push 0.5 mA into P, twenty cascoded NMOS unit sinks from VBN and VBNC pull the same current out of N, and between P and N the current crosses a resistor path of 0.65 to 1 kohm over corners (R1, native switch M3, R2). V(P) - V(N) is then the path current times its resistance, while the two equal currents leave the common mode to the tank's own loop. All three switches are NMOS with their gates on CLAMP, so no inverter is needed. When CLAMP falls, M2 and M4 cut the source and the sink off P and N, M3 opens the resistor path, and P and N are left with the switches' junctions and overlaps.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| P | inout | tank node held high |
| N | inout | tank node held low |
| CLAMP | input | VDD logic, active high |
| VBN | input | mirror gate line of the unit sink |
| VBNC | input | cascode gate line of the unit sink |
| VBP | input | gate line of the PMOS unit source |

## Sizes

| Device | Size | Why |
|---|---|---|
| M1 source | 20 x pfet_01v8 W=8 L=0.5 | 0.5 mA from VBP |
| M5, M6 sink | 20 units, cascode over mirror | 0.5 mA from VBN and VBNC |
| M2 source switch | nfet_03v3_nvt W=10 L=0.5 nf=2 | conducts at P up to 1.3 V at ss_cold |
| M3 path switch | nfet_03v3_nvt W=10 L=0.5 nf=2 | 250 to 470 ohm over corners and common mode |
| M4 sink switch | nfet_01v8_lvt W=10 L=0.15 nf=2 | its source stays below 0.9 V, so an LVT device is enough |
| R1, R2 | res_high_po W=4 L=2.2, 280 ohm each | with M3, a path of 0.65 to 1 kohm |

The native devices are there because nothing else conducts at a 0.95 V common mode on a 1.62 V supply. At ss_cold an LVT transmission gate of W=10 on each side measures 1.5 kohm there, while the native switch measures 250 ohm.

While clamped the tank is latched, and the Gm1 pair pushes half its tail, about 0.28 mA at code 7, through the same path as the 0.5 mA. The offset is then (0.5 mA ± 0.28 mA) times the path. Holding 100 mV with 0.28 mA against us needs at least 450 ohm, which makes the undisturbed offset 320 to 490 mV rather than 150 mV. The clamp had 16 units until the bench pushed the real Gm1 current (the note "vco_clamp: offset against the latched Gm1 pair").

## Results

From bench/clamp_hold.sp, which builds vco_bias and vco_band_dac at code 7, pushes half of the measured TAIL1 current first against and then along the offset, and ties each node through 20 kohm to a level that puts the clamped common mode on the replica level of vco_cmfb. The figures by corner are in the note "vco_clamp: offset against the latched Gm1 pair". The worst-case offset is 141 mV (ff_cold) and the slowest release 0.78 ns (ss_cold).

release_ns is the time from the CLAMP edge's midpoint until P - N stays below a tenth of its clamped value. The offset itself collapses within 0.1 ns. The rest is a bump of about 40 mV from the switches' channel charge on the bench's bare 20 kohm nodes, which the real tank's 0.6 pF shrinks about fiftyfold. The capacitance is taken at 1 GHz with P and N driven in antiphase and the bias off, so it includes the coupling across the open path switch.

## Common mode

The figures in this section were taken with 16 units and bench stand-ins for the bias. The source and the sink are equal only to the accuracy of two different mirrors. In the bench the sink wins by 11 to 26 uA, which pulls the common mode 0.1 to 0.26 V below 0.95 V through the 10 kohm that the two resistors make together. In the macro the common-mode loop supplies this current instead.

In a development run with an ideal common-mode servo in place of the resistors, at all five corners, the worst-case offset stays above 106 mV from 0.6 to 1.3 V. The servo current is what the tank's loop would have to supply.

| Common mode | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.6 V | 10 uA | 21 uA | 8 uA | 6 uA | -3 uA |
| 0.95 V | 28 uA | 42 uA | 59 uA | 22 uA | 16 uA |
| 1.05 V | 34 uA | 69 uA | 122 uA | 26 uA | 21 uA |
| 1.3 V | 117 uA | 331 uA | 314 uA | 41 uA | 40 uA |

These are undisturbed figures. At the slow corners the PMOS source runs out of headroom once P comes within about 0.5 V of VDD, and the sink's current is then made up by the loop. The tank's planned common mode of 0.85 to 1.0 V keeps this under 60 uA.

## Caveats

- After release at ff_hot the native source switch leaks 56 nA from its open drain into P with P at 0.6 V, and 1.5 uA with P at 0.45 V. This matters only if the tank sits at the bottom of the 0.6 to 1.3 V range. At 0.95 V the leakage is in the pA range.
- CLAMP drives the gates of M2, M3 and M4, an estimated 40 fF.
- The offset figures depend on VBN, VBNC and VBP only through the unit current, but the common-mode shift depends on how well the two mirrors of vco_bias match.
