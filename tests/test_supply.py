"""Supply rejection, offset and power."""

import numpy as np
import pytest

from helpers import assert_fails, measure, simulate


def test_rejection(runs):
    result = measure("psrr", runs("psrr.sp"), "--stop", 1e9)
    assert result.returncode == 0, result.stderr
    assert result.figures["rejection_2k_db"] == pytest.approx(40.0, abs=0.01)
    assert result.figures["rejection_5k_db"] == pytest.approx(-20 * np.log10(0.02), abs=0.01)
    assert result.figures["rejection_db"] == result.figures["rejection_5k_db"]


def test_rejection_with_select_tied_to_ground_fails(runs):
    raw = simulate("psrr.sp", runs("psrr.sp").parent / "grounded", [("{on2k}", "0")])
    assert_fails(measure("psrr", raw, "--stop", 1e9), "should run the 2k setting")


def test_rejection_with_swapped_settings_fails(runs):
    assert_fails(measure("psrr", runs("psrr.sp"), "--stop", 1e9, "--settings", "5k,2k"),
                 "should run the 5k setting")


def test_offset(runs):
    result = measure("offset", runs("offset.sp"), "--stop", 100e-9)
    assert result.returncode == 0, result.stderr
    assert result.figures["vos_mv"] == pytest.approx(24e-6 * 500 * 1e3, rel=1e-3)


def test_power(runs):
    raw = runs("offset.sp").with_name("power.raw")
    result = measure("power", raw, "--stop", 100e-9)
    assert result.returncode == 0, result.stderr
    assert result.figures["p_mw"] == pytest.approx(3.3 ** 2 / 330 * 1e3, rel=1e-6)


def test_power_run_stopped_early_fails(runs):
    raw = runs("offset.sp").with_name("power.raw")
    assert_fails(measure("power", raw, "--stop", 200e-9), "stopped early")
