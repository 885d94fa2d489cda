# Output buffer layout

import os
import sys

import draw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "outbuf.gds")
PORTS = ("inp", "inn", "en", "clk_en", "clk_out", "clk_div")
CELL = draw.new_cell("outbuf")

# Devices: kind, drain, gate, source, total width, length, fingers
FLOP = {
    "Nm1": ("n", "d", "clkb", "m1", 0.84, 0.15, 1), "Pm1": ("p", "d", "clk", "m1", 0.84, 0.15, 1),
    "Nm2": ("n", "m2", "m1", "m2_mid", 1.68, 0.15, 1), "Pm2": ("p", "m2", "m1", "vdd", 1.68, 0.15, 1),
    "Nm2c": ("n", "m2_mid", "en", "vss", 1.68, 0.15, 1), "Pm2c": ("p", "m2", "en", "vdd", 0.42, 0.15, 1),
    "Nm3": ("n", "m3", "m2", "vss", 0.42, 0.15, 1), "Pm3": ("p", "m3", "m2", "vdd", 0.42, 0.15, 1),
    "Nm4": ("n", "m3", "clk", "m1", 0.42, 0.15, 1), "Pm4": ("p", "m3", "clkb", "m1", 0.42, 0.15, 1),
    "Ns1": ("n", "m2", "clk", "s1", 0.84, 0.15, 1), "Ps1": ("p", "m2", "clkb", "s1", 0.84, 0.15, 1),
    "Ns2": ("n", "q", "s1", "vss", 0.84, 0.15, 1), "Ps2": ("p", "q", "s1", "s2_mid", 3.36, 0.15, 1),
    "Ns2c": ("n", "q", "en_b", "vss", 0.42, 0.15, 1), "Ps2c": ("p", "s2_mid", "en_b", "vdd", 3.36, 0.15, 1),
    "Ns3": ("n", "s3", "q", "vss", 0.42, 0.15, 1), "Ps3": ("p", "s3", "q", "vdd", 0.42, 0.15, 1),
    "Ns4": ("n", "s3", "clkb", "s1", 0.42, 0.15, 1), "Ps4": ("p", "s3", "clk", "s1", 0.42, 0.15, 1),
}
FLOP_COLUMNS = [("Pm1", "Nm1"), ("Pm2", "Nm2"), ("Pm2c", "Nm2c"), ("Pm3", "Nm3"), ("Pm4", "Nm4"),
                ("Ps1", "Ns1"), ("Ps2", "Ns2"), ("Ps2c", "Ns2c"), ("Ps3", "Ns3"), ("Ps4", "Ns4")]
FLOP_PORTS = {"clk": "ring", "clkb": "ring_n", "en": "en", "en_b": "en_b", "vdd": "vdd", "vss": "vss"}

