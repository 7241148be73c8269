"""Model benches"""

import argparse
import os
import resource
import sys
import time

from model import run
from model.loop import Params

SIGMA = 0.01
# The estimate error levels off near 0.05 % rms from L = 2^19 on (make model-length), so the
# benches run 2^19 at half the CPU time of the product's 2^20.
LEN_LOG2 = 19
HOLD_LOG2 = 13
RECORD = 1 << 20
CASES_LEN_LOG2 = 19
ESTIMATOR_START = 2 + 96


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(text, flush=True)


def cpu_seconds():
    # this process and the simulations it waited for
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def sample_seed():
    # fixed seed 0 at sample 0, where SIGNOFF_SEED is empty
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    return int(text) if text else 0


def measured_params():
    from model.params import measure
    params = measure()
    if not isinstance(params, Params):
        raise TypeError("model.params.measure() did not return Params")
    return params


def model_bench(params, seed, len_log2=LEN_LOG2):
    # one calibration of two rotations with 1% units, then the corrected tone
    units = run.with_unit_errors(params, SIGMA, seed)
    truth = run.unit_truth(units.ru1)
    source, signal_bin = run.coherent_tone(run.TONE_DBFS, 0.5e6, RECORD, params.fs)
    progress(f"calibration: L 2^{len_log2}, N 2^{HOLD_LOG2}, unit seed {seed}, tone bin {signal_bin}")
    start = time.process_time()
    cal, y = run.calibrate(units, source, len_log2=len_log2, hold_log2=HOLD_LOG2, record=RECORD,
                           seed=seed, progress=progress)
    spent = time.process_time() - start
    cycles = (30 * 2 + 1) * (1 << len_log2) + run.DIVIDER_MARGIN + RECORD
    print(f"loop and calibration: {spent:.1f} CPU-s for {cycles} cycles, "
          f"{spent / cycles * 1e6:.2f} CPU-us a cycle", flush=True)
    report("sndr_db", run.sndr(y, signal_bin, params.fs))
    report("est_rms_pct", run.est_rms_pct(cal, truth))


def case_sources(params, seed, length):
    # Every case's input, power-down events and drift. pd_sync leaves reset high, so active
    # cycle n is clock cycle n + ESTIMATOR_START until the first power-down, and pd freezes the
    # count two cycles after it rises.
    tone, _ = run.coherent_tone(run.TONE_DBFS, 0.5e6, RECORD, params.fs)
    window_middle = ESTIMATOR_START + 31 * length + length // 2
    burst = 2048
    return [
        ("est_noise_pct", run.band_noise(-12.0, seed + 1000, params.fs), (), 0.0),
        ("est_tone10k_pct", run.tone(run.TONE_DBFS, 10e3, params.fs), (), 0.0),
        ("est_edge_pct", run.tone(run.TONE_DBFS, 1.99e6, params.fs), (), 0.0),
        ("est_idle_pct", run.silence, (), 0.0),
        ("est_pd_window_pct", tone, ((window_middle - 2, burst),), 0.0),
        ("est_pd_chop_pct", tone, ((window_middle + (1 << HOLD_LOG2) // 2 + 8 - 2, burst),), 0.0),
        ("est_drift_pct", tone, (), 0.01),
    ]


def cases_bench(params, seed, len_log2=CASES_LEN_LOG2):
    units = run.with_unit_errors(params, SIGMA, seed)
    truth = run.unit_truth(units.ru1)
    for name, source, events, drift in case_sources(params, seed, 1 << len_log2):
        progress(f"case {name}: L 2^{len_log2}, power-down {list(events)}, drift {drift}")
        cal, _ = run.calibrate(units, source, len_log2=len_log2, hold_log2=HOLD_LOG2, record=0,
                               events=events, drift=drift, seed=seed)
        report(name, run.est_rms_pct(cal, truth))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "model_cases"])
    options = parser.parse_args(argv)
    try:
        params = measured_params()
        seed = sample_seed()
        if options.bench == "model":
            model_bench(params, seed)
        else:
            cases_bench(params, seed)
    except Exception as error:
        print(f"model bench: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        return 1
    report("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
