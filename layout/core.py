import math
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

# DEVICE SIZES
# One entry a schematic device, drawn as `cells` PCells of width w (um) and ng fingers each,
# so w * cells and ng * cells add up to the schematic's instance. Caps are squares of side
# (um) split into `cells` plates, because MIM.g allows at most 5625 um2 of MIM a device.
SIZES = {
    # bias
    "Minvn1": ("nmos", 1, 0.13, 1, 1),
    "Minvp1": ("pmos", 2, 0.13, 1, 1),
    "Minvn2": ("nmos", 2, 0.13, 1, 1),
    "Minvp2": ("pmos", 4, 0.13, 1, 1),
    "Rref": ("rppd", 1, 17, 0, 1),
    "Mrefc": ("nmos", 10, 0.5, 2, 1),
    "Mref": ("nmos", 10, 1, 2, 1),
    "Msinkc": ("nmos", 5, 0.5, 1, 1),
    "Msink": ("nmos", 5, 1, 1, 1),
    "Msteer": ("nmos", 2, 0.13, 1, 1),
    "Mpdiode": ("pmos", 5, 1, 1, 2),
    "Mpoff": ("pmos", 1, 0.13, 1, 1),
    "Mpaux": ("pmos", 5, 1, 1, 6),
    "Mplna": ("pmos", 4.55, 1, 1, 16),
    "Mpcas": ("pmos", 5, 1, 1, 2),
    "Mptail": ("pmos", 5, 1, 1, 2),
    "Mpilo": ("pmos", 5, 1, 1, 4),
    "Mpisw": ("pmos", 5, 1, 1, 4),
    "M1rep": ("nmos", 37.5, 0.13, 5, 1),
    "M2stack": ("nmos", 5, 0.13, 1, 1),
    "M2rep": ("nmos", 5, 0.13, 1, 1),
    "Mina": ("pmos", 20, 0.5, 2, 1),
    "Minb": ("pmos", 20, 0.5, 2, 1),
    "Mla": ("nmos", 2, 1, 1, 1),
    "Mlb": ("nmos", 2, 1, 1, 1),
    "Caux": ("cmim", 60, 60, 0, 1),
    "Raux": ("rppd", 2, 3.85, 0, 1),
    "Mstart": ("nmos", 2, 0.5, 1, 1),
    "M5rep": ("nmos", 5, 0.13, 1, 1),
    "M3rep": ("nmos", 40, 0.13, 8, 1),
    "Clna": ("cmim", 30, 30, 0, 1),
    "M5cas": ("nmos", 5, 0.13, 1, 1),
    "Rcas": ("rppd", 1, 80, 0, 1),
    "Ccas": ("cmim", 30, 30, 0, 1),
    "Moff": ("nmos", 1, 0.13, 1, 1),
    "Mofflna": ("nmos", 2, 0.13, 1, 1),
    "Mholdn": ("nmos", 2, 0.13, 1, 1),
    "Mholdp": ("pmos", 1, 2, 1, 1),
    # aux pair
    "M1": ("nmos", 25, 0.13, 5, 6),
    "Cin1": ("cmim", 68.31, 68.31, 0, 1),
    "Rg": ("rppd", 1, 20, 0, 1),
    "MP": ("pmos", 2, 0.13, 1, 1),
    "MN": ("nmos", 1, 0.13, 1, 1),
    "M2": ("nmos", 5, 0.13, 1, 4),
    "Cin2": ("cmim", 68.31, 68.31, 0, 1),
    "Rb": ("rhigh", 1, 2.2, 0, 1),
    # lna
    "Cc": ("cmim", 109.54, 109.54, 0, 3),
    "Rbias": ("rppd", 1, 5.9, 0, 1),
    "M3": ("nmos", 40, 0.13, 8, 15),
    "Cex": ("cmim", 31.62, 31.62, 0, 1),
    "M5": ("nmos", 60, 0.13, 12, 2),
    "Rdamp": ("rppd", 1, 3.7, 0, 1),
    "Cdamp": ("cmim", 2.55, 2.55, 0, 1),
    # fillers
    "dummy": ("nmos", 10, 0.13, 2, 1),
    "dummyp": ("pmos", 5, 1, 1, 1),
}

