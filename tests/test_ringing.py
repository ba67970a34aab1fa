import math

import numpy as np
import pytest

from vetal import DataFileError, MeasurementError
from vetal import ringing

EARLY = (50e-12, 600e-12)
LATE = (1.5e-9, 2e-9)


def kick(rate, offset=0.9, amplitude=0.01, step=0.2e-12):
    time = np.arange(0, 2e-9 + step / 2, step)
    elapsed = time - 50e-12
    wave = np.where(elapsed > 0, amplitude * np.exp(rate * elapsed) * np.sin(2 * np.pi * 60e9 * elapsed), 0)
    return time, offset + wave


def decay_ratio(rate):
    # a decaying ring peaks first in each window: a quarter period after the kick,
    # and at the first crest after 1.5 ns
    first_crest = 50e-12 + 0.25 / 60e9
    late_crest = 50e-12 + (math.ceil((1.5e-9 - 50e-12) * 60e9 - 0.25) + 0.25) / 60e9
    return math.exp(rate * (late_crest - first_crest))


def test_known_decay():
    rate = -1 / 400e-12
    time, wave = kick(rate)
    assert ringing.ring_decay(time, wave, EARLY, LATE) == pytest.approx(decay_ratio(rate), rel=0.01)


def test_factor_of_two_in_rate_is_seen():
    slow = ringing.ring_decay(*kick(-1 / 400e-12), EARLY, LATE)
    fast = ringing.ring_decay(*kick(-2 / 400e-12), EARLY, LATE)
    assert fast == pytest.approx(slow ** 2, rel=0.03)


def test_growth_is_not_settled():
    decay = ringing.ring_decay(*kick(1 / 1e-9), EARLY, LATE)
    assert decay > 1
    assert not ringing.has_settled(decay)


def test_settled_threshold():
    assert ringing.has_settled(0.0099)
    assert not ringing.has_settled(0.01)


def test_offset_and_sign_do_not_matter():
    time, wave = kick(-1 / 300e-12, offset=1.1)
    _, flipped = kick(-1 / 300e-12, offset=0.0, amplitude=-0.01)
    assert ringing.ring_decay(time, wave, EARLY, LATE) == pytest.approx(
        ringing.ring_decay(time, flipped, EARLY, LATE), rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_node_in_either_order(order):
    time, quick = kick(-1 / 100e-12)
    _, slow = kick(-1 / 500e-12)
    waves = np.array([quick, slow])[list(order)]
    expected = ringing.ring_decay(time, slow, EARLY, LATE)
    assert ringing.ring_decay(time, waves, EARLY, LATE) == pytest.approx(expected, rel=1e-12)
    assert expected > 10 * ringing.ring_decay(time, quick, EARLY, LATE)


def test_unmoved_node_is_an_error():
    time, _ = kick(-1 / 400e-12)
    with pytest.raises(MeasurementError, match="did not move"):
        ringing.ring_decay(time, np.full_like(time, 0.9), EARLY, LATE)


def test_window_outside_run_is_an_error():
    time, wave = kick(-1 / 400e-12)
    with pytest.raises(MeasurementError, match="no samples"):
        ringing.ring_decay(time, wave, EARLY, (3e-9, 4e-9))


def test_reads_wrdata_columns(tmp_path):
    time, wave = kick(-1 / 400e-12)
    path = tmp_path / "kick.txt"
    np.savetxt(path, np.column_stack([time, wave, 2 * wave]))
    read_time, waves = ringing.read_waveforms(path)
    assert np.array_equal(read_time, time)
    assert waves.shape == (2, len(time))
    assert np.allclose(waves[1], 2 * wave)


def test_missing_file(tmp_path):
    with pytest.raises(DataFileError, match="absent.txt: no such file"):
        ringing.read_waveforms(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "too few samples"),
    ("0 1\n1e-12 1\n2e-12 x\n", "line 3: garbled"),
    ("0 1 2\n1e-12 1\n2e-12 1 2\n", "line 2: expected time"),
    ("0 1\n2e-12 1\n1e-12 1\n", "time does not increase"),
    ("0 1\n1e-12 nan\n2e-12 1\n", "line 2: value is not finite"),
])
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "kick.txt"
    path.write_text(text)
    with pytest.raises(DataFileError, match=message):
        ringing.read_waveforms(path)


@pytest.fixture(scope="module")
def kicked_tank(tmp_path_factory, cases, run_ngspice):
    folder = tmp_path_factory.mktemp("kick")
    return run_ngspice((cases / "kick_tank.sp").read_text(), folder)


def test_simulated_lossy_tank_decays(kicked_tank):
    # 2 kohm across 70 fF: the envelope falls as exp(-t / 280 ps)
    time, waves = ringing.read_waveforms(kicked_tank / "lossy.txt")
    decay = ringing.ring_decay(time, waves, EARLY, LATE)
    assert ringing.has_settled(decay)
    assert decay == pytest.approx(math.exp(-(1.5e-9 - 50e-12) / 280e-12), rel=0.5)


def test_simulated_negative_resistance_grows(kicked_tank):
    time, waves = ringing.read_waveforms(kicked_tank / "growing.txt")
    decay = ringing.ring_decay(time, waves, EARLY, LATE)
    assert not ringing.has_settled(decay)
    assert decay > 20
