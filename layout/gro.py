import os
import sys

import gdstk

pdk_python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [pdk_python, os.path.join(pdk_python, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes, as in cells/gro.spice: (w, l, ng)
# the rows of the stage stack up from these finger widths, but their x places are fixed, so a
# change of ng needs the row redrawn
HEAD = (31.05, 0.3, 9)
PEN = (14.4, 0.13, 4)
NEN = (5.4, 0.13, 2)
FOOT = (7.74, 0.3, 9)
PIN = (3.6, 0.13, 2)
NIN = (1.8, 0.13, 1)
PTAIL = (1.725, 0.3, 1)
NTAIL = (0.43, 0.3, 1)
PHOLD = (1.2, 0.13, 1)
NHOLD = (0.6, 0.13, 1)
PCROSS = (0.3, 0.13, 1)
NCROSS = (0.15, 0.13, 1)
NRESET = (0.3, 0.13, 1)
NDUMMY = (0.55, 0.13, 1)
PDUMMY = (0.84, 0.13, 1)
NDIODE = (0.27, 0.3, 1)
NSENSE = (0.3, 0.3, 1)
PDIODE = (1.08, 0.3, 1)
RSHARE = (0.5, 14, 19)

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
M1 = (8, 0)
VIA1 = (19, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
VIA3 = (49, 0)
M4 = (50, 0)
NWELL = (31, 0)
PSD = (14, 0)
TEXT = {M1: 25, M2: 25, M3: 25, M4: 25}
PIN_TYPE = 2

KEEP = {ACTIV, POLY, CONT, M1, NWELL, PSD, (28, 0), (111, 0), (128, 0)}

pcell_layout = pya.Layout()
pcell_layout.dbu = 0.001
lib = gdstk.Library("gro", unit=1e-6, precision=1e-9)
device_cells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def pcell(name, **params):
    """One kit PCell as a gdstk cell, with the shapes that LVS and DRC read."""
    key = (name, tuple(sorted(params.items())))
    if key in device_cells:
        return device_cells[key]
    source = pcell_layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell = gdstk.Cell(f"{name}_{len(device_cells)}")
    for index in pcell_layout.layer_indexes():
        info = pcell_layout.get_info(index)
        if (info.layer, info.datatype) not in KEEP:
            continue
        region = pya.Region(source.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            points = [(p.x * 0.001, p.y * 0.001) for p in polygon.to_simple_polygon().each_point()]
            cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
    strips = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                     for p in cell.polygons if (p.layer, p.datatype) == M1})
    fingers = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                      for p in cell.polygons if (p.layer, p.datatype) == POLY})
    active = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
    top = max((b[1][1] for b in active), default=0)
    right = max((b[1][0] for b in active), default=0)
    device_cells[key] = (cell, strips, fingers, top, right)
    lib.add(cell)
    return device_cells[key]


