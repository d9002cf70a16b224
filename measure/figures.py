"""Figures from simulated waveforms and spectra."""

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError


# Frequency response

def _sweep(frequency, name="sweep"):
    frequency = np.asarray(frequency, dtype=float).real
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name} needs a rising, positive frequency axis of two points or more")
    return frequency


def value_at(frequency, values, target):
    """Interpolate a response at one frequency, linear in log f."""
    frequency = _sweep(frequency)
    values = np.asarray(values)
    if not frequency[0] * (1 - 1e-9) <= target <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{target:g} Hz lies outside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    position = np.log(np.clip(target, frequency[0], frequency[-1]))
    axis = np.log(frequency)
    if np.iscomplexobj(values):
        return complex(np.interp(position, axis, values.real) +
                       1j * np.interp(position, axis, values.imag))
    if np.all(values > 0):
        return float(np.exp(np.interp(position, axis, np.log(values))))
    return float(np.interp(position, axis, values))


def _half_power(frequency, magnitude, reference):
    """Check a response and return it with its level at the reference and the -3 dB limit."""
    frequency = _sweep(frequency)
    magnitude = np.abs(np.asarray(magnitude))
    level = value_at(frequency, magnitude, reference)
    if level <= 0:
        raise MeasureError(f"the response is zero at the reference {reference:g} Hz")
    return frequency, magnitude, level, level / np.sqrt(2)


def _crossing(near_frequency, near_level, far_frequency, far_level, limit):
    """Frequency where the level passes the limit, interpolated in dB against log f."""
    decibels = 20 * np.log10([near_level, far_level])
    target = 20 * np.log10(limit)
    share = (decibels[0] - target) / (decibels[0] - decibels[1])
    return float(np.exp(np.log(near_frequency) + share * np.log(far_frequency / near_frequency)))


def bandwidth(frequency, magnitude, reference):
    """Return the first -3 dB frequency above the reference frequency."""
    frequency, magnitude, level, limit = _half_power(frequency, magnitude, reference)

    # find the first sample below the limit
    above = np.nonzero(frequency > reference)[0]
    below = above[magnitude[above] < limit]
    if below.size == 0:
        raise MeasureError(f"the response never falls 3 dB below its {reference:g} Hz value "
                           f"inside the sweep (ends at {frequency[-1]:g} Hz)")
    index = below[0]

    # interpolate from the sample before it, or from the reference
    start = max(index - 1, 0)
    if frequency[start] < reference:
        low_frequency, low_level = reference, level
    else:
        low_frequency, low_level = frequency[start], magnitude[start]
    return _crossing(low_frequency, low_level, frequency[index], magnitude[index], limit)


def highpass(frequency, magnitude, reference):
    """Return the first -3 dB frequency below the reference frequency, going down."""
    frequency, magnitude, level, limit = _half_power(frequency, magnitude, reference)

    # find the highest sample below the reference and the limit
    under = np.nonzero(frequency < reference)[0]
    below = under[magnitude[under] < limit]
    if below.size == 0:
        raise MeasureError(f"the response never falls 3 dB below its {reference:g} Hz value "
                           f"down to {frequency[0]:g} Hz, so there is no high-pass corner "
                           f"inside the sweep; is the loop closed?")
    index = below[-1]

    # interpolate from the sample after it, or from the reference
    upper = index + 1
    if frequency[upper] > reference:
        high_frequency, high_level = reference, level
    else:
        high_frequency, high_level = frequency[upper], magnitude[upper]
    return _crossing(high_frequency, high_level, frequency[index], magnitude[index], limit)


def peaking_db(frequency, magnitude, reference):
    """Return the largest gain above the reference value, in dB (0 for a flat response)."""
    frequency = _sweep(frequency)
    magnitude = np.abs(np.asarray(magnitude))
    level = value_at(frequency, magnitude, reference)
    highest = magnitude[frequency >= reference].max(initial=level)
    return float(20 * np.log10(max(highest, level) / level))


def ratio(numerator, denominator, what="ratio"):
    if denominator == 0 or not np.isfinite(denominator):
        raise MeasureError(f"{what}: the denominator is {denominator}")
    return float(numerator / denominator)


# Time-domain helpers

def _monotonic(time, *waves):
    """Drop repeated time points, which ngspice writes at breakpoints."""
    time = np.asarray(time, dtype=float)
    keep = np.append(np.diff(time) > 0, True)
    return (time[keep],) + tuple(np.asarray(wave, dtype=float)[keep] for wave in waves)


