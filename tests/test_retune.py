import json
import math
import re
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
    noise = retune.SCALES["nf_hg_db"] * 0.3
    assert at_ss_hot == pytest.approx(gain + 0.1 * (gain + 0.5) + noise + 0.1 * (noise + 0.5))


def pulled(miss):
    return miss + 0.1 * (miss + 0.5)


def test_crossings_have_targets_of_their_own(figures, limits):
    # 15 dB of gain and 5.8 dB of noise figure meet the crossing targets, 14.2 and 6.1 miss
    assert retune.penalty({"ss_rcbcs_cold": dict(figures["met"], gain_hg_db=15.0,
                                                 nf_hg_db=5.8)}, limits) == 0.0
    weak = dict(figures["met"], gain_hg_db=14.2, nf_hg_db=5.9)
    gain = retune.SCALES["gain_hg_db"] * 0.3
    assert retune.penalty({"ss_rcbcs_cold": weak}, limits) == pytest.approx(
        pulled(gain) + 0.1 * (retune.SCALES["nf_hg_db"] * -0.1 + 0.5))


def test_a_figure_counts_apart_at_corners_and_crossings(figures, limits):
    # in-band s11 of -9 dB misses the corners' -10 dB, and -7.9 dB at a crossing misses both the
    # crossings' target and the specification's row of -8 dB
    corner = dict(figures["met"], s11_hg_db=-9.0)
    crossing = dict(figures["met"], s11_hg_db=-7.9)
    scale = retune.SCALES["s11_hg_db"]
    value = retune.penalty({"tt": corner, "ff_rcwcs": crossing}, limits)
    assert value == pytest.approx(pulled(scale * 1.0) + pulled(scale * 0.1) + 10 * scale * 0.1)

    # each alone, in either order of the points
    assert retune.penalty({"ff_rcwcs": crossing, "tt": corner}, limits) == pytest.approx(value)
    assert retune.penalty({"ff_rcwcs": corner}, limits) == 0.0


@pytest.mark.parametrize("step, at_tt, at_crossing", [(9.5, 0.5, 0.0), (6.5, 0.5, 0.0),
                                                      (10.4, 1.4, 0.4), (5.8, 1.2, 0.2)])
def test_gain_step_window_is_wider_at_crossings(figures, limits, step, at_tt, at_crossing):
    case = dict(figures["met"], gain_step_db=step)
    locked = 10 * max(0.0, step - 10, 6 - step)

    def expected(miss):
        return pulled(miss) if miss > 0 else 0.0

    assert retune.penalty({"tt": case}, limits) == pytest.approx(expected(at_tt) + locked)
    assert retune.penalty({"ff_hot_1v14": case}, limits) == pytest.approx(
        expected(at_crossing) + locked)


def test_mode_change_counts_at_every_point(figures, limits):
    scale = retune.SCALES["s11_mode_change"]
    for point in ("ss_cold", "ss_rcbcs_hot"):
        moved = dict(figures["met"], s11_mode_change=0.2)
        assert retune.penalty({point: moved}, limits) == pytest.approx(pulled(scale * 0.05))


def test_low_gain_p1db_must_clear_the_high_gain_one(figures, limits):
    close = dict(figures["met"], p1db_lg_over_hg_db=3.0)
    scale = retune.SCALES["p1db_lg_over_hg_db"]
    assert retune.penalty({"ff_cold": close}, limits) == pytest.approx(pulled(scale * 1.0))
    crossing = {name: value for name, value in close.items()
                if not name.startswith("transistor_p1db") and name != "p1db_lg_over_hg_db"}
    assert retune.penalty({"ff_rcwcs": crossing}, limits) == 0.0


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

def drive(mode, c1, b2, c2, c3):
    return {f"drive_{mode}_{node}_db": value
            for node, value in zip(("c1", "b2", "c2", "c3"), (c1, b2, c2, c3))}


START_POINT = {"tt": {"p1db_lg_dbm": -19.0, "p1db_hg_dbm": -22.0,
                      **drive("hg", 10.0, 6.0, 9.0, 16.0), **drive("lg", 8.0, 6.0, 9.0, 12.0)}}