class Mos:
    """A transistor placed at (x, y), with its strips joined by the caller and its gate
    brought out on a first-metal pad beside the active area."""

    def __init__(self, cell, kind, size, x, y, gate_side="top", gate_x=None, contact=True):
        w, l, ng = size
        self.cell = cell
        self.x, self.y = x, y
        device, strips, fingers, top, right = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        cell.add(gdstk.Reference(device, (x, y)))
        self.top = y + top
        self.bottom = y
        self.right = x + right
        self.strips = [(x + a, x + b) for a, b in strips]
        self.fingers = [(x + a, x + b) for a, b in fingers]
        self.gate_x = gate_x if gate_x is not None else self.right + 0.36
        if gate_side == "top":
            bar0 = self.top + 0.12
        else:
            bar0 = self.bottom - 0.12 - 0.3
        for a, b in self.fingers:
            rect(cell, POLY, a, self.bottom if gate_side == "top" else bar0, b, bar0 + 0.3 if gate_side == "top" else self.top)
        rect(cell, POLY, min(self.fingers[0][0], self.gate_x - 0.15), bar0,
             max(self.fingers[-1][1], self.gate_x + 0.15), bar0 + 0.3)
        self.gate_y = bar0 + 0.15
        if not contact:
            return
        rect(cell, CONT, self.gate_x - 0.08, self.gate_y - 0.08, self.gate_x + 0.08, self.gate_y + 0.08)
        rect(cell, M1, self.gate_x - 0.15, self.gate_y - 0.16, self.gate_x + 0.15, self.gate_y + 0.16)

    def terminal(self, parity, y0, y1):
        """Join the source (parity 0) or drain (parity 1) strips with a first-metal bar from y0 to y1."""
        chosen = self.strips[parity::2]
        for a, b in chosen:
            rect(self.cell, M1, a, min(y0, self.bottom + 0.05), b, max(y1, self.top - 0.05))
        rect(self.cell, M1, chosen[0][0], y0, chosen[-1][1], y1)
        return (chosen[0][0] + chosen[-1][1]) / 2


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, M3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via3(cell, x, y):
    rect(cell, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, M3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, M4, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def stub(cell, x, y, y_track):
    """First metal at (x, y) up or down to the third-metal track at y_track."""
    via1(cell, x, y)
    via2(cell, x, y_track)
    if abs(y_track - y) < 0.25:
        middle = (y + y_track) / 2
        rect(cell, M2, x - 0.15, middle - 0.25, x + 0.15, middle + 0.25)
    else:
        rect(cell, M2, x - 0.15, y, x + 0.15, y_track)


def drop(cell, x, y0, y1):
    """Second metal between two first-metal points on one vertical."""
    via1(cell, x, y0)
    rect(cell, M2, x - 0.15, y0, x + 0.15, y1)
    via1(cell, x, y1)


def track(cell, y, x0, x1, width=0.3):
    rect(cell, M3, x0, y - width / 2, x1, y + width / 2)


def label(cell, layer, text, x, y, size=0.3):
    rect(cell, (layer[0], PIN_TYPE), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT[layer]))


