#!/usr/bin/env python3
"""phasenoise: Leeson estimate at 1 MHz offset from AC, .noise and transient runs.

ngspice has no periodic noise analysis, so every figure here is an estimate.
The terms are printed one by one.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import awake_nodeset, bits, common_sources, cpu_seconds, header_lines  # noqa: E402
from measure.bands import nearest  # noqa: E402
from measure.leeson import fm_term, noise_factor, phase_noise  # noqa: E402
from measure.ngspice import SimulationError, run, signoff_paths  # noqa: E402
from measure.waveform import MeasureError, amplitude, frequency, load_wrdata  # noqa: E402
from wakeup import MID_VTUNE  # noqa: E402

OFFSET = 1e6
VTUNE_STEP = 0.05
TAILS = (1, 2, 3)
TAIL_STEP = 0.02
BLOCKS = ("xdac", "xbias", "xcore", "xclamp", "xbufferp", "xbuffern")
WAVES = ["outp", "outn", "tankp", "tankn"]

# The balanced point is symmetric to well under this, and the undamped decks
# must land on it to within the same.
BALANCE_LIMIT = 1e-3

# the varactor's source and drain node as the extracted netlist names it
VARACTOR_NODE = "xcore.xvaractor_gp"

runs = 0


def simulate(deck_text, directory, name, outputs=()):
    """run() that also refuses ngspice's transient operating point.

    In a trial the fallback left the tank 0.5 mV away from the point that Newton
    finds, and in the active deck it made the bench overrun CI's time limit.
    """
    global runs
    log = run(deck_text, directory, name, outputs=outputs)
    runs += 1
    if "transient op started" in log.lower():
        raise SimulationError(f"{name}: the operating point fell back to a transient, "
                              f"see {Path(directory) / name}.log")
    return log


def deck(title, code, vtune, circuit, control, nodeset=""):
    b0, b1, b2 = bits(code)
    return f"""* phasenoise: {title}
{header_lines()}
.param band0={b0} band1={b1} band2={b2} vtune={vtune}
{common_sources()}
ven en_source 0 {{vdd}}
rbias_en en_source bias_en 1k
rbuf_en en_source buf_en 1k
{circuit}
{nodeset}
.control
set num_threads=1
{control}
.endc
.end
"""


def analog(tail_steps=(0, 0, 0), frequency_gains=None, negm_tail="tail3", bias=True):
    """vco_analog built here from its cells, so that a bench can open the core.

    Each DAC tail reaches the core through a 0 V source (vsense1 to vsense3),
    and a DC source beside it (istep1 to istep3) adds current to that tail.
    With frequency_gains (Hz per A), node fm carries the three tail currents
    weighted by their df/dI, so .noise on it adds the tails' noise with its
    correlation. Without bias, VBN, VBNC and VBP are left for the caller.
    """
    lines = []
    if bias:
        lines.append("xbias vdd 0 iref bias_en vbn vbnc vbp vco_bias")
    lines.append("xdac vdd 0 vbn vbnc bias_en clamp b0 b1 b2 tail1_dac tail2_dac tail3_dac "
                 "vco_band_dac")
    for tail, step in zip(TAILS, tail_steps):
        lines += [f"vsense{tail} tail{tail} tail{tail}_dac 0",
                  f"istep{tail} tail{tail} 0 dc {step:.6e}",
                  f"hsense{tail} sense{tail} 0 vsense{tail} 1"]
    if frequency_gains:
        lines += [f"hfm1 fm fm_12 vsense1 {frequency_gains[0]:.6e}",
                  f"hfm2 fm_12 fm_23 vsense2 {frequency_gains[1]:.6e}",
                  f"hfm3 fm_23 0 vsense3 {frequency_gains[2]:.6e}"]
    lines += [
        f"xcore vdd 0 tp tn xp xn vtune tail1 tail2 {negm_tail} vbn vbnc vbp bias_en "
        "pgt pgt pgx pgx vco_core",
        "xclamp vdd 0 xp xn clamp vbn vbnc vbp vco_clamp",
        "xbufferp vdd 0 tp outp buf_en vbn vbnc vco_buffer",
        "xbuffern vdd 0 tn outn buf_en vbn vbnc vco_buffer",
        "cwire_vbn vbn 0 40f",
        "cwire_vbnc vbnc 0 40f",
        "cwire_vbp vbp 0 40f",
    ]
    return "\n".join(lines)


def read_value(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"{name} was not printed")
    return float(match.group(1))


def node_voltages(path):
    """Node voltages from 'print all' after an op, without branch currents and
    the devices' internal nodes."""
    voltages = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if match and "#" not in match.group(1):
            voltages[match.group(1).lower()] = float(match.group(2))
    if not voltages:
        raise SimulationError(f"{path} holds no node voltage")
    return voltages


