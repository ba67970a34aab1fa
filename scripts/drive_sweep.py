import argparse
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
for folder in (SCRIPTS, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from ft_sweep import rst_table  # noqa: E402
from vetal import MeasurementError  # noqa: E402

LIMITS = ROOT / "signoff" / "vetal.limits.toml"
CELLS = ROOT / "cells"
CORNER_NAMES = ["tt", "ff_cold"]
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FREQUENCY = 60e9
IMPEDANCE = 50.0
PROCESSES = 6

# the specification asks for at least -20 dBm input-referred compression in low-gain mode
P1DB_LIMIT = -20.0
COMPRESSION = 1.0

# available input power: 1 dB steps, then 0.25 dB steps around the first crossing
COARSE_STEP = 1.0
COARSE_POWERS = np.arange(-45.0, COARSE_STEP / 2, COARSE_STEP)
FINE_STEP = 0.25
FINE_MARGIN = 1.0

# supply and bias settle before the tone, then 90 periods of tone and two windows of 30;
# the bias reference still moves by tenths of a dB of gain 30 ns after the ramp, and 60 ns
# brings the compression point to within a few hundredths of a dB of a 120 ns settle
SETTLE = 60e-9
WINDOW = 30 / FREQUENCY
STOP = SETTLE + 3 * WINDOW
TIME_STEP = 0.25e-12

# the two lowest powers must agree this well for the lowest to count as small-signal
LINEAR_TOLERANCE = 0.05
# output change from one window to the next that still counts as steady
DRIFT_LIMIT = 0.1
# transient small-signal gain against the ac gain at the operating point; a bias that has
# not settled shows here first
AC_TOLERANCE = 0.15

MEASURES = ["rms_early", "rms_late", "fund_cos", "fund_sin", "end_time"]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        sys.exit(f"PDK_ROOT={root} holds no ihp-sg13g2 folder")
    return kit


def read_corners(path, names):
    with open(path, "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    corners = []
    for name in names:
        if name not in entries:
            sys.exit(f"{path}: no corner named {name}")
        entry = entries[name]
        try:
            corners.append({
                "name": name,
                "vdd": float(entry["vdd"]),
                "temp": float(entry["temp"]),
                "iref": float(entry["params"]["iref"]),
                "mos": f"mos_{entry['process']}",
                "dio": f"dio_{entry['process']}",
                "res": f"res_{entry.get('res', 'typ')}",
                "cap": f"cap_{entry.get('cap', 'typ')}",
                "hbt": f"hbt_{entry.get('hbt', 'typ')}",
            })
        except KeyError as error:
            sys.exit(f"{path}: corner {name} has no {error.args[0]}")
    return corners


def corner_libraries(kit, corner):
    models = kit / "libs.tech" / "ngspice" / "models"
    sections = [("cornerMOSlv.lib", corner["mos"]), ("cornerMOShv.lib", corner["mos"]),
                ("cornerRES.lib", corner["res"]), ("cornerCAP.lib", corner["cap"]),
                ("cornerHBT.lib", corner["hbt"]), ("cornerDIO.lib", corner["dio"])]
    lines = []
    for library, section in sections:
        path = models / library
        names = [line.split()[1].lower() for line in path.read_text().splitlines()
                 if line.lower().startswith(".lib ") and len(line.split()) > 1]
        if section.lower() not in names:
            sys.exit(f"{path} has no section {section} for corner {corner['name']}")
        lines.append(f".lib {path} {section}")
    return "\n".join(lines)


def snapshot_cells(folder):
    """Copy the cells once, so that every run simulates the same netlist."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in sorted(CELLS.glob("*.spice")):
        shutil.copy(path, folder / path.name)
    if not (folder / "vetal_lna.spice").exists() or not (folder / "vetal_core.spice").exists():
        sys.exit(f"{CELLS} holds no vetal_lna.spice and vetal_core.spice")
    return folder


def changed_cells(folder):
    current = {path.name: path.read_bytes() for path in CELLS.glob("*.spice")}
    copied = {path.name: path.read_bytes() for path in folder.glob("*.spice")}
    return sorted(name for name in current.keys() | copied.keys()
                  if current.get(name) != copied.get(name))


def spiceinit(kit):
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    return "\n".join(["set ng_nomodcheck", "set num_threads=1"]
                     + [f"osdi {osdi / name}" for name in OSDI_MODELS]) + "\n"


def source_amplitude(power):
    """Peak source voltage behind IMPEDANCE that makes power (dBm) available."""
    return math.sqrt(8 * IMPEDANCE * 1e-3 * 10 ** (power / 10))


def circuit(kit, cells, corner, title):
    return f"""* {title}
{corner_libraries(kit, corner)}
.temp {corner['temp']:g}
.include {cells / 'vetal_core.spice'}
.include {cells / 'vetal_lna.spice'}

xlna rfin rfout vdd 0 iref mode vetal_lna
rsource src rfin {IMPEDANCE:g}
rload rfout 0 {IMPEDANCE:g}
* low gain: mode driven high through 1 kohm
rmode modein mode 1k
"""


def tone_deck(kit, cells, corner, power):
    early, late = STOP - 2 * WINDOW, STOP - WINDOW
    title = f"vetal drive at 60 GHz, low gain, {corner['name']}, {power:+.2f} dBm available"
    return circuit(kit, cells, corner, title) + f"""
vdd vdd 0 pwl(0 0 1n {corner['vdd']:g})
vmode modein 0 pwl(0 0 1n {corner['vdd']:g})
iref iref 0 pwl(0 0 1n {corner['iref']:g})
vrf src 0 dc 0 sin(0 {source_amplitude(power):.6e} {FREQUENCY:g} {SETTLE:g})

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rfout)
tran {TIME_STEP:g} {STOP:g} 0 {TIME_STEP:g}
meas tran rms_early rms v(rfout) from={early:g} to={late:g}
meas tran rms_late rms v(rfout) from={late:g} to={STOP:g}
let phase = 2*pi*{FREQUENCY:g}*time
let vcos = v(rfout)*cos(phase)
let vsin = v(rfout)*sin(phase)
meas tran fund_cos avg vcos from={late:g} to={STOP:g}
meas tran fund_sin avg vsin from={late:g} to={STOP:g}
let end_time = time[length(time)-1]
""" + "\n".join(f"echo \"measure {name} $&{name}\"" for name in MEASURES) + """
.endc
.end
"""


def ac_deck(kit, cells, corner):
    title = f"vetal small-signal gain at 60 GHz, low gain, {corner['name']}"
    return circuit(kit, cells, corner, title) + f"""
vdd vdd 0 dc {corner['vdd']:g}
vmode modein 0 dc {corner['vdd']:g}
iref iref 0 dc {corner['iref']:g}
vrf src 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
* transducer gain: 4 |v(rfout)|^2 over the source's |v|^2
let ac_gain = db(2*v(rfout))
echo "measure ac_gain $&ac_gain"
.endc
.end
"""


def simulate(job):
    folder, deck, init = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck)
    for stale in ("run.log", "run.err"):
        (folder / stale).unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # keep stderr apart, its convergence notes would split the echoed results
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=err, env=environment)
    return folder, result.returncode


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(simulate, jobs))
    failed = [str(folder) for folder, code in results if code != 0]
    if failed:
        sys.exit("ngspice failed in " + ", ".join(failed))


def read_measures(folder, names):
    values = {}
    for line in (folder / "run.log").read_text().splitlines():
        words = line.strip().strip("\"").split()
        if len(words) != 3 or words[0] != "measure":
            continue
        try:
            values[words[1]] = float(words[2])
        except ValueError:
            continue
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        sys.exit(f"{folder}: missing measures {', '.join(missing)} (see run.log and run.err)")
    return values


def power_dbm(rms):
    return 10 * math.log10(rms ** 2 / IMPEDANCE / 1e-3)


def tone_folder(build, corner, power):
    return build / corner["name"] / f"pin{power:+06.2f}"


def read_point(build, corner, power):
    folder = tone_folder(build, corner, power)
    values = read_measures(folder, MEASURES)
    if values["end_time"] < STOP * (1 - 1e-6):
        sys.exit(f"{folder}: transient stopped at {values['end_time']:g} s")
    if values["rms_early"] <= 0 or values["rms_late"] <= 0:
        sys.exit(f"{folder}: no output tone")
    fundamental = math.sqrt(2 * (values["fund_cos"] ** 2 + values["fund_sin"] ** 2))
    drift = 20 * math.log10(values["rms_late"] / values["rms_early"])
    if abs(drift) > DRIFT_LIMIT:
        sys.exit(f"{folder}: output moves {drift:+.3f} dB between the last two windows of "
                 f"30 periods, it has not reached a steady state")
    return {
        "power": power,
        "gain": power_dbm(values["rms_late"]) - power,
        "drift": drift,
        "harmonics": 20 * math.log10(values["rms_late"] / fundamental),
    }


def compression_point(powers, gains, compression=COMPRESSION):
    """Input power where the gain first falls compression dB below the gain at the lowest power."""
    powers = np.asarray(powers, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape or len(powers) < 2:
        raise MeasurementError("compression needs at least two powers, each with one gain")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasurementError("compression needs finite powers and gains")
    if np.any(np.diff(powers) <= 0):
        raise MeasurementError("input powers must rise strictly")
    if compression <= 0:
        raise MeasurementError(f"compression of {compression:g} dB is not a drop in gain")
    target = gains[0] - compression
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise MeasurementError(f"gain stays within {compression:g} dB of {gains[0]:.2f} dB up to "
                               f"{powers[-1]:g} dBm, no compression point in the sweep")
    last = below[0]
    fraction = (gains[last - 1] - target) / (gains[last - 1] - gains[last])
    return float(powers[last - 1] + fraction * (powers[last] - powers[last - 1]))


def fine_powers(powers, p1db):
    above = powers[np.searchsorted(powers, p1db)]
    start, stop = above - COARSE_STEP - FINE_MARGIN, above + FINE_MARGIN
    grid = np.arange(round(start / FINE_STEP), round(stop / FINE_STEP) + 1) * FINE_STEP
    known = {round(power / FINE_STEP) for power in powers}
    return [float(power) for power in grid if round(power / FINE_STEP) not in known
            and COARSE_POWERS[0] < power < COARSE_POWERS[-1]]


def analyse(corner, points):
    points = sorted(points, key=lambda point: point["power"])
    powers = np.array([point["power"] for point in points])
    gains = np.array([point["gain"] for point in points])
    if abs(gains[1] - gains[0]) > LINEAR_TOLERANCE:
        raise MeasurementError(f"{corner['name']}: gain moves {gains[1] - gains[0]:+.3f} dB "
                               f"between {powers[0]:g} and {powers[1]:g} dBm, the sweep does not "
                               f"start small-signal")
    return powers, gains, compression_point(powers, gains)


def sweep(build, kit, cells, corners, init, powers):
    jobs = [(tone_folder(build, corner, power), tone_deck(kit, cells, corner, power), init)
            for corner in corners for power in powers[corner["name"]]]
    run_all(jobs)
    return {corner["name"]: [read_point(build, corner, power) for power in powers[corner["name"]]]
            for corner in corners}


def plot(corners, summaries, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in corners:
        summary = summaries[corner["name"]]
        line, = axis.plot(summary["powers"], summary["gains"], label=corner["name"])
        axis.plot(summary["p1db"], summary["small_signal"] - COMPRESSION, "o",
                  color=line.get_color())
    axis.axvline(P1DB_LIMIT, color="grey", linestyle="--", label=f"limit {P1DB_LIMIT:g} dBm")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("VETAL low gain at 60 GHz (scripts/drive_sweep.py)", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def write_page(corners, summaries, path):
    lines = [
        ".. generated by scripts/drive_sweep.py, do not edit",
        "",
        "Drive sweep at 60 GHz, low gain",
        "===============================",
        "",
        f"The whole amplifier in low-gain mode settles for {SETTLE * 1e9:.0f} ns from a supply "
        f"ramp and is then driven with a {FREQUENCY / 1e9:.0f} GHz tone from a "
        f"{IMPEDANCE:g} ohm source into a {IMPEDANCE:g} ohm load, one transient per input power. "
        f"The gain is the output power, from the rms of the output over the last 30 periods, "
        f"over the available input power; the sweep runs in {COARSE_STEP:g} dB steps from "
        f"{COARSE_POWERS[0]:g} to {COARSE_POWERS[-1]:g} dBm and in {FINE_STEP:g} dB steps "
        f"around the compression point. The input 1 dB compression point is where the gain has "
        f"fallen {COMPRESSION:g} dB below its value at the lowest power, interpolated between "
        f"sweep points.",
        "",
        ".. figure:: plots/drive.png",
        "",
        "   Gain against available input power in low-gain mode, generated by "
        "scripts/drive_sweep.py. Dots mark the input 1 dB compression points, the dashed "
        "line the limit.",
        "",
    ]
    header = ["corner", "small-signal gain (dB)", "input P1dB (dBm)",
              f"met (at least {P1DB_LIMIT:g} dBm)"]
    rows = []
    for corner in corners:
        summary = summaries[corner["name"]]
        rows.append([corner["name"], f"{summary['small_signal']:.2f}", f"{summary['p1db']:.2f}",
                     "met" if summary["p1db"] >= P1DB_LIMIT else "not met"])
    lines += rst_table(header, rows)
    drift = max(max(abs(point["drift"]) for point in summary["points"])
                for summary in summaries.values())
    harmonics = max(summary["harmonics"] for summary in summaries.values())
    ac_error = max(abs(summary["small_signal"] - summary["ac_gain"])
                   for summary in summaries.values())
    lines += [
        "",
        f"The limit is the specification's low-gain compression requirement, input-referred. "
        f"The small-signal gain agrees with an ac analysis at the same corner to within "
        f"{ac_error:.2f} dB. At the compression point the harmonics add at most {harmonics:.2f} dB "
        f"to the {FREQUENCY / 1e9:.0f} GHz output power, and the output moves by at most "
        f"{drift:.3f} dB from one window of 30 periods to the next.",
        "",
        "The figures come from the schematic, with no layout parasitics; ``make drive`` made "
        "them, and scripts/drive_sweep.py generates this page.",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    build = arguments.build.resolve()

    kit = kit_root()
    init = spiceinit(kit)
    corners = read_corners(LIMITS, CORNER_NAMES)
    cells = snapshot_cells(build / "cells")
    # runs from an earlier sweep would sit beside this one's
    for corner in corners:
        if (build / corner["name"]).exists():
            shutil.rmtree(build / corner["name"])

    # operating-point gain, to check the transient's small-signal gain against
    run_all([(build / corner["name"] / "ac", ac_deck(kit, cells, corner), init)
             for corner in corners])
    ac_gains = {corner["name"]: read_measures(build / corner["name"] / "ac", ["ac_gain"])["ac_gain"]
                for corner in corners}

    try:
        coarse = sweep(build, kit, cells, corners, init,
                       {corner["name"]: list(COARSE_POWERS) for corner in corners})
        extra = {}
        for corner in corners:
            powers, gains, p1db = analyse(corner, coarse[corner["name"]])
            extra[corner["name"]] = fine_powers(powers, p1db)
        fine = sweep(build, kit, cells, corners, init, extra)

        summaries = {}
        for corner in corners:
            name = corner["name"]
            points = sorted(coarse[name] + fine[name], key=lambda point: point["power"])
            powers, gains, p1db = analyse(corner, points)
            summaries[name] = {
                "points": points,
                "powers": powers,
                "gains": gains,
                "small_signal": float(gains[0]),
                "p1db": p1db,
                "ac_gain": ac_gains[name],
                "harmonics": float(np.interp(p1db, powers, [p["harmonics"] for p in points])),
            }
    except MeasurementError as error:
        sys.exit(str(error))

    for corner in corners:
        summary = summaries[corner["name"]]
        if abs(summary["small_signal"] - summary["ac_gain"]) > AC_TOLERANCE:
            sys.exit(f"{corner['name']}: transient small-signal gain "
                     f"{summary['small_signal']:.2f} dB is not within {AC_TOLERANCE:g} dB of the "
                     f"ac gain {summary['ac_gain']:.2f} dB")

    plot(corners, summaries, arguments.out / "plots" / "drive.png")
    write_page(corners, summaries, arguments.out / "drive.rst")

    changed = changed_cells(cells)
    if changed:
        print(f"warning: {', '.join(changed)} changed during the sweep; the figures are for the "
              f"copy in {cells}", file=sys.stderr)

    for corner in corners:
        summary = summaries[corner["name"]]
        verdict = "met" if summary["p1db"] >= P1DB_LIMIT else "not met"
        print(f"{corner['name']}: small-signal gain {summary['small_signal']:.2f} dB "
              f"(ac {summary['ac_gain']:.2f} dB), input P1dB {summary['p1db']:.2f} dBm, "
              f"{verdict} against {P1DB_LIMIT:g} dBm")


if __name__ == "__main__":
    main()
