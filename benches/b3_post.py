import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetal import MeasurementError, run_folder  # noqa: E402
from vetal import rf  # noqa: E402


def main():
    folder = run_folder()
    results = {}
    table = ["frequency_ghz,mode,g_ms,b_ms"]
    try:
        for mode in ("hg", "lg"):
            frequency, admittance = rf.node_admittance(folder / f"b3_{mode}.txt")
            results[f"g_b3_min_{mode}_ms"] = 1e3 * admittance.real.min()
            table += [f"{f / 1e9:.1f},{mode},{1e3 * y.real:.3f},{1e3 * y.imag:.3f}"
                      for f, y in zip(frequency, admittance)]
    except (MeasurementError, OSError) as error:
        print(f"b3_post: {error}", file=sys.stderr)
        return 1

    (folder / "b3.csv").write_text("\n".join(table) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
