#!/usr/bin/env python3
# Closed-loop lock bench

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import deck

ROOT = Path.cwd()
BENCH = ROOT / "benches" / "lock"
COSIM = ROOT / "build" / "vlng" / "lock_ctrl.so"
MEASURE = ROOT / "model" / "valtic_measure"
MODEL = ROOT / "build" / "model" / "valtic_model"

N = 32
REF_MHZ = 25.0
TARGET_MHZ = N * REF_MHZ
PRESET_ERROR = 0.09
PRESET_LIMITS = (0.08, 0.10)
MEASURE_CYCLES = 32
AGREE_CYCLES = 32
LOOP_CYCLES = 48
FINE_CODES = list(range(0, 64, 8)) + [63]
TUNING_PERIODS = 3
FLOOR_MHZ = 200.0

# The logic loads its codes on the 15th reference edge after reset release:
# 2 edges of reset synchroniser, 3 register writes, 1 to leave idle and 8 of
# settling. The first 14 are the burst, the 15th is the first 25 MHz edge.
BURST_EDGES = 14
BURST_START_NS = 1.0
BURST_PERIOD_NS = 1.2
LOAD_NS = 32.0
EDGE_NS = 0.2

JOHNSON = {"0000": 0, "0001": 1, "0011": 2, "0111": 3, "1111": 4, "1110": 5, "1100": 6, "1000": 7}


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


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Tuning points

def segment_ns(point):
    """Long enough for the measured periods at a low guess of the point's frequency."""
    _, band, fine, _ = point
    floor_mhz = FLOOR_MHZ * (1 + band / 3) ** 0.6 * (1 + 0.26 * fine / 63)
    return 1e3 * (TUNING_PERIODS + 1.4) / floor_mhz + 0.3


def tuning_points(run, vdd, points, name, table_name):
    """Measure the ring's frequency at a list of (band, fine) codes in adaptive mode."""
    segments = deck.Segments([(1, band, fine, vdd) for band, fine in points], segment_ns, vdd,
                             settle_ns=40.0, point_settle_ns=5.0, periods=TUNING_PERIODS)
    path = deck.write_deck(run, name, segments.fill(deck.tuning_body()))
    print(f"measuring {len(points)} tuning points in {segments.stop_ns:.0f} ns of transient")
    _, cpu = deck.ngspice(run, path, f"{name}.log")
    table = deck.read_points(run, f"{name}.log", segments, table_name)
    return {(band, fine): freq for (_, band, fine, _), freq in table.items()}, cpu


def interpolate_code(curve, freq):
    for (fine_a, freq_a), (fine_b, freq_b) in zip(curve, curve[1:]):
        if min(freq_a, freq_b) <= freq <= max(freq_a, freq_b) and freq_a != freq_b:
            return fine_a + (freq - freq_a) * (fine_b - fine_a) / (freq_b - freq_a)
    return None


def choose_band(run, vdd):
    """Find the band that holds 800 MHz nearest the middle of its fine span."""
    points = [(band, fine) for band in range(16) for fine in (0, 63)]
    table, cpu = tuning_points(run, vdd, points, "tune_bands", "tune_bands.csv")
    for band in range(16):
        print(f"band {band}: {table[(band, 0)]:.1f} to {table[(band, 63)]:.1f} MHz")

    # Refuse a table out of order, which a segment too short for its point would give
    for band in range(16):
        if table[(band, 63)] <= table[(band, 0)] or (band < 15 and table[(band + 1, 0)] <= table[(band, 0)]):
            fail(f"band {band}'s tuning points are out of order")
    inside = [band for band in range(16) if table[(band, 0)] <= TARGET_MHZ <= table[(band, 63)]]
    if not inside:
        fail(f"no band holds {TARGET_MHZ:.0f} MHz at this corner")

    def centring(band):
        low, high = table[(band, 0)], table[(band, 63)]
        return abs((TARGET_MHZ - low) / (high - low) - 0.5)
    band = min(inside, key=centring)
    return band, {(band, fine): table[(band, fine)] for fine in (0, 63)}, cpu