# RULES USED BY CONSTRUCTION (um)
GAP = 0.8                # between elements of a band
COMB = {"M5"}            # drains joined on Metal1 above the fingers, with no Metal2 over them
TRACK_SPACE = 0.6        # between channel tracks, above Mn.e
TRACK = 0.4
WIDE_TRACK = 1.0
TRUNK = 1.2
TRUNK_SPACE = 1.0
WIDE_NETS = {"vdd", "gnd"}
TAP_PITCH = 24           # ptap1 or ntap1 at most this far apart along a band, for LU.a and LU.b
CAP_CLEAR = 2.6          # channel top to cap band, so a TopVia1 pad stays clear of the Metal5 plates

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
          "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
LABELS = {"m4": (50, 25), "m5": (67, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
_pcells = {}


def nm(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    return _pcells[key]


def micron(value):
    return f"{value:.4g}u"


def shapes_of(cell, layer):
    """Boxes of one layer in a PCell, in um, without repeats."""
    found = set()
    it = cell.begin_shapes_rec(layout.layer(*layer))
    while not it.at_end():
        box = it.shape().bbox().transformed(it.trans())
        found.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        it.next()
    return sorted(found)


def up_to_m3(x, y, first="m1"):
    """Vias from Metal1 (or Metal2) at one point up to Metal3, with a Metal2 landing tall enough for M2's area rule."""
    if first == "m1":
        square("via1", x, y, 0.19)
    rect("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    square("via2", x, y, 0.19)
    rect("m3", x - 0.13, y - 0.15, x + 0.13, y + 0.15)


# ELEMENTS
# Each element is drawn with its lower left corner at (x, y) and returns its terminals as
# (net, x, y, way): way "up" is a Metal3 landing for a vertical to the channel above, "m5"
# and "tm1" are the two plates of a MIM, led down to the channel below.

class Mos:
    """A MOS PCell with a poly gate bar to a contact at its left, sources joined below on Metal1
    and drains joined above on Metal2 (on Metal1 for the devices in COMB)."""

    def __init__(self, name, nets):
        self.kind, w, l, ng, _ = SIZES[name]
        self.name, self.nets = name, nets
        self.cell = pcell(self.kind, w=micron(w), l=micron(l), ng=ng)
        self.finger = w / ng
        strips = [b for b in shapes_of(self.cell, LAYERS["m1"]) if abs(b[1]) < 1e-6 and abs(b[3] - self.finger) < 1e-6]
        self.strips = sorted({round((b[0] + b[2]) / 2, 3) for b in strips})
        gates = shapes_of(self.cell, LAYERS["poly"])
        self.gate_right = max(b[2] for b in gates)
        box = self.cell.bbox()
        self.left = min(box.left / 1000, -0.85)
        self.right = max(box.right / 1000, self.strips[-1] + 0.3)
        self.bottom = min(box.bottom / 1000, -0.8)
        self.width, self.height = self.right - self.left, self.finger + 1.1 - self.bottom

    def draw(self, x, y):
        ox, oy, wf = x - self.left, y - self.bottom, self.finger
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(nm(ox), nm(oy))))
        drain, gate, source = self.nets

        # gate
        gx, gy = ox - 0.55, oy + wf + 0.35
        rect("poly", gx - 0.15, oy + wf + 0.10, ox + self.gate_right, oy + wf + 0.50)
        square("cont", gx, gy, 0.16)
        square("m1", gx, gy, 0.32)
        up_to_m3(gx, gy)

        # sources
        sources, drains = self.strips[0::2], self.strips[1::2]
        for cx in sources:
            rect("m1", ox + cx - 0.08, oy - 0.62, ox + cx + 0.08, oy + 0.1)
        rect("m1", ox + sources[0] - 0.15, oy - 0.62, ox + sources[-1] + 0.15, oy - 0.30)
        sx, sy = ox + sources[0], oy - 0.46
        up_to_m3(sx, sy)

        # drains: joined on Metal2 above Metal1 strips, or for COMB on Metal1 alone
        if self.name in COMB:
            # Metal2 over the fingers adds to the drain-source coupling that turns the
            # cascode's output negative at high frequency
            bar = "m1"
            for cx in drains:
                rect("m1", ox + cx - 0.08, oy + wf - 0.1, ox + cx + 0.08, oy + wf + 1.02)
        else:
            bar = "m2"
            rows = [wf / 2] if wf < 1.2 else [0.3 + 0.6 * k for k in range(int((wf - 0.6) / 0.6) + 1)]
            for cx in drains:
                rect("m1", ox + cx - 0.13, oy, ox + cx + 0.13, oy + wf)
                for row in rows:
                    square("via1", ox + cx, oy + row, 0.19)
                rect("m2", ox + cx - 0.13, oy + rows[0] - 0.15, ox + cx + 0.13, oy + wf + 1.02)
        rect(bar, ox + drains[0] - 0.13, oy + wf + 0.70, ox + drains[-1] + 0.13, oy + wf + 1.02)
        dx, dy = ox + drains[-1], oy + wf + 0.86
        up_to_m3(dx, dy, first=bar)
        return [(gate, gx, gy, "up"), (source, sx, sy, "up"), (drain, dx, dy, "up")]


class Res:
    """A poly resistor PCell laid on its side, with a via stack on each end."""

    def __init__(self, name, nets):
        kind, w, l, _, _ = SIZES[name]
        self.nets = nets
        self.cell = pcell(kind, w=micron(w), l=micron(l), b=0)
        self.w, self.l = w, l
        self.trans = db.Trans(db.Trans.R90)
        box = self.cell.bbox().transformed(self.trans)
        self.box = box
        self.width, self.height = box.width() / 1000, box.height() / 1000

    def draw(self, x, y):
        shift = db.Trans(nm(x) - self.box.left, nm(y) - self.box.bottom)
        top.insert(db.CellInstArray(self.cell.cell_index(), shift * self.trans))
        ends = []
        for py in (-0.28, self.l + 0.28):
            point = (shift * self.trans) * db.Point(nm(self.w / 2), nm(py))
            ends.append((point.x / 1000, point.y / 1000))
        for (px, py), net in zip(ends, self.nets):
            up_to_m3(px, py)
        return [(net, px, py, "up") for (px, py), net in zip(ends, self.nets)]


class Tap:
    """A ptap1 (substrate) or ntap1 (NWell) tie of 1 um by 1 um."""

    def __init__(self, kind, net):
        self.net = net
        self.cell = pcell(kind, w="1u", l="1u")
        box = self.cell.bbox()
        self.box = box
        self.width, self.height = box.width() / 1000, box.height() / 1000

    def draw(self, x, y):
        ox, oy = x - self.box.left / 1000, y - self.box.bottom / 1000
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(nm(ox), nm(oy))))
        up_to_m3(ox + 0.5, oy + 0.5)
        return [(self.net, ox + 0.5, oy + 0.5, "up")]


