import csv
import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import Boltzmann

from vetal import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402

CORNERS = datasheet.CORNERS
GAIN = {"tt": 20.0, "ss_hot": 16.0, "ff_cold": 24.0, "ss_cold": 16.5}
STEP = 8.0
P1DB = {"lg": -19.0, "hg": -22.0}
SHARES = {"q1": 0.4, "q2": 0.25, "q3": 0.2, "coils": 0.1, "rest": 0.05}


def band_pass(frequencies, gain_db, centre=60e9, quality=3.0):
    detune = quality * (frequencies / centre - centre / frequencies)
    return 10 ** (gain_db / 20) / (1 + 1j * detune)


def sparameters(frequencies, gain_db):
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2
    s[:, 1, 1] = 0.2
    s[:, 0, 1] = 0.01
    s[:, 1, 0] = band_pass(frequencies, gain_db)
    return s


def compression(small_signal, p1db):
    knee = p1db - 10 * math.log10(10 ** 0.1 - 1)
    powers = [-45.0, -40.0] + [p1db - 1 + 0.5 * step for step in range(8)]
    gains = [small_signal - 10 * math.log10(1 + 10 ** ((power - knee) / 10)) for power in powers]
    return {"powers": powers, "gains": gains, "p1db": p1db, "small_signal": small_signal}


def figure_lines(figures):
    return "".join(f"{name} = {value:.9g}\n" for name, value in figures.items())


def head_digest(root, path):
    blob = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=root, capture_output=True,
                          check=True).stdout
    return hashlib.sha256(blob).hexdigest()


def row_values(corner, gains):
    nominal = {
        "gain_hg": gains["hg"], "gain_step": STEP, "s11_hg": -12.0, "s11_lg": -11.5,
        "mu_hg": 1.6, "mu_lg": 1.55, "nf_hg": 4.5, "pmos_headroom": 0.1, "function": gains["hg"],
        "kick_hg": 0.001, "kick_lg": 0.001, "s11_hg_stretch": -12.0, "s11_lg_stretch": -11.5,
        "p1db_lg": P1DB["lg"], "model_p1db_lg": P1DB["lg"] + 0.3, "model_gain_hg": 0.1,
        "model_gain_lg": 0.1, "s11_below_hg": 0.95, "s11_below_lg": 0.95,
    }
    if corner == "tt":
        nominal |= {"power_hg": 17.0, "function_tt": gains["hg"], "nf_hg_typ_stretch": 4.5}
    return nominal


