# Ring core layout

import itertools
import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "ringcore.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met2.pin": (69, 16), "met2.label": (69, 5),
    "met3.pin": (70, 16), "met3.label": (70, 5), "boundary": (235, 4),
}

SUPPLIES = ("vdd", "vss")
# high-impedance bias nets that a switching neighbour would kick
QUIET = ("nrep", "vfg", "itune")
DEVICES = {}
STUB_TARGETS = {}
PORTS = ("outp outn band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 "
         "vband vfine en vdd vss").split()

# strip, gate and wiring pitches (um)
SD = 0.29
STRIP_METAL = 0.26
TRACK_PITCH = 0.5
RING_PITCH = 0.8
RING_MARGIN = 0.3
TRACK_WIDTH = 0.3
VERTICAL_WIDTH = 0.4
VERTICAL_PITCH = 0.8
DEVICE_GAP = 0.35
STUB_METAL = 0.14
JOIN = (0.58, 0.75)
PAD_RISE = 0.32
ENB_LINE = -1.3
VT_GAP = 0.8

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ringcore")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


class Frame:
    """Places row-local shapes: x as given, y from a base, mirrored for a row that faces down."""

    def __init__(self, base=0.0, down=False, cell=None):
        self.base, self.down, self.cell = base, down, cell or top

    def y(self, value):
        return self.base - value if self.down else self.base + value

    def box(self, layer, x1, y1, x2, y2):
        ya, yb = sorted((self.y(y1), self.y(y2)))
        self.cell.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(ya), nm(max(x1, x2)), nm(yb)))


PLAIN = Frame()


def square(frame, layer, x, y, size):
    frame.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# netlist

