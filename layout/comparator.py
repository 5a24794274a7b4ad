# ==============================================================================
# comparator.py   layout of the preamplified dual-tail comparator
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules of sky130A, in nm
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),  "diff":    (65, 20),  "tap":     (65, 44),
    "poly":    (66, 20),  "licon":   (66, 44),  "npc":     (95, 20),
    "polyres": (66, 13),  "rpm":     (86, 20),  "li":      (67, 20),
    "mcon":    (67, 44),  "met1":    (68, 20),  "via":     (68, 44),
    "met2":    (69, 20),  "via2":    (69, 44),  "met3":    (70, 20),
    "via3":    (70, 44),  "met4":    (71, 20),  "capm":    (89, 44),
    "nsdm":    (93, 44),  "psdm":    (94, 20),  "lvtn":    (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

CUT          = 170    # licon and mcon
CUT_PITCH    = 360
SD           = 300    # source or drain between gates, and at the ends
END_CAP      = 130
BAR_GAP      = 170    # diffusion to the gate bar
BAR_HEIGHT   = 330
BAR_MIN      = 330
TAP_WIDTH    = 410
M1_WIDTH     = 260
TRACK        = 140    # met2 channel track, widened to LANDING at its vias
LANDING      = 300
TRACK_STEP   = 460
SPINE        = 400    # met3 riser
SPINE_STEP   = 800
SPINE_SEARCH = 100    # step between a riser's candidate places
PLATE_CLEAR  = 1000   # riser to a capacitor row's met3 plate
PLATE_MARGIN = 300    # bottom plate beyond its capm
MIM_INSET    = 1500   # top plate's met4 inside its capm
IMPLANT      = 125
LVT_ENCL     = 180
WELL_ENCL    = 300
VIA          = 150
VIA2         = 200
VIA3         = 200
VIA3_STEP    = 450


def nm(um):
    return int(round(um * 200)) * 5


def centred(low, high, size, pitch):
    """Centres of as many cuts of size at pitch as fit between low and high."""
    count = max(1, (high - low - size) // pitch + 1)
    first = (low + high - (count - 1) * pitch) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = self.layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = TEXT[name] if purpose == "text" else LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.box(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(metal, "text")).insert(db.Text(text, x, y))

    def close_gaps(self, name, gap):
        """Fill notches and gaps under gap on one layer, for the implant, NPC and met2 spacing rules."""
        layer = self.layer(name)
        region = db.Region(self.cell.shapes(layer)).merged()
        region = region.sized(gap // 2).sized(-(gap // 2))
        self.cell.shapes(layer).clear()
        self.cell.shapes(layer).insert(region)


# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

def contact_column(canvas, x, y1, y2, reach="full"):
    """licon and li up a stripe from y1 to y2, with mcon on every cut; returns where its met1 must reach.

    A light stripe has mcon on its lowest cut alone and carries its current in li. A sparse one keeps its
    two lowest cuts only, for nets that carry next to no current, and a bare one is a sparse one without
    mcon, joined to a neighbour in li.
    """
    centres = centred(y1 + 60, y2 - 60, CUT, CUT_PITCH)
    if reach in ("sparse", "bare"):
        centres = centres[:2]
    for y in centres:
        canvas.square("licon", x, y, CUT)
    for y in {"full": centres, "light": centres[:1], "sparse": centres[:1], "bare": []}[reach]:
        canvas.square("mcon", x, y, CUT)
    top = max(y2, centres[-1] + 165) if reach in ("full", "light") else centres[-1] + 165
    canvas.box("li", x - CUT // 2, min(y1, centres[0] - 165), x + CUT // 2, top)
    return (centres[-1] if reach == "full" else centres[0]) + CUT // 2 + 60


def via1(canvas, x, y):
    canvas.square("via", x, y, VIA)
    canvas.box("met2", x - 160, y - LANDING // 2, x + 160, y + LANDING // 2)


def via2(canvas, x, y):
    canvas.square("via2", x, y, VIA2)
    canvas.box("met2", x - 185, y - LANDING // 2, x + 185, y + LANDING // 2)


# ------------------------------------------------------------------------------
# Devices in a row
# ------------------------------------------------------------------------------

class Fingers:
    """Gates side by side on one diffusion; stripes are the nets between and beside them."""

    def __init__(self, model, width, length, stripes, gates, space=0.4):
        assert len(stripes) == len(gates) + 1
        self.model, self.width, self.length = model, nm(width), nm(length)
        self.stripes, self.gates, self.space = stripes, gates, nm(space)
        self.well = model.startswith("pfet")
        self.implant = "psdm" if self.well else "nsdm"
        self.lvt, self.flip, self.low = model.endswith("lvt"), False, False
        self.joined, self.tied = False, None

    @property
    def span(self):
        return len(self.gates) * (self.length + SD) + SD

    def draw(self, canvas, x, top, height):
        bottom, pins = top - self.width, []
        canvas.box("diff", x, bottom, x + self.span, top)

        # source and drain, a joined device's in one li strap along their ends with a pin in the middle
        xs = [x + SD // 2 + index * (self.length + SD) for index in range(len(self.stripes))]
        for index, (net, cx) in enumerate(zip(self.stripes, xs)):
            if net is None:
                continue
            if self.joined and index != len(xs) // 2 or self.tied == "gate" or self.tied and index:
                contact_column(canvas, cx, bottom, top, "bare")
                continue
            end = contact_column(canvas, cx, bottom, top, REACH.get(net, "full"))
            pins.append(("down", net, cx, end))
        if self.joined:
            canvas.box("li", xs[0] - CUT // 2, bottom - 170, xs[-1] + CUT // 2, bottom + 10)

        # gates and their bars
        bar = top + BAR_GAP
        groups, start = [], 0
        for index in range(1, len(self.gates) + 1):
            if index == len(self.gates) or self.gates[index] != self.gates[start]:
                groups.append((self.gates[start], start, index - 1))
                start = index
        for index in range(len(self.gates)):
            gx = x + SD + index * (self.length + SD)
            canvas.box("poly", gx, bottom - END_CAP, gx + self.length, bar)
        for number, (net, first, last) in enumerate(groups):
            x1 = x + SD + first * (self.length + SD)
            x2 = x + SD + last * (self.length + SD) + self.length
            if x2 - x1 < BAR_MIN:
                x1, x2 = (x1 + x2 - BAR_MIN) // 2, (x1 + x2 + BAR_MIN) // 2

            # Short bars of two nets grow away from each other, since centred they would be too close.
            if x2 - x1 == BAR_MIN and len(groups) > 1 and self.length < 250:
                shift = (BAR_MIN - self.length) // 2
                x1, x2 = (x1 - shift, x2 - shift) if number == 0 else (x1 + shift, x2 + shift)
            canvas.box("poly", x1, bar, x2, bar + BAR_HEIGHT)
            cy = bar + 80 + CUT // 2
            centres = centred(x1 + 50, x2 - 50, CUT, CUT_PITCH)
            for cx in centres:
                canvas.square("licon", cx, cy, CUT)
            canvas.box("li", centres[0] - 165, cy - 115, centres[-1] + 165, cy + 115)
            canvas.box("npc", centres[0] - 185, cy - 185, centres[-1] + 185, cy + 185)
            if self.tied == "diffusion":
                continue
            for cx in centres:
                canvas.square("mcon", cx, cy, CUT)
            canvas.box("met1", centres[0] - 145, cy - 130, centres[-1] + 145, cy + 130)
            pins.append(("up", net, (centres[0] + centres[-1]) // 2, cy))

        # a tied dummy's stripes up to its gate bar in li
        if self.tied:
            cy = bar + 80 + CUT // 2
            canvas.box("li", xs[0] - CUT // 2, cy - 115, xs[-1] + CUT // 2, cy + 115)
            for cx in xs:
                canvas.box("li", cx - CUT // 2, bottom, cx + CUT // 2, cy)
        return pins


def mos(model, width, length, fingers, drain, gate, source, space=0.4):
    """One transistor of W (total), L and nf as in the schematic, sources outermost."""
    stripes = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return Fingers(model, width / fingers, length, stripes, [gate] * fingers, space)


def series(model, width, length, stripes, gates):
    """Gates in series on one diffusion, nf=1 each; the None stripes between them stay uncontacted."""
    return Fingers(model, width, length, stripes, gates)


def dummy(model, width, length, net="VSS", space=0.3, tied="gate"):
    """A finger on its own diffusion with every terminal on net, which LVS drops.

    Its gate and both stripes are tied in li, and it has one pin, on its gate or on its first stripe as
    tied says, so that net needs a track on one side of its row only.
    """
    element = Fingers(model, width, length, [net, net], [net], space)
    element.tied = tied
    return element


def pair_row(model, width, length, fingers, left, right, common, space=0.4):
    """Two halves side by side, mirrored about the shared middle source; left and right are (drain, gate)."""
    half = [common if index % 2 == 0 else None for index in range(fingers + 1)]
    stripes = [net or left[0] for net in reversed(half)] + [net or right[0] for net in half[1:]]
    gates = [left[1]] * fingers + [right[1]] * fingers
    return Fingers(model, width / fingers, length, stripes, gates, space)


def quad(model, width, length, fingers, a, b, common, tied="gate"):
    """Two rows of a pair in common centroid, each device split into halves placed diagonally.

    a and b are (drain, gate) of the two devices, width is each device's total and fingers each half's
    count. Returns the lower and upper rows' elements, with a shorted dummy, pinned as tied says, at every
    row end.
    """
    half = width / 2
    lower = [pair_row(model, half, length, fingers, b, a, common, space=0.3)]
    upper = [pair_row(model, half, length, fingers, a, b, common, space=0.3)]
    for row in (lower, upper):
        row.insert(0, dummy(model, half / fingers, length, tied=tied))
        row.append(dummy(model, half / fingers, length, tied=tied))
    return lower, upper


def flipped(elements):
    """The elements turned upside down in their row: gates fall, sources and drains rise."""
    for element in elements:
        element.flip = True
    return elements


def joined(elements):
    """The elements, each with all its sources and drains on one net, strapped in li and pinned once."""
    for element in elements:
        assert len(set(element.stripes)) == 1
        element.joined = True
    return elements


def lowered(elements):
    """The elements moved to the row's edge away from their gates, which shortens their stripes' runs."""
    for element in elements:
        element.low = True
    return elements


class Tap:
    """A well tie on VDD, or a substrate tie on any other net; as tall as its row unless length is given."""

    def __init__(self, net, space=0.4, length=None):
        self.net, self.space, self.lvt, self.flip, self.low = net, nm(space), False, False, False
        self.well = net == "VDD"
        self.implant = "nsdm" if self.well else "psdm"
        self.span, self.width = TAP_WIDTH, nm(length) if length else None

    def draw(self, canvas, x, top, height):
        bottom = top - (self.width or height)
        canvas.box("tap", x, bottom, x + self.span, top)
        cx = x + self.span // 2
        end = contact_column(canvas, cx, bottom, top)
        return [("down", self.net, cx, end)]


class Row:
    """Devices left to right with their diffusions' tops in line; gates rise, sources and drains fall.

    A flipped element stands on the row's bottom edge instead, mirrored, so that its sources and drains
    reach the channel above and its gates the channel below; a lowered one moves to the other edge.
    p devices and VDD taps share an n well.
    """

    def __init__(self, elements, x=0):
        self.elements, self.x = elements, nm(x)
        self.clearance = 0
        self.height = max(element.width for element in elements if isinstance(element, Fingers))

    def runs(self, key):
        """Neighbouring elements that share a value of key and stand closer than 1 um: (value, x1, x2)."""
        found = []
        for element, (x1, x2) in zip(self.elements, self.spans):
            value = getattr(element, key)
            if found and found[-1][0] == value and element.space <= 1000:
                found[-1] = (value, found[-1][1], x2)
            else:
                found.append((value, x1, x2))
        return [run for run in found if run[0]]

    def place(self):
        x, self.spans = self.x, []
        for index, element in enumerate(self.elements):
            x += element.space if index else 0
            self.spans.append((x, x + element.span))
            x += element.span
        self.right = x

    def draw(self, canvas, top):
        pins, bottom = [], top - self.height
        for element, (x1, x2) in zip(self.elements, self.spans):
            at = bottom + element.width if element.low else top
            if element.flip:
                pins += draw_flipped(canvas, element, x1, at, self.height, top + bottom)
            else:
                pins += element.draw(canvas, x1, at, self.height)
        self.top, self.bottom = top, bottom

        # implants, threshold and wells over the row's full height
        for implant, x1, x2 in self.runs("implant"):
            canvas.box(implant, x1 - IMPLANT, bottom - IMPLANT, x2 + IMPLANT, top + IMPLANT)
        for _, x1, x2 in self.runs("lvt"):
            canvas.box("lvtn", x1 - LVT_ENCL, bottom - LVT_ENCL, x2 + LVT_ENCL, top + LVT_ENCL)
        for _, x1, x2 in self.runs("well"):
            canvas.box("nwell", x1 - WELL_ENCL, bottom - WELL_ENCL, x2 + WELL_ENCL, top + WELL_ENCL)
        return pins


def draw_flipped(canvas, element, x, top, height, axis):
    """Draws element at top, mirrored about the line at half axis, and turns its pins round."""
    sheet = Canvas("flipped", canvas.layout)
    pins = element.draw(sheet, x, top, height)
    mirror = db.Trans(db.Trans.M0, 0, axis)
    for layer in canvas.layout.layer_indexes():
        canvas.cell.shapes(layer).insert(sheet.cell.shapes(layer), mirror)
    canvas.layout.delete_cell(sheet.cell.cell_index())
    turned = {"up": "down", "down": "up"}
    return [(turned[kind], net, px, axis - py) for kind, net, px, py in pins]


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def ring(canvas, x1, y1, x2, y2):
    """A substrate tap ring on the centre line x1..x2, y1..y2, strapped in met1."""
    half = TAP_WIDTH // 2
    sides = [(x1 - half, y1 - half, x2 + half, y1 + half), (x1 - half, y2 - half, x2 + half, y2 + half),
             (x1 - half, y1 - half, x1 + half, y2 + half), (x2 - half, y1 - half, x2 + half, y2 + half)]
    for box in sides:
        canvas.box("tap", *box)
        canvas.box("psdm", box[0] - IMPLANT, box[1] - IMPLANT, box[2] + IMPLANT, box[3] + IMPLANT)
        canvas.box("li", box[0] + 120, box[1] + 120, box[2] - 120, box[3] - 120)
        canvas.box("met1", box[0] + 55, box[1] + 55, box[2] - 55, box[3] - 55)
    for y in (y1, y2):
        for x in centred(x1, x2, CUT, CUT_PITCH):
            canvas.square("licon", x, y, CUT)
            canvas.square("mcon", x, y, CUT)
    for x in (x1, x2):
        for y in centred(y1 + 400, y2 - 400, CUT, CUT_PITCH):
            canvas.square("licon", x, y, CUT)
            canvas.square("mcon", x, y, CUT)


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------

def mim(canvas, x, y, width, length):
    """sky130_fd_pr__cap_mim_m3_1 of width by length um with its lower left at x, y.

    The met4 that contacts it stays MIM_INSET inside capm, which keeps the fringe from met4 to the bottom
    plate round the capm small.
    """
    w, l = nm(width), nm(length)
    canvas.box("capm", x, y, x + w, y + l)
    canvas.box("met4", x + MIM_INSET, y + MIM_INSET, x + w - MIM_INSET, y + l - MIM_INSET)
    for cx in centred(x + MIM_INSET + 65, x + w - MIM_INSET - 65, VIA3, VIA3_STEP):
        for cy in centred(y + MIM_INSET + 65, y + l - MIM_INSET - 65, VIA3, VIA3_STEP):
            canvas.square("via3", cx, cy, VIA3)


class Capacitors:
    """MIMs side by side on joined met3 bottom plates; each top plate drops in met4 to the channel below."""

    def __init__(self, caps, bottom, x=0, space=2.0):
        self.caps, self.bottom_net, self.x, self.space = caps, bottom, nm(x), nm(space)
        self.height = max(nm(length) for _, _, length in caps)

        # Keeps the met3 pads of the top plates 1.34 um from capm, as Magic's MIM rules ask.
        self.clearance = 2000

    def place(self):
        self.spans, x = [], self.x + 600
        for _, width, _ in self.caps:
            self.spans.append((x, x + nm(width)))
            x += nm(width) + self.space
        self.right = x - self.space + 600

    def draw(self, canvas, top):
        pins, bottom = [], top - self.height

        # bottom plates, bridged to their neighbours and tied down at their left edges to a strip 1.4 um
        # below the capm, as Magic asks
        canvas.box("met3", self.x, bottom - 1900, self.right, bottom - 1400)
        for (net, width, length), (x1, x2) in zip(self.caps, self.spans):
            canvas.box("met3", x1 - PLATE_MARGIN, bottom - PLATE_MARGIN,
                       x2 + PLATE_MARGIN, bottom + nm(length) + PLATE_MARGIN)
            canvas.box("met3", x1 - PLATE_MARGIN, bottom - 1900, x1 + 300, bottom)
            mim(canvas, x1, bottom, width, length)
            pins.append(("stack", net, (x1 + x2) // 2, bottom + MIM_INSET + 300))
        lowest = min(nm(length) for _, _, length in self.caps)
        for (_, x2), (x1, _) in zip(self.spans, self.spans[1:]):
            canvas.box("met3", x2, bottom - PLATE_MARGIN, x1, bottom + lowest + PLATE_MARGIN)
        pins.append(("tab", self.bottom_net, self.x + 300, bottom - 1900))
        self.top, self.bottom = top, bottom - 1900
        return pins


# ------------------------------------------------------------------------------
# Poly resistor
# ------------------------------------------------------------------------------

RES_WIDTH = 350
RES_HEAD  = 2160    # contact slot and its 0.08 um surround
RES_STEP  = 850


def resistor_head(canvas, x, y, pin=None, end=None):
    """Contact slot of a segment's end; with pin (kind, net), also one mcon at x = end and its met1."""
    canvas.box("licon", x + 80, y + 80, x + RES_HEAD - 80, y + RES_WIDTH - 80)
    canvas.box("li", x, y, x + RES_HEAD, y + RES_WIDTH)
    if pin is None:
        return None
    cx, cy = end, y + RES_WIDTH // 2
    canvas.square("mcon", cx, cy, CUT)
    canvas.box("met1", cx - 145, cy - 145, cx + 145, cy + 145)
    return (pin[0], pin[1], cx, cy)


class Resistor:
    """A sky130_fd_pr__res_high_po_0p35 of two straight segments in series, lying across its row.

    The segments join at the left end, so both terminals sit at the right one: net rises from the upper
    segment and common falls from the lower.
    """

    def __init__(self, net, common, length, space=0.4):
        self.net, self.common, self.space = net, common, nm(space)
        self.implant, self.lvt, self.well, self.flip, self.low = None, False, False, False, False
        self.body = nm(length) - 160    # Magic adds the two 0.08 um contact surrounds to the body
        self.span = 2 * RES_HEAD + self.body
        self.width = RES_STEP + RES_WIDTH

    def draw(self, canvas, x, top, height):
        right = x + self.span
        lows = [top - RES_WIDTH, top - RES_WIDTH - RES_STEP]
        for y in lows:
            canvas.box("poly", x, y, right, y + RES_WIDTH)
            canvas.box("polyres", x + RES_HEAD - 80, y, right - RES_HEAD + 80, y + RES_WIDTH)

        # terminals right, fold left
        pins = [resistor_head(canvas, right - RES_HEAD, lows[0], ("up", self.net), right - 300),
                resistor_head(canvas, right - RES_HEAD, lows[1], ("down", self.common), right - 300)]
        for y in lows:
            resistor_head(canvas, x, y)
        canvas.box("li", x, lows[1], x + RES_HEAD, lows[0] + RES_WIDTH)

        # marks
        bottom = lows[1]
        canvas.box("npc", x - 95, bottom - 95, right + 95, top + 95)
        canvas.box("psdm", x - 200, bottom - 200, right + 200, top + 200)
        canvas.box("rpm", x - 200, bottom - 200, right + 200, top + 200)
        return pins


# ------------------------------------------------------------------------------
# Channels, risers and ports
# ------------------------------------------------------------------------------

RING_GAP   = 1.8    # um between a channel's two groups of tracks, room for a guard ring
RING_CLEAR = 2.0    # um from a guard ring's devices to their neighbours outside it
RING_NEAR  = 1.3    # the same where the neighbour is an nfet
RING_PAIR  = 2.6    # um between the devices of two neighbouring rings


class Channel:
    """met2 tracks between two rows: first the gates of the row below, then the sources and drains above."""

    def __init__(self, gap=0.5):
        self.gap = nm(gap)
        self.lower, self.upper, self.reach = {}, {}, []


def pack(spans, gap):
    """Left-edge packing: {key: (low, high)} to {key: lane}, with gap between neighbours in a lane."""
    lanes, ends = {}, []
    for key, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        lane = next((index for index, end in enumerate(ends) if end + gap <= low), len(ends))
        if lane == len(ends):
            ends.append(high)
        ends[lane] = high
        lanes[key] = lane
    return lanes


def stack_up(stack, ports, wide=("VSS",), ranks=(), apart=(), fixed=None, screened=None):
    """Place every row, give each net that spans channels a met3 riser, then stack channels and rows.

    A riser stands near the middle of its net's pins, inside the rows' extent and clear of risers whose
    channels overlap its own, of the capacitors' drops and, where it passes them, of the capacitors'
    plates. Nets share a track where their pins and risers do not overlap, but the nets in wide (those
    that the guard rings strap) run the full width. ranks lists groups of quiet nets from the most
    critical down; these get their risers first and keep an empty lane and an empty riser pitch to either
    side. A capacitor's top plate drops past the upper tracks to the lower ones where its net has a track
    there. Nets in apart take the lane farthest from their row instead, beyond the other nets, so that
    they do not run beside their pair partners. The nets in fixed take their risers at the x given, and
    where screened is (x1, x2), no other riser that shares their channels comes nearer than a riser pitch to
    that band, which leaves room for VSS screens on its edges. Returns the risers' x.
    """
    quiet = [net for group in ranks for net in group]
    for item in stack:
        if not isinstance(item, Channel):
            item.place()

    # pin positions from a throwaway drawing; they do not depend on the row's height
    scratch, reach, drops, plates = Canvas("scratch"), [], [], []
    for index, item in enumerate(stack):
        if isinstance(item, Capacitors):
            plates.append((len(reach) - 1, item.x - PLATE_CLEAR, item.right + PLATE_CLEAR))
        if isinstance(item, Channel):
            below = stack[index - 1].draw(scratch, 0) if index else []
            above = stack[index + 1].draw(scratch, 0) if index + 1 < len(stack) else []
            rising = [pin for pin in below if pin[0] == "up"]
            deep = [pin for pin in above if pin[0] == "stack" and pin[1] in {net for _, net, _, _ in rising}]
            groups = (rising + deep, [pin for pin in above if pin[0] != "up" and pin not in deep])
            reach.append([{net: [x for _, name, x, _ in pins if name == net] for _, net, _, _ in pins}
                          for pins in groups])
            drops += [x for kind, _, x, _ in above if kind in ("stack", "tab")]

    # risers, quiet nets first, in order of their pins' middle
    start = min(item.x for item in stack if not isinstance(item, Channel)) + SPINE // 2
    edge = max(item.right for item in stack if not isinstance(item, Channel)) - SPINE // 2
    channels, xs = {}, {}
    for number, groups in enumerate(reach):
        for group in groups:
            for net, found in group.items():
                channels.setdefault(net, []).append(number)
                xs.setdefault(net, []).extend(found)
    middle = {net: sorted(found)[len(found) // 2] for net, found in xs.items()}
    spine = dict(fixed or {})
    for net in sorted(channels, key=lambda net: (net not in quiet, middle[net])):
        if len(channels[net]) == 1 and net not in ports or net in spine:
            continue
        low, high = min(channels[net]), max(channels[net])
        taken = [(spine[other], SPINE_STEP * (2 if net in quiet or other in quiet else 1)) for other in spine
                 if min(channels[other]) <= high and max(channels[other]) >= low]
        blocked = [(x1, x2) for below, x1, x2 in plates if low <= below < high]
        blocked += [(-10 ** 9, start), (edge, 10 ** 9)]
        if screened and any(min(channels[other]) <= high and max(channels[other]) >= low for other in fixed):
            blocked.append((screened[0] - SPINE_STEP, screened[1] + SPINE_STEP))
        for step in range(2000):
            x = middle[net] + (step + 1) // 2 * SPINE_SEARCH * (1 if step % 2 else -1)
            clear = all(abs(x - other) >= pitch for other, pitch in taken)
            clear = clear and all(abs(x - drop) >= 1200 for drop in drops)
            if clear and all(x < x1 or x > x2 for x1, x2 in blocked):
                break
        else:
            raise ValueError(f"no room for the riser of {net}")
        spine[net] = x

    def rank(net, upper):
        index, group = next((index, group) for index, group in enumerate(ranks) if net in group)
        return index, -group.index(net) if upper else group.index(net)

    def lanes(group, upper):
        """Track slots of one group, quiet lanes nearest the row that the group serves.

        Quiet nets take the nearest lane where they fit, the most critical first, and of a pair the first
        net first in a lower group and the second in an upper one. Nets in apart come last.
        """
        spans = {}
        for net, found in group.items():
            found = found + [spine[net]] if net in spine else found
            spans[net] = (-10 ** 9, 10 ** 9) if net in wide else (min(found) - 300, max(found) + 300)
        hushed, taken = {}, []
        for net in sorted((net for net in spans if net in quiet and net not in apart),
                          key=lambda net: rank(net, upper)):
            low, high = spans[net]
            fits = [all(high + 400 <= left or low >= right + 400 for left, right in used) for used in taken]
            lane = fits.index(True) if True in fits else len(taken)
            if lane == len(taken):
                taken.append([])
            taken[lane].append((low, high))
            hushed[net] = lane
        loud = pack({net: span for net, span in spans.items() if net not in quiet}, 400)
        far = {net: index for index, net in enumerate(net for net in apart if net in spans)}
        order = [(True, lane) for lane in range(len(taken))]
        order += [(False, lane) for lane in sorted(set(loud.values()))]
        order += [(True, len(taken) + lane) for lane in sorted(far.values())]
        hushed.update({net: len(taken) + lane for net, lane in far.items()})
        if upper:
            order.reverse()
        slots, slot, before = {}, -1, False
        for is_quiet, lane in order:
            slot += 2 if slot >= 0 and (is_quiet or before) else 1
            slots[is_quiet, lane] = slot
            before = is_quiet
        return {net: slots[net in quiet, lane] for net, lane in {**hushed, **loud}.items()}

    y, channels = 0, iter(reach)
    for item in stack:
        if isinstance(item, Channel):
            below, above = next(channels)
            lower, upper = lanes(below, False), lanes(above, True)
            y += 800
            item.lower = {net: y + lane * TRACK_STEP for net, lane in lower.items()}
            y += max(lower.values()) * TRACK_STEP + item.gap if lower else item.gap - TRACK_STEP
            item.middle = y - item.gap // 2
            item.upper = {net: y + lane * TRACK_STEP for net, lane in upper.items()}
            if upper:
                y += max(upper.values()) * TRACK_STEP + 700
        else:
            item.y_top = y + item.height + item.clearance
            y = item.y_top
    return spine


def guard(canvas, row, below, above, first, last, net="VSS"):
    """A tap ring round elements first..last of row and whatever stands above them up to channel above.

    The ring runs through the gaps of channels below and above, which need gap=RING_GAP. Returns its
    two met1 sides as straps for wire().
    """
    assert min(below.gap, above.gap) >= nm(RING_GAP), "a guard ring needs channels with gap=RING_GAP"
    x1, x2 = row.spans[first][0] - 800, row.spans[last][1] + 800
    y1, y2 = below.middle, above.middle
    ring(canvas, x1, y1, x2, y2)
    return [(net, x1, y1, y2), (net, x2, y1, y2)]


def screen(canvas, x, tracks):
    """A VSS line in met3 at x over the VSS tracks at tracks, joined to each of them."""
    canvas.box("met3", x - SPINE // 2, min(tracks) - 300, x + SPINE // 2, max(tracks) + 300)
    for y in tracks:
        via2(canvas, x, y)


def wire(canvas, stack, spine, ports, straps=(), probes=()):
    """Join every pin to its track and every track to its met3 riser; straps are (net, x, y1, y2) in met1.

    Ports and the probed inner nets are labelled on their risers, or on their one track where they have none.
    """
    groups = [group for item in stack if isinstance(item, Channel) for group in (item.lower, item.upper)]

    # pins down to the channel below, or up to the one above
    reach = {}
    for index, item in enumerate(stack):
        if isinstance(item, Channel):
            continue
        for kind, net, x, y in item.draw(canvas, item.y_top):
            group = stack[index + 1].lower if kind == "up" else stack[index - 1].upper
            if kind == "stack" and net in stack[index - 1].lower:
                group = stack[index - 1].lower
            track = group[net]
            if kind == "down":
                canvas.box("met1", x - M1_WIDTH // 2, track - 160, x + M1_WIDTH // 2, y)
                via1(canvas, x, track)
            elif kind == "up":
                canvas.box("met1", x - M1_WIDTH // 2, y, x + M1_WIDTH // 2, track + 160)
                via1(canvas, x, track)
            elif kind == "stack":
                canvas.box("met4", x - 300, track - 300, x + 300, y)
                canvas.box("met3", x - 300, track - 300, x + 300, track + 300)
                canvas.square("via3", x, track, VIA3)
                via2(canvas, x, track)
            elif kind == "tab":
                canvas.box("met3", x - 300, track - 300, x + 300, y)
                via2(canvas, x, track)
            reach.setdefault((id(group), net), []).append(x)
            (stack[index + 1] if kind == "up" else stack[index - 1]).reach.append((x, net))

    # straps onto the tracks that they cross
    for net, x, y1, y2 in straps:
        for group in groups:
            if net in group and y1 < group[net] < y2:
                via1(canvas, x, group[net])
                reach.setdefault((id(group), net), []).append(x)

    # risers
    spread = {}
    for group in groups:
        for net, y in group.items():
            spread.setdefault(net, []).append(y)
    for net, x in spine.items():
        canvas.box("met3", x - SPINE // 2, min(spread[net]) - 300, x + SPINE // 2, max(spread[net]) + 300)
    for group in groups:
        for net, y in group.items():
            xs = reach.get((id(group), net), [])
            if net in spine:
                xs = xs + [spine[net]]
                via2(canvas, spine[net], y)
            canvas.box("met2", min(xs) - 300, y - TRACK // 2, max(xs) + 300, y + TRACK // 2)

    # labels
    for net in [*ports, *probes]:
        if net in spine:
            canvas.label("met3", net, spine[net], max(spread[net]))
            continue
        group = next(group for group in groups if net in group)
        xs = reach[(id(group), net)]
        canvas.label("met2", net, (min(xs) + max(xs)) // 2, group[net])


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"

PORTS  = ["INP", "INN", "STROBE", "FAST", "VBN", "VREF", "DOUT", "DOUTB", "VDD", "VSS"]
PROBES = ["PAP", "PAN", "PCS", "CS", "SINK", "OUTP", "OUTN", "XP", "XN"]

# quiet nets, most critical first
QUIET  = [("PAP", "PAN"), ("OUTP", "OUTN"), ("XN", "XP"), ("CS",), ("SINK",), ("DUMP",), ("DOUT", "DOUTB")]

# Stripes of these nets reach their met1 from one end alone, which keeps it short.
REACH  = {**{net: "light" for group in QUIET for net in group},
          "PCS": "light", "PAP": "sparse", "PAN": "sparse"}


def align(rows, indices):
    """Widens the space before element indices[k] of rows[k] so that those elements start at one x."""
    for row in rows:
        row.place()
    target = max(row.spans[index][0] for row, index in zip(rows, indices))
    for row, index in zip(rows, indices):
        row.elements[index].space += target - row.spans[index][0]


def comparator(canvas):
    # both pairs in two rows, and the loads in two rows of six 2 um fingers, A A B B A A over B B A A B B
    pre_low, pre_high = quad(NL, 16, 0.5, 2, ("PAN", "INP"), ("PAP", "INN"), "PCS")
    pair_low, pair_high = quad(NL, 3, 0.25, 1, ("XP", "PAP"), ("XN", "PAN"), "CS", tied="diffusion")
    pair_low[0].space = pair_high[0].space = nm(RING_CLEAR)
    pre_low[0].space = pre_high[0].space = nm(RING_PAIR)
    loads_low = Fingers(P, 2, 2, ["VDD", "PAN", "VDD", "PAP", "VDD", "PAN", "VDD"], ["PB"] * 6)
    loads_high = Fingers(P, 2, 2, ["VDD", "PAP", "VDD", "PAN", "VDD", "PAP", "VDD"], ["PB"] * 6)

    # PAN's gain resistor, the lower rows of both pairs and of the loads, all facing PAP and PAN above
    # The input pair's sources and drains fall to the channel below and rise from the row above, so that
    # the channel between the rows carries PAP and PAN without XP, XN or CS beside them.
    core_low = Row([
        Resistor("PAN", "VREF", 11.7),
        *pair_low,
        *flipped(pre_low),
        Tap("VDD", space=RING_CLEAR),
        *lowered(flipped([loads_low])),
    ], x=1.0)

    # PAP's gain resistor, the upper rows of both pairs and of the loads, and the neutralisation
    # INN's neutraliser comes first, so that INP and INN run equally far along the channel above.
    core_high = Row([
        *flipped([Resistor("PAP", "VREF", 11.7)]),
        *flipped(pair_high),
        *pre_high,
        *lowered(joined([mos(N, 2, 0.15, 2, "PAN", "INN", "PAN", space=RING_NEAR),
                         mos(N, 2, 0.15, 2, "PAP", "INP", "PAP")])),
        Tap("VDD", space=1.2),
        *lowered([loads_high]),
    ], x=1.0)
    align([core_low, core_high], [1, 1])
    align([core_low, core_high], [len(core_low.elements) - 2, len(core_high.elements) - 2])

    # tails, dump, latch, output reset and the buffers' inputs
    # The buffers' inputs are turned over, so that their gates meet the latch's drains in the channel below.
    tails = Row([
        Tap("VSS"),
        mos(N, 66, 1, 12, "SINK", "VBN", "VSS"),
        Tap("VSS"),
        series(N, 4, 0.15, ["SINK", None, "CS"], ["FAST", "STROBE"]),
        mos(N, 0.5, 1.7, 1, "CS", "STROBE", "VSS"),
        mos(N, 1, 0.15, 1, "CS", "STROBE", "DUMP"),
        mos(N, 0.5, 0.15, 1, "DUMP", "STROBEB", "VSS"),
        *flipped([mos(N, 0.84, 0.15, 1, "OBN", "OUTN", "VSS")]),
        *lowered([mos(NL, 1.5, 0.5, 1, "OUTN", "OUTP", "XP"),
                  mos(NL, 1.5, 0.5, 1, "OUTP", "OUTN", "XN")]),
        *flipped([mos(N, 0.84, 0.15, 1, "OBP", "OUTP", "VSS")]),
        Tap("VDD", space=1.2),
        *flipped([mos(P, 1.68, 0.15, 1, "OBN", "OUTN", "VDD")]),
        *lowered([mos(P, 1, 0.15, 1, "OUTN", "STROBE", "VDD"),
                  mos(PL, 3, 1, 1, "OUTN", "OUTP", "VDD", space=0.8),
                  mos(PL, 3, 1, 1, "OUTP", "OUTN", "VDD"),
                  mos(P, 1, 0.15, 1, "OUTP", "STROBE", "VDD", space=0.8)]),
        *flipped([mos(P, 1.68, 0.15, 1, "OBP", "OUTP", "VDD")]),
    ], x=1.0)

    # dump, output and common-source capacitors, top plates first
    # The row starts at 10.5 um to leave the risers that pass it room on the left.
    caps = Capacitors([("PCS", 10, 10), ("DUMP", 5, 5), ("OUTP", 5, 5), ("OUTN", 5, 5)], "VSS",
                      x=10.5, space=1.7)

    # preamplifier tail and load bias, output buffers, SR latch and strobe inverter
    logic = Row([
        Tap("VSS"),
        mos(N, 24, 1, 12, "PCS", "VBN", "VSS"),
        mos(N, 2, 1, 1, "PB", "VBN", "VSS"),
        Tap("VSS"),
        mos(N, 1.68, 0.15, 1, "SETB", "OBN", "VSS"),
        mos(N, 1.68, 0.15, 1, "RSTB", "OBP", "VSS"),
        mos(N, 1.68, 0.15, 1, "DOUT", "SETB", "SAS"),
        mos(N, 1.68, 0.15, 1, "SAS", "DOUTB", "VSS"),
        mos(N, 1.68, 0.15, 1, "DOUTB", "RSTB", "SBS"),
        mos(N, 1.68, 0.15, 1, "SBS", "DOUT", "VSS"),
        mos(N, 0.5, 0.15, 1, "STROBEB", "STROBE", "VSS"),
        Tap("VDD", space=1.2),
        mos(P, 2, 2, 1, "PB", "PB", "VDD"),
        mos(P, 3.36, 0.15, 1, "SETB", "OBN", "VDD"),
        mos(P, 3.36, 0.15, 1, "RSTB", "OBP", "VDD"),
        mos(P, 1.68, 0.15, 1, "DOUT", "SETB", "VDD"),
        mos(P, 1.68, 0.15, 1, "DOUT", "DOUTB", "VDD"),
        mos(P, 1.68, 0.15, 1, "DOUTB", "RSTB", "VDD"),
        mos(P, 1.68, 0.15, 1, "DOUTB", "DOUT", "VDD"),
        mos(P, 1, 0.15, 1, "STROBEB", "STROBE", "VDD"),
        Tap("VDD"),
    ], x=1.0)

    # input risers over the input pair's end dummies, mirrored about its middle
    # Magic couples met3 risers up to 8 um apart, so VSS screens on the guard ring's sides keep XN, XP,
    # CS, PAP and PAN out of the band that holds INP and INN.
    left = core_low.spans[core_low.elements.index(pre_low[0])]
    right = core_low.spans[core_low.elements.index(pre_low[-1])]
    inputs = {"INN": sum(left) // 2, "INP": sum(right) // 2}
    screens = (left[0] - 800, right[1] + 800)

    stack = [Channel(gap=RING_GAP), core_low, Channel(), core_high, Channel(gap=RING_GAP),
             tails, Channel(), caps, Channel(), logic, Channel()]
    spine = stack_up(stack, PORTS, ranks=QUIET, apart=["PAN"], fixed=inputs, screened=screens)
    first = 1
    straps = guard(canvas, core_low, stack[0], stack[4], first, first + len(pair_low) - 1)
    first += len(pair_low)
    straps += guard(canvas, core_low, stack[0], stack[4], first, first + len(pre_low) - 1)
    wire(canvas, stack, spine, PORTS, straps, PROBES)

    # VSS screens round the inputs
    # Under the tails both inputs run in two lanes, so each gets VSS along one whole side: the VSS track
    # below is lengthened and a VSS line is laid on the lane above. PCS is lengthened past INP's riser
    # as it passes INN's.
    above = stack[4]
    start = min(inputs.values()) - 300
    end = max(x for x, net in above.reach if net in inputs) + 300
    shield = max(above.lower[net] for net in inputs) + TRACK_STEP
    canvas.box("met2", start, above.lower["VSS"] - TRACK // 2, end, above.lower["VSS"] + TRACK // 2)
    canvas.box("met2", start, shield - TRACK // 2, end, shield + TRACK // 2)
    for x in screens:
        screen(canvas, x, [stack[0].upper["VSS"], above.lower["VSS"], shield, above.upper["VSS"]])
    for y in (stack[2].lower["PCS"], stack[2].upper["PCS"]):
        canvas.box("met2", inputs["INN"], y - TRACK // 2, inputs["INP"] + 500, y + TRACK // 2)


def build(path):
    canvas = Canvas("comparator")
    comparator(canvas)
    gaps = (("npc", 280), ("nsdm", 380), ("psdm", 380), ("lvtn", 380), ("nwell", 1280), ("met2", 140))
    for layer, gap in gaps:
        canvas.close_gaps(layer, gap)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
