import hashlib
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vetal import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER = ROOT / "cells" / "vetal_lna.spice"

FREQUENCY = 60e9
IMPEDANCE = 50.0
COMPRESSION = 1.0

TIME_STEP = 0.25e-12
PERIOD = 1 / FREQUENCY
WINDOW = 30 * PERIOD
RAMP = 2 * PERIOD

# clip record, named as in vetal_lna and vetal_core; an extracted core is flat, and its stage
# transistors are found by their collector nets. A stage drawn as several instances in parallel
# is measured as the sum of their collector currents.
OUTPUT = "v(rfout)"
COLLECTORS = {
    "q1": [f"@q.xlna.xcore.xstage1.xq{index}.qnpn13g2[ic]" for index in range(1, 5)],
    "q2": [f"@q.xlna.xcore.xstage2.xq{index}.qnpn13g2[ic]" for index in range(1, 3)],
    "q3": [f"@q.xlna.xcore.xstage3.xq{index}.qnpn13g2[ic]" for index in range(1, 4)],
}
STAGES = ("vetal_stage1", "vetal_stage2", "vetal_stage3")
COLLECTOR_NETS = {"q1": "c1", "q2": "c2", "q3": "c3"}
SWING_NODE = "v(xlna.c3)"

MODES = {"lg": "low gain", "hg": "high gain"}

# every run starts from the dc operating point, not from a supply ramp: a ramp needs 120 ns
# for the mirror gate to slew at -40 C, which on the extracted core costs more than the
# whole sweep; the function testbench covers power-up
SETTLE = 1e-9

# search ladder
# the search only places the fine steps, so it runs at twice the time step; its gain reads
# a few tenths of a dB low, and its compression point lands within half a dB of the
# sweep's, inside the fine steps
SEARCH_TIME_STEP = 0.5e-12
SEARCH_POWERS = tuple(np.arange(-44.0, -9.5, 2.0))
SEARCH_LENGTH = 0.75e-9
SEARCH_TOLERANCE = 0.1

# stepped sweep; the fine window reaches 2.5 dB over the estimate, because the search reads
# the soft low-gain curve at ff_cold about 1.5 dB early, and a second sweep on the extracted
# core costs more than the steps that avoid it
REFERENCE_POWER = -45.0
REFERENCE_MARGIN = 20.0
CHECK_RISE = 5.0
REFERENCE_LENGTH = 1.5e-9
FINE_STEP = 0.5
FINE_BELOW = 1.0
FINE_ABOVE = 2.5
# the jump from the check step to the first fine step moves the dissipation the most, so
# that step is six times as long as every later one; in low gain the bias still moved
# 0.067 dB in the second half of a 10 ns jump at ff_cold, and 0.051 dB in the second half
# of a 20 ns jump at fast and cold at 1.14 V, against 0.029 dB after 30 ns
JUMP_LENGTH = 30e-9
STEP_LENGTH = 5e-9
SWEEP_RUNS = 2

# the two lowest steps must agree this well for the lowest to count as small-signal
LINEAR_TOLERANCE = 0.05
# gain change from the middle to the end of a step that still counts as settled
DRIFT_LIMIT = 0.05

# agreement check: one run per power, the earlier method, and the sweep with steps of three
# thermal time constants; each single run holds its tone as long as the sweep's first fine
# step, since 1.5 ns of tone left the gain at ff_cold 0.19 to 0.26 dB under the settled
# sweep and the low-gain P1dB 1.74 dB early, where 30 ns read it within 0.12 dB
SINGLE_LENGTH = 30e-9
LONG_FACTOR = 3


@dataclass(frozen=True)
class Step:
    power: float
    length: float


@dataclass(frozen=True)
class Sweep:
    """Time step, integration and fine steps of the stepped sweep."""
    time_step: float = TIME_STEP
    method: str = "gear"
    fine_below: float = FINE_BELOW
    fine_above: float = FINE_ABOVE
    jump_length: float = JUMP_LENGTH
    step_length: float = STEP_LENGTH
    search_start: float = SEARCH_POWERS[0]


FULL = Sweep()


def source_amplitude(power):
    """Peak source voltage behind IMPEDANCE that makes power (dBm) available."""
    return math.sqrt(8 * IMPEDANCE * 1e-3 * 10 ** (power / 10))


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def search_ladder(sweep=FULL):
    return [Step(float(power), SEARCH_LENGTH) for power in SEARCH_POWERS
            if power >= sweep.search_start]


