import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vetal import MeasurementError  # noqa: E402

GDS = ROOT / "build" / "gds" / "vetal_core.gds"
RECORD = ROOT / "build" / "gds" / "vetal_core.ground.json"
CELL = ROOT / "cells" / "vetal_lna.spice"
STACK = Path("ihp-sg13g2") / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
MU0 = 4e-7 * math.pi
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
LAYERS = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
          "TM1": "TopMetal1", "TM2": "TopMetal2"}
# the cut between each metal and the next, as the layout script names it and as the stack does
VIAS = {"V1": "Via1", "V2": "Via2", "V3": "Via3", "V4": "Via4", "TV1": "TopVia1",
        "TV2": "TopVia2"}

# a bar fed evenly along its length, as an emitter plate is by its fingers, stores a third of
# the magnetic energy of the same current through its whole length, and loses a third of the power
DISTRIBUTED = 1 / 3

# Each pin reaches the chip's ground plane on Metal1 through a stack of every cut from the pin's
# metal down, STACK_SIDE um square, with the cut arrays that the layout script draws. Its
# inductance is that of a bar of that section between the centres of the pin's metal and Metal1,
# its resistance each level's resistance per cut over the cuts of that level.
PLANE = "M1"
STACK_SIDE = 6.0

# the core's vss pins and the nets that they meet in vetal_lna; the main pin's own net is
# vss_core, so that vss stays the amplifier's ground
NETS = {"vss": "vss_core", "vss_stage2": "vss_stage2", "vss_stage3": "vss_stage3",
        "vss_shunt1": "vss_shunt1", "vss_shunt3": "vss_shunt3", "vss_output": "vss_output"}
BLOCK = "* ground returns of the core's vss pins"


class GroundError(MeasurementError):
    pass


# layer stack

