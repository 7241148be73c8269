"""Continuous-time loop"""

import ctypes
import dataclasses
import functools
import math
import pathlib
from bisect import bisect_right

import numpy as np
from scipy.linalg import expm

UNITS1 = 16
UNITS2 = 15
TEST_UNIT = 15

# design thresholds of the flash, in fractions of the reference, one LSB = 1/15 apart
NOMINAL_THRESHOLDS = (np.arange(15) - 7) / 15.0

# reset flags, one a cycle
RESET_INT1 = 1
RESET_INT2 = 2

# the cycle loop, compiled from model/loop_kernel.c by make
KERNEL = pathlib.Path(__file__).resolve().parent.parent / "build" / "model" / "loop_kernel.so"


@functools.lru_cache(maxsize=None)
def kernel():
    if not KERNEL.is_file():
        raise FileNotFoundError(f"{KERNEL} is missing: run make kernel")
    library = ctypes.CDLL(str(KERNEL))
    double = ctypes.POINTER(ctypes.c_double)
    library.loop_cycles.restype = ctypes.c_int
    library.loop_cycles.argtypes = [
        ctypes.c_long, double, double, double, double, double, double,
        ctypes.POINTER(ctypes.c_int), ctypes.POINTER(ctypes.c_int), ctypes.c_int,
        ctypes.c_double, ctypes.c_double, double, ctypes.c_long, double,
        ctypes.POINTER(ctypes.c_long), ctypes.POINTER(ctypes.c_byte), double]
    return library


def _pointer(array):
    # a C double pointer into a contiguous float64 array
    if array.dtype != np.float64 or not array.flags["C_CONTIGUOUS"]:
        raise TypeError("the kernel takes contiguous float64 arrays")
    return array.ctypes.data_as(ctypes.POINTER(ctypes.c_double))


@dataclasses.dataclass
class Params:
    # Resistors and capacitors are one side of a differential element. Voltages are differential.
    fs: float
    delay: float
    rin: float
    c1: float
    r2: float
    c2: float
    rg: float
    ru1: np.ndarray
    vref1: float
    ru2: np.ndarray
    vref2: float
    celd: np.ndarray
    amp1_dc_gain: float
    amp1_ugf: float
    amp1_pole2: float
    amp2_dc_gain: float
    amp2_ugf: float
    amp2_pole2: float
    amp1_swing: np.ndarray = None
    amp1_gain: np.ndarray = None
    thresholds: np.ndarray = None
    noise: float = 0.0
    cp1: float = 0.0
    cp2: float = 0.0

    @classmethod
    def nominal(cls):
        # design values of the loop coefficients document
        return cls(
            fs=64e6, delay=0.15e-9,
            rin=9.88e3, c1=3.16e-12, r2=4.97e3, c2=1.57e-12, rg=760e3,
            ru1=np.full(UNITS1, 148e3), vref1=0.5,
            ru2=np.full(UNITS2, 71e3), vref2=0.5,
            celd=np.full(UNITS2, 113e-15),
            amp1_dc_gain=10 ** (50 / 20), amp1_ugf=200e6, amp1_pole2=600e6,
            amp2_dc_gain=10 ** (50 / 20), amp2_ugf=200e6, amp2_pole2=600e6,
            thresholds=NOMINAL_THRESHOLDS.copy(),
            noise=48e-9,
        )

    def scaled(self, scale):
        # every integrator gain times scale, by dividing every capacitor, so k0 holds
        return dataclasses.replace(self, c1=self.c1 / scale, c2=self.c2 / scale,
                                   celd=np.asarray(self.celd) / scale,
                                   cp1=self.cp1 / scale, cp2=self.cp2 / scale)

    def coefficients(self):
        # normalised k1, k2, k0 and the resonator's g
        period = 1 / self.fs
        ru2 = 1 / np.mean(1 / np.asarray(self.ru2))
        return {
            "k1": period ** 2 / (self.rin * self.c1 * self.r2 * self.c2),
            "k2": UNITS2 * period / (ru2 * self.c2),
            "k0": UNITS2 * float(np.mean(self.celd)) / self.c2,
            "g": self.rin / self.rg,
        }


