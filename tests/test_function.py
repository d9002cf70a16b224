"""Eye opening of a known pattern."""

import numpy as np
import pytest

from helpers import assert_fails, measure

from measure import figures

# Pattern and per-bit level errors written into tests/cases/function.sp
BITS = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0,
        0, 1, 1, 1, 1, 0, 0, 1, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1]
ERRORS = [0.0, 0.05, 0.1, 0.02, 0.15, 0.08]
FIRST_BIT = 5
START = 30e-9
STOP = 315e-9


def expected_eye(spread):
    levels = np.array([(1 - ERRORS[k % 6] * spread) if bit else ERRORS[(k + 3) % 6] * spread
                       for k, bit in enumerate(BITS)])[FIRST_BIT:]
    bits = np.array(BITS[FIRST_BIT:], dtype=bool)
    ones, zeros = levels[bits], levels[~bits]
    return 100 * (ones.min() - zeros.max()) / (ones.mean() - zeros.mean())


def test_eye_of_known_pattern(runs):
    result = measure("function", runs("function.sp"), "--stop", STOP, "--start", START)
    assert result.returncode == 0, result.stderr
    figure = result.figures
    assert figure["eye_2k_pct"] == pytest.approx(expected_eye(1), abs=0.2)
    assert figure["eye_5k_pct"] == pytest.approx(expected_eye(4), abs=0.5)
    assert figure["eye_5k_pct"] < 0
    assert figure["eye_pct"] == figure["eye_5k_pct"]
    assert figure["latency_2k_ns"] == pytest.approx(1.3 + 0.3 * np.log(2), abs=0.05)


def test_missing_edge_fails(runs):
    result = measure("function", runs("function.sp"), "--stop", STOP, "--start", 300e-9)
    assert_fails(result, "both a rising and a falling edge")


def test_wrong_rate_fails(runs):
    result = measure("function", runs("function.sp"), "--stop", STOP, "--start", START,
                     "--rate", 125e6)
    assert_fails(result, "check --rate")


def test_short_axis_fails(runs):
    assert_fails(measure("function", runs("function.sp"), "--stop", 400e-9), "stopped early")


def held_pattern(hold_bits, rate=155.52e6, delay=1.5e-9):
    """A drive held at its mean around a known pattern, and an output that follows it with level errors."""
    bit = 1 / rate
    pattern = [1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0]
    errors = [0.0, 0.06, 0.02, 0.1]
    time = np.arange(0, (2 * hold_bits + len(pattern)) * bit, bit / 200)

    def wave(shift, scaled):
        index = np.floor((time - shift) / bit).astype(int) - hold_bits
        inside = (index >= 0) & (index < len(pattern))
        clipped = np.clip(index, 0, len(pattern) - 1)
        levels = np.take(pattern, clipped) * (1 - np.take(errors, clipped % 4) * scaled)
        return np.where(inside, levels, 0.5)

    ones = [1 - errors[k % 4] for k, level in enumerate(pattern) if level]
    eye = 100 * min(ones) / np.mean(ones)
    return time, wave(0, 0), wave(delay, 1), hold_bits * bit, eye


def test_hold_before_pattern_is_left_out():
    time, drive, output, first_edge, eye = held_pattern(hold_bits=10)
    from_hold = figures.eye_opening(time, drive, output, 155.52e6, 0.0)
    from_edge = figures.eye_opening(time, drive, output, 155.52e6, first_edge - 1e-9)
    assert from_hold["eye"] == pytest.approx(eye, abs=0.5)
    assert from_edge["eye"] == pytest.approx(from_hold["eye"], abs=1e-9)
    assert from_hold["bits"] == from_edge["bits"] == 16