DEVICES = {
    "XNen": ("n", "en_b", "en", "vss", 0.84, 0.15, 1), "XPen": ("p", "en_b", "en", "vdd", 1.68, 0.15, 1),
    "XPhn": ("p", "head_n", "en_b", "vdd", 5, 0.15, 2), "XPhp": ("p", "head_p", "en_b", "vdd", 5, 0.15, 2),
    "XPi1": ("p", "amp_n", "inp", "head_n", 1.25, 0.15, 1), "XPi2": ("p", "amp_p", "inn", "head_p", 1.25, 0.15, 1),
    "XPpk": ("p", "amp_n", "en", "vdd", 0.42, 0.15, 1), "XNpk": ("n", "amp_p", "en_b", "vss", 0.42, 0.15, 1),
    "XNa1": ("n", "amp_n", "amp_p", "vss", 0.42, 0.5, 1), "XNa2": ("n", "amp_p", "amp_n", "vss", 0.42, 0.5, 1),
    "XNi1": ("n", "amp_n", "inp", "vss", 1, 0.15, 1), "XNi2": ("n", "amp_p", "inn", "vss", 1, 0.15, 1),
    "XNr1": ("n", "ring_b", "amp_p", "vss", 0.42, 0.15, 1), "XPr1": ("p", "ring_b", "amp_p", "vdd", 0.84, 0.15, 1),
    "XNr2": ("n", "ring_t", "amp_n", "vss", 0.42, 0.15, 1), "XPr2": ("p", "ring_t", "amp_n", "vdd", 0.84, 0.15, 1),
    "XNx1": ("n", "ring_b", "ring_t", "vss", 0.42, 0.15, 1), "XPx1": ("p", "ring_b", "ring_t", "vdd", 0.84, 0.15, 1),
    "XNx2": ("n", "ring_t", "ring_b", "vss", 0.42, 0.15, 1), "XPx2": ("p", "ring_t", "ring_b", "vdd", 0.84, 0.15, 1),
    "XNr3": ("n", "ring", "ring_b", "vss", 1.26, 0.15, 1), "XPr3": ("p", "ring", "ring_b", "vdd", 2.52, 0.15, 1),
    "XNr4": ("n", "div_b", "ring_t", "vss", 0.84, 0.15, 1), "XPr4": ("p", "div_b", "ring_t", "vdd", 1.68, 0.15, 1),
    "XNck": ("n", "ring_n", "ring", "vss", 1, 0.15, 1), "XPck": ("p", "ring_n", "ring", "vdd", 2, 0.15, 1),
    "XNdiv": ("n", "clk_div", "div_b", "vss", 1, 0.15, 1), "XPdiv": ("p", "clk_div", "div_b", "vdd", 2, 0.15, 1),
    "XNh1": ("n", "sync_b", "sync", "vss", 0.42, 0.15, 1), "XPh1": ("p", "sync_b", "sync", "vdd", 0.42, 0.15, 1),
    "XNh2": ("n", "sync_d", "sync_b", "vss", 0.42, 0.15, 1), "XPh2": ("p", "sync_d", "sync_b", "vdd", 0.42, 0.15, 1),
    "XNl1": ("n", "sync_d", "ring_n", "latch", 0.84, 0.15, 1), "XPl1": ("p", "sync_d", "ring", "latch", 0.84, 0.15, 1),
    "XNl2": ("n", "latch_n", "latch", "latch_mid", 1.68, 0.15, 1),
    "XNl2c": ("n", "latch_mid", "en", "vss", 1.68, 0.15, 1),
    "XPl2": ("p", "latch_n", "latch", "vdd", 1.68, 0.15, 1), "XPl2c": ("p", "latch_n", "en", "vdd", 0.42, 0.15, 1),
    "XNl3": ("n", "latch_keep", "latch_n", "vss", 0.42, 0.15, 1),
    "XPl3": ("p", "latch_keep", "latch_n", "vdd", 0.42, 0.15, 1),
    "XNl4": ("n", "latch_keep", "ring", "latch", 0.42, 0.15, 1),
    "XPl4": ("p", "latch_keep", "ring_n", "latch", 0.42, 0.15, 1),
    "XNl5": ("n", "enable_latched", "latch_n", "vss", 0.84, 0.15, 1),
    "XPl5": ("p", "enable_latched", "latch_n", "vdd", 1.68, 0.15, 1),
    "XNg1": ("n", "out1", "ring", "nand_mid", 1.5, 0.15, 1), "XPg1": ("p", "out1", "ring", "vdd", 2.5, 0.15, 1),
    "XNg2": ("n", "nand_mid", "enable_latched", "vss", 1.5, 0.15, 1),
    "XPg2": ("p", "out1", "enable_latched", "vdd", 1.5, 0.15, 1),
    "XNo1": ("n", "out2", "out1", "vss", 1.5, 0.15, 1), "XPo1": ("p", "out2", "out1", "vdd", 3.5, 0.15, 1),
    "XNo2": ("n", "out3", "out2", "out3_mid", 6, 0.15, 2), "XPo2": ("p", "out3", "out2", "vdd", 7, 0.15, 2),
    "XNo2e": ("n", "out3_mid", "en", "vss", 6, 0.15, 2), "XPo2e": ("p", "out3", "en", "vdd", 4, 0.15, 2),
    "XNe2": ("n", "en_fast", "en", "vss", 0.84, 0.15, 1), "XPe2": ("p", "en_fast", "en", "vdd", 2, 0.15, 1),
    "XNo3c": ("n", "clk_out", "en_fast", "vss", 8, 0.15, 2),
    "XNo3": ("n", "clk_out", "out3", "vss", 5, 0.15, 2), "XPo3": ("p", "clk_out", "out3", "vdd", 12, 0.15, 4),
}
for flop, (d, q) in (("xsync1", ("clk_en", "meta")), ("xsync2", ("meta", "sync"))):
    nets = dict(FLOP_PORTS, d=d, q=q)
    for name, (kind, *terminals, w, l, nf) in FLOP.items():
        mapped = [nets.get(net, f"{flop}_{net}") for net in terminals]
        DEVICES[f"{flop}_{name}"] = (kind, *mapped, w, l, nf)

