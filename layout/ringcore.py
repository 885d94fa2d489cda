# Ring core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (STRIP, box, channel, finger_row, gate_contact, new_cell, pin_label, square, tap_strip,  # noqa: E402
                  tap_strip_cut, via_stack, write_gds)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "ringcore.gds")
PORTS = "outp outn band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 vband vfine en vdd vss".split()

# wiring (um)
RING_PITCH, RING_MARGIN, RING_WIRE = 0.8, 0.3, 0.14
VERTICAL_WIDTH = 0.4
DEVICE_GAP, VT_GAP = 0.35, 0.8
JOIN = (0.32, 0.49)
EDGE = JOIN[1] + 0.11
P_JOIN, P_EDGE = (0.2, 0.37), 0.5
PAD_RISE = 0.32
RAIL, TAP = (-0.70, -0.41), (-0.76, -0.35)
GUARD_WIDTH, GUARD_SPACE, GUARD_RISE = 0.34, 0.33, 0.05
STUB_CLEARANCE = 0.5

# ring rows: NMOS of the n half, PMOS, NMOS of the p half (mirrored), two channels of three tracks
N_TOP = 2.0 + EDGE
PMOS_Y = N_TOP + 2 * RING_MARGIN + 2 * RING_PITCH + P_EDGE
P_BASE = PMOS_Y + 2.0 + P_EDGE + 2 * RING_MARGIN + 2 * RING_PITCH + N_TOP
ENB_LINE, ENB_SIDE = -1.3, 27.15

cell = new_cell("ringcore")


class Frame:
    """Heights within a row: above its base, or below it for a row that faces down."""

    def __init__(self, base=0.0, down=False):
        self.base, self.down = base, down

    def y(self, value):
        return self.base - value if self.down else self.base + value

    def box(self, layer, x1, y1, x2, y2):
        box(cell, layer, x1, self.y(y1), x2, self.y(y2))


def device(kind, w, l, strips, gate, lvt=False, joined=False, stub=None, dummies=False, contact=None, lift=0.0):
    strips = strips.split() if isinstance(strips, str) else strips
    return dict(kind=kind, w=w, l=l, strips=strips, gate=gate, lvt=lvt, joined=joined, stub=stub, dummies=dummies,
                contact=contact, lift=lift)


def group(kind, w, l, gate, source, drains, odd=None):
    """Two fingers for each drain listed between source strips, then the odd one, and a dummy at both ends."""
    strips = [source] + [net for drain in drains.split() for net in (drain, source)] + ([odd] if odd else [])
    return device(kind, w, l, strips[:1] + strips + strips[-1:], gate, dummies=True)


def gate_strip(dev, rail):
    """The gate contact's strip: the one given, else the rail strip nearest the middle; None puts it left."""
    strips, edge = dev["strips"], int(dev["dummies"])
    if dev["contact"] is not None:
        return dev["contact"]
    spots = [i for i in range(edge + 1, len(strips) - 1 - edge) if strips[i] == rail]
    spots += [i for i in (0, len(strips) - 1) if not edge and strips[i] == rail]
    return min(spots, key=lambda i: abs(i - (len(strips) - 1) / 2)) if spots else None


