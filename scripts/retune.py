import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
for folder in (ROOT, SCRIPTS, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import noise_post  # noqa: E402
import sparam_post  # noqa: E402
from crossings import (CROSSINGS, CrossingError, crossing_config, load_config,  # noqa: E402
                       parse_output, run_signoff, validate)
from ft_sweep import rst_table  # noqa: E402
from vetal import MeasurementError, git_commit, noise  # noqa: E402

CONFIG = Path("signoff") / "vetal.toml"
CELL = ROOT / "cells" / "vetal_lna.spice"
BENCHES = {"sparam": ROOT / "benches" / "sparam.sp", "noise": ROOT / "benches" / "noise.sp"}
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
CROSSING_NAMES = [item["name"] for item in CROSSINGS]
EVERY_POINT = CORNERS + CROSSING_NAMES

# every crossing is searched, because which crossings bind follows the stage-1 bias and a subset
# taken from one core can miss on the next. On two processes an evaluation took 29 to 30 s at the
# corners and all nine crossings, and 20 to 24 s with only the five that came nearest their limits
# in the last make crossings (ff_rcwcs, ff_rcwcs_hot, ss_rcbcs_cold, ss_rcbcs_hot, ff_cold_1v14),
# on the extracted core of commit 7e12dd0.
SEARCH_CROSSINGS = CROSSING_NAMES

# ngspice runs at a time, of which one model testbench takes two
PROCESSES = 2
MODEL_PROCESSES = 2
DECK_SECONDS = 600
SIGNOFF_SECONDS = 35 * 60

# the coils that make lowgain-whatif found with the shunts on a copy of the extracted core of
# eb62595 edited to the split-step structure (doc/lowgain_whatif.json, committed at 88e62aa)
START_COMMIT = "88e62aa"
START = {"lb": 47.6, "le": 55.21, "lc1": 137.5, "lc2": 104.2, "lc3": 176.3, "lout": 1111.0}
COILS = list(START)

# nelder-mead on the natural log of each coil over its start value
INITIAL_STEP = 0.2
TOLERANCE = 1e-3
# a fresh simplex about the best point, while evaluations remain
RESTART_STEP = 0.08

# a candidate's input P1dB in each mode is the transistor sweep's figure at the start point, less
# the largest rise of the 60 GHz drive at these nodes over its value at the start point, because
# the chain clips ahead of the output. c1 is among them because a low-gain shunt on the c1 tank
# moves the stage that clips first.
DRIVE_NODES = {"c1": "xlna.c1", "b2": "xlna.xcore.b2", "c2": "xlna.c2", "c3": "xlna.c3"}
MODES = ("hg", "lg")

# figure, points, target min, target max, scale (penalty dB per unit of the figure); each target
# counts at its worst point, so that a summed in-band s11 over many points cannot outvote the one
# noise figure at ss_hot, which two earlier runs pushed to the 6 dB row
TARGETS = [
    ("gain_hg_db", ["ss_hot"], 15.5, None, 3.0),
    ("gain_hg_db", CROSSING_NAMES, 14.5, None, 3.0),
    ("nf_hg_db", ["ss_hot"], None, 5.5, 3.0),
    ("nf_hg_db", CROSSING_NAMES, None, 6.0, 3.0),
    ("s11_hg_db", CORNERS, None, -10.0, 1.5),
    ("s11_hg_db", CROSSING_NAMES, None, -8.0, 1.5),
    ("s11_lg_db", CORNERS, None, -10.0, 1.5),
    ("s11_lg_db", CROSSING_NAMES, None, -8.0, 1.5),
    ("s11_mode_change", EVERY_POINT, None, 0.15, 20.0),
    ("gain_step_db", CORNERS, 7.0, 9.0, 1.0),
    ("gain_step_db", CROSSING_NAMES, 6.0, 10.0, 1.0),
    ("mu_hg", EVERY_POINT, 1.2, None, 10.0),
    ("mu_lg", EVERY_POINT, 1.2, None, 10.0),
    ("s11_max_below_hg", EVERY_POINT, None, 0.98, 5.0),
    ("s11_max_below_lg", EVERY_POINT, None, 0.98, 5.0),
    ("transistor_p1db_lg_dbm", CORNERS, -19.0, None, 3.0),
    ("p1db_lg_over_hg_db", CORNERS, 4.0, None, 3.0),
]
# rows whose figure only the final signoff runs print; the search has the transistor P1dB as its
# estimate at the corners alone
ROW_BENCHES = [*BENCHES, "model"]
FINAL_ONLY = {"ring_decay_hg", "ring_decay_lg", "p1db_lg_dbm", "gain_error_hg_db",
              "gain_error_lg_db", "p1db_error_lg_db", "p1db_error_hg_db",
              "transistor_p1db_lg_dbm", "transistor_p1db_hg_dbm", "band_error_hg_db",
              "band_error_lg_db"}
LOCKED_WEIGHT = 10.0
MARGIN_DB = 0.5
MARGIN_WEIGHT = 0.1
SCALES = {figure: scale for figure, _, _, _, scale in TARGETS}

COIL_LINE = re.compile(r"^(?P<head>x(?P<name>lb|le|lc1|lc2|lc3|lout)\s+\S+\s+\S+\s+vetal_coil\s+l=)"
                       r"(?P<value>[0-9.eE+-]+)p(?P<tail>.*)$")
RUN_NOTE = re.compile(r"^\* coil values .*(?:\n\* .*)*?(?=\nxcore)", re.MULTILINE)


class RetuneError(RuntimeError):
    pass


class SearchDone(Exception):
    pass


Miss = namedtuple("Miss", "kind figure miss side target")


# cell file

def read_coils(text):
    values = {}
    for line in text.splitlines():
        match = COIL_LINE.match(line)
        if match:
            if match["name"] in values:
                raise RetuneError(f"coil {match['name']} appears twice in the cell")
            values[match["name"]] = float(match["value"])
    missing = [name for name in COILS if name not in values]
    if missing:
        raise RetuneError(f"the cell has no value for {', '.join(missing)}")
    return values


def write_coils(text, values, note):
    """The cell text with each coil set to values (pH) and the note above xcore."""
    read_coils(text)
    lines = []
    for line in text.splitlines():
        match = COIL_LINE.match(line)
        if match:
            line = f"{match['head']}{values[match['name']]:.4g}p{match['tail']}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    comment = "\n".join("* " + line for line in note)
    text, count = RUN_NOTE.subn(comment, text)
    if count != 1:
        raise RetuneError("the cell has no comment on its coil values above xcore")
    return text


# objective

def locked_limits(rows):
    """Min and max of the locked rows on each figure that the search computes, by figure."""
    limits = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench not in ROW_BENCHES or row.get("stretch") or "samples" in row:
            continue
        limits.setdefault(figure, []).append((row.get("corners"), row.get("min"),
                                              row.get("max")))
    return limits


def misses(figures, point, limits):
    """Signed misses in penalty dB of every target and locked row at one point."""
    found = []
    for index, (figure, points, low, high, scale) in enumerate(TARGETS):
        if point in points:
            found += bound_misses(figures, figure, low, high, scale, "target", index)
    for figure, entries in limits.items():
        if figure in FINAL_ONLY and figure not in figures:
            continue
        for corners, low, high in entries:
            if corners is None or point in corners:
                found += bound_misses(figures, figure, low, high, SCALES.get(figure, 1.0),
                                      "row", None)
    return found


def bound_misses(figures, figure, low, high, scale, kind, target):
    value = figures.get(figure)
    if value is None or not math.isfinite(value):
        raise RetuneError(f"no figure {figure}")
    found = []
    if low is not None:
        found.append(Miss(kind, figure, scale * (low - value), "low", target))
    if high is not None:
        found.append(Miss(kind, figure, scale * (value - high), "high", target))
    return found


def penalty(results, limits):
    total, worst = 0.0, {}
    for point, figures in results.items():
        for item in misses(figures, point, limits):
            if item.kind == "row":
                total += LOCKED_WEIGHT * max(0.0, item.miss)
            else:
                key = item.target, item.side
                worst[key] = max(worst.get(key, item.miss), item.miss)
    for miss in worst.values():
        total += max(0.0, miss) + MARGIN_WEIGHT * max(0.0, miss + MARGIN_DB)
    return total


# signoff runs

def signoff_sim(config, bench, point, out):
    command = ["signoff", "sim", str(config), bench, "--corner", point, "--samples", "0",
               "-j", "1", "--out", str(out)]
    output, errors, code = run_signoff(command, SIGNOFF_SECONDS)
    if code is None:
        code = f"a time-out after {SIGNOFF_SECONDS} s"
    log = ROOT / out / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + output + errors)

    # signoff sim exits with 1 when a row is missed
    if code not in (0, 1):
        raise RetuneError(f"{' '.join(command)} failed ({code}), see {log.relative_to(ROOT)}")
    try:
        figures, netlist, folder = parse_output(output, bench, point)
    except CrossingError as error:
        raise RetuneError(f"{error}, see {log.relative_to(ROOT)}") from None
    if netlist == "schematic":
        raise RetuneError(f"{bench} at {point} ran on the schematic, not the extracted core")
    return {name: value for name, (_, value) in figures.items()}, ROOT / folder, command