def nodeset_lines(voltages, leave_out=()):
    entries = [f"+ v({node})={value:.9g}" for node, value in sorted(voltages.items())
               if node not in leave_out and not node.endswith("_source")]
    return ".nodeset\n" + "\n".join(entries)


# Operating point
#
# The undamped tank has a balanced point (TP = TN, XP = XN) and two latched
# ones, and from a cold start Newton, gmin and source stepping all failed on it
# under the kit's HSPICE compatibility mode. We reach the balanced point in
# three steps that each converge on their own, with no voltage of today's core
# written in:
#   1. bias cell and band DAC alone, the DAC tails held at VDD/2;
#   2. DAC, core, clamp and buffers, with VBN, VBNC and VBP forced to the
#      levels from step 1 and 100 ohm between TP and TN;
#   3. the whole circuit with the same 100 ohm, started from steps 1 and 2.
# The 100 ohm carries no current at a symmetric point, so the point of step 3
# is also the balanced point of the undamped circuit. Every other deck of the
# code starts Newton there, and the active deck checks that it stayed.

DAMPER = "rdamp tp tn 100"


def operating_point(directory, name, title, code, circuit, nodeset=""):
    simulate(deck(title, code, MID_VTUNE, circuit, f"op\nprint all > {name}.txt", nodeset),
             directory, name, outputs=[f"{name}.txt"])
    return node_voltages(Path(directory) / f"{name}.txt")


def balanced_point(directory, code):
    bias_circuit = "\n".join([
        "vclamp clamp 0 0",
        "xbias vdd 0 iref bias_en vbn vbnc vbp vco_bias",
        "xdac vdd 0 vbn vbnc bias_en clamp b0 b1 b2 tail1 tail2 tail3 vco_band_dac",
        *(f"vpark{tail} tail{tail} 0 {{vdd/2}}" for tail in TAILS),
        "cwire_vbn vbn 0 40f",
        "cwire_vbnc vbnc 0 40f",
        "cwire_vbp vbp 0 40f",
    ])
    bias = operating_point(directory, f"bias_op_{code}", "bias lines", code, bias_circuit,
                           awake_nodeset("xbias"))

    forced = [f"vforce_{line} {line} 0 {bias[line]:.9g}" for line in ("vbn", "vbnc", "vbp")]
    core_circuit = "\n".join(["vclamp clamp 0 0", *forced, analog(bias=False), DAMPER])
    core = operating_point(directory, f"core_op_{code}", "core on forced bias lines", code,
                           core_circuit)

    # IREF has no load in step 2 and floats far above VDD there. Step 3 fell
    # back to a transient with that level in its nodeset.
    core.pop("iref")
    circuit = "\n".join(["vclamp clamp 0 0", analog(), DAMPER])
    point = operating_point(directory, f"balanced_op_{code}", "balanced point, damped", code,
                            circuit, nodeset_lines({**bias, **core}))
    for first, second in (("tp", "tn"), ("xp", "xn")):
        if abs(point[first] - point[second]) > BALANCE_LIMIT:
            raise SimulationError(f"the damped point is not balanced: {first} - {second} = "
                                  f"{point[first] - point[second]:.3e} V")
    return point


def balance_check(log, point, name):
    for node in ("tp", "tn", "xp", "xn"):
        value = read_value(log, f"op_{node}")
        if abs(value - point[node]) > BALANCE_LIMIT:
            raise SimulationError(f"{name}: {node} = {value:.4f} V, {point[node]:.4f} V at the "
                                  "balanced point")


