"""Tests of the loop model"""

import dataclasses
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import run  # noqa: E402
from model.loop import RESET_INT1, RESET_INT2, TEST_UNIT, Loop, Params  # noqa: E402


def ideal_params():
    # fast, high-gain op-amps, Rin matched to the units, no delay, no resonator and no noise
    return dataclasses.replace(
        Params.nominal(), rin=148e3 / 15, delay=0.0, rg=1e30, noise=0.0,
        amp1_dc_gain=1e6, amp1_ugf=20e9, amp1_pole2=60e9,
        amp2_dc_gain=1e6, amp2_ugf=20e9, amp2_pole2=60e9)


def toggling(cycles):
    return np.where(np.arange(cycles) % 2 == 0, 1, -1)


@pytest.mark.parametrize("vd, ideal", [(-0.25, 3.75), (0.0, 7.5), (0.25, 11.25)])
def test_ideal_loop_dc_codes(vd, ideal):
    cycles = 16384
    loop = Loop(ideal_params())
    codes = loop.run(np.full(cycles, vd), toggling(cycles), np.full(cycles, TEST_UNIT))
    print(f"vd {vd}: mean code {codes[512:].mean():.4f}")
    assert abs(codes[512:].mean() - ideal) < 0.005


def test_nominal_coefficients():
    coefficients = Params.nominal().coefficients()
    assert coefficients["k1"] == pytest.approx(1.0, abs=0.01)
    assert coefficients["k2"] == pytest.approx(2.1, abs=0.01)
    assert coefficients["k0"] == pytest.approx(1.08, abs=0.01)


def euler_cycles(loop, vin, codes, tst, sel, steps=20000):
    # the same equations in fine Euler steps, with the model's codes, from the same start
    a, b, jump = loop.continuous
    params = loop.params
    period = loop.period
    switch = math.ceil((period / 2 + params.delay) / period * steps)
    ru1, ru2, celd = map(np.asarray, (params.ru1, params.ru2, params.celd))

    def drives(code, test, unit_sel):
        bits = np.where(np.arange(15) < code, 1.0, -1.0)
        units = np.append(bits, test)
        if unit_sel != TEST_UNIT:
            units[unit_sel], units[TEST_UNIT] = test, bits[unit_sel]
        return params.vref1 * units @ (1 / ru1), params.vref2 * bits @ (1 / ru2), params.vref2 * bits @ celd

    h = period / steps
    x = np.zeros(6)
    start = np.concatenate([[0.0], vin[:-1]])
    previous = drives(8, 1, TEST_UNIT)
    states = []
    for cycle in range(len(codes)):
        new = drives(codes[cycle], tst[cycle], sel[cycle])
        for step in range(steps):
            if step == switch:
                x = x + jump * (new[2] - previous[2])
            dac1, dac2, _ = previous if step < switch else new
            ramp = start[cycle] + (vin[cycle] - start[cycle]) * (step + 0.5) / steps
            x = x + h * (a @ x + b @ np.array([ramp, 0.0, dac1, dac2, 0.0]))
        previous = new
        states.append(x)
    return np.array(states)


def test_exact_step_matches_fine_euler():
    params = dataclasses.replace(Params.nominal(), noise=0.0)
    cycles = 6
    vin = np.linspace(0.05, 0.2, cycles)
    tst = toggling(cycles)
    sel = np.full(cycles, 3)
    loop = Loop(params)
    codes, states = [], []
    for cycle in range(cycles):
        codes.append(int(loop.run(vin[cycle:cycle + 1], tst[cycle:cycle + 1], sel[cycle:cycle + 1])[0]))
        states.append(list(loop.state))
    states = np.array(states)
    euler = euler_cycles(loop, vin, codes, tst, sel)
    error = np.abs(euler - states) / (np.abs(states).max(axis=0) + 1e-9)
    print(f"codes {codes}, largest error against Euler {error.max():.2e} of each state's range")
    assert len(set(codes)) > 1
    assert error.max() < 2e-3


