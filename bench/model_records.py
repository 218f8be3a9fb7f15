#!/usr/bin/env python3
"""Tuning curves of the fitted model at three corners, written into doc/model-records.md."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure.ngspice import run  # noqa: E402
from measure.runs import last_run, options, stamped_run, write_table  # noqa: E402
from measure.waveform import amplitude, frequency, load_wrdata  # noqa: E402
from model import CODES, MODEL_NAMES, model_deck  # noqa: E402

OUT = ROOT / "build" / "model-records"
DOC = ROOT / "doc" / "model-records.md"
CORNERS = ("tt", "ss_hot", "ff_cold")
VTUNE = tuple(round(0.2 + 0.05 * step, 2) for step in range(29))
STOP_NS = 24
WINDOW_NS = (10, 24)
BEGIN, END = "<!-- tables from bench/model_records.py -->", "<!-- end of tables -->"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)\s*$", re.MULTILINE)


def spec_folder(corner, bench="model"):
    return OUT / corner / "spec" / bench / corner


def parameters(corner):
    text = (spec_folder(corner) / "model_parameters.txt").read_text()
    return {name: float(value) for name, value in FIGURE.findall(text)}


def supply(corner):
    header = (spec_folder(corner) / "header.spice").read_text()
    return float(re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE).group(1))


def figures(corner, bench="model"):
    log = spec_folder(corner, bench) / "command.log"
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def sweep(corner):
    """The model at every code and VTUNE step, fitted at corner; {(code, vtune): (Hz, Vpp)}."""
    directory = OUT / "sweeps" / corner
    directory.mkdir(parents=True, exist_ok=True)
    runs = [(code, vtune, f"sweep_{code}_{vtune}.txt") for code in CODES for vtune in VTUNE]
    run(model_deck(parameters(corner), runs, STOP_NS, directory, vdd=supply(corner)), directory,
        "sweep", outputs=[wrdata for _, _, wrdata in runs])
    start, stop = (1e-9 * edge for edge in WINDOW_NS)
    curves = {}
    for code, vtune, wrdata in runs:
        wave = load_wrdata(directory / wrdata, MODEL_NAMES)
        time = wave["time"]
        curves[(code, vtune)] = (frequency(time, wave["outp"], wave["outn"], start, stop),
                                 amplitude(time, wave["outp"], wave["outn"], start, stop))
    (directory / "curves.txt").write_text("".join(
        f"{code} {vtune} {value[0]:.6e} {value[1]:.6e}\n" for (code, vtune), value in curves.items()))
    return curves


def read_curves(corner):
    curves = {}
    for line in (OUT / "sweeps" / corner / "curves.txt").read_text().splitlines():
        code, vtune, hertz, swing = line.split()
        curves[(int(code), float(vtune))] = (float(hertz), float(swing))
    return curves


def tables(curves_by_corner):
    stamp, command = last_run(OUT)
    lines = [f"Run {stamp}: `{command}`, then the fitted model in ngspice at every code "
             f"and VTUNE from {VTUNE[0]} to {VTUNE[-1]} V in 50 mV steps. Figures are from the "
             "model, fitted to the extracted core at each corner.", ""]
    for corner in CORNERS:
        curves = curves_by_corner[corner]
        bench = figures(corner)
        lines += [f"### {corner}", "",
                  f"Model against the transistors at VTUNE 0.9 V over the codes: worst frequency "
                  f"error {bench['freq_error_pct']:.2f}% and worst amplitude error "
                  f"{bench['amp_error_pct']:.2f}%.", "",
                  "| Code | f at 0.2 V (GHz) | f at 0.9 V (GHz) | f at 1.6 V (GHz) | Span | "
                  "Overlap with next (MHz) | Gain at 0.9 V (MHz/V) | Mean gain (MHz/V) | "
                  "Output at 0.9 V (mVpp) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for code in CODES:
            # frequency falls as VTUNE rises, so 0.2 V is the top of each band
            top, middle, bottom = (curves[(code, vtune)][0] for vtune in (0.2, 0.9, 1.6))
            local = (curves[(code, 0.95)][0] - curves[(code, 0.85)][0]) / 0.1
            mean = (bottom - top) / (VTUNE[-1] - VTUNE[0])
            if code + 1 in CODES:
                next_top, next_bottom = (curves[(code + 1, vtune)][0] for vtune in (0.2, 1.6))
                overlap = f"{1e-6 * (min(top, next_top) - max(bottom, next_bottom)):.1f}"
            else:
                overlap = ""
            lines.append(f"| {code} | {1e-9 * top:.4f} | {1e-9 * middle:.4f} | {1e-9 * bottom:.4f} | "
                         f"{100 * (top / bottom - 1):.1f}% | {overlap} | {1e-6 * local:.0f} | "
                         f"{1e-6 * mean:.0f} | {1e3 * curves[(code, 0.9)][1]:.0f} |")
        lines.append("")
    lines += ["### Tuning curves", "", "| Corner | Code | " + " | ".join(
        f"{vtune:.2f}" for vtune in VTUNE[::4]) + " |", "|---|---|" + "---|" * len(VTUNE[::4])]
    for corner in CORNERS:
        for code in CODES:
            values = " | ".join(f"{1e-9 * curves_by_corner[corner][(code, vtune)][0]:.4f}"
                                for vtune in VTUNE[::4])
            lines.append(f"| {corner} | {code} | {values} |")
    lines += ["", "The full curves (every 50 mV) are in build/model-records/sweeps/CORNER/curves.txt "
              "after a run."]
    return "\n".join(lines)


def main():
    arguments = options()
    if not arguments.table_only:
        command = ["sh", "-c", " && ".join(
            [f"signoff sim signoff/vco.toml model --corner {corner} -j {arguments.j} "
             f"--out build/model-records/{corner}" for corner in CORNERS]
            + [f"signoff sim signoff/vco.toml tuning --corner tt --samples 0 -j {arguments.j} "
               f"--out build/model-records/tuning_tt"])]
        stamped_run(command, OUT)
        for corner in CORNERS:
            if "freq_error_pct" not in figures(corner):
                sys.exit(f"the model bench at {corner} gave no figure, see {spec_folder(corner)}")
        with ThreadPoolExecutor(max_workers=3) as pool:
            curves = dict(zip(CORNERS, pool.map(sweep, CORNERS)))
    else:
        curves = {corner: read_curves(corner) for corner in CORNERS}
    write_table(DOC, BEGIN, END, tables(curves))
    return 0


if __name__ == "__main__":
    sys.exit(main())