BALANCE_ECHO = "op\n" + "\n".join(f'let op_{node} = v({node})\necho "op_{node} = $&op_{node}"'
                                  for node in ("tp", "tn", "xp", "xn"))


# Transients
#
# Every transient starts at the balanced point of its code, with the clamp off
# so that the nodeset holds. The clamp is then pulsed to set the X offset and
# released, which starts the oscillation the same way in every run. With the
# clamp held at t = 0 instead, two of the tail runs fell back to a transient
# operating point at tt.
CLAMP_PULSE = "vclamp clamp_source 0 pwl(0 0 0.2n 0 0.4n {vdd} 2n {vdd} 2.2n 0)"


def transient(directory, name, code, vtune, point, tail_steps=(0, 0, 0), stop_ns=60,
              window_ns=20, step_ps=5):
    """Frequency, tank swing and DAC tail currents once the clamp has let go."""
    circuit = f"{CLAMP_PULSE}\nrclamp clamp_source clamp 1k\n{analog(tail_steps)}"
    start = stop_ns - window_ns
    nodes = "v(outp) v(outn) v(tp) v(tn)"
    currents = " ".join(f"vsense{tail}#branch" for tail in TAILS)
    control = f"save {nodes} {currents}\ntran {step_ps}p {stop_ns}n 0 {step_ps}p\n"
    control += f"wrdata {name}.txt {nodes}"
    for tail in TAILS:
        control += (f"\nlet current = vsense{tail}#branch\nlet average = 0\n"
                    f"meas tran average avg current from={start}n to={stop_ns}n\n"
                    f'echo "itail{tail} = $&average"')
    log = simulate(deck(f"transient {name}", code, vtune, circuit, control,
                        nodeset_lines(point)),
                   directory, name, outputs=[f"{name}.txt"])
    wave = load_wrdata(Path(directory) / f"{name}.txt", WAVES)
    currents = [read_value(log, f"itail{tail}") for tail in TAILS]
    if min(currents) <= 0:
        raise SimulationError(f"{name}: a tail current was not measured")
    window = (start * 1e-9, stop_ns * 1e-9)
    return (frequency(wave["time"], wave["outp"], wave["outn"], *window),
            amplitude(wave["time"], wave["tankp"], wave["tankn"], *window), currents)


def band_search(directory, target=1.0):
    """Code nearest the target at mid-VTUNE, and its balanced point.

    The band DAC raises every tail with the code, so the frequency rises with
    it. We bisect for the lowest code at or above the target and compare it
    with the code below: at most four short runs instead of eight.
    """
    found, points = {}, {}

    def measured(code):
        if code not in found:
            points[code] = balanced_point(directory, code)
            try:
                carrier, _, _ = transient(directory, f"search_{code}", code, MID_VTUNE,
                                          points[code], stop_ns=30, window_ns=15, step_ps=10)
                found[code] = 1e-9 * carrier
            except MeasureError as error:
                # a code that does not oscillate within 30 ns cannot be nearest
                print(f"# code {code}: {error}")
                found[code] = 0.0
        return found[code]

    low, high = 0, 8
    while low < high:
        middle = (low + high) // 2
        if measured(middle) >= target:
            high = middle
        else:
            low = middle + 1
    candidates = {code: measured(code) for code in (low - 1, low) if 0 <= code <= 7}
    candidates = {code: value for code, value in candidates.items() if value > 0}
    for code, value in sorted(found.items()):
        print(f"# search: code {code} at {value:.4f} GHz")
    if not candidates:
        raise SimulationError("no code oscillates near the target")
    code = nearest(candidates, target)
    return code, points[code]


# Small-signal decks