def read_subcircuits(*names):
    found = {}
    for name in names:
        text = open(os.path.join(ROOT, "ip", name)).read().replace("\n+", " ")
        for block in re.findall(r"(?ms)^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text):
            devices = []
            for line in block[2].split("\n"):
                line = line.split("$")[0].strip()
                if not line or line[0] in "*.":
                    continue
                words = line.split()
                sizes = dict(word.split("=") for word in words if "=" in word)
                plain = [word for word in words if "=" not in word]
                devices.append((plain[0], plain[1:-1], plain[-1], sizes))
            found[block[0]] = (block[1].split(), devices)
    return found


def flatten(circuits, name="ringcore", prefix="", nets=None):
    ports, devices = circuits[name]
    nets = nets or {port: port for port in ports}
    flat = {}
    for instance, terminals, model, sizes in devices:
        mapped = [nets.get(net, prefix + net) for net in terminals]
        if model in circuits:
            flat.update(flatten(circuits, model, prefix + instance + "_", dict(zip(circuits[model][0], mapped))))
            continue
        kind = "n" if "nfet" in model else "p"
        fingers = int(sizes["nf"])
        flat[prefix + instance] = dict(
            d=mapped[0], g=mapped[1], s=mapped[2], b=mapped[3], kind=kind, lvt=model.endswith("_lvt"),
            l=float(sizes["l"]), w=float(sizes["w"]) / fingers, nf=fingers)
    return flat


# devices

class Diffusion:
    """One diffusion with its fingers: strip nets, finger gate nets, and shorted dummies at the ends."""

    def __init__(self, name, kind, lvt, length, width, strips, gate, dummies=False, runs=None):
        self.name, self.kind, self.lvt, self.l, self.w = name, kind, lvt, length, width
        self.strips, self.gate, self.dummies = list(strips), gate, dummies
        self.joined = False
        if dummies:
            self.strips = [self.strips[0]] + self.strips + [self.strips[-1]]
        self.runs = runs or ([(1, self.fingers - 2, gate)] if dummies else [(0, self.fingers - 1, gate)])

    def gate_strips(self, rail):
        """Each run of fingers on one gate net, with the rail strip that its contact sits over (None: left of it)."""
        found = []
        for first, last, net in self.runs:
            spots = [i for i in range(first + 1, last + 1) if self.strips[i] == rail]
            if not self.dummies:
                spots += [i for i, edge in ((0, first == 0), (self.fingers, last == self.fingers - 1))
                          if edge and self.strips[i] == rail]
            middle = (first + last + 1) / 2
            strip = min(spots, key=lambda i: abs(i - middle)) if spots else None
            assert strip is not None or first == 0, self.name
            found.append((first, last, net, strip))
        return found

    @property
    def fingers(self):
        return len(self.strips) - 1

    def width(self):
        return SD * len(self.strips) + self.l * self.fingers

    def strip_x(self, left, i):
        return left + SD / 2 + i * (self.l + SD)


def simple(name, device, rail):
    """A plain device, its source strips on the rail where it can."""
    source, drain = device["s"], device["d"]
    if drain == rail and source != rail:
        source, drain = drain, source
    strips = [source if i % 2 == 0 else drain for i in range(device["nf"] + 1)]
    return Diffusion(name, device["kind"], device["lvt"], device["l"], device["w"], strips, device["g"])


def merged(name, parts, rail):
    """Devices side by side on one diffusion, sharing the rail strip between them."""
    strips, runs = [], []
    for part in parts:
        one = simple(part, DEVICES[part], rail)
        if strips:
            assert strips[-1] == one.strips[0] == rail
            strips += one.strips[1:]
        else:
            strips = one.strips
        start = runs[-1][1] + 1 if runs else 0
        runs.append((start, start + one.fingers - 1, one.gate))
    first = DEVICES[parts[0]]
    return Diffusion(name, first["kind"], first["lvt"], first["l"], first["w"], strips, None, runs=runs)


def interleave(devices, order):
    """Finger pairs of several devices spread along one diffusion; the one odd finger goes last."""
    spread, single = [], None
    for rank, name in enumerate(order):
        pairs, odd = divmod(devices[name]["nf"], 2)
        spread += [((k + 0.5) / pairs, rank, name) for k in range(pairs)]
        if odd:
            assert single is None
            single = name
    return [name for _, _, name in sorted(spread)], single


def group_rows(devices, order, chunks, kind="p"):
    """Split an interleaved group into diffusions of about equal length, each with its end dummies."""
    units, single = interleave(devices, order)
    first = devices[order[0]]
    rows, start = [], 0
    for count in chunks:
        part = units[start:start + count]
        start += count
        strips = [first["s"]]
        for name in part:
            strips += [devices[name]["d"], first["s"]]
        if start >= len(units) and single:
            strips.append(devices[single]["d"])
        rows.append(Diffusion("+".join(sorted(set(part))), kind, first["lvt"], first["l"], first["w"], strips, first["g"], True))
    assert start == len(units)
    return rows


def draw_diffusion(frame, device, left, rail, row_top, pins):
    """Draws one diffusion from its left edge; returns its right edge. Pins facing the channel go to pins."""
    w, l = device.w, device.l
    right = left + device.width()
    frame.box("diff", left, 0, right, w)

    # contacts on every strip
    count = max(1, int((w - 0.12 + 0.19) / 0.36 + 1e-9))
    span = 0.36 * count - 0.19
    first = (w - span) / 2
    contact_rows = [first + 0.085 + 0.36 * k for k in range(count)]
    joined = {}
    for i, net in enumerate(device.strips):
        x = device.strip_x(left, i)
        if device.joined and net != rail:
            joined.setdefault(net, []).append(i)
            for y in contact_rows:
                square(frame, "licon", x, y, 0.17)
            frame.box("li", x - 0.085, first - 0.09, x + 0.085, w + JOIN[1])
            continue
        for y in contact_rows:
            square(frame, "licon", x, y, 0.17)
            square(frame, "mcon", x, y, 0.17)
        frame.box("li", x - 0.085, first - 0.09, x + 0.085, first + span + 0.09)
        if net == rail:
            frame.box("met1", x - STRIP_METAL / 2, RAIL[0], x + STRIP_METAL / 2, first + span + 0.06)
        else:
            frame.box("met1", x - STRIP_METAL / 2, first - 0.06, x + STRIP_METAL / 2, row_top)
            pins.append((x, net))

    # drains of one net joined in li1 above the gate bar, with one stub
    for net, strips in joined.items():
        xs = [device.strip_x(left, i) for i in strips]
        frame.box("li", xs[0] - 0.085, w + JOIN[0], xs[-1] + 0.085, w + JOIN[1])
        middle = (xs[0] + xs[-1]) / 2
        x = min(xs, key=lambda x: abs(x - STUB_TARGETS.get(net, middle)))
        square(frame, "mcon", x, w + sum(JOIN) / 2, 0.17)
        frame.box("met1", x - 0.115, w + JOIN[0] - 0.06, x + 0.115, w + JOIN[1] + 0.06)
        frame.box("met1", x - STUB_METAL / 2, w + JOIN[0], x + STUB_METAL / 2, row_top)
        pins.append((x, net))

    # gates and their bar
    # a joined device has a narrow bar at the minimum end cap, to keep gate poly off the field
    if device.joined:
        bar, pad_y = (w + 0.13, w + 0.30), w + PAD_RISE
    else:
        bar = (w + 0.25, w + 0.58)
        pad_y = (bar[0] + bar[1]) / 2
    for i in range(device.fingers):
        x = left + SD + i * (l + SD)
        frame.box("poly", x, -0.13, x + l, bar[0] + 0.01)
    for first_finger, last_finger, net, strip in device.gate_strips(rail):
        gate_x = left - 0.45 if strip is None else device.strip_x(left, strip)
        first_gate = left + SD + first_finger * (l + SD)
        last_gate = left + SD + last_finger * (l + SD) + l
        frame.box("poly", min(first_gate, gate_x - 0.165), bar[0], max(last_gate, gate_x + 0.165), bar[1])
        poly_contact(frame, gate_x, pad_y)
        if device.joined:
            frame.box("li", gate_x - 0.165, pad_y - 0.085, gate_x + 0.165, pad_y + 0.085)
        else:
            frame.box("li", gate_x - 0.085, pad_y - 0.17, gate_x + 0.085, pad_y + 0.17)
        square(frame, "mcon", gate_x, pad_y, 0.17)
        if device.joined:
            frame.box("met1", gate_x - 0.13, pad_y - 0.145, gate_x + 0.13, pad_y + 0.145)
            frame.box("met1", gate_x - STUB_METAL / 2, pad_y, gate_x + STUB_METAL / 2, row_top)
        else:
            frame.box("met1", gate_x - STRIP_METAL / 2, pad_y - 0.145, gate_x + STRIP_METAL / 2, row_top)
        pins.append((gate_x, net))

    # dummies tied to their outer strip
    if device.dummies:
        for i in (0, device.fingers - 1):
            strip = 0 if i == 0 else len(device.strips) - 1
            x = device.strip_x(left, strip)
            finger = left + SD + i * (l + SD)
            frame.box("poly", min(x - 0.165, finger), bar[0], max(x + 0.165, finger + l), bar[1])
            poly_contact(frame, x, pad_y)
            frame.box("li", x - 0.085, first - 0.09, x + 0.085, pad_y + 0.17)
    return right


def poly_contact(frame, x, y):
    square(frame, "poly", x, y, 0.33)
    square(frame, "licon", x, y, 0.17)
    square(frame, "npc", x, y, 0.37)


# rows

RAIL = (-0.70, -0.41)
TAP = (-0.76, -0.35)
GUARD_WIDTH = 0.34
GUARD_SPACE = 0.33
GUARD_RISE = 0.05


def row_top(devices):
    return max(device.w + (JOIN[1] + 0.09 if device.joined else 0.75) for device in devices)


def tap_strip(frame, implant, x1, y1, x2, y2, contacts=None, metal=None, crossed=False):
    """A tap strip in its implant under li1, contacted along its length, with first metal over the contacts within metal."""
    frame.box("tap", x1, y1, x2, y2)
    frame.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    along_x = x2 - x1 >= y2 - y1
    low, high = contacts or ((x1, x2) if along_x else (y1, y2))
    middle = (y1 + y2) / 2 if along_x else (x1 + x2) / 2

    def box(layer, start, end, half):
        if along_x:
            frame.box(layer, start, middle - half, end, middle + half)
        else:
            frame.box(layer, middle - half, start, middle + half, end)

    # li1 of a strip under stubs is only as wide as its contacts, to keep the stubs' load down
    if crossed:
        box("li", *((x1, x2) if along_x else (y1, y2)), 0.085)
    else:
        frame.box("li", x1, y1, x2, y2)
    spots = [low + 0.3 + 0.68 * k for k in range(max(0, math.ceil((high - low - 0.55) / 0.68)))]
    covered = [spot for spot in spots if metal and metal[0] <= spot < metal[1]]
    for spot in spots:
        x, y = (spot, middle) if along_x else (middle, spot)
        square(frame, "licon", x, y, 0.17)
        if spot in covered:
            square(frame, "mcon", x, y, 0.17)
    if covered:
        box("met1", covered[0] - 0.145, covered[-1] + 0.145, 0.13)


def draw_row(frame, x0, devices, rail, until=None, guard=False):
    """A row of diffusions above its tap and rail, ringed by that tap if guarded; returns the pins toward the
    channel and the row's extent."""
    widest = max(device.w for device in devices)
    top_y = row_top(devices)
    pins, x, lvt_runs, last_lvt = [], x0, [], None
    kind = devices[0].kind
    for device in devices:
        if last_lvt is not None and device.lvt != last_lvt:
            x += VT_GAP
        needs_pad = any(strip is None for *_, strip in device.gate_strips(rail))
        left = x + (0.615 if needs_pad else 0.02)
        right = draw_diffusion(frame, device, left, rail, top_y, pins)
        if device.lvt:
            if last_lvt and lvt_runs:
                lvt_runs[-1][1] = right
            else:
                lvt_runs.append([left - (0.7 if needs_pad else 0.0), right])
        last_lvt = device.lvt
        x = right + DEVICE_GAP
    x1 = max(x, until or x)
    if guard:
        low, high = x0 - GUARD_SPACE - GUARD_WIDTH, x1 + GUARD_WIDTH
        diff_low, diff_high = x0 - GUARD_SPACE + 0.125, x1 - 0.125
    else:
        low, high = x0, x1 - 0.2
        diff_low, diff_high = x0 - 0.2, x1
    diff_implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    frame.box(diff_implant, diff_low, -0.175, diff_high, widest + 0.2)
    frame.box(tap_implant, min(low - 0.125, x0 - 0.2), -0.9, max(high + 0.125, x1), -0.175)
    # a row of low-threshold devices only is covered to its ends, so that neighbouring rows abut
    if all(device.lvt for device in devices):
        lvt_runs = [[x0 - 0.02, x1 - 0.18]]
    for start, end in lvt_runs:
        frame.box("lvtn", start - 0.18, -0.2, end + 0.18, widest + 0.7)

    # tap and rail
    rail_low, rail_high = (low, high) if guard else (x0 - 0.3, x1)
    frame.box("tap", low, TAP[0], high, TAP[1])
    frame.box("li", low, -0.65, high, -0.46)
    frame.box("met1", rail_low, RAIL[0], rail_high, RAIL[1])
    x = x0 + 0.3
    while x < x1 - 0.5:
        square(frame, "licon", x, -0.555, 0.17)
        square(frame, "mcon", x, -0.555, 0.17)
        x += 0.68

    # guard ring sides in first metal, its top strip under the channel's stubs
    if guard:
        strip = (top_y + GUARD_RISE, top_y + GUARD_RISE + GUARD_WIDTH)
        tap_strip(frame, tap_implant, low, strip[0], high, strip[1], contacts=(x0, x1 - 0.2), crossed=True)
        for side in (low, x1):
            tap_strip(frame, tap_implant, side, TAP[0], side + GUARD_WIDTH, strip[1], metal=(TAP[0], strip[1]))
        if kind == "p":
            frame.box("nwell", low - 0.2, -1.0, high + 0.2, strip[1] + 0.2)
    elif kind == "p":
        frame.box("nwell", x0 - 0.4, -1.0, x1 + 0.2, top_y)
    return pins, (rail_low, rail_high), top_y


# channels

def assign_tracks(lower, upper, nets_at_edge):
    """Orders the tracks: a net whose stub comes up under another's stub coming down lies below it."""
    nets = sorted({net for _, net in lower + upper} | set(nets_at_edge))
    above = {net: set() for net in nets}
    for (xa, a), (xb, b) in itertools.product(lower, upper):
        if a != b and abs(xa - xb) < 0.5:
            above[a].add(b)
    order, placed = [], set()
    while len(order) < len(nets):
        ready = [net for net in nets if net not in placed and not any(
            net in above[other] for other in nets if other not in placed and other != net)]
        if not ready:
            return None
        order.append(ready[0])
        placed.add(ready[0])
    return order


def pack_tracks(pins, reach):
    """Left-edge packing of one-sided channel nets onto tracks, the quiet nets on top."""
    spans = {}
    for x, net in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x in reach.items():
        if net in spans:
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    tracks, ends = {}, []
    for net in sorted((net for net in spans if net not in QUIET), key=lambda net: spans[net][0]):
        for i, end in enumerate(ends):
            if end < spans[net][0] - 0.9:
                tracks[net], ends[i] = i, spans[net][1]
                break
        else:
            tracks[net] = len(ends)
            ends.append(spans[net][1])
    count = len(ends)

    # lay the quiet nets above a vdd track that shields them from the rest
    quiet = [net for net in QUIET if net in spans]
    if quiet:
        low = min(span[0] for span in spans.values())
        high = max(span[1] for span in spans.values())
        spans["vdd"] = (min(low, reach["vdd"]), max(high, reach["vdd"]))
        tracks["vdd"] = count
        for number, net in enumerate(quiet):
            tracks[net] = count + 1 + number
        count += 1 + len(quiet)
    return tracks, spans, count


def draw_channel(bottom, lower, tracks, spans, upper=(), upper_y=None, pitch=TRACK_PITCH, margin=0.6,
                 track=TRACK_WIDTH, stub=STRIP_METAL):
    """Stubs, vias and met2 tracks; returns each net's track height."""
    heights = {net: bottom + margin + pitch * i for net, i in tracks.items()}
    for net, (low, high) in spans.items():
        y = heights[net]
        end = max(0.16, track)
        PLAIN.box("met2", low - end, y - track / 2, high + end, y + track / 2)
    vias = {}
    for x, net in lower:
        y = heights[net]
        PLAIN.box("met1", x - stub / 2, bottom - 0.01, x + stub / 2, y)
        vias.setdefault(net, []).append(x)
    for x, net in upper:
        y = heights[net]
        PLAIN.box("met1", x - stub / 2, y, x + stub / 2, upper_y + 0.01)
        vias.setdefault(net, []).append(x)

    # one via where stubs of a net land close together
    for net, xs in vias.items():
        y, last = heights[net], None
        for x in sorted(xs):
            if last is not None and x - last < 0.5:
                PLAIN.box("met1", last, y - 0.16, x, y + 0.16)
                continue
            square(PLAIN, "via1", x, y, 0.15)
            PLAIN.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            PLAIN.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            last = x
    return heights


def nearest_slot(target, taken, clear=False, quiet=()):
    """The free slot nearest the target; a quiet net's slot, and any slot beside one, keeps its neighbours free."""
    for step in itertools.count():
        for slot in (target + step, target - step):
            if slot < 0 or slot in taken:
                continue
            if clear and {slot - 1, slot + 1} & taken:
                continue
            if not clear and {slot - 1, slot + 1} & set(quiet):
                continue
            taken.add(slot)
            return slot

# ring plan

RING_NETS = ("r1p", "r1n", "r2p", "r2n", "outp", "outn")
EDGE = JOIN[1] + 0.09
TAP_GAP = 0.6
TAP_WIDTH = 0.34
MIDDLE_TAP = 3
# guard strips in the ring's channels, each midway between two tracks
ROW_GUARD = RING_MARGIN + RING_PITCH / 2
WELL_GUARD = EDGE + RING_MARGIN + RING_PITCH / 2


def flipped(device):
    """The same diffusion drawn right to left."""
    strips = device.strips[::-1]
    last = device.fingers - 1
    runs = [(last - b, last - a, net) for a, b, net in device.runs[::-1]]
    turned = Diffusion(device.name, device.kind, device.lvt, device.l, device.w, strips, device.gate, device.dummies,
                       runs)
    turned.joined = device.joined
    return turned


def draw_two_sided(frame, device, left, rail):
    """A PMOS diffusion with its gate contacts above it and its drains joined below it; returns gate and drain pins."""
    w, l = device.w, device.l
    right = left + device.width()
    frame.box("diff", left, 0, right, w)
    count = max(1, int((w - 0.12 + 0.19) / 0.36 + 1e-9))
    span = 0.36 * count - 0.19
    first = (w - span) / 2
    contact_rows = [first + 0.085 + 0.36 * k for k in range(count)]

    # sources up to the rail across the diffusion, drains down to their join
    drains = {}
    for i, net in enumerate(device.strips):
        x = device.strip_x(left, i)
        for y in contact_rows:
            square(frame, "licon", x, y, 0.17)
        if net == rail:
            for y in contact_rows:
                square(frame, "mcon", x, y, 0.17)
            frame.box("li", x - 0.085, first - 0.09, x + 0.085, first + span + 0.09)
            frame.box("met1", x - STRIP_METAL / 2, first - 0.06, x + STRIP_METAL / 2, first + span + 0.06)
        else:
            frame.box("li", x - 0.085, -JOIN[1], x + 0.085, first + span + 0.09)
            drains.setdefault(net, []).append(x)
    drain_pins = []
    for net, xs in drains.items():
        frame.box("li", xs[0] - 0.085, -JOIN[1], xs[-1] + 0.085, -JOIN[0])
        x = min(xs, key=lambda x: abs(x - STUB_TARGETS.get(net, (xs[0] + xs[-1]) / 2)))
        square(frame, "mcon", x, -sum(JOIN) / 2, 0.17)
        frame.box("met1", x - 0.115, -JOIN[1] - 0.06, x + 0.115, -JOIN[0] + 0.06)
        frame.box("met1", x - STUB_METAL / 2, -EDGE, x + STUB_METAL / 2, -JOIN[1])
        drain_pins.append((x, net))

    # gates and their bars at the minimum end cap
    bar, pad_y = (w + 0.13, w + 0.30), w + PAD_RISE
    for i in range(device.fingers):
        x = left + SD + i * (l + SD)
        frame.box("poly", x, -0.13, x + l, bar[0] + 0.01)
    gate_pins = []
    for first_finger, last_finger, net, strip in device.gate_strips(rail):
        assert strip is not None, device.name
        gate_x = device.strip_x(left, strip)
        first_gate = left + SD + first_finger * (l + SD)
        last_gate = left + SD + last_finger * (l + SD) + l
        frame.box("poly", min(first_gate, gate_x - 0.165), bar[0], max(last_gate, gate_x + 0.165), bar[1])
        poly_contact(frame, gate_x, pad_y)
        frame.box("li", gate_x - 0.165, pad_y - 0.085, gate_x + 0.165, pad_y + 0.085)
        square(frame, "mcon", gate_x, pad_y, 0.17)
        frame.box("met1", gate_x - 0.13, pad_y - 0.145, gate_x + 0.13, pad_y + 0.145)
        frame.box("met1", gate_x - STUB_METAL / 2, pad_y, gate_x + STUB_METAL / 2, w + EDGE)
        gate_pins.append((gate_x, net))
    return right, gate_pins, drain_pins


def ring_sides(devices):
    """The two halves of the ring: drains of the first and of the second NMOS of every stage."""
    halves = ({devices[f"x{k}_xn1"]["d"] for k in (1, 2, 3)}, {devices[f"x{k}_xn2"]["d"] for k in (1, 2, 3)})
    assert not halves[0] & halves[1]
    return halves


def pmos_units():
    """Each stage's PMOS in two diffusions, one per drain net."""
    units = []
    for k in (1, 2, 3):
        names = [f"x{k}_xp3", f"x{k}_xp5", f"x{k}_xp6", f"x{k}_xp4"]
        by_drain = {}
        for name in names:
            by_drain.setdefault(DEVICES[name]["d"], []).append(name)
        for net, parts in by_drain.items():
            units.append(merged(f"x{k}_{net}", parts, "itune"))
    return units


def nmos_units(halves):
    """Each NMOS of the ring with the pulldown on its drain, for the row of each half."""
    pulldowns = [name for name in DEVICES if name.startswith("xpd") and name != "xpdit"]
    rows = ([], [])
    for k in (1, 2, 3):
        for name in (f"x{k}_xn1", f"x{k}_xn2"):
            drain = DEVICES[name]["d"]
            extra = [pd for pd in pulldowns if DEVICES[pd]["d"] == drain]
            unit = [simple(name, DEVICES[name], "vss")] + [simple(pd, DEVICES[pd], "vss") for pd in extra]
            for device in unit:
                device.joined = True
            rows[0 if drain in halves[0] else 1].append(unit)
    return rows


def spans_of(pins):
    spans = {}
    for x, net in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def span_cost(pins):
    lengths = [high - low for low, high in spans_of(pins).values()]
    return sum(lengths) + max(lengths) if lengths else 0.0


def unit_pins(device, gates_up):
    """Pins of one PMOS unit drawn at x = 0 into a scratch cell, as (upper side, lower side)."""
    scratch = layout.create_cell("scratch")
    frame = Frame(0.0, False, scratch) if gates_up else Frame(device.w, True, scratch)
    _, gates, drains = draw_two_sided(frame, device, 0.0, "itune")
    layout.delete_cell(scratch.cell_index())
    return (gates, drains) if gates_up else (drains, gates)


def nmos_pins(unit):
    """Pins, without enb, and width of one NMOS unit drawn at x = 0."""
    scratch = layout.create_cell("scratch")
    pins, extent, _ = draw_row(Frame(0.0, False, scratch), 0.0, unit, "vss")
    layout.delete_cell(scratch.cell_index())
    return [(x, net) for x, net in pins if net != "enb"], extent[1]


def place_nmos(units, targets):
    """NMOS units of one row, each flipped as given, in the order of their aims and at them where there is room."""
    placed, x = [], None
    for aim, unit, pins, width in sorted(zip(targets, *zip(*units)), key=lambda item: item[0]):
        left = round((aim - width / 2) / 0.01) * 0.01
        # keep the implants and lvtn of neighbouring units at least their spacing apart
        if x is not None and left < x + 0.4:
            left = x + 0.4
        placed.append((left, unit, [(left + px, net) for px, net in pins], width))
        x = left + width + 0.2
    return placed


def unit_gap(position):
    """Space after a PMOS unit, wider where the middle well tap stands."""
    return 2 * TAP_GAP + TAP_WIDTH if position == MIDDLE_TAP - 1 else DEVICE_GAP


def plan_split(halves):
    """Tries every order and flip of the six PMOS units, then places the NMOS of each half under its pins."""
    STUB_TARGETS.clear()
    units = pmos_units()
    options = []
    for device in units:
        gates_up = device.strips[1] in halves[0]
        versions = []
        for turned in (device, flipped(device)):
            upper, lower = unit_pins(turned, gates_up)
            versions.append((turned, upper, lower))
        options.append((gates_up, versions))
    ranked = []
    for order in itertools.permutations(range(6)):
        for flips in itertools.product((0, 1), repeat=6):
            x, upper, lower = 0.0, [], []
            for position, number in enumerate(order):
                turned, up, low = options[number][1][flips[number]]
                upper += [(x + px, net) for px, net in up]
                lower += [(x + px, net) for px, net in low]
                x += turned.width() + unit_gap(position)
            ranked.append((span_cost(upper) + span_cost(lower), order, flips))
    ranked.sort()

    nmos = nmos_units(halves)
    versions = [[[(turned, *nmos_pins(turned)) for turned in (unit, [flipped(d) for d in unit[::-1]])]
                 for unit in row] for row in nmos]
    best = None
    for _, order, flips in ranked[:40]:
        x, pmos, upper, lower = 0.0, [], [], []
        for position, number in enumerate(order):
            gates_up = options[number][0]
            turned, up, low = options[number][1][flips[number]]
            pmos.append((x, turned, gates_up))
            upper += [(x + px, net) for px, net in up]
            lower += [(x + px, net) for px, net in low]
            x += turned.width() + unit_gap(position)
        rows, cost = [], 0.0
        for side, (row, pmos_pins) in enumerate(zip(versions, (lower, upper))):
            choice = None
            for turns in itertools.product((0, 1), repeat=len(row)):
                chosen = [row[i][turn] for i, turn in enumerate(turns)]
                targets = []
                for unit, pins, width in chosen:
                    nets = {net for _, net in pins}
                    xs = [px for px, net in pmos_pins if net in nets] or [x / 2]
                    targets.append(sum(xs) / len(xs))
                placed = place_nmos(chosen, targets)
                pins = [pin for item in placed for pin in item[2]]
                row_cost = span_cost(pins + pmos_pins)
                if choice is None or row_cost < choice[0]:
                    choice = (row_cost, placed)
            rows.append(choice[1])
            cost += choice[0]
        if best is None or cost < best[0]:
            best = (cost, pmos, rows, x - unit_gap(len(order) - 1))
    return best


def label(layer, net, x, y):
    top.shapes(index[layer + ".label"]).insert(db.Text(net, db.Trans(db.Point(nm(x), nm(y)))))


def main():
    circuits = read_subcircuits("ringcore.sp", "dd_cell.sp")
    devices = flatten(circuits)
    DEVICES.update(devices)
    print(f"read {len(devices)} devices of ringcore")
    placed = set()

    def plain(names, rail):
        placed.update(names)
        return [simple(name, devices[name], rail) for name in names]

    def grouped(order, chunks, kind="p"):
        placed.update(order)
        return group_rows(devices, order, chunks, kind)

    # ring stages
    placed.update(name for name in devices if name.startswith(("x1_", "x2_", "x3_", "xpd")) and name != "xpdit")

    # main rows
    logic_n = plain(["xenn"] + [f"xbnn{b}{s}" for b in range(4) for s in "ab"]
                    + [f"xfnn{b}{s}" for b in range(6) for s in "ab"]
                    + [f"xfdump{b}" for b in range(6)] + ["xfdumpen", "xpdit"], "vss")
    mirror = grouped(["xnd", "xnm"], [2], "n") + plain(["xndc", "xnmc"], "vss")
    logic_p = plain(["xenp"] + [f"xbnp{b}{s}" for b in range(4) for s in "ab"]
                    + [f"xfnp{b}{s}" for b in range(6) for s in "ab"] + ["xfoff"], "vdd")
    switches = plain(["xbasesw", "xbsw0", "xbsw1", "xbsw2", "xbsw3", "xrbasesw", "xrsw0", "xrsw1", "xrsw2", "xrsw3"]
                     + [f"xfsw{b}" for b in range(6)], "vdd")
    long_rows = grouped(["xbase", "xbsrc0", "xrbase"], [12])
    short_rows = grouped(["xbsrc1", "xbsrc2", "xbsrc3", "xrsrc1", "xrsrc2", "xrsrc3", "xrsrc0"], [21, 21])
    fine_rows = grouped(["xfd", "xfsrc5", "xfsrc4", "xfsrc3", "xfsrc2", "xfsrc1", "xfsrc0"], [9, 20, 20])
    if set(devices) - placed:
        sys.exit(f"error: devices not placed: {sorted(set(devices) - placed)}")
    rows = [
        ("logic and mirror", logic_n + mirror, "vss"),
        ("gates and switches", logic_p + switches, "vdd"),
        ("band sources", long_rows + short_rows[:1], "vdd"),
        ("band and fine sources", short_rows[1:] + fine_rows[:1], "vdd"),
        ("fine sources 1", fine_rows[1:2], "vdd"),
        ("fine sources 2", fine_rows[2:], "vdd"),
    ]

    # ring plan: PMOS units between a channel for each half of the ring, NMOS of each half beyond it
    print("planning the ring")
    halves = ring_sides(devices)
    _, pmos, nmos, pmos_width = plan_split(halves)
    shift = round(TAP_GAP + TAP_WIDTH + 0.3 - min(0.0, min(left for row in nmos for left, *_ in row)), 2)
    print("  PMOS left to right: " + " ".join(device.name for _, device, _ in pmos))
    for side, row in zip(("n", "p"), nmos):
        print(f"  NMOS of the {side} half: " + " ".join(unit[0].name for _, unit, _, _ in row))

    # aim the drain stubs at the middle of their nets, then take the pins
    def ring_pins(offsets):
        pins = ([], [], [], [])
        scratch = layout.create_cell("scratch")
        for x, device, gates_up in pmos:
            frame = Frame(0.0, False, scratch) if gates_up else Frame(device.w, True, scratch)
            _, gates, drains = draw_two_sided(frame, device, x + shift, "itune")
            below, above = (drains, gates) if gates_up else (gates, drains)
            pins[1].extend(below)
            pins[2].extend(above)
        for side, row in enumerate(nmos):
            for left, unit, _, _ in row:
                found, _, _ = draw_row(Frame(0.0, False, scratch), left + shift + offsets[side], unit, "vss")
                pins[3 * side].extend(found)
        layout.delete_cell(scratch.cell_index())
        return pins

    STUB_TARGETS.clear()
    for net, (low, high) in spans_of([pin for group in ring_pins((0.0, 0.0)) for pin in group
                                      if pin[1] != "enb"]).items():
        STUB_TARGETS[net] = (low + high) / 2

    # NMOS rows shifted until the tracks of their channel have an order
    offsets, orders = [0.0, 0.0], [None, None]
    for side in (0, 1):
        for offset in [0.0] + [sign * 0.11 * step for step in range(1, 9) for sign in (1, -1)]:
            offsets[side] = offset
            pins = ring_pins(offsets)
            row = [(x, net) for x, net in pins[3 * side] if net != "enb"]
            orders[side] = assign_tracks(row, pins[1], []) if side == 0 else assign_tracks(pins[2], row, [])
            if orders[side]:
                break
        else:
            sys.exit("error: no track order fits a ring channel")
    n_row, n_pmos, p_pmos, p_row = ring_pins(offsets)
    enb_pins = ([x for x, net in n_row if net == "enb"], [x for x, net in p_row if net == "enb"])
    n_row = [(x, net) for x, net in n_row if net != "enb"]
    p_row = [(x, net) for x, net in p_row if net != "enb"]
    n_top = max(row_top(unit) for _, unit, _, _ in nmos[0])
    p_top = max(row_top(unit) for _, unit, _, _ in nmos[1])
    width = max(device.w for _, device, _ in pmos)
    channel = [2 * RING_MARGIN + RING_PITCH * (len(order) - 1) for order in orders]
    pmos_y = n_top + channel[0] + EDGE
    ring_p_base = pmos_y + width + EDGE + channel[1] + p_top
    print(f"  tracks bottom up: {' '.join(orders[0])} under the PMOS, {' '.join(orders[1])} over them")

    # ring rows
    print("drawing the ring")
    rails = {"vss": [], "vdd": [], "itune": []}
    extents = []
    for side, row in enumerate(nmos):
        frame = Frame(0.0, False) if side == 0 else Frame(ring_p_base, True)
        for left, unit, _, _ in row:
            _, extent, _ = draw_row(frame, left + shift + offsets[side], unit, "vss")
            rails["vss"].append((frame.y((RAIL[0] + RAIL[1]) / 2), extent))
            extents.append(extent)
    for x, device, gates_up in pmos:
        frame = Frame(pmos_y, False) if gates_up else Frame(pmos_y + width, True)
        draw_two_sided(frame, device, x + shift, "itune")

    # PMOS well, implants and the itune rail across the diffusions
    low, high = shift, shift + pmos_width
    taps = [low - TAP_GAP - TAP_WIDTH, pmos[MIDDLE_TAP][0] + shift - TAP_GAP - TAP_WIDTH, high + TAP_GAP]
    for start, end in ((0, MIDDLE_TAP - 1), (MIDDLE_TAP, len(pmos) - 1)):
        group_low = pmos[start][0] + shift
        group_high = pmos[end][0] + shift + pmos[end][1].width()
        PLAIN.box("psdm", group_low - 0.125, pmos_y - 0.125, group_high + 0.125, pmos_y + width + 0.125)
        PLAIN.box("lvtn", group_low - 0.18, pmos_y - 0.2, group_high + 0.18, pmos_y + width + 0.2)
    well = (taps[0] - 0.3, taps[-1] + TAP_WIDTH + 0.3)
    reach = WELL_GUARD + GUARD_WIDTH / 2
    PLAIN.box("nwell", well[0], pmos_y - reach - 0.18, well[1], pmos_y + width + reach + 0.18)
    rail_y = pmos_y + width / 2
    PLAIN.box("met1", taps[0], rail_y - 0.15, taps[-1] + TAP_WIDTH, rail_y + 0.15)
    rails["itune"].append((rail_y, (taps[0], taps[-1] + TAP_WIDTH)))

    # itune well ring: n-taps at both ends and in the middle, joined by strips in the channels
    # The strips carry no first metal, because the ring's stubs cross them.
    assert min(len(order) for order in orders) >= 3, "the guard strips need three tracks in each ring channel"
    for tap in taps:
        tap_strip(PLAIN, "nsdm", tap, pmos_y - reach, tap + TAP_WIDTH, pmos_y + width + reach,
                  metal=(pmos_y + 0.3, pmos_y + width - 0.25))
    for y in (pmos_y - reach, pmos_y + width + WELL_GUARD - GUARD_WIDTH / 2):
        for start, end in zip(taps, taps[1:]):
            tap_strip(PLAIN, "nsdm", start + TAP_WIDTH, y, end, y + GUARD_WIDTH, crossed=True)

    # substrate ring round the whole ring, with a bar in each channel that closes it round each NMOS row
    # Its sides carry no first metal, so that the itune rail can leave across them.
    starts = [extent[0] + 0.3 for extent in extents]
    ends = [extent[1] for extent in extents]
    ring_low = min(min(starts) - 0.325, well[0] - 0.2) - GUARD_WIDTH
    ring_high = max(max(ends) + 0.125, well[1] + 0.2) + GUARD_WIDTH
    for frame, top_y in ((Frame(0.0, False), n_top), (Frame(ring_p_base, True), p_top)):
        frame.box("tap", ring_low, TAP[0], ring_high, TAP[1])
        frame.box("psdm", ring_low - 0.125, TAP[0] - 0.125, ring_high + 0.125, TAP[1] + 0.125)
        frame.box("li", ring_low, -0.65, ring_high, -0.46)
        frame.box("met1", ring_low, RAIL[0], ring_high, RAIL[1])
        rails["vss"].append((frame.y((RAIL[0] + RAIL[1]) / 2), (ring_low, ring_high)))
        bar = top_y + ROW_GUARD - GUARD_WIDTH / 2
        tap_strip(frame, "psdm", ring_low, bar, ring_high, bar + GUARD_WIDTH,
                  contacts=(ring_low + GUARD_WIDTH, ring_high - GUARD_WIDTH), crossed=True)
    for side in (ring_low, ring_high - GUARD_WIDTH):
        tap_strip(PLAIN, "psdm", side, TAP[0], side + GUARD_WIDTH, ring_p_base - TAP[0])

    # main rows, each in its own guard ring with its channel above
    y = ring_p_base + 2.5
    channels = []
    for name, row, rail in rows:
        print(f"drawing the row of {name}")
        frame = Frame(y + 1.0)
        pins, extent, top_y = draw_row(frame, 0.0, row, rail, guard=True)
        rails[rail].append((frame.y((RAIL[0] + RAIL[1]) / 2), extent))
        channels.append((frame.y(top_y), pins))
        nets = {net for _, net in pins}
        y = frame.y(top_y) + 0.6 + TRACK_PITCH * (len(nets) + bool(nets & set(QUIET))) + 1.0

    # a met3 vertical for each net that leaves its channel, and for each port
    seen = {}
    for number, (_, pins) in enumerate(channels):
        for _, net in pins:
            seen.setdefault(net, set()).add(number)
    seen["enb"].add("ring")
    seen["itune"].add("ring")
    wanted = sorted(net for net, where in seen.items() if len(where) > 1 or net in PORTS)
    taken, verticals, quiet_slots = set(), {}, set()

    # keep the via stacks on the ring's rails clear of the enb stubs that cross them
    for x in enb_pins[0] + enb_pins[1]:
        taken.update(slot for slot in (math.floor(x / VERTICAL_PITCH), math.ceil(x / VERTICAL_PITCH))
                     if abs(slot * VERTICAL_PITCH - x) < 0.45)
    for net in ["vss", "vdd"] + [net for net in wanted if net not in SUPPLIES]:
        xs = [x for _, pins in channels for x, other in pins if other == net] or [0.0]
        slot = nearest_slot(round(sum(xs) / len(xs) / VERTICAL_PITCH), taken,
                            clear=net in QUIET, quiet=quiet_slots)
        verticals[net] = VERTICAL_PITCH * slot
        if net in QUIET:
            quiet_slots.add(slot)

    # channels
    print("drawing the channels")
    heights, ring_spans, ring_stubs = [], {}, {}
    for order, lower, upper, bottom, top_edge in (
            (orders[0], n_row, n_pmos, n_top, pmos_y - EDGE),
            (orders[1], p_pmos, p_row, pmos_y + width + EDGE, ring_p_base - p_top)):
        spans = spans_of(lower + upper)
        heights.append(draw_channel(bottom, lower, {net: i for i, net in enumerate(order)}, spans,
                                    upper, top_edge, RING_PITCH, RING_MARGIN, 0.14, STUB_METAL))
        for net in order:
            ring_spans[net] = spans[net][1] - spans[net][0]
            ring_stubs[net] = (sum(heights[-1][net] - bottom for _, other in lower if other == net)
                               + sum(top_edge - heights[-1][net] for _, other in upper if other == net))
            if net in PORTS:
                x, y = spans[net][1] + 0.1, heights[-1][net]
                PLAIN.box("met2.pin", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
                label("met2", net, x, y)
    print("  ring track lengths (um): " + ", ".join(f"{net} {ring_spans[net]:.1f}" for net in RING_NETS))
    print("  ring stub lengths (um): " + ", ".join(f"{net} {ring_stubs[net]:.1f}" for net in RING_NETS))

    # enb runs beyond the rails of both NMOS rows, so that no ring track lies beside it
    pad = DEVICES["xpd1"]["w"] + PAD_RISE
    for frame, xs in ((Frame(0.0, False), enb_pins[0]), (Frame(ring_p_base, True), enb_pins[1])):
        if not xs:
            continue
        line = frame.y(ENB_LINE)
        ends = xs + [verticals["enb"]]
        PLAIN.box("met2", min(ends) - 0.16, line - 0.15, max(ends) + 0.16, line + 0.15)
        for x in xs:
            square(PLAIN, "via1", x, frame.y(pad), 0.15)
            square(PLAIN, "met1", x, frame.y(pad), 0.32)
            square(PLAIN, "met2", x, frame.y(pad), 0.32)
            PLAIN.box("met2", x - 0.07, min(line, frame.y(pad)), x + 0.07, max(line, frame.y(pad)))
        heights.append({"enb": line})
        square(PLAIN, "met2", verticals["enb"], line, 0.37)

    for bottom, pins in channels:
        tracks, spans, count = pack_tracks(pins, verticals)
        heights.append(draw_channel(bottom, pins, tracks, spans))
        print(f"  {count} tracks for {len(tracks)} nets")

    # verticals, rails and ports
    for net, x in verticals.items():
        points = [height[net] for height in heights if net in height]
        for rail_y, (low, high) in rails.get(net, []):
            PLAIN.box("met1", min(low, x - 0.3), rail_y - 0.145, max(high, x + 0.3), rail_y + 0.145)
            square(PLAIN, "via1", x, rail_y, 0.15)
            PLAIN.box("met2", x - 0.185, rail_y - 0.185, x + 0.185, rail_y + 0.185)
            points.append(rail_y)
        for point in points:
            square(PLAIN, "via2", x, point, 0.2)
        if net in heights[0] or net in heights[1]:
            square(PLAIN, "met2", x, (heights[0].get(net) or heights[1][net]), 0.37)
        low, high = min(points) - 0.3, max(max(points) + 0.3, min(points) + 1.2)
        PLAIN.box("met3", x - VERTICAL_WIDTH / 2, low, x + VERTICAL_WIDTH / 2, high)
        if net in PORTS:
            PLAIN.box("met3.pin", x - VERTICAL_WIDTH / 2, high - 0.6, x + VERTICAL_WIDTH / 2, high)
            label("met3", net, x, high - 0.3)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    bbox = top.bbox()
    top.shapes(index["boundary"]).insert(bbox)
    layout.write(OUT)
    print(f"wrote {os.path.relpath(OUT, ROOT)}, {bbox.width() / 1000:.2f} by {bbox.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