def write_run(folder, root, write_s2p):
    spec = folder / "spec"
    frequencies = np.linspace(1e9, 120e9, 239)
    values = []
    for corner in CORNERS:
        gains = {"hg": GAIN[corner], "lg": GAIN[corner] - STEP}
        values += [[row, corner, value] for row, value in row_values(corner, gains).items()]

        sparam = spec / "sparam" / corner
        sparam.mkdir(parents=True)
        for mode, gain in gains.items():
            write_s2p(sparam / f"{mode}.s2p", frequencies, sparameters(frequencies, gain))
        (sparam / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27\n")
        (sparam / "post.log").write_text(figure_lines({
            "gain_hg_db": gains["hg"], "gain_lg_db": gains["lg"], "gain_step_db": STEP,
            "s11_hg_db": -12.0, "s11_lg_db": -11.5, "mu_hg": 1.6, "mu_lg": 1.55}))

        noise = spec / "noise" / corner
        noise.mkdir(parents=True)
        spot = np.linspace(50e9, 70e9, 41)
        density = np.sqrt((10 ** 0.45 - 1) * 4 * Boltzmann * 290 * 50) * np.ones_like(spot)
        (noise / "noise.txt").write_text("frequency inoise_spectrum\n" + "".join(
            f"{frequency:.6e} {value:.6e}\n" for frequency, value in zip(spot, density)))
        (noise / "run.log").write_text("")
        (noise / "post.log").write_text(figure_lines(
            {"nf_hg_db": 4.5} | {f"share_{group}_hg": share for group, share in SHARES.items()}))

        function = spec / "function" / corner
        function.mkdir(parents=True)
        iref = {"tt": 100e-3, "ss_hot": 126e-3, "ff_cold": 77.7e-3, "ss_cold": 77.7e-3}[corner]
        (function / "run.log").write_text(figure_lines({
            "gain_hg_db": gains["hg"], "power_hg_mw": 17.0, "pmos_headroom_v": 0.1,
            "q1_ma": 3.0, "q2_ma": 3.0, "q3_ma": 4.5, "mirror1_ma": 38 * iref / 4,
            "mirror2_ma": 58 * iref / 4, "mirror3_ma": 56 * iref / 4}))
        (function / "post.log").write_text(figure_lines({
            "q1_lg_ma": 3.0, "q2_lg_ma": 2.1, "q3_lg_ma": 4.5, "q2_share_lg": 0.7,
            "pmos_headroom_lg_v": 0.12, "settle_to_lg_ns": 4.0, "settle_to_hg_ns": 6.0}))

        model = spec / "model" / corner
        model.mkdir(parents=True)
        parameters = {}
        for mode in datasheet.MODES:
            parameters |= {f"gain_{mode}": gains[mode], f"fc_{mode}": 60e9, f"bw_{mode}": 15e9,
                           f"nf_{mode}": 4.5, f"vsat_{mode}": 0.03, f"p_{mode}": 1.0}
        record = {
            "corner": corner,
            "netlist": "0123456789ab",
            "parameters": parameters,
            "figures": {
                "p1db_lg_dbm": P1DB["lg"] + 0.3, "gain_error_hg_db": 0.1, "gain_error_lg_db": 0.1,
                "transistor_p1db_lg_dbm": P1DB["lg"], "transistor_p1db_hg_dbm": P1DB["hg"],
                "transistor_gain_hg_db": gains["hg"], "transistor_gain_lg_db": gains["lg"],
                "transistor_nf_hg_db": 4.5, "model_p1db_hg_dbm": P1DB["hg"] + 0.3,
                "model_gain_hg_db": gains["hg"] - 0.1, "model_gain_lg_db": gains["lg"] - 0.1,
                "model_nf_hg_db": 4.6,
            },
            "transistor": {mode: compression(gains[mode], P1DB[mode]) for mode in P1DB},
            "model": {mode: compression(gains[mode] - 0.1, P1DB[mode] + 0.3) for mode in P1DB},
        }
        (model / "model.json").write_text(json.dumps(record))
        for name in datasheet.MODEL_FILES:
            (model / name).write_text(json.dumps({"seconds": 600.0}))

    for row, scale in (("gain_hg_mismatch", 1.0), ("gain_step_mismatch", 0.1),
                       ("nf_hg_mismatch", 0.05)):
        base = {"gain_hg_mismatch": GAIN["tt"], "gain_step_mismatch": STEP,
                "nf_hg_mismatch": 4.5}[row]
        values += [[row, f"tt sample {sample}", base + scale * (sample - 5.5) / 5]
                   for sample in range(1, 11)]
    for row, base, scale in (("gain_step_mismatch_extremes", STEP, 0.1),
                             ("s11_hg_mismatch_extremes", -12.0, 0.5),
                             ("s11_lg_mismatch_extremes", -11.5, 0.5),
                             ("nf_hg_mismatch_extremes", 4.5, 0.05)):
        values += [[row, f"{corner} sample {sample}", base + scale * (sample - 5.5) / 5]
                   for corner in ("ss_hot", "ff_cold") for sample in range(1, 11)]
    values += [["gain_hg_mismatch_slow", f"{corner} sample {sample}",
                GAIN[corner] + (sample - 5.5) / 5]
               for corner in ("ss_hot", "ss_cold") for sample in range(1, 11)]
    values += [["nf_hg_mismatch_hot", f"ss_hot sample {sample}", 4.5 + 0.01 * sample]
               for sample in range(1, 31)]

    with open(spec / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([row, where, value, "", "configured"] for row, where, value in values)

    rows = sorted({row for row, _, _ in values})
    stretch = {"s11_hg_stretch", "s11_lg_stretch", "nf_hg_typ_stretch"}
    report = {
        "verdict": "OPEN",
        "figures": {},
        "checks": {"spec": {
            "status": "open",
            "items": [{"name": row, "status": "fail" if row == "p1db_lg" else "pass", "text": ""}
                      for row in rows if row not in stretch],
            "notes": [f"stretch row {row}, met: " for row in sorted(stretch)],
        }},
        "inputs": {"cells/vetal_core.spice": head_digest(root, "cells/vetal_core.spice"),
                   "build/gds/vetal_core.gds": "0" * 64},
    }
    (folder / "report.json").write_text(json.dumps(report))


def write_core(folder, root):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"gain_hg,{corner},{GAIN[corner]},dB,layout\n"
                                                   for corner in CORNERS))
    report = {
        "verdict": "PASS",
        "figures": {"vetal_core.area_um2": 18000.0, "vetal_core.wiring_fF": 900.0},
        "checks": {name: {"status": "pass", "items": []} for name in ("drc", "lvs", "pex")}
        | {"spec": {"status": "pass", "items": [{"name": "gain_hg", "status": "pass"}]}},
        "inputs": {"cells/vetal_core.spice": head_digest(root, "cells/vetal_core.spice"),
                   "build/gds/vetal_core.gds": "0" * 64},
    }
    (folder / "report.json").write_text(json.dumps(report))