@pytest.mark.parametrize(
    "high, low, p1db_hg, p1db_lg",
    [
        # the largest rise at c1 in high gain and at c3 in low gain, then the other way round
        (drive("hg", 12.0, 6.5, 9.0, 15.0), drive("lg", 8.0, 6.0, 9.5, 13.5), -24.0, -20.5),
        (drive("hg", 10.0, 6.5, 9.0, 18.0), drive("lg", 10.0, 6.0, 9.5, 12.5), -24.0, -21.0),
        # less drive everywhere raises the estimate by the smallest fall
        (drive("hg", 9.0, 5.0, 8.5, 15.0), drive("lg", 7.0, 5.0, 8.0, 11.0), -21.5, -18.0),
    ],
    ids=["c1_high_c3_low", "c3_high_c1_low", "less_drive"],
)
def test_estimate_falls_with_the_largest_drive_rise(high, low, p1db_hg, p1db_lg):
    figures = {"tt": {**high, **low}, "ff_cold_1v14": {**high, **low}}
    found = retune.with_estimate(figures, START_POINT)
    assert found["tt"]["transistor_p1db_hg_dbm"] == pytest.approx(p1db_hg)
    assert found["tt"]["transistor_p1db_lg_dbm"] == pytest.approx(p1db_lg)
    assert found["tt"]["p1db_lg_over_hg_db"] == pytest.approx(p1db_lg - p1db_hg)
    assert "transistor_p1db_lg_dbm" not in found["ff_cold_1v14"]
    assert "p1db_lg_over_hg_db" not in found["ff_cold_1v14"]


def test_estimate_needs_every_drive_figure():
    figures = {"tt": {**drive("hg", 10.0, 6.0, 9.0, 16.0), **drive("lg", 8.0, 6.0, 9.0, 12.0)}}
    del figures["tt"]["drive_lg_c1_db"]
    with pytest.raises(retune.RetuneError, match="lg at tt"):
        retune.with_estimate(figures, START_POINT)
    start = {"tt": {name: value for name, value in START_POINT["tt"].items()
                    if name != "p1db_hg_dbm"}}
    figures = {"tt": {**drive("hg", 10.0, 6.0, 9.0, 16.0), **drive("lg", 8.0, 6.0, 9.0, 12.0)}}
    with pytest.raises(retune.RetuneError, match="hg at tt"):
        retune.with_estimate(figures, start)


def test_headroom_of_the_final_runs():
    figures = retune.with_headroom({"transistor_p1db_lg_dbm": -18.5,
                                    "transistor_p1db_hg_dbm": -23.0})
    assert figures["p1db_lg_over_hg_db"] == pytest.approx(4.5)
    assert "p1db_lg_over_hg_db" not in retune.with_headroom({"transistor_p1db_lg_dbm": -18.5})


def test_estimate_is_a_target_and_a_row(figures):
    rows = ROWS + [{"name": "p1db_lg", "figure": "model.transistor_p1db_lg_dbm", "min": -20}]
    found = retune.misses(dict(figures["met"], transistor_p1db_lg_dbm=-20.5), "ss_hot",
                          retune.locked_limits(rows))
    p1db = [(item.kind, item.miss) for item in found if item.figure == "transistor_p1db_lg_dbm"]
    scale = retune.SCALES["transistor_p1db_lg_dbm"]
    assert sorted(p1db) == [("row", pytest.approx(scale * 0.5)),
                            ("target", pytest.approx(scale * 1.5))]


def test_drive_file_needs_one_row_of_figures(tmp_path):
    path = tmp_path / "drive_lg.txt"
    path.write_text(" 6.000000e+10  3.10  6.24  8.96  16.65\n")
    assert retune.read_drive(path, "lg") == drive("lg", 3.10, 6.24, 8.96, 16.65)
    assert retune.read_drive(path, "hg") == drive("hg", 3.10, 6.24, 8.96, 16.65)
    for text in (" 6.000000e+10  6.24  8.96  16.65\n", " 6.0e+10 3.1 6.24 8.96 16.65\n" * 2,
                 " 6.0e+10 3.1 6.24 nan 16.65\n"):
        path.write_text(text)
        with pytest.raises(retune.RetuneError, match="drive figures"):
            retune.read_drive(path, "lg")
    path.write_text(" 6.0e+10 3.1 6.x4 8.96 16.65\n")
    with pytest.raises(retune.RetuneError, match="no drive figures"):
        retune.read_drive(path, "lg")
    with pytest.raises(retune.RetuneError, match="no drive figures"):
        retune.read_drive(tmp_path / "none.txt", "lg")


def test_drive_deck_reads_both_modes(tmp_path):
    deck = retune.drive_deck(tmp_path / "h", tmp_path / "c", tmp_path / "l").splitlines()
    saves = "vdb(xlna.c1) vdb(xlna.xcore.b2) vdb(xlna.c2) vdb(xlna.c3)"
    assert deck.index(f"wrdata drive_hg.txt {saves}") < deck.index("alterparam gmode=1")
    assert deck.index("alterparam gmode=1") < deck.index(f"wrdata drive_lg.txt {saves}")
    assert ".param gmode=0" in deck and "emode modein 0 vdd 0 {gmode}" in deck


