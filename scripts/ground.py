import argparse
import hashlib
import itertools
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vetal import MeasurementError  # noqa: E402
from vetal.netlist import logical_lines, parse_device  # noqa: E402

GDS = ROOT / "build" / "gds" / "vetal_core.gds"
RECORD = ROOT / "build" / "gds" / "vetal_core.ground.json"
STACK = Path("ihp-sg13g2") / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
MU0 = 4e-7 * math.pi
LAYERS = {"GatPoly": "GatPoly", "M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4",
          "M5": "Metal5", "TM1": "TopMetal1", "TM2": "TopMetal2"}

# a bar fed evenly along its length, as an emitter plate is by its fingers, stores a third of
# the magnetic energy of the same current through its whole length, and loses a third of the power
DISTRIBUTED = 1 / 3
# poly bars are resistor bodies, whose resistance the kit's model already carries
BODIES = {"GatPoly"}

# the element of the extracted core that closes each return: model, nets (None for any) and
# the terminal that the return leaves from
ELEMENTS = {
    "q1": ("npn13g2", ("c1", "b1", "e1", None), 2),
    "q2": ("npn13g2", ("c2", "b2", "vss", None), 2),
    "q3": ("npn13g2", ("c3", "b3", "vss", None), 2),
    "switch": ("rppd", ("xswitch_s", "vss", None), 1),
    "rout": ("rppd", ("rfout", "vss", None), 1),
    "qref1": ("rppd", ("xbias_e1", "vss", None), 1),
    "qref2": ("npn13g2", ("ref2", "xbias_b2", "vss", None), 2),
    "qref3": ("npn13g2", ("ref3", "xbias_b3", "vss", None), 2),
    "rsref1": ("rppd", ("ref1", "vss", None), 1),
    "cref1": ("cap_cmim", ("ref1", "vss"), 1),
    "cref2": ("cap_cmim", ("ref2", "vss"), 1),
    "cref3": ("cap_cmim", ("ref3", "vss"), 1),
    "cg": ("cap_cmim", ("xswitch_g", "vss"), 1),
}
ABOUT = {
    "q1": "Q1's emitter, to the e1 pin",
    "q2": "Q2's emitter",
    "q3": "Q3's emitter",
    "switch": "low-gain switch branch, at Rsh",
    "rout": "output damping resistor",
    "qref1": "stage-1 reference emitter resistor",
    "qref2": "stage-2 reference emitter",
    "qref3": "stage-3 reference emitter",
    "rsref1": "stage-1 slope resistor",
    "cref1": "stage-1 reference decoupling",
    "cref2": "stage-2 reference decoupling",
    "cref3": "stage-3 reference decoupling",
    "cg": "switch gate decoupling",
}
PREFIX = "ground_"


class GroundError(MeasurementError):
    pass


# geometry

def layer_stack(text):
    """{conductor: {bottom, thickness (um), sheet (ohm)}}. In an ITF file each conductor sits at
    the bottom of the dielectric listed just above it, so the heights add up the dielectrics."""
    entries = re.findall(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\w+)\s*\{([^}]*)\}", text, re.MULTILINE)
    stack, height = {}, 0.0
    for kind, name, fields in reversed(entries):
        values = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", fields))
        if "THICKNESS" not in values:
            raise GroundError(f"the layer stack gives {name} no thickness")
        if kind == "CONDUCTOR":
            if "RPSQ" not in values:
                raise GroundError(f"the layer stack gives {name} no sheet resistance")
            stack[name] = {"bottom": height, "thickness": float(values["THICKNESS"]),
                           "sheet": float(values["RPSQ"])}
        else:
            height += float(values["THICKNESS"])
    return stack


def kit_stack():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GroundError("PDK_ROOT is not set, so the kit's layer stack cannot be read")
    path = Path(root) / STACK
    if not path.is_file():
        raise GroundError(f"{path}: the kit's layer stack is missing")
    stack = layer_stack(path.read_text())
    missing = [name for name in LAYERS.values() if name not in stack]
    if missing:
        raise GroundError(f"{path} has no conductor {', '.join(missing)}")
    return stack, path


def read_record(path=RECORD, gds=GDS):
    """The ground returns that scripts/layout_core.py drew, checked against the GDS beside them."""
    path, gds = Path(path), Path(gds)
    if not path.is_file() or not gds.is_file():
        raise GroundError(f"{path} or {gds} is missing; run make gds")
    record = json.loads(path.read_text())
    if record.get("gds") != hashlib.sha256(gds.read_bytes()).hexdigest():
        raise GroundError(f"{path} was not written with {gds}; run make gds")
    missing = [name for name in ELEMENTS if name not in record["returns"]]
    if missing:
        raise GroundError(f"{path} has no return for {', '.join(missing)}")
    return record


