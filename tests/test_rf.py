import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from vetal import DataFileError, FrequencyRangeError, MeasurementError
from vetal import rf

GHZ = 1e9


def two_port(frequencies, s11=0.0, s21=0.0, s12=0.0, s22=0.0, name="test"):
    count = len(frequencies)
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=50, name=name)


@pytest.fixture(scope="module")
def pad_file(tmp_path_factory, cases, run_ngspice):
    folder = run_ngspice((cases / "pad_sparam.sp").read_text(), tmp_path_factory.mktemp("pad_sparam"))
    return folder / "pad.s2p"


@pytest.fixture(scope="module")
def pad(pad_file):
    return rf.read_s2p(pad_file)


# ngspice wrs2p layout

def test_wrs2p_layout(pad_file):
    lines = pad_file.read_text().splitlines()
    options = [line for line in lines if line.startswith("#")]
    rows = [line.split() for line in lines if line.strip() and line.lstrip()[0] not in "!#"]
    assert options == ["# Hz S RI R 50"]
    assert len(rows) == 120
    assert {len(row) for row in rows} == {9}
    assert float(rows[59][0]) == 60 * GHZ


# matched 6 dB pad

def test_pad_gain(pad):
    assert rf.gain_db(pad, 60 * GHZ) == pytest.approx(-6.0206, abs=1e-4)


def test_pad_mu(pad):
    least = rf.least_mu(pad, 1 * GHZ, 120 * GHZ)
    assert least == pytest.approx(4.0, abs=1e-3)
    assert rf.is_stable(least)


def test_pad_match(pad):
    assert rf.worst_s11_db(pad, 57 * GHZ, 64 * GHZ) < -100


# lossless matched line

def test_typed_lossless_line(cases):
    line = rf.read_s2p(cases / "lossless_line.s2p")
    assert np.max(np.abs(rf.stability_mu(line) - 1.0)) < 1e-12
    least = rf.least_mu(line, 50 * GHZ, 70 * GHZ)
    assert least == pytest.approx(1.0, abs=1e-12)
    assert not rf.is_stable(least)
    assert rf.gain_db(line, 60 * GHZ) == pytest.approx(0.0, abs=1e-12)


def test_scikit_rf_lossless_line():
    frequency = skrf.Frequency(1, 120, 120, unit="ghz")
    line = skrf.media.DefinedGammaZ0(frequency, z0=50).line(135, unit="deg", name="line")
    least = rf.least_mu(line, 1 * GHZ, 120 * GHZ)
    assert least == pytest.approx(1.0, abs=1e-12)
    assert not rf.is_stable(least)


def test_stability_threshold():
    assert not rf.is_stable(1.0)
    assert not rf.is_stable(1.0 + 5e-10)
    assert rf.is_stable(1.0 + 1e-8)
    assert not rf.is_stable(0.9)
    assert not rf.is_stable(float("nan"))


# known answers

def test_gain_is_twenty_log():
    network = two_port([50 * GHZ, 70 * GHZ], s21=4.0, s12=0.05)
    assert rf.gain_db(network, 60 * GHZ) == pytest.approx(12.0412, abs=1e-4)


def test_gain_interpolates_magnitude():
    network = two_port([50 * GHZ, 70 * GHZ], s21=np.array([1.0, -3.0j]))
    assert rf.gain_db(network, 60 * GHZ) == pytest.approx(20 * math.log10(2.0), abs=1e-12)


def test_s11_is_negative_twenty_log():
    network = two_port([50 * GHZ, 70 * GHZ], s11=0.1j, s21=2.0)
    assert rf.worst_s11_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx(-20.0, abs=1e-9)


