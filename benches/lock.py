#!/usr/bin/env python3
# Closed-loop lock bench

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from tuning import code_bits, parse_points, segment_deck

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
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("not run by signoff, missing " + " ".join(missing))
    for path in (COSIM, MEASURE):
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is not built (run make)")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    path = Path(pdk or "") / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not pdk or not path.is_file():
        fail("the kit's standard-cell netlist is not under $PDK_ROOT")
    return path


def write_deck(run, name, body, params):
    """Prepend the corner, the cells and the analog top to a deck body."""
    lines = [f"VALTIC {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             "* Bin the kit devices on finger width",
             ".option wnflag=1",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {kit_cells()}",
             f".include {ROOT / 'ip' / 'valtic_analog.sp'}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines.append((BENCH / body).read_text())
    deck = run / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def ngspice(run, deck, log_name):
    """Run one deck in the run folder and return its log and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (run / log_name).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses: ", text, re.M):
        fail(f"ngspice failed on {deck.name}, see {run / log_name}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return text, cpu


def tuning_points(run, vdd, points, mode):
    """Measure the ring's frequency at a list of codes, one segment each."""
    name = f"tune_{'adaptive' if mode else 'fallback'}"
    deck = write_deck(run, name, "tune.sp", {"mode": mode})
    text, stop = segment_deck(deck.read_text(), points, vdd)
    deck.write_text(text)
    print(f"measuring {len(points)} tuning points in {stop:.0f} ns of transient")
    log, cpu = ngspice(run, deck, f"{name}.log")
    found, missing = parse_points(log, points)
    if missing:
        fail(f"tuning points gave no frequency: {missing}")
    return found, cpu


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
    params = {f"p{name}": bit * vdd for name, bit in code_bits(band, fine).items()}
    deck = write_deck(run, "loop", "loop.sp", params)
    text = deck.read_text().replace("COSIM_LIBRARY", str(COSIM)).replace("TSTOP", f"{tstop:.4e}")
    deck.write_text(text)
    print(f"closed loop on transistors for {LOOP_CYCLES} reference cycles")
    started = time.time()
    text, cpu = ngspice(run, deck, "loop.log")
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
