import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mixer import GAP, PITCH, TRACK, WIDE_TRACK, Cap, Mos, Res, Sheet, Tap, db, nm  # noqa: E402
import regroup  # noqa: E402

SCHEMATIC = "spice/lo.spice"
PORTS = ["lo2p", "lo2n", "lo0", "lo90", "lo180", "lo270", "ilo", "pd", "vdrv", "vdd", "gnd"]
# nets that the benches start or probe, labelled so that a layout fault keeps their names
PROBED = (["ia", "ib", "qbp", "qbn", "p0", "p90", "p180", "p270", "c0", "c90", "c180", "c270"]
          + [f"{level}_{net}" for level in ("xlevel0", "xlevel90")
             for net in ("mp", "mn", "dp", "dn", "rp", "rn", "sp", "sn", "ap", "an")])
LINES = ["lo0", "lo90", "lo180", "lo270"]
# The latch outputs carry 4 kohm loads, so their tracks sit lowest, next to their leads from
# the lower band. The input buffer's and the clock's nets come from over the latches and take
# the top rows.
FAST = ["ia", "ib", "qbp", "qbn"]
CLOCK = ["ckp", "ckn", "bufp", "bufn", "gp", "gn", "lo2p", "lo2n", "ilo"]
PHASES = [["p0", "p90", "p180", "p270"], ["c0", "c90", "c180", "c270"]]

# RULES USED BY CONSTRUCTION (um)
BLOCK_GAP = 3.0          # between blocks, enough for two NWells on different nets
TRACK_SPACE = PITCH - TRACK
END_SPACE = 0.8          # between two tracks that share a row
BAND_CLEAR = 1.5         # device bands to the channel
CAP_CLEAR = 2.6          # channel top to the upper band, so a TopVia1 pad stays clear of the Metal5 plates
RESISTOR_STAGGER = 1.2   # every second stacked row, so that its Metal5 leads miss the row before
M5_LABEL = (67, 25)


# SCHEMATIC
# Sizes come from spice/lo.spice, so a size change there needs only a new run. A child's own
# nets are named <instance>_<net>, as the flat extraction names them.

def read_devices(path=SCHEMATIC):
    cells = regroup.read_subcircuits([path])
    ports, cards = cells["lo"]
    devices = {}

    def add(prefix, card, net_map):
        name, nets, params = regroup.split_card(card)
        model = nets[-1]
        mapped = [net_map.get(n, prefix + n) for n in nets[:-1]]
        if model in cells:
            inner = dict(zip(cells[model][0], mapped))
            for sub in cells[model][1]:
                add(f"{prefix}{name.lower()}_", sub, inner)
        elif model != "cparasitic":
            devices[prefix + name.lower()[1:]] = (model, mapped, params)

    for card in cards:
        add("", card, {p: p for p in ports})
    return devices


class Flipped:
    """A sheet seen upside down about y = axis, so that a device drawn on it faces down."""

    def __init__(self, sheet, axis):
        self.sheet, self.axis = sheet, axis

    def __getattr__(self, name):
        return getattr(self.sheet, name)

    def rect(self, layer, x0, y0, x1, y1):
        self.sheet.rect(layer, x0, 2 * self.axis - y0, x1, 2 * self.axis - y1)

    def square(self, layer, x, y, size):
        self.sheet.square(layer, x, 2 * self.axis - y, size)

    def insert(self, cell, trans):
        flip = db.Trans(db.Trans.M0, 0, nm(2 * self.axis))
        self.sheet.insert(cell, flip * trans)

    def up_to_m3(self, x, y, first="m1"):
        Sheet.up_to_m3(self, x, y, first)


