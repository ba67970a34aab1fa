import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
for folder in (SCRIPTS, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from ft_sweep import rst_table  # noqa: E402
from vetal import MeasurementError, git_commit  # noqa: E402
from vetal import drive, noise, rf, twotone  # noqa: E402
from vetal.netlist import joined_netlist  # noqa: E402

RUN = ROOT / "build" / "signoff" / "vetal"
OSDI = ROOT / "build" / "model" / "vetal.osdi"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
TYPICAL = "tt"
PARAMETERS = ["gain_hg", "gain_lg", "fc_hg", "fc_lg", "bw_hg", "bw_lg", "nf_hg", "nf_lg",
              "vsat_hg", "vsat_lg", "p_hg", "p_lg"]
CURVE_KEYS = ["powers", "gains", "p1db", "small_signal"]
PAGE = "records.rst"
TRANSISTOR_RECORD = "records_transistor.json"

# the model's mode pin switches at 0.6 V
LOW_GAIN_PIN = 1.2

# stepped drive on the model
MODEL_POWERS = [-50.0] + list(np.arange(-45.0, 0.01, 0.25))
MODEL_STEP = 300 * drive.PERIOD

# two-tone on the model, tone powers below the model's own P1dB in that mode
MODEL_TWOTONE_BELOW = (18.0, 15.0, 12.0, 9.0, 6.0)
MODEL_TONE_START = 1e-9
MODEL_TONE_SETTLE = 4e-9

# two-tone on the transistors, low gain at tt; the first fine step of the drive sweep needed
# 30 ns for the bias to settle under a new drive level
TRANSISTOR_MODE = "lg"
TRANSISTOR_POWERS = (-32.0, -29.0, -26.0)
TRANSISTOR_SETTLE = 30e-9
WINDOWS = 2

# small-signal and noise comparison
SPARAM_POINTS = 81
NOISE_POINTS = 21
BAND = (50e9, 70e9)
TABLE_FREQUENCIES = (55e9, 60e9, 65e9)
# the model's ports are exactly 50 ohm, so its S11 is shown at this floor
S11_FLOOR = -40.0


def model_folder(run, corner):
    return Path(run) / "spec" / "model" / corner


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_curve(path, section, mode, curve):
    if not isinstance(curve, dict) or any(key not in curve for key in CURVE_KEYS):
        raise MeasurementError(f"{path}: {section} {mode} needs {', '.join(CURVE_KEYS)}")
    powers, gains = curve["powers"], curve["gains"]
    if (not isinstance(powers, list) or not isinstance(gains, list) or len(powers) != len(gains)
            or not all(number(value) for value in powers + gains)
            or not number(curve["p1db"]) or not number(curve["small_signal"])):
        raise MeasurementError(f"{path}: {section} {mode} holds a value that is not a number")


def read_model(folder, corner):
    """Fitted parameters and the bench's own figures from a model run folder."""
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, the model bench left no record at "
                               f"{corner}")
    try:
        record = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: not a model record ({error})") from None
    if not isinstance(record, dict):
        raise MeasurementError(f"{path}: not a model record, it holds no object")
    if record.get("corner") != corner:
        raise MeasurementError(f"{path}: record of corner {record.get('corner')!r}, not {corner}")
    if not isinstance(record.get("netlist"), str):
        raise MeasurementError(f"{path}: no netlist digest")
    parameters = record.get("parameters")
    if not isinstance(parameters, dict):
        raise MeasurementError(f"{path}: no parameters")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasurementError(f"{path}: parameter {', '.join(missing)} missing")
    wrong = [name for name in PARAMETERS if not number(parameters[name])]
    if wrong:
        raise MeasurementError(f"{path}: parameter {', '.join(wrong)} is not a number")
    for section in ("transistor", "model"):
        for mode, curve in (record.get(section) or {}).items():
            check_curve(path, section, mode, curve)
    return record


def read_models(run, corners):
    records = {}
    failures = []
    for corner in corners:
        try:
            records[corner] = read_model(model_folder(run, corner), corner)
        except MeasurementError as error:
            failures.append(str(error))
    if failures:
        raise MeasurementError("\n".join(failures))
    return records


