import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

SCRIPTS = Path(__file__).resolve().parent
ROOT = SCRIPTS.parent
for folder in (SCRIPTS, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from drive_sweep import AGREEMENT, agrees  # noqa: E402
from ft_sweep import rst_table  # noqa: E402
from vetal import MeasurementError, noise, rf  # noqa: E402

CONFIG = "signoff/vetal.toml"
CORE_CONFIG = "signoff/vetal_core.toml"
RANGE_CONFIG = "signoff/vetal_range.toml"
PENDING = "signoff/pending"
CORE = "vetal_core"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
TYPICAL = "tt"
MODES = {"hg": "high gain", "lg": "low gain"}
MATCH_BAND = (57e9, 64e9)
TEST_FREQUENCY = 60e9
PLOT_BAND = (40e9, 80e9)
COMPRESSION = 1.0
DPI = 100

# the mirror ratio that the bias was designed to hold over the corners
MIRROR_AIM = 0.05

PARAMETERS = {
    "gain": ("S21 at the centre", "dB", 1.0, 2),
    "fc": ("centre frequency", "GHz", 1e9, 2),
    "bw": ("3 dB bandwidth", "GHz", 1e9, 2),
    "nf": ("noise figure", "dB", 1.0, 2),
    "vsat": ("input amplitude scale of the saturation", "mV", 1e-3, 1),
    "p": ("Rapp smoothness", "", 1.0, 2),
}

LNA_PORTS = {
    "rfin": ("input", "50 ohm RF input, DC-blocked inside the core"),
    "rfout": ("output", "RF output into a 50 ohm load, not matched to it, DC path to vss through "
                        "Lout"),
    "vdd": ("supply", "{vdd}, held at AC ground at the port (no vdd decoupling inside)"),
    "vss": ("ground", ""),
    "iref": ("bias", "reference current sunk by the bench, {iref}"),
    "mode": ("input", "static level, 0 for high gain and vdd for low gain"),
}

CORE_PINS = {
    "rfin": "RF input, to the source through 50 ohm",
    "rfout": "RF output, to Lout and the 50 ohm load",
    "xin": "Lb, from the input capacitor Cin",
    "b1": "Lb, to the base of Q1",
    "e1": "Le, emitter of Q1",
    "c1": "Lc1, collector of Q1",
    "c2": "Lc2, collector of Q2",
    "c3": "Lc3, collector of Q3 and the c3 low-gain shunt",
    "vdd": "supply",
    "vss": "ground of the bias, the stage-1 reference, the gate capacitors of the shunts and "
           "the substrate",
    "vss_stage2": "ground return of Q2, its reference pair and their decoupling",
    "vss_stage3": "ground return of Q3, its reference pair and their decoupling",
    "vss_shunt1": "ground return of the c1 low-gain shunt",
    "vss_shunt3": "ground return of the c3 low-gain shunt",
    "vss_output": "ground return of the output damping resistor",
    "iref": "bench reference current",
    "mode": "mode level",
}

MODEL_FIGURES = ["p1db_lg_dbm", "gain_error_hg_db", "gain_error_lg_db", "band_error_hg_db",
                 "band_error_lg_db", "transistor_p1db_lg_dbm", "transistor_p1db_hg_dbm",
                 "transistor_gain_hg_db", "transistor_gain_lg_db", "transistor_nf_hg_db",
                 "model_p1db_hg_dbm", "model_gain_hg_db", "model_gain_lg_db", "model_nf_hg_db"]
MODEL_ROWS = ["model_gain_hg", "model_gain_lg", "model_band_hg", "model_band_lg", "model_p1db_lg",
              "model_p1db_lg_held", "model_p1db_fit_hg", "model_p1db_fit_lg"]
MODEL_FILES = ["transistor_hg.s2p", "transistor_lg.s2p", "model_hg.s2p", "model_lg.s2p",
               "transistor_noise_hg.txt", "model_noise_hg.txt", "drive.json"]

NETLISTS = {"extracted": "extracted core", "schematic": "schematic"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0


@dataclass(frozen=True)
class Characteristic:
    label: str
    condition: str
    unit: str
    digits: int
    bench: str
    figure: str
    row: str = ""
    stretch: str = ""
    model: bool = False
    # a mode whose Touchstone file of the sparam testbench gives the worst S22, which the
    # testbench writes but prints no figure of
    s22_mode: str = ""


CHARACTERISTICS = [
    Characteristic("gain S21 at 60 GHz", "high gain", "dB", 1, "sparam", "gain_hg_db", "gain_hg"),
    Characteristic("gain S21 at 60 GHz", "low gain", "dB", 1, "sparam", "gain_lg_db"),
    Characteristic("gain step", "high less low gain", "dB", 1, "sparam", "gain_step_db",
                   "gain_step"),
    Characteristic("worst S11, 57 to 64 GHz", "high gain", "dB", 1, "sparam", "s11_hg_db", "s11_hg",
                   "s11_hg_stretch"),
    Characteristic("worst S11, 57 to 64 GHz", "low gain", "dB", 1, "sparam", "s11_lg_db", "s11_lg",
                   "s11_lg_stretch"),
    Characteristic("largest change of S11 between the modes, 57 to 64 GHz",
                   "high less low gain, complex, linear", "", 3, "sparam", "s11_mode_change"),
    Characteristic("worst S22, 57 to 64 GHz", "high gain", "dB", 1, "sparam", "s22_hg_db",
                   s22_mode="hg"),
    Characteristic("worst S22, 57 to 64 GHz", "low gain", "dB", 1, "sparam", "s22_lg_db",
                   s22_mode="lg"),
    Characteristic("least mu, 1 to 120 GHz", "high gain", "", 2, "sparam", "mu_hg", "mu_hg"),
    Characteristic("least mu, 1 to 120 GHz", "low gain", "", 2, "sparam", "mu_lg", "mu_lg"),
    Characteristic("noise figure at 60 GHz", "high gain, source at 290 K", "dB", 2, "noise",
                   "nf_hg_db", "nf_hg", "nf_hg_typ_stretch"),
    Characteristic("supply power", "high gain, settled", "mW", 1, "function", "power_hg_mw",
                   "power_hg"),
    Characteristic("input P1dB at 60 GHz", "low gain", "dBm", 2, "model", "transistor_p1db_lg_dbm",
                   "p1db_lg"),
    Characteristic("input P1dB at 60 GHz", "high gain", "dBm", 2, "model",
                   "transistor_p1db_hg_dbm"),
    Characteristic("input P1dB at 60 GHz", "low gain", "dBm", 2, "model", "p1db_lg_dbm",
                   "model_p1db_lg", model=True),
    Characteristic("input P1dB at 60 GHz", "high gain", "dBm", 2, "model", "model_p1db_hg_dbm",
                   model=True),
    Characteristic("PMOS mirror margin", "least output over its saturation voltage", "V", 3,
                   "function", "pmos_headroom_v", "pmos_headroom"),
]

MISMATCH = [
    ("gain S21 at 60 GHz, high gain", "gain_hg_mismatch", 1),
    ("gain S21 at 60 GHz, high gain", "gain_hg_mismatch_slow", 1),
    ("gain step", "gain_step_mismatch", 1),
    ("gain step", "gain_step_mismatch_extremes", 1),
    ("worst S11, 57 to 64 GHz, high gain", "s11_hg_mismatch_extremes", 1),
    ("worst S11, 57 to 64 GHz, low gain", "s11_lg_mismatch_extremes", 1),
    ("noise figure at 60 GHz, high gain", "nf_hg_mismatch", 2),
    ("noise figure at 60 GHz, high gain", "nf_hg_mismatch_hot", 2),
]

# the rows of the crossings, in the order of their table
CROSSING_COLUMNS = [
    ("gain HG (dB)", "gain_hg", 2),
    ("NF (dB)", "nf_hg", 2),
    ("S11 HG (dB)", "s11_hg", 2),
    ("S11 LG (dB)", "s11_lg", 2),
    ("step (dB)", "gain_step", 2),
    ("mu HG", "mu_hg", 2),
    ("mu LG", "mu_lg", 2),
    ("abs(S11) below, HG", "s11_below_hg", 3),
    ("abs(S11) below, LG", "s11_below_lg", 3),
]

NOISE_GROUPS = [("Q1", "q1"), ("Q2", "q2"), ("Q3", "q3"), ("coils", "coils"),
                ("the rest", "rest")]

BIAS = [
    ("Q1", "q1_ma", "emitters"),
    ("Q2", "q2_ma", "emitters"),
    ("Q3", "q3_ma", "emitters"),
    ("Q1, low gain", "q1_lg_ma", "emitters"),
    ("Q2, low gain", "q2_lg_ma", "emitters"),
    ("Q3, low gain", "q3_lg_ma", "emitters"),
    ("mirror output to the stage-1 reference", "mirror1_ma", "fingers"),
    ("mirror output to the stage-2 reference", "mirror2_ma", "fingers"),
    ("mirror output to the stage-3 reference", "mirror3_ma", "fingers"),
]

STAGE_CURRENTS = [("Q1 (mA)", "ic_q1_ma"), ("Q2 (mA)", "ic_q2_ma"), ("Q3 (mA)", "ic_q3_ma")]

# each planted fault's slip, in the words of the datasheet
FAULTS = {
    "switch_rsh_at_drain": "Rsh moved from the switch source to between Cs and the switch drain, "
                           "in the shunt cell and the layout script, so both shunts carry it",
    "c1_shunt_gate_low": "the c1 shunt's gate resistor tied to vss in place of the mode pin, in "
                         "the schematic and the layout script, so the c1 shunt stays off in "
                         "low gain",
    "switch_ground_via": "the Via1 array under the ground stack of the c3 shunt left out of the "
                         "layout script, so its Rsh has no ground",
}


# inputs

def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file ({what})")
    return path


def read_json(path, what):
    path = need_file(path, what)
    try:
        return json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: not {what} ({error})") from None


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{where}: {value!r} is not a number")
    return float(value)


def read_toml(path):
    try:
        return tomllib.loads(need_file(ROOT / path, "configuration").read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_config(path, needed=CORNERS):
    """Rows and corners of a configuration, with the files that it includes."""
    config = read_toml(path)
    included = config.get("include", [])
    parts = [read_toml(name) for name in ([included] if isinstance(included, str) else included)]
    parts.append(config)
    rows, corners = {}, {}
    for part in parts:
        for entry in part.get("spec", []):
            rows[entry["name"]] = Row(entry["name"], entry.get("figure", ""), entry.get("min"),
                                      entry.get("max"), entry.get("unit", ""),
                                      entry.get("about", ""), entry.get("stretch", False),
                                      tuple(entry.get("corners", ())), entry.get("samples", 0))
        for entry in part.get("corner", []):
            corners[entry["name"]] = entry
    missing = [corner for corner in needed if corner not in corners]
    if missing:
        raise MeasurementError(f"{path}: no corner {', '.join(missing)}")
    return config, rows, corners


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}{unit}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}{unit}"
    else:
        text = f"at most {row.maximum:g}{unit}"
    if row.corners and set(row.corners) != set(CORNERS):
        text += " at " + ", ".join(row.corners)
    return text


def printed_figures(folder):
    """Figures that a deck and its post script printed as name = number."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if log == "run.log":
            need_file(path, "log of the testbench run")
        elif not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    pass
    return figures


class Run:
    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.config = config
        self.report = read_json(self.folder / "report.json",
                                f"the report of signoff run {config}")
        self.values = self._read_values()
        self._figures = {}
        self._models = {}
        self._networks = {}

    def _read_values(self):
        path = need_file(self.folder / "spec" / "values.csv",
                         f"the row values of signoff run {self.config}")
        values = {}
        self.netlists = set()
        with open(path, newline="") as stream:
            for line, entry in enumerate(csv.DictReader(stream), start=2):
                try:
                    values.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
                    self.netlists.add(entry["netlist"])
                except (KeyError, TypeError, ValueError):
                    raise MeasurementError(f"{path}, line {line}: not a row value") from None
        return values

    @property
    def verdict(self):
        return self.report.get("verdict", "")

    def check(self, name):
        checks = self.report.get("checks", {})
        if name not in checks:
            raise MeasurementError(f"{self.folder / 'report.json'}: no {name} check, so the run "
                                   f"was partial or failed before it")
        return checks[name]

    def row_verdict(self, row):
        if row.stretch:
            for note in self.check("spec").get("notes", []):
                match = re.match(rf"stretch row {re.escape(row.name)}, (\w+)", note)
                if match:
                    return "met" if match[1] == "met" else "not met"
        else:
            for item in self.check("spec").get("items", []):
                if item.get("name") == row.name:
                    return {"pass": "met", "fail": "not met"}.get(item["status"], "not measured")
        raise MeasurementError(f"{self.folder / 'report.json'}: no verdict on row {row.name}")

    def row_values(self, row):
        found = self.values.get(row.name)
        if not found:
            raise MeasurementError(f"{self.folder / 'spec' / 'values.csv'}: no values of row "
                                   f"{row.name}")
        return found

    def bench_folder(self, bench, corner):
        return self.folder / "spec" / bench / corner

    def figure(self, bench, corner, name):
        if bench == "model":
            figures = self.model(corner)["figures"]
            where = self.bench_folder(bench, corner) / "model.json"
        else:
            key = (bench, corner)
            if key not in self._figures:
                self._figures[key] = printed_figures(self.bench_folder(bench, corner))
            figures = self._figures[key]
            where = self.bench_folder(bench, corner) / "run.log"
        if name not in figures:
            raise MeasurementError(f"{where}: the {bench} testbench printed no {name}")
        return finite(figures[name], f"{where}, {name}")

    def sparameters(self, corner, mode):
        key = (corner, mode)
        if key not in self._networks:
            self._networks[key] = rf.read_s2p(self.bench_folder("sparam", corner) / f"{mode}.s2p")
        return self._networks[key]

    def worst_s22_db(self, corner, mode):
        network = self.sparameters(corner, mode)
        rf.check_port_order(network, TEST_FREQUENCY)
        return finite(rf.worst_s22_db(network, *MATCH_BAND), f"{network.name}, worst S22")

    def model(self, corner):
        if corner not in self._models:
            self._models[corner] = read_model(self.bench_folder("model", corner), corner)
        return self._models[corner]

    def kind(self):
        """Whether the rows ran on the extracted layout or on the schematic."""
        if self.netlists == {"schematic"}:
            return "schematic"
        layouts = [path for path in self.report.get("inputs", {}) if path.endswith(".gds")]
        if self.netlists <= {"layout", "configured"} and (layouts or self.netlists == {"layout"}):
            return "extracted"
        if self.netlists == {"configured"}:
            return "schematic"
        raise MeasurementError(f"{self.folder}: rows ran on {', '.join(sorted(self.netlists))}, "
                               f"not on one netlist")


def read_model(folder, corner):
    path = folder / "model.json"
    record = read_json(path, "a record of the model testbench")
    for name in MODEL_FILES:
        need_file(folder / name, "written by the model testbench")
    try:
        if record["corner"] != corner:
            raise MeasurementError(f"{path}: record of corner {record['corner']!r}, not {corner}")
        str(record["netlist"])
        for mode in MODES:
            for name in ("gain", "fc", "bw", "nf", "vsat", "p"):
                finite(record["parameters"][f"{name}_{mode}"], f"{path}, {name}_{mode}")
        for name in MODEL_FIGURES:
            finite(record["figures"][name], f"{path}, {name}")
        for side in ("transistor", "model"):
            for mode in MODES:
                sweep = record[side][mode]
                powers = [finite(value, f"{path}, {side} {mode}") for value in sweep["powers"]]
                gains = [finite(value, f"{path}, {side} {mode}") for value in sweep["gains"]]
                if len(powers) != len(gains) or len(powers) < 2:
                    raise MeasurementError(f"{path}: {side} {mode} has no curve")
                finite(sweep["p1db"], f"{path}, {side} {mode} p1db")
                finite(sweep["small_signal"], f"{path}, {side} {mode} small_signal")
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a record of the model testbench, {error!r} is "
                               f"missing or malformed") from None
    return record


def read_pending():
    path = need_file(ROOT / PENDING, "the list of open items")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def subcircuit_pins(path, name):
    text = need_file(ROOT / path, "a cell").read_text()
    # a SPICE line goes on over lines that start with +
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)", text)
    if not match:
        raise MeasurementError(f"{path}: no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]


def cell_count(path, pattern, what):
    match = re.search(pattern, need_file(ROOT / path, "a cell").read_text(), re.I | re.M)
    if not match:
        raise MeasurementError(f"{path}: no {what}")
    return int(match[1])


def emitter_count(path, name, what):
    """Emitters of every npn13G2 instance in one subcircuit, which a stage repeats in parallel."""
    text = need_file(ROOT / path, "a cell").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    counts = re.findall(r"(?im)^x\S*\s.*\bnpn13G2\s+Nx=(\d+)", body[0]) if body else []
    if not counts:
        raise MeasurementError(f"{path}: no {what}")
    return sum(int(count) for count in counts)


def device_counts():
    counts = {
        "q1_ma": emitter_count("cells/vetal_stage1.spice", "vetal_stage1", "Q1"),
        "q2_ma": emitter_count("cells/vetal_stage.spice", "vetal_stage2", "Q2"),
        "q3_ma": emitter_count("cells/vetal_stage.spice", "vetal_stage3", "Q3"),
        "mirror1_ma": cell_count(f"cells/{CORE}.spice", r"^xbias\b.*\bnref1=(\d+)", "nref1"),
        "mirror2_ma": cell_count("cells/vetal_bias.spice", r"^xmp2\b.*\bng=(\d+)", "xmp2"),
        "mirror3_ma": cell_count("cells/vetal_bias.spice", r"^xmp3\b.*\bng=(\d+)", "xmp3"),
        "diode": cell_count("cells/vetal_bias.spice", r"^xmp0\b.*\bng=(\d+)", "xmp0"),
    }
    for stage in ("q1", "q2", "q3"):
        counts[f"{stage}_lg_ma"] = counts[f"{stage}_ma"]
    return counts


def block_diagram():
    text = need_file(ROOT / "README.md", "the block diagram").read_text()
    match = re.search(r"(?ms)^## Block diagram\s*\n+```\n(.*?)\n```", text)
    if not match:
        raise MeasurementError("README.md: no block diagram under '## Block diagram'")
    return match[1].splitlines()


# the run's commit

def git(*arguments, binary=False):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                                text=not binary)
    except FileNotFoundError:
        raise MeasurementError("git is not on PATH") from None
    if result.returncode:
        return None
    return result.stdout


def run_commit(*runs):
    """HEAD, once every input of each run is checked to be as HEAD holds it."""
    commit = git("rev-parse", "--short=7", "HEAD")
    if not commit:
        raise MeasurementError(f"{ROOT} is not a git checkout, so no commit names the run")
    commit = commit.strip()
    for run in runs:
        inputs = run.report.get("inputs")
        if not inputs:
            raise MeasurementError(f"{run.folder / 'report.json'}: lists no inputs, so its "
                                   f"commit can't be read")
        differ = []
        for path, digest in inputs.items():
            # built files have no version in git
            if path.startswith(("build/", ".venv/")):
                continue
            blob = git("show", f"HEAD:{path}", binary=True)
            if blob is None or hashlib.sha256(blob).hexdigest() != digest:
                differ.append(path)
        if differ:
            raise MeasurementError(f"signoff run {run.config} in {run.folder} read "
                                   f"{', '.join(differ)} other than commit {commit} holds them; "
                                   f"run it again on this commit")
    return commit


# formatting

def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def thousands(value):
    return f"{value:,.0f}"


def extremes(values):
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return least, greatest


def figure_source(item, kind):
    return "model" if item.model else NETLISTS[kind]


# plots

def corner_colours():
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return dict(zip(CORNERS, colours))


def decibels(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    # a palette of 64 colours keeps line plots at a third of their size
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)


def plot_sparam(run, title, path):
    colours = corner_colours()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharex=True)
    for corner in CORNERS:
        for mode, style in (("hg", "-"), ("lg", "--")):
            network = run.sparameters(corner, mode)
            band = (network.f >= PLOT_BAND[0]) & (network.f <= PLOT_BAND[1])
            frequency = network.f[band] / 1e9
            label = corner if mode == "hg" else None
            axes[0].plot(frequency, decibels(network.s[band, 1, 0]), style,
                         color=colours[corner], label=label, linewidth=1)
            axes[1].plot(frequency, decibels(network.s[band, 0, 0]), style,
                         color=colours[corner], label=label, linewidth=1)
    for axis, name in zip(axes, ("S21", "S11")):
        axis.axvspan(MATCH_BAND[0] / 1e9, MATCH_BAND[1] / 1e9, color="0.92")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(f"{name} (dB)")
        axis.grid(True, color="0.85")
    axes[1].legend(fontsize=7, loc="lower left", title="solid high gain, dashed low gain",
                   title_fontsize=7)
    figure.suptitle(title, fontsize=8)
    save(figure, path)


def noise_curve(path):
    spectrum = noise.read_inoise(path)
    return spectrum.frequency, 10 * np.log10(noise.noise_factor(spectrum.density))


def plot_noise(run, title, path):
    colours = corner_colours()
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        frequency, figure_db = noise_curve(run.bench_folder("noise", corner) / "noise.txt")
        axis.plot(frequency / 1e9, figure_db, color=colours[corner], label=corner, linewidth=1)
    axis.axvspan(MATCH_BAND[0] / 1e9, MATCH_BAND[1] / 1e9, color="0.92")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure, high gain (dB)")
    axis.grid(True, color="0.85")
    axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=8)
    save(figure, path)


def plot_compression(context, title, path):
    run = context.run
    colours = corner_colours()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, mode in zip(axes, ("lg", "hg")):
        for corner in CORNERS:
            record = run.model(corner)
            transistor, model = record["transistor"][mode], record["model"][mode]
            order = np.argsort(transistor["powers"])
            axis.plot(np.array(transistor["powers"])[order], np.array(transistor["gains"])[order],
                      ".-", color=colours[corner], label=corner, linewidth=1, markersize=3)
            order = np.argsort(model["powers"])
            axis.plot(np.array(model["powers"])[order], np.array(model["gains"])[order], "--",
                      color=colours[corner], linewidth=1)
            axis.plot(transistor["p1db"], transistor["small_signal"] - COMPRESSION, "o",
                      color=colours[corner], markerfacecolor="none", markersize=6)
        if mode == "lg":
            row = context.rows["p1db_lg"]
            axis.axvline(row.minimum, color="grey", linestyle=":", linewidth=1)
        axis.set_title(MODES[mode], fontsize=9)
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel("gain at 60 GHz (dB)")
        axis.grid(True, color="0.85")
        axis.legend(fontsize=7, loc="lower left", title="solid transistors, dashed model",
                    title_fontsize=7)
    figure.suptitle(title, fontsize=8)
    save(figure, path)


# known limitations

def crossing_tables(path):
    """Rows of every simple table on the crossings page, by the section that holds it."""
    lines = need_file(path, "the crossings record").read_text().splitlines()
    tables, section = {}, ""
    index = 0
    while index < len(lines):
        line = lines[index]
        if index + 1 < len(lines) and re.fullmatch(r"-+", lines[index + 1]) and line.strip():
            section = line.split(",")[0].strip()
        if re.fullmatch(r"=+( +=+)+", line) and index + 2 < len(lines):
            starts = [match.start() for match in re.finditer(r"=+", line)]
            header = [cell.strip() for cell in split_columns(lines[index + 1], starts)]
            index += 3
            rows = []
            while index < len(lines) and not re.fullmatch(r"=+( +=+)+", lines[index]):
                rows.append(dict(zip(header, split_columns(lines[index], starts))))
                index += 1
            tables.setdefault(section, []).append(rows)
        index += 1
    commit = re.search(r"commit (\w+)", "\n".join(lines))
    if not commit:
        raise MeasurementError(f"{path}: names no commit")
    return tables, commit[1]


def split_columns(line, starts):
    cells = []
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else None
        cells.append(line[start:end].strip())
    return cells


def crossing_misses(tables, row):
    """Crossings where the page lists a row as missed, with its value, and where it lists the
    row as not measured."""
    missed, unmeasured = [], []
    for table in tables.get("Summary", []):
        for entry in table:
            if entry.get("row") != row:
                continue
            if "value" in entry:
                try:
                    missed.append((entry["crossing"], float(entry["value"].split()[0])))
                except (IndexError, ValueError):
                    raise MeasurementError(f"the crossings record gives {entry['value']!r} for "
                                           f"row {row} at {entry['crossing']}") from None
            elif "reason" in entry:
                unmeasured.append(entry["crossing"])
    return missed, unmeasured


class Limitations:
    def __init__(self, context):
        self.context = context
        self._crossings = None

    def crossings(self):
        if self._crossings is None:
            self._crossings = crossing_tables(self.context.crossings_page)
        return self._crossings

    def spec_row(self, config_name, row_name):
        context = self.context
        runs = {context.name: (context.run, context.rows),
                context.crossings.name: (context.crossings.run, context.crossings.rows)}
        if config_name not in runs:
            raise MeasurementError(f"{PENDING}: row {config_name}:spec:{row_name} is not of "
                                   f"the runs {' or '.join(runs)}")
        run, rows = runs[config_name]
        row = rows.get(row_name)
        if row is None:
            raise MeasurementError(f"{PENDING}: no row {row_name} in {run.config}")
        value, where = worst_value(run, row)
        item = next((item for item in CHARACTERISTICS if item.row == row_name), None)
        if item:
            label = f"{item.label}, {item.condition}, on the {figure_source(item, context.kind)}"
        else:
            label = row.about
        digits = item.digits if item else 2
        verdict = run.row_verdict(row)
        unit = f" {row.unit}" if row.unit else ""
        crossing = " (a crossing, signoff/vetal_range.toml)" if run is context.crossings.run else ""
        return (f"{label[0].upper()}{label[1:]} reads {number(value, digits)}{unit} at "
                f"{where}{crossing} against {limit_text(row)}, so the row is {verdict}.")

    def crossing_record(self, row, key):
        """The limit of a row, its misses and unmeasured crossings on the crossings page, and
        the sentence that names the page; a pending row with nothing to report stops."""
        tables, commit = self.crossings()
        misses, unmeasured = crossing_misses(tables, row)
        if not misses and not unmeasured:
            raise MeasurementError(f"the crossings record lists no miss of row {row}, so the "
                                   f"pending row {key} should go")
        source = (f"These crossings are not sign-off corners, and their figures come from the "
                  f"page Crossing corners (``make crossings`` on the extracted core, commit "
                  f"{commit}).")
        return self.context.rows[row].minimum, misses, unmeasured, source

    def crossings_p1db(self):
        limit, misses, unmeasured, source = self.crossing_record("p1db_lg", "crossings-p1db")
        sentences = []
        if misses:
            worst = min(misses, key=lambda entry: entry[1])
            plural = "crossing" if len(misses) == 1 else "crossings"
            sentences.append(f"The low-gain input P1dB falls below {limit:g} dBm at "
                             f"{count(len(misses))} {plural} of the supply, temperature and "
                             f"passive ranges, down to {worst[1]:.2f} dBm at {worst[0]}.")
        if unmeasured:
            sentences.append(f"The low-gain input P1dB was not measured at "
                             f"{', '.join(unmeasured)}, where the run failed.")
        return " ".join(sentences + [source])

    def crossings_function(self):
        limit, misses, unmeasured, source = self.crossing_record("function",
                                                                 "crossings-function")
        sentences = []
        if misses:
            sentences.append(f"The high-gain gain of the whole amplifier from power-up, read from "
                             f"the 60 GHz tone of the function testbench, falls below {limit:g} "
                             f"dB at " + ", ".join(f"{where} ({value:.2f} dB)"
                                                   for where, value in misses) + ".")
        if unmeasured:
            sentences.append(f"The function testbench's tone gain was not measured at "
                             f"{', '.join(unmeasured)}, where the run failed.")
        return " ".join(sentences + [source])

    def mirror_ratio(self):
        context = self.context
        shortfalls = []
        for name in ("mirror1_ma", "mirror2_ma", "mirror3_ma"):
            ratio = {corner: context.run.figure("function", corner, name)
                     / (1e3 * context.iref[corner]) for corner in ("tt", "ss_cold")}
            shortfalls.append(1 - ratio["ss_cold"] / ratio["tt"])
        headroom = context.run.row_values(context.rows["pmos_headroom"])["ss_cold"]
        return (f"At ss_cold each PMOS mirror output runs {100 * min(shortfalls):.0f} to "
                f"{100 * max(shortfalls):.0f}% below its typical ratio to the bench reference, "
                f"against the {100 * MIRROR_AIM:.0f}% that the bias aims for, although the "
                f"outputs keep at least {headroom:.3f} V over their saturation voltage there "
                f"(function testbench, {NETLISTS[context.kind]}).")

    def drive_agreement(self):
        entries = read_json(ROOT / "doc" / "drive_check.json", "the drive agreement record")
        try:
            missed = [entry for entry in entries if not agrees(entry)]
            text = " and ".join(f"{entry['stepped']:.2f} dBm against {entry['single']:.2f} dBm "
                                f"at {entry['corner']}" for entry in missed)
        except (KeyError, TypeError) as error:
            raise MeasurementError(f"doc/drive_check.json: {error!r} is missing") from None
        if not missed:
            raise MeasurementError("doc/drive_check.json holds no miss, so the pending row "
                                   "drive-agreement should go")
        return (f"The stepped drive sweep and one transient per power disagree by more than "
                f"{AGREEMENT:g} dB in low gain, {text} (page Drive sweep at 60 GHz, section "
                f"Agreement with one run per power). The single runs are the less settled of the "
                f"two.")

    def sentence(self, key):
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            return self.spec_row(parts[0], parts[2])
        wording = {
            "crossings-p1db": self.crossings_p1db,
            "crossings-function": self.crossings_function,
            "mirror-ratio": self.mirror_ratio,
            "drive-agreement": self.drive_agreement,
            "model": lambda: ("The behavioural model is listed as not complete, so its "
                              "figures here are preliminary."),
            "fault-circuit-model": lambda: ("No planted circuit fault yet shows that the model "
                                            "testbench catches a change in the design."),
            # this page is the item
            "datasheet": lambda: None,
            # the time of the project's own CI, not a property of the part
            "ci-time": lambda: None,
            # the design's own aims, tighter than the specification's limits
            "p1db-design-aim": lambda: None,
            "step-design-aim": lambda: None,
            "s11-design-aim": lambda: None,
            "nf-design-aim": lambda: None,
            "mode-change-design-aim": lambda: None,
            "noise-split-design-aim": lambda: None,
            "mu-design-aim": lambda: None,
            "gain-design-aim": lambda: None,
            # a second product, the differential version, not a property of this part
            "vetal_diff": lambda: None,
        }
        if key not in wording:
            raise MeasurementError(f"{PENDING}: row {key} has no wording on the datasheet; add "
                                   f"it to Limitations in scripts/datasheet.py")
        return wording[key]()


def count(value):
    words = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine"]
    return words[value] if value < len(words) else str(value)


def margin(row, value):
    margins = [sign * (value - bar) for sign, bar in ((1, row.minimum), (-1, row.maximum))
               if bar is not None]
    return min(margins, default=0.0)


# the page

@dataclass
class Crossings:
    run: Run
    name: str
    rows: dict
    corners: dict


@dataclass
class Context:
    run: Run
    core: Run
    name: str
    rows: dict
    corners: dict
    iref: dict
    commit: str
    kind: str
    crossings: Crossings
    crossings_page: Path = ROOT / "doc" / "crossings.rst"


def corner_values(context, item):
    values = {}
    row = context.rows.get(item.row) if item.row else None
    recorded = context.run.row_values(row) if row else {}
    for corner in CORNERS:
        if corner in recorded:
            values[corner] = recorded[corner]
        elif item.s22_mode:
            values[corner] = context.run.worst_s22_db(corner, item.s22_mode)
        else:
            values[corner] = context.run.figure(item.bench, corner, item.figure)
    return values


def characteristics_table(context):
    header = ["figure", "condition", "least", f"typical ({TYPICAL})", "greatest", "limit",
              "verdict", "from"]
    rows = []
    for item in CHARACTERISTICS:
        values = corner_values(context, item)
        least, greatest = extremes(values)
        unit = f" ({item.unit})" if item.unit else ""
        limit, verdict = "", ""
        if item.row:
            row = context.rows[item.row]
            limit, verdict = limit_text(row), context.run.row_verdict(row)
        rows.append([f"{item.label}{unit}", item.condition,
                     f"{number(values[least], item.digits)} ({least})",
                     number(values[TYPICAL], item.digits),
                     f"{number(values[greatest], item.digits)} ({greatest})",
                     limit, verdict, figure_source(item, context.kind)])
    return rst_table(header, rows)


def worst_value(run, row):
    values = run.row_values(row)
    worst = min(values, key=lambda where: margin(row, values[where]))
    return values[worst], worst


def stretch_table(context):
    header = ["figure", "condition", "limit", "worst", "verdict"]
    rows = []
    for item in CHARACTERISTICS:
        if not item.stretch:
            continue
        row = context.rows[item.stretch]
        value, where = worst_value(context.run, row)
        unit = f" ({item.unit})" if item.unit else ""
        rows.append([f"{item.label}{unit}", item.condition, limit_text(row),
                     f"{number(value, item.digits)} ({where})", context.run.row_verdict(row)])
    return rst_table(header, rows) if rows else []


def mismatch_table(context):
    header = ["figure", "corner", "samples", "least (sample)", "greatest (sample)", "limit",
              "verdict"]
    rows = []
    for label, name, digits in MISMATCH:
        row = context.rows[name]
        recorded = context.run.row_values(row)
        unit = f" ({row.unit})" if row.unit else ""
        verdict = context.run.row_verdict(row)
        for corner in row.corners or (TYPICAL,):
            values = {where: value for where, value in recorded.items()
                      if where.startswith(f"{corner} sample")}
            if len(values) != row.samples:
                raise MeasurementError(f"{context.run.folder / 'spec' / 'values.csv'}: row "
                                       f"{name} holds {len(values)} samples at {corner}, not "
                                       f"{row.samples}")
            least, greatest = extremes(values)
            rows.append([f"{label}{unit}", corner, str(row.samples),
                         f"{number(values[least], digits)} ({least.split()[-1]})",
                         f"{number(values[greatest], digits)} ({greatest.split()[-1]})",
                         limit_text(row).split(" at ")[0], verdict])
    return rst_table(header, rows)


def range_tables(context):
    """Each row's value at every crossing, and each row's worst crossing and verdict."""
    crossings = context.crossings
    header = ["crossing", "process, npn13G2, passives", "vdd (V)", "temp (C)"] \
        + [label for label, _, _ in CROSSING_COLUMNS]
    values = {name: crossings.run.row_values(crossings.rows[name])
              for _, name, _ in CROSSING_COLUMNS}
    rows = []
    for corner, entry in crossings.corners.items():
        missing = [name for name, found in values.items() if corner not in found]
        if missing:
            raise MeasurementError(f"{crossings.run.folder / 'spec' / 'values.csv'}: no value of "
                                   f"{', '.join(missing)} at {corner}")
        passives = "/".join(sorted({entry.get("res", "typ"), entry.get("cap", "typ")}))
        rows.append([corner, f"{entry['process']}, {entry.get('hbt', 'typ')}, {passives}",
                     f"{entry['vdd']:.2f}", f"{entry['temp']:g}"]
                    + [number(values[name][corner], digits)
                       for _, name, digits in CROSSING_COLUMNS])
    table = rst_table(header, rows)

    digits = {name: places for _, name, places in CROSSING_COLUMNS}
    header = ["row", "figure", "limit", "worst", "verdict"]
    rows = []
    for name, row in crossings.rows.items():
        value, where = worst_value(crossings.run, row)
        text = number(value, digits[name]) if name in digits else f"{value:.2g}"
        rows.append([name, row.about, limit_text(row), f"{text} ({where})",
                     crossings.run.row_verdict(row)])
    return table, rst_table(header, rows)


def noise_split_table(context):
    """Each group's term of F - 1 at 60 GHz in high gain, which add up to F - 1."""
    header = ["corner", "NF (dB)", "F - 1"] + [label for label, _ in NOISE_GROUPS] \
        + ["Q2 and Q3, share"]
    rows = []
    for corner in CORNERS:
        factor = 10 ** (context.run.figure("noise", corner, "nf_hg_db") / 10)
        shares = {group: context.run.figure("noise", corner, f"share_{group}_hg")
                  for _, group in NOISE_GROUPS}
        if not math.isclose(sum(shares.values()), 1.0, abs_tol=1e-4):
            raise MeasurementError(f"{context.run.bench_folder('noise', corner)}: the noise "
                                   f"shares add up to {sum(shares.values()):.6f}, not 1")
        rows.append([corner, f"{10 * math.log10(factor):.2f}", f"{factor - 1:.2f}"]
                    + [f"{shares[group] * (factor - 1):.2f}" for _, group in NOISE_GROUPS]
                    + [f"{shares['q2'] + shares['q3']:.2f}"])
    return rst_table(header, rows)


def bias_table(context):
    counts = device_counts()
    header = ["device", "emitters or fingers"] + [f"{corner} (mA)" for corner in CORNERS] \
        + [f"per emitter at {TYPICAL} (mA)"]
    rows = []
    for device, name, what in BIAS:
        currents = {corner: context.run.figure("function", corner, name) for corner in CORNERS}
        per = f"{currents[TYPICAL] / counts[name]:.2f}" if what == "emitters" else ""
        rows.append([device, str(counts[name])] + [f"{currents[corner]:.2f}" for corner in CORNERS]
                    + [per])
    rows.append(["bench reference, into the diode", str(counts["diode"])]
                + [f"{1e3 * context.iref[corner]:.3f}" for corner in CORNERS] + [""])
    return rst_table(header, rows)


def corner_table(context):
    header = ["corner", "process", "npn13G2", "resistors and capacitors", "vdd (V)", "temp (C)",
              "iref (uA)"]
    rows = []
    for corner in CORNERS:
        entry = context.corners[corner]
        passives = {entry.get("res", "typ"), entry.get("cap", "typ")}
        rows.append([corner, entry["process"], entry.get("hbt", "typ"),
                     "/".join(sorted(passives)), f"{entry['vdd']:.2f}", f"{entry['temp']:g}",
                     f"{1e6 * context.iref[corner]:.1f}"])
    return rst_table(header, rows)


def model_tables(context):
    header = ["parameter", "meaning", "unit"] + CORNERS
    rows = []
    for mode in MODES:
        for name, (meaning, unit, scale, digits) in PARAMETERS.items():
            key = f"{name}_{mode}"
            rows.append([key, f"{meaning}, {MODES[mode]}", unit]
                        + [number(context.run.model(corner)["parameters"][key] / scale, digits)
                           for corner in CORNERS])
    parameters = rst_table(header, rows)

    header = ["corner", "mode", "gain, transistors (dB)", "gain, model (dB)", "gain error (dB)",
              "band error (dB)", "P1dB, transistors (dBm)", "P1dB, model (dBm)",
              "NF, transistors (dB)", "NF, model (dB)"]
    rows = []
    for corner in CORNERS:
        figures = context.run.model(corner)["figures"]
        for mode in MODES:
            model_p1db = figures["p1db_lg_dbm"] if mode == "lg" else figures["model_p1db_hg_dbm"]
            noise_cells = ([f"{figures['transistor_nf_hg_db']:.2f}",
                            f"{figures['model_nf_hg_db']:.2f}"] if mode == "hg" else ["", ""])
            rows.append([corner, MODES[mode], f"{figures[f'transistor_gain_{mode}_db']:.2f}",
                         f"{figures[f'model_gain_{mode}_db']:.2f}",
                         f"{figures[f'gain_error_{mode}_db']:.3f}",
                         f"{figures[f'band_error_{mode}_db']:.3f}",
                         f"{figures[f'transistor_p1db_{mode}_dbm']:.2f}", f"{model_p1db:.2f}"]
                        + noise_cells)
    accuracy = rst_table(header, rows)

    header = ["row", "figure", "limit", "worst", "verdict"]
    rows = []
    for name in MODEL_ROWS:
        row = context.rows[name]
        value, where = worst_value(context.run, row)
        digits = 2 if row.unit == "dBm" else 3
        rows.append([name, row.about, limit_text(row), f"{value:.{digits}f} ({where})",
                     context.run.row_verdict(row)])
    return parameters, accuracy, rst_table(header, rows)


def core_section(context):
    figures = context.core.report.get("figures", {})
    for name in (f"{CORE}.area_um2", f"{CORE}.wiring_fF"):
        if name not in figures:
            raise MeasurementError(f"{context.core.folder / 'report.json'}: no figure {name}, "
                                   f"so its lvs or pex check did not run")
    area = finite(figures[f"{CORE}.area_um2"], f"{CORE}.area_um2")
    wiring = finite(figures[f"{CORE}.wiring_fF"], f"{CORE}.wiring_fF")
    statuses = {name: context.core.check(name).get("status", "") for name in ("drc", "lvs", "pex")}
    passed = [name.upper() if name != "pex" else "extraction" for name, status in statuses.items()
              if status == "pass"]
    failed = [f"{name} ({status})" for name, status in statuses.items() if status != "pass"]
    pins = subcircuit_pins(f"cells/{CORE}.spice", CORE)
    unknown = [pin for pin in pins if pin not in CORE_PINS]
    if unknown:
        raise MeasurementError(f"cells/{CORE}.spice: pin {', '.join(unknown)} has no description "
                               f"in scripts/datasheet.py")
    return area, wiring, passed, failed, pins


def ground_returns():
    """Each core pin's lumped return to vss in vetal_lna, as L in pH and R in ohm."""
    path = "cells/vetal_lna.spice"
    text = re.sub(r"\n\+", " ", need_file(ROOT / path, "a cell").read_text())
    core = re.search(rf"(?im)^xcore\s+([^\n]*)\b{CORE}\s*$", text)
    if not core:
        raise MeasurementError(f"{path}: no instance of {CORE}")
    nodes = core[1].split()
    pins = subcircuit_pins(f"cells/{CORE}.spice", CORE)
    if len(nodes) != len(pins):
        raise MeasurementError(f"{path}: {CORE} has {len(pins)} pins, its instance {len(nodes)} "
                               f"nodes")
    pin_of = dict(zip(nodes, pins))
    returns = {}
    for match in re.finditer(r"(?im)^x\S+\s+(\S+)\s+vss\s+vetal_return\s+l=(\S+)p\s+r=(\S+)\s*$",
                             text):
        node, inductance, resistance = match.groups()
        if node not in pin_of:
            raise MeasurementError(f"{path}: a return from {node}, which is no pin of {CORE}")
        try:
            returns[pin_of[node]] = (float(inductance), float(resistance))
        except ValueError:
            raise MeasurementError(f"{path}: the return from {node} is not L and R") from None
    grounds = [pin for pin in pins if pin == "vss" or pin.startswith("vss_")]
    missing = [pin for pin in grounds if pin not in returns]
    if missing:
        raise MeasurementError(f"{path}: no lumped return from {', '.join(missing)}")
    return [(pin, *returns[pin]) for pin in grounds]


def returns_table():
    return rst_table(["core pin", "connects to", "L (pH)", "R (ohm)"],
                     [[pin, CORE_PINS[pin], f"{inductance:g}", f"{resistance:g}"]
                      for pin, inductance, resistance in ground_returns()])


def faults_table(context):
    """Every planted fault of both configurations, with the check that must catch it and
    whether it did in the run."""
    rows = []
    for run in (context.run, context.core):
        config = read_toml(run.config)
        items = {item.get("name"): item for item in run.check("faults").get("items", [])}
        for fault in config.get("fault", []):
            name = fault["name"]
            if name not in FAULTS:
                raise MeasurementError(f"{run.config}: fault {name} has no description in "
                                       f"scripts/datasheet.py")
            if name not in items:
                raise MeasurementError(f"{run.folder / 'report.json'}: no result of fault {name}")
            status = items[name].get("status")
            result = {"pass": "caught", "fail": "not caught"}.get(status)
            if result is None:
                raise MeasurementError(f"{run.folder / 'report.json'}: fault {name} has status "
                                       f"{status!r}")
            must = fault["fails"].removeprefix("spec:")
            rows.append([name, FAULTS[name], f"{must} of {Path(run.config).stem}", result])
    if not rows:
        raise MeasurementError(f"{CONFIG} and {CORE_CONFIG} plant no fault")
    return rst_table(["fault", "slip", "must fail", "result"], rows)


def stage_current_table(context):
    """Each stage's collector current at the high-gain operating point of the sparam
    testbench, at the sign-off corners and the crossings."""
    rows = []
    for run, corners in ((context.run, CORNERS), (context.crossings.run,
                                                  list(context.crossings.corners))):
        for corner in corners:
            rows.append([corner] + [f"{run.figure('sparam', corner, name):.2f}"
                                    for _, name in STAGE_CURRENTS])
    return rst_table(["corner or crossing"] + [label for label, _ in STAGE_CURRENTS], rows)


def limitations(context):
    wording = Limitations(context)
    sentences = []
    for key, _ in read_pending():
        sentence = wording.sentence(key)
        if sentence:
            sentences.append(sentence)
    return sentences


def page(context, plots):
    run_label = f"``signoff run {CONFIG}`` at commit {context.commit}"
    kind = {"extracted": "the extracted core (vetal_core as drawn, with the wiring capacitance "
                         "of its layout, inside the amplifier with its six lumped coils and the "
                         "lumped ground returns)",
            "schematic": "the schematic, with no layout parasitics"}[context.kind]
    step = context.run.row_values(context.rows["gain_step"])[TYPICAL]
    vdd = [context.corners[corner]["vdd"] for corner in CORNERS]
    temp = [context.corners[corner]["temp"] for corner in CORNERS]
    typical_temp = context.corners[TYPICAL]["temp"]
    iref_typical = 1e6 * context.iref[TYPICAL]
    area, wiring, passed, failed, pins = core_section(context)
    parameters, accuracy, model_rows = model_tables(context)
    stretch = stretch_table(context)
    crossing_values, crossing_rows = range_tables(context)
    crossings_label = (f"``signoff run {RANGE_CONFIG}`` at commit {context.commit} (run folder "
                       f"{display(context.crossings.run.folder)})")
    known = limitations(context)
    lna_pins = subcircuit_pins("cells/vetal_lna.spice", "vetal_lna")
    if sorted(lna_pins) != sorted(LNA_PORTS):
        raise MeasurementError("cells/vetal_lna.spice: its ports are not the datasheet's "
                               f"({', '.join(lna_pins)})")
    gains = {mode: context.run.figure("sparam", TYPICAL, f"gain_{mode}_db") for mode in MODES}
    shares = [context.run.figure("function", corner, "q2_share_lg") for corner in CORNERS]
    settle = max(context.run.figure("function", corner, f"settle_to_{mode}_ns")
                 for corner in CORNERS for mode in MODES)
    changes = {corner: context.run.figure("sparam", corner, "s11_mode_change")
               for corner in CORNERS}
    change_worst = max(changes, key=changes.get)
    netlist = NETLISTS[context.kind]

    lines = [
        ".. generated by scripts/datasheet.py (make datasheet) from a sign-off run, do not edit",
        "",
        "VETAL datasheet",
        "===============",
        "",
        "VETAL is a two-mode 60 GHz low-noise amplifier for the receive path of an industrial "
        "radar chip, on IHP SG13G2. Three common-emitter stages of npn13G2 amplify the echo "
        "from a 50 ohm source into a 50 ohm load. The first stage has inductive emitter "
        "degeneration for a simultaneous noise and power match, the second and third have tuned "
        "loads, and an L-section (Cout and Lout) couples the third stage to the output, which is "
        "not matched to 50 ohm. Every gain figure is into a 50 ohm load. A current mirror biases "
        "every stage from a reference current that the bench supplies. A static mode pin selects "
        f"high gain for weak echoes or low gain, {step:.1f} dB lower at {TYPICAL}, for strong "
        "reflections. In low gain two switched shunts load the tuned nodes at c1 and c3, and a "
        "sink takes part of the second stage's bias.",
        "",
        f"Every figure on this sheet was made by {run_label} (run folder "
        f"{display(context.run.folder)}), on {kind}. Figures marked model come from the "
        "Verilog-A model that the same run fitted to the transistors. The core's area, pins and "
        f"layout checks come from ``signoff run {CORE_CONFIG}`` at the same commit (run folder "
        f"{display(context.core.folder)}). The first run's verdict is SIGNOFF "
        f"{context.run.verdict} and the second's SIGNOFF {context.core.verdict}.",
        "",
        "Block diagram",
        "-------------",
        "",
        "::",
        "",
        *[f"   {line}".rstrip() for line in block_diagram()],
        "",
        "Pins marked o are core pins. The six coils (Lb, Le, Lc1, Lc2, Lc3 and Lout) are lumped "
        "models outside the core, with Q = 12 at 60 GHz, and so is the return from each vss pin "
        "of the core to the amplifier's ground (Core).",
        "",
        "These parts go beyond the topology of the specification:",
        "",
        "- the c1 shunt, a second low-gain shunt of the same structure as the specification's "
        "shunt at c3, which loads the first stage's tuned load ahead of Q2,",
        "- the low-gain sink, which takes part of the stage-2 reference current in low gain,",
        "- the output damping resistor Rout from rfout to its own ground pin, which holds S22 "
        "off the unit circle out of band.",
        "",
        "Ports",
        "-----",
        "",
        "The amplifier vetal_lna, which is the core with its coils and ground returns, has these "
        "ports.",
        "",
        *rst_table(["port", "direction", "description"],
                   [[port, LNA_PORTS[port][0],
                     LNA_PORTS[port][1].format(
                         vdd=f"{min(vdd):.2f} to {max(vdd):.2f} V",
                         iref=f"{iref_typical:.0f} uA at {typical_temp:g} C")]
                    for port in lna_pins]),
        "",
        "Operating conditions",
        "--------------------",
        "",
        *rst_table(["condition", "range"], [
            ["supply vdd", f"{min(vdd):.2f} to {max(vdd):.2f} V"],
            ["supply impedance", "vdd held at AC ground at the vdd port from 1 to 120 GHz"],
            ["temperature", f"{min(temp):g} to {max(temp):g} C"],
            ["reference current iref", f"{iref_typical:.0f} uA at {typical_temp:g} C, "
                                       "proportional to absolute temperature"],
            ["mode pin", "0 or vdd, static"],
            ["source and load", "50 ohm"],
        ]),
        "",
        "The three tank coils and the PMOS mirror return to vdd, and the amplifier holds no "
        "decoupling capacitor on vdd. Every electrical figure on this sheet comes from testbenches "
        "that drive vdd from an ideal source, so the chip must decouple vdd at the port. "
        "The bench sinks iref from the iref pin, which sits one PMOS gate voltage below vdd. "
        "In every testbench the mode pin is driven through 1 kohm, and the source and load are "
        "50 ohm. Every row is judged at the four sign-off corners below, and the mismatch rows "
        "over samples at the corners that each names. The sparam and noise testbenches also "
        "run at nine crossings of these ranges (Crossings).",
        "",
        *corner_table(context),
        "",
        "Modes",
        "-----",
        "",
        *rst_table(["mode pin", "mode", f"gain at 60 GHz, {TYPICAL} (dB)"], [
            ["0", "high gain", f"{gains['hg']:.1f}"],
            ["vdd", "low gain", f"{gains['lg']:.1f}"],
        ]),
        "",
        "In low gain the mode pin turns on three sg13_lv_nmos switches. Two of them each close "
        "a low-gain shunt, the DC block Cs, the switch Msw and the rppd resistor Rsh, from a "
        "tuned node to the shunt's own ground pin. The c3 shunt loads the third stage's tuned "
        "load, as the specification asks. The c1 shunt loads the first stage's tuned load and "
        "takes part of the step ahead of Q2 and Q3, which then see less drive and compress "
        "later. The third switch lets the low-gain sink take part of the stage-2 reference "
        f"current, so Q2 keeps {min(shares):.2f} to {max(shares):.2f} of its high-gain current "
        "over the corners (Bias). In high gain the switches are off, and each Msw's drain "
        "capacitance is a lossless shunt that the tank's coil absorbs. Each Msw's gate is held "
        "at AC ground through an RC filter, and the mode pin draws no DC current.",
        "",
        "The c1 shunt lowers Q1's voltage gain and with it the Miller admittance at the input, "
        "so the input reflection moves between the modes. Over 57 to 64 GHz the two S11 differ "
        f"by at most {changes[change_worst]:.3f} ({change_worst}), as complex numbers. After a "
        f"change of mode every stage current settles within 1% in at most {settle:.0f} ns "
        "(function testbench).",
        "",
        "VETAL has no logic, because the mode pin is a static level. There is therefore no "
        "logic testbench, flow or logic fault.",
        "",
        "Electrical characteristics",
        "--------------------------",
        "",
        "Least and greatest are taken over the four sign-off corners, with the corner of each "
        "in parentheses. Input P1dB is the available input power at which the gain at 60 GHz "
        "has fallen 1 dB, from the stepped drive sweep of the model testbench, on the "
        "transistors and on the model. A limit applies at every corner unless it names one, and "
        "a figure with no limit is given for information.",
        "",
        *characteristics_table(context),
        "",
    ]
    if stretch:
        lines += ["The specification also states stretch figures, which gate nothing.", "",
                  *stretch, ""]
    lines += [
        f"Over mismatch samples, on the {netlist} in the same run:",
        "",
        *mismatch_table(context),
        "",
        "The noise testbench splits F - 1 at 60 GHz in high gain by device. Each stage is every "
        "npn13G2 whose collector is on its load (c1, c2 or c3), the coils are the six lumped "
        "coils, and the rest is every other device, the reference diodes and the resistors "
        "among them. The terms add up to F - 1.",
        "",
        *noise_split_table(context),
        "",
        "Crossings",
        "~~~~~~~~~",
        "",
        "The four sign-off corners pair the slow process with low supply and the fast process "
        "with high supply, and move the passives with the transistors. "
        f"{crossings_label} runs the sparam and noise testbenches on the same {netlist} at nine "
        f"other crossings of the specification's ranges, with iref "
        f"proportional to absolute temperature as at the sign-off corners. Its verdict is "
        f"SIGNOFF {context.crossings.run.verdict}.",
        "",
        *crossing_values,
        "",
        "Each row of the crossings is judged at all nine, and its worst crossing is given here.",
        "",
        *crossing_rows,
        "",
        "The drive sweep of the model testbench is too long for CI at nine more corners, so the "
        "low-gain input P1dB at the crossings comes from ``make crossings``, outside the "
        "sign-off, on the page Crossing corners.",
        "",
        f".. figure:: plots/{plots['sparam'].name}",
        "",
        f"   S21 and S11 at the four corners, in high gain (solid) and low gain (dashed). "
        f"{netlist.capitalize()}, {run_label}, sparam testbench.",
        "",
        f".. figure:: plots/{plots['noise'].name}",
        "",
        f"   Noise figure in high gain with the source at 290 K. {netlist.capitalize()}, "
        f"{run_label}, noise testbench.",
        "",
        f".. figure:: plots/{plots['compression'].name}",
        "",
        "   Gain at 60 GHz against available input power. Solid lines with dots are the "
        f"transistors ({netlist}), dashed lines the model, and circles mark the transistors' "
        f"input P1dB. The dotted line is the low-gain limit. {run_label}, model testbench.",
        "",
        "Bias",
        "----",
        "",
        "Each stage has a reference of one-emitter npn13G2 diodes, fed by its own output of a "
        "PMOS mirror from the bench reference, and each base is fed from its reference through "
        "an rppd resistor. Q1 is four instances of two emitters against a reference of two "
        "diodes, which takes the whole mirror output, so Q1's current follows the bench "
        "reference. Q2 is two instances and Q3 three, each against a pair of diodes. The kit "
        "draws one area for each npn13G2 instance, so the split averages the mismatch of a "
        "stage current. The extraction writes Q2 and each reference pair as one instance of two "
        "emitters, because Q1's instances of two make two an emitter count of the schematic "
        "(design notes, Split devices in the extracted core), so the mismatch samples of this "
        "run draw one area for each of them.",
        "",
        "In low gain the sink, an NMOS mirror fed from its own PMOS unit and switched by the "
        "mode pin, is sized to take about half of the stage-2 mirror output away from the "
        "stage-2 reference, which lowers Q2's current.",
        "",
        f"The currents below come from the settled function testbench of the run at each "
        f"corner, on the {netlist}, with self-heating on. The stage currents are read through "
        "the load coils, and each mirror output as its finger count times the current of one "
        "finger at that output's voltages.",
        "",
        *bias_table(context),
        "",
        f"The sparam testbench reads each stage's collector current through its load coil at "
        f"the DC operating point in high gain, at the four corners in {run_label} and at the "
        f"nine crossings in {crossings_label}.",
        "",
        *stage_current_table(context),
        "",
        "Core",
        "----",
        "",
        f"vetal_core is drawn by a KLayout script from the kit's PCells. In ``signoff run "
        f"{CORE_CONFIG}`` at commit {context.commit} its area is {thousands(area)} um2, with "
        f"{wiring:.0f} fF of wiring capacitance in the extraction, which has capacitance only. "
        + (f"{', '.join(passed[:-1])} and {passed[-1]} passed" if len(passed) > 1
           else f"{passed[0]} passed" if passed else "No layout check passed")
        + (f", and {', '.join(failed)} did not pass" if failed else "")
        + " in that run. The coils stay outside the core, because the extraction gives no "
        "inductance.",
        "",
        *rst_table(["pin", "connects to"], [[pin, CORE_PINS[pin]] for pin in pins]),
        "",
        "Every RF return has its own vss pin at the core edge. vetal_lna joins each of them to "
        "vss through a lumped return (cells/vetal_return.spice), an inductance in series with "
        "its resistance. ``make returns`` estimates each return from the drawing and a via "
        "stack down to a Metal1 ground plane of the chip, and every run on this sheet carries "
        "them. The figures on this sheet hold for these returns.",
        "",
        *returns_table(),
        "",
        ".. figure:: plots/layout.png",
        "",
        "   The drawn vetal_core, pictured from the GDS of the layout script by "
        f"scripts/plot_layout.py, last redrawn at commit {layout_commit()}.",
        "",
        "Behavioural model",
        "-----------------",
        "",
        "model/vetal.va is a Verilog-A two-port with a mode input, compiled with OpenVAF "
        "(``make model``). It has a 50 ohm input with an input-referred noise source, a "
        "transconductance with Rapp saturation, and a parallel tank at the centre frequency "
        "that drives a 50 ohm Norton output, so the model's output is matched to 50 ohm where "
        "the amplifier's is not (worst S22 under Electrical characteristics). The model "
        "testbench fits its twelve parameters at "
        f"each corner to the transistor runs of the same testbench on the {netlist} "
        "(S-parameters, noise and the stepped drive sweep) and then runs the same analyses on "
        "the model. The tank's gain, centre and bandwidth are fitted by least squares to S21 in "
        "dB over 57 to 64 GHz.",
        "",
        *parameters,
        "",
        f"The model testbench of the same run compares the model with the transistors "
        f"({netlist}) at 60 GHz and over 57 to 64 GHz.",
        "",
        *accuracy,
        "",
        "The model's own rows judge it against the transistors.",
        "",
        *model_rows,
        "",
        "Planted faults",
        "--------------",
        "",
        "Each fault is a slip applied as a patch to a copy of the project, and the sign-off "
        "run must see the named check fail on that copy. The results are those of the two runs "
        "above.",
        "",
        *faults_table(context),
        "",
        "Known limitations",
        "-----------------",
        "",
        "The project lists these items as open.",
        "",
    ]
    lines += [f"- {sentence}" for sentence in known] or ["- none"]
    return "\n".join(lines).rstrip() + "\n"


def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def layout_commit():
    commit = git("log", "-1", "--format=%h", "--abbrev=7", "--", "doc/plots/layout.png")
    if not commit or not commit.strip():
        raise MeasurementError("doc/plots/layout.png is not committed")
    return commit.strip()


def generate(run_folder, core_folder, range_folder, out, crossings_page=None):
    config, rows, corners = read_config(CONFIG)
    range_config, range_rows, range_corners = read_config(RANGE_CONFIG, needed=())
    run = Run(run_folder, CONFIG)
    core = Run(core_folder, CORE_CONFIG)
    crossings = Crossings(Run(range_folder, RANGE_CONFIG),
                          range_config.get("name", Path(RANGE_CONFIG).stem), range_rows,
                          range_corners)
    commit = run_commit(run, core, crossings.run)
    kind = run.kind()
    for other in (core, crossings.run):
        if other.kind() != kind:
            raise MeasurementError(f"{other.folder} ran on the {other.kind()}, {run.folder} on "
                                   f"the {kind}")
    iref = {corner: float(corners[corner]["params"]["iref"]) for corner in CORNERS}
    digests = {run.model(corner)["netlist"] for corner in CORNERS}
    if len(digests) > 1:
        raise MeasurementError(f"{run.folder}: the model testbench ran on different netlists "
                               f"at different corners")
    context = Context(run, core, config.get("name", Path(CONFIG).stem), rows, corners, iref,
                      commit, kind, crossings)
    if crossings_page is not None:
        context.crossings_page = Path(crossings_page)

    netlist = NETLISTS[kind]
    label = f"signoff run {CONFIG} at {commit}"
    plots = {
        "sparam": out / "plots" / "datasheet_sparam.png",
        "noise": out / "plots" / "datasheet_noise.png",
        "compression": out / "plots" / "datasheet_compression.png",
    }
    text = page(context, plots)
    plot_sparam(run, f"VETAL S-parameters, {netlist}, {label}", plots["sparam"])
    plot_noise(run, f"VETAL noise figure, {netlist}, {label}", plots["noise"])
    plot_compression(context, f"VETAL compression, {netlist} and model, {label}",
                     plots["compression"])
    (out / "datasheet.rst").write_text(text)
    return context


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "vetal",
                        help=f"folder of signoff run {CONFIG}")
    parser.add_argument("--core", type=Path, default=ROOT / "build" / "signoff" / CORE,
                        help=f"folder of signoff run {CORE_CONFIG}")
    parser.add_argument("--range", type=Path, default=ROOT / "build" / "signoff" / "vetal_range",
                        help=f"folder of signoff run {RANGE_CONFIG}")
    parser.add_argument("--out", type=Path, default=ROOT / "doc",
                        help="folder for datasheet.rst, with its plots under plots/")
    parser.add_argument("--crossings", type=Path, default=ROOT / "doc" / "crossings.rst",
                        help="page of make crossings, read for the low-gain P1dB there")
    arguments = parser.parse_args()
    try:
        context = generate(arguments.run.resolve(), arguments.core.resolve(),
                           arguments.range.resolve(), arguments.out.resolve(),
                           arguments.crossings.resolve())
    except MeasurementError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: {display(arguments.out / 'datasheet.rst')} from signoff run {CONFIG} "
          f"at commit {context.commit}, on the {context.kind} netlist")


if __name__ == "__main__":
    main()
