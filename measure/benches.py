"""Bench layouts, run checks and printed figures."""

import sys
from pathlib import Path

import numpy as np

from . import MeasureError, contributions, figures, operating

SELECTS = ("v(sel2k)", "v(sel5k)")
SETTING_PINS = {"2k": (True, False), "5k": (False, True), "both": (True, True)}
PIN_HIGH = 0.9
PIN_LOW = 0.1
STOP_TOLERANCE = 1e-6

OP = ("v(vdd)",) + SELECTS
TRAN = ("time", "v(vdd)") + SELECTS
PROBES = {
    "main": ("v(tp_a)", "v(tp_b)", "i(vprobe)"),
    "replica": ("v(tpr_a)", "v(tpr_b)", "i(vprober)"),
}

# Each group of plots belongs to one setting, in the order of --settings.
BENCHES = {
    "ac": {"group": ("op", "ac"), "settings": "2k,5k",
           "vectors": {"op": OP, "ac": ("frequency", "v(outp)", "v(outn)", "i(vzcm)")}},
    "noise": {"group": ("op", "noise"), "settings": "5k",
              "vectors": {"op": OP, "noise": ("frequency", "inoise_spectrum")}},
    "step": {"group": ("tran",), "settings": "2k,5k",
             "vectors": {"tran": TRAN + ("v(drive)", "v(outp)", "v(outn)")}},
    "psrr": {"group": ("op", "ac"), "settings": "2k,5k",
             "vectors": {"op": OP, "ac": ("frequency", "v(outp)", "v(outn)")}},
    "offset": {"group": ("tran",), "settings": "5k",
               "vectors": {"tran": TRAN + ("v(outp)", "v(outn)")}},
    "power": {"group": ("tran",), "settings": "5k",
              "vectors": {"tran": TRAN + ("i(vsup)",)}},
    "thd": {"group": ("tran",), "settings": "5k",
            "vectors": {"tran": TRAN + ("v(drive)", "v(outp)", "v(outn)")}},
    "function": {"group": ("tran",), "settings": "2k,5k",
                 "vectors": {"tran": TRAN + ("v(drive)", "v(lop)", "v(lon)")}},
    "loop": {"group": ("op", "ac", "ac"), "settings": "2k,2k,5k,5k",
             "vectors": {"op": OP, "ac": ("frequency",)}},
    "op": {"group": ("op",), "settings": "5k", "vectors": {"op": OP}},
    "contributions": {"group": ("op",), "settings": "5k", "vectors": {"op": OP}},
}

LOOP_NAMES = ("main", "replica")


# Checks on every bench

def check_layout(plots, bench, settings):
    """Match the plots to their groups and return one list of plots per setting."""
    group = BENCHES[bench]["group"]
    expected = [kind for _ in settings for kind in group]
    found = [plot.kind for plot in plots]
    if found != expected:
        raise MeasureError(f"{bench} expects plots {' '.join(expected)} for settings "
                           f"{','.join(settings)}, the raw file holds {' '.join(found) or 'none'}")
    return [plots[index:index + len(group)] for index in range(0, len(plots), len(group))]


def check_vectors(plots, bench):
    needed = BENCHES[bench]["vectors"]
    for plot in plots:
        for name in needed.get(plot.kind, ()):
            if not plot.has(name):
                raise MeasureError(f"{plot.describe()} has no vector {name}; "
                                   f"it holds {', '.join(plot.names)}")


def check_stop(plots, stop):
    for plot in plots:
        if plot.kind == "op":
            continue
        end = plot.scale[-1]
        if end < stop * (1 - STOP_TOLERANCE):
            raise MeasureError(f"{plot.describe()} ends at {end:g}, before the stop {stop:g}; "
                               f"the run stopped early")


def check_duplicates(plots):
    analyses = [plot for plot in plots if plot.kind != "op"]
    for number, first in enumerate(analyses):
        for second in analyses[number + 1:]:
            if first.data.shape == second.data.shape and np.array_equal(first.data, second.data):
                raise MeasureError(f"plots {first.index} and {second.index} hold identical data; "
                                   f"an alter probably failed and one run was written twice")


def setting_of(plot, sample):
    """Read the gain setting from the select pins relative to vdd at one sample."""
    supply = float(np.real(plot["v(vdd)"][sample]))
    if supply <= 0:
        raise MeasureError(f"{plot.describe()}: v(vdd) is {supply:g} V")
    states = []
    for name in SELECTS:
        share = float(np.real(plot[name][sample])) / supply
        if share > PIN_HIGH:
            states.append(True)
        elif share < PIN_LOW:
            states.append(False)
        else:
            raise MeasureError(f"{plot.describe()}: {name} sits at {share * 100:.1f} % of vdd, "
                               f"neither high nor low")
    for name, pins in SETTING_PINS.items():
        if tuple(states) == pins:
            return name
    return "sel2k=%d sel5k=%d" % tuple(states)


