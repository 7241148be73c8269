"""First integrator linearity and headroom"""

import argparse
import math
import os
import re
import sys

import numpy as np

from tables import MeasureError, read_named

DEVICE = re.compile(r"^@n\.xamp1\.x(m\d+)\.n\w+\[(vds|vdss)\]$")


def load_table(path):
    # sweep with a header of vector names
    return read_named(path, 4)


def harmonics(time, values, frequency, count=3):
    # amplitudes of the first harmonics over a whole number of periods on an even step
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise MeasureError("record not on an even time step")
    span = len(values) * step.mean()
    cycles = span * frequency
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasureError(f"record holds {cycles:.4f} periods, not a whole number")
    if len(values) < 8 * count * round(cycles):
        raise MeasureError("record too coarse for the harmonics")
    spectrum = np.fft.rfft(values) * 2 / len(values)
    return [abs(spectrum[round(cycles) * order]) for order in range(1, count + 1)]


def third_harmonic_dbc(time, values, frequency, swing, tolerance=0.05):
    # HD3 of a coherent record, refusing a fundamental away from the intended swing
    fundamental, _, third = harmonics(time, values, frequency)
    if abs(fundamental / swing - 1) > tolerance:
        raise MeasureError(f"fundamental {fundamental:.4g} V, expected {swing:.4g} V")
    if third <= 0:
        return -math.inf
    return 20 * math.log10(third / fundamental)


def device_margins(sweep, names, swing):
    # vds - vdsat of every device at both peaks of a swing, from a quasi-static sweep
    output = sweep["y1d"]
    steps = np.diff(output)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("y1 not monotonic over the sweep")
    order = np.argsort(output)
    if output.min() > -swing or output.max() < swing:
        raise MeasureError(f"sweep covers y1 from {output.min():.3f} to {output.max():.3f} V, not +/-{swing:.3f} V")
    devices = {}
    for name in names:
        match = DEVICE.match(name)
        if match:
            devices.setdefault(match.group(1), {})[match.group(2)] = np.abs(sweep[name])
    if not devices or any(len(pair) != 2 for pair in devices.values()):
        raise MeasureError("no vds and vdss pairs of op-amp 1 devices in the sweep")
    margins = {}
    for device, pair in devices.items():
        margin = pair["vds"] - pair["vdss"]
        margins[device] = min(float(np.interp(peak, output[order], margin[order])) for peak in (-swing, swing))
    return margins


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fin", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--swing", type=float, required=True, help="differential peak of y1 in the tone record, V")
    parser.add_argument("--peaks", type=float, nargs="+", required=True, help="differential peaks of y1 for the margins, V")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)

    try:
        tone, _ = load_table(os.path.join(options.folder, "int1_tone.txt"))
        if "time" not in tone or "y1d" not in tone:
            raise MeasureError("int1_tone.txt: no time and y1d columns")
        # drop the closing point, which repeats the first of the next period
        hd3 = third_harmonic_dbc(tone["time"][:-1], tone["y1d"][:-1], options.fin, options.swing)
        print(f"tone record: {len(tone['time']) - 1} points", flush=True)
        report("hd3_dbc", hd3)

        sweep, names = load_table(os.path.join(options.folder, "int1_sweep.txt"))
        if "y1d" not in sweep:
            raise MeasureError("int1_sweep.txt: no y1d column")
        for peak in options.peaks:
            margins = device_margins(sweep, names, peak)
            worst = min(margins, key=margins.get)
            listing = ", ".join(f"{device} {1000 * value:.0f}" for device, value in sorted(margins.items()))
            print(f"margins in mV at y1 +/-{peak:.3f} V: {listing}; least {worst}", flush=True)
            report("sat_margin_mv", 1000 * margins[worst])
    except MeasureError as error:
        print(f"int1lin: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
