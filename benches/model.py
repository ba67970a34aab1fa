import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetal import MeasurementError  # noqa: E402
from vetal import drive, model, noise, rf  # noqa: E402
from vetal.netlist import bench_inputs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "vetal.osdi"
RECORD = "model.json"
DRIVE_RECORD = "drive.json"

# a shorter transistor sweep than make drive's: trapezoidal steps of 0.5 ps, a search from
# -40 dBm, fine steps from 0.5 dB below to 2 dB above its estimate, a 50 ns jump and 4 ns steps;
# it read within 0.06 dB of make drive's low-gain sweep at the four corners in half the time
# with the low-gain cut of Q2's bias the compression at ff_cold lies 2.4 dB higher, and the
# low-gain gain there still moved 0.062 dB in the second half of a 25 ns jump and 0.050 dB
# after 30 ns, against the 0.05 dB that the routine accepts; with the deeper sink of the
# redrawn core it moved 0.052 dB in the second half of a 35 ns jump at ff_cold; with fast
# transistors and slow passives the high-gain gain reaches 26 dB and already moved 0.1 dB
# between -34 and -32 dBm
SWEEP = drive.Sweep(time_step=0.5e-12, method="trap", fine_below=0.5, fine_above=2.0,
                    jump_length=50e-9, step_length=4e-9, search_start=-40.0)

MODE_LEVEL = {"hg": "0", "lg": "{vdd}"}


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# transistor decks

def transistor_lines(header, netlist, mode):
    return drive.amplifier_lines(header, netlist, mode)


def model_lines(card, mode, vdd):
    return [
        f".param vdd={vdd}",
        card,
        "nlna rfin rfout mode 0 vetal",
        f"vmode modein 0 dc {MODE_LEVEL[mode]}",
        "rmode modein mode 1k",
    ]


