import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import retune  # noqa: E402

# the locked rows that the search sees, as in the specification's limits file
ROWS = [
    {"name": "gain_hg", "figure": "sparam.gain_hg_db", "min": 14},
    {"name": "nf_hg", "figure": "noise.nf_hg_db", "max": 6},
    {"name": "s11_hg", "figure": "sparam.s11_hg_db", "max": -8},
    {"name": "s11_lg", "figure": "sparam.s11_lg_db", "max": -8},
    {"name": "gain_step", "figure": "sparam.gain_step_db", "min": 6, "max": 10},
    {"name": "mu_hg", "figure": "sparam.mu_hg", "min": 1.001},
    {"name": "mu_lg", "figure": "sparam.mu_lg", "min": 1.001},
    {"name": "kick_hg", "figure": "sparam.ring_decay_hg", "max": 0.01},
    {"name": "power_hg", "figure": "function.power_hg_mw", "max": 25, "corners": ["tt"]},
    {"name": "s11_hg_stretch", "figure": "sparam.s11_hg_db", "max": -10, "stretch": True},
    {"name": "gain_step_mismatch", "figure": "sparam.gain_step_db", "min": 6, "samples": 10},
]


@pytest.fixture(scope="module")
def figures(cases):
    return json.loads((cases / "retune_figures.json").read_text())


@pytest.fixture(scope="module")
def limits():
    return retune.locked_limits(ROWS)


# objective

def test_locked_limits_leave_out_other_benches_stretch_and_samples(limits):
    assert "power_hg_mw" not in limits
    assert limits["s11_hg_db"] == [(None, None, -8)]
    assert limits["gain_step_db"] == [(None, 6, 10)]


def test_every_target_met_with_margin_costs_nothing(figures, limits):
    assert retune.penalty({"ss_hot": figures["met"]}, limits) == 0.0


def test_target_miss_counts_in_db_with_the_margin_pull(figures, limits):
    scale = retune.SCALES["s11_hg_db"]
    value = retune.penalty({"ss_hot": figures["target_missed"]}, limits)
    assert value == pytest.approx(scale * 1.0 + 0.1 * (scale * 1.0 + 0.5))


def test_locked_miss_counts_ten_times(figures, limits):
    scale = retune.SCALES["s11_hg_db"]
    value = retune.penalty({"ss_hot": figures["locked_missed"]}, limits)
    assert value == pytest.approx(scale * 3.0 + 0.1 * (scale * 3.0 + 0.5) + 10 * scale * 1.0)


def test_below_band_loss_counts_by_its_scale(figures, limits):
    miss = retune.SCALES["s11_max_below_lg"] * 0.01
    value = retune.penalty({"tt": figures["lossless_below"]}, limits)
    assert value == pytest.approx(miss + 0.1 * (miss + 0.5))


def test_gain_and_noise_targets_hold_at_ss_hot_alone(figures, limits):
    weak = dict(figures["met"], gain_hg_db=15.0, gain_step_db=8.0, nf_hg_db=5.8)
    assert retune.penalty({"tt": weak}, limits) == 0.0
    at_ss_hot = retune.penalty({"ss_hot": weak}, limits)
    gain = retune.SCALES["gain_hg_db"] * 0.5
    noise = retune.SCALES["nf_hg_db"] * 0.2
    assert at_ss_hot == pytest.approx(gain + 0.1 * (gain + 0.5) + noise + 0.1 * (noise + 0.5))


def test_points_add_up(figures, limits):
    both = {"tt": figures["target_missed"], "ff_cold_1v14": figures["lossless_below"]}
    alone = sum(retune.penalty({point: figures[name]}, limits)
                for point, name in (("tt", "target_missed"), ("ff_cold_1v14", "lossless_below")))
    assert retune.penalty(both, limits) == pytest.approx(alone)


def test_a_target_counts_at_its_worst_point(figures, limits):
    worse = dict(figures["target_missed"], s11_hg_db=-8.5)
    alone = retune.penalty({"ff_cold": worse}, limits)
    both = {"tt": figures["target_missed"], "ff_cold": worse}
    assert retune.penalty(both, limits) == pytest.approx(alone)