def test_power_down_releases_int2_then_int1():
    pd, reset = run.power_down(0, 40, [(0, 5)])
    assert pd[:5].all() and not pd[5:].any()
    assert (reset[:21] & RESET_INT2).all() and not (reset[21:] & RESET_INT2).any()
    assert (reset[:22] & RESET_INT1).all() and not (reset[22:] & RESET_INT1).any()


def test_lag_constants_give_expected_correlation():
    correlation = run.lag_correlation(Params.nominal(), lags=[run.LAG - 1, run.LAG, run.LAG + 1], len_log2=15)
    signed = {lag: run.SIGN * value for lag, value in correlation.items()}
    print(f"test-unit correlation a cycle by lag: {signed}")
    assert signed[run.LAG] == max(signed.values())
    assert signed[run.LAG] == pytest.approx(run.EXPECT, rel=0.02)


def test_calibration_recovers_known_unit_errors():
    params = dataclasses.replace(Params.nominal(), noise=0.0)
    ru1 = np.array(params.ru1, float)
    ru1[3] /= 1.005
    ru1[9] /= 0.997
    params = dataclasses.replace(params, ru1=ru1)
    truth = run.unit_truth(ru1)
    source = run.tone(-6.0, 0.3e6, params.fs)
    cal, _ = run.calibrate(params, source, len_log2=16, hold_log2=11, record=0)
    factors = np.asarray(cal.factors[:TEST_UNIT], float) / (1 << run.FRACTION)
    print(f"factors in %: {np.round(factors * 100, 3)}")
    # a factor of two or a swapped sign is 0.3 % off at least
    assert factors[3] == pytest.approx(truth[3], abs=0.002)
    assert factors[9] == pytest.approx(truth[9], abs=0.002)
    assert np.sqrt(np.mean(np.delete(factors, [3, 9]) ** 2)) < 0.0015


def test_sndr_of_a_tone_in_known_noise():
    length = 1 << 20
    signal_bin = 8191
    amplitude, sigma = 1000.0, 2.0
    rng = np.random.default_rng(7)
    y = amplitude * np.sin(2 * math.pi * signal_bin * np.arange(length) / length) + sigma * rng.standard_normal(length)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * run.BAND / 32e6))
    assert run.sndr(y, signal_bin) == pytest.approx(expected, abs=0.2)


def test_sndr_refuses_short_or_garbled_records():
    length = 1 << 20
    y = np.sin(2 * math.pi * 8191 * np.arange(length) / length)
    with pytest.raises(run.RecordError):
        run.sndr(y[:length // 2], 4095)
    broken = y.copy()
    broken[1000] = np.nan
    with pytest.raises(run.RecordError):
        run.sndr(broken, 8191)
    with pytest.raises(run.RecordError):
        run.sndr(y, 20001)
    with pytest.raises(run.RecordError):
        run.sndr(y.reshape(2, -1), 8191)


def test_op_amp1_gain_table():
    # a flat table at the DC gain changes nothing, a falling gain adds third-order distortion
    length = 1 << 16
    source, signal_bin = run.coherent_tone(-1.0, 0.3e6, length)
    cycles = length + 4096
    base = dataclasses.replace(Params.nominal(), noise=0.0)
    swing = np.linspace(0, 0.4, 9)
    tables = {"none": base,
              "flat": dataclasses.replace(base, amp1_swing=swing, amp1_gain=np.full(9, base.amp1_dc_gain)),
              "falling": dataclasses.replace(base, amp1_swing=swing, amp1_gain=316 - 241 * np.linspace(0, 1, 9) ** 2)}
    hd3 = {}
    for name, params in tables.items():
        codes = Loop(params).run(source(0, cycles), toggling(cycles), np.full(cycles, TEST_UNIT))[4096:].astype(float)
        window = np.hanning(length + 1)[:-1]
        spectrum = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
        tone_power = spectrum[signal_bin - 1:signal_bin + 2].sum()
        hd3[name] = 10 * math.log10(spectrum[3 * signal_bin - 1:3 * signal_bin + 2].sum() / tone_power)
    print(f"HD3 in dBc: {hd3}")
    assert hd3["none"] < -90 and hd3["flat"] < -90
    assert -70 < hd3["falling"] < -50