def diffusion(frame, dev, left, rail, top, pins):
    """One diffusion, lift above the rail's row, with its strips, gate bars and contacts; pins go to pins."""
    w, l, strips, joined, lift = dev["w"], dev["l"], dev["strips"], dev["joined"], dev["lift"]
    frame, top = Frame(frame.y(lift), frame.down), top - lift
    metal = [] if joined else None
    bar = (w + 0.13, w + 0.28) if joined else (w + 0.25, w + 0.58)
    pad_y = w + PAD_RISE if joined else sum(bar) / 2
    row = finger_row(cell, left, frame.y(0), w, l, len(strips) - 1, metal, bar[0] + 0.01 - w, frame.down)
    low, high = row.rise

    # take each strip to the rail, to the channel, or to the li1 join above the gate bar
    for x, net in zip(row.strips, strips):
        if net == rail and joined:
            square(cell, "mcon", x, frame.y(low + 0.085))
            frame.box("met1", x - 0.13, RAIL[0] - lift, x + 0.13, low + 0.23)
        elif net == rail:
            frame.box("met1", x - 0.13, RAIL[0], x + 0.13, high + 0.06)
        elif joined:
            frame.box("li", x - 0.085, low - 0.09, x + 0.085, w + JOIN[1])
        else:
            frame.box("met1", x - 0.13, low - 0.06, x + 0.13, top)
            pins.append((x, net))
    if joined:
        xs = [x for x, net in zip(row.strips, strips) if net != rail]
        frame.box("li", xs[0] - 0.085, w + JOIN[0], xs[-1] + 0.085, w + JOIN[1])
        x = row.strips[dev["stub"]]
        square(cell, "mcon", x, frame.y(w + sum(JOIN) / 2))
        frame.box("met1", x - 0.115, w + JOIN[0] - 0.06, x + 0.115, w + JOIN[1] + 0.06)
        frame.box("met1", x - 0.07, w + JOIN[0], x + 0.07, top)
        pins.append((x, strips[dev["stub"]]))

    # join the gates in a bar, a narrow one at the minimum end cap on joined devices to keep poly off the field
    edge = int(dev["dummies"])
    strip = gate_strip(dev, rail)
    x = left - 0.45 if strip is None else row.strips[strip]
    gates = row.gates[edge], row.gates[-1 - edge] + l
    frame.box("poly", min(gates[0], x - 0.165), bar[0], max(gates[1], x + 0.165), bar[1])
    gate_contact(cell, x, frame.y(pad_y), li_across=joined)
    half = 0.07 if joined else 0.13
    frame.box("met1", x - half, pad_y - (0 if joined else 0.145), x + half, top)
    pins.append((x, dev["gate"]))

    # tie each dummy to its outer strip
    for x, gate in ((row.strips[0], row.gates[0]), (row.strips[-1], row.gates[-1]))[:2 * edge]:
        frame.box("poly", min(x - 0.165, gate), bar[0], max(x + 0.165, gate + l), bar[1])
        square(cell, "poly", x, frame.y(pad_y), 0.33)
        square(cell, "licon", x, frame.y(pad_y))
        square(cell, "npc", x, frame.y(pad_y), 0.37)
        frame.box("li", x - 0.085, low - 0.09, x + 0.085, pad_y + 0.17)
    return left + STRIP * len(strips) + l * (len(strips) - 1)


def row(frame, x0, devices, rail, guard=False):
    """Diffusions over their tap and rail, guarded by that tap; returns the pins, the rail's extent and the top."""
    widest = max(dev["w"] for dev in devices)
    top = max(dev["w"] + (EDGE if dev["joined"] else 0.75) for dev in devices)
    pins, x, lvt_runs, last_lvt = [], x0, [], None
    for dev in devices:
        if last_lvt is not None and dev["lvt"] != last_lvt:
            x += VT_GAP
        pad = gate_strip(dev, rail) is None
        left = x + (0.615 if pad else 0.02)
        right = diffusion(frame, dev, left, rail, top, pins)
        if dev["lvt"] and last_lvt and lvt_runs:
            lvt_runs[-1][1] = right
        elif dev["lvt"]:
            lvt_runs.append([left - (0.7 if pad else 0.0), right])
        last_lvt = dev["lvt"]
        x = right + DEVICE_GAP

    # cover the implants, a row of low-threshold devices only to its ends so that neighbouring rows abut
    low, high = (x0 - GUARD_SPACE - GUARD_WIDTH, x + GUARD_WIDTH) if guard else (x0, x - 0.2)
    diff_low, diff_high = (x0 - GUARD_SPACE + 0.125, x - 0.125) if guard else (x0 - 0.2, x)
    kind = devices[0]["kind"]
    diff_implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    frame.box(diff_implant, diff_low, -0.175, diff_high, widest + 0.2)
    frame.box(tap_implant, min(low - 0.125, x0 - 0.2), -0.9, max(high + 0.125, x), -0.175)
    if all(dev["lvt"] for dev in devices):
        lvt_runs = [[x0 - 0.02, x - 0.18]]
    for start, end in lvt_runs:
        frame.box("lvtn", start - 0.18, -0.2, end + 0.18, widest + 0.7)

    # draw the tap and rail
    extent = (low, high) if guard else (x0 - 0.3, x)
    frame.box("tap", low, TAP[0], high, TAP[1])
    frame.box("li", low, -0.65, high, -0.46)
    frame.box("met1", extent[0], RAIL[0], extent[1], RAIL[1])
    spot = x0 + 0.3
    while spot < x - 0.5:
        square(cell, "licon", spot, frame.y(-0.555))
        square(cell, "mcon", spot, frame.y(-0.555))
        spot += 0.68

    # close the guard ring, its sides in first metal and its top strip 0.05 um above the row under the stubs
    if guard:
        strip = (frame.y(top + GUARD_RISE), frame.y(top + GUARD_RISE + GUARD_WIDTH))
        tap_strip(cell, tap_implant, low, strip[0], high, strip[1], contacts=(x0, x - 0.2), narrow=True)
        for side in (low, x):
            tap_strip(cell, tap_implant, side, frame.y(TAP[0]), side + GUARD_WIDTH, strip[1],
                      metal=(frame.y(TAP[0]), strip[1]))
        if kind == "p":
            frame.box("nwell", low - 0.2, -1.0, high + 0.2, top + GUARD_RISE + GUARD_WIDTH + 0.2)
    elif kind == "p":
        frame.box("nwell", x0 - 0.4, -1.0, x + 0.2, top)
    return pins, extent, frame.y(top)


