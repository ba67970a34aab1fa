import argparse
import hashlib
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from contextlib import contextmanager
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
if str(SCRIPTS) not in sys.path:
    sys.path.insert(0, str(SCRIPTS))

from ft_sweep import rst_table  # noqa: E402

CONFIG = Path("signoff") / "vetal.toml"
RANGE_CONFIG = Path("signoff") / "vetal_range.toml"
# the extracted core comes from both
SOURCES = ["cells", "scripts/layout_core.py"]

# signoff/vetal_range.toml runs the sparam and noise testbenches at the crossings in CI, so only
# the model testbench, for the low-gain P1dB, and the function testbench, about two
# processor-minutes a crossing, run here
BENCHES = ["model", "function"]

# the model testbench runs its two transistor sweeps side by side
BENCH_PROCESSES = {"model": 2}
PROCESSES = 2

# figures across the crossings at the head of the page
OVERVIEW = [
    ("P1dB LG, transistors (dBm)", "model", "transistor_p1db_lg_dbm"),
    ("P1dB LG, model (dBm)", "model", "p1db_lg_dbm"),
    ("P1dB HG, transistors (dBm)", "model", "transistor_p1db_hg_dbm"),
    ("LG over HG (dB)", "model", "transistor_p1db_margin_db"),
    ("band error HG (dB)", "model", "band_error_hg_db"),
    ("band error LG (dB)", "model", "band_error_lg_db"),
    ("tone gain HG (dB)", "function", "gain_hg_db"),
    ("Q1 (mA)", "function", "q1_ma"),
    ("PMOS margin (V)", "function", "pmos_headroom_v"),
]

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
                if figure["name"] in figures:
                    raise CrossingError(f"{bench} at {corner} printed {figure['name']} twice")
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


class Slots:
    """ngspice processes in use, so that a run starts only when its processes are free."""

    def __init__(self, total):
        self.free = total
        self.condition = threading.Condition()

    @contextmanager
    def hold(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count
        try:
            yield
        finally:
            with self.condition:
                self.free += count
                self.condition.notify_all()


def display(path):
    path = Path(path)
    full = path if path.is_absolute() else ROOT / path
    return str(full.relative_to(ROOT)) if full.is_relative_to(ROOT) else str(full)


def run_bench(job, slots, runner=None):
    config, corner, bench, logs, out = job
    runner = runner or run_signoff
    minutes = bench.get("minutes", DEFAULT_MINUTES)
    command = ["signoff", "sim", display(config), bench["name"], "--corner", corner,
               "--samples", "0", "--out", display(out)]
    log = logs / f"{corner}.{bench['name']}.log"
    result = {"crossing": corner, "bench": bench["name"], "log": log}
    limit = 60 * minutes + SPARE_SECONDS
    with slots.hold(BENCH_PROCESSES.get(bench["name"], 1)):
        start = time.monotonic()
        output, errors, code = runner(command, limit)
        result["seconds"] = time.monotonic() - start
    if code is None:
        errors += f"\ntimed out after {limit} s\n"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + output + errors)

    # signoff sim exits with 1 when a row is missed, and a failed run shows in its output
    if code not in (0, 1):
        reason = "timed out" if code is None else f"exit code {code}"
        result["error"] = (f"signoff sim {bench['name']} at {corner} failed ({reason}), "
                           f"see {display(log)}")
        return result
    try:
        figures, netlist, folder = parse_output(output, bench["name"], corner)
        if not (ROOT / folder).is_dir():
            raise CrossingError(f"{bench['name']} at {corner}: no run folder {folder}")
    except CrossingError as error:
        result["error"] = f"{error}, see {display(log)}"
        return result
    result.update(figures=figures, netlist=netlist, folder=folder)
    return result


def sources_digest():
    digest = hashlib.sha256()
    for source in SOURCES:
        full = ROOT / source
        for path in sorted(full.glob("*.spice")) if full.is_dir() else [full]:
            digest.update(path.relative_to(ROOT).as_posix().encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def cells_commit(path="cells"):
    paths = [path] if isinstance(path, str) else list(path)
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"cannot read the commit of {', '.join(paths)} ({error})") from None
    if not commit:
        raise CrossingError(f"{', '.join(paths)} has no commit")
    return commit, bool(changes)


# rows

def bench_of(row):
    return row["figure"].split(".", 1)[0]


def same_row(row, other):
    return all(row.get(key) == other.get(key) for key in ("name", "figure", "min", "max"))


