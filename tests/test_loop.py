"""Phase margin by Tian's method on synthetic two-pole loops."""

import numpy as np
import pytest
from scipy.optimize import brentq

from helpers import assert_fails, measure, split_plots, write_plots

STOP = 1e10

# Gain, first pole and second pole of each loop in tests/cases/loop.sp
LOOPS = {
    "main_2k": (1000, 100e3, 200e6),
    "replica_2k": (300, 1e6, 150e6),
    "main_5k": (1000, 100e3, 100e6),
    "replica_5k": (300, 1e6, 80e6),
}


def two_pole_margin(gain, first, second):
    def excess(frequency):
        return abs(gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))) - 1
    crossover = brentq(excess, first, 1e12)
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return margin, crossover


def test_margins_through_cli(runs):
    result = measure("loop", runs("loop.sp"), "--stop", STOP)
    assert result.returncode == 0, result.stderr
    figure = result.figures
    margins = {}
    for name, poles in LOOPS.items():
        margin, crossover = two_pole_margin(*poles)
        margins[name] = margin
        print(f"{name}: expect {margin:.2f} deg at {crossover / 1e6:.1f} MHz")
        assert figure[f"pm_{name}_deg"] == pytest.approx(margin, abs=1.0)
        assert figure[f"fc_{name}_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figure["phase_margin_deg"] == pytest.approx(min(margins.values()), abs=1.0)


def test_swapped_injection_runs_fail(runs, tmp_path):
    blocks = split_plots(runs("loop.sp"))
    blocks[1], blocks[2] = blocks[2], blocks[1]
    damaged = write_plots(tmp_path / "loop.raw", blocks)
    assert_fails(measure("loop", damaged, "--stop", STOP), "voltage-injection run")


def test_missing_loop_fails(runs, tmp_path):
    blocks = split_plots(runs("loop.sp"))
    damaged = write_plots(tmp_path / "loop.raw", blocks[:9])
    assert_fails(measure("loop", damaged, "--stop", STOP), "expects plots")
