import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from vetal import DataFileError, MeasurementError
from vetal import drive, model

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402

KNEE = -15.0


def soft_gain(power):
    return 12 - 10 * math.log10(1 + 10 ** ((power - KNEE) / 10))


def read_curve(path):
    rows = [line.split(",") for line in path.read_text().splitlines()
            if line and not line.startswith("#")][1:]
    return np.array([[float(value) for value in row] for row in rows]).T


def model_p1db(vsat, p, reference):
    """The fitted curve's input P1dB, read against the reference power as the sweep reads it."""
    amplitude = model.input_amplitude(reference)

    def excess(power):
        return model.relative_compression_db(model.input_amplitude(power), amplitude, vsat, p)[0] + 1
    return brentq(excess, reference, reference + 60, xtol=1e-9)


# saturation fit on a soft curve with a known compression point

def test_fit_holds_a_known_p1db(cases):
    powers, gains = read_curve(cases / "saturation_soft.csv")
    assert gains == pytest.approx([soft_gain(power) for power in powers], abs=1e-6)
    exact = brentq(lambda power: soft_gain(power) - soft_gain(powers[0]) + 1, -30, -10, xtol=1e-9)
    assert exact == pytest.approx(-20.85, abs=0.02)

    measured = drive.compression_point(powers, gains)
    vsat, p, residual = model.fit_saturation(powers, gains, measured)
    assert model_p1db(vsat, p, powers[0]) == pytest.approx(exact, abs=0.05)
    assert residual < 0.05
    assert model.SMOOTHNESS[0] < p < model.SMOOTHNESS[1]


@pytest.mark.parametrize("vsat, p", [(0.03, 1.0), (0.08, 0.6), (0.05, 3.0)])
def test_fit_recovers_a_rapp_curve(vsat, p):
    powers = np.concatenate([[-45.0, -40.0], np.arange(-30.0, -5.0, 0.5)])
    gains = 15 + model.compression_db(model.input_amplitude(powers), vsat, p)
    measured = drive.compression_point(powers, gains)
    fitted_vsat, fitted_p, residual = model.fit_saturation(powers, gains, measured)
    assert fitted_vsat == pytest.approx(vsat, rel=0.01)
    assert fitted_p == pytest.approx(p, rel=0.03)
    assert residual < 0.01


@pytest.mark.parametrize("powers, gains, p1db", [
    ([-45.0, -40.0], [12.0, 12.0], -20.0),
    ([-45.0, -40.0, -20.0], [12.0, float("nan"), 11.0], -20.0),
    ([-45.0, -20.0, -40.0], [12.0, 11.0, 12.0], -20.0),
    ([-45.0, -40.0, -20.0], [12.0, 12.0, 11.0], -50.0),
])
def test_fit_refuses_a_broken_curve(powers, gains, p1db):
    with pytest.raises(MeasurementError):
        model.fit_saturation(powers, gains, p1db)


# power against voltage

def test_input_amplitude_of_a_known_power():
    # -10 dBm available, matched 50 ohm input: 0.1 mW in 50 ohm is 0.1 V peak
    assert float(model.input_amplitude(-10.0)) == pytest.approx(0.1, rel=1e-12)
    assert float(model.input_amplitude(-4.0)) / float(model.input_amplitude(-10.0)) == \
        pytest.approx(math.sqrt(10 ** 0.6), rel=1e-12)


def test_factor_of_two_in_power_is_caught():
    # a curve made with the power doubled must fit to a vsat sqrt(2) off, not to the same one
    powers = np.concatenate([[-45.0, -40.0], np.arange(-30.0, -10.0, 0.5)])
    gains = 15 + model.compression_db(model.input_amplitude(powers + 10 * math.log10(2)), 0.05, 1.0)
    vsat, _, _ = model.fit_saturation(powers, gains, drive.compression_point(powers, gains))
    assert vsat == pytest.approx(0.05 / math.sqrt(2), rel=0.01)


# gain error, in both orders and with both signs

