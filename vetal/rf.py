import math
from pathlib import Path

import numpy as np
import skrf

from vetal import DataFileError, FrequencyRangeError, MeasurementError, read_text_file, ringing

REFERENCE_IMPEDANCE = 50.0
STABILITY_TOLERANCE = 1e-9
MINIMUM_POINTS = 2

FREQUENCY_UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
DATA_FORMATS = ("RI", "MA", "DB")


class PortOrderError(MeasurementError):
    pass


def _parse_option_line(path, number, body):
    tokens = body[1:].upper().split()
    if (
        len(tokens) != 5
        or tokens[0] not in FREQUENCY_UNITS
        or tokens[1] != "S"
        or tokens[2] not in DATA_FORMATS
        or tokens[3] != "R"
    ):
        raise DataFileError(
            f"{path}, line {number}: option line {body!r} is not "
            f"'# <unit> S <RI|MA|DB> R <ohms>'"
        )
    try:
        reference = float(tokens[4])
    except ValueError:
        raise DataFileError(
            f"{path}, line {number}: reference impedance {tokens[4]!r} is not a number"
        ) from None
    if reference != REFERENCE_IMPEDANCE:
        raise DataFileError(
            f"{path}, line {number}: reference impedance is {reference:g} ohm, "
            f"not {REFERENCE_IMPEDANCE:g} ohm"
        )
    return FREQUENCY_UNITS[tokens[0]]