class Cap:
    """A MIM PCell. Its Metal5 plate and its TopMetal1 plate (0.51 um inside the MIM) are led down
    to the channel below."""

    def __init__(self, name, nets):
        _, side, _, _, cells = SIZES[name]
        self.nets = nets
        self.side = round(side / math.sqrt(cells), 2)
        self.cell = pcell("cmim", w=micron(self.side), l=micron(self.side))
        self.width = self.height = self.side + 1.2

    def draw(self, x, y):
        ox, oy = x + 0.6, y + 0.6
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(nm(ox), nm(oy))))
        plate, lid = self.nets[1], self.nets[0]
        return [(lid, ox + self.side - 1.6, oy + 1.0, "tm1"), (plate, ox + 0.5, oy - 0.6, "m5")]


# FLOORPLAN
# Bands run from the bottom up. A transistor band leads its terminals up into the channel
# above it; a cap band leads its plates down into the channel below it. Nets met in more
# than one channel get a Metal5 trunk on the left, where the ports are labelled.

PORTS = ["rfin", "s1", "s2", "outp", "outn", "srcp", "srcn", "iref", "pd", "ilo", "isw", "vdd", "gnd"]


def mos_list(*entries):
    """Expand (name, 'd g s') entries to one Mos a cell."""
    found = []
    for name, nets in entries:
        found += [Mos(name, nets.split()) for _ in range(SIZES[name][4])]
    return found


