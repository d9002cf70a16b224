"""Benches of the average-photocurrent cancellation loop and the signal-strength output."""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from helpers import assert_fails, measure, rename, simulate, split_plots, write_plots
from measure import MeasureError, figures, raw as raw_file
from test_function import START as EYE_START, STOP as EYE_STOP, expected_eye
from test_loop import two_pole_margin

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# Transimpedance, high-pass and low-pass corners of tests/cases/dcc_ac.sp
BANDS = {
    ("2k", 20): (2e3, 19e3, 150e6), ("2k", 100): (2e3, 10e3, 140e6), ("2k", 250): (2e3, 6e3, 130e6),
    ("5k", 20): (5e3, 9e3, 110e6), ("5k", 100): (5e3, 22e3, 100e6), ("5k", 250): (5e3, 27e3, 90e6),
}
AC_STOP = 1e9

# Gain and poles of each loop in tests/cases/dcc_pm.sp
LOOPS = {
    ("2k", 20): (200, 20, 30e3), ("2k", 250): (600, 20, 40e3),
    ("5k", 20): (400, 20, 25e3), ("5k", 250): (1500, 20, 50e3),
}
PM_STOP = 1e8

# Settling times of tests/cases/dcc_settle.sp at stretch 1, and the stretch per setting
SETTLE_US = {"power": 94.0, "up": 70.0, "down": 81.0}
STRETCH = {"2k": 1.0, "5k": 1.5}
EVENTS = "0,300e-6,600e-6"
SETTLE_STOP = 900e-6

DC_STOP = 3.0
IPK = 100e-6
ENABLE = [(".control", "vdcc dcc_en 0 dc 3.3\n.control"),
          ("v(sel2k) v(sel5k)", "v(sel2k) v(sel5k) v(dcc_en)")]
# dcc_en tied to vdd, so it follows the ripple in the psrr stand-in's ac plots
RIPPLE_ENABLE = [(".control", "edcc dcc_en 0 vdd 0 1\n.control"),
                 ("v(sel2k) v(sel5k)", "v(sel2k) v(sel5k) v(dcc_en)")]


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """Simulate each deck of tests/cases once per set of replacements."""
    cache = {}

    def get(name, replacements=()):
        key = (name, tuple(replacements))
        if key not in cache:
            cache[key] = simulate(name, tmp_path_factory.mktemp(Path(name).stem), replacements)
        return cache[key]

    return get


def reorder(raw, size, order, path):
    """Write the plot groups of a raw file in another order."""
    blocks = split_plots(raw)
    groups = [blocks[index:index + size] for index in range(0, len(blocks), size)]
    return write_plots(path, [block for index in order for block in groups[index]])


def band_pass(rf, corner, pole):
    return lambda frequency: abs(rf * (1j * frequency / corner) / (1 + 1j * frequency / corner)
                                 / (1 + 1j * frequency / pole))


def band_edges(rf, corner, pole, reference=1e6):
    response = band_pass(rf, corner, pole)
    limit = response(reference) / np.sqrt(2)
    low = brentq(lambda frequency: response(frequency) - limit, 1, reference)
    high = brentq(lambda frequency: response(frequency) - limit, reference, 1e11)
    return low, high, response(reference)


# dcc_ac

AC_ORDERS = [("2k,5k", "20e-6,100e-6,250e-6", [0, 1, 2, 3, 4, 5]),
             ("5k,2k", "250e-6,100e-6,20e-6", [5, 4, 3, 2, 1, 0])]


@pytest.mark.parametrize("settings, currents, order", AC_ORDERS)
def test_highpass_and_bandwidth(deck, tmp_path, settings, currents, order):
    raw = reorder(deck("dcc_ac.sp"), 2, order, tmp_path / "dcc_ac.raw")
    result = measure("dcc_ac", raw, "--stop", AC_STOP, "--settings", settings,
                     "--currents", currents)
    assert result.returncode == 0, result.stderr
    figure = result.figures
    corners, bands = {}, {}
    for (setting, current), values in BANDS.items():
        low, high, level = band_edges(*values)
        corners[setting, current], bands[setting, current] = low, high
        print(f"{setting} at {current} uA: expect {low / 1e3:.3f} kHz, {high / 1e6:.2f} MHz")
        assert figure[f"hp_{current}_{setting}_khz"] == pytest.approx(low / 1e3, rel=0.01)
        assert figure[f"bw_{current}_{setting}_mhz"] == pytest.approx(high / 1e6, rel=0.01)
        assert figure[f"z_{current}_{setting}_kohm"] == pytest.approx(level / 1e3, rel=1e-3)
    assert figure["hp_khz"] == figure["hp_250_5k_khz"]
    assert figure["hp_khz"] == pytest.approx(corners["5k", 250] / 1e3, rel=0.01)
    assert figure["bw_mhz"] == figure["bw_100_5k_mhz"]


