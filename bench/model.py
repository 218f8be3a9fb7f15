#!/usr/bin/env python3
"""model: the Verilog-A model, fitted from block simulations, against the transistors at mid-VTUNE."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import ROOT, bits, common_sources, cpu_seconds, header_lines  # noqa: E402
from measure.fundamental import interpolate, phasor, two_port_balance  # noqa: E402
from measure.modelfit import (compression, gm_small, series, tail_law, tank_law, transconductance_law,  # noqa: E402
                              varactor_law)
from measure.ngspice import SimulationError, signoff_paths, supply  # noqa: E402
from measure.waveform import MeasureError, amplitude, frequency, load_wrdata  # noqa: E402
import startpoint  # noqa: E402
from startpoint import (CLAMP_PULSE, MID_VTUNE, WAVE_NAMES, analog, balanced_point, deck,  # noqa: E402
                        nodeset_lines, simulate, transients)

CODES = tuple(range(8))
OSDI = ROOT / "build" / "model" / "vco_macro.osdi"

# the transistors from the clamp, as the tuning bench runs them; between 25-40 ns
# and 50-60 ns the frequency moved by under 0.2% at tt
REFERENCE_NS = 40
WINDOW_NS = (25, 40)

# Driven blocks. The tank port is driven through 100 ohm and 20 pF per side and
# the X port through 1 kohm; a port not driven is either shorted differentially
# by 200 pF, which leaves its common mode to its loop, or left free. A path is
# switched by its resistor (or 1 Gohm), so that every configuration keeps the
# operating point of one deck. Small-signal values come from every code, the
# describing functions from codes 0, 3 and 7: first each port alone at 1 GHz,
# whose balance gives the drive frequency, then the tank alone and the tank
# with X free at that frequency.
SMALL_HZ = 1e9
DRIVEN_CODES = (0, 3, 7)
ESTIMATE_SWINGS = (0.15, 0.25)
TANK_SWINGS = (0.15, 0.2, 0.25)
SETTLE_NS = 4
DRIVE_PERIODS = 3
CV_CODE = 3
CV_VTUNE = tuple(round(0.2 + 0.1 * step, 2) for step in range(15))

PORTS = """
.param drive_t=0 drive_x=0 fdrive=1e9 path_t=1e9 path_x=1e9 short_t=1e9 short_x=1e9
vdrive_tp drive_tp 0 dc 0 ac 1 sin(0 {drive_t} {fdrive})
vdrive_tn drive_tn 0 dc 0 ac 1 180 sin(0 {-drive_t} {fdrive})
vdrive_xp drive_xp 0 dc 0 ac 1 sin(0 {drive_x} {fdrive})
vdrive_xn drive_xn 0 dc 0 ac 1 180 sin(0 {-drive_x} {fdrive})
rpath_tp drive_tp couple_tp {path_t}
rpath_tn drive_tn couple_tn {path_t}
rpath_xp drive_xp couple_xp {path_x}
rpath_xn drive_xn couple_xn {path_x}
ccouple_tp couple_tp sense_tp 20p
ccouple_tn couple_tn sense_tn 20p
ccouple_xp couple_xp sense_xp 20p
ccouple_xn couple_xn sense_xn 20p
vsense_tp sense_tp tp 0
vsense_tn sense_tn tn 0
vsense_xp sense_xp xp 0
vsense_xn sense_xn xn 0
vshort_t tp short_t1 0
cshort_t short_t1 short_t2 200p
rshort_t short_t2 tn {short_t}
vshort_x xp short_x1 0
cshort_x short_x1 short_x2 200p
rshort_x short_x2 xn {short_x}
"""

DRIVE = {
    "t": "alterparam path_t=100\nalterparam short_x=0.01\nalterparam path_x=1e9\nalterparam short_t=1e9",
    "x": "alterparam path_t=1e9\nalterparam short_x=1e9\nalterparam path_x=1k\nalterparam short_t=0.01",
    "free": "alterparam path_t=100\nalterparam short_x=1e9\nalterparam path_x=1e9\nalterparam short_t=1e9",
}
PORT_NODES = ("v(tp) v(tn) v(xp) v(xn) v(outp) v(outn) i(vsense_tp) i(vsense_tn) i(vsense_xp) "
              "i(vsense_xn) i(vshort_t) i(vshort_x)")
PORT_NAMES = ["tp", "tn", "xp", "xn", "outp", "outn", "sense_tp", "sense_tn", "sense_xp",
              "sense_xn", "short_t", "short_x"]
LOAD_RESISTANCE = 20e3
LOAD_CAPACITANCE = 60e-15  # prescaler input and the output wire of the benches


def ac_lines(port, prefix):
    """Per-side self and transfer admittances of a driven port (ngspice control lines)."""
    across = "v(tp)-v(tn)" if port == "t" else "v(xp)-v(xn)"
    other = "i(vshort_x)" if port == "t" else "i(vshort_t)"
    lines = [f"ac lin 1 {SMALL_HZ:g} {SMALL_HZ:g}",
             f"let self = (i(vsense_{port}p)-i(vsense_{port}n))/({across})",
             f"let transfer = -2*{other}/({across})",
             f"let gain = abs({across})",
             f"let output = (v(outp)-v(outn))/({across})"]
    for name, value in (("self_re", "real(self)"), ("self_im", "imag(self)"),
                        ("transfer_re", "real(transfer)"), ("transfer_im", "imag(transfer)"),
                        ("gain", "gain")):
        lines += [f"let {name} = {value}", f'echo "{prefix}_{name} = $&{name}"']
    return lines


def small_signal(directory, code):
    """Tails at the operating point, both ports' small-signal admittances, the
    clamp's offset on X, and at CV_CODE the tank against VTUNE."""
    point = balanced_point(directory, code)
    name = f"ports_ac_{code}"
    control = ["op"]
    for tail in (1, 2, 3):
        control += [f"let tail{tail} = i(vsense{tail})", f'echo "tail{tail} = $&tail{tail}"']
    for port in ("t", "x"):
        control += [DRIVE[port], "reset"] + ac_lines(port, port)
    if code == CV_CODE:
        control += [DRIVE["t"]]
        for index, vtune in enumerate(CV_VTUNE):
            control += [f"alterparam vtune={vtune}", "reset"] + ac_lines("t", f"cv{index}")
        control += [f"alterparam vtune={MID_VTUNE}"]

    # the clamp pulse of the transistor runs, read before its release
    control += ["alterparam path_t=1e9", "alterparam short_x=1e9", "reset",
                "tran 10p 2n 0 10p", "let offset = v(xp)-v(xn)",
                "meas tran clamp_offset find offset at=1.95n"]
    circuit = "\n".join([CLAMP_PULSE, analog(), PORTS])
    log = simulate(deck(name, code, MID_VTUNE, circuit, "\n".join(control),
                        nodeset_lines(point)), directory, name)
    keys = ["tail1", "tail2", "tail3", "clamp_offset"]
    keys += [f"{port}_{name}" for port in ("t", "x")
             for name in ("self_re", "self_im", "transfer_re", "transfer_im", "gain")]
    if code == CV_CODE:
        keys += [f"cv{index}_self_im" for index in range(len(CV_VTUNE))]
    return {key: startpoint.read_value(log, key) for key in keys}