class Device(Mos):
    """A Mos whose gate and drain leads leave 0.3 um and 0.4 um further out, so that they do not
    run beside the source's lead at the strip pitch all the way to the channel. Narrow drains
    are lengthened for Metal1's area rule."""

    SHIFT = 0.4
    GATE_SHIFT = 0.3

    def draw(self, x, y, mirror=False):
        found = Mos.draw(self, x, y, mirror)
        sign = -1 if mirror else 1
        base = x + self.right if mirror else x - self.left
        oy = y - self.bottom
        if self.finger * 0.26 < 0.09:
            for cu in self.strips[1::2]:
                self.sheet.rect("m1", base + sign * cu - 0.13, oy - 0.36 + self.finger, base + sign * cu + 0.13,
                                oy + self.finger)
        (gate, gx, gy, gate_way), source, (drain, dx, dy, way) = found
        leads = []
        for x0, y0, shift in ((gx, gy, -self.GATE_SHIFT), (dx, dy, self.SHIFT)):
            x1 = x0 + sign * shift
            self.sheet.rect("m3", min(x0, x1) - 0.13, y0 - 0.15, max(x0, x1) + 0.13, y0 + 0.15)
            leads.append(x1)
        return [(gate, leads[0], gy, gate_way), source, (drain, leads[1], dy, way)]


class UpCap(Cap):
    """A MIM over the lower band, with both plates led up to the channel above."""

    def draw(self, x, y, mirror=False):
        ox, oy = x + 0.6, y + 0.6
        self.sheet.insert(self.cell, db.Trans(nm(ox), nm(oy)))
        lid, plate = self.nets
        return [(lid, ox + self.side - 1.6, oy + self.side - 1.0, "tm1up"),
                (plate, ox + 0.5, oy + self.side + 0.6, "m5up")]


# FLOORPLAN
# One stripe: NMOS and most resistors in the lower band lead up on Metal3, PMOS and the
# upper band's resistors and MIMs are drawn upside down and lead down on Metal5, and every net
# has a Metal4 track in the channel between. Rows under the lower band lead up on Metal5.
# Blocks sit side by side from the left: bias and the clock-loss detector, the phase buffers
# 180 and 0, converter 0, both latches with the input buffer over them, converter 90 (the
# mirror image of converter 0), the phase buffers 90 and 270, and the four pulse gates.

class Block:
    def __init__(self, sheet, devices, mirror=False):
        self.sheet, self.devices, self.mirror = sheet, devices, mirror
        self.lower, self.upper, self.caps, self.wells, self.basement = [], [[]], [], [], []

    def element(self, name, up=False):
        model, nets, params = self.devices[name]
        self.devices.setdefault("placed", set()).add(name)
        w, l = regroup.value(params["w"]) * 1e6, regroup.value(params["l"]) * 1e6
        if model.startswith("sg13_lv_"):
            kind = model[-4:]
            return Device(self.sheet, kind, w, l, int(params.get("ng", "1")), nets[:3])
        if model == "cap_cmim":
            if abs(w - l) > 1e-6:
                raise SystemExit(f"{name}: only square MIMs are drawn")
            return (UpCap if up else Cap)(self.sheet, w, nets[:2])
        return Res(self.sheet, model, w, l, nets[:2])

    def nmos(self, *names):
        """Lower-band elements, closed by a substrate tie."""
        self.lower += [self.element(n) for n in names] + [Tap(self.sheet, "ptap1", "gnd")]

    def well(self, net, *names):
        """PMOS in one NWell with ties at its ends and at most 14 um apart; a well that follows
        one of the same net in the row joins it."""
        row = self.upper[-1]
        if row and self.wells and row[-1] is self.wells[-1][-1] and self.wells[-1][0].net == net:
            group = self.wells.pop()
            del row[-len(group):]
        else:
            group = [Tap(self.sheet, "ntap1", net)]
        run = 0.0
        for n in names:
            element = self.element(n)
            if run + element.width > 14:
                group.append(Tap(self.sheet, "ntap1", net))
                run = 0.0
            group.append(element)
            run += element.width + GAP
        group.append(Tap(self.sheet, "ntap1", net))
        self.wells.append(group)
        self.upper[-1] += group

    def above(self, *names, gap=GAP):
        self.upper[-1] += [(self.element(n), gap) for n in names]

    def below(self, *names, gap=3.0):
        self.basement.append([(self.element(n), gap) for n in names])

    def new_row(self):
        self.upper.append([])

    def cap_over(self, *names):
        self.caps += [self.element(n, up=True) for n in names]


