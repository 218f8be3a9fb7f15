"""Frequency and amplitude of a differential waveform from ngspice wrdata output."""

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that cannot give a trustworthy figure."""


def load_wrdata(path, names):
    """Read an ngspice wrdata file whose columns are (time, value) pairs.

    Returns a dict with 'time' and one array per name. A missing file, an
    empty file or a column count that does not match the names raises.
    """
    try:
        raw = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read waveform ({error})") from error
    except ValueError as error:
        raise MeasureError(f"{path}: garbled waveform ({error})") from error
    if raw.size == 0:
        raise MeasureError(f"{path}: empty waveform")
    if raw.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path}: {raw.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: waveform holds values that are not finite")
    data = {"time": raw[:, 0]}
    for index, name in enumerate(names):
        data[name] = raw[:, 2 * index + 1]
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data


def _window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    # a record that ends early or starts late is truncated, never measured over what is left
    step = np.median(np.diff(time)) if len(time) > 1 else 0.0
    if len(time) < 3 or time[0] > start + step or time[-1] < stop - step:
        raise MeasureError(
            f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, window is {start:.4g} to {stop:.4g} s")
    return (time >= start) & (time <= stop)


def rising_crossings(time, value, level=0.0):
    """Times where value rises through level, by linear interpolation."""
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, positive, negative, start, stop, min_cycles=5):
    """Frequency of positive - negative from its rising zero crossings in [start, stop]."""
    inside = _window(time, start, stop)
    difference = positive[inside] - negative[inside]
    crossings = rising_crossings(time[inside], difference - np.mean(difference))
    if len(crossings) < min_cycles + 1:
        raise MeasureError(
            f"{len(crossings)} rising crossings in the window, need {min_cycles + 1}")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def amplitude(time, positive, negative, start, stop, min_cycles=3):
    """Peak-to-peak of positive - negative in [start, stop], as the mean of each cycle's span."""
    inside = _window(time, start, stop)
    local_time = time[inside]
    difference = positive[inside] - negative[inside]
    crossings = rising_crossings(local_time, difference - np.mean(difference))
    if len(crossings) < min_cycles + 1:
        raise MeasureError(
            f"{len(crossings)} rising crossings in the window, need {min_cycles + 1}")
    spans = []
    for first, last in zip(crossings[:-1], crossings[1:]):
        cycle = (local_time >= first) & (local_time <= last)
        spans.append(np.max(difference[cycle]) - np.min(difference[cycle]))
    return float(np.mean(spans))


def check_polarity(time, positive, negative, at, expected_sign, width=0.2e-9):
    """Raise unless positive - negative has the expected sign around time 'at'.

    The clamp holds a known differential offset, so a pair that was swapped in
    a netlist or a bench shows the opposite sign at its release.
    """
    near = (time >= at - width) & (time <= at)
    if not np.any(near):
        raise MeasureError(f"no samples before {at:.4g} s to check the polarity")
    value = float(np.mean(positive[near] - negative[near]))
    if np.sign(value) != np.sign(expected_sign):
        raise MeasureError(
            f"differential pair reads {value * 1e3:.1f} mV at {at:.4g} s, "
            f"expected the sign {'+' if expected_sign > 0 else '-'}: swapped pair")
    return value


def settle_errors(time, positive, negative, at, reference_frequency, reference_amplitude,
                  cycles=5):
    """Frequency and amplitude errors, in percent, over the cycles that follow time 'at'."""
    # half a period beyond the cycles, so that the count of crossings never hangs on an edge
    period = 1.0 / reference_frequency
    stop = at + (cycles + 0.5) * period
    local = frequency(time, positive, negative, at, stop, min_cycles=cycles - 1)
    local_amplitude = amplitude(time, positive, negative, at, stop, min_cycles=cycles - 2)
    return (100.0 * abs(local / reference_frequency - 1.0),
            100.0 * abs(local_amplitude / reference_amplitude - 1.0))
