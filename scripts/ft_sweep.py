import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BOLTZMANN = 1.380649e-23
T0 = 290.0

PDK_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK_DIR / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_DIR / "libs.tech" / "ngspice" / ".spiceinit"

CORNERS = [
    {"name": "tt", "hbt": "hbt_typ", "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ",
     "vdd": 1.20, "temp": 27},
    {"name": "ss_hot", "hbt": "hbt_wcs", "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs",
     "vdd": 1.14, "temp": 105},
    {"name": "ff_cold", "hbt": "hbt_bcs", "mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs",
     "vdd": 1.26, "temp": -40},
    {"name": "ss_cold", "hbt": "hbt_wcs", "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs",
     "vdd": 1.14, "temp": -40},
]

EMITTERS = 4
VCE = 1.1
DENSITIES = np.logspace(math.log10(0.05e-3), math.log10(3e-3), 25)
TABLE_DENSITIES = [0.3e-3, 0.45e-3, 0.6e-3, 1.0e-3, 1.5e-3, 2.0e-3]
SPREAD_DENSITIES = [0.45e-3, 1.0e-3]

FT_FREQUENCIES = [10e9, 20e9, 30e9, 40e9]
FT_FREQUENCY = 20e9
NOISE_FREQUENCY = 60e9

# source impedances for the noise fit, spread around the expected optimum
SOURCES = [(25, 0), (50, 0), (100, 0), (200, 0), (50, 50), (50, -50), (100, 100), (100, -100)]
SOURCE_INDUCTANCE = 0.5e-9

VBE_START, VBE_STOP, VBE_STEP = 0.5, 1.25, 0.002

CHECK_SERIES = 20.0
CHECK_SHUNT = 200.0
CHECK_INDUCTANCE = 0.1e-9


def corner_libraries(corner):
    return "\n".join([
        f".lib {MODELS}/cornerHBT.lib {corner['hbt']}",
        f".lib {MODELS}/cornerMOSlv.lib {corner['mos']}",
        f".lib {MODELS}/cornerRES.lib {corner['res']}",
        f".lib {MODELS}/cornerCAP.lib {corner['cap']}",
    ])


def series_capacitance(reactance):
    omega = 2 * math.pi * NOISE_FREQUENCY
    return 1 / (omega * (omega * SOURCE_INDUCTANCE - reactance))


def dc_deck(corner):
    return f"""* npn13G2 collector current against vbe, {corner['name']}
{corner_libraries(corner)}
.temp {corner['temp']}
vbe b 0 {VBE_START}
vce c 0 {VCE}
xq c b 0 0 npn13G2 Nx={EMITTERS}
.control
set num_threads=1
dc vbe {VBE_START} {VBE_STOP} {VBE_STEP}
let ic = -i(vce)
wrdata ic.txt ic
.endc
.end
"""


