"""Input-referred noise of each device, from ngspice's integrated noise summary."""

import math
import re
from pathlib import Path

from . import MeasureError

LINE = re.compile(r"^inoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)$")
# A device's own total ends in its model instance; longer names are its partial sources.
DEVICE = re.compile(r"^(?P<path>\S+?)\.(?P<model>nsg13_hv_[np]mos|nr1|c1|r\w*|c\w*)$")
AGREEMENT = 0.01


def read(path):
    """(total, {device path: rms contribution}) in A, from a 'print all' of the noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; the contributions bench printed nothing")
    total, devices = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path.name} line {number} is not an integrated noise figure: {line[:80]}")
        try:
            value = float(match["value"])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: {match['value']} is no number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{path.name} line {number}: {match['value']} is no noise figure")
        if match["name"] is None:
            total = value
        elif device := DEVICE.match(match["name"]):
            devices[device["path"]] = value
    if total is None:
        raise MeasureError(f"{path.name} has no inoise_total")
    if not devices:
        raise MeasureError(f"{path.name} holds no device total")
    return total, devices


def ranked(total, devices):
    """[(contribution, share of the total power, device)], largest first, after checking the sum."""
    power = sum(value * value for value in devices.values())
    if abs(math.sqrt(power) - total) > AGREEMENT * total:
        raise MeasureError(f"the device contributions add to {math.sqrt(power) * 1e9:.2f} nA, "
                           f"not the total of {total * 1e9:.2f} nA")
    return sorted(((value, value * value / total ** 2, name) for name, value in devices.items()), reverse=True)
