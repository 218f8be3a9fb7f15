#!/usr/bin/env python3
"""model: the Verilog-A model, fitted from block simulations, against the transistors at mid-VTUNE."""

import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from fixture import ROOT, bits, common_sources, cpu_seconds  # noqa: E402
from measure.fundamental import joint_balance, oscillation, phasor, two_port_balance  # noqa: E402
from measure.modelfit import (compression, gm_small, refine, series, tail_law,  # noqa: E402
                              tank_law, transconductance_law, varactor_law, worst_error)
from measure.ngspice import SimulationError, signoff_paths, supply  # noqa: E402
from measure.waveform import MeasureError, amplitude, frequency, load_wrdata  # noqa: E402
import startpoint  # noqa: E402
from startpoint import (CLAMP_PULSE, MID_VTUNE, WAVE_NAMES, analog, balanced_point, deck,  # noqa: E402
                        nodeset_lines, simulate, transients)

CODES = tuple(range(8))
PRINT_LOCK = threading.Lock()
OSDI = ROOT / "build" / "model" / "vco_macro.osdi"

# the transistors from the clamp, as the tuning bench runs them; at ff_cold the
# lowest code only starts to swing 14 ns after the release, and the frequency
# still falls by 0.4% from 20-26 ns to 26-32 ns at code 4
REFERENCE_NS = 60
WINDOW_NS = (40, 60)

# Driven blocks. Each port has a floating differential source, through 100 ohm
# (tank) or 1 kohm (X) and 20 pF per side, so that no drive loads a common
# mode. A port not driven is either shorted differentially by 200 pF or left
# free. A path is switched by its resistors (or 1 Gohm), so that every
# configuration keeps the operating point of one deck. Small-signal values come
# from every code. At the anchor codes each port is first driven alone at
# 1 GHz, and their balance sets the joint drive (the tank with X free), which
# is repeated where its own balance lies far from it. The other codes get
# their joint drive from the anchors' balance.
SMALL_HZ = 1e9
ANCHOR_CODES = (0, 4, 7)
# drive targets from the small-signal gain; the swings come out about a quarter lower
TANK_SWINGS = (0.15, 0.22, 0.3)
X_SWINGS = (0.15, 0.3)
# joint swings against the estimate's balance, which read about 10% low at tt
JOINT_SPREAD = (0.8, 1.05, 1.3)
RETRY = 0.03
DRIVE_STEP_PS = 20
# the ports alone settle within 2 ns, the tank with X free within 3
SETTLE_NS = {"t": 2, "x": 2, "free": 3}
DRIVE_PERIODS = 3
CV_CODE = 3
CV_VTUNE = tuple(round(0.2 + 0.1 * step, 2) for step in range(15))

PORTS = """
.param drive_t=0 drive_x=0 fdrive=1e9 path_t=1e9 path_x=1e9 short_t=1e9 short_x=1e9
vdrive_t drive_tp drive_tn dc 0 ac 2 sin(0 {2*drive_t} {fdrive})
vdrive_x drive_xp drive_xn dc 0 ac 2 sin(0 {2*drive_x} {fdrive})
rfloat_t drive_tn 0 1e9
rfloat_x drive_xn 0 1e9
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
             f"let gain = abs({across})"]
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
    keys = ["tail1", "tail2", "tail3"]
    keys += [f"{port}_{name}" for port in ("t", "x")
             for name in ("self_re", "self_im", "transfer_re", "transfer_im", "gain")]
    if code == CV_CODE:
        keys += [f"cv{index}_self_im" for index in range(len(CV_VTUNE))] + ["clamp_offset"]
    return {key: startpoint.read_value(log, key) for key in keys}


def driven(directory, code, name, drives):
    """Transients with the tank or X driven: drives holds (configuration,
    frequency, source amplitude, file)."""
    point = balanced_point(directory, code)
    control = [f"save {PORT_NODES}"]
    for configuration, hertz, level, wrdata in drives:
        port = "x" if configuration == "x" else "t"
        stop_ns = SETTLE_NS[configuration] + 1e9 * DRIVE_PERIODS / hertz
        control += [DRIVE[configuration], "alterparam drive_t=0", "alterparam drive_x=0",
                    f"alterparam drive_{port}={level:.6g}", f"alterparam fdrive={hertz:.6g}",
                    "reset", f"tran {DRIVE_STEP_PS}p {stop_ns:.3f}n 0 {DRIVE_STEP_PS}p",
                    f"wrdata {wrdata} {PORT_NODES}",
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


def drive_frequency(small, tanks, xs):
    """Balance of the ports measured one at a time at SMALL_HZ, which puts the
    joint drive within a few percent of the oscillation."""
    omega = 2 * math.pi * SMALL_HZ
    tank_self = [(0.0, complex(small["t_self_re"], small["t_self_im"]))]
    tank_transfer = [(0.0, complex(small["t_transfer_re"], small["t_transfer_im"]))]
    x_self = [(0.0, complex(small["x_self_re"], small["x_self_im"]))]
    x_transfer = [(0.0, complex(small["x_transfer_re"], small["x_transfer_im"]))]
    tank_self += [(tank["swing"], tank["self"]) for tank in tanks]
    tank_transfer += [(tank["swing"], tank["transfer"]) for tank in tanks]
    x_self += [(x["swing"], x["self"]) for x in xs]
    x_transfer += [(x["swing"], x["transfer"]) for x in xs]
    # a little past the largest drive, where the end segments carry on
    swing, balance = two_port_balance(omega, tank_self, tank_transfer, x_self, x_transfer,
                                      0.01, 1.3 * max(point[0] for point in tank_self))
    return balance / (2 * math.pi), swing


def joint_drives(directory, code, hertz, balance, name):
    """The tank with X free at three swings around balance."""
    drives = [("free", hertz, balance * spread, f"{name}_free{index}_{code}.txt")
              for index, spread in enumerate(JOINT_SPREAD)]
    driven(directory, code, f"{name}_{code}", drives)
    return [fundamentals(directory / wrdata, "free", hertz) for _, _, _, wrdata in drives]


def tank_points(small, tanks, omega):
    """The tank's own admittance at omega against its swing, X shorted: the
    small-signal point and the driven ones, each as a conductance and a
    capacitance."""
    points = [(0.0, complex(small["t_self_re"], small["t_self_im"] * omega / (2 * math.pi * SMALL_HZ)))]
    points += [(tank["swing"], complex(tank["self"].real, tank["self"].imag * omega / tank["omega"]))
               for tank in tanks]
    return points


def progress(text):
    """One line of progress from a worker thread, never run into another's."""
    with PRINT_LOCK:
        print(text, flush=True)