def test_mu_asymmetric_two_port():
    # delta = -0.25 + 0.1j, so s22 - delta conj(s11) = 0.15 - 0.125j
    network = two_port([50 * GHZ, 70 * GHZ], s11=0.5j, s21=0.5, s12=0.5, s22=0.2)
    expected = 0.75 / (math.hypot(0.15, 0.125) + 0.25)
    assert rf.least_mu(network, 55 * GHZ, 65 * GHZ) == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(1.68442, abs=1e-5)

    # seen from the other side the same two-port reads mu' instead
    flipped = network.flipped()
    expected_flipped = 0.96 / (math.hypot(0.05, 0.48) + 0.25)
    assert rf.least_mu(flipped, 55 * GHZ, 65 * GHZ) == pytest.approx(expected_flipped, abs=1e-12)


# input impedance

def test_pad_input_impedance(pad):
    impedance = rf.input_impedance(pad, 60 * GHZ)
    assert impedance.real == pytest.approx(50.0, abs=1e-3)
    assert impedance.imag == pytest.approx(0.0, abs=1e-3)


def test_input_impedance_of_a_series_rl():
    # 30 ohm in series with 150 pH at 60 GHz
    load = 30.0 + 2j * math.pi * 60 * GHZ * 150e-12
    s11 = (load - 50.0) / (load + 50.0)
    network = two_port([50 * GHZ, 60 * GHZ, 70 * GHZ], s11=s11, s21=3.0)
    impedance = rf.input_impedance(network, 60 * GHZ)
    assert impedance.real == pytest.approx(30.0, abs=1e-9)
    assert impedance.imag == pytest.approx(56.5487, abs=1e-4)
    assert impedance == pytest.approx(complex(network.s11.z[1, 0, 0]), abs=1e-9)


def test_input_impedance_interpolates_s11_off_grid():
    network = two_port([50 * GHZ, 70 * GHZ], s11=np.array([0.2, 0.2j]), s21=3.0)
    reflection = 0.1 + 0.1j
    expected = 50.0 * (1 + reflection) / (1 - reflection)
    assert rf.input_impedance(network, 60 * GHZ) == pytest.approx(expected, abs=1e-12)


def test_input_impedance_of_an_open_input_is_an_error():
    network = two_port([50 * GHZ, 70 * GHZ], s11=1.0, s21=3.0, name="open")
    with pytest.raises(MeasurementError, match="open: S11 is 1 at 60 GHz"):
        rf.input_impedance(network, 60 * GHZ)


def test_input_impedance_outside_data():
    network = two_port([50 * GHZ, 58 * GHZ], s11=0.1, s21=3.0, name="narrow")
    with pytest.raises(FrequencyRangeError, match="narrow: .*does not include 60 GHz"):
        rf.input_impedance(network, 60 * GHZ)


# worst over a band

BAND_GRID = [50 * GHZ, 57 * GHZ, 60 * GHZ, 64 * GHZ, 70 * GHZ]


@pytest.mark.parametrize(
    "magnitudes",
    [
        [0.9, 0.3, 0.1, 0.2, 0.9],
        [0.9, 0.2, 0.1, 0.3, 0.9],
        [0.9, 0.1, 0.3, 0.2, 0.9],
    ],
    ids=["low_end", "high_end", "mid_band"],
)
def test_worst_s11_over_band(magnitudes):
    network = two_port(BAND_GRID, s11=np.array(magnitudes) * np.exp(0.7j), s21=3.0)
    assert rf.worst_s11_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx(20 * math.log10(0.3), abs=1e-12)


def test_worst_s11_interpolates_band_edge():
    network = two_port([56 * GHZ, 58 * GHZ, 63 * GHZ, 65 * GHZ], s11=np.array([0.5, 0.1, 0.1, 0.1]), s21=3.0)
    assert rf.worst_s11_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx(20 * math.log10(0.3), abs=1e-12)


def test_worst_s22_reads_the_output_not_the_input():
    network = two_port(BAND_GRID, s11=0.8, s21=3.0, s22=np.array([0.9, 0.2, 0.5, 0.4, 0.9]) * np.exp(-1.1j))
    assert rf.worst_s22_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx(20 * math.log10(0.5), abs=1e-12)
    assert rf.worst_s11_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx(20 * math.log10(0.8), abs=1e-12)


