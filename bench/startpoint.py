"""vco_analog built from its cells, started at its balanced operating point.

The undamped tank has a balanced point (TP = TN, XP = XN) and two latched
ones, and from a cold start Newton, gmin and source stepping all failed on it
under the kit's HSPICE compatibility mode. We reach the balanced point in
three steps that each converge on their own, with no voltage of today's core
written in:
  1. bias cell and band DAC alone, the DAC tails held at VDD/2;
  2. DAC, core, clamp and buffers, with VBN, VBNC and VBP forced to the
     levels from step 1 and 100 ohm between TP and TN;
  3. the whole circuit with the same 100 ohm, started from steps 1 and 2.
The 100 ohm carries no current at a symmetric point, so the point of step 3
is also the balanced point of the undamped circuit. Every transient of a code
starts Newton there with the clamp off, so that the nodeset holds, and then
pulses the clamp to set the X offset, which starts the oscillation the same
way in every run.
"""

import re
from pathlib import Path

from fixture import STEP_PS, WAVE_NAMES, awake_nodeset, bits, common_sources, header_lines
from measure.bands import nearest
from measure.ngspice import SimulationError, run
from measure.waveform import MeasureError, frequency, load_wrdata

MID_VTUNE = 0.9
TAILS = (1, 2, 3)
WAVE_NODES = "v(outp) v(outn) v(tp) v(tn)"

# Without mismatch the balanced point is symmetric to well under this, and the
# undamped decks must land on it to within the same.
BALANCE_LIMIT = 1e-3

# With mismatch the damped point sits a few mV off symmetry. A latched point
# sits hundreds of mV off, so this still tells the two apart.
LATCH_LIMIT = 50e-3

DAMPER = "rdamp tp tn 100"

# The clamp lets go 2.2 ns into every transient.
RELEASE_NS = 2.2
CLAMP_PULSE = ("vclamp clamp_source 0 pwl(0 0 0.2n 0 0.4n {vdd} 2n {vdd} 2.2n 0)\n"
               "rclamp clamp_source clamp 1k")

runs = 0


def simulate(deck_text, directory, name, outputs=()):
    global runs
    log = run(deck_text, directory, name, outputs=outputs)
    runs += 1
    return log


def deck(title, code, vtune, circuit, control, nodeset="", vdd="{vdd}"):
    b0, b1, b2 = bits(code)
    return f"""* {title}
{header_lines()}
.param band0={b0} band1={b1} band2={b2} vtune={vtune}
{common_sources(vdd)}
ven en_source 0 {vdd}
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
    lines.append("xdac vdd 0 vbn vbnc bias_en buf_en b0 b1 b2 tail1_dac tail2_dac tail3_dac "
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
        "cwire_outp outp 0 20f",
        "cwire_outn outn 0 20f",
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


def operating_point(directory, name, title, code, circuit, nodeset="", vdd="{vdd}"):
    simulate(deck(title, code, MID_VTUNE, circuit, f"op\nprint all > {name}.txt", nodeset, vdd),
             directory, name, outputs=[f"{name}.txt"])
    return node_voltages(Path(directory) / f"{name}.txt")


def bias_levels(vdd):
    """Rough levels of the bias cell's analog nodes and lines, after the cmloop
    bench. With the wake-up logic alone set, step 1 fell back to a transient at
    ff_cold with a 1.8 V supply."""
    supply = vdd.strip("{}")
    below_vdd = {"detect": 0.12, "detect_sink": 0.86, "keep_gate": 1.19, "keep_mirror": 1.2,
                 "sense_gate": 1.16, "vbp_wake_mid": 1.18}
    above_vss = {"in_drain": 0.2, "in_mid": 0.2, "keep_bottom": 0.19, "keep_source": 0.2,
                 "sense_bottom": 0.17, "sense_source": 0.18, "vbp_low": 0.2, "vbp_mid": 0.2}
    entries = [f"v(xbias.{node})={{{supply}-{drop}}}" for node, drop in below_vdd.items()]
    entries += [f"v(xbias.{node})={level}" for node, level in above_vss.items()]
    entries += ["v(vbn)=0.78", "v(vbnc)=1.02", f"v(vbp)={{{supply}-1.18}}"]
    return ".nodeset " + " ".join(entries)


# vco_analog's own nets, and its pins, which keep their names at the top of a
# deck around vco_top, except the enables, which are nets of vco_top
ANALOG_NETS = {"tp", "tn", "xp", "xn", "pgt", "pgx", "vbn", "vbnc", "vbp", "tail1", "tail2", "tail3"}
TOP_PINS = {"vdd", "iref", "vtune", "b0", "b1", "b2", "outp", "outn"}
ENABLES = {"bias_en", "clamp", "buf_en"}


def top_nodeset(point, enables="xdut."):
    """The balanced point of vco_analog built from its cells, under the names
    that a deck around vco_top as xdut gives its nodes. The enables sit under
    the prefix enables, which is empty where the bench drives them itself. The
    point comes from another draw of the mismatch, so it only starts Newton
    near this die's own point."""
    named = {}
    for node, value in point.items():
        if node in ENABLES:
            named[f"{enables}{node}"] = value
        elif node in ANALOG_NETS or node.startswith("x"):
            named[f"xdut.xanalog.{node}"] = value
        elif node in TOP_PINS:
            named[node] = value
    return nodeset_lines(named)


