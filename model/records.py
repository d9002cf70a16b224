"""Model records."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import sici

from measure import MeasureError, raw

from . import ModelError, bandwidth, fit, input_noise, input_noise_density, overshoot_pct
from . import phase_margin, read_characterisation, transimpedance

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
MODEL_CPD_PF = (0.2, 0.3, 0.5, 0.7, 1.0)
RUN_CPD_PF = (0.2, 0.5, 1.0)
DECADES_HZ = tuple(10.0 ** exponent for exponent in range(3, 10))
TOLERANCE_PCT = 10.0
RECORD = "model_records.md"
CPD_PLOT = "model_records_cpd.png"
NOISE_PLOT = "model_records_noise.png"
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:orange", "fast_hot": "tab:red"}

# A relative difference between two overshoots of almost nothing means nothing, so
# pairs that both stay under the floor are not flagged.
OVERSHOOT_RESOLUTION_PCT = 0.01
OVERSHOOT_FLOOR_PCT = 0.1

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
RESULT_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")


class RecordError(Exception):
    pass


def log(message):
    print(f"records: {message}", flush=True)


# Run folders

@dataclass
class Runs:
    folder: Path
    results: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    def read_log(self, name):
        path = self.folder / f"{name}.log"
        if not path.exists():
            self.failures.append(f"`{path}` is missing, so no run of {name} can be read")
            return
        for line in path.read_text().splitlines():
            match = RESULT_LINE.match(line)
            if match is None or match.group(1) == "row":
                continue
            bench, corner, at, text = match.groups()
            self.results[(name, bench, corner, at.strip())] = text

    def figures(self, name, bench, corner, at=""):
        """Figures of one run at full precision, or RecordError with the reason it has none."""
        where = f"{bench} at {corner}" + (f" {at}" if at else "")
        text = self.results.get((name, bench, corner, at))
        if text is None:
            raise RecordError(f"{where}: signoff printed no result for this run in {name}.log")
        pairs = [item.partition("=") for item in text.split(", ")]
        try:
            printed = {key: float(value) for key, _, value in pairs}
        except ValueError:
            raise RecordError(f"{where}: {text}") from None

        # the model bench has no post script, so its printed figures are all there is
        if bench == "model":
            return printed
        post = self.run_folder(name, bench, corner, at) / "post.log"
        if not post.exists():
            raise RecordError(f"{where}: `{post}` is missing")
        values = {}
        for line in post.read_text().splitlines():
            if not line.strip():
                continue
            match = FIGURE_LINE.match(line)
            if match is None:
                raise RecordError(f"{where}: unparsed line in `{post}`: {line!r}")
            values[match.group(1)] = float(match.group(2))
        return values

    def run_folder(self, name, bench, corner, at=""):
        label = corner + "".join(f"_{key}_{value}" for key, _, value in
                                 (item.partition("=") for item in at.split()))
        return self.folder / name / "spec" / bench / label


def cpd_run(cpd_pf):
    """Log name, bench suffix and --at label of the transistor run at one C_pd."""
    if cpd_pf == 0.5:
        return "plain", "", ""
    return "cpd", "_cpd", f"cpd={cpd_pf:g}p"


# Comparison

@dataclass
class Pair:
    corner: str
    figure: str
    unit: str
    model: float = None
    extracted: float = None
    label: str = None
    cpd_pf: float = None
    frequency: float = None

    @property
    def difference(self):
        """Relative difference in percent, or None when it cannot be formed."""
        if self.model is None or self.extracted is None or abs(self.extracted) < _resolution(self.unit):
            return None
        return (self.model / self.extracted - 1) * 100

    @property
    def flagged(self):
        if self.model is None or self.extracted is None:
            return False
        if max(abs(self.model), abs(self.extracted)) < _floor(self.unit):
            return False
        return self.difference is None or abs(self.difference) > TOLERANCE_PCT


def _resolution(unit):
    return OVERSHOOT_RESOLUTION_PCT if unit == "%" else 1e-300


def _floor(unit):
    return OVERSHOOT_FLOOR_PCT if unit == "%" else 0.0


def number(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def difference_text(pair):
    if pair.model is None or pair.extracted is None:
        return "not compared"
    relative = pair.difference
    relative = (f"{relative:+.1f} %" if relative is not None
                else f"extracted under {_resolution(pair.unit):g} %")
    if pair.unit == "%":
        text = f"{pair.model - pair.extracted:+.2f} points ({relative})"
    else:
        text = relative
    return f"**{text}**" if pair.flagged else text


class Record:
    def __init__(self, runs):
        self.runs = runs
        self.failures = list(runs.failures)
        self.params = {}
        self.pairs = []
        self.model_cpd = {}
        self.noise = {}
        self.third = {}
        self.deck_check = []
        self.cache = {}
        self.step_check = []

    def attempt(self, what, function, *arguments, **options):
        try:
            return function(*arguments, **options)
        except (ModelError, MeasureError, RecordError, OSError, ValueError) as error:
            self.failures.append(f"{what}: {error}")
            return None

    def extracted(self, name, bench, corner, at, key):
        run = (name, bench, corner, at)
        if run not in self.cache:
            self.cache[run] = self.attempt("extracted", self.runs.figures, *run)
        values = self.cache[run]
        if values is None:
            return None
        if key not in values:
            self.failures.append(f"extracted, {bench} at {corner} {at}: no figure {key}".replace("  ", " "))
            return None
        return values[key]

    # model fits

    def fit_models(self):
        for corner in CORNERS:
            self.attempt(f"model bench at {corner}", self.runs.figures, "plain", "model", corner)
            path = self.runs.run_folder("plain", "model", corner) / "characterisation.json"
            log(f"fitting the model at {corner}")
            params = self.attempt(f"model at {corner}", lambda: fit(read_characterisation(path)))
            if params is not None:
                self.params[corner] = params

    def model_figure(self, corner, what, function, *arguments, **options):
        if corner not in self.params:
            return None
        return self.attempt(f"model at {corner}, {what}", function, self.params[corner],
                            *arguments, **options)

    # photodiode capacitance

    def photodiode(self):
        figures = (
            ("bandwidth, 2k", "MHz", "ac", "bw_2k_mhz", lambda p, c: bandwidth(p, "2k", c_pd=c) / 1e6),
            ("bandwidth, 5k", "MHz", "ac", "bw_5k_mhz", lambda p, c: bandwidth(p, "5k", c_pd=c) / 1e6),
            ("overshoot, 2k", "%", "step", "overshoot_2k_pct", lambda p, c: overshoot_pct(p, "2k", c_pd=c)),
            ("overshoot, 5k", "%", "step", "overshoot_5k_pct", lambda p, c: overshoot_pct(p, "5k", c_pd=c)),
            ("noise, 5k", "nA", "noise", "irn_na", lambda p, c: input_noise(p, "5k", c_pd=c) * 1e9),
        )
        for corner in CORNERS:
            log(f"photodiode capacitance at {corner}")
            for cpd_pf in MODEL_CPD_PF:
                for label, _, _, _, function in figures:
                    self.model_cpd[(corner, cpd_pf, label)] = self.model_figure(
                        corner, f"{label} at {cpd_pf:g} pF", function, cpd_pf * 1e-12)
            for cpd_pf in RUN_CPD_PF:
                name, suffix, at = cpd_run(cpd_pf)
                for label, unit, bench, key, _ in figures:
                    self.pairs.append(Pair(corner, f"{label} at {cpd_pf:g} pF", unit,
                                           self.model_cpd[(corner, cpd_pf, label)],
                                           self.extracted(name, bench + suffix, corner, at, key),
                                           label=label, cpd_pf=cpd_pf))

    # noise density

    def density(self):
        for corner in CORNERS:
            log(f"noise density at {corner}")
            path = self.runs.run_folder("plain", "noise", corner) / "noise.raw"
            swept = self.attempt(f"extracted, noise at {corner}", self.read_density, corner, path)
            frequency = swept[0] if swept is not None else _decade_sweep()
            predicted = self.model_figure(corner, "input noise density", input_noise_density,
                                          "5k", frequency)
            self.noise[corner] = {"frequency": frequency, "model": predicted,
                                  "extracted": None if swept is None else swept[1]}
            for point in DECADES_HZ:
                pair = Pair(corner, _hz(point), "pA/rtHz", frequency=point)
                if predicted is not None:
                    pair.model = _log_interp(point, frequency, predicted) * 1e12
                if swept is not None:
                    pair.extracted = _log_interp(point, *swept) * 1e12
                self.noise[corner].setdefault("pairs", []).append(pair)

    def read_density(self, corner, path):
        self.runs.figures("plain", "noise", corner)
        if not path.exists():
            raise RecordError(f"`{path}` is missing")
        plots = [plot for plot in raw.read(path) if plot.kind == "noise"]
        if len(plots) != 1:
            raise RecordError(f"`{path}` holds {len(plots)} noise plots, 1 expected")
        frequency = np.asarray(plots[0].scale, dtype=float)
        density = np.abs(plots[0].real("inoise_spectrum"))
        if frequency[0] > DECADES_HZ[0] * (1 + 1e-9) or frequency[-1] < DECADES_HZ[-1] * (1 - 1e-9):
            raise RecordError(f"`{path}` sweeps {frequency[0]:g} to {frequency[-1]:g} Hz, "
                              f"short of 1 kHz to 1 GHz")
        return frequency, density

    # third gain code

    def third_code(self):
        for corner in CORNERS:
            log(f"both selects high at {corner}")
            rows = [
                Pair(corner, "bandwidth, both", "MHz",
                     self.model_figure(corner, "bandwidth, both", lambda p: bandwidth(p, "both") / 1e6),
                     self.extracted("plain", "ac_cpd", corner, "", "bw_both_mhz")),
                Pair(corner, "transimpedance at 1 MHz, both", "Ohm",
                     self.model_figure(corner, "transimpedance, both",
                                       lambda p: float(abs(transimpedance(p, "both", [1e6])[0]))),
                     _scaled(self.extracted("plain", "ac_cpd", corner, "", "z_both_kohm"), 1e3)),
                Pair(corner, "phase margin, both", "deg",
                     self.model_figure(corner, "phase margin, both", phase_margin, "both"),
                     self.extracted("plain", "loop_both", corner, "", "pm_main_both_deg")),
                Pair(corner, "phase margin, 2k", "deg",
                     self.model_figure(corner, "phase margin, 2k", phase_margin, "2k"),
                     self.extracted("plain", "loop", corner, "", "pm_main_2k_deg")),
                Pair(corner, "phase margin, 5k", "deg",
                     self.model_figure(corner, "phase margin, 5k", phase_margin, "5k"),
                     self.extracted("plain", "loop", corner, "", "pm_main_5k_deg")),
            ]
            replica = self.extracted("plain", "loop_both", corner, "", "pm_replica_both_deg")
            self.third[corner] = (rows, replica)

    # record decks against the CI decks at 0.5 pF

    def decks(self):
        for corner in CORNERS:
            for key in ("bw_2k_mhz", "bw_5k_mhz", "z_2k_kohm", "z_5k_kohm"):
                ci = self.extracted("plain", "ac", corner, "", key)
                record = self.extracted("plain", "ac_cpd", corner, "", key)
                if ci is None or record is None:
                    continue
                change = abs(record / ci - 1) * 100
                self.deck_check.append((corner, key, ci, record, change))
                if change > 0.01:
                    self.failures.append(f"record deck at {corner}: {key} is {record:.6g} in "
                                         f"bench/records_ac.sp and {ci:.6g} in bench/ac.sp at 0.5 pF")

    # step response implied by each ac run

    def overshoot_check(self):
        for corner in CORNERS:
            log(f"overshoot from the ac run at {corner}")
            path = self.runs.run_folder("plain", "ac", corner) / "ac.raw"
            if not path.exists():
                self.failures.append(f"extracted, ac at {corner}: `{path}` is missing")
                continue
            plots = self.attempt(f"extracted, ac at {corner}", raw.read, path)
            if plots is None:
                continue
            sweeps = [plot for plot in plots if plot.kind == "ac"]
            for setting, plot in zip(("2k", "5k"), sweeps):
                response = plot["v(outp)"] - plot["v(outn)"]
                self.step_check.append((corner, setting,
                                        self.extracted("plain", "step", corner, "", f"overshoot_{setting}_pct"),
                                        _overshoot_from_ac(plot.scale, response),
                                        self.model_cpd.get((corner, 0.5, f"overshoot, {setting}"))))

    def all_pairs(self):
        pairs = list(self.pairs)
        for corner in CORNERS:
            pairs += self.noise.get(corner, {}).get("pairs", [])
            pairs += self.third.get(corner, ([], None))[0]
        return pairs


def _overshoot_from_ac(frequency, response, stop=30e-9, points=1500):
    """Overshoot in percent of the step response 2/pi int Re H(w) sin(wt)/w dw of an ac sweep.

    The sweep starts well above DC, so the part below its first point is taken as flat.
    """
    dense = np.geomspace(frequency[0], frequency[-1], 20001)
    real = np.interp(np.log(dense), np.log(frequency), np.real(response))
    omega = 2 * np.pi * dense
    time = np.linspace(stop / points, stop, points)
    integrand = real[None, :] * np.sin(np.outer(time, omega)) / omega[None, :]
    step_response = 2 / np.pi * (np.trapezoid(integrand, omega, axis=1) + real[0] * sici(omega[0] * time)[0])
    return float(max(step_response.max() / real[0] - 1, 0.0) * 100)


def _decade_sweep():
    return 1e3 * 10 ** (np.arange(6 * 40 + 1) / 40)


def _log_interp(point, frequency, density):
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))


def _scaled(value, factor):
    return None if value is None else value * factor


def _hz(frequency):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def _groups(record):
    groups = {}
    for pair in record.pairs:
        groups.setdefault(pair.label, []).append(pair)
    for corner in CORNERS:
        for pair in record.noise.get(corner, {}).get("pairs", []):
            groups.setdefault("noise density, 5k", []).append(pair)
        for pair in record.third.get(corner, ([], None))[0]:
            groups.setdefault(pair.figure, []).append(pair)
    return list(groups.items())


def _disagreement(group, pairs, over):
    compared = [pair for pair in pairs if pair.model is not None and pair.extracted is not None]
    higher = sum(pair.model > pair.extracted for pair in over)
    if over[0].unit == "%":
        spread = sorted(pair.model - pair.extracted for pair in over)
        span = f"{spread[0]:+.2f} to {spread[-1]:+.2f} points"
    else:
        spread = sorted(pair.difference for pair in over)
        span = f"{spread[0]:+.1f} to {spread[-1]:+.1f} %"
    corners = sorted({pair.corner for pair in over}, key=CORNERS.index)
    return (f"For {group}, {len(over)} of {len(compared)} pairs differ by more than "
            f"{TOLERANCE_PCT:g} %, at {', '.join(corners)}. The model is higher than the extracted "
            f"core in {higher} of them and lower in {len(over) - higher}, and the differences run "
            f"from {span}.")


def _size(pair):
    if pair.unit == "%":
        return abs(pair.model - pair.extracted)
    return abs(pair.difference) if pair.difference is not None else float("inf")


def _where(pair):
    if pair.cpd_pf is not None:
        return f"{pair.corner}, {pair.cpd_pf:g} pF"
    if pair.frequency is not None:
        return f"{pair.corner}, {pair.figure}"
    return pair.corner


# Plots

def plot_cpd(record, path, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5.4), sharex=True)
    panels = (("bandwidth, 2k", "MHz"), ("bandwidth, 5k", "MHz"),
              ("overshoot, 2k", "%"), ("overshoot, 5k", "%"))
    for axis, (label, unit) in zip(axes.flat, panels):
        for corner in CORNERS:
            colour = COLOURS[corner]
            modelled = [(cpd, record.model_cpd.get((corner, cpd, label))) for cpd in MODEL_CPD_PF]
            modelled = [(cpd, value) for cpd, value in modelled if value is not None]
            if modelled:
                axis.plot(*zip(*modelled), "--", color=colour, label=f"{corner} model")
            measured = [(pair.cpd_pf, pair.extracted) for pair in record.pairs
                        if pair.corner == corner and pair.label == label and pair.extracted is not None]
            if measured:
                axis.plot(*zip(*measured), "-o", color=colour, markersize=4,
                          label=f"{corner} extracted")
        axis.set_title(f"{label} ({unit})", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=8)
    for axis in axes[1]:
        axis.set_xlabel("photodiode capacitance (pF)", fontsize=8)
    axes[1, 0].legend(fontsize=6, ncol=2, loc="upper left")
    figure.suptitle(f"Model (dashed) and extracted core (solid), make records at {commit}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    log(f"wrote {path}")


def plot_noise(record, path, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.5, 4.0))
    for corner in CORNERS:
        data = record.noise.get(corner)
        if data is None:
            continue
        colour = COLOURS[corner]
        if data["extracted"] is not None:
            axis.loglog(data["frequency"], data["extracted"] * 1e12, "-", color=colour,
                        label=f"{corner} extracted")
        if data["model"] is not None:
            axis.loglog(data["frequency"], data["model"] * 1e12, "--", color=colour,
                        label=f"{corner} model")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("input-referred noise (pA/rtHz)", fontsize=8)
    axis.set_title(f"5 kOhm, C_pd 0.5 pF, make records at {commit}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    log(f"wrote {path}")


# Document

def read_commit(folder):
    path = folder / "commit.txt"
    if not path.exists():
        raise RecordError(f"`{path}` is missing, so the commit of the runs is unknown")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"`{path}` is empty, so the commit of the runs is unknown")
    return lines[0].strip(), lines[1:]


def read_commands(folder):
    path = folder / "commands.txt"
    if not path.exists():
        raise RecordError(f"`{path}` is missing, so the commands of the runs are unknown")
    return [line for line in path.read_text().splitlines() if line.strip()]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def write_document(record, path, commit, changes, commands):
    digits = {"MHz": 1, "%": 2, "nA": 1, "pA/rtHz": 2, "deg": 1, "Ohm": 0}
    out = [
        f"<!-- Written by model/records.py (make records or make records-doc) from the run "
        f"folders in build/records. Change the script, not this file. -->",
        "",
        "# OFCC model against the transistors",
        "",
        "The small-signal model of `model/` is fitted at each corner to the characterisation "
        "that the model bench writes from the extracted core, and its figures are set here "
        "beside those of the transistor benches. Three questions are covered: how well the "
        "model follows the photodiode capacitance C_pd, how well it gives the noise density "
        "over the whole noise sweep, and how well it predicts the third gain code, in which "
        "both selects are high (about 1.43 kOhm, with Cc enabled because ccen follows sel2k). "
        "A model figure that differs from its transistor figure by more than "
        f"{TOLERANCE_PCT:g} % is printed in bold and listed under Disagreements.",
        "",
        "## Runs",
        "",
    ]
    where = f"commit {commit}"
    if changes:
        where += " with uncommitted changes to " + ", ".join(
            f"`{line[3:]}`" for line in changes)
    out += [
        f"Every figure below comes from `make records` on {where}, at the corner named in its "
        f"row or column. The make target ran these commands:",
        "",
        "```",
        *commands,
        "```",
        "",
        "A figure marked extracted is a transistor run of tia_core as Magic extracted it, with "
        "the bias block, the dummy capacitor and the well junctions of tia_top on the schematic. "
        "signoff prints \"on the schematic\" for these runs because bias has no layout, which "
        "`signoff/pending` lists as a tool item (extracted-label). A figure marked model comes "
        "from `model.fit` on the `characterisation.json` of the model bench at the same corner, "
        "so it describes the same extracted core.",
        "",
        "The benches `ac`, `step`, `noise` and `loop` are the CI decks at C_pd = 0.5 pF. The "
        "record decks `bench/records_ac.sp`, `bench/records_step.sp` and `bench/records_noise.sp` "
        "are the same decks with C_pd as the parameter `cpd`, which `--at cpd=0.2p,1p` sets, and "
        "`bench/records_ac.sp` adds the both-high setting. `bench/records_loop.sp` breaks both "
        "loops at W with both selects high. The relative difference is (model / extracted - 1).",
        "",
    ]

    # summary
    out += ["## Summary", "",
            "Each group below holds the pairs of one figure over every corner and every C_pd or "
            "frequency. The largest difference is the largest relative one, or for overshoot the "
            "largest in points.", ""]
    rows = []
    for group, pairs in _groups(record):
        compared = [pair for pair in pairs if pair.model is not None and pair.extracted is not None]
        flagged = [pair for pair in compared if pair.flagged]
        if compared:
            worst = max(compared, key=_size)
            rows.append([group, str(len(compared)), str(len(flagged)), difference_text(worst),
                         _where(worst)])
        else:
            rows.append([group, "0", "0", "not compared", ""])
    out += table(["Figure", "Pairs compared", f"Over {TOLERANCE_PCT:g} %", "Largest difference",
                  "Where"], rows)
    out += [""]

    # photodiode capacitance
    out += ["## Photodiode capacitance", "",
            "The model's figures over C_pd at every CI corner are listed first. Bandwidth is the "
            "first -3 dB point relative to 1 MHz, overshoot is that of a 20 uA step, and noise "
            "is the input-referred noise at 5 kOhm integrated from 1 kHz to 120 MHz.", ""]
    labels = ("bandwidth, 2k", "bandwidth, 5k", "overshoot, 2k", "overshoot, 5k", "noise, 5k")
    units = ("MHz", "MHz", "%", "%", "nA")
    rows = []
    for corner in CORNERS:
        for cpd in MODEL_CPD_PF:
            rows.append([corner, f"{cpd:g}"] + [number(record.model_cpd.get((corner, cpd, label)),
                                                      digits[unit])
                                                for label, unit in zip(labels, units)])
    out += table(["Corner", "C_pd (pF)", "Bandwidth 2k, model (MHz)", "Bandwidth 5k, model (MHz)",
                  "Overshoot 2k, model (%)", "Overshoot 5k, model (%)",
                  "Noise 5k, model (nA rms)"], rows)
    out += ["", "The transistor runs are at 0.2, 0.5 and 1.0 pF. The 0.5 pF figures come from the "
            "CI decks and the others from the record decks.", ""]
    rows = []
    for pair in record.pairs:
        rows.append([pair.corner, f"{pair.cpd_pf:g}", pair.label, pair.unit,
                     number(pair.model, digits[pair.unit]),
                     number(pair.extracted, digits[pair.unit]), difference_text(pair)])
    out += table(["Corner", "C_pd (pF)", "Figure", "Unit", "Model", "Extracted", "Difference"], rows)
    out += ["", f"![Bandwidth and overshoot against C_pd]({CPD_PLOT})", ""]

    # noise density
    out += ["## Noise density", "",
            "The input-referred noise density at 5 kOhm and C_pd = 0.5 pF is compared at the "
            "decades of the noise bench's sweep (1 kHz to 1 GHz). The extracted density is "
            "inoise_spectrum of the `noise` bench, and the model's is "
            "`model.input_noise_density`.", ""]
    rows = []
    for corner in CORNERS:
        for pair in record.noise.get(corner, {}).get("pairs", []):
            rows.append([corner, pair.figure, number(pair.model, 3), number(pair.extracted, 3),
                         difference_text(pair)])
    out += table(["Corner", "Frequency", "Model (pA/rtHz)", "Extracted (pA/rtHz)", "Difference"], rows)
    out += ["", f"![Input-referred noise density, model dashed and extracted solid]({NOISE_PLOT})", ""]
    out += ["The model splits the OFCC noise into e_n, i_nx and i_nz and clamps a negative square "
            "at zero (see `model/README.md`). The number of clamped squares, three at each noise "
            "frequency of the model bench, and the largest rms residual of the fits are given for each corner so "
            "that you can judge where the model's inputs are weak.", ""]
    rows = []
    for corner in CORNERS:
        params = record.params.get(corner)
        if params is None:
            rows.append([corner, "failed", "failed"])
            continue
        entries = {name: value for name, value, _ in params.as_table()}
        residuals = [(value, name[len("residual."):]) for name, value in entries.items()
                     if name.startswith("residual.")]
        worst = max(residuals) if residuals else None
        rows.append([corner, f"{entries.get('noise.clamped', float('nan')):.0f}",
                     "none reported" if worst is None else f"{worst[0] * 100:.1f} % ({worst[1]})"])
    out += table(["Corner", "Clamped noise squares", "Largest fit residual"], rows)
    out += [""]

    # third gain code
    out += ["## Both selects high", "",
            "The model's figures use the setting `both`, in which the two feedback networks are "
            "in parallel and Cc is enabled. The extracted bandwidth and transimpedance come "
            "from `ac_cpd` at 0.5 pF, and the phase margin from `loop_both` (main loop). The "
            "phase margins at 2k and 5k from the CI `loop` bench are listed beside them for "
            "reference.", ""]
    rows = []
    for corner in CORNERS:
        pairs, replica = record.third.get(corner, ([], None))
        for pair in pairs:
            rows.append([corner, pair.figure, pair.unit, number(pair.model, digits[pair.unit]),
                         number(pair.extracted, digits[pair.unit]), difference_text(pair)])
        rows.append([corner, "phase margin, both, replica loop", "deg", "not modelled",
                     number(replica, 1), "not compared"])
    out += table(["Corner", "Figure", "Unit", "Model", "Extracted", "Difference"], rows)
    out += [""]

    # disagreements
    flagged = [pair for pair in record.all_pairs() if pair.flagged]
    out += ["## Disagreements", ""]
    if flagged:
        compared = [pair for pair in record.all_pairs() if pair.model is not None and pair.extracted is not None]
        for group, pairs in _groups(record):
            over = [pair for pair in pairs if pair.flagged]
            if over:
                out += [_disagreement(group, pairs, over), ""]
        out += [f"{len(flagged)} of {len(compared)} model and extracted pairs differ by "
                f"more than {TOLERANCE_PCT:g} %:", ""]
        rows = []
        for pair in flagged:
            figure = pair.figure if pair.frequency is None else f"noise density at {pair.figure}"
            rows.append([pair.corner, figure, f"{number(pair.model, digits[pair.unit])} {pair.unit}",
                         f"{number(pair.extracted, digits[pair.unit])} {pair.unit}",
                         difference_text(pair)])
        out += table(["Corner", "Figure", "Model", "Extracted", "Difference"], rows)
    else:
        out += [f"No model and extracted pair differs by more than {TOLERANCE_PCT:g} %."]
    out += [""]

    # deck check and failures
    out += ["## Checks and failures", ""]
    if record.deck_check:
        worst = max(record.deck_check, key=lambda item: item[4])
        out += [f"At 0.5 pF `bench/records_ac.sp` must give the figures of `bench/ac.sp`. Over "
                f"{len(record.deck_check)} figures the largest difference is {worst[4]:.2g} % "
                f"({worst[1]} at {worst[0]}).", ""]
    if record.step_check:
        out += ["The overshoot of the step bench can be set against the step response that the "
                "transimpedance of the `ac` run implies (2/pi times the integral of Re H sin(wt)/w "
                "over the sweep, to 30 ns). If the two extracted columns agree, a difference from "
                "the model lies in the model's transfer function and not in the way overshoot is "
                "measured.", ""]
        rows = [[corner, setting, number(step, 2), number(implied, 2), number(modelled, 2)]
                for corner, setting, step, implied, modelled in record.step_check]
        out += table(["Corner", "Setting", "Step bench, extracted (%)", "From the ac run, extracted (%)",
                      "Model (%)"], rows)
        out += [""]
    if record.failures:
        out += [f"{len(record.failures)} checks or figures failed, and their cells above read "
                f"\"failed\" or \"not compared\":", ""]
        out += [f"- {failure}" for failure in record.failures]
    else:
        out += ["Every run gave its figures, and every model figure could be computed."]
    out += [""]
    path.write_text("\n".join(out))
    log(f"wrote {path}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("runs", type=Path, help="folder of make records (build/records)")
    parser.add_argument("--output", type=Path, default=Path("doc"), help="folder of the record")
    options = parser.parse_args(arguments)

    try:
        commit, changes = read_commit(options.runs)
        commands = read_commands(options.runs)
    except RecordError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1

    # read the runs
    runs = Runs(options.runs)
    for name in ("plain", "cpd"):
        log(f"reading {name}.log")
        runs.read_log(name)

    # compare
    record = Record(runs)
    record.fit_models()
    record.photodiode()
    record.density()
    record.third_code()
    record.decks()
    record.overshoot_check()

    # write
    options.output.mkdir(parents=True, exist_ok=True)
    plot_cpd(record, options.output / CPD_PLOT, commit)
    plot_noise(record, options.output / NOISE_PLOT, commit)
    write_document(record, options.output / RECORD, commit, changes, commands)

    flagged = [pair for pair in record.all_pairs() if pair.flagged]
    log(f"{len(flagged)} pairs over {TOLERANCE_PCT:g} %, {len(record.failures)} failures")
    for failure in record.failures:
        print(f"records: failed: {failure}", file=sys.stderr)
    return 1 if record.failures else 0


if __name__ == "__main__":
    sys.exit(main())
