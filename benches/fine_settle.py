#!/usr/bin/env python3
# Fine DAC settling on the extracted ring core

import sys
from pathlib import Path

import numpy

import deck

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "build" / "layout" / "ringcore.spice"
SETTLE_NS = 30.0
PERIODS = 8
WAITS_NS = (2, 4, 6, 8, 10, 12, 14, 18, 25)
SAVED = "v(xip.clk_div) v(xip.xring.vfg)"


def netlist(run):
    """Every block's schematic with the extracted ring core in place of its own."""
    if not CORE.is_file():
        sys.exit(f"fine settle failed: {CORE.relative_to(ROOT)} is missing (run make layout)")
    parts = [path.read_text() for path in sorted((ROOT / "ip").glob("*.sp"))
             if path.name not in ("valtic_analog.sp", "ringcore.sp")]
    Path(run).mkdir(parents=True, exist_ok=True)
    path = Path(run) / "cells.spice"
    path.write_text(CORE.read_text() + "".join(parts))
    return path


def crossings(time, value, level):
    """Interpolated crossings of the level in either sense."""
    above = value >= level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def main():
    """Hold each listed code for its time and time eight periods from each wait against the hold's last eight."""
    if len(sys.argv) < 4:
        sys.exit("usage: python3 benches/fine_settle.py CORNER MODE BAND:CODE:HOLD_NS ...")
    sys.stdout.reconfigure(line_buffering=True)
    corner = deck.corners()[sys.argv[1]]
    mode = int(sys.argv[2])
    vdd = corner["vdd"]
    steps = [tuple(float(part) for part in item.split(":")) for item in sys.argv[3:]]
    points = [(mode, int(band), int(code), vdd) for band, code, _ in steps]
    holds = [hold for _, _, hold in steps]

    # Hold each code for its own time after the start
    run = ROOT / "build" / "fine_settle" / f"{sys.argv[1]}_{mode}"
    lengths = iter(holds)
    segments = deck.Segments(points, lambda point: next(lengths), vdd, settle_ns=SETTLE_NS,
                             wait_ns=lambda previous, point: 0.0)
    body = deck.tuning_body().replace("* SOURCES", segments.sources())
    body = body.replace("* MEASURES", f"save {SAVED}\ntran 20p {segments.stop_ns:.3f}n 0 20p uic\n"
                        f"set wr_singlescale\nset wr_vecnames\nwrdata wave.txt {SAVED}")
    path = deck.write_deck(run, "fine_settle", body, header=deck.corner_header(sys.argv[1]), netlist=netlist(run))
    print(f"running {len(points)} codes in {segments.stop_ns:.0f} ns at {sys.argv[1]}, mode {mode}")
    _, cpu = deck.ngspice(run, path, "fine_settle.log")
    print(f"ngspice took {cpu:.0f} CPU seconds")

    # Time eight periods from each wait
    table = numpy.loadtxt(run / "wave.txt", skiprows=1)
    edges = crossings(table[:, 0] * 1e9, table[:, 1], vdd / 2)
    print("band code  MHz      error in % after a wait of (ns)")
    print("               " + "".join(f"{wait:>8d}" for wait in WAITS_NS))
    for index, (_, band, code, _) in enumerate(points):
        start, end = segments.starts[index], segments.ends[index]
        inside = edges[(edges > start) & (edges < end)]
        final = PERIODS / (inside[-1] - inside[-1 - 2 * PERIODS])
        errors = []
        for wait in WAITS_NS:
            first = numpy.searchsorted(inside, start + wait)
            if first + 2 * PERIODS >= len(inside):
                errors.append("       -")
                continue
            errors.append(f"{100 * (PERIODS / (inside[first + 2 * PERIODS] - inside[first]) / final - 1):+8.3f}")
        print(f"{band:4d} {code:4d} {final * 1e3:8.2f} " + "".join(errors))


if __name__ == "__main__":
    main()