def point_config(build, point):
    if point in CORNERS:
        return CONFIG
    crossing = next((item for item in CROSSINGS if item["name"] == point), None)
    if crossing is None:
        raise RetuneError(f"{point} is neither a corner nor a crossing of scripts/crossings.py")
    path = build / f"{point}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = crossing_config(crossing).replace("scripts/crossings.py for make crossings",
                                             "scripts/retune.py for make retune")
    path.write_text(text)
    return validate(path)


def point_settings(point, corners):
    for item in corners + CROSSINGS:
        if item["name"] == point:
            return item["vdd"], item["temp"]
    raise RetuneError(f"{point} is neither a corner nor a crossing of scripts/crossings.py")


def split_run(folder, vdd, temp):
    """Header and extracted core from a sparam run folder of signoff."""
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    init = folder.parent.parent.parent / "spice" / ".spiceinit"
    for path in (deck, cells, init):
        if not path.is_file():
            raise RetuneError(f"{path}: not written by signoff")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("* run at "):
        raise RetuneError(f"{deck}: the first line names no corner")
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise RetuneError(f"{deck}: no '.include cells.spice' line") from None
    header = lines[:end]
    for needed in (f".temp {temp:g}", f".param vdd={vdd:g}", ".param iref="):
        if not any(line.startswith(needed) for line in header):
            raise RetuneError(f"{deck}: the header has no '{needed}' line")
    if "extracted by magic" not in cells.read_text().lower()[:400]:
        raise RetuneError(f"{cells}: not the extracted core")
    return "\n".join(header) + "\n", cells.read_text(), init.parent


