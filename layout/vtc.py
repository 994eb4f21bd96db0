import os
import sys

import gdstk

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5 = 1, 5, 6, 8, 19, 10, 29, 30, 49, 50, 66, 67
PSD, NWELL, MIM, TV1, TM1 = 14, 31, 36, 125, 126
METAL = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
VIA = {1: V1, 2: V2, 3: V3, 4: V4}

PITCH = 0.7
STUB = 0.3
UNIT_CAP = 9.075

library = gdstk.Library("vtc")
kit_layout = db.Layout()
cache = {}


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer, datatype=datatype))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, level, x, y):
    square(cell, VIA[level], x, y, 0.095)
    square(cell, METAL[level], x, y, 0.15)
    square(cell, METAL[level + 1], x, y, 0.15)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        generated = kit_layout.create_cell(name, "SG13_dev", params)
        cell = gdstk.Cell(f"{name}_{len(cache)}")
        dbu = kit_layout.dbu
        for index in kit_layout.layer_indexes():
            info = kit_layout.get_info(index)
            if info.datatype != 0 or info.layer in (51, 63):
                continue
            for shape in generated.begin_shapes_rec(index).each():
                if shape.shape().is_text():
                    continue
                polygon = shape.shape().polygon.transformed(shape.trans())
                points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=0))
        library.add(cell)
        cache[key] = cell
    return cache[key]


class Block:
    """a cell with the pins that its nets leave by, each a point on a metal level"""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        library.add(self.cell)
        self.pins = []
        self.width = 0.0

    def place(self, parent, x, y, nets=None, mirror=False):
        x, y = grid(x), grid(y)
        parent.cell.add(gdstk.Reference(self.cell, (x, y), x_reflection=False, rotation=0,
                                        magnification=1) if not mirror else
                        gdstk.Reference(self.cell, (x + self.width, y), rotation=3.141592653589793,
                                        x_reflection=True))
        for px, py, level, net in self.pins:
            net = (nets or {}).get(net, net)
            parent.pins.append((x + (self.width - px if mirror else px), y + py, level, net))


def mos(block, x, kind, w, l, ng, drain, gate, source, y=0.0):
    """one transistor from the kit's PCell, gate fingers joined on a poly bar, its pins above"""
    finger = round(w / ng, 3)
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    block.cell.add(gdstk.Reference(device, (x, y)))
    stripes = sorted({round(p.bounding_box()[0][0], 3) for p in device.polygons
                      if p.layer == M1})
    polys = sorted({round(p.bounding_box()[0][0], 3) for p in device.polygons if p.layer == POLY})

    # source stripes down to a bar, drain stripes up over the poly bar
    sources, drains = stripes[0::2], stripes[1::2]
    for sx in sources:
        box(block.cell, M1, x + sx, y - 0.6, x + sx + 0.16, y + 0.1)
    box(block.cell, M1, x + sources[0], y - 0.6, x + sources[-1] + 0.16, y - 0.3)
    top = y + finger
    for dx in drains:
        box(block.cell, M1, x + dx, top - 0.1, x + dx + 0.16, top + 1.2)
    right = x + stripes[-1] + 0.16 + 0.5
    box(block.cell, M1, x + drains[0], top + 0.9, right, top + 1.2)

    # gate
    for px in polys:
        box(block.cell, POLY, x + px, top, x + px + l, top + 0.66)
    box(block.cell, POLY, x - 0.66, top + 0.3, x + polys[-1] + l, top + 0.66)
    square(block.cell, CONT, x - 0.48, top + 0.48, 0.08)
    square(block.cell, M1, x - 0.48, top + 0.48, 0.15)

    for px, py, net in ((x - 0.48, top + 0.48, gate), (x + sources[0] + 0.08, y - 0.45, source),
                        (right - 0.15, top + 1.05, drain)):
        block.pins.append((px, py, 1, net))
    return right + 0.5, top + 1.3


