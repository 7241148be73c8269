"""Loop gain margins"""

import argparse
import math
import os
import sys

import numpy as np

from tables import MeasureError, read_named

MIN_POINTS = 40


def load_sweep(path):
    # frequency sweep with a header of vector names, frequencies positive and rising
    sweep, names = read_named(path, MIN_POINTS)
    frequency = sweep[names[0]]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies not positive and rising")
    return sweep


def complex_vector(sweep, prefix):
    # join the real and imaginary columns written for one vector
    real, imag = f"{prefix}_re", f"{prefix}_im"
    if real not in sweep or imag not in sweep:
        raise MeasureError(f"no columns {real} and {imag}")
    return sweep[real] + 1j * sweep[imag]


def falling_crossing(frequency, gain):
    # first falling 0 dB crossing, refusing a gain that comes back above 0 dB before the sweep ends
    level = 20 * np.log10(np.abs(gain))
    if level[0] <= 0:
        raise MeasureError(f"gain {level[0]:.1f} dB at {frequency[0]:.3g} Hz, no crossing to find")
    below = np.nonzero(level < 0)[0]
    if len(below) == 0:
        raise MeasureError(f"gain still {level[-1]:.1f} dB at {frequency[-1]:.3g} Hz")
    last = below[0]
    if np.any(level[last:] >= 0):
        again = frequency[last + np.nonzero(level[last:] >= 0)[0][0]]
        raise MeasureError(f"gain back above 0 dB at {again:.3g} Hz")
    first = last - 1
    share = level[first] / (level[first] - level[last])
    span = math.log10(frequency[last]) - math.log10(frequency[first])
    crossing = 10 ** (math.log10(frequency[first]) + share * span)
    return crossing, first, share


def phase_margin(frequency, loop):
    # margin from the phase unwrapped from the low-frequency end, with no modulo
    start = math.degrees(np.angle(loop[0]))
    if abs(start) > 90:
        raise MeasureError(f"loop phase {start:.1f} deg at {frequency[0]:.3g} Hz, the feedback has the wrong sign")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossing, first, share = falling_crossing(frequency, loop)
    margin = 180 + phase[first] + share * (phase[first + 1] - phase[first])
    if margin > 180:
        raise MeasureError(f"margin {margin:.1f} deg above 180 at {crossing:.3g} Hz")
    return crossing, float(margin)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="wrdata tables of the loop gain t and, for --ugf, the op-amp gain a")
    parser.add_argument("--ugf", action="store_true", help="also report the unity-gain frequency of a")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)

    try:
        for name in options.tables:
            sweep = load_sweep(os.path.join(options.folder, name))
            frequency = sweep[next(iter(sweep))]
            crossing, margin = phase_margin(frequency, complex_vector(sweep, "t"))
            print(f"{name}: loop crosses 0 dB at {crossing / 1e6:.4g} MHz", flush=True)
            if options.ugf:
                unity, _, _ = falling_crossing(frequency, complex_vector(sweep, "a"))
                report("ugf_mhz", unity / 1e6)
            report("pm_deg", margin)
    except MeasureError as error:
        print(f"loopgain: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