# each crossing's gain, counted down from 25 dB so that the worst is the last
CROSSING_GAIN = 25.0


def crossing_values(index):
    return {"gain_hg": CROSSING_GAIN - 1.2 * index, "nf_hg": 3.0 + 0.4 * index,
            "s11_hg": -13.0 + 0.6 * index, "s11_lg": -12.0 + 0.5 * index,
            "gain_step": 7.0 + 0.2 * index, "mu_hg": 1.6 - 0.01 * index,
            "mu_lg": 1.55 - 0.01 * index, "kick_hg": 0.001, "kick_lg": 0.001,
            "s11_below_hg": 0.95 + 0.004 * index, "s11_below_lg": 0.94 + 0.004 * index}


def write_range(folder, root):
    _, rows, corners = datasheet.read_config(datasheet.RANGE_CONFIG, needed=())
    (folder / "spec").mkdir(parents=True)
    values = [[row, corner, value] for index, corner in enumerate(corners)
              for row, value in crossing_values(index).items()]
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([row, where, value, "", "configured"] for row, where, value in values)
    report = {
        "verdict": "OPEN",
        "figures": {},
        "checks": {"spec": {
            "status": "open",
            "items": [{"name": row, "status": "fail" if row in ("gain_hg", "s11_below_hg") else
                       "pass", "text": ""} for row in rows],
            "notes": [],
        }},
        "inputs": {"cells/vetal_core.spice": head_digest(root, "cells/vetal_core.spice"),
                   "build/gds/vetal_core.gds": "0" * 64},
    }
    (folder / "report.json").write_text(json.dumps(report))


@pytest.fixture
def runs(tmp_path, root, write_s2p):
    write_run(tmp_path / "vetal", root, write_s2p)
    write_core(tmp_path / "vetal_core", root)
    write_range(tmp_path / "vetal_range", root)
    return tmp_path


def generate(runs):
    return datasheet.generate(runs / "vetal", runs / "vetal_core", runs / "vetal_range",
                              runs / "doc")


def test_page_from_a_whole_run(runs):
    context = generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    assert page.startswith(".. generated by scripts/datasheet.py")
    assert f"at commit {context.commit}" in page
    assert context.kind == "extracted"
    # an unmet row stands with its value and verdict
    row = re.search(r"(?m)^input P1dB at 60 GHz \(dBm\) +low gain .*$", page)[0]
    assert "-19.00" in row and "at least -20 dBm" in row and "not met" in row
    assert "18,000 um2" in page
    for name in ("sparam", "noise", "compression"):
        assert (runs / "doc" / "plots" / f"datasheet_{name}.png").stat().st_size < 60_000


@pytest.mark.parametrize("missing", [
    "vetal/report.json",
    "vetal/spec/values.csv",
    "vetal/spec/sparam/ss_hot/hg.s2p",
    "vetal/spec/sparam/ff_cold/lg.s2p",
    "vetal/spec/noise/ss_cold/noise.txt",
    "vetal/spec/function/tt/run.log",
    "vetal/spec/model/ff_cold/model.json",
    "vetal/spec/model/tt/drive.json",
    "vetal_core/report.json",
    "vetal_range/report.json",
    "vetal_range/spec/values.csv",
])
def test_missing_file_stops_the_page(runs, missing):
    (runs / missing).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        generate(runs)
    assert not (runs / "doc" / "datasheet.rst").exists()


