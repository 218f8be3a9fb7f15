# Power-down entered from a running macro

The pdcurrent bench starts in power-down, so its tank and X nodes begin at
their settled levels. bench/pd_running.sp instead wakes the macro at code 7 and
VTUNE 0.9 V (PD falls at 31.65 ns, READY rises about 188 ns later), raises PD
again at 260 ns while the output swings, and averages the supply current over
one CLK32 period from 125 ns after PD rises. It also checks that READY is low
and that OUTP and OUTN sit still at the prescaler's 0.9 V by then, and that the
output was swinging and READY high when PD rose.

Figures from the schematic (`signoff sim -j 1 --out build/h6/pd_running
signoff/vco.toml pd_running`, every corner, started 2026-12-24 16:34 UTC, about
2.5 CPU-minutes per corner):

| Corner | Swing before PD (mVpp) | Supply current 125 ns after PD (uA) | Outputs at power-down levels |
|---|---|---|---|
| tt | 516 | 0.204 | yes |
| ss_cold | 416 | 0.038 | yes |
| ss_hot | 500 | 0.961 | yes |
| ff_cold | 329 | 0.046 | yes |
| ff_hot | 476 | 11.3 | yes |

The row pd_current_running (at most 2 uA) fails at ff_hot. It is not a
leakage path that stays. A waveform of the same deck at ff_hot (run by hand in
build/h6/scratch with the kit's spinit and abstol 0.1 nA, 16:23 UTC) shows PGT and PGX at VDD
within 10 ns of PD, and the tank and X nodes then climbing from about 1 V
towards VDD, the tank at 1.39 V 40 ns after PD and 1.92 V 140 ns after. The
supply current follows this climb: 41 uA at 40 ns, 15 uA at 125 ns, 11 uA at
140 ns and 8 uA at 155 ns, falling with a time constant of about 80 ns. At
that rate it passes 2 uA roughly 270 ns after PD, and it should end at the
0.024 uA that pdcurrent reads once the nodes are at VDD. The charge comes from VDD through
devices that are nominally off, most likely the wide PMOS pull-ups whose gates
PGT and PGX are pulled to VDD. At the cold corners the same nodes leak so
little that they hardly move, and the current is already at its floor.

Nothing is mended yet. Either the power-down switches should park the tank and
X nodes at a rail quickly (for example pull them to VDD along with PGT and
PGX), or the specification's power-down current should be read only after the
nodes have settled, which is a question for the specification's owner rather
than a bench setting.

The first clock edges after PD falls stopped the transient on a source's
current at ngspice's default abstol (PD's at tt, VDD's at ss_hot). A 1 Gohm
rshunt passes too, but adds about 1.7 uA of node currents at tt in power-down,
against 1.3 nA without it. The deck therefore sets abstol to 1 nA instead.
Every operating point converges, after dynamic gmin stepping at some corners,
without the transient fallback.

## Fix
vco_cmfb now parks its sensed nodes at VDD in power-down. M11 and M12, pfet_01v8 1/0.15, connect INP and INN to VDD while BIAS_EN is low, so both instances pull the tank and the X nodes to the rail within a few ns instead of letting them creep up through the off loads. In operation each adds about 1 fF of drain to its node. With the varactor's tank divider also gone (see the note "VB source of vco_varactor"), nothing draws from the parked nodes.

| Corner | Supply current 125 ns after PD (uA) | Outputs at power-down levels |
|---|---|---|
| tt | 0.446 | yes |
| ff_hot | 0.414 | yes |

Both from `signoff sim signoff/vco.toml pd_running --corner C`, 2026-12-25 01:46 UTC, extracted core. pdcurrent reads 0.001 to 0.028 uA over the five corners in the same build (`signoff sim signoff/vco.toml pdcurrent`, 01:46 UTC). The wakeup bench at tt, which now starts from the parked tank, still settles (drift 0.038%, frequency error at READY 0.256%, 01:46 UTC).