def test_largest_s11_on_fine_grid():
    grid = np.linspace(20, 55, 701) * GHZ
    magnitudes = np.where(np.isclose(grid, 36.8 * GHZ), 0.999, 0.5)
    magnitudes[0] = 1.2
    network = two_port(grid, s11=magnitudes * np.exp(0.3j), s21=0.5)
    assert rf.largest_s11(network, 25 * GHZ, 50 * GHZ, 50e6) == pytest.approx(0.999, abs=1e-12)


def test_largest_s11_refuses_coarse_grid():
    # a 0.5 GHz grid steps over a peak a few tens of MHz wide
    network = two_port(np.linspace(25, 50, 51) * GHZ, s11=0.5, s21=0.5)
    with pytest.raises(MeasurementError, match="coarser than 50 MHz"):
        rf.largest_s11(network, 25 * GHZ, 50 * GHZ, 50e6)


def test_largest_s11_needs_whole_band():
    network = two_port(np.linspace(30, 50, 401) * GHZ, s11=0.5, s21=0.5)
    with pytest.raises(FrequencyRangeError):
        rf.largest_s11(network, 25 * GHZ, 50 * GHZ, 50e6)


@pytest.mark.parametrize(
    "magnitudes",
    [
        [9.0, 2.0, 4.0, 8.0, 0.5],
        [0.5, 8.0, 4.0, 2.0, 9.0],
    ],
    ids=["falling", "rising"],
)
def test_band_gain_range_in_both_orders(magnitudes):
    network = two_port(BAND_GRID, s11=0.1, s21=np.array(magnitudes))
    low, high = rf.gain_range_db(network, 57 * GHZ, 64 * GHZ)
    assert low == pytest.approx(20 * math.log10(2.0), abs=1e-12)
    assert high == pytest.approx(20 * math.log10(8.0), abs=1e-12)


def test_band_gain_range_reads_s21_not_s12():
    network = two_port(BAND_GRID, s11=0.1, s21=4.0, s12=0.01)
    assert rf.gain_range_db(network, 57 * GHZ, 64 * GHZ) == pytest.approx((20 * math.log10(4.0),) * 2, abs=1e-12)


# change of input reflection between the modes

@pytest.mark.parametrize(
    "changes",
    [
        [0.9, 0.12, 0.05, 0.08, 0.9],
        [0.9, 0.08, 0.05, 0.12, 0.9],
        [0.9, 0.05, 0.12, 0.08, 0.9],
    ],
    ids=["low_end", "high_end", "mid_band"],
)
@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_reflection_change_over_band(changes, order):
    high_s11 = 0.3 * np.exp(0.4j) * np.ones(len(BAND_GRID))
    low_s11 = high_s11 + np.array(changes) * np.exp(-1.1j)
    high = two_port(BAND_GRID, s11=high_s11, s21=4.0)
    low = two_port(BAND_GRID, s11=low_s11, s21=1.6)
    pair = (high, low) if order == "high_first" else (low, high)
    assert rf.largest_reflection_change(*pair, 57 * GHZ, 64 * GHZ) == pytest.approx(0.12, abs=1e-12)


def test_reflection_change_is_complex():
    # equal magnitudes, opposite signs: the match moved although |S11| did not
    high = two_port(BAND_GRID, s11=0.3, s21=4.0)
    low = two_port(BAND_GRID, s11=-0.3, s21=1.6)
    assert rf.largest_reflection_change(high, low, 57 * GHZ, 64 * GHZ) == pytest.approx(0.6, abs=1e-12)
    turned = two_port(BAND_GRID, s11=0.3j, s21=1.6)
    assert rf.largest_reflection_change(high, turned, 57 * GHZ, 64 * GHZ) == pytest.approx(
        0.3 * math.sqrt(2), abs=1e-12)


