"""Background unit calibration, fixed point"""

import numpy as np

FRACTION = 14
ONE = 1 << FRACTION
CLAMP = 1 << (FRACTION - 3)
UNITS = 16
TEST_UNIT = 15
CHOP = 16
SKIP = 96
LFSR_PERIOD = (1 << 15) - 1
ROTATION = 30
ROTATION_MAX = 15
DIVIDER_CYCLES = 17 * 55 + 1
# cycles a chunk of the vectorised low pass, so that 2^K m fits in int64
LOW_PASS_CHUNK = 32


def _lfsr_bits():
    # x^15 + x^14 + 1 from state 1, one bit (the state's bit 0) a step
    bits = np.empty(LFSR_PERIOD, np.int8)
    state = 1
    for step in range(LFSR_PERIOD):
        bits[step] = state & 1
        feedback = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | feedback) & 0x7FFF
    return bits


LFSR_BITS = _lfsr_bits()


def reference_table(sign=1):
    """The correlator's 8-bit table, S round(127 cos(2 pi (m + 0.5) / 16))"""
    phase = 2 * np.pi * (np.arange(CHOP) + 0.5) / CHOP
    return sign * np.floor(127 * np.cos(phase) + 0.5).astype(np.int64)


def clamp(value):
    return max(-CLAMP, min(CLAMP, value))


def divide(ccf_before, ccf_unit, ccf_after, len_log2, expect):
    """New factor from three window correlations, or None for a bad window"""
    threshold = (expect << len_log2) >> 2
    if ccf_before < threshold or ccf_after < threshold:
        return None
    numerator = (2 * ccf_unit) << FRACTION
    denominator = ccf_before + ccf_after
    quotient = abs(numerator) // denominator
    if numerator < 0:
        quotient = -quotient
    return clamp(quotient - ONE)


