"""Phase noise estimate by Leeson's equation with FM terms.

ngspice has no periodic noise analysis, so this is an estimate from .noise and
AC runs, never a measured phase noise.
"""

import math

BOLTZMANN = 1.380649e-23


class LeesonError(ValueError):
    """Inputs that give no meaningful estimate."""


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise LeesonError(f"{name} must be a positive number, got {value!r}")


def noise_factor(noise_voltage_density, impedance_magnitude, parallel_resistance, temperature):
    """F from the .noise density at the tank, referred back to a current through |Z|.

    The active negative-gm pair makes the tank impedance Rp / |1 - T|, not Rp, so
    the voltage density is divided by the same netlist's |Z| before it is compared
    with the thermal current noise of Rp.
    """
    _positive(noise_voltage_density=noise_voltage_density,
              impedance_magnitude=impedance_magnitude,
              parallel_resistance=parallel_resistance, temperature=temperature)
    current_density = (noise_voltage_density / impedance_magnitude) ** 2
    return current_density / (4 * BOLTZMANN * temperature / parallel_resistance)


def fm_term(source_density, sensitivity, offset):
    """S_x (df/dx)^2 / (2 df^2): one noise source that modulates the frequency."""
    _positive(source_density=source_density, offset=offset)
    if not math.isfinite(sensitivity):
        raise LeesonError(f"sensitivity must be finite, got {sensitivity!r}")
    return source_density * sensitivity ** 2 / (2 * offset ** 2)


def phase_noise(carrier, offset, quality, noise_factor_value, signal_power, temperature,
                fm_terms=()):
    """L(df) in dBc/Hz: 10 log10[(2 F k T / Ps)(1 + (f0 / 2 Q df)^2) + FM terms]."""
    _positive(carrier=carrier, offset=offset, quality=quality,
              noise_factor_value=noise_factor_value, signal_power=signal_power,
              temperature=temperature)
    thermal = (2 * noise_factor_value * BOLTZMANN * temperature / signal_power) * (
        1 + (carrier / (2 * quality * offset)) ** 2)
    return 10 * math.log10(thermal + sum(fm_terms))
