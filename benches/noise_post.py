import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetal import MeasurementError, run_folder  # noqa: E402
from vetal import noise  # noqa: E402

TEST_FREQUENCY = 60e9

# the split comes from a second .noise run at the same point, which must read the same
AGREEMENT_DB = 0.01


def main():
    folder = run_folder()
    try:
        spectrum = noise.read_inoise(folder / "noise.txt")
        nf_hg = noise.noise_figure_db(spectrum, TEST_FREQUENCY)

        plot = noise.read_raw(folder / "noise_split.raw")
        subcircuits, top = noise.read_deck(folder / "run.sp")
        shares, factor = noise.noise_split(plot, subcircuits, top, TEST_FREQUENCY)
        split_nf = 10 * math.log10(factor)
        if abs(split_nf - nf_hg) > AGREEMENT_DB:
            raise MeasurementError(f"the split reads a noise figure of {split_nf:.4f} dB against "
                                   f"{nf_hg:.4f} dB from the sweep")
    except (MeasurementError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    print(f"nf_hg_db = {nf_hg:.9g}")
    for group in noise.GROUPS:
        print(f"share_{group}_hg = {shares[group]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