def sparameter_deck(title, circuit, output, osdi=None):
    return "\n".join([
        title,
        *circuit,
        "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        "v2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
        ".control",
        "set num_threads=1",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "set wr_singlescale",
        "sp lin 239 1e9 120e9",
        "let Rbase = 50",
        f"wrs2p {output}",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(title, circuit, output, osdi=None):
    # source and load are noiseless, so the source term is 290 K at every corner; klu
    # breaks .noise
    return "\n".join([
        title,
        *circuit,
        "vin src 0 dc 0 ac 1",
        "rsource src rfin 50 noisy=0",
        "rload rfout 0 50 noisy=0",
        ".options sparse",
        ".control",
        "set num_threads=1",
        *([f"pre_osdi {osdi}"] if osdi else []),
        "noise v(rfout) vin lin 21 50e9 70e9",
        "setplot noise1",
        f"wrdata {output} inoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def sparameters(folder, prefix, circuit_of, osdi=None):
    seconds = 0.0
    for mode in drive.MODES:
        deck = sparameter_deck(f"vetal {prefix} s-parameters, {mode}", circuit_of(mode),
                               f"{prefix}_{mode}.s2p", osdi)
        seconds += drive.simulate(folder, f"{prefix}_sp_{mode}", deck)[1]
    return seconds


def noise_runs(folder, prefix, circuit_of, osdi=None):
    seconds = 0.0
    for mode in drive.MODES:
        deck = noise_deck(f"vetal {prefix} noise, {mode}", circuit_of(mode),
                          f"{prefix}_noise_{mode}.txt", osdi)
        seconds += drive.simulate(folder, f"{prefix}_noise_{mode}", deck)[1]
    return seconds


def small_signal(folder, prefix, circuit_of, osdi=None):
    """.sp and .noise in both modes."""
    seconds = sparameters(folder, prefix, circuit_of, osdi)
    seconds += noise_runs(folder, prefix, circuit_of, osdi)
    return read_small_signal(folder, prefix), seconds


def read_small_signal(folder, prefix):
    """S21 at the test frequency, the S21 curve and the noise figure of each mode."""
    results = {}
    for mode in drive.MODES:
        network = rf.read_s2p(Path(folder) / f"{prefix}_{mode}.s2p")
        rf.check_port_order(network, model.FREQUENCY)
        spectrum = noise.read_inoise(Path(folder) / f"{prefix}_noise_{mode}.txt")
        results[mode] = {
            "gain": rf.gain_db(network, model.FREQUENCY),
            "frequency": network.f,
            "s21_db": 20 * np.log10(np.abs(network.s[:, 1, 0])),
            "nf": noise.noise_figure_db(spectrum, model.FREQUENCY),
        }
    return results


# model's own sweep

def model_sweep(folder, card, mode, vdd, transistor):
    steps = model.sweep_steps(transistor["p1db"], transistor["powers"][0])
    settle = 0.1e-9
    stop = drive.schedule(settle, steps)[-1][1]
    ladder = " ".join(f"{at:.9e} {value:.6e}"
                      for at, value in drive.amplitude_points(settle, steps))
    deck = "\n".join([
        f"vetal model drive at {drive.FREQUENCY / 1e9:g} GHz, {drive.MODES[mode]}",
        *model_lines(card, mode, vdd),
        f"vamplitude amplitude 0 pwl({ladder})",
        f"btone source 0 v=v(amplitude)*sin(2*pi*{drive.FREQUENCY:g}*time)",
        f"rsource source rfin {drive.IMPEDANCE:g}",
        f"rload rfout 0 {drive.IMPEDANCE:g}",
        ".options method=trap reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"pre_osdi {OSDI}",
        f"save {drive.OUTPUT}",
        f"tran 0.1p {stop:.9e} 0 0.1p",
        *drive.measure_lines(steps, settle, clip=False),
        ".endc",
        ".end",
        "",
    ])
    log, seconds = drive.simulate(folder, f"model_drive_{mode}", deck)
    values = drive.read_measures(log, drive.measure_names(steps, settle, clip=False))
    records = drive.step_records(values, steps, settle, log, clip=False)
    drive.check_small_signal(records, drive.LINEAR_TOLERANCE, f"model {drive.MODES[mode]}")
    powers, gains = drive.curve(records)
    return {"powers": powers.tolist(), "gains": gains.tolist(),
            "p1db": drive.compression_point(powers, gains), "small_signal": float(gains[0])}, \
        seconds


def band_error(transistors, behaviour, band=model.BAND):
    """Largest S21 difference, model against transistors, over the band of the match rows."""
    inside = (transistors["frequency"] >= band[0]) & (transistors["frequency"] <= band[1])
    if not np.array_equal(transistors["frequency"], behaviour["frequency"]) or not inside.any():
        raise MeasurementError("the model and transistor s-parameters lie on different grids")
    error = np.abs(behaviour["s21_db"][inside] - transistors["s21_db"][inside])
    if not np.all(np.isfinite(error)):
        raise MeasurementError("the model or transistor S21 is not finite in the band")
    return float(np.max(error))


def curve_record(result):
    powers, gains = drive.curve(result["steps"])
    return {"powers": powers.tolist(), "gains": gains.tolist(), "p1db": result["p1db"],
            "small_signal": result["small_signal"]}


def transistor_work(folder, header, netlist):
    """The low-gain sweep and the noise runs on one core, the s-parameters and the high-gain
    sweep on the other."""
    def circuit(mode):
        return transistor_lines(header, netlist, mode)

    def first():
        sweep = drive.sweep_mode(folder / "lg", header, netlist, "lg", report=progress,
                                 sweep=SWEEP)
        return sweep, noise_runs(folder, "transistor", circuit)

    def second():
        seconds = sparameters(folder, "transistor", circuit)
        sweep = drive.sweep_mode(folder / "hg", header, netlist, "hg", report=progress,
                                 sweep=SWEEP)
        return sweep, seconds

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(first), pool.submit(second)]
    (low, low_seconds), (high, high_seconds) = (future.result() for future in futures)
    sweeps = {"lg": low, "hg": high}
    small = read_small_signal(folder, "transistor")
    seconds = low_seconds + high_seconds + low["seconds"] + high["seconds"]
    return small, sweeps, seconds


def main():
    try:
        folder, header, extracted, netlist, instances, joined = bench_inputs(progress)
        vdd = os.environ.get("SIGNOFF_VDD")
        if not vdd:
            raise MeasurementError("SIGNOFF_VDD is not set; this bench runs under signoff")
        if not OSDI.is_file():
            raise MeasurementError(f"{OSDI}: no compiled model, run make model")
        small, sweeps, seconds = transistor_work(folder, header, netlist)
        transistor = {mode: curve_record(sweeps[mode]) for mode in drive.MODES}

        fits = {mode: model.fit_mode(small[mode]["frequency"], small[mode]["s21_db"],
                                     small[mode]["nf"], transistor[mode]["powers"],
                                     transistor[mode]["gains"], transistor[mode]["p1db"])
                for mode in drive.MODES}
        parameters = model.parameters(fits)
        card = model.model_card(parameters)
        (folder / "vetal_model.spice").write_text(card + "\n")

        model_small, spent = small_signal(folder, "model", lambda mode: model_lines(card, mode, vdd),
                                          OSDI)
        model_seconds = spent
        behaviour = {}
        for mode in drive.MODES:
            behaviour[mode], spent = model_sweep(folder, card, mode, vdd, transistor[mode])
            model_seconds += spent
    except MeasurementError as error:
        sys.exit(f"model: {error}")

    figures = {
        "p1db_lg_dbm": behaviour["lg"]["p1db"],
        "model_p1db_hg_dbm": behaviour["hg"]["p1db"],
        "transistor_p1db_lg_dbm": transistor["lg"]["p1db"],
        "transistor_p1db_hg_dbm": transistor["hg"]["p1db"],
        "transistor_p1db_margin_db": transistor["lg"]["p1db"] - transistor["hg"]["p1db"],
    }
    for mode in drive.MODES:
        figures[f"gain_error_{mode}_db"] = model.gain_error_db(model_small[mode]["gain"],
                                                               small[mode]["gain"])
        figures[f"p1db_error_{mode}_db"] = abs(behaviour[mode]["p1db"] - transistor[mode]["p1db"])
        figures[f"band_error_{mode}_db"] = band_error(small[mode], model_small[mode])
    for mode in drive.MODES:
        figures[f"transistor_gain_{mode}_db"] = small[mode]["gain"]
        figures[f"model_gain_{mode}_db"] = model_small[mode]["gain"]
        figures[f"transistor_nf_{mode}_db"] = small[mode]["nf"]
        figures[f"model_nf_{mode}_db"] = model_small[mode]["nf"]
        figures[f"transistor_drift_{mode}_db"] = sweeps[mode]["drift"]
        figures[f"fit_residual_{mode}_db"] = fits[mode].saturation_residual
    figures["transistor_minutes"] = seconds / 60
    figures["mos_instances_extracted"] = instances
    figures["mos_instances_simulated"] = joined
    figures["model_minutes"] = model_seconds / 60

    digest = drive.core_digest(extracted)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    (folder / DRIVE_RECORD).write_text(json.dumps({
        "corner": corner, "netlist": digest, "time_step": SWEEP.time_step,
        "sweep": asdict(SWEEP), "seconds": sum(result["seconds"] for result in sweeps.values()),
        "modes": sweeps}, indent=1) + "\n")
    (folder / RECORD).write_text(json.dumps({
        "corner": corner, "netlist": digest, "parameters": parameters, "figures": figures,
        "transistor": transistor, "model": behaviour}, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
