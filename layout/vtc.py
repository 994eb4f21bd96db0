import math
import os
import sys

import gdstk

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5 = 1, 5, 6, 8, 19, 10, 29, 30, 49, 50, 66, 67
PSD, NWELL, TV1, TM1 = 14, 31, 125, 126
METAL = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
VIA = {1: V1, 2: V2, 3: V3, 4: V4}

PITCH = 0.7
QUIET = {"vx", "p.vx", "n.vx", "OUT", "TP", "TN", "p.src", "n.src", "IREF", "vcas", "vdumg", "nbias"}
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
        if mirror:
            parent.cell.add(gdstk.Reference(self.cell, (x + self.width, y), rotation=math.pi,
                                            x_reflection=True))
        else:
            parent.cell.add(gdstk.Reference(self.cell, (x, y)))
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
    for name, w, l, ng, drain, gate, source in devices:
        if name == "space":
            x += w
            continue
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


def mim(block, x, y, size, top_net, bottom_net, tab=-1, up=False):
    """a cap_cmim with its plates led out below it (or above): the bottom plate on a Metal5 tab
    to one side, the top plate on a TopMetal1 tab to a Metal5 island; with one net for both,
    the island joins the bottom plate"""
    device = pcell("cmim", w=f"{size}u", l=f"{size}u")
    block.cell.add(gdstk.Reference(device, (x, y)))
    if top_net is None:
        return
    # plates led up sit off the middle, clear of the stubs of the row above, which come down
    sign = 1 if up else -1
    edge = y + size + 0.6 if up else y - 0.6
    cx = grid(x + size / 2 - (1.5 * tab if up else 0))
    tab = -tab * 1.5 / 2.5 if up else tab
    box(block.cell, TM1, cx - 0.82, edge - sign * 1.6, cx + 0.82, edge + sign * 1.35)
    square(block.cell, TV1, cx, edge + sign * 0.6, 0.21)
    square(block.cell, M5, cx, edge + sign * 0.6, 0.31)
    if top_net == bottom_net:
        box(block.cell, M5, cx - 0.31, edge, cx + 0.31, edge + sign * 0.6)
        return
    box(block.cell, M5, cx + 2.5 * tab - 0.3, edge, cx + 2.5 * tab + 0.3, edge + sign * 0.8)
    block.pins.append((cx, edge + sign * 0.6, 5, top_net))
    block.pins.append((cx + 2.5 * tab, edge + sign * 0.65, 5, bottom_net))


def spans(pins, trunks):
    """the stretch of each net along a channel, its trunk included"""
    reach = {}
    for px, _, _, net in pins:
        xs = reach.setdefault(net, [px] + ([trunks[net]] if net in trunks else []))
        xs.append(px)
    return {net: (min(xs) - 0.15, max(max(xs), min(xs) + 0.3) + 0.15) for net, xs in reach.items()}


def tracks(pins, trunks, quiet=QUIET):
    """nets take the lowest track free over their stretch; a quiet net keeps the tracks on either
    side of it empty over its stretch, and two tracks between it and another quiet net"""
    stretches = spans(pins, trunks)
    taken = {}

    def clear(i, left, right, only_quiet):
        return i >= 0 and all(r + 0.35 < left or right + 0.35 < l or (only_quiet and not q)
                              for l, r, q in taken.get(i, []))

    track = {}
    order = sorted(stretches.items(), key=lambda item: (item[0] not in quiet, item[1]))
    for net, (left, right) in order:
        loud = net not in quiet
        i = 0
        while not (clear(i, left, right, False)
                   and all(clear(j, left, right, loud) or j < 0 for j in (i - 1, i + 1))
                   and (loud or all(clear(j, left, right, True) or j < 0 for j in (i - 2, i + 2)))):
            i += 1
        taken.setdefault(i, []).append((left, right, not loud))
        track[net] = i
    return track, max((i + (2 if net in quiet else 1) for net, i in track.items()), default=0)


def channel(block, pins, y_bottom, trunks, reach, pitch=PITCH):
    """each pin led by a vertical stub (Metal2 from a transistor, Metal4 from a capacitor) to its
    net's Metal3 track, which meets the net's trunk; the array's wide channels need no quiet tracks"""
    quiet = QUIET if pitch == PITCH else ()
    track, _ = tracks(pins, trunks, quiet)
    ys = {net: y_bottom + pitch * (i + 0.5) for net, i in track.items()}
    landed = []
    for px, py, level, net in pins:
        ty = ys[net]
        low, high, stub = (1, 2, M2) if level == 1 else (4, 3, M4)
        via(block.cell, low, px, py)
        box(block.cell, stub, px - STUB / 2, min(py, ty) - 0.15, px + STUB / 2, max(py, ty) + 0.15)

        # stubs of one net that land side by side share a via
        near = [x for x, n in landed if n == net and abs(x - px) < 0.7]
        if near:
            box(block.cell, stub, min(px, near[0]) - 0.15, ty - 0.15, max(px, near[0]) + 0.15, ty + 0.15)
            continue
        via(block.cell, high, px, ty)
        landed.append((px, net))
    for net, (left, right) in spans(pins, trunks).items():
        box(block.cell, M3, left, ys[net] - 0.15, right, ys[net] + 0.15)
        if net in trunks:
            via(block.cell, 3, trunks[net], ys[net])
            reach.setdefault(net, []).append(ys[net])


