"""Tests of the fixed-point calibration"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import calibration as cal  # noqa: E402

LEN_LOG2 = 10
HOLD_LOG2 = 5
WINDOW = 1 << LEN_LOG2
START = 2 + cal.SKIP

# sum of |r| over one window: 64 chop periods of 2 (125 + 106 + 71 + 25)
ABS_SUM = 64 * 1308
TEST_CCF = cal.ONE * ABS_SUM
EXPECT = TEST_CCF // WINDOW


def reference_signs(cycles, lag=2):
    count = np.maximum(np.arange(cycles) - START, 0)
    return np.sign(cal.Schedule(LEN_LOG2, HOLD_LOG2, lag, 1).reference(count)), count


def run_windows(levels, expect=EXPECT):
    """Run one code level a window, the code following the sign of the reference

    A level of +1 gives code 8 where r > 0 and 7 where r < 0, so e r = 2^14 |r|
    while every factor is zero. Level (window, periods) pairs flip the sign in
    the first chop periods of that window.
    """
    cycles = START + WINDOW * len(levels) + 64
    signs, count = reference_signs(cycles)
    window = count // WINDOW
    position = count % WINDOW
    weight = np.ones(cycles, np.int64)
    for index, (level, flipped) in enumerate(levels):
        inside = (window == index) & (np.arange(cycles) >= START)
        weight[inside] = level
        weight[inside & (position < 16 * flipped)] *= -1
    codes = (15 + weight * signs) // 2

    calibration = cal.Calibration(len_log2=LEN_LOG2, hold_log2=HOLD_LOG2, sign=1, expect=expect)
    calibration.drive(np.zeros(cycles, bool))
    calibration.take(codes)
    return calibration


def test_table_and_schedule():
    assert list(cal.reference_table(1)) == [125, 106, 71, 25, -25, -71, -106, -125,
                                            -125, -106, -71, -25, 25, 71, 106, 125]
    schedule = cal.Schedule(LEN_LOG2, HOLD_LOG2, 2, 1)
    assert list(schedule.chop(np.arange(16))) == [1] * 4 + [-1] * 8 + [1] * 4

    # first PRBS bits from state 1, each pair of holds balanced
    holds = schedule.prbs(np.arange(0, 16 * 64, 32))
    assert list(holds[:6]) == [1, -1, -1, 1, -1, 1]
    assert np.all(holds[0::2] == -holds[1::2])
    assert list(schedule.prbs(np.array([-2, -1]))) == [1, 1]
    assert list(schedule.unit(np.array([0, 1024, 2048, 3072, 29 * 1024, 31 * 1024]))) == [15, 0, 15, 1, 14, 0]


def test_known_factor():
    # one chop period flipped of 64 in the unit window gives a ratio of 31/32
    calibration = run_windows([(1, 0), (1, 1), (1, 0), (1, 0)])
    window, unit, value, ccf = calibration.history[0]
    assert (window, unit) == (2, 0)
    assert ccf == (TEST_CCF, TEST_CCF * 62 // 64, TEST_CCF)
    assert value == -512
    assert calibration.factors[0] == -512


def test_clamp():
    high = run_windows([(1, 0), (3, 0), (1, 0), (1, 0)])
    low = run_windows([(1, 0), (-1, 0), (1, 0), (1, 0)])
    assert high.history[0][2] == cal.CLAMP
    assert low.history[0][2] == -cal.CLAMP
    assert high.factors[0] == cal.CLAMP and low.factors[0] == -cal.CLAMP


def test_bad_window():
    # a test-unit window of exactly a quarter of EXPECT passes, one period less fails
    quarter = run_windows([(1, 0), (1, 1), (1, 24), (1, 0)])
    below = run_windows([(1, 0), (1, 1), (1, 25), (1, 0)])
    assert quarter.history[0][3][2] == (EXPECT << LEN_LOG2) >> 2
    assert quarter.history[0][2] is not None
    assert below.history[0][2] is None
    assert below.factors[0] == 0

    # a wrong-signed test-unit correlation is refused as well
    wrong = run_windows([(-1, 0), (1, 1), (1, 0), (1, 0)])
    assert wrong.history[0][2] is None


def test_divide():
    assert cal.divide(1 << 20, (1 << 20) + 3 * 1024 + 5, 1 << 20, 0, 4) == 48
    assert cal.divide(1 << 20, (1 << 20) - 3 * 1024 - 5, 1 << 20, 0, 4) == -49
    assert cal.divide(1 << 20, -1, 1 << 20, 0, 4) == -cal.CLAMP
    assert cal.divide(3, 1, 3, 0, 4) == -cal.CLAMP
    assert cal.divide(0, 1, 3, 0, 4) is None


def plain_low_pass(values, state=0):
    out = []
    for value in values:
        out.append(state)
        state = (state + int(value)) >> 1
    return out, state


def test_low_pass_impulse():
    # an impulse halves every cycle, floored, so a negative one settles at -1
    impulse = np.zeros(12, np.int64)
    impulse[0] = 1000
    assert list(cal.low_pass(impulse)[0]) == [0, 500, 250, 125, 62, 31, 15, 7, 3, 1, 0, 0]
    assert list(cal.low_pass(-impulse)[0]) == [0, -500, -250, -125, -63, -32, -16, -8, -4, -2, -1, -1]
    assert cal.low_pass(-impulse)[1] == -1
    assert list(cal.low_pass(np.zeros(3, np.int64), 7)[0]) == [7, 3, 1]


def test_low_pass_blocks():
    # the chunked filter against a plain loop, over blocks of awkward lengths
    rng = np.random.default_rng(3)
    values = rng.integers(-15 * 2048, 15 * 2048 + 1, 5000)
    expected, final = plain_low_pass(values)
    state = 0
    parts = []
    edges = [0, 1, 2, 33, 64, 65, 1000, 1031, 1032, 4999, 5000]
    for first, last in zip(edges[:-1], edges[1:]):
        part, state = cal.low_pass(values[first:last], state)
        parts.append(part)
    assert list(np.concatenate(parts)) == expected
    assert state == final


def unit_signs(codes, tst, sel):
    """Unit bits as +1/-1, one row a cycle, as the multiplexer sets them"""
    signs = np.where(np.arange(15)[None, :] < np.asarray(codes)[:, None], 1, -1)
    signs = np.concatenate((signs, np.zeros((len(codes), 1), np.int64)), axis=1)
    for cycle, (test, unit) in enumerate(zip(tst, sel)):
        if unit != cal.TEST_UNIT:
            signs[cycle, cal.TEST_UNIT] = signs[cycle, unit]
        signs[cycle, unit] = test
    return signs


def test_filtered_output_and_forms_agree():
    # y is 2^F times its code bits plus the low-passed test bit and factor part,
    # whose filter starts from the reset stage's test bit of -1
    cycles = 3600
    rng = np.random.default_rng(5)
    factors = np.append(rng.integers(-cal.CLAMP, cal.CLAMP + 1, 15), 0)
    codes = rng.integers(0, 16, cycles)
    pd = np.zeros(cycles, bool)
    pd[1500:1540] = True
    parameters = dict(len_log2=LEN_LOG2, hold_log2=HOLD_LOG2, lag=2, sign=1, expect=2000)

    calibration = cal.Calibration(**parameters)
    calibration.factors[:] = factors
    tst, sel = calibration.drive(pd)
    y = calibration.take(codes)

    signs = unit_signs(codes, tst, sel)
    filtered, _ = plain_low_pass(cal.ONE * tst.astype(np.int64) + signs @ factors, -cal.ONE // 2)
    assert list(y) == list(cal.ONE * (signs.sum(axis=1) - tst.astype(np.int64)) + np.array(filtered))

    # the first three window correlations from e, the carrier of t left out
    carried = tst * factors[sel]
    filtered_e, _ = plain_low_pass(signs @ factors - carried)
    code_part = cal.ONE * (signs.sum(axis=1) - tst) + np.array(filtered_e)
    count = calibration.active_index
    active = np.r_[np.diff(count) > 0, False]
    reference = calibration.schedule.reference(count)
    ccf = tuple(int(np.sum((code_part * reference)[active & (count >> LEN_LOG2 == window)]))
                for window in range(3))
    assert calibration.history[0][3] == ccf

    # The pin reference from the same factors, two cycles late, frozen cycles
    # included. Its first step filters the reset stage, so the factors are set
    # after it, as they are still zero there in the logic.
    reference = cal.PinReference(**parameters)
    words = cal.thermometer(codes)
    pin_y = [reference.step(int(pd[0]), int(words[0]))["y"]]
    reference.factors = [int(value) for value in factors]
    pin_y += [reference.step(int(pd[cycle]), int(words[cycle]))["y"] for cycle in range(1, cycles)]
    assert pin_y[2:] == list(y[:-2])


def toy_loop(calibration, pd, blocks, seed=1):
    """A stand-in code stream that follows the test bit two cycles late with unit gains"""
    rng = np.random.default_rng(seed)
    gains = 1 + 0.02 * rng.standard_normal(16)
    codes, ys = [], []
    previous = [0, 0]
    start = 0
    for size in blocks:
        tst, sel = calibration.drive(pd[start:start + size])
        block = np.empty(size, np.int64)
        for cycle in range(size):
            drift = previous[-2] * gains[sel[cycle]] + 0.3 * rng.standard_normal()
            block[cycle] = 7 + rng.integers(0, 2) + int(drift > 0)
            previous.append(int(tst[cycle]))
        ys.append(calibration.take(block))
        codes.append(block)
        start += size
    return np.concatenate(codes), np.concatenate(ys)


def test_pin_reference_agrees():
    cycles = 24000
    pd = np.zeros(cycles, bool)
    for start, length in [(3000, 37), (5200, 1), (7258, 30), (9000, 500), (15000, 3)]:
        pd[start:start + length] = True
    blocks = [1000, 3, 7000, 1, cycles - 8004]
    parameters = dict(len_log2=LEN_LOG2, hold_log2=HOLD_LOG2, lag=2, sign=1, expect=2000)

    calibration = cal.Calibration(**parameters)
    drive = []
    original = calibration.drive

    def record(block):
        tst, sel = original(block)
        drive.append((tst, sel))
        return tst, sel

    calibration.drive = record
    codes, y = toy_loop(calibration, pd, blocks)
    tst = np.concatenate([pair[0] for pair in drive])
    sel = np.concatenate([pair[1] for pair in drive])
    assert sum(value is not None for _, _, value, _ in calibration.history) >= 5

    pin_tst, pin_sel, pin_y, rotation, writes = cal.pin_reference(
        pd, cal.thermometer(codes), **parameters)
    assert np.array_equal(2 * pin_tst - 1, tst)
    assert np.array_equal(pin_sel, sel)
    assert np.array_equal(pin_y[2:], y[:-2])
    assert [(unit, value) for _, unit, value in writes] == [
        (unit, value) for _, unit, value, _ in calibration.history if value is not None]


def test_drive_and_take_alternate():
    calibration = cal.Calibration(len_log2=LEN_LOG2, hold_log2=HOLD_LOG2, expect=EXPECT)
    with pytest.raises(RuntimeError):
        calibration.take(np.zeros(4, np.int64))
    calibration.drive(np.zeros(4, bool))
    with pytest.raises(ValueError):
        calibration.take(np.zeros(3, np.int64))


def read_case(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith("# generated by tb/make_cases.py")
    word, *numbers = lines[1].split()
    assert word == "parameters"
    len_log2, hold_log2, lag, sign, expect, d_div, cycles = (int(number) for number in numbers)
    assert lines[-1] == f"end {cycles}" and len(lines) == cycles + 3
    rows = [line.split() for line in lines[2:-1]]
    parameters = dict(len_log2=len_log2, hold_log2=hold_log2, lag=lag, sign=sign, expect=expect,
                      d_div=d_div)
    return parameters, rows


CASES = sorted(name for name in os.listdir(os.path.join(os.path.dirname(__file__), "cases"))
               if name.startswith("cal_"))


@pytest.mark.parametrize("name", CASES)
def test_case_matches_pin_reference(name):
    # every committed case file must still follow the pin reference
    parameters, rows = read_case(os.path.join(os.path.dirname(__file__), "cases", name))
    control = np.array([int(row[0], 16) for row in rows])
    q = np.array([int(row[1], 16) for row in rows])
    tst, sel, y, rotation, writes = cal.pin_reference(control & 1, q, (control & 2) > 0, **parameters)
    assert [int(row[2], 16) for row in rows] == list(tst)
    assert [int(row[3], 16) for row in rows] == [1 << unit for unit in sel]
    assert [int(row[4], 16) for row in rows] == list(y & 0xFFFFF)
    assert [int(row[5], 16) for row in rows] == list(rotation)
    changes = [(cycle, int(row[6], 16), int(row[7], 16)) for cycle, row in enumerate(rows) if len(row) == 8]
    assert changes == [(cycle, unit, value & 0xFFFF) for cycle, unit, value in writes]
