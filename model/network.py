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

    In each measurement the other string is open, so its whole capacitance hangs on W,
    while the string that is switched on puts about half of its own at its W end. The two
    measured c_fw are solved for the W share of each string, and both on carries the sum of
    the shares. No ratio between the strings is assumed. The X shares and the series
    conductances add.
    """
    first_share, second_share = w_shares(first.c_fw, second.c_fw)
    return Network(r_f=1 / (1 / first.r_f + 1 / second.r_f),
                   c_fw=first_share + second_share,
                   c_fx=first.c_fx + second.c_fx)


def w_shares(first_c_fw, second_c_fw):
    """W shares a and b of two strings from c_fw = a + 2 b and b + 2 a."""
    first_share = (2 * second_c_fw - first_c_fw) / 3
    second_share = (2 * first_c_fw - second_c_fw) / 3
    if first_share < 0 or second_share < 0:
        raise ModelError(f"the measured c_fw {first_c_fw:g} F and {second_c_fw:g} F give a "
                         f"negative W share for a string")
    return first_share, second_share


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