def test_a_locked_row_counts_at_every_point(figures, limits):
    one = retune.penalty({"tt": figures["locked_missed"]}, limits)
    both = {"tt": figures["locked_missed"], "ff_cold": figures["locked_missed"]}
    row = 10 * retune.SCALES["s11_hg_db"] * 1.0
    assert retune.penalty(both, limits) == pytest.approx(one + row)


def test_missing_figure_fails(figures, limits):
    broken = {name: value for name, value in figures["met"].items() if name != "mu_lg"}
    with pytest.raises(retune.RetuneError, match="mu_lg"):
        retune.penalty({"tt": broken}, limits)


def test_nan_figure_fails(figures, limits):
    broken = dict(figures["met"], nf_hg_db=math.nan)
    with pytest.raises(retune.RetuneError, match="nf_hg_db"):
        retune.penalty({"tt": broken}, limits)


def test_kick_rows_count_once_signoff_prints_them(figures, limits):
    ringing = dict(figures["met"], ring_decay_hg=0.02)
    assert retune.penalty({"tt": ringing}, limits) == pytest.approx(10 * 0.01)


# cell file

def test_coils_written_read_back(cases):
    text = (cases / "retune_cell.spice").read_text()
    values = {"lb": 61.23, "le": 70.04, "lc1": 180.9, "lc2": 59.87, "lc3": 101.2, "lout": 1105}
    written = retune.write_coils(text, values, ["coil values written by a test run"])
    assert retune.read_coils(written) == values
    assert "* coil values written by a test run\nxcore " in written
    assert "tuned on the whole amplifier" not in written

    # every other line stays as it was
    def others(cell):
        return [line for line in cell.splitlines()
                if not retune.COIL_LINE.match(line) and not line.startswith("* coil values")
                and not line.startswith("* mu and")]
    assert others(written) == others(text)


def test_start_point_is_not_the_present_cell(root):
    present = retune.read_coils((root / "cells" / "vetal_lna.spice").read_text())
    assert set(present) == set(retune.START)
    assert present != retune.START


def test_cell_without_a_coil_fails(cases):
    text = (cases / "retune_cell.spice").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("xlc2 "))
    with pytest.raises(retune.RetuneError, match="lc2"):
        retune.read_coils(broken)


def test_cell_with_a_coil_twice_fails(cases):
    text = (cases / "retune_cell.spice").read_text()
    twice = text.replace("xle e1 vss", "xle e1 vss vetal_coil l=1p\nxle e1 vss", 1)
    with pytest.raises(retune.RetuneError, match="twice"):
        retune.read_coils(twice)


def test_cell_without_the_values_comment_fails(cases):
    text = (cases / "retune_cell.spice").read_text()
    bare = "\n".join(line for line in text.splitlines()
                     if not line.startswith("* coil values") and not line.startswith("* mu and"))
    with pytest.raises(retune.RetuneError, match="comment"):
        retune.write_coils(bare, retune.START, ["note"])


# signoff run folders

def run_folder(cases, name):
    return cases / name / "spec" / "sparam" / "tt"


def test_header_and_core_from_a_run(cases):
    header, cells, init = retune.split_run(run_folder(cases, "retune_run"), 1.2, 27)
    assert header.startswith("* run at tt")
    assert ".include" not in header
    assert header.rstrip().endswith(".param iref=0.0001")
    assert "extracted by Magic" in cells
    assert (init / ".spiceinit").is_file()


def test_missing_run_fails(cases, tmp_path):
    with pytest.raises(retune.RetuneError, match="not written by signoff"):
        retune.split_run(tmp_path / "spec" / "sparam" / "tt", 1.2, 27)


def test_garbled_run_fails(cases):
    with pytest.raises(retune.RetuneError, match="cells.spice"):
        retune.split_run(run_folder(cases, "retune_garbled"), 1.2, 27)


def test_run_at_another_corner_fails(cases):
    with pytest.raises(retune.RetuneError, match="-40"):
        retune.split_run(run_folder(cases, "retune_run"), 1.26, -40)


def test_corner_and_crossing_settings():
    corners = [{"name": "tt", "vdd": 1.2, "temp": 27}]
    assert retune.point_settings("tt", corners) == (1.2, 27)
    assert retune.point_settings("ff_cold_1v14", corners) == (1.14, -40)
    with pytest.raises(retune.RetuneError, match="nokit_corner"):
        retune.point_settings("nokit_corner", corners)


