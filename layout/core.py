import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "via4": (71, 44), "met5": (72, 20), "capm2": (97, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "polyres": (66, 13), "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
MODELS = {"nfet_01v8": ("nsdm", None), "pfet_01v8": ("psdm", None), "pfet_01v8_lvt": ("psdm", "lvtn")}

# source and drain pitch: 0.055 licon to gate on each side of a 0.17 licon, plus margin
SD = 0.29
GRID = 0.005


def nm(value):
    return int(round(value / GRID)) * 5


def rect(cell, layer, x0, y0, x1, y1):
    box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def label(cell, layer, x, y, text):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return box.enlarged(nm(dx), nm(dy))


def draw(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def um(value):
    return value * 0.001


def centred(start, length, size, pitch, margin):
    """Positions of cuts of one size at one pitch, centred in a span with the given margin."""
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-9) + 1)
    first = start + (length - size - (count - 1) * pitch) / 2
    return [round((first + i * pitch) / GRID) * GRID for i in range(count)]


# cuts and vias

def cuts(cell, layer, x0, y0, x1, y1, size, pitch, margin):
    for x in centred(x0, x1 - x0, size, pitch, margin):
        for y in centred(y0, y1 - y0, size, pitch, margin):
            rect(cell, layer, x, y, x + size, y + size)