def amp1_offset_table(swing, gain, nominal_gain, points=4001):
    # Input error of op-amp 1 beyond its nominal DC gain, against y1 on a uniform grid: the
    # incremental gain is integrated to the large-signal input voltage, and the part that the
    # matrices already hold (y1 / nominal gain) is taken off. A one-sided sweep is mirrored. The
    # grid is fine enough for the nearest point, which the cycle loop takes to save time.
    swing = np.asarray(swing, float)
    gain = np.asarray(gain, float)
    if swing.ndim != 1 or swing.shape != gain.shape or len(swing) < 2:
        raise ValueError("op-amp 1 gain table needs matching swing and gain arrays")
    if np.any(np.diff(swing) <= 0) or np.any(gain <= 0):
        raise ValueError("op-amp 1 gain table must have ascending swing and positive gain")
    if swing[0] >= 0:
        first = 1 if swing[0] == 0 else 0
        swing = np.concatenate([-swing[::-1], swing[first:]])
        gain = np.concatenate([gain[::-1], gain[first:]])
    grid = np.linspace(swing[0], swing[-1], points)
    inverse = 1 / np.interp(grid, swing, gain)
    integral = np.concatenate([[0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(grid))])
    integral -= np.interp(0.0, grid, integral)
    return grid, integral - grid / nominal_gain


