import math
import os
import re
from pathlib import Path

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


# contributions by device

SPLIT = {"q1": 1.0, "q2": 0.25, "q3": 0.4, "coils": 0.15, "rest": 0.125}
SPLIT_SUM = sum(SPLIT.values())


@pytest.fixture(scope="module")
def split_folder(tmp_path_factory, cases, run_ngspice):
    return run_ngspice((cases / "noise_split.sp").read_text(),
                       tmp_path_factory.mktemp("noise_split"), name="run.sp")


def copy_run(source, target, deck=None, raw=None):
    for name in ("run.sp", "noise.txt", "noise_split.raw"):
        text = (source / name).read_text()
        if name == "run.sp" and deck:
            text = deck(text)
        if name == "noise_split.raw" and raw:
            text = raw(text)
        (target / name).write_text(text)
    return target


def split_of(folder):
    subcircuits, top = noise.read_deck(folder / "run.sp")
    return noise.noise_split(noise.read_raw(folder / "noise_split.raw"), subcircuits, top)


def test_two_resistors_share_by_their_dividers(tmp_path, cases, run_ngspice):
    folder = run_ngspice((cases / "noise_two_resistors.sp").read_text(), tmp_path)
    totals, output, inoise = noise.device_noise(noise.read_raw(folder / "noise_split.raw"))
    assert set(totals) == {"r1", "r2"}
    assert totals["r1"] / output == pytest.approx(0.25, abs=1e-6)
    assert totals["r2"] / output == pytest.approx(0.75, abs=1e-6)
    assert noise.noise_factor(inoise) == pytest.approx(3.0, rel=1e-6)


def test_split_by_stage_coil_and_rest(split_folder):
    shares, factor = split_of(split_folder)
    assert list(shares) == ["q1", "q2", "q3", "coils", "rest"]
    for group, conductance in SPLIT.items():
        assert shares[group] == pytest.approx(conductance / SPLIT_SUM, abs=1e-6), group
    assert factor == pytest.approx(1 + SPLIT_SUM * 1e-3 * 50, rel=1e-6)


def test_stage_sums_every_instance_on_its_collector(tmp_path, split_folder):
    # the second Q1 instance moved to c2 takes its half of Q1 with it
    folder = copy_run(split_folder, tmp_path,
                      deck=lambda text: text.replace("xq1b c1 vss", "xq1b c2 vss"))
    shares, _ = split_of(folder)
    assert shares["q1"] == pytest.approx(0.5 / SPLIT_SUM, abs=1e-6)
    assert shares["q2"] == pytest.approx(0.75 / SPLIT_SUM, abs=1e-6)


def test_stage_without_a_transistor_fails(tmp_path, split_folder):
    folder = copy_run(split_folder, tmp_path,
                      deck=lambda text: text.replace("xq3 c3 vss", "xq3 c2 vss"))
    with pytest.raises(noise.PlacementError, match="collector on c3"):
        split_of(folder)


def test_device_missing_from_the_deck_fails(tmp_path, split_folder):
    folder = copy_run(split_folder, tmp_path,
                      deck=lambda text: text.replace("xq2 c2", "xq9 c2"))
    with pytest.raises(noise.PlacementError, match="vetal_core has no instance xq2"):
        split_of(folder)


def plot_of(**vectors):
    names = ["frequency", "inoise_spectrum", *(f"onoise_{name}" for name in vectors),
             "onoise_spectrum"]
    values = [60 * GHZ, 1e-9, *vectors.values(), math.hypot(3e-9, 4e-9)]
    return noise.RawPlot("noise_split.raw", "Noise Spectral Density Curves", tuple(names),
                         np.array([values]))


def test_device_totals_add_up():
    plot = plot_of(ra=3e-9, ra_thermal=3e-9, rb=4e-9, rb_thermal=4e-9)
    totals, output, _ = noise.device_noise(plot)
    assert totals == pytest.approx({"ra": 9e-18, "rb": 16e-18})
    assert output == pytest.approx(25e-18)


def test_missing_contribution_fails():
    with pytest.raises(DataFileError, match="devices add up to 9e-18 V"):
        noise.device_noise(plot_of(ra=3e-9, ra_thermal=3e-9))


def test_contribution_counted_twice_fails():
    with pytest.raises(DataFileError, match="devices add up to 4.1e-17 V"):
        noise.device_noise(plot_of(ra=3e-9, rb=4e-9, rc=4e-9))


