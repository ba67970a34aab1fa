import math
import re
import sys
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
    for probe in drive.COLLECTORS.values():
        assert probe in deck
    high = drive.tone_deck("h", netlist, "hg", drive.SETTLE, steps, "t")
    assert "vmode modein 0 dc 0" in high.splitlines()
    with pytest.raises(MeasurementError):
        drive.tone_deck("h", netlist, "nokit", drive.SETTLE, steps, "t")


# stage transistors in the schematic and in a flat, extracted core

def test_schematic_probes_name_the_stage_subcircuits(root):
    assert drive.collector_probes(root / "cells" / "vetal_core.spice") == drive.COLLECTORS


def test_flat_core_probes_follow_the_collector_nets(cases):
    probes = drive.collector_probes(cases / "core_flat.spice")
    assert probes == {"q1": "@q.xlna.xcore.xstage1_xq.qnpn13g2[ic]",
                      "q2": "@q.xlna.xcore.x17.qnpn13g2[ic]",
                      "q3": "@q.xlna.xcore.xstage3_xq.qnpn13g2[ic]"}


@pytest.mark.parametrize("name", ["core_flat_twice.spice", "pad_sparam.sp", "missing.spice"])
def test_probes_refuse_a_core_they_cannot_read(cases, name):
    with pytest.raises(MeasurementError):
        drive.collector_probes(cases / name)


# run output

SINGLE = [drive.Step(-40.0, drive.SINGLE_LENGTH)]


# the logs in tests/cases were written for a 60 ns settle, whatever the bench uses now
CASE_SETTLE = 60e-9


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
