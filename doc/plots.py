#!/usr/bin/env python3
"""Draws the datasheet's plots from a finished signoff run.

python3 doc/plots.py RUN_FOLDER "RUN NAME", where RUN_FOLDER is the spec folder
of a run (for example build/signoff/vco/spec) and RUN NAME says which run it
was. The PNG files it writes are generated: rerun it after the run they quote.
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


def tuning_plot(spec, target, run):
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
    fig.suptitle(f"Band ends at VTUNE 0.2 and 1.6 V, extracted core, {run}")
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def wakeup_plot(spec, target, run):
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
    axis.set_title(f"Wake-up at tt, extracted core, PD falling 0.3 ns after a clock edge\n{run}",
                   fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=90)


# terms of the Leeson estimate, each as if it stood alone
PHASE_NOISE_TERMS = [
    ("pn_thermal_dbc", "tank, thermal (Leeson)"),
    ("pn_varactor_fm_dbc", "varactor bias, FM"),
    ("pn_fm_tail1_dbc", "Gm1 tail, FM"),
    ("pn_fm_tail2_dbc", "Gm2 tail, FM"),
    ("pn_fm_tail3_dbc", "negm tail, FM"),
    ("pn_fm_tails_dbc", "three tails, correlated"),
    ("pn_1mhz_dbc", "estimate"),
]


def phasenoise_plot(spec, target, run):
    log = spec / "phasenoise" / "tt" / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing")
    values = figures(log)
    missing = [name for name, _ in PHASE_NOISE_TERMS if name not in values]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing)}")
    labels = [label for _, label in PHASE_NOISE_TERMS]
    levels = [values[name] for name, _ in PHASE_NOISE_TERMS]
    fig, axis = plt.subplots(figsize=(7, 3))
    colours = ["0.55"] * (len(levels) - 1) + ["C3"]
    # bars grow from the plot's left edge, so the loudest term is the longest
    base = min(levels) - 10
    axis.barh(labels[::-1], [level - base for level in levels[::-1]], left=base,
              color=colours[::-1])
    for position, level in enumerate(levels[::-1]):
        axis.text(level + 0.5, position, f"{level:.1f}", va="center", fontsize=7)
    axis.axvline(-82, color="k", linewidth=0.8, linestyle="--")
    axis.text(-81.8, len(levels) - 0.6, "limit", fontsize=7)
    axis.set_xlim(base, max(levels) + 8)
    axis.set_xlabel("dBc/Hz at 1 MHz offset")
    axis.set_title(f"Phase-noise estimate by term, tt, extracted core (an estimate)\n{run}",
                   fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=90)


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/vco/spec")
    run = sys.argv[2] if len(sys.argv) > 2 else str(spec.parent.name)
    tuning_plot(spec, HERE / "tuning.png", run)
    wakeup_plot(spec, HERE / "wakeup.png", run)
    phasenoise_plot(spec, HERE / "phasenoise.png", run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
