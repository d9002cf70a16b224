"""Command line of the measurements."""

import argparse
import os
import sys

from . import MeasureError, raw
from .benches import BENCHES, run

DEFAULT_FREQUENCY = {"thd": 10e6, "psrr": 10e6}


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure",
                                     description="Print the figures of one bench's raw file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/BENCH.raw)")
    parser.add_argument("--stop", type=float, required=True,
                        help="tran stop time or sweep stop frequency every plot must reach")
    parser.add_argument("--settings", help="settings of the plot groups in order, e.g. 2k,5k")
    parser.add_argument("--start", type=float, default=0.0, help="function: first instant judged (s)")
    parser.add_argument("--rate", type=float, default=155.52e6, help="function: bit rate (b/s)")
    parser.add_argument("--freq", type=float, help="thd fundamental or psrr ripple frequency (Hz)")
    parser.add_argument("--periods", type=int, default=10, help="thd: whole periods analysed")
    parser.add_argument("--fmin", type=float, default=1e3, help="noise: band start (Hz)")
    parser.add_argument("--fmax", type=float, default=120e6, help="noise: band end (Hz)")
    options = parser.parse_args(arguments)
    if options.freq is None:
        options.freq = DEFAULT_FREQUENCY.get(options.bench, 10e6)
    return options


def main(arguments=None):
    options = parse(sys.argv[1:] if arguments is None else arguments)
    path = options.raw
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"measure {options.bench}: error: give --raw or set SIGNOFF_DIR", file=sys.stderr)
            return 1
        path = os.path.join(folder, f"{options.bench}.raw")
    options.raw = path

    try:
        values = run(options.bench, raw.read(path), options)
    except MeasureError as error:
        print(f"measure {options.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
