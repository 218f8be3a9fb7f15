#!/usr/bin/env python3
"""sequencer: vco_wake co-simulated with the Verilog-A model of the macro as its load, self-checking."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import ROOT, bits, common_sources, cosim_lines, cpu_seconds, header_lines  # noqa: E402
from measure.ngspice import SimulationError, run, signoff_paths  # noqa: E402
from measure.waveform import MeasureError, load_wrdata  # noqa: E402
from startpoint import MID_VTUNE  # noqa: E402

OSDI = ROOT / "build" / "model" / "vco_macro.osdi"
CODE = 4

PERIOD = 31.25
# CLK32 crosses VDD/2 at 0.1 ns + k x 31.25 ns; every source corner sits on the
# 10 ps grid of the time step (see the note on the wake-up clock corner)
CLOCK_OFFSET = 0.1
CLOCK_SOURCE = ("vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.43n 31.25n)\n"
                "rclock clock_source clk32 1k")
STEP_PS = 10
MAX_STEP_PS = 50

OUTPUTS = ("bias_en", "clamp", "buf_en", "ready")
NAMES = ["pd", "clk32", *OUTPUTS, "freq", "amp"]
NODES = "v(pd) v(clk32) v(bias_en) v(clamp) v(buf_en) v(ready) v(freq) v(amp)"

# limits of the specification and of the model's settling at READY
READY_LIMIT_NS = 200.0
FREQUENCY_LIMIT_PCT = 1.0
AMPLITUDE_LIMIT_PCT = 10.0
DRIFT_LIMIT_PCT = 0.1
FINAL_WINDOW_NS = 40.0
# left of the final values once powered down for 50 ns or more
POWER_DOWN_SHARE = 0.01

# An output follows its gated CLK32 edge through the gate, the co-simulation's
# 400 ps and its driver, and follows PD rising through the reset delay as well.
CLOCK_LATENCY_NS = (0.2, 2.5)
RESET_LATENCY_NS = (0.5, 4.0)
# rst is released about 1 ns after PD falls (0.7 to 1.6 ns over the corners)
RELEASE_NS = 1.0
# PD held high this long or longer always resets; a shorter pulse may be
# swallowed by the reset delay, and then nothing may change
SURE_RESET_NS = 3.0
# no PD edge this close to a rising CLK32 edge, where the latch or the release
# would decide by picoseconds; the two phases just around the edge are the
# exceptions, and there the edge is not counted either way
CLEARANCE_NS = 2.0
# narrowest output pulse that the sequencer can make on its own
SHORTEST_NS = 1.0

# PD falls this long after a rising CLK32 edge
PHASES_NS = [-0.2, 0.3] + [2.0 + 3.85 * index for index in range(8)]
# PD raised at each step, from the rising edge before PD fell: in the
# synchroniser, BIAS_EN high, clamp released, BUF_EN high, READY high
RAISES_NS = [46.0, 77.0, 140.0, 171.0, 202.0]
PULSES_NS = [0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 31.25, 62.5]
# pulse starts after the BUF_EN edge: CLK32 high, and low
PULSE_HIGH_NS = 3.0
PULSE_LOW_NS = 19.0
BUF_EN_EDGE = 5

AWAKE_NS = 235.0
POWER_DOWN_NS = 70.0
LONG_AWAKE_NS = 560.0


def clock_edge(time):
    """First rising CLK32 crossing at or after time (ns)."""
    index = np.ceil((time - CLOCK_OFFSET) / PERIOD)
    return CLOCK_OFFSET + PERIOD * index


def grid(time):
    return round(time, 2)


@dataclass
class Plan:
    """PD's edges (ns, crossing times), in order, starting high."""
    edges: list = field(default_factory=list)
    episodes: list = field(default_factory=list)
    long_wake: tuple = None
    time: float = 40.0

    def toggle(self, time):
        time = grid(time)
        if self.edges and time < self.edges[-1] + 0.199:
            raise ValueError(f"PD edge at {time} ns too close to the last one")
        self.edges.append(time)
        self.time = time

    def power_down(self, after):
        """PD rises 10 ns after the first rising CLK32 edge that many ns on."""
        self.toggle(clock_edge(self.time + after) + 10.0)

    def release(self, offset):
        """PD falls offset ns after a rising CLK32 edge, after the power-down time."""
        edge = clock_edge(self.time + POWER_DOWN_NS - offset)
        self.toggle(edge + offset)
        self.episodes.append(self.time)
        return edge


def wake_plan():
    plan = Plan()
    plan.release(PHASES_NS[2])
    start = plan.time
    plan.power_down(LONG_AWAKE_NS)
    plan.long_wake = (start, plan.time)
    for index, offset in enumerate(PHASES_NS):
        plan.release(offset)
        plan.power_down(AWAKE_NS)
        if index < len(RAISES_NS):
            edge = plan.release(10.0)
            plan.toggle(edge + RAISES_NS[index])
    return plan


