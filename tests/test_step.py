"""Settling and overshoot of the step bench."""

import numpy as np
import pytest

from helpers import assert_fails, measure, rename, simulate, split_plots, write_plots

STOP = 120e-9
DAMPING = {"rise": 0.5, "fall": 0.7}
NATURAL = {"2k": 100e6, "5k": 70e6}


def second_order(damping, natural):
    """Settling time to 1 % and overshoot in percent of an ideal second-order step."""
    omega = 2 * np.pi * natural
    time = np.arange(0, 60 / natural, 1e-4 / natural)
    damped = omega * np.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * omega * time) / np.sqrt(1 - damping ** 2) * \
        np.sin(damped * time + np.arccos(damping))
    last = np.nonzero(np.abs(response - 1) > 0.01)[0][-1]
    return time[last], 100 * (response.max() - 1)


@pytest.mark.parametrize("setting", ["2k", "5k"])
def test_both_edges(runs, setting):
    result = measure("step", runs("step.sp"), "--stop", STOP)
    assert result.returncode == 0, result.stderr
    figure = result.figures
    for edge, damping in DAMPING.items():
        settle, overshoot = second_order(damping, NATURAL[setting])
        print(f"{setting} {edge}: expect {settle * 1e9:.3f} ns, {overshoot:.2f} %")
        assert figure[f"settle_{edge}_{setting}_ns"] == pytest.approx(settle * 1e9, rel=0.01)
        assert figure[f"overshoot_{edge}_{setting}_pct"] == pytest.approx(overshoot, abs=0.2)
    assert figure[f"settle_{setting}_ns"] == pytest.approx(
        max(figure[f"settle_rise_{setting}_ns"], figure[f"settle_fall_{setting}_ns"]))
    assert figure[f"overshoot_{setting}_pct"] == pytest.approx(figure[f"overshoot_rise_{setting}_pct"])


def test_swapped_sign_fails(runs, tmp_path):
    blocks = split_plots(runs("step.sp"))
    for number in (0, 1):
        blocks[number] = rename(rename(blocks[number], "v(outp)", "v(outx)"), "v(outn)", "v(outp)")
        blocks[number] = rename(blocks[number], "v(outx)", "v(outn)")
    damaged = write_plots(tmp_path / "step.raw", blocks)
    assert_fails(measure("step", damaged, "--stop", STOP), "polarity is swapped")


def test_missing_falling_edge_fails(tmp_path):
    raw = simulate("step.sp", tmp_path, [("width=50n", "width=500n")])
    assert_fails(measure("step", raw, "--stop", STOP), "no fall edge")


def test_edge_without_time_to_settle_fails(tmp_path):
    raw = simulate("step.sp", tmp_path, [("tran 10p 120n", "tran 10p 68n")])
    assert_fails(measure("step", raw, "--stop", 68e-9), "not settled")


def test_short_axis_fails(runs):
    assert_fails(measure("step", runs("step.sp"), "--stop", 130e-9), "stopped early")


def test_duplicated_plot_fails(runs, tmp_path):
    blocks = split_plots(runs("step.sp"))
    damaged = write_plots(tmp_path / "step.raw", [blocks[0], blocks[0]])
    assert_fails(measure("step", damaged, "--stop", STOP), "identical data")


def test_wrong_select_levels_fail(tmp_path):
    raw = simulate("step.sp", tmp_path, [("on5k=0", "on5k=0.5")])
    assert_fails(measure("step", raw, "--stop", STOP), "neither high nor low")
