#!/usr/bin/env python3
# Datasheet plots
#
# Usage: make_plots.py [tuning] [lock]
# Writes doc/plots/tuning_tt.png from a fresh tuning sweep at tt (schematic),
# and doc/plots/lock_tt.png from the transistor and model f(k) tables of the
# last lock bench run at tt (build/signoff/valtic*/spec/lock/tt/).

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402

OUT = ROOT / "doc" / "plots"
BUILD = ROOT / "build" / "plots"
FINE_CODES = list(range(0, 64, 9)) + [63]
VDD = 1.8


def tuning_sweep(bands):
    """Run the tuning deck over a few bands in both modes, one process a mode."""
    jobs = {}
    for mode in (1, 0):
        run = BUILD / f"tuning_{mode}"
        points = [(mode, band, fine, VDD) for band in bands for fine in FINE_CODES]
        segments = deck.Segments(points, lambda point: 20.0, VDD, settle_ns=110.0, point_settle_ns=6.0)
        path = deck.write_deck(run, "tuning", segments.fill(deck.tuning_body()),
                               header=deck.corner_header("tt"), netlist="ip")
        print(f"running {len(points)} tuning points in mode {mode} ({segments.stop_ns:.0f} ns)")
        jobs[mode] = (run, segments, subprocess.Popen(["ngspice", "-b", path.name], cwd=run,
                                                      stdout=open(run / "tuning.log", "w"),
                                                      stderr=subprocess.STDOUT))
    curves = {}
    for mode, (run, segments, job) in jobs.items():
        if job.wait() != 0:
            sys.exit(f"tuning sweep in mode {mode} failed, see {run / 'tuning.log'}")
        table = deck.read_points(run, "tuning.log", segments)
        curves.update({(mode, band, fine): freq for (_, band, fine, _), freq in table.items()})
    return curves


def save(figure, axis, xlabel, ylabel, title, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name)
    print(f"wrote doc/plots/{name}")


def plot_tuning(bands):
    points = tuning_sweep(bands)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for mode, style in ((1, "-"), (0, "--")):
        for index, band in enumerate(bands):
            freqs = [points[(mode, band, fine)] for fine in FINE_CODES]
            label = f"band {band}, {'adaptive' if mode else 'fallback'}"
            axis.plot(FINE_CODES, freqs, style, color=f"C{index}", marker="o", markersize=3,
                      label=label)
    axis.axhline(800, color="grey", linewidth=0.8)
    save(figure, axis, "fine code", "frequency (MHz)",
         "Tuning curves near 800 MHz, tt, 1.8 V, 27 C (schematic)", "tuning_tt.png")


def read_cycles(path):
    rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
    return [int(row[0]) for row in rows], [float(row[2]) for row in rows]


def lock_cycle(folder):
    """First reference cycle from the load that starts with lock high, from the bench's log."""
    log = folder / "command.log"
    if log.is_file():
        for line in log.read_text().splitlines():
            if line.startswith("lock_cycle = "):
                return int(line.split("=")[1])
    return None


def plot_lock():
    tables = sorted(ROOT.glob("build/signoff/valtic*/spec/lock/tt/lock_fk.csv"))
    if not tables:
        sys.exit("no lock bench f(k) table at tt; run the lock bench first")
    table = max(tables, key=lambda path: path.stat().st_mtime)
    model = table.parent / "model_fk.csv"
    if not model.is_file():
        sys.exit(f"the lock bench run in {table.parent.relative_to(ROOT)} has no model f(k)")
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    cycles, freqs = read_cycles(table)
    axis.plot(cycles, freqs, marker="o", markersize=3, label="transistors (schematic)")
    cycles, freqs = read_cycles(model)
    axis.plot(cycles, freqs, marker="x", markersize=3, linestyle="--", label="model")
    axis.axhspan(792, 808, color="grey", alpha=0.15, label="800 MHz within 1%")
    cycle = lock_cycle(table.parent)
    if cycle is not None:
        axis.axvline(cycle, color="C2", linewidth=0.8, label="lock flagged")
    save(figure, axis, "reference cycle k from the code load", "f(k) (MHz)",
         "Lock from a preset code, tt, N = 32", "lock_tt.png")
    print(f"lock plot made from {table.relative_to(ROOT)} and {model.name}")


def main():
    plots = sys.argv[1:] or ["tuning", "lock"]
    if "tuning" in plots:
        plot_tuning([4, 5, 6])
    if "lock" in plots:
        plot_lock()


if __name__ == "__main__":
    main()