def local(block, ports, band_top, joined=None):
    """nets that stay inside a block get a channel of its own just under the pmos row, so every
    copy of the block is wired alike; the rest leave by the block's pins. A joined net is tied
    inside and leaves only by the pins of one row, p or n"""
    joined = joined or {}
    inner = [p for p in block.pins if p[3] not in ports or p[3] in joined]
    block.pins = [p for p in block.pins if p[3] in ports and (
        p[3] not in joined or (p[1] > ROW_P - 1.0) == (joined[p[3]] == "p"))]
    height = PITCH * tracks(inner, {})[1]
    channel(block, inner, band_top - height, {}, {})
    return band_top - height


ROW_P = 27.0
BAND = ROW_P - 1.6
# the detector's nmos sit above the block's nmos channel, right under their own, so det stays short
ROW_DETECTOR = 18.6
SIDE_PORTS = {"VDD", "VSS", "VIN", "PHR", "PHI", "PHI_B", "PHH_B", "RMP_B", "RMP_LATE", "IREF",
              "VCAS", "VDUMG", "OUT", "vx", "bot", "src"}

# sampling switches, cascode and steering of one side; the switches of vx and the steering sit
# at the inner end, next to the detector and under the capacitors
side = Block("vtc_side")
row(side, "nmos", [
    ("xtgn", 30, 0.13, 10, "bot", "PHI", "VIN"),
    ("xnorn1", 0.3, 0.13, 1, "gd", "RMP_B", "VSS"),
    ("xnorn2", 0.3, 0.13, 1, "gd", "OUT", "VSS"),
    ("xsteern", 0.3, 0.13, 1, "gx", "gd", "VSS"),
    ("xrst", 0.5, 0.13, 1, "vx", "PHR", "VSS"),
], bulk="VSS")
# the follower sits in a well of its own, tied to its source
x, _ = row(side, "pmos", [("xfol", 4, 0.5, 1, "VSS", "VDUMG", "dummy")], y=ROW_P, bulk="dummy")
row(side, "pmos", [
    ("xtgp", 60, 0.13, 20, "bot", "PHI_B", "VIN"),
    ("xhold", 8, 0.13, 4, "bot", "PHH_B", "VDD"),
    ("xcas", 10.01, 0.5, 7, "drain", "VCAS", "src"),
    ("xswd", 1, 0.13, 1, "dummy", "gd", "drain"),
    ("xswx", 1, 0.13, 1, "vx", "gx", "drain"),
    ("xsteerp", 0.6, 0.13, 1, "gx", "gd", "VDD"),
    ("xnorp2", 0.6, 0.13, 1, "gd", "RMP_B", "nor"),
    ("xnorp1", 0.6, 0.13, 1, "nor", "OUT", "VDD"),
], x=x + 2.5, y=ROW_P, bulk="VDD")
# vx leaves upwards only, TP and TN downwards only, away from IREF
low = local(side, SIDE_PORTS, BAND, joined={"vx": "p", "OUT": "n"})

# starve line, detector and output buffer of one side; the detector's pmos stand over its
# nmos, so det, rise and fall stay short
detector = Block("vtc_detector")
row(detector, "nmos", [
    ("xstarvediode", 1, 12, 1, "starve", "starve", "VSS"),
    ("xload", 1, 12, 1, "det", "starve", "VSS"),
    ("xinvn", 0.3, 0.13, 1, "rise", "det", "VSS"),
    ("xbufn1", 0.3, 0.13, 1, "fall", "rise", "VSS"),
    ("xbufn2", 0.6, 0.13, 1, "OUT", "fall", "VSS"),
], y=ROW_DETECTOR, bulk="VSS")
row(detector, "pmos", [
    ("xstarvefeed", 5.72, 4.7, 2, "nstarvefeed", "IREF", "VDD"),
    ("xstarvecas", 1.43, 0.5, 1, "starve", "VCAS", "nstarvefeed"),
    ("space", 10.5, 0, 0, None, None, None),
    ("xdet", 2.8, 0.7, 1, "det", "vx", "VDD"),
    ("xclamp", 0.5, 0.13, 1, "det", "RMP_LATE", "VDD"),
    ("xinvp", 1, 0.13, 1, "rise", "det", "VDD"),
    ("xbufp1", 0.6, 0.13, 1, "fall", "rise", "VDD"),
    ("xbufp2", 1.2, 0.13, 1, "OUT", "fall", "VDD"),
], y=ROW_P, bulk="VDD")
detector_band = local(detector, SIDE_PORTS, BAND, joined={"OUT": "n"})
assert detector_band > ROW_DETECTOR + 2.7, detector_band
low = min(low, detector_band)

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
low = min(low, local(bias, {"VDD", "VSS", "IREF", "RMP", "IRING", "nbias", "vcas", "vdumg",
                            "rmp_late"}, BAND))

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