# start point and final runs

def test_model_p1db_needs_both_modes():
    figures = {"transistor_p1db_lg_dbm": -19.2, "transistor_p1db_hg_dbm": -21.7,
               "p1db_lg_dbm": -19.1}
    assert retune.model_p1db(figures, "tt") == {"p1db_lg_dbm": -19.2, "p1db_hg_dbm": -21.7}
    with pytest.raises(retune.RetuneError, match="transistor_p1db_hg_dbm"):
        retune.model_p1db({"transistor_p1db_lg_dbm": -19.2}, "tt")
    with pytest.raises(retune.RetuneError, match="transistor_p1db_lg_dbm"):
        retune.model_p1db({"transistor_p1db_lg_dbm": math.nan,
                           "transistor_p1db_hg_dbm": -21.7}, "tt")


@pytest.fixture
def cell(cases, tmp_path, monkeypatch):
    path = tmp_path / "vetal_lna.spice"
    path.write_text((cases / "retune_cell.spice").read_text())
    monkeypatch.setattr(retune, "CELL", path)
    monkeypatch.setattr(retune, "ROOT", tmp_path)
    return path


def test_start_point_is_measured_with_the_start_values(cell, tmp_path, monkeypatch):
    held = cell.read_text()
    seen = []

    def signoff_sim(config, bench, point, out):
        seen.append((bench, point, retune.read_coils(cell.read_text())))
        figures = {"transistor_p1db_lg_dbm": -19.0 - len(seen),
                   "transistor_p1db_hg_dbm": -22.0 - len(seen)}
        return figures, tmp_path, ["signoff", "sim", bench, point]

    monkeypatch.setattr(retune, "signoff_sim", signoff_sim)
    measured = retune.measure_start(tmp_path / "build", 2)
    assert cell.read_text() == held
    assert [(bench, point) for bench, point, _ in seen] == [("model", corner)
                                                            for corner in retune.CORNERS]
    assert all(values == retune.START for _, _, values in seen)
    assert [measured[corner]["p1db_lg_dbm"] for corner in retune.CORNERS] == [-20, -21, -22, -23]
    assert measured["ss_cold"]["p1db_hg_dbm"] == -26


def test_cell_is_put_back_when_the_start_point_fails(cell, tmp_path, monkeypatch):
    held = cell.read_text()

    def signoff_sim(config, bench, point, out):
        raise retune.RetuneError(f"{bench} at {point} failed")

    monkeypatch.setattr(retune, "signoff_sim", signoff_sim)
    with pytest.raises(retune.RetuneError, match="model at"):
        retune.measure_start(tmp_path / "build", 2)
    assert cell.read_text() == held


def test_final_runs_cover_every_point(tmp_path, monkeypatch):
    runs = []

    def signoff_sim(config, bench, point, out):
        runs.append((bench, point))
        figures = {"model": {"transistor_p1db_lg_dbm": -18.0, "transistor_p1db_hg_dbm": -23.5},
                   "sparam": {"gain_hg_db": 20.0}, "noise": {"nf_hg_db": 4.0}}[bench]
        return figures, tmp_path, ["signoff", "sim", str(config), bench, point]

    monkeypatch.setattr(retune, "signoff_sim", signoff_sim)
    monkeypatch.setattr(retune, "point_config", lambda build, point: f"{point}.toml")
    monkeypatch.setattr(retune, "ROOT", tmp_path)
    final, commands = retune.final_checks(tmp_path / "build", 2)

    # the model testbench first, then both benches at the corners and all nine crossings
    assert runs[:4] == [("model", corner) for corner in retune.CORNERS]
    assert sorted(runs[4:]) == sorted((bench, point) for point in retune.EVERY_POINT
                                      for bench in ("sparam", "noise"))
    assert len(retune.EVERY_POINT) == 13 and len(commands) == 30
    assert final["tt"]["p1db_lg_over_hg_db"] == pytest.approx(5.5)
    assert final["ff_rcwcs"] == {"gain_hg_db": 20.0, "nf_hg_db": 4.0}


def test_search_starts_at_the_start_values_and_keeps_to_its_cap():
    def score(values, label):
        x = [math.log(values[name] / retune.START[name]) for name in retune.COILS]
        return {"label": label, "values": values,
                "penalty": sum((value - 0.1 * number) ** 2 for number, value in enumerate(x))}

    for cap in (1, 4, 30):
        reports = []
        history = retune.search(score, cap, reports.append)
        assert len(history) == cap
        assert cap == 30 or reports == []
        assert history[0]["values"] == retune.START
        assert [entry["label"] for entry in history] == [f"{n:04d}" for n in range(cap)]
    again = retune.search(score, 30, lambda text: None)
    assert [entry["penalty"] for entry in again] == [entry["penalty"] for entry in history]
    assert min(entry["penalty"] for entry in history) < history[0]["penalty"]


