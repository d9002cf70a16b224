"""Bench layouts, run checks and printed figures."""

import sys
from pathlib import Path

import numpy as np

from . import MeasureError, contributions, figures, operating

SELECTS = ("v(sel2k)", "v(sel5k)")
ENABLE = "v(dcc_en)"
SETTING_PINS = {"2k": (True, False), "5k": (False, True), "both": (True, True),
                "open": (False, False)}
PIN_HIGH = 0.9
PIN_LOW = 0.1
STOP_TOLERANCE = 1e-6

OP = ("v(vdd)",) + SELECTS
TRAN = ("time", "v(vdd)") + SELECTS
PROBES = {
    "main": ("v(tp_a)", "v(tp_b)", "i(vprobe)"),
    "replica": ("v(tpr_a)", "v(tpr_b)", "i(vprober)"),
}
DCC_OP = OP + (ENABLE,)
DCC_TRAN = TRAN + (ENABLE,)
DCC_PROBE = ("v(vi_a)", "v(vi_b)", "i(vprobe)")
VI = "v(xdut.vi)"
VI_OPEN = "v(vi_a)"
# The dcc_pm bench holds vi where outp equals outn. A held point off by more than this
# leaves the loop gain of another operating point, so the run fails rather than report it.
DCC_PM_BALANCE = 5e-3
SWEEP_NAMES = ("v-sweep", "v(v-sweep)")

# Each group of plots belongs to one setting, or to one setting and current, in the
# order of --settings and --currents.
BENCHES = {
    "ac": {"group": ("op", "ac"), "settings": "2k,5k",
           "vectors": {"op": OP, "ac": ("frequency", "v(outp)", "v(outn)", "i(vzcm)")}},
    "noise": {"group": ("op", "noise"), "settings": "5k",
              "vectors": {"op": OP, "noise": ("frequency", "inoise_spectrum")}},
    "step": {"group": ("tran",), "settings": "2k,5k",
             "vectors": {"tran": TRAN + ("v(drive)", "v(outp)", "v(outn)")}},
    "psrr": {"group": ("ac",), "settings": "2k,5k",
             "vectors": {"ac": ("frequency", "v(outp)", "v(outn)") + OP}},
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

    # cancellation loop, every run with dcc_en high
    "dcc_range": {"group": ("op", "dc"), "settings": "2k,5k", "enable": True,
                  "vectors": {"op": DCC_OP, "dc": ("v(outp)", "v(outn)")}},
    "dcc_ac": {"group": ("op", "ac"), "settings": "2k,5k", "currents": "20e-6,100e-6,250e-6",
               "enable": True,
               "vectors": {"op": DCC_OP + (VI,), "ac": ("frequency", "v(outp)", "v(outn)")}},
    "dcc_eye": {"group": ("tran",), "settings": "2k,5k", "enable": True,
                "vectors": {"tran": DCC_TRAN + ("v(drive)", "v(lop)", "v(lon)")}},
    "dcc_noise": {"group": ("op", "noise"), "settings": "5k", "enable": True,
                  "vectors": {"op": DCC_OP, "noise": ("frequency", "inoise_spectrum")}},
    "dcc_vos": {"group": ("op",), "settings": "5k", "currents": "0,100e-6", "enable": True,
                "vectors": {"op": DCC_OP + ("v(outp)", "v(outn)", VI)}},
    "dcc_psrr": {"group": ("ac",), "settings": "2k,5k", "enable": True,
                 "vectors": {"ac": ("frequency", "v(outp)", "v(outn)") + DCC_OP}},
    "dcc_settle": {"group": ("tran",), "settings": "2k,5k", "enable": True,
                   "vectors": {"tran": DCC_TRAN + ("v(drive)", "v(outp)", "v(outn)")}},
    "dcc_pm": {"group": ("op", "ac", "ac"), "settings": "2k,5k", "currents": "20e-6,250e-6",
               "enable": True, "vi": VI_OPEN,
               "vectors": {"op": DCC_OP + (VI_OPEN, "v(outp)", "v(outn)"), "ac": ("frequency",)}},
    "dcc_off": {"group": ("op",), "settings": "open", "enable": True,
                "vectors": {"op": DCC_OP + (VI, "i(vrssi)")}},
    "rssi": {"group": ("op", "dc"), "settings": "2k,5k", "enable": True,
             "vectors": {"op": DCC_OP, "dc": ("i(vrssi)",)}},
}

LOOP_NAMES = ("main", "replica")
SETTLE_EVENTS = ("power", "up", "down")


# Checks on every bench

