"""Noise contributions of the devices."""

import math

import pytest

from measure import MeasureError, contributions

SUMMARY = """inoise_total = {total:.10e}
inoise_total_n.xdut.xcore.xmain.xnmi.nsg13_hv_nmos = 3.0000000000e-08
inoise_total_n.xdut.xcore.xmain.xnmi.nsg13_hv_nmos_flicker = 1.3828703830e-08
inoise_total_n.xdut.xcore.xmain.xnmi.nsg13_hv_nmos_idid = 1.4528660088e-04
inoise_total_n.xdut.xcore.xfbmain.xr5k1.nr1 = 4.0000000000e-08
inoise_total_n.xdut.xcore.xfbmain.xr5k1.nr1_body thermal noise = 4.0000000000e-08
onoise_total = 2.5000000000e-04
"""


def write(folder, total):
    path = folder / "contributions.txt"
    path.write_text(SUMMARY.format(total=total))
    return path


def test_devices_ranked_by_contribution(tmp_path):
    total, devices = contributions.read(write(tmp_path, 5e-8))
    found = contributions.ranked(total, devices)
    assert [name for _, _, name in found] == ["n.xdut.xcore.xfbmain.xr5k1", "n.xdut.xcore.xmain.xnmi"]
    assert found[0][1] == pytest.approx(0.64)
    assert found[1][1] == pytest.approx(0.36)


def test_sum_that_misses_the_total_fails(tmp_path):
    total, devices = contributions.read(write(tmp_path, 2 * 5e-8))
    with pytest.raises(MeasureError, match="add to"):
        contributions.ranked(total, devices)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        contributions.read(tmp_path / "contributions.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, 5e-8)
    path.write_text(path.read_text() + "Error: no such vector\n")
    with pytest.raises(MeasureError, match="not an integrated noise figure"):
        contributions.read(path)


def test_missing_total_fails(tmp_path):
    path = write(tmp_path, 5e-8)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasureError, match="no inoise_total"):
        contributions.read(path)
    assert math.isclose(5e-8, math.hypot(3e-8, 4e-8))
