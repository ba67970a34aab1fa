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

CASES = Path(__file__).resolve().parent / "cases"

CORNERS = datasheet.CORNERS
GAIN = {"tt": 20.0, "ss_hot": 16.0, "ff_cold": 24.0, "ss_cold": 16.5}
STEP = 8.0
P1DB = {"lg": -19.0, "hg": -22.0}
SHARES = {"q1": 0.4, "q2": 0.25, "q3": 0.2, "coils": 0.1, "rest": 0.05}
# the largest change of S11 between the modes, greatest at ff_cold
MODE_CHANGE = {"tt": 0.21, "ss_hot": 0.18, "ff_cold": 0.27, "ss_cold": 0.12}
# collector currents at the operating point, mA
STAGES = {"tt": (3.9, 2.8, 4.1), "ss_hot": (4.8, 3.4, 4.9), "ff_cold": (3.1, 2.3, 3.3),
          "ss_cold": (2.7, 1.9, 2.8)}
BAND_ERROR = {"hg": 0.048, "lg": 0.016}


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
        "model_band_hg": BAND_ERROR["hg"], "model_band_lg": BAND_ERROR["lg"],
        "model_p1db_fit_hg": 0.1, "model_p1db_fit_lg": 0.1,
    }
    if corner != "ff_cold":
        nominal["model_p1db_lg_held"] = P1DB["lg"] + 0.3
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
            "s11_hg_db": -12.0, "s11_lg_db": -11.5, "s11_mode_change": MODE_CHANGE[corner],
            "mu_hg": 1.6, "mu_lg": 1.55}
            | {f"ic_q{stage}_ma": current for stage, current in enumerate(STAGES[corner], 1)}))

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
                "band_error_hg_db": BAND_ERROR["hg"], "band_error_lg_db": BAND_ERROR["lg"],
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
        }, "faults": {"status": "pass", "items": [
            {"name": "switch_rsh_at_drain", "status": "pass", "text": "caught by spec:gain_step"},
            {"name": "c1_shunt_gate_low", "status": "fail",
             "text": "not caught: spec:model_p1db_lg_held passed"}]}},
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
        | {"spec": {"status": "pass", "items": [{"name": "gain_hg", "status": "pass"}]},
           "faults": {"status": "pass", "items": [{"name": "switch_ground_via",
                                                   "status": "pass", "text": "caught by lvs"}]}},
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


def crossing_currents(index):
    return {"ic_q1_ma": 2.0 + 0.25 * index, "ic_q2_ma": 1.5 + 0.2 * index,
            "ic_q3_ma": 2.5 + 0.3 * index}


def write_range(folder, root):
    _, rows, corners = datasheet.read_config(datasheet.RANGE_CONFIG, needed=())
    (folder / "spec").mkdir(parents=True)
    values = [[row, corner, value] for index, corner in enumerate(corners)
              for row, value in crossing_values(index).items()]
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([row, where, value, "", "configured"] for row, where, value in values)
    for index, corner in enumerate(corners):
        sparam = folder / "spec" / "sparam" / corner
        sparam.mkdir(parents=True)
        (sparam / "run.log").write_text("")
        (sparam / "post.log").write_text(figure_lines(crossing_currents(index)))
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


def generate(runs, crossings_page=None):
    page = crossings_page or CASES / "datasheet_crossings.rst"
    return datasheet.generate(runs / "vetal", runs / "vetal_core", runs / "vetal_range",
                              runs / "doc", page)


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
         "--out", str(runs / "doc"), "--crossings", str(CASES / "datasheet_crossings.rst")],
        cwd=root, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "noise.txt: no such file" in result.stderr


def replace_line(path, start, line=None):
    """Drops the lines of a file that begin with start, or puts line in their place."""
    kept = []
    for text in path.read_text().splitlines(keepends=True):
        if text.startswith(start):
            if line is not None:
                kept.append(line + "\n")
        else:
            kept.append(text)
    path.write_text("".join(kept))


# figures of the redrawn core

def test_mode_change_of_the_input_reflection_names_its_worst_corner(runs):
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    assert "the two S11 differ by at most 0.270 (ff_cold)" in page
    row = re.search(r"(?m)^largest change of S11 between the modes.*$", page)[0]
    assert "0.120 (ss_cold)" in row and "0.270 (ff_cold)" in row