# top level
top = Block("vtc")


def side_nets(prefix, vin, out):
    nets = {name: f"{prefix}.{name}" for name in ("vx", "bot", "src")}
    nets.update(VIN=vin, OUT=out, IREF="IREF", VCAS="vcas", VDUMG="vdumg", RMP_LATE="rmp_late")
    return nets


# the second side and its detector mirror the first, so both sides' nets run alike
x = 0.0
side.place(top, x, 0, side_nets("p", "VINP", "TP"))
x += side.width + 1.5
detector.place(top, x, 0, side_nets("p", "VINP", "TP"))
x += detector.width + 1.5
detector.place(top, x, 0, side_nets("n", "VINN", "TN"), mirror=True)
x += detector.width + 1.5
side.place(top, x, 0, side_nets("n", "VINN", "TN"), mirror=True)
middle = grid((x + side.width) / 2)
x += side.width + 1.5
bias.place(top, x, 0)
pins_n = [p for p in top.pins if p[1] < ROW_P - 1.0]
pins_p = [p for p in top.pins if p[1] >= ROW_P - 1.0]
top.pins = []

# the source row goes under the sides, the capacitors over them, both centred on the middle;
# their heights wait for the channels
x_sources = grid(middle - sources.width / 2)
pins_sources = [(px + x_sources, py, level, net) for px, py, level, net in sources.pins]

CAP_PITCH_X = 12.6
CAP_TRACKS = 1.2
x_array = grid(middle - CAP_PITCH_X * 2.5 - UNIT_CAP / 2)
array_plan = ["DDDDDD", "DBAABD", "DABBAD", "DDDDDD"]
array_rows = [0.0, 11.0, 20.0 + UNIT_CAP, 31.0 + UNIT_CAP]
plates = {"A": ("p.vx", "p.bot"), "B": ("n.vx", "n.bot")}
capacitors = Block("vtc_capacitors")
for index, plan in enumerate(array_plan):
    y = array_rows[index]
    for column, kind in enumerate(plan):
        x = x_array + CAP_PITCH_X * column
        if kind != "D":
            mim(capacitors, x, y, UNIT_CAP, *plates[kind], tab=-1 if column < 3 else 1, up=index == 1)
            continue

        # the dummies' plates join in two rings, tied to each other and to VSS in one corner
        mim(capacitors, x, y, UNIT_CAP, *(("VSS", "VSS") if index == column == 0 else (None, None)))
        if column + 1 < len(plan) and plan[column + 1] == "D":
            box(capacitors.cell, M5, x + UNIT_CAP, y + 3.0, x + CAP_PITCH_X, y + 6.0)
            box(capacitors.cell, TM1, x + UNIT_CAP - 1.0, y + 3.0, x + CAP_PITCH_X + 1.0, y + 6.0)
        if index + 1 < len(array_plan) and array_plan[index + 1][column] == "D":
            box(capacitors.cell, M5, x + 1.0, y + UNIT_CAP, x + 3.0, array_rows[index + 1])
            box(capacitors.cell, TM1, x + 1.0, y + UNIT_CAP - 1.0, x + 3.0, array_rows[index + 1] + 1.0)
box(capacitors.cell, M5, x_array + 1.74, -0.6, x_array + 2.34, -1.4)
capacitors.pins.append((x_array + 2.04, -1.25, 5, "VSS"))
x = x_array + CAP_PITCH_X * len(array_plan[0]) + 3.0
for size, top_net, bottom_net in ((26, "vcas", "VDD"), (18, "IREF", "VDD"), (13, "vdumg", "VDD"),
                                  (13, "nbias", "VSS")):
    mim(capacitors, x, 0, size, top_net, bottom_net)
    x += size + 4.0