def check_layout(plots, bench, labels):
    """Match the plots to their groups and return one list of plots per group."""
    group = BENCHES[bench]["group"]
    expected = [kind for _ in labels for kind in group]
    found = [plot.kind for plot in plots]
    if found != expected:
        raise MeasureError(f"{bench} expects plots {' '.join(expected)} for "
                           f"{describe_labels(labels)}, the raw file holds {' '.join(found) or 'none'}")
    return [plots[index:index + len(group)] for index in range(0, len(plots), len(group))]


def check_vectors(plots, bench):
    needed = BENCHES[bench]["vectors"]
    for plot in plots:
        for name in needed.get(plot.kind, ()):
            if not plot.has(name):
                raise MeasureError(f"{plot.describe()} has no vector {name}; "
                                   f"it holds {', '.join(plot.names)}")
        if plot.kind == "dc" and plot.names[0] not in SWEEP_NAMES:
            raise MeasureError(f"{plot.describe()} sweeps {plot.names[0]}, not v-sweep; "
                               f"the deck must sweep the drive's voltage source")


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


def pin_level(plot, name, sample):
    """Return True for a pin above PIN_HIGH of vdd and False below PIN_LOW.

    In an ac plot driven from vdd alone, a pin tied to vdd follows the ripple and one tied to vss
    does not, so the magnitudes are compared.
    """
    level = np.abs if plot.kind == "ac" else np.real
    supply = float(level(plot["v(vdd)"][sample]))
    if supply <= 0:
        raise MeasureError(f"{plot.describe()}: v(vdd) is {supply:g} V")
    share = float(level(plot[name][sample])) / supply
    if share > PIN_HIGH:
        return True
    if share < PIN_LOW:
        return False
    raise MeasureError(f"{plot.describe()}: {name} sits at {share * 100:.1f} % of vdd, "
                       f"neither high nor low")


def setting_of(plot, sample):
    """Read the gain setting from the select pins relative to vdd at one sample."""
    states = tuple(pin_level(plot, name, sample) for name in SELECTS)
    return next(name for name, pins in SETTING_PINS.items() if pins == states)


def check_settings(groups, settings, enable=False):
    """Check the select pins, and dcc_en when asked, of every run.

    An analysis plot is judged by the op plot before it and a tran plot at its last
    sample. An op plot that no analysis follows is judged by itself, and so is an ac plot
    with no op plot before it, by its pins' response to the ripple on vdd.
    """
    for intended, group in zip(settings, groups):
        last_op = None
        for number, plot in enumerate(group):
            if plot.kind == "op":
                last_op = plot
                following = group[number + 1] if number + 1 < len(group) else None
                if following is not None and following.kind != "op":
                    continue
                source, sample = plot, 0
            elif plot.kind == "tran":
                source, sample = plot, -1
            elif plot.kind == "ac" and last_op is None:
                source, sample = plot, 0
            else:
                source, sample = last_op, 0
            actual = setting_of(source, sample)
            if actual != intended:
                raise MeasureError(f"{plot.describe()} should run the {intended} setting, "
                                   f"its select pins give {actual}")
            if enable and not pin_level(source, ENABLE, sample):
                raise MeasureError(f"{plot.describe()} runs with dcc_en low, so the "
                                   f"cancellation loop is held off")


def current_name(current):
    """Name a current in whole uA, as the figures carry it."""
    microamps = current * 1e6
    whole = round(microamps)
    if current < 0 or abs(microamps - whole) > 1e-6:
        raise MeasureError(f"currents must be whole microamps of 0 or more, {current:g} A is not")
    return str(whole)


def describe_labels(labels):
    if labels and isinstance(labels[0], tuple):
        return "groups " + ",".join(f"{setting}@{current_name(current)}u"
                                    for setting, current in labels)
    return "settings " + ",".join(labels)


def check_currents(groups, labels, node=VI):
    """Check that vi rises strictly with the current within every setting."""
    found = {}
    for (setting, current), group in zip(labels, groups):
        plot = next(plot for plot in group if plot.kind == "op")
        found.setdefault(setting, []).append((current, float(np.real(plot[node][0])), plot))
    for setting, rows in found.items():
        rows.sort(key=lambda row: row[0])
        for (low, low_vi, _), (high, high_vi, plot) in zip(rows, rows[1:]):
            if high_vi <= low_vi:
                raise MeasureError(f"{plot.describe()}: {node} is {high_vi:.4g} V at "
                                   f"{current_name(high)} uA and {low_vi:.4g} V at "
                                   f"{current_name(low)} uA in the {setting} setting; it must rise "
                                   f"with the current, so the current probably did not change")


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
    for setting, (plot,) in zip(settings, groups):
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


