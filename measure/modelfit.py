"""Parameter laws of the behavioural model, fitted to block simulations."""

import math

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import MeasureError


def compression(gm, amplitude, limit, sharpness=2.0):
    """Fundamental over small-signal value of a transconductor that saturates
    at limit (A): 1 at small swings, 4 limit / (pi gm A) at large ones, and
    sharpness sets the knee between them."""
    return (1.0 + (np.pi * gm * amplitude / (4.0 * limit)) ** sharpness) ** (-1.0 / sharpness)


def gm_small(ref, exponent, curvature, tail):
    """Small-signal gm against the tail, a parabola in log-log around 1 mA."""
    scaled = np.log(tail / 1e-3)
    return ref * np.exp(exponent * scaled + curvature * scaled ** 2)


def tail_law(codes, tails):
    """Base, per-bit and top currents of the band DAC: I = base + sum(bit_k * step_k),
    plus top at code 7 alone."""
    codes = np.asarray(codes, dtype=int)
    tails = np.asarray(tails, dtype=float)
    if len(codes) < 5 or len(set(codes.tolist())) != len(codes) or 7 not in codes.tolist():
        raise MeasureError(f"need five distinct codes with code 7 for the tail law, got {codes.tolist()}")
    matrix = np.column_stack([np.ones(len(codes))] + [(codes >> bit) & 1 for bit in range(3)]
                             + [(codes == 7).astype(int)])
    if np.linalg.matrix_rank(matrix) < 5:
        raise MeasureError(f"codes {codes.tolist()} do not set every bit and the top apart")
    solution, *_ = np.linalg.lstsq(matrix, tails, rcond=None)
    return tuple(float(value) for value in solution)


def transconductance_law(tails, amplitudes, values):
    """Small-signal law gm_small() against the tail, compressed with a limit of
    ratio * I and a sharpness, from (tail, peak input, fundamental) points; an
    amplitude of 0 is small-signal.

    Returns (ref, exponent, curvature, ratio, sharpness) and the worst
    relative misfit.
    """
    tails, amplitudes, values = (np.asarray(item, dtype=float) for item in
                                 (tails, amplitudes, values))
    if np.any(tails <= 0) or np.any(values <= 0):
        raise MeasureError("transconductance law needs positive tails and values")
    if np.count_nonzero(amplitudes > 0) < 3 or np.count_nonzero(amplitudes == 0) < 3:
        raise MeasureError("transconductance law needs three small-signal and three driven points")

    def model(parameters):
        log_ref, exponent, curvature, log_ratio, sharpness = parameters
        small = gm_small(math.exp(log_ref), exponent, curvature, tails)
        return small * compression(small, amplitudes, math.exp(log_ratio) * tails, sharpness)

    def residual(parameters):
        return np.log(model(parameters) / values)

    start = [math.log(np.median(values[amplitudes == 0])), 0.7, 0.0, math.log(0.5), 2.0]
    result = least_squares(residual, start,
                           bounds=([-20, 0.05, -1.0, -6, 0.5], [5, 2.0, 1.0, 6, 6.0]))
    if not result.success:
        raise MeasureError(f"transconductance law did not converge: {result.message}")
    log_ref, exponent, curvature, log_ratio, sharpness = result.x
    misfit = float(np.max(np.abs(model(result.x) / values - 1)))
    return (math.exp(log_ref), float(exponent), float(curvature), math.exp(log_ratio),
            float(sharpness)), misfit


