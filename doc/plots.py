#!/usr/bin/env python3
"""Datasheet curves from the raw files of a sign-off run."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import raw  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
SETTINGS = ("2k", "5k")


def analyses(path, kind):
    return [plot for plot in raw.read(path) if plot.kind == kind]


def transimpedance(run, output):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for corner in CORNERS:
        path = run / "ac" / corner / "ac.raw"
        for axis, plot in zip(axes, analyses(path, "ac")):
            frequency = plot.scale
            gain = np.abs(plot["v(outp)"] - plot["v(outn)"])
            axis.semilogx(frequency, 20 * np.log10(gain), label=corner)
    for axis, setting in zip(axes, SETTINGS):
        axis.set_title(f"{setting}Ohm setting")
        axis.set_xlabel("frequency (Hz)")
        axis.set_xlim(1e5, 2e9)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("transimpedance (dBOhm)")
    axes[1].legend(fontsize=8)
    figure.suptitle("Differential transimpedance, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def step(run, output):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for corner in CORNERS:
        path = run / "step" / corner / "step.raw"
        for axis, plot in zip(axes, analyses(path, "tran")):
            time = plot.scale
            difference = np.real(plot["v(outp)"] - plot["v(outn)"])
            axis.plot(time * 1e9, (difference - difference[time < 19e-9].mean()) * 1e3, label=corner)
    for axis, setting in zip(axes, SETTINGS):
        axis.set_title(f"{setting}Ohm setting, 20 uA step")
        axis.set_xlabel("time (ns)")
        axis.set_xlim(15, 100)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("outp - outn change (mV)")
    axes[1].legend(fontsize=8)
    figure.suptitle("Step response, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/tia/spec", help="spec folder of a run")
    parser.add_argument("--output", default="doc")
    options = parser.parse_args()
    run, output = Path(options.run), Path(options.output)
    transimpedance(run, output / "transimpedance.png")
    step(run, output / "step.png")


if __name__ == "__main__":
    main()
