import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vetal import noise, rf  # noqa: E402

PROCESSES = 2
BELOW_BAND = (25e9, 50e9)
BELOW_STEP = 50e6
MATCH_BAND = (57e9, 64e9)
TEST_FREQUENCY = 60e9
LIMIT = 0.98

# rppd of 0.5 um width, as the base feeds
WIDTH = "0.5u"
CAPACITOR = "5.75u"

CONTROL = """.control
set num_threads=1
set wr_singlescale
{modes}
.endc
.end
"""

MODE = """{alter}
sp lin 239 1e9 120e9
let Rbase = 50
wrs2p {mode}.s2p
sp lin 501 25e9 50e9
let Rbase = 50
wrs2p below_{mode}.s2p
"""


def deck(run_deck, node, far, length):
    """A sparam or noise run deck with a shunt rppd and mim branch at a node; sparam loses its kick."""
    text = run_deck.read_text()
    head, control = text[:text.index(".control")], text[text.index(".control"):]
    branch = ""
    if length is not None:
        branch = (f"xrloss xlna.{node} nloss 0 rppd w={WIDTH} l={length}u\n"
                  f"xcloss nloss {far} cap_cmim w={CAPACITOR} l={CAPACITOR}\n")
    if "noise v(rfout)" in control:
        return head + branch + control
    head = "\n".join(line for line in head.splitlines() if not re.match(r"^ikick\d", line))
    modes = MODE.format(alter="", mode="hg") + MODE.format(alter="alterparam gmode=1\nreset",
                                                          mode="lg")
    return head + "\n" + branch + CONTROL.format(modes=modes)


def run(job):
    run_folder, folder, node, far, length = job
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_folder / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(deck(run_folder / "run.sp", node, far, length))
    # the start-up file that signoff wrote beside the run loads the kit's compiled models
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_folder.parents[2] / "spice"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")

    figures = {}
    if (folder / "noise.txt").exists():
        spectrum = noise.read_inoise(folder / "noise.txt")
        return length, {"nf_hg_db": noise.noise_figure_db(spectrum, TEST_FREQUENCY)}
    for mode in ("hg", "lg"):
        network = rf.read_s2p(folder / f"{mode}.s2p")
        below = rf.read_s2p(folder / f"below_{mode}.s2p")
        figures[f"below_{mode}"] = rf.largest_s11(below, *BELOW_BAND, BELOW_STEP)
        figures[f"s11_{mode}_db"] = rf.worst_s11_db(network, *MATCH_BAND)
        figures[f"gain_{mode}_db"] = rf.gain_db(network, TEST_FREQUENCY)
    return length, figures


def main():
    parser = argparse.ArgumentParser(description="shunt loss at a node against the below-band input")
    parser.add_argument("--run", type=Path, action="append", required=True,
                        help="a sparam or noise run folder of signoff sim (run.sp and cells.spice)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--node", default="b1", help="node of the amplifier that takes the branch")
    parser.add_argument("--far", default="0", help="node at the branch's other end")
    parser.add_argument("--lengths", type=float, nargs="+", required=True, help="rppd length, um")
    args = parser.parse_args()

    jobs = []
    for run_folder in args.run:
        name = f"{run_folder.parent.name}_{run_folder.name}"
        jobs.append((run_folder, args.out / name / "none", args.node, args.far, None))
        jobs += [(run_folder, args.out / name / f"l{length:g}", args.node, args.far, length)
                 for length in args.lengths]
    with ThreadPoolExecutor(PROCESSES) as pool:
        results = list(pool.map(run, jobs))

    print("run length_um figures")
    for (run_folder, _, _, _, _), (length, figures) in zip(jobs, results):
        values = " ".join(f"{name}={value:.5f}" for name, value in figures.items())
        print(f"{run_folder.parent.name}_{run_folder.name} {'none' if length is None else f'{length:g}'} {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