def small_signal_frequency(small):
    """Angular frequency of the small-signal balance at SMALL_HZ."""
    omega = 2 * math.pi * SMALL_HZ
    product = -complex(small["t_transfer_re"], small["t_transfer_im"]) * complex(
        small["x_transfer_re"], small["x_transfer_im"])
    balance, _ = oscillation(small["t_self_im"] / omega, small["x_self_im"] / omega, product,
                             small["x_self_re"])
    return balance


def settle_joint(directory, code, small, tanks, hertz, balance, joint):
    """A second joint round where the first one's own balance lies far from its
    drive or outside its swings; returns the joint drives kept, and their balance."""
    omega = 2 * math.pi * hertz
    balance_again, omega_again, inside = joint_balance(
        omega, tank_points(small, tanks, omega), [(free["swing"], free["self"]) for free in joint])
    if abs(omega_again / omega - 1) > RETRY or not inside:
        hertz = omega_again / (2 * math.pi)
        progress(f"# code {code}: second joint drive at {1e-9 * hertz:.4f} GHz around "
              f"{1e3 * balance_again:.1f} mV")
        joint = joint_drives(directory, code, hertz, balance_again, "again")
        omega = 2 * math.pi * hertz
        balance_again, omega_again, _ = joint_balance(
            omega, tank_points(small, tanks, omega),
            [(free["swing"], free["self"]) for free in joint])
    return joint, balance_again, omega_again


def anchor_code(directory, code, small):
    """Each port alone at SMALL_HZ, then the joint drive at their balance: the
    codes whose balance places the joint drives of the others."""
    gm1 = abs(complex(small["t_transfer_re"], small["t_transfer_im"]))
    gm2 = abs(complex(small["x_transfer_re"], small["x_transfer_im"]))
    x_per_tank = math.sqrt(gm1 * small["t_self_im"] / (gm2 * small["x_self_im"]))
    drives = [("t", SMALL_HZ, 2 * swing / small["t_gain"], f"estimate_t{index}_{code}.txt")
              for index, swing in enumerate(TANK_SWINGS)]
    drives += [("x", SMALL_HZ, 2 * swing * x_per_tank / small["x_gain"],
                f"estimate_x{index}_{code}.txt") for index, swing in enumerate(X_SWINGS)]
    driven(directory, code, f"estimate_{code}", drives)
    tanks = [fundamentals(directory / f"estimate_t{index}_{code}.txt", "t", SMALL_HZ)
             for index in range(len(TANK_SWINGS))]
    xs = [fundamentals(directory / f"estimate_x{index}_{code}.txt", "x", SMALL_HZ)
          for index in range(len(X_SWINGS))]
    hertz, balance = drive_frequency(small, tanks, xs)
    progress(f"# code {code}: joint drive at {1e-9 * hertz:.4f} GHz around {1e3 * balance:.1f} mV")
    joint = joint_drives(directory, code, hertz, balance, "joint")
    joint, balance, omega = settle_joint(directory, code, small, tanks, hertz, balance, joint)
    return joint, tanks, balance, omega


