#!/usr/bin/env python3
"""Liberty leakage of vco_wake's kit cells, for the datasheet's power-down table.

python3 doc/logic_leakage.py [GATE_NETLIST] prints each cell's count and the
kit Liberty's cell_leakage_power at ff, 100 C and 1.95 V, as a current.
"""

import os
import re
import sys
from pathlib import Path

LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" /
           "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__ff_100C_1v95.lib")
SUPPLY = 1.95


def cell_counts(netlist):
    """Kit cells instantiated inside vco_wake and the sequencer's gate netlist."""
    counts = {}
    for line in Path(netlist).read_text().splitlines():
        if line[:1].lower() != "x":
            continue
        match = re.search(r"\b(sky130_fd_sc_hd__\w+)\s*$", line)
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    if not counts:
        raise SystemExit(f"{netlist} instantiates no kit cell")
    return counts


def leakage_nw(liberty, cells):
    text = Path(liberty).read_text()
    if 'leakage_power_unit : "1nW"' not in text:
        raise SystemExit(f"{liberty}: leakage is not in nW")
    values = {}
    for cell in cells:
        match = re.search(rf'cell \("{cell}"\)(.*?)cell_leakage_power\s*:\s*([-+0-9.eE]+)', text,
                          re.DOTALL)
        if not match or 'cell ("' in match.group(1):
            raise SystemExit(f"{liberty} has no cell_leakage_power for {cell}")
        values[cell] = float(match.group(2))
    return values


def main():
    netlist = sys.argv[1] if len(sys.argv) > 1 else "build/logic/vco_wake_gates.spice"
    counts = cell_counts(netlist)
    leakage = leakage_nw(LIBERTY, counts)
    total = 0.0
    print(f"| Cell | Count | Liberty leakage at ff, 100 C, {SUPPLY} V (nA) |")
    print("|---|---|---|")
    for cell, count in sorted(counts.items()):
        current = count * leakage[cell] / SUPPLY
        total += current
        print(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | {count} | {current:.1f} |")
    print(f"| total | {sum(counts.values())} | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
