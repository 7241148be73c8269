"""Loop over the RC scale with the corner's blocks"""

import math
import sys

import numpy as np

# absolute RC scale against the ideal-NTF value, which the passive corners move from 0.83 to 1.24
SCALES = np.round(np.arange(0.80, 1.351, 0.05), 2)
RECORD = 1 << 16


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def tone_sqnr(params, source, signal_bin, seed):
    from model import run
    from model.rc_sweep import tone_run

    codes, states = tone_run(params, source, RECORD, seed)
    peak = float(states[:, 1].max())
    try:
        return run.sndr(codes, signal_bin, params.fs, min_length=RECORD), peak
    except run.RecordError as error:
        # a loop that has lost the tone converts nothing, which is a result and not a bad record
        if "is not the tone" not in str(error):
            raise
        return 0.0, peak


def main():
    from model import params as block_params
    from model import run

    try:
        params = block_params.measure()
        own = math.sqrt(params.coefficients()["k1"])
        print(f"RC scale of the corner: {own:.3f}", flush=True)
        source, signal_bin = run.coherent_tone(run.TONE_DBFS, 0.5e6, RECORD, params.fs)

        # corner as measured
        sqnr, peak = tone_sqnr(params, source, signal_bin, seed=0)
        print(f"at {own:.3f}: {sqnr:.2f} dB, y2 peak {peak:.3f} V", flush=True)
        report("sqnr_db", sqnr)

        # every absolute scale of the sweep with the corner's op-amps, delay and thresholds
        worst = math.inf
        for scale in SCALES:
            sqnr, peak = tone_sqnr(params.scaled(scale / own), source, signal_bin, seed=0)
            print(f"scale {scale:.2f}: {sqnr:.2f} dB, y2 peak {peak:.3f} V", flush=True)
            worst = min(worst, sqnr)
        report("sqnr_min_db", worst)
    except (block_params.ParameterError, run.RecordError, ValueError) as error:
        print(f"stability: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
