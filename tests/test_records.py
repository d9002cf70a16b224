"""Tests of the model records."""

import numpy as np
import pytest

from model import records


def write_runs(folder, line, post=None):
    (folder / "plain.log").write_text(line + "\n")
    if post is not None:
        run = folder / "plain" / "spec" / "ac" / "tt"
        run.mkdir(parents=True)
        (run / "post.log").write_text(post)
    runs = records.Runs(folder)
    runs.read_log("plain")
    return runs


def test_overshoot_from_ac_matches_second_order():
    damping = 0.5
    natural = 2 * np.pi * 100e6
    frequency = 100e3 * 10 ** (np.arange(5 * 40 + 1) / 40)
    s = 2j * np.pi * frequency
    response = natural ** 2 / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    assert records._overshoot_from_ac(frequency, response) == pytest.approx(expected, abs=0.3)


def test_figures_read_at_full_precision(tmp_path):
    runs = write_runs(tmp_path, "ac tt: bw_2k_mhz=191.9, ratio=2.4978",
                      "bw_2k_mhz = 191.903\nratio = 2.49778\n")
    assert runs.figures("plain", "ac", "tt") == {"bw_2k_mhz": 191.903, "ratio": 2.49778}


def test_failed_run_gives_its_reason(tmp_path):
    runs = write_runs(tmp_path, "ac tt: the post of bench ac exited with 1: measure ac: error: x")
    with pytest.raises(records.RecordError, match="exited with 1"):
        runs.figures("plain", "ac", "tt")


def test_missing_run_fails(tmp_path):
    runs = write_runs(tmp_path, "ac tt: bw_2k_mhz=191.9")
    with pytest.raises(records.RecordError, match="no result"):
        runs.figures("plain", "ac", "fast_hot")


def test_unparsed_post_line_fails(tmp_path):
    runs = write_runs(tmp_path, "ac tt: bw_2k_mhz=191.9", "bw_2k_mhz = 191.9\nwarning: odd\n")
    with pytest.raises(records.RecordError, match="unparsed line"):
        runs.figures("plain", "ac", "tt")


@pytest.mark.parametrize("model, extracted, unit, flagged", [
    (109.5, 100.0, "MHz", False),
    (111.0, 100.0, "MHz", True),
    (0.05, 0.0, "%", False),
    (0.5, 0.0, "%", True),
    (4.2, 0.85, "%", True),
    (None, 100.0, "MHz", False),
])
def test_flags(model, extracted, unit, flagged):
    assert records.Pair("tt", "figure", unit, model, extracted).flagged is flagged
