"""Loop over the RC scale"""

import argparse
import dataclasses
import sys

import numpy as np

from model import run
from model.loop import TEST_UNIT, Loop, Params

SETTLE = 4096


def tone_run(params, source, record, seed=0):
    # test bit toggling every cycle on the test unit, as in the transistor runs; codes and |y1|, |y2|
    # after the settling cycles
    cycles = SETTLE + record
    tst = np.where(np.arange(cycles) % 2 == 0, 1, -1)
    loop = Loop(params, seed=seed)
    trace = []
    codes = loop.run(source(0, cycles), tst, np.full(cycles, TEST_UNIT), trace=trace)
    return codes[SETTLE:], np.abs(np.array(trace[SETTLE:]))


def sweep(scales, record, seed=0):
    # nominal op-amps and delay, no thermal noise
    nominal = dataclasses.replace(Params.nominal(), noise=0.0)
    source, signal_bin = run.coherent_tone(run.TONE_DBFS, 0.5e6, record, nominal.fs)
    rows = []
    for scale in scales:
        codes, states = tone_run(nominal.scaled(scale), source, record, seed)
        sqnr = run.sndr(codes, signal_bin, nominal.fs, min_length=record)
        rows.append((scale, sqnr, states[:, 1].max(), states[:, 0].max()))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record-log2", type=int, default=18)
    options = parser.parse_args(argv)
    scales = np.round(np.arange(0.80, 1.351, 0.05), 2)
    print("y1 and y2 are differential, at the comparator samples", flush=True)
    print("scale  sqnr_db  max_y2_v  max_y1_v", flush=True)
    for scale, sqnr, y2, y1 in sweep(scales, 1 << options.record_log2):
        print(f"{scale:5.2f}  {sqnr:7.2f}  {y2:8.3f}  {y1:8.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