def driven(directory, code, name, drives):
    """Transients with the tank or X driven: drives holds (configuration,
    frequency, source amplitude, file)."""
    point = balanced_point(directory, code)
    control = [f"save {PORT_NODES}"]
    for configuration, hertz, level, wrdata in drives:
        port = "x" if configuration == "x" else "t"
        stop_ns = SETTLE_NS + 1e9 * DRIVE_PERIODS / hertz
        control += [DRIVE[configuration], "alterparam drive_t=0", "alterparam drive_x=0",
                    f"alterparam drive_{port}={level:.6g}", f"alterparam fdrive={hertz:.6g}",
                    "reset", f"tran 10p {stop_ns:.3f}n 0 10p", f"wrdata {wrdata} {PORT_NODES}",
                    "destroy all"]
    circuit = "\n".join(["vclamp clamp 0 0", analog(), PORTS])
    simulate(deck(name, code, MID_VTUNE, circuit, "\n".join(control), nodeset_lines(point)),
             directory, name, outputs=[drive[3] for drive in drives])


def fundamentals(path, configuration, hertz):
    """Per-side self and transfer admittances, the loaded output over the tank,
    and the peak swings per side of both ports."""
    wave = load_wrdata(path, PORT_NAMES)
    time = wave["time"]

    def at(name):
        return phasor(time, wave[name], hertz, time[-1], DRIVE_PERIODS)

    port = "x" if configuration == "x" else "t"
    other = "short_t" if port == "x" else "short_x"
    across = at(f"{port}p") - at(f"{port}n")
    drive = (at(f"sense_{port}p") - at(f"sense_{port}n")) / 2
    return {"self": 2 * drive / across, "transfer": -2 * at(other) / across,
            "output": (at("outp") - at("outn")) / (at("tp") - at("tn")),
            "swing": abs(across) / 2, "x_swing": abs(at("xp") - at("xn")) / 2,
            "omega": 2 * math.pi * hertz}


