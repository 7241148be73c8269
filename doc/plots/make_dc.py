"""DC transfer plot"""

# Reads the codes.txt of the dc_m05, dc_0 and dc_p05 run folders under a sign-off spec folder
# (build/signoff/hemdsm/spec of a whole run, with one folder a corner) and takes each mean over
# the DC testbenches' window: 64 cycles after 32 of settling from the power-down release at 10 ns.
# The model's curve comes from model.run.dc_codes over the same window; --no-model leaves it out.

import argparse
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import codes  # noqa: E402

RELEASE = 10e-9
SETTLE = 32
COUNT = 64
BENCHES = {"dc_m05": -0.25, "dc_0": 0.0, "dc_p05": 0.25}
CORNERS = ["typical", "slow", "fast"]
FULL_SCALE = 1.0


def ideal_code(vd):
    return 7.5 + 15 * vd / FULL_SCALE


def window_mean(values):
    # mean over the DC testbenches' window, which counts from the release
    first = codes.record_start(RELEASE, 0, SETTLE)
    window = values[first:first + COUNT]
    if len(window) != COUNT:
        raise codes.MeasureError(f"only {len(window)} of {COUNT} codes in the window")
    return float(np.mean(window))


def transistor_means(spec_folder):
    # one mean a bench and corner
    means = {}
    for corner in CORNERS:
        for bench, vd in BENCHES.items():
            folder = os.path.join(spec_folder, bench, corner)
            print(f"reading {folder}", flush=True)
            _, values = codes.read_codes(folder)
            means.setdefault(corner, []).append((vd, window_mean(values)))
    return means


def model_curve(points):
    # model means over the same window, at nominal parameters
    from model.loop import Params
    from model.run import dc_codes

    params = Params.nominal()
    cycles = codes.record_start(RELEASE, 0, SETTLE) + COUNT
    inputs = np.linspace(-0.4, 0.4, points)
    means = []
    for vd in inputs:
        values = np.asarray(dc_codes(params, vd, cycles, RELEASE), dtype=float)
        means.append(window_mean(values))
        print(f"model: vd {vd:+.3f} V, mean code {means[-1]:.3f}", flush=True)
    return inputs, np.array(means)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="folder holding dc_m05, dc_0 and dc_p05, one folder a corner")
    parser.add_argument("--no-model", action="store_true", help="draw the transistor means alone")
    parser.add_argument("--points", type=int, default=17)
    parser.add_argument("--output", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "dc_transfer.png"))
    options = parser.parse_args(argv)

    means = transistor_means(options.spec_folder)
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})

    # draw the model's curve and its error
    if not options.no_model:
        inputs, model = model_curve(options.points)
        transfer.plot(inputs / FULL_SCALE * 2, model, color="black", linewidth=1.0, label="model, nominal")
        error.plot(inputs / FULL_SCALE * 2, model - ideal_code(inputs), color="black", linewidth=1.0)

    # draw the transistor means
    for marker, corner in zip("osd", CORNERS):
        vd, mean = np.array(means[corner]).T
        for value, code in zip(vd, mean):
            print(f"{corner}: vd {value:+.3f} V, mean code {code:.3f}, error {code - ideal_code(value):+.3f} LSB")
        transfer.plot(vd / FULL_SCALE * 2, mean, marker, fillstyle="none", label=f"transistors, {corner}")
        error.plot(vd / FULL_SCALE * 2, mean - ideal_code(vd), marker, fillstyle="none")

    # label the axes
    span = np.linspace(-0.45, 0.45, 3)
    transfer.plot(span / FULL_SCALE * 2, ideal_code(span), color="grey", linewidth=0.6, linestyle="--", label="ideal")
    transfer.set_ylabel("mean code")
    transfer.legend(fontsize=7)
    title = "DC transfer, 64-cycle mean after 32 cycles from the release"
    if options.no_model:
        title += ", transistors only"
    transfer.set_title(title, fontsize=8)
    error.axhspan(-0.5, 0.5, color="0.9", zorder=0)
    error.set_ylim(-0.6, 0.6)
    error.set_ylabel("error (LSB)")
    error.set_xlabel("differential input (fraction of full scale)")
    for axes in (transfer, error):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.output)
    print(f"wrote {options.output}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except codes.MeasureError as error:
        sys.exit(f"make_dc: {error}")