def pulse_plan():
    plan = Plan()
    for width in PULSES_NS:
        for start in (PULSE_HIGH_NS, PULSE_LOW_NS):
            edge = plan.release(10.0)
            pulse = edge + BUF_EN_EDGE * PERIOD + start
            plan.toggle(pulse)
            plan.toggle(pulse + width)
            if start == PULSE_HIGH_NS:
                # once more with the macro awake
                pulse = clock_edge(plan.time + AWAKE_NS) + PULSE_HIGH_NS
                plan.toggle(pulse)
                plan.toggle(pulse + width)
            plan.power_down(AWAKE_NS)
    return plan


def check_clearance(plan):
    """Every PD edge keeps away from rising CLK32 edges, but for the two phases around one."""
    for index, time in enumerate(plan.edges):
        edge = clock_edge(time - PERIOD / 2)
        nearest = min(abs(time - edge), abs(time - edge - PERIOD))
        allowed = index % 2 == 0 and any(abs(nearest - abs(offset)) < 0.01 for offset in PHASES_NS[:2])
        if nearest < CLEARANCE_NS and not allowed:
            raise ValueError(f"PD edge at {time} ns is {nearest:.2f} ns from CLK32")


def pd_source(plan):
    """PD through 1 kohm with 200 ps edges; the shortest pulse is a triangle."""
    points = [(0.0, "{vdd}")]
    level = "{vdd}"
    for time in plan.edges:
        following = "0" if level == "{vdd}" else "{vdd}"
        if abs(points[-1][0] - (time - 0.1)) > 0.005:
            points.append((time - 0.1, level))
        points.append((time + 0.1, following))
        level = following
    text = [f"{time:.2f}n {value}" for time, value in points]
    lines = ["vpd pd_source 0 pwl("]
    for start in range(0, len(text), 8):
        lines.append("+ " + " ".join(text[start:start + 8]))
    lines[-1] += ")"
    return "\n".join(lines) + "\nrpd pd_source pd 1k"


def deck(plan, directory, wrdata):
    b0, b1, b2 = bits(CODE)
    stop = plan.time + POWER_DOWN_NS
    return f"""* sequencer: vco_wake with the macro model as its load
{header_lines()}
{cosim_lines(directory)}
.param band0={b0} band1={b1} band2={b2} vtune={MID_VTUNE}
{common_sources(reference=False)}
{CLOCK_SOURCE}
{pd_source(plan)}
xwake vdd 0 pd clk32 bias_en clamp buf_en ready vco_wake

* wire loads as in vco_top, and READY's load
cwire_bias_en bias_en 0 30f
cwire_clamp clamp 0 20f
cwire_buf_en buf_en 0 20f
cwire_outp outp 0 20f
cwire_outn outn 0 20f
cready ready 0 50f

nmacro vdd 0 vtune b0 b1 b2 bias_en clamp buf_en outp outn freq amp macro_model
.model macro_model vco_macro

.control
pre_osdi vco_macro.osdi
set num_threads=1
save {NODES}
tran {STEP_PS}p {stop:.2f}n 0 {MAX_STEP_PS}p
wrdata {wrdata} {NODES}
.endc
.end
"""