def small_signal(directory, code, carrier, point, negm_on, frequency_gains=None):
    """Differential tank impedance near the carrier; with the negm pair on, also .noise."""
    name = "active" if negm_on else "passive"
    circuit = "vclamp clamp 0 0\niinject tn tp dc 0 ac 1\n"
    leave_out = ()
    if negm_on:
        circuit += analog(frequency_gains=frequency_gains)
    else:
        # the negm pair's tail is opened and the DAC output parked at its balanced level
        circuit += analog(negm_tail="negm_open")
        circuit += f"\nvtail3_park tail3 0 {point['tail3']:.9g}\nrnegm_open negm_open 0 1e9"
        leave_out = ("tail3",)
    start, stop = 0.5 * carrier, 2.0 * carrier
    control = f"""{BALANCE_ECHO}
ac lin 301 {start} {stop}
wrdata {name}_z.txt real(v(tp,tn)) imag(v(tp,tn))"""
    if negm_on:
        # this noise run goes first, so that its spectrum is the plot noise1
        control += f"""
noise v(fm) iinject lin 1 {OFFSET} {OFFSET} 1
setplot noise1
print all > fm_sources.txt
ac lin 1 {carrier} {carrier}
let zmag = abs(v(tp,tn))
echo "zmag = $&zmag"
noise v(tp,tn) iinject lin 1 {carrier} {carrier}
let tank_density = onoise_spectrum
echo "tank_noise = $&tank_density"
noise v({VARACTOR_NODE}) iinject lin 1 {OFFSET} {OFFSET}
let gate_density = onoise_spectrum
echo "gate_noise = $&gate_density"
"""
        for tail in TAILS:
            control += f"""noise v(sense{tail}) iinject lin 1 {OFFSET} {OFFSET}
let tail_density = onoise_spectrum
echo "tail{tail}_noise = $&tail_density"
"""
    outputs = [f"{name}_z.txt"] + (["fm_sources.txt"] if negm_on else [])
    log = simulate(deck(f"{name} tank", code, MID_VTUNE, circuit, control,
                        nodeset_lines(point, leave_out)),
                   directory, name, outputs=outputs)
    if negm_on:
        balance_check(log, point, name)
    data = np.loadtxt(Path(directory) / f"{name}_z.txt", ndmin=2)
    frequencies, impedance = data[:, 0], data[:, 1] + 1j * data[:, 3]
    return frequencies, impedance, log


def frequency_noise_by_block(path):
    """Frequency noise power (Hz^2/Hz) at the offset from each block's own devices.

    ngspice prints a device's output noise (V/rtHz) under its own name and each
    mechanism under that name plus a suffix: onoise.m.x.y and onoise.m.x.y.id
    for a MOSFET, onoise_r.x.y and onoise_r.x.y_thermal for a resistor. Devices
    are independent, so their powers add.
    """
    densities = {}
    total = None
    for line in path.read_text().splitlines():
        match = re.match(r"\s*onoise[._](\S+)\s*=\s*(\S+)", line)
        if not match:
            continue
        name = match.group(1).lower()
        if name == "spectrum":
            total = float(match.group(2)) ** 2
        else:
            densities[name] = float(match.group(2))
    if total is None:
        raise SimulationError(f"{path} holds no onoise_spectrum")
    shares = {}
    for name, density in densities.items():
        cut = max(name.rfind("."), name.rfind("_"))
        if cut > 0 and name[:cut] in densities:
            continue
        block = next((block for block in BLOCKS if f".{block}." in f".{name}."), "other")
        shares[block] = shares.get(block, 0.0) + density ** 2
    if not 0.9 * total < sum(shares.values()) < 1.1 * total:
        raise SimulationError(f"{path}: the devices add up to {sum(shares.values()):.3e}, "
                              f"not to the total {total:.3e}")
    return total, shares


def resonance(frequencies, impedance):
    phase = np.unwrap(np.angle(impedance))
    sign = np.sign(phase)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    if len(index) == 0:
        raise SimulationError("the passive tank shows no resonance in the sweep")
    first = index[0]
    fraction = phase[first] / (phase[first] - phase[first + 1])
    resonant = frequencies[first] + fraction * (frequencies[first + 1] - frequencies[first])
    resistance = float(np.interp(resonant, frequencies, impedance.real))
    slope = np.gradient(phase, frequencies)
    quality = 0.5 * resonant * abs(float(np.interp(resonant, frequencies, slope)))
    return resonant, resistance, quality


