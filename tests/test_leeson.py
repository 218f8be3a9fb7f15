import math

import pytest

from measure.leeson import BOLTZMANN, LeesonError, fm_term, noise_factor, phase_noise


def test_thermal_noise_of_rp_alone_gives_f_of_one():
    resistance = 2000.0
    density = math.sqrt(4 * BOLTZMANN * 300 * resistance)
    assert noise_factor(density, resistance, resistance, 300) == pytest.approx(1.0)


def test_loop_gain_does_not_hide_noise():
    # the same current noise across Rp/|1 - T| with T = 3 must give the same F, not (T - 1)^2 less
    resistance = 2000.0
    current = math.sqrt(4 * BOLTZMANN * 300 / resistance)
    impedance = resistance / 2
    assert noise_factor(current * impedance, impedance, resistance, 300) == pytest.approx(1.0)


def test_leeson_known_value():
    # F = 2, Ps = 1 mW, Q = 5, 1 GHz, 1 MHz offset
    expected = 10 * math.log10(2 * 2 * BOLTZMANN * 300 / 1e-3 * (1 + (1e9 / (2 * 5 * 1e6)) ** 2))
    assert phase_noise(1e9, 1e6, 5, 2, 1e-3, 300) == pytest.approx(expected)
    assert expected == pytest.approx(-127.8, abs=0.1)


def test_factor_two_in_power_is_three_db():
    low = phase_noise(1e9, 1e6, 5, 2, 1e-3, 300)
    high = phase_noise(1e9, 1e6, 5, 2, 2e-3, 300)
    assert low - high == pytest.approx(3.01, abs=0.01)


def test_fm_term_adds():
    base = phase_noise(1e9, 1e6, 5, 2, 1e-3, 300)
    term = fm_term(1e-22, 1e12, 1e6)
    assert term == pytest.approx(1e-22 * 1e24 / 2e12)
    assert phase_noise(1e9, 1e6, 5, 2, 1e-3, 300, [term]) > base


@pytest.mark.parametrize("arguments", [(1e9, 1e6, 0, 2, 1e-3, 300),
                                       (1e9, 1e6, 5, 2, -1e-3, 300),
                                       (1e9, 1e6, 5, float("nan"), 1e-3, 300)])
def test_bad_inputs_fail(arguments):
    with pytest.raises(LeesonError):
        phase_noise(*arguments)
