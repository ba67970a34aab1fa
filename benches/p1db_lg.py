import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES))

from vetal import MeasurementError  # noqa: E402
from vetal import drive  # noqa: E402
from vetal.netlist import bench_inputs, uses_mismatch  # noqa: E402

import model as model_bench  # noqa: E402

RECORD = "p1db_lg.json"
MODE = "lg"


def progress(message):
    print(f"p1db_lg: {message}", file=sys.stderr, flush=True)


def main():
    try:
        # under a mismatch header every finger keeps its own draw and none are joined
        folder, header, extracted, netlist, instances, simulated = bench_inputs(progress)
        result = drive.sweep_mode(folder / MODE, header, netlist, MODE, report=progress,
                                  sweep=model_bench.SWEEP)
    except MeasurementError as error:
        sys.exit(f"p1db_lg failed: {error}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None,
        "mismatch": uses_mismatch(header),
        "netlist": drive.core_digest(extracted),
        "mos_instances": instances,
        "mos_instances_simulated": simulated,
        "sweep": asdict(model_bench.SWEEP),
        **result,
    }
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")

    figures = {
        "p1db_dbm": result["p1db"],
        "gain_db": result["small_signal"],
        "drift_db": result["drift"],
        "minutes": result["seconds"] / 60,
        "mos_instances": simulated,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
