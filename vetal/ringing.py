import math
from pathlib import Path

import numpy as np

from vetal import DataFileError, MeasurementError, read_text_file

# a kick must have died to this fraction of its first swing by the late window
DECAY_LIMIT = 0.01


def read_waveforms(path):
    """Read a wrdata file written with wr_singlescale: time, then one column a node."""
    path = Path(path)
    text = read_text_file(path)

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # wr_vecnames puts the vector names on the first line
            if not rows and number == 1:
                continue
            raise DataFileError(f"{path}, line {number}: garbled line {line.strip()!r}") from None
        if len(values) < 2 or (rows and len(values) != len(rows[0])):
            raise DataFileError(f"{path}, line {number}: expected time and the same node columns")
        if not all(math.isfinite(value) for value in values):
            raise DataFileError(f"{path}, line {number}: value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise DataFileError(f"{path}: too few samples")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DataFileError(f"{path}: time does not increase")
    return time, data[:, 1:].T


def _peak(time, deviation, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"no samples between {start:g} s and {stop:g} s")
    return float(np.max(np.abs(deviation[window])))


def ring_decay(time, waves, early, late):
    """Worst ratio over nodes of the late peak deviation to the early peak deviation.

    Deviations are taken from each node's value at the first sample, the
    operating point before the kick.
    """
    worst = 0.0
    for wave in np.atleast_2d(waves):
        deviation = wave - wave[0]
        first = _peak(time, deviation, *early)
        if first == 0.0:
            raise MeasurementError("the kick did not move the node")
        worst = max(worst, _peak(time, deviation, *late) / first)
    return worst


def has_settled(decay, limit=DECAY_LIMIT):
    return decay < limit
