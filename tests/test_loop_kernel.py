"""The compiled cycle loop against the Python loop that states it"""

import numpy as np

from model import run
from model.loop import Loop, Params, TEST_UNIT


def _params(corrected):
    params = run.with_unit_errors(Params.nominal(), 0.01, 3)
    if corrected:
        swing = np.linspace(-1.0, 1.0, 21)
        gain = params.amp1_dc_gain * (1 - 0.6 * swing ** 2)
        params = Params(**{**params.__dict__, "amp1_swing": swing, "amp1_gain": gain})
    return params


def _drive(count, seed):
    rng = np.random.default_rng(seed)
    vin = 0.45 * np.sin(2 * np.pi * 0.013 * np.arange(count)) + 0.01 * rng.standard_normal(count)
    tst = rng.choice([-1, 1], count)
    sel = rng.integers(0, 16, count)
    reset = np.zeros(count, dtype=int)
    reset[[n for n in (5, 700) if n < count]] = 3
    reset[[n for n in (1500,) if n < count]] = 1
    return vin, tst, sel, reset


def _both(params, blocks):
    kernel, python = Loop(params, seed=7), Loop(params, seed=7)
    for block, count in enumerate(blocks):
        vin, tst, sel, reset = _drive(count, block)
        trace_k, trace_p = [], []
        codes_k = kernel.run(vin, tst, sel, reset, trace=trace_k)
        codes_p = python.run(vin, tst, sel, reset, trace=trace_p, reference=True)
        assert np.array_equal(codes_k, codes_p)
        assert trace_k == trace_p
        assert kernel.state == python.state
        assert kernel.previous_index == python.previous_index


def test_same_codes_and_state_plain():
    _both(_params(False), [2000, 1, 777])


def test_same_codes_and_state_with_swing_gain():
    _both(_params(True), [2000, 513])


def test_diverged_loop_refused():
    params = _params(True)
    loop = Loop(params)
    loop.state = [0.0, 0.0, float("nan"), 0.0, 0.0, 0.0]
    try:
        loop.run(np.zeros(4), np.ones(4), np.full(4, TEST_UNIT))
    except FloatingPointError:
        return
    raise AssertionError("a state that is not a number ran on")
