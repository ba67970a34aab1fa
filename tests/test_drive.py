import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vetal import MeasurementError
from vetal import drive

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import drive_sweep  # noqa: E402

SMALL_SIGNAL = 14.0
# gain falls as 10 log10(1 + P / Pc): 1 dB down where P / Pc = 10^0.1 - 1
KNEE = -10.0
EXACT_P1DB = KNEE + 10 * math.log10(10 ** 0.1 - 1)


def soft_gain(powers, knee=KNEE):
    return SMALL_SIGNAL - 10 * np.log10(1 + 10 ** ((np.asarray(powers) - knee) / 10))


# known answer: about 5.87 dB below the knee, input-referred

def test_soft_curve_known_answer():
    powers = np.arange(-45.0, 0.5, 0.25)
    p1db = drive.compression_point(powers, soft_gain(powers))
    assert EXACT_P1DB == pytest.approx(-15.868, abs=1e-3)
    assert p1db == pytest.approx(EXACT_P1DB, abs=0.02)


def test_fine_steps_stay_close():
    powers = np.arange(-45.0, 0.5, drive.FINE_STEP)
    p1db = drive.compression_point(powers, soft_gain(powers))
    assert p1db == pytest.approx(EXACT_P1DB, abs=0.03)


def test_coarse_steps_stay_close():
    powers = np.arange(-45.0, 0.5, 1.0)
    p1db = drive.compression_point(powers, soft_gain(powers))
    assert p1db == pytest.approx(EXACT_P1DB, abs=0.1)


# straight lines between points: the crossing is exact

def test_interpolates_between_points():
    powers = [-30.0, -20.0, -10.0, 0.0]
    gains = [10.0, 10.0, 8.0, 4.0]
    assert drive.compression_point(powers, gains) == pytest.approx(-15.0, abs=1e-9)


def test_reference_is_the_lowest_power_not_the_peak():
    # 0.5 dB of expansion ahead of compression must not move the reference
    powers = [-40.0, -30.0, -20.0, -10.0]
    gains = [10.0, 10.5, 9.0, 8.0]
    assert drive.compression_point(powers, gains) == pytest.approx(-20.0, abs=1e-9)


def test_compression_depth_is_a_parameter():
    powers = np.arange(-45.0, 0.5, 0.25)
    three_db = drive.compression_point(powers, soft_gain(powers), compression=3.0)
    assert three_db == pytest.approx(KNEE, abs=0.02)


def test_crossing_gap_is_the_bracketing_spacing():
    powers = [-45.0, -40.0, -17.0, -16.75, -16.5, -16.25, -16.0, -15.75, -15.5]
    gains = soft_gain(powers)
    assert drive.crossing_gap(powers, gains) == pytest.approx(0.25)
    assert drive.crossing_gap([-45.0, -40.0, -10.0], soft_gain([-45.0, -40.0, -10.0])) == 30.0


# failures

def test_flat_curve_raises():
    powers = np.arange(-45.0, 0.5, 1.0)
    with pytest.raises(MeasurementError, match="no compression point"):
        drive.compression_point(powers, np.full(powers.shape, SMALL_SIGNAL))


def test_too_little_compression_raises():
    powers = np.arange(-45.0, 0.5, 1.0)
    gains = SMALL_SIGNAL - 0.9 * (powers - powers[0]) / (powers[-1] - powers[0])
    with pytest.raises(MeasurementError):
        drive.compression_point(powers, gains)


def test_unsorted_powers_raise():
    with pytest.raises(MeasurementError):
        drive.compression_point([-30.0, -40.0, -20.0], [10.0, 10.0, 8.0])


def test_missing_gain_raises():
    with pytest.raises(MeasurementError):
        drive.compression_point([-40.0, -30.0, -20.0], [10.0, float("nan"), 8.0])


@pytest.mark.parametrize("change", [0.08, -0.08])
def test_small_signal_check_either_sign(change):
    records = [{"power": -45.0, "gain": 14.0}, {"power": -40.0, "gain": 14.0 + change}]
    with pytest.raises(MeasurementError, match="does not start small-signal"):
        drive.check_small_signal(records, drive.LINEAR_TOLERANCE, "test")
    records[1]["gain"] = 14.0 + change / 4
    drive.check_small_signal(records, drive.LINEAR_TOLERANCE, "test")