def floorplan(sheet, devices):
    blocks = []

    # Bias and the clock-loss detector. Only the detector's sense pair sits at the input buffer,
    # whose gates it shares; the sense node is slow and held by its own MIM.
    front = Block(sheet, devices)
    front.lower.append(Tap(sheet, "ptap1", "gnd"))
    front.nmos("mdiode", "mbiasoff")
    front.nmos(*[f"xdetect_{n}" for n in ("mref", "mnorn1", "mnorn2", "mhaltn")])
    front.well("vdd", *[f"xdetect_{n}" for n in ("mpref", "mup", "mnorp1", "mnorp2", "mhaltp")])
    front.above("xdetect_csense", "cbias", gap=3.0)
    blocks.append(front)

    def level(prefix, mirror):
        block = Block(sheet, devices, mirror)
        d = [f"{prefix}_{n}" for n in ("map", "mbp", "mfoot", "mbn", "man")]
        block.lower.append(Tap(sheet, "ptap1", "gnd"))
        block.nmos(*d, *[f"{prefix}_{n}" for n in ("mrestmp", "mn0p", "mn0n", "mrestmn")])
        block.nmos(*[f"{prefix}_{n}" for n in ("msnp", "mrestsp", "mrestsn", "msnn", "mn1p", "mn2p", "mn2n", "mn1n")])
        block.nmos(*[f"{prefix}_{n}" for n in ("mkapn", "mkopn", "mkfoot", "mkonn", "mkann")])
        block.below(f"{prefix}_rrp", f"{prefix}_rrn")
        block.slack = 4.0
        block.well("vdd", *[f"{prefix}_{n}" for n in ("mdp", "mmp", "mhead", "mmn", "mdn")])
        block.well("vdd", *[f"{prefix}_{n}" for n in ("mp0p", "mspp", "mspn", "mp0n")])
        block.well("vdd", *[f"{prefix}_{n}" for n in ("mp1p", "mp2p", "mp2n", "mp1n")])
        block.well("vdd", *[f"{prefix}_{n}" for n in ("mkapp", "mkopp", "mkeep", "mkonp", "mkanp")])
        block.cap_over(f"{prefix}_crp", f"{prefix}_crn")
        return block

    # Each converter's phase buffers sit beside its outputs, so that the converters drive short
    # lines and the stronger buffers carry the phases to the pulse gates.
    def buffer(phase, mirror):
        block = Block(sheet, devices, mirror)
        block.lower.append(Tap(sheet, "ptap1", "gnd"))
        block.nmos(f"xbuffer{phase}_mn1", f"xbuffer{phase}_mn2")
        block.well("vdd", f"xbuffer{phase}_mp1", f"xbuffer{phase}_mp2")
        return block

    # converter 0 is converter 90 turned about the axis between them, input pairs inward
    blocks += [buffer("180", True), buffer("0", True)]
    blocks.append(level("xlevel0", True))

    latches = Block(sheet, devices)
    latches.lower.append(Tap(sheet, "ptap1", "gnd"))
    latches.nmos(*[f"xlatcha_{n}" for n in ("mln", "mlp", "mhold")])
    latches.nmos(*[f"xlatcha_{n}" for n in ("mtrack", "mdp", "mdn")])
    latches.nmos(*[f"xlatchb_{n}" for n in ("mdn", "mdp", "mtrack")])
    latches.nmos(*[f"xlatchb_{n}" for n in ("mhold", "mlp", "mln")])

    # the loads lie under the latches and lead up on Metal5, which keeps the outputs short
    latches.below("xlatcha_rp", "xlatchb_rp")
    latches.below("xlatcha_rn", "xlatchb_rn")

    # The input buffer and the clock coupling sit over the latches, and their nets take the
    # channel's top rows: the buffer's 2.5 kohm loads already roll off at 4.88 GHz, and every
    # fF on bufp or ckp costs clock swing.
    latches.upper[-1] += [Tap(sheet, "ptap1", "gnd")]
    latches.above("mbufp", "mbufn", "xdetect_mdetp", "xdetect_mdetn")
    latches.upper[-1] += [Tap(sheet, "ptap1", "gnd")]
    latches.above("rckp", "rgp", "rgn", "rckn", gap=1.5)
    latches.new_row()
    latches.above("rbufp", "rbufn", gap=3.0)
    latches.new_row()
    latches.above("cinp", "cckp", "cckn", "cinn", gap=3.0)

    latches.slack = 6.0
    blocks.append(latches)

    blocks.append(level("xlevel90", False))
    blocks += [buffer("90", False), buffer("270", False)]

    # pulse gates and line drivers, the lines' own NWell on vdrv
    for phase in ("0", "90", "180", "270"):
        pulse = Block(sheet, devices)
        pulse.lower.append(Tap(sheet, "ptap1", "gnd"))
        pulse.nmos(f"xpulse{phase}_mna", f"xpulse{phase}_mnb")
        pulse.nmos(f"xpulse{phase}_mdrvn")
        pulse.well("vdd", f"xpulse{phase}_mpa", f"xpulse{phase}_mpb")
        pulse.upper[-1][-1] = (pulse.upper[-1][-1], 2.6)
        pulse.well("vdrv", f"xpulse{phase}_mdrvp")
        blocks.append(pulse)
    return blocks