def ring_pmos(x, gates_up, drain, runs, stub):
    """A group of ring PMOS: sources contacted under the itune rail, gates on one side, drains joined on the other."""
    frame = Frame(PMOS_Y) if gates_up else Frame(PMOS_Y + 2.0, True)
    fingers = finger_row(cell, x, frame.y(0), 2.0, 0.35, 6, (), 0.14, frame.down)
    for strip in (0, 2, 4, 6):
        square(cell, "mcon", fingers.strips[strip], PMOS_Y + 1.0)
    for strip in (1, 3, 5):
        x_strip = fingers.strips[strip]
        frame.box("li", x_strip - 0.085, -P_JOIN[1], x_strip + 0.085, fingers.rise[1] + 0.09)
    frame.box("li", fingers.strips[1] - 0.085, -P_JOIN[1], fingers.strips[5] + 0.085, -P_JOIN[0])
    stub_x = fingers.strips[stub]
    square(cell, "mcon", stub_x, frame.y(-sum(P_JOIN) / 2))
    frame.box("met1", stub_x - 0.115, -P_JOIN[1] - 0.06, stub_x + 0.115, -P_JOIN[0] + 0.06)
    frame.box("met1", stub_x - 0.07, -P_EDGE, stub_x + 0.07, -P_JOIN[1])

    # join the gates in bars at the minimum end cap
    gates = []
    for first, last, net, strip in runs:
        gate_x = fingers.strips[strip]
        frame.box("poly", min(fingers.gates[first], gate_x - 0.165), 2.13,
                  max(fingers.gates[last] + 0.35, gate_x + 0.165), 2.28)
        gate_contact(cell, gate_x, frame.y(2.0 + PAD_RISE), li_across=True)
        frame.box("met1", gate_x - 0.07, 2.0 + PAD_RISE, gate_x + 0.07, 2.0 + P_EDGE)
        gates.append((gate_x, net))
    return gates, [(stub_x, drain)]


# ring PMOS from the left: x, gates up, drain, gate runs (first and last finger, net, contact strip), drain stub
# The order and mirror images give the shortest ring tracks found for stages in one line.
RING_PMOS = [
    (1.24, True, "r1n", [(0, 3, "r1p", 3), (4, 5, "r2p", 5)], 5),
    (5.08, False, "r1p", [(0, 3, "r1n", 1), (4, 5, "r2n", 5)], 1),
    (8.92, False, "r2p", [(0, 3, "r2n", 1), (4, 5, "outn", 5)], 1),
    (12.76, True, "r2n", [(0, 3, "r2p", 1), (4, 5, "outp", 5)], 1),
    (16.6, False, "outp", [(0, 1, "r1n", 1), (2, 5, "outn", 3)], 1),
    (20.44, True, "outn", [(0, 1, "r1p", 1), (2, 5, "outp", 3)], 1),
]
# ring NMOS, placed for the shortest tracks: x, drain, gate, drain stub strip, pulldown
RING_NMOS = [
    [(7.0, "r2n", "r1n", 3, None), (10.64, "outn", "r2n", 3, "outn"), (16.18, "r1n", "outn", 1, None)],
    [(6.0, "r2p", "r1p", 1, "r2p"), (11.54, "outp", "r2p", 3, "outp"), (17.08, "r1p", "outp", 1, "r1p")],
]
# ring tracks from the bottom, ordered so that no stub from below meets one from above on its way
RING_TRACKS = (["outn", "r1n", "r2n"], ["r2p", "outp", "r1p"])
# well taps at both ends, substrate ring sides
WELL_TAPS = (0.3, 25.17)
RING_SIDES = (-0.54, 26.35)

