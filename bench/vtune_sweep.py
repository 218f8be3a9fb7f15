#!/usr/bin/env python3
"""vtune_sweep: one middle band code over eight VTUNE points, started from the clamp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from fixture import cpu_seconds
from measure.ngspice import signoff_paths
from measure.waveform import frequency, load_wrdata
from startpoint import transients

CODE = 3
VTUNE_POINTS = [round(0.2 + 0.2 * step, 1) for step in range(8)]
STOP_NS = 45
# 20 ns holds six periods down to 0.3 GHz
WINDOW_NS = (25, 45)
NODES = "v(outp) v(outn)"


def main():
    _, _, directory = signoff_paths()
    runs = [(vtune, f"vtune_{vtune}.txt") for vtune in VTUNE_POINTS]
    transients(directory, "vtune_sweep", CODE, runs, STOP_NS, nodes=NODES)

    start, stop = (1e-9 * edge for edge in WINDOW_NS)
    frequencies = []
    for vtune in VTUNE_POINTS:
        wave = load_wrdata(directory / f"vtune_{vtune}.txt", ["outp", "outn"])
        frequencies.append(frequency(wave["time"], wave["outp"], wave["outn"], start, stop))
        print(f"f_vtune{vtune}_ghz = {1e-9 * frequencies[-1]:.5f}")

    # tuning gain as -df/dVTUNE, so that the intended sign reads positive
    gains = []
    for index in range(1, len(VTUNE_POINTS)):
        step = VTUNE_POINTS[index] - VTUNE_POINTS[index - 1]
        gains.append(-(frequencies[index] - frequencies[index - 1]) / step)
    print(f"wrong_sign_steps = {sum(1 for gain in gains if gain <= 0)}")
    print(f"gain_min_mhz_per_v = {1e-6 * min(gains):.1f}")
    print(f"gain_max_mhz_per_v = {1e-6 * max(gains):.1f}")
    print(f"runs = {len(runs)}")
    return 0


if __name__ == "__main__":
    status = main()
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
