#!/usr/bin/env python3
"""reset: the sequencer's reset test, built and run in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from fixture import ROOT, finish  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

SOURCES = ["rtl/vco_sequencer.sv", "tests/logic/vco_sequencer_cosim.sv", "tests/logic/reset_test.sv"]
FIGURES = ("checks", "wrong_outputs", "unknown_outputs")


def tool(command, directory, what):
    try:
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{what}: {error}") from None
    output = result.stdout + result.stderr
    (directory / f"{what}.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"{what} exited {result.returncode}, see {directory / what}.log")
    return output


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    directory.mkdir(parents=True, exist_ok=True)
    program = directory / "reset_test.vvp"
    program.unlink(missing_ok=True)

    tool(["iverilog", "-g2012", "-s", "reset_test", "-o", str(program)]
         + [str(ROOT / source) for source in SOURCES], directory, "iverilog")
    output = tool(["vvp", "-n", str(program)], directory, "vvp")

    # the test prints its figures just before $finish
    if not re.search(r"\$finish called", output):
        raise MeasureError("the reset test stopped before its end")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the reset test printed {name} {len(found)} times")
        figures[name] = int(found[0])
    for line in output.splitlines():
        if line.startswith(("unknown output", "output ")):
            print(f"# {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if figures["checks"] == 0:
        raise MeasureError("the reset test made no check")
    if figures["wrong_outputs"]:
        raise MeasureError("outputs at the wrong level in reset")
    return 0


if __name__ == "__main__":
    finish(main)
