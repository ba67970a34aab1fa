import argparse
import dataclasses
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
for folder in (SCRIPTS, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from crossings import CrossingError, load_config  # noqa: E402
from ft_sweep import rst_table  # noqa: E402
from vetal import MeasurementError, netlist_kind  # noqa: E402
from vetal import drive  # noqa: E402
from vetal.netlist import joined_netlist  # noqa: E402

CONFIG = Path("signoff") / "vetal.toml"
BENCH = "drive"
# the drive bench is not part of signoff/vetal.toml: scripts/drive_sweep.py writes a
# configuration of its own into its build folder, which includes signoff/vetal.toml and adds
# this bench; one corner takes a few minutes on two cores with the extracted core's mirror
# fingers joined
DRIVE_BENCH = {"name": BENCH, "command": ".venv/bin/python benches/drive.py",
               "cell": "vetal_core", "minutes": 45}
DRIVE_CONFIG = "drive.toml"
RECORD = "drive.json"
CHECK_RECORD = "drive_check.json"
SUBSTITUTIONS = ROOT / "doc" / "substitutions.json"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
CHECK_CORNERS = ["tt", "ff_cold"]
CHECK_MODE = "lg"
DEVICES = {"q1": "Q1", "q2": "Q2", "q3": "Q3"}

# the specification asks for at least -20 dBm input-referred compression in low-gain mode
P1DB_LIMIT = -20.0
AGREEMENT = 0.3
METHODS = {"gear": "Gear", "trap": "trapezoidal", "trapezoidal": "trapezoidal"}


def run_folder(build, corner):
    return build / corner / "spec" / BENCH / corner


def project_path(path):
    """path as a configuration or a page names it: from the project's root where it lies inside."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def config_text(benches):
    """The drive bench's configuration: signoff/vetal.toml, and the drive bench unless that file
    (or one that it includes) carries the same bench already, since signoff takes a bench
    name once."""
    standing = [bench for bench in benches if bench.get("name") == BENCH]
    lines = [f"# written by scripts/drive_sweep.py for make drive and make drive-check, "
             f"do not edit",
             f'include = "{CONFIG.as_posix()}"',
             'name = "vetal-drive"',
             ""]
    if not standing:
        return "\n".join(lines + ["[[bench]]"] + [f"{key} = {toml_value(value)}"
                                                 for key, value in DRIVE_BENCH.items()]) + "\n"
    if standing != [DRIVE_BENCH]:
        raise MeasurementError(f"{CONFIG} carries a drive bench other than the one that "
                               f"scripts/drive_sweep.py adds ({standing}); keep one of them")
    return "\n".join(lines + [f"# {CONFIG.as_posix()} still carries the drive bench, so it is "
                              f"not added a second time"]) + "\n"


def write_config(build):
    """Write BUILD/drive.toml, check it with signoff validate, and return its path as signoff
    takes it, from the project's root."""
    try:
        benches = load_config(CONFIG)["benches"]
    except CrossingError as error:
        raise MeasurementError(str(error)) from None
    path = build / DRIVE_CONFIG
    build.mkdir(parents=True, exist_ok=True)
    path.write_text(config_text(benches))
    name = project_path(path)
    try:
        check = subprocess.run(["signoff", "validate", name], cwd=ROOT, capture_output=True,
                               text=True)
    except FileNotFoundError:
        raise MeasurementError("signoff is not on PATH") from None
    if check.returncode != 0:
        raise MeasurementError(f"signoff validate {name} failed:\n{check.stdout}{check.stderr}")
    return name


def run_bench(build, config, corner):
    """One signoff sim of the drive bench at one corner, in its own output folder."""
    out = build / corner
    log = build / f"{corner}.log"
    build.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["signoff", "sim", config, BENCH, "--corner", corner,
                                     "-j", "1", "--out", str(out)],
                                    cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasurementError("signoff is not on PATH") from None
    # signoff sim exits with 1 for a missed row as well as for a failed bench, so the
    # bench's own record decides
    if result.returncode not in (0, 1):
        raise MeasurementError(f"{corner}: signoff sim exited with {result.returncode} "
                               f"(see {log})")
    try:
        return read_run(run_folder(build, corner), corner)
    except MeasurementError as error:
        said = [line for line in log.read_text(errors="replace").splitlines()
                if line.startswith(f"{BENCH} {corner}:")]
        raise MeasurementError("\n".join([f"{corner}: {error}"] + said)) from None


def read_run(folder, corner):
    path = Path(folder) / RECORD
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, the drive bench left no record "
                               f"(see command.log beside it)")
    try:
        record = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: not a drive record ({error})") from None
    try:
        if record["corner"] != corner:
            raise MeasurementError(f"{path}: record of corner {record['corner']!r}, "
                                   f"not {corner}")
        for mode in drive.MODES:
            result = record["modes"][mode]
            numbers = [result["p1db"], result["small_signal"], result["drift"],
                       result["clip"]["c3_low"], result["clip"]["c3_high"]]
            numbers += [result["clip"][device] for device in drive.COLLECTORS]
            numbers += [step[key] for step in result["steps"] + result["search"]
                        for key in ("power", "gain")]
            if not all(isinstance(value, (int, float)) and math.isfinite(value)
                       for value in numbers):
                raise MeasurementError(f"{path}: {mode} holds a value that is not a number")
            if result["clip"]["first"] not in drive.COLLECTORS:
                raise MeasurementError(f"{path}: {mode} names no transistor as the first to clip")
            if len(result["steps"]) < 2:
                raise MeasurementError(f"{path}: {mode} has fewer than two steps")
        float(record["seconds"])
        str(record["netlist"])
        record_sweep(record)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: not a drive record, {error!r} is missing or "
                               f"malformed") from None
    return record


