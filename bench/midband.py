#!/usr/bin/env python3
"""midband: the code nearest 1.0 GHz at mid-VTUNE, at 1.62, 1.8 and 1.98 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import cpu_seconds  # noqa: E402
from measure.ngspice import signoff_paths  # noqa: E402
from measure.waveform import MeasureError, amplitude, frequency, load_wrdata  # noqa: E402
import startpoint  # noqa: E402
from startpoint import MID_VTUNE, WAVE_NAMES, WAVE_NODES, band_search, transients  # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
IREF = 50e-6


def at_supply(directory, code, supply):
    name = f"supply_{supply}"
    transients(directory, name, code, [(MID_VTUNE, f"{name}.txt")], 80, vdd=str(supply),
               nodes=WAVE_NODES + " i(vdd)")
    wave = load_wrdata(directory / f"{name}.txt", WAVE_NAMES + ["supply_current"])
    time = wave["time"]
    inside = (time >= 60e-9) & (time <= 80e-9)
    if not np.any(inside):
        raise MeasureError(f"{name}: no samples from 60 to 80 ns")
    # ngspice gives the current into the source's positive node, so the supply's own is negative
    current = -np.trapezoid(wave["supply_current"][inside], time[inside]) / (
        time[inside][-1] - time[inside][0])
    power = supply * (current + IREF)
    return (frequency(time, wave["outp"], wave["outn"], 60e-9, 80e-9),
            amplitude(time, wave["tankp"], wave["tankn"], 60e-9, 80e-9),
            power)


def main():
    _, _, directory = signoff_paths()
    code = band_search(directory)
    print(f"code = {code}")
    results = {}
    for supply in SUPPLIES:
        results[supply] = at_supply(directory, code, supply)
        frequency_hz, tank, power = results[supply]
        print(f"f_{supply}v_ghz = {1e-9 * frequency_hz:.4f}")
        print(f"tank_swing_{supply}v_mvpp = {1e3 * tank / 2:.1f}")
        print(f"power_{supply}v_mw = {1e3 * power:.3f}")
    slope = (results[1.98][0] - results[1.62][0]) / (1.98 - 1.62)
    print(f"power_mw = {1e3 * results[1.8][2]:.3f}")
    print(f"pushing_signed_mhz_per_v = {1e-6 * slope:.1f}")
    print(f"pushing_mhz_per_v = {1e-6 * abs(slope):.1f}")
    print(f"runs = {startpoint.runs}")
    return 0


if __name__ == "__main__":
    status = main()
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
