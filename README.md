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
bands. The pfet_01v8 varactors, coupled to the tank through MIM capacitors,
tune within a band. Two common-mode loops hold the tank and the gyrator's
internal X nodes at a replica level referred to VSS. While CLAMP is high the
clamp holds a differential offset on X, which is the inductor's state, so the
oscillation starts the same way at every release.

## Results

All figures are from transistor-level simulation of the schematic netlists
(nothing is drawn yet), in the sign-off run of 2026-12-24 started at 05:49 UTC
(`signoff run signoff/vco.toml`, folder build/signoff/vco), worst over the
corners tt, ss_cold, ss_hot, ff_cold and ff_hot unless a row names one corner.
The phase noise comes from a separate run of the phasenoise bench at tt
(`signoff sim signoff/vco.toml phasenoise --corner tt`, 06:20 UTC), because in
the full run its AC operating point ran past 12 minutes and the run was
stopped. The bench's convergence settings were then put back to those of the
earlier runs.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| lowest frequency, all codes and VTUNE 0.2 to 1.6 V | at most 0.9 GHz | 0.789 GHz | ff_cold | met |
| highest frequency, all codes and VTUNE | at least 1.1 GHz | 1.340 GHz | ss_hot | met |
| least overlap of adjacent bands | at least 0 MHz | 6.5 MHz | ff_cold | met |
| least overlap of adjacent bands, 5 mismatch samples | at least 0 MHz | 14 MHz | tt sample 4 | met |
| least output amplitude into the load | at least 300 mVpp | 325 mVpp | ff_cold | met |
| whole macro after wake-up, frequency (tt) | 0.9 to 1.1 GHz | 0.945 GHz | tt | met |
| whole macro after wake-up, frequency (every corner) | 0.9 to 1.1 GHz | 0.932 to 1.003 GHz | | met |
| PD falling to READY | at most 200 ns | 188.7 ns | ss_cold | met |
| frequency error at READY | at most 1% | 0.28% | tt | met |
| amplitude error at READY | at most 10% | 0.76% | ss_hot | met |
| amplitude error at READY, 5 mismatch samples | at most 10% | 7.9% | tt sample 4 | met |
| supply current in power-down, without IREF | at most 2 uA | 0.024 uA | ff_hot | met |
| power at the 1.0 GHz code (tt, 1.8 V) | at most 9 mW | 6.78 mW | tt | met |
| supply pushing | at most 100 MHz/V | 158 MHz/V | ss_hot | open |
| supply pushing, stretch | at most 30 MHz/V | 158 MHz/V | ss_hot | missed, gates nothing |
| phase margin of the common-mode loops | at least 45 deg | 57.2 deg | tt | met |
| phase noise at 1 MHz, Leeson estimate (tt) | at most -82 dBc/Hz | -86.8 dBc/Hz (see below) | tt | met |
| model against transistors | at most 2% | not built | | open |
| sequencer bench, reset test, slack, routing | | not in the configuration yet | | open |

Since that run, three changes have landed, each with its own runs on the schematic:

- The band DAC's mirror gates sit on a filtered copy of VBN (about 200 kohm and 10 pF), bypassed while CLAMP is high. The phasenoise bench now takes each tail's whole current noise from .noise, with the frequency's sensitivity to each tail, and sums the three tails as correlated. It estimated -86.8 dBc/Hz at 1 MHz at tt (`signoff sim signoff/vco.toml phasenoise --corner tt`, 14:12 UTC), of which the three tails give -87.3 and the tank's thermal noise -97.0. The same change costs bias_settle_vbp 40.5 ns at ff_cold (limit 40 ns), which is open.
- bias_op judges the DAC at code 7 with each tail 50 mV below its lowest level in the oscillating macro, which the bias_headroom row now misses at every corner (-11 to -215 mV). The unit is not reworked yet.
- The wakeup bench reads its final values from the last 40 ns of the same run and fails when the last two 40 ns windows differ by more than 0.1%. At tt, before the DAC change, it read 0.945 GHz, READY at 188.5 ns, 0.31% frequency and 0.06% amplitude error, with 0.035% drift (`signoff sim signoff/vco.toml wakeup --corner tt --samples 0`, 14:12 UTC).

A clean-clone CI run started at 14:24 UTC (`bash .ci/run`, schematic, every corner and the 5 mismatch samples, about 43 minutes of wall time on 8 cores) gave with all of this: bands 0.788 to 1.338 GHz, least overlap 6.5 MHz (ff_cold) and 13.8 MHz over the samples, least amplitude 325 mVpp (ff_cold), 0.916 to 1.041 GHz after wake-up, READY at 188.7 ns (ss_cold), 0.336% frequency and 0.23% amplitude error at READY, 0.024 uA in power-down, 6.78 mW, 58.6 deg of common-mode margin, -86.8 dBc/Hz, and pushing 154.9 MHz/V at ss_hot (open). In that run cmloop's operating point fell back to ngspice's transient solution, which is open.

The core is drawn by layout/vco_core.tcl (doc/vco_core_layout.png). It has no DRC error in Magic's rules or the kit's KLayout deck and matches its schematic in LVS, and a planted layout fault (a negm drain strap on the wrong side) is caught by LVS (`signoff run signoff/vco_core.toml`, 14:22 UTC). Its bounding box is 43,686 um2. The macro's benches still simulate the core's schematic, because vco_core is not yet a listed cell of the configuration vco, and the core's own stability bench is not written yet.

Run count and CPU time of each bench in the same run. Command benches print
their own CPU time (cpu_s). For plain decks the figure is the wall time of each
run folder, which runs one ngspice thread, so it is close to its CPU time.

| Bench | Corners and samples | Simulations | CPU minutes |
|---|---|---|---|
| tuning | 10 | 160 transients of 80 ns | 58.1 |
| wakeup | 10 | 110 (80 short searches, 10 finals, 20 whole-macro runs of 300 ns) | 55.4 |
| midband | 5 | 55 | 11.9 |
| cmloop | 5 | 60 AC runs | 11.0 (wall) |
| pdcurrent | 5 | 5 transients of 250 ns | 1.8 (wall) |
| phasenoise | 1 | 15 | 3.1 (the separate run at 06:20 UTC) |
| sequencer_cosim | 5 | 5 | 1.0 (wall) |
| dac_sweep, bias_wake, bias_op | 5 each | 50 | 2.0 (wall) |
| varactor_cv, gm_sweep, buffer_drive, clamp_hold | 3 to 5 each | 163 | 0.2 (wall) |
| total | | | about 145 |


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