SWEEP_FIELDS = [field.name for field in dataclasses.fields(drive.Sweep)]


def record_sweep(record):
    """The settings of the stepped sweep that made a record: its "sweep" entry where it has one,
    else the module's constants (drive.FULL), which the records before that entry ran with."""
    if "sweep" not in record:
        return drive.FULL
    settings = record["sweep"]
    if not isinstance(settings, dict) or sorted(settings) != sorted(SWEEP_FIELDS):
        raise ValueError(f"sweep must hold {', '.join(SWEEP_FIELDS)}")
    if settings["method"] not in METHODS:
        raise ValueError(f"sweep method {settings['method']!r} is not one of "
                         f"{', '.join(METHODS)}")
    numbers = [settings[name] for name in SWEEP_FIELDS if name != "method"]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
               and math.isfinite(value) for value in numbers):
        raise ValueError("sweep holds a setting that is not a number")
    # every setting is a length or a span, except the search's first power in dBm
    if not all(settings[name] > 0 for name in SWEEP_FIELDS
               if name not in ("method", "search_start")):
        raise ValueError("sweep holds a setting that is not a positive number")
    return drive.Sweep(**settings)


def read_records(folder):
    """The drive records of a folder, one per corner, in DIR/CORNER/drive.json (as signoff run
    leaves them) or in DIR/CORNER/spec/drive/CORNER/drive.json (as make drive and make
    drive-check leave them); the corners that have no record are returned apart."""
    records, folders, missing = {}, {}, []
    for corner in CORNERS:
        for place in (folder / corner, run_folder(folder, corner)):
            if (place / RECORD).is_file():
                records[corner] = read_run(place, corner)
                folders[corner] = place
                break
        else:
            missing.append(corner)
    if not records:
        raise MeasurementError(f"{folder}: no drive record for any of {', '.join(CORNERS)}")
    return records, folders, missing


