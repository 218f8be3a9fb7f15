#!/usr/bin/env python3
"""wakeup: the whole macro woken by its co-simulated sequencer, at the code nearest 1.0 GHz."""

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import (CONVERGENCE, WAVE_NAMES, bits, common_sources, cosim_lines,  # noqa: E402
                     finish, header_lines)
from measure.ngspice import run, signoff_paths  # noqa: E402
from measure.waveform import (MeasureError, amplitude, frequency, load_wrdata,  # noqa: E402
                              rising_crossings, settle_errors)
from startpoint import (MID_VTUNE, RELEASE_NS, balanced_point, band_search,  # noqa: E402
                        top_nodeset)

PERIOD_NS = 31.25
# the clock crosses VDD/2 at 0.1 ns + k x 31.25 ns; PD falls near its edge 1 or 2
PHASES = {"after_edge": 0.1 + PERIOD_NS + 0.3, "before_edge": 0.1 + 2 * PERIOD_NS - 0.2}

# The analog blocks never see PD, only the sequencer's outputs, which all come
# from gated clock edges. So the macro runs at one phase, and the logic alone
# gives how much later READY comes at the other.
MACRO_PHASE = "after_edge"
OTHER_PHASE = "before_edge"
# A sequencer that counted other edges at the other phase would be a whole
# period off. Driver delays under other loads are tens of picoseconds.
SCHEDULE_TOLERANCE_NS = 1.0

# The final values come from a second run of the same netlist, at the same code
# and corner, that starts from its balanced operating point with the bias
# settled and every enable high, and pulses the clamp as the tuning bench does.
# The band DAC's filter then sits at VBN from the start. A tail left on its gate
# line at READY would decay over microseconds, so no window late in the wake-up
# run itself can stand for the final value. The reference deck goes without the
# 1 Gohm shunts of CONVERGENCE, which pull the filter some mV below VBN at DC;
# the balanced point lets Newton converge there, as in the tuning bench.
REFERENCE_RELEASE_NS = RELEASE_NS
# The slowest node after the release is VTUNE (the loop filter's 10 kohm
# against its 2 pF and the varactor gates, about 30 ns), so the final window
# starts 135 ns after the release, and the window before it must agree to 0.1%.
SETTLED_AFTER_RELEASE_NS = 135
FINAL_WINDOW_NS = 40
DRIFT_LIMIT_PCT = 0.1
# the wake-up run stops this long after READY, for the cycles that settle_errors reads
AFTER_READY_NS = 15
# where no logic run gives READY, the run lasts until the specification's latest READY
READY_LIMIT_NS = 200
WAKE_STEP_PS = 10
# The search only ranks the codes, which lie about 10% apart.
SEARCH_STEP_PS = 20

# Every corner of the clock and PD sources lies on a multiple of the step,
# hence the 15.43 ns high time. After a breakpoint ngspice steps 0.1, 0.2, 0.4
# and 0.8 of the step and then whole steps, so a quiet circuit never lands on a
# later corner. One that did (high time 15.425 ns) stopped on "timestep too small".
CLOCK_SOURCE = (f"vclock clock_source 0 pulse(0 {{vdd}} 0 200p 200p 15.43n {PERIOD_NS}n)\n"
                "rclock clock_source clk32 1k")

MACRO_NAMES = WAVE_NAMES + ["ready", "clamp", "pd", "bias_en"]
MACRO_NODES = ("v(outp) v(outn) v(xdut.xanalog.tp) v(xdut.xanalog.tn) v(ready) v(xdut.clamp) "
               "v(pd) v(xdut.bias_en)")
LOGIC_NAMES = ["pd", "bias_en", "clamp", "ready"]


def pd_source(corners_ns):
    """PD from the bench through 1 kohm, toggling with 200 ps edges around each given time."""
    points = ["0 {vdd}"]
    level = "{vdd}"
    for corner in corners_ns:
        following = "0" if level == "{vdd}" else "{vdd}"
        points += [f"{corner - 0.1:.2f}n {level}", f"{corner + 0.1:.2f}n {following}"]
        level = following
    return f"vpd pd_source 0 pwl({' '.join(points)})\nrpd pd_source pd 1k"


