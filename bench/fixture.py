"""Sources and loads shared by the command benches.

Every input comes through the impedance that the macro will see: IREF as 50 uA
sunk at DC, with 1 Mohm and 0.5 pF beside it at AC, logic through 1 kohm with
200 ps edges, VTUNE through 10 kohm with 2 pF, and each output into the
estimated prescaler input (40 fF in parallel with 20 kohm to 0.9 V).
"""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.ngspice import signoff_paths  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

WAVE_NODES = "v(outp) v(outn) v(xdut.tp) v(xdut.tn)"
WAVE_NAMES = ["outp", "outn", "tankp", "tankn"]

# A hundred steps a period at 1 GHz. Against 5 ps, the tuning bench's band
# edges moved by under 0.1% at tt on the extracted core, for 60% of the time.
STEP_PS = 10


def header_lines(extra_includes=()):
    header, netlist, _ = signoff_paths()
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in extra_includes]
    return "\n".join(lines)


# The clamped core has latched states, and the operating point often needs
# ngspice's transient fallback. A 1 Gohm shunt on every node lets Newton
# converge without it and costs well under 1 nA a node, so it stays out of the
# power-down bench.
CONVERGENCE = ".option rshunt=1e9"


# bias cell's wake-up logic once awake
AWAKE_HIGH = ("detect", "charging_n", "charging_stack", "en_buf", "vbp_wake", "wake_gate", "wake_n",
              "wake_n_stack")
AWAKE_LOW = ("charging", "en_n", "hold", "hold_stack", "vbnc_wake", "wake", "wake_timer",
             "timer_sink", "reservoir", "vbp_wake_low", "wake_mirror")


def awake_nodeset(bias, vdd="{vdd}"):
    """Newton starts with the bias cell's wake-up logic at its awake rails.

    Without it, gmin and source stepping fail under the kit's HSPICE
    compatibility mode and ngspice falls back to a transient operating point.
    With DETECT alone, tt converged and ff_hot did not.
    """
    nodes = [f"v({bias}.{net})={vdd}" for net in AWAKE_HIGH]
    nodes += [f"v({bias}.{net})=0" for net in AWAKE_LOW]
    return ".nodeset " + " ".join(nodes)


def cosim_lines(directory):
    """vco_wake with the co-simulated sequencer, for a deck run in directory.

    ngspice lowercases the deck and with it d_cosim's file name, so the compiled
    sequencer is linked into the run folder under a lowercase name.
    """
    link = Path(directory) / "vco_sequencer.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "logic" / "vco_sequencer.vvp")
    text = (ROOT / "spice" / "vco_wake_cosim.spice").read_text().replace(
        "$ROOT/build/logic/vco_sequencer.vvp", link.name)
    if "$ROOT" in text:
        raise MeasureError("vco_wake_cosim.spice names another file under $ROOT")
    return text


def cpu_seconds():
    """CPU time of this bench and the ngspice runs that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def finish(main):
    """Runs a bench's main, prints its CPU time and exits with its status."""
    try:
        status = main()
    except MeasureError as error:
        print(f"# {error}")
        status = 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)


def bits(code):
    if not 0 <= code <= 7:
        raise ValueError(f"band code {code} out of range")
    return [(code >> bit) & 1 for bit in range(3)]


REFERENCE_SOURCE = """
* reference current, fed apart from VDD so that it never counts as supply current;
* 50 uA sunk at DC, and the source's 1 Mohm returns through a DC block
vref_supply vref_supply 0 {vdd}
iref vref_supply iref 50u
rref iref iref_return 1meg
cref_block iref_return 0 1u
cref iref 0 0.5p
"""


def common_sources(vdd="{vdd}", reference=True):
    """Supply, IREF, band pins, VTUNE and output loads; code and VTUNE are the
    parameters band0, band1, band2 and vtune. The model has no IREF pin, so its
    decks leave the reference out."""
    iref = REFERENCE_SOURCE.replace("{vdd}", vdd) if reference else ""
    return f"""
vdd vdd 0 {vdd}
{iref}
* band code
vb0 b0_source 0 {{band0*{vdd.strip('{}')}}}
vb1 b1_source 0 {{band1*{vdd.strip('{}')}}}
vb2 b2_source 0 {{band2*{vdd.strip('{}')}}}
rb0 b0_source b0 1k
rb1 b1_source b1 1k
rb2 b2_source b2 1k

* tuning voltage from a loop filter
vvtune vtune_source 0 {{vtune}}
rvtune vtune_source vtune 10k
cvtune vtune 0 2p

* estimated prescaler inputs
vprescaler prescaler_bias 0 0.9
cloadp outp 0 40f
rloadp outp prescaler_bias 20k
cloadn outn 0 40f
rloadn outn prescaler_bias 20k
"""


def run_lines(runs, stop_ns, nodes=WAVE_NODES, step_ps=STEP_PS):
    """One transient for each (code, vtune, file) in runs, in a single ngspice process."""
    lines = []
    for code, vtune, wrdata in runs:
        b0, b1, b2 = bits(code)
        lines += [f"alterparam band0={b0}", f"alterparam band1={b1}",
                  f"alterparam band2={b2}", f"alterparam vtune={vtune}", "reset",
                  f"tran {step_ps}p {stop_ns}n 0 {step_ps}p",
                  f"wrdata {wrdata} {nodes}", "destroy all"]
    return "\n".join(lines)
