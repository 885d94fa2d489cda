# Divider layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, finger_row, nm, new_cell, pin_label, square, tap_strip, write_gds  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "div8.gds")

# slice heights (um): vss rail at 0, vdd rail at HEIGHT
# The channel between the NMOS and PMOS edges holds two met1 tracks for NMOS
# strips, four gate-contact rows (NMOS gates, clk, rst_n, PMOS gates) and one
# track for PMOS strips, so no strip's li1 passes a gate pad.
HEIGHT = 7.0
N_EDGE = 1.5
P_EDGE = 5.23
N_LOW, N_HIGH = 1.85, 2.31
ROW_N, ROW_CLK, ROW_RST, ROW_P = 2.77, 3.32, 3.87, 4.42
P_TRACK = 4.88
WIDTH = 9.89
TAP_HALF = 0.205

# ends of a met1 segment or a met2 jumper beyond its last contact
END = 0.165


def gate_pad(cell, x, y, width=0.27):
    """Poly pad with licon, li1 and mcon under a first-metal row; 0.27 wide, so a gate 0.44 away clears it."""
    box(cell, "poly", x - width / 2, y - 0.165, x + width / 2, y + 0.165)
    square(cell, "licon", x, y)
    box(cell, "li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    square(cell, "mcon", x, y)


def via(cell, x, y):
    square(cell, "via1", x, y)
    box(cell, "met1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def track(cell, y, x1, x2):
    box(cell, "met1", min(x1, x2) - END, y - 0.13, max(x1, x2) + END, y + 0.13)


def jumper(cell, x, y1, y2):
    """A met2 vertical between two heights; via() lands it on each first-metal row."""
    heights = sorted((y1, y2))
    box(cell, "met2", x - 0.13, heights[0] - END, x + 0.13, heights[1] + END)


def strip_to(cell, row, strip, y):
    """li1 from a strip's contacts to a height, with an mcon there unless it is a rail's tap."""
    middle = sum(row.contacts) / 2
    box(cell, "li", strip - 0.085, min(middle, y - 0.085), strip + 0.085, max(middle, y + 0.085))
    if y not in (0.0, HEIGHT):
        square(cell, "mcon", strip, y)


def gate_to(cell, row, gate, length, y):
    """Poly from a gate at its diffusion edge to a height in the channel."""
    box(cell, "poly", gate, row.y, gate + length, y)


def bit_slice(cell, with_q):
    """One flop with its keeper, its state buffer and, for bits 0 to 2, the inverter to the next flop."""

    # draw the NMOS facing down from the channel, the PMOS facing up
    n = {}
    n["clk_x"] = finger_row(cell, 0.2, N_EDGE, 1.0, 0.15, 2, metal=(), down=True)   # N4 clk, N3 x
    n["rst_d"] = finger_row(cell, 1.77, N_EDGE, 0.42, 0.15, 2, metal=(), down=True)  # N2 rst_n, N1 d
    n["clk_y"] = finger_row(cell, 3.76, N_EDGE, 0.64, 0.15, 2, metal=(), down=True)  # N6 clk, N5 y
    n["keep"] = finger_row(cell, 5.33, N_EDGE, 0.42, 1.0, 1, metal=(), down=True)
    n["out"] = finger_row(cell, 7.58, N_EDGE, 0.64, 0.15, 1, metal=(), down=True)
    p = {}
    p["d_clk"] = finger_row(cell, 0.2, P_EDGE, 0.84, 0.15, 2, metal=())   # P1 d, P2 clk
    p["rst"] = finger_row(cell, 1.77, P_EDGE, 0.42, 0.15, 1, metal=())    # P3 rst_n
    p["clk_rst"] = finger_row(cell, 2.9, P_EDGE, 0.84, 0.15, 2, metal=())  # P4 clk, P6 rst_n
    p["y"] = finger_row(cell, 4.47, P_EDGE, 1.0, 0.15, 1, metal=())       # P5 y
    p["keep"] = finger_row(cell, 5.6, P_EDGE, 0.42, 1.0, 1, metal=())
    p["out"] = finger_row(cell, 7.58, P_EDGE, 1.28, 0.15, 1, metal=())
    if with_q:
        n["next"] = finger_row(cell, 8.71, N_EDGE, 0.42, 0.15, 1, metal=(), down=True)
        p["next"] = finger_row(cell, 8.71, P_EDGE, 0.84, 0.15, 1, metal=())

    # implants and well across the whole slice, so that neighbours merge
    box(cell, "nsdm", 0, N_EDGE - 1.125, WIDTH, N_EDGE + 0.125)
    box(cell, "psdm", 0, P_EDGE - 0.125, WIDTH, P_EDGE + 1.405)
    box(cell, "nwell", 0, P_EDGE - 0.18, WIDTH, HEIGHT)

    # tie the supply strips to the rails
    for row, strips in ((n["clk_x"], [0]), (n["rst_d"], [0]), (n["clk_y"], [0]), (n["keep"], [1]),
                        (n["out"], [1])):
        for i in strips:
            strip_to(cell, row, row.strips[i], 0.0)
    for row, strips in ((p["d_clk"], [0]), (p["rst"], [1]), (p["clk_rst"], [1]), (p["y"], [0]),
                        (p["keep"], [1]), (p["out"], [1])):
        for i in strips:
            strip_to(cell, row, row.strips[i], HEIGHT)
    if with_q:
        strip_to(cell, n["next"], n["next"].strips[0], 0.0)
        strip_to(cell, p["next"], p["next"].strips[0], HEIGHT)

    # carry every gate into the channel
    # Each row holds the contacts of one side's gates, so no strip's li1 passes a pad.
    g = 0.15
    clk_n, x_n = n["clk_x"].gates
    _, d_n = n["rst_d"].gates
    clk2_n, y_n = n["clk_y"].gates
    d_p, clk_p = p["d_clk"].gates
    rst_p, = p["rst"].gates
    clk2_p, rst2_p = p["clk_rst"].gates
    y_p, = p["y"].gates
    gate_to(cell, n["clk_x"], clk_n, g, ROW_CLK)
    gate_to(cell, n["clk_x"], x_n, g, ROW_N)
    gate_to(cell, n["rst_d"], d_n, g, ROW_N)
    gate_to(cell, n["clk_y"], clk2_n, g, ROW_CLK)
    gate_to(cell, n["clk_y"], y_n, g, ROW_N)
    gate_to(cell, p["d_clk"], d_p, g, ROW_P)
    gate_to(cell, p["d_clk"], clk_p, g, ROW_CLK)
    gate_to(cell, p["clk_rst"], clk2_p, g, ROW_CLK)
    gate_to(cell, p["clk_rst"], rst2_p, g, ROW_RST)
    gate_to(cell, p["y"], y_p, g, ROW_P)

    # join the gates that P and N share straight across the channel
    box(cell, "poly", rst_p, N_EDGE, rst_p + g, P_EDGE)            # P3 and N2, rst_n
    box(cell, "poly", 6.1, N_EDGE, 6.4, P_EDGE)                    # keepers, j
    out_gate = p["out"].gates[0]
    box(cell, "poly", out_gate, N_EDGE, out_gate + g, P_EDGE)      # state buffer, qb
    if with_q:
        next_gate = p["next"].gates[0]
        box(cell, "poly", next_gate, N_EDGE, next_gate + g, P_EDGE)
        box(cell, "poly", out_gate, ROW_P - 0.075, next_gate + g, ROW_P + 0.075)

    # contact the gates
    c = g / 2
    box(cell, "poly", clk_n + c - 0.135, ROW_CLK - 0.165, clk_p + c + 0.135, ROW_CLK + 0.165)
    box(cell, "li", clk_n + c - 0.165, ROW_CLK - 0.085, clk_p + c + 0.165, ROW_CLK + 0.085)
    for x in (clk_n + c, clk_p + c):
        square(cell, "licon", x, ROW_CLK)
        square(cell, "mcon", x, ROW_CLK)
    for x, y in ((x_n + c, ROW_N), (d_n + c, ROW_N), (y_n + c, ROW_N), (6.25, ROW_N),
                 (clk2_p + c, ROW_CLK), (clk2_n + c, ROW_CLK), (rst_p + c, ROW_RST), (rst2_p + c, ROW_RST),
                 (d_p + c, ROW_P), (y_p + c, ROW_P), (out_gate + c, ROW_P)):
        gate_pad(cell, x, y, 0.3 if x == 6.25 else 0.27)
    box(cell, "npc", 0.2, ROW_N - 0.3, WIDTH - 0.2, ROW_P + 0.3)

    # run rst_n across the slice, so abutting slices join it
    # The clock line stops at the last clock gate to keep its capacitance down.
    track(cell, ROW_CLK, clk_n + c, clk2_n + c)
    box(cell, "met1", 0, ROW_RST - 0.13, WIDTH, ROW_RST + 0.13)

    # wire the flop's inner nets: strips to their tracks, tracks to met2 jumpers
    x_p = p["d_clk"].strips[2], p["rst"].strips[0]
    for strip in x_p:
        strip_to(cell, p["d_clk"] if strip == x_p[0] else p["rst"], strip, P_TRACK)
    track(cell, P_TRACK, *x_p)
    strip_to(cell, n["rst_d"], n["rst_d"].strips[2], N_HIGH)
    track(cell, N_HIGH, 1.6, n["rst_d"].strips[2])
    track(cell, ROW_N, x_n + c, 1.6)
    jumper(cell, 1.6, N_HIGH, P_TRACK)
    for y in (N_HIGH, ROW_N, P_TRACK):
        via(cell, 1.6, y)

    # d in from the previous slice on the P row, down to N1
    track(cell, ROW_P, d_p + c, 2.1)
    track(cell, ROW_N, 2.1, d_n + c)
    jumper(cell, 2.1, ROW_N, ROW_P)
    via(cell, 2.1, ROW_N)
    via(cell, 2.1, ROW_P)

    # y: N3 drain, P4 drain, N5 and P5 gates
    strip_to(cell, p["clk_rst"], p["clk_rst"].strips[0], P_TRACK)
    track(cell, P_TRACK, p["clk_rst"].strips[0], 3.3)
    strip_to(cell, n["clk_x"], n["clk_x"].strips[2], N_LOW)
    track(cell, N_LOW, n["clk_x"].strips[2], 3.3)
    track(cell, ROW_N, 3.3, y_n + c)
    track(cell, ROW_P, 3.3, y_p + c)
    jumper(cell, 3.3, N_LOW, P_TRACK)
    for y in (N_LOW, ROW_N, ROW_P, P_TRACK):
        via(cell, 3.3, y)

    # qb: the flop's output node, into the keeper, the buffer and the next inverter
    qb_p = [p["clk_rst"].strips[2], p["y"].strips[1], p["keep"].strips[0]]
    for row, strip in zip((p["clk_rst"], p["y"], p["keep"]), qb_p):
        strip_to(cell, row, strip, P_TRACK)
    track(cell, P_TRACK, qb_p[0], qb_p[-1])
    qb_n = [n["clk_y"].strips[2], n["keep"].strips[0]]
    for row, strip in zip((n["clk_y"], n["keep"]), qb_n):
        strip_to(cell, row, strip, N_HIGH)
    track(cell, N_HIGH, qb_n[0], qb_n[-1])
    track(cell, ROW_P, 5.32, out_gate + c)
    jumper(cell, 5.32, N_HIGH, P_TRACK)
    for y in (N_HIGH, ROW_P, P_TRACK):
        via(cell, 5.32, y)

    # j: buffer drains, keeper gates, and the port jumper
    j_x = p["out"].strips[0]
    strip_to(cell, p["out"], j_x, P_TRACK)
    strip_to(cell, n["out"], j_x, N_HIGH)
    track(cell, ROW_N, 6.25, j_x)
    track(cell, P_TRACK, j_x, j_x)
    track(cell, N_HIGH, j_x, j_x)
    jumper(cell, j_x, N_HIGH, P_TRACK)
    for y in (N_HIGH, ROW_N, P_TRACK):
        via(cell, j_x, y)

    # q: the next flop's d, leaving on the P row
    if with_q:
        q_x = p["next"].strips[1]
        strip_to(cell, p["next"], q_x, P_TRACK)
        strip_to(cell, n["next"], q_x, N_HIGH)
        track(cell, P_TRACK, q_x, q_x)
        track(cell, N_HIGH, q_x, q_x)
        jumper(cell, q_x, N_HIGH, P_TRACK)
        for y in (N_HIGH, ROW_P, P_TRACK):
            via(cell, q_x, y)
    return {"j": j_x}


def place(top, cell, x, y, turned):
    rotation = 2 if turned else 0
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, nm(x), nm(y))))