def small_signal_deck(corner, bias_voltages):
    lines = [
        f"* npn13G2 h21 and noise parameters, {corner['name']}",
        corner_libraries(corner),
        f".temp {corner['temp']}",
        ".options sparse",
        "",
        "* bias through ideal chokes so that neither source loads the ports",
        f"vbe bias 0 {bias_voltages[0]:.6f}",
        "lbias bias b 1",
        f"vce supply 0 {VCE}",
        "lsupply supply c 1",
        "",
        "* the base branch and load are shared by the h21 and noise runs",
        "iin 0 b dc 0 ac 0",
        "vsource source 0 dc 0 ac 1",
        "rsource source s1 50 noisy=0",
        f"lsource s1 s2 {SOURCE_INDUCTANCE}",
        "csource s2 b 1p",
        "ccouple c out 1",
        "rload out meter 50 noisy=0",
        "vmeter meter 0 dc 0",
        "",
        f"xq c b 0 0 npn13G2 Nx={EMITTERS}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, voltage in enumerate(bias_voltages):
        lines += [
            f"alter vbe dc = {voltage:.6f}",
            "destroy all",
            "op",
            f"echo \"op {index} $&vce#branch\"",
            "",
            "alter iin ac = 1",
            "alter vsource ac = 0",
            "alter rsource = 1e12",
            "alter rload = 1e-6",
            "destroy all",
            f"ac lin {len(FT_FREQUENCIES)} {FT_FREQUENCIES[0]} {FT_FREQUENCIES[-1]}",
            "let h21 = mag(i(vmeter))",
            f"echo \"h21 {index} $&h21\"",
            "",
            "alter iin ac = 0",
            "alter vsource ac = 1",
            "alter rload = 50",
        ]
        for source, (resistance, reactance) in enumerate(SOURCES):
            lines += [
                f"alter rsource = {resistance}",
                f"alter csource = {series_capacitance(reactance):.6e}",
                "destroy all",
                f"noise v(out) vsource lin 1 {NOISE_FREQUENCY} {NOISE_FREQUENCY}",
                f"echo \"noise {index} {source} $&inoise_spectrum\"",
            ]
        lines.append("")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_deck():
    return f"""* noise fit check on a series and shunt resistor section
.temp {T0 - 273.15}
.options sparse
vsource source 0 dc 0 ac 1
rsource source s1 50 noisy=0
lsource s1 s2 {SOURCE_INDUCTANCE}
csource s2 a 1p
lseries a b {CHECK_INDUCTANCE}
rseries b out {CHECK_SERIES}
rshunt out 0 {CHECK_SHUNT}
.control
set num_threads=1
""" + "\n".join(
        f"alter rsource = {resistance}\n"
        f"alter csource = {series_capacitance(reactance):.6e}\n"
        "destroy all\n"
        f"noise v(out) vsource lin 1 {NOISE_FREQUENCY} {NOISE_FREQUENCY}\n"
        f"echo \"noise 0 {source} $&inoise_spectrum\""
        for source, (resistance, reactance) in enumerate(SOURCES)
    ) + "\n.endc\n.end\n"


def check_expected():
    fmin = (1 + 2 * CHECK_SERIES / CHECK_SHUNT
            + 2 * math.sqrt(CHECK_SERIES * (CHECK_SERIES + CHECK_SHUNT)) / CHECK_SHUNT)
    zopt = complex(math.sqrt(CHECK_SERIES * (CHECK_SERIES + CHECK_SHUNT)),
                   -2 * math.pi * NOISE_FREQUENCY * CHECK_INDUCTANCE)
    rn = CHECK_SERIES + abs(complex(CHECK_SERIES, -zopt.imag)) ** 2 / CHECK_SHUNT
    return fmin, rn, zopt


def start(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_DIR.parent), OMP_NUM_THREADS="1")
    # keep stderr apart, its convergence notes would split the echoed results
    logs = (open(folder / "run.log", "w"), open(folder / "run.err", "w"))
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=logs[0],
                               stderr=logs[1], env=environment)
    return process, logs


def finish(jobs):
    failed = []
    for folder, (process, logs) in jobs.items():
        process.wait()
        for log in logs:
            log.close()
        if process.returncode != 0:
            failed.append(str(folder))
    if failed:
        sys.exit("ngspice failed in " + ", ".join(failed))


