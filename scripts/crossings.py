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

import ground  # noqa: E402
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

# the ground coils run where the high-gain gain is typical and where it is lowest
GROUND_POINTS = ("tt", "ss_hot")
GROUND_TITLE = "Ground inductance in the core"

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


def ground_config(netlist):
    return "\n".join([
        "# written by scripts/crossings.py for make crossings",
        f'include = "{CONFIG.as_posix()}"',
        'name = "crossings-ground"',
        "",
        "[[cell]]",
        'name = "vetal_core"',
        f'netlist = "{netlist.relative_to(ROOT).as_posix()}"',
        "",
    ])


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


def write_page(path, crossings, results, benches, rows, unmeasured, netlists, cells, tail=()):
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
    lines += list(tail)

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


# ground inductance

def prepare_ground(build):
    """The extracted core, its copy with the ground coils and the configuration that names it."""
    folder = build / "ground"
    extracted = folder / "extracted"
    command = ["signoff", "extract", str(CONFIG), "vetal_core", "--to",
               str(extracted.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    source = extracted / "vetal_core.spice"
    if done.returncode != 0 or not source.is_file():
        raise CrossingError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    netlist = folder / "vetal_core.spice"
    try:
        returns = ground.write_netlist(source, netlist)
    except ground.GroundError as error:
        raise CrossingError(f"ground returns: {error}") from None
    path = build / "ground.toml"
    path.write_text(ground_config(netlist))
    return {"config": validate(path), "extracted": source, "netlist": netlist,
            "returns": returns}


def ground_label(variant, point):
    return f"ground_{variant}_{point}"


def check_ground(results, benches, case):
    """Reasons to distrust the ground runs: each run must have simulated the netlist meant."""
    problems = []
    extracted = case["extracted"].read_text()
    include = f'.include "{case["netlist"]}"'
    for point in GROUND_POINTS:
        for bench in benches:
            drawn = results[(ground_label("drawn", point), bench)]
            coils = results[(ground_label("coils", point), bench)]
            if "folder" in drawn:
                used = ROOT / drawn["folder"].parents[2] / "netlists" / "vetal_core.spice"
                if not used.is_file() or used.read_text() != extracted:
                    problems.append(f"{bench} at {point} did not run the core that the coils "
                                    f"were added to ({used.relative_to(ROOT)})")
            if "folder" in coils:
                cells = ROOT / coils["folder"] / "cells.spice"
                if not cells.is_file() or include not in cells.read_text().splitlines():
                    problems.append(f"{bench} at {point} with coils did not include "
                                    f"{case['netlist'].relative_to(ROOT)}")
            for name, (_, value) in drawn.get("figures", {}).items():
                if name.startswith("mos_instances") and \
                        coils.get("figures", {}).get(name, (None, None))[1] != value:
                    problems.append(f"{bench} at {point}: {name} differs between the runs")
    return problems


def ground_section(case, results, benches, rows, commits):
    (cells, cells_dirty), (layout, layout_dirty) = commits
    dirty = " (with uncommitted changes)"
    lines = [
        GROUND_TITLE,
        "-" * len(GROUND_TITLE),
        "",
        "Magic extracts capacitance only, so every emitter and ground return drawn inside "
        "vetal_core is simulated as a short to vss. scripts/ground.py estimates these returns "
        "from the bars that scripts/layout_core.py draws, which it records beside the GDS, and "
        "from the kit's layer stack. Each bar counts as a straight rectangular bar, with the "
        "inductance of Rosa and Grover and the sheet resistance of its metal. The ground bus and "
        "the rail are cut into segments at every tap and couple as parallel bars, and they are "
        "joined at both edges of the core as drawn. The coils go into a copy of the extracted "
        "core, in series with the terminal of each device that closes a return, and a "
        "configuration that includes signoff/vetal.toml names that copy as the netlist of "
        "vetal_core. Every bench then runs at " + " and ".join(GROUND_POINTS) + " with no "
        "mismatch samples, once on the extracted core and once on the copy with the coils.",
        "",
        f"The cells are those of commit {cells}{dirty if cells_dirty else ''} and the layout "
        f"script that of commit {layout}{dirty if layout_dirty else ''}. The table gives the "
        f"inductance of each return's own bars, from the device to the bus, the rail or the "
        f"e1 pin (two legs where a capacitor has two tabs), and the inductance and resistance "
        f"from the device to the vss pin through the whole network, with every other return "
        f"open.",
        "",
    ]
    lines += rst_table(["return", "what it carries", "own bars (pH)", "to vss (pH)",
                        "to vss (ohm)"],
                       ground.table(case["returns"])) + [""]

    missed, paired = [], []
    for point in GROUND_POINTS:
        views = {variant: {(point, bench): results[(ground_label(variant, point), bench)]
                           for bench in benches} for variant in ("drawn", "coils")}
        drawn = entries_for({"name": point}, views["drawn"], benches, rows)
        coils = entries_for({"name": point}, views["coils"], benches, rows)
        for before, after in zip(drawn, coils):
            if (before["bench"], before["figure"], before["row"]) != \
                    (after["bench"], after["figure"], after["row"]):
                raise CrossingError(f"the runs at {point} printed different figures")
            paired.append((point, before, after))
            if after["verdict"].startswith("missed"):
                missed.append((point, after))
    if missed:
        lines += ["With the coils these rows are missed.", ""]
        lines += rst_table(
            ["corner", "row", "figure", "extracted", "with coils", "limit"],
            [[point, after["row"] + (" (stretch)" if "stretch" in after["verdict"] else ""),
              f"{after['bench']}.{after['figure']}", value_text(before), value_text(after),
              after["limit"]]
             for point, before, after in paired if after["verdict"].startswith("missed")])
    else:
        lines += ["With the coils every applicable row is met at "
                  + " and ".join(GROUND_POINTS) + "."]
    lines += [""]
    failed = [result for (label, _), result in results.items()
              if label.startswith("ground_") and "error" in result]
    lines += failed_lines(failed)

    for point in GROUND_POINTS:
        title = f"{point}, extracted core and with the ground coils"
        lines += [title, "~" * len(title), ""]
        runs = []
        for bench in benches:
            row = [bench]
            for variant in ("drawn", "coils"):
                result = results[(ground_label(variant, point), bench)]
                row.append(run_folder(result))
            runs.append(row)
        lines += rst_table(["bench", "extracted core", "with coils"], runs) + [""]
        table = [[after["bench"], after["figure"], before["printed"], after["printed"],
                  after["unit"], after["row"], after["limit"], before["verdict"],
                  after["verdict"]] for at, before, after in paired if at == point]
        lines += rst_table(["bench", "figure", "extracted", "with coils", "unit", "row", "limit",
                            "verdict, extracted", "verdict, with coils"], table) + [""]
    return lines, missed


def splice(path, section):
    """The page with its ground section replaced, the crossings above it kept as they are."""
    if not path.is_file():
        raise CrossingError(f"{path} is missing; run make crossings once in full")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines[:-1]):
        if line == GROUND_TITLE and set(lines[index + 1]) == {"-"}:
            lines = lines[:index]
            break
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines + [""] + section).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--ground-only", action="store_true",
                        help="run the ground coils alone and replace their section of the page")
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
        corners = {corner["name"] for corner in config["corners"]}
        if not set(GROUND_POINTS) <= corners:
            raise CrossingError(f"the ground coils run at {', '.join(GROUND_POINTS)}, which are "
                                f"not all corners of {CONFIG}")
        unmeasured = [row for row in rows if row["figure"].split(".", 1)[0] not in benches]
        cells = cells_commit()
        commits = (cells, cells_commit("scripts/layout_core.py"))
        digest = cells_digest()

        logs = build / "logs"
        logs.mkdir(parents=True, exist_ok=True)
        runs = build / "runs"
        jobs = []
        crossings = [] if arguments.ground_only else CROSSINGS
        for crossing in crossings:
            path = build / f"{crossing['name']}.toml"
            path.write_text(crossing_config(crossing))
            relative = validate(path)
            jobs += [(relative, crossing["name"], bench, logs, crossing["name"],
                      (runs / crossing["name"] / bench["name"]).relative_to(ROOT))
                     for bench in config["benches"]]
        case = prepare_ground(build)
        for point in GROUND_POINTS:
            for variant, path in (("drawn", CONFIG), ("coils", case["config"])):
                label = ground_label(variant, point)
                jobs += [(path, point, bench, logs, label,
                          (runs / label / bench["name"]).relative_to(ROOT))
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
    errors += check_ground(results, benches, case)
    try:
        section, ground_missed = ground_section(case, results, benches, rows, commits)
        if arguments.ground_only:
            missed = []
            failed = [result for result in results.values() if "error" in result]
            arguments.out.write_text(splice(arguments.out, section))
        else:
            crossing_results = {key: result for key, result in results.items()
                                if not key[0].startswith("ground_")}
            netlists = {result["netlist"] for result in crossing_results.values()
                        if "netlist" in result}
            missed, failed = write_page(arguments.out, CROSSINGS, crossing_results, benches,
                                        rows, unmeasured, netlists, cells, section)
            failed += [result for key, result in results.items()
                       if key[0].startswith("ground_") and "error" in result]
    except CrossingError as error:
        sys.exit(f"crossings: {error}")

    # a row that printed no figure is missed, and its run could not be read
    failed_runs = {(result["crossing"], result["bench"]) for result in failed}
    labelled = [(name, name, entry) for name, entry in missed]
    labelled += [(f"{point} with ground coils", ground_label("coils", point), entry)
                 for point, entry in ground_missed]
    for name, label, entry in labelled:
        if entry["printed"] == "none printed" and (label, entry["bench"]) not in failed_runs:
            errors.append(f"{entry['bench']} at {name} printed no {entry['figure']}")

    print(f"\n{len(jobs)} runs in {time.monotonic() - started:.0f} s, page {arguments.out}")
    if unmeasured:
        print("not measured (no bench): " + ", ".join(row["name"] for row in unmeasured))
    if labelled:
        print("missed rows:")
        for name, _, entry in labelled:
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
