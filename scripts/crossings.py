import argparse
import hashlib
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
if str(SCRIPTS) not in sys.path:
    sys.path.insert(0, str(SCRIPTS))

from ft_sweep import rst_table  # noqa: E402

CONFIG = Path("signoff") / "vetal.toml"
CELLS = ROOT / "cells"
PROCESSES = 2

# bench reference, proportional to absolute temperature
REFERENCE_CURRENT = 1.0e-4
REFERENCE_TEMP = 27.0
KELVIN = 273.15

# signoff's default bench limit, plus room for the netlist and the post script
DEFAULT_MINUTES = 30
SPARE_SECONDS = 300

CROSSINGS = [
    {"name": "ss_cold_1v26", "about": "slow and cold at high supply",
     "process": "ss", "hbt": "wcs", "passives": "wcs", "vdd": 1.26, "temp": -40},
    {"name": "ff_hot_1v14", "about": "fast and hot at low supply",
     "process": "ff", "hbt": "bcs", "passives": "bcs", "vdd": 1.14, "temp": 105},
    {"name": "ff_cold_1v14", "about": "fast and cold at low supply",
     "process": "ff", "hbt": "bcs", "passives": "bcs", "vdd": 1.14, "temp": -40},
    {"name": "ff_rcwcs", "about": "fast transistors, slow passives",
     "process": "ff", "hbt": "bcs", "passives": "wcs", "vdd": 1.20, "temp": 27},
    {"name": "ss_rcbcs", "about": "slow transistors, fast passives",
     "process": "ss", "hbt": "wcs", "passives": "bcs", "vdd": 1.20, "temp": 27},
    {"name": "ff_rcwcs_cold", "about": "fast transistors, slow passives, cold at high supply",
     "process": "ff", "hbt": "bcs", "passives": "wcs", "vdd": 1.26, "temp": -40},
    {"name": "ss_rcbcs_cold", "about": "slow transistors, fast passives, cold at high supply",
     "process": "ss", "hbt": "wcs", "passives": "bcs", "vdd": 1.26, "temp": -40},
    {"name": "ff_rcwcs_hot", "about": "fast transistors, slow passives, hot at low supply",
     "process": "ff", "hbt": "bcs", "passives": "wcs", "vdd": 1.14, "temp": 105},
    {"name": "ss_rcbcs_hot", "about": "slow transistors, fast passives, hot at low supply",
     "process": "ss", "hbt": "wcs", "passives": "bcs", "vdd": 1.14, "temp": 105},
]

FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+): (?P<figures>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")
# "Schematic of CELL" before the layout exists, "Configured netlists" once it does
FOOTER = re.compile(r"^Not a sign-off\. (?P<netlist>.+?)(?: of (?P<cell>\S+))?; "
                    r"runs in (?P<folder>\S+)$")
NETLISTS = {"schematic": "the schematic",
            "configured netlists": "the extracted layout, with the wiring capacitance that "
                                   "signoff/vetal.toml asks for,",
            "extracted netlists": "the extracted layout"}


class CrossingError(RuntimeError):
    pass


# configuration

def load_config(path, root=ROOT, seen=None):
    """Benches and rows of a configuration and of every file that it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    full = path if path.is_absolute() else root / path
    if full in seen:
        raise CrossingError(f"{path} is included twice")
    seen.add(full)
    try:
        with open(full, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None

    benches, rows, corners = [], [], []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more = load_config(included, root, seen)
        benches += more["benches"]
        rows += more["rows"]
        corners += more["corners"]
    benches += data.get("bench", [])
    rows += data.get("spec", [])
    corners += data.get("corner", [])
    return {"benches": benches, "rows": rows, "corners": corners}


def reference_current(temp):
    return REFERENCE_CURRENT * (temp + KELVIN) / (REFERENCE_TEMP + KELVIN)


def check_corners(corners):
    """The locked corners must follow the same reference law, and no crossing may repeat one."""
    for corner in corners:
        iref = corner.get("params", {}).get("iref")
        expected = reference_current(corner["temp"])
        if iref is None or abs(iref - expected) > 1e-4 * expected:
            raise CrossingError(f"corner {corner['name']} has iref {iref}, not {expected:.6g} "
                                f"from 100 uA at 27 C proportional to absolute temperature")
    for crossing in CROSSINGS:
        for corner in corners:
            same = (corner["process"] == crossing["process"]
                    and math.isclose(corner["vdd"], crossing["vdd"])
                    and math.isclose(corner["temp"], crossing["temp"])
                    and corner.get("hbt") == crossing["hbt"]
                    and corner.get("res") == crossing["passives"]
                    and corner.get("cap") == crossing["passives"])
            if same:
                raise CrossingError(f"crossing {crossing['name']} is the sign-off corner "
                                    f"{corner['name']}")


def crossing_config(crossing):
    return "\n".join([
        "# written by scripts/crossings.py for make crossings",
        f'include = "{CONFIG.as_posix()}"',
        f'name = "crossings-{crossing["name"]}"',
        "",
        "[[corner]]",
        f'name = "{crossing["name"]}"',
        f'process = "{crossing["process"]}"',
        f"vdd = {crossing['vdd']:.2f}",
        f"temp = {crossing['temp']:g}",
        f'res = "{crossing["passives"]}"',
        f'cap = "{crossing["passives"]}"',
        f'hbt = "{crossing["hbt"]}"',
        f"params = {{iref = {reference_current(crossing['temp']):.6g}}}",
        "",
    ])


# verdicts

def applies(row, corner):
    """None where the row holds at this corner, else the reason it does not."""
    corners = row.get("corners")
    if corners is not None and corner not in corners:
        return "only at " + ", ".join(corners)
    if "samples" in row:
        return "mismatch samples"
    return None


def judge(value, minimum=None, maximum=None):
    if value is None or not math.isfinite(value):
        return "missed"
    if minimum is not None and value < minimum:
        return "missed"
    if maximum is not None and value > maximum:
        return "missed"
    return "met"


def limit_text(row):
    minimum, maximum = row.get("min"), row.get("max")
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}"
    if minimum is not None:
        return f"at least {minimum:g}"
    if maximum is not None:
        return f"at most {maximum:g}"
    raise CrossingError(f"row {row['name']} has neither min nor max")


# runs

def parse_output(text, bench, corner):
    """Figures, netlist and run folder from the output of signoff sim."""
    figures, footer = None, None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            if figures is not None:
                raise CrossingError(f"{bench} at {corner} printed two lines of figures")
            figures = {}
            for part in match["figures"].split(", "):
                figure = FIGURE.match(part)
                try:
                    value = float(figure["value"]) if figure else math.nan
                except ValueError:
                    value = math.nan
                # a failed deck or post script prints its error on this line instead
                if not math.isfinite(value):
                    raise CrossingError(f"{bench} at {corner}: {match['figures']}")
                figures[figure["name"]] = (figure["value"], value)
        footer = FOOTER.match(line) or footer
    if figures is None:
        raise CrossingError(f"{bench} at {corner}: signoff printed no figures")
    if footer is None:
        raise CrossingError(f"{bench} at {corner}: signoff did not say which netlist it ran")
    return figures, footer["netlist"].lower(), Path(footer["folder"]) / bench / corner


def session_members(session):
    members = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[3]) == session:
            members.append(int(stat.parent.name))
    return members


def stop_session(process):
    # signoff stops its own ngspice runs on SIGTERM, but puts each in a process group of its
    # own, so whatever is left of the session after that is killed one by one
    process.terminate()
    try:
        process.wait(timeout=30)
    except subprocess.TimeoutExpired:
        pass
    for member in session_members(process.pid):
        try:
            os.kill(member, signal.SIGKILL)
        except ProcessLookupError:
            pass


def run_signoff(command, timeout):
    """Output, errors and exit code of a signoff command, with None for the code after a
    time-out."""
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          start_new_session=True) as process:
        try:
            output, errors = process.communicate(timeout=timeout)
            return output, errors, process.returncode
        except subprocess.TimeoutExpired:
            stop_session(process)
            output, errors = process.communicate()
            return output, errors, None


def run_bench(job):
    config, corner, bench, logs, label, out = job
    minutes = bench.get("minutes", DEFAULT_MINUTES)
    command = ["signoff", "sim", str(config), bench["name"], "--corner", corner,
               "--samples", "0", "--out", str(out)]
    log = logs / f"{label}.{bench['name']}.log"
    start = time.monotonic()
    result = {"crossing": label, "bench": bench["name"], "log": log}
    limit = 60 * minutes + SPARE_SECONDS
    output, errors, code = run_signoff(command, limit)
    if code is None:
        errors += f"\ntimed out after {limit} s\n"
    log.write_text(" ".join(command) + "\n" + output + errors)
    result["seconds"] = time.monotonic() - start

    # signoff sim exits with 1 when a row is missed, and a failed run shows in its output
    if code not in (0, 1):
        reason = "timed out" if code is None else f"exit code {code}"
        result["error"] = (f"signoff sim {bench['name']} at {corner} failed "
                           f"({reason}), see {log.relative_to(ROOT)}")
        return result
    try:
        figures, netlist, folder = parse_output(output, bench["name"], corner)
        if not (ROOT / folder).is_dir():
            raise CrossingError(f"{bench['name']} at {corner}: no run folder {folder}")
    except CrossingError as error:
        result["error"] = f"{error}, see {log.relative_to(ROOT)}"
        return result
    result.update(figures=figures, netlist=netlist, folder=folder)
    return result


def cells_digest():
    digest = hashlib.sha256()
    for path in sorted(CELLS.glob("*.spice")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def cells_commit(path="cells"):
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", path], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", path], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"cannot read the commit of {path} ({error})") from None
    if not commit:
        raise CrossingError(f"{path} has no commit")
    return commit, bool(changes)


# results

def entries_for(crossing, results, benches, rows):
    """One entry for every printed figure and row, in bench order."""
    entries = []
    for bench in benches:
        result = results[(crossing["name"], bench)]
        figures = result.get("figures", {})
        bench_rows = [row for row in rows if row["figure"].split(".", 1)[0] == bench]
        names = list(figures) + [row["figure"].split(".", 1)[1] for row in bench_rows
                                 if row["figure"].split(".", 1)[1] not in figures]
        for name in dict.fromkeys(names):
            printed, value = figures.get(name, ("none printed", None))
            matching = [row for row in bench_rows if row["figure"] == f"{bench}.{name}"]
            if not matching:
                entries.append({"bench": bench, "figure": name, "printed": printed,
                                "unit": "", "row": "", "limit": "", "verdict": "no row"})
            for row in matching:
                reason = applies(row, crossing["name"])
                if reason:
                    verdict = f"not applicable ({reason})"
                else:
                    verdict = judge(value, row.get("min"), row.get("max"))
                    if row.get("stretch"):
                        verdict += " (stretch)"
                entries.append({"bench": bench, "figure": name, "printed": printed,
                                "unit": row.get("unit", ""), "row": row["name"],
                                "limit": limit_text(row), "verdict": verdict})
    return entries


def value_text(entry):
    if entry["printed"] == "none printed":
        return "none printed"
    return f"{entry['printed']} {entry['unit']}".strip()


def failed_lines(failed):
    if not failed:
        return []
    return (["These runs failed, and their figures are missing:", ""]
            + [f"- {result['error']}" for result in failed] + [""])


def run_folder(result):
    if "folder" in result:
        return str(result["folder"])
    return f"failed, see {result['log'].relative_to(ROOT)}"


def write_page(path, crossings, results, benches, rows, unmeasured, netlists, cells):
    commit, dirty = cells
    netlist = " and ".join(NETLISTS.get(name, name) for name in sorted(netlists)) or \
        "an unknown netlist"
    lines = [
        ".. generated by scripts/crossings.py (make crossings), do not edit",
        "",
        "Crossing corners",
        "================",
        "",
        "The four sign-off corners of VETAL pair the slow process with low supply and the fast "
        "process with high supply, and move resistors, capacitors and transistors together. The "
        "crossings below pair the ends of the specification's supply and temperature ranges "
        "with the other process, and set the passives against the transistors. Every bench of "
        "the configuration vetal runs once at each crossing, with no mismatch samples, and the "
        "bench reference current is 100 uA at 27 C and proportional to absolute temperature, as "
        "at the sign-off corners.",
        "",
    ]
    header = ["crossing", "what it combines", "process", "hbt", "res and cap", "vdd (V)",
              "temp (C)", "iref (uA)"]
    table = [[crossing["name"], crossing["about"], crossing["process"], crossing["hbt"],
              crossing["passives"], f"{crossing['vdd']:.2f}", f"{crossing['temp']:g}",
              f"{reference_current(crossing['temp']) * 1e6:.2f}"] for crossing in crossings]
    lines += rst_table(header, table) + [""]

    lines += [
        "Method",
        "------",
        "",
        "signoff accepts a corner that is not in the locked limits file when a configuration "
        "includes signoff/vetal.toml and adds its own corner. ``make crossings`` writes one such "
        "configuration for each crossing under build/crossings/, checks it with ``signoff "
        "validate`` and runs ``signoff sim build/crossings/NAME.toml BENCH --corner NAME "
        "--samples 0 --out build/crossings/runs/NAME/BENCH`` for every bench, two at a time. "
        "No locked file is changed.",
        "",
        f"Every figure on this page was made by ``make crossings`` on {netlist} of "
        f"vetal_core, with the cells of commit {commit}"
        + (" and uncommitted changes to cells/." if dirty else ".")
        + " Each crossing names the signoff run folder of each bench.",
        "",
        "Each figure is checked against the min and max of every row of signoff/vetal.limits.toml "
        "and signoff/vetal.toml on that figure. A row with a corner list that leaves out the "
        "crossing is not applicable there, and so are the mismatch rows, which run their "
        "samples at the sign-off corners. Stretch rows are checked and gate nothing. A row whose "
        "figure was not printed is missed.",
        "",
    ]
    if unmeasured:
        names = ", ".join(f"{row['name']} ({row['figure']})" for row in unmeasured)
        lines += [f"These rows are not measured at the crossings, because the configuration has "
                  f"no bench for their figures yet: {names}.", ""]

    missed = [(crossing["name"], entry) for crossing in crossings
              for entry in entries_for(crossing, results, benches, rows)
              if entry["verdict"].startswith("missed")]
    failed = [result for result in results.values() if "error" in result]
    lines += ["Summary", "-------", ""]
    if missed:
        lines += ["These rows are missed."]
        lines += [""] + rst_table(
            ["crossing", "row", "figure", "value", "limit"],
            [[name, entry["row"] + (" (stretch)" if "stretch" in entry["verdict"] else ""),
              f"{entry['bench']}.{entry['figure']}",
              value_text(entry), entry["limit"]]
             for name, entry in missed]) + [""]
    else:
        lines += ["Every applicable row is met at every crossing.", ""]
    lines += failed_lines(failed)

    for crossing in crossings:
        title = f"{crossing['name']}, {crossing['about']}"
        lines += [title, "-" * len(title), ""]
        runs = []
        for bench in benches:
            result = results[(crossing["name"], bench)]
            runs.append([bench, run_folder(result)])
        lines += rst_table(["bench", "signoff run folder"], runs) + [""]
        table = [[entry["bench"], entry["figure"], entry["printed"], entry["unit"],
                  entry["row"], entry["limit"], entry["verdict"]]
                 for entry in entries_for(crossing, results, benches, rows)]
        lines += rst_table(["bench", "figure", "value", "unit", "row", "limit", "verdict"],
                           table) + [""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return missed, failed


def validate(path):
    relative = path.relative_to(ROOT)
    check = subprocess.run(["signoff", "validate", str(relative)], cwd=ROOT,
                           capture_output=True, text=True)
    if check.returncode != 0:
        raise CrossingError(f"signoff validate {relative} failed:\n{check.stdout}{check.stderr}")
    return relative


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--processes", type=int, default=PROCESSES)
    arguments = parser.parse_args()
    build = arguments.build.resolve()
    started = time.monotonic()

    try:
        config = load_config(CONFIG)
        check_corners(config["corners"])
        benches = [bench["name"] for bench in config["benches"]]
        if not benches:
            raise CrossingError(f"{CONFIG} has no bench")
        rows = config["rows"]
        for row in rows:
            if "at" in row:
                raise CrossingError(f"row {row['name']} runs over 'at', which the crossings "
                                    f"do not sweep")
            limit_text(row)
        unmeasured = [row for row in rows if row["figure"].split(".", 1)[0] not in benches]
        cells = cells_commit()
        digest = cells_digest()

        logs = build / "logs"
        logs.mkdir(parents=True, exist_ok=True)
        runs = build / "runs"
        jobs = []
        for crossing in CROSSINGS:
            path = build / f"{crossing['name']}.toml"
            path.write_text(crossing_config(crossing))
            relative = validate(path)
            jobs += [(relative, crossing["name"], bench, logs, crossing["name"],
                      (runs / crossing["name"] / bench["name"]).relative_to(ROOT))
                     for bench in config["benches"]]
    except CrossingError as error:
        sys.exit(f"crossings: {error}")

    with ThreadPoolExecutor(max_workers=arguments.processes) as pool:
        results = {}
        for result in pool.map(run_bench, jobs):
            results[(result["crossing"], result["bench"])] = result
            state = "failed" if "error" in result else "done"
            print(f"{result['crossing']} {result['bench']}: {state} in {result['seconds']:.1f} s",
                  flush=True)

    errors = [result["error"] for result in results.values() if "error" in result]
    if cells_digest() != digest:
        errors.append("cells/ changed while the crossings ran")
    try:
        netlists = {result["netlist"] for result in results.values() if "netlist" in result}
        missed, failed = write_page(arguments.out, CROSSINGS, results, benches, rows, unmeasured,
                                    netlists, cells)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")

    # a row that printed no figure is missed, and its run could not be read
    failed_runs = {(result["crossing"], result["bench"]) for result in failed}
    for name, entry in missed:
        if entry["printed"] == "none printed" and (name, entry["bench"]) not in failed_runs:
            errors.append(f"{entry['bench']} at {name} printed no {entry['figure']}")

    print(f"\n{len(jobs)} runs in {time.monotonic() - started:.0f} s, page {arguments.out}")
    if unmeasured:
        print("not measured (no bench): " + ", ".join(row["name"] for row in unmeasured))
    if missed:
        print("missed rows:")
        for name, entry in missed:
            stretch = " (stretch)" if "stretch" in entry["verdict"] else ""
            print(f"  {name}: {entry['row']}{stretch} {entry['bench']}.{entry['figure']} = "
                  f"{value_text(entry)}, limit {entry['limit']}")
    else:
        print("missed rows: none")
    if errors:
        print("\n".join(["errors:"] + [f"  {error}" for error in errors]), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
