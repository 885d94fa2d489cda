#!/usr/bin/env python3
# Extraction ratio from two tuning runs
#
# Usage: python3 benches/extraction_ratio.py SCHEMATIC_RUN EXTRACTED_RUN
#
# Each run is a sign-off folder (build/signoff/valtic) whose tuning bench ran
# on the schematic and on the extracted ring core. The ratio is the extracted
# frequency over the schematic one at band 15 fine 63 and at the measured
# points nearest 400 and 800 MHz on the schematic, adaptive mode, per corner.

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
TARGETS = (400.0, 800.0)


def curve(run, corner, mode="adaptive"):
    log = Path(run) / "spec" / "tuning" / corner / "command.log"
    if not log.is_file():
        sys.exit(f"error: {log} is missing")
    text = log.read_text()
    head = f"{mode} mode, MHz at fine 0 and 63:"
    if head not in text:
        sys.exit(f"error: {log} has no {mode} table")
    rows = re.findall(r"^\s+band\s+(\d+):\s+(\S+)\s+(\S+)\s*$", text.split(head, 1)[1], re.M)[:16]
    if len(rows) != 16:
        sys.exit(f"error: {log} has {len(rows)} bands in its {mode} table")
    points = {}
    for band, low, high in rows:
        points[(int(band), 0)] = float(low)
        points[(int(band), 63)] = float(high)
    return points


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 benches/extraction_ratio.py SCHEMATIC_RUN EXTRACTED_RUN")
    schematic_run, extracted_run = sys.argv[1:]
    print(f"{'corner':8} {'code':>8} {'schematic':>10} {'extracted':>10} {'ratio':>6}")
    for corner in CORNERS:
        schematic, extracted = curve(schematic_run, corner), curve(extracted_run, corner)
        codes = [(15, 63)] + [min(schematic, key=lambda code: abs(schematic[code] - target)) for target in TARGETS]
        for band, fine in codes:
            ratio = extracted[(band, fine)] / schematic[(band, fine)]
            print(f"{corner:8} {band:>4}/{fine:<3} {schematic[(band, fine)]:10.1f} "
                  f"{extracted[(band, fine)]:10.1f} {ratio:6.3f}")


if __name__ == "__main__":
    main()