def test_missing_figure_is_named(runs):
    log = runs / "vetal" / "spec" / "function" / "ss_cold" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("q2_ma")))
    with pytest.raises(MeasurementError, match="printed no q2_ma"):
        generate(runs)


@pytest.mark.parametrize("row, where, message", [
    ("nf_hg_mismatch", "tt sample 7", "9 samples at tt, not 10"),
    ("gain_hg_mismatch_slow", "ss_cold sample 2", "9 samples at ss_cold, not 10"),
    ("nf_hg_mismatch_hot", "ss_hot sample 30", "29 samples at ss_hot, not 30"),
])
def test_missing_mismatch_sample_stops_the_page(runs, row, where, message):
    path = runs / "vetal" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if f"{row},{where}," not in line))
    with pytest.raises(MeasurementError, match=message):
        generate(runs)


def test_crossings_table_and_worst_rows(runs):
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    _, _, corners = datasheet.read_config(datasheet.RANGE_CONFIG, needed=())
    last = list(corners)[-1]
    line = re.search(rf"(?m)^{last} +ss, wcs, bcs +1\.14 +105 .*$", page)[0]
    assert f"{CROSSING_GAIN - 1.2 * 8:.2f}" in line.split()
    # the worst of a min row is its least value, of a max row its greatest, in either order
    gain = re.search(r"(?m)^gain_hg +gain S21 .*$", page)[0]
    assert f"({last})" in gain and "not met" in gain
    mu = re.search(r"(?m)^mu_lg .*$", page)[0]
    assert f"({last})" in mu and "at least 1.001" in mu
    first = list(corners)[0]
    s11 = re.search(r"(?m)^s11_hg +worst S11 .*$", page)[0]
    assert f"({last})" in s11 and f"({first})" not in s11


def test_missing_crossing_value_stops_the_page(runs):
    path = runs / "vetal_range" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("nf_hg,ss_rcbcs_hot,")))
    with pytest.raises(MeasurementError, match="no value of nf_hg at ss_rcbcs_hot"):
        generate(runs)


def test_noise_split_adds_up_to_the_noise_factor(runs):
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    factor = 10 ** 0.45 - 1
    line = re.search(r"(?m)^ss_hot +4\.50 +.*$", page)[0].split()
    assert line[2] == f"{factor:.2f}"
    assert line[3:8] == [f"{share * factor:.2f}" for share in SHARES.values()]
    assert line[8] == f"{SHARES['q2'] + SHARES['q3']:.2f}"


def test_noise_split_that_does_not_add_up_stops_the_page(runs):
    log = runs / "vetal" / "spec" / "noise" / "ff_cold" / "post.log"
    log.write_text(log.read_text().replace("share_rest_hg = 0.05", "share_rest_hg = 0.15"))
    with pytest.raises(MeasurementError, match="shares add up to 1.100000"):
        generate(runs)


def test_missing_noise_share_is_named(runs):
    log = runs / "vetal" / "spec" / "noise" / "tt" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("share_q2_hg")))
    with pytest.raises(MeasurementError, match="printed no share_q2_hg"):
        generate(runs)


def test_crossings_of_another_commit_are_refused(runs):
    path = runs / "vetal_range" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"]["cells/vetal_core.spice"] = "f" * 64
    path.write_text(json.dumps(report))
    with pytest.raises(MeasurementError, match="vetal_range.toml .*run it again on this commit"):
        generate(runs)


def test_run_of_another_commit_is_refused(runs):
    path = runs / "vetal" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"]["cells/vetal_core.spice"] = "f" * 64
    path.write_text(json.dumps(report))
    with pytest.raises(MeasurementError, match="run it again on this commit"):
        generate(runs)


def test_command_line_says_what_is_missing(runs, root):
    (runs / "vetal" / "spec" / "noise" / "tt" / "noise.txt").unlink()
    result = subprocess.run(
        [sys.executable, str(root / "scripts" / "datasheet.py"), "--run", str(runs / "vetal"),
         "--core", str(runs / "vetal_core"), "--range", str(runs / "vetal_range"),
         "--out", str(runs / "doc")],
        cwd=root, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "noise.txt: no such file" in result.stderr