def test_reflection_change_interpolates_band_edge():
    grid = [56 * GHZ, 58 * GHZ, 63 * GHZ, 65 * GHZ]
    high = two_port(grid, s11=0.1, s21=4.0)
    low = two_port(grid, s11=np.array([0.5, 0.1, 0.1, 0.1]), s21=1.6)
    assert rf.largest_reflection_change(high, low, 57 * GHZ, 64 * GHZ) == pytest.approx(0.2, abs=1e-12)


def test_reflection_change_needs_a_common_grid():
    high = two_port(BAND_GRID, s11=0.1, s21=4.0, name="hg")
    shifted = two_port([50 * GHZ, 57 * GHZ, 60.5 * GHZ, 64 * GHZ, 70 * GHZ], s11=0.1, s21=1.6,
                       name="lg")
    with pytest.raises(MeasurementError, match="hg and lg lie on different frequency grids"):
        rf.largest_reflection_change(high, shifted, 57 * GHZ, 64 * GHZ)
    shorter = two_port(BAND_GRID[:4], s11=0.1, s21=1.6, name="lg")
    with pytest.raises(MeasurementError, match="different frequency grids"):
        rf.largest_reflection_change(shorter, high, 57 * GHZ, 64 * GHZ)


def test_reflection_change_needs_the_band():
    high = two_port([58 * GHZ, 70 * GHZ], s11=0.1, s21=4.0, name="narrow")
    low = two_port([58 * GHZ, 70 * GHZ], s11=0.2, s21=1.6)
    with pytest.raises(FrequencyRangeError, match="narrow: .*does not include 57 to 64 GHz"):
        rf.largest_reflection_change(high, low, 57 * GHZ, 64 * GHZ)


MU_GRID = [0.5 * GHZ, 1 * GHZ, 60 * GHZ, 120 * GHZ, 130 * GHZ]


@pytest.mark.parametrize(
    "mu_values",
    [
        [0.5, 1.5, 3.0, 2.0, 0.5],
        [0.5, 2.0, 3.0, 1.5, 0.5],
        [0.5, 2.0, 1.5, 3.0, 0.5],
    ],
    ids=["low_end", "high_end", "mid_band"],
)
def test_least_mu_over_band(mu_values):
    # with s11 = s22 = 0, mu is 1 / |s12 s21|
    s12 = 1.0 / (2.0 * np.array(mu_values))
    network = two_port(MU_GRID, s21=2.0, s12=s12)
    assert rf.least_mu(network, 1 * GHZ, 120 * GHZ) == pytest.approx(1.5, abs=1e-12)


def test_undefined_mu_is_an_error():
    # a lossless reflection with no transmission gives mu = 0 / 0
    network = two_port([50 * GHZ, 70 * GHZ], s11=1.0, name="open")
    with pytest.raises(rf.MeasurementError, match="open: mu is undefined"):
        rf.least_mu(network, 55 * GHZ, 65 * GHZ)


# port order

def test_port_order():
    amplifier = two_port([50 * GHZ, 70 * GHZ], s11=0.1, s21=4.0, s12=0.05, s22=0.2, name="amplifier")
    rf.check_port_order(amplifier, 60 * GHZ)
    with pytest.raises(rf.PortOrderError, match="swapped"):
        rf.check_port_order(amplifier.flipped(), 60 * GHZ)


def test_port_order_rejects_equal_transmission(pad):
    with pytest.raises(rf.PortOrderError, match="swapped"):
        rf.check_port_order(pad, 60 * GHZ)


# bad data

def test_missing_file(tmp_path):
    with pytest.raises(DataFileError, match="absent.s2p: no such file"):
        rf.read_s2p(tmp_path / "absent.s2p")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("\n  \n")
    with pytest.raises(DataFileError, match="empty.s2p: file is empty"):
        rf.read_s2p(path)