def choose_preset(run, vdd, band, ends):
    """Measure the band's fine curve and pick a code 8 to 10% from lock."""
    inner = [fine for fine in FINE_CODES if fine not in (0, 63)]
    table, cpu = tuning_points(run, vdd, [(band, fine) for fine in inner], "tune_fine", "tune_fine.csv")
    table.update(ends)
    curve = [(fine, table[(band, fine)]) for fine in FINE_CODES]
    if any(high <= low for (_, low), (_, high) in zip(curve, curve[1:])):
        fail(f"band {band}'s fine curve is out of order")
    print("fine curve: " + ", ".join(f"{fine} {freq:.1f}" for fine, freq in curve))
    lock_code = interpolate_code(curve, TARGET_MHZ)
    if lock_code is None:
        fail(f"band {band} misses {TARGET_MHZ:.0f} MHz on its fine curve")

    # Start below lock where there is room, else above
    def code_near(freq):
        code = interpolate_code(curve, freq)
        return None if code is None else round(code)
    below = code_near(TARGET_MHZ * (1 - PRESET_ERROR))
    above = code_near(TARGET_MHZ * (1 + PRESET_ERROR))
    preset = below if below is not None else above
    if preset is None:
        fail(f"no fine code lies {PRESET_ERROR:.0%} from lock in band {band}")
    preset_freq = fine_frequency(curve, preset)
    offset = abs(preset_freq - TARGET_MHZ) / TARGET_MHZ
    if not PRESET_LIMITS[0] <= offset <= PRESET_LIMITS[1]:
        fail(f"fine {preset} is {100 * offset:.1f}% from lock, outside 8 to 10%")
    gain = (curve[-1][1] - curve[0][1]) / 63
    print(f"lock expected at band {band} fine {lock_code:.1f}, mean gain {gain:.2f} MHz per code")
    print(f"preset band {band} fine {preset}, about {preset_freq:.1f} MHz")
    return preset, gain, preset_freq, cpu


def fine_frequency(curve, code):
    for (fine_a, freq_a), (fine_b, freq_b) in zip(curve, curve[1:]):
        if fine_a <= code <= fine_b:
            return freq_a + (code - fine_a) * (freq_b - freq_a) / (fine_b - fine_a)
    raise ValueError(code)


def model_table(run):
    """Join both tuning tables into the model's table."""
    rows = []
    for name in ("tune_bands.csv", "tune_fine.csv"):
        lines = (run / name).read_text().splitlines()
        rows += lines[1:]
    path = run / "model_table.csv"
    path.write_text("\n".join(["mode,band,fine,vdd,f_mhz"] + rows) + "\n")
    return path


# Closed loop

def reference_source(vdd, stop_ns):
    """The reference source before its kit inverter: a falling source edge is a rising reference edge."""
    edges = [BURST_START_NS + index * BURST_PERIOD_NS for index in range(BURST_EDGES)]
    widths = [BURST_PERIOD_NS / 2] * BURST_EDGES
    time_ns = LOAD_NS
    while time_ns < stop_ns:
        edges.append(time_ns)
        widths.append(1000 / REF_MHZ / 2)
        time_ns += 1000 / REF_MHZ
    knots = [(0.0, vdd)]
    for edge, width in zip(edges, widths):
        knots += [(edge - EDGE_NS / 2, vdd), (edge + EDGE_NS / 2, 0.0),
                  (edge + width - EDGE_NS / 2, 0.0), (edge + width + EDGE_NS / 2, vdd)]
    text = " ".join(f"{time:.3f}n {value:g}" for time, value in knots)
    return f"vref ref_src 0 pwl({text})"


