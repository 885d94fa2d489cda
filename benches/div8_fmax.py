# Divider top frequency from the stepped clock bursts

import os
import re
import sys
from pathlib import Path

import numpy as np

LEAST_CYCLES = 32
BITS = 4


class StepError(Exception):
    pass


def edges(time, wave, vdd):
    """Crossings of half the supply as (time, rising), each confirmed a tenth of the supply past it."""
    low, middle, high = 0.45 * vdd, 0.5 * vdd, 0.55 * vdd
    level = wave[0] > middle
    crossing = time[0]
    found = []
    for index in range(1, len(wave)):
        before, after = wave[index - 1], wave[index]
        if (before - middle) * (after - middle) < 0:
            crossing = time[index - 1] + (middle - before) / (after - before) * (time[index] - time[index - 1])
        if not level and after > high:
            level = True
            found.append((crossing, True))
        elif level and after < low:
            level = False
            found.append((crossing, False))
    return found


def johnson_change(count):
    """Bit and sense of the count-th change from 0000: j0 to j3 rise, then fall in the same order."""
    return count % BITS, count % (2 * BITS) < BITS


def check_step(time, clock_wave, reset_wave, bit_waves, vdd):
    """Frequency of one burst in MHz and the latest clock-to-state delay, or StepError."""
    clock = [t for t, rising in edges(time, clock_wave, vdd) if rising]
    if len(clock) < LEAST_CYCLES:
        raise StepError(f"only {len(clock)} clock rises, at least {LEAST_CYCLES} are needed")
    mhz = 1e-6 / np.diff(clock).mean()

    # Check the release and the cleared state before counting
    releases = [t for t, rising in edges(time, reset_wave, vdd) if rising]
    if not releases or releases[-1] >= clock[0]:
        raise StepError("rst_n was not released before the first clock rise")
    first = np.searchsorted(time, clock[0])
    for bit, wave in enumerate(bit_waves):
        if wave[first] > 0.45 * vdd:
            raise StepError(f"j{bit} was not clear at the first clock rise")

    # Merge the state bits' edges in time order
    changes = []
    for bit, wave in enumerate(bit_waves):
        for t, rising in edges(time, wave, vdd):
            if t < clock[0]:
                raise StepError(f"j{bit} changed before the first clock rise")
            changes.append((t, bit, rising))
    changes.sort()
    if not changes:
        raise StepError("no state bit changed")

    # Match each change with its own clock cycle
    latency = 0.0
    for count, (t, bit, rising) in enumerate(changes):
        if (bit, rising) != johnson_change(count):
            sense = "rose" if rising else "fell"
            raise StepError(f"change {count + 1} was j{bit} that {sense}, not the Johnson successor")
        if count >= len(clock):
            raise StepError(f"{len(changes)} state changes for {len(clock)} clock rises")
        if t <= clock[count]:
            raise StepError(f"change {count + 1} came before clock rise {count + 1}, a repeated step")
        if count + 2 < len(clock) and t >= clock[count + 2]:
            raise StepError(f"change {count + 1} came two cycles late, a missed state")
        latency = max(latency, t - clock[count])
    if len(changes) != len(clock):
        raise StepError(f"{len(changes)} state changes for {len(clock)} clock rises")

    # Check full levels once the clock has stopped
    for bit, wave in enumerate(bit_waves):
        high = johnson_state(len(clock)) >> bit & 1
        if abs(wave[-1] - high * vdd) > 0.1 * vdd:
            raise StepError(f"j{bit} ends at {wave[-1]:.2f} V, not at its rail")
    return mhz, latency


def johnson_state(count):
    """State (j3 j2 j1 j0) after count clock rises from 0000."""
    step = count % (2 * BITS)
    ones = step if step < BITS else 2 * BITS - step
    shift = 0 if step < BITS else step - BITS
    return ((1 << ones) - 1) << shift


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted((path for path in run.iterdir() if re.fullmatch(r"step\d+", path.name)),
                   key=lambda path: int(path.name[4:]))
    if not files:
        print(f"error: no clock steps in {run}")
        return 1

    passed = []
    first_fail = None
    previous = 0.0
    for path in files:
        columns = np.loadtxt(path, ndmin=2)
        if columns.shape[1] != 16:
            print(f"error: {path.name} holds {columns.shape[1]} columns, not 16")
            return 1
        time = columns[:, 0]
        source, clock, reset, j0, j1, j2, j3, supply = (columns[:, column] for column in range(1, 16, 2))
        vdd = supply.mean()

        # Take the step's frequency from the ideal source, which always runs
        rises = [t for t, rising in edges(time, source, vdd) if rising]
        if len(rises) < 2:
            print(f"error: the clock source in {path.name} made {len(rises)} rises")
            return 1
        step_mhz = 1e-6 / np.diff(rises).mean()
        try:
            mhz, latency = check_step(time, clock, reset, [j0, j1, j2, j3], vdd)
        except StepError as error:
            print(f"the divider fails at {step_mhz:.0f} MHz: {error}")
            first_fail = step_mhz
            break
        if step_mhz <= previous:
            print(f"error: {path.name} at {step_mhz:.0f} MHz does not follow the step before it")
            return 1
        if abs(mhz - step_mhz) > 1e-3 * step_mhz:
            print(f"the divider fails at {step_mhz:.0f} MHz: its clock pin ran at {mhz:.0f} MHz")
            first_fail = step_mhz
            break
        previous = step_mhz
        passed.append(step_mhz)
        print(f"the divider counts at {step_mhz:.0f} MHz, each state change within {latency * 1e12:.0f} ps of its clock")

    if not passed:
        print("error: the divider fails at the lowest step, so its top frequency lies below the list")
        return 1
    print(f"fmax_mhz = {passed[-1]:.0f}")
    if first_fail is None:
        print(f"every step up to {passed[-1]:.0f} MHz passed, so the top frequency is at least that")
    else:
        print(f"first_fail_mhz = {first_fail:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