@pytest.mark.parametrize("settings, currents, order", AC_ORDERS)
def test_worst_at_other_currents(deck, tmp_path, settings, currents, order):
    raw = reorder(deck("dcc_ac.sp"), 2, order, tmp_path / "dcc_ac.raw")
    result = measure("dcc_ac", raw, "--stop", AC_STOP, "--settings", settings,
                     "--currents", currents, "--hp-at", "20e-6", "--bw-at", "20e-6,250e-6")
    assert result.returncode == 0, result.stderr
    assert result.figures["hp_khz"] == result.figures["hp_20_2k_khz"]
    assert result.figures["bw_mhz"] == result.figures["bw_250_5k_mhz"]


def test_worst_at_unlisted_current_fails(deck):
    result = measure("dcc_ac", deck("dcc_ac.sp"), "--stop", AC_STOP, "--hp-at", "30e-6")
    assert_fails(result, "--hp-at names 30 uA")


def test_failed_current_change_fails(deck):
    raw = deck("dcc_ac.sp", [("alterparam iavg=100e-6", "alterparam iavg=20e-6")])
    assert_fails(measure("dcc_ac", raw, "--stop", AC_STOP), "v(xdut.vi)", "must rise")


def test_groups_missing_fails(deck, tmp_path):
    damaged = write_plots(tmp_path / "dcc_ac.raw", split_plots(deck("dcc_ac.sp"))[:10])
    assert_fails(measure("dcc_ac", damaged, "--stop", AC_STOP), "expects plots", "5k@250u")


def test_highpass_of_one_pole():
    frequency = np.logspace(2, 8, 121)
    response = band_pass(1e3, 15e3, 1e9)(frequency)
    assert figures.highpass(frequency, response, 1e6) == pytest.approx(
        band_edges(1e3, 15e3, 1e9)[0], rel=0.005)


def test_highpass_without_corner_fails():
    frequency = np.logspace(3, 8, 51)
    response = 1 / (1 + 1j * frequency / 1e8)
    with pytest.raises(MeasureError, match="is the loop closed"):
        figures.highpass(frequency, np.abs(response), 1e6)


# dcc_range and rssi

DC_ORDERS = [("2k,5k", [0, 1]), ("5k,2k", [1, 0])]


def test_dc_sweep_plots(deck):
    binary = raw_file.read(deck("dcc_range.sp"))
    ascii_file = deck("dcc_range.sp", [("set appendwrite", "set appendwrite\nset filetype=ascii")])
    assert b"Values:" in ascii_file.read_bytes()
    text = raw_file.read(ascii_file)
    assert [plot.kind for plot in binary] == ["op", "dc", "op", "dc"]
    assert binary[1].names == ["v(v-sweep)", "v(outp)", "v(outn)"]
    assert binary[1].scale[[0, -1]] == pytest.approx([0.1, 3.0])
    for first, second in zip(binary, text):
        assert first.names == second.names
        np.testing.assert_allclose(second.data, first.data, rtol=1e-12, atol=1e-30)


@pytest.mark.parametrize("settings, order", DC_ORDERS)
def test_range_of_known_residual(deck, tmp_path, settings, order):
    raw = reorder(deck("dcc_range.sp"), 2, order, tmp_path / "dcc_range.raw")
    result = measure("dcc_range", raw, "--stop", DC_STOP, "--ipk", IPK, "--settings", settings)
    assert result.returncode == 0, result.stderr

    # the residual crosses 40 mV at 2.15 V and 2.35 V of drive
    assert result.figures["range_2k_ua"] == pytest.approx(215, rel=1e-4)
    assert result.figures["range_5k_ua"] == pytest.approx(235, rel=1e-4)
    assert result.figures["range_ua"] == result.figures["range_2k_ua"]


