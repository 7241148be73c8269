"""Estimate error against the correlation length"""

import argparse
import math
import sys
import time

import numpy as np

from model import run
from model.loop import Params

SIGMA = 0.01
HOLD_LOG2 = 13


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lengths", type=int, nargs="+", default=[16, 17, 18, 19, 20], help="len_log2 values")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3], help="unit error seeds")
    options = parser.parse_args(argv)

    # typical nominal loop, 1% units, -3 dBFS tone at 0.5 MHz
    nominal = Params.nominal()
    record = 1 << 20
    print("len_log2  seed  est_rms_pct  sndr_db  cpu_s", flush=True)
    for len_log2 in options.lengths:
        errors = []
        for seed in options.seeds:
            units = run.with_unit_errors(nominal, SIGMA, seed)
            source, signal_bin = run.coherent_tone(run.TONE_DBFS, 0.5e6, record, nominal.fs)
            start = time.process_time()
            cal, y = run.calibrate(units, source, len_log2=len_log2, hold_log2=HOLD_LOG2,
                                   record=record, seed=seed)
            error = run.est_rms_pct(cal, run.unit_truth(units.ru1))
            errors.append(error)
            print(f"{len_log2:8d}  {seed:4d}  {error:11.4f}  {run.sndr(y, signal_bin, nominal.fs):7.2f}"
                  f"  {time.process_time() - start:5.0f}", flush=True)
        print(f"{len_log2:8d}   rms  {math.sqrt(np.mean(np.square(errors))):11.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