def drive_frequency(small, estimate):
    """Balance of the ports measured one at a time at SMALL_HZ, which puts the
    joint drive within a few percent of the oscillation."""
    omega = 2 * math.pi * SMALL_HZ
    tank_self = [(0.0, complex(small["t_self_re"], small["t_self_im"]))]
    tank_transfer = [(0.0, complex(small["t_transfer_re"], small["t_transfer_im"]))]
    x_self = [(0.0, complex(small["x_self_re"], small["x_self_im"]))]
    x_transfer = [(0.0, complex(small["x_transfer_re"], small["x_transfer_im"]))]
    for tank, x in estimate:
        tank_self.append((tank["swing"], tank["self"]))
        tank_transfer.append((tank["swing"], tank["transfer"]))
        x_self.append((x["swing"], x["self"]))
        x_transfer.append((x["swing"], x["transfer"]))
    swing, balance = two_port_balance(omega, tank_self, tank_transfer, x_self, x_transfer,
                                      0.01, max(point[0] for point in tank_self))
    return balance / (2 * math.pi), swing


def block_code(directory, code):
    """Small-signal deck, the driven transients and the transistor reference of one code."""
    small = small_signal(directory, code)
    joint, estimate = [], []
    if code in DRIVEN_CODES:
        gm1 = abs(complex(small["t_transfer_re"], small["t_transfer_im"]))
        gm2 = abs(complex(small["x_transfer_re"], small["x_transfer_im"]))
        x_per_tank = math.sqrt(gm1 * small["t_self_im"] / (gm2 * small["x_self_im"]))
        drives = []
        for index, swing in enumerate(ESTIMATE_SWINGS):
            drives.append(("t", SMALL_HZ, 2 * swing / small["t_gain"], f"estimate_t{index}_{code}.txt"))
            drives.append(("x", SMALL_HZ, 2 * swing * x_per_tank / small["x_gain"],
                           f"estimate_x{index}_{code}.txt"))
        driven(directory, code, f"estimate_{code}", drives)
        estimate = [(fundamentals(directory / f"estimate_t{index}_{code}.txt", "t", SMALL_HZ),
                     fundamentals(directory / f"estimate_x{index}_{code}.txt", "x", SMALL_HZ))
                    for index in range(len(ESTIMATE_SWINGS))]
        hertz, _ = drive_frequency(small, estimate)
        print(f"# code {code}: joint drive at {1e-9 * hertz:.4f} GHz", flush=True)

        # the tank alone takes a larger source for the same swing: its admittance
        # at the nearest estimate, moved to the drive frequency, sets the divider
        drives = []
        for index, swing in enumerate(TANK_SWINGS):
            tank, _ = min(estimate, key=lambda pair: abs(pair[0]["swing"] - swing))
            admittance = complex(tank["self"].real, tank["self"].imag * hertz / SMALL_HZ)
            for configuration in ("t", "free"):
                level = swing * abs(1 + 100 * admittance) if configuration == "t" else swing
                drives.append((configuration, hertz, level,
                               f"joint_{configuration}{index}_{code}.txt"))
        driven(directory, code, f"joint_{code}", drives)
        for index in range(len(TANK_SWINGS)):
            joint.append((fundamentals(directory / f"joint_t{index}_{code}.txt", "t", hertz),
                          fundamentals(directory / f"joint_free{index}_{code}.txt", "free", hertz)))
    transients(directory, f"reference_{code}", code,
               [(MID_VTUNE, f"reference_{code}.txt")], REFERENCE_NS)
    return small, joint, [tank for tank, _ in estimate]