def unjudged_rows(rows, range_rows, benches):
    """Rows that hold at every crossing but that neither this page nor the range configuration
    judges there."""
    return [row for row in rows
            if bench_of(row) not in benches and applies(row, CROSSINGS[0]["name"]) is None
            and not any(same_row(row, other) for other in range_rows)]


# results

def entries_for(crossing, results, benches, rows):
    """One entry for every printed figure and row, in bench order."""
    entries = []
    for bench in benches:
        result = results.get((crossing["name"], bench), {"error": "not run"})
        failed = "error" in result
        figures = result.get("figures", {})
        bench_rows = [row for row in rows if bench_of(row) == bench]
        names = list(figures) + [row["figure"].split(".", 1)[1] for row in bench_rows]
        for name in dict.fromkeys(names):
            printed, value = figures.get(name, ("not measured", None))
            matching = [row for row in bench_rows if row["figure"] == f"{bench}.{name}"]
            if not matching:
                entries.append({"bench": bench, "figure": name, "printed": printed,
                                "unit": "", "row": "", "limit": "", "verdict": "no row"})
            for row in matching:
                reason = applies(row, crossing["name"])
                if reason:
                    verdict = f"not applicable ({reason})"
                    reason = None
                elif value is None:
                    verdict = "not measured"
                    reason = "run failed" if failed else "not printed"
                else:
                    verdict = judge(value, row.get("min"), row.get("max"))
                if verdict == "not measured":
                    verdict += f" ({reason})"
                if row.get("stretch") and not verdict.startswith("not applicable"):
                    verdict += " (stretch)"
                entries.append({"bench": bench, "figure": name, "printed": printed,
                                "unit": row.get("unit", ""), "row": row["name"],
                                "limit": limit_text(row), "verdict": verdict,
                                "reason": reason})
    return entries


def value_text(entry):
    if entry["printed"] == "not measured":
        return "not measured"
    return f"{entry['printed']} {entry['unit']}".strip()


def run_folder(result):
    if "folder" in result:
        return display(result["folder"])
    if "log" in result:
        return f"failed, see {display(result['log'])}"
    return "not run"


def overview_table(crossings, results):
    header = ["crossing"] + [label for label, _, _ in OVERVIEW]
    rows = []
    for crossing in crossings:
        cells = [crossing["name"]]
        for _, bench, name in OVERVIEW:
            figures = results.get((crossing["name"], bench), {}).get("figures", {})
            cells.append(figures[name][0] if name in figures else "not measured")
        rows.append(cells)
    return rst_table(header, rows)


def crossing_table(crossings):
    header = ["crossing", "what it combines", "process", "hbt", "res and cap", "vdd (V)",
              "temp (C)", "iref (uA)"]
    table = [[crossing["name"], crossing["about"], crossing["process"], crossing["hbt"],
              crossing["passives"], f"{crossing['vdd']:.2f}", f"{crossing['temp']:g}",
              f"{reference_current(crossing['temp']) * 1e6:.2f}"] for crossing in crossings]
    return rst_table(header, table)


