import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from vetal import DataFileError, FrequencyRangeError
from vetal import noise

GHZ = 1e9
SOURCE_NOISE = 4 * Boltzmann * 290 * 50


def density_for(factor):
    return math.sqrt((factor - 1.0) * SOURCE_NOISE)


def write_noise(path, rows):
    path.write_text("".join(f" {frequency:.8e}  {density:.8e} \n" for frequency, density in rows))
    return path


@pytest.fixture(scope="module")
def pad_noise_file(tmp_path_factory, cases, run_ngspice):
    folder = run_ngspice((cases / "pad_noise.sp").read_text(), tmp_path_factory.mktemp("pad_noise"))
    return folder / "noise.txt"


# ngspice wrdata layout

def test_wrdata_layout(pad_noise_file):
    rows = [line.split() for line in pad_noise_file.read_text().splitlines()]
    assert len(rows) == 21
    assert {len(row) for row in rows} == {2}
    assert float(rows[10][0]) == 60 * GHZ


# matched 6 dB pad

def test_pad_noise_figure(pad_noise_file):
    spectrum = noise.read_inoise(pad_noise_file)
    # a voltage ratio of exactly 2 is a loss of 4, 6.02 dB
    assert noise.noise_figure_db(spectrum, 60 * GHZ) == pytest.approx(10 * math.log10(4.0), abs=1e-3)


def test_hot_pad_keeps_source_at_290_kelvin(tmp_path, cases, run_ngspice):
    # a matched pad of loss L at temperature T reads F = 1 + (L - 1) T / 290
    deck = (cases / "pad_noise.sp").read_text().replace(".temp 16.85", ".temp 100")
    folder = run_ngspice(deck, tmp_path)
    figure = noise.noise_figure_db(noise.read_inoise(folder / "noise.txt"), 60 * GHZ)
    assert figure == pytest.approx(10 * math.log10(1 + 3 * 373.15 / 290), abs=1e-3)


# known answers

def test_source_noise_alone_is_3_db(tmp_path):
    path = write_noise(tmp_path / "noise.txt", [(50 * GHZ, density_for(2.0)), (70 * GHZ, density_for(2.0))])
    assert noise.noise_figure_db(noise.read_inoise(path), 60 * GHZ) == pytest.approx(10 * math.log10(2.0), abs=1e-6)


def test_noiseless_amplifier_is_0_db(tmp_path):
    path = write_noise(tmp_path / "noise.txt", [(50 * GHZ, 0.0), (70 * GHZ, 0.0)])
    assert noise.noise_figure_db(noise.read_inoise(path), 60 * GHZ) == 0.0


def test_interpolates_noise_factor(tmp_path):
    path = write_noise(tmp_path / "noise.txt", [(50 * GHZ, density_for(2.0)), (70 * GHZ, density_for(4.0))])
    assert noise.noise_figure_db(noise.read_inoise(path), 60 * GHZ) == pytest.approx(10 * math.log10(3.0), abs=1e-6)


def test_noise_factor_units():
    assert noise.noise_factor(1e-9) == pytest.approx(1 + 1e-18 / 8.00776e-19, rel=1e-5)
    np.testing.assert_allclose(noise.noise_factor(np.array([0.0, density_for(5.0)])), [1.0, 5.0])


def test_vector_names_line(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       inoise_spectrum\n 6.00000000e+10  1.54994465e-09 \n")
    spectrum = noise.read_inoise(path)
    assert noise.noise_figure_db(spectrum, 60 * GHZ) == pytest.approx(10 * math.log10(4.0), abs=1e-3)


# bad data

def test_missing_file(tmp_path):
    with pytest.raises(DataFileError, match="noise.txt: no such file"):
        noise.read_inoise(tmp_path / "noise.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("")
    with pytest.raises(DataFileError, match="noise.txt: file is empty"):
        noise.read_inoise(path)


def test_names_without_data(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       inoise_spectrum\n")
    with pytest.raises(DataFileError, match="noise.txt: no noise data"):
        noise.read_inoise(path)


def test_garbled_line(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 5.0e+10  1.5e-09 \n 6.0e+10  1.5e-O9 \n")
    with pytest.raises(DataFileError, match="noise.txt, line 2: garbled line"):
        noise.read_inoise(path)


def test_extra_vector(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 6.0e+10  1.5e-09  6.0e+10  3.9e-10 \n")
    with pytest.raises(DataFileError, match="noise.txt, line 1: .*found 4 fields"):
        noise.read_inoise(path)


def test_negative_density(tmp_path):
    path = write_noise(tmp_path / "noise.txt", [(50 * GHZ, 1e-9), (70 * GHZ, -1e-9)])
    with pytest.raises(DataFileError, match="noise.txt, line 2: noise density"):
        noise.read_inoise(path)


def test_frequency_outside_data(tmp_path):
    path = write_noise(tmp_path / "noise.txt", [(61 * GHZ, 1e-9), (70 * GHZ, 1e-9)])
    with pytest.raises(FrequencyRangeError, match="noise.txt: .*does not include 60 GHz"):
        noise.noise_figure_db(noise.read_inoise(path), 60 * GHZ)


# post-processing script

def test_noise_post(pad_noise_file, run_post, read_figures):
    result = run_post("noise_post.py", pad_noise_file.parent)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert list(figures) == ["nf_hg_db"]
    assert figures["nf_hg_db"] == pytest.approx(10 * math.log10(4.0), abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled"])
def test_noise_post_bad_file(tmp_path, run_post, damage):
    path = tmp_path / "noise.txt"
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        path.write_text(" 6.0e+10  nan-ish \n")
    result = run_post("noise_post.py", tmp_path)
    assert result.returncode != 0
    assert "noise.txt" in result.stderr
    assert result.stdout == ""