def with_taps(elements, kind):
    """Put a tie at both ends of a band segment and between elements at most TAP_PITCH apart."""
    net = "gnd" if kind == "ptap1" else "vdd"
    placed, run = [Tap(kind, net)], 0.0
    for element in elements:
        if run + element.width > TAP_PITCH - 2:
            placed.append(Tap(kind, net))
            run = 0.0
        placed.append(element)
        run += element.width + GAP
    return placed + [Tap(kind, net)]


def interleaved(a, b, count):
    """M3 and M4 cells in the order A B B A A B B A ..., with a dummy at each end."""
    order = [(a, b, b, a)[k % 4] for k in range(2 * count)]
    cells = [Mos("dummy", ["gnd"] * 3)]
    for name, nets in order:
        cells.append(Mos(name, nets.split()))
    return cells + [Mos("dummy", ["gnd"] * 3)]


def mirror_rows():
    """The PMOS mirror legs, one finger a cell, in two rows about a common centroid: each leg's
    pairs spread evenly along the lower row, and the upper row is the lower one turned about
    the centre."""
    legs = [("Mplna", "vlna pgate vdd"), ("Mpaux", "drep pgate vdd"), ("Mpdiode", "pgate pgate vdd"),
            ("Mpcas", "vcas pgate vdd"), ("Mptail", "tail pgate vdd"), ("Mpilo", "ilo pgate vdd"),
            ("Mpisw", "isw pgate vdd")]
    slots = []
    for name, nets in legs:
        if SIZES[name][4] % 2:
            raise SystemExit(f"{name} needs an even number of cells to share the centroid")
        pairs = SIZES[name][4] // 2
        slots += [((k + 0.5) / pairs, name, nets) for k in range(pairs)]
    order = [(name, nets) for _, name, nets in sorted(slots)]
    rows = []
    for pattern in (order, order[::-1]):
        row = [Mos(name, nets.split()) for name, nets in pattern]
        rows.append([Mos("dummyp", ["vdd"] * 3)] + row + [Mos("dummyp", ["vdd"] * 3)])
    return rows


