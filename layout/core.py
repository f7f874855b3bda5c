# ----------------------------------------------------------------------------
# core.py  Drawn core of Taflo on SKY130
# ----------------------------------------------------------------------------

import struct
import sys
import zlib

import klayout.db as db

# ----------------------------------------------------------------------------
# Device sizes (um), as in cells/core.spice
# ----------------------------------------------------------------------------

# Mirror unit, its cascode on the same diffusion and width
UNIT_W           = 1.0
UNIT_L           = 20.0
CASCODE_L        = 2.0

# Switches and inverters
SWITCH_W         = 0.42
SWITCH_L         = 0.15
INVERTER_W       = 0.42
INVERTER_L       = 0.15
HIGH_BYPASS_W    = 2.1
GENERIC_BYPASS_W = 4.0
BYPASS_L         = 0.15

# Strings, strips in series groups
HIGH_STRIP_W     = 1.41
HIGH_STRIP_L     = 108.57
GENERIC_STRIP_W  = 1.5
GENERIC_STRIP_L  = 218.69
BASE_STRIPS      = 69
TRIM_STRIPS      = (32, 16, 8, 4, 2, 1)
DUMMY_STRIPS     = 2

# Capacitors, top plate reached by one met4 strap
C_SIDE           = 22.21
C_HOLD_SIDE      = 15.66
TOP_STRAP_WIDTH  = 0.6

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
NPC     = (95, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)
RPM     = (86, 20)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
LABEL   = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN     = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}


def nm(value):
    """Micrometres to integer nanometres on the 5 nm grid."""
    result = int(round(value * 1000))
    assert result % 5 == 0, f"{value} um is off the 5 nm grid"
    return result


