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

from fixture import (WAVE_NAMES, analog_deck, bits, common_sources,  # noqa: E402
                     cpu_seconds, header_lines)
from measure.leeson import BOLTZMANN, fm_term, noise_factor, phase_noise  # noqa: E402
from measure.ngspice import SimulationError, run, signoff_paths  # noqa: E402
from measure.waveform import amplitude, frequency, load_wrdata  # noqa: E402
from wakeup import MID_VTUNE, search  # noqa: E402

OFFSET = 1e6
VTUNE_STEP = 0.05
BIAS_STEP = 2e-3


def built_analog(core_lines, bias_offset="0"):
    """vco_analog built here from its cells, so that a bench can open the core.

    The bias line VBN passes through a DC source (bias_offset), which lets the
    bench measure how the frequency follows it.
    """
    return f"""
xbias vdd 0 iref bias_en vbn_bias vbnc vbp vco_bias
vbias_offset vbn vbn_bias dc {bias_offset}
xdac vdd 0 vbn vbnc bias_en b0 b1 b2 tail1 tail2 tail3 vco_band_dac
{core_lines}
xclamp vdd 0 xp xn clamp vbn vbnc vbp vco_clamp
xbufferp vdd 0 tp outp buf_en vbn vbnc vco_buffer
xbuffern vdd 0 tn outn buf_en vbn vbnc vco_buffer
cwire_tp tp 0 20f
cwire_tn tn 0 20f
cwire_xp xp 0 10f
cwire_xn xn 0 10f
cwire_tail1 tail1 0 15f
cwire_tail2 tail2 0 30f
cwire_tail3 tail3 0 15f
cwire_vbn vbn 0 40f
cwire_vbnc vbnc 0 40f
cwire_vbp vbp 0 40f
"""


CORE = """xgyrator vdd 0 tp tn xp xn pgx pgt tail1 tail2 vco_gyrator
xnegm tp tn {negm_tail} 0 vco_negm
xvaractor tp tn vtune 0 vco_varactor
xcmfb_tank vdd 0 tp tn cmt pgt pgt vbn vbnc vbp bias_en vco_cmfb
xcmfb_x vdd 0 xp xn cmx pgx pgx vbn vbnc vbp bias_en vco_cmfb
"""


def deck(title, code, vtune, body, control, bias_offset="0", negm_tail="tail3"):
    b0, b1, b2 = bits(code)
    return f"""* phasenoise: {title}
{header_lines()}
.param band0={b0} band1={b1} band2={b2} vtune={vtune}
{common_sources()}
ven en_source 0 {{vdd}}
rbias_en en_source bias_en 1k
rbuf_en en_source buf_en 1k
{body}
{built_analog(CORE.format(negm_tail=negm_tail), bias_offset)}
.control
set num_threads=1
{control}
.endc
.end
"""


def transient(directory, name, code, vtune, bias_offset="0"):
    body = "vclamp clamp_source 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)\nrclamp clamp_source clamp 1k"
    nodes = "v(outp) v(outn) v(tp) v(tn)"
    control = f"save {nodes}\ntran 5p 60n 0 5p\nwrdata {name}.txt {nodes}"
    run(deck(f"transient {name}", code, vtune, body, control, bias_offset), directory, name,
        outputs=[f"{name}.txt"])
    wave = load_wrdata(Path(directory) / f"{name}.txt", WAVE_NAMES)
    return (frequency(wave["time"], wave["outp"], wave["outn"], 40e-9, 60e-9),
            amplitude(wave["time"], wave["tankp"], wave["tankn"], 40e-9, 60e-9))


def read_value(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"{name} was not printed")
    return float(match.group(1))


def small_signal(directory, code, carrier, negm_on):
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
        control += f"""
ac lin 1 {carrier} {carrier}
let zmag = abs(v(tp,tn))
echo "zmag = $&zmag"
noise v(tp,tn) iinject lin 1 {carrier} {carrier}
let tank_density = onoise_spectrum
echo "tank_noise = $&tank_density"
noise v(xvaractor.gp) iinject lin 1 {OFFSET} {OFFSET}
let gate_density = onoise_spectrum
echo "gate_noise = $&gate_density"
noise v(vbn) iinject lin 1 {OFFSET} {OFFSET}
let bias_density = onoise_spectrum
echo "bias_noise = $&bias_density"
"""
    log = run(deck(f"{name} tank", code, MID_VTUNE, body, control,
                   negm_tail="tail3" if negm_on else "negm_open"),
              directory, name, outputs=[f"{name}_z.txt"])
    data = np.loadtxt(Path(directory) / f"{name}_z.txt", ndmin=2)
    frequencies, impedance = data[:, 0], data[:, 1] + 1j * data[:, 3]
    return frequencies, impedance, log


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
    carrier, tank_swing = transient(directory, "carrier", code, MID_VTUNE)

    # tuning and bias sensitivities, from pairs of short transients
    low, _ = transient(directory, "vtune_low", code, MID_VTUNE - VTUNE_STEP)
    high, _ = transient(directory, "vtune_high", code, MID_VTUNE + VTUNE_STEP)
    kvco = (high - low) / (2 * VTUNE_STEP)
    below, _ = transient(directory, "bias_low", code, MID_VTUNE, f"{-BIAS_STEP}")
    above, _ = transient(directory, "bias_high", code, MID_VTUNE, f"{BIAS_STEP}")
    kbias = (above - below) / (2 * BIAS_STEP)

    frequencies, passive, _ = small_signal(directory, code, carrier, negm_on=False)
    resonant, parallel_resistance, quality = resonance(frequencies, passive)
    _, _, log = small_signal(directory, code, carrier, negm_on=True)
    zmag = read_value(log, "zmag")
    tank_noise = read_value(log, "tank_noise")
    gate_noise = read_value(log, "gate_noise")
    bias_noise = read_value(log, "bias_noise")

    factor = noise_factor(tank_noise, zmag, parallel_resistance, temperature)
    peak = tank_swing / 2
    signal_power = peak ** 2 / (2 * parallel_resistance)
    # each side's varactor carries half the tuning; the two gate resistors are independent
    varactor_term = 2 * fm_term(gate_noise ** 2, kvco / 2, OFFSET)
    bias_term = fm_term(bias_noise ** 2, kbias, OFFSET)
    estimate = phase_noise(carrier, OFFSET, quality, factor, signal_power, temperature,
                           [varactor_term, bias_term])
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
    print(f"kbias_mhz_per_mv = {1e-9 * kbias:.3f}")
    print(f"pn_thermal_dbc = {thermal_only:.2f}")
    print(f"pn_varactor_fm_dbc = {10 * math.log10(varactor_term):.2f}")
    print(f"pn_bias_fm_dbc = {10 * math.log10(bias_term):.2f}")
    print(f"pn_1mhz_dbc = {estimate:.2f}")
    print("runs = 15")
    return 0


if __name__ == "__main__":
    status = main()
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
