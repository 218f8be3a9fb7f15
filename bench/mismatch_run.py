#!/usr/bin/env python3
"""Runs the mismatch bench on 30 fixed-seed samples at tt and writes every sample into doc/mismatch.md."""

import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure.runs import last_run, options, stamped_run, write_table  # noqa: E402
from mismatch import LOW_CODE, WAKE_CODE  # noqa: E402

CONFIG = "bench/mismatch.toml"
OUT = ROOT / "build" / "mismatch"
DOC = ROOT / "doc" / "mismatch.md"
SAMPLES = 30
BEGIN, END = "<!-- table from bench/mismatch_run.py -->", "<!-- end of table -->"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)\s*$")
COLUMNS = [
    *((f"f_code{code}_vtune{vtune}_ghz", f"code {code} at {vtune} V (GHz)", "{:.4f}")
      for code in (LOW_CODE, LOW_CODE + 1) for vtune in (1.6, 0.2)),
    ("overlap_mhz", "overlap (MHz)", "{:.1f}"),
    ("tank_at_release_mv", "tank at release (mV)", "{:.0f}"),
    ("ready_ns", "READY (ns)", "{:.1f}"),
    ("f_wake_ghz", "final (GHz)", "{:.4f}"),
    ("freq_err_pct", "frequency error (%)", "{:.3f}"),
    ("amp_err_pct", "amplitude error (%)", "{:.2f}"),
    ("die_check_ratio", "die check", "{:.4f}"),
]


def sample_folders():
    """Run folders of the bench, nominal first and then by sample number."""
    folders = [path.parent for path in (OUT / "spec" / "mismatch").glob("*/command.log")]

    def number(path):
        digits = re.findall(r"\d+", path.name)
        return int(digits[-1]) if digits else -1
    return sorted(folders, key=number)


def read(folder):
    values, notes = {}, []
    for line in (folder / "command.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
        elif line.startswith("#") or "error" in line.lower():
            notes.append(line.strip("# ").strip()[:100])
    return values, notes


def status(values, notes):
    problems = []
    if "overlap_mhz" in values and values["overlap_mhz"] < 0:
        problems.append("gap between the bands")
    if values.get("wrong_polarity", 0):
        problems.append("wrong start polarity")
    if values.get("amp_err_pct", 0) > 10:
        problems.append("amplitude error over 10%")
    if "amp_err_pct" not in values:
        problems.append("no result: " + ("; ".join(notes) if notes else "see the run folder"))
    return ", ".join(problems) if problems else "pass"


def table():
    header = "| Sample | " + " | ".join(title for _, title, _ in COLUMNS) + " | Result |"
    lines = [header, "|" + "---|" * (len(COLUMNS) + 2)]
    results = []
    for folder in sample_folders():
        values, notes = read(folder)
        cells = [form.format(values[key]) if key in values else "none"
                 for key, _, form in COLUMNS]
        verdict = status(values, notes)
        results.append((values, verdict))
        lines.append(f"| {folder.name} | " + " | ".join(cells) + f" | {verdict} |")
    return lines, results


def summary(results):
    done = [values for values, _ in results if "amp_err_pct" in values]
    failed = [verdict for _, verdict in results if verdict != "pass"]
    if not done:
        return ["No sample gave a result."]
    overlaps = [values["overlap_mhz"] for values in done]
    errors = [values["amp_err_pct"] for values in done]
    ratios = [values["die_check_ratio"] for values in done if "die_check_ratio" in values]
    finals = [values["f_wake_ghz"] for values in done]
    lines = [
        f"- samples with a result: {len(done)} of {len(results)}; failing: {len(failed)}",
        f"- overlap of codes {LOW_CODE} and {LOW_CODE + 1}: least {min(overlaps):.1f} MHz, mean "
        f"{statistics.mean(overlaps):.1f} MHz",
        f"- start polarity wrong in {sum(int(values.get('wrong_polarity', 0)) for values in done)}"
        " samples",
        f"- amplitude error at READY: worst {max(errors):.2f}%, mean {statistics.mean(errors):.2f}%",
        f"- final frequency at code {WAKE_CODE}: {min(finals):.4f} to {max(finals):.4f} GHz",
    ]
    if len(ratios) > 1:
        lines.append(f"- die check: {statistics.mean(ratios):.4f} with a spread of "
                     f"{statistics.stdev(ratios):.4f} (one sigma)")
    return lines


def main():
    args = options()
    if not args.table_only:
        stamped_run(["signoff", "sim", "-j", args.j, "--out", str(OUT.relative_to(ROOT)),
                     CONFIG, "mismatch", "--corner", "tt", "--samples", str(SAMPLES)], OUT)
    stamp, command = last_run(OUT)
    lines, results = table()
    text = [f"Run: `{command}` from commit {stamp}.", ""] + summary(results) + [""] + lines
    write_table(DOC, BEGIN, END, "\n".join(text))
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