_points = {}


def balanced_point(directory, code, vdd="{vdd}"):
    """The balanced point of a code at a supply, found once in each bench."""
    key = (str(directory), code, vdd)
    if key in _points:
        return _points[key]
    suffix = f"{code}" if vdd == "{vdd}" else f"{code}_{vdd}v"
    # The 1 Gohm shunts let source stepping finish where it failed at ff_cold.
    # They move the bias lines by parts per million, and steps 2 and 3 run
    # without them.
    bias_circuit = "\n".join([
        ".option rshunt=1e9",
        "vclamp clamp 0 0",
        "xbias vdd 0 iref bias_en vbn vbnc vbp vco_bias",
        "xdac vdd 0 vbn vbnc bias_en buf_en b0 b1 b2 tail1 tail2 tail3 vco_band_dac",
        *(f"vpark{tail} tail{tail} 0 {{{vdd.strip('{}')}/2}}" for tail in TAILS),
        "cwire_vbn vbn 0 40f",
        "cwire_vbnc vbnc 0 40f",
        "cwire_vbp vbp 0 40f",
    ])
    bias = operating_point(directory, f"bias_op_{suffix}", "bias lines", code, bias_circuit,
                           awake_nodeset("xbias", vdd) + "\n" + bias_levels(vdd), vdd)

    forced = [f"vforce_{line} {line} 0 {bias[line]:.9g}" for line in ("vbn", "vbnc", "vbp")]
    # IREF has no load here, and its source's 1 Mohm returns through a DC
    # block, so the pin is held at its level from step 1
    forced.append(f"vforce_iref iref 0 {bias['iref']:.9g}")
    core_circuit = "\n".join(["vclamp clamp 0 0", *forced, analog(bias=False), DAMPER])
    core = operating_point(directory, f"core_op_{suffix}", "core on forced bias lines", code,
                           core_circuit, vdd=vdd)

    # step 1's IREF level stands in the nodeset
    core.pop("iref")
    circuit = "\n".join(["vclamp clamp 0 0", analog(), DAMPER])
    point = operating_point(directory, f"balanced_op_{suffix}", "balanced point, damped", code,
                            circuit, nodeset_lines({**bias, **core}), vdd)
    for first, second in (("tp", "tn"), ("xp", "xn")):
        if abs(point[first] - point[second]) > LATCH_LIMIT:
            raise SimulationError(f"the damped point is not balanced: {first} - {second} = "
                                  f"{point[first] - point[second]:.3e} V")
    _points[key] = point
    return point


def transients(directory, name, code, runs_of_code, stop_ns, vdd="{vdd}", nodes=WAVE_NODES,
               step_ps=STEP_PS, extra=""):
    """One ngspice process for a code: a transient for each (vtune, file) in
    runs_of_code, each started at the code's balanced point."""
    point = balanced_point(directory, code, vdd)
    control = [f"save {nodes}"]
    for vtune, wrdata in runs_of_code:
        control += [f"alterparam vtune={vtune}", "reset",
                    f"tran {step_ps}p {stop_ns}n 0 {step_ps}p",
                    f"wrdata {wrdata} {nodes}", "destroy all"]
    circuit = "\n".join([CLAMP_PULSE, analog(), extra])
    simulate(deck(name, code, MID_VTUNE, circuit, "\n".join(control), nodeset_lines(point), vdd),
             directory, name, outputs=[wrdata for _, wrdata in runs_of_code])


# At ff_cold the sink-only clamp leaves the tank still about 14 ns after the
# release, and the frequency then settles from a few percent high. A window of
# 15 to 30 ns read code 2 at 1.045 GHz (1.02 GHz settled) and picked code 1.
SEARCH_STOP_NS = 50


def band_search(directory, target=1.0, stop_ns=SEARCH_STOP_NS, window_ns=15, step_ps=STEP_PS):
    """Code nearest the target at mid-VTUNE.

    The band DAC raises every tail with the code, so the frequency rises with
    it. We bisect for the lowest code at or above the target and compare it
    with the code below: at most four short runs instead of eight.
    """
    found = {}

    def measured(code):
        if code not in found:
            name = f"search_{code}"
            transients(directory, name, code, [(MID_VTUNE, f"{name}.txt")], stop_ns,
                       step_ps=step_ps)
            wave = load_wrdata(Path(directory) / f"{name}.txt", WAVE_NAMES)
            try:
                found[code] = 1e-9 * frequency(wave["time"], wave["outp"], wave["outn"],
                                               1e-9 * (stop_ns - window_ns), 1e-9 * stop_ns)
            except MeasureError as error:
                # a code that does not oscillate within the run cannot be nearest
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
    return nearest(candidates, target)
