import argparse
import sys

import numpy as np

from .prbs import lfsr

BIT_TIME = 62.5e-12
SEEDS = {"left": 0x2A5B, "right": 0x6D13}
SOURCE_RESISTANCE = 50


def prbs15(count, seed):
    state = seed & 0x7FFF
    if state == 0:
        raise ValueError("a PRBS15 seed must be nonzero in its low 15 bits")
    return lfsr(count, 15, state).astype(np.int8)


def pwl_points(bits, edge, vdd, bit_time=BIT_TIME, start=0.0):
    # a linear ramp has a 10-90% time of 0.8 of its length; each ramp is centred on its bit boundary
    ramp = edge / 0.8
    if not 0 < ramp < bit_time:
        raise ValueError(f"edge {edge:g} s gives a ramp of {ramp:g} s, which must lie inside one bit")

    levels = vdd * np.asarray(bits, dtype=float)
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            boundary = start + k * bit_time
            points.append((boundary - ramp / 2, levels[k - 1]))
            points.append((boundary + ramp / 2, levels[k]))
    points.append((start + len(levels) * bit_time, levels[-1]))
    return np.array(points)


def pwl_text(points, per_line=6):
    pairs = [f"{time:.6g} {value:.6g}" for time, value in points]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def neighbour_sources(count, edge, vdd, start=0.0, left="left_in", right="right_in"):
    lines = []
    for name, node in (("left", left), ("right", right)):
        points = pwl_points(prbs15(count, SEEDS[name]), edge, vdd, start=start)
        lines.append(f"V{name}_bits {name}_bits 0 {pwl_text(points)}")
        lines.append(f"R{name}_source {name}_bits {node} {SOURCE_RESISTANCE}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="PRBS15 bench sources for the two neighbour traces")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--edge", type=float, required=True, help="10-90%% edge time of the driver, seconds")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, default=0.0, help="time of the first bit, seconds")
    parser.add_argument("--output", help="file to write, default standard output")
    arguments = parser.parse_args(argv)

    text = neighbour_sources(arguments.bits, arguments.edge, arguments.vdd, arguments.start)
    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
