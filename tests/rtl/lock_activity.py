#!/usr/bin/env python3
"""Toggle density and duty of every signal bit in a VCD window, as a Tcl list for flow/power.tcl."""

import re
import sys


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: lock_activity.py LOCK.vcd SCOPE OUT.tcl")
    vcd_path, scope, out_path = sys.argv[1:]

    # Read the declarations
    print(f"reading {vcd_path}")
    names = {}
    path = []
    units = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
    tick_ns = None
    lines = open(vcd_path).read().split("\n")
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words:
            continue
        if words[0] == "$timescale":
            text = " ".join(words[1:])
            while "$end" not in text:
                text += " " + lines[index].strip()
                index += 1
            match = re.match(r"\s*(\d+)\s*([munpf]?s)", text)
            if not match:
                sys.exit(f"unreadable timescale in {vcd_path}: {text}")
            tick_ns = int(match.group(1)) * units[match.group(2)]
        elif words[0] == "$scope":
            path.append(words[2])
        elif words[0] == "$upscope":
            path.pop()
        elif words[0] == "$var":
            width, code, name = int(words[2]), words[3], words[4]
            low = 0
            if len(words) > 6 and re.fullmatch(r"\[(\d+):(\d+)\]", words[5]):
                high, low = map(int, re.fullmatch(r"\[(\d+):(\d+)\]", words[5]).groups())
                low = min(high, low)
            full = ".".join(path + [name])
            if full.startswith(scope + "."):
                names.setdefault(code, []).append((full[len(scope) + 1:], width, low))
        elif words[0] == "$enddefinitions":
            break
    if not names:
        sys.exit(f"no signal under {scope} in {vcd_path}")
    if tick_ns is None:
        sys.exit(f"no timescale in {vcd_path}")

    # Follow every value change
    value = {}
    toggles = {}
    high_time = {}
    changed_at = {}
    time = None
    start = None
    for line in lines[index:]:
        if not line:
            continue
        if line[0] == "#":
            time = int(line[1:])
            if start is None:
                start = time
            continue
        if line[0] == "b":
            bits, code = line[1:].split()
        elif line[0] in "01xz":
            bits, code = line[0], line[1:]
        else:
            continue
        if code not in names:
            continue
        width = names[code][0][1]
        bits = bits.rjust(width, "0" if bits[0] in "01" else bits[0])
        old = value.get(code)
        for position in range(width):
            new_bit = bits[width - 1 - position]
            key = (code, position)
            old_bit = old[width - 1 - position] if old else None
            if old_bit == "1":
                high_time[key] = high_time.get(key, 0) + time - changed_at[key]
            if old is not None and old_bit != new_bit and old_bit in "01" and new_bit in "01":
                toggles[key] = toggles.get(key, 0) + 1
            changed_at[key] = time
        value[code] = bits
    if time is None or time == start:
        sys.exit(f"{vcd_path} holds no window")
    end = time
    for code, bits in value.items():
        width = len(bits)
        for position in range(width):
            if bits[width - 1 - position] == "1":
                key = (code, position)
                high_time[key] = high_time.get(key, 0) + end - changed_at[key]

    # Write density in transitions a nanosecond, as OpenSTA takes it, and duty
    window_ns = (end - start) * tick_ns
    count = 0
    with open(out_path, "w") as out:
        out.write(f"# Activity of lock at N = 32 over {window_ns:.0f} ns, from tests/rtl/activity_tb.sv\n")
        out.write("set lock_activity {\n")
        for code, entries in names.items():
            for name, width, low in entries:
                for position in range(width):
                    key = (code, position)
                    bit_name = f"{name}[{low + position}]" if width > 1 else name
                    density = toggles.get(key, 0) / window_ns
                    duty = high_time.get(key, 0) / (end - start)
                    out.write(f"  {{{{{bit_name}}} {density:.6g} {duty:.6g}}}\n")
                    count += 1
                    # Name the bit as synthesis does when it flattens an array of words into one vector
                    element = re.fullmatch(r"(.*)\[(\d+)\]", name)
                    if element and width > 1:
                        flat = int(element.group(2)) * width + position
                        out.write(f"  {{{{{element.group(1)}[{flat}]}} {density:.6g} {duty:.6g}}}\n")
        out.write("}\n")
    print(f"wrote {count} signal bits over {window_ns:.0f} ns to {out_path}")


if __name__ == "__main__":
    main()
