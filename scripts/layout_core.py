import hashlib
import json
import os

import pya

# device sizes, one line each, as in cells/*.spice rounded to the 5 nm drawing grid
DEVICES = {
    "cin": ("cmim", {"w": "6.45u", "l": "6.45u"}),
    "q1": ("npn13G2", {"Nx": 8}),
    "rb1": ("rppd", {"w": "0.5u", "l": "5.5u"}),
    "c12": ("cmim", {"w": "10.11u", "l": "10.11u"}),
    "q2": ("npn13G2", {"Nx": 2}),
    "rb2": ("rppd", {"w": "0.5u", "l": "2.62u"}),
    "c23": ("cmim", {"w": "6.835u", "l": "6.835u"}),
    "q3": ("npn13G2", {"Nx": 3}),
    "rb3": ("rppd", {"w": "0.5u", "l": "1.75u"}),
    "cout": ("cmim", {"w": "3.89u", "l": "3.89u"}),
    "rout": ("rppd", {"w": "2u", "l": "0.89u"}),
    "cs": ("cmim", {"w": "14.09u", "l": "14.09u"}),
    "msw": ("nmos", {"w": "20u", "l": "0.13u", "ng": 4}),
    "rsh": ("rppd", {"w": "4u", "l": "1.8u"}),
    "rds": ("rppd", {"w": "0.5u", "l": "38.19u"}),
    "rg": ("rppd", {"w": "0.5u", "l": "18.96u"}),
    "cg": ("cmim", {"w": "25.77u", "l": "25.77u"}),
    "rd": ("rppd", {"w": "0.5u", "l": "3.8u"}),
    "qref1": ("npn13G2", {"Nx": 1}),
    "rbref1": ("rppd", {"w": "0.5u", "l": "45.88u"}),
    "reref1": ("rppd", {"w": "20u", "l": "0.88u"}),
    "rsref1": ("rppd", {"w": "0.5u", "l": "2.715u"}),
    "cref1": ("cmim", {"w": "36.46u", "l": "36.46u"}),
    "qref2": ("npn13G2", {"Nx": 1}),
    "rbref2": ("rppd", {"w": "0.5u", "l": "5.51u"}),
    "cref2": ("cmim", {"w": "36.46u", "l": "36.46u"}),
    "qref3": ("npn13G2", {"Nx": 1}),
    "rbref3": ("rppd", {"w": "0.5u", "l": "5.79u"}),
    "cref3": ("cmim", {"w": "36.46u", "l": "36.46u"}),
    "mn0": ("nmos", {"w": "8u", "l": "1u", "ng": 1}),
    "mn1": ("nmos", {"w": "64u", "l": "1u", "ng": 8}),
    "mn2": ("nmos", {"w": "10u", "l": "0.13u", "ng": 2}),
}

# pmos mirror: equal fingers in one row, fingers per drain net
FINGER = {"w": "30u", "l": "0.25u"}
MIRROR = [("d0", 4), ("ref1", 38), ("ref2", 58), ("ref3", 56), ("sinkgate", 2)]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
    "M1.text": (8, 25),
}
PINS = {"M2": (10, 2), "TM2": (134, 2)}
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


def npn(name, x, bottom=None, top_edge=None):
    # turned so that the base is on the left, the collector on the right, the emitter between them
    own = pcell(*DEVICES[name]).dbbox()
    y = bottom + own.right if bottom is not None else top_edge + own.left
    placed = device(name, x, y, 270)
    bars = placed.parts("M1", key=lambda b: b.center().y)
    placed.base, placed.collector = bars[0], bars[-1]
    placed.emitter = placed.parts("M2")[0]
    return placed


def cap(name, left, center_y):
    placed = device(name, left + 0.6, center_y - microns(name) / 2)
    placed.bottom = placed.parts("M5")[0]
    placed.plate = placed.parts("TM1")[0]
    return placed


def resistor(name, x, y, rotation=0):
    placed = device(name, x, y, rotation)
    placed.head1, placed.head2 = placed.parts("M1", key=lambda b: b.center().y)
    return placed


def mos(cell, x, y):
    placed = Placed(cell, x, y)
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


