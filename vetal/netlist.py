"""Parallel MOS fingers of an extracted netlist joined into one instance with a multiplier.

Magic writes every finger of the bias mirror as an instance of its own: 156 PSP devices on
four drains, which cost the long drive transients about eight times as much as the rest of the
circuit. Fingers whose gate, bulk, drain and source nets, geometry and junction areas are all
the same carry the same current, so one instance with m set to their count is the same circuit;
the kit's sg13_lv_pmos and sg13_lv_nmos hand m to the PSP model as its multiplier. PSP is
symmetric in drain and source, so a finger drawn the other way round (drain and source swapped,
with their areas and perimeters) joins the same instance.

Only corner runs may be joined: with the kit's mismatch library every finger draws its own
threshold, and m copies share one draw.
"""
import re
from pathlib import Path

from vetal import MeasurementError, environment_path

MERGEABLE = ("sg13_lv_pmos", "sg13_lv_nmos")
SIDE = {"d": ("ad", "pd"), "s": ("as", "ps")}


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_parameters(tokens, line):
    params = {}
    for token in tokens:
        if "=" not in token:
            raise MeasurementError(f"unexpected token {token!r} after the parameters in: {line}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return params


def parse_instance(line):
    """(name, nets, model, params) of an X line of a MERGEABLE model, else None."""
    if not line[:1] in ("X", "x"):
        return None
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if token.lower() in MERGEABLE]
    if not models:
        return None
    if models != [5]:
        raise MeasurementError(f"not an instance with four nets and a model: {line}")
    return tokens[0], tokens[1:5], tokens[5].lower(), parse_parameters(tokens[6:], line)


def parse_device(line, models):
    """(name, nets, model, params) of an X line of one of models, with any number of nets,
    else None."""
    if not line[:1] in ("X", "x"):
        return None
    tokens = line.split()
    found = [index for index, token in enumerate(tokens[1:], 1) if token.lower() in models]
    if not found:
        return None
    index = found[0]
    return (tokens[0], tokens[1:index], tokens[index].lower(),
            parse_parameters(tokens[index + 1:], line))


def instance_key(nets, model, params):
    drain, gate, source, bulk = nets
    sides = []
    for net, name in ((drain, "d"), (source, "s")):
        area, perimeter = SIDE[name]
        sides.append((net, params.get(area), params.get(perimeter)))
    rest = tuple(sorted((key, value) for key, value in params.items()
                        if key not in ("ad", "pd", "as", "ps")))
    return model, gate, bulk, tuple(sorted(sides, key=repr)), rest


def join_parallel(text):
    """The netlist with parallel fingers joined, and the number of instances before and after."""
    out = []
    groups = {}
    before = 0
    for line in logical_lines(text):
        parsed = parse_instance(line)
        if parsed is None:
            out.append(line)
            continue
        name, nets, model, params = parsed
        if params.get("m", "1") not in ("1", "1.0"):
            raise MeasurementError(f"{name} already carries m={params['m']}; fingers are joined "
                                   "only from single instances")
        before += 1
        key = instance_key(nets, model, params)
        if key in groups:
            groups[key]["count"] += 1
            continue
        groups[key] = {"count": 1, "index": len(out)}
        out.append(line)
    for group in groups.values():
        line = out[group["index"]]
        line = re.sub(r"\s+m=\S+", "", line)
        out[group["index"]] = f"{line} m={group['count']}"
    return "\n".join(out) + "\n", before, len(groups)


def inlined(path):
    """The text of a netlist with its .include files written in, since signoff hands a command
    bench a netlist that a configuration names as one. An include that does not resolve from
    the netlist's folder stays, for ngspice to find on its source path."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines(keepends=True):
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line.strip(), re.IGNORECASE)
        target = path.parent / match[1] if match else None
        if target is not None and target.is_file():
            text = inlined(target)
            lines.append(text if text.endswith("\n") else text + "\n")
        else:
            lines.append(line)
    return "".join(lines)


def uses_mismatch(header):
    """True when the corner's header loads one of the kit's mismatch libraries."""
    return "mismatch" in Path(header).read_text().lower()


def joined_netlist(header, netlist, folder):
    """Path of netlist with its parallel fingers joined, written into folder, and the counts;
    the netlist itself when header samples mismatch."""
    if uses_mismatch(header):
        count = sum(parse_instance(line) is not None for line in logical_lines(inlined(netlist)))
        return Path(netlist), count, count
    text, before, after = join_parallel(inlined(netlist))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "joined_netlist.spice"
    path.write_text(text)
    return path, before, after


def bench_inputs(report):
    """Run folder, header and extracted netlist of a command bench under signoff, the netlist
    to simulate, and the MOS instance counts before and after the join."""
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    extracted = environment_path("SIGNOFF_NETLIST")
    netlist, instances, simulated = joined_netlist(header, extracted, folder)
    report(f"{instances} MOS instances of the netlist run as {simulated}")
    return folder, header, extracted, netlist, instances, simulated
