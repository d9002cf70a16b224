"""Fits of the OFCC model to a characterisation."""

from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.optimize import least_squares

from . import ModelError
from .charfile import validate
from .network import Network
from .ofcc import (Noise, Ofcc, laplace, one_pole, pair_impedance, rc_branch,
                   w_port_admittance, x_port_admittance, z_node_admittance,
                   zc_port_admittance)

# The one-pole forms hold below this frequency, and the lumped pi below the second.
FIT_BAND_HZ = 3e9
PI_BAND_HZ = 1e9

# The X port is fitted above 20 MHz because the bench's DC servo swamps it below, and up
# to 1 GHz because above that its real part stops falling, which R_X + s L_X cannot follow.
X_PORT_BAND_HZ = (20e6, 1e9)

# The one-pole gains are fitted where they set the closed loop, from a quarter of its
# bandwidth to three times it, because beyond that the mirror's second pole bends a one-pole
# fit away from the crossover. A first fit over a fixed band gives the bandwidth. The W and
# Z-copy ports keep the whole band, so C_W stays the node's own capacitance.
FIRST_LOOP_BAND_HZ = (10e6, 1e9)
LOOP_BAND_SHARE = (0.25, 3.0)
LOOP_SETTING = {"ccen0": "5k", "ccen1": "2k"}

# Differences of two admittances are fitted only where they reach this share of the
# admittances, because below it they drown in the rounding of the simulator.
DIFFERENCE_FLOOR = 1e-3

MINIMUM_POINTS = 4
KELVIN = 273.15

UNITS = {"r_x": "Ohm", "l_x": "H", "c_x": "F", "beta0": "", "f_beta": "Hz", "alpha0": "",
         "f_alpha": "Hz", "r_z": "Ohm", "c_z": "F", "r_zf": "Ohm", "c_zf": "F", "c_c": "F",
         "r_cc": "Ohm", "cc_enabled": "", "r_w": "Ohm", "c_w": "F", "a_b0": "", "f_b": "Hz",
         "alpha_c0": "", "f_c": "Hz", "r_zc": "Ohm", "c_zc": "F",
         "r_f": "Ohm", "c_fw": "F", "c_fx": "F"}
NOISE_REPORT_HZ = (1e6, 100e6)


@dataclass
class Parameters:
    """Fitted OFCC parameters of one corner, with the fixture they were taken with."""
    corner: dict
    temperature: float
    c_pd: float
    r_pd: float
    c_dummy_wire: float
    ccen0: Ofcc
    ccen1: Ofcc
    network2k: Network
    network5k: Network
    noise: Noise
    residuals: dict = field(default_factory=dict)

    def as_table(self):
        """Every fitted value as (name, value, unit), then the fit residuals."""
        rows = [("temperature", self.temperature, "K"), ("c_pd", self.c_pd, "F"),
                ("r_pd", self.r_pd, "Ohm"), ("c_dummy_wire", self.c_dummy_wire, "F")]
        for group in ("ccen0", "ccen1", "network2k", "network5k"):
            for name, value in asdict(getattr(self, group)).items():
                rows.append((f"{group}.{name}", value, UNITS[name]))
        for name, unit in (("e_n", "V/rtHz"), ("i_nx", "A/rtHz"), ("i_nz", "A/rtHz")):
            for frequency in NOISE_REPORT_HZ:
                if self.noise.frequency[0] <= frequency <= self.noise.frequency[-1]:
                    value = float(self.noise.density(name, frequency))
                    rows.append((f"noise.{name} at {frequency:g} Hz", value, unit))
        rows.append(("noise.clamped", self.noise.clamped, "points"))
        for name, value in self.residuals.items():
            rows.append((f"residual.{name}", value, "rms relative"))
        return rows

    def report(self):
        return "\n".join(f"{name:32s} {value:12.5g} {unit}" for name, value, unit
                         in self.as_table())

    def to_dict(self):
        result = asdict(self)
        result["noise"] = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                           for key, value in result["noise"].items()}
        return result

    @classmethod
    def from_dict(cls, values):
        try:
            return cls(corner=dict(values["corner"]), temperature=float(values["temperature"]),
                       c_pd=float(values["c_pd"]), r_pd=float(values["r_pd"]),
                       c_dummy_wire=float(values["c_dummy_wire"]),
                       ccen0=Ofcc.from_dict(values["ccen0"]),
                       ccen1=Ofcc.from_dict(values["ccen1"]),
                       network2k=Network.from_dict(values["network2k"]),
                       network5k=Network.from_dict(values["network5k"]),
                       noise=Noise.from_dict(values["noise"]),
                       residuals=dict(values.get("residuals", {})))
        except KeyError as error:
            raise ModelError(f"parameters miss {error.args[0]}") from None


