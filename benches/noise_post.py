import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetal import MeasurementError, run_folder  # noqa: E402
from vetal import noise  # noqa: E402

TEST_FREQUENCY = 60e9


def main():
    try:
        spectrum = noise.read_inoise(run_folder() / "noise.txt")
        nf_hg = noise.noise_figure_db(spectrum, TEST_FREQUENCY)
    except (MeasurementError, OSError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    print(f"nf_hg_db = {nf_hg:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
