#!/usr/bin/env python3
"""wakeup_long: one wake-up followed for microseconds, against the final of the settled-bias start."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import finish  # noqa: E402
from measure.ngspice import run, signoff_paths  # noqa: E402
from measure.waveform import amplitude, frequency, load_wrdata  # noqa: E402
from wakeup import (MACRO_NAMES, MACRO_NODES, MACRO_PHASE, PHASES, macro_deck,  # noqa: E402
                    nearest_final)

# The band DAC joins its filter to the mirror gates 3 to 5 us after BUF_EN and
# seals it 3 to 5 us later, so the run goes past both. It goes without the 1 Gohm shunts of
# CONVERGENCE, which would pull the sealed filter some mV below VBN.
STOP_US = 12.0
TIMEOUT_S = 5 * 3600
WINDOW_NS = 40
# window starts after PD falls, besides the one at READY
LATER_US = (0.5, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11)
LINES = ("xdut.xanalog.vbn", "xdut.xanalog.xdac.mirror_gate")


def main():
    _, _, directory = signoff_paths()
    code, final = nearest_final(directory)

    pd_fall = PHASES[MACRO_PHASE]
    nodes = MACRO_NODES + "".join(f" v({line})" for line in LINES)
    run(macro_deck(code, pd_fall, pd_fall + 1e3 * STOP_US, "long.txt", directory, nodes=nodes,
                   shunts=False), directory, "long", outputs=["long.txt"], timeout=TIMEOUT_S)
    wave = load_wrdata(Path(directory) / "long.txt", MACRO_NAMES + ["vbn", "mirror_gate"])
    time = wave["time"]
    ready = time[np.nonzero(wave["ready"] > 0.5 * np.max(wave["ready"]))[0][0]]
    print(f"ready_ns = {1e9 * (ready - 1e-9 * pd_fall):.2f}")

    starts = [ready] + [1e-9 * pd_fall + 1e-6 * later for later in LATER_US]
    for start in starts:
        stop = start + 1e-9 * WINDOW_NS
        inside = (time >= start) & (time < stop)
        value = frequency(time, wave["outp"], wave["outn"], start, stop)
        swing = amplitude(time, wave["outp"], wave["outn"], start, stop)
        offset = np.mean(wave["mirror_gate"][inside] - wave["vbn"][inside])
        label = f"{1e6 * (start - 1e-9 * pd_fall):.3f}"
        print(f"window_{label}_us: f_ghz = {1e-9 * value:.5f}, "
              f"err_pct = {100 * (value / final.frequency - 1):+.3f}, "
              f"amp_err_pct = {100 * (swing / final.amplitude - 1):+.2f}, "
              f"gate_minus_vbn_mv = {1e3 * offset:+.3f}")
    print("runs = 7")
    return 0


if __name__ == "__main__":
    finish(main)