def check_settings(groups, settings):
    for intended, group in zip(settings, groups):
        last_op = None
        for plot in group:
            if plot.kind == "op":
                last_op = plot
                continue
            if plot.kind == "tran":
                source, sample = plot, -1
            else:
                source, sample = last_op, 0
            actual = setting_of(source, sample)
            if actual != intended:
                raise MeasureError(f"{plot.describe()} should run the {intended} setting, "
                                   f"its select pins give {actual}")


# Figures per bench

def measure_ac(groups, settings, options):
    reference = 1e6
    values = {}
    impedance = {}
    current = {}
    for setting, (_, plot) in zip(settings, groups):
        frequency = plot.scale
        response = plot["v(outp)"] - plot["v(outn)"]
        magnitude = np.abs(response)
        impedance[setting] = figures.value_at(frequency, magnitude, reference)
        current[setting] = figures.value_at(frequency, np.abs(plot["i(vzcm)"]), reference)
        values[f"bw_{setting}_mhz"] = figures.bandwidth(frequency, magnitude, reference) / 1e6
        values[f"z_{setting}_kohm"] = impedance[setting] / 1e3
        values[f"peaking_{setting}_db"] = figures.peaking_db(frequency, magnitude, reference)
        values[f"zc_{setting}"] = current[setting]
    if "2k" in impedance and "5k" in impedance:
        values["ratio"] = figures.ratio(impedance["5k"], impedance["2k"], "ratio")
    values["zc_ratio"] = figures.worst(current, "max")[1]
    return values


def measure_noise(groups, settings, options):
    values = {}
    for setting, (_, plot) in zip(settings, groups):
        total = figures.integrated_noise(plot.scale, plot.real("inoise_spectrum"),
                                         options.fmin, options.fmax)
        values[f"irn_{setting}_na"] = total * 1e9
    values["irn_na"] = figures.worst({key: value for key, value in values.items()}, "max")[1]
    return values


def measure_step(groups, settings, options):
    values = {}
    for setting, (plot,) in zip(settings, groups):
        time = plot.scale
        output = plot["v(outp)"] - plot["v(outn)"]
        edges = figures.step_edges(time, plot["v(drive)"], output)
        for direction, label in ((1, "rise"), (-1, "fall")):
            chosen = [edge for edge in edges if edge["direction"] == direction]
            if not chosen:
                raise MeasureError(f"{plot.describe()}: the drive has no {label} edge")
            for edge in chosen:
                if (edge["final"] - edge["initial"]) * direction <= 0:
                    raise MeasureError(f"{plot.describe()}: a {label} of v(drive) at "
                                       f"{edge['time'] * 1e9:.3f} ns moves outp - outn the other "
                                       f"way; the output polarity is swapped")
            values[f"settle_{label}_{setting}_ns"] = max(edge["settle"] for edge in chosen) * 1e9
            values[f"overshoot_{label}_{setting}_pct"] = max(edge["overshoot"] for edge in chosen)
        values[f"settle_{setting}_ns"] = max(values[f"settle_rise_{setting}_ns"],
                                             values[f"settle_fall_{setting}_ns"])
        values[f"overshoot_{setting}_pct"] = max(values[f"overshoot_rise_{setting}_pct"],
                                                 values[f"overshoot_fall_{setting}_pct"])
    return values


def measure_psrr(groups, settings, options):
    values = {}
    for setting, (_, plot) in zip(settings, groups):
        response = figures.value_at(plot.scale, plot["v(outp)"] - plot["v(outn)"], options.freq)
        if response == 0:
            raise MeasureError(f"{plot.describe()}: no differential ripple at all; "
                               f"is the ripple source on vdd?")
        values[f"rejection_{setting}_db"] = -20 * np.log10(abs(response))
    values["rejection_db"] = figures.worst(values, "min")[1]
    return values


def _last_fifth(plot):
    time = plot.scale
    return time, time[-1] - 0.2 * (time[-1] - time[0]), time[-1]


def measure_offset(groups, settings, options):
    values = {}
    for setting, (plot,) in zip(settings, groups):
        time, start, stop = _last_fifth(plot)
        difference = np.real(plot["v(outp)"] - plot["v(outn)"])
        values[f"vos_{setting}_mv"] = abs(figures.window_mean(time, difference, start, stop)) * 1e3
    values["vos_mv"] = figures.worst(values, "max")[1]
    return values


def measure_power(groups, settings, options):
    values = {}
    for setting, (plot,) in zip(settings, groups):
        time, start, stop = _last_fifth(plot)
        power = -np.real(plot["i(vsup)"]) * np.real(plot["v(vdd)"])
        values[f"p_{setting}_mw"] = figures.window_mean(time, power, start, stop) * 1e3
    values["p_mw"] = figures.worst(values, "max")[1]
    return values


def measure_thd(groups, settings, options):
    values = {}
    for setting, (plot,) in zip(settings, groups):
        output = np.real(plot["v(outp)"] - plot["v(outn)"])
        values[f"thd_{setting}_dbc"] = figures.thd_dbc(plot.scale, output, options.freq,
                                                       options.periods)
    values["thd_dbc"] = figures.worst(values, "max")[1]
    return values