def run_corners(build, corners, jobs):
    """The drive bench at each corner through BUILD/drive.toml, as many corners at once as
    jobs ngspice processes allow, since the bench runs its modes side by side."""
    config = write_config(build)
    at_once = max(1, jobs // len(drive.MODES))
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        futures = {corner: pool.submit(run_bench, build, config, corner) for corner in corners}
    failures = []
    records = {}
    for corner, future in futures.items():
        try:
            records[corner] = future.result()
        except MeasurementError as error:
            failures.append(str(error))
    if failures:
        raise MeasurementError("\n".join(failures))
    digests = {record["netlist"] for record in records.values()}
    if len(digests) > 1:
        raise MeasurementError("the corners ran on different netlists, the cells changed during "
                               "the sweep")
    return records, config


def check_runs(build, records, jobs):
    """One transient a power at the stepped sweep's powers, and the sweep with long steps."""
    work = []
    for corner, record in records.items():
        folder = run_folder(build, corner)
        init = build / corner / "spice"
        if not (init / ".spiceinit").is_file():
            raise MeasurementError(f"{init}: no .spiceinit from signoff")
        netlist, _, _ = joined_netlist(folder / "header.spice", folder / "cells.spice",
                                       build / corner / "joined")
        files = (folder / "header.spice", netlist, CHECK_MODE)
        environment = {"SPICE_USERINIT_DIR": str(init)}
        steps = record["modes"][CHECK_MODE]["steps"]
        work.append((corner, "long", partial(
            drive.run_ladder, folder / "long", f"long_{CHECK_MODE}", *files, drive.SETTLE,
            drive.long_steps(steps), environment=environment)))
        work += [(corner, "single", partial(drive.single_power, folder / "single", *files,
                                            step["power"], environment=environment))
                 for step in steps]
    # the long sweeps take the longest, so they start first
    work.sort(key=lambda item: item[1] != "long")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(corner, kind, pool.submit(job)) for corner, kind, job in work]
    results = {corner: {"single": [], "long": [], "seconds": 0.0} for corner in records}
    for corner, kind, future in futures:
        outcome, seconds = future.result()
        results[corner]["seconds"] += seconds
        if kind == "single":
            results[corner]["single"].append(outcome)
        else:
            results[corner]["long"] = outcome
    return results


def agreement(corner, record, runs):
    stepped = record["modes"][CHECK_MODE]
    single = sorted(runs["single"], key=lambda point: point["power"])
    drive.check_small_signal(single, drive.LINEAR_TOLERANCE, f"{corner} one run per power")
    single_p1db = drive.compression_point(*drive.curve(single))
    drive.check_small_signal(runs["long"], drive.LINEAR_TOLERANCE, f"{corner} long steps")
    long_p1db = drive.compression_point(*drive.curve(runs["long"]))
    fine = [point for point in single if point["power"] > stepped["steps"][1]["power"]]
    return {
        "corner": corner,
        "mode": CHECK_MODE,
        "netlist": record["netlist"],
        "single_length": drive.SINGLE_LENGTH,
        "long_factor": drive.LONG_FACTOR,
        "stepped": stepped["p1db"],
        "single": single_p1db,
        "long": long_p1db,
        "difference": stepped["p1db"] - single_p1db,
        "settled_difference": stepped["p1db"] - long_p1db,
        "single_drift": max(abs(point["drift"]) for point in fine),
        "seconds": runs["seconds"],
        "single_points": [{"power": point["power"], "gain": point["gain"],
                           "drift": point["drift"]} for point in single],
        "long_points": [{"power": point["power"], "gain": point["gain"],
                         "drift": point["drift"]} for point in runs["long"]],
    }


def read_check(path):
    if not path.is_file():
        return None
    try:
        entries = json.loads(path.read_text())
        for entry in entries:
            for key in ("stepped", "single", "long", "difference", "settled_difference",
                        "single_drift", "seconds"):
                float(entry[key])
            if "single_length" in entry:
                float(entry["single_length"])
            str(entry["corner"]), str(entry["netlist"])
            for point in entry["single_points"] + entry["long_points"]:
                float(point["power"]), float(point["gain"])
    except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: not an agreement record ({error!r})") from None
    return entries


def run_kind(folders):
    """The netlist that the runs were given, from the cells.spice that signoff wrote beside each
    record, or None where no run folder holds one."""
    kinds = set()
    for folder in folders.values():
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            return None
        kinds.add(netlist_kind(cells))
    return " and ".join(sorted(kinds))


