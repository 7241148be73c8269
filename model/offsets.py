"""Comparator offsets on the ladder"""

import sys

import numpy as np

from model import params
from model.bench import report
from model.loop import NOMINAL_THRESHOLDS

Y2_COMMON_MODE = 0.6


def spread(thresholds):
    # Threshold errors less the straight line through them. The line is a gain and offset of the
    # whole quantizer, which the loop absorbs, so what is left is each comparator's own offset.
    thresholds = np.asarray(thresholds, float)
    if thresholds.shape != (15,) or not np.all(np.isfinite(thresholds)):
        raise ValueError("fifteen finite thresholds needed")
    nominal = NOMINAL_THRESHOLDS
    error = thresholds - nominal
    return error - np.polyval(np.polyfit(nominal, error, 1), nominal)


def main():
    try:
        header, netlist, folder = params.environment()
        print("offsets: threshold search on the ladder", flush=True)
        residual = spread(params.thresholds(folder, header, netlist, Y2_COMMON_MODE)) * 1e3
    except (params.ParameterError, ValueError) as error:
        print(f"offsets: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    for index, value in enumerate(residual):
        report(f"q{index}_mv", value)
    report("rms_mv", float(np.sqrt(np.mean(residual ** 2))))
    report("ends_rms_mv", float(np.sqrt(np.mean(residual[[0, 1, 13, 14]] ** 2))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
