"""Fundamentals of driven waveforms, and the oscillation of a gyrator tank from its admittances."""

import cmath
import math

import numpy as np

from measure.waveform import MeasureError


def phasor(time, value, frequency, stop, periods):
    """Complex amplitude at frequency over the last whole periods ending at stop.

    value(t) = Re(P exp(j 2 pi f t)) gives P. The record is resampled on a
    uniform grid, since ngspice's time points are not evenly spaced.
    """
    if frequency <= 0 or periods < 1:
        raise MeasureError(f"no fundamental at {frequency} Hz over {periods} periods")
    start = stop - periods / frequency
    step = np.median(np.diff(time)) if len(time) > 1 else 0.0
    if len(time) < 3 or time[0] > start + step or time[-1] < stop - step:
        raise MeasureError(
            f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, window is {start:.4g} to {stop:.4g} s")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds values that are not finite")
    samples = max(64, int(round(periods * 200)))
    grid = start + (np.arange(samples) + 0.5) * (stop - start) / samples
    sampled = np.interp(grid, time, value)
    rotation = np.exp(-2j * np.pi * frequency * grid)
    return complex(2.0 * np.mean(sampled * rotation))


def compression_limit(small, large, amplitude):
    """Output limit I of a transconductor i = I tanh-like, from its small-signal
    value and its fundamental at a peak input amplitude.

    The model's compression is 1 / sqrt(1 + (pi g A / 4 I)^2). A fundamental
    at or above the small-signal value has no limit in reach, which reads as
    infinity.
    """
    if small <= 0 or large <= 0 or amplitude <= 0:
        raise MeasureError(f"compression of {large:.4g} against {small:.4g} at {amplitude:.4g} V")
    ratio = large / small
    if ratio >= 1.0:
        return math.inf
    return math.pi * small * amplitude / (4.0 * math.sqrt(1.0 / ratio ** 2 - 1.0))


def oscillation(c_tank, c_x, product, g_x):
    """Angular frequency of the tank and gyrator at their balance, and the tank
    conductance that the negative-gm pair must cancel there (per side).

    product is Gm1 Gm2 as a complex number, whose angle is the gyrator's
    excess phase. The loop Y_T + Gm1 Gm2 / Y_X = 0 with Y = G + j w C splits
    into w^2 = (Re P + G_T G_X) / (C_T C_X) and G_T C_X + C_T G_X + Im P / w = 0.
    """
    if c_tank <= 0 or c_x <= 0:
        raise MeasureError(f"capacitances {c_tank:.4g} and {c_x:.4g} F cannot resonate")
    magnitude, angle = cmath.polar(product)
    if magnitude <= 0 or abs(angle) >= math.pi / 2:
        raise MeasureError(f"gyrator product {product} is not inductive")
    omega = math.sqrt(product.real / (c_tank * c_x))
    # the tank conductance enters w^2, so a few fixed-point passes settle both
    for _ in range(20):
        g_tank = -(c_tank * g_x + product.imag / omega) / c_x
        squared = (product.real + g_tank * g_x) / (c_tank * c_x)
        if squared <= 0:
            raise MeasureError("the losses leave no resonance")
        omega = math.sqrt(squared)
    return omega, g_tank


def interpolate(points, amplitude, extend=True):
    """Complex value at amplitude, linear between (amplitude, value) points and,
    with extend, along the end segments beyond them (else held at the ends)."""
    if len(points) < 2:
        raise MeasureError(f"need two points to interpolate, got {len(points)}")
    ordered = sorted(points, key=lambda point: point[0])
    amplitudes = np.array([point[0] for point in ordered])
    values = np.array([point[1] for point in ordered])
    if not extend:
        amplitude = min(max(amplitude, amplitudes[0]), amplitudes[-1])
    index = int(np.clip(np.searchsorted(amplitudes, amplitude) - 1, 0, len(ordered) - 2))
    low, high = amplitudes[index], amplitudes[index + 1]
    if high <= low:
        raise MeasureError(f"two points at the same amplitude {low:.4g}")
    weight = (amplitude - low) / (high - low)
    return complex(values[index] + weight * (values[index + 1] - values[index]))