def tap(block, x, net, well, y=0.0):
    """substrate or well tie, one square of diffusion"""
    box(block.cell, ACTIV, x, y, x + 1.0, y + 1.0)
    for cx in (x + 0.25, x + 0.75):
        for cy in (y + 0.25, y + 0.75):
            square(block.cell, CONT, cx, cy, 0.08)
    box(block.cell, M1, x + 0.1, y + 0.1, x + 0.9, y + 0.9)
    if well:
        box(block.cell, NWELL, x - 0.31, y - 0.31, x + 1.31, y + 1.31)
    else:
        box(block.cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    block.pins.append((x + 0.5, y + 0.5, 1, net))
    return x + 1.6


def row(block, kind, devices, x=0.0, y=0.0, bulk=None):
    """devices left to right, a tie at each end and wherever a device would lie over 15 um from one"""
    well = kind == "pmos"
    start = x
    x = tap(block, x, bulk, well, y + 0.5)
    last_tap = x
    top = y + 1.5
    for _, w, l, ng, drain, gate, source in devices:
        if x + ng * (l + 0.6) - last_tap > 15:
            x = tap(block, x, bulk, well, y + 0.5)
            last_tap = x
        x, device_top = mos(block, x + 0.7, kind, w, l, ng, drain, gate, source, y)
        top = max(top, device_top)
    if x - last_tap > 6:
        x = tap(block, x + 0.7, bulk, well, y + 0.5)
    if well:
        box(block.cell, NWELL, start - 0.4, y - 0.9, x, top + 0.2)
    block.width = max(block.width, x)
    return x, top


def mim(block, x, y, size, top_net, bottom_net, pins=True):
    """a cap_cmim with its plates led down: the bottom plate on a Metal5 tab, the top plate
    on a TopMetal1 tab to a Metal5 island"""
    device = pcell("cmim", w=f"{size}u", l=f"{size}u")
    block.cell.add(gdstk.Reference(device, (x, y)))
    if not pins:
        return
    bottom = y - 0.6
    cx = grid(x + size / 2)
    box(block.cell, TM1, cx - 0.82, y + 1.0, cx + 0.82, bottom - 1.35)
    square(block.cell, TV1, cx, bottom - 0.6, 0.21)
    square(block.cell, M5, cx, bottom - 0.6, 0.31)
    box(block.cell, M5, cx - 2.8, bottom, cx - 2.2, bottom - 0.8)
    block.pins.append((cx, bottom - 0.6, 5, top_net))
    block.pins.append((cx - 2.5, bottom - 0.65, 5, bottom_net))


def channel(block, pins, y_bottom, trunks):
    """one Metal3 track a net from y_bottom up, each pin led to it by a vertical stub (Metal2 from
    a transistor, Metal4 from a capacitor); nets with a trunk run on to it at the left edge"""
    nets = []
    for _, _, _, net in sorted(pins):
        if net not in nets:
            nets.append(net)
    tracks = {net: y_bottom + PITCH * (i + 0.5) for i, net in enumerate(nets)}
    for px, py, level, net in pins:
        ty = tracks[net]
        low, high, stub = (1, 2, M2) if level == 1 else (4, 3, M4)
        via(block.cell, low, px, py)
        box(block.cell, stub, px - STUB / 2, min(py, ty) - 0.15, px + STUB / 2, max(py, ty) + 0.15)
        via(block.cell, high, px, ty)
    for net, ty in tracks.items():
        xs = [px for px, _, _, n in pins if n == net]
        if net in trunks:
            xs.append(trunks[net][0])
            via(block.cell, 3, trunks[net][0], ty)
            trunks[net].append(ty)
        box(block.cell, M3, min(xs) - 0.15, ty - 0.15, max(xs) + 0.15, ty + 0.15)
    return y_bottom + PITCH * len(nets)


ROW_P = 30.0

# sampling switches, cascodes and steering of one side
side = Block("vtc_side")
row(side, "nmos", [
    ("xrst", 0.5, 0.13, 1, "vx", "PHR", "VSS"),
    ("xtgn", 30, 0.13, 10, "bot", "PHI", "VIN"),
    ("xnorn1", 0.3, 0.13, 1, "gd", "RMP_B", "VSS"),
    ("xnorn2", 0.3, 0.13, 1, "gd", "OUT", "VSS"),
    ("xsteern", 0.3, 0.13, 1, "gx", "gd", "VSS"),
], bulk="VSS")
x, _ = row(side, "pmos", [
    ("xtgp", 60, 0.13, 20, "bot", "PHI_B", "VIN"),
    ("xhold", 8, 0.13, 4, "bot", "PHH_B", "VDD"),
    ("xcas", 10.01, 0.5, 7, "drain", "VCAS", "src"),
    ("xswx", 1, 0.13, 1, "vx", "gx", "drain"),
    ("xswd", 1, 0.13, 1, "dummy", "gd", "drain"),
    ("xnorp1", 0.6, 0.13, 1, "nor", "RMP_B", "VDD"),
    ("xnorp2", 0.6, 0.13, 1, "gd", "OUT", "nor"),
    ("xsteerp", 0.6, 0.13, 1, "gx", "gd", "VDD"),
], y=ROW_P, bulk="VDD")
# the follower sits in a well of its own, tied to its source
row(side, "pmos", [("xfol", 4, 0.5, 1, "VSS", "VDUMG", "dummy")], x=x + 2.5, y=ROW_P, bulk="dummy")

# starve line, detector and output buffer of one side
detector = Block("vtc_detector")
row(detector, "nmos", [
    ("xstarvediode", 1, 12, 1, "starve", "starve", "VSS"),
    ("xload", 1, 12, 1, "det", "starve", "VSS"),
    ("xinvn", 0.3, 0.13, 1, "rise", "det", "VSS"),
    ("xbufn1", 0.3, 0.13, 1, "fall", "rise", "VSS"),
    ("xbufn2", 0.6, 0.13, 1, "OUT", "fall", "VSS"),
], bulk="VSS")
row(detector, "pmos", [
    ("xstarvefeed", 5.72, 4.7, 2, "nstarvefeed", "IREF", "VDD"),
    ("xstarvecas", 1.43, 0.5, 1, "starve", "VCAS", "nstarvefeed"),
    ("xdet", 2.8, 0.7, 1, "det", "vx", "VDD"),
    ("xclamp", 0.5, 0.13, 1, "det", "RMP_LATE", "VDD"),
    ("xinvp", 1, 0.13, 1, "rise", "det", "VDD"),
    ("xbufp1", 0.6, 0.13, 1, "fall", "rise", "VDD"),
    ("xbufp2", 1.2, 0.13, 1, "OUT", "fall", "VDD"),
], y=ROW_P, bulk="VDD")

# bias lines and detector release
bias = Block("vtc_bias")
row(bias, "nmos", [
    ("xnbias", 4, 2, 1, "nbias", "nbias", "VSS"),
    ("xcassink", 2, 2, 1, "vcas", "nbias", "VSS"),
    ("xdumsink", 2, 2, 1, "vdumg", "nbias", "VSS"),
    ("xdeln1", 0.3, 0.5, 1, "rmp_mid", "RMP", "VSS"),
    ("xdeln2", 0.3, 0.5, 1, "rmp_late", "rmp_mid", "VSS"),
], bulk="VSS")
row(bias, "pmos", [
    ("xfeed", 5.72, 2.35, 2, "nbias", "IREF", "VDD"),
    ("xcasbias", 1, 3, 1, "vcas", "vcas", "VDD"),
    ("xdumbias", 0.4, 8, 1, "vdumg", "vdumg", "VDD"),
    ("xring", 28.6, 2.35, 10, "nring", "IREF", "VDD"),
    ("xringcas", 14.3, 0.5, 10, "IRING", "vcas", "nring"),
    ("xdelp1", 0.3, 0.5, 1, "rmp_mid", "RMP", "VDD"),
    ("xdelp2", 0.6, 0.5, 1, "rmp_late", "rmp_mid", "VDD"),
], y=ROW_P, bulk="VDD")

# ramp sources and master, one unit each, common centroid about the middle unit; the right
# half mirrors the left with the sides exchanged
half = "PNPMNPNMP"
order = "DD" + half + "M" + half[::-1].translate(str.maketrans("PN", "NP")) + "DD"
unit = {
    "P": ("xsrc", 2.86, 2.35, 1, "p.src", "IREF", "VDD"),
    "N": ("xsrc", 2.86, 2.35, 1, "n.src", "IREF", "VDD"),
    "M": ("xmaster", 2.71, 2.35, 1, "IREF", "IREF", "VDD"),
    "D": ("dummy", 2.86, 2.35, 1, "VDD", "VDD", "VDD"),
}
sources = Block("vtc_sources")
row(sources, "pmos", [unit[u] for u in order], bulk="VDD")

# sampling capacitors, ABBA over BAAB inside a ring of dummies
CAP_PITCH_X = 11.5
CAP_ROW = UNIT_CAP + 6.0
array_plan = ["DDDDDD", "DBAABD", "DABBAD", "DDDDDD"]
plates = {"A": ("p.vx", "p.bot"), "B": ("n.vx", "n.bot"), "D": ("VSS", "VSS")}

# top level
top = Block("vtc")
sides = {"p": ("VINP", "TP"), "n": ("VINN", "TN")}


def side_nets(prefix, vin, out):
    local = ["vx", "bot", "src", "drain", "dummy", "gx", "gd", "nor", "nstarvefeed", "starve",
             "det", "rise", "fall"]
    nets = {name: f"{prefix}.{name}" for name in local}
    nets.update(VIN=vin, OUT=out, IREF="IREF", VCAS="vcas", VDUMG="vdumg", RMP_LATE="rmp_late")
    return nets


x = 0.0
side.place(top, x, 0, side_nets("p", "VINP", "TP"))
x += side.width + 1.5
detector.place(top, x, 0, side_nets("p", "VINP", "TP"))
x += detector.width + 1.5
detector.place(top, x, 0, side_nets("n", "VINN", "TN"))
x += detector.width + 1.5
side.place(top, x, 0, side_nets("n", "VINN", "TN"), mirror=True)
x += side.width + 1.5
bias.place(top, x, 0)
width = x + bias.width

# transistor rows, each with its channel above
PORTS = ["VDD", "VSS", "VINP", "VINN", "IREF", "PHR", "PHI", "PHI_B", "PHH_B", "RMP", "RMP_B",
         "TP", "TN", "IRING"]
channels = []


def nets_of(pins):
    return len({p[3] for p in pins})


def add_channel(pins, y_bottom):
    channels.append((pins, y_bottom))
    return y_bottom + PITCH * nets_of(pins)


pins_n = [p for p in top.pins if p[1] < ROW_P - 1.0]
pins_p = [p for p in top.pins if p[1] >= ROW_P - 1.0]
top.pins = []
y = add_channel(pins_n, max(p[1] for p in pins_n) + 0.4)
assert y < ROW_P - 1.5, y
y = add_channel(pins_p, max(p[1] for p in pins_p) + 0.4)

# the source row centred over the sides
y_row = y + 1.5
sources.place(top, (width - sources.width) / 2, y_row)
y = add_channel(top.pins, max(p[1] for p in top.pins) + 0.4)
top.pins = []

# capacitor rows, each with its channel below
array_width = CAP_PITCH_X * len(array_plan[0])
x_array = grid((width - array_width) / 2)
y_cap = y + 2.0 + 1.6 + PITCH * 5
for index, plan in enumerate(array_plan):
    for column, kind in enumerate(plan):
        mim(top, x_array + CAP_PITCH_X * column, y_cap, UNIT_CAP, *plates[kind])
    if index == 0:
        x = x_array + array_width + 3.0
        for size, top_net, bottom_net in ((26, "vcas", "VDD"), (18, "IREF", "VDD"),
                                          (13, "vdumg", "VDD"), (13, "nbias", "VSS")):
            mim(top, x, y_cap, size, top_net, bottom_net)
            x += size + 4.0
    assert y_cap - 1.6 - PITCH * nets_of(top.pins) > y
    add_channel(top.pins, y_cap - 1.6 - PITCH * nets_of(top.pins))
    y = y_cap
    top.pins = []
    y_cap += CAP_ROW

# trunks at the left edge for nets of several channels and for ports
count = {}
for pins, _ in channels:
    for net in {p[3] for p in pins}:
        count[net] = count.get(net, 0) + 1
trunk_nets = sorted(net for net in count if count[net] > 1 or net in PORTS)
trunks = {net: [-1.5 - PITCH * i] for i, net in enumerate(trunk_nets)}
for pins, y_bottom in channels:
    channel(top, pins, y_bottom, trunks)
for net, (x_trunk, *ys) in trunks.items():
    box(top.cell, M4, x_trunk - 0.15, min(ys) - 0.15, x_trunk + 0.15, max(max(ys), min(ys) + 0.4) + 0.15)
    if net in PORTS:
        box(top.cell, M4, x_trunk - 0.15, min(ys) - 0.15, x_trunk + 0.15, min(ys) + 0.15, datatype=2)
        top.cell.add(gdstk.Label(net, (x_trunk, min(ys)), layer=M4, texttype=25))

os.makedirs("build/layout", exist_ok=True)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vtc.gds")
