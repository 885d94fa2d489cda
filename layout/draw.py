# Layout drawing primitives

import math
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1.pin": (68, 16), "met1.label": (68, 5),
    "met2.pin": (69, 16), "met2.label": (69, 5),
    "met3.pin": (70, 16), "met3.label": (70, 5), "boundary": (235, 4),
}

# contact sizes and the strip between two gates (um)
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2}
STRIP = 0.29
STRIP_METAL = 0.26
METALS = ("li", "met1", "met2", "met3")
VIAS = {"li": "mcon", "met1": "via1", "met2": "via2"}


# layouts stay referenced here, because a klayout cell does not keep its layout alive
LAYOUTS = []


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell(name)


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size=None):
    half = (size or CUT[layer]) / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


class Fingers:
    """Where a finger row put its strips, gates and contact column (contacts in y, rise as distances from y)."""

    def __init__(self, strips, gates, contacts, y, w, down, rise=None):
        self.strips, self.gates, self.contacts = strips, gates, contacts
        self.y, self.w, self.down, self.rise = y, w, down, rise

    def at(self, rise):
        """The height a distance rise above the diffusion's edge at y, away from it if the row faces down."""
        return self.y - rise if self.down else self.y + rise


def finger_row(cell, x, y, w, l, fingers, metal=None, gate_reach=0.13, down=False):
    """Diffusion of fingers gates of w by l from x, its lower edge at y (upper edge if down), with a licon
    column in li1 on every strip, and mcon and a first-metal column on the strips listed in metal
    (every strip when metal is None); the poly passes gate_reach beyond the far edge."""
    def at(rise):
        return y - rise if down else y + rise

    right = x + STRIP * (fingers + 1) + l * fingers
    box(cell, "diff", x, at(0), right, at(w))
    count = max(1, int((w - 0.12 + 0.19) / 0.36 + 1e-9))
    span = 0.36 * count - 0.19
    first = (w - span) / 2
    rows = [at(first + 0.085 + 0.36 * k) for k in range(count)]
    strips = [x + STRIP / 2 + i * (l + STRIP) for i in range(fingers + 1)]
    gates = [x + STRIP + i * (l + STRIP) for i in range(fingers)]
    for i, strip in enumerate(strips):
        for row in rows:
            square(cell, "licon", strip, row)
        box(cell, "li", strip - 0.085, at(first - 0.09), strip + 0.085, at(first + span + 0.09))
        if metal is None or i in metal:
            for row in rows:
                square(cell, "mcon", strip, row)
            box(cell, "met1", strip - STRIP_METAL / 2, at(first - 0.06), strip + STRIP_METAL / 2,
                at(first + span + 0.06))
    for gate in gates:
        box(cell, "poly", gate, at(-0.13), gate + l, at(w + gate_reach))
    return Fingers(strips, gates, (at(first), at(first + span)), y, w, down, (first, first + span))


