"""Substitution runs on the extracted core: the drive sweep with the low-gain switch taken as a
linear resistor, and with Q2's current halved, beside the core as drawn."""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vetal import MeasurementError, git_commit  # noqa: E402
from vetal import drive  # noqa: E402
from vetal.netlist import join_parallel, logical_lines, parse_instance  # noqa: E402

CORNER = "ff_cold"
RUN = ROOT / "build" / "signoff" / "vetal"
RECORD = ROOT / "doc" / "substitutions.json"

# the on-resistance of Msw's four fingers at 1.2 V, from the design of the switch
LINEAR_SWITCH_OHMS = 28.0
SWITCH_NETS = ("xswitch_d", "xswitch_s")
STAGE2_REFERENCE = "ref2"

VARIANTS = {
    "drawn": {"about": "as drawn", "modes": ("lg", "hg")},
    "linear_switch": {"about": f"Msw replaced by a linear {LINEAR_SWITCH_OHMS:g} ohm resistor",
                      "modes": ("lg",)},
    "q2_halved": {"about": "Q2's current halved", "modes": ("lg", "hg")},
}


def linear_switch(text):
    """The core with the switch's fingers replaced by one linear resistor."""
    lines, removed = [], 0
    for line in logical_lines(text):
        parsed = parse_instance(line)
        if parsed and parsed[2] == "sg13_lv_nmos" and set(SWITCH_NETS) == {parsed[1][0],
                                                                            parsed[1][2]}:
            removed += 1
            continue
        if line.lower().startswith(".ends vetal_core"):
            lines.append(f"rsubstitute {SWITCH_NETS[0]} {SWITCH_NETS[1]} {LINEAR_SWITCH_OHMS:g}")
        lines.append(line)
    if not removed:
        raise MeasurementError(f"no sg13_lv_nmos between {' and '.join(SWITCH_NETS)} in the core")
    return "\n".join(lines) + "\n"


def halved_reference(text):
    """The core with half of the PMOS fingers that feed the stage-2 reference."""
    lines, before, after = [], 0, 0
    for line in logical_lines(text):
        parsed = parse_instance(line)
        if parsed and parsed[2] == "sg13_lv_pmos" and STAGE2_REFERENCE in (parsed[1][0],
                                                                           parsed[1][2]):
            count = int(parsed[3].get("m", "1"))
            if count % 2:
                raise MeasurementError(f"{parsed[0]}: {count} fingers cannot be halved")
            before += count
            after += count // 2
            line = re.sub(r"\bm=\d+", f"m={count // 2}", line)
        lines.append(line)
    if not before:
        raise MeasurementError(f"no PMOS finger feeds {STAGE2_REFERENCE} in the core")
    return "\n".join(lines) + "\n", before, after


def netlists(cells, build):
    text, instances, joined = join_parallel(Path(cells).read_text())
    halved, fingers, kept = halved_reference(text)
    texts = {"drawn": text, "linear_switch": linear_switch(text), "q2_halved": halved}
    paths = {}
    for name, body in texts.items():
        path = build / name / "cells.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
        paths[name] = path
    return paths, {"instances": instances, "joined": joined, "stage2_fingers": fingers,
                   "stage2_fingers_halved": kept}


def run(arguments):
    folder = Path(arguments.run) / "spec" / "model" / CORNER
    header, cells = folder / "header.spice", folder / "cells.spice"
    init = Path(arguments.run) / "spice"
    for path in (header, cells, init / ".spiceinit"):
        if not path.is_file():
            raise MeasurementError(f"{path}: missing; run the model testbench at {CORNER} first")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    build = Path(arguments.build)
    paths, counts = netlists(cells, build)

    work = [(name, mode) for name, variant in VARIANTS.items() for mode in variant["modes"]]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {item: pool.submit(drive.sweep_mode, build / item[0] / item[1], header,
                                     paths[item[0]], item[1],
                                     report=lambda message, item=item: print(
                                         f"{item[0]} {message}", flush=True))
                   for item in work}
    results = {}
    for (name, mode), future in futures.items():
        result = future.result()
        results.setdefault(name, {})[mode] = {
            "p1db": result["p1db"], "small_signal": result["small_signal"],
            "clip": result["clip"], "seconds": result["seconds"]}

    return {
        "corner": CORNER,
        "netlist": drive.core_digest(cells),
        "commit": git_commit(),
        "sweep": "full",
        "linear_switch_ohms": LINEAR_SWITCH_OHMS,
        **counts,
        "variants": {name: {"about": VARIANTS[name]["about"], "modes": results[name]}
                     for name in VARIANTS},
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=RUN,
                        help="sign-off run folder that holds spec/model/ff_cold and spice/")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "substitutions")
    parser.add_argument("--out", type=Path, default=RECORD)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    try:
        record = run(arguments)
    except MeasurementError as error:
        sys.exit(f"substitutions: {error}")
    arguments.out.write_text(json.dumps(record, indent=1) + "\n")
    for name, variant in record["variants"].items():
        for mode, result in variant["modes"].items():
            print(f"{name} {mode}: input P1dB {result['p1db']:.2f} dBm, small-signal gain "
                  f"{result['small_signal']:.2f} dB")


if __name__ == "__main__":
    main()