# Columns, left to right, PMOS over NMOS with their gates facing each other
# The ring clock drivers stand between the input stage and the synchroniser,
# so that ring and ring_n run one way through the flops and the latch to the
# NAND, and clk_div leaves from the same place.
COLUMNS = ([("XPen", "XNen"), ("XPpk", None), (None, "XNpk"), ("XPhn", "XNa1"), ("XPi1", "XNi1"), ("XPi2", "XNi2"),
            ("XPhp", "XNa2"), ("XPr1", "XNr1"), ("XPr2", "XNr2"), ("XPx1", "XNx1"), ("XPx2", "XNx2"),
            ("XPr3", "XNr3"), ("XPck", "XNck"), ("XPr4", "XNr4"), ("XPdiv", "XNdiv")]
           + [(f"xsync1_{p}", f"xsync1_{n}") for p, n in FLOP_COLUMNS]
           + [(f"xsync2_{p}", f"xsync2_{n}") for p, n in FLOP_COLUMNS]
           + [("XPh1", "XNh1"), ("XPh2", "XNh2"),
              ("XPl1", "XNl1"), ("XPl2", "XNl2"), ("XPl2c", "XNl2c"), ("XPl3", "XNl3"), ("XPl4", "XNl4"),
              ("XPl5", "XNl5"), ("XPg1", "XNg1"), ("XPg2", "XNg2"), ("XPo1", "XNo1"), ("XPo2", "XNo2"),
              ("XPo2e", "XNo2e"), ("XPe2", "XNe2"), ("XPo3", "XNo3"), (None, "XNo3c")])
COLUMN_GAP = 0.35

# Devices whose drains turn inward to the gate channel, their gate contact
# under the source strip
# The input stage and the restoring inverters keep amp_p, amp_n, ring_b,
# ring_t, ring_n and div_b in the gate channel alone. Taken through the outer
# channels and a link, amp_p and amp_n carried 8 fF each, and the input
# stage's long NMOS loads then held clk_out high for 61% of the period at tt.
INWARD = {"XPpk", "XNpk", "XPi1", "XNi1", "XNa1", "XPi2", "XNi2", "XNa2", "XPr1", "XNr1", "XPr2", "XNr2", "XPx1", "XNx1",
          "XPx2", "XNx2", "XPr3", "XNr3", "XPck", "XNck", "XPr4", "XNr4"}
LEFT = 1.0

# Tracks in each channel, counted up from its lowest
# The PMOS source and drain nets run above the PMOS row, the NMOS ones below
# the NMOS row and the gates between the rows. ring has two gate tracks, one
# above ring_n for the PMOS gates and one below it for the NMOS gates, because
# every pass gate has ring on one side and ring_n on the other. en and en_b,
# which hold still while the clock runs, lie between them and ring_n, so the
# two clock phases don't couple.
TRACKS = {}
TRACKS["top"] = {
    "clk_div": 0, "en_b": 0, "en_fast": 0, "enable_latched": 0, "latch": 0, "meta": 0,
    "out2": 0, "sync": 0, "sync_b": 0, "xsync1_m2": 0, "xsync2_m2": 0, "clk_out": 1,
    "head_n": 1, "head_p": 1, "latch_n": 1, "out1": 1, "out3": 1, "sync_d": 1,
    "xsync1_m1": 1, "xsync1_s1": 1, "xsync2_m1": 1, "xsync2_s1": 1, "clk_en": 2, "latch_keep": 2,
    "xsync1_m3": 2, "xsync1_s2_mid": 2, "xsync1_s3": 2, "xsync2_m3": 2, "xsync2_s2_mid": 2, "xsync2_s3": 2,
}
TRACKS["mid"] = {
    "ring.n": 0, "en": 1, "ring_n": 2, "en_b": 3, "ring.p": 4, "amp_n": 5,
    "div_b": 5, "enable_latched": 5, "latch": 5, "latch_n": 5, "meta": 5, "out2": 5,
    "out3": 5, "sync": 5, "xsync1_m1": 5, "xsync1_m2": 5, "xsync1_s1": 5, "xsync2_m1": 5,
    "xsync2_m2": 5, "xsync2_s1": 5, "amp_p": 6, "en_fast": 6, "out1": 6, "ring_t": 6,
    "sync_b": 6, "inn": 7, "inp": 7, "ring_b": 7,
}
TRACKS["bot"] = {
    "clk_div": 0, "en_b": 0, "en_fast": 0, "enable_latched": 0, "latch": 0, "meta": 0,
    "out2": 0, "sync": 0, "sync_b": 0, "xsync1_m2_mid": 0, "xsync1_m3": 0, "xsync2_m2": 0,
    "clk_out": 1, "latch_n": 1, "nand_mid": 1, "out3_mid": 1, "sync_d": 1, "xsync1_m1": 1,
    "xsync1_s1": 1, "xsync2_m1": 1, "xsync2_s1": 1, "clk_en": 2, "latch_keep": 2, "latch_mid": 2,
    "out1": 2, "out3": 2, "xsync1_m2": 2, "xsync1_s3": 2, "xsync2_m2_mid": 2, "xsync2_m3": 2,
    "xsync2_s3": 2,
}