def transient_control(nodes, stop_ns, wrdata):
    return f""".control
set num_threads=1
save {nodes}
tran {WAKE_STEP_PS}p {stop_ns:.2f}n 0 {WAKE_STEP_PS}p
wrdata {wrdata} {nodes}
.endc
.end"""


def macro_deck(code, pd_fall_ns, stop_ns, wrdata, directory, includes=("spice/vco_top.spice",),
               nodes=MACRO_NODES, shunts=True):
    b0, b1, b2 = bits(code)
    return f"""* wakeup: whole macro from power-down
{header_lines(includes)}
{cosim_lines(directory)}
.param band0={b0} band1={b1} band2={b2} vtune={MID_VTUNE}
{common_sources()}
{CLOCK_SOURCE}
{pd_source([pd_fall_ns])}
xdut vdd 0 iref pd clk32 b0 b1 b2 vtune outp outn ready vco_top
cready ready 0 50f
{CONVERGENCE if shunts else ""}

{transient_control(nodes, stop_ns, wrdata)}
"""


def logic_deck(directory, wrdata):
    """vco_wake alone with vco_top's wire loads, PD falling once at each phase."""
    # each wake-up gets 260 ns, well beyond the 200 ns allowed for READY
    first = PHASES[MACRO_PHASE]
    rise = first + 260
    again = PHASES[OTHER_PHASE] + PERIOD_NS * np.ceil(
        (rise + 2 * PERIOD_NS - PHASES[OTHER_PHASE]) / PERIOD_NS)
    stop = again + 260
    nodes = "v(pd) v(bias_en) v(clamp) v(ready)"
    return f"""* wakeup: sequencer alone, PD falling at both clock phases
{header_lines()}
{cosim_lines(directory)}
vdd vdd 0 {{vdd}}
{CLOCK_SOURCE}
{pd_source([first, rise, again])}
xwake vdd 0 pd clk32 bias_en clamp buf_en ready vco_wake
cbias_en bias_en 0 30f
cclamp clamp 0 20f
cbuf_en buf_en 0 20f
cready ready 0 50f

{transient_control(nodes, stop, wrdata)}
""", (first, again)


def falling_crossings(time, value, level):
    return rising_crossings(time, -value, -level)


def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise MeasureError(f"{what} missing after {1e9 * start:.2f} ns")
    return float(later[0])


@dataclass
class Schedule:
    """Sequencer events of one wake-up, in seconds from PD falling."""
    bias_en: float
    release: float
    ready: float


def schedule_from(wave, pd_fall):
    half = 0.5 * float(np.max(wave["ready"]))
    if half < 0.5:
        raise MeasureError("READY never rose")
    time = wave["time"]
    bias_en = first_after(rising_crossings(time, wave["bias_en"], half), pd_fall, "BIAS_EN")
    release = first_after(falling_crossings(time, wave["clamp"], half), pd_fall, "clamp release")
    ready = first_after(rising_crossings(time, wave["ready"], half), pd_fall, "READY")
    return Schedule(bias_en - pd_fall, release - pd_fall, ready - pd_fall)


def phase_schedules(directory):
    deck, falls_ns = logic_deck(directory, "phases.txt")
    run(deck, directory, "phases", outputs=["phases.txt"])
    wave = load_wrdata(directory / "phases.txt", LOGIC_NAMES)
    half = 0.5 * float(np.max(wave["ready"]))
    falls = falling_crossings(wave["time"], wave["pd"], half)
    if len(falls) != 2:
        raise MeasureError(f"PD fell {len(falls)} times in the logic run, expected 2")
    names = [MACRO_PHASE, OTHER_PHASE]
    for fall, expected in zip(falls, falls_ns):
        if abs(fall - 1e-9 * expected) > 0.2e-9:
            raise MeasureError(f"PD fell at {1e9 * fall:.2f} ns, expected {expected:.2f} ns")
    return {name: schedule_from(wave, fall) for name, fall in zip(names, falls)}