@pytest.mark.parametrize("first, second", [(20.3, 20.0), (20.0, 20.3), (-2.5, -2.2), (-2.2, -2.5)])
def test_gain_error_is_a_magnitude(first, second):
    assert model.gain_error_db(first, second) == pytest.approx(0.3, abs=1e-12)


def test_gain_error_refuses_a_missing_gain():
    with pytest.raises(MeasurementError):
        model.gain_error_db(float("nan"), 20.0)


# band fit

GRID = np.linspace(1e9, 120e9, 239)


@pytest.mark.parametrize("gain, fc, bw", [(18.0, 58e9, 14e9), (21.0, 61.5e9, 9e9)])
def test_band_fit_of_a_known_tank(gain, fc, bw):
    s21 = gain + model.tank_db(GRID, fc, bw)
    fitted = model.fit_band(GRID, s21)
    assert fitted == pytest.approx((gain, fc, bw), rel=1e-6)


def test_band_fit_reads_only_the_band():
    s21 = 18.0 + model.tank_db(GRID, 58e9, 14e9)
    outside = (GRID < 57e9) | (GRID > 64e9)
    s21[outside] += 10.0 * np.cos(GRID[outside] / 1e9)
    assert model.fit_band(GRID, s21) == pytest.approx((18.0, 58e9, 14e9), rel=1e-6)


def test_band_fit_is_not_pinned_at_the_test_frequency():
    # a small step at 60 GHz alone moves the fitted curve there by the point's leverage,
    # h = J (J'J)^-1 J' at that point, not by the whole step
    gain, fc, bw = 18.0, 58e9, 14e9
    inside = (GRID >= 57e9) & (GRID <= 64e9)
    points = GRID[inside]
    step = 1e-3
    at = int(np.argmin(np.abs(points - 60e9)))
    s21 = gain + model.tank_db(GRID, fc, bw)
    s21[np.flatnonzero(inside)[at]] += step

    def curve(values):
        return values[0] + model.tank_db(points, values[1] * 1e9, values[2] * 1e9)

    truth = np.array([gain, fc / 1e9, bw / 1e9])
    jacobian = np.stack([(curve(truth + shift) - curve(truth - shift)) / 2e-6
                         for shift in np.eye(3) * 1e-6], axis=1)
    leverage = (jacobian @ np.linalg.solve(jacobian.T @ jacobian, jacobian.T))[at, at]
    assert 0.1 < leverage < 0.9
    fitted = model.fit_band(GRID, s21)
    before = gain + model.tank_db(60e9, fc, bw)
    moved = fitted[0] + model.tank_db(60e9, fitted[1], fitted[2]) - before
    assert moved == pytest.approx(leverage * step, rel=0.02)


@pytest.mark.parametrize("damage", ["short", "nan", "shape"])
def test_band_fit_refuses_broken_data(damage):
    s21 = 18.0 + model.tank_db(GRID, 58e9, 14e9)
    frequency = GRID
    if damage == "short":
        frequency = GRID * 0.5
    elif damage == "nan":
        s21[np.argmin(np.abs(GRID - 60e9))] = np.nan
    else:
        s21 = s21[:-1]
    with pytest.raises(MeasurementError, match="band fit"):
        model.fit_band(frequency, s21)


# transistor runs as the bench reads them

def write_runs(folder, write_s2p, prefix="transistor"):
    frequency = np.linspace(1e9, 120e9, 239)
    response = 10 ** ((15 + model.tank_db(frequency, 60e9, 15e9)) / 20)
    parameters = np.zeros((len(frequency), 2, 2), dtype=complex)
    parameters[:, 1, 0] = response
    parameters[:, 0, 0] = 0.1
    for mode in drive.MODES:
        write_s2p(folder / f"{prefix}_{mode}.s2p", frequency, parameters)
        density = math.sqrt(3 * 4 * 1.380649e-23 * 290 * 50)
        (folder / f"{prefix}_noise_{mode}.txt").write_text(
            "".join(f" {value:.8e}  {density:.8e} \n" for value in np.linspace(50e9, 70e9, 21)))