def window_mean(time, wave, start, stop):
    """Time-weighted mean of a sampled wave between two instants."""
    if stop <= start:
        raise MeasureError(f"empty averaging window {start:g} s to {stop:g} s")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"averaging window {start:g} s to {stop:g} s leaves the run "
                           f"({time[0]:g} s to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))


def crossings(time, wave, level):
    """Return the instants and directions (+1, -1) at which a wave passes a level."""
    side = np.asarray(wave) > level
    index = np.nonzero(side[1:] != side[:-1])[0]
    low, high = wave[index], wave[index + 1]
    instants = time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
    directions = np.where(high > low, 1, -1)
    return instants, directions


# Step response

EDGE_LEAD = 100e-12
PRE_WINDOW = 1e-9
SETTLE_BAND = 0.01


def step_edges(time, drive, output, end=None):
    """Settling and overshoot of the output at every 50 % crossing of the drive.

    Every edge gets its initial level from a short window before it and its final
    level from the last 10 % of the time up to the next edge.
    """
    time, drive, output = _monotonic(time, drive, output)
    end = time[-1] if end is None else end
    level = 0.5 * (drive.min() + drive.max())
    if drive.max() - drive.min() <= 0:
        raise MeasureError("the drive never moves, so there is no edge")
    instants, directions = crossings(time, drive, level)
    edges = []
    for number, (edge, direction) in enumerate(zip(instants, directions)):
        previous = instants[number - 1] if number else time[0]
        following = instants[number + 1] if number + 1 < len(instants) else end
        edges.append(_edge(time, output, edge, int(direction), previous, following))
    return edges


def _edge(time, output, edge, direction, previous, following):
    label = f"{'rising' if direction > 0 else 'falling'} edge at {edge * 1e9:.3f} ns"

    # levels before and after the edge
    width = min(PRE_WINDOW, 0.1 * (edge - previous))
    if width <= 0 or edge - EDGE_LEAD - width < time[0]:
        raise MeasureError(f"{label}: no time before the edge to take its initial level")
    initial = window_mean(time, output, edge - EDGE_LEAD - width, edge - EDGE_LEAD)
    final_start = following - 0.1 * (following - edge)
    final = window_mean(time, output, final_start, following)
    step = final - initial
    if step == 0:
        raise MeasureError(f"{label}: the output does not move")

    # last sample outside the band
    inside = (time > edge) & (time <= following)
    times, values = time[inside], output[inside]
    error = np.abs(values - final) - SETTLE_BAND * abs(step)
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        settle_instant = edge
    else:
        last = outside[-1]
        if last + 1 < times.size:
            share = error[last] / (error[last] - error[last + 1])
            settle_instant = times[last] + share * (times[last + 1] - times[last])
        else:
            settle_instant = times[last]
    if settle_instant >= final_start:
        raise MeasureError(f"{label}: the output has not settled to 1 % before the last "
                           f"10 % of its interval, so the run is too short to judge it")

    excursion = np.max(np.sign(step) * (values - final))
    overshoot = 100 * max(excursion, 0.0) / abs(step)
    return {"time": edge, "direction": direction, "initial": initial, "final": final,
            "settle": settle_instant - edge, "overshoot": overshoot}


# DC sweeps

def _rising(axis, name):
    axis = np.asarray(axis, dtype=float)
    if axis.size < 2 or np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name} needs a rising sweep of two points or more")
    return axis


def window_range(axis, wave, window):
    """Return the sweep value up to which |wave| has stayed within the window since the start.

    A wave that is outside at the first point gives the first point. One that never
    leaves the window gives the sweep's end, a lower bound, with False.
    """
    axis = _rising(axis, "the range")
    excess = np.abs(np.asarray(wave, dtype=float)) - window
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return float(axis[-1]), False
    index = outside[0]
    if index == 0:
        return float(axis[0]), True
    share = -excess[index - 1] / (excess[index] - excess[index - 1])
    return float(axis[index - 1] + share * (axis[index] - axis[index - 1])), True


def tracking_error(actual, reported, low, high, floor):
    """Largest |reported - actual| / max(actual, floor) over the points with low <= actual <= high."""
    actual = np.asarray(actual, dtype=float)
    reported = np.asarray(reported, dtype=float)
    slack = 1e-9 * max(abs(low), abs(high))
    if actual.min() > low + slack or actual.max() < high - slack:
        raise MeasureError(f"the sweep ({actual.min():g} to {actual.max():g} A) does not cover "
                           f"{low:g} to {high:g} A")
    inside = (actual >= low - slack) & (actual <= high + slack)
    scale = np.maximum(actual[inside], floor)
    if np.any(scale <= 0):
        raise MeasureError("the error is taken relative to a current of 0; raise --floor")
    return float(np.max(np.abs(reported[inside] - actual[inside]) / scale))


