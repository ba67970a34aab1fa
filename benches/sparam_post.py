import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetal import DataFileError, MeasurementError, read_text_file, run_folder  # noqa: E402
from vetal import rf, ringing  # noqa: E402

TEST_FREQUENCY = 60e9
MATCH_BAND = (57e9, 64e9)
STABILITY_BAND = (1e9, 120e9)
BELOW_BAND = (25e9, 50e9)
BELOW_STEP = 50e6

# kick at 50 ps; first swing, then the last 0.5 ns of the 2 ns run
EARLY_WINDOW = (50e-12, 600e-12)
LATE_WINDOW = (1.5e-9, 2e-9)

# each coil runs from its collector to vdd, so the collector current is the coil's current
# negated
STAGE_COILS = {"ic_q1_ma": "i(l.xlna.xlc1.lcoil)", "ic_q2_ma": "i(l.xlna.xlc2.lcoil)",
               "ic_q3_ma": "i(l.xlna.xlc3.lcoil)"}

# when gmin and source stepping fail, ngspice takes the end of a short transient as the
# operating point and says so only in this note, so every figure of the run is refused
TRANSIENT_OP = "Transient op started"


def mode_figures(path):
    network = rf.read_s2p(path)
    rf.check_port_order(network, TEST_FREQUENCY)
    return (
        rf.gain_db(network, TEST_FREQUENCY),
        rf.worst_s11_db(network, *MATCH_BAND),
        rf.least_mu(network, *STABILITY_BAND),
        rf.gain_range_db(network, *MATCH_BAND),
    )


def input_impedance(path):
    return rf.input_impedance(rf.read_s2p(path), TEST_FREQUENCY)


def below_band_s11(path):
    network = rf.read_s2p(path)
    return rf.largest_s11(network, *BELOW_BAND, BELOW_STEP)


def mode_change(folder):
    high = rf.read_s2p(folder / "hg.s2p")
    low = rf.read_s2p(folder / "lg.s2p")
    return rf.largest_reflection_change(high, low, *MATCH_BAND)


def check_dc_solution(log):
    log = Path(log)
    if not log.is_file():
        raise DataFileError(f"{log}: no such file, so the operating point cannot be checked")
    text = log.read_text(errors="replace")
    if not any(line.startswith("Circuit:") for line in text.splitlines()):
        raise DataFileError(f"{log}: not an ngspice log")
    if TRANSIENT_OP in text:
        raise MeasurementError(f"{log}: ngspice fell back to a transient operating point, "
                               f"so the run is not at its DC operating point")


def stage_currents(folder):
    """Collector current of each stage in mA, at the high-gain DC operating point."""
    check_dc_solution(folder / "run.log")
    path = folder / "op_hg.txt"
    rows = [line.split() for line in read_text_file(path).splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise DataFileError(f"{path}: expected a line of names and one row of values")
    names, fields = rows
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise DataFileError(f"{path}: garbled values {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise DataFileError(f"{path}: value is not finite")
    columns = dict(zip(names, values))
    missing = [vector for vector in STAGE_COILS.values() if vector not in columns]
    if missing:
        raise DataFileError(f"{path}: no column {', '.join(missing)}")
    return {figure: -1e3 * columns[vector] for figure, vector in STAGE_COILS.items()}


def kick_decay(path):
    time, waves = ringing.read_waveforms(path)
    return ringing.ring_decay(time, waves, EARLY_WINDOW, LATE_WINDOW)


def figures(folder):
    gain_hg, s11_hg, mu_hg, band_hg = mode_figures(folder / "hg.s2p")
    gain_lg, s11_lg, mu_lg, _ = mode_figures(folder / "lg.s2p")
    zin_hg = input_impedance(folder / "hg.s2p")
    zin_lg = input_impedance(folder / "lg.s2p")
    decay_hg = kick_decay(folder / "kick_hg.txt")
    decay_lg = kick_decay(folder / "kick_lg.txt")
    results = {
        "gain_hg_db": gain_hg,
        "gain_lg_db": gain_lg,
        "gain_step_db": gain_hg - gain_lg,
        "s11_hg_db": s11_hg,
        "s11_lg_db": s11_lg,
        "s11_mode_change": mode_change(folder),
        "s11_max_below_hg": below_band_s11(folder / "below_hg.s2p"),
        "s11_max_below_lg": below_band_s11(folder / "below_lg.s2p"),
        "band_gain_min_hg_db": band_hg[0],
        "band_gain_max_hg_db": band_hg[1],
        "zin_real_hg_ohm": zin_hg.real,
        "zin_imag_hg_ohm": zin_hg.imag,
        "zin_real_lg_ohm": zin_lg.real,
        "zin_imag_lg_ohm": zin_lg.imag,
        **stage_currents(folder),
        "ring_decay_hg": decay_hg,
        "ring_decay_lg": decay_lg,
    }

    # mu proves stability only when the amplifier has no growing mode of its own
    for mode, decay, mu in (("hg", decay_hg, mu_hg), ("lg", decay_lg, mu_lg)):
        if ringing.has_settled(decay):
            results[f"mu_{mode}"] = mu
        else:
            print(f"sparam_post: mu_{mode} voided, the kick response did not decay", file=sys.stderr)
    return results


def main():
    try:
        results = figures(run_folder())
    except (MeasurementError, OSError) as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