def write_page(path, crossings, results, benches, rows, unjudged, netlists, sources,
               range_benches, processes):
    commit, dirty = sources
    netlist = " and ".join(NETLISTS.get(name, name) for name in sorted(netlists)) or \
        "no netlist, since no run finished,"
    entries = {crossing["name"]: entries_for(crossing, results, benches, rows)
               for crossing in crossings}
    missed = [(name, entry) for name, found in entries.items() for entry in found
              if entry["verdict"].startswith("missed")]
    unmeasured = [(name, entry) for name, found in entries.items() for entry in found
                  if entry["verdict"].startswith("not measured")]
    failed = [results.get((crossing["name"], bench), {"crossing": crossing["name"],
                                                      "bench": bench, "error": "not run"})
              for crossing in crossings for bench in benches]
    failed = [result for result in failed if "error" in result]

    lines = [
        ".. generated by scripts/crossings.py (make crossings), do not edit",
        "",
        "Crossing corners",
        "================",
        "",
        "The four sign-off corners of VETAL pair the slow process with low supply and the fast "
        "process with high supply, and move resistors, capacitors and transistors together. The "
        "nine crossings below pair the ends of the specification's supply and temperature "
        "ranges with the other process, and set the passives against the transistors. The bench "
        "reference current is 100 uA at 27 C and proportional to absolute temperature, as at "
        "the sign-off corners.",
        "",
        *crossing_table(crossings),
        "",
        f"CI runs the {' and '.join(range_benches)} testbenches at these crossings through "
        f"{RANGE_CONFIG.as_posix()}, which holds the specification's limits there. The "
        f"{' and '.join(benches)} testbenches would take too long in CI at nine more corners, "
        f"so ``make crossings`` runs them here. The low-gain input P1dB of the transistors "
        f"comes from the model testbench's stepped drive sweep.",
        "",
        f"Every figure on this page was made by ``make crossings`` on {netlist} of vetal_core, "
        f"with the cells and layout script of commit {commit}"
        + (" and uncommitted changes to them." if dirty else ".")
        + " Figures whose names begin with transistor come from the transistors, and "
        "p1db_lg_dbm, the figures that begin with model and the error figures from the "
        "Verilog-A model that the same run fitted at that crossing.",
        "",
        "Summary",
        "-------",
        "",
        *overview_table(crossings, results),
        "",
    ]
    if missed:
        lines += ["These rows are missed.", ""]
        lines += rst_table(
            ["crossing", "row", "figure", "value", "limit"],
            [[name, entry["row"] + (" (stretch)" if "stretch" in entry["verdict"] else ""),
              f"{entry['bench']}.{entry['figure']}", value_text(entry), entry["limit"]]
             for name, entry in missed]) + [""]
    elif unmeasured:
        lines += ["No measured row is missed.", ""]
    else:
        lines += ["Every applicable row is met at every crossing.", ""]
    if unmeasured:
        lines += ["These rows are not measured, so they are neither met nor missed.", ""]
        lines += rst_table(
            ["crossing", "row", "figure", "reason"],
            [[name, entry["row"], f"{entry['bench']}.{entry['figure']}",
              entry["reason"]]
             for name, entry in unmeasured]) + [""]
    if failed:
        lines += ["These runs failed, and their figures are missing:", ""]
        lines += [f"- {result['error']}" for result in failed] + [""]
    if unjudged:
        names = ", ".join(f"{row['name']} ({row['figure']}"
                          + (", stretch)" if row.get("stretch") else ")") for row in unjudged)
        lines += [f"No run at the crossings judges these rows of {CONFIG.as_posix()}: "
                  f"{names}.", ""]

    lines += [
        "Method",
        "------",
        "",
        f"signoff accepts a corner that is not in the locked limits file when a configuration "
        f"includes {CONFIG.as_posix()} and adds its own corner. ``make crossings`` writes one "
        f"such configuration for each crossing under build/crossings/, checks it with "
        f"``signoff validate`` and runs ``signoff sim build/crossings/NAME.toml BENCH --corner "
        f"NAME --samples 0 --out build/crossings/runs/NAME/BENCH`` for each testbench, with at "
        f"most {processes} ngspice processes at a time. A model testbench counts as two, "
        f"because it runs its two transistor sweeps side by side. No locked file is changed.",
        "",
        f"Each figure is checked against the min and max of every row of "
        f"{CONFIG.as_posix()} and the limits file that it includes. A row with a corner list "
        f"that leaves out the crossing is not applicable there, and so are the mismatch rows, "
        f"which run their samples at the sign-off corners. Stretch rows are checked and gate "
        f"nothing. A row is not measured where its run failed or did not print its figure.",
        "",
    ]

    for crossing in crossings:
        title = f"{crossing['name']}, {crossing['about']}"
        lines += [title, "-" * len(title), ""]
        runs = [[bench, run_folder(results.get((crossing["name"], bench), {}))]
                for bench in benches]
        lines += rst_table(["bench", "signoff run folder"], runs) + [""]
        table = [[entry["bench"], entry["figure"], entry["printed"], entry["unit"],
                  entry["row"], entry["limit"], entry["verdict"]]
                 for entry in entries[crossing["name"]]]
        lines += rst_table(["bench", "figure", "value", "unit", "row", "limit", "verdict"],
                           table) + [""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return missed, unmeasured, failed


def validate(path, runner=None):
    relative = display(path)
    command = ["signoff", "validate", relative]
    if runner:
        output, errors, code = runner(command, SPARE_SECONDS)
    else:
        check = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output, errors, code = check.stdout, check.stderr, check.returncode
    if code != 0:
        raise CrossingError(f"signoff validate {relative} failed:\n{output}{errors}")
    return Path(relative)


def plan(build, runner=None):
    """The benches and rows to judge, with one validated configuration for each crossing."""
    config = load_config(CONFIG)
    check_corners(config["corners"])
    range_config = load_config(RANGE_CONFIG)
    range_benches = [bench["name"] for bench in range_config["benches"]]
    names = [bench["name"] for bench in config["benches"]]
    for name in BENCHES:
        if name not in names:
            raise CrossingError(f"{CONFIG} has no {name} testbench")
        if name in range_benches:
            raise CrossingError(f"{RANGE_CONFIG} runs the {name} testbench at the crossings "
                                f"already")
    if sorted(corner["name"] for corner in range_config["corners"]) != \
            sorted(crossing["name"] for crossing in CROSSINGS):
        raise CrossingError(f"the corners of {RANGE_CONFIG} are not the crossings of "
                            f"scripts/crossings.py")
    benches = [bench for name in BENCHES for bench in config["benches"] if bench["name"] == name]
    rows = config["rows"]
    for row in rows:
        if "at" in row:
            raise CrossingError(f"row {row['name']} runs over 'at', which the crossings do "
                                f"not sweep")
        limit_text(row)
    judged = [row for row in rows if bench_of(row) in BENCHES]
    unjudged = unjudged_rows(rows, range_config["rows"], BENCHES)

    logs = build / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    jobs = []
    for crossing in CROSSINGS:
        path = build / f"{crossing['name']}.toml"
        path.write_text(crossing_config(crossing))
        relative = validate(path, runner)
        jobs += [(relative, crossing["name"], bench, logs,
                  build / "runs" / crossing["name"] / bench["name"]) for bench in benches]
    # the longest runs first, so that the short ones fill the gaps at the end
    jobs.sort(key=lambda job: -BENCH_PROCESSES.get(job[2]["name"], 1))
    return {"benches": [bench["name"] for bench in benches], "rows": judged,
            "unjudged": unjudged, "range_benches": range_benches, "jobs": jobs}


def run(build, out, processes=PROCESSES, runner=None):
    """Runs every testbench at every crossing and writes the page; the errors that stop a clean
    result come back with the missed rows."""
    largest = max(BENCH_PROCESSES.get(name, 1) for name in BENCHES)
    if processes < largest:
        raise CrossingError(f"a model testbench takes {largest} ngspice processes, so "
                            f"--processes must be at least {largest}")
    work = plan(build, runner)
    sources = cells_commit(SOURCES)
    digest = sources_digest()

    slots = Slots(processes)
    results = {}
    with ThreadPoolExecutor(max_workers=processes) as pool:
        futures = [pool.submit(run_bench, job, slots, runner) for job in work["jobs"]]
        for future in as_completed(futures):
            result = future.result()
            results[(result["crossing"], result["bench"])] = result
            state = "failed" if "error" in result else "done"
            print(f"{result['crossing']} {result['bench']}: {state} in "
                  f"{result['seconds']:.1f} s", flush=True)

    errors = []
    if sources_digest() != digest:
        errors.append("cells/ or the layout script changed while the crossings ran")
    netlists = {result["netlist"] for result in results.values() if "netlist" in result}
    missed, unmeasured, failed = write_page(out, CROSSINGS, results, work["benches"],
                                            work["rows"], work["unjudged"], netlists, sources,
                                            work["range_benches"], processes)
    errors += [result["error"] for result in failed]
    failed_runs = {(result["crossing"], result["bench"]) for result in failed}
    errors += [f"{entry['bench']} at {name} printed no {entry['figure']}"
               for name, entry in unmeasured if (name, entry["bench"]) not in failed_runs]
    return {"missed": missed, "unmeasured": unmeasured, "errors": errors,
            "unjudged": work["unjudged"], "runs": len(work["jobs"])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--processes", type=int, default=PROCESSES,
                        help="ngspice processes at a time, of which a model testbench takes two")
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        outcome = run(arguments.build.resolve(), arguments.out, arguments.processes)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")

    print(f"\n{outcome['runs']} runs in {time.monotonic() - started:.0f} s, page "
          f"{arguments.out}")
    if outcome["unjudged"]:
        print("not judged at the crossings: "
              + ", ".join(row["name"] for row in outcome["unjudged"]))
    if outcome["missed"]:
        print("missed rows:")
        for name, entry in outcome["missed"]:
            stretch = " (stretch)" if "stretch" in entry["verdict"] else ""
            print(f"  {name}: {entry['row']}{stretch} {entry['bench']}.{entry['figure']} = "
                  f"{value_text(entry)}, limit {entry['limit']}")
    else:
        print("missed rows: none")
    if outcome["errors"]:
        print("\n".join(["errors:"] + [f"  {error}" for error in outcome["errors"]]),
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
