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
    assert network.c_fw == pytest.approx((two.c_fw + five.c_fw) / 3)
    assert network.c_fx == pytest.approx(two.c_fx + five.c_fx)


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