# main rows bottom up, each in its own guard ring: base height, rail, devices
BITS = [("b", f"band{bit}", bit) for bit in range(4)] + [("f", f"fine{bit}", bit) for bit in range(6)]
LOGIC_N = ([device("n", 0.5, 0.15, "vss enb", "en")]
           + [device("n", 0.84, 0.15, strips, gate) for kind, port, bit in BITS
              for strips, gate in ((f"{kind}mid{bit} {kind}gate{bit}", port), (f"vss {kind}mid{bit}", "en"))]
           + [device("n", 0.5, 0.15, f"fdump fsrc{bit}", f"fgate{bit}") for bit in range(6)]
           + [device("n", 2.0, 0.15, "vss fdump", "en"), device("n", 1.0, 0.15, "vss itune", "enb"),
              group("n", 4.0, 3.0, "nrep", "vss", "nd nm"),
              device("n", 4.0, 0.5, "nd nrep nd nrep nd", "vfine"), device("n", 4.0, 0.5, "nm vfg nm vfg nm", "vfine")])
LOGIC_P = ([device("p", 1.0, 0.15, "vdd enb", "en")]
           + [device("p", 0.84, 0.15, f"vdd {kind}gate{bit}", gate) for kind, port, bit in BITS for gate in (port, "en")]
           + [device("p", 1.0, 0.15, "vdd vfg", "en")])
SWITCHES = [device("p", w, 0.35, strips, gate, lvt=True) for w, strips, gate in (
    (4.0, "basesrc itune basesrc", "enb"), (4.0, "bsrc0 itune", "bgate0"), (4.0, "bsrc1 itune bsrc1", "bgate1"),
    (4.0, "bsrc2 itune bsrc2 itune bsrc2", "bgate2"), (4.0, " ".join(["bsrc3 itune"] * 4) + " bsrc3", "bgate3"),
    (1.0, "rbase nrep", "enb"), (1.0, "rsrc0 nrep", "bgate0"), (1.0, "rsrc1 nrep", "bgate1"),
    (1.0, "rsrc2 nrep", "bgate2"), (2.0, "rsrc3 nrep", "bgate3"), (0.5, "fsrc0 itune", "fgate0"),
    (0.5, "fsrc1 itune", "fgate1"), (1.0, "fsrc2 itune", "fgate2"), (2.0, "fsrc3 itune", "fgate3"),
    (4.0, "fsrc4 itune", "fgate4"), (8.0, "fsrc5 itune", "fgate5"))]
# source groups, each source's finger pairs spread along the group so that a gradient reaches every source alike
LONG = group("p", 2.2, 1.0, "vband", "vdd", "basesrc basesrc bsrc0 rbase basesrc basesrc basesrc basesrc bsrc0 rbase "
             "basesrc basesrc", odd="bsrc0")
SHORT = (group("p", 0.65, 0.5, "vband", "vdd", "bsrc3 bsrc2 bsrc3 bsrc1 bsrc3 rsrc3 bsrc2 bsrc3 bsrc3 bsrc2 rsrc2 "
               "bsrc3 bsrc1 bsrc3 bsrc2 bsrc3 rsrc3 bsrc3 bsrc2 bsrc3 bsrc1"),
         group("p", 0.65, 0.5, "vband", "vdd", "rsrc1 bsrc3 bsrc2 bsrc3 bsrc3 rsrc3 bsrc2 bsrc3 bsrc1 bsrc3 bsrc2 "
               "rsrc2 bsrc3 bsrc3 bsrc2 bsrc3 rsrc3 bsrc1 bsrc3 bsrc2 bsrc3", odd="rsrc0"))