def settled_lines(directory):
    """vco_wake with its sequencer already out of reset, for the reference run.

    The co-simulated sequencer gives zero on every output at the operating
    point, so the reference run replaces it by sources behind the same kit
    drivers: every enable high, and the clamp pulsed as in bench/startpoint.py.
    Sources draw no mismatch, so every device keeps its draw from the wake-up
    deck and both runs are one die.
    """
    schedule = """* sequencer outputs, awake from the operating point
.subckt vco_sequencer_cosim VDD VSS clk rst bias_en clamp buf_en ready
vbias_en bias_en VSS {vdd}
vclamp clamp VSS pwl(0 0 0.2n 0 0.4n {vdd} 2n {vdd} 2.2n 0)
vbuf_en buf_en VSS {vdd}
vready ready VSS {vdd}
.ends vco_sequencer_cosim"""
    text = cosim_lines(directory)
    first = text.index(".subckt vco_sequencer_cosim")
    last = text.index(".ends vco_sequencer_cosim") + len(".ends vco_sequencer_cosim")
    return text[:first] + schedule + text[last:]


def reference_deck(code, wrdata, directory, includes=("spice/vco_top.spice",)):
    b0, b1, b2 = bits(code)
    stop = REFERENCE_RELEASE_NS + SETTLED_AFTER_RELEASE_NS + FINAL_WINDOW_NS + 1
    return f"""* wakeup: whole macro from its settled operating point, the final values
{header_lines(includes)}
{settled_lines(directory)}
.param band0={b0} band1={b1} band2={b2} vtune={MID_VTUNE}
{common_sources()}
{CLOCK_SOURCE}
vpd pd_source 0 0
rpd pd_source pd 1k
xdut vdd 0 iref pd clk32 b0 b1 b2 vtune outp outn ready vco_top
cready ready 0 50f
{top_nodeset(balanced_point(directory, code))}

{transient_control(MACRO_NODES, stop, wrdata)}
"""


@dataclass
class Final:
    """Frequency and amplitude of the reference run's last window, and the
    frequency drift from the window before it."""
    frequency: float
    amplitude: float
    drift_pct: float


def final_values(wave):
    time, positive, negative = wave["time"], wave["outp"], wave["outn"]
    half = 0.5 * float(np.max(wave["bias_en"]))
    releases = falling_crossings(time, wave["clamp"], half)
    if len(releases) != 1 or np.min(wave["bias_en"]) < half:
        raise MeasureError("the reference run must keep BIAS_EN high and release the clamp once")
    end = time[-1]
    window = 1e-9 * FINAL_WINDOW_NS
    if end - 2 * window < releases[0] + 1e-9 * (SETTLED_AFTER_RELEASE_NS - FINAL_WINDOW_NS):
        raise MeasureError(f"the reference run ends {1e9 * (end - releases[0]):.1f} ns after the "
                           f"clamp's release, too early for a final window {SETTLED_AFTER_RELEASE_NS} ns "
                           "after it")
    final_frequency = frequency(time, positive, negative, end - window, end)
    final_amplitude = amplitude(time, positive, negative, end - window, end)
    earlier = frequency(time, positive, negative, end - 2 * window, end - window)
    return Final(final_frequency, final_amplitude, 100.0 * abs(final_frequency / earlier - 1.0))


def reference(directory, code, name="reference", includes=("spice/vco_top.spice",)):
    run(reference_deck(code, f"{name}.txt", directory, includes), directory, name,
        outputs=[f"{name}.txt"])
    return final_values(load_wrdata(Path(directory) / f"{name}.txt", MACRO_NAMES))


def nearest_final(directory):
    """The code nearest 1.0 GHz and its settled-bias final, printed, for the
    long runs outside CI."""
    code = band_search(directory, step_ps=SEARCH_STEP_PS)
    print(f"code = {code}")
    final = reference(directory, code)
    print(f"f_final_ghz = {1e-9 * final.frequency:.5f}")
    print(f"final_amp_mvpp = {1e3 * final.amplitude:.1f}")
    return code, final


@dataclass
class Wake:
    """One wake-up of the macro, judged against the final values of its reference run."""
    schedule: Schedule
    tank_at_release: float
    ready_frequency: float
    final: Final
    frequency_error_pct: float
    amplitude_error_pct: float


