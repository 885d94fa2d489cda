#!/usr/bin/env python3
# Closed-loop lock bench

import os
import subprocess
import sys
import time
from pathlib import Path

import deck

ROOT = Path.cwd()
BENCH = ROOT / "benches" / "lock"
COSIM = ROOT / "build" / "vlng" / "lock_ctrl.so"
MEASURE = ROOT / "model" / "valtic_measure"

N = 32
REF_MHZ = 25.0
TARGET_MHZ = N * REF_MHZ
PRESET_ERROR = 0.03
MEASURE_CYCLES = 32
LOOP_CYCLES = 72


def fail(message):
    print(f"lock bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    try:
        _, _, vdd = deck.signoff_corner()
    except deck.DeckError as error:
        fail(str(error))
    for path in (COSIM, MEASURE):
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is not built (run make)")
    return Path(os.environ["SIGNOFF_DIR"]), vdd


def tuning_points(run, vdd, points, mode):
    """Measure the ring's frequency at a list of codes, one segment each."""
    name = f"tune_{'adaptive' if mode else 'fallback'}"
    segments = deck.Segments([(mode, band, fine, vdd) for band, fine in points],
                             lambda point: 20.0, vdd, settle_ns=110.0, point_settle_ns=6.0)
    path = deck.write_deck(run, name, segments.fill(deck.tuning_body()))
    print(f"measuring {len(points)} tuning points in {segments.stop_ns:.0f} ns of transient")
    _, cpu = deck.ngspice(run, path, f"{name}.log")
    table = deck.read_points(run, f"{name}.log", segments)
    return {(band, fine): freq for (_, band, fine, _), freq in table.items()}, cpu


def choose_preset(run, vdd):
    """Find the band that holds 800 MHz best and a fine code 3% away from it."""
    points = [(band, fine) for band in range(16) for fine in (0, 63)]
    table, cpu = tuning_points(run, vdd, points, 1)
    for band in range(16):
        print(f"band {band}: {table[(band, 0)]:.1f} to {table[(band, 63)]:.1f} MHz")
    inside = [band for band in range(16) if table[(band, 0)] <= TARGET_MHZ <= table[(band, 63)]]
    if not inside:
        fail(f"no band holds {TARGET_MHZ} MHz at this corner")

    # Prefer the band where 800 MHz sits nearest mid-span
    def centring(band):
        low, high = table[(band, 0)], table[(band, 63)]
        return abs((TARGET_MHZ - low) / (high - low) - 0.5)
    band = min(inside, key=centring)
    curve = [(0, table[(band, 0)]), (63, table[(band, 63)])]
    gain = (curve[1][1] - curve[0][1]) / 63
    lock_code = interpolate_code(curve, TARGET_MHZ)

    # Start below lock where there is room, else above
    below = interpolate_code(curve, TARGET_MHZ * (1 - PRESET_ERROR))
    above = interpolate_code(curve, TARGET_MHZ * (1 + PRESET_ERROR))
    if below is not None and below >= 2:
        preset = int(below) - 2
    elif above is not None and above <= 61:
        preset = int(above) + 2
    else:
        fail(f"no fine code lies {PRESET_ERROR:.0%} from lock in band {band}")
    preset_freq = interpolate_freq(curve, preset)
    print(f"lock expected at band {band} fine {lock_code:.1f}, gain {gain:.2f} MHz per code")
    print(f"preset band {band} fine {preset}, about {preset_freq:.1f} MHz")
    return band, preset, gain, preset_freq, cpu


def interpolate_code(curve, freq):
    for (fine_a, freq_a), (fine_b, freq_b) in zip(curve, curve[1:]):
        if freq_a <= freq <= freq_b:
            return fine_a + (freq - freq_a) * (fine_b - fine_a) / (freq_b - freq_a)
    return None


def interpolate_freq(curve, code):
    for (fine_a, freq_a), (fine_b, freq_b) in zip(curve, curve[1:]):
        if fine_a <= code <= fine_b:
            return freq_a + (code - fine_a) * (freq_b - freq_a) / (fine_b - fine_a)
    return None


def run_loop(run, vdd, band, fine):
    """Run the closed loop on transistors with the logic co-simulated."""
    tstop = LOOP_CYCLES / REF_MHZ * 1e-6
    params = {f"p{name}": bit * vdd for name, bit in deck.code_bits(band, fine).items()}
    body = (BENCH / "loop.sp").read_text().replace("COSIM_LIBRARY", str(COSIM))
    path = deck.write_deck(run, "loop", body.replace("TSTOP", f"{tstop:.4e}"), params)
    print(f"closed loop on transistors for {LOOP_CYCLES} reference cycles")
    started = time.time()
    _, cpu = deck.ngspice(run, path, "loop.log")
    print(f"closed loop took {time.time() - started:.0f} s")
    if not (run / "loop.wave").is_file():
        fail("the loop run wrote no waveform table")
    return cpu


def measure(run):
    command = [str(MEASURE), "loop", "--wave", str(run / "loop.wave"),
               "--osc", "v(xip.clk_div)", "--ref", "v(ref)",
               "--supply-v", "v(vdd_ip)", "--supply-i", "i(vip)",
               "--target-mhz", str(TARGET_MHZ), "--last", str(MEASURE_CYCLES),
               "--fk", str(run / "lock_fk.csv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail("measurement failed: " + result.stderr.strip())
    return result.stdout


def main():
    sys.stdout.reconfigure(line_buffering=True)
    run, vdd = environment()
    try:
        bench(run, vdd)
    except deck.DeckError as error:
        fail(str(error))


def bench(run, vdd):
    print(f"lock bench at corner {os.environ['SIGNOFF_CORNER']}, supply {vdd} V")
    band, fine, gain, preset_freq, cpu_tune = choose_preset(run, vdd)
    cpu_loop = run_loop(run, vdd, band, fine)
    figures = measure(run)
    sys.stdout.write(figures)
    print(f"fine_gain_mhz = {gain:.3f}")
    print(f"preset_err_pct = {100 * (preset_freq - TARGET_MHZ) / TARGET_MHZ:.2f}")
    print(f"loop_cpu_minutes = {cpu_loop / 60:.2f}")
    print(f"cpu_minutes = {(cpu_tune + cpu_loop) / 60:.2f}")


if __name__ == "__main__":
    main()
