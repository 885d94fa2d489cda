# Tuning points in one transient

import re

SETTLE_NS = 110.0
SEGMENT_NS = 24.0
POINT_SETTLE_NS = 6.0
PERIODS = 4
PROBE = "v(xip.clk_div)"


def code_bits(band, fine):
    bits = {f"b{i}": (band >> i) & 1 for i in range(4)}
    bits.update({f"f{i}": (fine >> i) & 1 for i in range(6)})
    return bits


def segment_deck(body, points, vdd):
    """Fill the code sources and measures of a tuning deck body.

    Each point holds its code for one segment. The bias settles before the
    first segment, and each measure skips the first nanoseconds of its segment.
    """
    sources = []
    for name in code_bits(0, 0):
        levels = [code_bits(*point)[name] * vdd for point in points]
        knots = [f"0 {levels[0]}"]
        for index in range(1, len(points)):
            edge = SETTLE_NS + index * SEGMENT_NS
            knots.append(f"{edge:.1f}n {levels[index - 1]} {edge + 0.1:.1f}n {levels[index]}")
        sources.append(f"v{name} s{name} 0 pwl({' '.join(knots)})")

    stop = SETTLE_NS + len(points) * SEGMENT_NS
    control = [f"tran 20p {stop:.1f}n 0 20p"]
    for index, (band, fine) in enumerate(points):
        start = SETTLE_NS + index * SEGMENT_NS + POINT_SETTLE_NS
        control += [f"meas tran span{index} trig {PROBE} val={vdd / 2} td={start:.1f}n rise=1"
                    f" targ {PROBE} val={vdd / 2} td={start:.1f}n rise={PERIODS + 1}",
                    f"echo tuning point {band} {fine} $&span{index}"]
    control.append("rusage totcputime")
    text = body.replace("* CODES", "\n".join(sources))
    return text.replace("* MEASURES", "\n".join(control)), stop


def parse_points(log, points):
    """Frequencies in MHz by (band, fine), and the points that gave none."""
    found = {}
    for band, fine, span in re.findall(r"^tuning point (\d+) (\d+) ([-+0-9.eE]+)\s*$", log, re.M):
        found[(int(band), int(fine))] = PERIODS / float(span) / 1e6
    missing = [point for point in points if point not in found]
    return found, missing
