import math
from dataclasses import dataclass, asdict

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

from vetal import MeasurementError
from vetal import drive

IMPEDANCE = 50.0
FREQUENCY = 60e9
COMPRESSION = 1.0

# the tank is fitted over the band of the match rows
BAND = (57e9, 64e9)

# rapp smoothness searched between a very soft and a hard limiter
SMOOTHNESS = (0.2, 10.0)
QUADRATURE = 256

PARAMETERS = ("gain", "fc", "bw", "nf", "vsat", "p")


@dataclass(frozen=True)
class ModeFit:
    gain: float
    fc: float
    bw: float
    nf: float
    vsat: float
    p: float
    saturation_residual: float


def input_amplitude(power):
    """Peak voltage at a matched 50 ohm input for an available power in dBm."""
    return np.sqrt(2 * IMPEDANCE * 1e-3 * 10 ** (np.asarray(power, dtype=float) / 10))


def rapp(x, vsat, p):
    return x / (1 + (x * x / (vsat * vsat)) ** p) ** (0.5 / p)


def compression_db(amplitude, vsat, p):
    """Fundamental gain of the rapp curve for a sine of each amplitude, against its
    small-signal gain, in dB (0 for small amplitudes, negative as it saturates)."""
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    phase = 2 * np.pi * (np.arange(QUADRATURE) + 0.5) / QUADRATURE
    sine = np.sin(phase)
    wave = amplitude[:, None] * sine[None, :]
    fundamental = 2 * np.mean(rapp(wave, vsat, p) * sine[None, :], axis=1)
    return 20 * np.log10(fundamental / amplitude)


def relative_compression_db(amplitude, reference, vsat, p):
    """Compression against the gain at a reference amplitude, as the drive sweep reads it."""
    return compression_db(amplitude, vsat, p) - compression_db(reference, vsat, p)[0]


def saturation_for(p1db, reference, p, compression=COMPRESSION):
    """vsat that puts the input P1dB, read against the reference power, at p1db."""
    at_p1db, at_reference = float(input_amplitude(p1db)), float(input_amplitude(reference))

    def excess(log_vsat):
        vsat = math.exp(log_vsat)
        return relative_compression_db(at_p1db, at_reference, vsat, p)[0] + compression

    low, high = math.log(at_p1db) - 12, math.log(at_p1db) + 12
    if excess(low) > 0 or excess(high) < 0:
        raise MeasurementError(f"no rapp curve of smoothness {p:.3g} compresses by "
                               f"{compression:g} dB at {p1db:.2f} dBm")
    return math.exp(brentq(excess, low, high, xtol=1e-12))


def fit_saturation(powers, gains, p1db):
    """vsat and p of the rapp curve whose input P1dB is p1db and whose compression best
    follows the measured gains; both are read against the gain at the lowest power, as the
    drive sweep reads them."""
    powers = np.asarray(powers, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape or len(powers) < 3:
        raise MeasurementError("the saturation fit needs at least three powers, each with one gain")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains)) and math.isfinite(p1db)):
        raise MeasurementError("the saturation fit needs finite powers, gains and P1dB")
    if np.any(np.diff(powers) <= 0):
        raise MeasurementError("input powers must rise strictly")
    if not powers[0] < p1db:
        raise MeasurementError(f"the lowest power {powers[0]:g} dBm lies above the P1dB "
                               f"{p1db:.2f} dBm")
    measured = gains - gains[0]
    amplitude = input_amplitude(powers)

    def shape(p):
        vsat = saturation_for(p1db, powers[0], p)
        return vsat, relative_compression_db(amplitude, amplitude[0], vsat, p) - measured

    def cost(log_p):
        return float(np.sum(shape(math.exp(log_p))[1] ** 2))

    best = minimize_scalar(cost, bounds=tuple(math.log(value) for value in SMOOTHNESS),
                           method="bounded", options={"xatol": 1e-4})
    p = math.exp(best.x)
    vsat, residual = shape(p)
    return vsat, p, float(np.sqrt(np.mean(residual ** 2)))


def tank_db(frequency, fc, bw):
    """Response of a parallel tank against its peak, in dB."""
    frequency = np.asarray(frequency, dtype=float)
    detuning = (fc / bw) * (frequency / fc - fc / frequency)
    return -10 * np.log10(1 + detuning ** 2)


def fit_band(frequency, s21_db, band=BAND):
    """Centre gain, centre and 3 dB bandwidth of one tank fitted to S21 in dB over band by
    least squares."""
    frequency = np.asarray(frequency, dtype=float)
    s21_db = np.asarray(s21_db, dtype=float)
    if frequency.shape != s21_db.shape or frequency.ndim != 1:
        raise MeasurementError("the band fit needs one S21 value at each frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 5:
        raise MeasurementError(f"the band fit needs S21 at five frequencies or more within "
                               f"{band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    if not np.all(np.isfinite(s21_db[inside])):
        raise MeasurementError("the band fit needs finite S21")
    band_frequency, band_gain = frequency[inside], s21_db[inside]
    peak = int(np.argmax(band_gain))
    start = [band_gain[peak], band_frequency[peak] / 1e9, 2 * (band[1] - band[0]) / 1e9]

    def residual(values):
        gain, fc, bw = values
        return gain + tank_db(band_frequency, fc * 1e9, bw * 1e9) - band_gain

    fit = least_squares(residual, start, bounds=([-50, band[0] / 2e9, 0.5],
                                                 [80, band[1] * 2 / 1e9, 200]),
                        xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise MeasurementError(f"the band fit did not converge: {fit.message}")
    gain, fc, bw = fit.x
    return float(gain), float(fc * 1e9), float(bw * 1e9)


def gain_error_db(model, transistors):
    """Magnitude of the model's gain error against the transistors, in dB."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasurementError(f"gain error needs two finite gains, not {model!r} and "
                               f"{transistors!r}")
    return abs(model - transistors)


def fit_mode(frequency, s21_db, nf, powers, gains, p1db):
    gain, fc, bw = fit_band(frequency, s21_db)
    vsat, p, residual = fit_saturation(powers, gains, p1db)
    return ModeFit(gain, fc, bw, nf, vsat, p, residual)


def parameters(fits):
    """The model's instance parameters from the fit of each mode."""
    values = {}
    for mode in ("hg", "lg"):
        fit = asdict(fits[mode])
        values.update({f"{name}_{mode}": fit[name] for name in PARAMETERS})
    return values


def model_card(values, name="vetal"):
    settings = " ".join(f"{key}={values[key]:.9g}" for key in sorted(values))
    return f".model {name} vetal_model {settings}"


def sweep_steps(p1db, reference, below=3.0, above=3.0, step=0.25, length=1.5e-9):
    """Short steps for the model, which has neither bias nor thermal memory, from the
    transistor sweep's reference power."""
    first = math.floor((p1db - below) / step) * step
    count = round((below + above) / step) + 1
    powers = [reference, reference + drive.CHECK_RISE]
    powers += [first + index * step for index in range(count)]
    return [drive.Step(power, length) for power in powers]
