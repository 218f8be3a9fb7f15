#!/usr/bin/env python3
"""wakeup: the whole macro woken by its co-simulated sequencer, at the code nearest 1.0 GHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import (CONVERGENCE, ROOT, WAVE_NAMES, analog_deck, bits, common_sources,  # noqa: E402
                     cpu_seconds, header_lines)
from measure.bands import nearest  # noqa: E402
from measure.ngspice import run, signoff_paths  # noqa: E402
from measure.waveform import (MeasureError, amplitude, check_polarity, frequency,  # noqa: E402
                              load_wrdata, rising_crossings, settle_errors)

MID_VTUNE = 0.9
PERIOD_NS = 31.25
# the clock crosses VDD/2 at 0.1 ns + k x 31.25 ns; PD falls at its edge 1
PHASES = {"after_edge": 0.1 + PERIOD_NS + 0.3, "before_edge": 0.1 + 2 * PERIOD_NS - 0.2}
STOP_AFTER_PD_NS = 300
# Final values come from the last 40 ns of the same run, 95 ns or more after
# the clamp's release, and the window before it must agree to 0.1%.
FINAL_WINDOW_NS = 40
DRIFT_LIMIT_PCT = 0.1
# With 10 ps the co-simulated run stopped on "timestep too small" at a clock edge
# (tt, extracted core).
WAKE_STEP_PS = 5


def search(directory):
    runs = [(code, MID_VTUNE, f"search_{code}.txt") for code in range(8)]
    deck = analog_deck("wakeup: band search at mid-VTUNE", runs, 30, 1)
    run(deck, directory, "search", outputs=[name for _, _, name in runs])
    found = {}
    for code, _, name in runs:
        wave = load_wrdata(directory / name, WAVE_NAMES)
        try:
            found[code] = 1e-9 * frequency(wave["time"], wave["outp"], wave["outn"], 15e-9, 30e-9)
        except MeasureError as error:
            # a code that does not oscillate within 30 ns cannot be nearest
            print(f"# code {code}: {error}")
    return nearest(found)


def macro_deck(code, pd_fall_ns, wrdata, directory):
    # ngspice lowercases the deck, d_cosim's file name too, so the compiled
    # sequencer is linked into the run folder under a lowercase name
    link = Path(directory) / "vco_sequencer.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "logic" / "vco_sequencer.vvp")
    cosim = (ROOT / "spice" / "vco_wake_cosim.spice").read_text().replace(
        "$ROOT/build/logic/vco_sequencer.vvp", link.name)
    if "$ROOT" in cosim:
        raise MeasureError("vco_wake_cosim.spice names another file under $ROOT")
    b0, b1, b2 = bits(code)
    stop = pd_fall_ns + STOP_AFTER_PD_NS
    nodes = "v(outp) v(outn) v(xdut.xanalog.tp) v(xdut.xanalog.tn) v(ready) v(xdut.clamp) v(pd)"
    return f"""* wakeup: whole macro from power-down
{header_lines(["spice/vco_top.spice"])}
{cosim}
.param band0={b0} band1={b1} band2={b2} vtune={MID_VTUNE}
{common_sources()}
vclock clock_source 0 pulse(0 {{vdd}} 0 200p 200p 15.425n {PERIOD_NS}n)
rclock clock_source clk32 1k
vpd pd_source 0 pwl(0 {{vdd}} {pd_fall_ns - 0.1}n {{vdd}} {pd_fall_ns + 0.1}n 0)
rpd pd_source pd 1k
xdut vdd 0 iref pd clk32 b0 b1 b2 vtune outp outn ready vco_top
cready ready 0 50f
{CONVERGENCE}

.control
set num_threads=1
save {nodes}
tran {WAKE_STEP_PS}p {stop}n 0 {WAKE_STEP_PS}p
wrdata {wrdata} {nodes}
.endc
.end
"""


def wake(directory, code, name, pd_fall_ns):
    run(macro_deck(code, pd_fall_ns, f"{name}.txt", directory), directory, name,
        outputs=[f"{name}.txt"])
    wave = load_wrdata(directory / f"{name}.txt", WAVE_NAMES + ["ready", "clamp", "pd"])
    time = wave["time"]
    half = 0.5 * float(np.max(wave["ready"]))
    if half < 0.5:
        raise MeasureError(f"{name}: READY never rose")
    pd_fall = time[np.argmax(wave["pd"] < half)]
    ready = rising_crossings(time, wave["ready"], half)
    release = rising_crossings(time, -wave["clamp"], -half)
    release = release[release > pd_fall]
    ready = ready[ready > pd_fall]
    if len(ready) == 0 or len(release) == 0:
        raise MeasureError(f"{name}: READY or the clamp release is missing")
    # the clamp holds X positive, so the tank reads negative until release
    check_polarity(time, wave["tankp"], wave["tankn"], release[0], -1)
    return wave, ready[0], ready[0] - pd_fall


def final_values(wave):
    """Frequency and amplitude of the last window, and the frequency drift from the one before."""
    time, positive, negative = wave["time"], wave["outp"], wave["outn"]
    end = time[-1]
    window = 1e-9 * FINAL_WINDOW_NS
    final_frequency = frequency(time, positive, negative, end - window, end)
    final_amplitude = amplitude(time, positive, negative, end - window, end)
    earlier = frequency(time, positive, negative, end - 2 * window, end - window)
    drift = 100.0 * abs(final_frequency / earlier - 1.0)
    return final_frequency, final_amplitude, drift


def main():
    _, _, directory = signoff_paths()
    code = search(directory)
    print(f"code = {code}")

    worst = None
    errors = []
    unsettled = []
    for name, pd_fall_ns in PHASES.items():
        wave, ready_time, delay = wake(directory, code, name, pd_fall_ns)
        final_frequency, final_amplitude, drift = final_values(wave)
        frequency_error, amplitude_error = settle_errors(
            wave["time"], wave["outp"], wave["outn"], ready_time, final_frequency,
            final_amplitude)
        errors.append((frequency_error, amplitude_error))
        print(f"ready_{name}_ns = {1e9 * delay:.2f}")
        print(f"f_{name}_ghz = {1e-9 * final_frequency:.4f}")
        print(f"final_amp_{name}_mvpp = {1e3 * final_amplitude:.1f}")
        print(f"final_drift_{name}_pct = {drift:.3f}")
        print(f"freq_err_{name}_pct = {frequency_error:.3f}")
        print(f"amp_err_{name}_pct = {amplitude_error:.2f}")
        if drift > DRIFT_LIMIT_PCT:
            unsettled.append(name)
        if worst is None or delay > worst[0]:
            worst = (delay, final_frequency, final_amplitude)

    print(f"f_ghz = {1e-9 * worst[1]:.4f}")
    print(f"final_amp_mvpp = {1e3 * worst[2]:.1f}")
    print(f"ready_ns = {1e9 * worst[0]:.2f}")
    print(f"freq_err_pct = {max(error[0] for error in errors):.3f}")
    print(f"amp_err_pct = {max(error[1] for error in errors):.2f}")
    print(f"runs = {8 + len(PHASES)}")
    if unsettled:
        print(f"# not settled at the end of {', '.join(unsettled)}: the last two "
              f"{FINAL_WINDOW_NS} ns windows differ by more than {DRIFT_LIMIT_PCT}%")
        return 1
    return 0


if __name__ == "__main__":
    status = main()
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