# PLACEMENT

def spaced(row):
    """(element, gap after) for a row whose entries may carry their own gap; MIMs keep 3 um apart."""
    found = []
    for k, e in enumerate(row):
        if isinstance(e, tuple):
            found.append(e)
        else:
            following = row[k + 1] if k + 1 < len(row) else None
            found.append((e, 3.0 if isinstance(e, Cap) and isinstance(following, Cap) else GAP))
    return found


def row_span(row):
    return sum(e.width + g for e, g in spaced(row)) - spaced(row)[-1][1]


def leads_of(placed, block):
    """x of every Metal5 lead that a placed upper row sends down, with the clearance it needs."""
    found = []
    for n, x, _, way in trial_upper([(0, placed, block)]):
        if way == "m5":
            found.append((x, 0.65))
        elif way == "tm1":
            found.append((x, 1.2))
        else:
            found.append((x, 0.5))
    return found


def pack_stacked(rows, x, width, leads, fixed=(), left_of=lambda u, element: u):
    """Stacked rows, those with MIMs and then the widest first, each element pushed right from
    the last until its leads clear those already placed (and the fixed ones), which one of them
    passes on its way."""
    done = {}
    order = sorted(range(len(rows)), key=lambda k: (not any(isinstance(e, Cap) for e, _ in spaced(rows[k])),
                                                     -row_span(rows[k])))
    for k in order:
        taken = list(fixed) + [lead for placed in done.values() for lead in leads(placed)]
        placed, u = [], x + RESISTOR_STAGGER * (k % 2)
        for element, gap in spaced(rows[k]):
            while not all(abs(a - b) >= max(c, d) for a, c in leads([(element, left_of(u, element), None)])
                          for b, d in taken):
                u += 0.25
            placed.append((element, left_of(u, element), None))
            u += element.width + gap
        if u - gap > x + width:
            raise SystemExit("stacked rows do not fit their block")
        done[k] = placed
    return [done[k] for k in range(len(rows))]


def basement_leads(placed):
    found = []
    for element, left, _ in placed:
        if isinstance(element, Cap):
            found += [(left + 1.1, 0.65), (left + element.side - 1.0, 1.2)]
        else:
            found += [(x, 0.5) for _, x, _, _ in Dry.terminals(element, left)]
    return found