def sweep_ladder(estimate, sweep=FULL):
    reference = min(REFERENCE_POWER, math.floor(estimate - REFERENCE_MARGIN))
    first = math.floor((estimate - sweep.fine_below) / FINE_STEP) * FINE_STEP
    count = round((sweep.fine_below + sweep.fine_above) / FINE_STEP) + 1
    fine = [first + index * FINE_STEP for index in range(count)]
    steps = [Step(reference, REFERENCE_LENGTH), Step(reference + CHECK_RISE, REFERENCE_LENGTH)]
    steps += [Step(power, sweep.jump_length if index == 0 else sweep.step_length)
              for index, power in enumerate(fine)]
    return steps


def schedule(settle, steps):
    """Start and end time of each step, after the settle time."""
    times = []
    start = settle
    for step in steps:
        times.append((start, start + step.length))
        start += step.length
    return times


def middle_window(start, end):
    """Window that ends halfway through a step, or None when the step is too short."""
    middle = (start + end) / 2
    if middle - WINDOW < start + RAMP:
        return None
    return middle - WINDOW, middle


def collector_probes(netlist):
    """Collector-current probes of the three stages in the core that netlist holds."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    core = re.search(r"^\.subckt\s+vetal_core\s.*?^\.ends", path.read_text(errors="replace"),
                     re.M | re.S | re.I)
    if not core:
        raise MeasurementError(f"{path}: no vetal_core subcircuit")
    stages, transistors = set(), {}
    for line in core.group(0).lower().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or not words[0].startswith("x"):
            continue
        if words[-1] in STAGES:
            stages.add(words[0])
        elif words[-1] == "npn13g2":
            for device, net in COLLECTOR_NETS.items():
                if words[1] == net:
                    transistors.setdefault(device, []).append(words[0])
    if not transistors and stages == {"xstage1", "xstage2", "xstage3"}:
        return dict(COLLECTORS)
    if sorted(transistors) != sorted(COLLECTOR_NETS):
        raise MeasurementError(f"{path}: cannot find the three stage transistors "
                               f"(found {transistors or 'none'})")
    return {device: [f"@q.xlna.xcore.{name}.qnpn13g2[ic]" for name in sorted(transistors[device])]
            for device in COLLECTOR_NETS}


def probe_names(probes):
    """Every vector that the probes read, a probe being one vector or a list to add up."""
    return [name for probe in probes.values()
            for name in ([probe] if isinstance(probe, str) else probe)]


def measure_names(steps, settle, clip=True):
    names = ["end_time"]
    for index, (start, end) in enumerate(schedule(settle, steps)):
        prefix = f"s{index:02d}"
        names += [f"{prefix}_cos", f"{prefix}_sin"]
        if middle_window(start, end):
            names += [f"{prefix}_mcos", f"{prefix}_msin"]
        if not clip:
            continue
        for device in COLLECTORS:
            names += [f"{prefix}_{device}_avg", f"{prefix}_{device}_min", f"{prefix}_{device}_max"]
        names += [f"{prefix}_c3_min", f"{prefix}_c3_max"]
    return names


def measure_lines(steps, settle, probes=None, clip=True):
    """Fourier measures of every step, with the clip record's measures unless clip is False."""
    probes = (probes or COLLECTORS) if clip else {}
    lines = [
        f"let phase = 2*pi*{FREQUENCY:g}*time",
        f"let fund_cos = {OUTPUT}*cos(phase)",
        f"let fund_sin = {OUTPUT}*sin(phase)",
        "let end_time = time[length(time)-1]",
    ]
    vectors = {}
    for device, probe in probes.items():
        names = [probe] if isinstance(probe, str) else list(probe)
        vectors[device] = names[0] if len(names) == 1 else f"{device}_collector"
        if len(names) > 1:
            lines.append(f"let {device}_collector = {' + '.join(names)}")
    for index, (start, end) in enumerate(schedule(settle, steps)):
        prefix = f"s{index:02d}"
        window = f"from={end - WINDOW:.9e} to={end:.9e}"
        lines += [f"meas tran {prefix}_cos avg fund_cos {window}",
                  f"meas tran {prefix}_sin avg fund_sin {window}"]
        middle = middle_window(start, end)
        if middle:
            early = f"from={middle[0]:.9e} to={middle[1]:.9e}"
            lines += [f"meas tran {prefix}_mcos avg fund_cos {early}",
                      f"meas tran {prefix}_msin avg fund_sin {early}"]
        if not clip:
            continue
        for device, vector in vectors.items():
            lines += [f"meas tran {prefix}_{device}_{kind} {kind} {vector} {window}"
                      for kind in ("avg", "min", "max")]
        lines += [f"meas tran {prefix}_c3_{kind} {kind} {SWING_NODE} {window}"
                  for kind in ("min", "max")]
    lines += [f'echo "drive {name} $&{name}"' for name in measure_names(steps, settle, clip)]
    return lines


