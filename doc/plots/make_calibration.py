"""Calibration plots"""

# Runs the loop model with its calibration (model.run.calibrate) on nominal parameters with 1 %
# sigma DAC1 unit errors from a fixed seed and a -3 dBFS tone near 0.5 MHz. It draws the spectrum
# of y with the calibration disabled (cal_en low, factors at reset) and after two rotations, and
# every factor from the calibration history against its true value, window by window.

import argparse
import io
import math
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.calibration import Calibration  # noqa: E402
from model.loop import Loop, Params  # noqa: E402
from model.run import (EXPECT, FRACTION, LAG, SIGN, RecordError, calibrate,  # noqa: E402
                       coherent_tone, sndr, unit_truth, with_unit_errors)

FS = 64e6
UNIT_SIGMA = 0.01
HERE = os.path.dirname(os.path.abspath(__file__))


def spectrum_dbfs(y):
    # Hann-windowed spectrum scaled so that a full-scale sine reads 0 dBFS
    values = np.asarray(y, float)
    window = np.hanning(len(values) + 1)[:-1]
    values = values - (window * values).sum() / window.sum()
    full_scale = 15 * (1 << FRACTION)
    level = np.abs(np.fft.rfft(values * window)) / (window.sum() / 2) / full_scale
    return np.arange(len(level)) * FS / len(values), 20 * np.log10(np.maximum(level, 1e-12))


def erred_params(options):
    return with_unit_errors(Params.nominal(), UNIT_SIGMA, options.seed)


def calibrated(options):
    # two rotations on nominal parameters with seeded unit errors, then the record
    params = erred_params(options)
    source, signal_bin = coherent_tone(-3.0, 0.5e6, options.record)
    print(f"calibrating: len_log2 {options.len_log2}, hold_log2 {options.hold_log2}, "
          f"seed {options.seed}", flush=True)
    cal, y = calibrate(params, source, len_log2=options.len_log2, hold_log2=options.hold_log2,
                       rotations=2, record=options.record, seed=options.seed,
                       progress=lambda text: print(text, flush=True))
    return params, cal, y, signal_bin


def uncorrected(options, block=1 << 16):
    # the same loop and tone with cal_en low, so tst, sel and every factor keep their reset values
    params = erred_params(options)
    source, _ = coherent_tone(-3.0, 0.5e6, options.record)
    print("running with the calibration disabled", flush=True)
    cal = Calibration(len_log2=options.len_log2, hold_log2=options.hold_log2, lag=LAG, sign=SIGN,
                      expect=EXPECT, cal_en=False)
    loop = Loop(params, seed=options.seed)
    parts = []
    for first in range(0, options.record, block):
        count = min(block, options.record - first)
        tst, sel = cal.drive(np.zeros(count, bool))
        parts.append(cal.take(loop.run(source(first, count), tst, sel)))
    return np.concatenate(parts)


def draw_spectrum(options, before, after, signal_bin):
    figure, panels = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    for axes, y, label, colour in ((panels[0], before, "calibration disabled", "C0"),
                                   (panels[1], after, "after two rotations", "C1")):
        figure_db = sndr(y, signal_bin)
        print(f"{label}: SNDR {figure_db:.2f} dB", flush=True)
        frequency, level = spectrum_dbfs(y)
        axes.plot(frequency[1:] / 1e6, level[1:], linewidth=0.5, color=colour)
        axes.axvline(2.0, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xscale("log")
        axes.set_xlim(0.05, 32)
        axes.set_ylim(-160, 5)
        axes.set_ylabel("dBFS, Hann")
        axes.set_title(f"{label}, SNDR {figure_db:.1f} dB in 2 MHz", fontsize=8)
        axes.grid(True, which="both", linewidth=0.3)
    panels[1].set_xlabel("frequency (MHz)")
    figure.suptitle(f"Model y at nominal parameters, -3 dBFS tone, 1 % unit errors (seed {options.seed}), "
                    f"L 2^{options.len_log2}, {len(after)}-sample record", fontsize=8)
    figure.tight_layout()
    save_small(figure, os.path.join(options.folder, "calibration_spectrum.png"))


def save_small(figure, output):
    # write a palette PNG, since fifteen antialiased traces make a large true-colour file
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)
    print(f"wrote {output}", flush=True)


def draw_factors(options, params, cal):
    # each unit's factor after each of its windows, against its true error
    truth = unit_truth(params.ru1) * 100
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    refused = 0
    for unit in range(15):
        points = [(window, value / (1 << FRACTION) * 100)
                  for window, index, value, _ in cal.history if index == unit and value is not None]
        refused += sum(1 for _, index, value, _ in cal.history if index == unit and value is None)
        colour = f"C{unit % 10}"
        if points:
            window, factor = np.array(points).T
            axes.plot(window, factor, color=colour, marker=".", markersize=3, linewidth=0.7)
        axes.axhline(truth[unit], color=colour, linestyle=":", linewidth=0.6)
    final = np.asarray(cal.factors[:15], float) / (1 << FRACTION) * 100 - truth
    rms = math.sqrt(np.mean(final ** 2))
    print(f"final factors: {rms:.4f} % rms against the truth, {refused} windows refused", flush=True)
    axes.set_xlabel("window")
    axes.set_ylabel("factor (% of the test unit)")
    axes.set_title(f"Factors of the fifteen units (dotted: true errors), {rms:.3f} % rms after two rotations, "
                   f"L 2^{options.len_log2}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save_small(figure, os.path.join(options.folder, "calibration_factors.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["spectrum", "factors", "both"])
    parser.add_argument("--len-log2", type=int, default=20)
    parser.add_argument("--hold-log2", type=int, default=13)
    parser.add_argument("--record", type=int, default=1 << 20)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=HERE)
    options = parser.parse_args(argv)

    params, cal, after, signal_bin = calibrated(options)
    if options.plot in ("factors", "both"):
        draw_factors(options, params, cal)
    if options.plot in ("spectrum", "both"):
        draw_spectrum(options, uncorrected(options), after, signal_bin)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RecordError as error:
        sys.exit(f"make_calibration: {error}")
