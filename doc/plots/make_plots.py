#!/usr/bin/env python3
# Datasheet plots
#
# Writes doc/plots/tuning_tt.png from a fresh tuning sweep at tt (schematic),
# and doc/plots/lock_tt.png from the f(k) table of the last lock bench run at
# tt (build/signoff/valtic*/spec/lock/tt/lock_fk.csv).

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "doc" / "plots"
BUILD = ROOT / "build" / "plots"
FINE_CODES = list(range(0, 64, 9)) + [63]
VDD = 1.8


def code_lines(band, fine, mode):
    lines = [f"alter vmode dc = {mode * VDD}"]
    for bit in range(4):
        lines.append(f"alter vb{bit} dc = {((band >> bit) & 1) * VDD}")
    for bit in range(6):
        lines.append(f"alter vf{bit} dc = {((fine >> bit) & 1) * VDD}")
    return lines


def tuning_sweep(bands):
    """Run the lock bench's tuning deck over a few bands in both modes."""
    BUILD.mkdir(parents=True, exist_ok=True)
    control = []
    for mode in (1, 0):
        for band in bands:
            for fine in FINE_CODES:
                control += code_lines(band, fine, mode)
                control += ["tran 20p 260n 0 20p",
                            "meas tran span trig v(xip.clk_div) val=0.9 td=120n rise=1"
                            " targ v(xip.clk_div) val=0.9 td=120n rise=41",
                            "let freq = 40 / span / 1e6",
                            f"echo curve point {mode} {band} {fine} $&freq",
                            "destroy all"]
    body = (ROOT / "benches" / "lock" / "tune.sp").read_text()
    deck = BUILD / "tuning_curves.sp"
    deck.write_text("VALTIC tuning curves for the datasheet\n"
                    + body.replace("* POINTS", "\n".join(control)))
    print(f"running the tuning sweep over bands {bands} in both modes")
    result = subprocess.run(["bash", str(ROOT / "benches" / "run_deck.sh"),
                             str(deck.relative_to(ROOT)), "tt"],
                            capture_output=True, text=True, cwd=ROOT)
    points = {}
    for mode, band, fine, freq in re.findall(r"^curve point (\d) (\d+) (\d+) ([-+0-9.eE]+)",
                                             result.stdout, re.M):
        points[(int(mode), int(band), int(fine))] = float(freq)
    expected = 2 * len(bands) * len(FINE_CODES)
    if result.returncode != 0 or len(points) != expected:
        sys.exit(f"tuning sweep gave {len(points)} of {expected} points")
    return points


def plot_tuning(bands):
    points = tuning_sweep(bands)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for mode, style in ((1, "-"), (0, "--")):
        for band in bands:
            freqs = [points[(mode, band, fine)] for fine in FINE_CODES]
            label = f"band {band}, {'adaptive' if mode else 'fallback'}"
            axis.plot(FINE_CODES, freqs, style, marker="o", markersize=3, label=label)
    axis.axhline(800, color="grey", linewidth=0.8)
    axis.set_xlabel("fine code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Tuning curves near 800 MHz, tt, 1.8 V, 27 C (schematic)")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png")
    print("wrote doc/plots/tuning_tt.png")


def plot_lock():
    tables = sorted(ROOT.glob("build/signoff/valtic*/spec/lock/tt/lock_fk.csv"))
    if not tables:
        sys.exit("no lock bench f(k) table at tt; run signoff first")
    rows = [line.split(",") for line in tables[-1].read_text().splitlines()[1:]]
    cycles = [int(row[0]) for row in rows]
    freqs = [float(row[2]) for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot(cycles, freqs, marker="o", markersize=3)
    axis.axhline(800, color="grey", linewidth=0.8)
    axis.axhspan(792, 808, color="grey", alpha=0.15, label="800 MHz within 1%")
    axis.set_xlabel("reference cycle k")
    axis.set_ylabel("f(k) (MHz)")
    axis.set_title("Lock transient on transistors, tt (schematic), N = 32")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lock_tt.png")
    print(f"wrote doc/plots/lock_tt.png from {tables[-1].relative_to(ROOT)}")


def main():
    bands = [int(arg) for arg in sys.argv[1:]] or [6, 7, 8]
    plot_tuning(bands)
    plot_lock()


if __name__ == "__main__":
    main()