def two_port_balance(omega_drive, tank_self, tank_transfer, x_self, x_transfer, low, high):
    """Swing and angular frequency at which the gyrator and tank, measured one
    port at a time at omega_drive, balance.

    Each argument but the bounds is a list of (peak swing per side, per-side
    admittance) points: the tank's self admittance and Gm1 against the tank
    swing, the X node's and Gm2 against the X swing. The X swing follows from
    Gm1 into the X admittance at the balance frequency. Raises when the tank's
    conductance does not cross the gyrator's need between low and high.
    """
    def state(swing):
        y_tank = interpolate(tank_self, swing)
        gm1 = interpolate(tank_transfer, swing)
        x_swing = swing * abs(gm1) / abs(interpolate(x_self, 0.0, extend=False))
        for _ in range(40):
            # X beyond its drives is held, so that Gm2 never crosses zero
            y_x = interpolate(x_self, x_swing, extend=False)
            gm2 = interpolate(x_transfer, x_swing, extend=False)
            omega, need = oscillation(y_tank.imag / omega_drive, y_x.imag / omega_drive,
                                      -gm1 * gm2, y_x.real)
            x_swing = swing * abs(gm1) / abs(complex(y_x.real, y_x.imag * omega / omega_drive))
        return omega, y_tank.real - need

    excess_low, excess_high = state(low)[1], state(high)[1]
    if excess_low * excess_high > 0:
        raise MeasureError(f"no balance between {low:.3g} and {high:.3g} V")
    for _ in range(40):
        middle = 0.5 * (low + high)
        excess = state(middle)[1]
        if excess * excess_low > 0:
            low, excess_low = middle, excess
        else:
            high = middle
    swing = 0.5 * (low + high)
    return swing, state(swing)[0]


def joint_balance(omega_drive, tank_self, joint_self):
    """Swing and angular frequency at which the tank with its gyrator, driven
    at omega_drive with X free, needs no drive, and whether that swing lies
    within the drives (outside them it is extrapolated).

    tank_self holds (swing, admittance) of the tank with X shorted, joint_self
    the same with X free. The gyrator's part is their difference, taken as an
    inductance in series with a resistance so that it moves with frequency.
    """
    def state(swing):
        tank = interpolate(tank_self, swing)
        gyrator = 1 / (interpolate(joint_self, swing) - tank)
        inductance, resistance = gyrator.imag / omega_drive, gyrator.real
        capacitance, conductance = tank.imag / omega_drive, tank.real
        if inductance <= 0 or capacitance <= 0:
            raise MeasureError(f"the gyrator is not inductive at {swing:.3g} V")

        def reactive(omega):
            return omega * capacitance + (1 / complex(resistance, omega * inductance)).imag

        low, high = 0.2 * omega_drive, 5 * omega_drive
        if reactive(low) * reactive(high) > 0:
            raise MeasureError(f"no resonance at {swing:.3g} V")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if reactive(middle) * reactive(low) > 0:
                low = middle
            else:
                high = middle
        omega = 0.5 * (low + high)
        return omega, conductance + (1 / complex(resistance, omega * inductance)).real

    swings = sorted(point[0] for point in joint_self)
    low, high = swings[0], swings[-1]
    excess_low, excess_high = state(low)[1], state(high)[1]
    if excess_low * excess_high > 0:
        # outside the drives: a straight line through the two ends, and the
        # frequency of the nearer end, for the next drive only
        if excess_high == excess_low:
            raise MeasureError(f"no balance between {low:.3g} and {high:.3g} V")
        swing = low - excess_low * (high - low) / (excess_high - excess_low)
        nearer = low if abs(excess_low) < abs(excess_high) else high
        return max(swing, 0.2 * low), state(nearer)[0], False
    for _ in range(40):
        middle = 0.5 * (low + high)
        excess = state(middle)[1]
        if excess * excess_low > 0:
            low, excess_low = middle, excess
        else:
            high = middle
    swing = 0.5 * (low + high)
    return swing, state(swing)[0], True
