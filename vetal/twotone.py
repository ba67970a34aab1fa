import math

import numpy as np

from vetal import MeasurementError
from vetal import drive

TONES = {"f1": 60.00e9, "f2": 60.01e9}
PRODUCTS = {"im3_low": 59.99e9, "im3_high": 60.02e9}
LINES = {**TONES, **PRODUCTS}

# 6000, 6001, 5999 and 6002 periods of the four lines, so they are orthogonal over it
WINDOW = 100e-9


def check_window(window=WINDOW):
    for name, frequency in LINES.items():
        periods = frequency * window
        if abs(periods - round(periods)) > 1e-6:
            raise MeasurementError(f"a window of {window * 1e9:g} ns holds {periods:.3f} "
                                   f"periods of {name}, not a whole number")


def windows(start, count, window=WINDOW):
    return [(start + index * window, start + (index + 1) * window) for index in range(count)]


def measure_names(count):
    return ["end_time"] + [f"w{index}_{line}_{part}" for index in range(count)
                           for line in LINES for part in ("cos", "sin")]


def source_lines(power, start):
    """Two tones of equal available power from a 50 ohm source, ramped in from start."""
    amplitude = drive.source_amplitude(power)
    ramp = " ".join(f"{at:.9e} {value:.6e}" for at, value in
                    [(0.0, 0.0), (start, 0.0), (start + drive.RAMP, amplitude)])
    tones = " + ".join(f"sin(2*pi*{frequency:.6e}*time)" for frequency in TONES.values())
    return [
        "* phases count from time zero, which the fourier measures rely on",
        f"vamplitude amplitude 0 pwl({ramp})",
        f"btone source 0 v=v(amplitude)*({tones})",
        f"rsource source rfin {drive.IMPEDANCE:g}",
        f"rload rfout 0 {drive.IMPEDANCE:g}",
    ]


def measure_lines(start, count, window=WINDOW):
    check_window(window)
    lines = ["let end_time = time[length(time)-1]"]
    for line, frequency in LINES.items():
        lines += [f"let {line}_cos = {drive.OUTPUT}*cos(2*pi*{frequency:.6e}*time)",
                  f"let {line}_sin = {drive.OUTPUT}*sin(2*pi*{frequency:.6e}*time)"]
    for index, (begin, end) in enumerate(windows(start, count, window)):
        span = f"from={begin:.9e} to={end:.9e}"
        for line in LINES:
            lines += [f"meas tran w{index}_{line}_{part} avg {line}_{part} {span}"
                      for part in ("cos", "sin")]
    # echoed in the drive format, so that drive.read_measures reads them
    lines += [f'echo "drive {name} $&{name}"' for name in measure_names(count)]
    return lines


def line_power(cos, sin):
    """Output power (dBm) in 50 ohm of a line whose fourier averages are cos and sin."""
    amplitude = 2 * math.hypot(cos, sin)
    if amplitude <= 0:
        return -math.inf
    return drive.dbm(amplitude ** 2 / 2 / drive.IMPEDANCE)


def window_levels(values, count, stop, source):
    if values["end_time"] < stop * (1 - 1e-9):
        raise MeasurementError(f"{source}: transient stopped at {values['end_time']:.4g} s "
                               f"of {stop:.4g} s")
    return [{line: line_power(values[f"w{index}_{line}_cos"], values[f"w{index}_{line}_sin"])
             for line in LINES} for index in range(count)]


def fundamental(levels):
    return (levels["f1"] + levels["f2"]) / 2


def intermodulation(levels):
    return (levels["im3_low"] + levels["im3_high"]) / 2


def intercept(points):
    """Input IP3 from two-tone points, each a tone power (dBm) with its output levels.

    Each point gives its own intercept of a line of slope 1 through the fundamental and one
    of slope 3 through the third-order products. The input IP3 is their mean, which is also
    where the two fixed-slope lines fitted to all points cross. The slopes fitted freely are
    returned beside it, to show how far the points are from 1:3.
    """
    if len(points) < 2:
        raise MeasurementError("an intercept needs at least two powers")
    powers = np.array([point["power"] for point in points], dtype=float)
    if np.any(np.diff(np.sort(powers)) <= 0):
        raise MeasurementError("the two-tone powers must differ")
    fundamentals = np.array([fundamental(point["levels"]) for point in points])
    products = np.array([intermodulation(point["levels"]) for point in points])
    if not (np.all(np.isfinite(fundamentals)) and np.all(np.isfinite(products))):
        raise MeasurementError("a two-tone point has no output at one of its lines")
    each = powers + (fundamentals - products) / 2
    return {
        "iip3": float(np.mean(each)),
        "oip3": float(np.mean(each + fundamentals - powers)),
        "each": [float(value) for value in each],
        "gain": [float(value) for value in fundamentals - powers],
        "fundamental_slope": float(np.polyfit(powers, fundamentals, 1)[0]),
        "product_slope": float(np.polyfit(powers, products, 1)[0]),
    }


def transistor_deck(header, netlist, mode, power, start, settle, count, title,
                    time_step=drive.TIME_STEP):
    """vetal_lna under two tones from start, measured over count windows after settle."""
    if mode not in drive.MODES:
        raise MeasurementError(f"mode {mode!r} is not one of {', '.join(drive.MODES)}")
    first = start + settle
    stop = windows(first, count)[-1][1]
    return "\n".join([
        title,
        *drive.amplifier_lines(header, netlist, mode),
        "",
        *source_lines(power, start),
        "",
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"save {drive.OUTPUT}",
        f"tran {time_step:g} {stop:.9e} 0 {time_step:g}",
        *measure_lines(first, count),
        ".endc",
        ".end",
        "",
    ]), stop


def run_point(folder, name, deck, stop, count, environment=None):
    log, seconds = drive.simulate(folder, name, deck, environment)
    values = drive.read_measures(log, measure_names(count))
    return window_levels(values, count, stop, log), seconds