# Settling after events

EVENT_GUARD = 2e-6
EVENT_FLAT = 0.01
EVENT_STEP = 0.1
EVENT_START_SLACK = 1e-5


def event_levels(time, drive, events):
    """Check that the drive is flat between events and steps at each, and return its levels.

    The drive may move for EVENT_GUARD after an event. Between guards it must stay
    within EVENT_FLAT of its span, and it must step by more than EVENT_STEP of its
    span at every event after the first.
    """
    time, drive = _monotonic(time, drive)
    span = drive.max() - drive.min()
    if span <= 0:
        raise MeasureError("v(drive) never moves, so the steps of --events are not in the run")
    # A transient from uic writes its first point one minimum step after 0, so an event at 0 is the start.
    start_slack = EVENT_START_SLACK * (time[-1] - time[0])
    if events[0] < time[0] - start_slack or events[-1] >= time[-1] or np.any(np.diff(events) <= 0):
        raise MeasureError(f"--events must rise and lie inside the run "
                           f"({time[0]:g} s to {time[-1]:g} s)")

    levels = []
    bounds = list(events) + [time[-1]]
    for start, stop in zip(bounds, bounds[1:]):
        begin = start + EVENT_GUARD
        if begin >= stop:
            raise MeasureError(f"the interval from {start * 1e6:g} us to {stop * 1e6:g} us is "
                               f"shorter than the {EVENT_GUARD * 1e6:g} us the drive may take to move")
        inside = (time > begin) & (time < stop)
        values = np.concatenate(([np.interp(begin, time, drive)], drive[inside]))
        if values.max() - values.min() > EVENT_FLAT * span:
            raise MeasureError(f"v(drive) moves by {100 * (values.max() - values.min()) / span:.1f} % "
                               f"of its span between {begin * 1e6:g} us and {stop * 1e6:g} us; "
                               f"the steps of the deck do not match --events")
        levels.append(float(values.mean()))

    for start, before, after in zip(events[1:], levels, levels[1:]):
        if abs(after - before) <= EVENT_STEP * span:
            raise MeasureError(f"v(drive) does not step at {start * 1e6:g} us; "
                               f"the steps of the deck do not match --events")
    return levels


def window_settle(time, wave, window, start, stop):
    """Time from start until |wave| stays within the window up to stop, and whether it does.

    A wave still outside at stop gives stop - start, a lower bound, with False.
    """
    time, wave = _monotonic(time, wave)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    excess = np.abs(np.interp(points, time, wave)) - window
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == points.size - 1:
        return float(stop - start), False
    share = excess[last] / (excess[last] - excess[last + 1])
    return float(points[last] + share * (points[last + 1] - points[last]) - start), True


# Distortion

def thd_dbc(time, wave, frequency, periods, harmonics=range(2, 6), samples_per_period=256):
    """THD over the last whole periods, from a uniform resampling of the wave."""
    time, wave = _monotonic(time, wave)
    period = 1.0 / frequency
    if periods < 1:
        raise MeasureError("THD needs one period or more")
    span = periods * period
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"the run holds {(time[-1] - time[0]) / period:.2f} periods of "
                           f"{frequency:g} Hz, fewer than the {periods} asked for")
    count = periods * samples_per_period
    uniform = time[-1] - span + np.arange(count) * (span / count)
    uniform[0] = max(uniform[0], time[0])
    values = CubicSpline(time, wave)(uniform)
    spectrum = np.abs(np.fft.rfft(values - values.mean())) / count
    top = max(harmonics)
    if top * periods >= spectrum.size:
        raise MeasureError(f"harmonic {top} lies above the resampled Nyquist frequency")
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("the fundamental is zero")
    distortion = sum(spectrum[order * periods] ** 2 for order in harmonics)
    return float(10 * np.log10(distortion / fundamental ** 2))


# Noise

def integrated_noise(frequency, density, low, high):
    """Root of the integral of density squared over a band, trapezoid on the sweep points."""
    frequency = _sweep(frequency, "noise sweep")
    density = np.abs(np.asarray(density, dtype=float))
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the noise sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) "
                           f"does not cover the band {low:g} to {high:g} Hz")
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    return float(np.sqrt(np.trapezoid(values, points)))


# Eye