def crossings(time, value, level):
    """Times and directions (+1 rising, -1 falling) where value crosses level."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def levels_after(count):
    """Output levels after count edges, 1 for high; count 0 is power-down."""
    return {"bias_en": int(count >= 2), "clamp": int(count < 4), "buf_en": int(count >= 5),
            "ready": int(count >= 6)}


def reference(plan, window, resets):
    """Expected output transitions (output, direction, time, cause) in one episode.

    The sequencer counts gated edges after rst's release: BIAS_EN at the second,
    the clamp released at the fourth, BUF_EN at the fifth and READY at the sixth.
    resets says for each short pulse in the window whether it reset the sequencer.
    """
    start, stop = window
    edges = [time for time in plan.edges if start <= time < stop]
    events = sorted([(time, "pd") for time in edges[1:]]
                    + [(time, "clock") for time in np.arange(clock_edge(start), stop, PERIOD)])
    choices = iter(resets)
    count, high, held, release = 0, False, False, start + RELEASE_NS
    levels = levels_after(0)
    expected = []
    for time, kind in events:
        cause = "clock"
        if kind == "pd":
            high = not high
            if not high:
                if held:
                    release, held = time + RELEASE_NS, False
                continue
            following = [edge for edge in edges if edge > time]
            width = (following[0] if following else stop) - time
            if width >= SURE_RESET_NS or next(choices):
                count, held, cause = 0, True, "reset"
        elif high or held or time <= release:
            continue
        else:
            count = min(count + 1, 6)
        new = levels_after(count)
        for output in OUTPUTS:
            if new[output] != levels[output]:
                expected.append((output, 1 if new[output] else -1, time, cause))
        levels = new
    return expected


def short_pulses(plan, window):
    """Widths of the PD pulses in the window that may or may not reset."""
    start, stop = window
    edges = [time for time in plan.edges if start <= time < stop]
    return [fall - rise for rise, fall in zip(edges[1::2], edges[2::2]) if fall - rise < SURE_RESET_NS]


@dataclass
class Tally:
    checks: int = 0
    failures: int = 0
    messages: list = field(default_factory=list)

    def check(self, passed, message):
        self.checks += 1
        if not passed:
            self.failures += 1
            self.messages.append(message)
        return passed


def measured_transitions(wave, half, window):
    start, stop = window
    found = {}
    for output in OUTPUTS:
        times, directions = crossings(wave["time"], wave[output], half)
        inside = (times >= start) & (times < stop)
        found[output] = list(zip(directions[inside], times[inside]))
    return found


def match(expected, found):
    """Whether the measured transitions are exactly the expected ones, each in its latency window."""
    for output in OUTPUTS:
        wanted = [(direction, time, kind) for name, direction, time, kind in expected if name == output]
        seen = found[output]
        if len(wanted) != len(seen):
            return False, f"{output}: {len(seen)} transitions, expected {len(wanted)}"
        for (direction, time, kind), (seen_direction, seen_time) in zip(wanted, seen):
            low, high = CLOCK_LATENCY_NS if kind == "clock" else RESET_LATENCY_NS
            if direction != seen_direction or not time + low <= seen_time <= time + high:
                return False, (f"{output}: {'rise' if seen_direction > 0 else 'fall'} at "
                               f"{seen_time:.2f} ns, expected a {'rise' if direction > 0 else 'fall'} "
                               f"{low} to {high} ns after {time:.2f} ns ({kind})")
    return True, ""


def value_at(wave, name, time):
    return float(np.interp(time, wave["time"], wave[name]))


def check_episodes(plan, wave, tally, finals, name):
    """Schedule, runts, reset or none, READY's time and the model at READY, episode by episode."""
    time_ns = 1e9 * wave["time"]
    wave = dict(wave, time=time_ns)
    vdd = float(np.max(wave["clk32"]))
    half = 0.5 * vdd
    final_frequency, final_amplitude = finals
    worst = {"ready_ns": 0.0, "freq_err_pct": 0.0, "amp_err_pct": 0.0}
    outcomes = {"reset": [], "none": []}
    windows = list(zip(plan.episodes, plan.episodes[1:] + [plan.time + POWER_DOWN_NS]))
    for window in windows:
        start, stop = window
        where = f"{name}, episode from {start:.2f} ns"

        # no runt: every swing crosses 20%, 50% and 80% of the supply alike
        for output in OUTPUTS:
            inside = (time_ns >= start) & (time_ns < stop)
            counts = {len(crossings(time_ns[inside], wave[output][inside], share * vdd)[0])
                      for share in (0.2, 0.5, 0.8)}
            tally.check(len(counts) == 1, f"{where}: {output} has a partial swing")
            times, _ = crossings(time_ns[inside], wave[output][inside], half)
            narrow = np.diff(times) < SHORTEST_NS
            tally.check(not np.any(narrow), f"{where}: {output} pulse under {SHORTEST_NS} ns")

        # order and cycle of the outputs, the reset on PD, and reset or none for short pulses
        found = measured_transitions(wave, half, window)
        results = []
        widths = short_pulses(plan, window)
        for resets in product((True, False), repeat=len(widths)):
            passed, why = match(reference(plan, window, resets), found)
            results.append((passed, resets, why))
        good = [resets for passed, resets, _ in results if passed]
        reasons = "; ".join(f"{'/'.join('reset' if choice else 'none' for choice in resets) or 'as planned'}"
                            f": {why}" for _, resets, why in results)
        if tally.check(bool(good), f"{where}: {reasons}"):
            for width, choice in zip(widths, good[0]):
                outcomes["reset" if choice else "none"].append(width)

        # READY within its limit of the last PD fall, with the model settled
        edges = [time for time in plan.edges if start <= time < stop]
        for direction, time in found["ready"]:
            if direction < 0:
                continue
            falls = [edge for index, edge in enumerate(plan.edges) if index % 2 == 0 and edge < time]
            delay = time - falls[-1]
            worst["ready_ns"] = max(worst["ready_ns"], delay)
            tally.check(delay <= READY_LIMIT_NS, f"{where}: READY {delay:.2f} ns after PD fell")
            frequency_error = 100 * abs(value_at(wave, "freq", time) / final_frequency - 1)
            amplitude_error = 100 * abs(value_at(wave, "amp", time) / final_amplitude - 1)
            worst["freq_err_pct"] = max(worst["freq_err_pct"], frequency_error)
            worst["amp_err_pct"] = max(worst["amp_err_pct"], amplitude_error)
            tally.check(frequency_error <= FREQUENCY_LIMIT_PCT,
                        f"{where}: frequency {frequency_error:.3f}% from final at READY")
            tally.check(amplitude_error <= AMPLITUDE_LIMIT_PCT,
                        f"{where}: amplitude {amplitude_error:.2f}% from final at READY")

        # no oscillation left after 50 ns or more of power-down
        rise = edges[-1] if len(edges) % 2 == 0 else None
        if rise is not None and stop - rise >= 50:
            frequency = value_at(wave, "freq", stop - 1)
            amplitude = value_at(wave, "amp", stop - 1)
            tally.check(frequency <= POWER_DOWN_SHARE * final_frequency
                        and amplitude <= POWER_DOWN_SHARE * final_amplitude,
                        f"{where}: model still at {frequency:.4f} GHz, {amplitude:.4f} Vpp in power-down")
    return worst, outcomes


