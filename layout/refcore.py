#!/usr/bin/env python3
"""Draw the reference core refcore from the kit's PCells."""
import os
import sys
from pathlib import Path

KLAYOUT_TECH = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.append(KLAYOUT_TECH + "/python")
sys.path.append(KLAYOUT_TECH + "/python/pycell4klayout-api/source/python")
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/refcore.gds"
FIGURE = ROOT / "doc/figures/refcore_layout.png"

# npn array
ARRAY = 24
Q1_STEP = 3
NPN_PITCH_X, NPN_PITCH_Y = 5.8, 6.21

# bandgap resistors, equal series units of rppd
RESISTOR_WIDTH = 0.5
# Each resistor's units are its length over its count, to 10 nm, so the drawn ratios of R1, R2 and
# R3, which set vref, are the schematic's. A common unit of 128.83 um drew R3 0.4 % long and R2 0.2 % short,
# which raises vref and the thresholds by about 0.5 %. The units differ by under 0.7 % in length.
RESISTOR_UNITS = {"r1": 16, "r2a": 163, "r2b": 163, "r3": 93}
RESISTOR_LENGTHS = {"r1": 1546, "r2a": 15754, "r2b": 15754, "r3": 8981}
RESISTOR_UNIT = {name: 96.61 for name in RESISTOR_UNITS}
RESISTOR_PITCH = 0.7
RESISTOR_ENDS = {"r1": ("vb", "q2"), "r2a": ("va", "vss"), "r2b": ("vb", "vss"), "r3": ("vref", "vss")}

# nulling resistor
RZ_WIDTH = 1.0
RZ_LENGTH = 7446
RZ_UNITS = 170
RZ_UNIT = 43.8
RZ_PITCH = 1.3

# capacitors: side, top plate, bottom plate
CAPACITORS = {
    "miller": (40.8, "compensation", "ampout"),
    "boost_kick": (17.3, "vdd", "boost_gate"),
    "filter": (11.5, "vref", "vss"),
    "kick": (10.0, "vdd", "kick"),
}

# nmos on nbias from the bottom up, sources on vss: name, width, length, drain
NBIAS_STACK = [("boost_bleed", 0.78, 200, "boost_gate"), ("tail_copy", 0.63, 200, "tail_bias"),
               ("sink_plus", 2.65, 400, "fold_plus"), ("sink_minus", 2.65, 400, "fold_minus"),
               ("sink_minus", 2.65, 400, "fold_minus"), ("sink_plus", 2.65, 400, "fold_plus"),
               ("start_sink", 0.78, 400, "start"), ("sink_diode", 1.44, 200, "nbias"),
               ("sink_out", 6.1, 200, "ampout")]
NBIAS_GATE_X = 202

# pmos from the bottom up, sources on vdd: name, width, length, gate, drain, x of the gate contact;
# None is a band of well ties
PMOS_STACK = [("bias", 2, 80, "ib", "ib", 44), ("feed_sink", 1.26, 80, "ib", "nbias", 44),
              ("feed_cascode", 0.42, 80, "ib", "ncascode", 44),
              ("start_diode", 0.5, 100, "start", "start", 54), ("start_inject", 0.5, 100, "start", "va", 54),
              ("start_sense", 0.4, 100, "pgate", "start", 137),
              ("load_mirror", 1.25, 100, "mirror", "mirror", 52), ("load_stage1", 1.25, 100, "mirror", "stage1", 52),
              ("load_stage1", 1.25, 100, "mirror", "stage1", 52), ("load_mirror", 1.25, 100, "mirror", "mirror", 52),
              None,
              ("ma", 1.5, 112.5, "pgate", "va", 137), ("mb", 1.5, 112.5, "pgate", "vb", 137),
              ("mc", 1.5, 112.5, "pgate", "vref", 137), ("miref", 0.5, 270, "pgate", "iref", 137),
              ("mirdy", 0.5, 270, "pgate", "irdy", 137), ("mc", 1.5, 112.5, "pgate", "vref", 137),
              ("mb", 1.5, 112.5, "pgate", "vb", 137), ("ma", 1.5, 112.5, "pgate", "va", 137)]