def eye_opening(time, drive, output, rate, start):
    """Vertical eye opening in percent of the mean swing, sampled at every bit centre."""
    time, drive, output = _monotonic(time, drive, output)
    bit = 1.0 / rate
    level = 0.5 * (drive.min() + drive.max())
    edges, directions = crossings(time, drive, level)
    edges, directions = edges[edges >= start], directions[edges >= start]
    if not np.any(directions > 0) or not np.any(directions < 0):
        raise MeasureError("the drive needs both a rising and a falling edge after --start")

    # bit grid from the drive edges
    reference = edges[0]
    offset = (edges - reference) / bit
    fraction = offset - np.round(offset)
    if np.max(np.abs(fraction)) > 0.1:
        raise MeasureError(f"the drive edges are off a {rate:g} b/s grid; check --rate")

    # Take the grid's phase from every edge, because an edge out of a hold at the mean level
    # crosses that level where it leaves it, half an edge early.
    reference += np.median(fraction) * bit
    first = int(np.ceil((start - reference) / bit - 1e-9))
    count = int(np.floor((time[-1] - reference) / bit)) - first
    starts = reference + (first + np.arange(count)) * bit
    centres = np.interp(starts + bit / 2, time, drive)

    # Leave out the bits whose drive sits at the mean, as the hold before a pattern does.
    data = np.abs(centres - level) > 0.25 * (drive.max() - drive.min())
    starts, bits = starts[data], centres[data] > level

    # latency, refined once with the measured levels
    judged = output[time >= starts[0]]
    middle = 0.5 * (judged.max() + judged.min())
    for _ in range(2):
        latency = _latency(time, output, middle, edges, directions)
        instants = starts + latency + bit / 2
        usable = instants <= time[-1]
        samples = np.interp(instants[usable], time, output)
        ones, zeros = samples[bits[usable]], samples[~bits[usable]]
        if ones.size == 0 or zeros.size == 0:
            raise MeasureError("the sampled bits hold no ones or no zeros")
        middle = 0.5 * (ones.mean() + zeros.mean())

    swing = ones.mean() - zeros.mean()
    if swing <= 0:
        raise MeasureError("the mean one lies below the mean zero, so the output is inverted")
    return {"eye": float(100 * (ones.min() - zeros.max()) / swing), "latency": latency,
            "bits": int(usable.sum()), "ones": float(ones.mean()), "zeros": float(zeros.mean())}


def _latency(time, output, middle, edges, directions):
    instants, senses = crossings(time, output, middle)
    delays = []
    for edge, direction in zip(edges, directions):
        later = np.nonzero((instants > edge) & (senses == direction))[0]
        if later.size:
            delays.append(instants[later[0]] - edge)
    if not delays:
        raise MeasureError("the output never crosses its midpoint after a drive edge")
    return float(np.median(delays))


# Stability

def phase_margin(frequency, ratio_values):
    """Phase margin and crossover of a return ratio T, for a loop closed as 1/(1+T)."""
    frequency = _sweep(frequency, "loop sweep")
    ratio_values = np.asarray(ratio_values, dtype=complex)
    if ratio_values[0].real <= 0:
        raise MeasureError("the return ratio is not positive at the lowest frequency, "
                           "so the probe or the loop polarity is reversed")
    phase = np.degrees(np.unwrap(np.angle(ratio_values)))
    return _margin_at_crossover(frequency, ratio_values, phase)


def signed_phase_margin(frequency, ratio_values):
    """Phase margin of a return ratio with its sign kept.

    The phase starts at 0 deg when T is positive at the lowest frequency and at
    -180 deg when it is negative, so a positive-feedback loop reads 0 deg or less.
    """
    frequency = _sweep(frequency, "loop sweep")
    ratio_values = np.asarray(ratio_values, dtype=complex)
    phase = np.degrees(np.unwrap(np.angle(ratio_values)))
    start = 0.0 if ratio_values[0].real >= 0 else -180.0
    phase += 360.0 * np.round((start - phase[0]) / 360.0)
    return _margin_at_crossover(frequency, ratio_values, phase)


def _margin_at_crossover(frequency, ratio_values, phase):
    magnitude = np.log(np.abs(ratio_values))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if magnitude[0] < 0 or falls.size == 0:
        raise MeasureError("the loop gain does not cross 1 inside the sweep")
    results = []
    for index in falls:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossover = np.exp(np.log(frequency[index]) +
                           share * np.log(frequency[index + 1] / frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((180.0 + angle, float(crossover)))
    margin, crossover = min(results)
    return float(margin), crossover


# Worst case

def worst(values, mode):
    """Return the name and value of the smallest (min) or largest (max) of named values."""
    if not values:
        raise MeasureError("no values to pick the worst of")
    if mode not in ("min", "max"):
        raise MeasureError(f"unknown worst-case mode {mode!r}")
    pick = min if mode == "min" else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