def tank_law(tail2, tail3, amplitudes, conductances):
    """Tank conductance G = gtank + per_tail * I2 - negm(I3, A), with the negm
    pair's law as in transconductance_law, from (I2, I3, A, G) points.

    Returns (gtank, per_tail, negm_ref, negm_exponent, negm_ratio) and the
    worst misfit in siemens.
    """
    tail2, tail3, amplitudes, conductances = (np.asarray(item, dtype=float) for item in
                                              (tail2, tail3, amplitudes, conductances))
    if len(set(np.round(amplitudes, 4).tolist())) < 3:
        raise MeasureError("tank law needs three swings or more")

    def model(parameters):
        gtank, per_tail, log_ref, exponent, log_ratio = parameters
        small = math.exp(log_ref) * (tail3 / 1e-3) ** exponent
        negm = small * compression(small, amplitudes, math.exp(log_ratio) * tail3)
        return gtank + per_tail * tail2 - negm

    def residual(parameters):
        return (model(parameters) - conductances) / 1e-4

    negm_guess = max(1e-4, -float(np.min(conductances[amplitudes == 0])) + 1e-3)
    start = [1e-3, 0.0, math.log(negm_guess), 0.6, math.log(0.5)]
    result = least_squares(residual, start,
                           bounds=([-0.05, -10.0, -15, 0.05, -6], [0.05, 10.0, 0, 2.0, 6]))
    if not result.success:
        raise MeasureError(f"tank law did not converge: {result.message}")
    gtank, per_tail, log_ref, exponent, log_ratio = result.x
    misfit = float(np.max(np.abs(model(result.x) - conductances)))
    return (float(gtank), float(per_tail), math.exp(log_ref), float(exponent),
            math.exp(log_ratio)), misfit


def series(first, second):
    return first * second / (first + second)


def varactor_law(vtune, capacitance, coupling):
    """Tank capacitance against VTUNE as fixed + varactor in series with its
    coupling capacitor, the varactor going from low to high along a tanh.

    Returns (fixed, low, high, edge, width) and the worst misfit in farads.
    """
    vtune, capacitance = np.asarray(vtune, dtype=float), np.asarray(capacitance, dtype=float)
    if len(vtune) < 6:
        raise MeasureError(f"need six VTUNE points for the C-V law, got {len(vtune)}")
    if coupling <= 0:
        raise MeasureError(f"coupling capacitor of {coupling} F")

    # fitted in fF, so that every parameter moves on a scale near 1
    femto = capacitance / 1e-15
    coupling_ff = coupling / 1e-15

    def model(parameters):
        fixed, low, high, edge, width = parameters
        varactor = low + (high - low) * 0.5 * (1 + np.tanh((vtune - edge) / width))
        return fixed + series(varactor, coupling_ff)

    def residual(parameters):
        return model(parameters) - femto

    span = float(np.max(femto) - np.min(femto))
    if span <= 0 or femto[-1] <= femto[0]:
        raise MeasureError("the tank capacitance does not rise with VTUNE")
    start = [float(np.min(femto)) - 0.2 * span, 0.3 * span, 2.0 * span,
             float(vtune[np.argmin(np.abs(femto - np.min(femto) - span / 2))]), 0.2]
    result = least_squares(residual, start,
                           bounds=([0, 0.01, 0.01, 0.0, 0.02], [1e5, 1e5, 1e5, 2.0, 2.0]))
    if not result.success:
        raise MeasureError(f"C-V law did not converge: {result.message}")
    misfit = 1e-15 * float(np.max(np.abs(residual(result.x))))
    fixed, low, high, edge, width = result.x
    return (1e-15 * fixed, 1e-15 * low, 1e-15 * high, float(edge), float(width)), misfit


def tank_terms(parameters, tails, swing, omega, vtune):
    """The model's per-side terms at one swing and frequency, as the Verilog-A
    model computes them: tank admittance, Gm1 and Gm2 fundamentals, X swing
    and the gyrator's admittance at the tank."""
    tail1, tail2, tail3 = tails
    p = parameters

    def gm(name, tail, amplitude):
        small = gm_small(p[f"{name}_ref"], p[f"{name}_exponent"], p[f"{name}_curvature"], tail)
        return small * compression(small, amplitude, p[f"{name}_limit"] * tail,
                                   p[f"{name}_sharpness"])

    gm1 = gm("gm1", tail1, swing)
    negm = p["negm_ref"] * (tail3 / 1e-3) ** p["negm_exponent"]
    negm = negm * compression(negm, swing, p["negm_limit"] * tail3)
    varactor = p["varactor_low"] + (p["varactor_high"] - p["varactor_low"]) * 0.5 * (
        1 + np.tanh((vtune - p["varactor_edge"]) / p["varactor_width"]))
    c_tank = (p["ctank"] + p["ctank_per_tail"] * tail3 - p["ctank_swing"] * swing
              + series(varactor, p["coupling"]))
    loss_x = p["gx"] + p["gx_per_tail"] * tail1
    x_admittance = complex(loss_x, omega * p["cx"])
    x_swing = swing * gm1 / abs(x_admittance)
    gm2 = gm("gm2", tail2, x_swing)
    phase = p["gyrator_phase"] + p["gyrator_phase_swing"] * swing - p["gyrator_delay"] * omega
    tank = complex(p["gtank"] + p["gtank_per_tail"] * tail2 - negm, omega * c_tank)
    gyrator = gm1 * gm2 * complex(math.cos(phase), math.sin(phase)) / x_admittance
    return {"tank": tank, "gyrator": gyrator, "gm1": gm1, "gm2": gm2, "x_swing": x_swing,
            "c_tank": c_tank, "negm": negm}