def plot(records, path, kind):
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 4.0), sharey=False)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for axis, mode in zip(axes, ("lg", "hg")):
        for colour, (corner, record) in zip(colours, records.items()):
            result = record["modes"][mode]
            search = sorted(result["search"], key=lambda step: step["power"])
            steps = sorted(result["steps"], key=lambda step: step["power"])
            axis.plot([step["power"] for step in search], [step["gain"] for step in search],
                      "--", color=colour, linewidth=0.8)
            axis.plot([step["power"] for step in steps], [step["gain"] for step in steps],
                      ".-", color=colour, label=corner)
            axis.plot(result["p1db"], result["small_signal"] - drive.COMPRESSION, "o",
                      color=colour, markerfacecolor="none", markersize=8)
        if mode == "lg":
            axis.axvline(P1DB_LIMIT, color="grey", linestyle=":",
                         label=f"limit {P1DB_LIMIT:g} dBm")
        axis.set_title(f"{drive.MODES[mode]}", fontsize=10)
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel("gain (dB)")
        # the compression region, not the deep overdrive of the search
        levels = [record["modes"][mode]["small_signal"] for record in records.values()]
        axis.set_xlim(-50, -10)
        axis.set_ylim(min(levels) - 5, max(levels) + 1.5)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"VETAL at 60 GHz, {kind or 'netlist not recorded'} "
                    f"(scripts/drive_sweep.py)", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def percent(value):
    return f"{100 * value:.0f}"


