import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann

from vetal import DataFileError, FrequencyRangeError, MeasurementError, read_text_file
from vetal.netlist import logical_lines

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


# contributions by device

SPLIT_FREQUENCY = 60e9
TRANSISTOR = "npn13g2"
CORE = "vetal_core"
COIL = "vetal_coil"
STAGES = {"c1": "q1", "c2": "q2", "c3": "q3"}
GROUPS = ("q1", "q2", "q3", "coils", "rest")

# the device totals must add up to the output noise; the components of a device need not,
# since ngspice lists some of them twice
SUM_TOLERANCE = 1e-3


class PlacementError(MeasurementError):
    pass


@dataclass(frozen=True)
class RawPlot:
    source: str
    name: str
    variables: tuple
    values: np.ndarray


def read_raw(path):
    """One real plot of an ngspice ASCII raw file."""
    path = Path(path)
    text = read_text_file(path)
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, separator, value = lines[index].partition(":")
        if separator:
            header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise DataFileError(f"{path}: not an ngspice ASCII raw file") from None
    if "complex" in header.get("Flags", ""):
        raise DataFileError(f"{path}: holds complex data, not a noise plot")
    if index == len(lines) or count < 1 or points < 1:
        raise DataFileError(f"{path}: no variables or no points")

    variables = []
    for number in range(index + 1, index + 1 + count):
        fields = lines[number].strip("\t").split("\t") if number < len(lines) else []
        if len(fields) != 3 or fields[0].strip() != str(len(variables)):
            raise DataFileError(f"{path}, line {number + 1}: garbled variable line")
        variables.append(fields[1].strip())
    start = index + 1 + count
    if start >= len(lines) or lines[start] != "Values:":
        raise DataFileError(f"{path}, line {start + 1}: expected 'Values:'")

    numbers = " ".join(lines[start + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise DataFileError(f"{path}: {len(numbers)} numbers where {points} points of "
                            f"{count} variables need {points * (count + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise DataFileError(f"{path}: garbled values") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise DataFileError(f"{path}: points are not numbered in order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise DataFileError(f"{path}: values are not all finite")
    return RawPlot(str(path), header.get("Plotname", ""), tuple(variables), values)


def device_noise(plot, frequency=SPLIT_FREQUENCY):
    """Output noise power density of every device at one frequency, the total output and
    input noise densities there."""
    if plot.name != "Noise Spectral Density Curves":
        raise DataFileError(f"{plot.source}: plot {plot.name!r} is not a noise spectrum")
    columns = {name: index for index, name in enumerate(plot.variables)}
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in columns:
            raise DataFileError(f"{plot.source}: no vector {needed}")
    frequencies = plot.values[:, columns["frequency"]]
    matches = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-9, atol=0))
    if len(matches) != 1:
        raise FrequencyRangeError(f"{plot.source}: no point at {frequency / 1e9:g} GHz")
    row = plot.values[matches[0]]

    names = [name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's own total is the vector whose name no other vector extends by _SOURCE
    prefixes = set(names)
    totals = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in prefixes for cut in range(2, len(parts))):
            continue
        totals[name[len("onoise_"):]] = row[columns[name]] ** 2
    if not totals:
        raise DataFileError(f"{plot.source}: no device contributions (run .noise with a "
                            f"summary count)")

    output = row[columns["onoise_spectrum"]] ** 2
    added = sum(totals.values())
    if not math.isclose(added, output, rel_tol=SUM_TOLERANCE):
        raise DataFileError(f"{plot.source}: the devices add up to {added:.6g} V^2/Hz against "
                            f"{output:.6g} V^2/Hz of output noise")
    return totals, output, float(row[columns["inoise_spectrum"]])


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: dict
    devices: set


def read_deck(path, folder=None):
    """Subcircuits and top level of a deck with the files that it includes."""
    path = Path(path)
    folder = path.parent if folder is None else folder
    subcircuits = {}
    top = Subcircuit("", [], {}, set())
    _read_into(path, folder, subcircuits, top, set())
    return subcircuits, top


def _read_into(path, folder, subcircuits, top, seen):
    if path in seen:
        raise DataFileError(f"{path} is included twice")
    seen.add(path)
    text = read_text_file(path)
    scope, control = top, False
    for number, raw in enumerate(logical_lines(text), start=1):
        line = re.sub(r"\{[^}]*\}", "{}", raw.strip()).lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".include":
            if len(words) != 2:
                raise DataFileError(f"{path}, line {number}: garbled .include")
            included = Path(raw.split()[1].strip("'\""))
            _read_into(included if included.is_absolute() else folder / included, folder,
                       subcircuits, top, seen)
        elif keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            if len(words) < 2 or scope is not top:
                raise DataFileError(f"{path}, line {number}: garbled or nested .subckt")
            scope = subcircuits[words[1]] = Subcircuit(words[1], ports, {}, set())
        elif keyword == ".ends":
            if scope is top:
                raise DataFileError(f"{path}, line {number}: .ends without .subckt")
            scope = top
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise DataFileError(f"{path}, line {number}: instance without a subcircuit")
            scope.instances[keyword] = (nodes[:-1], nodes[-1])
        else:
            scope.devices.add(keyword)
    if scope is not top:
        raise DataFileError(f"{path}: .subckt {scope.name} is not closed")


def place(device, subcircuits, top):
    """The group of one noise source, from its place in the deck's hierarchy."""
    parts = device.lower().split(".")
    path, leaf = parts[1:-1], parts[-1]
    if len(parts) == 1:
        path, leaf = [], parts[0]
    scope, nets, coil = top, None, False
    for depth, name in enumerate(path):
        if name not in scope.instances:
            where = f"subcircuit {scope.name}" if scope.name else "the top level"
            raise PlacementError(f"noise source {device}: {where} has no instance {name}")
        nodes, kind = scope.instances[name]
        here = [nets.get(node, f"{'.'.join(path[:depth])}.{node}") if nets is not None else None
                for node in nodes]
        coil = coil or kind == COIL
        if kind == TRANSISTOR:
            collector = here[0]
            if not coil and collector in STAGES:
                return STAGES[collector]
            return "coils" if coil else "rest"
        if kind not in subcircuits:
            return "coils" if coil else "rest"
        inner = subcircuits[kind]
        if len(inner.ports) != len(nodes):
            raise PlacementError(f"noise source {device}: instance {name} has {len(nodes)} "
                                 f"nets, subcircuit {kind} {len(inner.ports)} ports")
        if kind == CORE:
            nets = {port: port for port in inner.ports}
        elif nets is not None:
            nets = dict(zip(inner.ports, here))
        scope = inner
    if leaf not in scope.devices:
        where = f"subcircuit {scope.name}" if scope.name else "the top level"
        raise PlacementError(f"noise source {device}: {where} has no device {leaf}")
    return "coils" if coil else "rest"


def noise_split(plot, subcircuits, top, frequency=SPLIT_FREQUENCY):
    """Share of F - 1 of each group at one frequency, and the noise factor there."""
    totals, output, inoise = device_noise(plot, frequency)
    shares = dict.fromkeys(GROUPS, 0.0)
    placed = dict.fromkeys(GROUPS, 0)
    for device, power in totals.items():
        group = place(device, subcircuits, top)
        shares[group] += power / output
        placed[group] += 1
    for collector, group in STAGES.items():
        if not placed[group]:
            raise PlacementError(f"no {TRANSISTOR} of {CORE} has its collector on {collector}")
    return shares, float(noise_factor(inoise))