def place(sheet, blocks):
    lower_top = max(e.height for b in blocks for e in b.lower)
    x = 0.0
    terminals, upper_rows, wells, boxes = [], [], [], []
    for block in blocks:
        width = max(row_span(r) for r in [block.lower, block.caps] + block.upper + block.basement if r)
        width += getattr(block, "slack", 0.0)
        block.left, block.right = x, x + width

        def along(row, y, start):
            placed, u = [], start
            for element, gap in spaced(row):
                if block.mirror:
                    left = block.right - (u - block.left) - element.width
                else:
                    left = u
                placed.append((element, left, y))
                u += element.width + gap
            return placed

        # the lower band's elements hang from its top, so that their source and drain leads are short
        for element, left, _ in along(block.lower, 0.0, x):
            y = lower_top - element.height
            terminals += [(n, tx, ty, "up") for n, tx, ty, _ in element.draw(left, y, block.mirror)]
            boxes.append((left, y, left + element.width, y + element.height))
        # the rows under the lower band go first; the upper rows' leads must miss theirs in the channel
        def left_of(u, element):
            return block.right - (u - block.left) - element.width if block.mirror else u

        below = pack_stacked(block.basement, x, width, basement_leads, (), left_of)
        rising = [lead for placed in below for lead in basement_leads(placed)]
        upper = [r for r in block.upper if r]
        if len(upper) > 1 or rising:
            upper = pack_stacked(upper, x, width, lambda p: leads_of(p, block), rising, left_of)
        else:
            upper = [along(r, None, x) for r in upper]
        rows = [(k, placed, block) for k, placed in enumerate(upper)]
        y = -1.0
        for row, placed in zip(block.basement, below):
            y -= max(e.height for e, _ in row)
            for element, left, _ in placed:
                found = element.draw(left, y, block.mirror)
                terminals += found if isinstance(element, Cap) else [(n, tx, ty, "rise") for n, tx, ty, _ in found]
                element.box = (left, y, left + element.width, y + element.height)
            y -= 1.0
        upper_rows += rows
        if block.caps:
            # MIMs over the lower band go where no upper terminal of their own nets comes down,
            # because such a Metal5 lead would cross the MIM's leads in the channel
            nets = {n for c in block.caps for n in c.nets}
            clash = [tx for n, tx, _, _ in trial_upper(rows) if n in nets]
            clash += [tx for _, tx, _, way in terminals if way == "rise" and x <= tx <= x + width]
            cap_width = row_span(block.caps)
            starts = [x + 0.5 * k for k in range(int((width - cap_width) / 0.5) + 1)]
            def extent_of(u):
                lefts = [left for _, left, _ in along(block.caps, 0.0, u)]
                return min(lefts), max(lefts) + block.caps[0].width

            free = [u for u in starts if all(tx < extent_of(u)[0] - 1.5 or tx > extent_of(u)[1] + 1.5
                                             for tx in clash)]
            if not free:
                raise SystemExit("no room for the MIMs over the lower band")
            middle = sum(clash) / len(clash) if clash else x + width / 2
            start = min(free, key=lambda u: abs(sum(extent_of(u)) / 2 - middle))
            for element, left, _ in along(block.caps, 0.0, start):
                terminals += element.draw(left, lower_top - element.height)
                element.box = (left, lower_top - element.height, left + element.width, lower_top)
        x += width + BLOCK_GAP
    return terminals, upper_rows, lower_top