def _at_currents(values, listed, option):
    """Keep the values whose current is among those of an option."""
    wanted = {current_name(current) for current in listed}
    present = {current_name(current) for _, current in values}
    missing = wanted - present
    if missing:
        raise MeasureError(f"{option} names {', '.join(sorted(missing, key=int))} uA, "
                           f"which --currents does not list")
    return {f"{current_name(current)}_{setting}": value
            for (setting, current), value in values.items() if current_name(current) in wanted}


def measure_dcc_range(groups, settings, options):
    values = {}
    ranges = {}
    for setting, (_, plot) in zip(settings, groups):
        current = options.ipk * plot.scale
        output = plot.real("v(outp)") - plot.real("v(outn)")
        try:
            ranges[setting], crossed = figures.window_range(current, output, options.window)
        except MeasureError as error:
            raise MeasureError(f"{plot.describe()}, {setting}: {error}") from None
        if not crossed:
            print(f"dcc_range: {setting}: outp - outn stays within {options.window * 1e3:g} mV up to "
                  f"the end of the sweep, so the range is at least {ranges[setting] * 1e6:g} uA",
                  file=sys.stderr)
        values[f"range_{setting}_ua"] = ranges[setting] * 1e6
    values["range_ua"] = figures.worst(ranges, "min")[1] * 1e6
    return values


def measure_dcc_ac(groups, labels, options):
    reference = 1e6
    values = {}
    corners = {}
    bands = {}
    for label, (_, plot) in zip(labels, groups):
        setting, current = label
        key = f"{current_name(current)}_{setting}"
        frequency = plot.scale
        magnitude = np.abs(plot["v(outp)"] - plot["v(outn)"])
        try:
            corners[label] = figures.highpass(frequency, magnitude, reference)
            bands[label] = figures.bandwidth(frequency, magnitude, reference)
        except MeasureError as error:
            raise MeasureError(f"{plot.describe()}, {setting} at {current_name(current)} uA: "
                               f"{error}") from None
        values[f"hp_{key}_khz"] = corners[label] / 1e3
        values[f"bw_{key}_mhz"] = bands[label] / 1e6
        values[f"z_{key}_kohm"] = figures.value_at(frequency, magnitude, reference) / 1e3
    values["hp_khz"] = figures.worst(_at_currents(corners, options.hp_at, "--hp-at"), "max")[1] / 1e3
    values["bw_mhz"] = figures.worst(_at_currents(bands, options.bw_at, "--bw-at"), "min")[1] / 1e6
    return values


def measure_dcc_vos(groups, labels, options):
    values = {}
    for (setting, current), (plot,) in zip(labels, groups):
        residual = float(np.real(plot["v(outp)"][0] - plot["v(outn)"][0]))
        values[f"vos_{current_name(current)}_{setting}_mv"] = abs(residual) * 1e3
    values["vos_mv"] = figures.worst(values, "max")[1]
    return values


def measure_dcc_settle(groups, settings, options):
    if options.events is None or len(options.events) != len(SETTLE_EVENTS):
        raise MeasureError(f"dcc_settle needs --events with exactly {len(SETTLE_EVENTS)} "
                           f"instants ({', '.join(SETTLE_EVENTS)})")
    events = list(options.events)

    # check every run's drive before any figure
    for setting, (plot,) in zip(settings, groups):
        try:
            levels = figures.event_levels(plot.scale, plot.real("v(drive)"), events)
        except MeasureError as error:
            raise MeasureError(f"{plot.describe()}, {setting}: {error}") from None
        if not (levels[1] > levels[0] and levels[2] < levels[1]):
            raise MeasureError(f"{plot.describe()}, {setting}: v(drive) must step up at "
                               f"{events[1] * 1e6:g} us and down at {events[2] * 1e6:g} us; "
                               f"check --events against the deck")

    # settling after each event
    values = {}
    notes = []
    for setting, (plot,) in zip(settings, groups):
        output = plot.real("v(outp)") - plot.real("v(outn)")
        bounds = events + [plot.scale[-1]]
        for name, start, stop in zip(SETTLE_EVENTS, bounds, bounds[1:]):
            settle, settled = figures.window_settle(plot.scale, output, options.window, start, stop)
            key = f"settle_{name}_{setting}_us"
            values[key] = settle * 1e6
            if not settled:
                notes.append(f"dcc_settle: {setting}, {name}: outp - outn is still outside "
                             f"{options.window * 1e3:g} mV at {stop * 1e6:g} us, so {key} is a "
                             f"lower bound")
    values["settle_us"] = figures.worst(values, "max")[1]
    for note in notes:
        print(note, file=sys.stderr)
    return values


