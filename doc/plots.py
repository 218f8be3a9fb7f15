#!/usr/bin/env python3
"""Draws the datasheet's plots from a finished signoff run (python3 doc/plots.py RUN_FOLDER).

RUN_FOLDER is the spec folder of a run, for example build/signoff/vco/spec. The
PNG files it writes are generated: rerun it after the run that they quote.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def figures(log):
    return {name: float(value) for name, value in
            re.findall(r"^([\w.]+) = ([-+0-9.eE]+)$", log.read_text(), re.MULTILINE)}


def tuning_plot(spec, target):
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        log = spec / "tuning" / corner / "command.log"
        if not log.is_file():
            axis.set_title(f"{corner}: not run")
            continue
        values = figures(log)
        for code in range(8):
            ends = [values.get(f"f_code{code}_vtune{vtune}_ghz") for vtune in ("0.2", "1.6")]
            if None not in ends:
                axis.plot([0.2, 1.6], ends, marker="o", markersize=3, label=f"{code}")
        axis.axhspan(0.9, 1.1, color="0.85")
        axis.set_title(corner)
        axis.set_xlabel("VTUNE (V)")
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(title="code", fontsize=6, title_fontsize=7)
    fig.suptitle("Band ends at VTUNE 0.2 and 1.6 V, schematic, " + str(spec.parent.name))
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def wakeup_plot(spec, target):
    record = spec / "wakeup" / "tt" / "after_edge.txt"
    if not record.is_file():
        raise SystemExit(f"{record} is missing")
    data = np.loadtxt(record)
    time = 1e9 * data[:, 0]
    output = data[:, 1] - data[:, 3]
    tank = data[:, 5] - data[:, 7]
    fig, axis = plt.subplots(figsize=(8, 3))
    axis.plot(time, tank, linewidth=0.4, label="TP - TN")
    axis.plot(time, output, linewidth=0.4, label="OUTP - OUTN")
    axis.plot(time, data[:, 9] / 2, linewidth=1.0, label="READY / 2")
    axis.plot(time, data[:, 11] / 2 - 1.2, linewidth=1.0, label="CLAMP / 2 - 1.2")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("Wake-up at tt, schematic, PD falling 0.3 ns after a clock edge")
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/vco/spec")
    tuning_plot(spec, HERE / "tuning.png")
    wakeup_plot(spec, HERE / "wakeup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
