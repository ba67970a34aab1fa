import argparse
import json
import math
import statistics
import subprocess
import sys
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
for folder in (SCRIPTS, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from crossings import CrossingError, load_config  # noqa: E402
from vetal import MeasurementError, git_commit, netlist_kind  # noqa: E402
from vetal import drive  # noqa: E402

CONFIG = Path("signoff") / "vetal.toml"
BENCH = "p1db_lg"
CORNER = "tt"
SAMPLES = 10
JOBS = 2
RECORD = "p1db_lg.json"
OUTPUT = ROOT / "doc" / "p1db_samples.json"
BUILD = ROOT / "build" / "p1db-samples"
LIMIT_ROW = "p1db_lg"
GENERATOR = "scripts/p1db_samples.py (make p1db-samples)"

# the bench stays out of signoff/vetal.toml, since a row there would run it at every corner.
# The script writes a configuration of its own that includes signoff/vetal.toml and adds the
# bench with a sampled row, so that signoff draws the samples with its own fixed seeds. The
# time-out only catches a hung run, as a sample takes about 8 processor-minutes.
BENCH_ENTRY = {"name": BENCH, "command": ".venv/bin/python benches/p1db_lg.py",
               "cell": "vetal_core", "minutes": 60}


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def read_limit(config=CONFIG):
    """The least low-gain input P1dB that the row of the transistor sweep allows, and the
    benches that the configuration already holds."""
    try:
        loaded = load_config(config)
    except CrossingError as error:
        raise MeasurementError(str(error)) from None
    rows = [row for row in loaded["rows"] if row.get("name") == LIMIT_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise MeasurementError(f"{config}: no single row {LIMIT_ROW} with a min")
    if any(bench.get("name") == BENCH for bench in loaded["benches"]):
        raise MeasurementError(f"{config} already holds a bench named {BENCH}")
    return float(rows[0]["min"])


def config_text(limit, samples):
    about = ("input-referred 1 dB compression at 60 GHz from the model testbench's transistor "
             "sweep, low-gain mode")
    # the plain row runs the typical corner without mismatch beside the samples
    rows = [
        {"name": "p1db_lg_typical", "figure": f"{BENCH}.p1db_dbm", "min": limit, "unit": "dBm",
         "corners": [CORNER], "reason": "the reference run of the mismatch samples",
         "about": about},
        {"name": "p1db_lg_samples", "figure": f"{BENCH}.p1db_dbm", "min": limit, "unit": "dBm",
         "samples": samples, "corners": [CORNER],
         "reason": "mismatch samples of the transistor sweep at the typical corner only",
         "about": f"{about}, over mismatch samples"},
    ]
    lines = [f"# written by {GENERATOR}, do not edit",
             f'include = "{CONFIG.as_posix()}"',
             'name = "vetal-p1db-samples"',
             "",
             "[[bench]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in BENCH_ENTRY.items()]
    for row in rows:
        lines += ["", "[[spec]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in row.items()]
    return "\n".join(lines) + "\n"


def project_path(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def signoff(arguments, log=None):
    try:
        return subprocess.run(["signoff", *arguments], cwd=ROOT, text=True,
                              stdout=log or subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MeasurementError("signoff is not on PATH") from None


def write_config(build, limit, samples):
    path = Path(build) / "p1db_samples.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(config_text(limit, samples))
    name = project_path(path)
    check = signoff(["validate", name])
    if check.returncode != 0:
        raise MeasurementError(f"signoff validate {name} failed:\n{check.stdout}")
    return name


def sim_arguments(config, samples, jobs, out):
    return ["sim", config, BENCH, "--corner", CORNER, "--samples", str(samples),
            "-j", str(jobs), "--out", project_path(out)]


def run_samples(build, config, samples, jobs):
    out = Path(build) / "run"
    arguments = sim_arguments(config, samples, jobs, out)
    with open(Path(build) / "sim.log", "w") as log:
        result = signoff(arguments, log)
    # exit 1 stands for a missed row as well as a failed run, so each run's record decides
    if result.returncode not in (0, 1):
        raise MeasurementError(f"signoff sim exited with {result.returncode} "
                               f"(see {Path(build) / 'sim.log'})")
    return out, "signoff " + " ".join(arguments)


def run_name(sample):
    return CORNER if sample == 0 else f"{CORNER}_sample_{sample}"


def bench_complaint(folder):
    """The bench's own last word on a run that left no record."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return "no command.log, signoff did not start the run"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
    failed = [line for line in lines if line.startswith(f"{BENCH} failed:")]
    if failed:
        return failed[-1]
    said = [line for line in lines if line.startswith(f"{BENCH}:")]
    if said:
        return f"the bench left no record and gave no reason, its last word was {said[-1]!r}"
    return "the bench left no record and gave no reason"


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value)


def read_run(folder, sample):
    """The figures of one run of the bench, or a MeasurementError that says why it has none."""
    folder = Path(folder)
    path = folder / RECORD
    if not path.is_file():
        raise MeasurementError(bench_complaint(folder))
    try:
        record = json.loads(path.read_text())
        result = {
            "p1db_dbm": record["p1db"],
            "gain_db": record["small_signal"],
            "drift_db": record["drift"],
            "minutes": record["seconds"] / 60,
            "first_to_clip": record["clip"]["first"],
            "mos_instances_simulated": record["mos_instances_simulated"],
        }
        corner, seed, mismatch = record["corner"], record["seed"], record["mismatch"]
        digest = record["netlist"]
    except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a record of the {BENCH} bench ({error!r})") from None
    if corner != CORNER:
        raise MeasurementError(f"{path}: record of corner {corner!r}, not {CORNER}")
    if mismatch != (sample > 0):
        raise MeasurementError(f"{path}: the header {'does' if mismatch else 'does not'} "
                               f"sample mismatch")
    numbers = [value for key, value in result.items() if key != "first_to_clip"]
    if not all(finite(value) for value in numbers):
        raise MeasurementError(f"{path}: a figure is not a number")
    if result["first_to_clip"] not in drive.COLLECTORS:
        raise MeasurementError(f"{path}: names no transistor as the first to clip")
    return {"sample": sample, "seed": seed, **result}, digest, netlist_kind(folder / "cells.spice")


def collect(out, samples):
    """Every run of the bench in a signoff sim folder, the typical run first; a sample
    without a record is a failure with the bench's reason."""
    runs = Path(out) / "spec" / BENCH
    measured, failures, digests, kinds = [], [], set(), set()
    for sample in range(samples + 1):
        try:
            entry, digest, kind = read_run(runs / run_name(sample), sample)
        except MeasurementError as error:
            failures.append({"sample": sample, "reason": str(error)})
            continue
        measured.append(entry)
        digests.add(digest)
        kinds.add(kind)
    if len(digests) > 1 or len(kinds) > 1:
        raise MeasurementError(f"{runs}: the runs were given different netlists")
    return measured, failures, digests.pop() if digests else None, \
        kinds.pop() if kinds else None


def summary(measured, limit):
    values = [entry["p1db_dbm"] for entry in measured if entry["sample"] > 0]
    if not values:
        return None
    return {
        "measured": len(values),
        "least_dbm": min(values),
        "largest_dbm": max(values),
        "mean_dbm": statistics.fmean(values),
        "sigma_db": statistics.stdev(values) if len(values) > 1 else None,
        "below_limit": sum(value < limit for value in values),
    }


def record(out, samples, limit, command, commit):
    measured, failures, digest, kind = collect(out, samples)
    nominal = [entry for entry in measured if entry["sample"] == 0]
    return {
        "generated_by": f"{GENERATOR}, do not edit",
        "about": "input-referred 1 dB compression at 60 GHz of the transistors in low-gain "
                 "mode, from the model testbench's stepped drive sweep, at the typical corner "
                 "and over mismatch samples; sample 0 is the typical corner without mismatch",
        "command": command,
        "commit": commit,
        "corner": CORNER,
        "netlist": kind,
        "core": digest,
        "limit_dbm": limit,
        "samples_requested": samples,
        "typical": nominal[0] if nominal else None,
        "samples": [entry for entry in measured if entry["sample"] > 0],
        "failures": failures,
        "summary": summary(measured, limit),
    }


def report(result):
    for entry in ([result["typical"]] if result["typical"] else []) + result["samples"]:
        print(f"{run_name(entry['sample'])}: input P1dB {entry['p1db_dbm']:.2f} dBm, "
              f"small-signal gain {entry['gain_db']:.2f} dB, {entry['minutes']:.1f} "
              f"processor-minutes")
    for failure in result["failures"]:
        print(f"{run_name(failure['sample'])}: FAILED, {failure['reason']}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help="ngspice processes at once, one for each run of the bench")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--records-only", action="store_true",
                        help="read the runs that BUILD/run holds instead of simulating")
    arguments = parser.parse_args()
    # signoff draws no single sample
    if arguments.samples < 2:
        parser.error("--samples must be at least 2")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        limit = read_limit()
        if arguments.records_only:
            out = arguments.build / "run"
            command = "signoff " + " ".join(sim_arguments(
                project_path(arguments.build / "p1db_samples.toml"), arguments.samples,
                arguments.jobs, out))
        else:
            config = write_config(arguments.build, limit, arguments.samples)
            out, command = run_samples(arguments.build, config, arguments.samples,
                                       arguments.jobs)
        result = record(out, arguments.samples, limit, command, git_commit())
    except MeasurementError as error:
        sys.exit(f"p1db_samples: {error}")

    arguments.out.write_text(json.dumps(result, indent=1) + "\n")
    report(result)
    if result["failures"]:
        sys.exit(f"p1db_samples: {len(result['failures'])} of {arguments.samples + 1} runs "
                 f"failed, recorded in {project_path(arguments.out)}")


if __name__ == "__main__":
    main()