def test_garbled_number(tmp_path, pad_file):
    lines = pad_file.read_text().splitlines()
    lines[6] = lines[6].replace("e-01", "x-01", 1)
    path = tmp_path / "garbled.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataFileError, match=r"garbled.s2p, line 7: garbled line"):
        rf.read_s2p(path)


def test_short_line(tmp_path, pad_file):
    lines = pad_file.read_text().splitlines()
    lines[9] = " ".join(lines[9].split()[:7])
    path = tmp_path / "short.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataFileError, match=r"short.s2p, line 10: .*found 7 fields"):
        rf.read_s2p(path)


def test_too_few_points(tmp_path, write_s2p):
    path = write_s2p(tmp_path / "single.s2p", [60 * GHZ], [[[0, 0.05], [4, 0]]])
    with pytest.raises(DataFileError, match="single.s2p: too few points"):
        rf.read_s2p(path)


def test_missing_option_line(tmp_path, pad_file):
    lines = [line for line in pad_file.read_text().splitlines() if not line.startswith("#")]
    path = tmp_path / "nooption.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataFileError, match="nooption.s2p, line 5: data before the option line"):
        rf.read_s2p(path)


def test_wrong_reference(tmp_path, pad_file):
    path = tmp_path / "reference.s2p"
    path.write_text(pad_file.read_text().replace("R 50", "R 75"))
    with pytest.raises(DataFileError, match="reference.s2p, line 4: reference impedance is 75 ohm"):
        rf.read_s2p(path)


def test_decreasing_frequency(tmp_path, write_s2p):
    path = write_s2p(tmp_path / "order.s2p", [60 * GHZ, 50 * GHZ], np.zeros((2, 2, 2)))
    with pytest.raises(DataFileError, match="order.s2p, line 5: .*does not increase"):
        rf.read_s2p(path)


def test_frequency_outside_data(tmp_path, write_s2p):
    grid = [58 * GHZ, 60 * GHZ, 70 * GHZ]
    network = rf.read_s2p(write_s2p(tmp_path / "narrow.s2p", grid, np.full((3, 2, 2), 0.5)))
    with pytest.raises(FrequencyRangeError, match="narrow.s2p: .*does not include 57 to 64 GHz"):
        rf.worst_s11_db(network, 57 * GHZ, 64 * GHZ)
    with pytest.raises(FrequencyRangeError, match="narrow.s2p: .*does not include 1 to 120 GHz"):
        rf.least_mu(network, 1 * GHZ, 120 * GHZ)
    with pytest.raises(FrequencyRangeError, match="narrow.s2p: .*does not include 75 GHz"):
        rf.gain_db(network, 75 * GHZ)


# post-processing script

def amplifier_grid():
    return np.linspace(1, 120, 239) * GHZ


def write_amplifier(write_s2p, path, s11, s21, s12):
    count = len(amplifier_grid())
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    return write_s2p(path, amplifier_grid(), s)


def write_kick(path, rate):
    # 60 GHz ring from 50 ps, envelope exp(rate t), on a 1.1 V operating point
    time = np.arange(0, 2e-9 + 1e-13, 0.2e-12)
    ring = np.where(time > 50e-12, np.exp(rate * (time - 50e-12)) * np.sin(2 * np.pi * 60e9 * (time - 50e-12)), 0)
    columns = np.column_stack([time, 1.1 + 0.01 * ring, 0.02 * ring])
    np.savetxt(path, columns)
    return path


def write_below_band(write_s2p, path, peak):
    # 50 MHz grid from 25 to 50 GHz, |s11| rising to its peak at 36.8 GHz
    grid = np.linspace(25, 50, 501) * GHZ
    s = np.zeros((len(grid), 2, 2), dtype=complex)
    s[:, 0, 0] = peak * np.exp(-(((grid - 36.8 * GHZ) / (3 * GHZ)) ** 2)) * np.exp(-1.2j)
    s[:, 1, 0] = 0.5
    s[:, 0, 1] = 0.01
    return write_s2p(path, grid, s)


