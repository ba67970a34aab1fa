import dataclasses
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetal import MeasurementError  # noqa: E402
from vetal import drive  # noqa: E402
from vetal.netlist import bench_inputs  # noqa: E402

RECORD = "drive.json"


def progress(message):
    print(f"drive: {message}", file=sys.stderr, flush=True)


def figures(results):
    lines = []
    for mode, result in results.items():
        lines.append((f"p1db_{mode}_dbm", result["p1db"]))
        lines.append((f"gain_{mode}_db", result["small_signal"]))
        for device in drive.COLLECTORS:
            lines.append((f"{device}_swing_{mode}_pct", 100 * result["clip"][device]))
        lines.append((f"c3_low_{mode}_v", result["clip"]["c3_low"]))
        lines.append((f"c3_high_{mode}_v", result["clip"]["c3_high"]))
        lines.append((f"drift_{mode}_db", result["drift"]))
    return lines


def main():
    try:
        folder, header, extracted, netlist, instances, joined = bench_inputs(progress)
        # one folder and one core for each mode
        with ThreadPoolExecutor(max_workers=len(drive.MODES)) as pool:
            futures = {mode: pool.submit(drive.sweep_mode, folder / mode, header, netlist, mode,
                                         report=progress)
                       for mode in drive.MODES}
        results = {mode: future.result() for mode, future in futures.items()}
    except MeasurementError as error:
        sys.exit(f"drive: {error}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "netlist": drive.core_digest(extracted),
        "time_step": drive.TIME_STEP,
        "sweep": dataclasses.asdict(drive.FULL),
        "seconds": sum(result["seconds"] for result in results.values()),
        "modes": results,
    }
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures(results):
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
