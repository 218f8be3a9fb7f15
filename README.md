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

RESULTS_TABLE

## Use

Everything is set up and run from the project root on a machine with the
SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the Python packages, builds everything, runs the tests and sign-off, prints the open items |
| `make all && signoff sim signoff/vco.toml wakeup --corner tt` | the whole macro woken from power-down at typical, printing frequency, amplitude and READY time |
| `make test` | the test command: pytest, then `signoff run` on every configuration in `signoff/` |

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on `signoff/pending` with its reason.

Tools used: ngspice, xschem with the kit's xschemrc, Icarus Verilog (d_cosim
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