def tap(cell, x0, y0, x1, y1, p_type):
    """A row of substrate (p_type) or well contacts under a first-metal rail."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    if p_type:
        rect(cell, PSD, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    count = int((x1 - x0 - 0.14 + 0.18) // 0.36)
    start = (x0 + x1) / 2 - (count * 0.36 - 0.18) / 2
    yc = (y0 + y1) / 2
    for i in range(count):
        rect(cell, CONT, start + i * 0.36, yc - 0.08, start + i * 0.36 + 0.16, yc + 0.08)


def place(cell, kind, size, x, y):
    """A bare kit device at (x, y): its strips, fingers and top, for gates drawn by the caller."""
    device, strips, fingers, top, right = pcell(kind, w=f"{size[0]}u", l=f"{size[1]}u", ng=size[2])
    cell.add(gdstk.Reference(device, (x, y)))
    return [(x + a, x + b) for a, b in strips], [(x + a, x + b) for a, b in fingers], y + top


def gate_contact(cell, x, y):
    rect(cell, POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, M1, x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def height(kind, size):
    return pcell(kind, w=f"{size[0]}u", l=f"{size[1]}u", ng=size[2])[3]


# stage cell, stacked from the footer up; x places are fixed, y places follow the device heights
STAGE_WIDTH = 9.6
LEFT = 1.3
VSS_RAIL = (0.0, 0.6)
OUT_X = {"OUTA": 1.96, "OUTB": 3.66}
IN_X = {"INA": 0.4, "INB": 4.68}
HOLD_X = {"a": 1.81, "b": 2.94}
DUMMY_X = {"OUTA": 0.45, "OUTB": 4.35}
TAIL_X = 5.6
SWITCH_X = 7.5
STRAP_X = 9.3
PTOP_X = 0.3


def stage_rows():
    rows = {}
    foot_top = 1.0 + height("nmos", FOOT)
    rows["foot"] = 1.0
    rows["VBN"] = foot_top + 0.27
    rows["bot"] = (foot_top + 0.2, foot_top + 0.52)
    rows["n1"] = foot_top + 0.8
    rows["RING_RST"] = rows["n1"] + height("nmos", NRESET) + 0.27
    rows["EN"] = rows["n1"] + height("nmos", NEN) + 0.27
    rows["nbot"] = (rows["EN"] - 0.07, rows["EN"] + 0.25)
    rows["n2"] = rows["nbot"][1] + 0.38
    rows["IN"] = rows["n2"] + height("nmos", NIN) + 0.27
    rows["p_in"] = rows["n2"] + height("nmos", NIN) + 0.65
    p_in_top = rows["p_in"] + height("pmos", PIN)
    rows["out"] = (rows["n2"] + height("nmos", NIN) - 0.05, rows["p_in"] + 0.05)
    rows["ptop"] = (p_in_top + 0.2, p_in_top + 0.52)
    rows["ptop_well"] = (rows["p_in"] - 0.31, p_in_top + 0.31)
    # vss and vdd are 0.28 um wide, 0.22 um from the 0.32 um ptop and pen_drain bars beside them (M1.e)
    rows["vss"] = (rows["ptop"][1] + 0.22, rows["ptop"][1] + 0.5)
    rows["mid"] = rows["vss"][1] + 0.35
    mid_top = rows["mid"] + max(height("nmos", s) for s in (NCROSS, NDUMMY, NTAIL, NHOLD))
    rows["well"] = mid_top + 0.33
    rows["p"] = rows["well"] + 0.5
    rows["hold_a"] = max(rows["mid"] + 0.3 + 0.5, rows["mid"] + height("nmos", NDUMMY) + 0.27)
    rows["dummy"] = rows["hold_a"] + 0.1
    rows["hold_b"] = rows["p"] + 0.65
    rows["riser"] = rows["vss"][1] + 0.38
    rows["xn"] = rows["riser"] + 0.5
    p_top = rows["p"] + max(height("pmos", s) for s in (PCROSS, PDUMMY, PTAIL, PHOLD))
    rows["vdd"] = (p_top + 0.65, p_top + 0.93)
    rows["pen_drain"] = (rows["vdd"][1] + 0.22, rows["vdd"][1] + 0.54)
    rows["pen"] = rows["pen_drain"][1] + 0.18
    pen_top = rows["pen"] + height("pmos", PEN)
    rows["EN_B"] = pen_top + 0.27
    rows["top"] = (pen_top + 0.2, pen_top + 0.52)
    rows["head"] = rows["top"][1] + 0.28
    head_top = rows["head"] + height("pmos", HEAD)
    rows["VBP"] = head_top + 0.27
    rows["VDD"] = (head_top + 0.7, head_top + 1.3)
    # hop levels on fourth metal, clear of the third-metal tracks
    rows["hops"] = ((rows["VBN"] + rows["RING_RST"]) / 2, rows["EN"] + 0.55, rows["IN"] + 0.8,
                    rows["mid"] + 0.83, rows["vdd"][0], rows["EN_B"] - 0.82)
    return rows


ROWS = stage_rows()
VDD_RAIL = ROWS["VDD"]


def draw_stage():
    rows = ROWS
    cell = gdstk.Cell("gro_stage")
    width = STAGE_WIDTH
    tracks = {net: rows[net] for net in ("VBN", "RING_RST", "EN", "EN_B", "VBP")}

    # rails, taps and wells
    rect(cell, M1, 0, VSS_RAIL[0], width, VSS_RAIL[1])
    rect(cell, M1, 0, VDD_RAIL[0], width, VDD_RAIL[1])
    tap(cell, 0.3, 0.12, width - 0.3, 0.48, True)
    rect(cell, PSD, 0, -0.06, width, 0.66)
    tap(cell, 0.3, VDD_RAIL[0] + 0.12, width - 0.3, VDD_RAIL[1] - 0.12, False)
    rect(cell, NWELL, 0, rows["well"], width, VDD_RAIL[1] + 0.2)
    # the straps run to the stage's edge, where they merge with the mirrored neighbour's (M1.e)
    rect(cell, M1, STRAP_X - 0.2, VSS_RAIL[1], width, rows["vss"][1])
    rect(cell, M1, PTOP_X - 0.15, rows["vss"][0], STRAP_X + 0.2, rows["vss"][1])
    rect(cell, M1, STRAP_X - 0.2, rows["vdd"][0], width, VDD_RAIL[0])
    rect(cell, M1, PTOP_X - 0.15, rows["vdd"][0], STRAP_X + 0.2, rows["vdd"][1])

    # footer and enable nmos
    foot = Mos(cell, "nmos", FOOT, LEFT, rows["foot"], "top", LEFT - 0.36)
    foot.terminal(0, *VSS_RAIL)
    foot.terminal(1, *rows["bot"])
    nen = Mos(cell, "nmos", NEN, 4.6, rows["n1"], "top")
    nen.terminal(0, *rows["bot"])
    nen.terminal(1, *rows["nbot"])

    # reset pulls under the outputs, the one on OUTB held off
    nra = Mos(cell, "nmos", NRESET, LEFT, rows["n1"], "top", 0.92)
    nrb = Mos(cell, "nmos", NRESET, 3.0, rows["n1"], "top", 2.64)
    middle = rows["n1"] + 0.15
    drop(cell, sum(nra.strips[0]) / 2, middle, sum(VSS_RAIL) / 2)
    rect(cell, M1, nrb.gate_x - 0.15, nrb.bottom + 0.05, nrb.strips[0][1], nrb.gate_y + 0.16)
    drop(cell, 3.1, middle, sum(VSS_RAIL) / 2)
    for net, device in (("OUTA", nra), ("OUTB", nrb)):
        via1(cell, OUT_X[net], middle)

    # input inverters, the pmos in their own well on ptop
    nia = Mos(cell, "nmos", NIN, LEFT, rows["n2"], "top", IN_X["INA"])
    nib = Mos(cell, "nmos", NIN, 3.0, rows["n2"], "top", IN_X["INB"])
    pia = Mos(cell, "pmos", PIN, LEFT, rows["p_in"], "bottom", IN_X["INA"], contact=False)
    pib = Mos(cell, "pmos", PIN, 3.0, rows["p_in"], "bottom", IN_X["INB"], contact=False)
    p_in_top = pia.top
    rect(cell, PSD, LEFT - 0.18, rows["p_in"] - 0.3, pib.right + 0.18, p_in_top + 0.3)
    for device in (nia, nib):
        device.terminal(0, *rows["nbot"])
    rect(cell, M1, nia.strips[0][0], rows["nbot"][0], nen.strips[1][1], rows["nbot"][1])
    for device in (nia, pia, nib, pib):
        device.terminal(1, *rows["out"])
    pia.terminal(0, *rows["ptop"])
    pib.terminal(0, *rows["ptop"])
    rect(cell, M1, PTOP_X - 0.15, rows["ptop"][0], 5.6, rows["ptop"][1])
    tap(cell, 5.0, rows["p_in"], 5.6, p_in_top, False)
    rect(cell, M1, 5.0, rows["p_in"], 5.6, rows["ptop"][1])
    rect(cell, NWELL, 0.99, rows["ptop_well"][0], 5.84, rows["ptop_well"][1])
    out_y = sum(rows["out"]) / 2
    for net in ("OUTA", "OUTB"):
        via1(cell, OUT_X[net], out_y)

    # hold pair: two cross-coupled inverters over the outputs, n under p, sharing xn and xp
    # between them; the drain of a sits on OUTA and the drain of b on OUTB
    mid, low = rows["mid"], rows["p"]
    n_a = place(cell, "nmos", NCROSS, HOLD_X["a"], mid)
    p_a = place(cell, "pmos", PCROSS, HOLD_X["a"] + 0.03, low)
    n_b = place(cell, "nmos", NCROSS, HOLD_X["b"], mid)
    p_b = place(cell, "pmos", PCROSS, HOLD_X["b"] + 0.03, low)
    for n, p in ((n_a, p_a), (n_b, p_b)):
        rect(cell, POLY, min(n[1][0][0], p[1][0][0]), n[2], max(n[1][0][1], p[1][0][1]), low)
    rect(cell, M1, n_a[0][1][0], mid, n_b[0][0][1], mid + 0.3)
    rect(cell, M1, p_a[0][1][0], low, p_b[0][0][1], low + 0.3)
    bar_bottom = rows["vss"][1] + 0.18
    rect(cell, M1, OUT_X["OUTA"] - 0.08, bar_bottom, OUT_X["OUTA"] + 0.08, rows["hold_b"] + 0.16)
    rect(cell, M1, OUT_X["OUTB"] - 0.08, bar_bottom, OUT_X["OUTB"] + 0.08, low + 0.25)
    for net in ("OUTA", "OUTB"):
        via1(cell, OUT_X[net], rows["riser"])
        rect(cell, M2, OUT_X[net] - 0.1, middle, OUT_X[net] + 0.1, rows["riser"])

    # a's gate from the joined poly to OUTB, b's gate above its pmos to OUTA
    gate_contact(cell, 2.4, rows["hold_a"])
    rect(cell, M1, 2.25, rows["hold_a"] - 0.16, OUT_X["OUTB"] + 0.08, rows["hold_a"] + 0.16)
    finger = p_b[1][0]
    rect(cell, POLY, finger[0], p_b[2], finger[1], rows["hold_b"])
    gate_contact(cell, sum(finger) / 2, rows["hold_b"])
    rect(cell, M1, OUT_X["OUTA"] - 0.08, rows["hold_b"] - 0.16, sum(finger) / 2 + 0.15, rows["hold_b"] + 0.16)

    # tails of the hold pair and their enable switches
    nt = Mos(cell, "nmos", NTAIL, TAIL_X, mid, "top")
    nh = Mos(cell, "nmos", NHOLD, SWITCH_X, mid, "top", SWITCH_X + 1.17)
    pt = Mos(cell, "pmos", PTAIL, TAIL_X, low, "top")
    ph = Mos(cell, "pmos", PHOLD, SWITCH_X, low, "top", SWITCH_X + 1.7)
    nt.terminal(0, *rows["vss"])
    rect(cell, M1, nh.strips[1][0], rows["vss"][0], nh.strips[1][1], nh.top - 0.05)
    pt.terminal(0, *rows["vdd"])
    rect(cell, M1, ph.strips[1][0], ph.bottom + 0.05, ph.strips[1][1], rows["vdd"][1])
    rect(cell, M1, nt.strips[1][0], mid + 0.05, nh.strips[0][1], mid + 0.25)
    rect(cell, M1, pt.strips[1][0], low + 0.05, ph.strips[0][1], low + 0.25)
    rect(cell, PSD, PTOP_X, low - 0.3, ph.right + 0.18, pt.top + 0.3)
    xn_y, xp_y = rows["xn"], low + 0.15
    tail_drain = sum(nt.strips[1]) / 2
    for y_device, y_line in ((mid + 0.15, xn_y), (xp_y, xp_y)):
        via1(cell, 2.8, y_device)
        via1(cell, tail_drain, y_device)
        rect(cell, M2, 2.65, min(y_device, y_line) - 0.1, 2.95, max(y_device, y_line) + 0.1)
        rect(cell, M2, tail_drain - 0.15, min(y_device, y_line) - 0.1, tail_drain + 0.15, max(y_device, y_line) + 0.1)
        rect(cell, M2, 2.65, y_line - 0.1, tail_drain + 0.15, y_line + 0.1)

    # enable and header pmos
    pen = Mos(cell, "pmos", PEN, LEFT, rows["pen"], "top", LEFT - 0.36)
    pen.terminal(1, *rows["pen_drain"])
    rect(cell, M1, PTOP_X - 0.15, rows["pen_drain"][0], pen.strips[1][1], rows["pen_drain"][1])
    pen.terminal(0, *rows["top"])
    head = Mos(cell, "pmos", HEAD, LEFT, rows["head"], "top", LEFT - 0.36)
    head.terminal(1, *rows["top"])
    head.terminal(0, *VDD_RAIL)
    drop(cell, PTOP_X, sum(rows["ptop"]) / 2, sum(rows["pen_drain"]) / 2)
    rect(cell, PSD, LEFT - 0.18, rows["pen"] - 0.3, head.right + 0.18, head.top + 0.3)

    # gates onto their tracks
    for device, net in ((foot, "VBN"), (nen, "EN"), (nra, "RING_RST"), (pen, "EN_B"), (head, "VBP"),
                        (nt, "VBN"), (pt, "VBP"), (nh, "EN_B"), (ph, "EN")):
        stub(cell, device.gate_x, device.gate_y, tracks[net])
    for net in tracks:
        track(cell, tracks[net], 0, width)

    # phase pins: inputs on their gate pads, outputs on their risers
    via1(cell, IN_X["INA"], nia.gate_y)
    via1(cell, IN_X["INB"], nib.gate_y)
    pins = dict(IN_X, **OUT_X)
    pin_y = {"INA": nia.gate_y, "INB": nib.gate_y, "OUTA": middle, "OUTB": middle}
    return cell, pins, pin_y, tracks


def draw_dummy(net):
    """The gro_dummy of one output, in the stage's own place for it, drawn in stage units so
    that it is placed with the stage's own transform."""
    rows = ROWS
    cell = gdstk.Cell(f"gro_dummy_{net[-1].lower()}")
    x = DUMMY_X[net]
    n = place(cell, "nmos", NDUMMY, x, rows["mid"])
    p = place(cell, "pmos", PDUMMY, x, rows["p"])
    for a, b in n[0]:
        rect(cell, M1, a, rows["vss"][0], b, n[2] - 0.05)
    for a, b in p[0]:
        rect(cell, M1, a, rows["p"] + 0.05, b, rows["vdd"][1])
    rect(cell, POLY, n[1][0][0], n[2], n[1][0][1], rows["p"])
    y = rows["dummy"]
    if net == "OUTA":
        contact = 1.45
        rect(cell, POLY, n[1][0][0], y - 0.15, contact, y + 0.15)
        rect(cell, M1, contact - 0.15, y - 0.16, OUT_X[net] + 0.08, y + 0.16)
    else:
        contact = 4.0
        rect(cell, POLY, contact, y - 0.15, n[1][0][1], y + 0.15)
        rect(cell, M1, OUT_X[net] - 0.08, y - 0.16, contact + 0.15, y + 0.16)
    gate_contact(cell, contact, y)
    return cell