FINE = (group("p", 0.6, 1.5, "vfg", "vdd", "vfg fsrc5 fsrc4 vfg fsrc5 fsrc3 vfg fsrc5 fsrc4"),
        group("p", 0.6, 1.5, "vfg", "vdd", "vfg fsrc5 vfg fsrc2 fsrc5 vfg fsrc4 fsrc5 vfg fsrc3 fsrc5 vfg fsrc4 "
              "fsrc5 vfg fsrc1 vfg fsrc5 fsrc4 vfg"),
        group("p", 0.6, 1.5, "vfg", "vdd", "fsrc5 fsrc3 vfg fsrc5 fsrc4 vfg fsrc5 vfg fsrc2 fsrc5 vfg fsrc4 fsrc5 "
              "vfg fsrc3 fsrc5 vfg fsrc4 fsrc5 vfg", odd="fsrc0"))
ROWS = [
    ("logic and mirror", 17.26, "vss", LOGIC_N),
    ("gates and switches", 47.61, "vdd", LOGIC_P + SWITCHES),
    ("band sources", 79.96, "vdd", [LONG, SHORT[0]]),
    ("band and fine sources", 90.01, "vdd", [SHORT[1], FINE[0]]),
    ("fine sources 1", 100.51, "vdd", [FINE[1]]),
    ("fine sources 2", 107.96, "vdd", [FINE[2]]),
]

# channel tracks from the bottom, nets of one track listed together
# The quiet bias nets nrep, vfg and itune take the top tracks, above a vdd track that shields them.
TRACKS = [
    "en nd | enb nm | band0 band1 bgate1 fmid2 fmid3 fmid4 fmid5 fdump vfine | bmid0 bmid1 bmid2 bmid3 fmid0 fmid1 fine3 "
    "fgate3 fsrc3 | bgate0 fgate2 fsrc2 fsrc4 | band2 bgate2 fine4 fsrc0 | band3 bgate3 fgate4 fsrc5 | fine0 fgate0 "
    "fsrc1 | fine1 fgate1 | fine2 fine5 | fgate5 | vdd | nrep | vfg | itune",
    "en bsrc0 bsrc1 rsrc2 fsrc0 | enb fsrc1 | band0 band1 band2 band3 fine0 fine1 fine3 fgate4 | bgate0 fsrc4 | "
    "bgate1 | bgate2 | bgate3 | fgate0 | fgate1 | fine2 fine4 rbase | fgate2 | fgate3 | basesrc rsrc1 | "
    "fine5 bsrc2 rsrc3 | fgate5 | fsrc2 | bsrc3 | rsrc0 | fsrc5 | fsrc3 | vdd | nrep | vfg | itune",
    "basesrc bsrc2 | bsrc0 bsrc3 | rbase rsrc3 | vband | bsrc1 | rsrc2",
    "rsrc1 rsrc0 fsrc5 | bsrc3 fsrc3 | bsrc2 fsrc4 | rsrc3 | bsrc1 | vband | rsrc2 | vdd | vfg",
    "fsrc5 | fsrc2 fsrc3 fsrc1 | fsrc4 | vdd | vfg",
    "fsrc5 | fsrc3 fsrc0 | fsrc4 | fsrc2 | vdd | vfg",
]

# third-metal verticals, on a 0.8 um grid
# A quiet net's vertical keeps the grid slots beside it free.
VERTICALS = dict(
    vss=0.0, vdd=0.8, band0=1.6, band1=4.0, band2=6.4, band3=8.8, fine0=11.2, en=14.4, fine1=15.2, bgate0=16.0,
    fine2=16.8, bgate1=17.6, fine3=18.4, basesrc=20.0, bgate2=20.8, enb=22.4, bgate3=23.2, fgate0=24.0, bsrc0=25.6,
    fgate1=26.4, fine4=27.2, fgate2=28.0, fine5=28.8, fgate3=29.6, rbase=30.4, rsrc1=31.2, fgate4=32.0, vband=32.8,
    fsrc2=33.6, fgate5=34.4, bsrc2=35.2, bsrc3=36.0, rsrc3=37.6, rsrc0=38.4, bsrc1=39.2, fsrc5=40.0, rsrc2=40.8,
    fsrc3=41.6, itune=44.0, vfg=45.6, fsrc1=48.0, fsrc4=48.8, nrep=52.0, fsrc0=58.4, vfine=64.0)