def read_echoes(folder):
    records = {}
    for line in (folder / "run.log").read_text().splitlines():
        words = line.strip().strip("\"").split()
        if not words or words[0] not in ("op", "h21", "noise"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            continue
        if words[0] == "noise":
            if len(values) == 3:
                records[("noise", int(values[0]), int(values[1]))] = values[2]
        elif words[0] == "op" and len(values) == 2:
            records[("op", int(values[0]))] = values[1]
        elif words[0] == "h21" and len(values) == 1 + len(FT_FREQUENCIES):
            records[("h21", int(values[0]))] = values[1:]
    return records


def fit_noise(spectra):
    """Fmin, Rn, Zopt from F*Gs = a*Gs + Rn*|Ys|^2 + c*Bs + d; None if unphysical."""
    rows, rhs = [], []
    for (resistance, reactance), spectrum in zip(SOURCES, spectra):
        factor = 1 + spectrum ** 2 / (4 * BOLTZMANN * T0 * resistance)
        admittance = 1 / complex(resistance, reactance)
        rows.append([admittance.real, abs(admittance) ** 2, admittance.imag, 1.0])
        rhs.append(factor * admittance.real)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    a, rn, c, d = solution
    if rn <= 0:
        return None
    bopt = -c / (2 * rn)
    gopt_squared = d / rn - bopt ** 2
    if gopt_squared <= 0:
        return None
    gopt = math.sqrt(gopt_squared)
    fmin = a + 2 * rn * gopt
    if fmin < 1:
        return None
    return fmin, rn, 1 / complex(gopt, bopt)


def run_check(build):
    folder = build / "check"
    finish({folder: start(folder, check_deck())})
    records = read_echoes(folder)
    spectra = [records.get(("noise", 0, source)) for source in range(len(SOURCES))]
    if None in spectra:
        sys.exit("noise fit check: missing ngspice results")
    fitted = fit_noise(spectra)
    if fitted is None:
        sys.exit("noise fit check: fit failed")
    expected = check_expected()
    fmin, rn, zopt = fitted
    errors = [abs(fmin - expected[0]) / expected[0], abs(rn - expected[1]) / expected[1],
              abs(zopt - expected[2]) / abs(expected[2])]
    if max(errors) > 1e-3:
        sys.exit(f"noise fit check: got Fmin {fmin:.4f} Rn {rn:.2f} Zopt {zopt:.2f}, "
                 f"expected Fmin {expected[0]:.4f} Rn {expected[1]:.2f} Zopt {expected[2]:.2f}")
    return fitted, expected


def bias_voltages(folder):
    data = np.loadtxt(folder / "ic.txt")
    voltage, current = data[:, 0], data[:, 1]
    keep = current > 0
    voltage, current = voltage[keep], current[keep]
    if len(current) < 2 or np.any(np.diff(current) <= 0):
        sys.exit(f"{folder}: collector current is not monotonic in vbe")
    targets = DENSITIES * EMITTERS
    inside = (targets >= current[0]) & (targets <= current[-1])
    return np.interp(np.log(targets[inside]), np.log(current), voltage), int(np.sum(~inside))


def analyse(corner, records, count):
    points = []
    dropped = 0
    for index in range(count):
        current = records.get(("op", index))
        h21 = records.get(("h21", index))
        if current is None or h21 is None:
            dropped += 1
            continue
        density = -current / EMITTERS
        ft = {f: f * h for f, h in zip(FT_FREQUENCIES, h21)}
        spectra = [records.get(("noise", index, source)) for source in range(len(SOURCES))]
        fitted = None if None in spectra else fit_noise(spectra)
        points.append({"density": density, "ft": ft, "noise": fitted})
    if not points:
        sys.exit(f"{corner['name']}: no operating point converged")
    return points, dropped


def log_interpolate(densities, values, density):
    densities = np.asarray(densities)
    if density < densities[0] or density > densities[-1]:
        return None
    return float(np.interp(math.log(density), np.log(densities), values))


def summarise(corner, points):
    densities = [p["density"] for p in points]
    ft = [p["ft"][FT_FREQUENCY] for p in points]
    peak = int(np.argmax(ft))
    noisy = [p for p in points if p["noise"] is not None]
    if not noisy:
        sys.exit(f"{corner['name']}: no noise parameters could be fitted")
    nf = [10 * math.log10(p["noise"][0]) for p in noisy]
    quiet = int(np.argmin(nf))
    spread = []
    for p in points:
        values = [p["ft"][f] for f in FT_FREQUENCIES if f != FT_FREQUENCY]
        spread.append(max(abs(v / p["ft"][FT_FREQUENCY] - 1) for v in values))
    return {
        "densities": densities,
        "ft": ft,
        "peak_ft": ft[peak],
        "peak_density": densities[peak],
        "nf_densities": [p["density"] for p in noisy],
        "nf": nf,
        "best_nf": nf[quiet],
        "best_nf_density": noisy[quiet]["density"],
        "best_zopt": noisy[quiet]["noise"][2],
        "best_rn": noisy[quiet]["noise"][1],
        "ft_spread": spread,
        "nf_missing": len(points) - len(noisy),
    }


def plot(summaries, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNERS:
        summary = summaries[corner["name"]]
        milliamps = np.array(summary["densities"]) * 1e3
        line, = top.plot(milliamps, np.array(summary["ft"]) / 1e9, label=corner["name"])
        top.plot(summary["peak_density"] * 1e3, summary["peak_ft"] / 1e9, "o",
                 color=line.get_color())
        bottom.plot(np.array(summary["nf_densities"]) * 1e3, summary["nf"],
                    color=line.get_color(), label=corner["name"])
        bottom.plot(summary["best_nf_density"] * 1e3, summary["best_nf"], "o",
                    color=line.get_color())
    top.set_xscale("log")
    top.set_ylabel("fT (GHz)")
    top.set_title(f"npn13G2 Nx={EMITTERS}, Vce = {VCE} V (scripts/ft_sweep.py)", fontsize=10)
    bottom.set_ylabel("NFmin at 60 GHz (dB)")
    bottom.set_xlabel("collector current per emitter (mA)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def format_value(value, pattern):
    return "n/a" if value is None else pattern.format(value)


def rst_table(header, rows):
    table = [header] + rows
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def write_table(summaries, notes, check, path):
    lines = [
        ".. generated by scripts/ft_sweep.py, do not edit",
        "",
        "npn13G2 transit frequency and noise",
        "===================================",
        "",
        f"The three common-emitter stages of VETAL use npn13G2. This page sizes their "
        f"bias from one device with Nx = {EMITTERS} at Vce = {VCE} V, with self-heating on, "
        f"and quotes every current per emitter. The transit frequency is f times the "
        f"magnitude of h21 at {FT_FREQUENCY / 1e9:.0f} GHz with the collector shorted. "
        f"The minimum noise figure at {NOISE_FREQUENCY / 1e9:.0f} GHz comes from noise runs "
        f"with {len(SOURCES)} noiseless source impedances and a least-squares fit of the "
        f"noise parameters.",
        "",
        ".. figure:: plots/ft.png",
        "",
        "   Transit frequency and minimum noise figure against current per emitter, "
        "generated by scripts/ft_sweep.py. Dots mark the peak fT and the least NFmin.",
        "",
        "Corners",
        "-------",
        "",
    ]
    header = ["corner", "HBT", "temp (C)", "peak fT (GHz)", "at (mA)", "NFmin (dB)", "at (mA)",
              "Zopt (ohm)"]
    rows = []
    for corner in CORNERS:
        summary = summaries[corner["name"]]
        zopt = summary["best_zopt"]
        rows.append([
            corner["name"], corner["hbt"], f"{corner['temp']}",
            f"{summary['peak_ft'] / 1e9:.0f}", f"{summary['peak_density'] * 1e3:.2f}",
            f"{summary['best_nf']:.2f}", f"{summary['best_nf_density'] * 1e3:.2f}",
            f"{zopt.real:.0f}{zopt.imag:+.0f}j",
        ])
    lines += rst_table(header, rows)
    lines += ["", "Bias points", "-----------", ""]
    header = ["corner"] + [f"{d * 1e3:g} mA" for d in TABLE_DENSITIES]
    rows = []
    for corner in CORNERS:
        summary = summaries[corner["name"]]
        ft_row, nf_row = [f"{corner['name']} fT (GHz)"], [f"{corner['name']} NFmin (dB)"]
        for density in TABLE_DENSITIES:
            ft = log_interpolate(summary["densities"], summary["ft"], density)
            nf = log_interpolate(summary["nf_densities"], summary["nf"], density)
            ft_row.append(format_value(None if ft is None else ft / 1e9, "{:.0f}"))
            nf_row.append(format_value(nf, "{:.2f}"))
        rows += [ft_row, nf_row]
    lines += rst_table(header, rows)
    lines += [
        "",
        "Corner spread",
        "-------------",
        "",
        "The gain window of the amplifier follows the ratio of fT at the outer corners to "
        "fT at tt for the same current per emitter.",
        "",
    ]
    header = ["current (mA)", "ss_hot / tt", "ff_cold / tt"]
    rows = []
    reference = summaries["tt"]
    for density in SPREAD_DENSITIES:
        base = log_interpolate(reference["densities"], reference["ft"], density)
        row = [f"{density * 1e3:g}"]
        for name in ("ss_hot", "ff_cold"):
            other = log_interpolate(summaries[name]["densities"], summaries[name]["ft"], density)
            row.append("n/a" if base is None or other is None else f"{other / base:.3f}")
        rows.append(row)
    lines += rst_table(header, rows)
    fitted, expected = check
    lines += [
        "",
        "Notes",
        "-----",
        "",
        f"The noise fit is checked on every run against a series {CHECK_SERIES:g} ohm and shunt "
        f"{CHECK_SHUNT:g} ohm resistor section behind {CHECK_INDUCTANCE * 1e9:g} nH at 290 K. "
        f"It returns Fmin {fitted[0]:.4f}, Rn {fitted[1]:.2f} ohm and Zopt "
        f"{fitted[2].real:.2f}{fitted[2].imag:+.2f}j ohm against {expected[0]:.4f}, "
        f"{expected[1]:.2f} ohm and {expected[2].real:.2f}{expected[2].imag:+.2f}j ohm by hand.",
        "",
    ]
    lines += notes
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    build = arguments.build

    check = run_check(build)

    # bias search
    jobs = {build / corner["name"] / "dc": start(build / corner["name"] / "dc", dc_deck(corner))
            for corner in CORNERS}
    finish(jobs)
    biases, outside = {}, {}
    for corner in CORNERS:
        biases[corner["name"]], outside[corner["name"]] = bias_voltages(build / corner["name"] / "dc")
        if len(biases[corner["name"]]) == 0:
            sys.exit(f"{corner['name']}: dc sweep reached none of the target currents")

    # small signal and noise
    jobs = {build / corner["name"] / "ac": start(build / corner["name"] / "ac",
                                                 small_signal_deck(corner, biases[corner["name"]]))
            for corner in CORNERS}
    finish(jobs)

    summaries, notes = {}, []
    for corner in CORNERS:
        name = corner["name"]
        records = read_echoes(build / name / "ac")
        points, dropped = analyse(corner, records, len(biases[name]))
        summaries[name] = summarise(corner, points)
        lost = dropped + outside[name]
        if lost:
            notes.append(f"At {name}, {lost} of {len(DENSITIES)} bias points did not converge "
                         f"with self-heating and are left out.")
        if summaries[name]["nf_missing"]:
            notes.append(f"At {name}, the noise fit failed at {summaries[name]['nf_missing']} "
                         f"bias points, which are left out of the NFmin curve.")

    worst = max(max(s["ft_spread"]) for s in summaries.values())
    notes.append(f"Between {FT_FREQUENCIES[0] / 1e9:.0f} and {FT_FREQUENCIES[-1] / 1e9:.0f} GHz, "
                 f"f times h21 stays within {worst * 100:.1f} % of its value at "
                 f"{FT_FREQUENCY / 1e9:.0f} GHz over the whole sweep.")
    notes.append(f"Vce is held at {VCE} V in every corner, below the lowest supply of "
                 f"{min(c['vdd'] for c in CORNERS):.2f} V.")

    plot(summaries, arguments.out / "plots" / "ft.png")
    write_table(summaries, [note + "\n" for note in notes], check, arguments.out / "ft_table.rst")

    for corner in CORNERS:
        summary = summaries[corner["name"]]
        print(f"{corner['name']}: peak fT {summary['peak_ft'] / 1e9:.0f} GHz at "
              f"{summary['peak_density'] * 1e3:.2f} mA, NFmin {summary['best_nf']:.2f} dB at "
              f"{summary['best_nf_density'] * 1e3:.2f} mA")


if __name__ == "__main__":
    main()
