from pathlib import Path

import numpy as np
import pytest

from measure.waveform import (MeasureError, amplitude, check_polarity, frequency, load_wrdata,
                              settle_errors)

CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    return load_wrdata(CASES / name, ["positive", "negative"])


def test_sine_frequency_and_amplitude():
    wave = load("sine_1ghz.txt")
    measured = frequency(wave["time"], wave["positive"], wave["negative"], 2e-9, 18e-9)
    assert measured == pytest.approx(1.0e9, rel=1e-3)
    swing = amplitude(wave["time"], wave["positive"], wave["negative"], 2e-9, 18e-9)
    # 0.2 V peak per side is 0.8 Vpp differential: a factor of 2 either way fails
    assert swing == pytest.approx(0.8, rel=0.01)


def test_swapped_pair_is_caught():
    good = load("clamped_1ghz.txt")
    assert check_polarity(good["time"], good["positive"], good["negative"], 1.9e-9, +1) > 0.1
    swapped = load("clamped_1ghz_swapped.txt")
    with pytest.raises(MeasureError, match="swapped"):
        check_polarity(swapped["time"], swapped["positive"], swapped["negative"], 1.9e-9, +1)


def test_truncated_waveform_fails():
    wave = load("sine_1ghz_truncated.txt")
    with pytest.raises(MeasureError, match="covers"):
        frequency(wave["time"], wave["positive"], wave["negative"], 5e-9, 18e-9)


@pytest.mark.parametrize("name, message", [("garbled.txt", "garbled"),
                                           ("empty.txt", "empty"),
                                           ("missing.txt", "cannot read")])
def test_bad_input_fails_clearly(name, message):
    with pytest.raises(MeasureError, match=message):
        load(name)


def test_too_few_cycles_fails():
    wave = load("sine_1ghz.txt")
    with pytest.raises(MeasureError, match="crossings"):
        frequency(wave["time"], wave["positive"], wave["negative"], 2e-9, 4e-9)


def test_settle_errors_of_a_clean_sine_are_small():
    wave = load("sine_1ghz.txt")
    frequency_error, amplitude_error = settle_errors(
        wave["time"], wave["positive"], wave["negative"], 5e-9, 1.0e9, 0.8)
    assert frequency_error < 0.1
    assert amplitude_error < 1.0
    # against a reference half as fast the error reads 100%, and twice as fast leaves too few cycles
    frequency_error, _ = settle_errors(
        wave["time"], wave["positive"], wave["negative"], 5e-9, 0.5e9, 0.8)
    assert frequency_error == pytest.approx(100.0, abs=1.0)
    with pytest.raises(MeasureError, match="crossings"):
        settle_errors(wave["time"], wave["positive"], wave["negative"], 5e-9, 2.0e9, 0.8,
                      cycles=10)


def test_time_must_increase(tmp_path):
    path = tmp_path / "backwards.txt"
    np.savetxt(path, [[1e-9, 0.9, 1e-9, 0.9], [0.5e-9, 0.9, 0.5e-9, 0.9]])
    with pytest.raises(MeasureError, match="increase"):
        load_wrdata(path, ["positive", "negative"])
