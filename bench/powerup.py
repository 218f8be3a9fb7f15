#!/usr/bin/env python3
"""powerup: VDD and IREF ramped from zero with PD high, PD released after a wait, judged as a wake-up."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import CONVERGENCE, bits, common_sources, cosim_lines, finish, header_lines  # noqa: E402
from measure.ngspice import run, signoff_paths  # noqa: E402
from measure.waveform import MeasureError, load_wrdata, settle_errors  # noqa: E402
from startpoint import MID_VTUNE  # noqa: E402
from wakeup import (AFTER_READY_NS, CLOCK_SOURCE, MACRO_NAMES, MACRO_NODES, READY_LIMIT_NS,  # noqa: E402
                    falling_crossings, first_after, nearest_final, rising_crossings,
                    transient_control)

RAMP_NS = 20
# waits from the end of the ramp to PD falling, shortest first
WAITS_US = (0.5, 1.0, 2.0)
TIMEOUT_S = 3 * 3600


def ramped_sources():
    """The benches' sources with VDD, the reference current and the band pins
    ramped from zero over RAMP_NS; VTUNE comes from its loop filter as ever."""
    text = common_sources()
    ramp = f"pwl(0 0 {RAMP_NS}n {{vdd}})"
    swaps = {
        "vdd vdd 0 {vdd}": f"vdd vdd 0 {ramp}",
        "vref_supply vref_supply 0 {vdd}": f"vref_supply vref_supply 0 {ramp}",
        "iref vref_supply iref 50u": f"iref vref_supply iref pwl(0 0 {RAMP_NS}n 50u)",
        # the DC block of the source's 1 Mohm would start empty and draw 0.8 uA for
        # seconds, so the power-up leaves the 1 Mohm out
        "* 50 uA sunk at DC, and the source's 1 Mohm returns through a DC block\n":
            "* 50 uA, ramped with the supply\n",
        "rref iref iref_return 1meg\n": "",
        "cref_block iref_return 0 1u\n": "",
    }
    for bit in range(3):
        swaps[f"vb{bit} b{bit}_source 0 {{band{bit}*vdd}}"] = (
            f"vb{bit} b{bit}_source 0 pwl(0 0 {RAMP_NS}n {{band{bit}*vdd}})")
    for old, new in swaps.items():
        if old not in text:
            raise MeasureError(f"the common sources have no line '{old}'")
        text = text.replace(old, new)
    return text


def powerup_deck(code, wait_ns, wrdata, directory):
    b0, b1, b2 = bits(code)
    fall = RAMP_NS + wait_ns
    stop = fall + READY_LIMIT_NS + AFTER_READY_NS
    # PD follows VDD up, then falls with a 200 ps edge through the benches' 1 kohm
    pd = (f"vpd pd_source 0 pwl(0 0 {RAMP_NS}n {{vdd}} {fall - 0.1:.2f}n {{vdd}} "
          f"{fall + 0.1:.2f}n 0)\nrpd pd_source pd 1k")
    control = transient_control(MACRO_NODES, stop, wrdata).replace(" 0 10p\n", " 0 10p uic\n")
    if " uic\n" not in control:
        raise MeasureError("the transient line of the wake-up deck has changed")
    return f"""* powerup: VDD and IREF from zero, PD released {wait_ns:.0f} ns after the ramp
{header_lines(("spice/vco_top.spice",))}
{cosim_lines(directory)}
.param band0={b0} band1={b1} band2={b2} vtune={MID_VTUNE}
{ramped_sources()}
{CLOCK_SOURCE}
{pd}
xdut vdd 0 iref pd clk32 b0 b1 b2 vtune outp outn ready vco_top
cready ready 0 50f
{CONVERGENCE}

{control}
"""


def main():
    _, _, directory = signoff_paths()
    code, final = nearest_final(directory)

    for wait_us in WAITS_US:
        name = f"wait_{int(round(1e3 * wait_us))}ns"
        run(powerup_deck(code, 1e3 * wait_us, f"{name}.txt", directory), directory, name,
            outputs=[f"{name}.txt"], timeout=TIMEOUT_S)
        wave = load_wrdata(Path(directory) / f"{name}.txt", MACRO_NAMES)
        time = wave["time"]
        half = 0.5 * float(np.max(wave["ready"]))
        pd_fall = first_after(falling_crossings(time, wave["pd"], half), 1e-9 * RAMP_NS,
                              "PD falling")
        ready = first_after(rising_crossings(time, wave["ready"], half), pd_fall, "READY")
        try:
            frequency_error, amplitude_error = settle_errors(
                time, wave["outp"], wave["outn"], ready, final.frequency, final.amplitude)
        except MeasureError as error:
            # no oscillation at READY is a result of this bench, not a failed run
            print(f"# {name}: {error}")
            frequency_error = amplitude_error = 100.0
        print(f"ready_{name}_ns = {1e9 * (ready - pd_fall):.2f}")
        print(f"freq_err_{name}_pct = {frequency_error:.3f}")
        print(f"amp_err_{name}_pct = {amplitude_error:.2f}")
    print(f"runs = {len(WAITS_US) + 7}")
    return 0


if __name__ == "__main__":
    finish(main)
