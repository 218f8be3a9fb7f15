#!/usr/bin/env python3
"""Runs the block benches at the crossing corners and writes their table into doc/crossings.md."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.runs import last_run, options, stamped_run, write_table  # noqa: E402

CONFIG = "bench/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
BENCHES = {
    "varactor_cv": "vco_varactor",
    "gm_sweep": "vco_gyrator",
    "buffer_drive": "vco_buffer",
    "clamp_hold": "vco_clamp",
    "bias_op": "vco_bias, vco_band_dac",
    "bias_wake": "vco_bias",
    "dac_sweep": "vco_band_dac",
    "cmloop": "vco_cmfb",
}
CORNERS = ["ss_cold", "ff_hot_low_vdd", "ss_low_rc", "ff_high_rc"]
BEGIN, END = "<!-- table from bench/crossings.py -->", "<!-- end of table -->"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def rows():
    """The rows of signoff/vco.toml and its limits that judge one of the block benches."""
    found = []
    for path in ("signoff/vco.limits.toml", "signoff/vco.toml"):
        with open(ROOT / path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bench, _, figure = spec["figure"].partition(".")
                if bench in BENCHES and not spec.get("samples"):
                    found.append((bench, figure, spec))
    order = list(BENCHES)
    return sorted(found, key=lambda row: order.index(row[0]))


def figures(bench, corner):
    """Every 'name = number' of one run's log, and its first error line."""
    log = OUT / "spec" / bench / corner / "run.log"
    if not log.is_file():
        return {}, "no run folder"
    values, error = {}, None
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                pass
        lowered = line.lower()
        if error is None and ("error" in lowered or "too small" in lowered):
            error = line.strip()[:120]
    return values, error


def fallbacks(bench, corner):
    log = OUT / "spec" / bench / corner / "run.log"
    if not log.is_file():
        return 0
    text = log.read_text(errors="replace").lower()
    return text.count("transient op") + text.count("transient operating point")


def judge(values, spec):
    if not values:
        return None, "no value"
    low, high = spec.get("min"), spec.get("max")
    worst = min(values) if low is not None else max(values)
    ok = (low is None or worst >= low) and (high is None or worst <= high)
    return worst, "pass" if ok else "fail"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if spec.get("min") is not None:
        parts.append(f"at least {spec['min']:g}{unit}")
    if spec.get("max") is not None:
        parts.append(f"at most {spec['max']:g}{unit}")
    return ", ".join(parts)


def table(run_label):
    lines = ["| Block | Bench | Crossing | Row | Figure | Limit | Result | Run |",
             "|---|---|---|---|---|---|---|---|"]
    failures = []
    for bench, figure, spec in rows():
        for corner in CORNERS:
            values, error = figures(bench, corner)
            worst, status = judge(values.get(figure, []), spec)
            shown = "none" if worst is None else f"{worst:.4g}"
            if fallbacks(bench, corner):
                status += ", transient OP fallback"
            lines.append(f"| {BENCHES[bench]} | {bench} | {corner} | {spec['name']} | "
                         f"{figure} = {shown} | {limit_text(spec)} | {status} | {run_label} |")
            if not status.startswith("pass"):
                failures.append(f"- {BENCHES[bench]}, {spec['name']} at {corner}: {shown}"
                                + (f" ({error})" if worst is None and error else ""))
    return lines, failures


def main():
    args = options()
    if not args.table_only:
        stamped_run(["signoff", "sim", "-j", args.j, "--out", str(OUT.relative_to(ROOT)),
                     "--corner", ",".join(CORNERS), CONFIG, *BENCHES], OUT)
    stamp, _ = last_run(OUT)
    lines, failures = table(stamp)
    body = "\n".join(lines)
    body += "\n\nRows that fail or give no value:\n\n" + ("\n".join(failures) if failures
                                                          else "- none")
    write_table(DOC, BEGIN, END, body)
    print("\n".join(lines + [""] + failures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