def mim_lines(netlist):
    """The varactor's coupling capacitor in the extracted core and the buffer's
    output capacitor, as the device lines of the netlist."""
    text = Path(netlist).read_text()
    core = re.search(r"^\.subckt vco_core .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    buffer = re.search(r"^\.subckt vco_buffer .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not core or not buffer:
        raise MeasureError(f"{netlist} holds no vco_core or vco_buffer")
    varactor = re.search(r"^\S+\s+TP\s+\S*varactor\S*\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$",
                         core.group(0), re.MULTILINE | re.IGNORECASE)
    output = re.search(r"^\S+\s+OUT\s+\S+\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$",
                       buffer.group(0), re.MULTILINE | re.IGNORECASE)
    if not varactor or not output:
        raise MeasureError("no varactor coupling or buffer output capacitor in the netlist")
    return varactor.group(1), output.group(1)


def capacitors(directory, netlist):
    """Coupling capacitances (F) of the varactor and of the buffer output, by AC."""
    varactor, output = mim_lines(netlist)
    header, _, _ = signoff_paths()
    text = f"""* coupling capacitors by AC
.include {header}
vvaractor a 0 dc 0 ac 1
xvaractor a 0 {varactor}
voutput b 0 dc 0 ac 1
xoutput b 0 {output}
.control
set num_threads=1
ac lin 1 1e9 1e9
let varactor = -imag(i(vvaractor))/(2*pi*1e9)
let output = -imag(i(voutput))/(2*pi*1e9)
echo "varactor_coupling = $&varactor"
echo "output_coupling = $&output"
.endc
.end
"""
    log = simulate(text, directory, "coupling_ac")
    return (startpoint.read_value(log, "varactor_coupling"),
            startpoint.read_value(log, "output_coupling"))


def bias_settling(directory):
    """Time constant of the Gm2 tail after BIAS_EN rises, from its 1% settling (code 7)."""
    vdd = "{vdd}"
    circuit = "\n".join([
        ".option rshunt=1e9",
        "vclamp clamp 0 0",
        "ven_late late_source 0 pwl(0 0 2n 0 2.2n {vdd})",
        "rlate late_source bias_en_late 1k",
        "xbias vdd 0 iref bias_en_late vbn vbnc vbp vco_bias",
        "xdac vdd 0 vbn vbnc bias_en_late clamp b0 b1 b2 tail1 tail2 tail3 vco_band_dac",
        *(f"vpark{tail} tail{tail} 0 {{vdd/2}}" for tail in (1, 2, 3)),
        "cwire_vbn vbn 0 40f", "cwire_vbnc vbnc 0 40f", "cwire_vbp vbp 0 40f",
    ])
    control = "save i(vpark2)\ntran 20p 60n\nwrdata bias_wake.txt i(vpark2)"
    simulate(deck("bias wake-up", 7, MID_VTUNE, circuit, control, vdd=vdd), directory,
             "bias_wake", outputs=["bias_wake.txt"])
    wave = load_wrdata(directory / "bias_wake.txt", ["tail2"])
    time, current = wave["time"], np.abs(wave["tail2"])
    final = np.mean(current[time >= 50e-9])
    if not final > 0:
        raise MeasureError("no Gm2 tail current after BIAS_EN")
    outside = np.nonzero(np.abs(current / final - 1) > 0.01)[0]
    settle = time[outside[-1]] - 2.1e-9 if len(outside) else 0.0
    if settle <= 0 or time[outside[-1]] > 45e-9:
        raise MeasureError(f"Gm2 tail settles at {settle:.3g} s, outside the run")
    return settle / math.log(100)


GM_LAW = ("ref", "exponent", "curvature", "limit", "sharpness")


def gm_law_value(parameters, name, tail, swing):
    small = gm_small(*(parameters[f"{name}_{key}"] for key in GM_LAW[:3]), tail)
    return small * compression(small, swing, parameters[f"{name}_limit"] * tail,
                               parameters[f"{name}_sharpness"])


def fit(results, coupling, output_coupling, tau_bias):
    """Model parameters of one corner from the block simulations."""
    omega_small = 2 * math.pi * SMALL_HZ
    codes = sorted(results)
    small = {code: results[code][0] for code in codes}
    joint = [(code, tank, free) for code in codes for tank, free in results[code][1]]
    estimates = {code: results[code][2] for code in codes}
    parameters, misfits = {}, {}

    def ac(code, name):
        return complex(small[code][f"{name}_re"], small[code][f"{name}_im"])

    for tail in (1, 2, 3):
        law = tail_law(codes, [small[code][f"tail{tail}"] for code in codes])
        for name, value in zip(("base", "bit0", "bit1", "bit2"), law):
            parameters[f"tail{tail}_{name}"] = value

    # X node: capacitance, and a loss that follows the Gm1 tail
    parameters["cx"] = float(np.mean([small[code]["x_self_im"] / omega_small for code in codes]))
    slope, intercept = np.polyfit([small[code]["tail1"] for code in codes],
                                  [small[code]["x_self_re"] for code in codes], 1)
    parameters["gx"], parameters["gx_per_tail"] = float(intercept), float(slope)

    # Gm1 against its tail and the tank swing, X shorted
    tails = [small[code]["tail1"] for code in codes] + [small[code]["tail1"] for code, _, _ in joint]
    swings = [0.0] * len(codes) + [tank["swing"] for _, tank, _ in joint]
    values = [abs(ac(code, "t_transfer")) for code in codes] + [abs(tank["transfer"])
                                                               for _, tank, _ in joint]
    law, misfits["gm1"] = transconductance_law(tails, swings, values)
    parameters.update({f"gm1_{key}": value for key, value in zip(GM_LAW, law)})

    # tank conductance with the negm pair, and the tank capacitance, X shorted
    tail2 = [small[code]["tail2"] for code in codes] + [small[code]["tail2"] for code, _, _ in joint]
    tail3 = [small[code]["tail3"] for code in codes] + [small[code]["tail3"] for code, _, _ in joint]
    conductances = [small[code]["t_self_re"] for code in codes] + [tank["self"].real
                                                                   for _, tank, _ in joint]
    law, misfits["tank_siemens"] = tank_law(tail2, tail3, swings, conductances)
    for name, value in zip(("gtank", "gtank_per_tail", "negm_ref", "negm_exponent", "negm_limit"),
                           law):
        parameters[name] = value
    cv = small[CV_CODE]
    cv_caps = [cv[f"cv{index}_self_im"] / omega_small for index in range(len(CV_VTUNE))]
    (_, low, high, edge, width), misfits["cv_farad"] = varactor_law(CV_VTUNE, cv_caps, coupling)
    varactor_mid = series(low + (high - low) * 0.5 * (1 + math.tanh((MID_VTUNE - edge) / width)),
                          coupling)
    parameters.update(varactor_low=low, varactor_high=high, varactor_edge=edge,
                      varactor_width=width, coupling=coupling)
    rows = [[1.0, small[code]["tail3"], 0.0] for code in codes]
    rows += [[1.0, small[code]["tail3"], tank["swing"]] for code, tank, _ in joint]
    caps = [small[code]["t_self_im"] / omega_small for code in codes]
    caps += [tank["self"].imag / tank["omega"] for _, tank, _ in joint]
    (fixed, per_tail, per_volt), *_ = np.linalg.lstsq(np.array(rows), np.array(caps), rcond=None)
    parameters["ctank"] = float(fixed - varactor_mid)
    parameters["ctank_per_tail"] = float(per_tail)
    parameters["ctank_swing"] = float(-per_volt)

    # The gyrator with X free: its admittance at the tank is the joint drive's
    # less the tank's own at the same swing, and times the X admittance it gives
    # Gm1 Gm2. Gm2's points are that product over Gm1's law, at the X swing.
    tails, swings, values, angles, angle_swings, angle_omegas = [], [], [], [], [], []
    for code in codes:
        product = -ac(code, "t_transfer") * ac(code, "x_transfer")
        tails.append(small[code]["tail2"])
        swings.append(0.0)
        values.append(abs(product) / gm_law_value(parameters, "gm1", small[code]["tail1"], 0.0))
        angles.append(math.atan2(product.imag, product.real))
        angle_swings.append(0.0)
        angle_omegas.append(omega_small)
    for code in codes:
        pairs = results[code][1]
        if not pairs:
            continue
        # the tank's conductance and capacitance against its swing, from every
        # drive of this code with X shorted
        tank_points = [(0.0, complex(small[code]["t_self_re"], small[code]["t_self_im"] / omega_small))]
        tank_points += [(tank["swing"], complex(tank["self"].real, tank["self"].imag / tank["omega"]))
                        for tank in [pair[0] for pair in pairs] + estimates[code]]
        for _, free in pairs:
            omega = free["omega"]
            conductance_capacitance = interpolate(tank_points, free["swing"])
            tank_here = complex(conductance_capacitance.real, omega * conductance_capacitance.imag)
            x_admittance = complex(small[code]["x_self_re"], small[code]["x_self_im"] * omega / omega_small)
            product = (free["self"] - tank_here) * x_admittance
            tails.append(small[code]["tail2"])
            swings.append(free["x_swing"])
            values.append(abs(product) / gm_law_value(parameters, "gm1", small[code]["tail1"],
                                                       free["swing"]))
            angles.append(math.atan2(product.imag, product.real))
            angle_swings.append(free["swing"])
            angle_omegas.append(omega)
            print(f"# code {code} joint: tank {1e3 * free['swing']:.1f} mV, X {1e3 * free['x_swing']:.1f} mV, "
                  f"Gm2 {1e3 * values[-1]:.3f} mS, phase {math.degrees(angles[-1]):.2f} deg")
    law, misfits["gm2"] = transconductance_law(tails, swings, values)
    parameters.update({f"gm2_{key}": value for key, value in zip(GM_LAW, law)})
    # the product's excess phase: a constant, a part that follows the swing and
    # a delay
    rows = np.column_stack([np.ones(len(angles)), angle_swings, -np.array(angle_omegas)])
    (phase, per_volt, delay), *_ = np.linalg.lstsq(rows, np.array(angles), rcond=None)
    parameters.update(gyrator_phase=float(phase), gyrator_phase_swing=float(per_volt),
                      gyrator_delay=float(delay))

    # clamp, bias and buffer
    parameters["clamp_offset"] = float(np.mean([abs(small[code]["clamp_offset"]) for code in codes]))
    parameters["tau_bias"] = tau_bias
    # source gain B and a real output resistance R from each loaded complex gain
    # g = B Z_L / (Z_L + R + Z_C) at its drive frequency
    gains, resistances = [], []
    for _, _, free in joint:
        omega, gain = free["omega"], free["output"]
        load = 1 / (1 / LOAD_RESISTANCE + 1j * omega * LOAD_CAPACITANCE)
        coupling_impedance = 1 / (1j * omega * output_coupling)
        source_gain = (load + coupling_impedance).imag / (load / gain).imag
        gains.append(abs(source_gain))
        resistances.append((load * source_gain / gain - load - coupling_impedance).real)
    source_gain, resistance = float(np.mean(gains)), float(np.mean(resistances))
    parameters["buffer_gain"] = source_gain
    parameters["output_resistance"] = float(max(resistance, 10.0))
    parameters["output_coupling"] = output_coupling
    parameters["load_resistance"] = LOAD_RESISTANCE
    parameters["load_capacitance"] = LOAD_CAPACITANCE
    return parameters, misfits


def model_card(parameters):
    body = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return f".model macro_model vco_macro {body}"


def model_deck(parameters, runs, stop_ns, directory, step_ps=10, vdd=None):
    """The model in the transistor benches' sources and loads, one transient for
    each (code, vtune, file) in runs."""
    link = Path(directory) / "vco_macro.osdi"
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: run make model")
    if not link.exists():
        link.symlink_to(OSDI)
    supply_level = supply() if vdd is None else vdd
    lines = [f"* vco_macro model, {len(runs)} runs",
             f".param vdd={supply_level} band0=0 band1=0 band2=0 vtune={MID_VTUNE}",
             common_sources(),
             "ven en_source 0 {vdd}", "rbias_en en_source bias_en 1k",
             "rbuf_en en_source buf_en 1k",
             CLAMP_PULSE,
             "cwire_outp outp 0 20f", "cwire_outn outn 0 20f",
             "nmacro vdd 0 vtune b0 b1 b2 bias_en clamp buf_en outp outn freq amp macro_model",
             model_card(parameters),
             ".control", "pre_osdi vco_macro.osdi", "set num_threads=1",
             "save v(outp) v(outn) v(freq) v(amp)"]
    for code, vtune, wrdata in runs:
        b0, b1, b2 = bits(code)
        lines += [f"alterparam band0={b0}", f"alterparam band1={b1}", f"alterparam band2={b2}",
                  f"alterparam vtune={vtune}", "reset",
                  f"tran {step_ps}p {stop_ns}n 0 {step_ps}p",
                  f"wrdata {wrdata} v(outp) v(outn) v(freq) v(amp)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


MODEL_NAMES = ["outp", "outn", "freq", "amp"]


def measured(path, names):
    wave = load_wrdata(path, names)
    time = wave["time"]
    start, stop = (1e-9 * edge for edge in WINDOW_NS)
    return (frequency(time, wave["outp"], wave["outn"], start, stop),
            amplitude(time, wave["outp"], wave["outn"], start, stop))


def main():
    header, netlist, directory = signoff_paths()
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI} is missing: run make model")
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {code: pool.submit(block_code, directory, code) for code in CODES}
        coupling_job = pool.submit(capacitors, directory, netlist)
        bias_job = pool.submit(bias_settling, directory)
        results = {code: job.result() for code, job in jobs.items()}
        coupling, output_coupling = coupling_job.result()
        tau_bias = bias_job.result()

    parameters, misfits = fit(results, coupling, output_coupling, tau_bias)
    (directory / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in sorted(parameters.items())))
    for name, value in sorted(parameters.items()):
        print(f"# {name} = {value:.6g}")
    for name, value in sorted(misfits.items()):
        print(f"fit_misfit_{name} = {value:.4g}")

    runs = [(code, MID_VTUNE, f"model_{code}.txt") for code in CODES]
    simulate(model_deck(parameters, runs, REFERENCE_NS, directory), directory, "model_runs",
             outputs=[wrdata for _, _, wrdata in runs])

    freq_errors, amp_errors = [], []
    for code in CODES:
        f_model, a_model = measured(directory / f"model_{code}.txt", MODEL_NAMES)
        f_ref, a_ref = measured(directory / f"reference_{code}.txt", WAVE_NAMES)
        freq_errors.append(100 * abs(f_model / f_ref - 1))
        amp_errors.append(100 * abs(a_model / a_ref - 1))
        print(f"f_code{code}_transistor_ghz = {1e-9 * f_ref:.4f}")
        print(f"f_code{code}_model_ghz = {1e-9 * f_model:.4f}")
        print(f"freq_error_code{code}_pct = {freq_errors[-1]:.2f}")
        print(f"amp_code{code}_transistor_mvpp = {1e3 * a_ref:.1f}")
        print(f"amp_code{code}_model_mvpp = {1e3 * a_model:.1f}")
        print(f"amp_error_code{code}_pct = {amp_errors[-1]:.2f}")
    print(f"freq_error_pct = {max(freq_errors):.2f}")
    print(f"amp_error_pct = {max(amp_errors):.2f}")
    print(f"runs = {startpoint.runs}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (MeasureError, SimulationError) as error:
        print(f"# {error}")
        status = 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