def test_transistor_runs_read(tmp_path, write_s2p):
    write_runs(tmp_path, write_s2p)
    results = bench.read_small_signal(tmp_path, "transistor")
    for mode in drive.MODES:
        assert results[mode]["gain"] == pytest.approx(15.0, abs=1e-6)
        assert results[mode]["nf"] == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_missing_transistor_run_fails(tmp_path, write_s2p):
    write_runs(tmp_path, write_s2p)
    (tmp_path / "transistor_lg.s2p").unlink()
    with pytest.raises(DataFileError, match="transistor_lg.s2p: no such file"):
        bench.read_small_signal(tmp_path, "transistor")


def test_garbled_transistor_run_fails(tmp_path, write_s2p, cases):
    write_runs(tmp_path, write_s2p)
    (tmp_path / "transistor_noise_hg.txt").write_text((cases / "model_noise_garbled.txt").read_text())
    with pytest.raises(DataFileError, match="line 2: garbled line"):
        bench.read_small_signal(tmp_path, "transistor")


def curves(s21_db):
    return {"frequency": GRID, "s21_db": np.asarray(s21_db, dtype=float)}


@pytest.mark.parametrize("sign", [1, -1])
def test_band_error_is_the_largest_magnitude_in_the_band(sign):
    transistors = 18.0 + model.tank_db(GRID, 59e9, 12e9)
    behaviour = transistors.copy()
    behaviour[np.argmin(np.abs(GRID - 57e9))] += sign * 0.4
    behaviour[np.argmin(np.abs(GRID - 63e9))] -= sign * 0.7
    behaviour[np.argmin(np.abs(GRID - 70e9))] += 3.0
    assert bench.band_error(curves(transistors), curves(behaviour)) == pytest.approx(0.7, abs=1e-9)
    assert bench.band_error(curves(behaviour), curves(transistors)) == pytest.approx(0.7, abs=1e-9)


def test_band_error_refuses_other_grids_and_gaps():
    transistors = curves(18.0 + model.tank_db(GRID, 59e9, 12e9))
    shifted = {"frequency": GRID + 1e6, "s21_db": transistors["s21_db"]}
    with pytest.raises(MeasurementError, match="different grids"):
        bench.band_error(transistors, shifted)
    holed = curves(transistors["s21_db"].copy())
    holed["s21_db"][np.argmin(np.abs(GRID - 60e9))] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        bench.band_error(transistors, holed)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


# compiled model against its own parameters

@pytest.fixture(scope="module")
def compiled():
    if not bench.OSDI.is_file():
        pytest.fail(f"{bench.OSDI}: no compiled model, run make model first")
    return bench.OSDI


CARD = {"gain_hg": 20.0, "gain_lg": 12.0, "fc_hg": 58e9, "fc_lg": 61e9, "bw_hg": 14e9,
        "bw_lg": 18e9, "nf_hg": 4.0, "nf_lg": 9.0, "vsat_hg": 0.03, "vsat_lg": 0.07,
        "p_hg": 1.0, "p_lg": 0.8}


@pytest.fixture(scope="module")
def model_runs(compiled, tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_runs")
    card = model.model_card(CARD)
    bench.small_signal(folder, "model", lambda mode: bench.model_lines(card, mode, "1.2"), compiled)
    return folder


@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_compiled_model_gain_centre_and_noise(model_runs, mode):
    network = bench.rf.read_s2p(model_runs / f"model_{mode}.s2p")
    fc, bw, gain = CARD[f"fc_{mode}"], CARD[f"bw_{mode}"], CARD[f"gain_{mode}"]
    expected = gain + model.tank_db(60e9, fc, bw)
    assert bench.rf.gain_db(network, 60e9) == pytest.approx(expected, abs=0.01)
    assert bench.rf.worst_s11_db(network, 50e9, 70e9) < -40
    results = bench.read_small_signal(model_runs, "model")
    assert results[mode]["nf"] == pytest.approx(CARD[f"nf_{mode}"], abs=0.01)