def layer_stack(text):
    """Conductors {name: {bottom, thickness (um), sheet (ohm)}} and vias {name: {from, to,
    resistance per cut (ohm)}}. In an ITF file each conductor sits at the bottom of the
    dielectric listed just above it, so the heights add up the dielectrics."""
    entries = re.findall(r"^\s*(CONDUCTOR|DIELECTRIC|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.MULTILINE)
    conductors, vias, height = {}, {}, 0.0
    for kind, name, fields in reversed(entries):
        values = dict(re.findall(r"(\w+)\s*=\s*([0-9A-Za-z.eE+-]+)", fields))
        if kind == "VIA":
            if "RPV" not in values or "FROM" not in values or "TO" not in values:
                raise GroundError(f"the layer stack gives the via {name} no resistance or ends")
            vias[name] = {"from": values["FROM"], "to": values["TO"],
                          "resistance": float(values["RPV"])}
            continue
        if "THICKNESS" not in values:
            raise GroundError(f"the layer stack gives {name} no thickness")
        if kind == "CONDUCTOR":
            if "RPSQ" not in values:
                raise GroundError(f"the layer stack gives {name} no sheet resistance")
            conductors[name] = {"bottom": height, "thickness": float(values["THICKNESS"]),
                                "sheet": float(values["RPSQ"])}
        else:
            height += float(values["THICKNESS"])
    return {"conductors": conductors, "vias": vias}


def kit_stack():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GroundError("PDK_ROOT is not set, so the kit's layer stack cannot be read")
    path = Path(root) / STACK
    if not path.is_file():
        raise GroundError(f"{path}: the kit's layer stack is missing")
    stack = layer_stack(path.read_text())
    missing = [name for name in LAYERS.values() if name not in stack["conductors"]]
    missing += [name for name in VIAS.values() if name not in stack["vias"]]
    if missing:
        raise GroundError(f"{path} has no {', '.join(missing)}")
    return stack, path


def read_record(path=RECORD, gds=GDS):
    """The ground returns that scripts/layout_core.py drew, checked against the GDS beside them."""
    path, gds = Path(path), Path(gds)
    if not path.is_file() or not gds.is_file():
        raise GroundError(f"{path} or {gds} is missing; run make gds")
    record = json.loads(path.read_text())
    if record.get("gds") != hashlib.sha256(gds.read_bytes()).hexdigest():
        raise GroundError(f"{path} was not written with {gds}; run make gds")
    missing = [name for name in NETS if name not in record.get("returns", {})]
    if missing:
        raise GroundError(f"{path} has no return for {', '.join(missing)}")
    return record


# geometry

def centre(metal, stack):
    layer = stack["conductors"][LAYERS[metal]]
    return layer["bottom"] + layer["thickness"] / 2


def span(bar, stack):
    """(length, width, thickness) of a bar in um."""
    left, bottom, right, top = bar["box"]
    metals = bar["metals"]
    if bar["along"] == "z":
        low, high = sorted(centre(metal, stack) for metal in metals)
        return high - low, right - left, top - bottom
    conductors = [stack["conductors"][LAYERS[metal]] for metal in metals]
    floor = min(layer["bottom"] for layer in conductors)
    ceiling = max(layer["bottom"] + layer["thickness"] for layer in conductors)
    length, width = (right - left, top - bottom) if bar["along"] == "x" else (top - bottom,
                                                                               right - left)
    return length, width, ceiling - floor


def bar_inductance(length, width, thickness):
    """Self-inductance in H of a straight rectangular bar, dimensions in um (Rosa and Grover)."""
    if length <= 0 or width <= 0 or thickness <= 0:
        raise GroundError(f"a bar of {length:g} by {width:g} by {thickness:g} um")
    size, spread = length * 1e-6, (width + thickness) * 1e-6
    return MU0 * size / (2 * math.pi) * (math.log(2 * size / spread) + 0.5
                                         + 0.2235 * spread / size)


def cut_count(width, height, rule):
    """Cuts in an array that fills width by height um, as the layout script places them."""
    size, space, margin = rule
    across = int((width - 2 * margin + space) / (size + space) + 1e-6)
    along = int((height - 2 * margin + space) / (size + space) + 1e-6)
    if across < 1 or along < 1:
        raise GroundError(f"no cut of {size:g} um fits in {width:g} by {height:g} um")
    return across * along


def stack_resistance(low, high, width, height, stack, cuts):
    """Resistance in ohm of a via stack from metal low to metal high."""
    first, last = sorted((METALS.index(low), METALS.index(high)))
    resistance = 0.0
    for name in list(VIAS)[first:last]:
        if name not in cuts:
            raise GroundError(f"the record gives no cut rule for {name}")
        resistance += stack["vias"][VIAS[name]]["resistance"] / cut_count(width, height,
                                                                           cuts[name])
    return resistance


def bar_resistance(bar, stack, cuts):
    """Resistance in ohm of a bar's metals side by side, or of a via stack."""
    left, bottom, right, top = bar["box"]
    if bar["along"] == "z":
        return stack_resistance(*bar["metals"], right - left, top - bottom, stack, cuts)
    length, width, _ = span(bar, stack)
    return 1 / sum(width / (stack["conductors"][LAYERS[metal]]["sheet"] * length)
                   for metal in bar["metals"])


def core_values(drawn, stack, cuts):
    """(inductance in H, resistance in ohm) of a return's bars in series inside the core."""
    inductance = resistance = 0.0
    for bar in drawn["bars"]:
        share = DISTRIBUTED if bar["distributed"] else 1.0
        inductance += share * bar_inductance(*span(bar, stack))
        resistance += share * bar_resistance(bar, stack, cuts)
    return inductance, resistance


def via_stack(metal, stack, cuts, side=STACK_SIDE):
    """(inductance in H, resistance in ohm) of the stack from a pin down to the ground plane."""
    if metal == PLANE:
        return 0.0, 0.0
    height = centre(metal, stack) - centre(PLANE, stack)
    return (bar_inductance(height, side, side),
            stack_resistance(PLANE, metal, side, side, stack, cuts))


def parallel(values):
    return 1 / sum(1 / value for value in values)


def estimate(record=None, stack=None):
    """Each pin's device, its return inside the core, its via stack and the two in series. A
    return of several paths, each to its own piece of the pin, takes them in parallel, with no
    coupling between them."""
    record = read_record() if record is None else record
    stack = kit_stack()[0] if stack is None else stack
    cuts = record.get("cuts", {})
    found = {}
    for name in NETS:
        drawn = record["returns"][name]
        paths = drawn.get("paths", [drawn])
        cores = [core_values(path, stack, cuts) for path in paths]
        downs = [via_stack(path.get("metal", "TM2"), stack, cuts) for path in paths]
        if any(value <= 0 for core, down in zip(cores, downs) for value in
               (core[0] + down[0], core[1] + down[1])):
            raise GroundError(f"a path of the {name} return has no inductance or resistance")
        found[name] = {"device": drawn["device"], "paths": len(paths),
                       "core": tuple(parallel(core[part] for core in cores) for part in (0, 1)),
                       "stack": tuple(parallel(down[part] for down in downs) if all(
                           down[part] for down in downs) else 0.0 for part in (0, 1)),
                       "total": tuple(parallel(core[part] + down[part]
                                               for core, down in zip(cores, downs))
                                      for part in (0, 1))}
    return found


# vetal_lna

def returns_block(found, note):
    lines = [BLOCK + ", written by scripts/ground.py (make returns)", "* " + note]
    for name, net in NETS.items():
        inductance, resistance = found[name]["total"]
        label = "xreturn_" + name.removeprefix("vss_") if name != "vss" else "xreturn_core"
        lines.append(f"{label} {net} vss vetal_return l={inductance * 1e12:.3g}p "
                     f"r={resistance:.3g}")
    return lines


def write_returns(text, found, note):
    """The cell text with its block of returns written, or replaced, before .ends vetal_lna."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(BLOCK)]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends vetal_lna")]
    if len(ends) != 1:
        raise GroundError("the cell has no single '.ends vetal_lna'")
    if len(starts) > 1:
        raise GroundError("the cell has two blocks of ground returns")
    core = [line for line in lines if line.split()[:1] == ["xcore"]]
    if len(core) != 1:
        raise GroundError("the cell has no single xcore line")
    missing = [net for net in NETS.values() if net not in core[0].split()]
    if missing:
        raise GroundError(f"the core's line in the cell does not meet {', '.join(missing)}")
    if starts:
        start = stop = starts[0]
        while stop + 1 < len(lines) and lines[stop + 1].startswith(("* ", "xreturn_")):
            stop += 1
        lines[start:stop + 1] = returns_block(found, note)
    else:
        at = ends[0]
        while at > 0 and not lines[at - 1].strip():
            at -= 1
        lines[at:at] = [""] + returns_block(found, note)
    return "\n".join(lines) + "\n"


def layout_commit():
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "scripts/layout_core.py"],
                                cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "scripts/layout_core.py"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise GroundError(f"cannot read the commit of the layout script ({error})") from None
    if not commit:
        raise GroundError("the layout script has no commit")
    return commit + (" with uncommitted changes" if changes else "")


def table(found):
    rows = []
    for name, values in found.items():
        rows.append([name, values["device"]] + [
            f"{values[part][0] * 1e12:.2f}" for part in ("core", "stack", "total")] + [
            f"{values[part][1]:.3f}" for part in ("core", "stack", "total")])
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", type=Path, help="cell whose block of ground returns to write")
    arguments = parser.parse_args()
    try:
        found = estimate()
        if arguments.write:
            note = f"from the layout of commit {layout_commit()}"
            text = write_returns(arguments.write.read_text(), found, note)
            arguments.write.write_text(text)
    except (GroundError, OSError, KeyError, ValueError) as error:
        sys.exit(f"ground: {error}")
    print(f"{'pin':11} {'device':42} {'L core':>7} {'stack':>7} {'total':>7} (pH)  "
          f"{'R core':>7} {'stack':>7} {'total':>7} (ohm)")
    for row in table(found):
        print(f"{row[0]:11} {row[1]:42} {row[2]:>7} {row[3]:>7} {row[4]:>7}       "
              f"{row[5]:>7} {row[6]:>7} {row[7]:>7}")


if __name__ == "__main__":
    main()
