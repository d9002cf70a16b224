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


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def panels(run, bench, kind, trace, frame, title, output, view):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for corner in CORNERS:
        path = run / bench / corner / f"{bench}.raw"
        for axis, plot in zip(axes, analyses(path, kind)):
            trace(axis, plot, corner)
    frame(axes)
    axes[1].legend(fontsize=8)
    figure.suptitle(f"{title}, {view}", fontsize=10)
    save(figure, output)


def transimpedance(run, output, view):
    def trace(axis, plot, corner):
        gain = np.abs(plot["v(outp)"] - plot["v(outn)"])
        axis.semilogx(plot.scale, 20 * np.log10(gain), label=corner)

    def frame(axes):
        for axis, setting in zip(axes, SETTINGS):
            axis.set_title(f"{setting}Ohm setting")
            axis.set_xlabel("frequency (Hz)")
            axis.set_xlim(1e5, 2e9)
            axis.grid(True, which="both", alpha=0.3)
        axes[0].set_ylabel("transimpedance (dBOhm)")

    panels(run, "ac", "ac", trace, frame, "Differential transimpedance", output, view)


def step(run, output, view):
    def trace(axis, plot, corner):
        time = plot.scale
        difference = np.real(plot["v(outp)"] - plot["v(outn)"])
        baseline = difference[time < 19e-9].mean()
        axis.plot(time * 1e9, (difference - baseline) * 1e3, label=corner)

    def frame(axes):
        for axis, setting in zip(axes, SETTINGS):
            axis.set_title(f"{setting}Ohm setting, 20 uA step")
            axis.set_xlabel("time (ns)")
            axis.set_xlim(15, 100)
            axis.grid(True, alpha=0.3)
        axes[0].set_ylabel("outp - outn change (mV)")

    panels(run, "step", "tran", trace, frame, "Step response", output, view)


def single(run, bench, kind, trace, frame, title, output, view):
    figure, axis = plt.subplots(figsize=(5.6, 3.6))
    for corner in CORNERS:
        path = run / bench / corner / f"{bench}.raw"
        for plot in analyses(path, kind):
            trace(axis, plot, corner)
    frame(axis)
    axis.legend(fontsize=8)
    axis.set_title(f"{title}, {view}", fontsize=10)
    save(figure, output)


def noise_density(run, output, view):
    def trace(axis, plot, corner):
        axis.loglog(plot.scale, np.abs(plot["inoise_spectrum"]) * 1e12, label=f"{corner}, 5kOhm")

    def frame(axis):
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("input noise (pA/rtHz)")
        axis.set_xlim(1e3, 1e9)
        axis.grid(True, which="both", alpha=0.3)

    single(run, "noise", "noise", trace, frame, "Input-referred noise density", output, view)


def worst_sample(run, corner, frequency=10e6):
    """The psrr plots of the mismatch sample with the least rejection at 10 MHz."""
    # The sign-off's psrr bench reads 10 MHz alone, so the curve comes from a run with curve=1.
    folder = run / "psrr"
    paths = (sorted(folder.glob(f"{corner}_curve_1.0_sample_*/psrr.raw"))
             or [folder / f"{corner}_curve_1.0" / "psrr.raw"])
    worst, chosen = None, None
    for path in paths:
        plots = raw.read(path)
        if any(plot.scale.size < 100 for plot in plots):
            sys.exit(f"plots: {path} holds no whole curve; run psrr with --at curve=1")
        rejection = min(-20 * np.log10(np.abs(np.interp(frequency, plot.scale.real,
                                                        np.abs(plot["v(outp)"] - plot["v(outn)"]))))
                        for plot in plots)
        if worst is None or rejection < worst:
            worst, chosen = rejection, plots
    print(f"plots: psrr at {corner}, worst of {len(paths)} runs, {worst:.1f} dB at 10 MHz")
    return chosen


def supply_rejection(run, output, view):
    def frame(axis):
        axis.set_xlabel("ripple frequency on vdd (Hz)")
        axis.set_ylabel("rejection (dB, 1 V on vdd to outp - outn)")
        axis.set_xlim(1e5, 1e9)
        axis.grid(True, which="both", alpha=0.3)

    figure, axis = plt.subplots(figsize=(5.6, 3.6))
    for index, corner in enumerate(CORNERS):
        plots = worst_sample(run, corner)
        for analysis in plots:
            # sel2k follows the ripple on vdd when it is tied high
            setting = "2k" if np.abs(analysis["v(sel2k)"][0]) > 0.5 else "5k"
            axis.semilogx(analysis.scale, -20 * np.log10(np.abs(analysis["v(outp)"] - analysis["v(outn)"])),
                          label=f"{corner}, {setting}Ohm", color=f"C{index}",
                          linestyle="-" if setting == "2k" else "--")
    frame(axis)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Supply rejection, worst mismatch sample, {view}", fontsize=10)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/tia/spec", help="spec folder of a run")
    parser.add_argument("--output", default="doc")
    parser.add_argument("--psrr", help="spec folder of the psrr run with curve=1 (default: run)")
    parser.add_argument("--view", default="extracted core", help="what the run simulated, for the titles")
    options = parser.parse_args()
    run, output = Path(options.run), Path(options.output)
    transimpedance(run, output / "transimpedance.png", options.view)
    step(run, output / "step.png", options.view)
    noise_density(run, output / "noise_density.png", options.view)
    supply_rejection(Path(options.psrr or options.run), output / "supply_rejection.png", options.view)


if __name__ == "__main__":
    main()
