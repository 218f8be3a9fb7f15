import cmath
import math

import numpy as np
import pytest

from measure.fundamental import joint_balance, oscillation, phasor, two_port_balance
from measure.waveform import MeasureError

OMEGA = 2 * math.pi * 1e9


def uneven_time(stop, steps=4000, seed=3):
    # ngspice's steps are uneven; a fixed seed keeps the case the same
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, steps)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])


def test_phasor_of_a_known_sine():
    time = uneven_time(10e-9)
    value = 0.2 * np.cos(OMEGA * time + 0.3) + 0.9
    result = phasor(time, value, 1e9, 10e-9, 4)
    # a factor of 2 in amplitude or a swapped sign fails here
    assert abs(result) == pytest.approx(0.2, rel=2e-3)
    assert cmath.phase(result) == pytest.approx(0.3, abs=5e-3)
    flipped = phasor(time, -value, 1e9, 10e-9, 4)
    assert cmath.phase(flipped) == pytest.approx(0.3 - math.pi, abs=5e-3)


def test_phasor_of_a_truncated_or_garbled_record_fails():
    time = uneven_time(5e-9)
    value = np.cos(OMEGA * time)
    with pytest.raises(MeasureError, match="covers"):
        phasor(time, value, 1e9, 8e-9, 4)
    value[10] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        phasor(time, value, 1e9, 5e-9, 4)
    with pytest.raises(MeasureError):
        phasor(time, np.cos(OMEGA * time), 0.0, 5e-9, 4)


def test_oscillation_of_a_lossless_gyrator():
    omega, need = oscillation(1e-12, 0.5e-12, complex(1e-3 * 10e-3, 0), 0.0)
    assert omega == pytest.approx(math.sqrt(1e-5 / 0.5e-24), rel=1e-9)
    assert need == pytest.approx(0.0, abs=1e-12)


def test_oscillation_with_losses_and_phase():
    c_tank, c_x, g_x = 1e-12, 0.5e-12, 0.3e-3
    product = cmath.rect(2e-5, -0.05)
    omega, need = oscillation(c_tank, c_x, product, g_x)
    # the loop condition itself: (G_T + jwC_T)(G_X + jwC_X) + P = 0
    loop = complex(need, omega * c_tank) * complex(g_x, omega * c_x) + product
    assert abs(loop) < 1e-9 * abs(product)
    # the X loss asks the tank for negative conductance, the phase lag for less
    assert need < 0
    _, need_without_phase = oscillation(c_tank, c_x, complex(abs(product), 0), g_x)
    assert need > need_without_phase


def test_oscillation_rejects_garbled_inputs():
    with pytest.raises(MeasureError):
        oscillation(-1e-12, 0.5e-12, complex(2e-5, 0), 0.0)
    with pytest.raises(MeasureError, match="inductive"):
        oscillation(1e-12, 0.5e-12, complex(-2e-5, 0), 0.0)


def linear_tank(swing):
    # tank conductance crossing -C_T G_X / C_X at a known swing
    return complex(-2e-3 + 10e-3 * swing, OMEGA * 1e-12)


def test_two_port_balance_finds_the_known_swing_in_either_order():
    g_x, c_x = 0.2e-3, 0.5e-12
    swings = [0.0, 0.1, 0.2, 0.3]
    tank_self = [(swing, linear_tank(swing)) for swing in swings]
    gm1 = [(swing, complex(1.5e-3, 0)) for swing in swings]
    x_self = [(swing, complex(g_x, OMEGA * c_x)) for swing in swings]
    gm2 = [(swing, complex(-12e-3, 0)) for swing in swings]
    swing, omega = two_port_balance(OMEGA, tank_self, gm1, x_self, gm2, 0.01, 0.3)
    need = -1e-12 * g_x / c_x
    assert swing == pytest.approx((need + 2e-3) / 10e-3, rel=1e-4)
    expected, _ = oscillation(1e-12, c_x, complex(18e-6, 0), g_x)
    assert omega == pytest.approx(expected, rel=1e-6)
    reversed_swing, _ = two_port_balance(OMEGA, tank_self[::-1], gm1[::-1], x_self[::-1],
                                         gm2[::-1], 0.01, 0.3)
    assert reversed_swing == pytest.approx(swing, rel=1e-9)


def test_two_port_balance_without_crossing_fails():
    swings = [0.0, 0.3]
    tank_self = [(swing, complex(-5e-3, OMEGA * 1e-12)) for swing in swings]
    gm1 = [(swing, complex(1e-3, 0)) for swing in swings]
    gm2 = [(swing, complex(-1e-3, 0)) for swing in swings]
    x_self = [(swing, complex(0.2e-3, OMEGA * 0.5e-12)) for swing in swings]
    with pytest.raises(MeasureError, match="no balance"):
        two_port_balance(OMEGA, tank_self, gm1, x_self, gm2, 0.01, 0.3)


def joint_points(inductance, swings):
    tank = [(swing, linear_tank(swing)) for swing in swings]
    joint = [(swing, linear_tank(swing) + 1 / complex(0.0, OMEGA * inductance))
             for swing in swings]
    return tank, joint


def test_joint_balance_of_a_known_resonance():
    inductance = 20e-9
    tank, joint = joint_points(inductance, [0.1, 0.2, 0.3])
    swing, omega, inside = joint_balance(OMEGA, tank, joint)
    assert inside
    assert swing == pytest.approx(0.2, rel=1e-4)
    assert omega == pytest.approx(1 / math.sqrt(inductance * 1e-12), rel=1e-6)
    swing_reversed, _, _ = joint_balance(OMEGA, tank[::-1], joint[::-1])
    assert swing_reversed == pytest.approx(swing, rel=1e-9)


def test_joint_balance_outside_the_drives_is_flagged():
    tank, joint = joint_points(20e-9, [0.25, 0.3, 0.35])
    swing, _, inside = joint_balance(OMEGA, tank, joint)
    assert not inside
    assert swing == pytest.approx(0.2, rel=1e-3)


def test_joint_balance_of_a_capacitive_gyrator_fails():
    tank = [(swing, linear_tank(swing)) for swing in (0.1, 0.3)]
    joint = [(swing, linear_tank(swing) + complex(0.0, 1e-3)) for swing in (0.1, 0.3)]
    with pytest.raises(MeasureError, match="inductive"):
        joint_balance(OMEGA, tank, joint)