def placed_code(directory, code, small, anchors):
    """The joint drive of a code between the anchors, at their balance carried
    over by the small-signal frequencies."""
    anchor_codes = sorted(anchors)
    ratios = [anchors[anchor][2] / small_signal_frequency(anchors[anchor][3])
              for anchor in anchor_codes]
    swings = [anchors[anchor][1] for anchor in anchor_codes]
    omega = small_signal_frequency(small) * float(np.interp(code, anchor_codes, ratios))
    balance = float(np.interp(code, anchor_codes, swings))
    hertz = omega / (2 * math.pi)
    progress(f"# code {code}: joint drive at {1e-9 * hertz:.4f} GHz around {1e3 * balance:.1f} mV")
    return joint_drives(directory, code, hertz, balance, "joint")


def reference(directory, code):
    transients(directory, f"reference_{code}", code,
               [(MID_VTUNE, f"reference_{code}.txt")], REFERENCE_NS)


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
    """Time constant of the Gm2 tail after BIAS_EN rises, from its 1% settling (code 7).
    The band DAC's BUF_EN stays low, as it does through the macro's wake-up
    until after the clamp's release."""
    vdd = "{vdd}"
    circuit = "\n".join([
        ".option rshunt=1e9",
        "vdac_buf_en dac_buf_en 0 0",
        "ven_late late_source 0 pwl(0 0 2n 0 2.2n {vdd})",
        "rlate late_source bias_en_late 1k",
        "xbias vdd 0 iref bias_en_late vbn vbnc vbp vco_bias",
        "xdac vdd 0 vbn vbnc bias_en_late dac_buf_en b0 b1 b2 tail1 tail2 tail3 vco_band_dac",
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


def law_tail(parameters, tail, code):
    return parameters[f"tail{tail}_base"] + sum(
        bit * parameters[f"tail{tail}_bit{index}"] for index, bit in enumerate(bits(code))) + (
        parameters[f"tail{tail}_top"] if code == 7 else 0.0)


def gm_law_value(parameters, name, tail, swing):
    small = gm_small(*(parameters[f"{name}_{key}"] for key in GM_LAW[:3]), tail)
    return small * compression(small, swing, parameters[f"{name}_limit"] * tail,
                               parameters[f"{name}_sharpness"])


def fit(results, coupling, output_coupling, tau_bias):
    """Model parameters of one corner from the block simulations."""
    omega_small = 2 * math.pi * SMALL_HZ
    codes = sorted(results)
    small = {code: results[code][0] for code in codes}
    # driven points: (code, tank with X shorted) and (code, tank with X free)
    tanks = [(code, tank) for code in codes for tank in results[code][2]]
    frees = [(code, free) for code in codes for free in results[code][1]]
    parameters, misfits = {}, {}

    def ac(code, name):
        return complex(small[code][f"{name}_re"], small[code][f"{name}_im"])

    for tail in (1, 2, 3):
        law = tail_law(codes, [small[code][f"tail{tail}"] for code in codes])
        for name, value in zip(("base", "bit0", "bit1", "bit2", "top"), law):
            parameters[f"tail{tail}_{name}"] = value

    # X node: capacitance, and a loss that follows the Gm1 tail
    parameters["cx"] = float(np.mean([small[code]["x_self_im"] / omega_small for code in codes]))
    slope, intercept = np.polyfit([small[code]["tail1"] for code in codes],
                                  [small[code]["x_self_re"] for code in codes], 1)
    parameters["gx"], parameters["gx_per_tail"] = float(intercept), float(slope)

    # Gm1 against its tail and the tank swing, X shorted
    tails = [small[code]["tail1"] for code in codes] + [small[code]["tail1"] for code, _ in tanks]
    swings = [0.0] * len(codes) + [tank["swing"] for _, tank in tanks]
    values = [abs(ac(code, "t_transfer")) for code in codes] + [abs(tank["transfer"])
                                                               for _, tank in tanks]
    law, misfits["gm1"] = transconductance_law(tails, swings, values)
    parameters.update({f"gm1_{key}": value for key, value in zip(GM_LAW, law)})

    # tank conductance with the negm pair, and the tank capacitance, X shorted
    tail2 = [small[code]["tail2"] for code in codes] + [small[code]["tail2"] for code, _ in tanks]
    tail3 = [small[code]["tail3"] for code in codes] + [small[code]["tail3"] for code, _ in tanks]
    conductances = [small[code]["t_self_re"] for code in codes] + [tank["self"].real
                                                                   for _, tank in tanks]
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
    rows += [[1.0, small[code]["tail3"], tank["swing"]] for code, tank in tanks]
    caps = [small[code]["t_self_im"] / omega_small for code in codes]
    caps += [tank["self"].imag / tank["omega"] for _, tank in tanks]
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
    for code, free in frees:
        omega = free["omega"]
        # the tank's own admittance from its laws, since most codes have no tank drive
        tail2, tail3, swing = small[code]["tail2"], small[code]["tail3"], free["swing"]
        negm = parameters["negm_ref"] * (tail3 / 1e-3) ** parameters["negm_exponent"]
        negm *= compression(negm, swing, parameters["negm_limit"] * tail3)
        tank_here = complex(
            parameters["gtank"] + parameters["gtank_per_tail"] * tail2 - negm,
            omega * (fixed + per_tail * tail3 + per_volt * swing))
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

    # every gyrator and tank law at once, against the driven blocks
    points = []
    for code in codes:
        tails = tuple(law_tail(parameters, tail, code) for tail in (1, 2, 3))
        points.append({"kind": "tank", "tails": tails, "swing": 0.0, "omega": omega_small,
                       "gm1": abs(ac(code, "t_transfer")), "admittance": ac(code, "t_self")})
        points.append({"kind": "small", "tails": tails, "swing": 0.0, "omega": omega_small,
                       "product": -ac(code, "t_transfer") * ac(code, "x_transfer")})
        for tank in results[code][2]:
            points.append({"kind": "tank", "tails": tails, "swing": tank["swing"],
                           "omega": tank["omega"], "gm1": abs(tank["transfer"]),
                           "admittance": tank["self"]})
        for free in results[code][1]:
            points.append({"kind": "joint", "tails": tails, "swing": free["swing"],
                           "omega": free["omega"], "admittance": free["self"]})
    parameters, refined = refine(parameters, points, MID_VTUNE)
    for kind, value in refined.items():
        misfits[f"refined_{kind}"] = value

    # clamp, bias and buffer
    parameters["clamp_offset"] = abs(small[CV_CODE]["clamp_offset"])
    parameters["tau_bias"] = tau_bias
    # source gain B and a real output resistance R from each loaded complex gain
    # g = B Z_L / (Z_L + R + Z_C) at its drive frequency
    gains, resistances = [], []
    for _, free in frees:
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
             common_sources(reference=False),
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
        coupling_job = pool.submit(capacitors, directory, netlist)
        bias_job = pool.submit(bias_settling, directory)
        smalls = {code: job.result() for code, job in
                  {code: pool.submit(small_signal, directory, code) for code in CODES}.items()}
        anchor_jobs = {code: pool.submit(anchor_code, directory, code, smalls[code])
                       for code in ANCHOR_CODES}
        anchors = {}
        for code, job in anchor_jobs.items():
            joint, tanks, balance, omega = job.result()
            anchors[code] = (joint, balance, omega, smalls[code], tanks)
        placed = {code: pool.submit(placed_code, directory, code, smalls[code], anchors)
                  for code in CODES if code not in anchors}
        references = [pool.submit(reference, directory, code) for code in CODES]
        results = {}
        for code in CODES:
            if code in anchors:
                results[code] = (smalls[code], anchors[code][0], anchors[code][4])
            else:
                results[code] = (smalls[code], placed[code].result(), [])
        for job in references:
            job.result()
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

    frequencies, amplitudes = {}, {}
    for code in CODES:
        f_model, a_model = measured(directory / f"model_{code}.txt", MODEL_NAMES)
        f_ref, a_ref = measured(directory / f"reference_{code}.txt", WAVE_NAMES)
        frequencies[code] = (f_model, f_ref)
        amplitudes[code] = (a_model, a_ref)
        print(f"f_code{code}_transistor_ghz = {1e-9 * f_ref:.4f}")
        print(f"f_code{code}_model_ghz = {1e-9 * f_model:.4f}")
        print(f"freq_error_code{code}_pct = {100 * abs(f_model / f_ref - 1):.2f}")
        print(f"amp_code{code}_transistor_mvpp = {1e3 * a_ref:.1f}")
        print(f"amp_code{code}_model_mvpp = {1e3 * a_model:.1f}")
        print(f"amp_error_code{code}_pct = {100 * abs(a_model / a_ref - 1):.2f}")
    worst_code, worst = worst_error({code: pair[0] for code, pair in frequencies.items()},
                                    {code: pair[1] for code, pair in frequencies.items()})
    amp_code, amp_worst = worst_error({code: pair[0] for code, pair in amplitudes.items()},
                                      {code: pair[1] for code, pair in amplitudes.items()})
    print(f"freq_error_pct = {worst:.2f}")
    print(f"freq_error_worst_code = {worst_code}")
    print(f"amp_error_pct = {amp_worst:.2f}")
    print(f"amp_error_worst_code = {amp_code}")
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