class Loop:
    # State: vx1, w1, y1, vx2, w2, y2 (summing node, first-pole state and output of each op-amp).
    # A cycle starts at the comparator sample; the DACs move at td = T/2 + delay into it.

    def __init__(self, params, seed=0):
        self.rng = np.random.default_rng(seed)
        self.state = [0.0] * 6
        self.previous_index = None
        self.previous_input = 0.0
        self.configure(params)

    def configure(self, params):
        # rebuild the discretised cycle, keeping the state
        self.params = params
        period = 1 / params.fs
        self.period = period
        td = period / 2 + params.delay
        if not 0 < td < period:
            raise ValueError(f"DAC update at {td:.3g} s lies outside the cycle")
        thresholds = np.asarray(params.thresholds, float)
        if thresholds.shape != (15,) or np.any(np.diff(thresholds) <= 0):
            raise ValueError("fifteen ascending thresholds needed")
        ru1 = np.asarray(params.ru1, float)
        ru2 = np.asarray(params.ru2, float)
        celd = np.asarray(params.celd, float)
        if ru1.shape != (UNITS1,) or ru2.shape != (UNITS2,) or celd.shape != (UNITS2,):
            raise ValueError("DAC arrays must hold 16, 15 and 15 units")
        self.thresholds = [float(value) for value in thresholds]
        self._threshold_array = np.array(self.thresholds, dtype=float)

        # continuous-time matrices
        g1 = 1 / params.rin + np.sum(1 / ru1) + 1 / params.rg
        g2 = 1 / params.r2 + np.sum(1 / ru2)
        node1 = params.c1 + params.cp1
        node2 = params.c2 + np.sum(celd) + params.cp2
        a1, a2 = params.amp1_dc_gain, params.amp2_dc_gain
        p1a = 2 * math.pi * params.amp1_ugf / a1
        p1b = 2 * math.pi * params.amp1_pole2
        p2a = 2 * math.pi * params.amp2_ugf / a2
        p2b = 2 * math.pi * params.amp2_pole2
        a = np.zeros((6, 6))
        # summing node 1: C1 to y1, Rin, DAC1, Rg from -y2
        a[0, 0] = -g1 / node1
        a[0, 5] = -1 / (params.rg * node1)
        a[0, 1] += params.c1 * p1b / node1
        a[0, 2] += -params.c1 * p1b / node1
        # op-amp 1
        a[1, 0] = -a1 * p1a
        a[1, 1] = -p1a
        a[2, 1] = p1b
        a[2, 2] = -p1b
        # summing node 2: C2 to y2, R2 from y1, DAC2, ELD capacitors
        a[3, 3] = -g2 / node2
        a[3, 2] = 1 / (params.r2 * node2)
        a[3, 4] += params.c2 * p2b / node2
        a[3, 5] += -params.c2 * p2b / node2
        # op-amp 2
        a[4, 3] = -a2 * p2a
        a[4, 4] = -p2a
        a[5, 4] = p2b
        a[5, 5] = -p2b

        # inputs: vd, its slope, DAC1 current, DAC2 current, op-amp 1 input error
        b = np.zeros((6, 5))
        b[0, 0] = 1 / (params.rin * node1)
        b[0, 2] = -1 / node1
        b[3, 3] = 1 / node2
        b[1, 4] = -a1 * p1a
        jump = np.zeros(6)
        jump[3] = 1 / node2
        self.continuous = (a, b, jump)

        # exact steps before and after the DAC update, the input ramping across both
        phi_a, gam_a = self._step(a, b, td)
        phi_b, gam_b = self._step(a, b, period - td)
        self.matrix = phi_b @ phi_a
        input_start = phi_b @ gam_a[:, 0] + gam_b[:, 0]
        input_slope = phi_b @ gam_a[:, 1] + gam_b[:, 0] * td + gam_b[:, 1]
        self.input_start = input_start
        self.input_slope = input_slope / period
        self.offset_gain = phi_b @ gam_a[:, 4] + gam_b[:, 4]
        self.columns = {"start": input_start, "slope": self.input_slope, "offset": self.offset_gain,
                        "dac1_old": phi_b @ gam_a[:, 2], "dac1_new": gam_b[:, 2],
                        "dac2_old": phi_b @ gam_a[:, 3], "dac2_new": gam_b[:, 3],
                        "eld": phi_b @ jump}

        # DAC tables by (sel, t, k): currents, and the ELD charge
        bits = np.where(np.arange(15)[None, :] < np.arange(16)[:, None], 1.0, -1.0)
        dac2 = params.vref2 * bits @ (1 / ru2)
        eld = params.vref2 * bits @ celd
        old, new = [], []
        for sel in range(16):
            for test in (-1.0, 1.0):
                for code in range(16):
                    unit = np.append(bits[code], test)
                    if sel != TEST_UNIT:
                        unit[sel], unit[TEST_UNIT] = test, bits[code, sel]
                    dac1 = params.vref1 * float(unit @ (1 / ru1))
                    old.append(tuple(float(v) for v in self.columns["dac1_old"] * dac1
                                     + self.columns["dac2_old"] * dac2[code] - self.columns["eld"] * eld[code]))
                    new.append(tuple(float(v) for v in self.columns["dac1_new"] * dac1
                                     + self.columns["dac2_new"] * dac2[code] + self.columns["eld"] * eld[code]))
        self.table_old, self.table_new = old, new
        self._tables = (np.array(old, dtype=float), np.array(new, dtype=float))

        # op-amp 1 gain against swing
        self.offset_grid = None
        if params.amp1_swing is not None and params.amp1_gain is not None:
            grid, offset = amp1_offset_table(params.amp1_swing, params.amp1_gain, a1)
            self.offset_grid = (float(grid[0]), float((len(grid) - 1) / (grid[-1] - grid[0])),
                                [float(v) for v in offset])
        # the kernel's copy of the offset table, one zero where there is none
        self._offset_array = np.array(self.offset_grid[2] if self.offset_grid else [0.0], dtype=float)
        self.noise_rms = params.noise * math.sqrt(params.fs / 2)

    @staticmethod
    def _step(a, b, span):
        # augmented exponential, the first input ramping at the rate of the second
        size = a.shape[0]
        inputs = b.shape[1]
        augmented = np.zeros((size + inputs, size + inputs))
        augmented[:size, :size] = a
        augmented[:size, size:] = b
        augmented[size, size + 1] = 1.0
        step = expm(augmented * span)
        return step[:size, :size], step[:size, size:]

    @staticmethod
    def table_index(sel, test, code):
        return (sel * 2 + (test > 0)) * 16 + code

    def run(self, vin, tst, sel, reset=None, trace=None, reference=False):
        # vin[n] is the differential input at the end of cycle n, reached by a ramp from the sample
        # before; tst (+1/-1) and sel go with the code decided at the start of cycle n. A list given
        # as trace receives (y1, y2) at every sample. The cycles run in the compiled kernel, or in
        # the Python loop that states them (reference=True), which gives the same doubles.
        vin = np.asarray(vin, float)
        count = len(vin)
        tst = np.asarray(tst)
        sel = np.asarray(sel)
        if tst.shape != (count,) or sel.shape != (count,):
            raise ValueError("vin, tst and sel must be one entry a cycle")
        if np.any(np.abs(tst) != 1) or np.any((sel < 0) | (sel > 15)):
            raise ValueError("tst must be +1/-1 and sel 0..15")
        if reset is None:
            flags = [0] * count
        else:
            reset = np.asarray(reset)
            if reset.shape != (count,):
                raise ValueError("reset must be one entry a cycle")
            if reset.dtype == bool:
                reset = reset * (RESET_INT1 | RESET_INT2)
            flags = reset.astype(int).tolist()

        # input terms of every cycle, precomputed
        start = np.concatenate([[self.previous_input], vin[:-1]])
        held = start + self.noise_rms * self.rng.standard_normal(count)
        terms = np.outer(held, self.input_start) + np.outer(vin - start, self.input_slope)
        bases = (sel.astype(int) * 2 + (tst > 0)) * 16
        self.previous_input = float(vin[-1]) if count else self.previous_input
        if reference:
            return self._cycles_reference(terms, bases, flags, trace)

        terms = np.ascontiguousarray(terms)
        bases = np.asarray(bases, dtype=np.intc)
        flags = np.asarray(flags, dtype=np.intc)
        codes = np.zeros(count, dtype=np.int8)
        state = np.array(self.state, dtype=float)
        previous = ctypes.c_long(self.table_index(TEST_UNIT, 1, 8) if self.previous_index is None
                                 else self.previous_index)
        samples = np.zeros((count, 2)) if trace is not None else None
        correct = int(self.offset_grid is not None)
        grid_start, grid_rate, _ = self.offset_grid if correct else (0.0, 0.0, None)
        offsets = self._offset_array
        failed = kernel().loop_cycles(
            count, _pointer(self.matrix), _pointer(self.offset_gain),
            _pointer(self._threshold_array),
            _pointer(self._tables[0]), _pointer(self._tables[1]), _pointer(terms),
            bases.ctypes.data_as(ctypes.POINTER(ctypes.c_int)),
            flags.ctypes.data_as(ctypes.POINTER(ctypes.c_int)),
            correct, ctypes.c_double(grid_start), ctypes.c_double(grid_rate),
            _pointer(offsets), len(offsets) - 1, _pointer(state), ctypes.byref(previous),
            codes.ctypes.data_as(ctypes.POINTER(ctypes.c_byte)),
            _pointer(samples) if samples is not None else None)
        if failed:
            raise FloatingPointError("op-amp 1's swing is not finite: the loop diverged")
        if trace is not None:
            trace.extend(map(tuple, samples.tolist()))
        self.state = state.tolist()
        self.previous_index = previous.value
        return codes

    def _cycles_reference(self, terms, bases, flags, trace=None):
        # The cycle loop as the equations read, one cycle at a time; model/loop_kernel.c does the
        # same, and tests/test_loop_kernel.py holds the two to the same codes and state.
        columns = [terms[:, column].tolist() for column in range(6)]
        bases = bases.tolist()
        flags = list(flags)
        # unrolled cycle
        (p00, p01, p02, p03, p04, p05), (p10, p11, p12, p13, p14, p15), \
            (p20, p21, p22, p23, p24, p25), (p30, p31, p32, p33, p34, p35), \
            (p40, p41, p42, p43, p44, p45), (p50, p51, p52, p53, p54, p55) = self.matrix.tolist()
        q0, q1, q2, q3, q4, q5 = self.offset_gain.tolist()
        x0, x1, x2, x3, x4, x5 = self.state
        thresholds = self.thresholds
        table_old, table_new = self.table_old, self.table_new
        correct = self.offset_grid is not None
        if correct:
            grid_start, grid_rate, offsets = self.offset_grid
            last = len(offsets) - 1
        previous = self.previous_index
        if previous is None:
            previous = self.table_index(TEST_UNIT, 1, 8)
        codes = []
        append = codes.append
        for u0, u1, u2, u3, u4, u5, base, flag in zip(*columns, bases, flags):
            code = bisect_right(thresholds, x5)
            if trace is not None:
                trace.append((x2, x5))
            index = base + code
            o0, o1, o2, o3, o4, o5 = table_old[previous]
            n0, n1, n2, n3, n4, n5 = table_new[index]
            if correct:
                cell = int((x2 - grid_start) * grid_rate + 0.5)
                if cell < 0:
                    cell = 0
                elif cell > last:
                    cell = last
                error = offsets[cell]
                u0 += q0 * error
                u1 += q1 * error
                u2 += q2 * error
                u3 += q3 * error
                u4 += q4 * error
                u5 += q5 * error
            x0, x1, x2, x3, x4, x5 = (
                p00 * x0 + p01 * x1 + p02 * x2 + p03 * x3 + p04 * x4 + p05 * x5 + u0 + o0 + n0,
                p10 * x0 + p11 * x1 + p12 * x2 + p13 * x3 + p14 * x4 + p15 * x5 + u1 + o1 + n1,
                p20 * x0 + p21 * x1 + p22 * x2 + p23 * x3 + p24 * x4 + p25 * x5 + u2 + o2 + n2,
                p30 * x0 + p31 * x1 + p32 * x2 + p33 * x3 + p34 * x4 + p35 * x5 + u3 + o3 + n3,
                p40 * x0 + p41 * x1 + p42 * x2 + p43 * x3 + p44 * x4 + p45 * x5 + u4 + o4 + n4,
                p50 * x0 + p51 * x1 + p52 * x2 + p53 * x3 + p54 * x4 + p55 * x5 + u5 + o5 + n5)
            if flag:
                if flag & RESET_INT1:
                    x0 = x1 = x2 = 0.0
                if flag & RESET_INT2:
                    x3 = x4 = x5 = 0.0
            previous = index
            append(code)
        self.state = [x0, x1, x2, x3, x4, x5]
        self.previous_index = previous
        return np.array(codes, dtype=np.int8)