def amplitude_points(settle, steps):
    points = [(0.0, 0.0), (settle, 0.0)]
    for step, (start, end) in zip(steps, schedule(settle, steps)):
        amplitude = source_amplitude(step.power)
        points += [(start + RAMP, amplitude), (end, amplitude)]
    return points


def amplifier_lines(header, netlist, mode):
    """vetal_lna on the corner's header and core, fed from vdd and iref, its mode pin driven
    through 1 kohm from 0 (high gain) or vdd (low gain)."""
    mode_source = "dc {vdd}" if mode == "lg" else "dc 0"
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {AMPLIFIER}",
        "",
        "xlna rfin rfout vdd 0 iref mode vetal_lna",
        "vdd vdd 0 dc {vdd}",
        "iref iref 0 dc {iref}",
        f"vmode modein 0 {mode_source}",
        "rmode modein mode 1k",
    ]


def tone_deck(header, netlist, mode, settle, steps, title, time_step=TIME_STEP, method="gear"):
    if mode not in MODES:
        raise MeasurementError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    stop = schedule(settle, steps)[-1][1]
    ladder = " ".join(f"{at:.9e} {value:.6e}" for at, value in amplitude_points(settle, steps))
    collectors = collector_probes(netlist)
    probes = " ".join([OUTPUT, SWING_NODE] + probe_names(collectors))
    return "\n".join([
        title,
        *amplifier_lines(header, netlist, mode),
        "",
        "* the tone's phase counts from time zero, which the fourier measures rely on",
        f"vamplitude amplitude 0 pwl({ladder})",
        f"btone source 0 v=v(amplitude)*sin(2*pi*{FREQUENCY:g}*time)",
        f"rsource source rfin {IMPEDANCE:g}",
        f"rload rfout 0 {IMPEDANCE:g}",
        "",
        f".options method={method} reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"save {probes}",
        f"tran {time_step:g} {stop:.9e} 0 {time_step:g}",
        *measure_lines(steps, settle, collectors),
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, deck, environment=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", **(environment or {}))
    # stderr apart, its convergence notes would split the echoed results
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                       stderr=err, env=environment)
        except FileNotFoundError:
            raise MeasurementError("ngspice is not on PATH") from None
        # wait4 gives this run's own processor time, also when other runs share the process
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise MeasurementError(f"{folder / name}.sp: ngspice exited with {process.returncode} "
                               f"(see {name}.log and {name}.err)")
    return folder / f"{name}.log", usage.ru_utime + usage.ru_stime


def read_measures(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, start=1):
        words = line.strip().strip('"').split()
        if not words or words[0] != "drive":
            continue
        # an echo of a measure that failed has no value
        if len(words) == 2:
            continue
        if len(words) != 3:
            raise MeasurementError(f"{path}, line {number}: garbled result {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: {words[1]} is {words[2]!r}, "
                                   f"not a number") from None
        values[words[1]] = value
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        shown = ", ".join(missing[:6])
        if len(missing) > 6:
            shown += f" and {len(missing) - 6} more"
        raise MeasurementError(f"{path}: no value for {shown}")
    return values


def fundamental_gain(cos, sin, power):
    amplitude = 2 * math.hypot(cos, sin)
    if amplitude <= 0:
        raise MeasurementError(f"no output tone at {power:g} dBm")
    return dbm(amplitude ** 2 / 2 / IMPEDANCE) - power


def swing(average, low, device="device"):
    """Fall of a current below its average, over that average: 1 is cut off."""
    if not average > 0:
        raise MeasurementError(f"{device} carries no current ({average:g} A on average)")
    return (average - low) / average


def step_records(values, steps, settle, source, clip=True):
    stop = schedule(settle, steps)[-1][1]
    if values["end_time"] < stop * (1 - 1e-9):
        raise MeasurementError(f"{source}: transient stopped at {values['end_time']:.4g} s "
                               f"of {stop:.4g} s")
    records = []
    for index, (step, (start, end)) in enumerate(zip(steps, schedule(settle, steps))):
        prefix = f"s{index:02d}"
        gain = fundamental_gain(values[f"{prefix}_cos"], values[f"{prefix}_sin"], step.power)
        record = {"power": step.power, "length": step.length, "gain": gain,
                  "output": gain + step.power, "drift": None}
        if middle_window(start, end):
            early = fundamental_gain(values[f"{prefix}_mcos"], values[f"{prefix}_msin"],
                                     step.power)
            record["drift"] = gain - early
        if not clip:
            records.append(record)
            continue
        for device in COLLECTORS:
            average = values[f"{prefix}_{device}_avg"]
            low = values[f"{prefix}_{device}_min"]
            record[device] = {"average": average, "low": low,
                              "high": values[f"{prefix}_{device}_max"],
                              "swing": swing(average, low, f"{device} at {step.power:g} dBm")}
        record["c3"] = {"low": values[f"{prefix}_c3_min"], "high": values[f"{prefix}_c3_max"]}
        records.append(record)
    return records


def run_ladder(folder, name, header, netlist, mode, settle, steps, time_step=TIME_STEP,
               environment=None, method="gear"):
    title = f"vetal drive at {FREQUENCY / 1e9:g} GHz, {MODES.get(mode, mode)}, {len(steps)} steps"
    deck = tone_deck(header, netlist, mode, settle, steps, title, time_step, method)
    log, seconds = simulate(folder, name, deck, environment)
    values = read_measures(log, measure_names(steps, settle))
    return step_records(values, steps, settle, log), seconds


def compression_point(powers, gains, compression=COMPRESSION):
    """Input power where the gain first falls compression dB below the gain at the lowest power."""
    powers = np.asarray(powers, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape or len(powers) < 2:
        raise MeasurementError("compression needs at least two powers, each with one gain")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasurementError("compression needs finite powers and gains")
    if np.any(np.diff(powers) <= 0):
        raise MeasurementError("input powers must rise strictly")
    if compression <= 0:
        raise MeasurementError(f"compression of {compression:g} dB is not a drop in gain")
    target = gains[0] - compression
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise MeasurementError(f"gain stays within {compression:g} dB of {gains[0]:.2f} dB up to "
                               f"{powers[-1]:g} dBm, no compression point in the sweep")
    last = below[0]
    fraction = (gains[last - 1] - target) / (gains[last - 1] - gains[last])
    return float(powers[last - 1] + fraction * (powers[last] - powers[last - 1]))


def crossing_gap(powers, gains, compression=COMPRESSION):
    """Spacing of the two steps that bracket the compression point."""
    gains = np.asarray(gains, dtype=float)
    last = np.flatnonzero(gains <= gains[0] - compression)[0]
    return float(powers[last] - powers[last - 1])


def soft_estimate(records):
    """Compression point of a soft curve, 10 log10(1 + P / Pk) down, through the fine step
    whose gain lies nearest the compression depth."""
    reference = records[0]["gain"]
    fine = [record for record in records[2:] if reference - record["gain"] > 0.01]
    if not fine:
        return max(record["power"] for record in records) + FINE_BELOW + FINE_ABOVE
    nearest = min(fine, key=lambda record: abs(reference - record["gain"] - COMPRESSION))
    drop = reference - nearest["gain"]
    knee = nearest["power"] - 10 * math.log10(10 ** (drop / 10) - 1)
    return knee + 10 * math.log10(10 ** (COMPRESSION / 10) - 1)


def check_small_signal(records, tolerance, label):
    first, second = records[0], records[1]
    change = second["gain"] - first["gain"]
    if abs(change) > tolerance:
        raise MeasurementError(f"{label}: gain moves {change:+.3f} dB between {first['power']:g} "
                               f"and {second['power']:g} dBm, the sweep does not start "
                               f"small-signal")


def curve(records):
    powers = np.array([record["power"] for record in records])
    gains = np.array([record["gain"] for record in records])
    order = np.argsort(powers, kind="stable")
    return powers[order], gains[order]


def interpolate(records, power, pick):
    """A figure of the records, linear in input power, at power."""
    ordered = sorted(records, key=lambda record: record["power"])
    powers = [record["power"] for record in ordered]
    return float(np.interp(power, powers, [pick(record) for record in ordered]))


def clip_record(records, power):
    record = {device: interpolate(records, power, lambda item, device=device: item[device]["swing"])
              for device in COLLECTORS}
    record["c3_low"] = interpolate(records, power, lambda item: item["c3"]["low"])
    record["c3_high"] = interpolate(records, power, lambda item: item["c3"]["high"])
    record["first"] = max(COLLECTORS, key=lambda device: record[device])
    return record


def sweep_mode(folder, header, netlist, mode, report=print, sweep=FULL):
    """Search, then the stepped sweep, for one mode at the corner that header sets."""
    seconds = 0.0
    search, spent = run_ladder(folder, f"search_{mode}", header, netlist, mode, SETTLE,
                               search_ladder(sweep), SEARCH_TIME_STEP)
    seconds += spent
    check_small_signal(search, SEARCH_TOLERANCE, f"{MODES[mode]} search")
    estimate = compression_point(*curve(search))
    report(f"{mode}: search puts the compression point near {estimate:.2f} dBm ({spent:.0f} s)")

    for run in range(1, SWEEP_RUNS + 1):
        steps = sweep_ladder(estimate, sweep)
        name = f"sweep_{mode}" if run == 1 else f"sweep_{mode}_{run}"
        records, spent = run_ladder(folder, name, header, netlist, mode, SETTLE, steps,
                                    sweep.time_step, method=sweep.method)
        seconds += spent
        check_small_signal(records, LINEAR_TOLERANCE, f"{MODES[mode]} sweep")
        powers, gains = curve(records)
        try:
            p1db = compression_point(powers, gains)
            bracketed = crossing_gap(powers, gains) <= FINE_STEP + 1e-9
        except MeasurementError:
            if run == SWEEP_RUNS:
                raise
            bracketed = False
        if bracketed:
            break
        if run == SWEEP_RUNS:
            raise MeasurementError(f"{MODES[mode]}: the compression point {p1db:.2f} dBm lies "
                                   f"outside the fine steps after {run} runs")
        estimate = soft_estimate(records)
        report(f"{mode}: the compression point lies outside the fine steps, stepping again "
               f"around {estimate:.2f} dBm")

    unsettled = [record for record in records
                 if record["drift"] is not None and abs(record["drift"]) > DRIFT_LIMIT]
    if unsettled:
        worst = max(unsettled, key=lambda record: abs(record["drift"]))
        raise MeasurementError(f"{MODES[mode]}: gain still moves {worst['drift']:+.3f} dB in the "
                               f"second half of the step at {worst['power']:g} dBm")
    report(f"{mode}: input P1dB {p1db:.2f} dBm, small-signal gain {gains[0]:.2f} dB "
           f"({seconds:.0f} s in all)")
    return {
        "mode": mode,
        "p1db": p1db,
        "small_signal": float(gains[0]),
        "clip": clip_record(records, p1db),
        "drift": max((abs(record["drift"]) for record in records if record["drift"] is not None),
                     default=0.0),
        "seconds": seconds,
        "search": search,
        "steps": records,
    }


def single_power(folder, header, netlist, mode, power, environment=None):
    """One transient for one power, from its own operating point."""
    name = f"single_{mode}_{power:+06.2f}"
    records, seconds = run_ladder(folder, name, header, netlist, mode, SETTLE,
                                  [Step(power, SINGLE_LENGTH)], environment=environment)
    return records[0], seconds


def long_steps(records):
    """The sweep's steps again, each past the small-signal ones LONG_FACTOR times longer."""
    return [Step(record["power"], record["length"] if record["length"] <= REFERENCE_LENGTH
                 else LONG_FACTOR * record["length"]) for record in records]


def core_digest(netlist):
    """Digest of a core netlist together with the amplifier's cells around it."""
    return netlist_digest(netlist, *sorted(AMPLIFIER.parent.glob("*.spice")))


def netlist_digest(*paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()[:12]
