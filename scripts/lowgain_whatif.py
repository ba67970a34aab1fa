import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vetal import MeasurementError, noise, rf  # noqa: E402

# edits a copy of the extracted core of eb62595, the last drawing with the stage-1 slope
# resistor and one reference diode a stage, into the low-gain structure of the next drawing:
# the slope resistor out, the stage-1 mirror output cut to a given finger count, a shunt on c1,
# the c3 shunt, C23 and the low-gain sink resized; then searches the six coils and the c1 shunt
# on S-parameter and noise decks at five corners. Run it on the sparam folder of a signoff sim
# at tt of that commit (cells.spice there holds the extracted core).
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {
    "tt": ("tt", "typ", 1.20, 27),
    "ss_hot": ("ss", "wcs", 1.14, 105),
    "ff_cold": ("ff", "bcs", 1.26, -40),
    "ss_cold": ("ss", "wcs", 1.14, -40),
    "ff_cold_1v14": ("ff", "bcs", 1.14, -40),
}
COIL_START = {"lb": 54.63, "le": 63.42, "lc1": 175.72, "lc2": 70.23, "lc3": 113.36, "lout": 1098.62}
SHUNT_START = {"rsh1": 150.0, "cs1": 75.0, "w1": 8.0, "rsh3": 134.0, "cs3": 300.0}

# kit figures for sizing the drawn devices: cmim per area, rppd sheet on a 4 um wide body
CMIM_F_PER_UM2 = 1.5
RPPD_OHM_4U = 260.0 / 4.0

REFERENCE_CURRENT = 1e-4
KELVIN = 273.15


def header(corner, kit):
    mos, passive, vdd, temp = CORNERS[corner]
    models = Path(kit) / MODELS
    iref = REFERENCE_CURRENT * (temp + KELVIN) / (27 + KELVIN)
    diode = {"tt": "tt", "ss": "ss", "ff": "ff"}[mos]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".temp {temp}", f".param vdd={vdd}", f".param iref={iref:.6g}", ""])


def device_lines(text):
    start = re.search(r"^\.subckt\s+vetal_core\b.*$", text, re.M)
    end = re.search(r"^\.ends\s+vetal_core\b", text, re.M)
    if not start or not end:
        raise MeasurementError("no vetal_core subcircuit in the extracted cells")
    return text[start.start():end.start()].splitlines()


def find(lines, pattern, count=1):
    hits = [index for index, line in enumerate(lines) if re.match(pattern, line, re.I)]
    if count is not None and len(hits) != count:
        raise MeasurementError(f"expected {count} line(s) matching {pattern!r}, found {len(hits)}")
    return hits


def square(capacitance):
    return math.sqrt(capacitance / CMIM_F_PER_UM2)


def shunt(prefix, node, rsh, cs, width):
    side = square(cs)
    return [
        f"x{prefix}cs {node} {prefix}d cap_cmim w={side:.3f}u l={side:.3f}u",
        f"x{prefix}msw {prefix}d {prefix}g {prefix}s vss sg13_lv_nmos w={width:.3f}u l=0.13u ng=2 "
        f"ad={width * 0.19:.3f}p as={width * 0.19:.3f}p pd={width + 1:.3f}u ps={width + 1:.3f}u",
        f"x{prefix}rsh {prefix}s vss vss rppd w=4u l={rsh / RPPD_OHM_4U:.3f}u",
        f"x{prefix}rds {prefix}d {prefix}s vss rppd w=0.5u l=38.19u",
        f"x{prefix}rg mode {prefix}g vss rppd w=0.5u l=18.96u",
        f"x{prefix}cg {prefix}g vss cap_cmim w=25.77u l=25.77u",
        # the drawn drain strap, about half a femtofarad
        f"c{prefix}wire {prefix}d vss 0.5f",
    ]


