"""Closed loop of the OFCC transimpedance amplifier."""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm, svd
from scipy.optimize import brentq

from measure import MeasureError, figures

from . import ModelError
from .network import network_of
from .ofcc import laplace

BOLTZMANN = 1.380649e-23

# sweeps of the transistor benches (ngspice "dec 40")
AC_SWEEP = (100e3, 10e9, 40)
REFERENCE_HZ = 1e6
NOISE_POINTS_PER_DECADE = 40
LOOP_SWEEP = (1e3, 1e12, 200)

# The step bench holds each level for 50 ns, so overshoot is judged over that window.
STEP_WINDOW_S = 50e-9
STEP_POINTS = 5000

# unknowns of one half
X, PAIR, MIRROR, Z, ZF, CC, BUFFER, W = range(8)
SIZE = 8


@dataclass
class Half:
    """G + sC of one half, with the right-hand sides of its inputs."""
    g: np.ndarray
    c: np.ndarray
    ofcc: object
    network: object

    def solve(self, frequency, rhs):
        """Node vector for each column of rhs (rows SIZE, or SIZE x frequency)."""
        s = laplace(frequency)
        matrix = self.g[None] + s[:, None, None] * self.c[None]
        rhs = np.asarray(rhs, dtype=complex)
        if rhs.ndim == 2:
            rhs = np.broadcast_to(rhs[None], (s.size,) + rhs.shape)
        else:
            rhs = np.moveaxis(rhs, -1, 0)
        return np.linalg.solve(matrix, rhs)


def _tau(pole_hz):
    return 0.0 if np.isinf(pole_hz) else 1 / (2 * np.pi * pole_hz)


def _branch(g, c, node, inner, resistance, capacitance):
    """A capacitor in series with a resistor from node to ground, inner node between."""
    g[inner, inner] = 1.0
    g[inner, node] = -1.0
    c[inner, inner] = resistance * capacitance
    c[node, inner] += capacitance


def assemble(ofcc, network, c_in, g_in, loop_broken=False):
    """Nodal equations of one half: KCL at X, Z, W plus a row per pole or branch."""
    g = np.zeros((SIZE, SIZE))
    c = np.zeros((SIZE, SIZE))
    g_f = 1 / network.r_f

    # sum the currents leaving X
    g[X, PAIR] = 1.0
    g[X, X] = g_in + g_f
    g[X, W] = -g_f
    c[X, X] = ofcc.c_x + network.c_fx + c_in

    # set the X pair current through R_X + s L_X
    g[PAIR, PAIR] = 1.0
    c[PAIR, PAIR] = ofcc.l_x / ofcc.r_x
    g[PAIR, X] = -1 / ofcc.r_x

    # add the mirror pole
    g[MIRROR, MIRROR] = 1.0
    c[MIRROR, MIRROR] = _tau(ofcc.f_alpha)
    if not loop_broken:
        g[MIRROR, PAIR] = -ofcc.alpha0

    # sum the currents leaving Z
    g[Z, Z] = 1 / ofcc.r_z
    c[Z, Z] = ofcc.c_z
    g[Z, MIRROR] = 1.0
    _branch(g, c, Z, ZF, ofcc.r_zf, ofcc.c_zf)
    if ofcc.cc_enabled:
        _branch(g, c, Z, CC, ofcc.r_cc, ofcc.c_c)
    else:
        g[CC, CC] = 1.0

    # add the buffer pole
    g[BUFFER, BUFFER] = 1.0
    c[BUFFER, BUFFER] = _tau(ofcc.f_b)
    g[BUFFER, Z] = -ofcc.a_b0

    # Scale the W row by R_W, so that R_W = 0 is an ideal buffer.
    g[W, W] = 1 + ofcc.r_w * g_f
    g[W, X] = -ofcc.r_w * g_f
    g[W, BUFFER] = -1.0
    c[W, W] = ofcc.r_w * (ofcc.c_w + network.c_fw)
    return Half(g=g, c=c, ofcc=ofcc, network=network)


def _unit(row):
    vector = np.zeros(SIZE)
    vector[row] = 1.0
    return vector


def _fixture(params, c_pd, r_pd):
    c_pd = params.c_pd if c_pd is None else c_pd
    r_pd = params.r_pd if r_pd is None else r_pd
    if c_pd < 0 or r_pd <= 0:
        raise ModelError(f"photodiode c_pd {c_pd:g} F and r_pd {r_pd:g} Ohm are not usable")
    return c_pd, r_pd


def _main(params, setting, c_pd, r_pd, loop_broken=False):
    network, ofcc = network_of(params, setting)
    c_pd, r_pd = _fixture(params, c_pd, r_pd)
    g_pd = 0.0 if np.isinf(r_pd) else 1 / r_pd
    return assemble(ofcc, network, c_pd, g_pd, loop_broken)