def test_range_outside_at_start(deck):
    result = measure("dcc_range", deck("dcc_range.sp"), "--stop", DC_STOP, "--ipk", IPK,
                     "--window", 1e-3)
    assert result.returncode == 0, result.stderr
    assert result.figures["range_2k_ua"] == pytest.approx(10, rel=1e-6)
    assert result.figures["range_ua"] == pytest.approx(10, rel=1e-6)


def test_range_inside_to_the_end_gives_the_end(deck):
    result = measure("dcc_range", deck("dcc_range.sp"), "--stop", DC_STOP, "--window", 0.3)
    assert result.returncode == 0, result.stderr
    assert "at least" in result.stderr
    assert result.figures["range_ua"] == pytest.approx(DC_STOP * 1e6, rel=1e-6)


def test_short_sweep_fails(deck):
    assert_fails(measure("dcc_range", deck("dcc_range.sp"), "--stop", 3.5), "stopped early")


@pytest.mark.parametrize("settings, order", DC_ORDERS)
def test_rssi_error(deck, tmp_path, settings, order):
    raw = reorder(deck("dcc_range.sp").parent / "rssi.raw", 2, order, tmp_path / "rssi.raw")
    result = measure("rssi", raw, "--stop", DC_STOP, "--ipk", IPK, "--settings", settings)
    assert result.returncode == 0, result.stderr

    # 0.97 I + 4 uA is worst at 10 uA, 1.05 I - 1 uA at 250 uA
    assert result.figures["err_2k_pct"] == pytest.approx(100 * 3.7 / 60, rel=1e-4)
    assert result.figures["err_5k_pct"] == pytest.approx(100 * 11.5 / 250, rel=1e-4)
    assert result.figures["err_pct"] == result.figures["err_2k_pct"]


def test_rssi_error_options(deck):
    raw = deck("dcc_range.sp").parent / "rssi.raw"
    result = measure("rssi", raw, "--stop", DC_STOP, "--ipk", IPK, "--from", 100e-6,
                     "--floor", 10e-6, "--ratio", 5)
    assert result.returncode == 0, result.stderr

    # half the reported current is about half the photocurrent off
    assert result.figures["err_2k_pct"] == pytest.approx(100 * (1 - (0.97 + 4 / 250) / 2), rel=1e-4)


def test_rssi_sweep_short_of_range_fails(deck):
    raw = deck("dcc_range.sp").parent / "rssi.raw"
    result = measure("rssi", raw, "--stop", DC_STOP, "--ipk", IPK, "--to", 400e-6)
    assert_fails(result, "does not cover")


@pytest.mark.parametrize("level, words", [("0", ["dcc_en low"]),
                                          ("0.5", ["v(dcc_en)", "neither high nor low"])])
def test_dcc_en_not_high_fails(deck, level, words):
    raw = deck("dcc_range.sp", [("enable=1", f"enable={level}")])
    assert_fails(measure("dcc_range", raw, "--stop", DC_STOP), *words)


def test_sweep_of_another_source_fails(deck, tmp_path):
    blocks = split_plots(deck("dcc_range.sp"))
    blocks[1] = rename(blocks[1], "v(v-sweep)", "i(i-sweep)")
    damaged = write_plots(tmp_path / "dcc_range.raw", blocks)
    assert_fails(measure("dcc_range", damaged, "--stop", DC_STOP), "not v-sweep")


def test_truncated_raw_fails(deck, tmp_path):
    damaged = tmp_path / "dcc_range.raw"
    damaged.write_bytes(deck("dcc_range.sp").read_bytes()[:-50])
    assert_fails(measure("dcc_range", damaged, "--stop", DC_STOP), "truncated")


def test_garbled_raw_fails(deck, tmp_path):
    blocks = split_plots(deck("dcc_range.sp"))
    blocks[3] = blocks[3].replace(b"No. Variables:", b"No. Varables:", 1)
    damaged = write_plots(tmp_path / "dcc_range.raw", blocks)
    assert_fails(measure("dcc_range", damaged, "--stop", DC_STOP), "unparsed header line")


