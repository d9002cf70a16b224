"""Saturation margins of the op bench."""

import pytest

from measure import MeasureError, operating

PROBES = """@n.xdut.xcore.xmain.{name}.nsg13_hv_{kind}[vds] = {vds}
@n.xdut.xcore.xmain.{name}.nsg13_hv_{kind}[vdss] = {vdss}
@n.xdut.xcore.xmain.{name}.nsg13_hv_{kind}[ids] = {ids}
"""


def write(folder, devices):
    path = folder / "devices.txt"
    path.write_text("".join(PROBES.format(**device) for device in devices))
    return path


SOURCE = dict(name="xsp", kind="pmos", vds="6.0e-01", vdss="2.5e-01", ids="5.0e-05")
MIRROR = dict(name="xnci", kind="nmos", vds="3.2e-01", vdss="1.9e-01", ids="5.0e-05")


@pytest.mark.parametrize("order", [(SOURCE, MIRROR), (MIRROR, SOURCE)])
def test_least_margin_in_both_orders(tmp_path, order):
    found = operating.margins(operating.read_devices(write(tmp_path, order)))
    assert found[0][1] == "xdut.xcore.xmain.xnci"
    assert found[0][0] == pytest.approx(0.13, abs=1e-9)
    assert found[1][0] == pytest.approx(0.35, abs=1e-9)


def test_device_with_no_current_counts_as_starved(tmp_path):
    starved = dict(SOURCE, name="xsn", kind="nmos", ids="1.0e-12")
    found = operating.margins(operating.read_devices(write(tmp_path, [MIRROR, starved])))
    assert found[0] == (0.0, "xdut.xcore.xmain.xsn")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        operating.read_devices(tmp_path / "devices.txt")


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, [SOURCE])
    path.write_text(path.read_text() + "Error: no such vector\n")
    with pytest.raises(MeasureError, match="not a device probe"):
        operating.read_devices(path)


def test_missing_quantity_fails(tmp_path):
    path = write(tmp_path, [SOURCE])
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(MeasureError, match="lacks ids"):
        operating.read_devices(path)