# the bottom channel takes the dummies and the decoupling capacitors, the middle one the array
cap_pins = [[p for p in capacitors.pins if p[1] < 0], [p for p in capacitors.pins if p[1] > 0]]
capacitors.pins = []
plate_columns = [(x_array + CAP_PITCH_X * column - 1.4, x_array + CAP_PITCH_X * column + UNIT_CAP + 1.4)
                 for column in range(len(array_plan[0]))]

# trunks, a net's own column near the middle of its pins and clear of the capacitor stubs; the
# second side's nets mirror the first's
PORTS = ["VDD", "VSS", "VINP", "VINN", "IREF", "PHR", "PHI", "PHI_B", "PHH_B", "RMP", "RMP_B",
         "TP", "TN", "IRING"]
groups = [pins_sources, pins_n, pins_p] + cap_pins
count, where = {}, {}
for pins in groups:
    for net in {p[3] for p in pins}:
        count[net] = count.get(net, 0) + 1
    for px, _, _, net in pins:
        where.setdefault(net, []).append(px)
stubs = [px for pins in cap_pins for px, _, _, _ in pins]
middle_nets = {p[3] for p in cap_pins[1]}
taken = []
trunks = {}


# trunks keep 1.5 um apart, and 4 um from a quiet net's, because long neighbours at the least
# space coupled several fF
def free(x, net):
    if net in middle_nets and any(left < x < right for left, right in plate_columns):
        return False
    return all(abs(x - t) > 0.65 for t in stubs) and all(
        abs(x - t) > (4.0 if net in QUIET or other in QUIET else 1.5) for t, other in taken)


for net in sorted(where, key=lambda n: -len(where[n])):
    if net in trunks or (count[net] < 2 and net not in PORTS) or net.startswith("n.") or net == "TN":
        continue
    twin = "n." + net[2:] if net.startswith("p.") else {"TP": "TN"}.get(net)
    want = grid(sum(where[net]) / len(where[net]))
    for step in range(4000):
        x = grid(want + 0.05 * (step // 2) * (1 if step % 2 else -1))
        if free(x, net) and (twin is None or (free(2 * middle - x, twin) and abs(2 * middle - 2 * x) > 1.5)):
            break
    trunks[net] = x
    taken.append((x, net))
    if twin:
        trunks[twin] = grid(2 * middle - x)
        taken.append((trunks[twin], twin))

# rows from the bottom: sources, nmos, pmos, each with its channel above, then the capacitors
# with a channel under each row
channels = []
height = PITCH * tracks(pins_sources, trunks)[1]
y_sources = grid(-1.0 - height - 0.4 - max(p[1] for p in pins_sources))
sources.place(top, x_sources, y_sources)
pins_sources, top.pins = top.pins, []
channels.append((pins_sources, max(p[1] for p in pins_sources) + 0.4, PITCH))
y = max(p[1] for p in pins_n if p[1] < ROW_DETECTOR - 1.0) + 0.4
channels.append((pins_n, y, PITCH))
assert y + PITCH * tracks(pins_n, trunks)[1] < min(low - 0.3, ROW_DETECTOR - 1.0), (y, low)
y = max(p[1] for p in pins_p) + 0.4
channels.append((pins_p, y, PITCH))
y += PITCH * tracks(pins_p, trunks)[1]

height = CAP_TRACKS * tracks(cap_pins[0], trunks, ())[1]
y_caps = grid(y + 1.6 + height + 0.5)
capacitors.place(top, 0, y_caps)
pins = [(px, py + y_caps, level, net) for px, py, level, net in cap_pins[0]]
channels.append((pins, y_caps - 1.6 - height, CAP_TRACKS))
pins = [(px, py + y_caps, level, net) for px, py, level, net in cap_pins[1]]
y = y_caps + array_rows[1] + UNIT_CAP + 1.7
channels.append((pins, y, CAP_TRACKS))
assert y + CAP_TRACKS * tracks(pins, trunks, ())[1] < y_caps + array_rows[2] - 1.5
top.pins = []

reach = {}
for pins, y_bottom, pitch in channels:
    channel(top, pins, y_bottom, trunks, reach, pitch)

# trunks; the ports run down to the bottom edge
bottom = grid(y_sources - 3.0)
for net, x in trunks.items():
    ys = reach[net] + ([bottom] if net in PORTS else [])
    box(top.cell, M4, x - 0.15, min(ys) - 0.15, x + 0.15, max(max(ys), min(ys) + 0.4) + 0.15)
    if net in PORTS:
        box(top.cell, M4, x - 0.15, bottom - 0.15, x + 0.15, bottom + 0.45, datatype=2)
        top.cell.add(gdstk.Label(net, (x, bottom + 0.15), layer=M4, texttype=25))

os.makedirs("build/layout", exist_ok=True)
library.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vtc.gds")
