#!/usr/bin/env python3
# Band source currents at the bias of each mode
#
# Usage: python3 benches/band_units.py [PROCESS,VDD,TEMP,RC ...]
#
# Two small DC runs at each crossing or corner: the operating point of the
# three bias blocks in both modes, which gives vband, and the ring core's base,
# band and replica sources with their drains held at ITUNE and their gates on
# that vband. It prints each source's current in band 0 units and the band
# overlap that the currents give at an exponent of 0.67, in build/band_units.

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "band_units"
DEFAULT = ("tt,1.8,27,typical", "ff,1.89,-40,typical", "ff,1.89,-40,high")
MODES = {1: "adaptive", 0: "fallback"}
ITUNE = 0.95
EXPONENT = 0.67
SOURCES = ("xbase", "xbsrc0", "xbsrc1", "xbsrc2", "xbsrc3", "xrbase", "xrsrc0", "xrsrc1", "xrsrc2", "xrsrc3")


def ngspice(name, text):
    path = RUN / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise SystemExit(f"ngspice failed on {path}")
    return result.stdout


def vband(name, header, vdd, mode):
    cells = "".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in ("bias_cgm", "bias_adp", "bias_sel"))
    text = (f"bias {name} mode {mode}\n{header}.option wnflag=1\n{cells}\n"
            f"vdd vdd 0 {vdd}\nven en 0 {vdd}\nvmode mode 0 {mode * vdd}\n"
            "xcgm en vcg vdd 0 bias_cgm\nxadp en vad vdd 0 bias_adp\nxsel mode vcg vad vband vfine vdd 0 bias_sel\n"
            ".control\nset num_threads=1\nop\necho \"vband $&v(vband)\"\n.endc\n.end\n")
    found = re.search(r"^vband (\S+)\s*$", ngspice(f"bias_{name}_{mode}", text), re.M)
    if not found:
        raise SystemExit(f"no vband at {name}, mode {mode}")
    return float(found.group(1))


def currents(name, header, vdd, gate):
    core = (ROOT / "ip" / "ringcore.sp").read_text()
    lines = []
    for index, source in enumerate(SOURCES):
        match = re.search(rf"^{source} .*$", core, re.M)
        if not match:
            raise SystemExit(f"{source} is not in ip/ringcore.sp")
        fields = match.group(0).split("$")[0].split()
        lines += [" ".join([fields[0], f"d{index}", "vband", "vdd", "vdd"] + fields[5:]), f"vm{index} d{index} 0 {ITUNE}"]
    echo = " ".join(f"$&i(vm{index})" for index in range(len(SOURCES)))
    text = (f"sources {name}\n{header}.option wnflag=1\nvdd vdd 0 {vdd}\nvvband vband 0 {gate}\n" + "\n".join(lines)
            + f"\n.control\nset num_threads=1\nop\necho \"currents {echo}\"\n.endc\n.end\n")
    found = re.search(r"^currents (.*)$", ngspice(f"sources_{name}", text), re.M)
    if not found:
        raise SystemExit(f"no source currents at {name}")
    return dict(zip(SOURCES, (abs(float(value)) for value in found.group(1).split())))


def overlaps(current):
    """Overlap of bands 0 to 4, each band's fine span against the next band's start."""
    bits = [current[f"xbsrc{bit}"] for bit in range(4)]
    replica = [current[f"xrsrc{bit}"] for bit in range(4)]
    shares = []
    for band in range(5):
        on = [bit for bit in range(4) if band >> bit & 1]
        low = current["xbase"] + sum(bits[bit] for bit in on)
        high = low + 63 / 36 * (current["xrbase"] + sum(replica[bit] for bit in on))
        following = current["xbase"] + sum(bits[bit] for bit in range(4) if (band + 1) >> bit & 1)
        shares.append(100 * (high ** EXPONENT - following ** EXPONENT) / (high ** EXPONENT - low ** EXPONENT))
    return shares


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    for text in sys.argv[1:] or DEFAULT:
        process, vdd, temp, rc = text.split(",")
        name = text.replace(",", "_")
        header = deck.kit_header(process, float(vdd), float(temp), rc)
        print(f"running {text}")
        for mode, mode_name in MODES.items():
            gate = vband(name, header, vdd, mode)
            current = currents(f"{name}_{mode}", header, vdd, gate)
            unit = current["xbsrc0"]
            short = current["xbsrc1"] / 2 / unit
            print(f"{text} {mode_name}: vband {gate:.4f} V, base {current['xbase'] * 1e6:.1f} uA,"
                  f" band 0 unit {unit * 1e6:.2f} uA, short finger unit {short:.3f} of it,"
                  f" replica band 0 {5 * current['xrsrc0'] / unit:.3f} of a fifth")
            print(f"{text} {mode_name}: overlap from the currents, bands 0 to 4: "
                  + ", ".join(f"{share:.1f}" for share in overlaps(current)) + " %")


if __name__ == "__main__":
    main()