def fit(characterisation):
    """Fit every model parameter to a characterisation dict."""
    from .loop import bandwidth

    data = validate(characterisation, characterisation.get("source", "characterisation"))

    # fit once over a fixed band, then again around each setting's bandwidth
    first = _fit(data, {state: FIRST_LOOP_BAND_HZ for state in LOOP_SETTING})
    bands = {state: tuple(share * bandwidth(first, setting) for share in LOOP_BAND_SHARE)
             for state, setting in LOOP_SETTING.items()}
    return _fit(data, bands)


def _fit(data, bands):
    fitter = _Fitter(data)

    # fit the OFCC in both Cc states
    ccen0 = fitter.ofcc("ccen0", bands["ccen0"])
    ccen1 = fitter.ofcc("ccen1", bands["ccen1"])
    ccen0.c_c, ccen0.r_cc = ccen1.c_c, ccen1.r_cc

    # fit the feedback networks
    network2k = fitter.network("network2k", "ccen1")
    network5k = fitter.network("network5k", "ccen0")

    noise = fitter.noise(ccen0)
    fixture = data["fixture"]
    return Parameters(corner=dict(data["corner"]), temperature=data["corner"]["temp"] + KELVIN,
                      c_pd=fixture["c_pd"], r_pd=fixture["r_pd"],
                      c_dummy_wire=fixture["c_dummy_wire"], ccen0=ccen0, ccen1=ccen1,
                      network2k=network2k, network5k=network5k, noise=noise,
                      residuals=fitter.residuals)


