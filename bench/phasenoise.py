#!/usr/bin/env python3
"""phasenoise: Leeson estimate at 1 MHz offset from AC, .noise and transient runs.

ngspice has no periodic noise analysis, so every figure here is an estimate.
The terms are printed one by one.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import (WAVE_NAMES, analog_deck, awake_nodeset, bits,  # noqa: E402
                     common_sources, cpu_seconds, header_lines)
from measure.leeson import BOLTZMANN, fm_term, noise_factor, phase_noise  # noqa: E402
from measure.ngspice import SimulationError, run, signoff_paths  # noqa: E402
from measure.waveform import amplitude, frequency, load_wrdata  # noqa: E402
from wakeup import MID_VTUNE, search  # noqa: E402

OFFSET = 1e6
VTUNE_STEP = 0.05
TAILS = (1, 2, 3)
# about 2% of each tail at the middle codes
TAIL_STEPS = {1: 8e-6, 2: 50e-6, 3: 16e-6}
BLOCKS = ("xdac", "xbias", "xcore", "xclamp", "xbufferp", "xbuffern")


def built_analog(core_lines, tail_steps=(0, 0, 0), frequency_gains=None):
    """vco_analog built here from its cells, so that a bench can open the core.

    Each DAC tail reaches the core through a 0 V source (vsense1 to vsense3), and
    a DC source beside it (istep1 to istep3) adds current to that tail. With
    frequency_gains (Hz per A), the node fm carries the sum of the three tail
    currents weighted by their df/dI, so .noise on it adds the tails' noise with
    its correlation.
    """
    lines = [
        "xbias vdd 0 iref bias_en vbn vbnc vbp vco_bias",
        "xdac vdd 0 vbn vbnc bias_en clamp b0 b1 b2 tail1_dac tail2_dac tail3_dac vco_band_dac",
    ]
    for tail, step in zip(TAILS, tail_steps):
        lines += [f"vsense{tail} tail{tail} tail{tail}_dac 0",
                  f"istep{tail} tail{tail} 0 dc {step}",
                  f"hsense{tail} sense{tail} 0 vsense{tail} 1"]
    if frequency_gains:
        lines += [f"hfm1 fm fm_12 vsense1 {frequency_gains[0]:.6e}",
                  f"hfm2 fm_12 fm_23 vsense2 {frequency_gains[1]:.6e}",
                  f"hfm3 fm_23 0 vsense3 {frequency_gains[2]:.6e}"]
    return "\n".join(lines) + f"""
{core_lines}
xclamp vdd 0 xp xn clamp vbn vbnc vbp vco_clamp
xbufferp vdd 0 tp outp buf_en vbn vbnc vco_buffer
xbuffern vdd 0 tn outn buf_en vbn vbnc vco_buffer
cwire_vbn vbn 0 40f
cwire_vbnc vbnc 0 40f
cwire_vbp vbp 0 40f
"""


# the drawn core, with the negm tail apart so that it can be opened
CORE = """xcore vdd 0 tp tn xp xn vtune tail1 tail2 {negm_tail} vbn vbnc vbp bias_en pgt pgt pgx pgx
+ vco_core
"""
# the varactor's gate as the extracted netlist names it
VARACTOR_GATE = "xcore.xvaractor_gp"


def deck(title, code, vtune, body, control, tail_steps=(0, 0, 0), frequency_gains=None,
         negm_tail="tail3"):
    b0, b1, b2 = bits(code)
    return f"""* phasenoise: {title}
{header_lines()}
.param band0={b0} band1={b1} band2={b2} vtune={vtune}
{common_sources()}
ven en_source 0 {{vdd}}
rbias_en en_source bias_en 1k
rbuf_en en_source buf_en 1k
{body}
{built_analog(CORE.format(negm_tail=negm_tail), tail_steps, frequency_gains)}
{awake_nodeset("xbias")}
.control
set num_threads=1
{control}
.endc
.end
"""


def transient(directory, name, code, vtune, tail_steps=(0, 0, 0)):
    body = "vclamp clamp_source 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)\nrclamp clamp_source clamp 1k"
    nodes = "v(outp) v(outn) v(tp) v(tn)"
    currents = " ".join(f"vsense{tail}#branch" for tail in TAILS)
    control = f"save {nodes} {currents}\ntran 5p 60n 0 5p\nwrdata {name}.txt {nodes}"
    control += "".join(f"\nlet current = vsense{tail}#branch\nlet average = 0\n"
                       f"meas tran average avg current from=40n to=60n\n"
                       f"echo \"itail{tail} = $&average\"" for tail in TAILS)
    log = run(deck(f"transient {name}", code, vtune, body, control, tail_steps), directory, name,
              outputs=[f"{name}.txt"])
    wave = load_wrdata(Path(directory) / f"{name}.txt", WAVE_NAMES)
    currents = [read_value(log, f"itail{tail}") for tail in TAILS]
    if min(currents) <= 0:
        raise SimulationError(f"{name}: a tail current was not measured")
    return (frequency(wave["time"], wave["outp"], wave["outn"], 40e-9, 60e-9),
            amplitude(wave["time"], wave["tankp"], wave["tankn"], 40e-9, 60e-9), currents)


def read_value(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"{name} was not printed")
    return float(match.group(1))


def small_signal(directory, code, carrier, negm_on, frequency_gains=None):
    """Differential tank impedance near the carrier; with the negm pair on, also .noise."""
    name = "active" if negm_on else "passive"
    body = "vclamp clamp 0 0\niinject tn tp dc 0 ac 1"
    if not negm_on:
        # the negm pair's tail is opened and the DAC output parked at its working level
        body += "\nvtail3_park tail3 0 0.35\nrnegm_open negm_open 0 1e9"
    start, stop = 0.5 * carrier, 2.0 * carrier
    control = f"""ac lin 301 {start} {stop}