def edited_core(text, values, ref1_fingers, c23_scale, sink_fingers):
    lines = device_lines(text)
    drop = find(lines, r"^x\S+\s+ref1\s+vss\s+vss\s+rppd\b")
    mirror = find(lines, r"^x\S+\s+(ref1 iref vdd|vdd iref ref1)\s+vdd\s+sg13_lv_pmos", None)
    if len(mirror) < ref1_fingers:
        raise MeasurementError(f"the stage-1 mirror has {len(mirror)} fingers, not {ref1_fingers}")
    drop += mirror[:len(mirror) - ref1_fingers]
    (rsh3,) = find(lines, r"^x\S+\s+xswitch_s\s+vss\s+vss\s+rppd\b")
    lines[rsh3] = re.sub(r"\bl=\S+", f"l={values['rsh3'] / RPPD_OHM_4U:.3f}u", lines[rsh3])
    (cs3,) = find(lines, r"^x\S+\s+c3\s+xswitch_d\s+cap_cmim\b")
    side = square(values["cs3"])
    lines[cs3] = re.sub(r"\bl=\S+ w=\S+", f"l={side:.3f}u w={side:.3f}u", lines[cs3])
    (c23,) = find(lines, r"^x\S+\s+c2\s+b3\s+cap_cmim\b")
    lines[c23] = re.sub(r"\bl=(\S+)u w=\S+u", lambda match: "l={0:.3f}u w={0:.3f}u".format(
        float(match[1]) * math.sqrt(c23_scale)), lines[c23])
    sink = find(lines, r"^x\S+\s+(xbias_sink xbias_sinkgate vss|vss xbias_sinkgate xbias_sink)\s+vss\s+sg13_lv_nmos", None)
    if sink_fingers < len(sink):
        raise MeasurementError("the sink is only widened")
    added = [f"xsinkwide{index} xbias_sink xbias_sinkgate vss vss sg13_lv_nmos w=8u l=1u "
             "ad=1.52p as=1.52p pd=8.38u ps=8.38u" for index in range(sink_fingers - len(sink))]
    kept = [line for index, line in enumerate(lines) if index not in set(drop)]
    added += shunt("s1", "c1", values["rsh1"], values["cs1"], values["w1"])
    return "\n".join(kept + added + [".ends vetal_core", ""])


COIL_CELL = """.subckt vetal_coil a b l=100p
.param f0=60e9 q0=12 fself=160e9
.param w0={2*3.14159265358979*f0}
.param cself={1/((2*3.14159265358979*fself)**2*l)}
.param rloss={(sqrt(q0*q0+4*w0*cself*w0*l*(1-w0*w0*l*cself))-q0)/(2*w0*cself)}
lcoil a mid {l}
rcoil mid b {rloss}
cself a b {cself}
.ends vetal_coil
"""


def amplifier(values):
    coils = "\n".join(f"x{name} {nodes} vetal_coil l={values[name]:.4g}p" for name, nodes in (
        ("lb", "xin b1"), ("le", "e1 vss"), ("lc1", "c1 vdd"), ("lc2", "c2 vdd"),
        ("lc3", "c3 vdd"), ("lout", "rfout vss")))
    return (COIL_CELL + ".subckt vetal_lna rfin rfout vdd vss iref mode\n"
            "xcore rfin rfout xin b1 e1 c1 c2 c3 vdd vss iref mode vetal_core\n"
            + coils + "\n.ends vetal_lna\n")


