"""Bandwidth, gain and ratio of the ac bench."""

import numpy as np
import pytest

from helpers import assert_fails, measure, rename, simulate, split_plots, write_plots
from measure import MeasureError, figures

STOP = 1e10


def single_pole_bandwidth(pole, reference=1e6):
    # |H(f)|^2 = |H(ref)|^2 / 2 for H = 1/(1 + j f/pole)
    return pole * np.sqrt(1 + 2 * (reference / pole) ** 2)


def test_figures_end_to_end(runs):
    result = measure("ac", runs("ac.sp"), "--stop", STOP)
    assert result.returncode == 0, result.stderr
    figure = result.figures
    assert figure["bw_2k_mhz"] == pytest.approx(single_pole_bandwidth(100e6) / 1e6, rel=0.01)
    assert figure["bw_5k_mhz"] == pytest.approx(single_pole_bandwidth(150e6) / 1e6, rel=0.01)
    assert figure["z_2k_kohm"] == pytest.approx(2 / np.hypot(1, 0.01), rel=1e-3)
    assert figure["z_5k_kohm"] == pytest.approx(5 / np.hypot(1, 1 / 150), rel=1e-3)
    assert figure["ratio"] == pytest.approx(2.5 * np.hypot(1, 0.01) / np.hypot(1, 1 / 150), rel=1e-4)
    assert figure["peaking_2k_db"] == pytest.approx(0, abs=0.01)
    assert figure["zc_ratio"] == pytest.approx(figure["z_5k_kohm"] * 1e3 * 1e-6, rel=1e-3)


def test_bandwidth_without_crossing_fails():
    frequency = np.logspace(3, 8, 51)
    response = 1 / (1 + 1j * frequency / 1e9)
    with pytest.raises(MeasureError, match="never falls 3 dB"):
        figures.bandwidth(frequency, np.abs(response), 1e6)


def test_short_axis_fails(runs):
    assert_fails(measure("ac", runs("ac.sp"), "--stop", 2e10), "stopped early")


def test_duplicated_plot_fails(runs, tmp_path):
    blocks = split_plots(runs("ac.sp"))
    damaged = write_plots(tmp_path / "ac.raw", blocks[:3] + [blocks[1]])
    assert_fails(measure("ac", damaged, "--stop", STOP), "identical data")


def test_wrong_select_levels_fail(runs, tmp_path):
    blocks = split_plots(runs("ac.sp"))
    blocks[0] = rename(rename(blocks[0], "v(sel2k)", "v(selxx)"), "v(sel5k)", "v(sel2k)")
    blocks[0] = rename(blocks[0], "v(selxx)", "v(sel5k)")
    damaged = write_plots(tmp_path / "ac.raw", blocks)
    assert_fails(measure("ac", damaged, "--stop", STOP), "should run the 2k setting")


def test_wrong_plot_count_fails(runs, tmp_path):
    blocks = split_plots(runs("ac.sp"))
    damaged = write_plots(tmp_path / "ac.raw", blocks[:2])
    assert_fails(measure("ac", damaged, "--stop", STOP), "expects plots")


def test_missing_vector_fails(runs, tmp_path):
    blocks = split_plots(runs("ac.sp"))
    blocks[3] = rename(blocks[3], "i(vzcm)", "i(vzcx)")
    damaged = write_plots(tmp_path / "ac.raw", blocks)
    assert_fails(measure("ac", damaged, "--stop", STOP), "no vector i(vzcm)")


def test_both_selects_high(tmp_path):
    raw = simulate("ac.sp", tmp_path, [("on2k=1 on5k=0", "on2k=1 on5k=1")])
    result = measure("ac", raw, "--stop", STOP, "--settings", "both,5k")
    assert result.returncode == 0, result.stderr
    assert result.figures["bw_both_mhz"] == pytest.approx(single_pole_bandwidth(100e6) / 1e6, rel=0.01)
    assert result.figures["z_both_kohm"] == pytest.approx(2 / np.hypot(1, 0.01), rel=1e-3)
    assert "ratio" not in result.figures


def test_both_selects_high_as_2k_fails(tmp_path):
    raw = simulate("ac.sp", tmp_path, [("on2k=1 on5k=0", "on2k=1 on5k=1")])
    assert_fails(measure("ac", raw, "--stop", STOP), "should run the 2k setting", "give both")