# Drain buses of the pmos stack from the left. The amplifier's inputs va and vb lie side by side
# between quiet nets, since a difference in what couples into them is amplified by the loop.
PMOS_DRAINS = ["ib", "start", "mirror", "stage1", "nbias", "ncascode", "irdy", "iref", "va", "vb", "vref"]

# short pmos on vdd: name, width, length, gate, drain, x of the gate contact, x of the channel's centre
SMALL_PMOS = [("second", 15, 2, "stage1", "ampout", 2.3, 2.3), ("tail", 2.5, 10, "tail_bias", "tail", 4, 6.3),
              ("tail_diode", 0.5, 10, "tail_bias", "tail_bias", 4, 6.3)]

# short nmos: name, width, length, source, gate, drain, x of the gate contact
SMALL_NMOS = [("msense", 2, 1, "vss", "vref", "kick", 1.84), ("boost", 1, 1, "nbias", "boost_gate", "vdd", 3.5),
              ("boost_replica", 1, 1, "boost_level", "boost_gate", "boost_gate", 3.5),
              ("cascode_diode", 2, 4, "foot", "ncascode", "ncascode", 6),
              ("cascode_plus", 2, 4, "fold_plus", "ncascode", "stage1", 6),
              ("cascode_minus", 2, 4, "fold_minus", "ncascode", "mirror", 6),
              ("foot", 1, 10, "vss", "foot", "foot", 9), ("minj", 0.5, 20, "va", "kick", "vdd", 14),
              ("boost_level", 0.78, 40, "vss", "boost_level", "boost_level", 24)]

# input pair: eight units of 10 x 20 um a device, in four columns with a band of well ties across
INPUT_UNIT = (10, 20)
INPUT_COLUMNS = ("abba", "baab", "baab", "abba")
INPUT_DEVICES = {"a": ("vb", "fold_plus", 9), "b": ("va", "fold_minus", 15)}

NETS = ["vss", "vdd", "ib", "ampout", "pgate", "vref", "iref", "irdy", "nbias", "va", "vb", "q2", "kick", "start",
        "ncascode", "foot", "tail_bias", "tail", "boost_gate", "boost_level", "fold_plus", "fold_minus", "stage1",
        "mirror", "compensation"]
PORTS = ["vdd", "vss", "ib", "ampout", "pgate", "vref", "iref", "irdy"]