class Schedule:
    """Test bit, unit under test and correlator reference against the active-cycle count"""

    def __init__(self, len_log2, hold_log2, lag, sign):
        if hold_log2 < 4:
            raise ValueError("a hold must be a whole number of chop periods (hold_log2 >= 4)")
        if len_log2 <= hold_log2 or len_log2 > 24:
            raise ValueError("a window holds an even number of holds, at most 2^24 cycles")
        if lag < 0:
            raise ValueError("the lag is a count of cycles")
        if sign not in (1, -1):
            raise ValueError("the table sign is +1 or -1")
        self.len_log2 = len_log2
        self.hold_log2 = hold_log2
        self.lag = lag
        self.table = reference_table(sign)

    def prbs(self, count):
        """p as +1/-1 at active cycles count; cycles before the first give the reset value"""
        count = np.asarray(count, np.int64)
        hold = np.maximum(count, 0) >> self.hold_log2
        bit = LFSR_BITS[(hold >> 1) % LFSR_PERIOD].astype(np.int64) ^ (hold & 1)
        return np.where(count < 0, 1, 2 * bit - 1)

    def chop(self, count):
        return np.where(((np.asarray(count, np.int64) + 4) % CHOP) < CHOP // 2, 1, -1)

    def test_bit(self, count):
        return self.prbs(count) * self.chop(count)

    def unit(self, count):
        window = np.asarray(count, np.int64) >> self.len_log2
        return np.where(window % 2 == 0, TEST_UNIT, ((window - 1) // 2) % 15)

    def reference(self, count):
        delayed = np.asarray(count, np.int64) - self.lag
        return self.prbs(delayed) * self.table[delayed % CHOP]


def low_sums(codes, tst, sel, factors):
    """Low-passed parts m of y and m_e of the code part, one entry a cycle, for fixed factors

    m is the test bit at full unit weight plus the factors of all sixteen
    unit bits, and m_e the factors of the fifteen code bits alone.
    """
    codes = np.asarray(codes, np.int64)
    tst = np.asarray(tst, np.int64)
    sel = np.asarray(sel, np.int64)
    factors = np.asarray(factors, np.int64)

    # the fifteen code units summed through a prefix of the factors
    prefix = np.concatenate(([0], np.cumsum(factors[:TEST_UNIT])))
    code_part = 2 * prefix[codes] - prefix[TEST_UNIT]

    # unit sel carries t, and the test unit carries code bit sel with c_15 = 0
    bit_sel = np.where(sel < codes, 1, -1)
    code_part -= bit_sel * factors[sel]
    return code_part + tst * (ONE + factors[sel]), code_part


def code_sums(codes):
    """Direct part of y and of its code part, 2^F times the sum of the code bits"""
    return ONE * (2 * np.asarray(codes, np.int64) - 15)


def low_pass(values, state=0):
    """h[n] = (h[n-1] + m[n-1]) >> 1 over a block, and the state after it

    DAC2 and the ELD DAC follow the code alone, so the loop makes DAC1
    low-passed by about 1/(1 + k2 sT) follow the input. The test bit and the
    factor part of y must take the same low pass, or they stay in the band
    high-passed. h[0] is the state given. Nested floors of halving
    compose, so within a chunk of K cycles h[k] = (h[0] + sum of 2^j m[j]
    for j < k) >> k exactly, and only the state from one chunk to the next
    is carried in a loop.
    """
    values = np.asarray(values, np.int64)
    size = len(values)
    chunks = -(-size // LOW_PASS_CHUNK)
    padded = np.zeros(chunks * LOW_PASS_CHUNK, np.int64)
    padded[:size] = values
    weighted = padded.reshape(chunks, LOW_PASS_CHUNK) << np.arange(LOW_PASS_CHUNK)
    sums = np.cumsum(weighted, axis=1)

    # chunk starts
    starts = np.empty(chunks, np.int64)
    for chunk, total in enumerate(sums[:, -1].tolist()):
        starts[chunk] = state
        state = (state + total) >> LOW_PASS_CHUNK

    # every cycle of a chunk from its start
    out = np.empty((chunks, LOW_PASS_CHUNK), np.int64)
    out[:, 0] = starts
    out[:, 1:] = (starts[:, None] + sums[:, :-1]) >> np.arange(1, LOW_PASS_CHUNK)
    out = out.ravel()[:size]
    if size % LOW_PASS_CHUNK:
        # the padding after the block must not move the state
        last = (chunks - 1) * LOW_PASS_CHUNK
        tail = size - last
        state = int((int(starts[-1]) + int(sums[-1, tail - 1])) >> tail)
    return out, int(state)


class Calibration:
    """Cycle-level calibration on blocks of clock cycles

    drive(pd) gives tst and sel of the next block, take(codes) the corrected
    output of the same block. pd reaches the estimator through two flops that
    leave reset high, so the estimator starts 2 + 96 cycles after reset.
    active_index holds the active-cycle count of every clock of the block
    last driven. A new factor reaches y d_div active cycles after the end of
    its test-unit window, so a run needs at least d_div cycles after the last
    window before all its factors are in y. The parts of y and of its code
    part that low_sums gives pass low_pass on every clock, frozen or not.
    Both filters are 0 at reset, but the logic's pipeline stage leaves reset
    with a test bit of -1, which the first clock puts into y's filter, so
    its state at the first cycle here is -2^F / 2.
    """

    def __init__(self, len_log2=18, hold_log2=13, lag=2, sign=-1, expect=1314920,
                 cal_en=True, d_div=960):
        self.schedule = Schedule(len_log2, hold_log2, lag, sign)
        if expect < 1 or (expect << len_log2) >> 2 < 1:
            raise ValueError("the bad-window threshold must be at least 1")
        if not DIVIDER_CYCLES < d_div <= (1 << len_log2):
            raise ValueError("the serial divider needs 937 cycles and must finish within a window")
        self.len_log2 = len_log2
        self.hold_log2 = hold_log2
        self.lag = lag
        self.sign = sign
        self.expect = expect
        self.d_div = d_div
        self.cal_en = cal_en
        self.factors = np.zeros(UNITS, np.int64)
        self.history = []
        self.window = 0
        self.active = 0
        self._sync = [True, True]
        self._skip = 0
        self._accumulator = 0
        self._filter_y = -(ONE >> 1)
        self._filter_e = 0
        self._ccf = {}
        self._pending = None
        self._block = None
        self.active_index = np.zeros(0, np.int64)

    @property
    def rotation(self):
        return self.window // ROTATION

    def drive(self, pd):
        if self._block is not None:
            raise RuntimeError("drive and take alternate")
        pd = np.asarray(pd, bool)
        size = len(pd)

        # two synchroniser flops
        chain = np.concatenate((self._sync, pd))
        sync = chain[:size]
        self._sync = [bool(chain[size]), bool(chain[size + 1])]

        # skip counter, loaded while pd_sync is high
        clocks = np.arange(size)
        last_high = np.maximum.accumulate(np.where(sync, clocks, -1))
        before = np.concatenate(([-1], last_high[:-1]))
        skip = np.where(before >= 0, np.maximum(0, SKIP + 1 - (clocks - before)),
                        np.maximum(0, self._skip - clocks))
        if size:
            self._skip = SKIP if sync[-1] else max(int(skip[-1]) - 1, 0)

        # active cycles and their count
        active = ~sync & (skip == 0) & bool(self.cal_en)
        count = self.active + np.cumsum(active) - active
        self.active += int(active.sum())

        tst = self.schedule.test_bit(count).astype(np.int8)
        sel = self.schedule.unit(count).astype(np.int8)
        self.active_index = count
        self._block = (active, count, tst, sel)
        return tst, sel

    def take(self, codes):
        if self._block is None:
            raise RuntimeError("drive and take alternate")
        active, count, tst, sel = self._block
        codes = np.asarray(codes, np.int64)
        if codes.shape != count.shape:
            raise ValueError("take needs one code for every cycle of the driven block")
        if codes.size and (codes.min() < 0 or codes.max() > 15):
            raise ValueError("codes are 0 to 15")
        self._block = None
        y = np.empty(len(codes), np.int64)

        # split the block where a window closes or a factor changes
        start = 0
        while True:
            window_end = (self.window + 1) << self.len_log2
            event = window_end if self._pending is None else min(window_end, self._pending[0])
            stop = max(start, int(np.searchsorted(count, event, side="left")))
            part = slice(start, stop)
            direct = code_sums(codes[part])
            low_y, low_e = low_sums(codes[part], tst[part], sel[part], self.factors)
            filtered_y, self._filter_y = low_pass(low_y, self._filter_y)
            filtered_e, self._filter_e = low_pass(low_e, self._filter_e)
            y[part] = direct + filtered_y
            code_part = direct + filtered_e
            used = active[part]
            self._accumulator += int(np.dot(code_part[used],
                                            self.schedule.reference(count[start:stop][used])))
            if stop >= len(codes):
                break
            if self._pending is not None and count[stop] >= self._pending[0]:
                self._apply()
            if count[stop] >= window_end:
                self._close()
            start = stop
        return y

    def _apply(self):
        _, unit, value = self._pending
        self.factors[unit] = value
        self._pending = None

    def _close(self):
        window = self.window
        self._ccf[window] = self._accumulator
        self._accumulator = 0
        self.window += 1
        self._ccf.pop(window - 3, None)
        if window % 2 or window < 2:
            return

        # factor of the unit window between two test-unit windows
        ccf = (self._ccf[window - 2], self._ccf[window - 1], self._ccf[window])
        unit = ((window - 2) // 2) % 15
        value = divide(*ccf, self.len_log2, self.expect)
        self.history.append((window, unit, value, ccf))
        if value is not None:
            self._pending = (((window + 1) << self.len_log2) + self.d_div, unit, value)


class PinReference:
    """hemdsm_cal at its pins, one clock cycle a step

    Outputs of a step are the values between one rising edge and the next.
    tst and sel come from the estimator's own registers. q is taken on the
    next rising edge into a pipeline stage with the tst and sel it was
    driven with, and y is registered one edge later, so y trails the code
    by one clock and the test bit by two. The two low-pass registers step
    on every clock with the pipeline stage. The divider and factor write
    run on the pipeline's active flag.
    """

    def __init__(self, len_log2=10, hold_log2=5, lag=2, sign=-1, expect=1314920, d_div=960):
        self.schedule = Schedule(len_log2, hold_log2, lag, sign)
        self.len_log2 = len_log2
        self.hold_log2 = hold_log2
        self.lag = lag
        self.expect = expect
        self.d_div = d_div
        self.table = reference_table(sign)

        # synchroniser and skip counter
        self.pd_first = 1
        self.pd_sync = 1
        self.skip = 0

        # estimator front end
        self.position = 0
        self.lfsr = 1
        self.delay_line = [1] * lag
        self.unit_window = 0
        self.unit = 0
        self.rotation = 0
        self.started = 0

        # pipeline stage, from its reset values
        self.stage = {
            "q": 0, "tst": 0, "sel": TEST_UNIT, "reference": 0, "active": False,
            "last": False, "test": False, "started": 0, "write": False, "unit": 0,
        }

        # correlator and divider
        self.accumulator = 0
        self.ccf_test = 0
        self.ccf_unit = 0
        self.division = None
        self.due = False
        self.divide_unit = 0
        self.factors = [0] * UNITS
        self.filter_y = 0
        self.filter_e = 0
        self.y = 0

    def outputs(self):
        window_mask = (1 << self.len_log2) - 1
        prbs = (self.lfsr & 1) ^ ((self.position >> self.hold_log2) & 1)
        chop = int(((self.position + 4) % CHOP) < CHOP // 2)
        tst = int(prbs == chop)
        sel = self.unit if self.unit_window else TEST_UNIT
        return {
            "tst": tst,
            "sel": sel,
            "y": self.y,
            "rotation": self.rotation,
            "prbs": prbs,
            "last": (self.position & window_mask) == window_mask,
            "write": (self.position & window_mask) == self.d_div - 1,
        }

    def step(self, pd, q, cal_en=True):
        now = self.outputs()
        active = not self.pd_sync and self.skip == 0 and bool(cal_en)
        delayed = self.delay_line[-1] if self.lag else now["prbs"]
        reference = (2 * delayed - 1) * int(self.table[(self.position - self.lag) % CHOP])
        stage = {
            "q": q, "tst": now["tst"], "sel": now["sel"], "reference": reference,
            "active": active, "last": now["last"], "test": not self.unit_window,
            "started": self.started, "write": now["write"], "unit": self.unit,
        }

        # back end on the pipeline stage
        self._back_end(self.stage)
        self.stage = stage

        # synchroniser and skip counter
        self.skip = SKIP if self.pd_sync else max(self.skip - 1, 0)
        self.pd_sync = self.pd_first
        self.pd_first = int(bool(pd))

        # front end on active cycles
        if active:
            pair_mask = (2 << self.hold_log2) - 1
            if (self.position & pair_mask) == pair_mask:
                feedback = ((self.lfsr >> 14) ^ (self.lfsr >> 13)) & 1
                self.lfsr = ((self.lfsr << 1) | feedback) & 0x7FFF
            if self.lag:
                self.delay_line = [now["prbs"]] + self.delay_line[:-1]
            if now["last"]:
                if self.unit_window:
                    if self.unit == 14:
                        self.unit = 0
                        self.rotation = min(self.rotation + 1, ROTATION_MAX)
                    else:
                        self.unit += 1
                self.unit_window ^= 1
                self.started = 1
            self.position = (self.position + 1) & ((1 << 24) - 1)
        return now

    def _back_end(self, stage):
        # unit bits as the multiplexer sets them
        bits = []
        for unit in range(TEST_UNIT):
            bit = stage["tst"] if stage["sel"] == unit else (stage["q"] >> unit) & 1
            bits.append(bit)
        if stage["sel"] == TEST_UNIT:
            bits.append(stage["tst"])
        else:
            bits.append((stage["q"] >> stage["sel"]) & 1)

        # direct and low-passed parts of y and of its code part
        signs = [2 * bit - 1 for bit in bits]
        test = 2 * stage["tst"] - 1
        factor_y = sum(sign * factor for sign, factor in zip(signs, self.factors))
        factor_e = factor_y - test * self.factors[stage["sel"]]
        direct = ONE * (sum(signs) - test)
        self.y = direct + self.filter_y
        code_part = direct + self.filter_e

        # both filters run on every clock, frozen or not
        self.filter_y = (self.filter_y + ONE * test + factor_y) >> 1
        self.filter_e = (self.filter_e + factor_e) >> 1
        if not stage["active"]:
            return

        # factor write, D_DIV active cycles after a test-unit window
        if stage["write"] and self.due:
            self.due = False
            if self.division is not None:
                self.factors[self.divide_unit] = self.division

        # correlator
        total = self.accumulator + code_part * stage["reference"]
        if stage["last"]:
            self.accumulator = 0
            if stage["test"]:
                if stage["started"]:
                    self.division = divide(self.ccf_test, self.ccf_unit, total,
                                           self.len_log2, self.expect)
                    self.due = True
                self.ccf_test = total
            else:
                self.ccf_unit = total
                self.divide_unit = stage["unit"]
        else:
            self.accumulator = total


def pin_reference(pd, q, cal_en=True, **parameters):
    """Expected pins of hemdsm_cal for per-cycle pd and q (15-bit thermometer words)

    Returns arrays tst, sel (0..15), y and rotation, one entry a clock cycle,
    and a list of (cycle, unit, value) for every factor write, the new value
    being read back from that cycle on.
    """
    reference = PinReference(**parameters)
    size = len(pd)
    enables = np.broadcast_to(np.asarray(cal_en, bool), (size,))
    tst = np.empty(size, np.int64)
    sel = np.empty(size, np.int64)
    y = np.empty(size, np.int64)
    rotation = np.empty(size, np.int64)
    writes = []
    before = list(reference.factors)
    for cycle in range(size):
        now = reference.step(int(pd[cycle]), int(q[cycle]), bool(enables[cycle]))
        if reference.factors != before:
            changed = [unit for unit in range(UNITS) if reference.factors[unit] != before[unit]]
            writes.extend((cycle + 1, unit, reference.factors[unit]) for unit in changed)
            before = list(reference.factors)
        tst[cycle] = now["tst"]
        sel[cycle] = now["sel"]
        y[cycle] = now["y"]
        rotation[cycle] = now["rotation"]
    return tst, sel, y, rotation, writes


def thermometer(codes):
    """15-bit thermometer words of codes 0..15"""
    return (1 << np.asarray(codes, np.int64)) - 1