OPERATING_POINT = (
    " xlna.xcore.ref2   i(l.xlna.xlc1.lcoil) i(l.xlna.xlc2.lcoil) i(l.xlna.xlc3.lcoil)\n"
    " 9.0495238103e-01 -3.1000000000e-03 -2.0000000000e-03 -4.5000000000e-03\n"
)
RUN_LOG = (
    "Circuit: * run at tt, 1.2 v, 27 c\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "Note: Starting dynamic gmin stepping\n"
    "Note: Dynamic gmin stepping completed\n"
)


@pytest.fixture
def mode_files(tmp_path, write_s2p):
    write_amplifier(write_s2p, tmp_path / "hg.s2p", 0.2j, 6.0 * np.exp(-1j), 0.01)
    write_amplifier(write_s2p, tmp_path / "lg.s2p", -0.25, 2.0 * np.exp(2j), 0.02)
    write_below_band(write_s2p, tmp_path / "below_hg.s2p", 0.95)
    write_below_band(write_s2p, tmp_path / "below_lg.s2p", 0.99)
    write_kick(tmp_path / "kick_hg.txt", -1 / 100e-12)
    write_kick(tmp_path / "kick_lg.txt", -1 / 100e-12)
    (tmp_path / "op_hg.txt").write_text(OPERATING_POINT)
    (tmp_path / "run.log").write_text(RUN_LOG)
    return tmp_path


def test_sparam_post(mode_files, run_post, read_figures):
    result = run_post("sparam_post.py", mode_files)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert list(figures) == [
        "gain_hg_db", "gain_lg_db", "gain_step_db", "s11_hg_db", "s11_lg_db", "s11_mode_change",
        "s11_max_below_hg", "s11_max_below_lg", "band_gain_min_hg_db", "band_gain_max_hg_db",
        "zin_real_hg_ohm", "zin_imag_hg_ohm", "zin_real_lg_ohm", "zin_imag_lg_ohm",
        "ic_q1_ma", "ic_q2_ma", "ic_q3_ma", "ring_decay_hg", "ring_decay_lg", "mu_hg", "mu_lg",
    ]

    # with s22 = 0, mu is (1 - |s11|) / |s12 s21|
    expected = {
        "gain_hg_db": 20 * math.log10(6.0),
        "gain_lg_db": 20 * math.log10(2.0),
        "gain_step_db": 20 * math.log10(3.0),
        "s11_hg_db": 20 * math.log10(0.2),
        "s11_lg_db": 20 * math.log10(0.25),
        "s11_mode_change": math.hypot(0.25, 0.2),
        "s11_max_below_hg": 0.95,
        "s11_max_below_lg": 0.99,
        "band_gain_min_hg_db": 20 * math.log10(6.0),
        "band_gain_max_hg_db": 20 * math.log10(6.0),
        "zin_real_hg_ohm": 50 * 0.96 / 1.04,
        "zin_imag_hg_ohm": 50 * 0.4 / 1.04,
        "zin_real_lg_ohm": 30.0,
        "zin_imag_lg_ohm": 0.0,
        "ic_q1_ma": 3.1,
        "ic_q2_ma": 2.0,
        "ic_q3_ma": 4.5,
        "mu_hg": 0.8 / 0.06,
        "mu_lg": 0.75 / 0.04,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name
    assert 0 < figures["ring_decay_hg"] < 1e-4


@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_sparam_post_voids_mu_of_a_growing_kick(mode_files, run_post, read_figures, mode):
    write_kick(mode_files / f"kick_{mode}.txt", 1 / 1e-9)
    result = run_post("sparam_post.py", mode_files)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert f"mu_{mode}" not in figures
    other = "lg" if mode == "hg" else "hg"
    assert f"mu_{other}" in figures
    assert figures[f"ring_decay_{mode}"] > 1
    assert f"mu_{mode} voided" in result.stderr


def test_sparam_post_missing_kick(mode_files, run_post):
    (mode_files / "kick_lg.txt").unlink()
    result = run_post("sparam_post.py", mode_files)
    assert result.returncode != 0
    assert "kick_lg.txt: no such file" in result.stderr
    assert result.stdout == ""


def test_sparam_post_uses_working_folder(mode_files, root):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(root / "benches" / "sparam_post.py")],
        cwd=mode_files, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("gain_hg_db = ")


