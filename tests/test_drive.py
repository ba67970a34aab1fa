import math
import sys
from pathlib import Path

import numpy as np
import pytest

from vetal import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import drive_sweep  # noqa: E402

SMALL_SIGNAL = 14.0
# gain falls as 10 log10(1 + P / Pc): 1 dB down where P / Pc = 10^0.1 - 1
KNEE = -10.0
EXACT_P1DB = KNEE + 10 * math.log10(10 ** 0.1 - 1)


def soft_gain(powers):
    return SMALL_SIGNAL - 10 * np.log10(1 + 10 ** ((np.asarray(powers) - KNEE) / 10))


# known answer: about 5.87 dB below the knee, input-referred

def test_soft_curve_known_answer():
    powers = np.arange(-45.0, 0.5, 0.25)
    p1db = drive_sweep.compression_point(powers, soft_gain(powers))
    assert EXACT_P1DB == pytest.approx(-15.868, abs=1e-3)
    assert p1db == pytest.approx(EXACT_P1DB, abs=0.02)


def test_coarse_steps_stay_close():
    powers = np.arange(-45.0, 0.5, 1.0)
    p1db = drive_sweep.compression_point(powers, soft_gain(powers))
    assert p1db == pytest.approx(EXACT_P1DB, abs=0.1)


# straight lines between points: the crossing is exact

def test_interpolates_between_points():
    powers = [-30.0, -20.0, -10.0, 0.0]
    gains = [10.0, 10.0, 8.0, 4.0]
    assert drive_sweep.compression_point(powers, gains) == pytest.approx(-15.0, abs=1e-9)


def test_reference_is_the_lowest_power_not_the_peak():
    # 0.5 dB of expansion ahead of compression must not move the reference
    powers = [-40.0, -30.0, -20.0, -10.0]
    gains = [10.0, 10.5, 9.0, 8.0]
    assert drive_sweep.compression_point(powers, gains) == pytest.approx(-20.0, abs=1e-9)


def test_compression_depth_is_a_parameter():
    powers = np.arange(-45.0, 0.5, 0.25)
    three_db = drive_sweep.compression_point(powers, soft_gain(powers), compression=3.0)
    assert three_db == pytest.approx(KNEE, abs=0.02)


# failures

def test_flat_curve_raises():
    powers = np.arange(-45.0, 0.5, 1.0)
    with pytest.raises(MeasurementError, match="no compression point"):
        drive_sweep.compression_point(powers, np.full(powers.shape, SMALL_SIGNAL))


def test_too_little_compression_raises():
    powers = np.arange(-45.0, 0.5, 1.0)
    gains = SMALL_SIGNAL - 0.9 * (powers - powers[0]) / (powers[-1] - powers[0])
    with pytest.raises(MeasurementError):
        drive_sweep.compression_point(powers, gains)


def test_unsorted_powers_raise():
    with pytest.raises(MeasurementError):
        drive_sweep.compression_point([-30.0, -40.0, -20.0], [10.0, 10.0, 8.0])


def test_missing_gain_raises():
    with pytest.raises(MeasurementError):
        drive_sweep.compression_point([-40.0, -30.0, -20.0], [10.0, float("nan"), 8.0])


# stimulus

def test_source_amplitude_makes_the_power_available():
    # a matched 50 ohm load takes half the source voltage and all the available power
    for power in (-40.0, -20.0, 0.0):
        peak = drive_sweep.source_amplitude(power) / 2
        delivered = peak ** 2 / 2 / 50.0
        assert 10 * math.log10(delivered / 1e-3) == pytest.approx(power, abs=1e-9)