def measure_dcc_pm(groups, labels, options):
    values = {}
    margins = {}
    for (setting, current), (point, voltage_run, current_run) in zip(labels, groups):
        key = f"{current_name(current)}_{setting}"
        balance = float(np.real(point["v(outp)"][0] - point["v(outn)"][0]))
        if abs(balance) > DCC_PM_BALANCE:
            raise MeasureError(f"{point.describe()}: outp - outn is {balance * 1e3:.3g} mV at the held "
                               f"operating point ({setting} at {current_name(current)} uA), more than "
                               f"{DCC_PM_BALANCE * 1e3:g} mV, so vi is not held at the balance")
        ratio_values = return_ratio(voltage_run, current_run, DCC_PROBE)
        try:
            margin, crossover = figures.signed_phase_margin(voltage_run.scale, ratio_values)
        except MeasureError as error:
            raise MeasureError(f"{setting} at {current_name(current)} uA: {error}") from None
        margins[key] = margin
        values[f"pm_{key}_deg"] = margin
        values[f"fc_{key}_khz"] = crossover / 1e3
    values["phase_margin_deg"] = figures.worst(margins, "min")[1]
    return values


def measure_dcc_off(groups, settings, options):
    plot = groups[0][0]
    return {"vi_mv": float(np.real(plot[VI][0])) * 1e3,
            "sink_ua": options.ratio * float(np.real(plot["i(vrssi)"][0])) * 1e6}


def measure_rssi(groups, settings, options):
    values = {}
    for setting, (_, plot) in zip(settings, groups):
        current = options.ipk * plot.scale
        reported = options.ratio * plot.real("i(vrssi)")
        try:
            error = figures.tracking_error(current, reported, options.low, options.high,
                                           options.floor)
        except MeasureError as problem:
            raise MeasureError(f"{plot.describe()}, {setting}: {problem}") from None
        values[f"err_{setting}_pct"] = 100 * error
    values["err_pct"] = figures.worst(values, "max")[1]
    return values


MEASURES = {
    "ac": measure_ac, "noise": measure_noise, "step": measure_step, "psrr": measure_psrr,
    "offset": measure_offset, "power": measure_power, "thd": measure_thd,
    "function": measure_function, "loop": measure_loop, "op": measure_op,
    "contributions": measure_contributions,
    "dcc_range": measure_dcc_range, "dcc_ac": measure_dcc_ac, "dcc_eye": measure_function,
    "dcc_noise": measure_noise, "dcc_vos": measure_dcc_vos, "dcc_psrr": measure_psrr,
    "dcc_settle": measure_dcc_settle, "dcc_pm": measure_dcc_pm, "dcc_off": measure_dcc_off,
    "rssi": measure_rssi,
}


def run(bench, plots, options):
    layout = BENCHES[bench]
    settings = [setting.strip() for setting in
                (options.settings or layout["settings"]).split(",")]
    for setting in settings:
        if setting not in SETTING_PINS:
            raise MeasureError(f"unknown setting {setting!r}; use 2k, 5k, both or open")
    if bench != "loop" and len(set(settings)) != len(settings):
        raise MeasureError(f"setting listed twice in {','.join(settings)}")
    if bench == "dcc_off" and settings != ["open"]:
        raise MeasureError("dcc_off runs the open setting alone (both selects low)")
    if bench != "dcc_off" and "open" in settings:
        raise MeasureError("the open setting (both selects low) belongs to dcc_off alone")

    # groups run per setting, then per current where the bench lists currents
    labels = settings
    if "currents" in layout:
        currents = options.currents
        if currents is None:
            currents = [float(value) for value in layout["currents"].split(",")]
        names = [current_name(current) for current in currents]
        if len(set(names)) != len(names):
            raise MeasureError(f"current listed twice in {','.join(names)} uA")
        labels = [(setting, current) for setting in settings for current in currents]
    group_settings = [label[0] if isinstance(label, tuple) else label for label in labels]

    groups = check_layout(plots, bench, labels)
    check_vectors(plots, bench)
    check_stop(plots, options.stop)
    check_duplicates(plots)
    check_settings(groups, group_settings, layout.get("enable", False))
    if "currents" in layout:
        check_currents(groups, labels, BENCHES[bench].get("vi", VI))
    return MEASURES[bench](groups, labels, options)