STRIP_GAP = 1.3
TAP_CLEARANCE = 1.7
BUS_PITCH = 0.8

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        self.variants = {}
        self.metal4 = []

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(box)
        return box

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.add_pcell_variant(
                self.library, self.library.layout().pcell_id(name), params)
        self.top.insert(db.DCellInstArray(self.variants[key], db.DTrans(x, y)))

    def label(self, net, metal, x, y):
        layer = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(layer, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.layout.layer(layer, 25)).insert(db.DText(net, x, y))

    def text(self, net, layer, x, y):
        """Name a net that is no port, so that layout/extracted.py finds it in the extracted netlist."""
        number, purpose = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25 if layer in METALS else purpose)).insert(db.DText(net, x, y))

    def hline(self, metal, x1, x2, y, width):
        return self.rect(metal, x1, y - width / 2, x2, y + width / 2)

    def vline(self, metal, x, y1, y2, width, net=None):
        box = self.rect(metal, x - width / 2, y1, x + width / 2, y2)
        if metal == "Metal4":
            self.metal4.append((box, net))
        return box

    def via(self, x, y, low, high, net=None):
        for level in range(low, high):
            self.rect("Via%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(low, high + 1):
            box = self.rect(METALS[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            if level == 4:
                self.metal4.append((box, net))

    def contacts(self, x1, y1, x2, y2, pitch=0.36):
        columns = max(1, int((x2 - x1 - 0.16) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 0.16) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                cx, cy = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
                self.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    def check_metal4(self):
        # Crossing wires of different nets on Metal4 would only show up as an LVS short.
        shapes = sorted(self.metal4, key=lambda item: item[0].left)
        clashes = []
        for i, (box, net) in enumerate(shapes):
            for other, other_net in shapes[i + 1:]:
                if other.left > box.right + 0.21:
                    break
                if net != other_net and box.enlarged(0.21, 0.21).overlaps(other):
                    clashes.append("Metal4 of %s at %s and %s at %s" % (net, box, other_net, other))
        if clashes:
            raise SystemExit("\n".join(clashes))


class Strip:
    """One transistor with its channel along x, centred on the x of its gate contact."""

    def __init__(self, name, width, length, left, gate, right, gate_x, centre=None):
        self.name, self.width, self.length = name, width, length
        self.left, self.gate, self.right, self.gate_x = left, gate, right, gate_x
        self.centre = gate_x if centre is None else centre


def draw_strip(c, kind, strip, y):
    x = round(strip.centre - 0.34 - strip.length / 2, 3)
    c.pcell("pmosHV" if kind == "p" else "nmosHV", x, y, w="%gu" % strip.width, l="%gu" % strip.length, ng=1)
    w, gate_left, gate_right = strip.width, x + 0.34, x + 0.34 + strip.length
    c.rect("GatPoly", gate_left, y + w, gate_right, y + w + 0.6)
    span = max(0.16, strip.length - 0.4)
    count = max(1, min(int((span - 0.16) / 2.0) + 1, 20))
    pitch = 0 if count == 1 else min(2.0, (span - 0.16) / (count - 1))
    centre = (gate_left + gate_right) / 2
    for i in range(count):
        cx = round(centre + (i - (count - 1) / 2) * pitch, 3)
        c.rect("Cont", cx - 0.08, y + w + 0.22, cx + 0.08, y + w + 0.38)
    half = max(0.2, span / 2)
    c.rect("Metal1", centre - half, y + w + 0.16, centre + half, y + w + 0.44)
    assert centre - half + 0.155 <= strip.gate_x <= centre + half - 0.155, strip.name
    c.via(strip.gate_x, y + w + 0.3, 1, 2)
    return {"left": x + 0.15, "right": x + strip.length + 0.53, "start": x, "end": x + strip.length + 0.68,
            "bottom": y, "top": y + w, "gate_y": y + w + 0.3}


def draw_stack(c, kind, strips, x0, y0, pins_at, body="vdd", right_order=None):
    """Stack strips upwards from y0; every net gets one Metal2 bus ending at the stack's top or bottom."""
    placed, taps, y = [], [y0 + 0.8], y0 + 3.5
    for strip in strips:
        if strip is None:
            tap = y - STRIP_GAP + TAP_CLEARANCE
            taps.append(tap)
            y = round(tap + 2.0 + TAP_CLEARANCE, 3)
            continue
        placed.append((strip, draw_strip(c, kind, strip, y)))
        y = round(y + strip.width + STRIP_GAP, 3)
    top_tap = y - STRIP_GAP + TAP_CLEARANCE
    taps.append(top_tap)
    top = top_tap + 1.8
    start = min(p["start"] for _, p in placed)
    end = max(p["end"] for _, p in placed)
    assert start >= x0 + 0.8, "strips cross the left buses"
    left_nets, right_nets = [body], []
    for s, _ in placed:
        if s.left not in left_nets:
            left_nets.append(s.left)
        if s.right not in right_nets:
            right_nets.append(s.right)
    if right_order:
        right_nets.sort(key=right_order.index)
    left_bus = {net: x0 - i * BUS_PITCH for i, net in enumerate(left_nets)}
    right_bus = {net: end + 0.8 + i * BUS_PITCH for i, net in enumerate(right_nets)}
    points = {}
    # body ties along the bottom, the top and where a None stands in the list
    for tap_y in taps:
        if kind == "n":
            c.pcell("ptap1", start, tap_y + 0.25, w="%gu" % (end - start), l="0.5u")
        else:
            c.pcell("ntap1", start, tap_y, w="%gu" % (end - start), l="1u")
        c.rect("Metal1", left_bus[body] - 0.155, tap_y + 0.37, end - 0.23, tap_y + 0.63)
        points.setdefault((body, left_bus[body], False), []).append(tap_y + 0.5)
    for s, p in placed:
        middle = (p["bottom"] + p["top"]) / 2
        height = min(s.width, 0.6)
        for net, column, bus_x in ((s.left, p["left"], left_bus[s.left]), (s.right, p["right"], right_bus[s.right])):
            c.rect("Metal1", min(bus_x, column) - 0.155, middle - height / 2, max(bus_x, column) + 0.155,
                   middle + height / 2)
            points.setdefault((net, bus_x, False), []).append(middle)
        points.setdefault((s.gate, s.gate_x, True), []).append(p["gate_y"])
    pins = []
    pin_y = y0 if pins_at == "bottom" else top
    for (net, x, is_gate), ys in points.items():
        if not is_gate:
            for yy in ys:
                c.via(x, yy, 1, 2)
        c.vline("Metal2", x, min(ys + [pin_y]), max(ys + [pin_y]), 0.3)
        pins.append((net, x, pin_y, 2))
    box = (x0 - (len(left_nets) - 1) * BUS_PITCH - 1.0, y0, end + 0.8 + len(right_nets) * BUS_PITCH + 0.2, top)
    c.rect("ThickGateOx", *box)
    if kind == "p":
        c.rect("NWell", *box)
    return {"box": box, "pins": pins}


def npn_pattern():
    pattern = [["dummy"] * (ARRAY + 2) for _ in range(ARRAY + 2)]
    for row in range(ARRAY):
        for column in range(ARRAY):
            q1 = row % Q1_STEP == Q1_STEP // 2 and column % Q1_STEP == Q1_STEP // 2
            pattern[row + 1][column + 1] = "q1" if q1 else "q2"
    return pattern


def draw_npn(c, x0, y0, nets):
    """Diode-connected units on a shared substrate ring; (x0, y0) is the lower left corner."""
    pattern = npn_pattern()
    rows, columns = len(pattern), len(pattern[0])
    cx0, cy0 = x0 + 3.15 + 1.2, y0 + 3.13
    left, right = cx0 - 3.15, cx0 + (columns - 1) * NPN_PITCH_X + 3.15
    bottom, top = cy0 - 3.13, cy0 + (rows - 1) * NPN_PITCH_Y + 3.58
    tracks = {"q1": [], "q2": []}
    for r in range(rows):
        cy = cy0 + r * NPN_PITCH_Y
        for k in range(columns):
            cx = cx0 + k * NPN_PITCH_X
            c.pcell("npn13G2", cx, cy, Nx=1)
            # collector to base
            c.rect("Metal1", cx + 0.625, cy - 1.26, cx + 0.925, cy + 1.25)
            kind = pattern[r][k]
            if kind == "dummy":
                c.rect("Metal1", cx + 0.625, cy - 0.2, cx + 2.9, cy + 0.2)
                continue
            c.rect("Metal1", cx + 0.625, cy - 0.2, cx + 1.75, cy + 0.2)
            c.via(cx + 1.4, cy, 1, 2)
            c.rect("Metal2", cx + 1.2, cy - 1.75, cx + 1.6, cy + 1.75)
            c.via(cx + 1.4, cy + (1.5 if kind == "q1" else -1.5), 2, 3)
        for kind, dy in (("q1", 1.5), ("q2", -1.5)):
            if kind in pattern[r]:
                tracks[kind].append(cy + dy)
    # substrate ring on Metal1
    for r in range(rows + 1):
        y = cy0 + r * NPN_PITCH_Y - 2.88
        c.rect("Metal1", left, y - 0.25, right, y + 0.25)
        c.contacts(left + 0.1, y - 0.25, right - 0.1, y + 0.25)
    for k in range(columns + 1):
        x = cx0 + k * NPN_PITCH_X - 2.9
        c.rect("Metal1", x - 0.25, bottom, x + 0.25, top)
        for r in range(rows):
            y = cy0 + r * NPN_PITCH_Y
            c.contacts(x - 0.25, y - 2.63 + 0.1, x + 0.25, y + 3.08 - 0.1)
    # emitters on Metal2, tied to the ring at every crossing
    for k in range(columns):
        x = cx0 + k * NPN_PITCH_X
        c.rect("Metal2", x - 0.925, bottom, x + 0.925, top)
        for r in range(rows + 1):
            c.via(x, cy0 + r * NPN_PITCH_Y - 2.88, 1, 2)
    pins = []
    for kind, x in (("q1", left - 0.8), ("q2", right + 0.8)):
        net = nets[kind]
        for y in tracks[kind]:
            c.hline("Metal3", min(x, left + 1), max(x, right - 1), y, 0.3)
            c.via(x, y, 3, 4, net)
        c.vline("Metal4", x, min(tracks[kind]), top, 0.3, net)
        pins.append((net, x, top, 4))
    for k in (1, columns - 2):
        pins.append((nets["vss"], cx0 + k * NPN_PITCH_X, top - 0.3, 2))
    return {"box": (left - 1.2, bottom, right + 1.2, top), "pins": pins}


def resistor_order():
    """Interleave the units over half the row by their running share, and mirror the half."""
    half = {name: count // 2 for name, count in RESISTOR_UNITS.items()}
    total = sum(half.values())
    placed = {name: 0 for name in half}
    order = []
    for t in range(total):
        name = max(half, key=lambda n: ((t + 0.5) * half[n] / total - placed[n], -list(half).index(n)))
        placed[name] += 1
        order.append(name)
    centre = [name for name, count in RESISTOR_UNITS.items() if count % 2]
    return order + centre + order[::-1]


def draw_resistors(c, x0, y0):
    """Bandgap resistors in one row of units; both ends of each resistor come out at the top."""
    order = resistor_order()
    unit = RESISTOR_UNIT
    names = list(RESISTOR_UNITS)
    for name in names:
        assert order.count(name) == RESISTOR_UNITS[name]
        assert abs(RESISTOR_UNITS[name] * unit[name] / RESISTOR_LENGTHS[name] - 1) < 5e-4, name
    base = y0 + 0.43 + 0.5 + 4 * 0.7
    track = {("bottom", n): base - 0.43 - 0.5 - i * 0.7 for i, n in enumerate(names)}
    ytop = base + max(unit.values())
    track.update({("top", n): ytop + 0.43 + 0.5 + i * 0.7 for i, n in enumerate(names)})
    pin_y = ytop + 0.43 + 0.5 + 4 * 0.7 + 0.3
    x_of = [x0 + i * RESISTOR_PITCH for i in range(len(order))]
    for x, name in zip(x_of, order):
        c.pcell("rppd", x, base, w="%gu" % RESISTOR_WIDTH, l="%gu" % unit[name], b=0, ps="0.18u")
    pins = []
    for name in names:
        positions = [i for i, n in enumerate(order) if n == name]
        for k in range(len(positions) - 1):
            end = "bottom" if k % 2 == 0 else "top"
            y = track[(end, name)]
            head = base - 0.28 if end == "bottom" else base + unit[name] + 0.28
            xa, xb = x_of[positions[k]] + 0.25, x_of[positions[k + 1]] + 0.25
            for x in (xa, xb):
                c.rect("Metal1", x - 0.15, min(head, y), x + 0.15, max(head, y))
                c.via(x, y, 1, 2)
            c.hline("Metal2", xa - 0.155, xb + 0.155, y, 0.3)
            c.text("%s_node_%03d" % (name, k + 1), "Metal2", xa, y)
        for k, index in enumerate(positions):
            c.text("%s_body_%03d" % (name, k + 1), "PolyRes", x_of[index] + 0.25, base + unit[name] / 2)
        for index, net in zip((positions[0], positions[-1]), RESISTOR_ENDS[name]):
            x = x_of[index] + 0.25
            if index == positions[-1] and len(positions) % 2:
                # An odd count leaves the last unit's free head at the bottom, so its end drops below the tracks.
                c.rect("Metal1", x - 0.15, y0 - 0.3, x + 0.15, base - 0.28)
                pins.append((net, x, y0 - 0.3, 1))
                continue
            c.rect("Metal1", x - 0.15, base + unit[name] + 0.28, x + 0.15, pin_y)
            pins.append((net, x, pin_y, 1))
    box = (x0 - 0.5, y0, x_of[-1] + 1.2, pin_y + 0.4)
    return {"box": box, "pins": pins}


def rz_drops(x0, nets):
    """The nets and x of the nulling resistor's drops, as draw_rz places them."""
    first, last = x0 + 1.5, x0 + 1.5 + (RZ_UNITS - 1) * RZ_PITCH
    return [(nets[0], first + 0.5), (nets[1], last + 0.5), ("vdd", last + 1.65)]


def draw_rz(c, x0, y0, nets):
    """The nulling resistor as a serpentine of adjacent units over an n-well tied to vdd, led out at the bottom."""
    unit = RZ_UNIT
    assert abs(RZ_UNITS * unit / RZ_LENGTH - 1) < 0.01
    pin_y = y0
    base = y0 + 2.0
    xs = [x0 + 1.5 + i * RZ_PITCH for i in range(RZ_UNITS)]
    for x in xs:
        c.pcell("rppd", x, base, w="%gu" % RZ_WIDTH, l="%gu" % unit, b=0, ps="0.18u")
    for k in range(RZ_UNITS - 1):
        y = base + unit + 0.13 if k % 2 == 0 else base - 0.43
        c.rect("Metal1", xs[k] + 0.02, y, xs[k + 1] + 0.98, y + 0.3)
        c.text("rz_node_%03d" % (k + 1), "Metal1", xs[k] + 0.5, y + 0.15)
    for k, x in enumerate(xs):
        c.text("rz_body_%03d" % (k + 1), "PolyRes", x + RZ_WIDTH / 2, base + unit / 2)
    pins = []
    for x, net in ((xs[0], nets[0]), (xs[-1], nets[1])):
        c.rect("Metal1", x + 0.35, pin_y, x + 0.65, base - 0.13)
        pins.append((net, x + 0.5, pin_y, 1))
    tap_y = base + unit + 2.5
    end = xs[-1] + 1.0
    c.pcell("ntap1", xs[0], tap_y, w="%gu" % round(end - xs[0], 3), l="1u")
    c.rect("Metal1", xs[0] + 0.23, tap_y + 0.25, end + 0.8, tap_y + 0.75)
    c.rect("Metal1", end + 0.5, pin_y, end + 0.8, tap_y + 0.75)
    pins.append(("vdd", end + 0.65, pin_y, 1))
    top = tap_y + 2.5
    c.rect("NWell", x0 - 0.2, y0 + 0.8, end + 1.2, top)
    return {"box": (x0 - 0.2, y0, end + 1.2, top), "pins": pins}


def draw_capacitor(c, x, y, side, top_net, bottom_net):
    """cap_cmim with its top plate on TopMetal1 led out to the right and its bottom plate on Metal5."""
    c.pcell("cmim", x + 1.9, y + 0.6, w="%gu" % side, l="%gu" % side)
    x1 = x + 1.9
    middle = y + 0.6 + side / 2
    c.rect("TopMetal1", x1 + side - 1.0, middle - 0.82, x1 + side + 3.2, middle + 0.82)
    pad = x1 + side + 2.5
    c.rect("TopVia1", pad - 0.21, middle - 0.21, pad + 0.21, middle + 0.21)
    c.rect("Metal5", pad - 0.31, middle - 0.31, pad + 0.31, middle + 0.31)
    c.via(pad, middle, 4, 5, top_net)
    c.rect("Metal5", x + 0.6, middle - 0.5, x1, middle + 0.5)
    c.via(x + 0.9, middle, 4, 5, bottom_net)
    pins = [(top_net, pad, middle, 4), (bottom_net, x + 0.9, middle, 4)]
    return {"box": (x, y, x1 + side + 3.2, y + side + 1.2), "pins": pins}


def route(c, pins, channel_y, order):
    """One Metal3 trunk a net in the channel above channel_y, and a Metal4 drop from every pin to it."""
    trunks = {}
    for i, net in enumerate(order):
        trunks[net] = channel_y + 0.8 + i * BUS_PITCH
    for net in {p[0] for p in pins}:
        assert net in trunks, net
        xs = [p[1] for p in pins if p[0] == net]
        y = trunks[net]
        c.hline("Metal3", min(xs) - 0.155, max(xs) + 0.155, y, 0.3)
    for net, x, y, layer in pins:
        if layer < 4:
            c.via(x, y, layer, 4, net)
        c.vline("Metal4", x, min(y, trunks[net]), max(y, trunks[net]), 0.3, net)
        c.via(x, trunks[net], 3, 4, net)
    c.check_metal4()
    return trunks


def nbias_strips(x):
    return [Strip(name, w, l, "vss", "nbias", drain, x + NBIAS_GATE_X) for name, w, l, drain in NBIAS_STACK]


def pmos_strips(x):
    return [row and Strip(row[0], row[1], row[2], "vdd", row[3], row[4], x + row[5]) for row in PMOS_STACK]


def small_pmos_strips(x):
    return [Strip(n, w, l, "vdd", g, d, x + gx, x + cx) for n, w, l, g, d, gx, cx in SMALL_PMOS]


def small_nmos_strips(x):
    return [Strip(n, w, l, s, g, d, x + gx) for n, w, l, s, g, d, gx in SMALL_NMOS]


def input_strips(x, pattern):
    width, length = INPUT_UNIT
    strips = [Strip("input_" + k, width, length, "tail", INPUT_DEVICES[k][0], INPUT_DEVICES[k][1],
                    x + INPUT_DEVICES[k][2], x + 12) for k in pattern]
    return strips[:2] + [None] + strips[2:]


def build():
    c = Canvas("refcore")
    blocks = {}
    blocks["nbias"] = draw_stack(c, "n", nbias_strips(1.0), 1.0, 0, "top", body="vss")
    row2 = round(blocks["nbias"]["box"][3] + 2, 2)
    blocks["resistors"] = draw_resistors(c, 3, row2)
    blocks["npn"] = draw_npn(c, blocks["resistors"]["box"][2] + 4, row2, {"q1": "va", "q2": "q2", "vss": "vss"})
    # small capacitors above the resistors
    x, y = 6, blocks["resistors"]["box"][3] + 1
    taken = [(p[0], p[1]) for b in blocks.values() for p in b["pins"]]
    for name in ("boost_kick", "filter", "kick"):
        side, top_net, bottom_net = CAPACITORS[name]
        # Slide the capacitor until its drops clear the resistor ends below it.
        while any(abs(px - pin_x) < 0.6 and net != pin_net for net, px in taken
                  for pin_net, pin_x in ((bottom_net, x + 0.9), (top_net, x + 1.9 + side + 2.5))):
            x = round(x + 0.1, 3)
        blocks[name] = draw_capacitor(c, x, y, side, top_net, bottom_net)
        x = blocks[name]["box"][2] + 2
    channel = round(max(b["box"][3] for b in blocks.values()) + 1, 2)
    # pmos and the input pair above the channel
    row3 = channel + 1.6 + len(NETS) * BUS_PITCH
    blocks["pmos"] = draw_stack(c, "p", pmos_strips(1.0), 1.0, row3, "bottom", right_order=PMOS_DRAINS)
    x = blocks["pmos"]["box"][2] + 2.5
    for k, pattern in enumerate(INPUT_COLUMNS):
        blocks["input_%d" % k] = draw_stack(c, "p", input_strips(x + 1, pattern), x + 1, row3, "bottom", body="tail")
        x = blocks["input_%d" % k]["box"][2]
    # top row, whose drops pass the pmos stack where it has no buses
    row4 = round(max(b["box"][3] for b in blocks.values()) + 2, 2)
    side, top_net, bottom_net = CAPACITORS["miller"]
    blocks["miller"] = draw_capacitor(c, 57, row4, side, top_net, bottom_net)
    x = blocks["miller"]["box"][2] + 2
    blocks["small_nmos"] = draw_stack(c, "n", small_nmos_strips(x + 6), x + 6, row4, "bottom", body="vss")
    x = blocks["small_nmos"]["box"][2] + 2
    blocks["small_pmos"] = draw_stack(c, "p", small_pmos_strips(x + 1), x + 1, row4, "bottom")
    x = blocks["small_pmos"]["box"][2] + 2
    # Slide the nulling resistor until its drops clear those of the blocks below it.
    taken = [(p[0], p[1]) for b in blocks.values() for p in b["pins"]]
    while any(abs(px - pin_x) < 0.6 and net != pin_net for net, px in taken
              for pin_net, pin_x in rz_drops(x, ("stage1", "compensation"))):
        x = round(x + 0.1, 3)
    blocks["rz"] = draw_rz(c, x, row4, ("stage1", "compensation"))
    pins = [pin for block in blocks.values() for pin in block["pins"]]
    trunks = route(c, pins, channel, NETS)
    for net in PORTS:
        xs = [p[1] for p in pins if p[0] == net]
        c.label(net, "Metal3", min(xs), trunks[net])
    return c, blocks


def draw_figure():
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(GDS))
    view.load_layer_props(KLAYOUT_TECH + "/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(FIGURE), 900, 720)


def main():
    c, blocks = build()
    box = c.top.dbbox()
    print("refcore %.1f x %.1f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
    GDS.parent.mkdir(parents=True, exist_ok=True)
    c.layout.write(str(GDS))
    draw_figure()


if __name__ == "__main__":
    main()
