"""Tone spectrum plot"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import codes  # noqa: E402

RELEASE = 10e-9
RECORD = 256


def main(run_folder, output):
    # sample the codes of the record
    _, values = codes.read_codes(run_folder)
    first = codes.record_start(RELEASE)
    record = values[first:first + RECORD]
    if len(record) != RECORD:
        raise codes.MeasureError("record too short")
    sndr = codes.sndr_db(record, 3, 8)
    print(f"sndr_db = {sndr:.2f}")

    # scale the spectrum to full scale, through the Hann window of the measurement
    spectrum, gain = codes.hann_spectrum(record)
    spectrum = np.abs(spectrum) / (gain / 2) / 7.5
    frequency = np.arange(len(spectrum)) * 64e6 / RECORD / 1e6
    level = 20 * np.log10(np.maximum(spectrum, 1e-9))

    # draw it
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(frequency[1:], level[1:], marker=".", linewidth=0.8)
    axes.axvline(2.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS, Hann window")
    axes.set_ylim(-110, 5)
    axes.set_title(f"{os.path.normpath(run_folder)}: SNDR {sndr:.1f} dB in 2 MHz", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tone.py RUN_FOLDER OUTPUT.png")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except codes.MeasureError as error:
        sys.exit(f"plot_tone: {error}")