# dcc_settle

@pytest.mark.parametrize("settings, order", DC_ORDERS)
def test_settling_after_each_event(deck, tmp_path, settings, order):
    raw = reorder(deck("dcc_settle.sp"), 1, order, tmp_path / "dcc_settle.raw")
    result = measure("dcc_settle", raw, "--stop", SETTLE_STOP, "--events", EVENTS,
                     "--settings", settings)
    assert result.returncode == 0, result.stderr
    for setting, stretch in STRETCH.items():
        for event, settle in SETTLE_US.items():
            expected = settle * stretch
            assert result.figures[f"settle_{event}_{setting}_us"] == pytest.approx(expected, rel=0.01)
    assert result.figures["settle_us"] == pytest.approx(SETTLE_US["power"] * STRETCH["5k"], rel=0.01)
    assert not result.stderr


def test_unsettled_output_gives_lower_bound(deck):
    raw = deck("dcc_settle.sp", [("tail=0", "tail=0.05")])
    result = measure("dcc_settle", raw, "--stop", SETTLE_STOP, "--events", EVENTS)
    assert result.returncode == 0, result.stderr
    assert result.figures["settle_down_2k_us"] == pytest.approx(300, rel=1e-6)
    assert result.figures["settle_up_2k_us"] == pytest.approx(70, rel=0.01)
    assert result.figures["settle_us"] == pytest.approx(300, rel=1e-6)
    assert "settle_down_2k_us is a lower bound" in result.stderr


@pytest.mark.parametrize("events, words", [("0,250e-6,600e-6", ["do not match --events"]),
                                           ("0,300e-6,700e-6", ["do not match --events"]),
                                           ("0,300e-6", ["exactly 3"])])
def test_events_off_the_deck_fail(deck, events, words):
    result = measure("dcc_settle", deck("dcc_settle.sp"), "--stop", SETTLE_STOP, "--events", events)
    assert_fails(result, *words)


def test_steps_in_reverse_fail(deck):
    raw = deck("dcc_settle.sp", [("300.5u 2.5 600u 2.5 600.5u 0.2", "300.5u 0.2 600u 0.2 600.5u 2.5")])
    result = measure("dcc_settle", raw, "--stop", SETTLE_STOP, "--events", EVENTS)
    assert_fails(result, "must step up")


# dcc_pm

PM_ORDERS = [("2k,5k", "20e-6,250e-6", [0, 1, 2, 3]), ("5k,2k", "250e-6,20e-6", [3, 2, 1, 0])]