def measure_function(groups, settings, options):
    values = {}
    eyes = {}
    for setting, (plot,) in zip(settings, groups):
        result = figures.eye_opening(plot.scale, plot["v(drive)"], plot["v(lop)"] - plot["v(lon)"],
                                     options.rate, options.start)
        eyes[setting] = result["eye"]
        values[f"eye_{setting}_pct"] = result["eye"]
        values[f"latency_{setting}_ns"] = result["latency"] * 1e9
    values["eye_pct"] = figures.worst(eyes, "min")[1]
    return values


def return_ratio(voltage_run, current_run, probe):
    """Tian's return ratio from the voltage-injection and current-injection runs.

    Tv = -v(a)/v(b) in the first run, Ti = i(vprobe)/(1 - i(vprobe)) in the second,
    and T = (Tv Ti - 1)/(Tv + Ti + 2), which holds for a unit injected current only.
    """
    node_a, node_b, branch = probe
    for plot, wanted, label in ((voltage_run, 1.0, "voltage"), (current_run, 0.0, "current")):
        for name in probe:
            if not plot.has(name):
                raise MeasureError(f"{plot.describe()} has no probe vector {name}")
        injected = plot[node_b] - plot[node_a]
        if np.max(np.abs(injected - wanted)) > 1e-6:
            raise MeasureError(f"{plot.describe()} should be the {label}-injection run "
                               f"(v(b) - v(a) = {wanted:g}), it is not; check the probe's AC values")
    if not np.array_equal(voltage_run.scale, current_run.scale):
        raise MeasureError(f"plots {voltage_run.index} and {current_run.index} sweep "
                           f"different frequencies")
    voltage_gain = -voltage_run[node_a] / voltage_run[node_b]
    current_gain = current_run[branch] / (1 - current_run[branch])
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def measure_loop(groups, settings, options):
    values = {}
    margins = {}
    for number, (setting, (_, voltage_run, current_run)) in enumerate(zip(settings, groups)):
        name = LOOP_NAMES[number % 2]
        ratio_values = return_ratio(voltage_run, current_run, PROBES[name])
        try:
            margin, crossover = figures.phase_margin(voltage_run.scale, ratio_values)
        except MeasureError as error:
            raise MeasureError(f"{name} loop, {setting}: {error}") from None
        key = f"{name}_{setting}"
        margins[key] = margin
        values[f"pm_{key}_deg"] = margin
        values[f"fc_{key}_mhz"] = crossover / 1e6
    values["phase_margin_deg"] = figures.worst(margins, "min")[1]
    return values


def measure_op(groups, settings, options):
    found = operating.margins(operating.read_devices(Path(options.raw).parent / "devices.txt"))
    least, device = found[0]
    print(f"op: {len(found)} devices, least margin {least * 1e3:.0f} mV in {device}", file=sys.stderr)
    for margin, name in found[1:5]:
        print(f"op: next {margin * 1e3:.0f} mV in {name}", file=sys.stderr)
    return {"vds_margin_mv": least * 1e3}


def measure_contributions(groups, settings, options):
    folder = Path(options.raw).parent
    total, devices = contributions.read(folder / "contributions.txt")
    found = contributions.ranked(total, devices)
    lines = ["| Device | Contribution (nA rms) | Share of the noise power |", "|---|---|---|"]
    lines += [f"| {name} | {value * 1e9:.2f} | {share * 100:.1f} % |" for value, share, name in found[:20]]
    (folder / "contributions.md").write_text("\n".join(lines) + "\n")
    print(f"contributions: {len(found)} devices, {total * 1e9:.2f} nA in all, "
          f"largest {found[0][0] * 1e9:.2f} nA in {found[0][2]}", file=sys.stderr)
    return {"irn_total_na": total * 1e9, "largest_na": found[0][0] * 1e9}


MEASURES = {
    "ac": measure_ac, "noise": measure_noise, "step": measure_step, "psrr": measure_psrr,
    "offset": measure_offset, "power": measure_power, "thd": measure_thd,
    "function": measure_function, "loop": measure_loop, "op": measure_op,
    "contributions": measure_contributions,
}


def run(bench, plots, options):
    settings = [setting.strip() for setting in
                (options.settings or BENCHES[bench]["settings"]).split(",")]
    for setting in settings:
        if setting not in SETTING_PINS:
            raise MeasureError(f"unknown setting {setting!r}; use 2k, 5k or both")
    if bench != "loop" and len(set(settings)) != len(settings):
        raise MeasureError(f"setting listed twice in {','.join(settings)}")

    groups = check_layout(plots, bench, settings)
    check_vectors(plots, bench)
    check_stop(plots, options.stop)
    check_duplicates(plots)
    check_settings(groups, settings)
    return MEASURES[bench](groups, settings, options)
