import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetal import MeasurementError, run_folder  # noqa: E402

# mode edges of benches/function.sp
LOW_EDGE = 202e-9
HIGH_EDGE = 282e-9
END = 362e-9

# a stage has settled once its current stays within this share of its value at the end of the
# mode, and that value must itself hold still over the last 10 ns
SETTLE_BAND = 0.01
LATE = 10e-9
HOLD = 0.002
WINDOW = 0.5e-9

COLUMNS = ("q1", "q2", "q3", "vdd", "ref1", "ref2", "ref3", "sat1", "sat2", "sat3")


def read_bias(path):
    """Time and the named columns from ngspice wrdata, which repeats time before each vector."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no bias record from the deck")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(COLUMNS) or len(data) < 100:
        raise MeasurementError(f"{path}: {data.shape[1]} columns and {len(data)} rows, expected "
                               f"{2 * len(COLUMNS)} columns")
    time = data[:, 0]
    if time[-1] < END * 0.999:
        raise MeasurementError(f"{path}: the run stops at {time[-1] * 1e9:.1f} ns")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def average(time, values, end, length=WINDOW):
    inside = (time >= end - length) & (time <= end)
    if inside.sum() < 2:
        raise MeasurementError(f"no samples from {(end - length) * 1e9:.1f} to {end * 1e9:.1f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_time(time, current, edge, end):
    """Time from the mode edge until current stays within SETTLE_BAND of its final value."""
    final = average(time, current, end)
    early = average(time, current, end - LATE)
    if abs(early - final) > HOLD * abs(final):
        raise MeasurementError(f"the current still moves {100 * abs(early / final - 1):.2f}% in "
                               f"the last {LATE * 1e9:g} ns before {end * 1e9:g} ns")
    inside = (time >= edge) & (time <= end)
    outside = np.abs(current[inside] - final) > SETTLE_BAND * abs(final)
    if not outside.any():
        return 0.0
    return float(time[inside][np.nonzero(outside)[0][-1]] - edge)


def main():
    try:
        time, columns = read_bias(run_folder() / "function_bias.txt")
        currents = {stage: -columns[stage] for stage in ("q1", "q2", "q3")}
        high = {stage: average(time, values, LOW_EDGE) for stage, values in currents.items()}
        low = {stage: average(time, values, HIGH_EDGE) for stage, values in currents.items()}
        supply = average(time, columns["vdd"], HIGH_EDGE)
        headroom = min(supply - average(time, columns[f"ref{index}"], HIGH_EDGE)
                       - average(time, columns[f"sat{index}"], HIGH_EDGE) for index in (1, 2, 3))
        to_low = max(settle_time(time, values, LOW_EDGE, HIGH_EDGE) for values in currents.values())
        to_high = max(settle_time(time, values, HIGH_EDGE, END) for values in currents.values())
    except (MeasurementError, OSError) as error:
        print(f"function_post: {error}", file=sys.stderr)
        return 1

    for stage in ("q1", "q2", "q3"):
        print(f"{stage}_lg_ma = {1e3 * low[stage]:.9g}")
    print(f"q2_share_lg = {low['q2'] / high['q2']:.9g}")
    print(f"pmos_headroom_lg_v = {headroom:.9g}")
    print(f"settle_to_lg_ns = {1e9 * to_low:.9g}")
    print(f"settle_to_hg_ns = {1e9 * to_high:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