# search decks

def test_search_deck_drops_the_kick_and_keeps_the_sweep_below_the_band(tmp_path):
    deck = retune.bench_deck("sparam", tmp_path / "header.spice", tmp_path / "cells.spice",
                             tmp_path / "vetal_lna.spice")
    lines = deck.splitlines()
    assert lines[0] == "vetal s-parameters and kick response, both modes"
    assert lines[1:4] == [f".include {tmp_path / name}"
                          for name in ("header.spice", "cells.spice", "vetal_lna.spice")]
    assert not any(line.startswith("tran ") or "kick_" in line for line in lines)
    assert lines.count("sp lin 501 25e9 50e9") == 2
    assert "wrs2p below_hg.s2p" in lines and "wrs2p below_lg.s2p" in lines
    assert ".include cells/vetal_lna.spice" not in lines


def test_noise_deck_keeps_its_body(root, tmp_path):
    deck = retune.bench_deck("noise", tmp_path / "h", tmp_path / "c", tmp_path / "l")
    body = (root / "benches" / "noise.sp").read_text().splitlines()
    assert deck.splitlines()[4:] == [line for line in body[1:]
                                     if line != ".include cells/vetal_lna.spice"]


# record

def test_garbled_record_fails(cases):
    with pytest.raises(retune.RetuneError, match="no readable record"):
        retune.read_record(cases / "retune_record_garbled.json")


def test_record_without_its_final_figures_fails(cases):
    with pytest.raises(retune.RetuneError, match="final"):
        retune.read_record(cases / "retune_record_missing.json")


def test_missing_record_fails(tmp_path):
    with pytest.raises(retune.RetuneError, match="no readable record"):
        retune.read_record(tmp_path / "retune.json")


# low-gain P1dB estimate

def test_estimate_falls_with_the_largest_drive_rise():
    reference = {"tt": {"drive_b2_db": 6.0, "drive_c2_db": 9.0, "drive_c3_db": 16.0}}
    figures = {"tt": {"drive_b2_db": 5.5, "drive_c2_db": 10.5, "drive_c3_db": 16.5},
               "ff_cold_1v14": {"drive_b2_db": 9.0, "drive_c2_db": 9.0, "drive_c3_db": 9.0}}
    found = retune.with_estimate(figures, reference)
    assert found["tt"]["transistor_p1db_lg_dbm"] == pytest.approx(
        retune.REFERENCE["p1db_lg_dbm"]["tt"] - 1.5)
    assert "transistor_p1db_lg_dbm" not in found["ff_cold_1v14"]


def test_estimate_is_a_target_and_a_row(figures):
    rows = ROWS + [{"name": "p1db_lg", "figure": "model.transistor_p1db_lg_dbm", "min": -20}]
    found = retune.misses(dict(figures["met"], transistor_p1db_lg_dbm=-20.5), "ss_hot",
                          retune.locked_limits(rows))
    p1db = [(kind, miss) for kind, figure, miss, _ in found
            if figure == "transistor_p1db_lg_dbm"]
    scale = retune.SCALES["transistor_p1db_lg_dbm"]
    assert sorted(p1db) == [("row", pytest.approx(scale * 0.5)),
                            ("target", pytest.approx(scale * 1.5))]


def test_drive_file_needs_one_row_of_figures(tmp_path):
    path = tmp_path / "drive.txt"
    path.write_text(" 6.000000e+10  6.24  8.96  16.65\n")
    assert retune.read_drive(path) == {"drive_b2_db": 6.24, "drive_c2_db": 8.96,
                                       "drive_c3_db": 16.65}
    path.write_text(" 6.000000e+10  6.24  8.96\n")
    with pytest.raises(retune.RetuneError, match="drive figures"):
        retune.read_drive(path)


def test_core_digest_leaves_out_the_title(tmp_path):
    body = ".subckt vetal_core a b\nr1 a b 1\n.ends vetal_core\n"
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text("* the cells of bench sparam\n" + body)
    second.write_text("* vetal_core, extracted by Magic\n" + body)
    assert retune.core_digest(first) == retune.core_digest(second)
    (tmp_path / "none.spice").write_text("* empty\n")
    with pytest.raises(retune.RetuneError, match="no vetal_core"):
        retune.core_digest(tmp_path / "none.spice")
