"""OFCC relations and parameters."""

from dataclasses import MISSING, dataclass, fields

import numpy as np

from . import ModelError


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


def one_pole(s, gain, pole_hz):
    """gain / (1 + s / (2 pi f)); an infinite pole frequency gives a flat gain."""
    if np.isinf(pole_hz):
        return gain * np.ones_like(s)
    return gain / (1 + s / (2 * np.pi * pole_hz))


def rc_branch(s, resistance, capacitance):
    """Admittance of a capacitor with its series resistor."""
    return s * capacitance / (1 + s * resistance * capacitance)


def z_t(s, r_z, c_z):
    """The basic one-pole transimpedance of the Z node."""
    return r_z / (1 + s * r_z * c_z)


def z_node_admittance(s, r_z, c_z, r_zf, c_zf, c_c=0.0, r_cc=0.0):
    """Y_Z = 1/Z_t + the fixed C_Zf branch + the switched Cc branch."""
    return 1 / z_t(s, r_z, c_z) + rc_branch(s, r_zf, c_zf) + rc_branch(s, r_cc, c_c)


def alpha(s, alpha0, f_alpha):
    return one_pole(s, alpha0, f_alpha)


def beta(s, beta0, f_beta):
    return one_pole(s, beta0, f_beta)


def a_b(s, a_b0, f_b):
    return one_pole(s, a_b0, f_b)


def alpha_c(s, alpha_c0, f_c):
    return one_pole(s, alpha_c0, f_c)


def pair_impedance(s, r_x, l_x):
    """Output impedance of the X follower, which turns inductive at high frequency."""
    return r_x + s * l_x


def x_port_admittance(s, r_x, l_x, c_x):
    return 1 / pair_impedance(s, r_x, l_x) + s * c_x


def w_port_admittance(s, r_w, c_w):
    return 1 / r_w + s * c_w


def zc_port_admittance(s, r_zc, c_zc):
    return 1 / r_zc + s * c_zc


def log_interpolate(frequency, table_frequency, values, name):
    """Interpolate a positive table linearly in log f and log value."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = table_frequency[0], table_frequency[-1]
    if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
        raise ModelError(f"{name} is tabulated from {low:g} to {high:g} Hz, "
                         f"not over {frequency.min():g} to {frequency.max():g} Hz")
    floor = 1e-300
    return np.exp(np.interp(np.log(frequency), np.log(table_frequency),
                            np.log(np.maximum(values, floor))))


@dataclass
class Ofcc:
    """Fitted small-signal parameters of one OFCC in one Cc state."""
    r_x: float
    l_x: float
    c_x: float
    beta0: float
    f_beta: float
    alpha0: float
    f_alpha: float
    r_z: float
    c_z: float
    r_zf: float
    c_zf: float
    c_c: float
    r_cc: float
    cc_enabled: bool
    r_w: float
    c_w: float
    a_b0: float
    f_b: float
    alpha_c0: float
    f_c: float
    r_zc: float
    c_zc: float

    def y_z(self, s):
        c_c = self.c_c if self.cc_enabled else 0.0
        return z_node_admittance(s, self.r_z, self.c_z, self.r_zf, self.c_zf, c_c, self.r_cc)

    def alpha(self, s):
        return alpha(s, self.alpha0, self.f_alpha)

    def beta(self, s):
        return beta(s, self.beta0, self.f_beta)

    def a_b(self, s):
        return a_b(s, self.a_b0, self.f_b)

    def alpha_c(self, s):
        return alpha_c(s, self.alpha_c0, self.f_c)

    def z_pair(self, s):
        return pair_impedance(s, self.r_x, self.l_x)

    def y_x(self, s):
        return x_port_admittance(s, self.r_x, self.l_x, self.c_x)

    def y_w(self, s):
        return w_port_admittance(s, self.r_w, self.c_w)

    def y_zc(self, s):
        return zc_port_admittance(s, self.r_zc, self.c_zc)

    @classmethod
    def from_dict(cls, values):
        return _from_dict(cls, values)


@dataclass
class Noise:
    """Equivalent noise densities of the OFCC against frequency, with Cc disabled."""
    frequency: np.ndarray
    e_n: np.ndarray
    i_nx: np.ndarray
    i_nz: np.ndarray
    clamped: int = 0

    def density(self, name, frequency):
        """One density (e_n in V/rtHz, i_nx or i_nz in A/rtHz) at the given frequencies."""
        return log_interpolate(frequency, self.frequency, getattr(self, name), f"noise {name}")

    @classmethod
    def from_dict(cls, values):
        converted = dict(values)
        for key in ("frequency", "e_n", "i_nx", "i_nz"):
            converted[key] = np.asarray(values[key], dtype=float)
        return _from_dict(cls, converted)


def _from_dict(cls, values):
    required = [field.name for field in fields(cls) if field.default is MISSING]
    missing = [name for name in required if name not in values]
    if missing:
        raise ModelError(f"{cls.__name__} parameters miss {', '.join(missing)}")
    unknown = sorted(set(values) - {field.name for field in fields(cls)})
    if unknown:
        raise ModelError(f"{cls.__name__} parameters hold unknown names {', '.join(unknown)}")
    return cls(**{name: _checked(value, name) for name, value in values.items()})


def _checked(value, name):
    if isinstance(value, (bool, int, np.ndarray)):
        return value
    value = float(value)
    if np.isnan(value):
        raise ModelError(f"parameter {name} is NaN")
    return value
