"""Loop parameter readers"""

import numpy as np
import pytest

from model import params

FREQ = np.logspace(4, 9, 201)


def two_pole(dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * FREQ / pole1) * (1 + 1j * FREQ / pole2))


# open-loop gain
def test_open_loop_recovers_two_poles():
    gain = two_pole(300.0, 1e6, 250e6)
    dc_gain, ugf, pole2 = params.open_loop(FREQ, gain)
    exact = FREQ[np.argmin(np.abs(np.abs(gain) - 1))]
    assert dc_gain == pytest.approx(300.0, rel=1e-3)
    assert ugf == pytest.approx(exact, rel=0.03)
    assert pole2 == pytest.approx(250e6, rel=0.1)


def test_open_loop_refuses_a_wrong_sign():
    with pytest.raises(params.ParameterError):
        params.open_loop(FREQ, -two_pole(300.0, 1e6, 250e6))


def test_open_loop_refuses_a_gain_that_comes_back():
    gain = two_pole(300.0, 1e6, 250e6)
    gain[-5:] = 2.0
    with pytest.raises(params.ParameterError):
        params.open_loop(FREQ, gain)


def test_open_loop_refuses_no_crossing():
    with pytest.raises(params.ParameterError):
        params.open_loop(FREQ, np.full(FREQ.size, 10.0 + 0j))


# gain against swing
def test_swing_gain_of_a_cubic():
    x = np.linspace(-2e-3, 2e-3, 81)
    y = 300 * x - 2e6 * x ** 3
    swing, gain = params.swing_gain(y[::-1], x[::-1])
    assert np.all(np.diff(swing) > 0)
    assert gain[np.argmin(np.abs(swing))] == pytest.approx(300, rel=1e-3)
    assert gain[-1] < gain[len(gain) // 2]


# wrdata files
def test_read_columns_refuses_short_and_garbled(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("x a\n1 2\n2 3\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("x a\n" + "1 2\n" * 5 + "3 nonsense\n")
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("x a\n" + "1 2\n" * 8)
    for path, columns in ((short, 2), (garbled, 2), (wrong, 3)):
        with pytest.raises(params.ParameterError):
            params.read_columns(str(path), columns)


def test_read_params_needs_every_key():
    text = "param vref1 0.495\nparam vn_uv 57\n"
    assert params.read_params(text, "deck", ["vref1"])["vref1"] == pytest.approx(0.495)
    with pytest.raises(params.ParameterError):
        params.read_params(text, "deck", ["vref1", "input_step"])
    with pytest.raises(params.ParameterError):
        params.read_params("param vref1 nan\n", "deck", ["vref1"])


# corner lines of a deck's post
def test_deck_header_stops_at_the_netlist(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.lib models.lib mos_tt\n.temp 27\n.include cells.spice\nv1 a 0 1\n")
    header = params.deck_header(str(tmp_path), str(tmp_path / "cells.spice"))
    assert open(header).read() == "* run\n.lib models.lib mos_tt\n.temp 27\n"


def test_deck_header_refuses_a_deck_without_models_or_netlist(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.temp 27\n.include cells.spice\n")
    with pytest.raises(params.ParameterError):
        params.deck_header(str(tmp_path), str(tmp_path / "cells.spice"))
    (tmp_path / "run.sp").write_text("* run\n.lib models.lib mos_tt\n")
    with pytest.raises(params.ParameterError):
        params.deck_header(str(tmp_path), str(tmp_path / "cells.spice"))


# threshold search
def comparators(thresholds):
    def decide(index, guess):
        return guess > np.asarray(thresholds)
    return decide


def test_search_finds_each_threshold():
    nominal = (np.arange(15) - 7) / 15.0
    true = nominal + np.linspace(-0.09, 0.09, 15)
    found = params.search(comparators(true), nominal)
    assert np.all(np.abs(found - true) <= params.SEARCH_START / 2 ** (params.SEARCH_STEPS - 1))


def test_search_refuses_a_threshold_past_either_end():
    nominal = (np.arange(15) - 7) / 15.0
    for shift in (0.1, -0.1, 0.0955):
        true = nominal.copy()
        true[4] += shift
        with pytest.raises(params.ParameterError, match="threshold 4 "):
            params.search(comparators(true), nominal)


def test_search_refuses_a_short_answer():
    with pytest.raises(params.ParameterError):
        params.search(lambda index, guess: np.ones(14, bool), np.zeros(15))