def via1(cell, x, y):
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.16, y - 0.25, x + 0.16, y + 0.25)
    rect(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(cell, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    for level, place in ((2, via1), (3, via2), (4, via3)):
        if level <= top:
            place(cell, x, y)


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight wire between two points on one axis."""
    half = width / 2
    if abs(y1 - y0) < 1e-9:
        return rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    return rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


# contacted strips

def diffusion_contacts(cell, xc, y0, y1):
    """licons, li and met1 on a vertical source or drain strip; returns the met1 box."""
    licons = centred(y0, y1 - y0, 0.17, 0.34, 0.06)
    for y in licons:
        rect(cell, "licon", xc - 0.085, y, xc + 0.085, y + 0.17)
    bottom, top = licons[0] - 0.08, licons[-1] + 0.25
    rect(cell, "li", xc - 0.085, bottom, xc + 0.085, top)
    mcons = centred(bottom, top - bottom, 0.17, 0.36, 0.0)
    for y in mcons:
        rect(cell, "mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
    low, high = mcons[0] - 0.06, mcons[-1] + 0.23
    middle = (low + high) / 2
    low, high = min(low, middle - 0.2), max(high, middle + 0.2)
    return rect(cell, "met1", xc - 0.13, low, xc + 0.13, high)


def poly_contacts(cell, x0, x1, yc):
    """A poly bar from x0 to x1 centred on yc with licons, npc, li and met1; returns the met1 box."""
    if x1 - x0 < 0.27:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.135, middle + 0.135
    rect(cell, "poly", x0, yc - 0.165, x1, yc + 0.165)
    licons = centred(x0, x1 - x0, 0.17, 0.34, 0.05)
    for x in licons:
        rect(cell, "licon", x, yc - 0.085, x + 0.17, yc + 0.085)
    rect(cell, "npc", licons[0] - 0.1, yc - 0.185, licons[-1] + 0.27, yc + 0.185)
    left, right = licons[0] - 0.08, licons[-1] + 0.25
    rect(cell, "li", left, yc - 0.085, right, yc + 0.085)
    mcons = centred(left, right - left, 0.17, 0.36, 0.0)
    for x in mcons:
        rect(cell, "mcon", x, yc - 0.085, x + 0.17, yc + 0.085)
    low, high = mcons[0] - 0.06, mcons[-1] + 0.23
    middle = (low + high) / 2
    low, high = min(low, middle - 0.2), max(high, middle + 0.2)
    return rect(cell, "met1", low, yc - 0.145, high, yc + 0.145)


def tap(cell, x0, y0, x1, y1, kind):
    """A well (kind n) or substrate (kind p) tap, 0.41 um across its short side; returns its met1 box."""
    box = rect(cell, "tap", x0, y0, x1, y1)
    draw(cell, "nsdm" if kind == "n" else "psdm", grow(box, 0.125))
    flat = x1 - x0 > y1 - y0
    if not flat:
        x0, y0, x1, y1 = y0, x0, y1, x1
    licons = centred(x0, x1 - x0, 0.17, 0.34, 0.12)
    middle = (y0 + y1) / 2
    left, right = licons[0] - 0.08, licons[-1] + 0.25
    mcons = centred(left, right - left, 0.17, 0.36, 0.0)
    shapes = [("licon", licon, middle - 0.085, licon + 0.17, middle + 0.085) for licon in licons]
    shapes += [("li", left, middle - 0.085, right, middle + 0.085)]
    shapes += [("mcon", mcon, middle - 0.085, mcon + 0.17, middle + 0.085) for mcon in mcons]
    shapes += [("met1", mcons[0] - 0.06, middle - 0.145, mcons[-1] + 0.23, middle + 0.145)]
    for layer, a, b, c, d in shapes:
        last = rect(cell, layer, a, b, c, d) if flat else rect(cell, layer, b, a, d, c)
    return last


# transistors

class Row:
    """A drawn row of fingers: met1 boxes of each source or drain strip and of each gate bar, by net."""

    def __init__(self):
        self.strips, self.bars, self.box = [], [], None

    def on(self, net):
        return [box for name, box in self.strips + self.bars if name == net]


def row(cell, x, y, model, w, l, sd, gates, top=()):
    """Fingers of one width w and length l in one diffusion, lower left corner at (x, y).

    sd names the net of each source or drain region (one more than the gates), gates the net
    of each finger. top is a set of gate nets, or a flag for each finger, whose poly bars lie
    above the diffusion; the others lie below. Neighbouring fingers on one net and side share a bar.
    """
    assert len(sd) == len(gates) + 1
    above = list(top) if top and isinstance(list(top)[0], bool) else [net in top for net in gates]
    implant, threshold = MODELS[model]
    drawn = Row()
    pitch = SD + l
    x1 = x + len(gates) * pitch + SD
    drawn.box = rect(cell, "diff", x, y, x1, y + w)
    draw(cell, implant, grow(drawn.box, 0.125))
    if threshold:
        draw(cell, threshold, grow(drawn.box, 0.18))
    for i, net in enumerate(sd):
        xc = x + i * pitch + SD / 2
        drawn.strips.append((net, diffusion_contacts(cell, xc, y, y + w)))
    i = 0
    while i < len(gates):
        j = i
        while j + 1 < len(gates) and (gates[j + 1], above[j + 1]) == (gates[i], above[i]):
            j += 1
        bar = y + w + 0.25 + 0.165 if above[i] else y - 0.25 - 0.165
        for k in range(i, j + 1):
            gx = x + SD + k * pitch
            if above[i]:
                rect(cell, "poly", gx, y - 0.13, gx + l, bar)
            else:
                rect(cell, "poly", gx, bar, gx + l, y + w + 0.13)
        gx0, gx1 = x + SD + i * pitch, x + SD + j * pitch + l
        drawn.bars.append((gates[i], poly_contacts(cell, gx0, gx1, bar)))
        i = j + 1
    return drawn


def fingers(pattern, source, drains, gates, dummy):
    """Nets and bar sides of a row in which each letter is two fingers around one drain.

    A's bars lie above and B's below (all above where both gates are one net); each end dummy
    takes the side away from its neighbour's bar.
    """
    shared = gates["A"] == gates["B"]
    sd, gate, above = [source, source], [dummy], [None]
    for letter in pattern:
        sd += [drains[letter], source]
        gate += [gates[letter]] * 2
        above += [letter == "A" or shared] * 2
    above[0] = not above[1]
    above.append(not above[-1])
    return sd + [source], gate + [dummy], above


def rails(cell, drawn, order, y0, pitch=0.42):
    """met2 rails across a row, one for each net in order from y0 up, with a via on each strip of its net."""
    found = {}
    left = um(drawn.strips[0][1].center().x)
    right = um(drawn.strips[-1][1].center().x)
    for k, net in enumerate(order):
        y = y0 + k * pitch
        for box in drawn.on(net):
            via1(cell, um(box.center().x), y)
        found.setdefault(net, []).append(wire(cell, "met2", left, y, right, y, 0.26))
    return found


def pair(cell, x, y, model, w, l, patterns, source, drains, gates, dummy, body):
    """A common-centroid pair: rows of two-finger letters A and B with a dummy finger at each end.

    A's gates meet a rail above each row and B's one below. The dummies' gates go to the body
    tap above the row, their sources and drains to the source. Every net of the pair leaves on a
    vertical met3 line right of the rows, in the order gate A, drain A, source, drain B, gate B.
    Returns those lines and the tap met1 boxes.
    """
    kind = "n" if model.startswith("pfet") else "p"
    nets = list(dict.fromkeys([gates["A"], drains["A"], source, drains["B"], gates["B"]]))
    pitch = w + 2.11
    taps, ends, width = [], {net: [] for net in nets}, None
    for r, pattern in enumerate(patterns):
        base = y + r * pitch
        sd, gate, above = fingers(pattern, source, drains, gates, dummy)
        drawn = row(cell, x, base, model, w, l, sd, gate, top=above)
        width = um(drawn.box.width())
        count = int((w - 0.5) / 0.42) + 1
        order = ([source, drains["A"], source, drains["B"]] * count)[:count]
        if order[-1] != source:
            order = order[:-1]
        if count < 5:
            order = [drains["A"], source, drains["B"]]
        found = rails(cell, drawn, order, base + (w - (len(order) - 1) * 0.42) / 2)
        for net in found:
            ends[net] += [(um(box.right), um(box.center().y)) for box in found[net]]
        sides = [(gates["A"], base + w + 0.415)] + [(gates["B"], base - 0.415)] * (gates["A"] != gates["B"])
        for net, box_y in sides:
            bars = [box for box in drawn.on(net) if abs(um(box.center().y) - box_y) < 0.01]
            for box in bars:
                via1(cell, um(box.center().x), box_y)
            wire(cell, "met2", um(bars[0].center().x), box_y, um(bars[-1].center().x), box_y, 0.26)
            ends[net].append((um(bars[-1].center().x), box_y))
        if r == 0:
            taps.append(tap(cell, x - 0.2, base - 1.26, x + width + 0.2, base - 0.85, kind))
        taps.append(tap(cell, x - 0.2, base + w + 0.85, x + width + 0.2, base + w + 1.26, kind))
        for box in [box for name, box in drawn.bars if name == dummy]:
            if um(box.center().y) > base:
                rect(cell, "met1", um(box.left), um(box.bottom), um(box.right), base + w + 1.2)
            else:
                rect(cell, "met1", um(box.left), base - 1.2, um(box.right), um(box.top))
    top = y + (len(patterns) - 1) * pitch + w
    lines = {}
    for k, net in enumerate(nets):
        xl = x + width + 1.0 + k * 1.0
        for x0, y0 in ends[net]:
            wire(cell, "met2", x0, y0, xl, y0, 0.26)
            via2(cell, xl, y0)
        low, high = min(y0 for _, y0 in ends[net]), max(y0 for _, y0 in ends[net])
        lines[net] = wire(cell, "met3", xl, low - 0.25, xl, high + 0.25, 0.5)
    if source == body:
        xl = um(lines[source].center().x)
        for box in taps:
            yc = um(box.center().y)
            wire(cell, "met1", um(box.right) - 0.2, yc, xl, yc, 0.29)
            stack(cell, xl, yc, 3)
        lines[source] = wire(cell, "met3", xl, um(taps[0].center().y), xl, um(taps[-1].center().y), 0.5)
    if kind == "n":
        rect(cell, "nwell", x - 0.5, y - 1.56, x + width + 0.5, top + 1.56)
    return lines, taps


def mim(cell, x, y, w, l, strap=2.0):
    """One cap_mim_m3_1: capm w by l with its lower left at (x, y), and a met4 strap down its middle
    on via3. Magic counts met4 over capm as coupling to the met3 plate beneath, which the capm
    shields in silicon, so the strap is kept narrow."""
    rect(cell, "capm", x, y, x + w, y + l)
    middle, half = x + w / 2, min(strap, w) / 2
    cuts(cell, "via3", middle - half, y, middle + half, y + l, 0.2, 0.6, 0.3)
    return rect(cell, "met4", middle - half, y, middle + half, y + l)


def mim_array(cell, x, y, unit, columns, rows, nets, dummy=4.0, gap=1.0):
    """Columns of unit MIMs with lower left at (x, y), one net to a column, a narrow dummy column
    at each end, and one met3 bottom plate under all. columns is a string of letters (ABBA),
    nets maps each letter to its top plate net. The dummies' top plates are tied to the bottom
    plate through via3 beside their capm, so they are shorted devices.
    Returns the met3 plate and, for each net, the box of each of its columns.
    """
    tops, x0 = {}, x
    widths = [dummy] + [unit] * len(columns) + [dummy]
    letters = [None] + list(columns) + [None]
    height = rows * unit + (rows - 1) * gap
    for width, letter in zip(widths, letters):
        for r in range(rows):
            mim(cell, x0, y + r * (unit + gap), width, unit)
        middle = x0 + width / 2
        rect(cell, "met4", middle - min(width, 2.0) / 2, y, middle + min(width, 2.0) / 2, y + height)
        if letter:
            tops.setdefault(nets[letter], []).append(db.Box(nm(x0), nm(y), nm(x0 + width), nm(y + height)))
        else:
            side = x0 - 1.0 if x0 == x else x0 + width + 0.3
            rect(cell, "met4", min(x0, side), y, max(x0 + width, side + 0.7), y + height)
            cuts(cell, "via3", side, y, side + 0.7, y + height, 0.2, 0.4, 0.25)
        x0 += width + gap
    plate = rect(cell, "met3", x - 1.5, y - 0.5, x0 - gap + 1.5, y + height + 0.5)
    return plate, tops


# stacked unit, across a column from the left: capm's via3 strip (cuts 0.14 inside capm, met4
# 0.065 around them), capm2 from 0.14 past the strip, met4 0.14 around capm2. Neighbouring met4
# bottom plates of capm2 lie 1.2 um apart, which also keeps capm2 1.34 um from unrelated met4; with
# 1 um between capm columns, capm2 ends 0.265 in from capm's right edge
STACK_VIA, STACK_LEFT, STACK_RIGHT = 0.14, 0.48, 0.265
M4_VIA3, M4_CAPM2, M4_APART = 0.065, 0.14, 1.2
# the vdd line on met4 between the two middle (same-net) columns
SPLIT_LINE = 0.5


def stacked(cell, x, y, w, l):
    """One cap_mim_m3_1 (capm w by l with its lower left at (x, y)) and one cap_mim_m3_2 over it
    on the same met4: the m3_1's top plate is the m3_2's bottom plate. The m3_1's via3 contacts
    run in one strip along capm's left edge, where capm2 may not lie; capm2 is the rest of the
    unit, and a column of via4 down its middle meets the met5 above. Returns the met4 span
    that the unit needs across x."""
    rect(cell, "capm", x, y, x + w, y + l)
    for yc in centred(y, l, 0.2, 0.6, STACK_VIA):
        rect(cell, "via3", x + STACK_VIA, yc, x + STACK_VIA + 0.2, yc + 0.2)
    x2, x3 = x + STACK_LEFT, x + w - STACK_RIGHT
    rect(cell, "capm2", x2, y, x3, y + l)
    middle = round((x2 + x3) / 2 / GRID) * GRID
    for yc in centred(y, l, 0.8, 1.6, 0.2):
        rect(cell, "via4", middle - 0.4, yc, middle + 0.4, yc + 0.8)
    return x + STACK_VIA - M4_VIA3, x3 + M4_CAPM2


def stacked_array(cell, x, y, unit, columns, rows, nets, dummy=3.15, gap=1.0):
    """mim_array's columns of stacked units: the plate nets on met4, vdd on the met3 plate under
    all and on a met5 plate over all. Each column's met4 covers its units' via3 strips and capm2.

    Every column edge faces another net on met4 at 1.2 um: the outer columns' outer edges face the
    end dummies, the inner edges face each other, and the two middle columns, both on one net, face
    a vdd line on met4 between them (tied down to the met3 plate), so each plate has one column edge
    on vdd and one on the other plate, and the plates' extracted capacitances to vdd agree. The
    dummies are narrow stacked units whose met4 is tied outwards to the met3 plate by via3 and to
    the met5 plate by via4, so both of their devices are shorted; they are 0.85 um narrower than
    CA's so that the line's room leaves the array as wide as CA.
    Returns the met3 plate and, for each net, the box of each of its columns.
    """
    tops, x0 = {}, x
    widths = [dummy] + [unit] * len(columns) + [dummy]
    letters = [None] + list(columns) + [None]
    height = rows * unit + (rows - 1) * gap
    middle = len(columns) // 2
    for k, (width, letter) in enumerate(zip(widths, letters)):
        for r in range(rows):
            left, right = stacked(cell, x0, y + r * (unit + gap), width, unit)
        if letter:
            tops.setdefault(nets[letter], []).append(db.Box(nm(x0), nm(y), nm(x0 + width), nm(y + height)))
        elif k == 0:
            cuts(cell, "via3", x0 - 0.75, y, x0 - 0.55, y + height, 0.2, 0.6, 0.2)
            cuts(cell, "via4", x0 - 1.75, y, x0 - 0.95, y + height, 0.8, 1.6, 0.2)
            left = x0 - 1.95
        else:
            cuts(cell, "via3", x0 + width + 0.55, y, x0 + width + 0.75, y + height, 0.2, 0.6, 0.2)
            cuts(cell, "via4", x0 + width + 0.95, y, x0 + width + 1.75, y + height, 0.8, 1.6, 0.2)
            right = x0 + width + 1.95
        rect(cell, "met4", left, y - M4_CAPM2, right, y + height + M4_CAPM2)
        x0 += width + gap
        if k == middle:
            line = right + M4_APART
            rect(cell, "met4", line, y - M4_CAPM2, line + SPLIT_LINE, y + height + M4_CAPM2)
            cuts(cell, "via3", line, y, line + SPLIT_LINE, y + height, 0.2, 0.6, 0.15)
            x0 = line + SPLIT_LINE + M4_APART - (STACK_VIA - M4_VIA3)
    end = x0 - gap
    rect(cell, "met5", x - 2.06, y - 0.5, end + 2.06, y + height + 0.5)
    plate = rect(cell, "met3", x - 1.5, y - 0.5, end + 1.5, y + height + 0.5)
    return plate, tops


def resistor(cell, x, y, length, count, pitch=0.83):
    """res_high_po_0p35 strips of one body length, side by side at pitch from (x, y), joined in series
    by met1 links at alternate ends. Each head is the kit's 2.08 um of poly past the body with a
    0.19 x 2.0 um contact. Returns the met1 boxes of the two free heads, first strip's bottom first."""
    width, head = 0.35, 2.08
    heads = {}
    for k in range(count):
        x0 = x + k * pitch
        rect(cell, "poly", x0, y - head, x0 + width, y + length + head)
        rect(cell, "polyres", x0, y, x0 + width, y + length)
        rect(cell, "npc", x0 - 0.095, y - head - 0.095, x0 + width + 0.095, y + length + head + 0.095)
        xc = x0 + width / 2
        for end, edge, out in (("bottom", y, -1), ("top", y + length, 1)):
            low = edge if out > 0 else edge - 2.0
            rect(cell, "licon", xc - 0.095, low, xc + 0.095, low + 2.0)
            rect(cell, "li", x0, low - 0.08, x0 + width, low + 2.08)
            for mcon in centred(low, 2.0, 0.17, 0.36, 0.0):
                rect(cell, "mcon", xc - 0.085, mcon, xc + 0.085, mcon + 0.17)
            heads[(k, end)] = rect(cell, "met1", xc - 0.125, low - 0.055, xc + 0.125, low + 2.055)
    right = x + (count - 1) * pitch + width
    rect(cell, "psdm", x - 0.11, y - head - 0.11, right + 0.11, y + length + head + 0.11)
    rect(cell, "rpm", x - 0.46, y - head - 0.2, right + 0.46, y + length + head + 0.2)
    for k in range(count - 1):
        end = "top" if k % 2 == 0 else "bottom"
        a, b = heads[(k, end)], heads[(k + 1, end)]
        rect(cell, "met1", um(a.left), um(a.bottom), um(b.right), um(a.bottom) + 0.5)
    last = "top" if count % 2 else "bottom"
    return heads[(0, "bottom")], heads[(count - 1, last)]


TGATE_TOP, TGATE_BOTTOM = 1.9, -1.0

# well filters: 1 MOhm of res_high_po_0p35 in strips of 33.33 um, 1 pF of MIM
WELL_R_STRIPS, WELL_R_LENGTH, WELL_C = 30, 1000.0 / 30, 22.21
# wn's MIM to vdd: 0.2 pF, 9.85 um square (10 um with the 0.15 um edge growth)
WELL_SPLIT = 9.85


def tgate(layout):
    """Transmission gate with half-size dummies on the hold side b, as a cell of its own.

    The n half (substrate tap, dummy, switch) and the p half (switch, dummy, well tap) are
    point-symmetric, so ctl meets both of its gates on one rail above and ctl_b on one below.
    """
    cell = layout.create_cell("tgate")
    w, half, l = 0.84, 0.42, 0.15
    ports = {}
    parts = [
        row(cell, 0.0, 0.0, "nfet_01v8", half, l, ["b", "b"], ["ctl_b"]),
        row(cell, 1.0, 0.0, "nfet_01v8", w, l, ["b", "a"], ["ctl"], top=("ctl",)),
        row(cell, 2.33, 0.0, "pfet_01v8", w, l, ["a", "b"], ["ctl_b"]),
        row(cell, 3.33, w - half, "pfet_01v8", half, l, ["b", "b"], ["ctl"], top=("ctl",)),
    ]
    for implant, pair in (("nsdm", parts[:2]), ("psdm", parts[2:])):
        draw(cell, implant, grow(pair[0].box + pair[1].box, 0.125))
    middle = w / 2
    strips = [box for part in parts for box in part.on("b")]
    for box in strips:
        via1(cell, um(box.center().x), middle)
    wire(cell, "met2", um(strips[0].center().x), middle, um(strips[-1].center().x), middle, 0.26)
    ends = [um(box.center().x) for part in parts for box in part.on("a")]
    wire(cell, "met1", ends[0], middle, ends[1], middle, 0.26)
    for net in ("ctl", "ctl_b"):
        bars = [box for part in parts for box in part.on(net)]
        y = um(bars[0].center().y)
        for box in bars:
            via1(cell, um(box.center().x), y)
        wire(cell, "met2", um(bars[0].center().x), y, um(bars[-1].center().x), y, 0.26)

    # exits: b and ctl up on met3, ctl_b down on met3, a down on met1, taps both ways
    top, bottom = TGATE_TOP, TGATE_BOTTOM
    for net, x, y, end in (("b", 0.6, middle, top), ("ctl", 3.4, 1.255, top), ("ctl_b", 1.0, -0.415, bottom)):
        via2(cell, x, y)
        ports[net] = rect(cell, "met3", x - 0.15, min(y, end), x + 0.15, max(y, end))
    ports["a"] = rect(cell, "met1", 1.9, bottom, 2.16, middle)
    low = tap(cell, -0.68, -0.6, -0.27, 1.45, "p")
    high = tap(cell, 4.33, -0.6, 4.74, 1.45, "n")
    ports["vss"] = rect(cell, "met1", um(low.left), bottom, um(low.right), um(low.top))
    ports["vdd"] = rect(cell, "met1", um(high.left), um(high.bottom), um(high.right), top)
    rect(cell, "nwell", 2.13, -0.8, 4.92, 1.65)
    return cell, ports


def hold(cell, gate, x, y, unit, rows, kind, nets, switches, controls):
    """A hold pair with its switches, both plates drawn alike.

    The MIM columns (ABBA, one net each, dummies at the ends) stand on the array's bottom edge;
    kind is "single" for units of cap_mim_m3_1 alone, "stacked" for stacked units.
    Each column drops a met4 stub across both plate tracks, landing on its own with via3, and
    on down to the switch under it, so every plate has equal tracks, stubs and switches. The
    tracks lie in a met3 ring on vdd at equal distances. switches gives, for each column, the
    net of the switch's far side and its control. The controls' buses run above the switch row
    and their complements' below it, in the order given. Returns every bus and track by net.
    """
    array = stacked_array if kind == "stacked" else mim_array
    plate, tops = array(cell, x, y, unit, "ABBA", rows, nets)
    edge = um(plate.bottom)
    columns = sorted((box for boxes in tops.values() for box in boxes), key=lambda box: box.left)
    letters = [next(net for net, boxes in tops.items() if box in boxes) for box in columns]
    span = um(columns[0].left), um(columns[-1].right)
    row_y = edge - 9.9
    rail_high = row_y + 3.4

    # tracks in a vdd ring
    buses = {}
    for yt, net in ((edge - 1.6, nets["A"]), (edge - 2.7, nets["B"])):
        buses[net] = rect(cell, "met3", span[0], yt - 0.4, span[1], yt + 0.4)
    rect(cell, "met3", span[0] - 2.0, edge - 5.1, span[1] + 2.0, edge - 4.3)
    for x0 in (span[0] - 2.0, span[1] + 1.2):
        rect(cell, "met3", x0, rail_high - 0.2, x0 + 0.8, edge)
        stack(cell, x0 + 0.4, rail_high, 3)

    # the far net with fewest switches (the nulling output) lies next to the vss rail, away from the controls
    far = [net for net, _ in switches]
    lower = [net + "_b" for net in controls] + sorted(dict.fromkeys(far), key=lambda net: -far.count(net))
    levels = {net: row_y + 2.3 + 0.5 * k for k, net in enumerate(controls)}
    levels.update({net: row_y - 1.4 - 0.5 * k for k, net in enumerate(lower)})
    rail_low = row_y - 1.4 - 0.5 * len(lower) - 0.1
    for box, letter, (far, control) in zip(columns, letters, switches):
        xc = um(box.center().x)
        yt = edge - 1.6 if letter == nets["A"] else edge - 2.7
        rect(cell, "met4", xc - 1.0, row_y + 3.8, xc + 1.0, um(box.bottom) + 1.0)
        for k in range(-2, 3):
            via3(cell, xc + k * 0.4, yt)
        origin = xc - 0.6
        cell.insert(db.CellInstArray(gate.cell_index(), db.Trans(db.Point(nm(origin), nm(row_y)))))
        via3(cell, xc, row_y + 4.1)
        rect(cell, "met3", xc - 0.15, row_y + TGATE_TOP, xc + 0.15, row_y + 4.1)
        for net, xs, ys, layer in ((control, 3.4, TGATE_TOP, "met3"), (control + "_b", 1.0, TGATE_BOTTOM, "met3"),
                                   (far, 2.03, TGATE_BOTTOM, "met1")):
            yb = levels[net]
            rect(cell, layer, origin + xs - (0.13 if layer == "met1" else 0.15), min(row_y + ys, yb),
                 origin + xs + (0.13 if layer == "met1" else 0.15), max(row_y + ys, yb))
            (via2 if layer == "met3" else via1)(cell, origin + xs, yb)
            buses.setdefault(net, []).append(origin + xs)
        rect(cell, "met1", origin - 0.68, rail_low, origin - 0.27, row_y + TGATE_BOTTOM)
        rect(cell, "met1", origin + 4.33, row_y + TGATE_TOP, origin + 4.74, rail_high)
    for net, xs in [(net, xs) for net, xs in buses.items() if net in levels]:
        buses[net] = wire(cell, "met2", min(xs), levels[net], max(xs), levels[net], 0.26)
    buses["vdd"] = wire(cell, "met1", span[0] - 2.0, rail_high, span[1] + 2.0, rail_high, 0.4)
    buses["vss"] = wire(cell, "met1", span[0], rail_low, span[1], rail_low, 0.4)
    return buses



def sinks(cell, x, y, w, l, rows, drains, gate, source):
    """Rows of unit nfets on one gate net, each row an end unit, two-unit letters and an end unit.

    rows gives for each row the left end unit's drain net, the letters, and the right end unit's
    drain net; drains maps each letter to its net. An off dummy at each row end shares the end
    unit's drain, with its gate and source on the source net. Every gate bar lies above its row
    and the dummies' below. Sources drop to the tap under their row, drains leave on met2 rails,
    and every net leaves on a vertical met3 line right of the rows. Returns those lines.
    """
    pitch = w + 2.11
    nets = list(dict.fromkeys(list(drains.values()) + [row[0] for row in rows] + [row[2] for row in rows]))
    nets += [gate, source]
    ends, taps, width = {net: [] for net in nets}, [], None
    for r, (left, pattern, right) in enumerate(rows):
        base = y + r * pitch
        sd, gates = [source, left, source], [source, gate]
        for letter in pattern:
            sd += [drains[letter], source]
            gates += [gate, gate]
        sd += [right, source]
        gates += [gate, source]
        above = [False] + [True] * (len(gates) - 2) + [False]
        drawn = row(cell, x, base, "nfet_01v8", w, l, sd, gates, top=above)
        width = um(drawn.box.width())
        if r == 0:
            taps.append(tap(cell, x - 0.2, base - 1.26, x + width + 0.2, base - 0.85, "p"))
        taps.append(tap(cell, x - 0.2, base + w + 0.85, x + width + 0.2, base + w + 1.26, "p"))

        # drains on met2 rails from their first strip to the row's right end
        order = list(dict.fromkeys([drains[letter] for letter in pattern] + [left, right]))
        last = um(drawn.strips[-1][1].center().x)
        for k, net in enumerate(order):
            yr = base + (w - (len(order) - 1) * 0.42) / 2 + k * 0.42
            strips = [um(box.center().x) for name, box in drawn.strips if name == net]
            for xs in strips:
                via1(cell, xs, yr)
            wire(cell, "met2", strips[0], yr, last, yr, 0.26)
            ends[net].append((last, yr))

        # sources down to the tap under the row; the outer ones through their dummy's bar
        strips = [box for name, box in drawn.strips if name == source]
        bars = [box for name, box in drawn.bars if name == source]
        for box in strips[1:-1]:
            rect(cell, "met1", um(box.left), base - 1.2, um(box.right), um(box.bottom))
        for box in (strips[0], strips[-1]):
            rect(cell, "met1", um(box.left), um(bars[0].bottom), um(box.right), um(box.bottom))
        for box in bars:
            rect(cell, "met1", um(box.left), base - 1.2, um(box.right), um(box.top))

        # gate bar to its line from the bar's right end
        bar = [box for name, box in drawn.bars if name == gate][-1]
        yb = um(bar.center().y)
        via1(cell, um(bar.right) - 0.3, yb)
        ends[gate].append((um(bar.right) - 0.3, yb))

    lines = {}
    for k, net in enumerate(nets):
        xl = x + width + 1.0 + k * 1.0
        if net == source:
            for box in taps:
                yc = um(box.center().y)
                wire(cell, "met1", um(box.right) - 0.2, yc, xl, yc, 0.29)
                stack(cell, xl, yc, 3)
            lines[net] = wire(cell, "met3", xl, um(taps[0].center().y) - 0.25, xl, um(taps[-1].center().y) + 0.25, 0.5)
            continue
        for x0, y0 in ends[net]:
            wire(cell, "met2", x0, y0, xl, y0, 0.26)
            via2(cell, xl, y0)
        low, high = min(y0 for _, y0 in ends[net]), max(y0 for _, y0 in ends[net])
        lines[net] = wire(cell, "met3", xl, low - 0.25, xl, high + 0.25, 0.5)
    return lines


def placed(parent, child, trans):
    """Places a cell drawn on its own into parent under trans, and flattens it one level."""
    instance = parent.insert(db.CellInstArray(child.cell_index(), trans))
    instance.flatten(1)
    parent.layout().delete_cell(child.cell_index())


def extend(cell, box, layer, x0=None, x1=None, y0=None, y1=None):
    """A rectangle grown from box to the given edges."""
    return rect(cell, layer, um(box.left) if x0 is None else x0, um(box.bottom) if y0 is None else y0,
                um(box.right) if x1 is None else x1, um(box.top) if y1 is None else y1)


def core(layout, switch):
    """The drawn core: both hold pairs, the input pairs with the nulling input switches, and the sinks.

    CA lies on top and CB, mirrored, under it, so their switch rows face each other across one
    vss rail on y = 0. The amplifier row lies under CB: the two nulling input switches, the
    nulling pair (drawn mirrored, so that its lines face the switches) and the main pair. A channel
    of met4 tracks under it joins the pairs to the sinks and carries their nets to the right edge.
    The switch controls and both nulling outputs leave at the left edge; vref_aux and the plates at the right edge.
    """
    cell = layout.create_cell("core")
    gate = switch[0]
    unit, rows, rows_b = 22.21, 2, 3
    ports = {}

    # hold pairs
    base_a = 13.9
    buses_a = hold(cell, gate, 0, base_a, unit, rows, "single", {"A": "ca_p", "B": "ca_n"},
                   [("nout_a", "sa"), ("vref_aux", "sa"), ("vref_aux", "sra"), ("vref_aux", "sra")], ["sa", "sra"])
    drawn = layout.create_cell("hold_b")
    buses_b = hold(drawn, gate, 0, 0, unit, rows_b, "stacked", {"A": "cb_p", "B": "cb_n"},
                   [("nout_b", "sb"), ("vref_aux", "sb"), ("vref_aux", "srb"), ("vref_aux", "srb")], ["sb", "srb"])
    mirror = db.Trans(db.Trans.M0, 0, buses_a["vss"].center().y + buses_b["vss"].center().y)
    placed(cell, drawn, mirror)
    buses_b = {net: box.transformed(mirror) for net, box in buses_b.items()}
    plate_a, plate_b = um(cell.bbox().top), um(cell.bbox().bottom)
    left, right = -5.0, 104.0

    # controls to the left edge
    for buses in (buses_a, buses_b):
        for net in [net for net in buses if net.startswith("s")]:
            box = extend(cell, buses[net], "met2", x0=left)
            ports[net] = ("met2", left + 0.3, um(box.center().y))

    # each nulling output branch meets only its own hold's switch; both leave on met4 at the left
    # edge, on either side of the shared vss rail, so that they stay short and alike
    x_nout = um(buses_a["nout_a"].center().x) - 1.0
    for buses, net, y_out in ((buses_a, "nout_a", 0.6), (buses_b, "nout_b", -0.6)):
        y_bus = um(buses[net].center().y)
        extend(cell, buses[net], "met2", x0=x_nout - 0.2)
        via2(cell, x_nout, y_bus)
        wire(cell, "met3", x_nout, y_bus, x_nout, y_out, 0.5)
        via3(cell, x_nout, y_out)
        wire(cell, "met4", left, y_out, x_nout, y_out, 0.5)
        ports[net] = ("met4", left + 0.3, y_out)

    # vref_aux joined at the right, where it leaves
    x_ref = 101.0
    box = extend(cell, buses_a["vref_aux"], "met2", x1=right)
    ports["vref_aux"] = ("met2", right - 0.3, um(box.center().y))
    extend(cell, buses_b["vref_aux"], "met2", x1=x_ref + 0.2)
    for buses in (buses_a, buses_b):
        via2(cell, x_ref, um(buses["vref_aux"].center().y))
    wire(cell, "met3", x_ref, um(buses_b["vref_aux"].center().y), x_ref, um(buses_a["vref_aux"].center().y), 0.5)

    # plate tracks to the right edge on met4
    for buses, nets in ((buses_a, ("ca_p", "ca_n")), (buses_b, ("cb_p", "cb_n"))):
        for net in nets:
            track = buses[net]
            yt = um(track.center().y)
            via3(cell, um(track.right) - 0.4, yt)
            wire(cell, "met4", um(track.right) - 0.4, yt, right, yt, 0.5)
            ports[net] = ("met4", right - 0.3, yt)

    # both holds' vdd rails joined at the left, the shared vss rail to the left channel
    x_vdd, x_vss, x_sb, x_sb_b = 1.25, -4.5, -2.5, -3.5
    for buses in (buses_a, buses_b):
        extend(cell, buses["vdd"], "met1", x0=x_vdd - 0.25)
        stack(cell, x_vdd, um(buses["vdd"].center().y), 3)
    wire(cell, "met3", x_vdd, um(buses_b["vdd"].center().y), x_vdd, um(buses_a["vdd"].center().y), 0.5)
    extend(cell, buses_a["vss"], "met1", x0=x_vss - 0.25)
    stack(cell, x_vss, 0, 3)
    ports["vss"] = ("met1", x_vss + 0.6, 0)
    ports["vdd"] = ("met3", -1.0, plate_a - 20)

    # amplifier row: the switches on a vdd rail under CB's plate, then the nulling and the main
    # pair, each with its own well, whose top tap lies in line with that rail
    y_vdd = plate_b - 1.2
    x_up = 11.0
    stack(cell, x_up, y_vdd, 3)
    rect(cell, "met3", x_up - 0.25, y_vdd - 0.25, x_up + 0.25, plate_b + 0.1)
    y_row = y_vdd - 4.4
    y_ng, y_sb, y_sz = y_row + 2.7, y_row + 3.4, y_row + 3.9
    y_sb_b, y_sz_b, y_inp, y_gnd = y_row - 1.4, y_row - 1.9, y_row - 2.4, y_row - 3.0
    switches = {"sb": -0.5, "sz": 6.3}
    for net, xo in switches.items():
        cell.insert(db.CellInstArray(gate.cell_index(), db.Trans(db.Point(nm(xo), nm(y_row)))))
        rect(cell, "met1", xo + 4.33, y_row + TGATE_TOP, xo + 4.74, y_vdd)
        rect(cell, "met1", xo - 0.68, y_gnd, xo - 0.27, y_row + TGATE_BOTTOM)
        for xs, y0, y1 in ((0.6, y_row + TGATE_TOP, y_ng), (1.0, y_row + TGATE_BOTTOM, y_sb_b if net == "sb" else y_sz_b)):
            rect(cell, "met3", xo + xs - 0.15, min(y0, y1), xo + xs + 0.15, max(y0, y1))

        # ng runs on met4 just over the switches and each control rises to its wire on met2 under
        # it: unequal coupling of ng to a control and its complement kicks ng at each phase change
        via2(cell, xo + 3.4, y_row + 2.1)
        wire(cell, "met2", xo + 3.4, y_row + 2.1, xo + 3.4, y_sb if net == "sb" else y_sz, 0.26)
    wire(cell, "met1", switches["sb"] - 0.8, y_vdd, x_up + 1.0, y_vdd, 0.29)
    wire(cell, "met1", x_vss, y_gnd, switches["sz"] - 0.27, y_gnd, 0.4)
    stack(cell, x_vss, y_gnd, 3)

    # switch controls: sb from CB's bus down the left channel, sz from the edge
    xsb, xsz = switches["sb"], switches["sz"]
    for net, xline, y, xs in (("sb", x_sb, y_sb, xsb + 3.4), ("sb_b", x_sb_b, y_sb_b, xsb + 1.0)):
        y_bus = um(buses_b[net].center().y)
        via2(cell, xline, y_bus)
        wire(cell, "met3", xline, y_bus, xline, y, 0.5)
        via2(cell, xline, y)
        wire(cell, "met2", xline, y, xs, y, 0.26)
        if net.endswith("_b"):
            via2(cell, xs, y)
    for net, y, xs in (("sz", y_sz, xsz + 3.4), ("sz_b", y_sz_b, xsz + 1.0)):
        wire(cell, "met2", left, y, xs, y, 0.26)
        if net.endswith("_b"):
            via2(cell, xs, y)
        ports[net] = ("met2", left + 0.3, y)
    via1(cell, xsb + 2.03, y_inp)
    rect(cell, "met1", xsb + 1.9, y_inp, xsb + 2.16, y_row + TGATE_BOTTOM)
    wire(cell, "met2", left, y_inp, xsb + 2.03, y_inp, 0.26)
    ports["inp"] = ("met2", left + 0.3, y_inp)

    # nulling pair, mirrored so its lines lie left of it, facing the switches
    drawn = layout.create_cell("nulling_pair")
    lines_n, taps_n = pair(drawn, 0, 0, "pfet_01v8_lvt", 2.0, 8.0, ["AB", "BA"], "sn",
                           {"A": "fn_p", "B": "fn_n"}, {"A": "ng", "B": "inn"}, "wn", "wn")
    top = max(um(box.center().y) for box in taps_n)
    width = max(um(box.right) for box in taps_n) - 0.2
    x_n = 17.5
    flip = db.Trans(db.Trans.M90, nm(x_n + width), nm(y_vdd - top))
    placed(cell, drawn, flip)
    lines_n = {net: box.transformed(flip) for net, box in lines_n.items()}
    bottom_n = y_vdd - top + min(um(box.center().y) for box in taps_n)

    # main pair, its well 1.4 um from the nulling pair's (nwell spacing 1.27 um)
    drawn = layout.create_cell("main_pair")
    lines_m, taps_m = pair(drawn, 0, 0, "pfet_01v8_lvt", 4.0, 0.8, ["ABBAABBA"], "sm",
                           {"A": "fm_p", "B": "fm_n"}, {"A": "gp", "B": "inn"}, "wm", "wm")
    top = max(um(box.center().y) for box in taps_m)
    x_m = x_n + width + 2.4
    width_m = max(um(box.right) for box in taps_m) - 0.2
    shift = db.Trans(nm(x_m), nm(y_vdd - top))
    placed(cell, drawn, shift)
    lines_m = {net: box.transformed(shift) for net, box in lines_m.items()}
    taps_m = [box.transformed(shift) for box in taps_m]
    taps_n = [box.transformed(flip) for box in taps_n]

    # ng: both switches' hold sides to the nulling pair's gate line
    xg = um(lines_n["ng"].center().x)
    extend(cell, lines_n["ng"], "met3", y1=y_ng + 0.25)
    for xo in switches.values():
        via3(cell, xo + 0.6, y_ng)
    via3(cell, xg, y_ng)
    wire(cell, "met4", xsb + 0.6, y_ng, xg, y_ng, 0.5)

    # sinks under the channel
    tracks = ["inn", "fn_n", "fn_p", "sn", "fm_p", "fm_n", "sm", "gp", "vbn", "vss"]
    y_track = {net: bottom_n - 1.1 - 0.8 * k for k, net in enumerate(tracks)}
    y_sinks = y_track["vss"] - 1.1 - 5.165
    drawn_sinks = sinks(cell, x_n, y_sinks, 1.0, 2.0, [("fm_p", "ABBAAB", "fn_p"), ("fm_n", "BAABBA", "fn_n")],
                        {"A": "fm_p", "B": "fm_n"}, "vbn", "vss")

    # channel: each line down or up to its track, tracks to the right edge
    points = {net: [] for net in tracks}
    for lines in (lines_n, lines_m, drawn_sinks):
        for net, box in lines.items():
            if net not in y_track:
                continue
            yt = y_track[net]
            extend(cell, box, "met3", y0=min(um(box.bottom), yt - 0.25), y1=max(um(box.top), yt + 0.25))
            via3(cell, um(box.center().x), yt)
            points[net].append(um(box.center().x))
    rect(cell, "met1", xsz + 1.9, y_track["inn"], xsz + 2.16, y_row + TGATE_BOTTOM)
    stack(cell, xsz + 2.03, y_track["inn"], 4)
    points["inn"].append(xsz + 2.03)
    wire(cell, "met3", x_vss, 0, x_vss, y_track["vss"], 0.5)
    via3(cell, x_vss, y_track["vss"])
    points["vss"].append(x_vss)
    for net in tracks:
        end = max(points[net]) if net == "vss" else right
        wire(cell, "met4", min(points[net]), y_track[net], end, y_track[net], 0.5)
        if net != "vss":
            ports[net] = ("met4", right - 0.3, y_track[net])

    # well filters under the sinks: each pair's well held at vdd through its resistor and
    # bootstrapped to its common source through its MIM (top plate the well, bottom plate the source)
    y_top = y_sinks - 1.26 - 2.0
    body = y_top - 0.2 - 2.08 - WELL_R_LENGTH
    y_plate = y_top - 0.5 - WELL_C
    y_well, y_rail = body - 0.6, body - 2.08 - 1.0
    filters = {}
    for net, source, x_r, x_c in (("wn", "sn", -3.5, 24.0), ("wm", "sm", 49.0, 76.0)):
        supply, far = resistor(cell, x_r, body, WELL_R_LENGTH, WELL_R_STRIPS)
        strap = mim(cell, x_c, y_plate, WELL_C, WELL_C)
        plate = rect(cell, "met3", x_c - 0.5, y_plate - 0.5, x_c + WELL_C + 0.5, y_top)
        extend(cell, strap, "met4", y0=y_well - 0.25)
        x_far = um(far.center().x)
        stack(cell, x_far, y_well, 4)
        via1(cell, um(supply.center().x), body - 1.7)
        wire(cell, "met2", um(supply.center().x), body - 1.7, um(supply.center().x), y_rail, 0.26)
        filters[net] = (x_far, um(strap.center().x), x_c + 1.0)
        filters[source] = x_c + 1.0

    # vdd from the switches' rail straight down to the resistors' rail
    wire(cell, "met3", x_up, y_vdd, x_up, y_rail, 0.5)
    via2(cell, x_up, y_rail)
    wire(cell, "met2", -3.5 + 0.175, y_rail, 49.0 + 0.175, y_rail, 0.26)

    # wn's MIM to vdd under wn's filter MIM, on that MIM's strap down to the well's line: top plate
    # the well, bottom plate a met3 plate of its own down to the vdd rail, 1.2 um from sn's plate
    # (capm.2b) and 1.34 um from the other capm (capm.11) both ways
    x_strap = filters["wn"][1]
    x_split, y_split = x_strap - WELL_SPLIT / 2, y_plate - 0.5 - 1.2 - 0.3 - WELL_SPLIT
    mim(cell, x_split, y_split, WELL_SPLIT, WELL_SPLIT)
    rect(cell, "met3", x_split - 0.5, y_rail - 0.25, x_split + WELL_SPLIT + 0.5, y_split + WELL_SPLIT + 0.3)
    for xv in centred(x_split - 0.5, WELL_SPLIT + 1.0, 0.37, 1.0, 0.3):
        via2(cell, xv + 0.185, y_rail)

    # each source from its track down to its MIM's bottom plate
    for net in ("sn", "sm"):
        x_drop = filters[net]
        wire(cell, "met4", x_drop, y_track[net], min(points[net]), y_track[net], 0.5)
        via3(cell, x_drop, y_track[net])
        wire(cell, "met3", x_drop, y_track[net], x_drop, y_top, 0.5)

    # each well from its pair's top tap down a line of its own to the strip, then on met4 to its
    # resistor and MIM: wn in the gap between the two wells, wm right of the main pair's lines
    for net, taps, x_line in (("wn", taps_n, x_n + width + 1.2), ("wm", taps_m, x_m + width_m + 10.3)):
        top_tap = max(taps, key=lambda box: box.center().y)
        edge = um(top_tap.right) if x_line > um(top_tap.right) else um(top_tap.left)
        wire(cell, "met1", edge - 0.2, y_vdd, x_line, y_vdd, 0.29)
        stack(cell, x_line, y_vdd, 3)
        wire(cell, "met3", x_line, y_vdd, x_line, y_well, 0.5)
        via3(cell, x_line, y_well)
        x_far, x_strap, _ = filters[net]
        wire(cell, "met4", min(x_far, x_strap, x_line), y_well, max(x_far, x_strap, x_line), y_well, 0.5)

    for net, (layer, x, y) in ports.items():
        label(cell, layer, x, y, net)
    return cell


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    switch = tgate(layout)
    core(layout, switch)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
