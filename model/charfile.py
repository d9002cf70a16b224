"""OFCC characterisation file."""

import json
import math
from pathlib import Path

import numpy as np

from . import ModelError

FORMAT = "ofcc-characterisation 1"
OFCC_RESPONSES = ("z_from_iz", "w_from_iz", "x_from_ix", "z_from_ix", "zc_from_ix",
                  "w_from_iw", "x_from_vy", "yx", "yzc")
NETWORK_RESPONSES = ("y_fb", "x_from_vfb", "yx_on")
NOISE_DENSITIES = ("vz_open", "vz_short", "vx_open")
CORNER_KEYS = {"name": str, "process": str, "vdd": float, "temp": float}
OPERATING_KEYS = ("x", "w", "z")
FIXTURE_KEYS = ("c_pd", "r_pd", "c_dummy_wire")
STATES = ("ccen0", "ccen1")
NETWORKS = ("network2k", "network5k")


def read_characterisation(path):
    """Load and check a characterisation file, with responses as complex arrays."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: characterisation file not found")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a readable JSON file ({error})") from None
    return validate(data, str(path))


def validate(data, source="characterisation"):
    """Check the layout of a characterisation dict and return a converted copy.

    The check can be repeated on its own output, so fit() runs it on whatever it is given.
    """
    checker = _Checker(source)
    if not isinstance(data, dict):
        raise ModelError(f"{source}: the top level is not a JSON object")
    result = {"source": source}

    # check the header
    result["format"] = checker.get(data, "format")
    if result["format"] != FORMAT:
        raise ModelError(f"{source}: format is {result['format']!r}, expected {FORMAT!r}")
    corner = checker.obj(data, "corner")
    result["corner"] = {}
    for key, kind in CORNER_KEYS.items():
        if kind is str:
            value = checker.get(corner, key, "corner")
            if not isinstance(value, str):
                raise ModelError(f"{source}: corner.{key} is not a string")
            result["corner"][key] = value
        else:
            result["corner"][key] = checker.number(corner, key, "corner")
    operating = checker.obj(data, "operating_point")
    result["operating_point"] = {key: checker.number(operating, key, "operating_point")
                                 for key in OPERATING_KEYS}
    fixture = checker.obj(data, "fixture")
    result["fixture"] = {key: checker.number(fixture, key, "fixture", positive=True)
                         for key in FIXTURE_KEYS}

    # convert the small-signal responses
    frequency = checker.axis(data, "frequency")
    result["frequency"] = frequency
    for name, keys in [(state, OFCC_RESPONSES) for state in STATES] + \
                      [(network, NETWORK_RESPONSES) for network in NETWORKS]:
        group = checker.obj(data, name)
        result[name] = {key: checker.response(group, key, name, frequency.size)
                        for key in keys}

    # check the noise densities
    noise = checker.obj(data, "noise")
    noise_frequency = checker.axis(noise, "frequency", "noise")
    result["noise"] = {"frequency": noise_frequency}
    for key in NOISE_DENSITIES:
        values = checker.values(noise, key, "noise", noise_frequency.size)
        if np.any(values < 0):
            raise ModelError(f"{source}: noise.{key} holds negative densities")
        result["noise"][key] = values
    return result


class _Checker:
    def __init__(self, source):
        self.source = source

    def where(self, key, parent):
        return f"{parent}.{key}" if parent else key

    def get(self, group, key, parent=""):
        if key not in group:
            raise ModelError(f"{self.source}: missing key {self.where(key, parent)}")
        return group[key]

    def obj(self, group, key, parent=""):
        value = self.get(group, key, parent)
        if not isinstance(value, dict):
            raise ModelError(f"{self.source}: {self.where(key, parent)} is not an object")
        return value

    def number(self, group, key, parent="", positive=False):
        value = self.get(group, key, parent)
        name = self.where(key, parent)
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
            raise ModelError(f"{self.source}: {name} is not a number ({value!r})")
        if not math.isfinite(value):
            raise ModelError(f"{self.source}: {name} is not finite ({value!r})")
        if positive and value <= 0:
            raise ModelError(f"{self.source}: {name} must be positive, not {value!r}")
        return float(value)

    def values(self, group, key, parent, length=None):
        value = self.get(group, key, parent)
        name = self.where(key, parent)
        if isinstance(value, (str, bytes, dict)) or np.ndim(value) != 1:
            raise ModelError(f"{self.source}: {name} is not a list of numbers")
        try:
            array = np.array(value, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{self.source}: {name} holds an entry that is not a number") from None
        if length is not None and array.size != length:
            raise ModelError(f"{self.source}: {name} has {array.size} values, "
                             f"its frequency list has {length}")
        if not np.all(np.isfinite(array)):
            bad = int(np.count_nonzero(~np.isfinite(array)))
            raise ModelError(f"{self.source}: {name} holds {bad} non-finite values")
        return array

    def axis(self, group, key, parent=""):
        array = self.values(group, key, parent)
        name = self.where(key, parent)
        if array.size < 2:
            raise ModelError(f"{self.source}: {name} needs two frequencies or more")
        if array[0] <= 0 or np.any(np.diff(array) <= 0):
            raise ModelError(f"{self.source}: {name} is not positive and rising")
        return array

    def response(self, group, key, parent, length):
        name = self.where(key, parent)
        value = self.get(group, key, parent)
        if isinstance(value, np.ndarray) and np.iscomplexobj(value):
            value = {"re": value.real, "im": value.imag}
        if not isinstance(value, dict):
            raise ModelError(f"{self.source}: {name} is not a response object")
        real = self.values(value, "re", name, length)
        imaginary = self.values(value, "im", name, length)
        return real + 1j * imaginary
