import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vetal import MeasurementError, netlist_kind, rf  # noqa: E402

MODES = [("hg", "high gain", "-"), ("lg", "low gain", "--")]


def decibels(values):
    return 20 * np.log10(np.abs(values))


def title(folder):
    """The run's corner, which names its folder, and the netlist that signoff handed it."""
    return (f"VETAL at {Path(folder).name}, {netlist_kind(Path(folder) / 'cells.spice')} "
            f"(scripts/plot_sparam.py)")


def plot(folder, path):
    heading = title(folder)
    figure, (gain, match) = plt.subplots(1, 2, figsize=(8, 3.2), sharex=True)
    for mode, label, style in MODES:
        network = rf.read_s2p(folder / f"{mode}.s2p")
        frequency = network.f / 1e9
        gain.plot(frequency, decibels(network.s[:, 1, 0]), style, color="C0", label=f"S21 {label}")
        match.plot(frequency, decibels(network.s[:, 0, 0]), style, color="C1", label=f"S11 {label}")
        match.plot(frequency, decibels(network.s[:, 1, 1]), style, color="C2", label=f"S22 {label}")

    gain.set_ylim(-30, 30)
    match.set_ylim(-30, 0)
    for axis in (gain, match):
        axis.axvspan(57, 64, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("dB")
        axis.grid(True, color="0.85")
        axis.legend(fontsize=7)
    figure.suptitle(heading, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True, help="run folder of the sparam testbench")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    try:
        plot(arguments.run, arguments.out)
    except MeasurementError as error:
        sys.exit(f"plot_sparam: {error}")


if __name__ == "__main__":
    main()
