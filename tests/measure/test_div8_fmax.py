# Divider sequence check on drawn waveforms

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import div8_fmax  # noqa: E402

VDD = 1.8
PERIOD = 1e-9
START = 2e-9
CYCLES = 40
DELAY = 150e-12
STEP = 5e-12


def ramp(time, events, start_high=False):
    """Waveform with 20 ps ramps at each event time, alternating from its start level."""
    wave = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for t in events:
        level = not level
        rise = np.clip((time - t) / 20e-12, 0, 1)
        wave = wave + (rise if level else -rise) * VDD
    return wave


def waves(change_times=None, bits=None):
    """Clock, reset and state bits of a divider that changes one bit at each given time."""
    time = np.arange(0, START + (CYCLES + 1) * PERIOD, STEP)
    clock_rises = START + PERIOD * np.arange(CYCLES)
    clock_events = sorted(list(clock_rises) + list(clock_rises + PERIOD / 2))
    clock = ramp(time, clock_events)
    reset = ramp(time, [0.6e-9])
    if change_times is None:
        change_times = clock_rises + DELAY
    if bits is None:
        bits = [div8_fmax.johnson_change(count)[0] for count in range(len(change_times))]
    events = [[] for _ in range(4)]
    for t, bit in zip(change_times, bits):
        events[bit].append(t)
    return time, clock, reset, [ramp(time, events[bit]) for bit in range(4)]


def fails(case):
    try:
        div8_fmax.check_step(*case, VDD)
    except div8_fmax.StepError as error:
        return str(error)
    return None


def main():
    results = []
    rises = START + PERIOD * np.arange(CYCLES)

    # Name each case and whether it must pass
    good = waves()
    results.append(("good sequence passes", fails(good) is None))

    time, clock, reset, bits = good
    flat = [np.zeros_like(time) for _ in range(4)]
    results.append(("no state edges fail", fails((time, clock, reset, flat)) is not None))

    missed = waves(np.delete(rises, 9) + DELAY)
    results.append(("a missed state fails", fails(missed) is not None))

    repeated = np.array(rises + DELAY)
    repeated[10] = rises[9] + DELAY + 0.3 * PERIOD
    results.append(("two changes in one cycle fail", fails(waves(repeated)) is not None))

    swapped = [div8_fmax.johnson_change(count)[0] for count in range(CYCLES)]
    swapped[5], swapped[6] = swapped[6], swapped[5]
    results.append(("a change out of order fails", fails(waves(None, swapped)) is not None))

    # j2 is high here (state 1110), so the glitch dips
    glitch = list(bits)
    glitch[2] = bits[2] - VDD * np.exp(-((time - rises[20] - 0.5 * PERIOD) / 30e-12) ** 2)
    results.append(("a glitch fails", fails((time, clock, reset, glitch)) is not None))

    late = waves(rises + 1.2 * PERIOD)
    results.append(("a steady delay over a cycle passes", fails(late) is None))

    unreset = waves()
    results.append(("a reset after the first clock fails",
                    fails((unreset[0], unreset[1], ramp(unreset[0], [START + 0.5 * PERIOD]), unreset[3])) is not None))

    short = waves(rises[:20] + DELAY)
    results.append(("a sequence that stops fails", fails(short) is not None))

    # Report each case
    for name, ok in results:
        print(f"{'pass' if ok else 'FAIL'}  {name}")
    missed_count = sum(not ok for _, ok in results)
    print(f"{len(results) - missed_count} of {len(results)} divider check cases pass")
    return 1 if missed_count else 0


if __name__ == "__main__":
    sys.exit(main())
