# segband-gyrator-vco

An inductorless local oscillator for a low-power transceiver on SKY130. It is a
differential VCO whose inductor is a tunable gyrator-C active inductor, so the
core holds only transistors, MIM capacitors and varactors. It tunes over 0.9 to
1.1 GHz at every corner from 1.62 to 1.98 V and -40 to 105 C, has a power-down
pin, and wakes through a 32 MHz sequencer that raises READY.

```
 IREF -> vco_bias -> vco_band_dac == Gm1, Gm2, negm tails ==> vco_gyrator (Gm1, Gm2, pull-ups)
   PD -+    ^   |         ^ BAND[2:0]                             ||  TP/TN  ||
 CLK32 +    |   |                                     vco_negm <==++========++==> vco_varactor <- VTUNE
       v    |   +-> vco_cmfb (tank)  -> pull-up gates             ||        ||
 vco_wake --+   +-> vco_cmfb (X)     -> X load gates      vco_clamp on X     ++==> vco_buffer x2 -> OUTP/OUTN
  (clock gate, reset delay, co-simulated sequencer, drivers) -> BIAS_EN, CLAMP, BUF_EN, READY
 core = vco_gyrator + vco_negm + vco_varactor + two vco_cmfb (spice/vco_core.spice)
```

The inductance follows L = Cx / (Gm1 Gm2). A three-bit current DAC sets the
tails of Gm1, Gm2 and the negative-gm pair together and picks one of eight
bands. The nfet_01v8 varactors, with their gates on VTUNE and coupled to the
tank through MIM capacitors, tune within a band. Two common-mode loops hold the tank and the gyrator's
internal X nodes at a replica level referred to VSS. While CLAMP is high the
clamp holds a differential offset on X, which is the inductor's state, so the
oscillation starts the same way at every release.

## Results

The core (vco_core) is drawn by layout/vco_core.tcl (doc/vco_core_layout.png, 50,867 um2). It has no DRC error in Magic's rules or the kit's KLayout deck, matches its schematic in LVS, and a planted LVS fault is caught (`signoff run signoff/vco_core.toml`, 2026-12-24, 19:04 UTC). Every bench of the macro now simulates the core's extracted netlist (capacitance only), with the bias, band DAC, clamp, buffers and wake-up logic on their schematics. The block benches of the core's own leaves (varactor_cv, gm_sweep) read the leaf schematics.

On the extracted core the macro does not meet its specification yet. Its wiring (272 to 298 fF on each tank node, 137 to 145 fF on each X node, about 220 fF on each varactor node) is of the order of the capacitors that set the band, so the bands fell far below 0.9 to 1.1 GHz (the note "The bands on the extracted core"). The figures below come from the full run started 18:15 UTC (`signoff run signoff/vco.toml`, extracted core, worst over tt, ss_cold, ss_hot, ff_cold and ff_hot unless a row names one corner). Every open row is on signoff/pending with its reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| lowest frequency, all codes and VTUNE 0.2 to 1.6 V | at most 0.9 GHz | 0.363 GHz | ff_cold | no value at ss_hot |
| highest frequency | at least 1.1 GHz | 0.663 GHz | ff_hot | open |
| least overlap of adjacent bands | at least 0 MHz | -10.6 MHz | ff_cold | open |
| least overlap, 5 mismatch samples | at least 0 MHz | -6.6 MHz | tt sample 2 | open |
| least output amplitude into the load | at least 300 mVpp | 386 mVpp | ff_cold | no value at ss_hot |
| whole macro after wake-up | 0.9 to 1.1 GHz, READY within 200 ns | | | open: the bench's settling check fails at 4 of 5 corners |
| supply current in power-down, without IREF | at most 2 uA | 43.6 uA | ff_hot | open |
| power at the code nearest 1.0 GHz (tt) | at most 9 mW | 10.65 mW | tt | open |
| supply pushing | at most 100 MHz/V | 69.3 MHz/V | ss_cold | met |
| phase margin of the common-mode loops | at least 45 deg | 28.4 deg | ff_cold | open |
| phase noise at 1 MHz, Leeson estimate (tt) | at most -82 dBc/Hz | no value | tt | open: the bench ran past 30 minutes |
| VTUNE sweep at code 3, steps with the wrong sign | 0 | 0 | every corner | met |
| clamp offset against half the Gm1 tail at code 7 | at least 100 mV | 141 mV | ff_cold | met (`signoff sim ... clamp_hold`, 19:10 UTC) |
| bias settling, Gm2 tail and PMOS unit | at most 40 ns | met | every corner | met |
| DAC headroom at the macro's tail levels | at least 0 V | -215 mV | ff_hot | open |
| model, sequencer bench, reset test, flow | | not built | | open |

