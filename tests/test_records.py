import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from vetal import MeasurementError
from vetal import drive, twotone

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import records  # noqa: E402

# y = a1 x - a3 x^3 at the amplifier's input voltage x
A1 = 4.0
A3 = 40.0
TOLERANCE = 0.1
POWERS = (-35.0, -30.0, -25.0)


def exact_iip3():
    """Available power a tone (dBm) whose input amplitude is sqrt(4 a1 / (3 a3))."""
    amplitude = math.sqrt(4 * A1 / (3 * A3))
    return drive.dbm(amplitude ** 2 / 2 / drive.IMPEDANCE)


def cubic(x):
    return A1 * x - A3 * x ** 3


def sampled_levels(power, step=0.25e-12):
    """Fourier averages of the cubic's output over the window, as the deck's measures take them."""
    # a matched input sees half the source voltage
    amplitude = drive.source_amplitude(power) / 2
    time = np.arange(round(twotone.WINDOW / step)) * step
    x = amplitude * sum(np.sin(2 * np.pi * frequency * time)
                        for frequency in twotone.TONES.values())
    y = cubic(x)
    return {line: twotone.line_power(np.mean(y * np.cos(2 * np.pi * frequency * time)),
                                     np.mean(y * np.sin(2 * np.pi * frequency * time)))
            for line, frequency in twotone.LINES.items()}


def points(powers=POWERS):
    return [{"power": power, "levels": sampled_levels(power)} for power in powers]


# intercept of a known polynomial

def test_exact_intercept_is_near_one_dbm():
    assert exact_iip3() == pytest.approx(1.249, abs=1e-3)


def test_cubic_intercept():
    intercept = twotone.intercept(points())
    assert intercept["iip3"] == pytest.approx(exact_iip3(), abs=TOLERANCE)
    for each in intercept["each"]:
        assert each == pytest.approx(exact_iip3(), abs=TOLERANCE)
    assert intercept["fundamental_slope"] == pytest.approx(1.0, abs=0.01)
    assert intercept["product_slope"] == pytest.approx(3.0, abs=0.01)
    assert intercept["oip3"] == pytest.approx(exact_iip3() + 20 * math.log10(A1), abs=TOLERANCE)


def test_products_are_symmetric_for_a_memoryless_cubic():
    levels = sampled_levels(-30.0)
    assert levels["im3_low"] == pytest.approx(levels["im3_high"], abs=0.01)
    assert levels["f1"] == pytest.approx(levels["f2"], abs=0.01)


def test_power_taken_as_amplitude_squared_over_r_is_caught():
    # the same waveforms, labelled as if power were A^2 / R, not A^2 / 2R
    doubled = [dict(point, power=point["power"] + 10 * math.log10(2)) for point in points()]
    error = twotone.intercept(doubled)["iip3"] - exact_iip3()
    assert error == pytest.approx(10 * math.log10(2), abs=TOLERANCE)
    assert abs(error) > 10 * TOLERANCE


def test_source_amplitude_is_of_available_power():
    # 0 dBm available from 50 ohm is 0.316 V peak across a matched load
    assert drive.source_amplitude(0.0) / 2 == pytest.approx(math.sqrt(2 * 50 * 1e-3))


# the decks' own time step: at 1 ps the products of the lowest power, 73 dB under the tones,
# read 1 dB low
def test_cubic_through_ngspice(tmp_path, run_ngspice):
    found = []
    for power in POWERS:
        start = 0.1e-9
        first = 1e-9
        stop = twotone.windows(first, 1)[-1][1]
        deck = "\n".join([
            "cubic under two tones",
            "rin rfin 0 50",
            f"bout rfout 0 v={A1:g}*v(rfin)-{A3:g}*v(rfin)*v(rfin)*v(rfin)",
            *twotone.source_lines(power, start),
            ".options method=gear reltol=1e-4",
            ".control",
            "set num_threads=1",
            "save v(rfout)",
            f"tran {drive.TIME_STEP:g} {stop:.9e} 0 {drive.TIME_STEP:g}",
            *twotone.measure_lines(first, 1),
            ".endc",
            ".end",
            "",
        ])
        folder = run_ngspice(deck, tmp_path / f"p{-power:g}")
        log = folder / "deck.log"
        values = drive.read_measures(log, twotone.measure_names(1))
        found.append({"power": power, "levels": twotone.window_levels(values, 1, stop, log)[0]})
    assert twotone.intercept(found)["iip3"] == pytest.approx(exact_iip3(), abs=TOLERANCE)


def test_window_must_hold_whole_periods():
    with pytest.raises(MeasurementError, match="not a whole number"):
        twotone.check_window(50e-9)
    twotone.check_window(twotone.WINDOW)


def test_intercept_needs_two_powers():
    with pytest.raises(MeasurementError, match="at least two powers"):
        twotone.intercept(points((-30.0,)))


# model records

def model_case(tmp_path, cases, name):
    folder = tmp_path / "tt"
    folder.mkdir()
    shutil.copy(cases / name, folder / "model.json")
    return folder


def test_missing_model_record(tmp_path):
    with pytest.raises(MeasurementError, match="no such file, the model bench left no record"):
        records.read_model(tmp_path / "tt", "tt")


def test_garbled_model_record(tmp_path, cases):
    folder = model_case(tmp_path, cases, "model_garbled.json")
    with pytest.raises(MeasurementError, match="model.json: not a model record"):
        records.read_model(folder, "tt")


def test_missing_parameter(tmp_path, cases):
    folder = model_case(tmp_path, cases, "model_missing_parameter.json")
    with pytest.raises(MeasurementError, match="parameter vsat_lg missing"):
        records.read_model(folder, "tt")


def test_parameter_that_is_not_a_number(tmp_path, cases):
    folder = model_case(tmp_path, cases, "model_text_parameter.json")
    with pytest.raises(MeasurementError, match="parameter vsat_hg is not a number"):
        records.read_model(folder, "tt")


def test_record_of_another_corner(tmp_path, cases):
    folder = model_case(tmp_path, cases, "model_missing_parameter.json")
    with pytest.raises(MeasurementError, match="corner 'tt', not ss_hot"):
        records.read_model(folder, "ss_hot")


def test_every_missing_corner_is_named(tmp_path):
    with pytest.raises(MeasurementError) as error:
        records.read_models(tmp_path, records.CORNERS)
    for corner in records.CORNERS:
        assert f"model/{corner}/model.json" in str(error.value)


def test_model_card_holds_every_parameter(tmp_path, cases):
    parameters = json.loads((cases / "model_text_parameter.json").read_text())["parameters"]
    parameters["vsat_hg"] = 0.03
    card = " ".join(records.model_card(parameters))
    for name in records.PARAMETERS:
        assert f" {name}=" in card


def test_garbled_transistor_record(tmp_path):
    path = tmp_path / records.TRANSISTOR_RECORD
    path.write_text('{"corner": "tt", "mode": "lg", "points": [')
    with pytest.raises(MeasurementError, match="not a two-tone record"):
        records.read_transistor_record(path)


def test_header_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 105\n")
    assert records.header_corner(header) == "ss_hot"
    header.write_text(".temp 105\n")
    with pytest.raises(MeasurementError, match="names no corner"):
        records.header_corner(header)
