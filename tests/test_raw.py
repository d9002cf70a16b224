"""Raw file reader."""

import numpy as np
import pytest

from helpers import assert_fails, measure, simulate, split_plots, write_plots
from measure import MeasureError, raw


def test_binary_plots_and_names(runs):
    plots = raw.read(runs("ac.sp"))
    assert [plot.kind for plot in plots] == ["op", "ac", "op", "ac"]
    assert plots[1].complex and not plots[0].complex
    assert plots[1].names == ["frequency", "v(outp)", "v(outn)", "i(vzcm)"]
    assert plots[0].real("v(sel2k)")[0] == pytest.approx(3.3)
    assert plots[2].real("v(sel5k)")[0] == pytest.approx(3.3)


def test_ascii_complex_matches_binary(runs, tmp_path):
    binary = raw.read(runs("ac.sp"))
    ascii_file = simulate("ac.sp", tmp_path, [("set appendwrite", "set appendwrite\nset filetype=ascii")])
    assert b"Values:" in ascii_file.read_bytes()
    text = raw.read(ascii_file)
    assert len(text) == len(binary)
    for first, second in zip(binary, text):
        assert first.names == second.names
        np.testing.assert_allclose(second.data, first.data, rtol=1e-12, atol=1e-30)


def test_ascii_real(runs):
    plots = raw.read(runs("thd.sp"))
    assert [plot.kind for plot in plots] == ["tran"]
    assert plots[0].points > 1000


def test_truncated_binary_fails(runs, tmp_path):
    damaged = tmp_path / "ac.raw"
    damaged.write_bytes(runs("ac.sp").read_bytes()[:-100])
    with pytest.raises(MeasureError, match="truncated"):
        raw.read(damaged)
    assert_fails(measure("ac", damaged, "--stop", 1e10), "truncated")


def test_truncated_ascii_fails(runs, tmp_path):
    lines = runs("thd.sp").read_text().splitlines(keepends=True)
    damaged = tmp_path / "thd.raw"
    damaged.write_text("".join(lines[:-40]))
    assert_fails(measure("thd", damaged, "--stop", 2.05e-6), "truncated")

    # cut inside the last number
    damaged.write_bytes(runs("thd.sp").read_bytes()[:-3])
    assert_fails(measure("thd", damaged, "--stop", 2.05e-6), "truncated")


def test_missing_data_section_fails(runs, tmp_path):
    blocks = split_plots(runs("ac.sp"))
    header = blocks[3].partition(b"Binary:\n")[0]
    damaged = write_plots(tmp_path / "ac.raw", blocks[:3] + [header])
    assert_fails(measure("ac", damaged, "--stop", 1e10), "truncated")


def test_garbled_header_fails(runs, tmp_path):
    blocks = split_plots(runs("ac.sp"))
    blocks[1] = blocks[1].replace(b"No. Points:", b"No. Pts:", 1)
    damaged = write_plots(tmp_path / "ac.raw", blocks)
    assert_fails(measure("ac", damaged, "--stop", 1e10), "unparsed header line")


def test_plot_without_points_fails(runs, tmp_path):
    blocks = split_plots(runs("ac.sp"))
    blocks[0] = blocks[0].replace(b"No. Points: 1\n", b"No. Points: 0\n", 1)
    damaged = write_plots(tmp_path / "ac.raw", blocks)
    assert_fails(measure("ac", damaged, "--stop", 1e10), "no points")


def test_missing_file_fails(tmp_path):
    assert_fails(measure("ac", tmp_path / "absent.raw", "--stop", 1e10), "cannot read")