@pytest.mark.parametrize("settings, currents, order", PM_ORDERS)
def test_margins_of_known_loops(deck, tmp_path, settings, currents, order):
    raw = reorder(deck("dcc_pm.sp"), 3, order, tmp_path / "dcc_pm.raw")
    result = measure("dcc_pm", raw, "--stop", PM_STOP, "--settings", settings, "--currents", currents)
    assert result.returncode == 0, result.stderr
    margins = {}
    for (setting, current), loop in LOOPS.items():
        margin, crossover = two_pole_margin(*loop)
        margins[setting, current] = margin
        print(f"{setting} at {current} uA: expect {margin:.2f} deg at {crossover / 1e3:.2f} kHz")
        assert result.figures[f"pm_{current}_{setting}_deg"] == pytest.approx(margin, abs=0.5)
        assert result.figures[f"fc_{current}_{setting}_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert result.figures["phase_margin_deg"] == pytest.approx(min(margins.values()), abs=0.5)


def test_positive_loop_reads_no_margin(deck):
    raw = deck("dcc_pm.sp", [("{-a0*1.1}", "{a0*1.1}")])
    result = measure("dcc_pm", raw, "--stop", PM_STOP)
    assert result.returncode == 0, result.stderr
    for (setting, current), loop in LOOPS.items():
        margin = two_pole_margin(*loop)[0]
        assert result.figures[f"pm_{current}_{setting}_deg"] == pytest.approx(margin - 180, abs=0.5)
    assert result.figures["phase_margin_deg"] <= 0


def test_loop_below_unity_fails(deck):
    raw = deck("dcc_pm.sp", [("{-a0*1.1}", "{-a0*1.1e-3}")])
    assert_fails(measure("dcc_pm", raw, "--stop", PM_STOP), "does not cross 1")


def test_held_point_off_balance_fails(deck):
    raw = deck("dcc_pm.sp", [("voutp outp 0 dc 1.5", "voutp outp 0 dc 1.51")])
    assert_fails(measure("dcc_pm", raw, "--stop", PM_STOP), "not held at the balance")


def test_signed_margin_of_negative_ratio():
    frequency = np.logspace(0, 7, 281)
    ratio = 100 / ((1 + 1j * frequency / 10) * (1 + 1j * frequency / 1e5))
    margin, crossover = figures.signed_phase_margin(frequency, ratio)
    reversed_margin, reversed_crossover = figures.signed_phase_margin(frequency, -ratio)
    assert reversed_crossover == pytest.approx(crossover)
    assert reversed_margin == pytest.approx(margin - 180, abs=1e-6)
    with pytest.raises(MeasureError, match="not positive"):
        figures.phase_margin(frequency, -ratio)


# dcc_vos and dcc_off

@pytest.mark.parametrize("currents, order", [("0,100e-6", [0, 1]), ("100e-6,0", [1, 0])])
def test_residual_offset(deck, tmp_path, currents, order):
    raw = reorder(deck("dcc_vos.sp"), 1, order, tmp_path / "dcc_vos.raw")
    result = measure("dcc_vos", raw, "--stop", 0, "--currents", currents)
    assert result.returncode == 0, result.stderr
    assert result.figures["vos_0_5k_mv"] == pytest.approx(12, rel=1e-6)
    assert result.figures["vos_100_5k_mv"] == pytest.approx(7, rel=1e-6)
    assert result.figures["vos_mv"] == result.figures["vos_0_5k_mv"]


def test_currents_in_the_wrong_order_fail(deck):
    result = measure("dcc_vos", deck("dcc_vos.sp"), "--stop", 0, "--currents", "100e-6,0")
    assert_fails(result, "must rise")


def test_loop_held_off(deck):
    raw = deck("dcc_vos.sp").parent / "dcc_off.raw"
    result = measure("dcc_off", raw, "--stop", 0)
    assert result.returncode == 0, result.stderr
    assert result.figures["vi_mv"] == pytest.approx(35, rel=1e-6)
    assert result.figures["sink_ua"] == pytest.approx(2.0, rel=1e-6)


def test_open_setting_elsewhere_fails(deck):
    result = measure("dcc_vos", deck("dcc_vos.sp"), "--stop", 0, "--settings", "open")
    assert_fails(result, "dcc_off alone")


# dcc_eye, dcc_noise and dcc_psrr on the decks of their plain benches

def test_eye_with_loop_enabled(deck):
    raw = deck("function.sp", ENABLE)
    result = measure("dcc_eye", raw, "--stop", EYE_STOP, "--start", EYE_START)
    assert result.returncode == 0, result.stderr
    assert result.figures["eye_2k_pct"] == pytest.approx(expected_eye(1), abs=0.2)
    assert result.figures["eye_pct"] == result.figures["eye_5k_pct"]


def test_eye_without_dcc_en_fails(runs):
    result = measure("dcc_eye", runs("function.sp"), "--stop", EYE_STOP, "--start", EYE_START)
    assert_fails(result, "no vector v(dcc_en)")


def test_noise_with_loop_enabled(deck):
    result = measure("dcc_noise", deck("noise.sp", ENABLE), "--stop", 1e9)
    assert result.returncode == 0, result.stderr
    expected = np.sqrt(4 * BOLTZMANN * KELVIN / 5e3 * (120e6 - 1e3)) * 1e9
    assert result.figures["irn_5k_na"] == pytest.approx(expected, rel=0.02)
    assert result.figures["irn_na"] == result.figures["irn_5k_na"]


def test_rejection_with_loop_enabled(deck):
    result = measure("dcc_psrr", deck("psrr.sp", RIPPLE_ENABLE), "--stop", 1e9)
    assert result.returncode == 0, result.stderr
    assert result.figures["rejection_2k_db"] == pytest.approx(40.0, abs=0.01)
    assert result.figures["rejection_db"] == pytest.approx(-20 * np.log10(0.02), abs=0.01)
