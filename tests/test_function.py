"""Eye opening of a known pattern."""

import numpy as np
import pytest

from helpers import assert_fails, measure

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