def snap(value):
    """Nanometres rounded down to the 5 nm grid."""
    return (int(value) // 5) * 5


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------

class Canvas:
    """One top cell, drawn in nanometres, under a movable transform."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.trans = db.Trans()

    def index(self, spec):
        return self.layout.layer(spec[0], spec[1])

    def place(self, x, y, rotation=0):
        """Set the transform for the next device, origin and quarter turns."""
        self.trans = db.Trans(rotation, False, db.Vector(x, y))

    def home(self):
        self.trans = db.Trans()

    def point(self, x, y):
        p = self.trans * db.Point(x, y)
        return p.x, p.y

    def box(self, spec, x0, y0, x1, y1):
        assert x0 % 5 == 0 and y0 % 5 == 0 and x1 % 5 == 0 and y1 % 5 == 0, (spec, x0, y0, x1, y1)
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(spec)).insert(shape.transformed(self.trans))

    def cuts(self, spec, x0, y0, x1, y1, size, space):
        """Fill a region with square cuts, centred, at least one."""
        pitch = size + space
        count_x = max(1, (x1 - x0 - size) // pitch + 1)
        count_y = max(1, (y1 - y0 - size) // pitch + 1)
        start_x = x0 + snap((x1 - x0 - (count_x - 1) * pitch - size) / 2)
        start_y = y0 + snap((y1 - y0 - (count_y - 1) * pitch - size) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * pitch
                y = start_y + j * pitch
                self.box(spec, x, y, x + size, y + size)

    def label(self, metal, text, x, y):
        """Port label and pin mark on a metal, in the top cell."""
        p = self.trans * db.Point(x, y)
        self.cell.shapes(self.index(LABEL[metal])).insert(db.Text(text, db.Trans(p.x, p.y)))
        self.cell.shapes(self.index(PIN[metal])).insert(db.Box(p.x - 70, p.y - 70, p.x + 70, p.y + 70))

    def write(self, path):
        self.layout.write(path)


# ----------------------------------------------------------------------------
# Wires and vias
# ----------------------------------------------------------------------------

METALS = [LI, MET1, MET2, MET3, MET4]


def hwire(canvas, metal, x0, x1, y, width):
    canvas.box(metal, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)


def vwire(canvas, metal, x, y0, y1, width):
    canvas.box(metal, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def via(canvas, x, y, bottom, top):
    """Stack of cuts at one point from one metal up to another."""
    levels = METALS.index(bottom), METALS.index(top)
    for level in range(min(levels), max(levels)):
        if level == 0:
            canvas.box(MCON, x - 85, y - 85, x + 85, y + 85)
            canvas.box(LI, x - 85, y - 145, x + 85, y + 145)
            canvas.box(MET1, x - 145, y - 145, x + 145, y + 145)
        elif level == 1:
            canvas.box(VIA1, x - 75, y - 75, x + 75, y + 75)
            canvas.box(MET1, x - 160, y - 160, x + 160, y + 160)
            canvas.box(MET2, x - 160, y - 160, x + 160, y + 160)
        elif level == 2:
            canvas.box(VIA2, x - 100, y - 100, x + 100, y + 100)
            canvas.box(MET2, x - 185, y - 185, x + 185, y + 185)
            canvas.box(MET3, x - 250, y - 250, x + 250, y + 250)
        elif level == 3:
            canvas.box(VIA3, x - 100, y - 100, x + 100, y + 100)
            canvas.box(MET3, x - 250, y - 250, x + 250, y + 250)
            canvas.box(MET4, x - 165, y - 165, x + 165, y + 165)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

class Pin:
    """A met1 end that a channel can reach: x, the y of its outer edge, a net."""

    def __init__(self, x, y, net, width=230):
        self.x, self.y, self.net, self.width = x, y, net, width


def mos(canvas, kind, width, lengths, regions, heads, head_at=None):
    """Transistors in series on one diffusion, in the device frame.

    The channel runs along x and the width along y from 0. regions holds
    len(lengths) + 1 pairs (length, contacted) for the source and drain
    regions, heads holds 'top', 'bottom' or None for each gate's contact
    head, and head_at the x of each head's met1 pad (default its centre).
    Returns the centres of the regions and of the gates in the device
    frame, and the centre of each head's met1 pad in the canvas frame.
    """
    implant = NSDM if kind == "n" else PSDM
    x = 0
    centres, gates = [], []
    for i, (length, contacted) in enumerate(regions):
        centre = x + length // 2
        centres.append(centre)
        if contacted:
            count = max(1, (width - 120 + 170) // 340)
            span = count * 170 + (count - 1) * 170
            y = snap((width - span) / 2)
            for j in range(count):
                canvas.box(LICON, centre - 85, y + j * 340, centre + 85, y + j * 340 + 170)
            canvas.box(LI, centre - 85, -20, centre + 85, width + 20)
            count = max(1, (width - 120 + 190) // 360)
            span = count * 170 + (count - 1) * 190
            y = snap((width - span) / 2)
            for j in range(count):
                canvas.box(MCON, centre - 85, y + j * 360, centre + 85, y + j * 360 + 170)
            canvas.box(MET1, centre - 115, 0, centre + 115, width)
        x += length
        if i < len(lengths):
            gates.append((x, x + lengths[i]))
            x += lengths[i]
    canvas.box(DIFF, 0, 0, x, width)
    canvas.box(implant, -125, -125, x + 125, width + 125)
    if kind == "p":
        canvas.box(NWELL, -180, -180, x + 180, width + 180)

    # Move p heads 45 nm out: poly contacts keep 0.235 um from p diffusion
    shift = 45 if kind == "p" else 0
    pads = []
    for index, ((g0, g1), side) in enumerate(zip(gates, heads)):
        if side is None:
            canvas.box(POLY, g0, -130, g1, width + 130)
            pads.append(None)
            continue
        half = max(g1 - g0, 330) // 2
        centre = (g0 + g1) // 2
        h0, h1 = centre - half, centre + half
        if side == "top":
            base, sign = width, 1
        else:
            base, sign = 0, -1

        def band(a, b):
            return (base + sign * (a + shift), base + sign * (b + shift))

        y_low, y_high = (-130, width + 130)
        if side == "top":
            y_high = width + 440 + shift
        else:
            y_low = -440 - shift
        canvas.box(POLY, g0, y_low, g1, y_high)
        ya, yb = band(110, 440)
        canvas.box(POLY, h0, ya, h1, yb)
        count = max(1, (h1 - h0 - 160 + 170) // 340)
        span = count * 170 + (count - 1) * 170
        start = h0 + snap((h1 - h0 - span) / 2)
        ya, yb = band(190, 360)
        for j in range(count):
            canvas.box(LICON, start + j * 340, ya, start + j * 340 + 170, yb)
        canvas.box(LI, start - 80, ya, start + span + 80, yb)
        na, nb = band(90, 460)
        canvas.box(NPC, start - 100, na, start + span + 100, nb)
        at = centre if head_at is None or head_at[index] is None else head_at[index]
        canvas.box(MCON, at - 85, ya, at + 85, yb)
        ma, mb = band(160, 390)
        canvas.box(MET1, at - 145, ma, at + 145, mb)
        pads.append(canvas.point(at, base + sign * (275 + shift)))
    return centres, [(g0 + g1) // 2 for g0, g1 in gates], pads


def tap(canvas, kind, x0, y0, x1, y1):
    """Substrate or well tap strip, contacted along its length to met1."""
    canvas.box(TAP, x0, y0, x1, y1)
    if kind == "p":
        canvas.box(PSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    else:
        canvas.box(NSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        canvas.box(NWELL, x0 - 180, y0 - 180, x1 + 180, y1 + 180)
    # Keep 0.12 um of tap beyond the contacts along the strip
    along_x = x1 - x0 >= y1 - y0
    inset_x, inset_y = (120, 60) if along_x else (60, 120)
    canvas.cuts(LICON, x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y, 170, 170)
    canvas.box(LI, x0, y0, x1, y1)
    canvas.cuts(MCON, x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y, 170, 190)
    canvas.box(MET1, x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# Resistor strips and capacitors
# ----------------------------------------------------------------------------

def high_strip(canvas, x0, y0, length):
    """High-poly strip 1.41 um wide as Magic's generator draws it.

    Returns the strip's total height. The implant, RPM and NPC layers are
    drawn over the whole array by the caller.
    """
    width = nm(HIGH_STRIP_W)
    top = y0 + length + 4160
    canvas.box(POLY, x0, y0, x0 + width, top)
    canvas.box(POLYRES, x0, y0 + 2080, x0 + width, top - 2080)
    for xa in (255, 965):
        canvas.box(LICON, x0 + xa, y0 + 80, x0 + xa + 190, y0 + 2080)
        canvas.box(LICON, x0 + xa, top - 2080, x0 + xa + 190, top - 80)
    canvas.box(LI, x0, y0, x0 + width, y0 + 2160)
    canvas.box(LI, x0, top - 2160, x0 + width, top)
    for i in range(4):
        for j in range(6):
            xa = x0 + 80 + i * 360
            canvas.box(MCON, xa, top - 270 - j * 360, xa + 170, top - 100 - j * 360)
            canvas.box(MCON, xa, y0 + 100 + j * 360, xa + 170, y0 + 270 + j * 360)
    canvas.box(MET1, x0 + 50, y0 + 30, x0 + 1360, y0 + 2135)
    canvas.box(MET1, x0 + 50, top - 2135, x0 + 1360, top - 30)
    return top - y0


def generic_strip(canvas, x0, y0, length):
    """Generic-poly strip 1.5 um wide as Magic's generator draws it."""
    width = nm(GENERIC_STRIP_W)
    top = y0 + length + 4300
    canvas.box(POLY, x0, y0, x0 + width, top)
    canvas.box(POLYRES, x0, y0 + 2150, x0 + width, top - 2150)
    for i in range(4):
        xa = x0 + 155 + i * 340
        canvas.box(LICON, xa, y0 + 80, xa + 170, y0 + 250)
        canvas.box(LICON, xa, top - 250, xa + 170, top - 80)
    canvas.box(NPC, x0 + 55, y0 - 20, x0 + 1445, y0 + 350)
    canvas.box(NPC, x0 + 55, top - 350, x0 + 1445, top + 20)
    canvas.box(LI, x0, y0 + 80, x0 + width, y0 + 250)
    canvas.box(LI, x0 + 80, y0 + 250, x0 + 1420, y0 + 2065)
    canvas.box(LI, x0, top - 250, x0 + width, top - 80)
    canvas.box(LI, x0 + 80, top - 2065, x0 + 1420, top - 250)
    for i in range(4):
        for j in range(6):
            xa = x0 + 125 + i * 360
            canvas.box(MCON, xa, top - 260 - j * 360, xa + 170, top - 90 - j * 360)
            canvas.box(MCON, xa, y0 + 90 + j * 360, xa + 170, y0 + 260 + j * 360)
    canvas.box(MET1, x0 + 50, y0 + 20, x0 + 1450, y0 + 2125)
    canvas.box(MET1, x0 + 50, top - 2125, x0 + 1450, top - 20)
    return top - y0


def mim(canvas, x0, y0, side):
    """MIM capacitor with its capm corner at x0, y0: met3 bottom, met4 top.

    Returns the x of the top plate's met4 strap, down the middle.
    """
    x1, y1 = x0 + side, y0 + side
    centre = x0 + snap(side / 2)
    strap = nm(TOP_STRAP_WIDTH)
    canvas.box(CAPM, x0, y0, x1, y1)
    canvas.box(MET3, x0 - 200, y0 - 200, x1 + 200, y1 + 200)

    # Draw one strap in place of the generator's full met4 plate
    # Magic counts met4 over met3 as coupling, by area and by edge, even
    # where capm lies between them. signoff extract of one 22.21 um MIM gave
    # 42 fF (4.2 % of C) for the full plate and 4 fF for one strap. capm
    # itself spreads the current.
    canvas.box(MET4, centre - strap // 2, y0 + 195, centre + strap // 2, y1 - 195)
    canvas.cuts(VIA3, centre - 100, y0 + 300, centre + 100, y1 - 300, 200, 200)
    return centre


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

TRACK_PITCH   = 700
CLUSTER_PITCH = 2100
TRACK_MARGIN  = 700
STUB_CLEAR    = 600


class Channel:
    """Met2 tracks between pins that reach them on met1 from either side.

    Each net gets one track over the span of its pins, by the left-edge
    rule. near pins come from the channel's edge side, far pins from the
    other side, and reach points drop a via onto a line that crosses the
    channel (met1 or met3). A far pin with y None starts at the far edge.
    """

    def __init__(self, near=(), far=(), reach=(), pitch=TRACK_PITCH):
        self.near, self.far, self.reach = list(near), list(far), list(reach)
        self.pitch = pitch
        spans = {}
        for pin in self.near + self.far:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        for x, net, layer in self.reach:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        count = {}
        for pin in self.near + self.far:
            count[pin.net] = count.get(pin.net, 0) + 1
        for x, net, layer in self.reach:
            count[net] = count.get(net, 0) + 1
        for net, number in count.items():
            assert number > 1, f"net {net} has one pin in a channel"

        ends = []
        self.track = {}
        for net in sorted(spans, key=lambda name: spans[name]):
            low, high = spans[net]
            for index, end in enumerate(ends):
                if end + 160 + 400 + 160 <= low:
                    ends[index] = high
                    self.track[net] = index
                    break
            else:
                ends.append(high)
                self.track[net] = len(ends) - 1
        self.spans = spans
        self.count = len(ends)
        self.depth = 2 * TRACK_MARGIN + (self.count - 1) * self.pitch
        self.check()

    def check(self):
        for pins in (self.near, self.far):
            xs = sorted(pin.x for pin in pins)
            for a, b in zip(xs, xs[1:]):
                assert b - a >= 460, f"pins at {a} and {b} too close"
        for a in self.near:
            for b in self.far:
                if abs(a.x - b.x) < STUB_CLEAR:
                    assert self.track[a.net] < self.track[b.net] or a.net == b.net, \
                        f"stubs of {a.net} and {b.net} cross at {a.x}"

    def level(self, net, edge, direction):
        return edge + direction * (TRACK_MARGIN + self.track[net] * self.pitch)

    def draw(self, canvas, edge, direction):
        far_edge = edge + direction * self.depth
        for net, (low, high) in self.spans.items():
            hwire(canvas, MET2, low - 160, high + 160, self.level(net, edge, direction), 300)
        for pin in self.near + self.far:
            y = self.level(pin.net, edge, direction)
            start = pin.y if pin.y is not None else far_edge
            vwire(canvas, MET1, pin.x, start, y, pin.width)
            via(canvas, pin.x, y, MET1, MET2)
        for x, net, layer in self.reach:
            via(canvas, x, self.level(net, edge, direction), MET2, layer)
        return far_edge


# ----------------------------------------------------------------------------
# Resistor strings
# ----------------------------------------------------------------------------

def interleave(groups, start_right):
    """Chain order of the strips over array slots.

    Each trim group, smallest first, takes the free slots nearest to evenly
    spread targets, so that every group's centroid sits near the array
    centre. The base group takes the rest. Groups then run alternately
    right to left and left to right, so that a group ends next to the start
    of the following one.
    """
    total = sum(groups)
    free = set(range(total))
    slots = [None] * len(groups)
    for index in sorted(range(1, len(groups)), key=lambda i: groups[i]):
        size = groups[index]
        chosen = []
        for i in range(size):
            target = (i + 0.5) * total / size - 0.5
            best = min(free, key=lambda s: (abs(s - target), s if target < total / 2 else -s))
            free.remove(best)
            chosen.append(best)
        slots[index] = chosen
    slots[0] = sorted(free)
    order = []
    for index, chosen in enumerate(slots):
        backwards = (index % 2 == 0) == start_right
        ordered = sorted(chosen, reverse=backwards)
        order.extend(ordered)
    return order


def string_nets(groups, start, end, taps, prefix):
    """Net of every node of a series string: node j joins strips j-1 and j."""
    total = sum(groups)
    nets = [f"{prefix}{j}" for j in range(total + 1)]
    nets[0], nets[total] = start, end
    position = 0
    for size, tap in zip(groups[:-1], taps):
        position += size
        nets[position] = tap
    return nets


def string_pins(order, nets, slot_x, head_y, dummies, slots):
    """Top and bottom head pins of every strip, dummies on VSS."""
    top, bottom = [], []
    for k, position in enumerate(order):
        x = slot_x(position + dummies)
        first, second = nets[k], nets[k + 1]
        if k % 2:
            first, second = second, first
        top.append(Pin(x, head_y[1], first, 300))
        bottom.append(Pin(x, head_y[0], second, 300))
    for slot in list(range(dummies)) + list(range(slots - dummies, slots)):
        top.append(Pin(slot_x(slot), head_y[1], "VSS", 300))
        bottom.append(Pin(slot_x(slot), head_y[0], "VSS", 300))
    return top, bottom


def exits(bottom_pins, taps, pitch):
    """One mid-gap x for each tap net, beside one of its strips."""
    used, chosen = set(), {}
    for net in taps:
        xs = sorted(pin.x for pin in bottom_pins if pin.net == net)
        for x in (xs[0] - pitch // 2, xs[-1] + pitch // 2, xs[0] + pitch // 2, xs[-1] - pitch // 2):
            if x not in used:
                used.add(x)
                chosen[net] = x
                break
        assert net in chosen, f"no exit for {net}"
    return chosen


def free_window(blocked, low, high, width, centre):
    """Left x of a window of the given width clear of blocked xs, near centre."""
    candidates = range(low, high - width, 100)
    good = [x for x in candidates
            if all(b < x - STUB_CLEAR or b > x + width + STUB_CLEAR for b in blocked)]
    assert good, "no free window"
    return min(good, key=lambda x: abs(x + width // 2 - centre))


# ----------------------------------------------------------------------------
# Floor plan (nm)
# ----------------------------------------------------------------------------

HIGH_PITCH     = 2000
GENERIC_PITCH  = 2000
LINE_WIDTH     = 3000
REGION         = 490
WIDE_REGION    = 690
UNIT_REGION    = 290
UNIT_GAP       = 1000
CHAIN_NETS     = ["VREF", "PAIR1", "FEED", "PAIR2", "VREF", "PAIR3", "FEED", "B", "A", "FEED"]
CHAIN_GATES    = ["SELECT_REF1", "SELECT_FEED1", "SELECT_FEED2", "SELECT_REF2", "SELECT_REF3",
                  "SELECT_FEED3", "CHARGE_B", "RESET", "CHARGE"]
MIRROR_NETS    = ["VDD", "PAIR1", "PAIR2", "PAIR3", "PAIR3", "PAIR2", "PAIR1", "VDD"]
HIGH_TAPS      = ["HIGH5", "HIGH4", "HIGH3", "HIGH2", "HIGH1", "HIGH0"]
GENERIC_TAPS   = ["GENERIC5", "GENERIC4", "GENERIC3", "GENERIC2", "GENERIC1", "GENERIC0"]
BYPASS         = ["BYPASS5", "BYPASS4", "BYPASS3", "BYPASS2", "BYPASS1", "BYPASS0"]
CODES          = ["CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0"]


def inverter_plan():
    """Offsets of one code inverter: P-tap, nfet, pfet, N-tap, left to right."""
    length = nm(INVERTER_L)
    n_x = 1000
    p_x = n_x + REGION + length + WIDE_REGION + 1200
    ntap_x = p_x + WIDE_REGION + length + REGION + 600
    return {
        "n_x": n_x, "p_x": p_x, "ntap_x": ntap_x,
        "n_gate": n_x + REGION + length // 2,
        "p_gate": p_x + WIDE_REGION + length // 2,
        "pins": [(200, "VSS"), (n_x + REGION // 2, "VSS"),
                 (n_x + REGION + length + WIDE_REGION // 2, "OUT"), (p_x + WIDE_REGION // 2, "OUT"),
                 (p_x + WIDE_REGION + length + REGION // 2, "VDD"), (ntap_x + 200, "VDD")],
        "pitch": ntap_x + 400 + 180 + 1000,
    }


def build(path):
    """Draw the core and write it to path; returns the canvas."""
    canvas = Canvas("core")
    groups = [BASE_STRIPS] + list(TRIM_STRIPS)
    assert all(sum(groups[:i + 1]) % 2 for i in range(len(groups) - 1)), \
        "every tap must fall at the strips' bottom ends"
    slots = sum(groups) + 2 * DUMMY_STRIPS
    high_l, generic_l = nm(HIGH_STRIP_L), nm(GENERIC_STRIP_L)
    high_w, generic_w = nm(HIGH_STRIP_W), nm(GENERIC_STRIP_W)
    high_h, generic_h = high_l + 4160, generic_l + 4300
    switch_w, switch_l = nm(SWITCH_W), nm(SWITCH_L)
    bypass_l = nm(BYPASS_L)
    unit_w = nm(UNIT_W)
    unit_height = 2 * UNIT_REGION + nm(CASCODE_L) + UNIT_GAP + nm(UNIT_L)

    # Columns
    left_line = LINE_WIDTH // 2
    high_x0 = LINE_WIDTH + 3000
    high_x1 = high_x0 + (slots - 1) * HIGH_PITCH + high_w
    spine = high_x1 + 3000
    b_line = high_x1 + 6000
    vdd_line = high_x1 + 8500
    generic_x0 = high_x1 + 12000
    generic_x1 = generic_x0 + (slots - 1) * GENERIC_PITCH + generic_w
    right_line = generic_x1 + 3000 + LINE_WIDTH // 2

    def high_x(slot):
        return high_x0 + slot * HIGH_PITCH + high_w // 2 - 5

    def generic_x(slot):
        return generic_x0 + slot * GENERIC_PITCH + generic_w // 2

    # Strings in chain order
    high_order = interleave(groups, start_right=True)
    generic_order = interleave(groups, start_right=False)
    high_nets = string_nets(groups, "VREF", "VSS", HIGH_TAPS, "HIGH_NODE")
    generic_nets = string_nets(groups, "B", "VSS", GENERIC_TAPS, "GENERIC_NODE")
    high_top, high_bottom = string_pins(high_order, high_nets, high_x, (None, None), DUMMY_STRIPS, slots)
    generic_top, generic_bottom = string_pins(generic_order, generic_nets, generic_x, (None, None),
                                              DUMMY_STRIPS, slots)
    high_exit = exits(high_bottom, HIGH_TAPS, HIGH_PITCH)
    generic_exit = exits(generic_bottom, GENERIC_TAPS, GENERIC_PITCH)

    # Bypass stacks, clear of the tap exits
    step = REGION + bypass_l
    stack_length = 7 * REGION + 6 * bypass_l
    high_stack_x = free_window(list(high_exit.values()), high_x0 + 2000, high_x1 - 2000,
                               stack_length + 1500, (high_x0 + high_x1) // 2) + 1500
    generic_stack_x = free_window(list(generic_exit.values()), generic_x0 + 2000, generic_x1 - 2000,
                                  stack_length + 1500, (generic_x0 + generic_x1) // 2) + 1500

    def stack_pins(x, nets):
        pins = [Pin(x + i * step + REGION // 2, None, net) for i, net in enumerate(nets)]
        return pins + [Pin(x - 1000, None, "VSS", 300)]

    def gate_pins(x, nets):
        return [Pin(x + REGION + i * step + bypass_l // 2, None, net) for i, net in enumerate(nets)]

    # Code inverters right of the spine
    inverter = inverter_plan()
    inverter_x0 = vdd_line + 3000
    inverter_pins = []
    for i, net in enumerate(BYPASS):
        x = inverter_x0 + i * inverter["pitch"]
        inverter_pins += [Pin(x + offset, None, net if name == "OUT" else name,
                              300 if offset in (200, inverter["ntap_x"] + 200) else 230)
                          for offset, name in inverter["pins"]]

    # Channels under the strings
    def nearest(x, lines):
        return min(lines, key=lambda line: abs(line - x))

    bus = Channel(near=gate_pins(high_stack_x, BYPASS) + gate_pins(generic_stack_x, BYPASS),
                  far=inverter_pins,
                  reach=[(left_line, "VSS", MET1), (spine, "VSS", MET1), (right_line, "VSS", MET1),
                         (vdd_line, "VDD", MET3)])
    high_switch = Channel(near=stack_pins(high_stack_x, HIGH_TAPS + ["VSS"]),
                          far=[Pin(x, None, net) for net, x in high_exit.items()],
                          reach=[(nearest(high_stack_x, (left_line, spine)), "VSS", MET1)])
    generic_switch = Channel(near=stack_pins(generic_stack_x, GENERIC_TAPS + ["VSS"]),
                             far=[Pin(x, None, net) for net, x in generic_exit.items()],
                             reach=[(nearest(generic_stack_x, (spine, right_line)), "VSS", MET1)])
    high_channel = Channel(near=high_bottom, far=[Pin(x, None, net) for net, x in high_exit.items()],
                           reach=[(left_line, "VSS", MET1), (spine, "VSS", MET1)])
    generic_channel = Channel(near=generic_bottom, far=[Pin(x, None, net) for net, x in generic_exit.items()],
                              reach=[(spine, "VSS", MET1), (right_line, "VSS", MET1)])

    # Rows under the strings, bottom up
    inverter_y = 3000
    bus_far = inverter_y + 720
    bus_edge = bus_far + bus.depth
    stack_y = bus_edge + 600
    high_stack_w, generic_stack_w = nm(HIGH_BYPASS_W), nm(GENERIC_BYPASS_W)
    array_y = max(stack_y + high_stack_w + 300 + high_switch.depth + high_channel.depth + 100,
                  stack_y + generic_stack_w + 300 + generic_switch.depth + generic_channel.depth + 100)
    high_meet = array_y - 100 - high_channel.depth
    generic_meet = array_y - 100 - generic_channel.depth

    # Cluster columns, right-aligned on the spine
    hold_x1 = high_x1 - 1000
    hold_x0 = hold_x1 - nm(C_HOLD_SIDE)
    cap_x1 = hold_x0 - 2000
    cap_x0 = cap_x1 - nm(C_SIDE)
    cap_centre = cap_x0 + snap(nm(C_SIDE) / 2)
    hold_centre = hold_x0 + snap(nm(C_HOLD_SIDE) / 2)
    cap_tab = cap_x0 + snap(nm(C_SIDE) / 4)
    transfer_x = cap_x0 - 200 - 2500 - 2 * REGION - switch_l
    chain_x = transfer_x - 1500 - (10 * REGION + 9 * switch_l)
    pitch = unit_w + 1000
    pcasc_x = chain_x - 3000
    last = pcasc_x - 1700
    mirror_x = last - 7 * pitch - unit_w
    unit_x = [mirror_x + i * pitch + unit_w for i in range(8)]
    pbias_x = mirror_x - 2000
    vref_port_x = mirror_x - 3000

    # Cluster channel: device pins from above, VREF from below
    mirror_pins = [Pin(unit_x[i] - unit_w // 2, None, MIRROR_NETS[i]) for i in range(1, 7)]
    switch_pins = [Pin(chain_x + i * (REGION + switch_l) + REGION // 2, None, net)
                   for i, net in enumerate(CHAIN_NETS)]
    switch_pins += [Pin(transfer_x + REGION // 2, None, "A"),
                    Pin(transfer_x + REGION + switch_l + REGION // 2, None, "VFVC"),
                    Pin(chain_x - 1000, None, "VSS", 300)]
    plate_pins = [Pin(cap_centre, None, "A", 300), Pin(cap_tab, None, "B", 300),
                  Pin(hold_centre, None, "VFVC", 300)]
    vref_port = Pin(vref_port_x, None, "VREF", 300)
    cluster_far = mirror_pins + switch_pins + plate_pins + [vref_port]
    vref_pin = [pin for pin in high_top if pin.net == "VREF"][0]
    gaps = [high_x(slot) + HIGH_PITCH // 2 for slot in range(slots - 1)]
    gaps = [x for x in gaps if all(abs(x - pin.x) >= STUB_CLEAR for pin in cluster_far)]
    vref_exit = min(gaps, key=lambda x: abs(x - vref_pin.x))
    high_top_channel = Channel(near=high_top, far=[Pin(vref_exit, None, "VREF")],
                               reach=[(left_line, "VSS", MET1), (spine, "VSS", MET1)])
    generic_top_channel = Channel(near=generic_top,
                                  reach=[(spine, "VSS", MET1), (right_line, "VSS", MET1), (b_line, "B", MET1)])
    # Space the cluster's tracks wider: the pair nodes step by 0.2 V at each rotation
    cluster = Channel(near=[Pin(vref_exit, None, "VREF")], far=cluster_far, reach=[(spine, "VSS", MET1)],
                      pitch=CLUSTER_PITCH)

    # Cluster under the top edge, so that only VREF runs far
    high_top_y = array_y + high_h
    generic_top_y = array_y + generic_h
    high_top_far = high_top_y + 100 + high_top_channel.depth
    generic_top_far = generic_top_y + 100 + generic_top_channel.depth
    rail_height = unit_height + 950
    cluster_height = max(2300 + nm(C_SIDE) + 200, rail_height + 300)
    top = max(generic_top_far, high_top_far + cluster.depth + 700 + cluster_height) + 4000
    top = snap(top / 10) * 10
    device_y = top - 4000 - cluster_height
    cluster_edge = device_y - 700 - cluster.depth
    cap_y0 = device_y + 2300
    exit_y = device_y + 300
    rail_top = device_y + rail_height

    # Supply lines with substrate taps
    for x in (left_line, spine, right_line):
        vwire(canvas, MET1, x, bus_far, top, LINE_WIDTH)
        tap(canvas, "p", x - 400, bus_far + 500, x + 400, top - 500)
    canvas.label(MET1, "VSS", left_line, top - 1000)

    # R_H array
    for slot in range(slots):
        high_strip(canvas, high_x0 + slot * HIGH_PITCH, array_y, high_l)
    for layer, margin in ((RPM, 200), (PSDM, 110), (NPC, 95)):
        canvas.box(layer, high_x0 - margin, array_y - margin, high_x1 + margin, high_top_y + margin)
    for pin in high_bottom:
        pin.y = array_y + 30
    for pin in high_top:
        pin.y = high_top_y - 30

    # R_G array
    for slot in range(slots):
        generic_strip(canvas, generic_x0 + slot * GENERIC_PITCH, array_y, generic_l)
    for pin in generic_bottom:
        pin.y = array_y + 20
    for pin in generic_top:
        pin.y = generic_top_y - 20

    # Bypass stacks and their taps
    for x, w, channel in ((high_stack_x, high_stack_w, high_switch),
                          (generic_stack_x, generic_stack_w, generic_switch)):
        canvas.place(x, stack_y)
        mos(canvas, "n", w, [bypass_l] * 6, [(REGION, True)] * 7, ["bottom"] * 6)
        canvas.home()
        tap(canvas, "p", x - 1300, stack_y, x - 700, stack_y + w)
        for pin in channel.near:
            pin.y = stack_y + w
    for pin in bus.near:
        pin.y = stack_y - 390

    # Code inverters, input from below
    length = nm(INVERTER_L)
    for i, code in enumerate(CODES):
        x = inverter_x0 + i * inverter["pitch"]
        n_x, p_x, ntap_x = x + inverter["n_x"], x + inverter["p_x"], x + inverter["ntap_x"]
        tap(canvas, "p", x, inverter_y, x + 400, inverter_y + 420)
        canvas.place(n_x, inverter_y)
        mos(canvas, "n", nm(INVERTER_W), [length], [(REGION, True), (WIDE_REGION, True)], ["bottom"])
        canvas.place(p_x, inverter_y)
        mos(canvas, "p", nm(INVERTER_W), [length], [(WIDE_REGION, True), (REGION, True)], ["bottom"])
        canvas.home()
        tap(canvas, "n", ntap_x, inverter_y, ntap_x + 400, inverter_y + 420)
        canvas.box(NWELL, p_x - 180, inverter_y - 300, ntap_x + 580, inverter_y + 720)
        n_gate, p_gate = x + inverter["n_gate"], x + inverter["p_gate"]
        canvas.box(MET1, n_gate - 145, inverter_y - 435, p_gate + 145, inverter_y - 160)
        vwire(canvas, MET1, n_gate, 0, inverter_y - 160, 230)
        canvas.label(MET1, code, n_gate, 300)
    for pin in bus.far:
        pin.y = inverter_y + 420

    # Channels of the strings
    high_channel.draw(canvas, array_y - 100, -1)
    generic_channel.draw(canvas, array_y - 100, -1)
    high_switch.draw(canvas, high_meet - high_switch.depth, 1)
    generic_switch.draw(canvas, generic_meet - generic_switch.depth, 1)
    bus.draw(canvas, bus_edge, -1)
    high_top_channel.draw(canvas, high_top_y + 100, 1)
    generic_top_channel.draw(canvas, generic_top_y + 100, 1)

    # Mirror units, D 1 2 3 3 2 1 D
    regions = [(UNIT_REGION, True), (UNIT_GAP, False), (UNIT_REGION, True)]
    pads = []
    for x in unit_x:
        canvas.place(x, device_y, 1)
        pads.append(mos(canvas, "p", unit_w, [nm(CASCODE_L), nm(UNIT_L)], regions, ["bottom", "top"])[2])
        canvas.home()
    for cascode, unit in pads[1:7]:
        via(canvas, *cascode, MET1, MET2)
        via(canvas, *unit, MET1, MET2)
    pcasc_y, pbias_y = pads[1][0][1], pads[1][1][1]
    first = unit_x[0]

    # Dummies on VDD
    (first_cascode, first_unit), (last_cascode, last_unit) = pads[0], pads[7]
    vwire(canvas, MET1, mirror_x - 1000, device_y + 30, rail_top, 230)
    canvas.box(MET1, mirror_x - 1115, device_y + 30, mirror_x + 100, device_y + 260)
    canvas.box(MET1, first_unit[0] - 115, first_unit[1] - 145, first_unit[0] + 115, rail_top)
    canvas.box(MET1, first - 100, device_y + 30, first_cascode[0] + 115, first_cascode[1] + 145)
    vwire(canvas, MET1, last + 1000, device_y + 30, rail_top, 230)
    canvas.box(MET1, last - 100, device_y + 30, last + 1115, device_y + 260)
    canvas.box(MET1, last_cascode[0] - 115, device_y + 30, last_cascode[0] + 115, last_cascode[1] + 145)
    canvas.box(MET1, last_unit[0] - 115, last_unit[1] - 145, last_unit[0] + 115, rail_top)

    # VDD rail and N-taps on three sides
    canvas.box(MET1, mirror_x - 1115, device_y + unit_height - 260, last + 1115, rail_top)
    tap(canvas, "n", mirror_x - 1200, device_y, mirror_x - 800, rail_top - 1000)
    tap(canvas, "n", last + 800, device_y, last + 1200, rail_top - 1000)
    tap(canvas, "n", mirror_x, device_y + unit_height + 500, last, rail_top)
    canvas.box(NWELL, mirror_x - 1500, device_y - 500, last + 1600, rail_top + 300)

    # Bias lines to the top edge
    hwire(canvas, MET2, pbias_x - 150, unit_x[6] - unit_w, pbias_y, 320)
    vwire(canvas, MET2, pbias_x, pbias_y - 160, top, 300)
    hwire(canvas, MET2, unit_x[1], pcasc_x + 150, pcasc_y, 320)
    vwire(canvas, MET2, pcasc_x, pcasc_y - 160, top, 300)
    canvas.label(MET2, "PBIAS", pbias_x, top - 300)
    canvas.label(MET2, "PCASC", pcasc_x, top - 300)

    # Selection, steering, reset and transfer switches
    canvas.place(chain_x, device_y)
    chain_gates = mos(canvas, "n", switch_w, [switch_l] * 9, [(REGION, True)] * 10, ["top"] * 9)[1]
    canvas.place(transfer_x, device_y)
    transfer_gate = mos(canvas, "n", switch_w, [switch_l], [(REGION, True)] * 2, ["top"])[1]
    canvas.home()
    tap(canvas, "p", chain_x - 1300, device_y, chain_x - 700, device_y + switch_w)
    gate_lines = [(chain_x + gate, name) for gate, name in zip(chain_gates, CHAIN_GATES)]
    for x, name in gate_lines + [(transfer_x + transfer_gate[0], "TRANSFER")]:
        vwire(canvas, MET1, x, device_y + switch_w + 160, top, 230)
        canvas.label(MET1, name, x, top - 300)

    # C and C_H on one met3 bottom plate
    mim(canvas, cap_x0, cap_y0, nm(C_SIDE))
    mim(canvas, hold_x0, cap_y0, nm(C_HOLD_SIDE))
    canvas.box(MET3, cap_x1, cap_y0 - 200, hold_x0, cap_y0 + nm(C_HOLD_SIDE) + 200)
    for x in (cap_centre, hold_centre):
        canvas.box(MET4, x - 300, exit_y - 165, x + 300, cap_y0 + 1000)
        via(canvas, x, exit_y, MET1, MET4)
    canvas.box(MET3, cap_tab - 300, exit_y - 250, cap_tab + 300, cap_y0)
    via(canvas, cap_tab, exit_y, MET1, MET3)
    canvas.box(MET4, hold_centre - 300, cap_y0 + nm(C_HOLD_SIDE) - 1000, hold_centre + 300, top)
    canvas.label(MET4, "VFVC", hold_centre, top - 300)

    # B to the R_G string
    canvas.box(MET3, hold_x1, cap_y0 + 500, b_line + 300, cap_y0 + 1500)
    via(canvas, b_line, cap_y0 + 1000, MET1, MET3)
    b_level = generic_top_channel.level("B", generic_top_y + 100, 1)
    vwire(canvas, MET1, b_line, cap_y0 + 1000, b_level, 500)

    # Cluster channel
    for pin in mirror_pins:
        pin.y = device_y + 30
    for pin in switch_pins:
        pin.y = device_y
    for pin in plate_pins:
        pin.y = exit_y
    vref_port.y = top
    cluster.near[0].y = high_top_far
    cluster.draw(canvas, cluster_edge, 1)
    canvas.label(MET1, "VREF", vref_port_x, top - 300)

    # VDD from the mirror rail to the inverters
    riser = snap((mirror_x + last) / 2)
    vwire(canvas, MET1, riser, rail_top, top - 1500, 500)
    via(canvas, riser, top - 1500, MET1, MET3)
    hwire(canvas, MET3, riser - 500, vdd_line + 1000, top - 1500, 2000)
    vwire(canvas, MET3, vdd_line, bus.level("VDD", bus_edge, -1) - 250, top - 1500, 2000)
    canvas.label(MET3, "VDD", riser, top - 1500)

    canvas.write(path)
    return canvas


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

HIDDEN = [NSDM, PSDM, NPC, RPM, POLYRES, MCON, LICON, VIA1, VIA2, VIA3]


def picture(gds, png):
    """Render the layout to a PNG and mark it as generated."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    hidden = {f"{layer}/{datatype}" for layer, datatype in HIDDEN}
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if f"{properties.source_layer}/{properties.source_datatype}" in hidden:
            properties.visible = False
        layers.next()
    view.zoom_fit()
    view.save_image(png, 1400, 700)

    # Add a text chunk after the header
    with open(png, "rb") as image:
        data = image.read()
    text = b"Comment\0Generated by layout/core.py --png from " + gds.encode() + b". Do not edit."
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    with open(png, "wb") as image:
        image.write(data[:33] + chunk + data[33:])


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if not arguments or arguments[0].startswith("-"):
        raise SystemExit("usage: core.py OUTPUT.gds [--png PICTURE.png]")
    build(arguments[0])
    if "--png" in arguments:
        picture(arguments[0], arguments[arguments.index("--png") + 1])
