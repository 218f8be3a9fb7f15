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

from fixture import cpu_seconds  # noqa: E402
from measure.leeson import fm_term, noise_factor, phase_noise  # noqa: E402
from measure.ngspice import SimulationError, signoff_paths  # noqa: E402
from measure.waveform import amplitude, frequency, load_wrdata  # noqa: E402
import startpoint  # noqa: E402
from startpoint import (BALANCE_LIMIT, CLAMP_PULSE, MID_VTUNE, TAILS, analog,  # noqa: E402
                        balanced_point, band_search, deck, nodeset_lines, read_value, simulate)

OFFSET = 1e6
VTUNE_STEP = 0.05
TAIL_STEP = 0.02
BLOCKS = ("xdac", "xbias", "xcore", "xclamp", "xbufferp", "xbuffern")
WAVES = ["outp", "outn", "tankp", "tankn"]

# the varactor's source and drain node as the extracted netlist names it
VARACTOR_NODE = "xcore.xvaractor_gp"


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
# With the clamp held at t = 0 instead of pulsed, two of the tail runs fell back
# to a transient operating point at tt.

def transient(directory, name, code, vtune, point, tail_steps=(0, 0, 0), stop_ns=60,
              window_ns=20, step_ps=5):
    """Frequency, tank swing and DAC tail currents once the clamp has let go."""
    circuit = f"{CLAMP_PULSE}\n{analog(tail_steps)}"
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
    code = band_search(directory)
    point = balanced_point(directory, code)
    # the small-signal decks linearise the tank here, so it must be symmetric
    for first, second in (("tp", "tn"), ("xp", "xn")):
        if abs(point[first] - point[second]) > BALANCE_LIMIT:
            raise SimulationError(f"the damped point is not symmetric: {first} - {second} = "
                                  f"{point[first] - point[second]:.3e} V")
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
    print(f"runs = {startpoint.runs}")
    return 0


if __name__ == "__main__":
    status = main()
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
