import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

LAYERS = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0)}
LABELS = {"m3": (30, 25), "m4": (50, 25)}

# RULES USED BY CONSTRUCTION (um)
GAP = 0.8                # between elements of the device row
CAP_GAP = 3.0            # between MIM devices
PITCH = 1.0              # channel tracks, 0.4 wide with 0.6 between
TRACK = 0.4
WIDE_TRACK = 1.0
CAP_CLEAR = 2.6          # channel top to cap band, so a TopVia1 pad stays clear of the Metal5 plates
JOG = 0.9                # between the gate lines' transposition columns
GATE_TAIL = 1.0          # gate lines past their last lead, where the gate resistors join them


def nm(value):
    return int(round(value * 1000))


def micron(value):
    return f"{value:.4g}u"


class Sheet:
    """One drawn cell in a layout of its own."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(net, nm(x), nm(y)))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.pcells[key]

    def insert(self, cell, trans):
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, layer):
        found = set()
        it = cell.begin_shapes_rec(self.layout.layer(*layer))
        while not it.at_end():
            box = it.shape().bbox().transformed(it.trans())
            found.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
            it.next()
        return sorted(found)

    def up_to_m3(self, x, y, first="m1"):
        """Vias from Metal1 (or Metal2) up to a Metal3 landing, with Metal2 tall enough for its area rule."""
        if first == "m1":
            self.square("via1", x, y, 0.19)
        self.rect("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.square("via2", x, y, 0.19)
        self.rect("m3", x - 0.13, y - 0.15, x + 0.13, y + 0.15)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# ELEMENTS
# Each element is drawn with its lower left corner at (x, y), mirrored about its own centre
# when asked, and returns its terminals as (net, x, y, way). Way "up" is a Metal3 landing led up
# to the channel above; "gate" is a Metal1 pad on the gate contact, led down on Metal2 to the LO
# lines; "m5" and "tm1" are the two plates of a MIM, led down to the channel below.

class Mos:
    """A MOS PCell with a poly gate bar below it to a contact at its left, sources joined above
    on Metal1 and drains joined further up on Metal2."""

    def __init__(self, sheet, kind, w, l, ng, nets, gate_way="up"):
        self.sheet, self.kind, self.nets, self.gate_way = sheet, kind, nets, gate_way
        self.cell = sheet.pcell(kind, w=micron(w), l=micron(l), ng=ng)
        self.finger = w / ng
        strips = [b for b in sheet.shapes_of(self.cell, LAYERS["m1"])
                  if abs(b[1]) < 1e-6 and abs(b[3] - self.finger) < 1e-6]
        self.strips = sorted({round((b[0] + b[2]) / 2, 3) for b in strips})
        self.gate_right = max(b[2] for b in sheet.shapes_of(self.cell, LAYERS["poly"]))
        box = self.cell.bbox()
        self.left = min(box.left / 1000, -0.85)
        self.right = max(box.right / 1000, self.strips[-1] + 0.3)
        self.width = self.right - self.left
        self.bottom = -0.8
        self.height = self.finger + 1.5 - self.bottom

    def draw(self, x, y, mirror=False):
        sheet, wf = self.sheet, self.finger
        base = x + self.right if mirror else x - self.left
        sign = -1 if mirror else 1
        oy = y - self.bottom

        def at(u):
            return base + sign * u

        def rect(layer, u0, v0, u1, v1):
            sheet.rect(layer, at(u0), oy + v0, at(u1), oy + v1)

        orientation = db.Trans(db.Trans.M90 if mirror else db.Trans.R0)
        sheet.insert(self.cell, db.Trans(nm(base), nm(oy)) * orientation)
        drain, gate, source = self.nets

        # gate
        gu, gv = -0.55, -0.35
        rect("poly", gu - 0.15, -0.50, self.gate_right, -0.10)
        sheet.square("cont", at(gu), oy + gv, 0.16)
        sheet.square("m1", at(gu), oy + gv, 0.32)
        if self.gate_way == "up":
            sheet.up_to_m3(at(gu), oy + gv)

        # sources
        sources, drains = self.strips[0::2], self.strips[1::2]
        for cu in sources:
            rect("m1", cu - 0.08, wf - 0.1, cu + 0.08, wf + 0.62)
        rect("m1", sources[0] - 0.15, wf + 0.30, sources[-1] + 0.15, wf + 0.62)
        su, sv = sources[0], wf + 0.46
        sheet.up_to_m3(at(su), oy + sv)

        # drains
        rows = [wf / 2] if wf < 1.2 else [0.3 + 0.6 * k for k in range(int((wf - 0.6) / 0.6) + 1)]
        for cu in drains:
            rect("m1", cu - 0.13, 0, cu + 0.13, wf)
            for row in rows:
                sheet.square("via1", at(cu), oy + row, 0.19)
            rect("m2", cu - 0.13, rows[0] - 0.15, cu + 0.13, wf + 1.32)
        rect("m2", drains[0] - 0.13, wf + 1.00, drains[-1] + 0.13, wf + 1.32)
        du, dv = drains[-1], wf + 1.16
        sheet.up_to_m3(at(du), oy + dv, first="m2")
        return [(gate, at(gu), oy + gv, self.gate_way), (source, at(su), oy + sv, "up"),
                (drain, at(du), oy + dv, "up")]


class Res:
    """A poly resistor PCell laid on its side, with a via stack on each end."""

    def __init__(self, sheet, kind, w, l, nets):
        self.sheet, self.w, self.l, self.nets = sheet, w, l, nets
        self.cell = sheet.pcell(kind, w=micron(w), l=micron(l), b=0)
        self.trans = db.Trans(db.Trans.R90)
        self.box = self.cell.bbox().transformed(self.trans)
        self.width, self.height = self.box.width() / 1000, self.box.height() / 1000

    def draw(self, x, y, mirror=False):
        placed = db.Trans(nm(x) - self.box.left, nm(y) - self.box.bottom) * self.trans
        self.sheet.insert(self.cell, placed)
        ends = []
        for v in (-0.28, self.l + 0.28):
            point = placed * db.Point(nm(self.w / 2), nm(v))
            ends.append((point.x / 1000, point.y / 1000))
        nets = self.nets[::-1] if mirror else self.nets
        for px, py in ends:
            self.sheet.up_to_m3(px, py)
        return [(net, px, py, "up") for (px, py), net in zip(ends, nets)]


class Tap:
    """A ptap1 (substrate) or ntap1 (NWell) tie of 1 um by 1 um."""

    def __init__(self, sheet, kind, net):
        self.sheet, self.kind, self.net = sheet, kind, net
        self.cell = sheet.pcell(kind, w="1u", l="1u")
        self.box = self.cell.bbox()
        self.width, self.height = self.box.width() / 1000, self.box.height() / 1000

    def draw(self, x, y, mirror=False):
        ox, oy = x - self.box.left / 1000, y - self.box.bottom / 1000
        self.sheet.insert(self.cell, db.Trans(nm(ox), nm(oy)))
        self.sheet.up_to_m3(ox + 0.5, oy + 0.5)
        return [(self.net, ox + 0.5, oy + 0.5, "up")]


class Cap:
    """A MIM PCell. Its Metal5 plate and its TopMetal1 plate (0.51 um inside the MIM) are led down
    to the channel below, from its left and right end (the other way round when mirrored)."""

    def __init__(self, sheet, side, nets):
        self.sheet, self.side, self.nets = sheet, side, nets
        self.cell = sheet.pcell("cmim", w=micron(side), l=micron(side))
        self.width = self.height = side + 1.2

    def draw(self, x, y, mirror=False):
        ox, oy = x + 0.6, y + 0.6
        self.sheet.insert(self.cell, db.Trans(nm(ox), nm(oy)))
        lid, plate = self.nets
        lid_x, plate_x = ox + self.side - 1.6, ox + 0.5
        if mirror:
            lid_x, plate_x = 2 * ox + self.side - lid_x, 2 * ox + self.side - plate_x
        return [(lid, lid_x, oy + 1.0, "tm1"), (plate, plate_x, oy - 0.6, "m5")]


# CHANNEL
# Terminals of the band below come up on Metal3 and the MIM plates come down; every net has one
# Metal4 track. Nets split left and right share a track, each half spanning its own terminals.

def channel(sheet, terminals, rows, base, wide=(), ports=()):
    """Draw the tracks from base upwards, in the order of rows (a net or a (left, right) pair)."""
    level, track_y = base, {}
    for row in rows:
        width = WIDE_TRACK if row in wide else TRACK
        for net in (row if isinstance(row, tuple) else (row,)):
            track_y[net] = level + width / 2
        level += width + PITCH - TRACK
    ends = {}
    for net, x, y, way in terminals:
        if way == "gate":
            continue
        ty = track_y[net]
        if way == "up":
            sheet.rect("m3", x - 0.13, y - 0.15, x + 0.13, ty + 0.15)
            sheet.square("via3", x, ty, 0.19)
        elif way == "m5":
            sheet.rect("m5", x - 0.5, ty - 0.3, x + 0.5, y + 0.3)
            sheet.square("via4", x, ty, 0.19)
        elif way == "riser":
            sheet.rect("m5", x - 0.2, y - 0.2, x + 0.2, ty + 0.2)
            sheet.square("via4", x, ty, 0.19)
        else:
            sheet.rect("tm1", x - 0.82, ty - 0.82, x + 0.82, y + 0.3)
            sheet.square("topvia1", x, ty, 0.42)
            sheet.rect("m5", x - 0.82, ty - 0.82, x + 0.82, ty + 0.82)
            sheet.square("via4", x, ty, 0.19)
        low, high = ends.get(net, (x, x))
        ends[net] = (min(low, x), max(high, x))
    for net, ty in track_y.items():
        low, high = ends[net]
        half = (WIDE_TRACK if net in wide else TRACK) / 2
        sheet.rect("m4", low - 0.5, ty - half, high + 0.5, ty + half)
        if net in ports:
            sheet.label("m4", net, high, ty)
    return level, track_y, ends


def draw_row(sheet, elements, x, y):
    """Elements side by side from x, each (element, mirror, gap after)."""
    terminals, boxes = [], []
    for element, mirror, gap in elements:
        terminals += element.draw(x, y, mirror)
        boxes.append((element, x, y, x + element.width, y + element.height))
        x += element.width + gap
    return terminals, boxes, x


def row_width(elements):
    return sum(element.width + gap for element, _, gap in elements) - elements[-1][2]


def nwell_around(sheet, boxes):
    wells = [b for b in boxes if isinstance(b[0], Mos) and b[0].kind == "pmos" or
             isinstance(b[0], Tap) and b[0].kind == "ntap1"]
    if wells:
        sheet.rect("nwell", min(b[1] for b in wells) - 0.3, min(b[2] for b in wells) - 0.3,
                   max(b[3] for b in wells) + 0.3, max(b[4] for b in wells) + 0.3)


# MIXER
# Eight switches in one row in the order I Q I Q | Q I Q I, so that each LO phase's pair sits
# about the row's centre and the right half mirrors the left: M0p M1p M2p M3p | M3n M2n M1n M0n.
# The p switches take xp, the n switches xn, and every baseband node has one switch in each half.

SWITCH = ("nmos", 11.6, 0.13, 4)
COUPLING_SIDE = 44.7     # MIM sides (um) as in spice/mixer.spice
BASEBAND_SIDE = 31.6
GATE_SIDE = 16.7
GATE_RESISTOR = ("rppd", 0.5, 28)
BIAS_RESISTOR = ("rppd", 1, 35.6)
SWITCHES = [("M0p", "xp g0 bbip"), ("M1p", "xp g90 bbqn"), ("M2p", "xp g180 bbin"), ("M3p", "xp g270 bbqp")]
MIRRORED = {"M0p": ("M0n", "xn g0 bbin"), "M1p": ("M1n", "xn g90 bbqp"),
            "M2p": ("M2n", "xn g180 bbip"), "M3p": ("M3n", "xn g270 bbqn")}
# Gate lines under the row, counted from the row down. The right half takes the reverse order,
# so that each line's two gate leads cross three lines in all.
GATE_LINES = ["g0", "g90", "g180", "g270"]
LO_PORTS = ["lo0", "lo90", "lo180", "lo270"]
MIXER_PORTS = ["rfp", "rfn", "lo0", "lo90", "lo180", "lo270", "bbip", "bbin", "bbqp", "bbqn", "vcm", "vb", "gnd"]


def gate_lines(sheet, gates, centre, top, riser_x):
    """The four gate lines under the row with one transposition at the centre.

    Each pair of lines that trade tracks (rows 0 and 3, rows 1 and 2) jogs in two adjacent
    columns, the first on Metal5 and the second on Metal2, so every line keeps its full length
    on Metal3 to the left of its column and on Metal4 to the right, and the two lines of a pair
    overlap by one column pitch on different metals. The reversed order keeps the same
    neighbours, so grounded shields run between and beside the lines: without them the two
    inner lines carried 1.5 fF more than the outer ones."""
    row_y = [top - 1.5 - TRACK / 2 - (2 * k + 1) * PITCH for k in range(4)]
    shield_y = [top - 1.5 - TRACK / 2 - 2 * k * PITCH for k in range(5)]
    right_row = {net: 3 - k for k, net in enumerate(GATE_LINES)}
    left_row = {net: k for k, net in enumerate(GATE_LINES)}
    columns = {"g0": (centre - 1.5 * JOG, "m5"), "g270": (centre - 0.5 * JOG, "m2"),
               "g90": (centre + 0.5 * JOG, "m5"), "g180": (centre + 1.5 * JOG, "m2")}

    xs = [x for _, x, _, _ in gates]
    low, high = min(xs) - 0.5, max(xs) + 0.5

    # each line rises on Metal5 under its own coupling capacitor's top plate lead
    risers = []
    for net in GATE_LINES:
        x = riser_x[net]
        if x < centre:
            y = row_y[left_row[net]]
            sheet.square("via3", x, y, 0.19)
            sheet.rect("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        else:
            y = row_y[right_row[net]]
        sheet.square("via4", x, y, 0.19)
        risers.append((net, x, y, "riser"))
    low = min([low] + [x - 0.5 for x in riser_x.values()]) - GATE_TAIL
    high = max([high] + [x + 0.5 for x in riser_x.values()])
    ends = [(net, low + 0.2, row_y[left_row[net]]) for net in GATE_LINES]
    for net, x, y, _ in gates:
        if x < centre:
            ty = row_y[left_row[net]]
            sheet.square("via1", x, y, 0.19)
            sheet.rect("m2", x - 0.13, ty - 0.15, x + 0.13, y + 0.15)
            sheet.square("via2", x, ty, 0.19)
        else:
            ty = row_y[right_row[net]]
            sheet.square("via1", x, y, 0.19)
            sheet.rect("m2", x - 0.13, ty - 0.15, x + 0.13, y + 0.15)
            sheet.square("via2", x, ty, 0.19)
            sheet.rect("m3", x - 0.15, ty - 0.25, x + 0.15, ty + 0.25)
            sheet.square("via3", x, ty, 0.19)

    for net in GATE_LINES:
        x, metal = columns[net]
        y_left, y_right = row_y[left_row[net]], row_y[right_row[net]]
        sheet.rect("m3", low, y_left - TRACK / 2, x + 0.2, y_left + TRACK / 2)
        sheet.rect("m4", x - 0.2, y_right - TRACK / 2, high, y_right + TRACK / 2)
        if metal == "m5":
            sheet.square("via3", x, y_left, 0.19)
            sheet.rect("m4", x - 0.2, y_left - 0.2, x + 0.2, y_left + 0.2)
            sheet.square("via4", x, y_left, 0.19)
            sheet.rect("m5", x - 0.2, min(y_left, y_right) - 0.2, x + 0.2, max(y_left, y_right) + 0.2)
            sheet.square("via4", x, y_right, 0.19)
        else:
            sheet.square("via2", x, y_left, 0.19)
            sheet.rect("m2", x - 0.13, min(y_left, y_right) - 0.2, x + 0.13, max(y_left, y_right) + 0.2)
            sheet.square("via2", x, y_right, 0.19)
            sheet.rect("m3", x - 0.2, y_right - 0.2, x + 0.2, y_right + 0.2)
            sheet.square("via3", x, y_right, 0.19)

    # shields, Metal3 on the left and Metal4 on the right, each side tied to a substrate tap
    # below its end; they overlap across the transposition columns
    span = 2.0 * JOG + 0.6
    bus_left, bus_right = low - 1.2, high + 1.2
    for y in shield_y:
        sheet.rect("m3", bus_left - 0.2, y - TRACK / 2, centre + span, y + TRACK / 2)
        sheet.rect("m4", centre - span, y - TRACK / 2, bus_right + 0.2, y + TRACK / 2)
    bottom = shield_y[-1] - TRACK / 2
    tap = Tap(sheet, "ptap1", "gnd")
    for bus_x, metal in ((bus_left, "m3"), (bus_right, "m4")):
        (_, tx, ty, _), = tap.draw(bus_x - 0.5, bottom - 1.5 - tap.height)
        sheet.rect("m3", tx - 0.2, ty - 0.15, tx + 0.2, shield_y[0] + TRACK / 2)
        if metal == "m4":
            for y in shield_y:
                sheet.square("via3", tx, y, 0.19)
            sheet.rect("m4", tx - 0.2, bottom, tx + 0.2, shield_y[0] + TRACK / 2)
    return bottom - 1.5 - tap.height, risers, ends


def gate_resistors(sheet, line_ends):
    """A column of gate resistors left of the gate lines, each in line with its own and joined to
    its end on Metal4 over the shield bus. Their other ends share a Metal3 strap, the vb port."""
    kind, w, l = GATE_RESISTOR
    right = min(x for _, x, _ in line_ends) - 3.0      # clear of the shield bus and its tap
    strap = []
    for net, x, y in line_ends:
        resistor = Res(sheet, kind, w, l, [net, "vb"])
        bottom = y - w / 2 + resistor.box.bottom / 1000
        (_, gx, gy, _), (_, vx, vy, _) = resistor.draw(right - resistor.width, bottom)
        sheet.rect("m3", gx - 0.2, gy - 0.2, gx + 0.2, gy + 0.2)
        sheet.square("via3", gx, gy, 0.19)
        sheet.rect("m4", gx - 0.2, gy - 0.2, x + 0.2, gy + 0.2)
        if abs(gy - y) > 1e-6:
            sheet.rect("m4", x - 0.2, min(gy, y) - 0.2, x + 0.2, max(gy, y) + 0.2)
        sheet.square("via3", x, y, 0.19)
        strap.append((vx, vy))
    xs = {round(vx, 3) for vx, _ in strap}
    if len(xs) != 1:
        raise SystemExit("the gate resistors' vb ends are not aligned")
    vx = strap[0][0]
    sheet.rect("m3", vx - 0.2, min(vy for _, vy in strap) - 0.2, vx + 0.2, max(vy for _, vy in strap) + 0.2)
    sheet.label("m3", "vb", vx, strap[0][1])


def draw_mixer(path):
    sheet = Sheet("mixer")

    def switch(nets, gate_way="gate"):
        kind, w, l, ng = SWITCH
        return Mos(sheet, kind, w, l, ng, nets.split(), gate_way)

    left = [(switch(nets), False, GAP) for _, nets in SWITCHES]
    right = [(switch(MIRRORED[name][1]), True, GAP) for name, _ in reversed(SWITCHES)]
    dummy = [(switch("gnd gnd gnd", gate_way="up"), False, GAP)]
    dummy_right = [(switch("gnd gnd gnd", gate_way="up"), True, GAP)]
    kind, w, l = BIAS_RESISTOR
    bias = [(Res(sheet, kind, w, l, ["bbip", "vcm"]), False, GAP),
            (Res(sheet, kind, w, l, ["bbqp", "vcm"]), False, GAP)]
    bias_right = [(Res(sheet, kind, w, l, ["bbqn", "vcm"]), True, GAP),
                  (Res(sheet, kind, w, l, ["bbin", "vcm"]), True, GAP)]

    # The centre tap sits between the halves, over the gate lines' transposition.
    centre_tap = Tap(sheet, "ptap1", "gnd")
    half_gap = 2.0 * JOG + 0.6
    row = (bias + [(Tap(sheet, "ptap1", "gnd"), False, GAP)] + dummy + left[:-1]
           + [(left[-1][0], False, half_gap - centre_tap.width / 2)]
           + [(centre_tap, False, half_gap - centre_tap.width / 2)]
           + right + dummy_right + [(Tap(sheet, "ptap1", "gnd"), False, GAP)] + bias_right)
    row[-1] = (row[-1][0], row[-1][1], 0.0)
    width = row_width(row)
    terminals, boxes, _ = draw_row(sheet, row, -width / 2, 0.0)
    centre = 0.0

    # caps above the channel: Cip Cqp Cmp Cg0 Cg90 | Cg180 Cg270 Cmn Cqn Cin
    caps_left = [Cap(sheet, BASEBAND_SIDE, ["bbip", "gnd"]), Cap(sheet, BASEBAND_SIDE, ["bbqp", "gnd"]),
                 Cap(sheet, COUPLING_SIDE, ["rfp", "xp"]),
                 Cap(sheet, GATE_SIDE, ["g0", "lo0"]), Cap(sheet, GATE_SIDE, ["g90", "lo90"])]
    caps_right = [Cap(sheet, GATE_SIDE, ["g180", "lo180"]), Cap(sheet, GATE_SIDE, ["g270", "lo270"]),
                  Cap(sheet, COUPLING_SIDE, ["rfn", "xn"]), Cap(sheet, BASEBAND_SIDE, ["bbqn", "gnd"]),
                  Cap(sheet, BASEBAND_SIDE, ["bbin", "gnd"])]
    row_top = max(b[4] for b in boxes)
    # the LO ports and gates lowest, vcm, which is quiet, between the RF lines and the baseband,
    # and gnd between I and Q
    rows = LO_PORTS + GATE_LINES + [("xp", "xn"), "vcm", "bbip", "bbin", "gnd", "bbqp", "bbqn", ("rfp", "rfn")]
    channel_height = sum(WIDE_TRACK if r == "gnd" else TRACK for r in rows) + (PITCH - TRACK) * len(rows)
    cap_y = row_top + 1.5 + channel_height + CAP_CLEAR
    cap_row = [(c, False, CAP_GAP) for c in caps_left] + [(c, True, CAP_GAP) for c in caps_right]
    cap_row[-1] = (cap_row[-1][0], True, 0.0)
    cap_width = row_width(cap_row)
    cap_terminals, cap_boxes, _ = draw_row(sheet, cap_row, centre - cap_width / 2, cap_y)

    gates = [t for t in terminals if t[3] == "gate"]
    lids = {net: x for net, x, _, way in cap_terminals if net in GATE_LINES and way == "tm1"}
    _, risers, line_ends = gate_lines(sheet, gates, centre, 0.0, lids)
    gate_resistors(sheet, line_ends)

    _, tracks, ends = channel(sheet, terminals + cap_terminals + risers, rows, row_top + 1.5, wide=("gnd",),
                              ports=MIXER_PORTS)
    missing = [net for net in MIXER_PORTS if net not in tracks and net != "vb"]
    if missing:
        raise SystemExit(f"mixer ports with no track: {' '.join(missing)}")
    sheet.write(path)
    bbox = sheet.top.dbbox()
    return sheet, bbox, ends


# SWITCH DRIVE
# The mirrors and the replica sit in one NMOS group, the supply switch and the PMOS mirror in
# one NWell with a tie beside each device, and the three rppd resistors lie at the right end
# of the row.

SWDRIVE_PORTS = ["isw", "pd", "vcm", "vb", "vdd", "gnd"]
SWDRIVE_NMOS = [(20, 1, 10, "isw isw gnd"), (2, 1, 1, "pref isw gnd"), (1.2, 1, 1, "vb isw gnd"),
                (2, 1, 2, "share share gnd"), (1, 1, 1, "vb share gnd"), (2.9, 0.13, 1, "top top vcm"),
                (1, 0.13, 1, "vcm pd gnd"), (1, 0.13, 1, "vb pd gnd")]
SWDRIVE_PMOS = [(20, 0.13, 4, "supply pd vdd"), (8, 1, 2, "pref pref supply"), (32, 1, 8, "vcm pref supply"),
                (56, 1, 14, "top pref supply")]
SWDRIVE_RES = [(1, 23, "vcm gnd"), (0.5, 92.4, "supply share"), (0.5, 80.4, "top vb")]


def draw_swdrive(path):
    sheet = Sheet("swdrive")
    nmos = [Mos(sheet, "nmos", w, l, ng, nets.split()) for w, l, ng, nets in SWDRIVE_NMOS]
    pmos = [Mos(sheet, "pmos", w, l, ng, nets.split()) for w, l, ng, nets in SWDRIVE_PMOS]
    resistors = [Res(sheet, "rppd", w, l, nets.split()) for w, l, nets in SWDRIVE_RES]
    row = ([(Tap(sheet, "ptap1", "gnd"), False, GAP)] + [(m, False, GAP) for m in nmos]
           + [(Tap(sheet, "ptap1", "gnd"), False, 2.0)]
           + [(Tap(sheet, "ntap1", "vdd"), False, GAP)]
           + [pair for m in pmos for pair in ((m, False, GAP), (Tap(sheet, "ntap1", "vdd"), False, GAP))]
           + [(r, False, GAP) for r in resistors] + [(Tap(sheet, "ptap1", "gnd"), False, 0.0)])
    terminals, boxes, _ = draw_row(sheet, row, 0.0, 0.0)
    nwell_around(sheet, [b for b in boxes if b[0] in pmos or isinstance(b[0], Tap) and b[0].kind == "ntap1"])

    row_top = max(b[4] for b in boxes)
    rows = ["isw", "pref", "share", "top", "supply", "pd", "vb", "vcm", "vdd", "gnd"]
    channel_height = sum(WIDE_TRACK if r in ("vdd", "gnd") else TRACK for r in rows) + (PITCH - TRACK) * len(rows)
    cap_y = row_top + 1.5 + channel_height + CAP_CLEAR
    caps = [(Cap(sheet, 57.7, ["vcm", "gnd"]), False, CAP_GAP), (Cap(sheet, 36.5, ["vb", "gnd"]), False, 0.0)]
    cap_terminals, _, _ = draw_row(sheet, caps, 0.0, cap_y)
    channel(sheet, terminals + cap_terminals, rows, row_top + 1.5, wide=("vdd", "gnd"), ports=SWDRIVE_PORTS)
    sheet.write(path)
    return sheet, sheet.top.dbbox()


# EXTRACTED NETLIST
# Magic names every finger and plate on its own. The switches' fingers are regrouped into the
# schematic's instances and the passives take the schematic's names, so that the benches'
# probes (the current through Cm, a switch's Vth) find the same devices on the extraction.

PASSIVES = ("cap_cmim", "rhigh", "rppd")


def passive_key(model, nets):
    return (model, tuple(nets) if model == "cap_cmim" else tuple(sorted(nets[:2])) + tuple(nets[2:]))


def name_extracted(extracted, output, schematic):
    import regroup

    cells = regroup.read_subcircuits([schematic])
    (cell, (ports, cards)), = cells.items()
    devices = []
    regroup.flatten(cells, cell, {p: p for p in ports}, "", devices)
    for device in devices:
        device["name"] = device["name"][1:]
    names = {}
    for card in cards:
        name, nets, _ = regroup.split_card(card)
        if nets and nets[-1] in PASSIVES:
            names[passive_key(nets[-1], nets[:-1])] = name

    lines = [line.rstrip("\n") for line in open(extracted)]
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    kept, grouped = regroup.regroup(lines[start + 1:end], devices)
    renamed = []
    for line in kept:
        name, nets, _ = regroup.split_card(line)
        if nets and nets[-1] in PASSIVES:
            key = passive_key(nets[-1], nets[:-1])
            if key not in names:
                raise SystemExit(f"{line.split()[0]} ({' '.join(nets)}) has no instance in {schematic}")
            line = names.pop(key) + line[len(line.split()[0]):]
        renamed.append(line)
    if names:
        raise SystemExit(f"not in the layout: {' '.join(names.values())}")
    with open(output, "w") as out:
        out.write(f"* {cell}, extracted by Magic, with the schematic's instances by layout/mixer.py\n")
        out.write("\n".join(lines[:start + 1] + renamed + grouped + lines[end:]) + "\n")


def side_by_side(paths, output):
    """Both cells in one layout, for the plot."""
    layout = db.Layout()
    top = layout.create_cell("cells")
    x = 0
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 20000
    layout.write(str(output))


def main(mixer_path="build/mixer.gds", swdrive_path="build/swdrive.gds"):
    _, mixer_box, _ = draw_mixer(mixer_path)
    _, swdrive_box = draw_swdrive(swdrive_path)
    for name, box in (("mixer", mixer_box), ("swdrive", swdrive_box)):
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    side_by_side([mixer_path, swdrive_path], Path(mixer_path).with_name("mixer_cells.gds"))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--name"]:
        name_extracted(*sys.argv[2:5])
    else:
        main(*sys.argv[1:3])
