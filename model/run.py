"""Loop runs with the calibration"""

import dataclasses
import math

import numpy as np
from scipy import signal

from model.loop import RESET_INT1, RESET_INT2, TEST_UNIT, Loop

# Correlator constants found on the nominal loop by lag_correlation (test-unit window, -3 dBFS
# tone at 0.5 MHz, test bit chopped as in the product, 2^18 cycles): the lag that gives the largest
# correlation, the table sign that makes it positive, and its size a cycle, rounded down.
LAG = 2
SIGN = -1
EXPECT = 1314920

FRACTION = 14
FULL_SCALE = 0.5
TONE_DBFS = -3.0
BAND = 2e6
WAKE_INT2 = 16
WAKE_INT1 = 17
# cycles run after the last window so that its factor is written (the serial divider takes 960)
DIVIDER_MARGIN = 1024


class RecordError(ValueError):
    pass


# inputs, one sample a cycle at the end of the cycle

def tone(dbfs, frequency, fs=64e6):
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)

    def source(first, count):
        cycles = np.arange(first + 1, first + count + 1, dtype=float)
        return amplitude * np.sin(2 * math.pi * frequency / fs * cycles)
    return source


def coherent_tone(dbfs, near, record, fs=64e6):
    # odd bin nearest to the asked frequency over the record
    bin_number = int(round(near / fs * record))
    bin_number += 1 - bin_number % 2
    return tone(dbfs, bin_number * fs / record, fs), bin_number


def band_noise(dbfs, seed, fs=64e6, band=BAND):
    # Gaussian noise low-passed to the band, its rms that of a sine at dbfs
    sections = signal.butter(10, band / (fs / 2), output="sos")
    impulse = signal.sosfilt(sections, np.r_[1.0, np.zeros(1 << 14)])
    gain = FULL_SCALE / math.sqrt(2) * 10 ** (dbfs / 20) / math.sqrt(np.sum(impulse ** 2))
    rng = np.random.default_rng(seed)
    memory = {"state": np.zeros((sections.shape[0], 2)), "next": 0}

    def source(first, count):
        if first != memory["next"]:
            raise ValueError("band noise must be read in order")
        values, memory["state"] = signal.sosfilt(sections, rng.standard_normal(count), zi=memory["state"])
        memory["next"] = first + count
        return gain * values
    return source


def silence(first, count):
    return np.zeros(count)


# power-down and wake sequence

def power_down(first, count, events):
    # pd and the integrator resets for cycles first .. first + count - 1; events are (start, length)
    cycles = np.arange(first, first + count)
    pd = np.zeros(count, bool)
    reset = np.zeros(count, np.int8)
    for start, length in events:
        pd |= (cycles >= start) & (cycles < start + length)
        release = start + length
        reset[(cycles >= start) & (cycles < release + WAKE_INT2)] |= RESET_INT2
        reset[(cycles >= start) & (cycles < release + WAKE_INT1)] |= RESET_INT1
    return pd, reset


def unit_truth(ru1):
    # c_i = w_i / w_t - 1 of the fifteen code units, in test units
    weight = 1 / np.asarray(ru1, float)
    return weight[:TEST_UNIT] / weight[TEST_UNIT] - 1


def with_unit_errors(params, sigma, seed):
    # every DAC1 unit times (1 + a Gaussian error); seed None leaves the units as they are
    if seed is None:
        return params
    rng = np.random.default_rng(seed)
    ru1 = np.asarray(params.ru1, float) * (1 + sigma * rng.standard_normal(len(params.ru1)))
    return dataclasses.replace(params, ru1=ru1)


def calibrate(params, source, len_log2=20, hold_log2=13, rotations=2, record=1 << 20,
              events=(), drift=0.0, seed=0, block_log2=17, lag=LAG, sign=SIGN, expect=EXPECT,
              progress=None):
    # Run the loop and the calibration in blocks until the last factor of the given rotations is
    # written, then take a y record. drift scales every integrator gain by (1 + drift) over the
    # whole run, in steps of one block.
    from model.calibration import Calibration

    cal = Calibration(len_log2=len_log2, hold_log2=hold_log2, lag=lag, sign=sign, expect=expect)
    loop = Loop(params, seed=seed)
    block = 1 << min(block_log2, len_log2)
    length = 1 << len_log2
    # the last unit window of a rotation is closed by the test window after it
    windows = 30 * rotations + 1
    total = windows * length + sum(span for _, span in events) + DIVIDER_MARGIN + record
    state = {"first": 0}

    def step(count):
        first = state["first"]
        if drift:
            loop.configure(params.scaled(1 + drift * first / total))
        pd, reset = power_down(first, count, events)
        tst, sel = cal.drive(pd)
        codes = loop.run(source(first, count), tst, sel, reset)
        state["first"] = first + count
        return cal.take(codes)

    # calibration windows
    reported = 0
    while cal.window < windows:
        step(block)
        if progress and cal.window > reported:
            reported = cal.window
            progress(f"window {cal.window} of {windows} at cycle {state['first']}")

    # divider latency, then the record
    step(DIVIDER_MARGIN)
    window, unit, value, _ = cal.history[-1]
    if value is not None and cal.factors[unit] != value:
        raise RuntimeError(f"factor of unit {unit} from window {window} not written {DIVIDER_MARGIN} cycles on")
    parts = []
    taken = 0
    while taken < record:
        parts.append(step(min(block, record - taken)))
        taken += len(parts[-1])
    return cal, np.concatenate(parts) if parts else np.zeros(0, np.int64)