def test_mode_change_worst_in_the_other_order(runs):
    log = runs / "vetal" / "spec" / "sparam" / "ss_cold" / "post.log"
    replace_line(log, "s11_mode_change", "s11_mode_change = 0.31")
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    assert "the two S11 differ by at most 0.310 (ss_cold)" in page
    row = re.search(r"(?m)^largest change of S11 between the modes.*$", page)[0]
    assert "0.180 (ss_hot)" in row and "0.310 (ss_cold)" in row


def test_worst_s22_is_read_from_the_output_reflection_of_its_mode(runs, write_s2p):
    frequencies = np.linspace(1e9, 120e9, 239)
    parameters = sparameters(frequencies, GAIN["ss_hot"])
    parameters[:, 1, 1] = 0.56
    write_s2p(runs / "vetal" / "spec" / "sparam" / "ss_hot" / "hg.s2p", frequencies, parameters)
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    rows = dict(re.findall(r"(?m)^worst S22, 57 to 64 GHz \(dB\) +(high|low) gain +(.*)$", page))
    assert "-5.0 (ss_hot)" in rows["high"]
    assert "-14.0 (tt)" in rows["low"] and "ss_hot" not in rows["low"]


@pytest.mark.parametrize("folder, name", [
    ("vetal/spec/sparam/ss_hot", "s11_mode_change"),
    ("vetal/spec/sparam/tt", "ic_q1_ma"),
    ("vetal_range/spec/sparam/ff_rcwcs", "ic_q2_ma"),
])
def test_missing_figure_of_the_redrawn_core_is_named(runs, folder, name):
    replace_line(runs / folder / "post.log", name)
    with pytest.raises(MeasurementError, match=f"printed no {name}"):
        generate(runs)
    assert not (runs / "doc" / "datasheet.rst").exists()


def test_missing_crossing_run_folder_stops_the_page(runs):
    (runs / "vetal_range" / "spec" / "sparam" / "ss_rcbcs" / "run.log").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        generate(runs)


def test_missing_band_error_stops_the_page(runs):
    path = runs / "vetal" / "spec" / "model" / "ss_cold" / "model.json"
    record = json.loads(path.read_text())
    del record["figures"]["band_error_lg_db"]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError, match="band_error_lg_db"):
        generate(runs)


def test_stage_currents_at_corners_and_crossings(runs):
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    for corner, currents in STAGES.items():
        line = re.search(rf"(?m)^{corner} +\d.*$", page.split("corner or crossing")[1])[0]
        assert line.split()[1:] == [f"{current:.2f}" for current in currents]
    _, _, corners = datasheet.read_config(datasheet.RANGE_CONFIG, needed=())
    for index, corner in enumerate(corners):
        line = re.search(rf"(?m)^{corner} +\d+\.\d+ +\d+\.\d+ +\d+\.\d+$", page)[0]
        assert line.split()[1:] == [f"{value:.2f}" for value in crossing_currents(index).values()]


def test_band_error_in_the_model_tables(runs):
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    line = re.search(r"(?m)^ss_hot +low gain +\S+ +\S+ +\S+ +(\S+) ", page)
    assert line[1] == f"{BAND_ERROR['lg']:.3f}"
    row = re.search(r"(?m)^model_band_hg .*$", page)[0]
    assert f"{BAND_ERROR['hg']:.3f}" in row and "at most 1 dB" in row


def test_every_core_pin_on_continued_lines_is_listed(runs):
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    pins = re.search(r"(?ms)^pin +connects to\n=+.*?\n(.*?)\n=+ ", page)[1]
    assert [line.split()[0] for line in pins.splitlines()] == datasheet.subcircuit_pins(
        "cells/vetal_core.spice", "vetal_core")
    assert "mode" in pins and "vss_output" in pins


# faults

def test_faults_and_their_results(runs):
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    assert re.search(r"(?m)^switch_rsh_at_drain .* gain_step of vetal +caught$", page)
    assert re.search(r"(?m)^c1_shunt_gate_low .* model_p1db_lg_held of vetal +not caught$", page)
    assert re.search(r"(?m)^switch_ground_via .* lvs of vetal_core +caught$", page)


@pytest.mark.parametrize("folder, name", [("vetal", "c1_shunt_gate_low"),
                                          ("vetal_core", "switch_ground_via")])
def test_missing_fault_result_stops_the_page(runs, folder, name):
    path = runs / folder / "report.json"
    report = json.loads(path.read_text())
    items = report["checks"]["faults"]["items"]
    report["checks"]["faults"]["items"] = [item for item in items if item["name"] != name]
    path.write_text(json.dumps(report))
    with pytest.raises(MeasurementError, match=f"no result of fault {name}"):
        generate(runs)