def test_split_needs_the_test_frequency(tmp_path, split_folder):
    folder = copy_run(split_folder, tmp_path,
                      raw=lambda text: text.replace("6.000000000000000e+10",
                                                    "6.100000000000000e+10"))
    with pytest.raises(FrequencyRangeError, match="no point at 60 GHz"):
        split_of(folder)


def test_split_without_contributions_fails(tmp_path, cases, run_ngspice):
    deck = (cases / "noise_two_resistors.sp").read_text().replace("60e9 60e9 1", "60e9 60e9")
    folder = run_ngspice(deck, tmp_path)
    with pytest.raises(DataFileError, match="no device contributions"):
        noise.device_noise(noise.read_raw(folder / "noise_split.raw"))


def test_kit_poly_resistor_makes_noise(tmp_path, run_ngspice):
    # the kit's rppd is a Verilog-A device; a shunt R across a 50 ohm source at 290 K reads
    # F - 1 = 50 / R, with R from its own operating point
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "osdi" / "r3_cmc.osdi").is_file():
        pytest.fail(f"{kit}: no ihp-sg13g2 ngspice models under PDK_ROOT")
    deck = "\n".join([
        "rppd noise",
        f".lib {kit}/models/cornerRES.lib res_typ",
        "vin src 0 dc 0 ac 1",
        "rsource src in 50 noisy=0",
        "xr in 0 0 rppd w=2u l=0.8911u",
        ".temp 16.85",
        ".control",
        "set num_threads=1",
        f"pre_osdi {kit}/osdi/r3_cmc.osdi",
        "noise v(in) vin lin 1 60e9 60e9 1",
        "set filetype=ascii",
        "write noise_split.raw",
        "alter vin dc=0.01",
        "op",
        "print v(in) i(vin)",
        ".endc",
        ".end",
    ]) + "\n"
    folder = run_ngspice(deck, tmp_path)
    log = (folder / "deck.log").read_text()
    voltage = float(re.search(r"^v\(in\) = (\S+)", log, re.M)[1])
    current = -float(re.search(r"^i\(vin\) = (\S+)", log, re.M)[1])
    resistance = voltage / current
    assert 100 < resistance < 250
    totals, output, inoise = noise.device_noise(noise.read_raw(folder / "noise_split.raw"))
    assert list(totals) == ["n.xr.nr1"]
    assert noise.noise_factor(inoise) - 1 == pytest.approx(50 / resistance, rel=0.01)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "complex"])
def test_bad_raw_file_fails(tmp_path, split_folder, damage):
    text = (split_folder / "noise_split.raw").read_text()
    path = tmp_path / "noise_split.raw"
    if damage == "truncated":
        path.write_text(text[:len(text) - 40])
    elif damage == "garbled":
        head, _, tail = text.rpartition("e-")
        path.write_text(head + "x-" + tail)
    elif damage == "complex":
        path.write_text(text.replace("Flags: real", "Flags: complex"))
    with pytest.raises(DataFileError, match="noise_split.raw"):
        noise.read_raw(path)


# post-processing script

def test_noise_post(split_folder, run_post, read_figures):
    result = run_post("noise_post.py", split_folder)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert list(figures) == ["nf_hg_db"] + [f"share_{group}_hg" for group in SPLIT]
    assert figures["nf_hg_db"] == pytest.approx(10 * math.log10(1 + SPLIT_SUM * 0.05), abs=1e-4)
    for group, conductance in SPLIT.items():
        assert figures[f"share_{group}_hg"] == pytest.approx(conductance / SPLIT_SUM, abs=1e-5)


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


def test_noise_post_without_split_fails(tmp_path, split_folder, run_post):
    folder = copy_run(split_folder, tmp_path)
    (folder / "noise_split.raw").unlink()
    result = run_post("noise_post.py", folder)
    assert result.returncode != 0
    assert "noise_split.raw: no such file" in result.stderr
    assert result.stdout == ""


def test_noise_post_split_against_sweep(tmp_path, split_folder, run_post):
    # a split from another circuit than the sweep's must not pass
    folder = copy_run(split_folder, tmp_path)
    rows = [line.split() for line in (folder / "noise.txt").read_text().splitlines()]
    (folder / "noise.txt").write_text("".join(f" {frequency}  {float(density) * 1.2:.8e} \n"
                                              for frequency, density in rows))
    result = run_post("noise_post.py", folder)
    assert result.returncode != 0
    assert "split reads a noise figure" in result.stderr