def _frequency(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise ModelError("frequencies must be positive and finite")
    return frequency


def decade_sweep(start, stop, per_decade):
    """Points of an ngspice "dec" sweep, with the stop frequency added if it falls between."""
    count = int(np.floor(per_decade * np.log10(stop / start) + 1e-9))
    points = start * 10 ** (np.arange(count + 1) / per_decade)
    if points[-1] < stop * (1 - 1e-9):
        points = np.append(points, stop)
    return points


# Transfer functions

def transimpedance(params, setting, frequency, c_pd=None, r_pd=None):
    """H = -V_W / I_in of the main half, which is outp - outn per ampere into X."""
    frequency = _frequency(frequency)
    half = _main(params, setting, c_pd, r_pd)
    return -half.solve(frequency, _unit(X)[:, None])[:, W, 0]


def loop_gain(params, setting, frequency, c_pd=None, r_pd=None):
    """Return ratio of the mirror source, positive and large at low frequency."""
    frequency = _frequency(frequency)
    half = _main(params, setting, c_pd, r_pd, loop_broken=True)
    test = _unit(MIRROR) * half.ofcc.alpha0
    return -half.solve(frequency, test[:, None])[:, PAIR, 0]


def bandwidth(params, setting, c_pd=None, r_pd=None):
    """First -3 dB point below the 1 MHz value, on the ac bench's sweep."""
    frequency = decade_sweep(*AC_SWEEP)
    magnitude = np.abs(transimpedance(params, setting, frequency, c_pd, r_pd))
    return _minus_3db(frequency, magnitude, REFERENCE_HZ)


def _minus_3db(frequency, magnitude, reference):
    """The ac bench's own -3 dB measurement, so the model and the transistors are read alike."""
    try:
        return figures.bandwidth(frequency, magnitude, reference)
    except MeasureError as error:
        raise ModelError(f"the model response: {error}") from None


def ratio(params):
    """|H_5k| / |H_2k| at 1 MHz."""
    five, two = (abs(transimpedance(params, setting, [REFERENCE_HZ])[0])
                 for setting in ("5k", "2k"))
    if two == 0:
        raise ModelError("the 2k transimpedance is zero at 1 MHz")
    return float(five / two)


def phase_margin(params, setting, c_pd=None, r_pd=None):
    """180 deg plus the phase of the return ratio where its magnitude falls through 1."""
    frequency = decade_sweep(*LOOP_SWEEP)
    gain = loop_gain(params, setting, frequency, c_pd, r_pd)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ModelError(f"the {setting} loop gain is {magnitude[0]:.3g} at "
                         f"{frequency[0]:g} Hz, not above 1")
    crossed = np.nonzero(magnitude < 1)[0]
    if crossed.size == 0:
        raise ModelError(f"the {setting} loop gain stays above 1 up to {frequency[-1]:g} Hz")
    index = crossed[0]
    phase = np.unwrap(np.angle(gain[:index + 1]))

    # refine the crossing, then carry the unwrapped phase to it
    def excess(log_frequency):
        value = loop_gain(params, setting, [np.exp(log_frequency)], c_pd, r_pd)[0]
        return np.log(abs(value))

    crossing = np.exp(brentq(excess, np.log(frequency[index - 1]), np.log(frequency[index]),
                             xtol=1e-9))
    value = loop_gain(params, setting, [crossing], c_pd, r_pd)[0]
    angle = phase[-2] + np.angle(value / gain[index - 1])
    return float(180 + np.degrees(angle))


# Step response

def _state_space(half, rhs, output):
    """Reduce C x' + G x = rhs u to x' = A x + B u, y = E x + D u, for an index-1 system."""
    left, singular, right = svd(half.c)
    rank = int(np.count_nonzero(singular > 1e-12 * singular[0]))
    g = left.T @ half.g @ right.T
    b = left.T @ rhs
    e = output @ right.T
    g11, g12, g21, g22 = g[:rank, :rank], g[:rank, rank:], g[rank:, :rank], g[rank:, rank:]
    if rank < SIZE:
        try:
            elimination = np.linalg.solve(g22, np.column_stack([g21, b[rank:]]))
        except np.linalg.LinAlgError:
            elimination = np.full((SIZE - rank, rank + 1), np.nan)
        if not np.all(np.isfinite(elimination)):
            raise ModelError("the algebraic part of the loop equations is singular, so "
                             "the step response has no state-space form")
        g21_solved, b2_solved = elimination[:, :rank], elimination[:, rank]
    else:
        g21_solved, b2_solved = np.zeros((0, rank)), np.zeros(0)
    scale = 1 / singular[:rank]
    a = -scale[:, None] * (g11 - g12 @ g21_solved)
    b_reduced = scale * (b[:rank] - g12 @ b2_solved)
    e_reduced = e[:rank] - e[rank:] @ g21_solved
    d = e[rank:] @ b2_solved
    return a, b_reduced, e_reduced, d


def step(params, setting, time, amplitude=20e-6, c_pd=None, r_pd=None):
    """outp - outn after a current step of the given amplitude into X at time 0."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or np.any(np.diff(time) < 0) or np.any(time < 0):
        raise ModelError("step times must be a rising list from 0 on")
    half = _main(params, setting, c_pd, r_pd)
    a, b, e, d = _state_space(half, _unit(X), -_unit(W))
    order = a.shape[0]

    # exact zero-order hold of a constant input, from the exponential of [[A, B], [0, 0]]
    augmented = np.zeros((order + 1, order + 1))
    augmented[:order, :order] = a
    augmented[:order, order] = b
    state = np.zeros(order + 1)
    state[order] = 1.0
    output = np.empty(time.size)
    previous, cache = 0.0, {}
    for index, instant in enumerate(time):
        interval = instant - previous
        key = float(f"{interval:.12g}")
        if key not in cache:
            cache[key] = expm(augmented * interval)
        state = cache[key] @ state
        output[index] = e @ state[:order] + d
        previous = instant
    return amplitude * output


def overshoot_pct(params, setting, c_pd=None, r_pd=None):
    """Peak of the step response above its final value, in percent of the step."""
    final = transimpedance(params, setting, [1e-3], c_pd, r_pd)[0].real
    if final <= 0:
        raise ModelError(f"the {setting} transimpedance at DC is {final:g} Ohm, not positive")
    time = np.linspace(0, STEP_WINDOW_S, STEP_POINTS)
    response = step(params, setting, time, 1.0, c_pd, r_pd)
    return float(100 * max(response.max() - final, 0.0) / final)


# Noise

def _half_noise(half, noise, frequency, temperature, g_pd):
    """Output noise power density at W of one half, V^2/Hz, and its transimpedance."""
    ofcc, network = half.ofcc, half.network
    s = laplace(frequency)
    thermal = 4 * BOLTZMANN * temperature

    # drive the signal, e_n, i_nx, i_nz, network and leakage in turn
    rhs = np.zeros((SIZE, 6, frequency.size), dtype=complex)
    rhs[X, 0] = 1.0
    rhs[PAIR, 1] = -ofcc.beta(s) / ofcc.r_x
    rhs[X, 2] = 1.0
    rhs[Z, 3] = 1.0
    rhs[X, 4] = 1.0
    rhs[W, 4] = -ofcc.r_w
    rhs[X, 5] = 1.0
    output = half.solve(frequency, rhs)[:, W, :]
    power = np.stack([noise.density("e_n", frequency) ** 2,
                      noise.density("i_nx", frequency) ** 2,
                      noise.density("i_nz", frequency) ** 2,
                      thermal / network.r_f * np.ones(frequency.size),
                      thermal * g_pd * np.ones(frequency.size)], axis=-1)
    return np.sum(np.abs(output[:, 1:]) ** 2 * power, axis=-1), -output[:, 0]


def input_noise_density(params, setting, frequency, c_pd=None, r_pd=None):
    """Differential output noise of both halves over |H|, in A/rtHz.

    The replica's dummy capacitor is a fixed part, so it keeps the fixture's c_pd
    (plus the wire) when you change c_pd of the photodiode.
    """
    frequency = _frequency(frequency)
    network, ofcc = network_of(params, setting)
    c_pd, r_pd = _fixture(params, c_pd, r_pd)
    g_pd = 0.0 if np.isinf(r_pd) else 1 / r_pd

    main = assemble(ofcc, network, c_pd, g_pd)
    replica = assemble(ofcc, network, params.c_pd + params.c_dummy_wire, 0.0)
    main_power, signal = _half_noise(main, params.noise, frequency, params.temperature, g_pd)
    replica_power, _ = _half_noise(replica, params.noise, frequency, params.temperature, 0.0)
    return np.sqrt(main_power + replica_power) / np.abs(signal)


def input_noise(params, setting, fmin=1e3, fmax=120e6, c_pd=None, r_pd=None):
    """Integrated input noise in A rms, summed the way the noise bench does it."""
    if not 0 < fmin < fmax:
        raise ModelError(f"noise band {fmin:g} to {fmax:g} Hz is empty")
    frequency = decade_sweep(fmin, fmax, NOISE_POINTS_PER_DECADE)
    power = input_noise_density(params, setting, frequency, c_pd, r_pd) ** 2
    return float(np.sqrt(np.trapezoid(power, frequency)))