def test_run_without_its_faults_check_stops_the_page(runs):
    path = runs / "vetal_core" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["faults"]
    path.write_text(json.dumps(report))
    with pytest.raises(MeasurementError, match="no faults check"):
        generate(runs)


# ground returns

LNA = """.subckt vetal_lna rfin rfout vdd vss iref mode
xcore rfin rfout xin b1 e1 c1 c2 c3 vdd vss_core vss_stage2 vss_stage3 vss_shunt1
+ vss_shunt3 vss_output iref mode vetal_core
xreturn_core vss_core vss vetal_return l=1.5p r=0.15
xreturn_stage2 vss_stage2 vss vetal_return l=9.2p r=1.4
xreturn_stage3 vss_stage3 vss vetal_return l=10p r=1.5
xreturn_shunt1 vss_shunt1 vss vetal_return l=8.2p r=2.2
xreturn_shunt3 vss_shunt3 vss vetal_return l=8.3p r=2.3
xreturn_output vss_output vss vetal_return l=9.7p r=3.6
.ends vetal_lna
"""


@pytest.fixture
def cells(tmp_path, root, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "vetal_core.spice").write_text(
        (root / "cells" / "vetal_core.spice").read_text())
    (tmp_path / "cells" / "vetal_lna.spice").write_text(LNA)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    return tmp_path / "cells" / "vetal_lna.spice"


def test_ground_returns_by_core_pin(cells):
    assert datasheet.ground_returns() == [
        ("vss", 1.5, 0.15), ("vss_stage2", 9.2, 1.4), ("vss_stage3", 10.0, 1.5),
        ("vss_shunt1", 8.2, 2.2), ("vss_shunt3", 8.3, 2.3), ("vss_output", 9.7, 3.6)]


def test_missing_ground_return_stops_the_page(cells):
    cells.write_text(LNA.replace("xreturn_shunt1 vss_shunt1 vss vetal_return l=8.2p r=2.2\n", ""))
    with pytest.raises(MeasurementError, match="no lumped return from vss_shunt1"):
        datasheet.ground_returns()


def test_garbled_ground_return_stops_the_page(cells):
    cells.write_text(LNA.replace("l=9.7p r=3.6", "l=9.7p r=3.6.1"))
    with pytest.raises(MeasurementError, match="not L and R"):
        datasheet.ground_returns()


# the crossings page

def test_crossings_p1db_names_the_worst_and_the_unmeasured(runs):
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    assert ("falls below -20 dBm at two crossings of the supply, temperature and passive "
            "ranges, down to -20.90 dBm at ff_rcwcs") in page
    assert "was not measured at ff_hot_1v14, where the run failed" in page
    assert "commit 0a1b2c3" in page


def test_crossings_p1db_worst_in_the_other_order(runs, tmp_path):
    text = (CASES / "datasheet_crossings.rst").read_text()
    swapped = tmp_path / "crossings.rst"
    swapped.write_text(text.replace("-20.9 dBm ", "-20.1 dBm ").replace("-20.3 dBm ",
                                                                        "-21.3 dBm "))
    generate(runs, swapped)
    page = (runs / "doc" / "datasheet.rst").read_text()
    assert "down to -21.30 dBm at ss_cold_1v26" in page


def test_crossings_function_names_each_miss(runs):
    generate(runs)
    page = (runs / "doc" / "datasheet.rst").read_text()
    assert ("falls below 14 dB at ss_rcbcs (13.95 dB)" in " ".join(page.split()))


@pytest.mark.parametrize("row, key", [("p1db_lg", "crossings-p1db"),
                                      ("function", "crossings-function")])
def test_crossings_page_without_a_miss_stops_the_page(runs, tmp_path, row, key):
    text = (CASES / "datasheet_crossings.rst").read_text()
    clean = tmp_path / "crossings.rst"
    clean.write_text("\n".join(line for line in text.splitlines()
                               if f" {row} " not in line) + "\n")
    with pytest.raises(MeasurementError, match=f"{key} should go"):
        generate(runs, clean)


def test_garbled_crossings_value_stops_the_page(runs, tmp_path):
    text = (CASES / "datasheet_crossings.rst").read_text()
    garbled = tmp_path / "crossings.rst"
    garbled.write_text(text.replace("-20.9 dBm ", "about -21 "))
    with pytest.raises(MeasurementError, match="'about -21'"):
        generate(runs, garbled)


def test_missing_crossings_page_stops_the_page(runs, tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        generate(runs, tmp_path / "crossings.rst")