SPARAM = """lowgain what-if s-parameters
.include header.spice
.include cells.spice
xlna rfin rfout vdd 0 iref mode vetal_lna
vdd vdd 0 dc {{vdd}}
iref iref 0 dc {{iref}}
vmode mode 0 dc {level}
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
ac lin 1 60e9 60e9
print vm(xlna.xcore.b2) vm(xlna.xcore.b3)
sp lin 239 1e9 120e9
let Rbase = 50
wrs2p {mode}.s2p
sp lin 501 25e9 50e9
let Rbase = 50
wrs2p below_{mode}.s2p
.endc
.end
"""
NOISE = """lowgain what-if noise
.include header.spice
.include cells.spice
xlna rfin rfout vdd 0 iref mode vetal_lna
vdd vdd 0 dc {vdd}
iref iref 0 dc {iref}
vmode mode 0 dc 0
vin src 0 dc 0 ac 1
rsource src rfin 50 noisy=0
rload rfout 0 50 noisy=0
.options sparse
.control
set num_threads=1
noise v(rfout) vin lin 5 58e9 62e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def simulate(folder, name, deck, init):
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{folder / name}.sp: ngspice exited with {result.returncode}")
    return result.stdout


def voltage(log, node):
    match = re.search(rf"vm\(xlna\.xcore\.{node}\) = (\S+)", log)
    if not match:
        raise MeasurementError(f"no 60 GHz voltage at {node}")
    return 20 * math.log10(float(match[1]))


def evaluate(folder, core, values, corner, init, with_noise):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, os.environ["PDK_ROOT"]))
    (folder / "cells.spice").write_text(core + amplifier(values))
    figures, drive, networks = {}, {}, {}
    vdd = CORNERS[corner][2]
    for mode, level in (("hg", 0), ("lg", vdd)):
        log = simulate(folder, mode, SPARAM.format(level=level, mode=mode), init)
        drive[mode] = voltage(log, "b2"), voltage(log, "b3")
        network = rf.read_s2p(folder / f"{mode}.s2p")
        networks[mode] = network
        figures[f"gain_{mode}_db"] = rf.gain_db(network, 60e9)
        figures[f"s11_{mode}_db"] = rf.worst_s11_db(network, 57e9, 64e9)
        figures[f"mu_{mode}"] = rf.least_mu(network, 1e9, 120e9)
        figures[f"below_{mode}"] = rf.largest_s11(rf.read_s2p(folder / f"below_{mode}.s2p"),
                                                  25e9, 50e9, 50e6)
    band = (networks["hg"].f >= 57e9) & (networks["hg"].f <= 64e9)
    figures["s11_mode_change"] = float(np.max(np.abs(networks["hg"].s[band, 0, 0]
                                                     - networks["lg"].s[band, 0, 0])))
    figures["step_db"] = figures["gain_hg_db"] - figures["gain_lg_db"]
    figures["step_b2_db"] = drive["hg"][0] - drive["lg"][0]
    figures["step_b3_db"] = drive["hg"][1] - drive["lg"][1]
    if with_noise:
        simulate(folder, "noise", NOISE, init)
        figures["nf_db"] = noise.noise_figure_db(noise.read_inoise(folder / "noise.txt"), 60e9)
    return figures


def penalty(results):
    terms = []
    for corner, figures in results.items():
        for mode in ("hg", "lg"):
            terms.append(1.5 * max(0.0, figures[f"s11_{mode}_db"] + 10))
            terms.append(10 * max(0.0, 1.2 - figures[f"mu_{mode}"]))
            terms.append(50 * max(0.0, figures[f"below_{mode}"] - 0.975))
        terms.append(max(0.0, 7 - figures["step_db"], figures["step_db"] - 9))
        terms.append(5 * max(0.0, figures["s11_mode_change"] - 0.15))
        terms.append(3 * max(0.0, 2.5 - figures["step_b2_db"]))
        terms.append(3 * max(0.0, 3.5 - figures["step_b3_db"]))
    terms.append(3 * max(0.0, 15.5 - results["ss_hot"]["gain_hg_db"]))
    terms.append(3 * max(0.0, results["ss_hot"]["nf_db"] - 5.5))
    return sum(terms)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "lowgain-whatif")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--evaluations", type=int, default=160)
    parser.add_argument("--processes", type=int, default=5)
    parser.add_argument("--ref1-fingers", type=int, default=20)
    parser.add_argument("--c23-scale", type=float, default=1.5)
    parser.add_argument("--sink-fingers", type=int, default=8)
    args = parser.parse_args()
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                       "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        sys.exit("lowgain_whatif: no kit models under PDK_ROOT")
    init = "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n"
    text = (args.run / "cells.spice").read_text()

    start = {**COIL_START, **SHUNT_START}
    names = list(start)
    best = {"penalty": math.inf}
    seen = {}

    def cost(point):
        key = tuple(np.round(point, 4))
        if key in seen:
            return seen[key]
        values = {name: start[name] * math.exp(step) for name, step in zip(names, point)}
        core = edited_core(text, values, args.ref1_fingers, args.c23_scale, args.sink_fingers)
        with ThreadPoolExecutor(args.processes) as pool:
            jobs = {corner: pool.submit(evaluate, args.build / corner, core, values, corner, init,
                                        corner == "ss_hot") for corner in CORNERS}
            results = {corner: job.result() for corner, job in jobs.items()}
        value = penalty(results)
        seen[key] = value
        if value < best["penalty"]:
            best.update(penalty=value, values=values, figures=results, evaluation=len(seen))
        return value

    origin = np.zeros(len(names))
    simplex = np.vstack([origin] + [origin + 0.2 * row for row in np.eye(len(names))])
    minimize(cost, origin, method="Nelder-Mead",
             options={"maxfev": args.evaluations, "initial_simplex": simplex})
    args.out.write_text(json.dumps({
        "run": str(args.run), "evaluations": len(seen), "ref1_fingers": args.ref1_fingers,
        "c23_scale": args.c23_scale, "sink_fingers": args.sink_fingers, **best}, indent=1) + "\n")


if __name__ == "__main__":
    main()
