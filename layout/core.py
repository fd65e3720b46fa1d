import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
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


TGATE_TOP, TGATE_BOTTOM = 1.9, -1.0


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


def hold(cell, gate, x, y, unit, rows, nets, switches, controls):
    """A hold pair with its switches, both plates drawn alike.

    The MIM columns (ABBA, one net each, dummies at the ends) stand on the array's bottom edge.
    Each column drops a met4 stub across both plate tracks, landing on its own with via3, and
    on down to the switch under it, so every plate has equal tracks, stubs and switches. The
    tracks lie in a met3 ring on vdd at equal distances. switches gives, for each column, the
    net of the switch's far side and its control. The controls' buses run above the switch row
    and their complements' below it, in the order given. Returns every bus and track by net.
    """
    plate, tops = mim_array(cell, x, y, unit, "ABBA", rows, nets)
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

    lower = [net + "_b" for net in controls] + list(dict.fromkeys(far for far, _ in switches))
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
        buses[net] = wire(cell, "met2", span[0], levels[net], max(xs), levels[net], 0.26)
    buses["vdd"] = wire(cell, "met1", span[0] - 2.0, rail_high, span[1] + 2.0, rail_high, 0.4)
    buses["vss"] = wire(cell, "met1", span[0], rail_low, span[1], rail_low, 0.4)
    return buses


def trial_nfet(layout, switch):
    cell = layout.create_cell("trial_nfet")
    drawn = row(cell, 0, 0, "nfet_01v8", 1.0, 0.5, ["s", "d", "s"], ["g", "g"], top=("g",))
    ground = tap(cell, -0.2, -1.3, 2.07, -0.89, "p")
    for box in drawn.on("s"):
        rect(cell, "met1", um(box.left), um(ground.top) - 0.1, um(box.right), um(box.bottom) + 0.1)
    label(cell, "met1", um(ground.center().x), um(ground.center().y), "vss")
    for net in ("d", "g"):
        box = drawn.on(net)[0]
        label(cell, "met1", um(box.center().x), um(box.center().y), net)
    return cell


def trial_tgate(layout, switch):
    cell = layout.create_cell("trial_tgate")
    gate, ports = switch
    cell.insert(db.CellInstArray(gate.cell_index(), db.Trans()))
    for net, box in ports.items():
        layer = "met3" if net in ("b", "ctl", "ctl_b") else "met1"
        label(cell, layer, um(box.center().x), um(box.center().y), net)
    return cell


def trial_pair(layout, switch):
    cell = layout.create_cell("trial_pair")
    lines, taps = pair(cell, 0, 0, "pfet_01v8_lvt", 4.0, 0.8, ["ABBAABBA"], "sm",
                       {"A": "fm_p", "B": "fm_n"}, {"A": "gp", "B": "inn"}, "vdd", "vdd")
    for net, box in lines.items():
        label(cell, "met3", um(box.center().x), um(box.center().y), net)
    label(cell, "met1", um(taps[0].center().x), um(taps[0].center().y), "vdd")
    return cell


def trial_cross(layout, switch):
    cell = layout.create_cell("trial_cross")
    lines, taps = pair(cell, 0, 0, "pfet_01v8_lvt", 2.0, 8.0, ["AB", "BA"], "sn",
                       {"A": "fn_p", "B": "fn_n"}, {"A": "ng", "B": "inn"}, "vdd", "vdd")
    for net, box in lines.items():
        label(cell, "met3", um(box.center().x), um(box.center().y), net)
    label(cell, "met1", um(taps[0].center().x), um(taps[0].center().y), "vdd")
    return cell


def trial_sinks(layout, switch):
    cell = layout.create_cell("trial_sinks")
    lines, taps = pair(cell, 0, 0, "nfet_01v8", 1.0, 2.0, ["ABBA", "BAAB"], "vss",
                       {"A": "fm_p", "B": "fm_n"}, {"A": "vbn", "B": "vbn"}, "vss", "vss")
    for net, box in lines.items():
        label(cell, "met3", um(box.center().x), um(box.center().y), net)
    return cell


def trial_mim(layout, switch):
    cell = layout.create_cell("trial_mim")
    plate, tops = mim_array(cell, 0, 0, 22.21, "ABBA", 2, {"A": "ca_p", "B": "ca_n"})
    label(cell, "met3", um(plate.center().x), um(plate.center().y), "vdd")
    columns = [box for boxes in tops.values() for box in boxes]
    span = min(box.left for box in columns), max(box.right for box in columns)
    for yt, (net, boxes) in zip((-2.1, -3.2), tops.items()):
        track = rect(cell, "met3", um(span[0]), yt - 0.4, um(span[1]), yt + 0.4)
        label(cell, "met3", um(track.center().x), yt, net)
        for box in boxes:
            xc = um(box.center().x)
            rect(cell, "met4", xc - 1.0, -4.0, xc + 1.0, um(box.bottom) + 1.0)
            for k in range(-2, 3):
                via3(cell, xc + k * 0.4, yt)
    return cell


def trial_hold(layout, switch):
    cell = layout.create_cell("trial_hold")
    switches = [("nout", "sa"), ("vref_aux", "sa"), ("vref_aux", "sra"), ("vref_aux", "sra")]
    buses = hold(cell, switch[0], 0, 0, 22.21, 2, {"A": "ca_p", "B": "ca_n"}, switches, ["sa", "sra"])
    for net, box in buses.items():
        layer = "met1" if net in ("vdd", "vss") else "met3" if net.startswith("ca") else "met2"
        label(cell, layer, um(box.left) + 0.2, um(box.center().y), net)
    return cell


def trial_pfet(layout, switch):
    cell = layout.create_cell("trial_pfet")
    supply = tap(cell, -0.2, -1.26, 8.1, -0.85, "n")
    x, bars = 0.0, []
    for model, drain in (("pfet_01v8", "d"), ("pfet_01v8_lvt", "dl")):
        drawn = row(cell, x, 0, model, 2.0, 0.5, ["vdd", drain] * 2 + ["vdd"], ["g"] * 4, top=("g",))
        for box in drawn.on("vdd"):
            rect(cell, "met1", um(box.left), um(supply.top) - 0.1, um(box.right), um(box.bottom) + 0.1)
        found = rails(cell, drawn, [drain], 1.0)
        label(cell, "met2", um(found[drain][0].center().x), 1.0, drain)
        bars += [um(box.center().x) for name, box in drawn.bars]
        x += um(drawn.box.width()) + 1.0
    for xb in bars:
        via1(cell, xb, 2.415)
    label(cell, "met2", bars[0], 2.415, "g")
    wire(cell, "met2", bars[0], 2.415, bars[-1], 2.415, 0.26)
    rect(cell, "nwell", -0.5, -1.56, x - 0.6, 2.3)
    label(cell, "met1", um(supply.center().x), um(supply.center().y), "vdd")
    return cell


TRIALS = [trial_nfet, trial_pfet, trial_tgate, trial_pair, trial_cross, trial_sinks, trial_mim, trial_hold]

def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    switch = tgate(layout)
    for make in TRIALS:
        make(layout, switch)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
