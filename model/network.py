"""Feedback network of one gain setting."""

from dataclasses import dataclass

from . import ModelError


@dataclass
class Network:
    """Pi section of a switched rppd string from W to X.

    r_f is R_F' (string and switch), c_fw the shunt capacitance at W (with the other,
    open string), c_fx what the on switch adds at X over its off state.
    """
    r_f: float
    c_fw: float
    c_fx: float

    def series_admittance(self, s):
        return 1 / self.r_f + 0 * s

    def w_admittance(self, s):
        return s * self.c_fw

    def x_admittance(self, s):
        return s * self.c_fx

    @classmethod
    def from_dict(cls, values):
        try:
            return cls(**{key: float(values[key]) for key in ("r_f", "c_fw", "c_fx")})
        except KeyError as error:
            raise ModelError(f"network parameters miss {error.args[0]}") from None


def parallel(first, second):
    """Both switches on, from the two single-switch measurements.

    An open string hangs its whole capacitance on W, while a uniform RC string that
    is switched on puts about half of it at its W end. With a and b the W-end shares of
    the two strings, c_fw of each measurement is its own share plus twice the other's
    (a + 2b and b + 2a), so both on gives a + b, a third of the sum. The X shares and
    the series conductances add.
    """
    return Network(r_f=1 / (1 / first.r_f + 1 / second.r_f),
                   c_fw=(first.c_fw + second.c_fw) / 3,
                   c_fx=first.c_fx + second.c_fx)


SETTINGS = {"2k": ("network2k", "ccen1"), "5k": ("network5k", "ccen0"),
            "both": (("network2k", "network5k"), "ccen1")}


def network_of(parameters, setting):
    """The network and the OFCC state that a setting runs with."""
    if setting not in SETTINGS:
        raise ModelError(f"unknown setting {setting!r}, expected one of {', '.join(SETTINGS)}")
    names, state = SETTINGS[setting]
    if isinstance(names, tuple):
        network = parallel(*(getattr(parameters, name) for name in names))
    else:
        network = getattr(parameters, names)
    return network, getattr(parameters, state)