REFINED = ("gm1_ref", "gm1_exponent", "gm1_curvature", "gm1_limit", "gm1_sharpness",
           "gm2_ref", "gm2_exponent", "gm2_curvature", "gm2_limit", "gm2_sharpness",
           "gyrator_phase", "gyrator_phase_swing", "gyrator_delay",
           "gtank", "gtank_per_tail", "negm_ref", "negm_exponent", "negm_limit",
           "ctank", "ctank_per_tail", "ctank_swing")
POSITIVE = {"gm1_ref", "gm1_limit", "gm1_sharpness", "gm2_ref", "gm2_limit", "gm2_sharpness",
            "negm_ref", "negm_limit"}


def refine(parameters, points, vtune):
    """All gyrator and tank laws at once, so that the model meets the driven
    blocks where the balance is decided.

    points holds dicts with kind "tank" (X shorted: gm1 and the tank
    admittance), "joint" (X free: the tank's whole admittance) or "small"
    (small-signal Gm1 Gm2 product), each with its tails, swing and omega.
    Returns the refined parameters and the worst misfit of each kind.
    """
    names = [name for name in REFINED if name in parameters]

    def unpack(vector):
        trial = dict(parameters)
        for name, value in zip(names, vector):
            trial[name] = math.exp(value) if name in POSITIVE else value
        return trial

    def residuals(vector, split=False):
        trial = unpack(vector)
        errors = {"tank": [], "joint": [], "small": []}
        for point in points:
            terms = tank_terms(trial, point["tails"], point["swing"], point["omega"], vtune)
            if point["kind"] == "tank":
                errors["tank"] += [math.log(terms["gm1"] / point["gm1"]),
                                   (terms["tank"].real - point["admittance"].real) / 1e-4,
                                   (terms["tank"].imag - point["admittance"].imag) / 1e-4]
            elif point["kind"] == "joint":
                difference = terms["tank"] + terms["gyrator"] - point["admittance"]
                errors["joint"] += [difference.real / 5e-5, difference.imag / 5e-5]
            else:
                product = terms["gm1"] * terms["gm2"]
                errors["small"] += [math.log(product / abs(point["product"])) / 0.1]
        if split:
            return errors
        return np.concatenate([np.array(values, dtype=float) for values in errors.values()])

    start = [math.log(parameters[name]) if name in POSITIVE else parameters[name] for name in names]
    # each parameter moves on its own scale; logs and angles on a fixed one
    scales = [0.05 if name in POSITIVE or name.endswith(("curvature", "exponent", "phase",
                                                         "phase_swing"))
              else max(abs(parameters[name]), 1e-30) for name in names]
    result = least_squares(residuals, start, x_scale=scales, max_nfev=2000)
    if not np.all(np.isfinite(result.x)):
        raise MeasureError("the joint refinement left the parameters undefined")
    refined = unpack(result.x)
    errors = residuals(result.x, split=True)
    misfits = {kind: float(np.max(np.abs(values))) if values else 0.0
               for kind, values in errors.items()}
    return refined, misfits


def worst_error(model, reference):
    """Largest relative error in percent of model against reference, both
    {code: value}, and its code. Every code must be in both, with a positive
    reference."""
    if not reference or set(model) != set(reference):
        raise MeasureError(f"codes differ: model {sorted(model)}, reference {sorted(reference)}")
    errors = {}
    for code, value in reference.items():
        if not value > 0 or not math.isfinite(model[code]):
            raise MeasureError(f"code {code}: model {model[code]} against reference {value}")
        errors[code] = 100.0 * abs(model[code] / value - 1.0)
    code = max(sorted(errors), key=lambda key: errors[key])
    return code, errors[code]