wrdata {name}_z.txt real(v(tp,tn)) imag(v(tp,tn))"""
    if negm_on:
        # every device's share of the frequency noise, for the breakdown by block; this
        # noise run goes first so that its spectrum is the plot noise1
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
noise v({VARACTOR_GATE}) iinject lin 1 {OFFSET} {OFFSET}
let gate_density = onoise_spectrum
echo "gate_noise = $&gate_density"
"""
        for tail in TAILS:
            control += f"""noise v(sense{tail}) iinject lin 1 {OFFSET} {OFFSET}
let tail_density = onoise_spectrum
echo "tail{tail}_noise = $&tail_density"
"""
    log = run(deck(f"{name} tank", code, MID_VTUNE, body, control,
                   frequency_gains=frequency_gains,
                   negm_tail="tail3" if negm_on else "negm_open"),
              directory, name, outputs=[f"{name}_z.txt"] + (["fm_sources.txt"] if negm_on else []))
    data = np.loadtxt(Path(directory) / f"{name}_z.txt", ndmin=2)
    frequencies, impedance = data[:, 0], data[:, 1] + 1j * data[:, 3]
    return frequencies, impedance, log


def frequency_noise_by_block(path):
    """Frequency noise power (Hz^2/Hz) at the offset from each block's own devices.

    ngspice prints each device's output noise (V/rtHz) on one line and each of its
    mechanisms on lines below that name, so only the lines that no other line
    extends are device totals. Devices are independent, so their powers add.
    """
    densities = {}
    total = None
    for line in path.read_text().splitlines():
        match = re.match(r"\s*onoise([._])(\S+)\s*=\s*(\S+)", line)
        if not match:
            continue
        if match.group(1) == "_":
            if match.group(2).lower() == "spectrum":
                total = float(match.group(3)) ** 2
            continue
        densities[match.group(2).lower()] = float(match.group(3))
    if total is None:
        raise SimulationError(f"{path} holds no onoise_spectrum")
    parents = {name.rsplit(".", 1)[0] for name in densities if "." in name}
    shares = {}
    for name, density in densities.items():
        if name in parents:
            continue
        block = next((block for block in BLOCKS if f".{block}." in f".{name}."), "other")
        shares[block] = shares.get(block, 0.0) + density ** 2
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
    temperature = 273.15 + float(__import__("os").environ.get("SIGNOFF_TEMP", "27"))
    code = search(directory)
    carrier, tank_swing, currents = transient(directory, "carrier", code, MID_VTUNE)

    # tuning gain and each tail's df/dI, from pairs of short transients
    low, _, _ = transient(directory, "vtune_low", code, MID_VTUNE - VTUNE_STEP)
    high, _, _ = transient(directory, "vtune_high", code, MID_VTUNE + VTUNE_STEP)
    kvco = (high - low) / (2 * VTUNE_STEP)
    gains = []
    for index, tail in enumerate(TAILS):
        step = TAIL_STEPS[tail]
        steps = [0, 0, 0]
        steps[index] = -step
        below, _, below_currents = transient(directory, f"tail{tail}_low", code, MID_VTUNE, steps)
        steps[index] = step
        above, _, above_currents = transient(directory, f"tail{tail}_high", code, MID_VTUNE, steps)
        # the core's own tail current is the DAC's plus the step
        delta = (above_currents[index] + step) - (below_currents[index] - step)
        gains.append((above - below) / delta)

    frequencies, passive, _ = small_signal(directory, code, carrier, negm_on=False)
    resonant, parallel_resistance, quality = resonance(frequencies, passive)
    _, _, log = small_signal(directory, code, carrier, negm_on=True, frequency_gains=gains)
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
    print("runs = 19")
    return 0


if __name__ == "__main__":
    status = main()
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