def gate_contact(cell, x, y, li_across=False):
    """Poly pad with licon, npc, li1, mcon and a first-metal pad; li1 runs across x when li_across."""
    square(cell, "poly", x, y, 0.33)
    square(cell, "licon", x, y)
    square(cell, "npc", x, y, 0.37)
    if li_across:
        box(cell, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    else:
        box(cell, "li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    square(cell, "mcon", x, y)
    box(cell, "met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def via_stack(cell, x, y, low, high, width=0.32, height=0.32):
    """Vias from metal low up to metal high at one point, with a pad of width by height on each metal."""
    layers = METALS[METALS.index(low):METALS.index(high) + 1]
    for layer in layers:
        box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for layer in layers[:-1]:
        square(cell, VIAS[layer], x, y)


def pin_label(cell, layer, net, x, y, width=0.4, height=0.3):
    """A pin of width by height on metal layer centred at x, y, with the net's label at its centre."""
    box(cell, layer + ".pin", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    index = cell.layout().layer(*LAYERS[layer + ".label"])
    cell.shapes(index).insert(db.Text(net, db.Trans(db.Point(nm(x), nm(y)))))


def tap_strip(cell, implant, x1, y1, x2, y2, contacts=None, metal=None, narrow=False):
    """A tap strip in its implant (psdm for a p-tap, nsdm for an n-tap) under li1, with licons along its
    length between contacts (the whole strip when None) and mcon and first metal over those within metal;
    li1 is only as wide as the licons when narrow."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    along_x = x2 - x1 >= y2 - y1
    low, high = contacts or ((x1, x2) if along_x else (y1, y2))
    middle = (y1 + y2) / 2 if along_x else (x1 + x2) / 2

    def across(layer, start, end, half):
        if along_x:
            box(cell, layer, start, middle - half, end, middle + half)
        else:
            box(cell, layer, middle - half, start, middle + half, end)

    if narrow:
        across("li", *((x1, x2) if along_x else (y1, y2)), 0.085)
    else:
        box(cell, "li", x1, y1, x2, y2)
    spots = [low + 0.3 + 0.68 * k for k in range(max(0, math.ceil((high - low - 0.55) / 0.68)))]
    covered = [spot for spot in spots if metal and metal[0] <= spot < metal[1]]
    for spot in spots:
        point = (spot, middle) if along_x else (middle, spot)
        square(cell, "licon", *point)
        if spot in covered:
            square(cell, "mcon", *point)
    if covered:
        across("met1", covered[0] - 0.145, covered[-1] + 0.145, 0.13)


def tap_strip_cut(cell, implant, x1, x2, y, width, crossing, clear, contacts=None):
    """A tap strip along x from y, width high, with li1 as wide as its licons between contacts (the whole strip
    when None), left out within clear of each crossing (x, net) and placed only where it holds a licon."""
    box(cell, "tap", x1, y, x2, y + width)
    box(cell, implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + width + 0.125)
    low, high = contacts or (x1, x2)
    cuts = sorted(x for x, _ in crossing if low < x < high)
    middle = y + width / 2
    for start, end in zip([low] + [x + clear for x in cuts], [x - clear for x in cuts] + [high]):
        first, last = start + (0.3 if start == low else 0.165), end - (0.3 if end == high else 0.165)
        spots = [first + 0.68 * k for k in range(int((last - first) / 0.68 + 1e-9) + 1)] if last >= first else []
        if end - start < 0.33 or (not spots and start != low and end != high):
            continue
        box(cell, "li", start, middle - 0.085, end, middle + 0.085)
        for spot in spots:
            square(cell, "licon", round(spot / 0.005) * 0.005, middle)


def channel(cell, bottom, lower, tracks, upper=(), upper_y=None, reach=None, pitch=0.5, margin=0.6, width=0.3,
            stub=0.26):
    """Stubs from the pins below (lower) and above (upper, from upper_y) to second-metal tracks at the heights
    that tracks gives each net, with vias; each track spans its pins and reach. Returns the heights and spans."""
    heights = {net: bottom + margin + pitch * i for net, i in tracks.items()}
    spans = {}
    for x, net in list(lower) + list(upper) + [(x, net) for net, x in (reach or {}).items() if net in tracks]:
        spans[net] = (min(spans.get(net, (x, x))[0], x), max(spans.get(net, (x, x))[1], x))
    if "vdd" in tracks:
        spans["vdd"] = (min(low for low, _ in spans.values()), max(high for _, high in spans.values()))
    end = max(0.16, width)
    for net, (low, high) in spans.items():
        box(cell, "met2", low - end, heights[net] - width / 2, high + end, heights[net] + width / 2)
    vias = {}
    for pins, edge in ((lower, bottom - 0.01), (upper, (upper_y or 0.0) + 0.01)):
        for x, net in pins:
            box(cell, "met1", x - stub / 2, edge, x + stub / 2, heights[net])
            vias.setdefault(net, []).append(x)

    # put one via where stubs of a net land close together
    for net, xs in vias.items():
        y, last = heights[net], None
        for x in sorted(xs):
            if last is not None and x - last < 0.5:
                box(cell, "met1", last, y - 0.16, x, y + 0.16)
                continue
            via_stack(cell, x, y, "met1", "met2", 0.26, 0.32)
            last = x
    return heights, spans


def write_gds(cell, path):
    """Writes the layout of cell to path, with a boundary over its extent; returns its width and height."""
    bbox = cell.bbox()
    cell.shapes(cell.layout().layer(*LAYERS["boundary"])).insert(bbox)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    cell.layout().write(path)
    return bbox.width() / 1000, bbox.height() / 1000
