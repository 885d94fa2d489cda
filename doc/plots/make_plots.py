#!/usr/bin/env python3
# Datasheet plots
#
# Usage: make_plots.py [tuning] [lock] [phase_noise]
# Writes doc/plots/tuning_tt.png from a fresh tuning sweep of every band in
# both modes at tt (schematic),
# doc/plots/lock_tt.png from the transistor and model f(k) tables of the
# last lock bench run at tt (build/signoff/valtic*/spec/lock/tt/),
# and doc/plots/phase_noise_tt.png from the phase noise tables of the last
# jitter bench run at tt (build/signoff/valtic*/spec/jitter/tt/).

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
FINE_CODES = [0, 16, 32, 48, 63]
PERIODS = 4
CORNER = "tt"
MODES = {1: "adaptive", 0: "fallback"}


def wait_ns(previous, point):
    """Longer after a band change, whose kick the constant-gm bias is slow to take."""
    return 12.0 if previous is None or previous[1] != point[1] else 5.0


def tuning_sweep():
    """Run every band at a few fine codes in both modes at tt, one ngspice process a mode."""
    vdd = deck.corners()[CORNER]["vdd"]
    process = deck.corners()[CORNER]["process"]
    jobs = {}
    for mode in MODES:
        run = BUILD / f"tuning_{mode}"
        # Each band from fine 0 up, so a band change comes after fine 63
        points = [(mode, band, fine, vdd) for band in range(16) for fine in FINE_CODES]
        segments = deck.Segments(points, lambda point: deck.segment_ns(process, point, PERIODS, room=1.2), vdd,
                                 settle_ns=60.0, periods=PERIODS, edges="cross", wait_ns=wait_ns)
        path = deck.write_deck(run, "tuning", segments.fill(deck.tuning_body()),
                               header=deck.corner_header(CORNER), netlist="ip")
        print(f"running {len(points)} tuning points in {MODES[mode]} mode ({segments.stop_ns:.0f} ns)")
        jobs[mode] = (run, segments, subprocess.Popen(["ngspice", "-b", path.name], cwd=run,
                                                      stdout=open(run / "tuning.log", "w"),
                                                      stderr=subprocess.STDOUT))
    curves = {}
    for mode, (run, segments, job) in jobs.items():
        if job.wait() != 0:
            sys.exit(f"tuning sweep in {MODES[mode]} mode failed, see {run / 'tuning.log'}")
        table = deck.read_points(run, "tuning.log", segments)
        segments.check_lengths(table)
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


def plot_tuning():
    points = tuning_sweep()
    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=100, sharey=True)
    for axis, (mode, name) in zip(axes, MODES.items()):
        for band in range(16):
            freqs = [points[(mode, band, fine)] for fine in FINE_CODES]
            axis.plot(FINE_CODES, freqs, color=plt.cm.viridis(band / 15), marker="o", markersize=2,
                      linewidth=1, label=f"band {band}" if band % 5 == 0 or band == 15 else None)
        axis.axhspan(400, 800, color="grey", alpha=0.12, label="400 to 800 MHz")
        axis.set_xticks(FINE_CODES)
        axis.set_title(f"{name} mode")
        axis.set_xlabel("fine code")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("frequency (MHz)")
    figure.suptitle("Tuning curves of every band, tt, 1.8 V, 27 C (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png")
    print("wrote doc/plots/tuning_tt.png")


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


def read_phase_noise(path):
    """Columns of a jitter bench phase noise table, by label, in dBc/Hz."""
    rows = [line.split(",") for line in path.read_text().splitlines()]
    labels = [name.replace(" (dBc/Hz)", "") for name in rows[0][1:]]
    frequency = [float(row[0]) for row in rows[1:]]
    columns = {label: [float(row[k + 1]) for row in rows[1:]] for k, label in enumerate(labels)}
    return frequency, columns


def plot_phase_noise():
    folders = sorted({path.parent for path in ROOT.glob("build/signoff/valtic*/spec/jitter/tt/phase_noise_*.csv")},
                     key=lambda folder: folder.stat().st_mtime)
    if not folders:
        sys.exit("no jitter bench phase noise table at tt; run the jitter bench first")
    folder = folders[-1]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, sharey=True)
    for axis, name in zip(axes, MODES.values()):
        table = folder / f"phase_noise_{name}.csv"
        if not table.is_file():
            sys.exit(f"{table.relative_to(ROOT)} is missing")
        frequency, columns = read_phase_noise(table)
        axis.semilogx(frequency, columns.pop("total"), color="black", linewidth=1.6, label="total")
        axis.semilogx(frequency, columns.pop("thermal"), color="black", linestyle="--", linewidth=0.8,
                      label="thermal")
        axis.semilogx(frequency, columns.pop("flicker"), color="black", linestyle=":", linewidth=0.8,
                      label="flicker")
        # Draw the ring devices and the three largest groups
        axis.semilogx(frequency, columns.pop("ring devices"), color="C3", linewidth=1, label="ring devices")
        for index, (label, values) in enumerate(sorted(columns.items(), key=lambda item: -max(item[1]))[:3]):
            axis.semilogx(frequency, values, color=f"C{index}", linewidth=1, label=label)
        axis.set_xlim(1e3, 1e9)
        axis.set_ylim(-180, 10)
        axis.set_title(f"{name} mode", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, loc="upper right")
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    figure.suptitle("Phase noise by source at 800 MHz, tt, extracted core (estimate from ISF and .noise)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "phase_noise_tt.png")
    print(f"wrote doc/plots/phase_noise_tt.png from {folder.relative_to(ROOT)}")


def main():
    plots = sys.argv[1:] or ["tuning", "lock", "phase_noise"]
    if "tuning" in plots:
        plot_tuning()
    if "lock" in plots:
        plot_lock()
    if "phase_noise" in plots:
        plot_phase_noise()


if __name__ == "__main__":
    main()