def final_values(plan, wave, tally):
    """The model's frequency and amplitude at the end of the long wake-up, and their drift."""
    time_ns = 1e9 * wave["time"]
    _, end = plan.long_wake
    values = {}
    for name in ("freq", "amp"):
        last = (time_ns >= end - FINAL_WINDOW_NS) & (time_ns < end)
        before = (time_ns >= end - 2 * FINAL_WINDOW_NS) & (time_ns < end - FINAL_WINDOW_NS)
        if not np.any(last) or not np.any(before):
            raise MeasureError("no samples in the final windows of the long wake-up")
        final, earlier = float(np.mean(wave[name][last])), float(np.mean(wave[name][before]))
        if final <= 0:
            raise MeasureError(f"the model's {name} is {final:.4g} at the end of the long wake-up")
        drift = 100 * abs(final / earlier - 1)
        tally.check(drift <= DRIFT_LIMIT_PCT, f"{name} drifts {drift:.3f}% between the final windows")
        values[name] = final
    return values["freq"], values["amp"]


def simulate(text, directory, name):
    wrdata = f"{name}.txt"
    run(text, directory, name, outputs=[wrdata])
    return load_wrdata(Path(directory) / wrdata, NAMES)


def main():
    _, _, directory = signoff_paths()
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: run make model")
    link = Path(directory) / "vco_macro.osdi"
    if not link.exists():
        link.symlink_to(OSDI)

    plans = {"wake": wake_plan(), "pulses": pulse_plan()}
    decks = {}
    for name, plan in plans.items():
        check_clearance(plan)
        decks[name] = deck(plan, directory, f"{name}.txt")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(simulate, text, directory, name) for name, text in decks.items()}
        waves = {name: job.result() for name, job in jobs.items()}

    tally = Tally()
    finals = final_values(plans["wake"], waves["wake"], tally)
    worst = {"ready_ns": 0.0, "freq_err_pct": 0.0, "amp_err_pct": 0.0}
    outcomes = {"reset": [], "none": []}
    for name, plan in plans.items():
        figures, counts = check_episodes(plan, waves[name], tally, finals, name)
        for key, value in figures.items():
            worst[key] = max(worst[key], value)
        for key, value in counts.items():
            outcomes[key] += value

    for message in tally.messages:
        print(f"# FAIL {message}")
    print(f"code = {CODE}")
    print(f"final_freq_ghz = {finals[0]:.4f}")
    print(f"final_amp_vpp = {finals[1]:.4f}")
    print(f"ready_worst_ns = {worst['ready_ns']:.2f}")
    print(f"freq_err_worst_pct = {worst['freq_err_pct']:.3f}")
    print(f"amp_err_worst_pct = {worst['amp_err_pct']:.2f}")
    # pulses under 3 ns: the reset delay passes or swallows them whole
    print(f"short_pulses_reset = {len(outcomes['reset'])}")
    print(f"short_pulses_none = {len(outcomes['none'])}")
    if outcomes["reset"]:
        print(f"shortest_reset_pulse_ns = {min(outcomes['reset']):.2f}")
    if outcomes["none"]:
        print(f"longest_ignored_pulse_ns = {max(outcomes['none']):.2f}")
    print(f"checks = {tally.checks}")
    print(f"failures = {tally.failures}")
    print(f"runs = {len(plans)}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (MeasureError, SimulationError, ValueError) as error:
        print(f"# {error}")
        status = 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