def draw_upper(sheet, upper_rows, base):
    """The upper band from base up, rows stacked, PMOS upside down; NWell over each well group."""
    terminals, heights = [], {}
    for k, placed, block in upper_rows:
        y = base + sum(heights.get((id(block), j), 0) + 1.0 for j in range(k))
        heights[(id(block), k)] = max(e.height for e, _, _ in placed)
        for element, left, _ in placed:
            if isinstance(element, Mos):
                axis = y + element.height / 2
                real = element.sheet
                element.sheet = Flipped(real, axis)
                found = element.draw(left, y, block.mirror)
                element.sheet = real
                found = [(n, tx, 2 * axis - ty, w) for n, tx, ty, w in found]
            else:
                found = element.draw(left, y, block.mirror)
            if isinstance(element, Cap):
                terminals += found
            else:
                terminals += [(n, tx, ty, "down") for n, tx, ty, _ in found]
            element.box = (left, y, left + element.width, y + element.height)
    for block in {id(b): b for _, _, b in upper_rows}.values():
        for group in block.wells:
            boxes = [e.box for e in group]
            sheet.rect("nwell", min(b[0] for b in boxes) - 0.3, min(b[1] for b in boxes) - 0.3,
                       max(b[2] for b in boxes) + 0.3, max(b[3] for b in boxes) + 0.3)
    return terminals


# CHANNEL
# Tracks are packed by the left-edge rule, each row holding nets whose spans do not meet.
# gnd is the lowest row and vdd the highest. From the bottom: the lines and the latch outputs,
# the nets led up from a MIM over the lower band (so that no Metal5 lead from the upper band
# comes down past them), the nets mostly of the lower band, the phases, the nets mostly of the
# upper band, those led down from a MIM in the upper band, and the clock's nets. Rows next to
# the latch outputs, the phases and the clock's nets are left empty.

def spans(terminals, blocks):
    found = {}
    for net, x, _, way in terminals:
        half = 1.0 if way in ("tm1", "tm1up") else 0.5
        low, high = found.get(net, (x - half, x + half))
        found[net] = (min(low, x - half), max(high, x + half))
    # the four phases of a kind get tracks of one length, so that each drives the same wire;
    # a short one grows to the left, and to the right once it meets the cell's edge
    left = min(b.left for b in blocks)
    right = max(b.right for b in blocks)
    for group in PHASES:
        length = max(found[n][1] - found[n][0] for n in group)
        for n in group:
            low, high = found[n]
            low = max(left, high - length)
            found[n] = (low, max(high, low + length))
    found["gnd"] = found["vdd"] = (left - 1.0, right + 1.0)
    return found


def pack(nets, extent):
    rows = []
    for net in sorted(nets, key=lambda n: extent[n][0]):
        for row in rows:
            if extent[row[-1]][1] + END_SPACE <= extent[net][0]:
                row.append(net)
                break
        else:
            rows.append([net])
    return rows


def assign_tracks(terminals, extent):
    ways = {}
    for net, _, _, way in terminals:
        ways.setdefault(net, []).append(way)
    rails = ["gnd", "vdd"] + LINES
    fast = [n for n in FAST if n in ways]
    low = [n for n, w in ways.items() if set(w) & {"tm1up", "m5up"} and n not in rails + fast]
    clock = [n for n in CLOCK if n in ways]
    high = [n for n, w in ways.items() if set(w) & {"tm1", "m5"} and n not in rails + low + fast + clock]
    phases = [n for group in PHASES for n in group]
    rest = [n for n in ways if n not in rails + low + fast + high + phases + clock]
    below = [n for n in rest if ways[n].count("up") >= len(ways[n]) / 2]
    above = [n for n in rest if n not in below]
    # an empty row above the MIM leads' rows keeps their TopVia1 pads clear of the Metal5 leads
    # that end on the row above
    first = pack(LINES + fast, extent)
    if not any(set(LINES) <= set(row) for row in first):
        raise SystemExit("the four lines do not share one row")
    # an empty row between the fast rows halves their coupling to each other
    spread = [r for row in first for r in (row, [])]
    # the phases run side by side over the converters and latches, so they are spread too
    long = [r for row in pack(phases, extent) for r in (row, [])]
    return ([["gnd"]] + spread + pack(low, extent) + [[]] + pack(below, extent) + long
            + pack(above, extent) + pack(high, extent) + [r for row in pack(clock, extent) for r in ([], row)]
            + [["vdd"]])