# stimulus and ladders

def test_source_amplitude_makes_the_power_available():
    # a matched 50 ohm load takes half the source voltage and all the available power
    for power in (-40.0, -20.0, 0.0):
        peak = drive.source_amplitude(power) / 2
        delivered = peak ** 2 / 2 / 50.0
        assert 10 * math.log10(delivered / 1e-3) == pytest.approx(power, abs=1e-9)


@pytest.mark.parametrize("estimate", [-22.6, -27.63, -31.0, -44.0])
def test_sweep_ladder_brackets_the_estimate(estimate):
    steps = drive.sweep_ladder(estimate)
    powers = [step.power for step in steps]
    fine = powers[2:]
    assert powers[0] <= drive.REFERENCE_POWER
    assert powers[0] <= estimate - drive.REFERENCE_MARGIN
    assert powers[1] == powers[0] + drive.CHECK_RISE
    assert np.allclose(np.diff(fine), drive.FINE_STEP)
    assert fine[0] <= estimate - drive.FINE_BELOW + 1e-9
    assert fine[-1] >= estimate + drive.FINE_ABOVE - drive.FINE_STEP
    assert steps[2].length == drive.JUMP_LENGTH
    assert {step.length for step in steps[3:]} == {drive.STEP_LENGTH}


def test_amplitude_ladder_holds_each_step():
    steps = [drive.Step(-40.0, 2e-9), drive.Step(-30.0, 5e-9)]
    points = drive.amplitude_points(10e-9, steps)
    assert points[:2] == [(0.0, 0.0), (10e-9, 0.0)]
    assert points[2] == (pytest.approx(10e-9 + drive.RAMP), drive.source_amplitude(-40.0))
    assert points[3] == (pytest.approx(12e-9), drive.source_amplitude(-40.0))
    assert points[-1] == (pytest.approx(17e-9), drive.source_amplitude(-30.0))


def test_deck_takes_the_corner_from_signoff(tmp_path, root):
    steps = drive.sweep_ladder(-22.0)
    netlist = root / "cells" / "vetal_core.spice"
    deck = drive.tone_deck(tmp_path / "header.spice", netlist, "lg", drive.SETTLE, steps,
                           "vetal drive test")
    lines = deck.splitlines()
    assert lines[0] == "vetal drive test"
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert f".include {netlist}" in lines
    assert f".include {drive.AMPLIFIER}" in lines
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "vmode modein 0 dc {vdd}" in lines
    assert "vdd vdd 0 dc {vdd}" in lines
    for probe in drive.probe_names(drive.COLLECTORS):
        assert probe in deck
    assert "let q1_collector = " + " + ".join(drive.COLLECTORS["q1"]) in lines
    high = drive.tone_deck("h", netlist, "hg", drive.SETTLE, steps, "t")
    assert "vmode modein 0 dc 0" in high.splitlines()
    with pytest.raises(MeasurementError):
        drive.tone_deck("h", netlist, "nokit", drive.SETTLE, steps, "t")


# stage transistors in the schematic and in a flat, extracted core

def test_schematic_probes_name_the_stage_subcircuits(root):
    assert drive.collector_probes(root / "cells" / "vetal_core.spice") == drive.COLLECTORS


def test_flat_core_probes_follow_the_collector_nets(cases):
    probes = drive.collector_probes(cases / "core_flat.spice")
    assert probes == {"q1": ["@q.xlna.xcore.xstage1_xq.qnpn13g2[ic]"],
                      "q2": ["@q.xlna.xcore.x17.qnpn13g2[ic]"],
                      "q3": ["@q.xlna.xcore.xstage3_xq.qnpn13g2[ic]"]}