# bias cell, left of the row, with the rppd share under it
BIAS_WIDTH = 16.2
ROW_ORDER = (0, 5, 1, 4, 2, 3)


def draw_bias(top, tracks):
    row_y = 1.375
    share = pcell("rppd", w=f"{RSHARE[0]}u", l=f"{RSHARE[1]}u", b=RSHARE[2])
    share_y = -1.4
    top.add(gdstk.Reference(share[0], (1.0, share_y), x_reflection=True))
    supply_end = (1.25, share_y + 0.28)
    share_end = (14.17, share_y + 0.38)

    # share mirror: sense diode and the device that takes the share off IRING
    sense_width = pcell("nmos", w=f"{NSENSE[0]}u", l=f"{NSENSE[1]}u", ng=NSENSE[2])[4]
    sense = Mos(top, "nmos", NSENSE, share_end[0] - 0.36 - sense_width, row_y, "top", share_end[0])
    sub = Mos(top, "nmos", NSENSE, share_end[0] + 0.36, row_y, "top", share_end[0])
    for device in (sense, sub):
        device.terminal(0, *VSS_RAIL)
    drain = sense.strips[1]
    rect(top, M1, drain[0], sense.bottom, drain[1], sense.gate_y + 0.16)
    rect(top, M1, drain[0], sense.gate_y - 0.16, sense.gate_x, sense.gate_y + 0.16)
    drop(top, share_end[0], share_end[1], sense.gate_y)
    stub(top, sum(sub.strips[1]) / 2, row_y + 0.15, tracks["VBN"])

    # IRING diode and its copy into the pmos line
    diode = Mos(top, "nmos", NDIODE, 4.0, row_y, "top")
    line = Mos(top, "nmos", NDIODE, 6.0, row_y, "top")
    for device in (diode, line):
        device.terminal(0, *VSS_RAIL)
        stub(top, device.gate_x, device.gate_y, tracks["VBN"])
    drain = diode.strips[1]
    rect(top, M1, drain[0], diode.bottom, drain[1], diode.gate_y + 0.16)
    rect(top, M1, drain[0], diode.gate_y - 0.16, diode.gate_x, diode.gate_y + 0.16)
    stub(top, sum(line.strips[1]) / 2, row_y + 0.15, tracks["VBP"])

    # pmos diode of the line
    pdiode = Mos(top, "pmos", PDIODE, 8.0, tracks["VBP"] - 0.27 - PDIODE[0], "top")
    pdiode.terminal(0, *VDD_RAIL)
    drain = pdiode.strips[1]
    rect(top, M1, drain[0], pdiode.bottom, drain[1], pdiode.gate_y + 0.16)
    rect(top, M1, drain[0], pdiode.gate_y - 0.16, pdiode.gate_x, pdiode.gate_y + 0.16)
    stub(top, pdiode.gate_x, pdiode.gate_y, tracks["VBP"])
    rect(top, NWELL, 0, pdiode.bottom - 0.62, BIAS_WIDTH, VDD_RAIL[1] + 0.2)

    # rails, with the share's supply end strapped up to VDD
    rect(top, M1, 0, VSS_RAIL[0], BIAS_WIDTH, VSS_RAIL[1])
    rect(top, M1, 0, VDD_RAIL[0], BIAS_WIDTH, VDD_RAIL[1])
    tap(top, 0.3, 0.12, BIAS_WIDTH - 0.3, 0.48, False)
    rect(top, PSD, 0, -0.06, BIAS_WIDTH, 0.66)
    tap(top, 0.3, VDD_RAIL[0] + 0.12, BIAS_WIDTH - 0.3, VDD_RAIL[1] - 0.12, False)
    drop(top, supply_end[0], supply_end[1], sum(VDD_RAIL) / 2)
    track(top, tracks["VBN"], diode.gate_x - 0.15, BIAS_WIDTH)
    track(top, tracks["VBP"], sum(line.strips[1]) / 2 - 0.15, BIAS_WIDTH)