def route(sheet, terminals, extent, rows, base):
    shapes = {}

    def wire(layer, net, x0, y0, x1, y1):
        sheet.rect(layer, x0, y0, x1, y1)
        shapes.setdefault(layer, {}).setdefault(net, []).append((x0, y0, x1, y1))

    level, track_y = base, {}
    for row in rows:
        width = WIDE_TRACK if row[:1] in (["gnd"], ["vdd"]) else TRACK
        for net in row:
            track_y[net] = level + width / 2
        level += width + TRACK_SPACE
    for net, ty in track_y.items():
        half = (WIDE_TRACK if net in ("gnd", "vdd") else TRACK) / 2
        wire("m4", net, extent[net][0], ty - half, extent[net][1], ty + half)

    for net, x, y, way in terminals:
        ty = track_y[net]
        if way == "rise":
            wire("m3", net, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
            sheet.square("via3", x, y, 0.19)
            wire("m4", net, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
            sheet.square("via4", x, y, 0.19)
            wire("m5", net, x - 0.13, y - 0.2, x + 0.13, ty + 0.2)
            sheet.square("via4", x, ty, 0.19)
        elif way == "up":
            wire("m3", net, x - 0.13, y - 0.15, x + 0.13, ty + 0.15)
            sheet.square("via3", x, ty, 0.19)
        elif way == "down":
            # a Metal3 landing large enough for its area rule, a Metal4 pad, then Metal5 down
            wire("m3", net, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
            sheet.square("via3", x, y, 0.19)
            wire("m4", net, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
            sheet.square("via4", x, y, 0.19)
            wire("m5", net, x - 0.13, ty - 0.2, x + 0.13, y + 0.2)
            sheet.square("via4", x, ty, 0.19)
        elif way in ("m5", "m5up"):
            wire("m5", net, x - 0.25, min(ty, y) - 0.3, x + 0.25, max(ty, y) + 0.3)
            sheet.square("via4", x, ty, 0.19)
        else:
            wire("tm1", net, x - 0.82, min(ty, y) - 0.82, x + 0.82, max(ty, y) + 0.82)
            sheet.square("topvia1", x, ty, 0.42)
            wire("m5", net, x - 0.82, ty - 0.82, x + 0.82, ty + 0.82)
            sheet.square("via4", x, ty, 0.19)
    return track_y, shapes, level


def lines_out(sheet, terminals, track_y, bottom, shapes):
    """Each line leaves straight down on Metal5 from its own pulse gate, all from one row."""
    ends = {}
    for net in LINES:
        xs = sorted(x for n, x, _, w in terminals if n == net and w == "up")
        x = xs[len(xs) // 2]
        ty = track_y[net]
        sheet.rect("m5", x - 0.5, bottom, x + 0.5, ty + 0.3)
        shapes.setdefault("m5", {}).setdefault(net, []).append((x - 0.5, bottom, x + 0.5, ty + 0.3))
        sheet.square("via4", x, ty, 0.19)
        sheet.top.shapes(sheet.layout.layer(*M5_LABEL)).insert(db.Text(net, nm(x), nm(bottom + 0.5)))
        ends[net] = x
    return ends


def check_shorts(sheet, shapes):
    """Routing of two nets on one layer closer than its spacing is a short or a DRC error; stop."""
    space = {"m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64}
    found = []
    for layer, nets in shapes.items():
        regions = {n: db.Region([db.Box(nm(a), nm(b), nm(c), nm(d)) for a, b, c, d in boxes]).merged()
                   for n, boxes in nets.items()}
        for net, region in regions.items():
            grown = region.sized(nm(space[layer] / 2) - 1)
            for other, second in regions.items():
                if other <= net:
                    continue
                touch = grown & second.sized(nm(space[layer] / 2) - 1)
                if not touch.is_empty():
                    box = touch.bbox()
                    found.append(f"{layer} {net} / {other} at {box.left / 1000:.2f}, {box.bottom / 1000:.2f}")
    if found:
        raise SystemExit("routing too close:\n" + "\n".join(found))


def draw_lo(path, schematic=SCHEMATIC):
    sheet = Sheet("lo")
    devices = read_devices(schematic)
    blocks = floorplan(sheet, devices)
    missing = sorted(set(devices) - devices.pop("placed") - {"placed"})
    if missing:
        raise SystemExit(f"devices of {SCHEMATIC} not placed: {' '.join(missing)}")
    terminals, upper_rows, lower_top = place(sheet, blocks)

    # the channel is sized from a dry run of the upper band, which is then drawn above it
    upper_terminals = trial_upper(upper_rows)
    extent = spans(terminals + upper_terminals, blocks)
    rows = assign_tracks(terminals + upper_terminals, extent)
    base = lower_top + BAND_CLEAR
    height = sum((WIDE_TRACK if r[:1] in (["gnd"], ["vdd"]) else TRACK) + TRACK_SPACE for r in rows)
    upper_terminals = draw_upper(sheet, upper_rows, base + height + CAP_CLEAR)
    terminals += upper_terminals

    track_y, shapes, _ = route(sheet, terminals, extent, rows, base)
    bottom = min(0.0, sheet.top.dbbox().bottom) - 1.0
    lines_out(sheet, terminals, track_y, bottom, shapes)
    caps = [e for _, placed, _ in upper_rows for e, _, _ in placed if isinstance(e, Cap)]
    caps += [e for b in blocks for e in b.caps]
    caps += [e for b in blocks for row in b.basement for e, _ in row if isinstance(e, Cap)]
    for element in caps:
        x0, y0, x1, y1 = element.box
        shapes.setdefault("m5", {}).setdefault(element.nets[1], []).append((x0, y0, x1, y1))
    check_shorts(sheet, shapes)
    for net in PORTS + PROBED:
        if net in LINES:
            continue
        sheet.label("m4", net, extent[net][0] + 0.6, track_y[net])
    sheet.write(path)
    return sheet, sheet.top.dbbox(), len(rows)


class Dry:
    """A sheet that draws nothing, for terminal positions."""

    def __init__(self, sheet):
        self.sheet = sheet

    @staticmethod
    def terminals(element, left, mirror=False):
        real = element.sheet
        element.sheet = Dry(real)
        found = element.draw(left, 0.0, mirror)
        element.sheet = real
        return found

    def __getattr__(self, name):
        return getattr(self.sheet, name)

    def rect(self, *args):
        pass

    def square(self, *args):
        pass

    def insert(self, *args):
        pass

    def up_to_m3(self, *args, **kwargs):
        pass


def trial_upper(upper_rows):
    """Terminals of upper rows drawn on a dry sheet."""
    terminals = []
    for _, placed, block in upper_rows:
        for element, left, _ in placed:
            real = element.sheet
            element.sheet = Dry(real)
            found = element.draw(left, 1000.0, block.mirror)
            element.sheet = real
            terminals += [(n, x, y, w if isinstance(element, Cap) else "down") for n, x, y, w in found]
    return terminals


# EXTRACTED NETLIST
# Magic gives every finger a device of its own; they are regrouped into the schematic's
# instances, which runs the benches several times faster. Nets keep the schematic's names.

def group_extracted(extracted, output, schematic=SCHEMATIC):
    cells = regroup.read_subcircuits([schematic])
    ports = cells["lo"][0]
    devices = []
    regroup.flatten(cells, "lo", {p: p for p in ports}, "", devices)
    lines = [line.rstrip("\n") for line in open(extracted)]
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    kept, grouped = regroup.regroup(lines[start + 1:end], devices)
    with open(output, "w") as out:
        out.write("* lo, extracted by Magic, fingers regrouped into the schematic's instances by layout/lo.py\n")
        out.write("\n".join(lines[1:start + 1] + kept + grouped + lines[end:]) + "\n")


def main(path="build/lo.gds", *extra):
    _, box, tracks = draw_lo(path, *extra)
    print(f"lo: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2, {tracks} track rows")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--group"]:
        group_extracted(*sys.argv[2:4])
    else:
        main(*sys.argv[1:3])