def main():
    top = new_cell("div8")
    layout = top.layout()
    print("drawing the bit slices")
    slice_q = layout.create_cell("div8_bit")
    j_x = bit_slice(slice_q, True)["j"]
    slice_last = layout.create_cell("div8_bit3")
    bit_slice(slice_last, False)

    # place bits 3 and 0 on the lower row, 1 and 2 turned on the upper row
    # The ring then runs around the block and the two rows share the vdd rail
    # and its n-well. qb3, the one dynamic node that leaves a slice, crosses
    # the joint to bit 0, and the buffered q0 and q2 climb the sides.
    top_y = 2 * HEIGHT
    place(top, slice_last, 0, 0, False)
    place(top, slice_q, WIDTH, 0, False)
    place(top, slice_q, 2 * WIDTH, top_y, True)
    place(top, slice_q, WIDTH, top_y, True)

    def turned(y):
        return top_y - y

    # rails, taps, well and implants
    print("drawing the rails, taps and wells")
    left, right = -1.1, 2 * WIDTH + 1.1
    for y, implant in ((0.0, "psdm"), (HEIGHT, "nsdm"), (top_y, "psdm")):
        tap_strip(top, implant, left + 0.2, y - TAP_HALF, right - 0.2, y + TAP_HALF, metal=(left + 0.2, right - 0.2))
        box(top, "met1", left, y - 0.24, right, y + 0.24)
    box(top, "nwell", left, P_EDGE - 0.18, right, turned(P_EDGE - 0.18))

    # clock trunk up the middle, fed from the lower edge
    # Each row's clock line is tapped at its centre, so the flops of bits 0
    # and 2 see the same wire from the pin, as do those of bits 1 and 3.
    print("drawing the clock, reset and Johnson nets")
    jumper(top, WIDTH, -0.5, turned(ROW_CLK))
    for y in (ROW_CLK, turned(ROW_CLK)):
        via(top, WIDTH, y)
    first_clock, last_clock = 0.565, 4.125
    track(top, ROW_CLK, last_clock, WIDTH + first_clock)
    track(top, turned(ROW_CLK), WIDTH - first_clock, 2 * WIDTH - last_clock)

    # rst_n joins the rows at the right edge
    reset_x = 2 * WIDTH + 0.85
    for y in (ROW_RST, turned(ROW_RST)):
        box(top, "met1", 2 * WIDTH - 0.1, y - 0.13, reset_x + END, y + 0.13)
        via(top, reset_x, y)
    jumper(top, reset_x, ROW_RST, turned(ROW_RST))

    # Johnson nets between the slices: qb3 and q1 across the joints, q0 and
    # q2 up the block's sides
    q_x, qb_x, d_x = 9.295, 7.945, 0.565
    track(top, ROW_P, qb_x, WIDTH + d_x)
    track(top, turned(ROW_P), WIDTH - d_x, 2 * WIDTH - q_x)
    side = 2 * WIDTH + 0.35
    track(top, ROW_P, WIDTH + q_x, side)
    track(top, turned(ROW_P), 2 * WIDTH - d_x, side)
    track(top, turned(ROW_P), WIDTH - q_x, -0.35)
    track(top, ROW_P, -0.35, d_x)
    for x in (side, -0.35):
        jumper(top, x, ROW_P, turned(ROW_P))
        via(top, x, ROW_P)
        via(top, x, turned(ROW_P))

    # join the two vss rails
    jumper(top, -0.85, 0.0, top_y)
    via(top, -0.85, 0.0)
    via(top, -0.85, top_y)

    # ports on metal in the top cell
    pin_label(top, "met2", "clk", WIDTH, -0.35, 0.26, 0.3)
    pin_label(top, "met2", "rst_n", reset_x, HEIGHT, 0.26, 0.3)
    middle = (N_HIGH + P_TRACK) / 2
    for net, x, y in (("j3", j_x, middle), ("j0", WIDTH + j_x, middle),
                      ("j1", 2 * WIDTH - j_x, turned(middle)), ("j2", WIDTH - j_x, turned(middle))):
        pin_label(top, "met2", net, x, y, 0.26, 0.3)
    pin_label(top, "met1", "vdd", right - 0.4, HEIGHT, 0.4, 0.3)
    pin_label(top, "met1", "vss", right - 0.4, 0.0, 0.4, 0.3)

    width, height = write_gds(top, OUT)
    print(f"wrote {os.path.relpath(OUT, ROOT)}, {width:.2f} by {height:.2f} um")


if __name__ == "__main__":
    main()
