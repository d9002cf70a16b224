"""Tests of the OFCC model."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

import model
from model import Parameters
from model.loop import BOLTZMANN
from model.network import network_of

CASES = Path(__file__).resolve().parent / "cases"
SYNTHETIC = CASES / "model_synthetic.json"
LOOPS = CASES / "model_loops.json"

sys.path.insert(0, str(CASES))
import make_model_cases  # noqa: E402


def load(path):
    return json.loads(path.read_text())


def loop_cases():
    return load(LOOPS)["cases"]


@pytest.fixture(scope="module")
def fitted():
    return model.fit(model.read_characterisation(SYNTHETIC))


def assert_close_tree(actual, expected, where=""):
    if isinstance(expected, dict):
        assert set(actual) == set(expected), f"{where}: keys differ"
        for key in expected:
            assert_close_tree(actual[key], expected[key], f"{where}.{key}")
    elif isinstance(expected, list):
        assert len(actual) == len(expected), f"{where}: lengths differ"
        for index, (left, right) in enumerate(zip(actual, expected)):
            assert_close_tree(left, right, f"{where}[{index}]")
    elif isinstance(expected, float):
        assert actual == pytest.approx(expected, rel=1e-12, abs=1e-300), where
    else:
        assert actual == expected, where


# Generated inputs

@pytest.mark.parametrize("path, build", [(SYNTHETIC, make_model_cases.synthetic_characterisation),
                                         (LOOPS, make_model_cases.loop_cases)])
def test_cases_match_their_generator(path, build):
    stored = load(path)
    assert stored["generated"] == make_model_cases.NOTE
    assert_close_tree(stored, json.loads(json.dumps(build())), path.name)


# Ideal loops of known response

@pytest.mark.parametrize("case", loop_cases(), ids=lambda case: case["name"])
def test_ideal_loop(case):
    params = Parameters.from_dict(case["parameters"])
    expected = case["expected"]
    print(f"{case['name']}: expecting {expected}")

    dc = abs(model.transimpedance(params, "2k", [1e3])[0])
    assert dc == pytest.approx(expected["dc_ohm"], rel=1e-6)
    assert model.bandwidth(params, "2k") == pytest.approx(expected["bandwidth_hz"], rel=0.02)
    assert model.overshoot_pct(params, "2k") == pytest.approx(expected["overshoot_pct"],
                                                              rel=0.03, abs=0.05)
    assert model.phase_margin(params, "2k") == pytest.approx(expected["phase_margin_deg"],
                                                             abs=0.5)


@pytest.mark.parametrize("case", loop_cases(), ids=lambda case: case["name"])
def test_ideal_step_settles_to_dc(case):
    params = Parameters.from_dict(case["parameters"])
    amplitude = 20e-6
    response = model.step(params, "2k", np.linspace(0, 50e-9, 501), amplitude)
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[-1] == pytest.approx(amplitude * case["expected"]["dc_ohm"], rel=1e-4)


def test_ideal_loop_noise_is_the_feedback_resistors():
    params = Parameters.from_dict(loop_cases()[0]["parameters"])
    r_f = params.network2k.r_f
    density = model.input_noise_density(params, "2k", [1e4, 1e6, 1e8])
    expected = np.sqrt(2 * 4 * BOLTZMANN * params.temperature / r_f)
    assert density == pytest.approx(expected, rel=1e-6)
    total = model.input_noise(params, "2k", 1e3, 120e6)
    assert total == pytest.approx(expected * np.sqrt(120e6 - 1e3), rel=1e-6)


def test_ideal_loop_gain_at_dc():
    case = loop_cases()[0]
    params = Parameters.from_dict(case["parameters"])
    expected = params.ccen1.r_z / (params.ccen1.r_x + params.network2k.r_f)
    assert model.loop_gain(params, "2k", [1.0])[0].real == pytest.approx(expected, rel=1e-6)


# Fits of a synthetic characterisation

@pytest.mark.parametrize("group", ["ccen0", "ccen1", "network2k", "network5k"])
def test_fit_recovers_parameters(fitted, group):
    truth = load(SYNTHETIC)["truth"][group]
    fitted_group = getattr(fitted, group)
    for name, value in truth.items():
        print(f"{group}.{name}: chosen {value:.6g}, fitted {getattr(fitted_group, name):.6g}")
        assert getattr(fitted_group, name) == pytest.approx(value, rel=0.01), f"{group}.{name}"


def test_fit_recovers_noise(fitted):
    frequency = fitted.noise.frequency
    truth = make_model_cases.noise_truth(frequency)
    assert fitted.noise.clamped == 0
    for name in ("e_n", "i_nx", "i_nz"):
        assert getattr(fitted.noise, name) == pytest.approx(truth[name], rel=0.01), name


def test_fit_reports_residuals(fitted):
    rows = {name: (value, unit) for name, value, unit in fitted.as_table()}
    assert rows["ccen0.r_x"][1] == "Ohm"
    assert rows["network5k.c_fw"][1] == "F"
    residuals = {name: value for name, (value, _) in rows.items() if name.startswith("residual.")}
    assert "residual.ccen1.cc_branch" in residuals
    assert "residual.network2k.c_fx" in residuals
    assert max(residuals.values()) < 1e-6
    assert fitted.temperature == pytest.approx(300.15)


def test_parameters_round_trip(fitted):
    copy = Parameters.from_dict(json.loads(json.dumps(fitted.to_dict())))
    frequency = np.geomspace(1e5, 1e9, 9)
    for setting in ("2k", "5k", "both"):
        assert model.transimpedance(copy, setting, frequency) == \
            pytest.approx(model.transimpedance(fitted, setting, frequency), rel=1e-12)


def test_both_switches_combine_the_networks(fitted):
    network, ofcc = network_of(fitted, "both")
    two, five = fitted.network2k, fitted.network5k
    assert ofcc.cc_enabled
    assert network.r_f == pytest.approx(two.r_f * five.r_f / (two.r_f + five.r_f))
    shares = ((2 * five.c_fw - two.c_fw) / 3, (2 * two.c_fw - five.c_fw) / 3)
    assert network.c_fw == pytest.approx(sum(shares))
    assert network.c_fx == pytest.approx(two.c_fx + five.c_fx)


# Closed loop against a direct solve of the synthetic truth

def truth_parts(setting):
    """Chosen OFCC and network of a setting, as plain numbers."""
    truth = load(SYNTHETIC)["truth"]
    ofcc = truth["ccen0" if setting == "5k" else "ccen1"]
    if setting == "both":
        two, five = truth["network2k"], truth["network5k"]
        shares = ((2 * five["c_fw"] - two["c_fw"]) / 3, (2 * two["c_fw"] - five["c_fw"]) / 3)
        network = {"r_f": 1 / (1 / two["r_f"] + 1 / five["r_f"]), "c_fw": sum(shares),
                   "c_fx": two["c_fx"] + five["c_fx"]}
    else:
        network = truth[f"network{setting}"]
    return ofcc, network


def direct_solve(setting, frequency, c_in, g_in, sources):
    """Node voltages of X, Z and W and the pair current, one set per source.

    The three node equations are written here from the relations as complex numbers,
    without the model's matrices. sources maps a name to the currents injected into X, Z
    and W, the voltage on Y and the mirror test current (which breaks the loop).
    """
    ofcc, network = truth_parts(setting)
    s = 2j * np.pi * frequency
    cc_on = setting != "5k"
    z_pair = ofcc["r_x"] + s * ofcc["l_x"]
    y_x = 1 / z_pair + s * ofcc["c_x"]
    y_z = (1 / ofcc["r_z"] + s * ofcc["c_z"] + s * ofcc["c_zf"] / (1 + s * ofcc["r_zf"] * ofcc["c_zf"])
           + (s * ofcc["c_c"] / (1 + s * ofcc["r_cc"] * ofcc["c_c"]) if cc_on else 0))
    mirror = ofcc["alpha0"] / (1 + s / (2 * np.pi * ofcc["f_alpha"]))
    follower = ofcc["beta0"] / (1 + s / (2 * np.pi * ofcc["f_beta"]))
    buffer = ofcc["a_b0"] / (1 + s / (2 * np.pi * ofcc["f_b"]))
    g_f = 1 / network["r_f"]
    y_w = 1 / ofcc["r_w"] + s * (ofcc["c_w"] + network["c_fw"])
    results = {}
    for name, (i_x, i_z, i_w, v_y, test) in sources.items():
        closed = 0.0 if test else 1.0
        matrix = np.zeros((frequency.size, 3, 3), dtype=complex)
        rhs = np.zeros((frequency.size, 3), dtype=complex)

        # X node with the pair, the network and the photodiode
        matrix[:, 0, 0] = y_x + s * (network["c_fx"] + c_in) + g_in + g_f
        matrix[:, 0, 2] = -g_f
        rhs[:, 0] = i_x + follower * v_y / z_pair

        # Z node fed by the mirror
        matrix[:, 1, 0] = closed * mirror / z_pair
        matrix[:, 1, 1] = y_z
        rhs[:, 1] = i_z + closed * mirror * follower * v_y / z_pair - mirror * test

        # W node driven by the buffer through R_W
        matrix[:, 2, 0] = -g_f
        matrix[:, 2, 1] = -buffer / ofcc["r_w"]
        matrix[:, 2, 2] = y_w + g_f
        rhs[:, 2] = i_w
        nodes = np.linalg.solve(matrix, rhs[..., None])[..., 0]
        pair = (nodes[:, 0] - follower * v_y) / z_pair
        results[name] = {"x": nodes[:, 0], "z": nodes[:, 1], "w": nodes[:, 2], "pair": pair}
    return results


CHECK_HZ = np.geomspace(1e5, 3e9, 61)


def fixture():
    data = load(SYNTHETIC)["fixture"]
    return data["c_pd"], 1 / data["r_pd"], data["c_pd"] + data["c_dummy_wire"]


@pytest.mark.parametrize("setting", ["2k", "5k", "both"])
def test_transimpedance_matches_direct_solve(fitted, setting):
    c_pd, g_pd, _ = fixture()
    expected = -direct_solve(setting, CHECK_HZ, c_pd, g_pd,
                             {"signal": (1, 0, 0, 0, 0)})["signal"]["w"]
    actual = model.transimpedance(fitted, setting, CHECK_HZ)
    error = np.abs(actual / expected - 1)
    print(f"{setting}: worst H error {error.max():.2e} at {CHECK_HZ[error.argmax()]:.3g} Hz")
    assert error.max() < 0.01


@pytest.mark.parametrize("setting", ["2k", "5k", "both"])
def test_loop_gain_matches_direct_solve(fitted, setting):
    c_pd, g_pd, _ = fixture()
    broken = direct_solve(setting, CHECK_HZ, c_pd, g_pd, {"test": (0, 0, 0, 0, 1)})["test"]
    expected = -broken["pair"]
    actual = model.loop_gain(fitted, setting, CHECK_HZ)
    error = np.abs(actual / expected - 1)
    print(f"{setting}: worst T error {error.max():.2e} at {CHECK_HZ[error.argmax()]:.3g} Hz")
    assert error.max() < 0.01


@pytest.mark.parametrize("setting", ["2k", "5k", "both"])
def test_input_noise_matches_direct_solve(fitted, setting):
    c_pd, g_pd, c_replica = fixture()
    frequency = fitted.noise.frequency[(fitted.noise.frequency >= 1e4) &
                                       (fitted.noise.frequency <= 1e9)]
    truth = make_model_cases.noise_truth(frequency)
    _, network = truth_parts(setting)
    thermal = 4 * BOLTZMANN * fitted.temperature
    sources = {"signal": (1, 0, 0, 0, 0), "e_n": (0, 0, 0, 1, 0), "i_nx": (1, 0, 0, 0, 0),
               "i_nz": (0, 1, 0, 0, 0), "network": (1, 0, -1, 0, 0)}
    powers = {"e_n": truth["e_n"] ** 2, "i_nx": truth["i_nx"] ** 2, "i_nz": truth["i_nz"] ** 2,
              "network": thermal / network["r_f"]}

    # add both halves, the leakage in the main one only
    main = direct_solve(setting, frequency, c_pd, g_pd, sources)
    replica = direct_solve(setting, frequency, c_replica, 0.0, sources)
    total = np.abs(main["i_nx"]["w"]) ** 2 * thermal * g_pd
    for half in (main, replica):
        total = total + sum(np.abs(half[name]["w"]) ** 2 * power
                            for name, power in powers.items())
    expected = np.sqrt(total) / np.abs(main["signal"]["w"])
    actual = model.input_noise_density(fitted, setting, frequency)
    error = np.abs(actual / expected - 1)
    print(f"{setting}: worst noise error {error.max():.2e} at {frequency[error.argmax()]:.3g} Hz")
    assert error.max() < 0.01


def test_front_end_figures_are_plausible(fitted):
    for setting, r_f in (("2k", 2.3e3), ("5k", 5.4e3)):
        dc = abs(model.transimpedance(fitted, setting, [1e3])[0])
        bandwidth = model.bandwidth(fitted, setting)
        margin = model.phase_margin(fitted, setting)
        noise = model.input_noise(fitted, setting)
        print(f"{setting}: {dc:.1f} Ohm, {bandwidth / 1e6:.1f} MHz, {margin:.1f} deg, "
              f"{noise * 1e9:.1f} nA rms")
        assert 0.9 * r_f < dc < r_f
        assert 10e6 < bandwidth < 2e9
        assert 0 < margin < 180
        assert 1e-9 < noise < 1e-6
    assert model.ratio(fitted) == pytest.approx(5.4 / 2.3, rel=0.05)


@pytest.mark.parametrize("setting", ["2k", "5k", "both"])
def test_fitted_step_settles_to_dc(fitted, setting):
    amplitude = 20e-6
    dc = model.transimpedance(fitted, setting, [1e3])[0].real
    response = model.step(fitted, setting, np.linspace(0, 50e-9, 2001), amplitude)
    print(f"{setting}: {response[-1] * 1e3:.4f} mV after 50 ns, {amplitude * dc * 1e3:.4f} mV at DC")
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[-1] == pytest.approx(amplitude * dc, rel=1e-3)


def test_unknown_setting_fails(fitted):
    with pytest.raises(model.ModelError, match="unknown setting '10k'"):
        model.transimpedance(fitted, "10k", [1e6])


# Broken characterisation files

def test_missing_file_fails(tmp_path):
    path = tmp_path / "characterisation.json"
    with pytest.raises(model.ModelError, match="characterisation.json: characterisation file "
                                               "not found"):
        model.read_characterisation(path)


def test_bad_json_fails(tmp_path):
    path = tmp_path / "characterisation.json"
    path.write_text(SYNTHETIC.read_text()[:5000])
    with pytest.raises(model.ModelError, match="not a readable JSON file"):
        model.read_characterisation(path)


def drop_key(data):
    del data["ccen0"]["yx"]


def shorten(data):
    data["ccen1"]["z_from_iz"]["re"].pop()


def not_finite(data):
    data["network5k"]["y_fb"]["im"][3] = float("nan")


def wrong_format(data):
    data["format"] = "ofcc-characterisation 2"


def falling(data):
    data["frequency"][4], data["frequency"][5] = data["frequency"][5], data["frequency"][4]


def noise_short(data):
    data["noise"]["vx_open"] = data["noise"]["vx_open"][:-2]


def text_value(data):
    data["fixture"]["c_pd"] = "0.5p"


@pytest.mark.parametrize("change, message", [
    (drop_key, "missing key ccen0.yx"),
    (shorten, "ccen1.z_from_iz.re has 140 values"),
    (not_finite, "network5k.y_fb.im holds 1 non-finite values"),
    (wrong_format, "format is 'ofcc-characterisation 2'"),
    (falling, "frequency is not positive and rising"),
    (noise_short, "noise.vx_open has 59 values"),
    (text_value, "fixture.c_pd is not a number"),
], ids=lambda item: getattr(item, "__name__", None))
def test_garbled_file_fails(tmp_path, change, message):
    data = load(SYNTHETIC)
    change(data)
    path = tmp_path / "characterisation.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError) as caught:
        model.read_characterisation(path)
    print(caught.value)
    assert str(path) in str(caught.value)
    assert message in str(caught.value)


def test_reversed_network_fails(tmp_path):
    data = load(SYNTHETIC)
    response = data["network2k"]["x_from_vfb"]
    response["re"] = [-value for value in response["re"]]
    with pytest.raises(model.ModelError, match="network2k.x_from_vfb"):
        model.fit(model.charfile.validate(data, "reversed.json"))