def span(bar, stack):
    """(length, width, thickness) of a bar in um."""
    left, bottom, right, top = bar["box"]
    metals = [LAYERS[name] for name in bar["metals"]]
    if bar["along"] == "z":
        low, high = (stack[name]["bottom"] + stack[name]["thickness"] / 2 for name in metals)
        return high - low, right - left, top - bottom
    floor = min(stack[name]["bottom"] for name in metals)
    ceiling = max(stack[name]["bottom"] + stack[name]["thickness"] for name in metals)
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


def parallel_mutual(first, second, distance):
    """Mutual inductance in H of two parallel filaments along one axis, each given as its
    (start, end) in um, distance um apart (Grover). For bars on one line the distance is the
    geometric mean distance of their cross-section, 0.2235 (w + t)."""
    def term(z):
        z, d = z * 1e-6, distance * 1e-6
        return z * math.asinh(z / d) - math.sqrt(z * z + d * d)
    (start, end), (other_start, other_end) = first, second
    return MU0 / (4 * math.pi) * (term(other_end - start) - term(other_end - end)
                                  - term(other_start - start) + term(other_start - end))


def bar_resistance(bar, stack):
    """Resistance in ohm of a bar's metals side by side; via stacks count as none."""
    if bar["along"] == "z" or set(bar["metals"]) & BODIES:
        return 0.0
    length, width, _ = span(bar, stack)
    return 1 / sum(width / (stack[LAYERS[name]]["sheet"] * length) for name in bar["metals"])


def leg_values(leg, stack):
    """(inductance in H, resistance in ohm) of a leg's bars in series."""
    inductance = resistance = 0.0
    for bar in leg["bars"]:
        share = DISTRIBUTED if bar["distributed"] else 1.0
        inductance += share * bar_inductance(*span(bar, stack))
        resistance += share * bar_resistance(bar, stack)
    return inductance, resistance


# network

def network(record, stack):
    """Coils, their mutual couplings and the node of each return. The bus and the rail are cut
    at every tap, join and pin, and their segments couple as parallel bars."""
    lines = record["lines"]
    pin = record["pin"]
    legs = {name: record["returns"][name] for name in ELEMENTS}
    joins = []
    for index, join in enumerate(record["joins"]):
        left, bottom, right, top = join["box"]
        met = sorted((bar["box"][1], bar["box"][3], line) for line, bar in lines.items()
                     if bar["box"][1] <= top and bar["box"][3] >= bottom)
        if len(met) != 2:
            raise GroundError(f"join {index + 1} does not meet two lines")
        (_, low_top, low), (high_bottom, _, high) = met
        joins.append((low, high, (left + right) / 2,
                      dict(join, box=[left, low_top, right, high_bottom])))

    places = {line: {round(pin["x"], 3)} if pin["line"] == line else set() for line in lines}
    for name, found in legs.items():
        for leg in found:
            if "line" in leg:
                places[leg["line"]].add(round(leg["x"], 3))
    for low, high, x, _ in joins:
        places[low].add(round(x, 3))
        places[high].add(round(x, 3))
    points = {}
    for line, found in places.items():
        for index, x in enumerate(sorted(found)):
            points[line, x] = f"{PREFIX}{line}_{index}"
    points[pin["line"], round(pin["x"], 3)] = "vss"

    coils, couplings, nodes = [], [], {}
    for name, found in legs.items():
        node = nodes[name] = PREFIX + name
        for index, leg in enumerate(found):
            far = leg["port"] if "port" in leg else points[leg["line"], round(leg["x"], 3)]
            label = f"L{PREFIX}{name}" + (f"_{index + 1}" if len(found) > 1 else "")
            coils.append((label, node, far, *leg_values(leg, stack)))
    for index, (low, high, x, between) in enumerate(joins):
        coils.append((f"L{PREFIX}join_{index + 1}", points[low, round(x, 3)],
                      points[high, round(x, 3)], bar_inductance(*span(between, stack)),
                      bar_resistance(between, stack)))

    segments = []
    for line, bar in lines.items():
        _, width, thickness = span(bar, stack)
        centre = (bar["box"][1] + bar["box"][3]) / 2
        found = sorted(places[line])
        for start, end in zip(found, found[1:]):
            label = f"L{PREFIX}{line}_{found.index(start) + 1}"
            segments.append((label, centre, 0.2235 * (width + thickness), (start, end)))
            piece = dict(bar, box=[start, bar["box"][1], end, bar["box"][3]])
            coils.append((label, points[line, start], points[line, end],
                          bar_inductance(end - start, width, thickness),
                          bar_resistance(piece, stack)))
    for one, other in itertools.combinations(segments, 2):
        distance = one[2] if one[1] == other[1] else abs(one[1] - other[1])
        couplings.append((one[0], other[0], parallel_mutual(one[3], other[3], distance)))
    return coils, couplings, nodes