# Met3 verticals that join a net's tracks in the three channels
LINKS = {
    "inp": 5.6, "inn": 7.7, "ring": 14.675, "en_b": 15.85, "clk_div": 17.915, "clk_en": 18.7,
    "xsync1_m1": 20.1, "xsync1_m2": 21.7, "xsync1_m3": 22.45, "xsync1_s1": 25.5, "meta": 27.1, "xsync1_s3": 27.85,
    "xsync2_m1": 30.9, "en": 31.75, "xsync2_m2": 32.5, "xsync2_m3": 33.25, "xsync2_s1": 36.3, "sync": 37.8,
    "xsync2_s3": 38.65, "sync_b": 40.7, "sync_d": 41.9, "latch": 43.85, "latch_n": 45.4, "latch_keep": 46.2,
    "enable_latched": 48.8, "out1": 49.9, "out2": 51.6, "out3": 54.25, "en_fast": 56.35, "clk_out": 60.05,
}

# Heights (um)
PITCH = 0.5
P_WIDEST = 3.5
N_WIDEST = 4.0


def snap(value):
    return round(value / 0.005) * 0.005


def width(device):
    _, _, _, _, w, l, nf = DEVICES[device]
    return 0.29 * (nf + 1) + l * nf


def place():
    """Each device's left edge from the column list."""
    left, placed = LEFT, {}
    for column in COLUMNS:
        wide = max(width(device) for device in column if device)
        for device in column:
            if device:
                placed[device] = snap(left + (wide - width(device)) / 2)
        left = snap(left + wide + COLUMN_GAP)
    return placed, left - COLUMN_GAP


def heights():
    bottom = 1.2
    n_base = bottom + PITCH * max(TRACKS["bot"].values(), default=0) + 0.6 + N_WIDEST
    middle = n_base + 1.0
    p_base = middle + PITCH * max(TRACKS["mid"].values(), default=0) + 1.0
    top = p_base + P_WIDEST + 0.6
    vdd = top + PITCH * max(TRACKS["top"].values(), default=0) + 0.6
    return {"bot": bottom, "n": n_base, "mid": middle, "p": p_base, "top": top, "vdd": vdd}


def track_y(level, channel, net, kind):
    table = TRACKS[channel]
    key = f"{net}.{kind}" if f"{net}.{kind}" in table else net
    return level[channel] + PITCH * table[key]


def terminals(placed, level):
    """(channel, net, x, from y, kind) for every strip and gate contact, after drawing the devices."""
    found = []
    for device, left in placed.items():
        kind, drain, gate, source, w, l, nf = DEVICES[device]
        down = kind == "n"
        base = level[kind]
        rows = draw.finger_row(CELL, left, base, w / nf, l, nf, down=down)

        # gates reach back to a bar and one contact between the rows
        def at(rise):
            return base - rise if down else base + rise
        for gate_x in rows.gates:
            draw.box(CELL, "poly", gate_x, at(0), gate_x + l, at(-0.58))
        inward = device in INWARD
        pad = snap(rows.strips[0] if inward else left + width(device) / 2)
        draw.box(CELL, "poly", min(rows.gates[0], pad - 0.165), at(-0.25), max(rows.gates[-1] + l, pad + 0.165),
                 at(-0.58))
        draw.gate_contact(CELL, pad, at(-0.415))
        found.append(("mid", gate, pad, at(-0.415), kind))
        for index, x in enumerate(rows.strips):
            net = source if index % 2 == 0 else drain
            channel = "mid" if inward and net == drain else "top" if kind == "p" else "bot"
            found.append((channel, net, x, (rows.contacts[0] + rows.contacts[1]) / 2, kind))
    return found



def check(ends):
    """Stop on a net that spans channels without a link, or on stubs that would cross between the rows."""
    channels = {}
    for channel, net, *_ in ends:
        if net not in ("vdd", "vss"):
            channels.setdefault(net, set()).add(channel)
    unlinked = sorted(net for net, where in channels.items()
                      if (len(where) > 1 or net in PORTS) and net not in LINKS)
    if unlinked:
        sys.exit(f"error: no link for {', '.join(unlinked)}")
    stubs = [(x, net, kind) for channel, net, x, _, kind in ends if channel == "mid"]
    level = heights()
    for xp, up, kind_p in stubs:
        for xn, down, kind_n in stubs:
            if kind_p == "p" and kind_n == "n" and up != down and abs(xp - xn) < 0.34:
                if track_y(level, "mid", up, "p") <= track_y(level, "mid", down, "n"):
                    sys.exit(f"error: the stubs of {up} and {down} cross at x = {xp:.2f}")


