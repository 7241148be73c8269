"""Model against transistor DC codes"""

import argparse
import importlib.util
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_codes_module():
    # the transistor benches' own code measurement
    spec = importlib.util.spec_from_file_location("codes", os.path.join(ROOT, "benches", "codes.py"))
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    spec.loader.exec_module(module)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vd", type=float, required=True, help="differential DC input, V")
    parser.add_argument("--release", type=float, default=10e-9, help="power-down release time, s")
    parser.add_argument("--settle", type=int, default=32, help="cycles from the release to the window")
    parser.add_argument("--count", type=int, default=64, help="cycles averaged")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)

    codes = load_codes_module()
    from model import params as block_params
    from model import run
    from model.bench import sample_seed

    try:
        # transistor codes over the DC window
        _, transistor = codes.read_codes(options.folder)
        first = codes.record_start(options.release, 0, options.settle)
        window = transistor[first:first + options.count]
        if len(window) != options.count:
            raise codes.MeasureError(f"only {len(window)} of {options.count} transistor codes after cycle {first}")

        # model codes of the same corner and sample over the same window
        params = block_params.measure()
        model = run.dc_codes(params, options.vd, first + options.count, options.release, seed=sample_seed())
        model_window = np.asarray(model[first:first + options.count], float)
        if len(model_window) != options.count:
            raise codes.MeasureError(f"only {len(model_window)} model codes")
        print(f"mean code: model {model_window.mean():.4f}, transistors {window.mean():.4f}", flush=True)
        print(f"agree_lsb = {model_window.mean() - window.mean():.6g}", flush=True)
    except (codes.MeasureError, block_params.ParameterError) as error:
        print(f"agree: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