class _Fitter:
    def __init__(self, data):
        self.data = data
        self.source = data["source"]
        self.frequency = data["frequency"]
        self.s = laplace(self.frequency)
        self.residuals = {}

    def band(self, name, limit, extra=None):
        inside = self.frequency <= limit
        if extra is not None:
            inside &= extra
        if np.count_nonzero(inside) < MINIMUM_POINTS:
            raise ModelError(f"{self.source}: the {name} fit has {np.count_nonzero(inside)} "
                             f"points in its band, it needs {MINIMUM_POINTS}")
        return inside

    def ofcc(self, state, loop_band):
        responses = self.data[state]
        s = self.s
        inside = self.band(state, FIT_BAND_HZ)
        loop = self.band(f"{state} loop", loop_band[1], self.frequency >= loop_band[0])
        values = {"cc_enabled": state == "ccen1"}

        # fit the X port above the servo
        y_x = 1 / responses["x_from_ix"]
        port = self.band(f"{state}.x_port", X_PORT_BAND_HZ[1],
                         self.frequency >= X_PORT_BAND_HZ[0])
        values.update(self.x_port(f"{state}.x_port", y_x, port))
        z_pair = pair_impedance(s, values["r_x"], values["l_x"])

        # fit the Z node, its Cc branch from the difference to ccen0
        y_z = 1 / responses["z_from_iz"]
        fixed = {}
        if state == "ccen1":
            difference = y_z - 1 / self.data["ccen0"]["z_from_iz"]
            wide = self.band(f"{state}.cc_branch", FIT_BAND_HZ,
                             np.abs(difference) >= DIFFERENCE_FLOOR * np.abs(y_z))
            fixed = self.rc_branch(f"{state}.cc_branch", difference, wide, ("r_cc", "c_c"))
        values.update(self.z_node(state, y_z, inside, fixed))
        values.setdefault("c_c", 0.0)
        values.setdefault("r_cc", 0.0)

        # fit the mirror and input pair
        measured = -(responses["z_from_ix"] / responses["x_from_ix"]) * z_pair / \
            responses["z_from_iz"]
        values.update(self.one_pole(f"{state}.alpha", measured, loop, ("alpha0", "f_alpha")))
        measured = responses["x_from_vy"] / responses["x_from_ix"] * z_pair
        values.update(self.one_pole(f"{state}.beta", measured, loop, ("beta0", "f_beta")))

        # fit the W buffer
        y_w = 1 / responses["w_from_iw"]
        values.update(self.admittance(f"{state}.w_port", w_port_admittance, y_w, inside,
                                      ("r_w", "c_w")))
        measured = responses["w_from_iz"] / responses["z_from_iz"] * \
            (1 + s * values["r_w"] * values["c_w"])
        values.update(self.one_pole(f"{state}.a_b", measured, loop, ("a_b0", "f_b")))

        # fit the Z copy, counting the current that it draws from ZC
        measured = -responses["zc_from_ix"] * z_pair / responses["x_from_ix"]
        values.update(self.one_pole(f"{state}.alpha_c", measured, loop, ("alpha_c0", "f_c")))
        values.update(self.admittance(f"{state}.zc_port", zc_port_admittance, responses["yzc"],
                                      inside, ("r_zc", "c_zc")))
        return Ofcc(**values)

    def network(self, name, state):
        responses = self.data[name]
        s = self.s
        inside = self.band(name, PI_BAND_HZ)
        through = responses["x_from_vfb"]

        # take the series conductance, positive into X
        conductance = through[0].real
        if conductance <= 0:
            raise ModelError(f"{self.source}: {name}.x_from_vfb is {conductance:g} S at "
                             f"{self.frequency[0]:g} Hz, but the network must deliver a "
                             f"positive current into X")
        self.residuals[f"{name}.r_f"] = _relative_rms(conductance + 0 * s, through, inside)

        # fit the shunt capacitances
        shunts = {"c_fw": (responses["y_fb"] - through, responses["y_fb"]),
                  "c_fx": (responses["yx_on"] - self.data[state]["yx"] - through,
                           responses["yx_on"])}
        values = {"r_f": 1 / conductance}
        for key, (shunt, whole) in shunts.items():
            wide = self.band(f"{name}.{key}", PI_BAND_HZ,
                             np.abs(shunt) >= DIFFERENCE_FLOOR * np.abs(whole))
            values[key] = self.fit(f"{name}.{key}", _capacitor, shunt, wide,
                                   [{"c": _capacitance(shunt, s, wide)}], signed=("c",))["c"]
        return Network(**values)

    def noise(self, ofcc):
        """Split the three measured densities into e_n, i_nx and i_nz at every frequency."""
        table = self.data["noise"]
        frequency = table["frequency"]
        s = laplace(frequency)
        omega = s.imag
        z_square = 1 / np.abs(ofcc.y_z(s)) ** 2
        alpha_square = np.abs(ofcc.alpha(s)) ** 2
        beta_square = np.abs(ofcc.beta(s)) ** 2
        pair_square = np.abs(ofcc.z_pair(s) / ofcc.r_x) ** 2
        division = np.abs(ofcc.z_pair(s) * ofcc.y_x(s)) ** 2

        # solve for i_nz^2, i_nx^2 and e_n^2 / R_X^2, every row in A^2
        ones, zeros = np.ones_like(omega), np.zeros_like(omega)
        matrix = np.stack([
            np.stack([ones, alpha_square / division,
                      alpha_square * beta_square * (omega * ofcc.r_x * ofcc.c_x) ** 2 / division],
                     axis=-1),
            np.stack([ones, zeros, alpha_square * beta_square / pair_square], axis=-1),
            np.stack([zeros, pair_square / division, beta_square / division], axis=-1)], axis=1)
        measured = np.stack([table["vz_open"] ** 2 / z_square, table["vz_short"] ** 2 / z_square,
                             table["vx_open"] ** 2 / ofcc.r_x ** 2], axis=-1)
        squares = np.linalg.solve(matrix, measured[..., None])[..., 0]
        squares[:, 2] *= ofcc.r_x ** 2
        if not np.all(np.isfinite(squares)):
            raise ModelError(f"{self.source}: the noise split gave non-finite densities")
        clamped = int(np.count_nonzero(squares < 0))
        squares = np.maximum(squares, 0.0)
        return Noise(frequency=frequency, i_nz=np.sqrt(squares[:, 0]),
                     i_nx=np.sqrt(squares[:, 1]), e_n=np.sqrt(squares[:, 2]), clamped=clamped)

    # Fit forms

    def admittance(self, name, function, measured, inside, names):
        resistance, capacitance = names
        top = np.nonzero(inside)[0][-1]
        start = {resistance: 1 / measured[0].real,
                 capacitance: _positive(measured[top].imag / self.s[top].imag, 1e-15)}
        if start[resistance] <= 0:
            raise ModelError(f"{self.source}: {name} has a negative conductance at "
                             f"{self.frequency[0]:g} Hz")
        return self.fit(name, function, measured, inside, [start])

    def x_port(self, name, measured, inside):
        """(R_X + s L_X) in parallel with C_X, started from several inductive corners."""
        indices = np.nonzero(inside)[0]
        r_x = 1 / measured[indices[0]].real
        if r_x <= 0:
            raise ModelError(f"{self.source}: {name} has a negative conductance at "
                             f"{self.frequency[indices[0]]:g} Hz")
        c_x = _positive(measured[indices[-1]].imag / self.s[indices[-1]].imag, 1e-15)
        starts = [{"r_x": r_x, "l_x": r_x / (2 * np.pi * corner), "c_x": c_x}
                  for corner in self.corners(inside)]
        return self.fit(name, x_port_admittance, measured, inside, starts)

    def rc_branch(self, name, measured, inside, names):
        resistance, capacitance = names
        first = np.nonzero(inside)[0][0]
        c_start = _positive(measured[first].imag / self.s[first].imag, 1e-15)
        starts = [{"resistance": 1 / (2 * np.pi * corner * c_start), "capacitance": c_start}
                  for corner in self.corners(inside)]
        return self.fit(name, rc_branch, measured, inside, starts,
                        rename={"resistance": resistance, "capacitance": capacitance})

    def z_node(self, state, measured, inside, fixed):
        s = self.s
        r_z = 1 / measured[0].real
        if r_z <= 0:
            raise ModelError(f"{self.source}: {state}.z_from_iz has a negative resistance at "
                             f"{self.frequency[0]:g} Hz")

        # start the capacitance where the node is well past its R_Z pole
        extra = rc_branch(s, fixed.get("r_cc", 0.0), fixed.get("c_c", 0.0))
        capacitive = np.nonzero(inside & ((measured - extra).imag > 10 * measured.real))[0]
        index = capacitive[0] if capacitive.size else np.nonzero(inside)[0][-1]
        total = _positive((measured - extra)[index].imag / s[index].imag, 1e-15)
        starts = [{"r_z": r_z, "c_z": (1 - share) * total, "c_zf": share * total,
                   "r_zf": 1 / (2 * np.pi * corner * share * total)}
                  for share in (0.5, 0.8) for corner in self.corners(inside)]

        def model(s, r_z, c_z, r_zf, c_zf):
            return z_node_admittance(s, r_z, c_z, r_zf, c_zf, fixed.get("c_c", 0.0),
                                     fixed.get("r_cc", 0.0))

        values = self.fit(f"{state}.z_node", model, measured, inside, starts)
        values.update(fixed)
        return values

    def one_pole(self, name, measured, inside, names):
        gain_name, pole_name = names
        indices = np.nonzero(inside)[0]
        gain = measured[indices[0]].real
        if gain == 0:
            raise ModelError(f"{self.source}: {name} is zero at {self.frequency[0]:g} Hz")
        fallen = indices[np.abs(measured[indices]) < abs(gain) / np.sqrt(2)]
        if fallen.size:
            pole = self.frequency[fallen[0]]
        else:
            lag = -np.angle(measured[indices[-1]] / gain)
            top = self.frequency[indices[-1]]
            pole = top / np.tan(lag) if 0.01 < lag < np.pi / 2 else 100 * top
        return self.fit(name, one_pole, measured, inside, [{"gain": gain, "pole_hz": pole}],
                        signed=("gain",), rename={"gain": gain_name, "pole_hz": pole_name})

    def corners(self, inside):
        """Candidate branch corners from the bottom of the band to beyond its top."""
        band = self.frequency[inside]
        return np.geomspace(max(band[0], band[-1] / 1e3), 3 * band[-1], 5)

    def fit(self, name, function, measured, inside, starts, signed=(), rename=None):
        """Least squares on the relative complex error, weighted evenly in log f."""
        frequency = self.frequency[inside]
        s = self.s[inside]
        target = measured[inside]
        if np.any(target == 0):
            raise ModelError(f"{self.source}: {name} has zero samples inside its fit band")
        weight = np.sqrt(np.gradient(np.log(frequency)))
        weight /= np.sqrt(np.mean(weight ** 2))
        best = None
        for start in starts:
            names = list(start)
            scales = np.array([abs(start[key]) for key in names])
            if np.any(scales == 0) or not np.all(np.isfinite(scales)):
                raise ModelError(f"{self.source}: no usable starting point for {name}")
            positive = np.array([key not in signed for key in names])
            signs = np.array([np.sign(start[key]) for key in names])

            def values_of(vector):
                return np.where(positive, scales * np.exp(vector), signs * scales * (1 + vector))

            def error(vector):
                trial = dict(zip(names, values_of(vector)))
                difference = (function(s, **trial) - target) / np.abs(target)
                return np.concatenate([weight * difference.real, weight * difference.imag])

            result = least_squares(error, np.zeros(len(names)), method="lm", xtol=1e-12,
                                   ftol=1e-12, gtol=1e-12, max_nfev=2000 * len(names))
            if result.status <= 0 or not np.all(np.isfinite(result.x)):
                continue
            if best is None or result.cost < best[0].cost:
                best = (result, dict(zip(names, values_of(result.x))))
        if best is None:
            raise ModelError(f"{self.source}: the {name} fit did not converge")
        values = {key: float(value) for key, value in best[1].items()}
        residual = _relative_rms(function(s, **values), target,
                                 np.ones(target.size, bool))
        self.residuals[name] = residual
        if rename:
            values = {rename.get(key, key): value for key, value in values.items()}
        return values


def _capacitor(s, c):
    return s * c


def _relative_rms(model, measured, inside):
    return float(np.sqrt(np.mean(np.abs((model[inside] - measured[inside]) /
                                        measured[inside]) ** 2)))


def _capacitance(admittance, s, inside):
    return np.median(admittance[inside].imag / s[inside].imag)


def _positive(value, floor):
    return value if value > 0 else floor
