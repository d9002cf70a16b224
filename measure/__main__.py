"""Command line of the measurements."""

import argparse
import os
import sys

from . import MeasureError, raw
from .benches import BENCHES, run

DEFAULT_FREQUENCY = {"thd": 10e6, "psrr": 10e6, "dcc_psrr": 10e6}


def numbers(text):
    """Parse a comma-separated list of numbers, e.g. 20e-6,100e-6."""
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure",
                                     description="Print the figures of one bench's raw file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/BENCH.raw)")
    parser.add_argument("--stop", type=float, required=True,
                        help="tran stop time, ac sweep stop frequency or dc sweep stop "
                             "that every plot must reach")
    parser.add_argument("--settings", help="settings of the plot groups in order, e.g. 2k,5k")
    parser.add_argument("--start", type=float, default=0.0, help="function: first instant judged (s)")
    parser.add_argument("--rate", type=float, default=155.52e6, help="function: bit rate (b/s)")
    parser.add_argument("--freq", type=float, help="thd fundamental or psrr ripple frequency (Hz)")
    parser.add_argument("--periods", type=int, default=10, help="thd: whole periods analysed")
    parser.add_argument("--fmin", type=float, default=1e3, help="noise: band start (Hz)")
    parser.add_argument("--fmax", type=float, default=120e6, help="noise: band end (Hz)")
    parser.add_argument("--currents", type=numbers,
                        help="dcc_ac, dcc_vos, dcc_pm: average currents of the groups (A)")
    parser.add_argument("--hp-at", type=numbers, default=[20e-6, 250e-6],
                        help="dcc_ac: currents of the worst high-pass corner (A)")
    parser.add_argument("--bw-at", type=numbers, default=[100e-6],
                        help="dcc_ac: currents of the worst bandwidth (A)")
    parser.add_argument("--window", type=float, default=0.04,
                        help="dcc_range, dcc_settle: window of outp - outn (V)")
    parser.add_argument("--ipk", type=float, default=1.0,
                        help="dcc_range, rssi: photocurrent per volt of v-sweep (A/V)")
    parser.add_argument("--events", type=numbers,
                        help="dcc_settle: instants of power-up, step up and step down (s)")
    parser.add_argument("--ratio", type=float, default=10.0,
                        help="rssi, dcc_off: sink current over rssi current")
    parser.add_argument("--from", dest="low", type=float, default=10e-6,
                        help="rssi: lowest photocurrent judged (A)")
    parser.add_argument("--to", dest="high", type=float, default=250e-6,
                        help="rssi: highest photocurrent judged (A)")
    parser.add_argument("--floor", type=float, default=60e-6,
                        help="rssi: least current the error is taken relative to (A)")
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
