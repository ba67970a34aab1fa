import hashlib
import json
import os

import pya

# device sizes, one line each, as in cells/*.spice rounded to the 5 nm drawing grid; a stage or
# reference of several instances draws its entry that many times (COUNTS)
DEVICES = {
    "cin": ("cmim", {"w": "6.45u", "l": "6.45u"}),
    "q1": ("npn13G2", {"Nx": 2}),
    "rb1": ("rppd", {"w": "0.5u", "l": "5.5u"}),
    "cs1": ("cmim", {"w": "7.98u", "l": "7.98u"}),
    "msw1": ("nmos", {"w": "17.4u", "l": "0.13u", "ng": 2}),
    "rsh1": ("rppd", {"w": "4u", "l": "1.685u"}),
    "c12": ("cmim", {"w": "10.11u", "l": "10.11u"}),
    "q2": ("npn13G2", {"Nx": 1}),
    "rb2": ("rppd", {"w": "0.5u", "l": "2.62u"}),
    "c23": ("cmim", {"w": "7.485u", "l": "7.485u"}),
    "q3": ("npn13G2", {"Nx": 1}),
    "rb3": ("rppd", {"w": "0.5u", "l": "1.75u"}),
    "cs3": ("cmim", {"w": "7.37u", "l": "7.37u"}),
    "msw3": ("nmos", {"w": "20u", "l": "0.13u", "ng": 4}),
    "rsh3": ("rppd", {"w": "4u", "l": "2.965u"}),
    "cout": ("cmim", {"w": "3.89u", "l": "3.89u"}),
    "rout": ("rppd", {"w": "2u", "l": "0.89u"}),
    "rds": ("rppd", {"w": "0.5u", "l": "38.19u"}),
    "rg": ("rppd", {"w": "0.5u", "l": "18.96u"}),
    "cg": ("cmim", {"w": "35.1u", "l": "18.92u"}),
    "rd": ("rppd", {"w": "0.5u", "l": "3.8u"}),
    "qref1": ("npn13G2", {"Nx": 1}),
    "rbref1": ("rppd", {"w": "0.5u", "l": "22.83u"}),
    "reref1": ("rppd", {"w": "30u", "l": "0.77u"}),
    "cref1": ("cmim", {"w": "30u", "l": "44.31u"}),
    "qref2": ("npn13G2", {"Nx": 1}),
    "rbref2": ("rppd", {"w": "0.5u", "l": "2.62u"}),
    "cref2": ("cmim", {"w": "30u", "l": "44.31u"}),
    "qref3": ("npn13G2", {"Nx": 1}),
    "rbref3": ("rppd", {"w": "0.5u", "l": "2.765u"}),
    "cref3": ("cmim", {"w": "30u", "l": "44.31u"}),
    "mn0": ("nmos", {"w": "8u", "l": "1u", "ng": 1}),
    "mn1": ("nmos", {"w": "216u", "l": "1u", "ng": 27}),
    "mn2": ("nmos", {"w": "28u", "l": "0.13u", "ng": 4}),
}
COUNTS = {"q1": 4, "q2": 2, "q3": 3, "qref1": 2, "qref2": 2, "qref3": 2}