def read_wake(path, final):
    """Schedule, start polarity and the errors at READY of one macro run."""
    wave = load_wrdata(path, MACRO_NAMES)
    time = wave["time"]
    half = 0.5 * float(np.max(wave["ready"]))
    if half < 0.5:
        raise MeasureError(f"{path.name}: READY never rose")
    pd_fall = first_after(falling_crossings(time, wave["pd"], half), 0.0, "PD falling")
    schedule = schedule_from(wave, pd_fall)
    release = pd_fall + schedule.release
    ready = pd_fall + schedule.ready

    # the clamp holds X positive, so the tank reads negative until release
    near = (time >= release - 0.2e-9) & (time <= release)
    if not np.any(near):
        raise MeasureError(f"{path.name}: no samples before the clamp's release")
    tank = float(np.mean(wave["tankp"][near] - wave["tankn"][near]))

    frequency_error, amplitude_error = settle_errors(
        time, wave["outp"], wave["outn"], ready, final.frequency, final.amplitude)
    # the same cycles as settle_errors, for the sign of the error
    ready_frequency = frequency(time, wave["outp"], wave["outn"], ready,
                                ready + 5.5 / final.frequency, min_cycles=4)
    return Wake(schedule, tank, ready_frequency, final, frequency_error, amplitude_error)


def wake(directory, code, name, pd_fall_ns, stop_ns=None, includes=("spice/vco_top.spice",)):
    """The wake-up from PD falling at pd_fall_ns, and the reference run of the same die."""
    if stop_ns is None:
        stop_ns = pd_fall_ns + READY_LIMIT_NS + AFTER_READY_NS
    final = reference(directory, code, includes=includes)
    run(macro_deck(code, pd_fall_ns, stop_ns, f"{name}.txt", directory, includes), directory,
        name, outputs=[f"{name}.txt"])
    return read_wake(Path(directory) / f"{name}.txt", final)


def main():
    _, _, directory = signoff_paths()
    code = band_search(directory, step_ps=SEARCH_STEP_PS)
    print(f"code = {code}")

    schedules = phase_schedules(directory)
    stop = PHASES[MACRO_PHASE] + 1e9 * schedules[MACRO_PHASE].ready + AFTER_READY_NS
    macro = wake(directory, code, MACRO_PHASE, PHASES[MACRO_PHASE], stop)
    if macro.tank_at_release >= 0:
        raise MeasureError(f"tank reads {1e3 * macro.tank_at_release:.1f} mV at the clamp's "
                           "release, expected negative: swapped pair")

    # The macro's own schedule must match the logic run's at every phase, so
    # that its errors at READY stand for each phase.
    deviation = 0.0
    for schedule in schedules.values():
        for field in ("release", "ready"):
            logic = getattr(schedule, field) - schedule.bias_en
            own = getattr(macro.schedule, field) - macro.schedule.bias_en
            deviation = max(deviation, abs(logic - own))
    print(f"schedule_deviation_ns = {1e9 * deviation:.3f}")
    if deviation > 1e-9 * SCHEDULE_TOLERANCE_NS:
        raise MeasureError("the macro's sequencer schedule differs from the logic run's")

    delays = {}
    for name, schedule in schedules.items():
        delays[name] = macro.schedule.ready + schedule.ready - schedules[MACRO_PHASE].ready
        print(f"ready_{name}_ns = {1e9 * delays[name]:.2f}")

    print(f"f_ghz = {1e-9 * macro.final.frequency:.4f}")
    print(f"final_amp_mvpp = {1e3 * macro.final.amplitude:.1f}")
    print(f"final_drift_pct = {macro.final.drift_pct:.3f}")
    print(f"f_ready_ghz = {1e-9 * macro.ready_frequency:.4f}")
    print(f"ready_ns = {1e9 * max(delays.values()):.2f}")
    print(f"freq_err_pct = {macro.frequency_error_pct:.3f}")
    print(f"amp_err_pct = {macro.amplitude_error_pct:.2f}")
    print("runs = 11")
    if macro.final.drift_pct > DRIFT_LIMIT_PCT:
        print(f"# reference not settled: its last two {FINAL_WINDOW_NS} ns windows differ by "
              f"more than {DRIFT_LIMIT_PCT}%")
        return 1
    return 0


if __name__ == "__main__":
    finish(main)