def effective_inductance(coils, couplings, node, grounded=("vss", "e1"), resistance=False):
    """Inductance in H, or resistance in ohm, seen from node to the grounded nodes, the other
    returns open."""
    names = [coil[0] for coil in coils]
    inner = sorted({end for coil in coils for end in coil[1:3]} - set(grounded))
    place = {name: index for index, name in enumerate(inner)}
    # a branch with no resistance of its own still conducts
    matrix = np.diag([max(coil[4], 1e-6) if resistance else coil[3] for coil in coils])
    for one, other, mutual in [] if resistance else couplings:
        first, second = names.index(one), names.index(other)
        matrix[first, second] = matrix[second, first] = mutual
    incidence = np.zeros((len(inner), len(coils)))
    for column, (_, start, end, *_) in enumerate(coils):
        if start in place:
            incidence[place[start], column] = 1.0
        if end in place:
            incidence[place[end], column] = -1.0
    admittance = incidence @ np.linalg.solve(matrix, incidence.T)
    current = np.zeros(len(inner))
    current[place[node]] = 1.0
    return float(np.linalg.solve(admittance, current)[place[node]])


def estimate(record=None, stack=None):
    """Coils, couplings, and each return's own legs and its inductance and resistance to
    ground."""
    record = read_record() if record is None else record
    stack = kit_stack()[0] if stack is None else stack
    coils, couplings, nodes = network(record, stack)
    returns = {}
    for name, node in nodes.items():
        returns[name] = {"legs": [coil[3] for coil in coils if coil[1] == node],
                         "total": effective_inductance(coils, couplings, node),
                         "resistance": effective_inductance(coils, couplings, node,
                                                            resistance=True)}
    return coils, couplings, returns


# netlist

def find_element(lines, name):
    model, nets, terminal = ELEMENTS[name]
    found = []
    for index, line in enumerate(lines):
        parsed = parse_device(line, (model,))
        if parsed is None or len(parsed[1]) != len(nets):
            continue
        # a two-terminal device may come either way round
        swaps = (False, True) if len(nets) <= 3 else (False,)
        for swapped in swaps:
            order = list(parsed[1])
            if swapped:
                order[:2] = order[1::-1]
            if all(want is None or want == net.lower() for want, net in zip(nets, order)):
                found.append((index, 1 - terminal if swapped and terminal < 2 else terminal))
                break
    if len(found) != 1:
        raise GroundError(f"{len(found)} elements of the core match the {name} return "
                          f"({model} on {' '.join(net or '*' for net in nets)}), not one")
    return found[0]


def with_ground(text, coils, couplings, nodes):
    """The extracted core with each return moved onto its own node and the coils added."""
    if PREFIX in text.lower():
        raise GroundError(f"the core already has nodes named {PREFIX}*")
    lines = logical_lines(text)
    for name, node in nodes.items():
        index, terminal = find_element(lines, name)
        tokens = lines[index].split()
        tokens[1 + terminal] = node
        lines[index] = " ".join(tokens)
    ends = [index for index, line in enumerate(lines)
            if line.lower().startswith(".ends vetal_core")]
    if len(ends) != 1:
        raise GroundError("the netlist has no single '.ends vetal_core'")
    added = ["* ground returns in the core, estimated from the drawing by scripts/ground.py"]
    for name, start, end, inductance, resistance in coils:
        if resistance > 0:
            middle = f"{name[1:]}_r"
            added.append(f"R{name[1:]} {start} {middle} {resistance:.4g}")
            start = middle
        added.append(f"{name} {start} {end} {inductance * 1e12:.4g}p")
    values = {coil[0]: coil[3] for coil in coils}
    added += [f"K{PREFIX}{index + 1} {one} {other} "
              f"{mutual / math.sqrt(values[one] * values[other]):.4f}"
              for index, (one, other, mutual) in enumerate(couplings)]
    lines[ends[0]:ends[0]] = added
    return "\n".join(lines) + "\n"


def write_netlist(source, target, record=None, stack=None):
    coils, couplings, returns = estimate(record, stack)
    nodes = {name: PREFIX + name for name in ELEMENTS}
    text = Path(source).read_text()
    if "extracted by magic" not in text.lower()[:400]:
        raise GroundError(f"{source}: not the extracted core")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(with_ground(text, coils, couplings, nodes))
    return returns


def table(returns):
    rows = []
    for name, values in returns.items():
        legs = " + ".join(f"{value * 1e12:.2f}" for value in values["legs"])
        rows.append([name, ABOUT[name], legs, f"{values['total'] * 1e12:.1f}",
                     f"{values['resistance']:.2f}"])
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, help="extracted core to add the coils to")
    parser.add_argument("--out", type=Path, help="where the core with the coils goes")
    arguments = parser.parse_args()
    if (arguments.netlist is None) != (arguments.out is None):
        parser.error("--netlist and --out go together")
    try:
        if arguments.netlist:
            returns = write_netlist(arguments.netlist, arguments.out)
        else:
            returns = estimate()[2]
    except (GroundError, OSError, KeyError, ValueError) as error:
        sys.exit(f"ground: {error}")
    print("return  path                            legs (pH)     to ground (pH)  (ohm)")
    for row in table(returns):
        print(f"{row[0]:7} {row[1]:31} {row[2]:13} {row[3]:15} {row[4]}")


if __name__ == "__main__":
    main()