def test_instances_in_parallel_are_added_up(cases):
    probes = drive.collector_probes(cases / "core_flat_twice.spice")
    assert probes["q2"] == ["@q.xlna.xcore.x17.qnpn13g2[ic]", "@q.xlna.xcore.x18.qnpn13g2[ic]"]
    lines = drive.measure_lines([drive.Step(-40.0, 2e-9)], 1e-9, probes)
    assert "let q2_collector = @q.xlna.xcore.x17.qnpn13g2[ic] + @q.xlna.xcore.x18.qnpn13g2[ic]" in lines
    assert any(line.startswith("meas tran s00_q2_avg avg q2_collector ") for line in lines)
    assert any(line.startswith("meas tran s00_q1_avg avg @q.xlna.xcore.xstage1_xq.") for line in lines)


def test_probes_refuse_a_core_without_a_stage(tmp_path, cases):
    text = (cases / "core_flat.spice").read_text().replace("X17 c2 ", "X17 c9 ")
    (tmp_path / "core.spice").write_text(text)
    with pytest.raises(MeasurementError, match="three stage transistors"):
        drive.collector_probes(tmp_path / "core.spice")


@pytest.mark.parametrize("name", ["pad_sparam.sp", "missing.spice"])
def test_probes_refuse_a_core_they_cannot_read(cases, name):
    with pytest.raises(MeasurementError):
        drive.collector_probes(cases / name)


# run output

# the logs in tests/cases were written for a 60 ns settle and one step of 1.5 ns, whatever the
# bench uses now
CASE_SETTLE = 60e-9
SINGLE = [drive.Step(-40.0, 1.5e-9)]


def read_case(cases, name):
    names = drive.measure_names(SINGLE, CASE_SETTLE)
    values = drive.read_measures(cases / name, names)
    return drive.step_records(values, SINGLE, CASE_SETTLE, cases / name)


def test_complete_log_reads(cases):
    record, = read_case(cases, "drive_step.log")
    # 0.1 V peak into 50 ohm is -10 dBm out for -40 dBm in
    assert record["gain"] == pytest.approx(30.0, abs=1e-9)
    assert record["drift"] == pytest.approx(0.0, abs=1e-12)
    assert record["q1"]["swing"] == pytest.approx(0.2)
    assert record["q2"]["swing"] == pytest.approx(0.6)
    assert record["q3"]["swing"] == pytest.approx(0.92)
    assert record["c3"] == {"low": 0.61, "high": 1.83}


def test_missing_measures_fail(cases):
    with pytest.raises(MeasurementError, match=r"no value for s00_q2_max, s00_q3_min, s00_c3_max"):
        read_case(cases, "drive_missing.log")


def test_garbled_measure_fails(cases):
    with pytest.raises(MeasurementError, match=r"line 5: s00_sin is 'nan\(ind\)', not a number"):
        read_case(cases, "drive_garbled.log")


