#!/usr/bin/env python3
"""PRBS7 photocurrent drive for the function bench."""
import argparse
import sys


def prbs7(seed=0x7F):
    """One period of x^7 + x^6 + 1, 127 bits."""
    state, bits = seed, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return bits


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, default=1e-9)
    parser.add_argument("--rate", type=float, default=155.52e6)
    parser.add_argument("--edge", type=float, default=100e-12)
    parser.add_argument("--output", default="prbs7.spice")
    options = parser.parse_args()

    bits = prbs7()
    period = 1 / options.rate

    # hold the mean until the pattern starts, so the coupling settles there
    points = [(0.0, 0.5), (options.start - options.edge, 0.5)]
    level = 0.5
    for index, bit in enumerate(bits):
        edge = options.start + index * period
        if bit != level:
            points += [(edge, level), (edge + options.edge, bit)]
            level = bit

    lines = ["* PRBS7 drive, written by bench/prbs7.py",
             f"* {len(bits)} bits at {options.rate / 1e6:g} Mb/s, {sum(bits)} ones, the first edge at the deck's "
             f"parameter lead",
             "vdrive drive 0 pwl("]
    lines += [f"+ {time * 1e9:.4f}n {value:g}" for time, value in points]
    lines.append(f"+ ) td={{lead - {options.start * 1e9:g}n}}")
    with open(options.output, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print(f"prbs7: {len(points)} points written to {options.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