def floorplan():
    bias_n = mos_list(("Minvn1", "pdb pd gnd"), ("Minvn2", "off pdb gnd"), ("Msteer", "iref off gnd"),
                      ("Mrefc", "bref iref xref"), ("Mref", "xref bref gnd"), ("Msinkc", "pgate iref xsink"),
                      ("Msink", "xsink bref gnd"), ("Moff", "xref off gnd"),
                      ("M1rep", "vdd pdb srep"), ("M2stack", "srep vaux gnd"), ("M2rep", "drep vaux gnd"),
                      ("Moff", "drep off gnd"), ("Mla", "ma ma gnd"), ("Mlb", "vaux ma gnd"),
                      ("Mstart", "vdd drep vaux"), ("Moff", "vaux off gnd"), ("Moff", "tail off gnd"),
                      ("M5rep", "vlna vcas mrep"), ("M3rep", "mrep vlna gnd"), ("Moff", "mrep off gnd"),
                      ("Mofflna", "vlna hold gnd"), ("M5cas", "vcas vcas xcas"), ("Moff", "vcas off gnd"),
                      ("Mholdn", "hold vcas gnd"))
    aux_n = mos_list(("MN", "g1 off gnd"), ("M1", "vdd g1 s1"), ("M2", "s2 g2 gnd"))
    aux_n += [Res("Rg", ["g1", "gt"]), Res("Rb", ["g2", "vaux"])]
    lna_n = interleaved(("M3", "dp gp srcp"), ("M3", "dn gn srcn"), SIZES["M3"][4])
    lna_n += mos_list(("M5", "outp vcas dp"), ("M5", "outn vcas dn"))
    lna_n += [Res("Rbias", ["vlna", "gp"]), Res("Rbias", ["vlna", "gn"])]
    lna_n += [Res("Rdamp", ["outp", "dmp"]), Res("Rdamp", ["outn", "dmn"])]

    bias_caps = [Cap("Caux", ["vaux", "zaux"]), Cap("Clna", ["vlna", "gnd"]), Cap("Ccas", ["vcas", "gnd"])]
    aux_caps = [Cap("Cin1", ["rfin", "g1"]), Cap("Cin2", ["rfin", "g2"])]
    # s2 (M2's drain) is the high-impedance end, so its coupling plates sit next to the aux pair
    lna_caps = [Cap("Cc", ["s2", "gn"]) for _ in range(SIZES["Cc"][4])] + [Cap("Cex", ["gn", "srcn"]), Cap("Cex", ["gp", "srcp"])]
    # each damping cap sits on its own side of its resistor, so that dmp and dmn share no
    # stretch of the channel
    s1_plates = [Cap("Cc", ["s1", "gp"]) for _ in range(SIZES["Cc"][4])]
    lna_caps += s1_plates[:1] + [Cap("Cdamp", ["vdd", "dmp"])] + s1_plates[1:2] + [Cap("Cdamp", ["vdd", "dmn"])] + s1_plates[2:]

    lower, upper = mirror_rows()
    pmos_extra = mos_list(("Mina", "ma drep tail"), ("Minb", "vaux srep tail"), ("Minvp1", "pdb pd vdd"),
                          ("Minvp2", "off pdb vdd"), ("Mpoff", "pgate pdb vdd"), ("MP", "gt off vdd"),
                          ("Mholdp", "hold vcas vdd"))
    resistors = [Res("Rref", ["iref", "bref"]), Res("Raux", ["zaux", "gnd"]), Res("Rcas", ["xcas", "gnd"])]

    return [
        ("row", [with_taps(bias_n, "ptap1"), with_taps(aux_n, "ptap1"), with_taps(lna_n, "ptap1")]),
        ("caps", [bias_caps, aux_caps, lna_caps]),
        ("row", [with_taps(lower, "ntap1")]),
        ("row", [with_taps(upper + pmos_extra, "ntap1")]),
        ("row", [with_taps(resistors, "ptap1")]),
    ]


def nets_of(element):
    return [element.net] if isinstance(element, Tap) else list(element.nets)


def track_width(net):
    return WIDE_TRACK if net in WIDE_NETS else TRACK


# PLACEMENT

def span(segment, gap):
    return sum(e.width for e in segment) + gap * (len(segment) - 1)