def _scan_touchstone(path):
    text = read_text_file(path)
    if not text.strip():
        raise DataFileError(f"{path}: file is empty")

    scale = None
    frequencies = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue

        if body.startswith("#"):
            if scale is not None:
                raise DataFileError(f"{path}, line {number}: second option line")
            scale = _parse_option_line(path, number, body)
            continue

        if scale is None:
            raise DataFileError(f"{path}, line {number}: data before the option line")
        fields = body.split()
        if len(fields) != 9:
            raise DataFileError(
                f"{path}, line {number}: garbled line, expected 9 numbers "
                f"but found {len(fields)} fields"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataFileError(
                f"{path}, line {number}: garbled line, {body!r} is not all numbers"
            ) from None
        if not all(math.isfinite(value) for value in values):
            raise DataFileError(f"{path}, line {number}: value is not finite")
        frequency = values[0] * scale
        if frequencies and frequency <= frequencies[-1]:
            raise DataFileError(
                f"{path}, line {number}: frequency {frequency:g} Hz does not increase"
            )
        frequencies.append(frequency)

    if scale is None:
        raise DataFileError(f"{path}: no option line")
    if len(frequencies) < MINIMUM_POINTS:
        raise DataFileError(
            f"{path}: too few points, {len(frequencies)} found, "
            f"at least {MINIMUM_POINTS} needed"
        )
    return np.array(frequencies)


def read_s2p(path):
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise DataFileError(f"{path}: expected a .s2p file")
    if not path.is_file():
        raise DataFileError(f"{path}: no such file")

    frequencies = _scan_touchstone(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise DataFileError(f"{path}: scikit-rf could not read it ({error})") from None

    # the line scan above and scikit-rf must agree on the frequency grid
    if network.nports != 2 or not np.array_equal(network.f, frequencies):
        raise DataFileError(f"{path}: scikit-rf read a different frequency grid")
    network.name = str(path)
    return network


def _label(network):
    return network.name or "two-port data"


def _check_two_port(network):
    if network.s.ndim != 3 or network.s.shape[1:] != (2, 2):
        raise MeasurementError(f"{_label(network)}: not a two-port")
    if len(network.f) < MINIMUM_POINTS:
        raise MeasurementError(
            f"{_label(network)}: too few points, {len(network.f)} found, "
            f"at least {MINIMUM_POINTS} needed"
        )


def _check_covered(network, start, stop):
    low, high = network.f[0], network.f[-1]
    if start < low or stop > high:
        if start == stop:
            wanted = f"{start / 1e9:g} GHz"
        else:
            wanted = f"{start / 1e9:g} to {stop / 1e9:g} GHz"
        raise FrequencyRangeError(
            f"{_label(network)}: data cover {low / 1e9:g} to {high / 1e9:g} GHz, "
            f"which does not include {wanted}"
        )


def _band_values(network, values, start, stop):
    if not start < stop:
        raise ValueError(f"band start {start:g} Hz is not below its stop {stop:g} Hz")
    _check_covered(network, start, stop)

    # take the band edges by interpolation so a grid that misses them still counts them
    frequencies = network.f
    inside = (frequencies >= start) & (frequencies <= stop)
    edges = np.interp([start, stop], frequencies, values)
    return np.concatenate([values[inside], edges])


def _magnitude_at(network, row, column, frequency):
    _check_two_port(network)
    _check_covered(network, frequency, frequency)
    return float(np.interp(frequency, network.f, np.abs(network.s[:, row, column])))


def _decibels(magnitude):
    with np.errstate(divide="ignore"):
        return float(20.0 * np.log10(magnitude))


def gain_db(network, frequency):
    return _decibels(_magnitude_at(network, 1, 0, frequency))


def _worst_reflection_db(network, port, start, stop):
    _check_two_port(network)
    magnitudes = _band_values(network, np.abs(network.s[:, port, port]), start, stop)
    return _decibels(magnitudes.max())


def worst_s11_db(network, start, stop):
    return _worst_reflection_db(network, 0, start, stop)


def worst_s22_db(network, start, stop):
    """Largest |S22| over a band in dB, the output's reflection against 50 ohm."""
    return _worst_reflection_db(network, 1, start, stop)


def largest_s11(network, start, stop, step):
    """Largest |S11| over a band, from a grid no coarser than step."""
    _check_two_port(network)
    _check_covered(network, start, stop)
    inside = network.f[(network.f >= start) & (network.f <= stop)]
    spacing = np.diff(inside)
    if len(inside) < MINIMUM_POINTS or spacing.max() > step * (1 + 1e-9):
        raise MeasurementError(
            f"{_label(network)}: grid from {start / 1e9:g} to {stop / 1e9:g} GHz is coarser "
            f"than {step / 1e6:g} MHz"
        )
    return float(_band_values(network, np.abs(network.s[:, 0, 0]), start, stop).max())


def largest_reflection_change(first, second, start, stop):
    """Largest |S11 of first - S11 of second| over a band, linear, the two taken as complex
    numbers at the same frequencies."""
    _check_two_port(first)
    _check_two_port(second)
    if first.f.shape != second.f.shape or not np.array_equal(first.f, second.f):
        raise MeasurementError(
            f"{_label(first)} and {_label(second)} lie on different frequency grids"
        )
    change = first.s[:, 0, 0] - second.s[:, 0, 0]
    return float(np.abs(_band_values(first, change, start, stop)).max())


def gain_range_db(network, start, stop):
    _check_two_port(network)
    magnitudes = _band_values(network, np.abs(network.s[:, 1, 0]), start, stop)
    return _decibels(magnitudes.min()), _decibels(magnitudes.max())


def input_impedance(network, frequency):
    """Complex input impedance in ohm at one frequency, from S11 against the 50 ohm reference."""
    _check_two_port(network)
    _check_covered(network, frequency, frequency)
    s11 = network.s[:, 0, 0]
    reflection = complex(np.interp(frequency, network.f, s11.real),
                         np.interp(frequency, network.f, s11.imag))
    if reflection == 1.0:
        raise MeasurementError(
            f"{_label(network)}: S11 is 1 at {frequency / 1e9:g} GHz, the input is open"
        )
    return REFERENCE_IMPEDANCE * (1.0 + reflection) / (1.0 - reflection)


def stability_mu(network):
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1.0 - np.abs(s11) ** 2) / (
            np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
        )


def least_mu(network, start, stop):
    _check_two_port(network)
    values = _band_values(network, stability_mu(network), start, stop)
    if np.isnan(values).any():
        raise MeasurementError(f"{_label(network)}: mu is undefined inside the band")
    return float(values.min())


def is_stable(mu, tolerance=STABILITY_TOLERANCE):
    return bool(mu > 1.0 + tolerance)


def check_port_order(network, frequency):
    forward = _magnitude_at(network, 1, 0, frequency)
    reverse = _magnitude_at(network, 0, 1, frequency)
    if not forward > reverse:
        raise PortOrderError(
            f"{_label(network)}: |S21| = {forward:.4g} does not exceed "
            f"|S12| = {reverse:.4g} at {frequency / 1e9:g} GHz, the ports look swapped"
        )


def node_admittance(path):
    """Admittance of a node from a wrdata file of its voltage under 1 A of ac test current."""
    frequency, columns = ringing.read_waveforms(path)
    if len(columns) != 2:
        raise DataFileError(f"{path}: expected frequency, real and imaginary columns")
    voltage = columns[0] + 1j * columns[1]
    if np.any(voltage == 0):
        raise DataFileError(f"{path}: zero node voltage, the test current is missing")
    return frequency, 1.0 / voltage
