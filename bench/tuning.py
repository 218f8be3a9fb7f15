#!/usr/bin/env python3
"""tuning: every band code at VTUNE 0.2 and 1.6 V, started from the clamp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from fixture import cpu_seconds
from measure.bands import summarize
from measure.ngspice import signoff_paths
from measure.waveform import amplitude, frequency, load_wrdata
from startpoint import WAVE_NAMES, transients

# Between 40-55 ns and 60-80 ns the bands agreed to 0.07% in frequency and 0.1% in
# amplitude (tt, extracted core). A 20 ns window still holds six periods at 0.3 GHz.
STOP_NS = 60
WINDOW_NS = (40, 60)
VTUNE_ENDS = (0.2, 1.6)


def main():
    _, _, directory = signoff_paths()
    for code in range(8):
        transients(directory, f"tuning_{code}", code,
                   [(vtune, f"tuning_{code}_{vtune}.txt") for vtune in VTUNE_ENDS], STOP_NS)

    start, stop = (1e-9 * edge for edge in WINDOW_NS)
    spans, amplitudes = {}, []
    for code in range(8):
        ends = []
        for vtune in VTUNE_ENDS:
            wave = load_wrdata(directory / f"tuning_{code}_{vtune}.txt", WAVE_NAMES)
            time = wave["time"]
            ends.append(1e-9 * frequency(time, wave["outp"], wave["outn"], start, stop))
            output = amplitude(time, wave["outp"], wave["outn"], start, stop)
            tank = amplitude(time, wave["tankp"], wave["tankn"], start, stop) / 2
            amplitudes.append(output)
            print(f"f_code{code}_vtune{vtune}_ghz = {ends[-1]:.4f}")
            print(f"amp_code{code}_vtune{vtune}_mvpp = {1e3 * output:.1f}")
            print(f"tank_swing_code{code}_vtune{vtune}_mvpp = {1e3 * tank:.1f}")
        spans[code] = tuple(ends)

    summary = summarize(spans)
    print(f"f_min_ghz = {summary['f_min_ghz']:.4f}")
    print(f"f_max_ghz = {summary['f_max_ghz']:.4f}")
    print(f"overlap_min_mhz = {summary['overlap_min_mhz']:.1f}")
    print(f"amp_min_mvpp = {1e3 * min(amplitudes):.1f}")
    print(f"runs = {8 * len(VTUNE_ENDS)}")
    return 0


if __name__ == "__main__":
    status = main()
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
