# Layout of vco_core

The core is drawn by layout/vco_core.tcl (`make layout`), which writes
build/layout/vco_core.mag and one cell for each device size beside it. Every
device is a cell from the kit's Magic generators (sky130::DEVICE_draw), drawn
as single-finger units with their own guard ring. A size table at the top of
the script gives each device's total width, length and number of units, and
the procedures negm, gyrator, varactor and cmfb add the units to seven rows:
the PMOS loads and mirrors, the gyrator and negm NMOS, the common-mode NMOS,
the poly resistors, the MIM capacitors and two varactor rows.

Every pair is placed as ABBA groups with a dummy at each end (gate, source and
drain on the row's rail). The varactor pair is split over two rows, the second
starting with B, so that both sides share one centroid. Each row gets a
channel of metal2 tracks above it for the gates (and resistor tops) and one
below for sources, drains and bulk. Stubs run down or up in metal1 (metal3 or
metal4 from a MIM), and every port or net that uses two channels has a metal3
spine left of the rows, where its port label sits. The spines are ordered as a
mirror about VSS, with a quiet net (a supply, a bias line or a tail) between
any two signal nets, and each channel's tracks follow the same order with an
empty slot between two signal nets. A capacitance from a P net to its N twin
counts twice in the differential mode, so TP and TN, XP and XN, and the two
halves of the divider never run side by side (the note "The core redrawn and
the bands re-centred on its extraction").

To add a resistor pair, add a row to the size table and one `lappend
resistors` line in the procedure of its block, as was done for Gm1's divider
(gm1_cap, gm1_res, gm1_gate_r, gm1_lead_r). A single device goes in with
`single ROW SIZE NETS`, as the Gm1 lift (gm1_lift), the varactor's VB source
(var_*) and the power-down park switches (cm_park) do. The varactor units
are nfet_01v8 now, so their two rows get no n-well and their dummies sit on
VSS. Lengths in the size table are written with a decimal point (1.0, not 1),
because Tcl divides two integers as integers and the stub offsets use l / 2.

## Results

From `signoff run signoff/vco_core.toml --only drc,lvs` on 2026-12-24 at
17:41 UTC, with Gm1 fed through its capacitive divider and gate resistors and
the nfet_01v8 varactor with its bias divider. The planted fault was last run at 14:22 UTC, before these changes.

| Check | Result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | clean |
| LVS against spice/vco_core.spice and its four leaf netlists | matched |
| Planted fault tests/faults/vco_core_negm_strap.patch | caught by lvs |
| Bounding box | 203.6 um x 249.8 um, 50867 um2 (43686 um2 before the Gm1 divider and the new varactor) |

Wiring capacitance of the extracted netlist (`signoff extract
signoff/vco_core.toml vco_core`, 17:24 UTC), summed over every coupling
capacitor that touches the net:

| Net | Total (fF) | To VSS (fF) |
|---|---|---|
| TP | 295.5 | 61.3 |
| TN | 298.2 | 47.1 |
| XP | 136.8 | 44.2 |
| XN | 145.2 | 47.8 |
| TAIL1 | 37.7 | 19.1 |
| TAIL2 | 124.0 | 53.5 |
| TAIL3 | 29.5 | 11.5 |

TP and TN differ by 14 fF to VSS, because their spines sit at different
distances from the VSS spine and their tracks take different places in each
channel. Mirrored track order in each channel is still to be done.

## Failures met

Devices all drawn at the origin. The generators reset the box to the origin
before drawing, so a box moved beforehand is ignored. Each size is now drawn
into its own cell, which is placed with getcell.

Shapes drawn twice. `load vco_core` read the previous run's file from
build/layout and the script drew over it, which left the old, narrower stubs
under the new ones and gave about 900 metal1 spacing errors. The script now
deletes its own .mag files before drawing.

Via1 enclosure. A 0.23 um stub under a 0.26 um via1 leaves the via's corners
without the metal1 overlap that Magic asks for in one direction (via.5a).
The stubs are 0.26 um wide and run 0.2 um past each via.

Via2 and via3 on 0.4 um metal3 and metal4 stubs gave overlap errors (met3.4,
met4.3). Those stubs are 0.5 um wide.

Integer lengths. The first nfet_01v8 varactor units, entered as l = 1, were
drawn with their source and drain stubs at the gate, because `1 / 2` is 0 in
Tcl. DRC found 68 metal1 and via spacing errors and LVS found every varactor's
source and drain on VSS. The size table now gives 1.0.
