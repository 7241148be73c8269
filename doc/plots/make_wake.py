"""Wake-up plot"""

# Reads the codes.txt of wake testbench run folders (signoff sim signoff/hemdsm.toml wake),
# one folder a corner, and draws the 16-cycle running mean of the transistor codes from the
# power-down release at 200 ns, with the +/-0.5 LSB band of the specification.

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import codes  # noqa: E402

RELEASE = 200e-9
IDEAL = 11.25
WINDOW = 16
LIMIT_US = 1.5


def running_mean(folder):
    # running mean against the time of its last edge, from the release on
    edges, values = codes.read_codes(folder)
    if len(values) < WINDOW * 4:
        raise codes.MeasureError(f"{folder}: only {len(values)} cycles")
    mean = np.convolve(values, np.ones(WINDOW) / WINDOW, mode="valid")
    time = (edges[WINDOW - 1:] - RELEASE) * 1e6
    settle = codes.settle_time(edges, values, IDEAL, RELEASE) * 1e6
    return time, mean, settle


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="wake run folders, named after their corner")
    parser.add_argument("--output", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "wake.png"))
    options = parser.parse_args(argv)

    # read every corner
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for folder in options.folders:
        corner = os.path.basename(os.path.normpath(folder))
        print(f"reading {folder}", flush=True)
        time, mean, settle = running_mean(folder)
        print(f"{corner}: running mean within 0.5 LSB from {settle:.3f} us", flush=True)
        axes.plot(time, mean, linewidth=1.0, label=f"{corner}, settled at {settle:.2f} us")

    # draw the band and the limit
    axes.axhspan(IDEAL - 0.5, IDEAL + 0.5, color="0.9", zorder=0)
    axes.axhline(IDEAL, color="grey", linewidth=0.6)
    axes.axvline(LIMIT_US, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, None)
    axes.set_xlabel("time after the release of pd (us)")
    axes.set_ylabel("16-cycle mean code")
    axes.set_title("Wake-up at +0.5 of full scale, transistors with the extracted core", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.output)
    print(f"wrote {options.output}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except codes.MeasureError as error:
        sys.exit(f"make_wake: {error}")
