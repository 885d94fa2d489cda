#!/usr/bin/env python3
# Datasheet plots
#
# Usage: make_plots.py [tuning] [lock]
# Writes doc/plots/tuning_tt.png from a fresh tuning sweep at tt (schematic),
# and doc/plots/lock_tt.png from the f(k) table of the last lock bench run at
# tt (build/signoff/valtic*/spec/lock/tt/lock_fk.csv).

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from tuning import parse_points, segment_deck  # noqa: E402

OUT = ROOT / "doc" / "plots"
BUILD = ROOT / "build" / "plots"
FINE_CODES = list(range(0, 64, 9)) + [63]
VDD = 1.8


def tuning_sweep(bands):
    """Run the lock bench's tuning deck over a few bands, both modes at once."""
    BUILD.mkdir(parents=True, exist_ok=True)
    points = [(band, fine) for band in bands for fine in FINE_CODES]
    body = (ROOT / "benches" / "lock" / "tune.sp").read_text()
    jobs = {}
    for mode in (1, 0):
        text, stop = segment_deck(body, points, VDD)
        deck = BUILD / f"tuning_curves_{mode}.sp"
        deck.write_text(f"VALTIC tuning curves, mode {mode}\n.param mode={mode}\n" + text)
        print(f"running {len(points)} tuning points in mode {mode} ({stop:.0f} ns)")
        jobs[mode] = subprocess.Popen(["bash", str(ROOT / "benches" / "run_deck.sh"),
                                       str(deck.relative_to(ROOT)), "tt"],
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                      text=True, cwd=ROOT)
    curves = {}
    for mode, job in jobs.items():
        log, _ = job.communicate()
        found, missing = parse_points(log, points)
        if job.returncode != 0 or missing:
            sys.exit(f"tuning sweep in mode {mode} gave no frequency at {missing}")
        curves.update({(mode, band, fine): freq for (band, fine), freq in found.items()})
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


def lock_time(wave):
    """First time in ns at which the lock output is high, or None."""
    with open(wave) as table:
        names = table.readline().split()
        column = names.index("v(lock)")
        for line in table:
            fields = line.split()
            if float(fields[column]) > 0.9:
                return float(fields[0]) * 1e9
    return None


def plot_lock():
    tables = sorted(ROOT.glob("build/signoff/valtic*/spec/lock/tt/lock_fk.csv"))
    if not tables:
        sys.exit("no lock bench f(k) table at tt; run signoff first")
    table = max(tables, key=lambda path: path.stat().st_mtime)
    rows = [line.split(",") for line in table.read_text().splitlines()[1:]]
    loaded = [row for row in rows if float(row[2]) > 0.9 * 800]
    cycles = [int(row[0]) for row in loaded]
    freqs = [float(row[2]) for row in loaded]
    lock_ns = lock_time(table.parent / "loop.wave")
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot(cycles, freqs, marker="o", markersize=3, label="f(k)")
    axis.axhspan(792, 808, color="grey", alpha=0.15, label="800 MHz within 1%")
    if lock_ns is not None:
        lock_cycle = min(int(row[0]) for row in rows if float(row[1]) >= lock_ns - 40)
        axis.axvline(lock_cycle, color="C1", linewidth=0.8, label="lock flagged")
    save(figure, axis, "reference cycle k", "f(k) (MHz)",
         "Lock transient on transistors, tt (schematic), N = 32", "lock_tt.png")
    print(f"lock plot made from {table.relative_to(ROOT)}")


def main():
    plots = sys.argv[1:] or ["tuning", "lock"]
    if "tuning" in plots:
        plot_tuning([4, 5, 6])
    if "lock" in plots:
        plot_lock()


if __name__ == "__main__":
    main()