# pmos mirror: equal fingers in one row, fingers per drain net
FINGER = {"w": "60u", "l": "0.25u"}
MIRROR = [("d0", 2), ("ref1", 20), ("ref2", 58), ("ref3", 56), ("sinkgate", 1)]
MIRROR_GROUPS = 3

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
    "M1.text": (8, 25),
}
PINS = {"M2": (10, 2), "M3": (30, 2), "TM2": (134, 2)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# cut, size, space (the wider array spacing throughout), metal margin
CUTS = [("V1", 0.19, 0.29, 0.05), ("V2", 0.19, 0.29, 0.05), ("V3", 0.19, 0.29, 0.05),
        ("V4", 0.19, 0.29, 0.05), ("TV1", 0.42, 0.42, 0.42), ("TV2", 0.9, 1.06, 0.5)]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vetal_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
cache = {}


# drawing helpers
def snap(value):
    return round(value / 0.005) * 0.005


def box(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def rect(name, x1, y1, x2, y2):
    area = box(x1, y1, x2, y2)
    top.shapes(layer[name]).insert(area)
    return area


def cuts(name, area, size, space):
    count_x = int((area.width() + space) / (size + space) + 1e-6)
    count_y = int((area.height() + space) / (size + space) + 1e-6)
    if count_x < 1 or count_y < 1:
        raise ValueError("no room for %s in %s" % (name, area))
    pitch = size + space
    x0 = snap(area.center().x - (count_x * pitch - space) / 2)
    y0 = snap(area.center().y - (count_y * pitch - space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            rect(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(area, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        rect(metal, area.left, area.bottom, area.right, area.top)
    for name, size, space, margin in CUTS[first:last]:
        cuts(name, area.enlarged(-margin, -margin), size, space)
    return area


def pin(name, metal, x1, y1, x2, y2):
    rect(metal, x1, y1, x2, y2)
    shapes = top.shapes(layout.layer(*PINS[metal]))
    shapes.insert(box(x1, y1, x2, y2))
    shapes.insert(pya.DText(name, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
    return box(x1, y1, x2, y2)


def label(name, area):
    top.shapes(layer["M1.text"]).insert(pya.DText(name, pya.DTrans(area.center().x, area.center().y)))


# kit cells
def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(kind, "SG13_dev", params)
    return cache[key]


def microns(name, key="w"):
    return float(DEVICES[name][1][key].rstrip("u"))


class Placed:
    def __init__(self, cell, x, y, rotation=0):
        self.cell = cell
        self.trans = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        self.outline = cell.dbbox().transformed(self.trans)

    def parts(self, name, key=None):
        region = pya.Region(self.cell.begin_shapes_rec(layer[name]))
        region.merge()
        own = sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()), key=key or (lambda b: 0))
        return [b.transformed(self.trans) for b in own]


def device(name, x, y, rotation=0):
    return Placed(pcell(*DEVICES[name]), x, y, rotation)


def npn(name, x, bottom):
    # turned so that the base is on the left, the collector on the right, the emitter between them
    own = pcell(*DEVICES[name]).dbbox()
    placed = device(name, x, bottom + own.right, 270)
    bars = placed.parts("M1", key=lambda b: b.center().y)
    placed.base, placed.collector = bars[0], bars[-1]
    placed.emitter = placed.parts("M2")[0]
    return placed


class Column:
    """Instances of one npn entry stacked upward with their bars and emitter plates joined."""

    def __init__(self, name, x, bottom):
        pitch = pcell(*DEVICES[name]).dbbox().width()
        self.units = [npn(name, x, bottom + index * pitch) for index in range(COUNTS[name])]
        first, last = self.units[0], self.units[-1]
        self.outline = first.outline + last.outline
        self.base = first.base + last.base
        self.collector = first.collector + last.collector
        self.emitter = first.emitter + last.emitter
        for lower, upper in zip(self.units, self.units[1:]):
            rect("M1", lower.base.left, lower.base.top, lower.base.right, upper.base.bottom)
            rect("M1", lower.collector.left, lower.collector.top, lower.collector.right,
                 upper.collector.bottom)
            rect("M2", lower.emitter.left, lower.emitter.top, lower.emitter.right,
                 upper.emitter.bottom)
        self.x = x


def cap(name, left, center_y):
    placed = device(name, left + 0.6, center_y - microns(name, "l") / 2)
    placed.bottom = placed.parts("M5")[0]
    placed.plate = placed.parts("TM1")[0]
    return placed


def resistor(name, x, y, rotation=0):
    placed = device(name, x, y, rotation)
    placed.head1, placed.head2 = placed.parts("M1", key=lambda b: b.center().y)
    return placed


def mos(cell, x, y, rotation=0):
    placed = Placed(cell, x, y, rotation)
    placed.stripes = placed.parts("M1", key=lambda b: b.center().x)
    placed.gates = placed.parts("GatPoly", key=lambda b: b.center().x)
    placed.active = placed.parts("Activ")[0]
    return placed


def gate_strap(gates, y, x_end):
    contact = pcell("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    rect("GatPoly", gates[0].left, y, gates[-1].right, y + 0.3)
    for gate in gates:
        Placed(contact, gate.center().x, y + 0.15)
    rect("M1", min(gates[0].left, x_end), y, max(gates[-1].right, x_end), y + 0.3)


def drain_via(stripe, y, height=0.3):
    stack(box(stripe.center().x - 0.145, y - height / 2, stripe.center().x + 0.145, y + height / 2), "M1", "M2")


def onto_plate(plate, x1, y1, x2, y2):
    # a mim top plate is reached from tm2 only: tm1 widened next to the mim would break MIM.e
    rect("TM2", x1, y1, x2, y2)
    landing = box(x1, y1, x2, y2) & plate.enlarged(-0.01, -0.01)
    cuts("TV2", landing.enlarged(-0.5, -0.5), 0.9, 1.06)


def ptap(x1, x2, y_top, to_m2=True):
    Placed(pcell("ptap1", {"w": "1u", "l": "%gu" % round(x2 - x1, 2)}), x1, y_top, 270)
    if to_m2:
        stack(box(x1 + 0.1, y_top - 0.9, x2 - 0.1, y_top - 0.1), "M1", "M2")


# mirror: units of two fingers, the largest output outermost, the diode in the middle, each half
# mirrored; an odd finger closes the row at its right end, next to the sink it feeds
units = {net: fingers // 2 for net, fingers in MIRROR}
ranked = sorted(units, key=lambda net: -units[net])
order = [net for net in ranked for _ in range(units[net] - units[net] // 2) if units[net]]
order += [net for net in reversed(ranked) for _ in range(units[net] // 2)]
single = [net for net, fingers in MIRROR if fingers % 2]
if len(single) > 1:
    raise ValueError("only one mirror output may have an odd finger count")
finger_width = float(FINGER["w"].rstrip("u"))

# floorplan: the rf line near the top edge, where the coil and ground pins are; the low-frequency
# parts of the shunts below it; the ground bus, the references, the decoupling row and the mirror
WIDTH = 158.0
TOP = 41.0
BUS = (-4.0, 0.0)
PIN_W = 3.0
Q1_BOTTOM = 2.0
STRAP = 1.9
# the rf line is the middle of q3's column, whose top sits 2.5 um under the top edge
q3_pitch = pcell(*DEVICES["q3"]).dbbox().width()
y_center = snap(TOP - 2.5 - COUNTS["q3"] * q3_pitch / 2)


def base_lead(column, width):
    # m1 and m2 side by side along the base bars, clear of the emitter plates on m2
    lead = box(column.base.left - width, column.base.bottom, column.base.right, column.base.top)
    rect("M1", lead.left, lead.bottom, lead.right, lead.top)
    rect("M2", lead.left, lead.bottom, column.base.left - 0.05, lead.top)
    cuts("V1", box(lead.left + 0.05, lead.bottom + 0.1, column.base.left - 0.15, lead.top - 0.1), 0.19, 0.29)
    return lead


def collector_stack(column, offset=0.5):
    # at most 6 um of stack on the rf line: a full-length one on q1 added 2 fF to c1
    c = column.collector
    area = box(c.right + offset, y_center - 3.0, c.right + offset + 2.2, y_center + 3.0)
    rect("M1", c.left, area.bottom, area.right, area.top)
    return stack(area, "M1", "TM2")


def stage(name, left, lead_width=1.24):
    # base lead on the left, base stack to m5 on the rf line, collector stack to tm2 on the right
    pitch = pcell(*DEVICES[name]).dbbox().width()
    column = Column(name, left + 2.4 + lead_width + 1.26, y_center - COUNTS[name] * pitch / 2)
    column.lead = base_lead(column, lead_width)
    column.base_stack = stack(box(left, y_center - 2.0, column.lead.left, y_center + 2.0), "M1", "M5")
    column.coll_stack = collector_stack(column)
    label(name.replace("q", "b"), column.base_stack)
    return column


def strap(start, stop, half=STRAP):
    # tm2 from one rf element to the next along the rf line
    return rect("TM2", start, y_center - half, stop, y_center + half)


def on_line(name, left, shift=0.0):
    # a capacitor on the rf line, its top plate onto the line's tm2
    c = cap(name, left, y_center + shift)
    onto_plate(c.plate, c.plate.left, c.plate.bottom + 0.01, c.plate.right, c.plate.top - 0.01)
    return c


# input and stage 1
cin = cap("cin", 4.0, y_center)
pin("rfin", "TM2", 0, y_center - 1.5, PIN_W, y_center + 1.5)
onto_plate(cin.plate, 0, y_center - 1.5, cin.plate.right - 1.0, y_center + 1.5)
xin_box = box(cin.bottom.left + 1.0, cin.plate.top + 1.75, cin.bottom.left + 4.0, cin.plate.top + 4.75)
rect("M5", xin_box.left, cin.bottom.top - 0.5, xin_box.right, xin_box.top)
stack(xin_box, "M5", "TM2")
pin("xin", "TM2", xin_box.left, xin_box.bottom, xin_box.right, TOP)

q1_left = cin.bottom.right + 1.0
q1 = Column("q1", q1_left + 2.2 + 1.4 + 1.26, Q1_BOTTOM)
q1.lead = base_lead(q1, 1.4)
b1_box = box(q1_left, q1.lead.top - 5.0, q1.lead.left, q1.lead.top)
stack(b1_box, "M1", "TM2")
pin("b1", "TM2", b1_box.left, b1_box.bottom, b1_box.right, TOP)
e1_box = box(q1.emitter.left + 0.3, q1.outline.top + 0.3, q1.emitter.left + 3.3, q1.outline.top + 3.3)
rect("M2", q1.emitter.left, q1.emitter.top, q1.emitter.right, e1_box.top)
stack(e1_box, "M2", "TM2")
pin("e1", "TM2", e1_box.left, e1_box.bottom, e1_box.right, TOP)
q1.coll_stack = collector_stack(q1)

# c1 line: q1, the c1 shunt's capacitor, c12; c12's bottom plate on m5 to q2's base stack. cs1
# sits low so that the long fingers of its switch fit under the top edge
cs1 = on_line("cs1", q1.coll_stack.right + 1.2, -3.7)
c12 = on_line("c12", cs1.bottom.right + 2.6)
strap(q1.coll_stack.left, cs1.plate.left + 1.0, 3.0)
strap(cs1.plate.right - 1.0, c12.plate.left + 1.0)
pin("c1", "TM2", c12.plate.left + 0.5, c12.plate.top - 2.0, c12.plate.left + 2.5, TOP)
q2 = stage("q2", c12.bottom.right + 0.5)
rect("M5", c12.bottom.right - 0.5, q2.base_stack.bottom, q2.base_stack.right, q2.base_stack.top)

# c2 line; c23's plate stays under the strap's top edge, where it would leave a TopMetal2 notch
# narrower than 2 um against the c2 pin
c23 = on_line("c23", q2.coll_stack.right + 1.2, -0.8)
strap(q2.coll_stack.left, c23.plate.left + 1.0, 3.0)
pin("c2", "TM2", q2.coll_stack.left, q2.coll_stack.bottom, q2.coll_stack.left + 2.0, TOP)
q3 = stage("q3", c23.bottom.right + 0.5)
rect("M5", c23.bottom.right - 0.5, q3.base_stack.bottom, q3.base_stack.right, q3.base_stack.top)

# c3 line: q3, the c3 shunt's capacitor, cout; cs3 is narrower than its shunt, so it keeps 3.3 um
# from q3's stack, which holds the shunt's ground pin 2 um (TM2.b) from the c3 pin
cs3 = on_line("cs3", q3.coll_stack.right + 3.3)
cout = on_line("cout", cs3.bottom.right + 2.6)
strap(q3.coll_stack.left, cs3.plate.left + 1.0, 3.0)
strap(cs3.plate.right - 1.0, cout.plate.left + 1.0)
pin("c3", "TM2", q3.coll_stack.left, q3.coll_stack.bottom, q3.coll_stack.left + 2.0, TOP)

# rfout on tm2 to the right edge
rfout_box = box(cout.bottom.right + 1.5, y_center - 1.5, cout.bottom.right + 4.0, y_center + 1.5)
rect("M5", cout.bottom.right - 0.5, rfout_box.bottom, rfout_box.right, rfout_box.top)
stack(rfout_box, "M5", "TM2")
rect("TM2", rfout_box.left, rfout_box.bottom, WIDTH, rfout_box.top)
pin("rfout", "TM2", WIDTH - PIN_W, rfout_box.bottom, WIDTH, rfout_box.top)


def shunt(tag, cs):
    """The switch, Rsh and the shunt's own ground pin over the right part of cs's bottom plate:
    the drain drops straight onto the plate, the gate leaves to the right into the gap after cs,
    and rds hangs from the drain down to the ground bus."""
    plate = cs.bottom
    switch_cell = pcell(*DEVICES["msw" + tag])
    width = switch_cell.dbbox().right
    y_switch = plate.top + 1.28
    msw = mos(switch_cell, plate.right - 0.3 - width, y_switch)
    drains, sources = msw.stripes[1::2], msw.stripes[0::2]

    # drain: the stripes down over the gate strap onto a stack into the plate
    drain = box(drains[0].left - 0.3, plate.top - 0.5, drains[-1].right + 0.3, plate.top + 0.5)
    stack(drain, "M1", "M5")
    for stripe in drains:
        rect("M1", stripe.left, drain.top, stripe.right, msw.active.bottom + 0.1)

    # gate: a poly strap under the fingers, contacted beyond the active
    y_gate = msw.active.bottom - 0.48
    rect("GatPoly", msw.gates[0].left, y_gate, msw.active.right + 0.75, y_gate + 0.3)
    contact = pcell("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})
    Placed(contact, msw.active.right + 0.5, y_gate + 0.15)
    gate = stack(box(msw.active.right + 0.2, y_gate - 0.9, msw.active.right + 1.1, y_gate + 0.45), "M1", "M4")

    # sources on a rail over the fingers, rsh beside them, its far head up to the pin
    rail_y = msw.active.top + 0.3
    for stripe in sources:
        rect("M1", stripe.left, msw.active.top - 0.1, stripe.right, rail_y + 0.3)
    rsh_length = microns("rsh" + tag, "l")
    rsh = resistor("rsh" + tag, msw.active.left - 1.21 - rsh_length, rail_y + 0.3, 270)
    rect("M1", rsh.head2.left, rail_y, sources[-1].right, rail_y + 0.3)
    ground = box(rsh.head1.left - 2.7, rsh.outline.bottom + 0.2, rsh.head1.left - 0.3, rsh.outline.top - 0.2)
    rect("M1", ground.right - 0.1, rsh.head1.bottom, rsh.head1.right, rsh.head1.top)
    return {"switch": msw, "drain": drain, "gate": gate, "rsh": rsh, "ground": ground}


shunt1 = shunt("1", cs1)
shunt3 = shunt("3", cs3)

# shunt grounds: a stack beside each rsh, up to the shunt's own pin
stack(shunt1["ground"], "M1", "TM2")
stack(shunt3["ground"], "M1", "TM2")
pin("vss_shunt1", "TM2", shunt1["ground"].left, shunt1["ground"].bottom, shunt1["ground"].right, TOP)
pin("vss_shunt3", "TM2", shunt3["ground"].left, shunt3["ground"].bottom, shunt3["ground"].right, TOP)

# stage returns: each emitter's top end onto a wide stack to its own pin on tm2, over the base
# side; a stack of one TopVia1 and one TopVia2 would put 3.3 ohm in the emitter
stage_grounds = {}
for name, q in (("vss_stage2", q2), ("vss_stage3", q3)):
    e = q.emitter
    bottom = max(e.top + 0.35, c12.plate.top + 1.0) if name == "vss_stage2" else e.top + 0.35
    ground = box(q.x - 4.25, bottom, q.x - 0.25, min(bottom + 5.0, TOP - 0.05))
    rect("M2", e.left, e.top - 0.1, e.right, ground.bottom + 0.1)
    stage_grounds[name] = stack(ground, "M2", "TM2")
    pin(name, "TM2", ground.left, ground.bottom, ground.right, TOP)


def feed(name, column):
    # the base feed under the column, its far end onto m4 toward the references
    length = microns(name, "l")
    lead = column.lead
    r = resistor(name, lead.left + 0.1, column.outline.bottom - 0.96 - length)
    rect("M1", r.head2.left, r.head2.top - 0.1, r.head2.right, lead.bottom + 0.5)
    r.low = stack(box(r.head1.left - 0.2, r.head1.bottom - 1.1, r.head1.right + 0.2, r.head1.bottom - 0.2), "M1", "M4")
    rect("M1", r.head1.left, r.low.top - 0.1, r.head1.right, r.head1.top)
    return r


feeds = {"rb1": feed("rb1", q1), "rb2": feed("rb2", q2), "rb3": feed("rb3", q3)}

# stage spines: each emitter's bottom end down across the bus on m3 to its references
spines = {}
for name, q in (("vss_stage2", q2), ("vss_stage3", q3)):
    e = q.emitter
    rect("M2", e.left, 1.0, e.right, e.bottom + 0.1)
    landing = stack(box(e.left, 1.0, e.right, 2.2), "M2", "M3")
    spines[name] = landing

# ground bus under the rf line, the main vss, with the pin at its left end
rect("M2", 0, BUS[0], WIDTH, BUS[1])


def to_bus(x1, x2, y_from):
    rect("M1", x1, BUS[0] + 0.2, x2, y_from)
    stack(box(x1, BUS[0] + 0.2, x2, BUS[0] + 1.4), "M1", "M2")


# shunt gates, bleeds and gate capacitors under the rf line: rds from each drain down to the bus,
# rg down the gap after cs to the mode line, the gate on m4 beside it to its capacitor
MODE_Y = (6.0, 6.8)
gates = {}
for tag, switch, after in (("1", shunt1, c12), ("3", shunt3, cout)):
    drain, gate = switch["drain"], switch["gate"]
    rds = resistor("rds", drain.center().x - 0.25, drain.bottom - 0.43 - microns("rds", "l"))
    rect("M1", rds.head2.left, rds.head2.top - 0.1, rds.head2.right, drain.bottom + 0.1)
    to_bus(rds.head1.left, rds.head1.right, rds.head1.top)
    gap = (switch["switch"].active.right + 0.3, after.bottom.left)
    rg = resistor("rg", gap[0] + 0.45, gate.bottom - 0.43 - microns("rg", "l"))
    rect("M1", rg.head2.left, rg.head2.top - 0.1, rg.head2.right, gate.bottom + 0.1)
    rect("M1", rg.head1.left, MODE_Y[0], rg.head1.right, rg.head1.top)
    stack(box(rg.head1.left - 0.2, MODE_Y[0], rg.head1.right + 0.2, MODE_Y[1]), "M1", "M3")
    gates[tag] = {"rds": rds, "rg": rg, "gap": gap}

# the mode line on m3 under the gate capacitors, out to the right edge
rect("M3", gates["1"]["rg"].head1.left - 0.2, MODE_Y[0], WIDTH, MODE_Y[1])
pin("mode", "M3", WIDTH - 2.0, MODE_Y[0], WIDTH, MODE_Y[1])

# gate capacitors: top plate from the gate's m4 through a tm2 landing, bottom plate by m5 tabs
# down to the bus
for tag, switch in (("1", shunt1), ("3", shunt3)):
    gap, gate = gates[tag]["gap"], switch["gate"]
    landing = box(gap[0] + 0.2, 12.6, gap[0] + 2.6, 15.3)
    # the gate runs down the middle of the gap, clear of the drain's plate and the next capacitor
    middle = (switch["drain"].right + gap[1]) / 2
    rect("M4", gate.left, gate.bottom, middle + 0.3, gate.top)
    rect("M4", middle - 0.3, landing.bottom, middle + 0.3, gate.top)
    stack(landing, "M4", "TM2")
    # the bottom plate lies over the bus, so that the capacitor stays clear of cs3 beside it
    cg = cap("cg", landing.right + 1.2, 15.9 - microns("cg", "l") / 2)
    onto_plate(cg.plate, landing.left, landing.bottom, cg.plate.left + 3.0, landing.top)
    for fraction in (0.1, 0.6):
        x = cg.bottom.left + fraction * cg.bottom.width()
        stack(box(x - 2.0, BUS[0] + 0.3, x + 2.0, BUS[1] - 0.3), "M2", "M5")
    gates[tag]["cg"] = cg

# the output damping resistor under the rfout strap, with its own ground pin at the right edge
rout = resistor("rout", WIDTH - 8.0, y_center - 2.3 - microns("rout", "l") - 0.43)
rout_box = box(rout.head2.left - 0.3, rfout_box.bottom, rout.head2.right + 0.3, rfout_box.top)
rect("M1", rout.head2.left, rout.head2.bottom, rout.head2.right, rout_box.bottom + 0.1)
stack(rout_box, "M1", "TM2")
output_box = box(WIDTH - 3.0, y_center - 6.3, WIDTH, y_center - 3.5)
rect("M1", rout.head1.left, rout.head1.top - 1.0, output_box.left + 0.1, rout.head1.top)
rect("M1", output_box.left - 0.5, rout.head1.bottom, output_box.left + 0.1, output_box.top)
stack(output_box, "M1", "TM2")
pin("vss_output", "TM2", output_box.left, output_box.bottom, output_box.right, output_box.top)

# references under their stages, same orientation, the pair's collectors stacked to an m4 trunk
REF_TOP = BUS[0] - 2.8


def reference(name, stage_column):
    pitch = pcell(*DEVICES[name]).dbbox().width()
    ref = Column(name, stage_column.x, REF_TOP - COUNTS[name] * pitch)
    c = ref.collector
    ref.trunk = box(c.right + 0.6, c.center().y - 2.0, c.right + 2.5, c.center().y + 2.0)
    rect("M1", c.left, ref.trunk.bottom, ref.trunk.right, ref.trunk.top)
    stack(ref.trunk, "M1", "M4")
    ref.lead = base_lead(ref, 0.8)
    return ref


references = {"ref1": reference("qref1", q1), "ref2": reference("qref2", q2), "ref3": reference("qref3", q3)}

# each stage feed's far end on m4 down and across to its reference's trunk
for feed_name, net in (("rb1", "ref1"), ("rb2", "ref2"), ("rb3", "ref3")):
    low, trunk = feeds[feed_name].low, references[net].trunk
    y_join = REF_TOP - 0.9
    rect("M4", low.left, y_join, low.right, low.top)
    rect("M4", low.left, y_join, trunk.left + 1.2, y_join + 0.8)
    rect("M4", trunk.left, trunk.bottom, trunk.left + 1.2, y_join + 0.8)

# stage spines down across the bus onto the emitter plates of their references
for name, net in (("vss_stage2", "ref2"), ("vss_stage3", "ref3")):
    top_end, e = spines[name], references[net].emitter
    rect("M3", top_end.left, e.top - 1.0, top_end.right, top_end.top)
    stack(box(e.left, e.top - 1.0, e.right, e.top + 0.3), "M2", "M3")
    rect("M2", e.left, e.top - 0.1, e.right, e.top + 0.3)

# reference base leads: rbref2 and rbref3 beside the trunk, back under the pair to the lead
for name, net in (("rbref2", "ref2"), ("rbref3", "ref3")):
    ref = references[net]
    lead = resistor(name, ref.trunk.right + 0.8, ref.collector.bottom - 0.2)
    rect("M1", ref.trunk.left, lead.head2.bottom, lead.head2.right, lead.head2.top)
    rect("M1", ref.trunk.left, lead.head2.top - 0.1, ref.trunk.left + 0.5, ref.trunk.bottom + 0.1)
    y_low = ref.outline.bottom - 0.8
    rect("M1", lead.head1.left, y_low, lead.head1.right, lead.head1.top)
    rect("M1", ref.lead.left, y_low, lead.head1.right, y_low + 0.4)
    rect("M1", ref.lead.left, y_low, ref.lead.left + 0.5, ref.lead.bottom + 0.1)

# stage-1 reference: the 12 kohm base lead along the band under the pair, back on m3 to the
# trunk, and the emitter resistor under it into the rail
RAIL = (-27.0, -24.0)
qref1 = references["ref1"]
rbref1 = resistor("rbref1", qref1.lead.left + 0.43, qref1.outline.bottom - 0.55, 270)
rect("M1", rbref1.head1.left, rbref1.head1.bottom, rbref1.head1.right, qref1.lead.bottom + 0.3)
rect("M1", rbref1.head1.left, qref1.lead.bottom - 0.2, qref1.lead.left + 0.5, qref1.lead.bottom + 0.3)
far = stack(box(rbref1.head2.left - 0.1, rbref1.head2.bottom - 0.17, rbref1.head2.right + 0.9,
                rbref1.head2.top + 0.17), "M1", "M3")
rect("M3", qref1.trunk.left, far.bottom, far.right, far.top)
stack(box(qref1.trunk.left, far.bottom, qref1.trunk.left + 1.2, far.top), "M3", "M4")
reref1 = resistor("reref1", 2.5, RAIL[1] + 0.85)
e = qref1.emitter
rect("M2", e.left, reref1.head2.bottom, e.right, e.bottom + 0.1)
cuts("V1", box(e.left + 0.1, reref1.head2.bottom + 0.055, e.right - 0.1, reref1.head2.top - 0.055), 0.19, 0.29)
for fraction in (0.2, 0.5, 0.8):
    x = reref1.head1.left + fraction * reref1.head1.width()
    rect("M1", x - 0.5, RAIL[1] - 0.1, x + 0.5, reref1.head1.top)

# references of stages 2 and 3: base leads beside the trunk, back under the pair
for name, net in (("rbref2", "ref2"), ("rbref3", "ref3")):
    ref = references[net]
    lead = resistor(name, ref.trunk.right + 0.8, ref.collector.bottom - 0.2)
    rect("M1", ref.trunk.left, lead.head2.bottom, lead.head2.right, lead.head2.top)
    rect("M1", ref.trunk.left, lead.head2.top - 0.1, ref.trunk.left + 0.5, ref.trunk.bottom + 0.1)
    y_low = ref.outline.bottom - 0.8
    rect("M1", lead.head1.left, y_low, lead.head1.right, lead.head1.top)
    rect("M1", ref.lead.left, y_low, lead.head1.right, y_low + 0.4)
    rect("M1", ref.lead.left, y_low, ref.lead.left + 0.5, ref.lead.bottom + 0.1)

# main ground: the rail over the decoupling row, joined to the bus at the left edge, where the
# pin runs from the rail to the bus; the stage-1 reference returns along the rail to it
stack(box(0, RAIL[0], WIDTH, RAIL[1]), "M1", "M2")
vss_pin = pin("vss", "M2", 0, RAIL[0], 2.0, BUS[1])

# substrate ties along the top edge, each under a stack to a piece of the vss pin: the wiring
# capacitance of every rf node returns through the substrate, and with the bus and the rail alone
# that return was a few um of ptap away but tens of um of bus from the pin
ties = []
for left, right in ((0.3, 2.9), (c12.plate.left + 6.0, stage_grounds["vss_stage2"].left - 2.0),
                    (q2.coll_stack.left + 5.5, stage_grounds["vss_stage3"].left - 2.0),
                    (rfout_box.right + 1.5, WIDTH - 4.0)):
    Placed(pcell("ptap1", {"w": "3u", "l": "%gu" % round(right - left, 2)}), left, TOP - 2.0, 270)
    tie = stack(box(left + 0.1, TOP - 4.9, right - 0.1, TOP - 2.1), "M1", "TM2")
    pin("vss", "TM2", tie.left, tie.bottom, tie.right, TOP)
    ties.append(tie)

# substrate ties under the bus and the rail, clear of the poly that crosses the bus
crossing = [feeds["rb1"], gates["1"]["rds"], gates["3"]["rds"]]
blocked = sorted((r.outline.left - 1.0, r.outline.right + 1.0) for r in crossing)
start = 2.5
for left, right in blocked + [(WIDTH - 2.5, WIDTH)]:
    if left - start > 2.0:
        ptap(start, left, BUS[1] - 1.0)
    start = max(start, right)
ptap(2.5, WIDTH - 2.5, RAIL[1] - 0.25, to_m2=False)

M5_TOP = RAIL[0] - 2.0


def decap(name, left, trunk, tabs, to_rail=True):
    # top plate from its m4 trunk through a tm2 strap, bottom plate by m5 tabs up toward the rail
    c = cap(name, left, M5_TOP - 0.6 - microns(name, "l") / 2)
    x = min(max(trunk.left - 0.3, c.plate.left + 1.0), c.plate.right - 3.5)
    c.top_box = box(x, c.plate.top + 1.75, x + 2.5, c.plate.top + 4.5)
    stack(c.top_box, "M4", "TM2")
    if abs(trunk.left - x) < 3.0:
        rect("M4", min(trunk.left, x), c.top_box.bottom, max(trunk.left + 1.2, x + 2.5), c.top_box.top)
    else:
        # a long strap would short to the m4 of the tabs it crosses, so it runs on tm2
        landing = box(trunk.left - 0.65, c.top_box.bottom, trunk.left + 1.85, c.top_box.top)
        stack(landing, "M4", "TM2")
        rect("TM2", min(landing.left, x), c.top_box.bottom, max(landing.right, x + 2.5), c.top_box.top)
    onto_plate(c.plate, c.top_box.left, c.plate.top - 5.0, c.top_box.right, c.top_box.top)
    c.tabs = []
    for fraction in tabs:
        x = c.bottom.left + fraction * c.bottom.width()
        c.tabs.append(rect("M5", x - 2.0, c.bottom.top - 0.5, x + 2.0, RAIL[1] if to_rail else RAIL[0] - 0.3))
        if to_rail:
            stack(box(x - 2.0, RAIL[0], x + 2.0, RAIL[1]), "M2", "M5")
    return c


# decoupling row; the stage-2 and stage-3 capacitors return with their stages, through the spines
cref1 = decap("cref1", 2.0, references["ref1"].trunk, (0.25, 0.8))
cref2 = decap("cref2", cref1.bottom.right + 2.3, references["ref2"].trunk, (0.2,), to_rail=False)
cref3 = decap("cref3", cref2.bottom.right + 2.3, references["ref3"].trunk, (0.4,), to_rail=False)
for name, net, c in (("vss_stage2", "ref2", cref2), ("vss_stage3", "ref3", cref3)):
    e, tab = references[net].emitter, c.tabs[0]
    y_jog = (RAIL[0] - 1.2, RAIL[0] - 0.4)
    drop = stack(box(e.left, RAIL[1] + 0.4, e.right, RAIL[1] + 1.4), "M2", "M3")
    rect("M2", e.left, drop.bottom, e.right, e.bottom + 0.1)
    rect("M3", e.left, y_jog[0], e.right, drop.top)
    rect("M3", min(e.left, tab.left), y_jog[0], max(e.right, tab.right), y_jog[1])
    stack(box(tab.left, y_jog[0], tab.right, y_jog[1]), "M3", "M5")

# pmos row: drains to m2 buses across the fingers, sources down to a vdd rail, an ntap on each long
# side. A 60 um finger is 30 um from both long sides at its middle, past the 20 um of LU.a, so the
# row is cut into groups with an upright ntap between them.
X_ROW = 5.5
IREF_LINE = (0.0, 1.0)
D0_LINE = (3.2, 4.2)
y_row = cref1.bottom.bottom - finger_width - 4.5
per_group = -(-len(order) // MIRROR_GROUPS)
groups = [order[start:start + per_group] for start in range(0, len(order), per_group)]


def upright_tap(x):
    Placed(pcell("ntap1", {"w": "1u", "l": "%gu" % (finger_width - 0.6)}), x, y_row - 0.4)
    rect("M1", x + 0.08, y_row - 1.0, x + 0.92, y_row + 1.5)
    return x + 1.6


row_parts, placements = [], []
x = upright_tap(X_ROW - 1.6)
for index, chunk in enumerate(groups):
    odd = single if index == len(groups) - 1 else []
    count = 2 * len(chunk) + len(odd)
    cell = pcell("pmos", {"w": "%gu" % (finger_width * count), "l": FINGER["l"], "ng": count})
    part = mos(cell, x, y_row)
    row_parts.append(part)
    placements += [(part.stripes[2 * unit + 1], net) for unit, net in enumerate(chunk)]
    placements += [(part.stripes[-1], net) for net in odd]
    x = upright_tap(part.active.right + 0.6)
row_end = row_parts[-1].stripes[-1].right
row_right = x - 1.0
buses = {}
for index, net in enumerate(net for net, _ in MIRROR):
    y_high = y_row + 21.0 - index * 3.0
    buses[net] = box(X_ROW, y_high - 2.0, row_end, y_high)
    rect("M2", D0_LINE[0] if net == "d0" else X_ROW, y_high - 2.0, row_end, y_high)
for stripe, net in placements:
    drain_via(stripe, buses[net].center().y, 1.75)
for part in row_parts:
    for stripe in part.stripes[0::2]:
        rect("M1", stripe.left, y_row - 0.5, stripe.right, y_row + 0.1)
    gate_strap(part.gates, y_row + finger_width + 0.18, IREF_LINE[0])
ntap_length = "%gu" % round(row_right - X_ROW + 1.6, 2)
rails = []
for y_tap in (y_row - 0.65, y_row + finger_width + 2.05):
    Placed(pcell("ntap1", {"w": "1u", "l": ntap_length}), X_ROW - 1.6, y_tap, 270)
    rails.append(box(X_ROW - 2.1, y_tap - 1.25, WIDTH, y_tap + 0.25))
    stack(rails[-1], "M1", "M2")
rect("NWell", X_ROW - 2.2, rails[0].bottom - 0.3, row_right + 0.6, rails[1].top + 0.3)

# vdd rails joined at the right edge
rect("M1", WIDTH - 2.0, rails[0].bottom, WIDTH, rails[1].top)
rect("M2", WIDTH - 2.0, rails[0].bottom, WIDTH, rails[1].top)
pin("vdd", "M2", WIDTH - 2.0, rails[0].bottom, WIDTH, rails[0].top)

# gate strap to iref on m1 at the left edge, diode drains on m2 beside it, rd between the two
rd = resistor("rd", IREF_LINE[1] + 0.6, buses["d0"].top + 1.0)
rect("M1", IREF_LINE[0], rd.head1.bottom, IREF_LINE[1], y_row + finger_width + 3.8)
stack(box(IREF_LINE[0], y_row + finger_width + 3.0, IREF_LINE[1], y_row + finger_width + 3.8), "M1", "M2")
pin("iref", "M2", IREF_LINE[0], y_row + finger_width + 3.0, IREF_LINE[1], y_row + finger_width + 3.8)
rect("M1", IREF_LINE[0], rd.head1.bottom, rd.head1.right, rd.head1.top)
stack(rd.head2, "M1", "M2")
rect("M2", rd.head2.left, rd.head2.bottom, D0_LINE[1], rd.head2.top)
rect("M2", D0_LINE[0], buses["d0"].bottom, D0_LINE[1], rd.head2.top)

# m4 trunks from the references down to their buses
for net, ref in references.items():
    x = ref.trunk.left
    rect("M4", x, buses[net].bottom, x + 1.2, ref.trunk.bottom)
    stack(box(x, buses[net].bottom, x + 1.2, buses[net].top), "M2", "M4")

# low-gain sink right of the pmos row: diode and output on a ptap strip, the switch over the output
X_SINK = row_right + 5.3
Y_SINK = y_row + 3.66
mn0 = mos(pcell(*DEVICES["mn0"]), X_SINK, Y_SINK)
mn1 = mos(pcell(*DEVICES["mn1"]), mn0.active.right + 1.5, Y_SINK)
mn2 = mos(pcell(*DEVICES["mn2"]), mn1.active.right - pcell(*DEVICES["mn2"]).dbbox().width(), buses["ref2"].top + 2.66)
VSS_LINE = (WIDTH - 3.4, WIDTH - 2.4)
MODE_LINE = (WIDTH - 5.0, WIDTH - 4.2)
ptap(X_SINK - 1.0, mn1.active.right + 1.0, Y_SINK - 0.65, to_m2=False)
stack(box(X_SINK - 1.0, Y_SINK - 1.9, VSS_LINE[1], Y_SINK - 0.4), "M1", "M2")
for stripe in mn0.stripes[0::2] + mn1.stripes[0::2]:
    rect("M1", stripe.left, Y_SINK - 0.5, stripe.right, Y_SINK + 0.1)

# vss from the rail down the right edge on m3
stack(box(VSS_LINE[0], Y_SINK - 1.9, VSS_LINE[1], Y_SINK - 0.4), "M2", "M3")
stack(box(VSS_LINE[0], RAIL[0], VSS_LINE[1], RAIL[1]), "M2", "M3")
rect("M3", VSS_LINE[0], Y_SINK - 1.9, VSS_LINE[1], RAIL[1])

# diode drain onto the gate strap and onto its mirror bus
gate_strap(mn0.gates + mn1.gates, mn0.active.top + 0.18, mn1.gates[-1].right)
diode = mn0.stripes[1]
rect("M1", diode.left, diode.top - 0.1, diode.right, mn0.active.top + 0.48)
drain_via(diode, buses["sinkgate"].center().y, 1.75)
rect("M2", row_end, buses["sinkgate"].bottom, diode.center().x + 0.145, buses["sinkgate"].top)

# output drains on m2, up on m3 beside the output to the switch sources
y_sink_line = Y_SINK + 1.5
riser = box(mn1.active.right + 0.8, y_sink_line - 0.3, mn1.active.right + 1.8, mn2.active.bottom - 0.2)
for stripe in mn1.stripes[1::2]:
    drain_via(stripe, y_sink_line, 0.6)
rect("M2", mn1.stripes[1].center().x - 0.145, y_sink_line - 0.3, riser.right, y_sink_line + 0.3)
stack(box(riser.left, y_sink_line - 0.3, riser.right, y_sink_line + 0.3), "M2", "M3")
rect("M3", riser.left, riser.bottom, riser.right, riser.top)
source_strap = box(mn2.stripes[0].left, mn2.active.bottom - 0.5, riser.right, mn2.active.bottom - 0.2)
rect("M1", source_strap.left, source_strap.bottom, source_strap.right, source_strap.top)
for stripe in mn2.stripes[0::2]:
    rect("M1", stripe.left, source_strap.bottom, stripe.right, mn2.active.bottom + 0.1)
stack(box(riser.left, source_strap.bottom - 0.6, riser.right, source_strap.top), "M1", "M3")

# switch drains joined on m2 and down to the ref2 bus, drawn on past the row end
switch_drain = mn2.stripes[1]
y_drain = mn2.active.center().y
for stripe in mn2.stripes[1::2]:
    drain_via(stripe, y_drain, 0.6)
rect("M2", switch_drain.center().x - 0.145, y_drain - 0.3, mn2.stripes[1::2][-1].center().x + 0.145, y_drain + 0.3)
rect("M2", switch_drain.center().x - 0.145, buses["ref2"].bottom, switch_drain.center().x + 0.145, y_drain + 0.3)
rect("M2", row_end, buses["ref2"].bottom, switch_drain.center().x + 0.145, buses["ref2"].top)

# switch gate to the mode line on m3 along the right edge
sink_gate = box(mn2.active.right + 0.6, mn2.active.top + 0.18, mn2.active.right + 2.1, mn2.active.top + 1.7)
gate_strap(mn2.gates, mn2.active.top + 0.18, sink_gate.right)
stack(sink_gate, "M1", "M3")
rect("M3", sink_gate.left, sink_gate.bottom, MODE_LINE[1], sink_gate.top)
rect("M3", MODE_LINE[0], sink_gate.bottom, MODE_LINE[1], MODE_Y[1])

# substrate tie over the switch, up to the vss line at its right end: the far end of the switch's
# Activ lies 21.65 um from the ptap strip under the sink, past the 20 um of LU.b
y_tie = sink_gate.top + 1.6
ptap(mn2.active.left, VSS_LINE[1], y_tie, to_m2=False)
stack(box(VSS_LINE[0], y_tie - 0.9, VSS_LINE[1], y_tie - 0.1), "M1", "M3")



# ground returns for scripts/ground.py: for each vss pin, the chain of bars that its return
# current takes from the device to the pin's edge; a bar runs along x, y or up the stack (z), and
# one fed evenly along its length, as an emitter plate by its fingers, is marked distributed
def bar(area, along, metals, distributed=False):
    return {"box": [round(value, 3) for value in (area.left, area.bottom, area.right, area.top)],
            "along": along, "metals": metals, "distributed": distributed}


def up_to_top(ground):
    return bar(box(ground.left, ground.center().y, ground.right, TOP), "y", ["TM2"])


returns = {}
for name, q in (("vss_stage2", q2), ("vss_stage3", q3)):
    e, ground = q.emitter, stage_grounds[name]
    returns[name] = {"device": "Q%s's emitters" % name[-1], "bars": [
        bar(e, "y", ["M2"], True),
        bar(box(e.left, e.top, e.right, ground.bottom), "y", ["M2"]),
        bar(ground, "z", ["M2", "TM2"]),
        up_to_top(ground)]}
for name, switch in (("vss_shunt1", shunt1), ("vss_shunt3", shunt3)):
    head, ground = switch["rsh"].head1, switch["ground"]
    returns[name] = {"device": "Rsh of the c%s shunt" % name[-1], "bars": [
        bar(box(ground.right, head.bottom, head.right, head.top), "x", ["M1"]),
        bar(ground, "z", ["M1", "TM2"]),
        up_to_top(ground)]}
head = rout.head1
returns["vss_output"] = {"device": "the output damping resistor", "bars": [
    bar(head, "x", ["M1"], True),
    bar(box(head.right, head.top - 1.0, output_box.left, head.top), "x", ["M1"]),
    bar(box(output_box.left - 0.5, head.bottom, output_box.left + 0.1, output_box.center().y), "y", ["M1"]),
    bar(output_box, "z", ["M1", "TM2"]),
    bar(box(output_box.center().x, output_box.bottom, WIDTH, output_box.top), "x", ["TM2"])]}
# the main vss has paths in parallel: the rail from the stage-1 reference's emitter resistor,
# which drops onto it at three straps, to the pin at the left edge, and each substrate tie
# along the top edge up to its piece of the pin
head = reref1.head1
straps = [head.left + fraction * head.width() for fraction in (0.2, 0.8)]
paths = [{"metal": "M2", "bars": [
    bar(box(straps[0], RAIL[0], straps[1], RAIL[1]), "x", ["M1", "M2"], True),
    bar(box(vss_pin.center().x, RAIL[0], straps[0], RAIL[1]), "x", ["M1", "M2"])]}]
for tie in ties:
    # the ptap feeds the stack over its whole length, so the current runs straight up
    paths.append({"metal": "TM2", "bars": [bar(tie, "z", ["M1", "TM2"]), up_to_top(tie)]})
returns["vss"] = {"device": "the stage-1 reference and the substrate ties", "paths": paths}
ground = {"returns": returns,
          "cuts": {name: [size, space, margin] for name, size, space, margin in CUTS}}

options = pya.SaveLayoutOptions()
options.write_context_info = False
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/vetal_core.gds", options)
with open("build/gds/vetal_core.gds", "rb") as handle:
    ground["gds"] = hashlib.sha256(handle.read()).hexdigest()
with open("build/gds/vetal_core.ground.json", "w") as handle:
    json.dump(ground, handle, indent=1)