def main():
    _, _, directory = signoff_paths()
    temperature = 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))
    code, point = band_search(directory)
    carrier, tank_swing, currents = transient(directory, "carrier", code, MID_VTUNE, point)

    # Tuning gain and each tail's df/dI by central differences. One-sided steps
    # of 2% gave tail2's gain 10% apart up and down (tt, extracted core).
    # The start and the window are the same in every run, so the slow settling
    # after the clamp's release drops out of the differences.
    low, _, _ = transient(directory, "vtune_low", code, MID_VTUNE - VTUNE_STEP, point)
    high, _, _ = transient(directory, "vtune_high", code, MID_VTUNE + VTUNE_STEP, point)
    kvco = (high - low) / (2 * VTUNE_STEP)
    gains = []
    for index, tail in enumerate(TAILS):
        ends = []
        for side, sign in (("low", -1), ("high", 1)):
            steps = [0.0, 0.0, 0.0]
            steps[index] = sign * TAIL_STEP * currents[index]
            moved, _, moved_currents = transient(directory, f"tail{tail}_{side}", code,
                                                 MID_VTUNE, point, steps)
            # the core's own tail current is the DAC's plus the step
            ends.append((moved, moved_currents[index] + steps[index]))
        (below, current_below), (above, current_above) = ends
        gains.append((above - below) / (current_above - current_below))

    frequencies, passive, _ = small_signal(directory, code, carrier, point, negm_on=False)
    resonant, parallel_resistance, quality = resonance(frequencies, passive)
    _, _, log = small_signal(directory, code, carrier, point, negm_on=True,
                             frequency_gains=gains)
    zmag = read_value(log, "zmag")
    tank_noise = read_value(log, "tank_noise")
    gate_noise = read_value(log, "gate_noise")
    tail_noise = [read_value(log, f"tail{tail}_noise") for tail in TAILS]
    fm_density, shares = frequency_noise_by_block(Path(directory) / "fm_sources.txt")

    factor = noise_factor(tank_noise, zmag, parallel_resistance, temperature)
    peak = tank_swing / 2
    signal_power = peak ** 2 / (2 * parallel_resistance)
    # each side's varactor carries half the tuning; the two gate resistors are independent
    varactor_term = 2 * fm_term(gate_noise ** 2, kvco / 2, OFFSET)
    tail_terms = [fm_term(noise ** 2, gain, OFFSET) for noise, gain in zip(tail_noise, gains)]
    # the three tails share VBN, so their sum comes from one .noise run on the weighted sum
    tails_term = fm_term(fm_density, 1.0, OFFSET)
    estimate = phase_noise(carrier, OFFSET, quality, factor, signal_power, temperature,
                           [varactor_term, tails_term])
    thermal_only = phase_noise(carrier, OFFSET, quality, factor, signal_power, temperature)

    print(f"code = {code}")
    print(f"carrier_ghz = {1e-9 * carrier:.4f}")
    print(f"tank_swing_mvpp = {1e3 * tank_swing:.1f}")
    print(f"tank_cm_v = {point['tp']:.4f}")
    print(f"resonance_ghz = {1e-9 * resonant:.4f}")
    print(f"tank_rp_ohm = {parallel_resistance:.1f}")
    print(f"tank_q = {quality:.2f}")
    print(f"noise_factor = {factor:.2f}")
    print(f"signal_power_uw = {1e6 * signal_power:.2f}")
    print(f"kvco_mhz_per_v = {1e-6 * kvco:.1f}")
    for tail, current, gain, noise, term in zip(TAILS, currents, gains, tail_noise, tail_terms):
        print(f"itail{tail}_ua = {1e6 * current:.1f}")
        print(f"kfreq_tail{tail}_mhz_per_ua = {1e-12 * gain:.4f}")
        print(f"inoise_tail{tail}_pa_rthz = {1e12 * noise:.2f}")
        print(f"pn_fm_tail{tail}_dbc = {10 * math.log10(term):.2f}")
    for block, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share > 0:
            print(f"pn_fm_from_{block}_dbc = {10 * math.log10(fm_term(share, 1.0, OFFSET)):.2f}")
    print(f"pn_thermal_dbc = {thermal_only:.2f}")
    print(f"pn_varactor_fm_dbc = {10 * math.log10(varactor_term):.2f}")
    print(f"pn_fm_tails_dbc = {10 * math.log10(tails_term):.2f}")
    print(f"pn_1mhz_dbc = {estimate:.2f}")
    print(f"runs = {runs}")
    return 0


if __name__ == "__main__":
    status = main()
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