def run_loop(run, vdd, band, fine):
    """Run the closed loop on transistors with the logic co-simulated."""
    stop_ns = LOAD_NS + LOOP_CYCLES * 1000 / REF_MHZ + 1.0
    params = {f"p{name}": bit * vdd for name, bit in deck.code_bits(band, fine).items()}
    body = (BENCH / "loop.sp").read_text().replace("COSIM_LIBRARY", str(COSIM))
    body = body.replace("TSTOP", f"{stop_ns:.3f}n")
    body = body.replace("* REFERENCE", reference_source(vdd, stop_ns))
    path = deck.write_deck(run, "loop", body, params)
    print(f"closed loop on transistors for {LOOP_CYCLES} reference cycles from the load at {LOAD_NS:g} ns")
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
               "--fk", str(run / "loop_fk.csv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail("measurement failed: " + result.stderr.strip())
    return result.stdout


def from_load(run):
    """Rewrite f(k) with k = 0 at the load edge; return the load edge in ns."""
    rows = [line.split(",") for line in (run / "loop_fk.csv").read_text().splitlines()[1:]]
    starts = [float(row[1]) for row in rows]
    index = min(range(len(rows)), key=lambda row: abs(starts[row] - LOAD_NS))
    if abs(starts[index] - LOAD_NS) > 2.0:
        fail(f"no reference edge near the load at {LOAD_NS:g} ns")
    lines = ["k,t_start_ns,f_mhz"]
    lines += [f"{row - index},{rows[row][1]},{rows[row][2]}" for row in range(index, len(rows))]
    (run / "lock_fk.csv").write_text("\n".join(lines) + "\n")
    if len(lines) - 1 < LOOP_CYCLES:
        fail(f"only {len(lines) - 1} reference cycles after the load")
    return starts[index], float(rows[index][2])


def read_wave(path, names):
    with open(path) as table:
        header = table.readline().split()
        columns = [header.index(name) for name in names]
        rows = []
        for line in table:
            fields = line.split()
            rows.append([float(fields[0]) * 1e9] + [float(fields[column]) for column in columns])
    return rows


def crossings(times, values, level, rising):
    found = []
    for index in range(1, len(values)):
        low, high = values[index - 1], values[index]
        if (low < level <= high) if rising else (low >= level > high):
            found.append(times[index - 1] + (level - low) * (times[index] - times[index - 1]) / (high - low))
    return found


def check_start(rows, vdd, load_ns, first_mhz):
    """Fail unless the ring ran at its first cycle's frequency before the load."""
    times = [row[0] for row in rows]
    edges = [edge for edge in crossings(times, [row[1] for row in rows], vdd / 2, True)
             if load_ns - 8 <= edge <= load_ns]
    if len(edges) < 3:
        fail("the ring was not running before the load edge")
    before = 1e3 * (len(edges) - 1) / (edges[-1] - edges[0])
    print(f"ring at {before:.1f} MHz before the load, {first_mhz:.1f} MHz in the first cycle")
    if abs(before - first_mhz) > 0.005 * first_mhz:
        fail("the ring had not settled at the load edge")


def johnson_phase(rows, vdd, load_ns):
    """Oscillator cycles past Johnson state 0000 at the load edge."""
    rows = [row for row in rows if load_ns - 10 <= row[0] <= load_ns + 10]
    times = [row[0] for row in rows]
    level = vdd / 2

    # Find the clock edge that moves the divider
    transitions = sorted(t for bit in range(2, 6) for rising in (True, False)
                         for t in crossings(times, [row[bit] for row in rows], level, rising))
    clock = {rising: crossings(times, [row[1] for row in rows], level, rising) for rising in (True, False)}

    def delay(rising):
        gaps = [t - max(edge for edge in clock[rising] if edge < t) for t in transitions
                if any(edge < t for edge in clock[rising])]
        return sorted(gaps)[len(gaps) // 2] if gaps else float("inf")
    active = clock[delay(True) <= delay(False)]

    # Read the state that the last clock edge before the load set up
    before = [edge for edge in active if edge <= load_ns]
    after = [edge for edge in active if edge > load_ns]
    if not before or not after:
        fail("no divider clock edges around the load edge")
    start, end = before[-1], after[0]
    middle = min(range(len(times)), key=lambda index: abs(times[index] - (start + end) / 2))
    code = "".join("1" if rows[middle][bit] > level else "0" for bit in range(2, 6))
    if code not in JOHNSON:
        fail(f"divider state {code} at the load edge is not a Johnson state")
    phase = JOHNSON[code] + (load_ns - start) / (end - start)
    print(f"Johnson state {code} at the load edge, phase {phase:.3f} cycles")
    return phase % 8


def lock_cycle(rows, load_ns):
    """First reference cycle from the load that starts with lock high, or None."""
    high = next((row[0] for row in rows if row[6] > 0.9), None)
    if high is None:
        return None
    return int((high - load_ns) // (1000 / REF_MHZ)) + 1


def run_model(run, band, fine, phase):
    if not MODEL.is_file():
        fail(f"{MODEL.relative_to(ROOT)} is not built (run make)")
    command = [str(MODEL), "step", "--table", str(model_table(run)), "--mode", "1",
               "--ratio", str(N), "--band", str(band), "--fine", str(fine),
               "--start-phase", f"{phase:.4f}", "--cycles", str(LOOP_CYCLES),
               "--fk", str(run / "model_fk.csv")]
    print("running the model from the same start")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail("model failed: " + result.stderr.strip())


def agreement(run):
    command = [str(MEASURE), "agree", "--transistors", str(run / "lock_fk.csv"),
               "--model", str(run / "model_fk.csv"), "--target-mhz", str(TARGET_MHZ),
               "--cycles", str(AGREE_CYCLES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail("agreement failed: " + result.stderr.strip())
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
    cpu_start = child_cpu()
    band, ends, _ = choose_band(run, vdd)
    fine, gain, preset_freq, _ = choose_preset(run, vdd, band, ends)
    cpu_loop = run_loop(run, vdd, band, fine)
    figures = measure(run)
    load_ns, first_mhz = from_load(run)
    rows = read_wave(run / "loop.wave", ["v(xip.clk_div)", "v(j3)", "v(j2)", "v(j1)", "v(j0)", "v(lock)"])
    check_start(rows, vdd, load_ns, first_mhz)
    phase = johnson_phase(rows, vdd, load_ns)
    cycle = lock_cycle(rows, load_ns)
    run_model(run, band, fine, phase)
    compared = agreement(run)
    print("lock flagged " + (f"in reference cycle {cycle} from the load" if cycle is not None else "never"))
    sys.stdout.write(figures)
    sys.stdout.write(compared)
    print(f"fine_gain_mhz = {gain:.3f}")
    print(f"preset_err_pct = {100 * (preset_freq - TARGET_MHZ) / TARGET_MHZ:.2f}")
    if cycle is not None:
        print(f"lock_cycle = {cycle}")
    print(f"loop_cpu_minutes = {cpu_loop / 60:.2f}")
    print(f"cpu_minutes = {(child_cpu() - cpu_start) / 60:.2f}")


if __name__ == "__main__":
    main()