# mirror: units of two fingers, the largest output outermost, the diode in the middle, each half mirrored
units = {net: fingers // 2 for net, fingers in MIRROR}
ranked = sorted(units, key=lambda net: -units[net])
order = [net for net in ranked for _ in range(units[net] - units[net] // 2)]
order += [net for net in reversed(ranked) for _ in range(units[net] // 2)]
finger_width = float(FINGER["w"].rstrip("u"))
mirror_cell = pcell("pmos", {"w": "%gu" % (finger_width * 2 * len(order)), "l": FINGER["l"], "ng": 2 * len(order)})

# floorplan
X_ROW = 5.5
IREF_LINE = (0.0, 1.0)
D0_LINE = (3.2, 4.2)
WIDTH = 158.0
BUS = (-4.0, 0.0)
RAIL = (-19.5, -18.0)
M5_TOP = RAIL[0] - 2.0
PIN_W = 3.0

# ground: bus under the rf row, rail over the decoupling row, joined at both edges
rect("M2", 0, BUS[0], WIDTH, BUS[1])
stack(box(0, RAIL[0], WIDTH, RAIL[1]), "M1", "M2")
joins = [rect("M2", 0, RAIL[0], 2.0, BUS[1]), rect("M2", WIDTH - 2.0, RAIL[0], WIDTH, BUS[1])]
vss_pin = pin("vss", "M2", 0, BUS[0], 2.0, BUS[1])


def to_bus(x1, x2, y_from):
    rect("M1", x1, BUS[0] + 0.2, x2, y_from)
    stack(box(x1, BUS[0] + 0.2, x2, BUS[0] + 1.4), "M1", "M2")


# rf row, centred on the bars of q2, which sits 4 um over the bus (room for an emitter resistor)
STAGE_BOTTOM = BUS[1] + 4.0
probe = pcell(*DEVICES["q2"])
bars = pya.Region(probe.begin_shapes_rec(layer["M1"])).bbox().to_dtype(layout.dbu)
y_center = snap(STAGE_BOTTOM + probe.dbbox().right - bars.center().x)


def stage(name, left, bottom, base_lead=3.2):
    # base lead on m1 to the left, collector stacked up to tm2 on the right
    q = npn(name, left + base_lead + 1.26, bottom=bottom)
    b, c = q.base, q.collector
    q.base_lead = box(b.left - base_lead, b.bottom, b.right, b.top)
    rect("M1", q.base_lead.left, b.bottom, b.right, b.top)
    # at most 6 um of stack: a full-length one on q1 added 2 fF to c1
    middle = c.center().y
    q.coll_stack = box(c.right + 0.5, max(c.bottom, middle - 3.0), c.right + 2.7, min(c.top, middle + 3.0))
    rect("M1", c.left, c.bottom, q.coll_stack.right, c.top)
    stack(q.coll_stack, "M1", "TM2")
    return q


def coupling(name, q, next_name):
    # collector onto the coupling cap's top plate, its bottom plate on m5 to the next base
    c = cap(name, q.coll_stack.right + 1.2, y_center)
    rect("TM2", q.coll_stack.left, c.plate.bottom, q.coll_stack.right, c.plate.top)
    onto_plate(c.plate, q.coll_stack.left, c.plate.bottom + 0.01, c.plate.right, c.plate.top - 0.01)
    following = stage(next_name, c.bottom.right + 0.5, STAGE_BOTTOM)
    lead = following.base_lead
    base_stack = box(lead.left, lead.bottom, lead.right - 0.8, lead.top)
    rect("M5", c.bottom.right - 0.5, base_stack.bottom, base_stack.right, base_stack.top)
    stack(base_stack, "M1", "M5")
    label(next_name.replace("q", "b"), base_stack)
    return c, following


# input and stage 1
cin = cap("cin", 4.0, y_center)
q1 = stage("q1", cin.bottom.right + 1.0, BUS[1] + 2.0, 4.2)
b1_box = box(q1.base_lead.left, q1.base_lead.top - 5.0, q1.base_lead.left + 2.2, q1.base_lead.top)
stack(b1_box, "M1", "TM2")
e1_box = box(b1_box.right + 2.0, q1.coll_stack.top + 2.0, b1_box.right + 5.0, q1.coll_stack.top + 5.0)
rect("M2", q1.emitter.left, q1.emitter.bottom, q1.emitter.right, e1_box.top)
stack(e1_box, "M2", "TM2")
TOP = max(e1_box.top, q1.outline.top)

pin("rfin", "TM2", 0, y_center - 1.5, PIN_W, y_center + 1.5)
onto_plate(cin.plate, 0, y_center - 1.5, cin.plate.right - 1.0, y_center + 1.5)
xin_box = box(cin.bottom.left + 1.0, cin.plate.top + 1.75, cin.bottom.left + 4.0, cin.plate.top + 4.75)
rect("M5", xin_box.left, cin.bottom.top - 0.5, xin_box.right, xin_box.top)
stack(xin_box, "M5", "TM2")
pin("xin", "TM2", xin_box.left, xin_box.bottom, xin_box.right, TOP)
pin("b1", "TM2", b1_box.left, b1_box.bottom, b1_box.right, TOP)
pin("e1", "TM2", e1_box.left, e1_box.bottom, e1_box.right, TOP)

# stages 2 and 3, emitters straight down into the bus
c12, q2 = coupling("c12", q1, "q2")
c23, q3 = coupling("c23", q2, "q3")
pin("c1", "TM2", c12.plate.left + 0.5, c12.plate.top - 2.0, c12.plate.left + 2.5, TOP)
pin("c2", "TM2", q2.coll_stack.left, q2.coll_stack.bottom, q2.coll_stack.left + 2.0, TOP)
pin("c3", "TM2", q3.coll_stack.left, q3.coll_stack.bottom, q3.coll_stack.left + 2.0, TOP)
for q in (q2, q3):
    e = q.emitter
    neck = q.collector.bottom - 0.5
    q.neck = rect("M2", e.left, neck, e.right, e.bottom + 0.1)
    q.strap = rect("M2", e.left, BUS[1] - 0.1, e.right + 3.5, neck)

# c3 node: cs, then the switch, then cout, all under one tm2 strap
cs = cap("cs", q3.coll_stack.right + 1.2, y_center)
x_switch = cs.bottom.right + 1.9
cout = cap("cout", x_switch + 5.0, y_center)
rect("TM2", q3.coll_stack.left, y_center - 1.9, cout.plate.right, y_center + 1.9)
onto_plate(cs.plate, cs.plate.left, y_center - 1.9, cs.plate.right, y_center + 1.9)
onto_plate(cout.plate, cout.plate.left, y_center - 1.9, cout.plate.right, y_center + 1.9)

# rfout on tm2 to the right edge, the 150 ohm load to the bus near the pin
rfout_box = box(cout.bottom.right + 1.5, y_center - 1.5, cout.bottom.right + 4.0, y_center + 1.5)
rect("M5", cout.bottom.right - 0.5, rfout_box.bottom, rfout_box.right, rfout_box.top)
stack(rfout_box, "M5", "TM2")
rect("TM2", rfout_box.left, rfout_box.bottom, WIDTH, rfout_box.top)
pin("rfout", "TM2", WIDTH - PIN_W, rfout_box.bottom, WIDTH, rfout_box.top)
rout = resistor("rout", WIDTH - 8.0, BUS[1] + 1.0)
to_bus(rout.head1.left, rout.head1.right, rout.head1.top)
rout_box = box(rout.head2.left - 0.3, rfout_box.bottom, rout.head2.right + 0.3, rfout_box.top)
rect("M1", rout.head2.left, rout.head2.bottom, rout.head2.right, rout_box.bottom)
stack(rout_box, "M1", "TM2")

# switch: rsh straight into the bus, sources on an m1 rail, drains on m2 to the m5 of cs
rsh = resistor("rsh", x_switch - 0.4, BUS[1] + 0.5)
to_bus(rsh.head1.left, rsh.head1.right, rsh.head1.top)
rds = resistor("rds", rsh.outline.right + 1.8, rsh.head2.top, 270)
source_rail = rsh.head2.top + 0.32
rect("M1", rsh.head2.left, rsh.head2.bottom, rds.head1.right + 0.05, source_rail)
msw = mos(pcell(*DEVICES["msw"]), x_switch, source_rail + 0.6)
for stripe in msw.stripes[0::2]:
    rect("M1", stripe.left, source_rail - 0.1, stripe.right, msw.active.bottom + 0.1)
drain_y = msw.active.center().y
for stripe in msw.stripes[1::2]:
    drain_via(stripe, drain_y, 0.6)
d_box = box(cs.bottom.right + 0.3, drain_y - 0.8, x_switch - 0.3, drain_y + 0.8)
rect("M2", d_box.left, drain_y - 0.3, msw.stripes[-2].center().x + 0.145, drain_y + 0.3)
rect("M5", cs.bottom.right - 0.5, d_box.bottom, d_box.right, d_box.top)
stack(d_box, "M2", "M5")
g_box = box(msw.active.right + 0.6, msw.active.top + 0.18, msw.active.right + 2.1, msw.active.top + 1.7)
gate_strap(msw.gates, msw.active.top + 0.18, g_box.right)
stack(g_box, "M1", "M4")

# rds back to the drains on m3, rg from the gate up to the mode pin
d_end = box(rds.head2.left - 0.1, rds.head2.bottom - 0.2, rds.head2.right + 0.9, rds.head2.top + 0.2)
stack(d_end, "M1", "M3")
rect("M3", msw.stripes[1].center().x - 0.2, drain_y - 0.3, d_end.right, drain_y + 0.3)
rect("M3", d_end.left, d_end.bottom, d_end.right, drain_y + 0.3)
cuts("V2", box(msw.stripes[1].center().x - 0.145, drain_y - 0.25, msw.stripes[-2].center().x + 0.145, drain_y + 0.25), 0.19, 0.29)
rg = resistor("rg", cout.bottom.left, cout.bottom.top + 3.2, 270)
rect("M1", g_box.left, g_box.top - 0.1, g_box.left + 0.8, rg.head1.top + 0.1)
rect("M1", g_box.left, rg.head1.bottom - 0.1, rg.head1.right, rg.head1.top + 0.1)
mode_box = box(rg.head2.left, rg.head2.bottom - 0.2, rg.head2.right + 1.0, rg.head2.top + 0.2)
stack(mode_box, "M1", "M2")
pin("mode", "M2", mode_box.left, mode_box.bottom, WIDTH, mode_box.top)

# base feeds: vertical, under the bus, from the base leads down to m3 reference lines
feeds = {}
for name, q in (("rb1", q1), ("rb2", q2), ("rb3", q3)):
    x = q.base_lead.left - 0.3 if name == "rb1" else q.base_lead.left + 0.4
    r = resistor(name, x, BUS[1] - 0.93 - microns(name, "l"))
    rect("M1", r.head2.left - 0.3, r.head2.bottom, r.head2.right + 0.3, q.base_lead.bottom + 0.5)
    rect("M1", r.head2.left - 0.3, q.base_lead.bottom, q.base_lead.left + 0.8, q.base_lead.bottom + 0.5)
    r.low = box(r.head1.left - 0.35, BUS[0] - 2.3, r.head1.right + 0.35, BUS[0] - 0.3)
    rect("M1", r.head1.left, r.low.top - 0.1, r.head1.right, r.head1.top)
    stack(r.low, "M1", "M3")
    feeds[name] = r


def reference(name, q, top_edge):
    # diode-connected npn under its stage, same orientation, collector stacked to an m4 trunk
    ref = npn(name, q.trans.disp.x, top_edge=top_edge)
    c, b = ref.collector, ref.base
    ref.trunk = box(c.right + 0.6, c.bottom, c.right + 2.5, c.top)
    rect("M1", c.left, c.bottom, ref.trunk.right, c.top)
    stack(ref.trunk, "M1", "M4")
    ref.base_lead = box(b.left - 2.2, b.bottom, b.right, b.top)
    rect("M1", ref.base_lead.left, b.bottom, b.right, b.top)
    return ref


# stage 1 reference, with its 15 ohm emitter resistor between it and the bus
reref1 = resistor("reref1", feeds["rb1"].outline.right + 1.3, BUS[0] - 2.31)
to_bus(reref1.head2.left, reref1.head2.right, reref1.head2.top)
qref1 = reference("qref1", q1, reref1.outline.bottom - 0.5)
e = qref1.emitter
rect("M2", e.left, e.bottom, e.right, reref1.head1.top)
cuts("V1", box(e.left + 0.1, reref1.head1.bottom + 0.055, e.right - 0.1, reref1.head1.top - 0.055), 0.19, 0.29)
low = feeds["rb1"].low
rect("M3", low.left, low.bottom, qref1.trunk.right, low.bottom + 0.8)
rect("M3", qref1.trunk.left, qref1.trunk.top, qref1.trunk.right, low.bottom + 0.8)

# its 24 kohm base lead runs along the band and comes back on m3
rbref1 = resistor("rbref1", qref1.base_lead.left + 0.43, qref1.outline.bottom - 2.3, 270)
rect("M1", rbref1.head1.left, rbref1.head1.bottom, rbref1.head1.left + 0.8, qref1.base_lead.bottom + 0.3)
far = box(rbref1.head2.left - 0.1, rbref1.head2.bottom - 0.17, rbref1.head2.right + 0.9, rbref1.head2.top + 0.17)
stack(far, "M1", "M3")
rect("M3", qref1.trunk.left, far.bottom, far.right, far.top)
stack(box(qref1.trunk.left, far.bottom, qref1.trunk.left + 1.2, far.top), "M3", "M4")

# its slope resistor from the collector down to the rail
rsref1 = resistor("rsref1", qref1.trunk.right + 0.8, qref1.collector.top - 0.43 - microns("rsref1", "l"))
rect("M1", qref1.trunk.left, rsref1.head2.bottom, rsref1.head2.right, rsref1.head2.top)
rect("M1", rsref1.head1.left, RAIL[1] - 0.1, rsref1.head1.right, rsref1.head1.top)

# references of stages 2 and 3, emitters straight up into the bus
references = {"ref1": qref1}
for name, q, feed in (("qref2", q2, "rb2"), ("qref3", q3, "rb3")):
    ref = reference(name, q, qref1.outline.top)
    e = ref.emitter
    rect("M2", e.left, e.bottom, e.right, BUS[0] + 0.1)
    lead = resistor("rb" + name[1:], ref.outline.right + 0.8, ref.collector.top + 0.57 - microns("rb" + name[1:], "l"))
    rect("M1", ref.trunk.left, ref.collector.top - 0.5, lead.head2.right + 0.05, lead.head2.top)
    rect("M1", ref.base_lead.left, lead.head1.bottom - 0.1, lead.head1.right, lead.head1.top + 0.1)
    rect("M1", ref.base_lead.left, lead.head1.bottom - 0.1, ref.base_lead.left + 0.8, ref.base_lead.bottom + 0.1)
    low = feeds[feed].low
    rect("M3", low.left, low.bottom, ref.trunk.right, low.bottom + 0.8)
    rect("M3", ref.trunk.left, ref.trunk.top, ref.trunk.right, low.bottom + 0.8)
    references["ref" + name[-1]] = ref

# substrate ties under both ground rails, clear of the poly that crosses the bus
blocked = sorted((r.outline.left - 1.0, r.outline.right + 1.0) for r in list(feeds.values()) + [rsh, rout])
start = 2.5
for left, right in blocked + [(WIDTH - 2.5, WIDTH)]:
    if left - start > 2.0:
        ptap(start, left, BUS[1] - 1.0)
    start = max(start, right)
ptap(2.5, WIDTH - 2.5, RAIL[1] - 0.25, to_m2=False)


def decap(name, left, trunk, tabs):
    # top plate from its m4 trunk through a tm2 strap, bottom plate by m5 tabs to the rail
    c = cap(name, left, M5_TOP - 0.6 - microns(name) / 2)
    x = min(max(trunk.left - 0.3, c.plate.left + 1.0), c.plate.right - 3.5) if trunk else c.plate.left + 1.0
    c.top_box = box(x, c.plate.top + 1.75, x + 2.5, c.plate.top + 4.5)
    stack(c.top_box, "M4", "TM2")
    if trunk and abs(trunk.left - x) < 3.0:
        rect("M4", min(trunk.left, x), c.top_box.bottom, max(trunk.left + 1.2, x + 2.5), c.top_box.top)
    elif trunk:
        # a long strap would short to the m4 of the tabs it crosses, so it runs on tm2
        landing = box(trunk.left - 0.65, c.top_box.bottom, trunk.left + 1.85, c.top_box.top)
        stack(landing, "M4", "TM2")
        rect("TM2", min(landing.left, x), c.top_box.bottom, max(landing.right, x + 2.5), c.top_box.top)
    onto_plate(c.plate, c.top_box.left, c.plate.top - 5.0, c.top_box.right, c.top_box.top)
    c.tabs = []
    for fraction in tabs:
        x = c.bottom.left + fraction * c.bottom.width()
        c.tabs.append(rect("M5", x - 2.0, c.bottom.top - 0.5, x + 2.0, RAIL[1]))
        stack(box(x - 2.0, RAIL[0], x + 2.0, RAIL[1]), "M2", "M5")
    return c


# decoupling row
cref1 = decap("cref1", 2.0, qref1.trunk, (0.25, 0.8))
cref2 = decap("cref2", cref1.bottom.right + 2.3, references["ref2"].trunk, (0.35, 0.8))
cref3 = decap("cref3", cref2.bottom.right + 2.3, references["ref3"].trunk, (0.35, 0.8))
cg = decap("cg", cref3.bottom.right + 2.3, None, (0.5, 0.8))

# switch gate to cg across the bias band, clear of the strap of cref3 under it
y_gate = BUS[0] - 8.0
rect("M4", g_box.left, y_gate, g_box.left + 1.2, g_box.top)
rect("M4", g_box.left, y_gate, cg.top_box.left + 1.2, y_gate + 1.2)
rect("M4", cg.top_box.left, cg.top_box.top, cg.top_box.left + 1.2, y_gate + 1.2)

# pmos row: drains to m2 buses across the fingers, sources down to a vdd rail, an ntap on each long side
y_row = cref1.bottom.bottom - 34.5
row = mos(mirror_cell, X_ROW, y_row)
row_end = row.stripes[-1].right
buses = {}
for index, net in enumerate(net for net, _ in MIRROR):
    y_high = y_row + 21.0 - index * 3.0
    buses[net] = box(X_ROW, y_high - 2.0, row_end, y_high)
    rect("M2", D0_LINE[0] if net == "d0" else X_ROW, y_high - 2.0, row_end, y_high)
for unit, net in enumerate(order):
    drain_via(row.stripes[2 * unit + 1], buses[net].center().y, 1.75)
for stripe in row.stripes[0::2]:
    rect("M1", stripe.left, y_row - 0.5, stripe.right, y_row + 0.1)
gate_strap(row.gates, y_row + 30.18, IREF_LINE[0])
ntap_length = "%gu" % round(row_end - X_ROW, 2)
rails = []
for y_tap in (y_row - 0.65, y_row + 32.05):
    Placed(pcell("ntap1", {"w": "1u", "l": ntap_length}), X_ROW, y_tap, 270)
    rails.append(box(X_ROW - 0.5, y_tap - 1.25, WIDTH, y_tap + 0.25))
    stack(rails[-1], "M1", "M2")
rect("NWell", X_ROW - 0.6, rails[0].bottom - 0.3, row.outline.right + 0.6, rails[1].top + 0.3)

# vdd rails joined at the right edge
rect("M1", WIDTH - 2.0, rails[0].bottom, WIDTH, rails[1].top)
rect("M2", WIDTH - 2.0, rails[0].bottom, WIDTH, rails[1].top)
pin("vdd", "M2", WIDTH - 2.0, rails[0].bottom, WIDTH, rails[0].top)

# gate strap to iref on m1 at the left edge, diode drains on m2 beside it, rd between the two
rd = resistor("rd", IREF_LINE[1] + 0.6, buses["d0"].top + 1.0)
rect("M1", IREF_LINE[0], rd.head1.bottom, IREF_LINE[1], y_row + 33.8)
stack(box(IREF_LINE[0], y_row + 33.0, IREF_LINE[1], y_row + 33.8), "M1", "M2")
pin("iref", "M2", IREF_LINE[0], y_row + 33.0, IREF_LINE[1], y_row + 33.8)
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
X_SINK = row.outline.right + 5.3
Y_SINK = y_row + 3.66
mn0 = mos(pcell(*DEVICES["mn0"]), X_SINK, Y_SINK)
mn1 = mos(pcell(*DEVICES["mn1"]), mn0.active.right + 1.5, Y_SINK)
mn2 = mos(pcell(*DEVICES["mn2"]), mn1.active.right - 1.32, buses["ref2"].top + 2.66)
VSS_LINE = (WIDTH - 3.4, WIDTH - 2.4)
MODE_LINE = (WIDTH - 5.0, WIDTH - 4.2)
ptap(X_SINK - 1.0, mn1.active.right + 1.0, Y_SINK - 0.65, to_m2=False)
stack(box(X_SINK - 1.0, Y_SINK - 1.9, VSS_LINE[1], Y_SINK - 0.4), "M1", "M2")
for stripe in mn0.stripes[0::2] + mn1.stripes[0::2]:
    rect("M1", stripe.left, Y_SINK - 0.5, stripe.right, Y_SINK + 0.1)

# vss from the decoupling rail down the right edge on m3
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

# switch drain down to the ref2 bus, drawn on past the row end
switch_drain = mn2.stripes[1]
y_drain = mn2.active.center().y
drain_via(switch_drain, y_drain, 0.6)
rect("M2", switch_drain.center().x - 0.145, buses["ref2"].bottom, switch_drain.center().x + 0.145, y_drain + 0.3)
rect("M2", row_end, buses["ref2"].bottom, switch_drain.center().x + 0.145, buses["ref2"].top)

# switch gate to the mode pin on m3 along the right edge
sink_gate = box(mn2.active.right + 0.6, mn2.active.top + 0.18, mn2.active.right + 2.1, mn2.active.top + 1.7)
gate_strap(mn2.gates, mn2.active.top + 0.18, sink_gate.right)
stack(sink_gate, "M1", "M3")
rect("M3", sink_gate.left, sink_gate.bottom, MODE_LINE[1], sink_gate.top)
rect("M3", MODE_LINE[0], sink_gate.bottom, MODE_LINE[1], mode_box.top)
stack(box(MODE_LINE[0], mode_box.bottom, MODE_LINE[1], mode_box.top), "M2", "M3")


# ground returns for scripts/ground.py, each a chain of bars from the device to the bus, the rail
# or the e1 pin, in the order that the current takes; a bar runs along x, y or up the stack (z)
def bar(area, along, metals, distributed=False):
    return {"box": [round(value, 3) for value in (area.left, area.bottom, area.right, area.top)],
            "along": along, "metals": metals, "distributed": distributed}


def down_to(line, head):
    return box(head.left, line[1], head.right, head.top)


plate = box(q1.emitter.left, q1.emitter.bottom, q1.emitter.right, e1_box.bottom)
returns = {"q1": [{"bars": [bar(plate, "y", ["M2"], True), bar(e1_box, "z", ["M2", "TM2"])],
                   "port": "e1"}]}
for name, q in (("q2", q2), ("q3", q3)):
    bars = [bar(q.emitter, "y", ["M2"], True), bar(q.neck, "y", ["M2"]), bar(q.strap, "y", ["M2"])]
    returns[name] = [{"bars": bars, "line": "bus", "x": q.strap.center().x}]
body = box(rsh.head1.left, rsh.head1.top, rsh.head1.right, rsh.head2.bottom)
returns["switch"] = [{"bars": [bar(body, "y", ["GatPoly"]), bar(down_to(BUS, rsh.head1), "y", ["M1"])],
                      "line": "bus", "x": rsh.head1.center().x}]
returns["rout"] = [{"bars": [bar(down_to(BUS, rout.head1), "y", ["M1"])], "line": "bus",
                    "x": rout.head1.center().x}]
for name, ref in (("qref2", references["ref2"]), ("qref3", references["ref3"])):
    e = ref.emitter
    bars = [bar(e, "y", ["M2"], True), bar(box(e.left, e.top, e.right, BUS[0]), "y", ["M2"])]
    returns[name] = [{"bars": bars, "line": "bus", "x": e.center().x}]
head = reref1.head2
returns["qref1"] = [{"bars": [bar(box(head.left, head.top, head.right, BUS[0]), "y", ["M1"])],
                     "line": "bus", "x": head.center().x}]
returns["rsref1"] = [{"bars": [bar(down_to(RAIL, rsref1.head1), "y", ["M1"])], "line": "rail",
                      "x": rsref1.head1.center().x}]
for name, c in (("cref1", cref1), ("cref2", cref2), ("cref3", cref3), ("cg", cg)):
    drop = [box(tab.left, RAIL[0], tab.right, RAIL[1]) for tab in c.tabs]
    returns[name] = [{"bars": [bar(tab, "y", ["M5"]), bar(via, "z", ["M2", "M5"])], "line": "rail",
                      "x": tab.center().x} for tab, via in zip(c.tabs, drop)]
ground = {
    "lines": {"bus": bar(box(0, BUS[0], WIDTH, BUS[1]), "x", ["M2"]),
              "rail": bar(box(0, RAIL[0], WIDTH, RAIL[1]), "x", ["M1", "M2"])},
    "joins": [bar(join, "y", ["M2"]) for join in joins],
    "pin": {"line": "bus", "x": vss_pin.center().x},
    "returns": returns,
}

options = pya.SaveLayoutOptions()
options.write_context_info = False
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/vetal_core.gds", options)
with open("build/gds/vetal_core.gds", "rb") as handle:
    ground["gds"] = hashlib.sha256(handle.read()).hexdigest()
with open("build/gds/vetal_core.ground.json", "w") as handle:
    json.dump(ground, handle, indent=1)