def test_sparam_post_swapped_ports(mode_files, run_post):
    network = rf.read_s2p(mode_files / "lg.s2p")
    network.flipped().write_touchstone(str(mode_files / "lg"))
    result = run_post("sparam_post.py", mode_files)
    assert result.returncode != 0
    assert "lg.s2p" in result.stderr and "swapped" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_sparam_post_bad_file(mode_files, run_post, damage):
    path = mode_files / "hg.s2p"
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    else:
        path.write_text(path.read_text().replace("e+10", "e+1O", 1))
    result = run_post("sparam_post.py", mode_files)
    assert result.returncode != 0
    assert "hg.s2p" in result.stderr
    assert result.stdout == ""


def test_sparam_post_refuses_a_transient_operating_point(mode_files, run_post):
    log = mode_files / "run.log"
    log.write_text(RUN_LOG + "Warning: source stepping failed\nNote: Transient op started\n"
                   "Note: Transient op finished successfully\n")
    result = run_post("sparam_post.py", mode_files)
    assert result.returncode != 0
    assert "transient operating point" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("damage", ["missing", "foreign"])
def test_sparam_post_needs_the_ngspice_log(mode_files, run_post, damage):
    log = mode_files / "run.log"
    if damage == "missing":
        log.unlink()
    else:
        log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    result = run_post("sparam_post.py", mode_files)
    assert result.returncode != 0
    assert "run.log" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "op_hg.txt: no such file"),
        ("", "op_hg.txt: expected a line of names and one row of values"),
        (OPERATING_POINT.replace("-2.0000000000e-03", "-2.0x00000000e-03"), "garbled values"),
        (OPERATING_POINT.replace("-4.5000000000e-03", "nan"), "not finite"),
        (OPERATING_POINT.replace(" -4.5000000000e-03", ""), "a line of names and one row"),
        (OPERATING_POINT.replace("xlc2", "xlc4"), r"no column i\(l.xlna.xlc2.lcoil\)"),
        (OPERATING_POINT + OPERATING_POINT.splitlines()[1] + "\n", "one row of values"),
    ],
    ids=["missing", "empty", "garbled", "nan", "short", "other_coil", "two_rows"],
)
def test_sparam_post_bad_operating_point(mode_files, run_post, text, message):
    path = mode_files / "op_hg.txt"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    result = run_post("sparam_post.py", mode_files)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert result.stdout == ""