def main():
    placed, right = place()
    level = heights()
    print(f"placed {len(placed)} devices in {len(COLUMNS)} columns, {right:.2f} um wide")

    # devices, then a stub from every strip and gate contact to its track or rail
    ends = terminals(placed, level)
    check(ends)
    vdd = level["vdd"]
    segments = {}
    for channel, net, x, y, kind in ends:
        if net == "vdd":
            draw.box(CELL, "met1", x - 0.07, y, x + 0.07, vdd + 0.2)
            continue
        if net == "vss":
            draw.box(CELL, "met1", x - 0.07, 0.28, x + 0.07, y)
            continue
        height = track_y(level, channel, net, kind)
        draw.box(CELL, "met1", x - 0.07, min(y, height), x + 0.07, max(y, height))
        segments.setdefault((channel, height, net), []).append(x)

    # one via where stubs of a net land closer than the via spacing allows, joined in met1
    for (channel, height, net), xs in segments.items():
        last = None
        for x in sorted(xs):
            if last is not None and x - last < 0.32:
                draw.box(CELL, "met1", last, height - 0.16, x + 0.07, height + 0.16)
                continue
            draw.via_stack(CELL, x, height, "met1", "met2", width=0.26, height=0.32)
            last = x

    # tracks, each out to its link
    taken = {}
    for (channel, height, net), xs in segments.items():
        xs = xs + ([LINKS[net]] if net in LINKS else [])
        low, high = min(xs) - 0.13, max(xs) + 0.13
        for other_low, other_high, other in taken.get((channel, height), []):
            if low < other_high + 0.4 and other_low < high + 0.4:
                sys.exit(f"error: {net} and {other} share a track in the {channel} channel")
        taken.setdefault((channel, height), []).append((low, high, net))
        draw.box(CELL, "met2", low, height - 0.07, high, height + 0.07)

        # fill between pads that stand closer than the met2 spacing allows round their notch
        xs = sorted(xs)
        for left, right_x in zip(xs, xs[1:]):
            if right_x - left < 0.8:
                draw.box(CELL, "met2", left, height - 0.16, right_x, height + 0.16)

    # links in met3, ports up to the top edge
    top_edge = vdd + 1.0
    for net, x in LINKS.items():
        rows = [height for (_, height, other) in segments if other == net]
        for height in rows:
            draw.via_stack(CELL, x, height, "met2", "met3", width=0.37, height=0.33)
        high = top_edge if net in PORTS else max(rows) + 0.165
        draw.box(CELL, "met3", x - 0.15, min(rows) - 0.165, x + 0.15, high)
        if net in PORTS:
            draw.pin_label(CELL, "met3", net, x, high - 0.3, width=0.3, height=0.6)

    # rails over their taps, the PMOS well and the implants of both rows
    low, high = LEFT - 0.7, max(right, max(LINKS.values())) + 0.7
    for name, implant, y in (("vss", "psdm", 0.0), ("vdd", "nsdm", vdd)):
        draw.tap_strip(CELL, implant, low, y + 0.07, high, y + 0.41, metal=(low, high))
        draw.box(CELL, "met1", low, y, high, y + 0.48)
        draw.pin_label(CELL, "met1", name, (low + high) / 2, y + 0.24, width=high - low, height=0.48)
    draw.box(CELL, "nwell", low - 0.3, level["p"] - 0.3, high + 0.3, vdd + 0.8)
    draw.box(CELL, "psdm", LEFT - 0.2, level["p"] - 0.125, right + 0.2, level["p"] + P_WIDEST + 0.125)
    draw.box(CELL, "nsdm", LEFT - 0.2, level["n"] - N_WIDEST - 0.125, right + 0.2, level["n"] + 0.125)

    # low-threshold implant over the input NMOS pair, which stand side by side
    depth = DEVICES["XNi1"][4]
    draw.box(CELL, "lvtn", placed["XNi1"] - 0.18, level["n"] - depth - 0.18, placed["XNi2"] + width("XNi2") + 0.18,
             level["n"] + 0.18)

    size = draw.write_gds(CELL, OUT)
    print(f"wrote {os.path.relpath(OUT, ROOT)}, {size[0]:.2f} by {size[1]:.2f} um")


if __name__ == "__main__":
    main()
