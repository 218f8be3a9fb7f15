#!/usr/bin/env python3
"""Draws doc/model_tuning.png from the last make model-records (generated, rerun after that run)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "model-records"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)\s*$", re.MULTILINE)


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def main():
    curves_file = RECORDS / "sweeps" / "tt" / "curves.txt"
    tuning_log = RECORDS / "tuning_tt" / "spec" / "tuning" / "tt" / "command.log"
    model_log = RECORDS / "tt" / "spec" / "model" / "tt" / "command.log"
    for path in (curves_file, tuning_log, model_log):
        if not path.is_file():
            sys.exit(f"{path} is missing: run make model-records first")
    curves = {}
    for line in curves_file.read_text().splitlines():
        code, vtune, hertz, _ = line.split()
        curves.setdefault(int(code), []).append((float(vtune), 1e-9 * float(hertz)))
    tuning, model = figures(tuning_log), figures(model_log)
    stamp = (RECORDS / "run.txt").read_text().splitlines()[0]

    fig, axis = plt.subplots(figsize=(7, 4.2))
    for code, points in sorted(curves.items()):
        points.sort()
        line, = axis.plot([vtune for vtune, _ in points], [value for _, value in points],
                          linewidth=1.0, label=f"code {code}")
        ends = [(vtune, tuning.get(f"f_code{code}_vtune{vtune}_ghz")) for vtune in (0.2, 1.6)]
        ends.append((0.9, model.get(f"f_code{code}_transistor_ghz")))
        ends = [(vtune, value) for vtune, value in ends if value is not None]
        axis.plot([vtune for vtune, _ in ends], [value for _, value in ends], "o",
                  color=line.get_color(), markersize=4, markerfacecolor="none")
    axis.axhspan(0.9, 1.1, color="0.9", zorder=0)
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"tt: model (lines) and extracted-core transistors (circles)\n{stamp}",
                   fontsize=8)
    axis.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "model_tuning.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
