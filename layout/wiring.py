# Ring node wiring capacitance

import collections
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "extracted", "ringcore.spice")
RING = ("r1p", "r1n", "r2p", "r2n", "outp", "outn")


def value(word):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    if word[-1].lower() in scale:
        return float(word[:-1]) * scale[word[-1].lower()]
    return float(word)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else NETLIST
    nets = tuple(sys.argv[2:]) or RING
    if not os.path.exists(path):
        sys.exit(f"error: {path} is missing (run signoff extract signoff/ringcore.toml ringcore first)")
    print(f"reading {os.path.relpath(path, ROOT)}")

    # sum the capacitors on each ring node
    to_ground = collections.Counter()
    to_ring = collections.Counter()
    between = collections.Counter()
    count = 0
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        if not line[:1].upper() == "C":
            continue
        words = line.split()
        a, b, farads = words[1], words[2], value(words[3]) * 1e15
        count += 1
        for near, far in ((a, b), (b, a)):
            if near not in nets:
                continue
            if far in nets:
                to_ring[near] += farads
                between[tuple(sorted((near, far)))] += farads / 2
            else:
                to_ground[near] += farads
                between[(near, far)] += farads
    if not count:
        sys.exit(f"error: no capacitors in {path}")

    # report per node, then the largest pairs
    print(f"{'node':14} {'total fF':>9} {'other fF':>9} {'listed fF':>9}")
    for net in nets:
        print(f"{net:14} {to_ground[net] + to_ring[net]:9.2f} {to_ground[net]:9.2f} {to_ring[net]:9.2f}")
    print("largest pairs (fF):")
    for (a, b), farads in between.most_common(12):
        print(f"  {a:14} {b:14} {farads:6.2f}")


if __name__ == "__main__":
    main()
