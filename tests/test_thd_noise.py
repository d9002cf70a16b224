"""THD of a known distortion and noise of a known resistor."""

import numpy as np
import pytest

from helpers import assert_fails, measure

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def test_thd_of_known_harmonics(runs):
    result = measure("thd", runs("thd.sp"), "--stop", 2.05e-6, "--freq", 10e6, "--periods", 20)
    assert result.returncode == 0, result.stderr
    expected = 20 * np.log10(np.hypot(2.5e-3, 1.25e-3) / 0.25)
    assert result.figures["thd_dbc"] == pytest.approx(expected, abs=0.5)


def test_thd_with_too_few_periods_fails(runs):
    result = measure("thd", runs("thd.sp"), "--stop", 2.05e-6, "--freq", 10e6, "--periods", 25)
    assert_fails(result, "fewer than the 25")


def test_white_noise_of_resistor(runs):
    result = measure("noise", runs("noise.sp"), "--stop", 1e9)
    assert result.returncode == 0, result.stderr
    density = 4 * BOLTZMANN * KELVIN / 5e3
    expected = np.sqrt(density * (120e6 - 1e3)) * 1e9
    assert result.figures["irn_na"] == pytest.approx(expected, rel=0.02)


def test_noise_band_beyond_sweep_fails(runs):
    result = measure("noise", runs("noise.sp"), "--stop", 1e9, "--fmax", 2e9)
    assert_fails(result, "does not cover the band")


def test_noise_needs_its_operating_point(runs, tmp_path):
    from helpers import split_plots, write_plots
    blocks = split_plots(runs("noise.sp"))
    damaged = write_plots(tmp_path / "noise.raw", blocks[1:])
    assert_fails(measure("noise", damaged, "--stop", 1e9), "expects plots op noise")
