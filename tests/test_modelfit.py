import math

import numpy as np
import pytest

from measure.modelfit import (compression, gm_small, tail_law, tank_terms, transconductance_law,
                              varactor_law, worst_error)
from measure.waveform import MeasureError


def test_compression_ends():
    assert compression(2e-3, 0.0, 0.5e-3) == pytest.approx(1.0)
    # far past the knee the fundamental is 4 I / pi of a square wave
    gm, swing, limit = 2e-3, 10.0, 0.5e-3
    assert gm * swing * compression(gm, swing, limit) == pytest.approx(4 * limit / math.pi, rel=1e-3)


def test_tail_law_recovers_binary_weights_and_the_top():
    codes = list(range(8))
    tails = [100e-6 + 20e-6 * (code & 1) + 41e-6 * ((code >> 1) & 1) + 79e-6 * (code >> 2)
             + 37e-6 * (code == 7) for code in codes]
    law = tail_law(codes, tails)
    assert law == pytest.approx((100e-6, 20e-6, 41e-6, 79e-6, 37e-6), rel=1e-9)
    # in another order, the same law
    assert tail_law(codes[::-1], tails[::-1]) == pytest.approx(law, rel=1e-9)
    with pytest.raises(MeasureError):
        tail_law([0, 1, 2, 7], [tails[code] for code in (0, 1, 2, 7)])
    with pytest.raises(MeasureError):
        tail_law([0, 1, 2, 4, 6], [tails[code] for code in (0, 1, 2, 4, 6)])


def test_transconductance_law_recovers_a_known_law():
    truth = (4e-3, 0.7, 0.05, 0.6, 2.5)
    tails, swings, values = [], [], []
    for tail in (0.5e-3, 0.8e-3, 1.2e-3, 2e-3):
        small = gm_small(truth[0], truth[1], truth[2], tail)
        for swing in (0.0, 0.05, 0.1, 0.2):
            tails.append(tail)
            swings.append(swing)
            values.append(small * compression(small, swing, truth[3] * tail, truth[4]))
    law, misfit = transconductance_law(tails, swings, values)
    assert misfit < 1e-3
    assert law[0] == pytest.approx(truth[0], rel=1e-2)
    assert law[1] == pytest.approx(truth[1], rel=1e-2)
    # a law off by a factor of 2 cannot fit these points
    doubled = [2 * value if swing > 0 else value for value, swing in zip(values, swings)]
    _, misfit = transconductance_law(tails, swings, doubled)
    assert misfit > 0.05


def test_transconductance_law_needs_driven_points():
    with pytest.raises(MeasureError):
        transconductance_law([1e-3] * 4, [0.0] * 4, [1e-3] * 4)


def test_varactor_law_recovers_its_curve():
    vtune = np.linspace(0.2, 1.6, 15)
    coupling = 1.8e-12
    varactor = 130e-15 + (620e-15 - 130e-15) * 0.5 * (1 + np.tanh((vtune - 0.83) / 0.23))
    capacitance = 700e-15 + varactor * coupling / (varactor + coupling)
    (fixed, low, high, edge, width), misfit = varactor_law(vtune, capacitance, coupling)
    assert misfit < 0.5e-15
    assert edge == pytest.approx(0.83, abs=0.01)
    with pytest.raises(MeasureError, match="rise"):
        varactor_law(vtune, capacitance[::-1], coupling)


def test_tank_terms_resonate_where_expected():
    parameters = {"gm1_ref": 2e-3, "gm1_exponent": 0.5, "gm1_curvature": 0.0, "gm1_limit": 1e6,
                  "gm1_sharpness": 2.0, "gm2_ref": 20e-3, "gm2_exponent": 0.5,
                  "gm2_curvature": 0.0, "gm2_limit": 1e6, "gm2_sharpness": 2.0,
                  "negm_ref": 4e-3, "negm_exponent": 0.6, "negm_limit": 0.5,
                  "varactor_low": 0.1e-12, "varactor_high": 0.1e-12, "varactor_edge": 0.9,
                  "varactor_width": 0.2, "coupling": 1e-9, "ctank": 0.9e-12, "ctank_per_tail": 0.0,
                  "ctank_swing": 0.0, "cx": 0.5e-12, "gx": 0.0, "gx_per_tail": 0.0,
                  "gtank": 1e-3, "gtank_per_tail": 0.0, "gyrator_phase": 0.0,
                  "gyrator_phase_swing": 0.0, "gyrator_delay": 0.0}
    # 1 mA tails and no compression: L = Cx / (Gm1 Gm2) against about 1 pF
    omega = 1 / math.sqrt(0.5e-12 / (2e-3 * 20e-3) * (0.9e-12 + 0.1e-12 * 1e-9 / (1e-9 + 0.1e-12)))
    terms = tank_terms(parameters, (1e-3, 1e-3, 1e-3), 0.0, omega, 0.9)
    assert (terms["tank"] + terms["gyrator"]).imag == pytest.approx(0.0, abs=1e-9)


def test_worst_error_in_either_order():
    model = {0: 1.00, 1: 1.05, 2: 0.97}
    reference = {0: 1.0, 1: 1.0, 2: 1.0}
    assert worst_error(model, reference) == (1, pytest.approx(5.0))
    model = {0: 0.95, 1: 1.02, 2: 1.0}
    assert worst_error(model, reference) == (0, pytest.approx(5.0))


def test_worst_error_with_a_missing_or_garbled_code_fails():
    with pytest.raises(MeasureError, match="codes differ"):
        worst_error({0: 1.0}, {0: 1.0, 1: 1.0})
    with pytest.raises(MeasureError):
        worst_error({0: 1.0}, {0: 0.0})
    with pytest.raises(MeasureError):
        worst_error({0: float("nan")}, {0: 1.0})
