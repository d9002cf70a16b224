"""Saturation margin of every probed device."""

import math
import re
from pathlib import Path

from . import MeasureError

LINE = re.compile(r"^@n\.(\S+)\.nsg13_hv_[np]mos\[(vds|vdss|ids)\]\s*=\s*(\S+)\s*$")
OFF_CURRENT = 1e-9


def read_devices(path):
    """{device path: {vds, vdss, ids}} from the print lines of the op bench."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; the op bench printed no device")
    devices = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path.name} line {number} is not a device probe: {line.strip()[:80]}")
        try:
            value = float(match[3])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: {match[3]} is no number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number}: {match[3]} is not finite")
        devices.setdefault(match[1], {})[match[2]] = value
    if not devices:
        raise MeasureError(f"{path.name} holds no device")
    for name, values in devices.items():
        if set(values) != {"vds", "vdss", "ids"}:
            raise MeasureError(f"{name} lacks {', '.join(sorted({'vds', 'vdss', 'ids'} - set(values)))}")
    return devices


def margins(devices):
    """[(V_DS - V_DS,sat, device)] in volts, least first. A device with no current counts as starved."""
    found = []
    for name, values in devices.items():
        margin = values["vds"] - values["vdss"]
        if abs(values["ids"]) < OFF_CURRENT:
            margin = min(margin, 0.0)
        found.append((margin, name))
    return sorted(found)