# hop level of each phase: no two hops of a level overlap, and the hops of PHk and PH(k+6), which
# run side by side and switch against each other, sit at least 2.3 um apart
HOP_LEVEL = {0: 2, 1: 3, 2: 1, 3: 2, 4: 1, 5: 3, 6: 0, 7: 0, 8: 0, 9: 4, 10: 5, 11: 4}


def riser(cell, x, y_pin, y_top, y):
    """Second metal from a pin at y_pin, which reaches y_top, to a hop level y; above y_top the
    riser goes on in third metal."""
    if y <= y_top:
        rect(cell, M2, x - 0.1, min(y, y_pin), x + 0.1, max(y, y_pin))
        via2(cell, x, y)
    else:
        rect(cell, M2, x - 0.1, min(y_top, y_pin), x + 0.1, max(y_top, y_pin))
        via2(cell, x, y_top)
        rect(cell, M3, x - 0.1, y_top, x + 0.1, y)
    via3(cell, x, y)
    rect(cell, M3, x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def draw_gro():
    top = gdstk.Cell("gro")
    stage, pins, pin_y, tracks = draw_stage()
    lib.add(stage)
    dummies = {net: draw_dummy(net) for net in ("OUTA", "OUTB")}
    for cell in dummies.values():
        lib.add(cell)
    draw_bias(top, tracks)

    # the row, every other stage mirrored; each phase but PH0 and PH3 gets its dummy
    pin_x = {}
    for position, k in enumerate(ROW_ORDER):
        x = BIAS_WIDTH + position * STAGE_WIDTH
        for cell in [stage] + [dummies[net] for net in ("OUTA", "OUTB") if (k, net) not in ((0, "OUTA"), (3, "OUTA"))]:
            if position % 2:
                top.add(gdstk.Reference(cell, (x + STAGE_WIDTH, 0), rotation=3.141592653589793, x_reflection=True))
            else:
                top.add(gdstk.Reference(cell, (x, 0)))
        if position % 2:
            pin_x[k] = {name: x + STAGE_WIDTH - px for name, px in pins.items()}
        else:
            pin_x[k] = {name: x + px for name, px in pins.items()}

    # phase nets: stage k drives PHk on OUTA and PH(k+6) on OUTB
    phases = {}
    for k in range(6):
        after = (k + 1) % 6
        a_in, b_in = ("INA", "INB") if after == 0 else ("INB", "INA")
        phases[k] = ((k, "OUTA"), (after, a_in))
        phases[k + 6] = ((k, "OUTB"), (after, b_in))

    # hops on fourth metal over the row, from the output riser to the input pad
    for number, ((k, out), (after, into)) in phases.items():
        y = ROWS["hops"][HOP_LEVEL[number]]
        riser(top, pin_x[k][out], pin_y[out], ROWS["riser"] - 0.3, y)
        riser(top, pin_x[after][into], pin_y[into], pin_y[into] + 0.6, y)
        x0, x1 = sorted((pin_x[k][out], pin_x[after][into]))
        rect(top, M4, x0 - 0.15, y - 0.1, x1 + 0.15, y + 0.1)
        label(top, M4, f"PH{number}", pin_x[after][into], y, size=0.2)

    # ports
    label(top, M1, "VSS", 0.5, sum(VSS_RAIL) / 2)
    label(top, M1, "VDD", 0.5, sum(VDD_RAIL) / 2)
    for net, name in (("EN", "EN"), ("EN_B", "EN_B"), ("RING_RST", "RING_RST"), ("VBP", "VBP"), ("VBN", "IRING")):
        label(top, M3, name, BIAS_WIDTH + 0.3, tracks[net], size=0.2)
    return top


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gro.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    lib.add(draw_gro())
    lib.write_gds(output)