def place(bands):
    """Draw every element; give back the terminals of each channel and the pmos band outlines."""
    columns = max(len(segments) for _, segments in bands)
    widths = [0.0] * columns
    for kind, segments in bands:
        gap = 3.0 if kind == "caps" else GAP
        for k, segment in enumerate(segments):
            widths[k] = max(widths[k], span(segment, gap))
    starts = [sum(widths[:k]) + 6.0 * k for k in range(columns)]

    channels, y = [], 0.0
    for index, (kind, segments) in enumerate(bands):
        if kind == "caps":
            continue
        following = bands[index + 1] if index + 1 < len(bands) else None
        caps = following[1] if following and following[0] == "caps" else []
        nets = []
        for element in [e for segment in segments + caps for e in segment]:
            nets += [net for net in nets_of(element) if net not in nets]

        terminals, height = [], max(e.height for segment in segments for e in segment)
        pmos = []
        for k, segment in enumerate(segments):
            x = starts[k] + (widths[k] - span(segment, GAP)) / 2
            for element in segment:
                terminals += element.draw(x, y)
                if isinstance(element, Mos) and element.kind == "pmos" or isinstance(element, Tap) and element.net == "vdd":
                    pmos.append((x, y, x + element.width, y + element.height))
                x += element.width + GAP
        if pmos:
            rect("nwell", min(b[0] for b in pmos) - 0.3, min(b[1] for b in pmos) - 0.3,
                 max(b[2] for b in pmos) + 0.3, max(b[3] for b in pmos) + 0.3)

        base = y + height + 1.5
        tracks, level = {}, base
        for net in nets:
            tracks[net] = level + track_width(net) / 2
            level += track_width(net) + TRACK_SPACE
        y = level + 0.5
        if caps:
            y += CAP_CLEAR
            for k, segment in enumerate(caps):
                x = starts[k] + (widths[k] - span(segment, 3.0)) / 2
                for element in segment:
                    terminals += element.draw(x, y)
                    x += element.width + 3.0
            y += max(e.height for segment in caps for e in segment)
        y += 3.0
        channels.append((tracks, terminals))
    return channels


# ROUTING

def route(channels):
    """Verticals from each terminal to its net's track, tracks across the channel, trunks on the left."""
    seen = {}
    for number, (tracks, _) in enumerate(channels):
        for net in tracks:
            seen.setdefault(net, []).append(number)
    trunked = sorted((net for net, where in seen.items() if len(where) > 1), key=lambda n: (n not in WIDE_NETS, n))
    trunk_x, x = {}, -3.0
    for net in trunked:
        width = TRUNK * (2 if net in WIDE_NETS else 1)
        trunk_x[net] = x - width / 2
        x -= width + TRUNK_SPACE

    spans = {}
    for number, (tracks, terminals) in enumerate(channels):
        ends = {}
        for net, x, y, way in terminals:
            ty = tracks[net]
            if way == "up":
                rect("m3", x - 0.13, y - 0.15, x + 0.13, ty + 0.15)
                square("via3", x, ty, 0.19)
            elif way == "m5":
                rect("m5", x - 0.5, ty - 0.3, x + 0.5, y + 0.3)
                square("via4", x, ty, 0.19)
            else:
                rect("tm1", x - 0.82, ty - 0.82, x + 0.82, y + 0.3)
                square("topvia1", x, ty, 0.42)
                rect("m5", x - 0.82, ty - 0.82, x + 0.82, ty + 0.82)
                square("via4", x, ty, 0.19)
            low, high = ends.get(net, (x, x))
            ends[net] = (min(low, x), max(high, x))
        for net, ty in tracks.items():
            low, high = ends.get(net, (0.0, 0.0))
            if net in trunk_x:
                low = min(low, trunk_x[net])
                square("via4", trunk_x[net], ty, 0.19)
                spans.setdefault(net, []).append(ty)
            half = track_width(net) / 2
            rect("m4", low - 0.5, ty - half, high + 0.5, ty + half)
            if net in PORTS and net not in trunk_x:
                top.shapes(layout.layer(*LABELS["m4"])).insert(db.Text(net, nm(high), nm(ty)))
    for net, levels in spans.items():
        width = TRUNK * (2 if net in WIDE_NETS else 1)
        x = trunk_x[net]
        rect("m5", x - width / 2, min(levels) - 0.6, x + width / 2, max(levels) + 0.6)
        if net in PORTS:
            top.shapes(layout.layer(*LABELS["m5"])).insert(db.Text(net, nm(x), nm(min(levels))))
    missing = [net for net in PORTS if net not in seen]
    if missing:
        raise SystemExit(f"ports with no terminal: {' '.join(missing)}")


def main(path):
    route(place(floorplan()))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/core.gds")