def prepare(build, points, corners, processes):
    """One signoff sparam run a point, for its header, its extracted core and its .spiceinit."""
    def one(point):
        config = point_config(build / "configs", point)
        out = (build / "base" / point).relative_to(ROOT)
        figures, folder, command = signoff_sim(config, "sparam", point, out)
        header, cells, init = split_run(folder, *point_settings(point, corners))
        base = build / "base" / point
        (base / "header.spice").write_text(header)
        (base / "cells.spice").write_text(cells)
        return point, {"header": base / "header.spice", "cells": base / "cells.spice",
                       "init": init, "config": str(config), "command": " ".join(command),
                       "figures": figures}

    with ThreadPoolExecutor(max_workers=processes) as pool:
        return dict(pool.map(one, points))


def model_p1db(figures, point):
    """The transistor sweep's input P1dB in both modes from a model testbench run."""
    found = {}
    for mode in MODES:
        value = figures.get(f"transistor_p1db_{mode}_dbm")
        if value is None or not math.isfinite(value):
            raise RetuneError(f"the model testbench at {point} printed no "
                              f"transistor_p1db_{mode}_dbm")
        found[f"p1db_{mode}_dbm"] = value
    return found


def measure_start(build, processes):
    """The model testbench's transistor P1dB in both modes at each corner, with the start values
    written into the cell for the runs and the cell put back afterwards."""
    held = CELL.read_text()
    note = ["coil values of the start point of scripts/retune.py, for its P1dB reference"]

    def one(corner):
        out = (build / "start" / corner).relative_to(ROOT)
        begun = time.monotonic()
        figures, _, command = signoff_sim(CONFIG, "model", corner, out)
        return corner, {**model_p1db(figures, corner), "command": " ".join(command),
                        "seconds": round(time.monotonic() - begun, 1)}

    CELL.write_text(write_coils(held, START, note))
    try:
        with ThreadPoolExecutor(max_workers=max(1, processes // MODEL_PROCESSES)) as pool:
            return dict(pool.map(one, CORNERS))
    finally:
        CELL.write_text(held)


# search decks

def bench_deck(bench, header, cells, cell, search=True):
    """The project's bench on signoff's header and extracted core, with a candidate cell."""
    lines = BENCHES[bench].read_text().splitlines()
    title, body = lines[0], lines[1:]
    include = ".include cells/vetal_lna.spice"
    if include not in body:
        raise RetuneError(f"{BENCHES[bench]} no longer includes cells/vetal_lna.spice")
    out = [title, f".include {header}", f".include {cells}", f".include {cell}"]
    for line in body:
        if line == include:
            continue
        # the kick transient is left to the final signoff runs
        if bench == "sparam" and search:
            if line.startswith("tran ") or line.startswith("wrdata kick"):
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def drive_name(mode, node):
    return f"drive_{mode}_{node}_db"


def drive_deck(header, cells, cell):
    """60 GHz from a 50 ohm source of 1 V into a 50 ohm load, in each mode."""
    saves = " ".join(f"vdb({node})" for node in DRIVE_NODES.values())
    return "\n".join([
        "vetal drive of the stages at 60 GHz, both modes",
        f".include {header}", f".include {cells}", f".include {cell}",
        ".param gmode=0",
        "xlna rfin rfout vdd 0 iref mode vetal_lna",
        "vdd vdd 0 dc {vdd}", "iref iref 0 dc {iref}",
        "emode modein 0 vdd 0 {gmode}", "rmode modein mode 1k",
        "vsource source 0 dc 0 ac 1", "rsource source rfin 50", "rload rfout 0 50",
        ".control", "set num_threads=1", "set wr_singlescale",
        "ac lin 1 60e9 60e9", f"wrdata drive_hg.txt {saves}",
        "alterparam gmode=1", "reset",
        "ac lin 1 60e9 60e9", f"wrdata drive_lg.txt {saves}",
        ".endc", ".end", ""])


def read_drive(path, mode):
    try:
        values = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RetuneError(f"{path}: no drive figures ({error})") from None
    if values.shape != (1, len(DRIVE_NODES) + 1) or not np.all(np.isfinite(values)):
        raise RetuneError(f"{path}: not one row of {len(DRIVE_NODES)} drive figures")
    return {drive_name(mode, node): float(value)
            for node, value in zip(DRIVE_NODES, values[0, 1:])}


def with_estimate(figures, reference):
    """The figures of each point with the input P1dB estimate of each mode where the start point
    was measured, and the low-gain P1dB over the high-gain one."""
    found = {}
    for point, values in figures.items():
        values = dict(values)
        if point in reference:
            start = reference[point]
            for mode in MODES:
                names = [drive_name(mode, node) for node in DRIVE_NODES]
                missing = [name for name in names if name not in values or name not in start]
                if missing or f"p1db_{mode}_dbm" not in start:
                    raise RetuneError(f"no drive or start P1dB figures in {mode} at {point}")
                rise = max(values[name] - start[name] for name in names)
                values[f"transistor_p1db_{mode}_dbm"] = start[f"p1db_{mode}_dbm"] - rise
        found[point] = with_headroom(values)
    return found


def with_headroom(figures):
    """The figures with the low-gain input P1dB over the high-gain one, where both exist."""
    if "transistor_p1db_lg_dbm" in figures and "transistor_p1db_hg_dbm" in figures:
        figures = dict(figures, p1db_lg_over_hg_db=figures["transistor_p1db_lg_dbm"]
                       - figures["transistor_p1db_hg_dbm"])
    return figures


def run_deck(folder, name, text, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(init))
    with open(folder / f"{name}.log", "w") as log:
        try:
            code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment,
                                  timeout=DECK_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise RetuneError(f"ngspice timed out after {DECK_SECONDS} s on {folder / name}.sp")
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RetuneError(f"ngspice failed on {folder / name}.sp, see {folder / name}.log")
    if sparam_post.TRANSIENT_OP in text:
        raise RetuneError(f"ngspice fell back to a transient operating point on "
                          f"{folder / name}.sp, see {folder / name}.log")


def search_figures(folder):
    figures = {}
    for mode in MODES:
        figures.update(read_drive(folder / f"drive_{mode}.txt", mode))
        gain, s11, mu, _ = sparam_post.mode_figures(folder / f"{mode}.s2p")
        figures.update({f"gain_{mode}_db": gain, f"s11_{mode}_db": s11, f"mu_{mode}": mu,
                        f"s11_max_below_{mode}":
                            sparam_post.below_band_s11(folder / f"below_{mode}.s2p")})
    figures["gain_step_db"] = figures["gain_hg_db"] - figures["gain_lg_db"]
    figures["s11_mode_change"] = sparam_post.mode_change(folder)
    spectrum = noise.read_inoise(folder / "noise.txt")
    figures["nf_hg_db"] = noise.noise_figure_db(spectrum, noise_post.TEST_FREQUENCY)
    return figures


def write_candidate(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    text = write_coils(CELL.read_text(), values, ["coil values of a retune candidate"])
    # the cells that vetal_lna includes, the coil and the ground return among them
    for name in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        shutil.copy(CELL.parent / name, folder / name)
    (folder / CELL.name).write_text(text)
    return folder / CELL.name


def evaluate(folder, values, bases, processes):
    cell = write_candidate(folder, values)
    jobs = [(point, bench) for point in bases for bench in [*BENCHES, "drive"]]

    def one(job):
        point, bench = job
        base = bases[point]
        if bench == "drive":
            deck = drive_deck(base["header"], base["cells"], cell)
        else:
            deck = bench_deck(bench, base["header"], base["cells"], cell)
        run_deck(folder / point, bench, deck, base["init"])

    with ThreadPoolExecutor(max_workers=processes) as pool:
        list(pool.map(one, jobs))
    try:
        return {point: search_figures(folder / point) for point in bases}
    except (MeasurementError, OSError) as error:
        raise RetuneError(f"{folder}: {error}") from None


# record

def rounded(figures):
    return {name: float(f"{value:.5g}") for name, value in figures.items()}


def points_text(points):
    if points == CORNERS:
        return "the four corners"
    if points == CROSSING_NAMES:
        return "every crossing"
    if points == EVERY_POINT:
        return "every point"
    return ", ".join(points)


def crossings_text(crossings):
    if crossings == CROSSING_NAMES:
        return "all nine crossings of ``make crossings``"
    return "the crossings " + ", ".join(crossings)


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def figure_rows(points, entries, names):
    rows = []
    for point in points:
        for label, figures in entries(point):
            rows.append([point, *([label] if label else []),
                         *(f"{figures.get(name, math.nan):.4g}" for name in names)])
    return rows


def write_page(path, record):
    search_crossings = [point for point in record["search_points"] if point not in CORNERS]
    lines = [
        ".. generated by scripts/retune.py (make retune), do not edit",
        "",
        "Coil retune",
        "===========",
        "",
        "``make retune`` sets the six coils of vetal_lna on the extracted core and writes them "
        "into cells/vetal_lna.spice. The script runs the sparam bench once with ``signoff sim`` "
        "at each point of the search, and keeps the header and the extracted core that signoff "
        "wrote for that run. A Nelder-Mead search over the natural logarithm of each coil then "
        "runs the project's sparam and noise decks and a drive deck on those files, with a "
        "candidate copy of vetal_lna in the folder of each evaluation. The search decks leave "
        "out the kick transient and keep the sweep from 25 to 50 GHz in 50 MHz steps in each "
        "mode. The figures are read with the routines of the benches' own post scripts.",
        "",
        f"The search runs at the four sign-off corners and at "
        f"{crossings_text(search_crossings)}. The final runs of the sparam and noise benches "
        f"take in all nine crossings.",
        "",
        f"The search starts from the coils that the low-gain what-if search found on a copy of "
        f"an earlier extracted core (doc/lowgain_whatif.json, commit {record['start_commit']}), with a first step of {INITIAL_STEP:g} in the logarithm of "
        f"each coil. A search stops when its simplex spans less than {TOLERANCE:g} in every "
        f"logarithm and in the objective, and a new one then starts about the best point with "
        f"a step of {RESTART_STEP:g}, until a restart finds nothing better or "
        f"{record['max_evaluations']} evaluations are spent "
        f"(``make retune RETUNE_EVALUATIONS=N``). The objective adds, for each design target, "
        f"its largest miss over its points times the target's scale, ten times each miss of a "
        f"row of the specification at every point, and a tenth of each target's largest miss by "
        f"less than {MARGIN_DB:g} of margin. Each target counts once, at its worst point, so "
        f"that the in-band S11 of many points cannot outvote the noise figure at ss_hot.",
        "",
        "The input P1dB is too slow to search on. At the start of a run the model testbench's "
        "transistor sweep (``signoff sim signoff/vetal.toml model``) measures it in both modes "
        "at each corner with the start values in the cell, which is then put back. The drive "
        "deck feeds 60 GHz from a 50 ohm source in each mode and reads the voltage at Q1's "
        "collector, Q2's base and collector and Q3's collector. A candidate's P1dB in each mode "
        "is the start point's, less the largest rise of those four voltages over their values at "
        "the start point, because the chain clips ahead of the output stage. The final runs "
        "measure both with the model testbench at the four corners.",
        "",
    ]
    target_rows = [[figure, bound_text(low, high), points_text(points), f"{scale:g}"]
                   for figure, points, low, high, scale in TARGETS]
    lines += rst_table(["figure", "target", "points", "scale (dB a unit)"], target_rows) + [""]

    lines += ["Last run", "--------", ""]
    seconds = [entry["seconds"] for entry in record["history"]]
    lines += [
        f"The run began from the cells of commit {record['commit']} on the extracted core, and "
        f"took {record['evaluations']} evaluations in {record['search_seconds'] / 60:.1f} "
        f"minutes on {record['processes']} processes, {np.mean(seconds):.0f} s an evaluation. "
        f"The objective fell from {record['start']['penalty']:.3f} at the start point to "
        f"{record['best']['penalty']:.3f}. The cell's values before the run scored "
        f"{record['present']['penalty']:.3f}.",
        "",
        f"The model testbench read these input P1dB figures at the start point, in "
        f"{record['start_seconds'] / 60:.1f} minutes.",
        "",
    ]
    reference_rows = [[corner, f"{record['reference'][corner]['p1db_lg_dbm']:.4g}",
                       f"{record['reference'][corner]['p1db_hg_dbm']:.4g}"] for corner in CORNERS]
    lines += rst_table(["corner", "low gain (dBm)", "high gain (dBm)"], reference_rows) + [""]

    coil_rows = [[name, f"{record['start']['values'][name]:.4g}",
                  f"{record['present']['values'][name]:.4g}",
                  f"{record['best']['values'][name]:.4g}"] for name in COILS]
    lines += rst_table(["coil", "start (pH)", "before the run (pH)", "found (pH)"],
                       coil_rows) + [""]

    lines += [
        "The search decks read these figures with the values before the run and with the "
        "values found.",
        "",
    ]
    compared = ["gain_hg_db", "gain_step_db", "s11_hg_db", "s11_lg_db", "s11_mode_change",
                "nf_hg_db", "mu_hg", "mu_lg", "s11_max_below_lg", "transistor_p1db_lg_dbm",
                "p1db_lg_over_hg_db"]

    def searched(point):
        return [(label, entry["figures"][point])
                for label, entry in (("before", record["present"]), ("found", record["best"]))]

    lines += rst_table(["point", "values"] + compared,
                       figure_rows(record["search_points"], searched, compared)) + [""]

    lines += [
        "The figures below come from ``signoff sim`` with the values found, on the extracted "
        "core: the sparam and noise benches at every point, the model testbench at the corners.",
        "",
    ]

    def final(point):
        return [("", record["final"][point])]

    points = [point for point in record["final_points"] if point in record["final"]]
    names = ["gain_hg_db", "gain_step_db", "s11_hg_db", "s11_lg_db", "s11_mode_change",
             "nf_hg_db", "mu_hg", "mu_lg", "s11_max_below_hg", "s11_max_below_lg"]
    lines += rst_table(["point"] + names, figure_rows(points, final, names)) + [""]
    names = ["ring_decay_hg", "ring_decay_lg", "ic_q1_ma", "ic_q2_ma", "ic_q3_ma",
             "transistor_p1db_lg_dbm", "transistor_p1db_hg_dbm", "p1db_lg_over_hg_db",
             "p1db_lg_dbm"]
    lines += rst_table(["point"] + names, figure_rows(points, final, names)) + [""]

    lines += [
        "The search's P1dB estimate with the values found, against the model testbench's "
        "transistor sweep with those values:",
        "",
    ]
    estimate_rows = []
    for corner in CORNERS:
        pair = record["best"]["figures"][corner], record["final"][corner]
        estimate_rows.append([corner] + [
            f"{figures.get(f'transistor_p1db_{mode}_dbm', math.nan):.4g}"
            for mode in ("lg", "hg") for figures in pair])
    lines += rst_table(["corner", "low gain, estimate (dBm)", "low gain, sweep (dBm)",
                        "high gain, estimate (dBm)", "high gain, sweep (dBm)"],
                       estimate_rows) + [""]

    if record["missed"]:
        lines += ["These rows and design targets are missed with the values found:", ""]
        lines += [f"- {item}" for item in record["missed"]] + [""]
    else:
        lines += ["Every row and design target is met with the values found.", ""]
    lines += [f"The record of the run, with every evaluation, is {record['record']}. Command: "
              f"``{record['command']}``. ``make retune-page`` writes this page again from the "
              f"record.", ""]

    # the cell can be put back after a run whose values miss a target that it met before
    held = read_coils(CELL.read_text())
    if all(f"{held[name]:.4g}" == f"{record['best']['values'][name]:.4g}" for name in COILS):
        lines += ["cells/vetal_lna.spice holds the values found.", ""]
    else:
        lines += ["cells/vetal_lna.spice does not hold the values found.", ""]
    path.write_text("\n".join(lines))


def final_misses(final, limits):
    missed = []
    for point, figures in final.items():
        for item in misses(figures, point, limits):
            if item.miss > 0:
                missed.append(f"{item.kind} {item.figure} at {point}: "
                              f"{figures[item.figure]:.4g}")
    return list(dict.fromkeys(missed))


RECORD_KEYS = ["commit", "start_commit", "search_points", "final_points", "processes",
               "max_evaluations", "evaluations", "search_seconds", "start_seconds", "reference",
               "present", "start", "best", "final", "missed", "record", "command", "history"]


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RetuneError(f"{path}: no readable record ({error})") from None
    missing = [key for key in RECORD_KEYS if key not in record] if isinstance(record, dict) \
        else RECORD_KEYS
    if missing:
        raise RetuneError(f"{path}: the record has no {', '.join(missing)}")
    return record


def final_checks(build, processes):
    """signoff sim of the model testbench at the corners, then of the sparam and noise benches at
    every corner and crossing, with the values in the cell."""
    configs = {point: point_config(build / "configs", point) for point in EVERY_POINT}

    def check(job):
        point, bench = job
        out = (build / "final" / point / bench).relative_to(ROOT)
        figures, _, command = signoff_sim(configs[point], bench, point, out)
        return point, figures, " ".join(command)

    final, commands = {}, []
    rounds = [([(corner, "model") for corner in CORNERS], max(1, processes // MODEL_PROCESSES)),
              ([(point, bench) for point in EVERY_POINT for bench in BENCHES], processes)]
    for jobs, workers in rounds:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            for point, figures, command in pool.map(check, jobs):
                final.setdefault(point, {}).update(figures)
                commands.append(command)
    return {point: with_headroom(final[point]) for point in EVERY_POINT}, commands


def search(score, evaluations, report):
    """Entries of every evaluation of a Nelder-Mead search from the start values, with restarts,
    in at most the given number of evaluations."""
    history = []

    def objective(x):
        if len(history) >= evaluations:
            raise SearchDone
        values = {name: START[name] * math.exp(step) for name, step in zip(COILS, x)}
        entry = score(values, f"{len(history):04d}")
        history.append(entry)
        return entry["penalty"]

    origin, step = np.zeros(len(COILS)), INITIAL_STEP
    while True:
        simplex = np.vstack([origin, origin + step * np.eye(len(COILS))])
        try:
            minimize(objective, origin, method="Nelder-Mead",
                     options={"maxfev": evaluations, "initial_simplex": simplex,
                              "xatol": TOLERANCE, "fatol": TOLERANCE})
        except SearchDone:
            break
        if len(history) >= evaluations:
            break
        best = min(history, key=lambda entry: entry["penalty"])
        found = np.array([math.log(best["values"][name] / START[name]) for name in COILS])
        if step == RESTART_STEP and np.allclose(found, origin, atol=TOLERANCE):
            break
        origin, step = found, RESTART_STEP
        report(f"restart about {best['label']} with a step of {step:g}")
    return history


def search_crossings(text):
    names = CROSSING_NAMES if text == "all" else [name for name in text.split(",") if name]
    unknown = [name for name in names if name not in CROSSING_NAMES]
    if unknown or len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of distinct crossings of "
                                         f"scripts/crossings.py")
    return names


def coil_key(values):
    return tuple(f"{values[name]:.6g}" for name in COILS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path)
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--page", type=Path, required=True)
    parser.add_argument("--evaluations", type=int)
    parser.add_argument("--processes", type=int, default=PROCESSES,
                        help="ngspice runs at a time, at least two for the model testbench")
    parser.add_argument("--crossings", type=search_crossings, default=SEARCH_CROSSINGS,
                        help="crossings that the search checks, with commas between them, or "
                             "all; the final runs check all nine")
    parser.add_argument("--page-only", action="store_true",
                        help="write the page from the record, and run nothing")
    arguments = parser.parse_args()
    if arguments.page_only:
        try:
            write_page(arguments.page, read_record(arguments.record))
        except RetuneError as error:
            sys.exit(f"retune: {error}")
        except KeyError as error:
            sys.exit(f"retune: {arguments.record}: no {error} in the record")
        return
    if arguments.build is None or arguments.evaluations is None:
        parser.error("--build and --evaluations are needed for a run")
    if arguments.evaluations < 1:
        parser.error("--evaluations must be at least 1")
    if arguments.processes < MODEL_PROCESSES:
        parser.error(f"--processes must be at least {MODEL_PROCESSES}, the ngspice runs of one "
                     f"model testbench")
    processes = arguments.processes
    build = arguments.build.resolve()
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    started = time.monotonic()
    log = open(build / "evaluations.log", "w")

    def report(text):
        print(text, flush=True)
        log.write(text + "\n")
        log.flush()

    try:
        config = load_config(CONFIG, root=ROOT)
        limits = locked_limits(config["rows"])
        present = read_coils(CELL.read_text())
        commit = git_commit()
        search_points = CORNERS + arguments.crossings
        bases = prepare(build, search_points, config["corners"], processes)
        report(f"bases ready in {time.monotonic() - started:.0f} s")

        begun = time.monotonic()
        measured = measure_start(build, processes)
        start_seconds = time.monotonic() - begun
        report(f"start point measured by the model testbench in {start_seconds:.0f} s: " +
               ", ".join(f"{corner} {item['p1db_lg_dbm']:.2f} and {item['p1db_hg_dbm']:.2f} dBm"
                         for corner, item in measured.items()))

        begun = time.monotonic()
        start_figures = evaluate(build / "eval" / "start", START, bases, processes)
        cache = {coil_key(START): (start_figures, time.monotonic() - begun)}
        reference = {corner: {**measured[corner],
                              **{name: value for name, value in start_figures[corner].items()
                                 if name.startswith("drive_")}}
                     for corner in CORNERS}

        def score(values, label):
            key = coil_key(values)
            if key not in cache:
                begun = time.monotonic()
                cache[key] = (evaluate(build / "eval" / label, values, bases, processes),
                              time.monotonic() - begun)
            raw, seconds = cache[key]
            figures = with_estimate(raw, reference)
            value = penalty(figures, limits)
            entry = {"label": label, "values": {name: round(values[name], 4) for name in COILS},
                     "penalty": round(value, 5), "seconds": round(seconds, 1),
                     "figures": {point: rounded(item) for point, item in figures.items()}}
            report(f"{label}: penalty {value:.4f} in {entry['seconds']:.0f} s, " + ", ".join(
                f"{name} {values[name]:.4g}" for name in COILS))
            return entry

        present_entry = score(present, "present")

        searched = time.monotonic()
        history = search(score, arguments.evaluations, report)
        search_seconds = time.monotonic() - searched
        best = min(history, key=lambda entry: entry["penalty"])
        report(f"best {best['label']}: penalty {best['penalty']:.4f}")

        note = [f"coil values written by scripts/retune.py (make retune) from the cells of "
                f"commit {commit},",
                f"evaluation {best['label']} of the run recorded in {arguments.record}"]
        CELL.write_text(write_coils(CELL.read_text(), best["values"], note))

        final, commands = final_checks(build, processes)
        missed = final_misses(final, limits)
    except (RetuneError, CrossingError, MeasurementError, OSError) as error:
        sys.exit(f"retune: {error}")

    record = {
        "generator": "scripts/retune.py (make retune)",
        "commit": commit,
        "start_commit": START_COMMIT,
        "netlist": "extracted core",
        "search_points": search_points,
        "final_points": EVERY_POINT,
        "processes": processes,
        "max_evaluations": arguments.evaluations,
        "evaluations": len(history),
        "search_seconds": round(search_seconds, 1),
        "start_seconds": round(start_seconds, 1),
        "reference": {corner: rounded({name: value for name, value in item.items()
                                       if isinstance(value, float)})
                      for corner, item in reference.items()},
        "start_commands": {corner: item["command"] for corner, item in measured.items()},
        "base_commands": {point: base["command"] for point, base in bases.items()},
        "final_commands": commands,
        "build": str(build.relative_to(ROOT)),
        "record": str(arguments.record),
        "command": " ".join([Path(sys.executable).name] + sys.argv),
        "present": present_entry,
        "start": history[0],
        "best": best,
        "final": {point: rounded(figures) for point, figures in final.items()},
        "missed": missed,
        "history": history,
    }
    arguments.record.write_text(json.dumps(record, indent=1) + "\n")
    write_page(arguments.page, record)
    report(f"{len(history)} evaluations, penalty {history[0]['penalty']:.4f} at the start, "
           f"{best['penalty']:.4f} found, {present_entry['penalty']:.4f} before the run")
    for item in missed:
        report(f"missed: {item}")

    # the values are written either way, and the record says what they miss
    if any(item.startswith("row ") for item in missed):
        sys.exit("retune: the values found miss rows of the specification")


if __name__ == "__main__":
    main()
