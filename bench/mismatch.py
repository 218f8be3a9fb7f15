#!/usr/bin/env python3
"""mismatch: band overlap around 1.0 GHz, start polarity and amplitude error at READY, one die."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from fixture import (WAVE_NAMES, common_sources, cosim_lines, finish, header_lines,  # noqa: E402
                     run_lines)
from startpoint import CLAMP_PULSE, balanced_point, top_nodeset  # noqa: E402
from measure.bands import span  # noqa: E402
from measure.ngspice import run, signoff_paths  # noqa: E402
from measure.waveform import amplitude, frequency, load_wrdata  # noqa: E402
from wakeup import MID_VTUNE, PHASES, wake as wake_run  # noqa: E402

# Codes from the wakeup bench's search at typical without mismatch on the
# extracted core (3 reads 0.926 GHz and 4 reads 1.001 GHz at mid-VTUNE). A
# search in every sample would double its cost, and the final frequency of the
# wake-up shows when a sample's nearest code has moved.
WAKE_CODE = 4
LOW_CODE = 3
END_NS = 80
END_WINDOW_NS = (60, 80)
VTUNE_ENDS = (0.2, 1.6)
TARGET_GHZ = 1.0
INCLUDES = ("spice/vco_top.spice",)

# The macro with the enables cut from the sequencer and driven by the bench.
# ngspice draws mismatch in the order in which the netlist expands, so this
# copy keeps vco_top's instance order exactly. Its analog devices then get the
# same draws as in the wake-up deck, and every figure of a sample is one die.
OPEN_TOP = """
.subckt vco_top_open VDD VSS IREF PD CLK32 B0 B1 B2 VTUNE OUTP OUTN READY BIAS_EN CLAMP BUF_EN
xwake VDD VSS PD CLK32 BIAS_EN_Q CLAMP_Q BUF_EN_Q READY vco_wake
xanalog VDD VSS IREF VTUNE B0 B1 B2 BIAS_EN CLAMP BUF_EN OUTP OUTN vco_analog
cwire_bias_en BIAS_EN VSS 30f
cwire_clamp CLAMP VSS 20f
cwire_buf_en BUF_EN VSS 20f
cwire_bias_en_q BIAS_EN_Q VSS 30f
cwire_clamp_q CLAMP_Q VSS 20f
cwire_buf_en_q BUF_EN_Q VSS 20f
.ends vco_top_open
"""


def open_deck(title, code, runs, stop_ns, directory):
    """vco_top_open with PD high and the enables from the bench, started at the
    code's balanced point and the clamp pulsed as in bench/startpoint.py."""
    nodes = "v(outp) v(outn) v(xdut.xanalog.tp) v(xdut.xanalog.tn)"
    point = balanced_point(directory, code)
    return f"""* {title}
{header_lines(INCLUDES)}
{cosim_lines(directory)}
{OPEN_TOP}
.param band0=0 band1=0 band2=0 vtune={MID_VTUNE}
{common_sources()}
vclock clock_source 0 0
rclock clock_source clk32 1k
vpd pd_source 0 {{vdd}}
rpd pd_source pd 1k
ven en_source 0 {{vdd}}
rbias_en en_source bias_en 1k
rbuf_en en_source buf_en 1k
{CLAMP_PULSE}
xdut vdd 0 iref pd clk32 b0 b1 b2 vtune outp outn ready bias_en clamp buf_en vco_top_open
cready ready 0 50f
{top_nodeset(point, enables="")}
.control
set num_threads=1
save {nodes}
{run_lines([(code, vtune, name) for vtune, name in runs], stop_ns, nodes)}
.endc
.end
"""


def band_ends(directory, codes):
    for code in codes:
        runs = [(vtune, f"end_{code}_{vtune}.txt") for vtune in VTUNE_ENDS]
        if code == WAKE_CODE:
            runs.append((MID_VTUNE, "mid.txt"))
        run(open_deck(f"mismatch: both VTUNE ends of code {code}", code, runs, END_NS, directory),
            directory, f"ends_{code}", outputs=[name for _, name in runs])
    start, stop = (1e-9 * edge for edge in END_WINDOW_NS)
    spans = {}
    for code in codes:
        ends = []
        for vtune in VTUNE_ENDS:
            wave = load_wrdata(directory / f"end_{code}_{vtune}.txt", WAVE_NAMES)
            ends.append(1e-9 * frequency(wave["time"], wave["outp"], wave["outn"], start, stop))
            print(f"f_code{code}_vtune{vtune}_ghz = {ends[-1]:.4f}")
            output = amplitude(wave["time"], wave["outp"], wave["outn"], start, stop)
            print(f"amp_code{code}_vtune{vtune}_mvpp = {1e3 * output:.1f}")
        spans[code] = span(*ends)
    wave = load_wrdata(directory / "mid.txt", WAVE_NAMES)
    middle = 1e-9 * frequency(wave["time"], wave["outp"], wave["outn"], start, stop)
    return spans, middle


def wake(directory, code):
    figures = wake_run(directory, code, "wake", PHASES["after_edge"], includes=INCLUDES)
    tank_mv = 1e3 * figures.tank_at_release
    return {"ready_ns": 1e9 * figures.schedule.ready, "tank_at_release_mv": tank_mv,
            "wrong_polarity": int(tank_mv >= 0), "f_wake_ghz": 1e-9 * figures.final.frequency,
            "final_amp_mvpp": 1e3 * figures.final.amplitude,
            "final_drift_pct": figures.final.drift_pct,
            "freq_err_pct": figures.frequency_error_pct,
            "amp_err_pct": figures.amplitude_error_pct}


def main():
    _, _, directory = signoff_paths()

    low = LOW_CODE
    spans, middle = band_ends(directory, (low, low + 1))
    overlap = 1e3 * (spans[low][1] - spans[low + 1][0])
    covered = spans[low][0] <= TARGET_GHZ <= spans[low + 1][1]
    print(f"low_code = {low}")
    print(f"overlap_mhz = {overlap:.1f}")
    print(f"covers_target = {int(covered)}")

    figures = wake(directory, WAKE_CODE)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    # One die in both decks: the wake-up's final frequency over the open
    # macro's at the same code and VTUNE stays the same from sample to sample.
    print(f"f_open_mid_ghz = {middle:.4f}")
    print(f"die_check_ratio = {figures['f_wake_ghz'] / middle:.5f}")
    print("runs = 6")
    return 0


if __name__ == "__main__":
    finish(main)
