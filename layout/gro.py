import os
import sys

import gdstk

pdk_python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [pdk_python, os.path.join(pdk_python, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes, as in cells/gro.spice: (w, l, ng)
# the rows of the stage are placed for these finger widths, so a wider finger needs its row moved
HEAD = (27, 0.3, 9)
PEN = (8, 0.13, 4)
NEN = (3, 0.13, 2)
FOOT = (6.75, 0.3, 9)
PIN = (2, 0.13, 2)
NIN = (1, 0.13, 1)
PTAIL = (1.5, 0.3, 1)
NTAIL = (0.375, 0.3, 1)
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


def pad(cell, x, y):
    rect(cell, M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# stage cell
STAGE_WIDTH = 13.2
LEFT = 1.3
RIGHT = 8.6
CROSS_A = 9.0
CROSS_B = 10.6
HOLD_X = 10.8
VSS_RAIL = (0.0, 0.6)
VDD_RAIL = (16.6, 17.2)
WELL_BOTTOM = 9.71
LANE_EN_B = 12.57


def draw_stage():
    cell = gdstk.Cell("gro_stage")
    tracks = {}
    full = (0, STAGE_WIDTH)

    # rails and taps
    rect(cell, M1, 0, VSS_RAIL[0], STAGE_WIDTH, VSS_RAIL[1])
    rect(cell, M1, 0, VDD_RAIL[0], STAGE_WIDTH, VDD_RAIL[1])
    tap(cell, 0.3, 0.12, STAGE_WIDTH - 0.3, 0.48, False)
    rect(cell, PSD, 0, -0.06, STAGE_WIDTH, 0.66)
    tap(cell, 0.3, 16.72, STAGE_WIDTH - 0.3, 17.08, False)
    rect(cell, NWELL, 0, WELL_BOTTOM, STAGE_WIDTH, 17.4)
    rect(cell, PSD, 0.3, 9.75, STAGE_WIDTH - 0.3, 16.45)

    # footer and enable nmos
    foot = Mos(cell, "nmos", FOOT, LEFT, 1.0, "top", LEFT - 0.36)
    foot.terminal(0, *VSS_RAIL)
    foot.terminal(1, 1.95, 2.27)
    tracks["VBN"] = foot.gate_y
    nen = Mos(cell, "nmos", NEN, LEFT, 2.55, "top", LEFT - 0.36)
    nen.terminal(0, 1.95, 2.27)
    nen.terminal(1, 4.25, 4.57)
    tracks["EN"] = nen.gate_y

    # input inverters, the pmos in their own well on ptop
    nia = Mos(cell, "nmos", NIN, LEFT, 4.95, "top", 0.4)
    nib = Mos(cell, "nmos", NIN, 3.0, 4.95, "top", 4.68)
    pia = Mos(cell, "pmos", PIN, LEFT, 6.6, "bottom", 0.4, contact=False)
    pib = Mos(cell, "pmos", PIN, 3.0, 6.6, "bottom", 4.68, contact=False)
    rect(cell, PSD, LEFT - 0.18, 6.3, pib.right + 0.18, 7.9)
    nia.terminal(0, 4.25, 4.57)
    nib.terminal(0, 4.25, 4.57)
    rect(cell, M1, nia.strips[0][0], 4.25, nib.strips[0][1], 4.57)
    out_a = nia.terminal(1, 5.9, 6.65)
    pia.terminal(1, 5.9, 6.65)
    out_b = nib.terminal(1, 5.9, 6.65)
    pib.terminal(1, 5.9, 6.65)
    pia.terminal(0, 7.8, 8.12)
    pib.terminal(0, 7.8, 8.12)
    rect(cell, M1, pia.strips[0][0], 7.8, 5.6, 8.12)
    tap(cell, 5.0, 6.6, 5.6, 7.6, False)
    rect(cell, M1, 5.0, 6.6, 5.6, 8.12)
    rect(cell, NWELL, 0.99, 6.29, 5.84, 7.91)
    via_y = 6.27
    tracks["OUTA"] = via_y
    tracks["OUTB"] = 5.3
    ends = {"OUTA": [out_a], "OUTB": [out_b]}
    stub(cell, out_a, via_y, tracks["OUTA"])
    stub(cell, out_b, via_y, tracks["OUTB"])

    # enable and header pmos
    pen = Mos(cell, "pmos", PEN, LEFT, 10.1, "top", LEFT - 0.36)
    pen.terminal(1, 7.8, 8.12)
    pen.terminal(0, 12.3, 12.62)
    tracks["EN_B"] = pen.gate_y
    head = Mos(cell, "pmos", HEAD, LEFT, 12.9, "top", LEFT - 0.36)
    head.terminal(1, 12.3, 12.62)
    head.terminal(0, *VDD_RAIL)
    tracks["VBP"] = head.gate_y

    # reset pulls, the one on OUTB held off
    nra = Mos(cell, "nmos", NRESET, 5.2, 2.6, "top")
    nrb = Mos(cell, "nmos", NRESET, 6.9, 2.6, "top")
    tracks["RING_RST"] = nra.gate_y
    for device in (nra, nrb):
        source = sum(device.strips[0]) / 2
        drain = sum(device.strips[1]) / 2
        middle = (device.bottom + device.top) / 2
        drop(cell, source, middle, 0.3)
        net = "OUTA" if device is nra else "OUTB"
        stub(cell, drain, middle, tracks[net])
        ends[net].append(drain)
    drop(cell, nrb.gate_x, nrb.gate_y, 0.3)

    # hold pair: tails, then each cross device stacked like an inverter, n under p, so that
    # its drain and gate reach the OUTA and OUTB tracks without long parallel stubs
    nt = Mos(cell, "nmos", NTAIL, RIGHT, 1.375, "top")
    nh = Mos(cell, "nmos", NHOLD, LANE_EN_B - 0.36 - 0.81, 1.375, "bottom", LANE_EN_B)
    nt.terminal(0, *VSS_RAIL)
    nh.terminal(0, *VSS_RAIL)
    nt.terminal(1, 2.4, 2.72)
    nh.terminal(1, 2.4, 2.72)
    rect(cell, M1, min(nt.strips[1][0], CROSS_A + 0.07), 2.4, nh.strips[1][1], 2.72)

    hold = {}
    for side, x, drain_net, gate_net in (("a", CROSS_A, "OUTA", "OUTB"), ("b", CROSS_B, "OUTB", "OUTA")):
        n = Mos(cell, "nmos", NCROSS, x, 3.1, "top", x - 0.36)
        p = Mos(cell, "pmos", PCROSS, x, 4.6, "bottom", x - 0.36)
        n.terminal(0, 2.4, 2.72)
        p.terminal(0, 5.1, 5.42)
        left = min(n.strips[1][0], p.strips[1][0])
        right = max(n.strips[1][1], p.strips[1][1], left + 0.22)
        rect(cell, M1, left, 3.25, right, 4.75)
        rect(cell, M1, x - 0.51, n.gate_y, x - 0.21, p.gate_y)
        drain = (left + right) / 2
        stub(cell, drain, 4.75, tracks[drain_net])
        stub(cell, x - 0.36, p.gate_y, tracks[gate_net])
        ends[drain_net].append(drain)
        ends[gate_net].append(x - 0.36)
        hold[side] = (n, p)
    rect(cell, PSD, CROSS_A - 0.18, 4.3, CROSS_B + 1.0, 5.2)

    pt = Mos(cell, "pmos", PTAIL, RIGHT, 6.1, "bottom", RIGHT - 0.36)
    ph = Mos(cell, "pmos", PHOLD, HOLD_X, 6.1, "bottom")
    pt.terminal(1, 5.1, 5.42)
    ph.terminal(1, 5.1, 5.42)
    rect(cell, M1, hold["a"][1].strips[0][0], 5.1, ph.strips[1][1], 5.42)
    pt.terminal(0, 7.8, 8.12)
    ph.terminal(0, 7.8, 8.12)
    rect(cell, M1, RIGHT - 0.3, 7.8, ph.strips[0][1], 8.12)
    strap = max(RIGHT, head.right + 0.5)
    rect(cell, M1, strap - 0.2, 7.8, strap + 0.2, VDD_RAIL[0])
    rect(cell, PSD, RIGHT - 0.18, 5.8, ph.right + 0.18, 7.9)
    rect(cell, NWELL, RIGHT - 0.6, 3.8, STAGE_WIDTH, WELL_BOTTOM + 0.1)

    # gates onto their tracks
    for device, net in ((foot, "VBN"), (nen, "EN"), (pen, "EN_B"), (head, "VBP"),
                        (nt, "VBN"), (pt, "VBP"), (nra, "RING_RST")):
        stub(cell, device.gate_x, device.gate_y, tracks[net])
    stub(cell, nh.gate_x, nh.gate_y, tracks["EN_B"])
    stub(cell, ph.gate_x, ph.gate_y, tracks["EN"])

    for net in ("VBN", "EN", "EN_B", "VBP", "RING_RST"):
        track(cell, tracks[net], *full)
    # the OUTB track runs on past the end of OUTA, so both outputs rise to the hops at the far end
    tap_a = max(ends["OUTA"])
    tap_b = tap_a + 0.76
    ends["OUTB"].append(tap_b)
    for net in ("OUTA", "OUTB"):
        track(cell, tracks[net], min(ends[net]) - 0.15, max(ends[net]) + 0.15)

    # phase pins: inputs on first metal, outputs at the ends of their tracks
    pins = {"INA": 0.4, "INB": 4.68, "OUTA": tap_a, "OUTB": tap_b}
    pin_top = {"INA": nia.gate_y, "INB": nib.gate_y, "OUTA": via_y, "OUTB": tracks["OUTB"]}
    via1(cell, pins["INA"], nia.gate_y)
    via1(cell, pins["INB"], nib.gate_y)
    return cell, pins, pin_top, tracks



# bias cell, left of the row, with the rppd share under it
BIAS_WIDTH = 16.2
ROW_ORDER = (0, 5, 1, 4, 2, 3)
DUMMY_SHIFT = 0.6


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
    rect(top, NWELL, 0, pdiode.bottom - 0.62, BIAS_WIDTH, 17.4)

    # rails, with the share's supply end strapped up to VDD
    rect(top, M1, 0, VSS_RAIL[0], BIAS_WIDTH, VSS_RAIL[1])
    rect(top, M1, 0, VDD_RAIL[0], BIAS_WIDTH, VDD_RAIL[1])
    tap(top, 0.3, 0.12, BIAS_WIDTH - 0.3, 0.48, False)
    rect(top, PSD, 0, -0.06, BIAS_WIDTH, 0.66)
    tap(top, 0.3, 16.72, BIAS_WIDTH - 0.3, 17.08, False)
    drop(top, supply_end[0], supply_end[1], sum(VDD_RAIL) / 2)
    track(top, tracks["VBN"], diode.gate_x - 0.15, BIAS_WIDTH)
    track(top, tracks["VBP"], sum(line.strips[1]) / 2 - 0.15, BIAS_WIDTH)


def dummy(top, x, y_top):
    """A gro_dummy under the VSS rail: its gate at x, its source and drain on the rails."""
    nmos = pcell("nmos", w=f"{NDUMMY[0]}u", l=f"{NDUMMY[1]}u", ng=1)
    pmos = pcell("pmos", w=f"{PDUMMY[0]}u", l=f"{PDUMMY[1]}u", ng=1)
    finger = sum(nmos[2][0]) / 2
    vss = (y_top - 0.6, y_top)
    n_y = vss[0] - 0.45 - nmos[3]
    p_y = n_y - 0.8 - pmos[3]
    vdd = (p_y - 0.45 - 0.6, p_y - 0.45)
    top.add(gdstk.Reference(nmos[0], (x - finger, n_y)))
    top.add(gdstk.Reference(pmos[0], (x - finger, p_y)))
    for a, b in nmos[1]:
        rect(top, M1, x - finger + a, n_y, x - finger + b, vss[1])
    for a, b in pmos[1]:
        rect(top, M1, x - finger + a, vdd[0], x - finger + b, p_y + pmos[3])
    rect(top, POLY, x - 0.065, p_y + pmos[3], x + 0.065, n_y)
    rect(top, POLY, x - 0.15, n_y - 0.55, x + 0.15, n_y - 0.25)
    rect(top, CONT, x - 0.08, n_y - 0.48, x + 0.08, n_y - 0.32)
    rect(top, M1, x - 0.15, n_y - 0.56, x + 0.15, n_y - 0.24)
    return vss, vdd, n_y - 0.4


def draw_gro():
    top = gdstk.Cell("gro")
    stage, pins, pin_top, tracks = draw_stage()
    lib.add(stage)
    draw_bias(top, tracks)
    row_end = BIAS_WIDTH + len(ROW_ORDER) * STAGE_WIDTH

    # the row, every other stage mirrored
    pin_x = {}
    for position, k in enumerate(ROW_ORDER):
        x = BIAS_WIDTH + position * STAGE_WIDTH
        if position % 2:
            top.add(gdstk.Reference(stage, (x + STAGE_WIDTH, 0), rotation=3.141592653589793, x_reflection=True))
            pin_x[k] = {name: x + STAGE_WIDTH - px for name, px in pins.items()}
        else:
            top.add(gdstk.Reference(stage, (x, 0)))
            pin_x[k] = {name: x + px for name, px in pins.items()}

    # phase nets: stage k drives PHk on OUTA and PH(k+6) on OUTB
    phases = {}
    for k in range(6):
        after = (k + 1) % 6
        a_in, b_in = ("INA", "INB") if after == 0 else ("INB", "INA")
        phases[k] = [(k, "OUTA"), (after, a_in)]
        phases[k + 6] = [(k, "OUTB"), (after, b_in)]

    # hops on fourth metal over the row, between the EN and EN_B tracks: the hops out of plain
    # stages never overlap each other, nor do those out of mirrored ones, so four tracks serve,
    # ordered so that a stage's two outputs sit two pitches apart
    hop_y = {(0, "OUTA"): 8.5, (1, "OUTA"): 7.0, (0, "OUTB"): 11.5, (1, "OUTB"): 10.0}
    mirrored = {k: position % 2 for position, k in enumerate(ROW_ORDER)}
    for number, ((k, out), (after, into)) in phases.items():
        y = hop_y[(mirrored[k], out)]
        x_out = pin_x[k][out]
        x_in = pin_x[after][into]
        rect(top, M3, x_out - 0.1, pin_top[out], x_out + 0.1, y)
        via3(top, x_out, y)
        rect(top, M2, x_in - 0.1, pin_top[into], x_in + 0.1, y)
        via2(top, x_in, y)
        via3(top, x_in, y)
        rect(top, M3, x_in - 0.15, y - 0.25, x_in + 0.15, y + 0.25)
        rect(top, M4, min(x_in, x_out) - 0.15, y - 0.1, max(x_in, x_out) + 0.15, y + 0.1)
        label(top, M4, f"PH{number}", x_in, y, size=0.2)

        # dummy load just under the VSS rail, below the input it shares with the next stage
        if number in (0, 3):
            continue
        inward = -1 if mirrored[after] else 1
        x_dummy = x_in + inward * DUMMY_SHIFT
        vss, vdd, gate_y = dummy(top, x_dummy, VSS_RAIL[1])
        rect(top, M2, x_in - 0.1, gate_y, x_in + 0.1, pin_top[into])
        rect(top, M2, min(x_in, x_dummy) - 0.1, gate_y - 0.1, max(x_in, x_dummy) + 0.1, gate_y + 0.1)
        via1(top, x_dummy, gate_y)

    # dummy VDD rail, strapped to the row rail beyond the last stage; the dummies share the row's VSS rail
    rect(top, M1, BIAS_WIDTH, vdd[0], row_end + 1.6, vdd[1])
    tap(top, BIAS_WIDTH + 0.3, vdd[0] + 0.12, row_end + 1.3, vdd[1] - 0.12, False)
    rect(top, NWELL, BIAS_WIDTH, vdd[0] - 0.3, row_end + 1.6, gate_y - 0.09)
    rect(top, M1, row_end, VSS_RAIL[0], row_end + 1.6, VSS_RAIL[1])
    rect(top, M1, row_end, VDD_RAIL[0], row_end + 1.6, VDD_RAIL[1])
    rect(top, NWELL, row_end, WELL_BOTTOM, row_end + 1.6, 17.4)
    tap(top, row_end, 16.72, row_end + 1.3, 17.08, False)
    drop(top, row_end + 1.1, sum(vdd) / 2, sum(VDD_RAIL) / 2)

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