def test_sparam_post_mode_change_needs_one_grid(mode_files, run_post, write_s2p):
    # the whole stability band, on a grid twice as fine as the high-gain file's
    grid = np.linspace(1, 120, 477) * GHZ
    s = np.zeros((len(grid), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1] = -0.25, 2.0, 0.02
    write_s2p(mode_files / "lg.s2p", grid, s)
    result = run_post("sparam_post.py", mode_files)
    assert result.returncode != 0
    assert "different frequency grids" in result.stderr


def test_sparam_deck_on_a_stand_in(root, cases, tmp_path, run_ngspice, run_post, read_figures):
    # the bench deck itself, with a stand-in amplifier whose stage currents and input
    # conductance in each mode are set by hand
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(root / "cells" / "vetal_coil.spice", cells)
    shutil.copy(cases / "sparam_stand_in.spice", cells / "vetal_lna.spice")
    lines = (root / "benches" / "sparam.sp").read_text().splitlines()
    deck = "\n".join([lines[0], ".param vdd=1.2", ".param iref=1e-4", *lines[1:]]) + "\n"
    run_ngspice(deck, tmp_path, "run.sp")

    result = run_post("sparam_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["ic_q1_ma"] == pytest.approx(3.0, rel=1e-4)
    assert figures["ic_q2_ma"] == pytest.approx(2.0, rel=1e-4)
    assert figures["ic_q3_ma"] == pytest.approx(4.5, rel=1e-4)

    # 50 ohm in high gain, and 4.8 mS beside it in low gain: S11 -0.24 / 2.24
    assert figures["zin_real_lg_ohm"] == pytest.approx(50 / 1.24, rel=1e-4)
    assert figures["s11_mode_change"] == pytest.approx(0.24 / 2.24, rel=1e-4)


def write_node_voltage(path, frequencies, admittances):
    voltages = 1.0 / np.asarray(admittances)
    path.write_text("".join(f"{f:.6e} {v.real:.12e} {v.imag:.12e}\n" for f, v in zip(frequencies, voltages)))
    return path


def test_node_admittance_known_answer(tmp_path):
    frequencies = [40e9, 50e9, 60e9, 70e9]
    admittances = [0.02 + 0.01j, -0.0015 + 0.03j, 0.05 - 0.004j, 0.08 + 0j]
    path = write_node_voltage(tmp_path / "b3.txt", frequencies, admittances)
    frequency, admittance = rf.node_admittance(path)
    assert frequency == pytest.approx(frequencies)
    assert admittance.real == pytest.approx([a.real for a in admittances], abs=1e-12)
    assert admittance.imag == pytest.approx([a.imag for a in admittances], abs=1e-12)
    # the negative conductance keeps its sign
    assert admittance.real.min() == pytest.approx(-0.0015, abs=1e-12)


def test_node_admittance_needs_two_columns(tmp_path):
    path = tmp_path / "b3.txt"
    path.write_text("40e9 1.0\n50e9 1.0\n60e9 1.0\n")
    with pytest.raises(MeasurementError):
        rf.node_admittance(path)


def test_node_admittance_garbled_file_fails(tmp_path):
    path = tmp_path / "b3.txt"
    path.write_text("40e9 1.0 0.5\n50e9 x 0.5\n60e9 1.0 0.5\n")
    with pytest.raises(MeasurementError):
        rf.node_admittance(path)


def test_node_admittance_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        rf.node_admittance(tmp_path / "none.txt")


# the netlist that a run was given, from the cells.spice that signoff wrote for it

def test_netlist_kind_reads_the_opening_comment(tmp_path):
    from vetal import netlist_kind
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench sparam\n* vetal_core, extracted by Magic\n"
                     ".subckt vetal_core a\n")
    assert netlist_kind(cells) == "extracted core"
    cells.write_text("* The cells of bench sparam\n.subckt vetal_core a\n"
                     "* extracted by Magic, in a comment past the opening\n")
    assert netlist_kind(cells) == "schematic"
    with pytest.raises(DataFileError, match="no such file"):
        netlist_kind(tmp_path / "missing.spice")


def test_sparam_plot_title_names_the_run(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    import plot_sparam
    run = tmp_path / "tt"
    run.mkdir()
    (run / "cells.spice").write_text("* The cells of bench sparam\n"
                                     "* vetal_core, extracted by Magic\n")
    assert plot_sparam.title(run) == "VETAL at tt, extracted core (scripts/plot_sparam.py)"
    (run / "cells.spice").write_text("* The cells of bench sparam\n.subckt vetal_core a\n")
    assert plot_sparam.title(run) == "VETAL at tt, schematic (scripts/plot_sparam.py)"
