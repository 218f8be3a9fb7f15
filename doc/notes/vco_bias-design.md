# vco_bias: wide-swing bias lines with a fast wake-up

vco_bias turns the 50 uA reference into the three gate lines that every current source in the macro hangs on. One NMOS unit is an nfet_01v8 W=4 L=0.5 mirror (gate VBN) under an nfet_01v8 W=4 L=0.5 cascode (gate VBNC), with the DAC's W=4 L=0.15 switch between them, and it sinks 25 uA. One PMOS unit is a pfet_01v8 W=8 L=0.5 from VDD on VBP, and it sources 25 uA. The cell is `xschem/vco_bias.sch`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| IREF | input | 50 uA sunk into the input stack, also in power-down |
| BIAS_EN | input | VDD logic, high to run |
| VBN | output | mirror gate line (the IREF node itself) |
| VBNC | output | cascode gate line, low in power-down |
| VBP | output | PMOS unit gate line, at VDD in power-down |

## Normal operation

IREF feeds two unit stacks in the wide-swing (Sooch) connection, so VBN sits on the cascode's drain and the input mirrors see the same V_DS as every unit they copy. A metal tie (res_generic_m1) joins IREF and VBN, because two port labels on one xschem net silently drop one port. The input stack carries its own copy of the DAC switch, gate at VDD, so the switch drop cancels in the ratio.

The keeper makes VBNC. Three plain unit mirrors on VBN feed three PMOS unit diodes, whose copies drive 75 uA into three stacks of a unit cascode, a switch copy and a W=1.15 L=0.5 foot that runs in triode on VBNC. Three stacks rather than one let VBNC recover three times faster after the wake copy lets go (the note "vco_bias: wake-up settling after the DAC filter"). The foot sets the mirror's V_DS at about V_DSAT + 45 mV at tt, and the cascode's own V_GS tracks the units because it is one of them. We chose the keeper feed from VBN rather than from VBP, so that nothing in the chain depends on VBNC to start.

VBP is one PMOS unit diode over one cascoded unit sink. At ss_cold the diode takes 1.29 V, which leaves 0.33 V for its sink, so its cascode has only 45 mV over V_DSAT there.

The bias draws 92 uA at tt besides IREF, so 143 uA in all.

## Wake-up

BIAS_EN rises with VBN already charged, because the bypass MBYP carries IREF past the cut-off input cascode in power-down. Three things must then happen within 40 ns: VBNC must rise about 1 V into 280 cascode gates, VBP must fall about 1.2 V, and VBN must shed the gate charge that the unit mirrors release when they leave triode (see the note "vco_bias: unit mirrors kick VBN at wake-up").

| Signal | High while | Does |
|---|---|---|
| CHARGING | enabled and DETECT low | starts WAKE |
| WAKE | CHARGING, and about 8 ns after it | runs a 16-stack copy of the keeper on its own node, joined to VBNC through a transmission gate |
| HOLD | power-down, or DETECT low | keeps the IREF bypass on, adds two VBP units, and joins a 10 pF reservoir to VBN |

DETECT compares a quarter keeper stack on VBNC with a VBN sink of half its current, so it rises once VBNC is within some tens of mV of its final value. The wake copy has the keeper's current density, so it drives VBNC to the right level at 16 times the current, and it is isolated before it is switched off. The timer (0.3 pF discharged by 50 uA) holds WAKE while VBN recovers from the reservoir's release. A collapsed VBNC at any time drops DETECT and restarts the sequence, which also makes the cell start when the supply ramps with BIAS_EN high.

The reservoir is a cap_mim_m3_1 of 16 x 25 x 25 um with its switch on the VSS side. With 8 plates instead of 16 the worst settle time (ss_hot, code 7) grows from 30 to 34 ns for TAIL2 and from 33 to 39 ns for VBP.

## Power-down

Every branch from VDD to VSS has an enable switch or a cut-off cascode, and the logic uses L=0.35 PMOS and L=0.25 NMOS (see the note "vco_bias and vco_band_dac: minimum-length logic leaked 3.8 uA"). In power-down VBN stays at 0.77 V (tt), VBNC is pulled low and VBP is pulled to VDD.

## Results

Decks `bench/bias_op.sp` (band 3), `bench/bias_wake.sp` (band 7 unless noted) and `bench/dac_sweep.sp`, with vco_band_dac and 82 more unit sinks and 20 PMOS units as load.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VBN, VBNC, VBP (V) | 0.784, 1.022, 0.623 | 0.831, 1.030, 0.330 | 0.778, 1.061, 0.540 | 0.793, 0.990, 0.724 | 0.739, 1.017, 0.938 |
| settle_ns, code 7 | 25.9 | 23.1 | 30.0 | 30.3 | 22.9 |
| settle_ns, code 0 | 32.0 | 34.2 | 27.0 | 32.2 | 31.1 |
| settle_vbp_ns, worst code | 28.4 | 34.9 | 33.4 | 33.6 | 26.3 |
| ipd_ua (bias and DAC, IREF excluded) | 0.0001 | 0.0001 | 0.0008 | 0.0001 | 0.0034 |
| supply current when on, IREF excluded (uA) | 92 | 88 | 89 | 96 | 96 |

Eight mismatch samples at tt (tt_mm, seeds 1 to 8) settled in 23 to 28 ns, and DETECT released the wake copy in every one.