def test_transient_that_stopped_early_fails(cases):
    with pytest.raises(MeasurementError, match="transient stopped at 6.081e-08 s"):
        read_case(cases, "drive_short.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        drive.read_measures(tmp_path / "sweep_lg.log", ["end_time"])


def test_device_without_current_fails():
    with pytest.raises(MeasurementError, match="q2 carries no current"):
        drive.swing(0.0, -1e-6, "q2")


def test_missing_run_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        drive_sweep.read_run(tmp_path, "tt")


@pytest.mark.parametrize("name, message", [("drive_record_garbled.json", "not a drive record"),
                                           ("drive_record_missing.json", "'hg'")])
def test_broken_run_record_fails(cases, tmp_path, name, message):
    (tmp_path / drive_sweep.RECORD).write_text((cases / name).read_text())
    with pytest.raises(MeasurementError, match=message):
        drive_sweep.read_run(tmp_path, "tt")


def test_record_of_another_corner_fails(cases, tmp_path):
    text = (cases / "drive_record_missing.json").read_text()
    (tmp_path / drive_sweep.RECORD).write_text(text)
    with pytest.raises(MeasurementError, match="not ff_cold"):
        drive_sweep.read_run(tmp_path, "ff_cold")


# clip record on known waveforms, through ngspice and the bench's own measures

@pytest.fixture(scope="module")
def waveform_records(tmp_path_factory, cases, run_ngspice):
    settle = 1e-9
    steps = [drive.Step(-40.0, 2e-9), drive.Step(-30.0, 2e-9)]
    patch = pytest.MonkeyPatch()
    patch.setattr(drive, "COLLECTORS", {"q1": "v(q1)", "q2": "v(q2)", "q3": "v(q3)"})
    patch.setattr(drive, "SWING_NODE", "v(c3)")
    try:
        control = [".control", "set num_threads=1", "tran 0.1p 5n 0 0.1p",
                   *drive.measure_lines(steps, settle), ".endc", ".end"]
        deck = (cases / "drive_waveforms.sp").read_text() + "\n".join(control) + "\n"
        folder = run_ngspice(deck, tmp_path_factory.mktemp("drive_waveforms"))
        values = drive.read_measures(folder / "deck.log", drive.measure_names(steps, settle))
        return drive.step_records(values, steps, settle, folder / "deck.log")
    finally:
        patch.undo()


def test_fundamental_of_a_known_tone(waveform_records):
    for record, peak in zip(waveform_records, (0.1, 0.2)):
        expected = 10 * math.log10(peak ** 2 / 2 / 50 / 1e-3) - record["power"]
        assert record["gain"] == pytest.approx(expected, abs=0.01)
    assert waveform_records[1]["drift"] == pytest.approx(0.0, abs=0.01)


def test_swing_of_known_currents(waveform_records):
    for record in waveform_records:
        assert record["q1"]["swing"] == pytest.approx(0.2, abs=0.002)
        assert record["q2"]["swing"] == pytest.approx(0.75, abs=0.002)
        # a sine of 2 mA on 1 mA, cut at zero: average 1 mA (1/2 + 1/6) + 2 mA cos(pi/6) / pi
        average = 1e-3 * (0.5 + 1 / 6) + 2e-3 * math.cos(math.pi / 6) / math.pi
        assert record["q3"]["average"] == pytest.approx(average, rel=2e-3)
        assert record["q3"]["low"] == pytest.approx(0.0, abs=1e-9)
        assert record["q3"]["swing"] == pytest.approx(1.0, abs=1e-6)
        assert record["c3"]["low"] == pytest.approx(0.7, abs=1e-3)
        assert record["c3"]["high"] == pytest.approx(1.7, abs=1e-3)


# worst picks, in both orders

def synthetic_record(power, gain, swings=(0.2, 0.6, 0.9), drift=0.0):
    record = {"power": power, "gain": gain, "drift": drift, "length": drive.STEP_LENGTH,
              "c3": {"low": 1.0 - power / 100, "high": 1.4}}
    for device, value in zip(drive.COLLECTORS, swings):
        record[device] = {"average": 1e-3, "low": 1e-3 * (1 - value), "high": 2e-3,
                          "swing": value}
    return record


@pytest.mark.parametrize("swings, first", [((0.2, 0.6, 0.9), "q3"), ((0.9, 0.6, 0.2), "q1"),
                                           ((0.2, 0.95, 0.9), "q2")])
def test_first_to_clip_is_the_largest_swing(swings, first):
    records = [synthetic_record(-24.0, 14.0, swings), synthetic_record(-23.0, 13.0, swings)]
    clip = drive.clip_record(records, -23.5)
    assert clip["first"] == first
    assert clip["c3_low"] == pytest.approx(1.235)


def test_clip_record_interpolates_between_steps():
    records = [synthetic_record(-24.0, 14.0, (0.1, 0.5, 0.8)),
               synthetic_record(-23.0, 13.0, (0.3, 0.7, 1.0))]
    clip = drive.clip_record(list(reversed(records)), -23.25)
    assert clip["q1"] == pytest.approx(0.25)
    assert clip["q3"] == pytest.approx(0.95)


# the sweep's control flow, with a soft amplifier in place of ngspice

def fake_ladder(knee, drift=0.0, calls=None):
    def run(folder, name, header, netlist, mode, settle, steps, time_step=drive.TIME_STEP,
            environment=None, method="gear"):
        if calls is not None:
            calls.append(name)
        records = [synthetic_record(step.power, float(soft_gain([step.power], knee)[0]),
                                    drift=drift if step.length >= drive.STEP_LENGTH else None)
                   for step in steps]
        return records, 1.0
    return run


def test_sweep_finds_a_soft_compression_point(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(drive, "run_ladder", fake_ladder(-17.0, calls=calls))
    result = drive.sweep_mode(tmp_path, "h", "n", "lg", report=lambda message: None)
    assert calls == ["search_lg", "sweep_lg"]
    # the reference is the lowest step, which sits a few thousandths of a dB below 14 dB
    reference = result["steps"][0]["power"]
    dense = np.concatenate([[reference], np.arange(-30.0, -10.0, 0.001)])
    exact = drive.compression_point(dense, soft_gain(dense, -17.0))
    assert result["p1db"] == pytest.approx(exact, abs=0.01)
    assert result["small_signal"] == pytest.approx(SMALL_SIGNAL, abs=0.01)
    assert result["clip"]["first"] == "q3"


def test_ladder_that_never_compresses_fails(monkeypatch, tmp_path):
    calls = []
    flat = fake_ladder(-17.0, calls=calls)

    def run(*arguments, **keywords):
        records, seconds = flat(*arguments, **keywords)
        if arguments[1].startswith("sweep"):
            for record in records:
                record["gain"] = SMALL_SIGNAL
        return records, seconds

    monkeypatch.setattr(drive, "run_ladder", run)
    with pytest.raises(MeasurementError, match="no compression point"):
        drive.sweep_mode(tmp_path, "h", "n", "lg", report=lambda message: None)
    assert calls == ["search_lg", "sweep_lg", "sweep_lg_2"]


def test_search_that_never_compresses_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(drive, "run_ladder", fake_ladder(40.0))
    with pytest.raises(MeasurementError, match="up to -10 dBm, no compression point"):
        drive.sweep_mode(tmp_path, "h", "n", "hg", report=lambda message: None)


@pytest.mark.parametrize("drift", [0.08, -0.08])
def test_unsettled_step_fails_either_sign(monkeypatch, tmp_path, drift):
    monkeypatch.setattr(drive, "run_ladder", fake_ladder(-17.0, drift=drift))
    with pytest.raises(MeasurementError, match=re.escape(f"gain still moves {drift:+.3f} dB")):
        drive.sweep_mode(tmp_path, "h", "n", "lg", report=lambda message: None)


def test_largest_drift_is_recorded_whatever_its_sign(monkeypatch, tmp_path):
    monkeypatch.setattr(drive, "run_ladder", fake_ladder(-17.0, drift=-0.03))
    result = drive.sweep_mode(tmp_path, "h", "n", "lg", report=lambda message: None)
    assert result["drift"] == pytest.approx(0.03)


def test_estimate_off_the_fine_steps_runs_the_sweep_again(monkeypatch, tmp_path):
    calls = []
    search = fake_ladder(-10.0, calls=calls)
    sweep = fake_ladder(-17.0, calls=calls)

    def run(*arguments, **keywords):
        return (search if arguments[1].startswith("search") else sweep)(*arguments, **keywords)

    monkeypatch.setattr(drive, "run_ladder", run)
    result = drive.sweep_mode(tmp_path, "h", "n", "hg", report=lambda message: None)
    assert calls == ["search_hg", "sweep_hg", "sweep_hg_2"]
    powers, gains = drive.curve(result["steps"])
    assert drive.crossing_gap(powers, gains) == pytest.approx(drive.FINE_STEP)


@pytest.mark.parametrize("fine", [(-24.0, -23.75, -23.5), (-12.0, -11.75, -11.5)])
def test_soft_estimate_from_either_side(fine):
    knee = -17.0
    powers = [-50.0, -45.0, *fine]
    records = [{"power": power, "gain": float(soft_gain([power], knee)[0])} for power in powers]
    records[0]["gain"] = SMALL_SIGNAL
    assert drive.soft_estimate(records) == pytest.approx(knee + EXACT_P1DB - KNEE, abs=1e-6)


# one run per power

def test_single_run_holds_the_tone_as_long_as_the_first_fine_step(monkeypatch, tmp_path):
    seen = []

    def run(folder, name, header, netlist, mode, settle, steps, time_step=drive.TIME_STEP,
            environment=None, method="gear"):
        seen.append((name, settle, steps, time_step, method))
        return [synthetic_record(steps[0].power, 14.0)], 2.0

    monkeypatch.setattr(drive, "run_ladder", run)
    record, seconds = drive.single_power(tmp_path, "h", "n", "lg", -21.5)
    assert seconds == 2.0 and record["power"] == -21.5
    (name, settle, steps, time_step, method), = seen
    assert name == "single_lg_-21.50"
    assert steps == [drive.Step(-21.5, drive.SINGLE_LENGTH)]
    assert drive.SINGLE_LENGTH == pytest.approx(30e-9)
    assert drive.SINGLE_LENGTH >= drive.JUMP_LENGTH
    assert (settle, time_step, method) == (drive.SETTLE, drive.TIME_STEP, "gear")


def test_single_run_is_measured_over_its_last_30_periods():
    steps = [drive.Step(-21.5, drive.SINGLE_LENGTH)]
    lines = drive.measure_lines(steps, drive.SETTLE)
    end = drive.SETTLE + drive.SINGLE_LENGTH
    assert (f"meas tran s00_cos avg fund_cos from={end - drive.WINDOW:.9e} to={end:.9e}"
            in lines)
    assert drive.WINDOW == pytest.approx(30 / drive.FREQUENCY)
    # the middle window, for the drift, ends halfway through the tone
    start, stop = drive.middle_window(drive.SETTLE, end)
    assert stop == pytest.approx(drive.SETTLE + drive.SINGLE_LENGTH / 2)


# the drive bench's own configuration

def test_config_adds_the_drive_bench_to_vetal_toml():
    text = drive_sweep.config_text([{"name": "sparam", "deck": "benches/sparam.sp"}])
    data = tomllib.loads(text)
    assert data["include"] == "signoff/vetal.toml"
    assert data["bench"] == [drive_sweep.DRIVE_BENCH]


def test_config_bench_is_the_one_that_left_vetal_toml():
    assert drive_sweep.DRIVE_BENCH == {"name": "drive",
                                       "command": ".venv/bin/python benches/drive.py",
                                       "cell": "vetal_core", "minutes": 45}


def test_config_does_not_add_a_bench_that_vetal_toml_still_carries():
    text = drive_sweep.config_text([dict(drive_sweep.DRIVE_BENCH)])
    data = tomllib.loads(text)
    assert "bench" not in data and data["include"] == "signoff/vetal.toml"


def test_config_refuses_another_drive_bench():
    other = dict(drive_sweep.DRIVE_BENCH, minutes=20)
    with pytest.raises(MeasurementError, match="keep one of them"):
        drive_sweep.config_text([other])


def test_config_of_this_project_includes_vetal_toml(root):
    benches = drive_sweep.load_config(drive_sweep.CONFIG, root)["benches"]
    text = drive_sweep.config_text(benches)
    drive_benches = [bench for bench in benches if bench["name"] == "drive"]
    added = tomllib.loads(text).get("bench", [])
    assert drive_benches + added == [drive_sweep.DRIVE_BENCH]


# records, their sweep settings and the page

def fake_record(monkeypatch, tmp_path, corner, sweep=None):
    monkeypatch.setattr(drive, "run_ladder", fake_ladder(-17.0))
    modes = {mode: drive.sweep_mode(tmp_path / corner / mode, "h", "n", mode,
                                    report=lambda message: None)
             for mode in drive.MODES}
    record = {"corner": corner, "netlist": "abc", "time_step": drive.TIME_STEP,
              "seconds": 120.0, "modes": modes}
    if sweep is not None:
        record["sweep"] = dataclasses.asdict(sweep)
    return record


def write_record(folder, record, cells=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / drive_sweep.RECORD).write_text(json.dumps(record))
    if cells is not None:
        (folder / "cells.spice").write_text(cells)


EXTRACTED = "* The cells of bench drive\n* vetal_core, extracted by Magic\n.subckt vetal_core a\n"
SCHEMATIC = "* The cells of bench drive\n.subckt vetal_core a\n"


def test_record_without_sweep_ran_with_the_constants(monkeypatch, tmp_path):
    record = fake_record(monkeypatch, tmp_path, "tt")
    assert drive_sweep.record_sweep(record) == drive.FULL


def test_record_sweep_is_read(monkeypatch, tmp_path):
    short = drive.Sweep(time_step=0.5e-12, method="trap", fine_below=0.5, fine_above=2.0,
                        jump_length=10e-9, step_length=3e-9)
    record = fake_record(monkeypatch, tmp_path, "tt", short)
    write_record(tmp_path / "run", record)
    assert drive_sweep.record_sweep(drive_sweep.read_run(tmp_path / "run", "tt")) == short


@pytest.mark.parametrize("change", [{"method": "euler"}, {"jump_length": "10n"},
                                    {"step_length": -1.0}, {"time_step": None}])
def test_malformed_record_sweep_fails(monkeypatch, tmp_path, change):
    record = fake_record(monkeypatch, tmp_path, "tt", drive.FULL)
    record["sweep"].update(change)
    write_record(tmp_path / "run", record)
    with pytest.raises(MeasurementError, match="not a drive record"):
        drive_sweep.read_run(tmp_path / "run", "tt")


def test_records_of_either_layout_and_the_corners_they_lack(monkeypatch, tmp_path):
    write_record(tmp_path / "tt", fake_record(monkeypatch, tmp_path, "tt"))
    write_record(drive_sweep.run_folder(tmp_path, "ff_cold"),
                 fake_record(monkeypatch, tmp_path, "ff_cold"))
    records, folders, missing = drive_sweep.read_records(tmp_path)
    assert list(records) == ["tt", "ff_cold"]
    assert folders["ff_cold"] == drive_sweep.run_folder(tmp_path, "ff_cold")
    assert missing == ["ss_hot", "ss_cold"]
    with pytest.raises(MeasurementError, match="no drive record"):
        drive_sweep.read_records(tmp_path / "empty")


def page(monkeypatch, tmp_path, sweeps, cells=EXTRACTED, entries=None):
    folder = tmp_path / "records"
    for corner, sweep in sweeps.items():
        write_record(folder / corner, fake_record(monkeypatch, tmp_path, corner, sweep), cells)
    out = tmp_path / "doc"
    out.mkdir()
    if entries is not None:
        (out / drive_sweep.CHECK_RECORD).write_text(json.dumps(entries))
    records, folders, missing = drive_sweep.read_records(folder)
    drive_sweep.publish(records, folders, missing, out, "Made by a test.")
    return (out / "drive.rst").read_text(), out


def test_page_describes_the_constants_without_a_sweep_entry(monkeypatch, tmp_path):
    text, out = page(monkeypatch, tmp_path, {corner: None for corner in drive_sweep.CORNERS})
    assert (f"The first fine step lasts {drive.JUMP_LENGTH * 1e9:g} ns and every later one "
            f"{drive.STEP_LENGTH * 1e9:g} ns, about one thermal time constant") in text
    assert f"The sweep runs at {drive.TIME_STEP * 1e12:g} ps with Gear integration" in text
    assert "has no figures for" not in text
    assert (out / "plots" / "drive.png").is_file()


def test_page_describes_the_sweep_of_the_records(monkeypatch, tmp_path):
    short = drive.Sweep(time_step=0.5e-12, method="trap", fine_below=0.5, fine_above=2.0,
                        jump_length=10e-9, step_length=3e-9)
    text, _ = page(monkeypatch, tmp_path, {corner: short for corner in drive_sweep.CORNERS})
    assert ("0.5 dB steps from 0.5 dB below to 2 dB above the estimated compression point. "
            "The first fine step lasts 10 ns and every later one 3 ns.") in text
    assert "The sweep runs at 0.5 ps with trapezoidal integration" in text
    assert "thermal time constant" not in text
    assert f"{drive.JUMP_LENGTH * 1e9:g} ns and" not in text


def test_page_names_the_settings_of_each_corner(monkeypatch, tmp_path):
    short = drive.Sweep(jump_length=10e-9)
    text, _ = page(monkeypatch, tmp_path, {"tt": None, "ff_cold": short})
    assert "At tt, the sweep has 0.5 dB steps" in text
    assert "At ff_cold, the sweep has 0.5 dB steps" in text
    assert "The first fine step lasts 10 ns" in text


def test_page_says_which_corners_it_lacks(monkeypatch, tmp_path):
    text, _ = page(monkeypatch, tmp_path, {"tt": None, "ff_cold": None})
    assert ("The run that made this page covered tt and ff_cold only, so it has no figures "
            "for ss_hot and ss_cold.") in text
    assert "\nss_hot " not in text


def test_page_names_the_netlist_of_the_runs(monkeypatch, tmp_path):
    text, _ = page(monkeypatch, tmp_path, {"tt": None}, cells=EXTRACTED)
    assert "The figures come from the extracted core" in text
    other = tmp_path / "schematic"
    other.mkdir()
    text, _ = page(monkeypatch, other, {"tt": None}, cells=SCHEMATIC)
    assert "The figures come from the schematic" in text


def test_plot_title_names_the_netlist(monkeypatch, tmp_path):
    titles = []
    monkeypatch.setattr(drive_sweep.plt.Figure, "suptitle",
                        lambda self, text, **keywords: titles.append(text))
    page(monkeypatch, tmp_path, {"tt": None}, cells=EXTRACTED)
    assert titles == ["VETAL at 60 GHz, extracted core (scripts/drive_sweep.py)"]


def check_entry(corner, difference, length=drive.SINGLE_LENGTH):
    powers = [-45.0, -40.0, -21.0, -20.5]
    return {"corner": corner, "mode": "lg", "netlist": "abc", "single_length": length,
            "long_factor": drive.LONG_FACTOR, "stepped": -20.5, "single": -20.5 - difference,
            "long": -20.4, "difference": difference, "settled_difference": -0.1,
            "single_drift": 0.004, "seconds": 600.0,
            "single_points": [{"power": power, "gain": 12.0 - 0.1 * index, "drift": 0.0}
                              for index, power in enumerate(powers)],
            "long_points": [{"power": power, "gain": 12.0 - 0.05 * index, "drift": 0.0}
                            for index, power in enumerate(powers)]}


def test_agreement_section_states_the_single_runs_tone(monkeypatch, tmp_path):
    entries = [check_entry("tt", 0.12), check_entry("ff_cold", 0.2)]
    text, _ = page(monkeypatch, tmp_path, {"tt": None, "ff_cold": None}, entries=entries)
    assert f"with {drive.SINGLE_LENGTH * 1e9:g} ns of tone" in text
    assert "The agreement within 0.3 dB holds at every corner checked." in text
    assert "within 0.150 dB at tt and 0.150 dB at ff_cold of the long steps" in text


def test_agreement_section_lists_a_miss(monkeypatch, tmp_path):
    entries = [check_entry("tt", 0.12), check_entry("ff_cold", 1.74, 1.5e-9)]
    text, _ = page(monkeypatch, tmp_path, {"tt": None, "ff_cold": None}, entries=entries)
    assert "is missed at ff_cold" in text
    assert "a length of tone that the check record does not hold" in text


def test_check_page_is_written_again_from_the_checks_own_records(monkeypatch, tmp_path):
    build = tmp_path / "drive-check"
    out = tmp_path / "doc"
    out.mkdir()
    entries = []
    for corner in drive_sweep.CHECK_CORNERS:
        record = fake_record(monkeypatch, tmp_path, corner, drive.FULL)
        write_record(drive_sweep.run_folder(build, corner), record, EXTRACTED)
        entry = check_entry(corner, 0.1)
        entry["stepped"] = record["modes"]["lg"]["p1db"]
        entries.append(entry)
    (out / drive_sweep.CHECK_RECORD).write_text(json.dumps(entries))
    arguments = type("Arguments", (), {"records": build, "out": out})
    drive_sweep.check_page(arguments)
    text = (out / "drive.rst").read_text()
    assert "``make drive-check`` made them with ``signoff sim" in text
    assert "has no figures for ss_hot and ss_cold" in text
    entries[1]["stepped"] += 0.5
    (out / drive_sweep.CHECK_RECORD).write_text(json.dumps(entries))
    with pytest.raises(MeasurementError, match="was not made from the records"):
        drive_sweep.check_page(arguments)