On the schematic, before extraction, the reworked core met the band rows with at least 100.7 MHz of overlap and pushing of 47.4 MHz/V at worst (the note "Band margins before extraction" and the note "Supply pushing and the amplitude", runs named there). The first extracted runs of the core as it stood before that rework gave 0.400 to 1.119 GHz at tt, and the whole macro woke at tt to 0.987 GHz with READY at 188.5 ns and 0.01% frequency error (`signoff sim signoff/vco.toml wakeup --corner tt --samples 0`, started 16:48 UTC).

CPU time of each bench in the full run started 18:15 UTC, with every core busy. Command benches print their own CPU time (cpu_s). For plain decks the figure is the wall time of each run folder, which runs one ngspice thread, so it is close to its CPU time.

| Bench | Corners and samples | CPU minutes |
|---|---|---|
| tuning | 10 | 45.4 |
| wakeup | 10 | 96.9 |
| midband | 5 | 12.3 |
| vtune_sweep | 5 | 10.2 |
| phasenoise | 1 | 30 (stopped by its time-out) |
| pdcurrent | 5 | 3.4 |
| cmloop | 5 | 1.9 |
| sequencer_cosim | 5 | 1.1 |
| bias_wake, dac_sweep, bias_op | 5 each | 2.2 |
| clamp_hold, buffer_drive, varactor_cv, gm_sweep | 3 to 5 each | under 0.5 |
| total | | about 205 |

The spec group took 49 minutes of wall time on 8 cores in that run, above the 30-minute aim, and the total is above the 180 CPU-minute budget. Both stand as an open item. pd_running joined the configuration after that run. In its own run (19:10 UTC) it stopped on "timestep too small" at three corners and read 47.1 uA at ff_hot, both open.

## Use

Everything is set up and run from the project root on a machine with the
SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make all && signoff sim signoff/vco.toml wakeup --corner tt --samples 0` | the main job: the whole macro woken from power-down at typical, printing its frequency (f_ghz), amplitude (final_amp_mvpp) and READY time (ready_ns) |
| `bash .ci/run` | all set-up, then the test command `make test`: pytest, then `signoff run` on every configuration in `signoff/`, then the open items |

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on `signoff/pending` with its reason.

Tools used: ngspice, xschem with the kit's xschemrc, Magic (the core's layout script), KLayout and netgen (through signoff), Icarus Verilog (d_cosim
and RTL benches), Yosys (the sequencer's gate netlist), Python with numpy,
scipy and pytest.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics, netlisted by the Makefile into build/xschem/ |
| spice/ | vco_core, vco_top and the wake-up logic, hand-written |
| rtl/ | the sequencer |
| bench/ | ngspice decks and Python bench drivers |
| measure/ | zero-crossing frequency, amplitude, band summary, Leeson estimate |
| flow/ | synthesis script, gate-netlist generator, stock OpenROAD flow |
| signoff/ | configuration, the locked limits copy and the pending list |
| tests/ | pytest cases, made inputs in tests/cases/, RTL benches in tests/logic/ |
| doc/ | datasheet, design review table, design notes |