def listing(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def first_to_clip(records):
    firsts = {record["modes"][mode]["clip"]["first"]
              for record in records.values() for mode in drive.MODES}
    every = "at every corner" if set(records) == set(CORNERS) else f"at {listing(records)}"
    if len(firsts) == 1:
        device = DEVICES[firsts.pop()]
        return (f"{device} swings furthest at every compression point, so {device} "
                f"compresses first in both modes {every}.")
    rows = []
    for corner, record in records.items():
        for mode in drive.MODES:
            rows.append(f"{DEVICES[record['modes'][mode]['clip']['first']]} in "
                        f"{drive.MODES[mode]} at {corner}")
    return "The transistor that swings furthest, and so compresses first, is " + listing(rows) + "."


def agrees(entry):
    """Whether the stepped sweep and one run per power agree at this check entry."""
    return abs(entry["difference"]) <= AGREEMENT


def single_offset(entry):
    """Most by which one run per power reads the gain away from the long steps, over the powers
    past the two small-signal steps."""
    long = {round(point["power"], 6): point["gain"] for point in entry["long_points"]}
    powers = sorted(long)[2:]
    return max(abs(long[round(point["power"], 6)] - point["gain"])
               for point in entry["single_points"] if round(point["power"], 6) in powers)


def tone_length(entries):
    lengths = {entry.get("single_length") for entry in entries}
    if None in lengths or len(lengths) > 1:
        return None
    return lengths.pop()


def check_section(entries, digest):
    if not entries:
        return ["``make drive-check`` has not been run, so the stepped sweep has no recorded "
                "agreement with one run per power."]
    factor = entries[0].get("long_factor", drive.LONG_FACTOR)
    header = ["corner", "mode", "stepped (dBm)", "one run per power (dBm)", "difference (dB)",
              f"steps x{factor} (dBm)", "difference (dB)"]
    rows = [[entry["corner"], drive.MODES[entry["mode"]], f"{entry['stepped']:.2f}",
             f"{entry['single']:.2f}", f"{entry['difference']:+.2f}", f"{entry['long']:.2f}",
             f"{entry['settled_difference']:+.2f}"] for entry in entries]
    worst = max(entries, key=lambda entry: abs(entry["difference"]))
    settled = max(abs(entry["settled_difference"]) for entry in entries)
    same = all(entry["netlist"] == digest for entry in entries)
    length = tone_length(entries)
    tone = (f"{length * 1e9:g} ns of tone" if length is not None else
            "a length of tone that the check record does not hold")
    lines = [
        f"The stepped sweep is checked against the earlier method, in which every power has its "
        f"own transient from its own operating point, with {tone}, measured over the last 30 "
        f"periods. Both use the same deck, measures and powers, and their input P1dB must agree "
        f"within {AGREEMENT:g} dB. The same sweep with every fine step {factor} times longer "
        f"shows how far the stepped sweep is from a fully settled one.",
        "",
    ]
    missed = [entry["corner"] for entry in entries if not agrees(entry)]
    verdict = (f"The agreement within {AGREEMENT:g} dB holds at every corner checked."
               if not missed else
               f"The agreement within {AGREEMENT:g} dB is missed at {listing(missed)}, and "
               f"the miss is listed in signoff/pending.")
    lines += rst_table(header, rows)
    readings = [f"{single_offset(entry):.3f} dB at {entry['corner']}" for entry in entries]
    drift = max(entry["single_drift"] for entry in entries)
    seconds = listing(f"{entry['seconds'] / 60:.0f} minutes at {entry['corner']}"
                      for entry in entries)
    lines += [
        "",
        f"The largest difference from one run per power is {abs(worst['difference']):.2f} dB, "
        f"at {worst['corner']}, and the stepped sweep lies within {settled:.2f} dB of the long "
        f"steps. {verdict} Past the two small-signal steps, the single runs read the gain "
        f"within {listing(readings)} of the long steps at the same power, and their gain moves "
        f"by up to {drift:.3f} dB from the middle of their tone to its end. The single runs and the "
        f"long steps took {seconds} of processor time, beside the drive testbench's own run.",
        "",
        f"These figures were made by ``make drive-check`` (scripts/drive_sweep.py --check), "
        f"which runs the drive testbench at each corner and then the single-power runs and the "
        f"long steps on the header and netlist of that run, and records them in "
        f"doc/{CHECK_RECORD}. "
        + ("It ran on the same netlist as the sweep above."
           if same else "It ran on an earlier netlist than the sweep above, so it must be "
           "repeated."),
    ]
    return lines


def search_offset(records):
    """Largest amount by which the search reads the small-signal gain below the sweep."""
    offsets = []
    for record in records.values():
        for result in record["modes"].values():
            lowest = min(result["search"], key=lambda step: step["power"])
            offsets.append(result["small_signal"] - lowest["gain"])
    return max(offsets)


def netlist_phrase(kind):
    if kind is None:
        return ("a netlist that the records do not name, since their run folders hold no "
                "cells.spice")
    if kind == "extracted core":
        return "the extracted core, as the cells.spice of each run names it"
    return f"the {kind}, as the cells.spice of each run names it"


def sweep_text(sweep):
    """The fine steps and the integration of a stepped sweep with these settings."""
    later = f"every later one {sweep.step_length * 1e9:g} ns"
    if sweep.step_length == drive.STEP_LENGTH:
        later += (", about one thermal time constant, which is enough because each step moves "
                  "the dissipation little")
    fine = (f"{drive.FINE_STEP:g} dB steps from {sweep.fine_below:g} dB below to "
            f"{sweep.fine_above:g} dB above the estimated compression point. The first fine "
            f"step lasts {sweep.jump_length * 1e9:g} ns and {later}.")
    timing = (f"{sweep.time_step * 1e12:g} ps with {METHODS[sweep.method]} integration and "
              f"reltol = 1e-4")
    return fine, timing


def sweep_groups(records):
    """Corners grouped by the settings of the stepped sweep that made their records."""
    groups = {}
    for corner, record in records.items():
        groups.setdefault(record_sweep(record), []).append(corner)
    return groups


def substitution_section(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no substitution record; run make substitutions")
    try:
        record = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: not a substitution record ({error!r})") from None
    try:
        corner = record["corner"]
        variants = record["variants"]
        drawn = variants["drawn"]["modes"]["lg"]
        linear = variants["linear_switch"]["modes"]["lg"]
        halved = variants["q2_halved"]["modes"]["lg"]
        lines = [
            "Substitutions",
            "-------------",
            "",
            f"Two changes to the extracted core at {corner} show what sets the low-gain "
            "compression. scripts/substitutions.py (``make substitutions``) runs the sweep above "
            f"on copies of the extracted core of a model testbench run at {corner} (netlist "
            f"{record['netlist']}, commit {record['commit']}), with the mirror fingers joined: "
            "as drawn, with Msw's fingers replaced by a linear "
            f"{record['linear_switch_ohms']:g} ohm resistor, and with only "
            f"{record['stage2_fingers_halved']} of the {record['stage2_fingers']} mirror fingers "
            "that feed the stage-2 reference, which halves Q2's current.",
            "",
        ]
        header = ["change", "mode", "gain (dB)", "P1dB (dBm)", "Q2 swing (%)", "Q3 swing (%)",
                  "first to clip"]
        rows = []
        for variant in variants.values():
            for mode, result in variant["modes"].items():
                clip = result["clip"]
                rows.append([variant["about"], drive.MODES[mode],
                             f"{result['small_signal']:.2f}", f"{result['p1db']:.2f}",
                             percent(clip["q2"]), percent(clip["q3"]), DEVICES[clip["first"]]])
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: {error!r} is missing") from None
    lines += rst_table(header, rows)
    shift = drawn["p1db"] - linear["p1db"]
    lines += [
        "",
        f"With a linear switch the low-gain input P1dB reads {linear['p1db']:.2f} dBm, "
        f"{abs(shift):.2f} dB {'below' if shift > 0 else 'above'} the core as drawn"
        + (", so the figure as drawn rests on the on-resistance of Msw, which rises with the c3 "
           "swing and expands the low-gain gain." if shift > 0.5 else ".")
        + f" With Q2's current halved it reads {halved['p1db']:.2f} dBm at "
        f"{halved['small_signal']:.2f} dB of gain, against {drawn['p1db']:.2f} dBm at "
        f"{drawn['small_signal']:.2f} dB as drawn.",
    ]
    return lines


def write_page(records, entries, path, source, kind, missing=()):
    first = next(iter(records.values()))
    groups = sweep_groups(records)
    if len(groups) == 1:
        fine, timing = sweep_text(next(iter(groups)))
        fine_lines = f"Then come {fine}"
        timing_lines = f"The sweep runs at {timing}."
    else:
        parts = [(listing(corners), sweep_text(settings)) for settings, corners in groups.items()]
        fine_lines = " ".join(f"At {corners}, the sweep has {fine}" for corners, (fine, _) in parts)
        timing_lines = " ".join(f"At {corners} it runs at {timing}."
                                for corners, (_, timing) in parts)
    modes_lines = [
        ".. generated by scripts/drive_sweep.py, do not edit",
        "",
        "Drive sweep at 60 GHz",
        "=====================",
        "",
        f"The drive testbench (bench ``drive``, benches/drive.py with vetal/drive.py, which "
        f"scripts/drive_sweep.py runs through a configuration of its own that includes "
        f"{CONFIG.as_posix()}) drives vetal_lna with a {drive.FREQUENCY / 1e9:.0f} GHz tone "
        f"from a {drive.IMPEDANCE:g} ohm source into a {drive.IMPEDANCE:g} ohm load. The core "
        f"comes from the netlist that signoff hands the bench and the corner from its header. "
        f"The mode pin is driven through 1 kohm, from 0 for high gain and from vdd for low gain.",
        "",
        f"Each mode is one transient, which starts from the dc operating point. After "
        f"{drive.SETTLE * 1e9:.0f} ns without a tone the available power steps up inside the "
        f"same run. The two modes run side by side, each on one core. The lowest step "
        f"({drive.REFERENCE_POWER:g} dBm, or 20 dB below the compression point if that is "
        f"lower) gives the small-signal gain, and a step "
        f"{drive.CHECK_RISE:g} dB higher must agree with it within "
        f"{drive.LINEAR_TOLERANCE:g} dB. {fine_lines} The output "
        f"fundamental is taken by Fourier over the last 30 periods of each step, and the gain "
        f"is its power over the available input power. The input 1 dB compression point is "
        f"where the gain first falls {drive.COMPRESSION:g} dB below the small-signal gain, "
        f"interpolated between the two steps that bracket it.",
        "",
        f"The estimate comes from a search run before the sweep, with "
        f"{drive.SEARCH_POWERS[1] - drive.SEARCH_POWERS[0]:g} dB steps of "
        f"{drive.SEARCH_LENGTH * 1e9:g} ns from {drive.SEARCH_POWERS[0]:g} to "
        f"{drive.SEARCH_POWERS[-1]:g} dBm and a time step of "
        f"{drive.SEARCH_TIME_STEP * 1e12:g} ps. {timing_lines} When the "
        f"compression point falls outside the fine steps, the sweep is run once more around "
        f"an estimate from its own steps.",
        "",
        "The testbench prints these figures for each mode, with MODE lg or hg, and writes "
        f"the steps of both runs with their clip record to {RECORD} in its run folder.",
        "",
        *rst_table(["figure", "meaning"], [
            ["p1db_MODE_dbm", "input 1 dB compression point (dBm)"],
            ["gain_MODE_db", "small-signal gain at the lowest step (dB)"],
            ["q1_swing_MODE_pct", "Q1 swing at the compression point (%), likewise q2 and q3"],
            ["c3_low_MODE_v", "lowest voltage at c3 at the compression point (V)"],
            ["c3_high_MODE_v", "highest voltage at c3 at the compression point (V)"],
            ["drift_MODE_db", "largest gain change from the middle to the end of a step (dB)"],
        ]),
        "",
        ".. figure:: plots/drive.png",
        "",
        "   Gain against available input power. Dots joined by solid lines are the stepped "
        f"sweep, dashed lines the search run, which reads up to {search_offset(records):.1f} dB "
        "low with its coarser time step. Circles mark the input 1 dB "
        "compression points, the dotted line the limit.",
        "",
        "Compression",
        "-----------",
        "",
    ]
    if missing:
        modes_lines += [
            f"The run that made this page covered {listing(records)} only, so it has no figures "
            f"for {listing(missing)}.",
            "",
        ]
    header = ["corner", "mode", "small-signal gain (dB)", "input P1dB (dBm)",
              f"at least {P1DB_LIMIT:g} dBm"]
    rows = []
    for corner, record in records.items():
        for mode in drive.MODES:
            result = record["modes"][mode]
            verdict = ""
            if mode == "lg":
                verdict = "met" if result["p1db"] >= P1DB_LIMIT else "not met"
            rows.append([corner, drive.MODES[mode], f"{result['small_signal']:.2f}",
                         f"{result['p1db']:.2f}", verdict])
    lines = modes_lines + rst_table(header, rows)
    drift = max(record["modes"][mode]["drift"] for record in records.values()
                for mode in drive.MODES)
    seconds = [record["seconds"] for record in records.values()]
    spent = (f"One corner takes {min(seconds) / 60:.1f} to {max(seconds) / 60:.1f} minutes"
             if len(seconds) > 1 else f"The corner took {seconds[0] / 60:.1f} minutes")
    lines += [
        "",
        "The limit is the specification's low-gain compression requirement, input-referred, "
        "and high gain has no such row. From the middle to the end of a step, the gain moves "
        f"by at most {drift:.3f} dB. {spent} of processor time, both modes together; processor "
        f"time grows when other runs share the machine.",
        "",
        "Clip record",
        "-----------",
        "",
        "At each step the bench records the collector current of Q1, Q2 and Q3 and the voltage "
        "at c3 over the same 30 periods. The swing of a transistor is the fall of its collector "
        "current below its average, as a share of that average, so 100% means that it cuts off. "
        "The table gives each figure at the compression point, interpolated between steps.",
        "",
    ]
    header = ["corner", "mode", "P1dB (dBm)", "Q1 swing (%)", "Q2 swing (%)", "Q3 swing (%)",
              "c3 low (V)", "c3 high (V)", "first to clip"]
    rows = []
    for corner, record in records.items():
        for mode in drive.MODES:
            result = record["modes"][mode]
            clip = result["clip"]
            rows.append([corner, drive.MODES[mode], f"{result['p1db']:.2f}",
                         percent(clip["q1"]), percent(clip["q2"]), percent(clip["q3"]),
                         f"{clip['c3_low']:.2f}", f"{clip['c3_high']:.2f}",
                         DEVICES[clip["first"]]])
    lines += rst_table(header, rows)
    lines += ["", first_to_clip(records), ""]
    lines += substitution_section(SUBSTITUTIONS)
    lines += ["", "Agreement with one run per power",
              "--------------------------------",
              ""]
    lines += check_section(entries, first["netlist"])
    lines += ["", f"The figures come from {netlist_phrase(kind)}. {source}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


def report(records):
    for corner, record in records.items():
        for mode in drive.MODES:
            result = record["modes"][mode]
            print(f"{corner} {drive.MODES[mode]}: small-signal gain {result['small_signal']:.2f} "
                  f"dB, input P1dB {result['p1db']:.2f} dBm, "
                  f"{DEVICES[result['clip']['first']]} clips first")
        print(f"{corner}: {record['seconds']:.0f} s of processor time")


def publish(records, folders, missing, out, source):
    """drive.png and drive.rst from these records, with the agreement record beside them."""
    kind = run_kind(folders)
    entries = read_check(out / CHECK_RECORD)
    plot(records, out / "plots" / "drive.png", kind)
    write_page(records, entries, out / "drive.rst", source, kind, missing)


def sweep(arguments):
    if arguments.records:
        records, folders, missing = read_records(arguments.records)
        where = project_path(arguments.records)
        source = (f"``make drive-page`` (scripts/drive_sweep.py --records {where}) generated "
                  f"this page from the drive records that the runs left in {where}.")
    else:
        records, config = run_corners(arguments.build, CORNERS, arguments.jobs)
        folders = {corner: run_folder(arguments.build, corner) for corner in records}
        missing = []
        source = (f"``make drive`` made them with ``signoff sim {config} drive --corner C`` at "
                  f"each corner, and scripts/drive_sweep.py generated this page from the runs' "
                  f"records.")
    publish(records, folders, missing, arguments.out, source)
    report(records)


def check_source(config, corners, generated):
    return (f"``make drive-check`` made them with ``signoff sim {config} drive --corner C`` "
            f"at {listing(corners)}, the runs whose header and netlist the agreement check "
            f"used, and {generated} generated this page from their records.")


def check_page(arguments):
    """The page again from the records of an earlier make drive-check in --records, beside the
    agreement record that the same check wrote; nothing is run."""
    folder = arguments.records
    records = {corner: read_run(run_folder(folder, corner), corner) for corner in CHECK_CORNERS}
    entries = read_check(arguments.out / CHECK_RECORD)
    if not entries or sorted(entry["corner"] for entry in entries) != sorted(CHECK_CORNERS):
        raise MeasurementError(f"{arguments.out / CHECK_RECORD} holds no check of "
                               f"{listing(CHECK_CORNERS)}")
    for entry in entries:
        record = records[entry["corner"]]
        if (entry["netlist"] != record["netlist"]
                or entry["stepped"] != record["modes"][entry["mode"]]["p1db"]):
            raise MeasurementError(f"{entry['corner']}: {CHECK_RECORD} was not made from the "
                                   f"records in {folder}")
    folders = {corner: run_folder(folder, corner) for corner in records}
    missing = [corner for corner in CORNERS if corner not in records]
    config = project_path(folder / DRIVE_CONFIG)
    source = check_source(config, records, f"scripts/drive_sweep.py --check --records "
                                           f"{project_path(folder)}")
    publish(records, folders, missing, arguments.out, source)
    report(records)


def check(arguments):
    if arguments.records:
        check_page(arguments)
        return
    records, config = run_corners(arguments.build, CHECK_CORNERS, arguments.jobs)
    runs = check_runs(arguments.build, records, arguments.jobs)
    entries = [agreement(corner, record, runs[corner]) for corner, record in records.items()]
    path = arguments.out / CHECK_RECORD
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(entries, indent=1) + "\n")
    # the page and its plot from the same runs, so that no figure on it stands without its run
    folders = {corner: run_folder(arguments.build, corner) for corner in records}
    missing = [corner for corner in CORNERS if corner not in records]
    publish(records, folders, missing, arguments.out,
            check_source(config, records, "scripts/drive_sweep.py --check"))
    report(records)
    failed = False
    for entry in entries:
        verdict = "agree" if agrees(entry) else "DISAGREE"
        failed |= verdict != "agree"
        print(f"{entry['corner']} {drive.MODES[entry['mode']]}: stepped {entry['stepped']:.2f} "
              f"dBm, one run per power {entry['single']:.2f} dBm, difference "
              f"{entry['difference']:+.2f} dB, {verdict} within {AGREEMENT:g} dB; long steps "
              f"{entry['long']:.2f} dBm ({entry['seconds']:.0f} s of check runs)")
    if failed:
        sys.exit(f"the stepped sweep and one run per power differ by more than {AGREEMENT:g} dB")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    # the bench runs its two modes side by side, so four lets two corners run at once
    parser.add_argument("--jobs", type=int, default=4,
                        help="ngspice processes at most at any time")
    parser.add_argument("--check", action="store_true",
                        help="compare the stepped sweep with one run per power")
    parser.add_argument("--records", type=Path,
                        help="read the drive records of an earlier run, such as "
                             "build/signoff/vetal/spec/drive, instead of running the bench; "
                             "with --check, the build folder of an earlier make drive-check, "
                             "whose page is written again from its records and doc/"
                             + CHECK_RECORD)
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    arguments.build = arguments.build.resolve()
    arguments.out = arguments.out.resolve()
    if arguments.records:
        arguments.records = arguments.records.resolve()
    try:
        if arguments.check:
            check(arguments)
        else:
            sweep(arguments)
    except MeasurementError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
