# segband-gyrator-vco datasheet

The macro is a differential LC-style oscillator on SKY130 whose inductor is a
gyrator-C active inductor. Gm1 converts the tank voltage into a current that
charges Cx at the internal X nodes, and Gm2 turns the X voltage back into a
current into the tank. The tank therefore sees L = Cx / (Gm1 Gm2), and a
cross-coupled NMOS pair supplies the negative resistance that keeps the
oscillation going. Every figure below comes from transistor-level simulation
of the schematic netlists. Nothing is drawn or extracted yet.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |
| IREF | input | 50 uA sunk | reference current, flows in power-down too |
| PD | input | VDD logic | power-down, active high, asynchronous |
| CLK32 | input | 32 MHz | sequencer clock |
| BAND[2:0] | input | VDD logic | band code, changed only in power-down |
| VTUNE | input | 0.2 to 1.6 V | fine tuning, frequency falls as VTUNE rises |
| OUTP, OUTN | output | AC-coupled | LO output into the prescaler (40 fF with 20 kohm to 0.9 V) |
| READY | output | VDD logic | high once the output has settled after PD falls |

## Operation

The band code sets the three tails of the active inductor and the negm pair
together, I = I0 + BAND x dI with I0 of four LSBs. The frequency follows the
tail current as about I^0.64 (gm_sweep bench), so the eight bands span more
than 2:1 at every corner, and each band covers about 20% with VTUNE. A loop
searches the code once in power-down and then tunes with VTUNE.

Two common-mode loops hold the tank and the X nodes at a replica level of
about 1.0 V referred to VSS. In power-down every branch from VDD is open, IREF
keeps the bias mirror's input biased, and only leakage flows.

### Wake-up

PD is synchronised to CLK32 by two flops. From the synchronised release the
sequencer raises BIAS_EN, releases CLAMP two cycles later, raises BUF_EN after
three and READY after four. While CLAMP is high the clamp holds about 320 mV
across the X nodes, which sets the inductor current. The negm pair latches the
tank to the side that this current picks, and on release the oscillation
starts from that state rather than from noise. Note that the buffers' tails
run from BIAS_EN on, and BUF_EN only steers them into the followers.

| Signal | Cycle after release | Latest time after PD falls |
|---|---|---|
| BIAS_EN | 0 | 62.5 ns |
| CLAMP falls | 2 | 125 ns |
| BUF_EN | 3 | 156 ns |
| READY | 4 | 187.5 ns plus gate delays |

## Performance

Figures from the sign-off run of 2026-12-24 started at 05:49 UTC on the
schematic netlists, worst over tt, ss_cold, ss_hot, ff_cold and ff_hot. The
band and wake-up figures include the estimated wire loads of vco_top.

| Parameter | Condition | Figure | Limit |
|---|---|---|---|
| Tuning range, all codes | every corner, VTUNE 0.2 to 1.6 V | 0.465 to 2.22 GHz | covers 0.9 to 1.1 GHz |
| Band span at typical | code 0 to code 7 | 0.585 to 1.651 GHz | |
| Least band overlap | every corner | 6.5 MHz (ff_cold) | at least 0 |
| Output amplitude | every corner, code and VTUNE end | 325 to 494 mVpp differential | at least 300 mVpp |
| Frequency after wake-up | code nearest 1.0 GHz, VTUNE 0.9 V | 0.932 to 1.003 GHz | 0.9 to 1.1 GHz |
| PD to READY | later of two clock phases | 188.7 ns | at most 200 ns |
| Frequency error at READY | against a run from the enabled operating point | 0.28% | at most 1% |
| Amplitude error at READY | same | 0.76% (7.9% worst mismatch sample) | at most 10% |
| Power | tt, 1.8 V, 1.0 GHz code, with IREF | 6.78 mW | at most 9 mW |
| Power-down current | without IREF | 0.024 uA (ff_hot) | at most 2 uA |
| Supply pushing | 1.62 to 1.98 V | 9.4 to 158 MHz/V (ss_hot worst) | at most 100 MHz/V, open |
| Common-mode loops, phase margin | tank and X loops, codes 0, 3, 7 | 57.2 deg | at least 45 deg |
| Phase noise at 1 MHz | tt, Leeson estimate (separate run of the phasenoise bench at 06:20 UTC) | -81.2 dBc/Hz | at most -82 dBc/Hz, open |
| Frequency law | sqrt(Gm1 Gm2) against tail current | I^0.64 | |
| Bias settling | BIAS_EN to 1% of the Gm2 tail | 30.2 ns | |
| Varactor capacitance ratio | 1.6 V over 0.2 V | 2.13 to 2.37 | |


## Plots

![Band ends at every corner](tuning.png)

![Wake-up at typical](wakeup.png)

## Known limits

- Below about 0.5 V of VTUNE the varactor's capacitance dips before it rises,
  so the tuning gain changes sign there (5.7% of varactor capacitance at tt,
  16% at ss_cold).
- The phase noise is an estimate by Leeson's equation. It counts the tank's
  thermal noise through F, the varactor bias resistors and the noise on the
  bias line VBN as FM terms. The DAC devices' own noise is not in it yet.
- The clamp holds about twice the planned offset, which latches the tank
  hard before release.
