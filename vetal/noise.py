import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann

from vetal import DataFileError, FrequencyRangeError, read_text_file

REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
VECTOR_NAMES = ["frequency", "inoise_spectrum"]


@dataclass(frozen=True)
class NoiseSpectrum:
    source: str
    frequency: np.ndarray
    density: np.ndarray


def read_inoise(path):
    path = Path(path)
    text = read_text_file(path)
    if not text.strip():
        raise DataFileError(f"{path}: file is empty")

    frequencies = []
    densities = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # wr_vecnames puts the vector names on the first line
        if not frequencies and fields == VECTOR_NAMES:
            continue

        if len(fields) != 2:
            raise DataFileError(
                f"{path}, line {number}: garbled line, expected frequency and "
                f"inoise_spectrum but found {len(fields)} fields"
            )
        try:
            frequency, density = (float(field) for field in fields)
        except ValueError:
            raise DataFileError(
                f"{path}, line {number}: garbled line, {line.strip()!r} is not all numbers"
            ) from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or density < 0:
            raise DataFileError(
                f"{path}, line {number}: noise density {density!r} is not a finite "
                f"non-negative number"
            )
        if frequencies and frequency <= frequencies[-1]:
            raise DataFileError(
                f"{path}, line {number}: frequency {frequency:g} Hz does not increase"
            )
        frequencies.append(frequency)
        densities.append(density)

    if not frequencies:
        raise DataFileError(f"{path}: no noise data")
    return NoiseSpectrum(str(path), np.array(frequencies), np.array(densities))


def noise_factor(density, source_resistance=SOURCE_RESISTANCE):
    source_noise = 4.0 * Boltzmann * REFERENCE_TEMPERATURE * source_resistance
    return 1.0 + np.square(density) / source_noise


def noise_figure_db(spectrum, frequency, source_resistance=SOURCE_RESISTANCE):
    low, high = spectrum.frequency[0], spectrum.frequency[-1]
    if not low <= frequency <= high:
        raise FrequencyRangeError(
            f"{spectrum.source}: data cover {low / 1e9:g} to {high / 1e9:g} GHz, "
            f"which does not include {frequency / 1e9:g} GHz"
        )
    factors = noise_factor(spectrum.density, source_resistance)
    return float(10.0 * np.log10(np.interp(frequency, spectrum.frequency, factors)))
