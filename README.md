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

The core (vco_core) is drawn by layout/vco_core.tcl (doc/vco_core_layout.png, 60,358 um2). It has no DRC error in Magic's rules or the kit's KLayout deck, matches its schematic in LVS, and its planted LVS fault is caught (`signoff run signoff/vco_core.toml -j 2`, 2026-12-25 02:00 UTC). Every bench of the macro simulates the core's extracted netlist (capacitance only), with the bias, band DAC, clamp, buffers and wake-up logic on their schematics. The block benches of the core's own leaves (varactor_cv, gm_sweep) read the leaf schematics.

The figures below come from the full run started 2026-12-25 02:00 UTC (`signoff run signoff/vco.toml -j 5`, extracted core), worst over tt, ss_cold, ss_hot, ff_cold and ff_hot unless a row names one corner. The two mismatch rows come from `signoff sim signoff/vco.toml tuning --corner tt` and `... wakeup --corner tt` (5 fixed-seed samples each, started 02:28 UTC), because the full run's mismatch samples stopped on a balance check that was too tight for them and has since been mended. Every open row is on signoff/pending with its reason.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| lowest frequency, all codes and VTUNE 0.2 to 1.6 V | at most 0.9 GHz | 0.737 GHz | ff_cold | met |
| highest frequency | at least 1.1 GHz | 1.205 GHz | ss_hot | met |
| least overlap of adjacent bands | at least 0 MHz | 30.2 MHz | ss_hot | met |
| least overlap, 5 mismatch samples | at least 0 MHz | 53.7 MHz | tt sample 4 | met |
| least output amplitude into the load | at least 300 mVpp | 387 mVpp | ff_cold | met |
| whole macro after wake-up, code nearest 1.0 GHz | 0.9 to 1.1 GHz | 0.974 to 1.024 GHz | every corner | met |
| READY after PD falls | at most 200 ns | 188.7 ns | ss_cold | met |
| frequency at READY against final | at most 1% | 0.37% | ss_cold | met |
| amplitude at READY against final | at most 10% | 0.31% | ss_hot | met |
| amplitude at READY, 5 mismatch samples | at most 10% | 0.14% | tt sample 3 | met |
| supply current in power-down, without IREF | at most 2 uA | 0.028 uA | ff_hot | met |
| supply current 125 ns after PD on the running macro | at most 2 uA | 0.78 uA | ss_hot | met |
| power at the code nearest 1.0 GHz (tt) | at most 9 mW | 8.90 mW | tt | met |
| supply pushing | at most 100 MHz/V | 249 MHz/V | ss_hot | open (also 158 at tt and 160 at ss_cold) |
| phase margin of the common-mode loops | at least 45 deg | 52.6 deg | ff_cold | met |
| phase noise at 1 MHz, Leeson estimate (tt) | at most -82 dBc/Hz | -87.5 dBc/Hz | tt | met |
| VTUNE sweep at code 3, steps with the wrong sign | 0 | 0 | every corner | met |
| clamp offset against half the Gm1 tail at code 7 | at least 100 mV | 42.6 mV | ff_cold | open, no value at ss_cold and ss_hot |
| DAC headroom at the macro's tail levels | at least 0 V | -99 mV | ss_hot | open |
| DAC range, TAIL2 code 7 over code 0 | at least 2.7 | 2.22 | ff_cold | open |
| bias settling, Gm2 tail and PMOS unit | at most 40 ns | 35.5 ns | ff_hot | met |
| model, sequencer bench, reset test, flow | | not built | | open |

The design notes give the story behind each change: the redrawn core and the re-centred band DAC, the lifted Gm1 gates, the common-mode reference, the varactor's VB source, the power-down park switches and the wake-up's VTUNE settling.

CPU time of each bench in the full run started 02:00 UTC, with five cores busy. Command benches print their own CPU time (cpu_s). For plain decks the figure is the time from each deck to its log, since each runs one ngspice thread.

| Bench | Corners and samples | CPU minutes |
|---|---|---|
| tuning | 5 (the 5 samples add about 17, from the run at 02:28 UTC) | 16.8 |
| wakeup | 5 (the 5 samples add about 11, from the run at 02:28 UTC) | 11.9 |
| midband | 5 | 7.3 |
| vtune_sweep | 5 | 5.8 |
| phasenoise | 1 | 4.2 |
| pd_running | 5 | 16.3 |
| pdcurrent | 5 | 2.9 |
| clamp_hold | 5 | 2.3 |
| cmloop, sequencer_cosim, bias_wake, dac_sweep, bias_op, buffer_drive, varactor_cv, gm_sweep | 3 to 5 each | 2.7 |
| total | | about 70, and about 100 with the mismatch samples |

The spec group took 15.5 minutes of wall time on five cores in that run, with the mismatch samples stopping early; with them it would take about 20 minutes there. The whole of CI (`bash .ci/run` on a clean clone of commit f87ddc1 beside a copy of shared/, empty HOME, 8 cores, started 2026-12-25 03:06 UTC) took 15 minutes of wall time and exited 0, with SIGNOFF OPEN for vco and SIGNOFF PASS for vco_core. Its command benches printed 77 CPU-minutes (tuning 34.3 with its 5 samples, wakeup 23.7 with its 5 samples, midband 7.6, vtune_sweep 6.4, phasenoise 4.6) and its plain decks took about 27 more.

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