def main():
    rails, heights = {"vss": [], "vdd": [], "itune": []}, []

    # draw the ring NMOS, the p half mirrored above the PMOS
    print("drawing the ring")
    pins, enb = [[], [], [], []], ([], [])
    for side, frame in enumerate((Frame(0.0), Frame(P_BASE, True))):
        for x, drain, gate, stub, pulldown in RING_NMOS[side]:
            # The drain join runs just above the gate bar, and the pulldown stands level with the top of its NMOS.
            unit = [device("n", 2.0, 0.3, f"vss {drain} vss {drain} vss", gate, lvt=True, joined=True, stub=stub,
                           contact=0)]
            if pulldown:
                unit.append(device("n", 0.5, 0.15, f"vss {pulldown}", "enb", joined=True, stub=1, lift=1.5))
            found, extent, _ = row(frame, x, unit, "vss")
            pins[3 * side] += [pin for pin in found if pin[1] != "enb"]
            enb[side].extend(px for px, net in found if net == "enb")
            rails["vss"].append((frame.y(sum(RAIL) / 2), extent))

    # draw the ring PMOS, each net of the p half facing the upper channel and of the n half the lower one
    for x, gates_up, drain, runs, stub in RING_PMOS:
        gates, drains = ring_pmos(x, gates_up, drain, runs, stub)
        pins[1] += drains if gates_up else gates
        pins[2] += gates if gates_up else drains
    low, high = RING_PMOS[0][0], RING_PMOS[-1][0] + 7 * STRIP + 6 * 0.35
    box(cell, "psdm", low - 0.125, PMOS_Y - 0.125, high + 0.125, PMOS_Y + 2.125)
    box(cell, "lvtn", low - 0.18, PMOS_Y - 0.2, high + 0.18, PMOS_Y + 2.2)
    well_guard = P_EDGE + RING_MARGIN + RING_PITCH / 2
    reach = well_guard + GUARD_WIDTH / 2
    box(cell, "nwell", WELL_TAPS[0] - 0.3, PMOS_Y - reach - 0.18, WELL_TAPS[-1] + GUARD_WIDTH + 0.3,
        PMOS_Y + 2.0 + reach + 0.18)
    box(cell, "met1", WELL_TAPS[0], PMOS_Y + 0.85, WELL_TAPS[-1] + GUARD_WIDTH, PMOS_Y + 1.15)
    rails["itune"].append((PMOS_Y + 1.0, (WELL_TAPS[0], WELL_TAPS[-1] + GUARD_WIDTH)))

    # ring the well with itune taps
    # Each channel strip lies midway between two tracks, away from the drain joins that a strip beside the row
    # loaded, with no first metal and no li1 near the stubs that cross it.
    for tap in WELL_TAPS:
        tap_strip(cell, "nsdm", tap, PMOS_Y - reach, tap + GUARD_WIDTH, PMOS_Y + 2.0 + reach,
                  metal=(PMOS_Y + 0.3, PMOS_Y + 1.75))
    for y, crossing in ((PMOS_Y - reach, pins[0] + pins[1]),
                        (PMOS_Y + 2.0 + well_guard - GUARD_WIDTH / 2, pins[2] + pins[3])):
        tap_strip_cut(cell, "nsdm", WELL_TAPS[0] + GUARD_WIDTH, WELL_TAPS[-1], y, GUARD_WIDTH, crossing, STUB_CLEARANCE)

    # ring the ring with vss taps, closed round each NMOS row by a bar in its channel
    # The sides carry no first metal, so that the itune rail can leave across them.
    low, high = RING_SIDES
    for frame in (Frame(0.0), Frame(P_BASE, True)):
        frame.box("tap", low, TAP[0], high, TAP[1])
        frame.box("psdm", low - 0.125, TAP[0] - 0.125, high + 0.125, TAP[1] + 0.125)
        frame.box("li", low, -0.65, high, -0.46)
        frame.box("met1", low, RAIL[0], high, RAIL[1])
        rails["vss"].append((frame.y(sum(RAIL) / 2), RING_SIDES))
        bar = N_TOP + RING_MARGIN + RING_PITCH / 2 - GUARD_WIDTH / 2
        crossing = pins[2] + pins[3] if frame.down else pins[0] + pins[1]
        tap_strip_cut(cell, "psdm", low, high, min(frame.y(bar), frame.y(bar + GUARD_WIDTH)), GUARD_WIDTH, crossing,
                      STUB_CLEARANCE, (low + GUARD_WIDTH, high - GUARD_WIDTH))
    for side in (low, high - GUARD_WIDTH):
        tap_strip(cell, "psdm", side, TAP[0], side + GUARD_WIDTH, P_BASE - TAP[0])

    # route the ring channels, and label outp and outn on their tracks
    for order, lower, upper, bottom, top in ((RING_TRACKS[0], pins[0], pins[1], N_TOP, PMOS_Y - P_EDGE),
                                             (RING_TRACKS[1], pins[2], pins[3], PMOS_Y + 2.0 + P_EDGE, P_BASE - N_TOP)):
        found, spans = channel(cell, bottom, lower, {net: i for i, net in enumerate(order)}, upper, top,
                               pitch=RING_PITCH, margin=RING_MARGIN, width=RING_WIRE, stub=RING_WIRE)
        heights.append(found)
        for net in set(order) & set(PORTS):
            pin_label(cell, "met2", net, spans[net][1] - 0.05, found[net], 0.4, RING_WIRE)

    # run enb beyond the rails of both NMOS rows and join them outside the ring, so that nothing of enb lies over it
    pad = 2.0 + PAD_RISE
    for frame, xs in zip((Frame(0.0), Frame(P_BASE, True)), enb):
        line = frame.y(ENB_LINE)
        ends = sorted(xs + [ENB_SIDE])
        box(cell, "met2", ends[0] - 0.16, line - 0.15, ends[-1] + 0.16, line + 0.15)
        for x in xs:
            via_stack(cell, x, frame.y(pad), "met1", "met2")
            box(cell, "met2", x - 0.07, line, x + 0.07, frame.y(pad))
    box(cell, "met2", ENB_SIDE - 0.15, ENB_LINE, ENB_SIDE + 0.15, P_BASE - ENB_LINE)
    heights.append({"enb": P_BASE - ENB_LINE})
    square(cell, "met2", VERTICALS["enb"], P_BASE - ENB_LINE, 0.37)

    # draw the main rows with their channels
    for (name, base, rail, devices), tracks in zip(ROWS, TRACKS):
        print(f"drawing the row of {name}")
        found, extent, top = row(Frame(base), 0.0, devices, rail, guard=True)
        rails[rail].append((base + sum(RAIL) / 2, extent))
        table = {net: i for i, nets in enumerate(tracks.split("|")) for net in nets.split()}
        heights.append(channel(cell, top, found, table, reach=VERTICALS)[0])

    # drop the verticals to their tracks and rails, and label the ports at the top
    for net, x in VERTICALS.items():
        points = [height[net] for height in heights if net in height]
        for rail_y, (low, high) in rails.get(net, []):
            box(cell, "met1", min(low, x - 0.3), rail_y - 0.145, max(high, x + 0.3), rail_y + 0.145)
            square(cell, "via1", x, rail_y)
            square(cell, "met2", x, rail_y, 0.37)
            points.append(rail_y)
        for point in points:
            square(cell, "via2", x, point)
        low, high = min(points) - 0.3, max(max(points) + 0.3, min(points) + 1.2)
        box(cell, "met3", x - VERTICAL_WIDTH / 2, low, x + VERTICAL_WIDTH / 2, high)
        if net in PORTS:
            pin_label(cell, "met3", net, x, high - 0.3, VERTICAL_WIDTH, 0.6)

    width, height = write_gds(cell, OUT)
    print(f"wrote {os.path.relpath(OUT, ROOT)}, {width:.2f} by {height:.2f} um")


if __name__ == "__main__":
    main()