def test_page_from_a_record(figures, cell, tmp_path):
    values = retune.read_coils(cell.read_text())
    met = figures["met"]

    def entry(label, penalty):
        return {"label": label, "values": values, "penalty": penalty, "seconds": 31.0,
                "figures": {point: met for point in retune.EVERY_POINT}}

    final = {point: dict(met, ic_q1_ma=3.07) for point in retune.EVERY_POINT}
    final["ff_cold"].update(transistor_p1db_lg_dbm=-17.5, transistor_p1db_hg_dbm=-23.0)
    record = {
        "commit": "0123abc", "start_commit": retune.START_COMMIT,
        "search_points": retune.CORNERS + retune.SEARCH_CROSSINGS,
        "final_points": retune.EVERY_POINT,
        "processes": 2, "max_evaluations": 4, "evaluations": 2, "search_seconds": 62.0,
        "start_seconds": 330.0,
        "reference": {corner: {"p1db_lg_dbm": -19.25, "p1db_hg_dbm": -21.5}
                      for corner in retune.CORNERS},
        "present": entry("present", 3.0), "start": entry("0000", 9.0),
        "best": entry("0001", 2.0), "final": final,
        "missed": ["target s11_hg_db at tt: -9.991"], "record": "doc/retune.json",
        "command": "python scripts/retune.py", "history": [entry("0000", 9.0), entry("0001", 2.0)],
    }
    path = tmp_path / "retune.json"
    path.write_text(json.dumps(record))
    page = tmp_path / "retune.rst"
    retune.write_page(page, retune.read_record(path))
    text = page.read_text()

    assert "corners and at all nine crossings of ``make crossings``" in text
    assert "on 2 processes, 31 s an evaluation" in text
    assert "in 5.5 minutes" in text
    assert re.search(r"^gain_hg_db +at least 14.5 +every crossing +3 *$", text, re.MULTILINE)
    assert re.search(r"^s11_mode_change +at most 0.15 +every point +20 *$", text, re.MULTILINE)
    assert re.search(r"^p1db_lg_over_hg_db +at least 4 +the four corners +3 *$", text,
                     re.MULTILINE)
    assert re.search(r"^ss_cold +-19.25 +-21.5 *$", text, re.MULTILINE)
    assert re.search(r"^ss_rcbcs_hot +.*3\.07", text, re.MULTILINE)
    assert re.search(r"^ff_cold +-18 +-17.5 +-24 +-23 *$", text, re.MULTILINE)
    assert "- target s11_hg_db at tt: -9.991" in text
    assert "cells/vetal_lna.spice holds the values found." in text

    # a narrower search names its crossings
    record["search_points"] = retune.CORNERS + ["ff_rcwcs", "ss_rcbcs_hot"]
    retune.write_page(page, record)
    assert "corners and at the crossings ff_rcwcs, ss_rcbcs_hot." in page.read_text()


def test_search_crossings_by_name():
    assert retune.search_crossings("all") == retune.CROSSING_NAMES
    assert retune.search_crossings("ss_rcbcs_hot,ff_rcwcs") == ["ss_rcbcs_hot", "ff_rcwcs"]
    for text in ("nokit_corner", "ff_rcwcs,ff_rcwcs", "tt"):
        with pytest.raises(retune.argparse.ArgumentTypeError, match="not a list"):
            retune.search_crossings(text)


def test_candidate_folder_holds_every_included_cell(cell, tmp_path):
    (cell.parent / "vetal_coil.spice").write_text("* coil\n")
    (cell.parent / "vetal_return.spice").write_text("* return\n")
    cell.write_text(".include vetal_coil.spice\n.include vetal_return.spice\n" + cell.read_text())
    written = retune.write_candidate(tmp_path / "candidate", retune.START)
    assert (written.parent / "vetal_return.spice").read_text() == "* return\n"
    assert (written.parent / "vetal_coil.spice").read_text() == "* coil\n"
    assert retune.read_coils(written.read_text()) == retune.START


def test_candidate_with_a_missing_included_cell_fails(cell, tmp_path):
    cell.write_text(".include vetal_nothing.spice\n" + cell.read_text())
    with pytest.raises(OSError):
        retune.write_candidate(tmp_path / "candidate", retune.START)