def header_corner(path):
    """Corner named on the first line of a header that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such header")
    first = path.read_text(errors="replace").splitlines()[:1]
    words = first[0].split() if first else []
    if len(words) < 2 or words[0] != "*":
        raise MeasurementError(f"{path}: the first line names no corner")
    return words[1]


# model decks

def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in PARAMETERS)
    return [".model vetal vetal_model", f"+ {values}"]


def model_deck(parameters, mode, title, body, analysis, options=".options method=gear reltol=1e-4"):
    if mode not in drive.MODES:
        raise MeasurementError(f"mode {mode!r} is not one of {', '.join(drive.MODES)}")
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI}: no compiled model, run make model")
    level = LOW_GAIN_PIN if mode == "lg" else 0.0
    return "\n".join([
        title,
        *model_card(parameters),
        "nlna rfin rfout mode 0 vetal",
        f"vmode mode 0 dc {level:g}",
        "",
        *body,
        "",
        options,
        ".control",
        "set num_threads=1",
        f"pre_osdi {OSDI}",
        *analysis,
        ".endc",
        ".end",
        "",
    ])


def model_ladder():
    return [drive.Step(float(power), MODEL_STEP) for power in MODEL_POWERS]


def model_sweep(folder, corner, parameters, mode):
    steps = model_ladder()
    stop = drive.schedule(drive.SETTLE, steps)[-1][1]
    ladder = " ".join(f"{at:.9e} {value:.6e}"
                      for at, value in drive.amplitude_points(drive.SETTLE, steps))
    body = [
        f"vamplitude amplitude 0 pwl({ladder})",
        f"btone source 0 v=v(amplitude)*sin(2*pi*{drive.FREQUENCY:g}*time)",
        f"rsource source rfin {drive.IMPEDANCE:g}",
        f"rload rfout 0 {drive.IMPEDANCE:g}",
    ]
    analysis = [
        f"save {drive.OUTPUT}",
        f"tran {drive.TIME_STEP:g} {stop:.9e} 0 {drive.TIME_STEP:g}",
        *drive.measure_lines(steps, drive.SETTLE, clip=False),
    ]
    title = f"vetal model drive at {drive.FREQUENCY / 1e9:g} GHz, {drive.MODES[mode]}, {corner}"
    name = f"drive_{corner}_{mode}"
    log, seconds = drive.simulate(folder, name, model_deck(parameters, mode, title, body,
                                                           analysis))
    values = drive.read_measures(log, drive.measure_names(steps, drive.SETTLE, clip=False))
    records = drive.step_records(values, steps, drive.SETTLE, log, clip=False)
    drive.check_small_signal(records, drive.LINEAR_TOLERANCE, f"model {corner} {mode}")
    powers, gains = drive.curve(records)
    p1db = drive.compression_point(powers, gains)
    drift = max(abs(record["drift"]) for record in records if record["drift"] is not None)
    return {
        "corner": corner,
        "mode": mode,
        "powers": [float(power) for power in powers],
        "gains": [float(gain) for gain in gains],
        "outputs": [float(power + gain) for power, gain in zip(powers, gains)],
        "small_signal": float(gains[0]),
        "p1db": p1db,
        "output_p1db": p1db + float(gains[0]) - drive.COMPRESSION,
        "drift": drift,
        "seconds": seconds,
    }


def model_twotone_point(folder, parameters, mode, power):
    first = MODEL_TONE_START + MODEL_TONE_SETTLE
    stop = twotone.windows(first, WINDOWS)[-1][1]
    analysis = [
        f"save {drive.OUTPUT}",
        f"tran {drive.TIME_STEP:g} {stop:.9e} 0 {drive.TIME_STEP:g}",
        *twotone.measure_lines(first, WINDOWS),
    ]
    title = f"vetal model two-tone, {drive.MODES[mode]}, {power:g} dBm a tone"
    deck = model_deck(parameters, mode, title, twotone.source_lines(power, MODEL_TONE_START),
                      analysis)
    levels, seconds = twotone.run_point(folder, f"twotone_{mode}_{power:+06.2f}", deck, stop,
                                        WINDOWS)
    return {"power": power, "windows": levels, "levels": levels[-1], "seconds": seconds}


def model_sparam(folder, parameters, mode):
    body = [
        f"v1 rfin 0 dc 0 ac 1 portnum 1 z0 {drive.IMPEDANCE:g}",
        f"v2 rfout 0 dc 0 ac 1 portnum 2 z0 {drive.IMPEDANCE:g}",
    ]
    analysis = [
        "set wr_singlescale",
        f"sp lin {SPARAM_POINTS} {BAND[0]:g} {BAND[1]:g}",
        f"let Rbase = {drive.IMPEDANCE:g}",
        f"wrs2p sparam_{mode}.s2p",
    ]
    title = f"vetal model s-parameters, {drive.MODES[mode]}"
    drive.simulate(folder, f"sparam_{mode}", model_deck(parameters, mode, title, body, analysis,
                                                        options=""))
    return rf.read_s2p(Path(folder) / f"sparam_{mode}.s2p")


def model_noise(folder, parameters, mode):
    body = [
        "* source and load are noiseless, so the source term is 290 K",
        "vin src 0 dc 0 ac 1",
        f"rsource src rfin {drive.IMPEDANCE:g} noisy=0",
        f"rload rfout 0 {drive.IMPEDANCE:g} noisy=0",
    ]
    analysis = [
        f"noise v(rfout) vin lin {NOISE_POINTS} {BAND[0]:g} {BAND[1]:g}",
        "setplot noise1",
        f"wrdata noise_{mode}.txt inoise_spectrum",
    ]
    title = f"vetal model noise, {drive.MODES[mode]}"
    drive.simulate(folder, f"noise_{mode}", model_deck(parameters, mode, title, body, analysis,
                                                       options=".options sparse"))
    return noise.read_inoise(Path(folder) / f"noise_{mode}.txt")


def twotone_powers(p1db):
    return [round(2 * (p1db - below)) / 2 for below in MODEL_TWOTONE_BELOW]


def settling(points):
    """Largest change of the fundamental and of the products from one window to the next."""
    fundamental = max(abs(twotone.fundamental(point["windows"][-1])
                          - twotone.fundamental(point["windows"][-2])) for point in points)
    products = max(abs(twotone.intermodulation(point["windows"][-1])
                       - twotone.intermodulation(point["windows"][-2])) for point in points)
    return fundamental, products


def run_jobs(jobs, work):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(key, pool.submit(job, *arguments)) for key, job, arguments in work]
    results = {}
    failures = []
    for key, future in futures:
        try:
            results[key] = future.result()
        except MeasurementError as error:
            failures.append(f"{' '.join(str(part) for part in key)}: {error}")
    if failures:
        raise MeasurementError("\n".join(failures))
    return results


def model_records(models, build, jobs):
    folder = Path(build) / "model"
    work = [((corner, mode), model_sweep, (folder, corner, record["parameters"], mode))
            for corner, record in models.items() for mode in drive.MODES]
    typical = models[TYPICAL]["parameters"]
    work += [(("sparam", mode), model_sparam, (folder, typical, mode)) for mode in drive.MODES]
    work.append((("noise", "hg"), model_noise, (folder, typical, "hg")))
    results = run_jobs(jobs, work)
    sweeps = {corner: {mode: results[corner, mode] for mode in drive.MODES} for corner in models}
    for corner in models:
        for mode in drive.MODES:
            sweep = sweeps[corner][mode]
            print(f"model {corner} {drive.MODES[mode]}: small-signal gain "
                  f"{sweep['small_signal']:.2f} dB, input P1dB {sweep['p1db']:.2f} dBm, output "
                  f"P1dB {sweep['output_p1db']:.2f} dBm")

    work = [((mode, power), model_twotone_point, (folder, typical, mode, power))
            for mode in drive.MODES for power in twotone_powers(sweeps[TYPICAL][mode]["p1db"])]
    points = run_jobs(jobs, work)
    twotones = {}
    for mode in drive.MODES:
        chosen = sorted((point for (kind, _), point in points.items() if kind == mode),
                        key=lambda point: point["power"])
        twotones[mode] = {"points": chosen, "intercept": twotone.intercept(chosen),
                          "settling": settling(chosen)}
        report_twotone(f"model {TYPICAL} {drive.MODES[mode]}", twotones[mode])
    return {
        "sweeps": sweeps,
        "twotone": twotones,
        "sparam": {mode: results["sparam", mode] for mode in drive.MODES},
        "noise": results["noise", "hg"],
    }


def report_twotone(label, result):
    intercept = result["intercept"]
    for point, each in zip(result["points"], intercept["each"]):
        levels = point["levels"]
        print(f"{label} at {point['power']:g} dBm a tone: fundamental "
              f"{twotone.fundamental(levels):.2f} dBm, IM3 {levels['im3_low']:.2f} and "
              f"{levels['im3_high']:.2f} dBm, input IP3 {each:.2f} dBm")
    fundamental, products = result["settling"]
    print(f"{label}: input IP3 {intercept['iip3']:.2f} dBm, slopes "
          f"{intercept['fundamental_slope']:.2f} and {intercept['product_slope']:.2f}; from "
          f"one window to the next the fundamental moves {fundamental:.3f} dB and the "
          f"products {products:.3f} dB")


# transistor two-tone

def transistor_point(folder, header, cells, environment, power):
    title = (f"vetal two-tone, {drive.MODES[TRANSISTOR_MODE]}, {power:g} dBm a tone at "
             f"{twotone.TONES['f1'] / 1e9:.2f} and {twotone.TONES['f2'] / 1e9:.2f} GHz")
    deck, stop = twotone.transistor_deck(header, cells, TRANSISTOR_MODE, power, drive.SETTLE,
                                         TRANSISTOR_SETTLE, WINDOWS, title)
    levels, seconds = twotone.run_point(folder, f"twotone_{TRANSISTOR_MODE}_{power:+06.2f}",
                                        deck, stop, WINDOWS, environment)
    return {"power": power, "windows": levels, "levels": levels[-1], "seconds": seconds}


def span(low, high):
    """'4 to 6', or 'about 4' when both round alike."""
    if round(low) == round(high):
        return f"about {low:.0f}"
    return f"{low:.0f} to {high:.0f}"


def transistor_twotone(arguments):
    header = arguments.header or model_folder(arguments.run, TYPICAL) / "header.spice"
    cells = arguments.cells or model_folder(arguments.run, TYPICAL) / "cells.spice"
    init = arguments.spiceinit or Path(arguments.run) / "spice"
    if not (init / ".spiceinit").is_file():
        raise MeasurementError(f"{init}: no .spiceinit from signoff")
    if not Path(cells).is_file():
        raise MeasurementError(f"{cells}: no such netlist")
    corner = header_corner(header)
    commit = git_commit()
    environment = {"SPICE_USERINIT_DIR": str(init)}
    folder = Path(arguments.build) / "transistor"
    netlist, _, _ = joined_netlist(header, cells, folder)
    work = [((power,), transistor_point, (folder, header, netlist, environment, power))
            for power in TRANSISTOR_POWERS]
    points = sorted(run_jobs(arguments.jobs, work).values(), key=lambda point: point["power"])
    result = {"points": points, "intercept": twotone.intercept(points),
              "settling": settling(points)}
    report_twotone(f"transistors {corner} {drive.MODES[TRANSISTOR_MODE]}", result)
    record = {
        "corner": corner,
        "mode": TRANSISTOR_MODE,
        "netlist": drive.core_digest(cells),
        "commit": commit,
        "tones": list(twotone.TONES.values()),
        "products": list(twotone.PRODUCTS.values()),
        "window": twotone.WINDOW,
        "settle": TRANSISTOR_SETTLE,
        "time_step": drive.TIME_STEP,
        "points": [{"power": point["power"], "windows": point["windows"],
                    "seconds": point["seconds"]} for point in points],
        "iip3": result["intercept"]["iip3"],
    }
    path = Path(arguments.out) / TRANSISTOR_RECORD
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"transistor two-tone written to {path}")
    return record


def read_transistor_record(path):
    path = Path(path)
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
        for key in ("corner", "mode", "netlist", "commit"):
            if not isinstance(record[key], str):
                raise TypeError(key)
        if not (number(record["time_step"]) and number(record["settle"])):
            raise ValueError("time step or settle time")
        points = record["points"]
        if len(points) < 2:
            raise ValueError("fewer than two powers")
        for point in points:
            if (not number(point["power"]) or not number(point["seconds"])
                    or len(point["windows"]) != WINDOWS):
                raise ValueError("a point is garbled")
            for levels in point["windows"]:
                if not all(number(levels[line]) for line in twotone.LINES):
                    raise ValueError("a level is not a number")
    except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: not a two-tone record ({error!r})") from None
    points = [dict(point, levels=point["windows"][-1]) for point in points]
    record["result"] = {"points": points, "intercept": twotone.intercept(points),
                        "settling": settling(points)}
    return record


# plots

def plot_drive(models, sweeps, path, commit):
    figure, axes = plt.subplots(2, 2, figsize=(9.6, 6.4), sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for column, mode in enumerate(("lg", "hg")):
        for colour, (corner, modes) in zip(colours, sweeps.items()):
            sweep = modes[mode]
            axes[0, column].plot(sweep["powers"], sweep["outputs"], "-", color=colour,
                                 label=corner)
            axes[1, column].plot(sweep["powers"], sweep["gains"], "-", color=colour, label=corner)
            axes[0, column].plot(sweep["p1db"], sweep["output_p1db"], "o", color=colour,
                                 markerfacecolor="none")
            axes[1, column].plot(sweep["p1db"], sweep["small_signal"] - drive.COMPRESSION, "o",
                                 color=colour, markerfacecolor="none")
            circuit = (models[corner].get("transistor") or {}).get(mode)
            if circuit:
                axes[1, column].plot(circuit["powers"], circuit["gains"], ".", color=colour,
                                     markersize=4)
        axes[0, column].set_title(drive.MODES[mode], fontsize=10)
        axes[0, column].set_ylabel("output power (dBm)")
        axes[1, column].set_ylabel("gain (dB)")
        axes[1, column].set_xlabel("available input power (dBm)")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
            axis.legend(fontsize=8)
    figure.suptitle(f"VETAL model at {drive.FREQUENCY / 1e9:g} GHz, fitted parameters of the "
                    f"sign-off run at {commit}", fontsize=10)
    save(figure, path)


def intercept_lines(axis, result, colour, label):
    points = result["points"]
    powers = np.array([point["power"] for point in points])
    fundamentals = [twotone.fundamental(point["levels"]) for point in points]
    products = [twotone.intermodulation(point["levels"]) for point in points]
    iip3 = result["intercept"]["iip3"]
    oip3 = result["intercept"]["oip3"]
    span = np.array([powers.min() - 5, iip3])
    axis.plot(powers, fundamentals, "o", color=colour, label=f"{label}, fundamental")
    axis.plot(powers, products, "s", color=colour, markerfacecolor="none",
              label=f"{label}, IM3")
    axis.plot(span, oip3 + (span - iip3), "-", color=colour, linewidth=0.8)
    axis.plot(span, oip3 + 3 * (span - iip3), "--", color=colour, linewidth=0.8)
    axis.plot(iip3, oip3, "x", color=colour, markersize=8)


def plot_twotone(twotones, transistor, path, commit):
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 4.2))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, mode in zip(axes, ("lg", "hg")):
        intercept_lines(axis, twotones[mode], colours[0], "model")
        if transistor and transistor["mode"] == mode:
            intercept_lines(axis, transistor["result"], colours[1], "transistors")
        axis.set_title(f"{drive.MODES[mode]}, {TYPICAL}", fontsize=10)
        axis.set_xlabel("available input power a tone (dBm)")
        axis.set_ylabel("output power a tone (dBm)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"VETAL two-tone at {twotone.TONES['f1'] / 1e9:.2f} and "
                    f"{twotone.TONES['f2'] / 1e9:.2f} GHz, sign-off run at {commit}", fontsize=10)
    save(figure, path)


def decibels(values, floor=None):
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(np.abs(values))
    return levels if floor is None else np.maximum(levels, floor)


def floor_of(row, column):
    return S11_FLOOR if (row, column) == (0, 0) else None


def plot_sparam(small, transistors, path, commit):
    figure, axes = plt.subplots(1, 3, figsize=(11.2, 3.8))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, mode in zip(colours, ("hg", "lg")):
        model = small["sparam"][mode]
        circuit = transistors["sparam"][mode]
        inside = (circuit.f >= BAND[0]) & (circuit.f <= BAND[1])
        for axis, (row, column) in zip(axes[:2], ((1, 0), (0, 0))):
            floor = floor_of(row, column)
            axis.plot(model.f / 1e9, decibels(model.s[:, row, column], floor), "--",
                      color=colour, label=f"model, {drive.MODES[mode]}")
            axis.plot(circuit.f[inside] / 1e9, decibels(circuit.s[inside, row, column], floor),
                      "-", color=colour, label=f"transistors, {drive.MODES[mode]}")
    for spectrum, style, label in ((small["noise"], "--", "model"),
                                   (transistors["noise"], "-", "transistors")):
        axes[2].plot(spectrum.frequency / 1e9,
                     10 * np.log10(noise.noise_factor(spectrum.density)), style,
                     color=colours[0], label=f"{label}, high gain")
    for axis, label in zip(axes, ("S21 (dB)", "S11 (dB)", "noise figure (dB)")):
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"VETAL at {TYPICAL}, model and extracted core, sign-off run at {commit}",
                    fontsize=10)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


# page

def transistor_files(run):
    folder = model_folder(run, TYPICAL)
    return {
        "sparam": {mode: rf.read_s2p(folder / f"transistor_{mode}.s2p") for mode in drive.MODES},
        "noise": noise.read_inoise(folder / "transistor_noise_hg.txt"),
    }


def small_signal_rows(small, transistors):
    rows = []
    for mode in ("hg", "lg"):
        for name, (row, column) in (("S21", (1, 0)), ("S11", (0, 0))):
            for source, network in (("model", small["sparam"][mode]),
                                    ("transistors", transistors["sparam"][mode])):
                values = [decibels(np.interp(frequency, network.f,
                                             np.abs(network.s[:, row, column])))
                          for frequency in TABLE_FREQUENCIES]
                floor = floor_of(row, column)
                rows.append([f"{name}, {drive.MODES[mode]} (dB)", source]
                            + [f"below {floor:g}" if floor is not None and value < floor
                               else f"{value:.2f}" for value in values])
    for source, spectrum in (("model", small["noise"]), ("transistors", transistors["noise"])):
        rows.append(["noise figure, high gain (dB)", source]
                    + [f"{noise.noise_figure_db(spectrum, frequency):.2f}"
                       for frequency in TABLE_FREQUENCIES])
    return rows


def format_parameter(name, value):
    if name.startswith(("fc_", "bw_")):
        return f"{value / 1e9:.2f}"
    if name.startswith("vsat_"):
        return f"{value * 1e3:.1f}"
    return f"{value:.3g}" if name.startswith("p_") else f"{value:.2f}"


PARAMETER_UNITS = {"gain": "dB", "fc": "GHz", "bw": "GHz", "nf": "dB", "vsat": "mV", "p": ""}


def parameter_rows(models):
    rows = []
    for name in PARAMETERS:
        stem, mode = name.rsplit("_", 1)
        unit = PARAMETER_UNITS[stem]
        label = f"{name} ({unit})" if unit else name
        rows.append([label] + [format_parameter(name, models[corner]["parameters"][name])
                               for corner in models])
    return rows


def spread(records, mode):
    network = records["sparam"][mode]
    return rf.gain_db(network, drive.FREQUENCY) - records["sweeps"][TYPICAL][mode]["small_signal"]


def compression_rows(models, sweeps):
    rows = []
    for corner, modes in sweeps.items():
        for mode in drive.MODES:
            sweep = modes[mode]
            bench = (models[corner].get("model") or {}).get(mode)
            circuit = (models[corner].get("transistor") or {}).get(mode)
            rows.append([corner, drive.MODES[mode], f"{sweep['small_signal']:.2f}",
                         f"{sweep['p1db']:.2f}", f"{sweep['output_p1db']:.2f}",
                         f"{bench['p1db']:.2f}" if bench else "not recorded",
                         f"{circuit['p1db']:.2f}" if circuit else "not recorded"])
    return rows


def twotone_rows(label, result):
    rows = []
    for point, each in zip(result["points"], result["intercept"]["each"]):
        levels = point["levels"]
        rows.append([label, f"{point['power']:g}", f"{levels['f1']:.2f}", f"{levels['f2']:.2f}",
                     f"{levels['im3_low']:.2f}", f"{levels['im3_high']:.2f}", f"{each:.2f}"])
    return rows


def summary_row(label, result):
    intercept = result["intercept"]
    fundamental, products = result["settling"]
    return [label, f"{intercept['iip3']:.2f}", f"{intercept['oip3']:.2f}",
            f"{intercept['fundamental_slope']:.2f}", f"{intercept['product_slope']:.2f}",
            f"{fundamental:.3f}", f"{products:.3f}"]


def write_page(path, run, commit, models, records, transistor, transistors):
    typical = models[TYPICAL]
    sweeps = records["sweeps"]
    seconds = [sweep["seconds"] for modes in sweeps.values() for sweep in modes.values()]
    lines = [
        ".. generated by scripts/records.py, do not edit",
        "",
        "Behavioural model records",
        "=========================",
        "",
        "The behavioural model of vetal_lna (module vetal_model in model/vetal.va) is a 50 ohm "
        "input, a Rapp saturation, a parallel tank and a 50 ohm output, with one set of "
        "parameters for each mode. The mode pin selects low gain above 0.6 V. The model "
        "testbench (bench ``model`` of signoff/vetal.toml) fits the parameters at each corner "
        "to the extracted core and writes them to model.json in its run folder.",
        "",
        f"The figures come from the sign-off run in {display(run)}, made at commit {commit} "
        "(read from git when this page was generated), except for the transistor two-tone, "
        f"which has its own record in doc/{TRANSISTOR_RECORD}. Figures marked model come from "
        "ngspice runs of the compiled model with the fitted parameters of the corner named. "
        "Figures marked transistors come from the extracted core of vetal_core with the lumped "
        "coils of cells/vetal_lna.spice.",
        "",
        "Fitted parameters",
        "-----------------",
        "",
        *rst_table(["parameter"] + list(models), parameter_rows(models)),
        "",
        "Compression",
        "-----------",
        "",
        f"Each mode at each corner is one transient on the model, driven at "
        f"{drive.FREQUENCY / 1e9:g} GHz from a {drive.IMPEDANCE:g} ohm source into a "
        f"{drive.IMPEDANCE:g} ohm load. The available power steps from "
        f"{MODEL_POWERS[0]:g} dBm to {MODEL_POWERS[1]:g} dBm and then in "
        f"{MODEL_POWERS[2] - MODEL_POWERS[1]:g} dB steps to {MODEL_POWERS[-1]:g} dBm. The model "
        f"has no bias network and no thermal memory, so every step lasts only "
        f"{MODEL_STEP / drive.PERIOD:.0f} periods ({MODEL_STEP * 1e9:.0f} ns). The measurement "
        "is that of the drive testbench (vetal/drive.py). The output fundamental is taken by "
        "Fourier over the last 30 periods of each step, the gain is its power over the "
        "available input power, and the input 1 dB compression point is interpolated between "
        "the two steps that bracket it. The output P1dB is the input P1dB plus the gain there.",
        "",
        ".. figure:: plots/records_drive.png",
        "",
        f"   Output power and gain of the model against available input power at "
        f"{drive.FREQUENCY / 1e9:g} GHz, with the fitted parameters of each corner of the "
        f"sign-off run at {commit}. Circles mark the 1 dB compression points. "
        + ("Dots are the drive sweep of the transistors of the extracted core that the model "
           "testbench recorded at the same corner of that run."
           if any(record.get("transistor") for record in models.values()) else
           "The model testbench recorded no drive sweep of the transistors."),
        "",
        *rst_table(["corner", "mode", "small-signal gain (dB)", "input P1dB (dBm)",
                    "output P1dB (dBm)", "testbench, model (dBm)",
                    "testbench, transistors (dBm)"],
                   compression_rows(models, sweeps)),
        "",
        "The last two columns are the input P1dB that the model testbench recorded in "
        "model.json at the same corner, from its own sweep of the model and from the shorter "
        f"drive sweep of the transistors. From the middle to the end of a step the model's "
        f"gain moves by at most "
        f"{max(sweep['drift'] for modes in sweeps.values() for sweep in modes.values()):.4f} "
        f"dB. At {TYPICAL} the small-signal gain of the transient lies "
        f"{spread(records, 'hg'):.2f} dB (high gain) and {spread(records, 'lg'):.2f} dB (low "
        f"gain) below the model's S21 at {drive.FREQUENCY / 1e9:g} GHz from .sp, which is the "
        f"error of Gear integration at {drive.TIME_STEP * 1e12:g} ps. One sweep takes "
        f"{min(seconds):.0f} to {max(seconds):.0f} s of processor time.",
        "",
        "Third-order intercept",
        "---------------------",
        "",
        f"Two tones of equal available power at {twotone.TONES['f1'] / 1e9:.2f} and "
        f"{twotone.TONES['f2'] / 1e9:.2f} GHz drive the input, and the third-order products "
        f"appear at {twotone.PRODUCTS['im3_low'] / 1e9:.2f} and "
        f"{twotone.PRODUCTS['im3_high'] / 1e9:.2f} GHz. The four lines are taken by Fourier "
        f"over exactly {twotone.WINDOW * 1e9:.0f} ns, which holds a whole number of periods of "
        "each of them. Every tone power is one transient, and the two windows of "
        f"{twotone.WINDOW * 1e9:.0f} ns at its end show the settling. The figures come from the "
        "second window. From each power the input IP3 is extrapolated along a slope of 1 "
        "through the fundamental and a slope of 3 through the products, as the power a tone "
        "plus half the distance from the fundamental down to the products. The input IP3 "
        "quoted for a curve is the mean of these values, which is also where the two "
        "fixed-slope lines fitted to all its points cross. Fundamental and product levels are "
        "the means in dB of the two tones and of the two products.",
        "",
        f"On the model, at {TYPICAL} in both modes, the tones start after "
        f"{MODEL_TONE_START * 1e9:g} ns and the first window {MODEL_TONE_SETTLE * 1e9:g} ns "
        f"later. The tone powers lie {spoken(MODEL_TWOTONE_BELOW)} dB below the model's own "
        "input P1dB in that mode, rounded to 0.5 dB. Note that two equal tones have a peak "
        "envelope power 6 dB above the power of one tone, so at the highest powers the "
        "envelope peaks near the single-tone P1dB.",
        "",
    ]
    if transistor:
        result = transistor["result"]
        same = transistor["netlist"] == typical["netlist"]
        lines += [
            f"On the transistors there is one run in {drive.MODES[transistor['mode']]} at "
            f"{transistor['corner']}, made by scripts/records.py at commit "
            f"{transistor['commit']} on the header and extracted core that signoff handed to a "
            f"sign-off run (netlist {transistor['netlist']}). It uses the deck of the drive "
            "testbench, with the mode pin driven through 1 kohm, Gear integration "
            f"with reltol = 1e-4 and a time step of {transistor['time_step'] * 1e12:g} ps, "
            "starting from the dc operating point. The tones start after "
            f"{drive.SETTLE * 1e9:g} ns and the bias settles for "
            f"{transistor['settle'] * 1e9:.0f} ns under them before the first window. "
            f"{compression_note(transistor, typical)}The mirror's parallel fingers run "
            "joined, as in the model testbench (design notes, Mirror fingers joined for the "
            "transient runs). Each power takes "
            f"{span(minutes(transistor, min), minutes(transistor, max))} minutes of processor "
            "time. The result is recorded in doc/{TRANSISTOR_RECORD} and "
            "run only on request. "
            + (f"Its netlist is the one of the sign-off run above (netlist {typical['netlist']})."
               if same else
               f"Its netlist differs from the one of the sign-off run above (netlist "
               f"{typical['netlist']}), so the transistor two-tone must be run again."),
            "",
        ]
    else:
        lines += [f"doc/{TRANSISTOR_RECORD} is missing, so the transistor two-tone is not "
                  "shown.", ""]
    lines += [
        ".. figure:: plots/records_twotone.png",
        "",
        "   Output power a tone of the fundamental (dots) and of the third-order products "
        "(squares) against available input power a tone. Solid and dashed lines have slopes 1 "
        f"and 3 through the input IP3 (cross). The model runs at {TYPICAL} with the fitted "
        f"parameters of the sign-off run at {commit}"
        + (f", the transistors at {transistor['corner']} on the extracted core (netlist "
           f"{transistor['netlist']}), run at commit {transistor['commit']}."
           if transistor else "."),
        "",
    ]
    point_rows = []
    summary_rows = []
    for mode in ("hg", "lg"):
        label = f"model, {drive.MODES[mode]}"
        point_rows += twotone_rows(label, records["twotone"][mode])
        summary_rows.append(summary_row(label, records["twotone"][mode]))
    if transistor:
        label = f"transistors, {drive.MODES[transistor['mode']]}"
        point_rows += twotone_rows(label, transistor["result"])
        summary_rows.append(summary_row(label, transistor["result"]))
    lines += rst_table(["source", "tone (dBm)", "60.00 GHz (dBm)", "60.01 GHz (dBm)",
                        "59.99 GHz (dBm)", "60.02 GHz (dBm)", "input IP3 (dBm)"], point_rows)
    lines += [
        "",
        "The last column is the input IP3 extrapolated from that power alone. The next table "
        "gives the intercept of each curve, the slopes of straight lines fitted freely to its "
        "fundamental and products, and the largest change of the fundamental and of the "
        "products from the first window to the second.",
        "",
        *rst_table(["source", "input IP3 (dBm)", "output IP3 (dBm)", "fundamental slope",
                    "product slope", "fundamental change (dB)", "product change (dB)"],
                   summary_rows),
        "",
        "Small-signal and noise",
        "----------------------",
        "",
        f"At {TYPICAL} the model's S-parameters (.sp) in both modes and its noise figure (.noise) "
        f"in high gain come from its own runs with the fitted parameters, "
        f"{BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz. The transistors' come from the files that "
        "the model testbench wrote at the same corner (transistor_hg.s2p, transistor_lg.s2p "
        "and transistor_noise_hg.txt). The noise figure counts the source at 290 K.",
        "",
        ".. figure:: plots/records_sparam.png",
        "",
        f"   S21, S11 and high-gain noise figure at {TYPICAL}, model (dashed) with the fitted "
        f"parameters and transistors of the extracted core (solid), both from the sign-off run "
        f"at {commit}. The model's S11 is drawn at {S11_FLOOR:g} dB where it lies lower.",
        "",
        *rst_table(["figure", "source"] + [f"{frequency / 1e9:g} GHz"
                                           for frequency in TABLE_FREQUENCIES],
                   small_signal_rows(records, transistors)),
        "",
        f"``make records`` runs scripts/records.py, which reads model.json at each corner of "
        f"{display(run)}, runs the model and generates this page and its plots. "
        f"``make records-transistors`` runs the transistor two-tone alone and rewrites "
        f"doc/{TRANSISTOR_RECORD}.",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


def spoken(values):
    words = [f"{value:g}" for value in values]
    return ", ".join(words[:-1]) + " and " + words[-1]


def minutes(record, pick):
    return pick(point["seconds"] for point in record["points"]) / 60


def compression_note(record, typical):
    circuit = (typical.get("transistor") or {}).get(record["mode"])
    if not circuit:
        return ""
    powers = [point["power"] for point in record["points"]]
    return (f"The tone powers lie {circuit['p1db'] - max(powers):.1f} to "
            f"{circuit['p1db'] - min(powers):.1f} dB below the transistors' input P1dB in that "
            f"mode that the model testbench recorded ({circuit['p1db']:.2f} dBm). ")


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def model_page(arguments):
    models = read_models(arguments.run, CORNERS)
    transistors = transistor_files(arguments.run)
    commit = git_commit()
    records = model_records(models, arguments.build, arguments.jobs)
    transistor = read_transistor_record(arguments.out / TRANSISTOR_RECORD)
    if transistor:
        report_twotone(f"transistors {transistor['corner']} {drive.MODES[transistor['mode']]} "
                       f"(doc/{TRANSISTOR_RECORD})", transistor["result"])
        if transistor["netlist"] != models[TYPICAL]["netlist"]:
            print(f"note: the transistor two-tone ran on netlist {transistor['netlist']}, the "
                  f"sign-off run on {models[TYPICAL]['netlist']}")
    plots = arguments.out / "plots"
    plot_drive(models, records["sweeps"], plots / "records_drive.png", commit)
    plot_twotone(records["twotone"], transistor, plots / "records_twotone.png", commit)
    plot_sparam(records, transistors, plots / "records_sparam.png", commit)
    write_page(arguments.out / PAGE, arguments.run, commit, models, records, transistor,
               transistors)
    for name, network in records["sparam"].items():
        print(f"model {TYPICAL} {drive.MODES[name]}: S21 at 60 GHz {rf.gain_db(network, 60e9):.2f} "
              f"dB, transistors {rf.gain_db(transistors['sparam'][name], 60e9):.2f} dB")
    print(f"model {TYPICAL} high gain: noise figure at 60 GHz "
          f"{noise.noise_figure_db(records['noise'], 60e9):.2f} dB, transistors "
          f"{noise.noise_figure_db(transistors['noise'], 60e9):.2f} dB")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=RUN,
                        help="sign-off run folder that holds spec/model/CORNER and spice/")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--skip-transistors", action="store_true",
                        help="run the model alone and read the transistor two-tone from its record")
    parser.add_argument("--transistors-only", action="store_true",
                        help="run the transistor two-tone alone and write its record")
    parser.add_argument("--header", type=Path, help="header for the transistor two-tone")
    parser.add_argument("--cells", type=Path, help="extracted core for the transistor two-tone")
    parser.add_argument("--spiceinit", type=Path,
                        help="folder with the .spiceinit for the transistor two-tone")
    arguments = parser.parse_args()
    if arguments.skip_transistors and arguments.transistors_only:
        parser.error("--skip-transistors and --transistors-only exclude each other")
    for name in ("run", "build", "out", "header", "cells", "spiceinit"):
        if getattr(arguments, name):
            setattr(arguments, name, getattr(arguments, name).resolve())
    try:
        if not arguments.skip_transistors:
            transistor_twotone(arguments)
        if not arguments.transistors_only:
            model_page(arguments)
    except MeasurementError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