def chopped_test_bit(cycles, hold_log2, seed):
    # p held over each hold and balanced by pairs, times the chop of 16 cycles
    holds = (cycles >> hold_log2) + 2
    rng = np.random.default_rng(seed)
    pairs = rng.choice([-1, 1], size=(holds + 1) // 2)
    p = np.repeat(np.column_stack([pairs, -pairs]).ravel()[:holds], 1 << hold_log2)[:cycles]
    n = np.arange(cycles)
    chop = np.where((n + 4) % 16 < 8, 1, -1)
    return p, p * chop


def reference_table(sign=1):
    return sign * np.round(127 * np.cos(2 * math.pi * (np.arange(16) + 0.5) / 16)).astype(np.int64)


def lag_correlation(params, lags=range(6), len_log2=18, hold_log2=13, seed=0, source=None):
    # test-unit correlation a cycle against the lag, with the table's sign +1 and no factors
    cycles = 1 << len_log2
    source = source or tone(TONE_DBFS, 0.5e6)
    p, tst = chopped_test_bit(cycles, hold_log2, seed)
    loop = Loop(params, seed=seed)
    codes = loop.run(source(0, cycles), tst, np.full(cycles, TEST_UNIT)).astype(np.int64)
    code_part = (2 * codes - 15) << FRACTION
    table = reference_table()
    n = np.arange(cycles)
    result = {}
    for lag in lags:
        delayed = np.maximum(n - lag, 0)
        reference = p[delayed] * table[delayed % 16]
        result[lag] = float(np.sum(code_part * reference)) / cycles
    return result


# figures of a run

def sndr(y, signal_bin, fs=64e6, band=BAND, min_length=819200):
    # in-band SNDR of a coherent tone through a periodic Hann window; the tone fills bins
    # signal_bin - 1 to + 1, and the noise under them is the mean of the other in-band bins
    y = np.asarray(y)
    if y.ndim != 1 or len(y) < min_length:
        raise RecordError(f"record of {y.size} samples, {min_length} needed")
    if not np.issubdtype(y.dtype, np.number) or not np.all(np.isfinite(y)):
        raise RecordError("record holds values that are not finite numbers")
    band_bins = int(band / fs * len(y))
    if not 2 < signal_bin < band_bins - 1:
        raise RecordError("tone bin outside the band")
    values = y.astype(float)
    window = np.hanning(len(values) + 1)[:-1]
    level = (window * values).sum() / window.sum()
    spectrum = np.abs(np.fft.rfft((values - level) * window)) ** 2
    inband = spectrum[1:band_bins + 1]
    if np.argmax(inband) + 1 not in (signal_bin - 1, signal_bin, signal_bin + 1):
        raise RecordError("the largest in-band bin is not the tone")
    signal_power = spectrum[signal_bin - 1:signal_bin + 2].sum()
    others = np.r_[1:signal_bin - 1, signal_bin + 2:band_bins + 1]
    noise = spectrum[others].sum() * band_bins / len(others)
    return float(10 * math.log10(signal_power / noise))


def est_rms_pct(cal, truth):
    # rms error of the fifteen factors against the true c_i, in % of a unit
    factors = np.asarray(cal.factors[:TEST_UNIT], float) / (1 << FRACTION)
    return float(np.sqrt(np.mean((factors - np.asarray(truth)) ** 2)) * 100)


# agreement with the transistor DC benches

DC_RELEASE = 10e-9
DC_SETTLE = 32
DC_COUNT = 64


def dc_codes(params, vd, cycles, release=DC_RELEASE, seed=0):
    # Codes of a DC input from power-down, as in the transistor DC decks: pd high until release,
    # then the wake sequence's resets, the test bit toggling every cycle on the test unit.
    # codes[n] is the code sampled at the rising edge nT, which the decks read before edge n + 1.
    period = 1 / params.fs
    fall = int(math.ceil(release / period))
    _, reset = power_down(0, cycles, [(0, fall)])
    tst = np.where(np.arange(cycles) % 2 == 0, 1, -1)
    loop = Loop(params, seed=seed)
    return loop.run(np.full(cycles, float(vd)), tst, np.full(cycles, TEST_UNIT), reset)


def dc_mean_code(params, vd, release=DC_RELEASE, settle=DC_SETTLE, count=DC_COUNT, seed=0):
    # mean code over the transistor record's window: settle cycles from the release, then count
    period = 1 / params.fs
    first = int(math.ceil(release / period)) + settle
    codes = dc_codes(params, vd, first + count, release, seed)
    return float(codes[first:first + count].mean())
