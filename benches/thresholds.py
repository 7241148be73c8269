"""Flash threshold measurement"""

import argparse
import os
import sys

import numpy as np

from tables import MeasureError, read_table

COLUMNS = ("clk", "y2p", "y2n", "q0", "q7", "q14", "vrefp", "vrefn")
SAMPLE_BEFORE_EDGE = 50e-12
READ_BEFORE_EDGE = 0.5e-9


def load_record(path):
    # time and the named traces, time strictly rising
    data, _ = read_table(path, len(COLUMNS) + 1)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: garbled time axis")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(COLUMNS)}


def rising_edges(time, clock):
    # interpolate every rising crossing of half the clock swing
    half = (clock.max() + clock.min()) / 2
    if clock.max() - clock.min() < 0.5:
        raise MeasureError("clock does not toggle")
    above = clock > half
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (half - clock[index]) * (time[index + 1] - time[index]) / (clock[index + 1] - clock[index])


def parse_windows(text):
    # windows as bit:direction:taps, for example q0:up:-7
    windows = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 3 or parts[0] not in COLUMNS or parts[1] not in ("up", "down"):
            raise MeasureError(f"bad window {item!r}")
        windows.append((parts[0], parts[1], int(parts[2])))
    return windows


def find_threshold(levels, states, direction):
    # bound the first flip of a staircase between its two neighbouring levels
    # A comparator near its threshold can flip back once or twice, so the record must end flipped.
    before, after = (False, True) if direction == "up" else (True, False)
    if states[0] != before:
        raise MeasureError("already flipped at the first step")
    if states[-1] != after:
        raise MeasureError("not flipped at the last step")
    step = int(np.argmax(states != before))
    rise = levels[step] - levels[step - 1]
    if (rise > 0) != (direction == "up"):
        raise MeasureError("staircase runs the wrong way at the flip")
    flips = int(np.count_nonzero(states[1:] != states[:-1]))
    return (levels[step - 1] + levels[step]) / 2, flips


def measure(time, traces, windows, lead, settle, steps, lsb):
    # level n is set after edge n, sampled at edge n + 1 and read before edge n + 2
    edges = rising_edges(time, traces["clk"])
    needed = lead + (settle + steps) * len(windows) + 2
    if len(edges) < needed:
        raise MeasureError(f"record has {len(edges)} clock edges, needs {needed}")
    if time[-1] < edges[needed - 1] + 1e-9:
        raise MeasureError("record ends before the last decision is read")
    y2 = traces["y2p"] - traces["y2n"]
    common = (traces["y2p"] + traces["y2n"]) / 2
    results = []
    for number, (bit, direction, taps) in enumerate(windows):
        first = lead + number * (settle + steps) + settle + 1
        sample_times = edges[first:first + steps] - SAMPLE_BEFORE_EDGE
        read_times = edges[first + 1:first + steps + 1] - READ_BEFORE_EDGE
        levels = np.interp(sample_times, time, y2)
        states = np.interp(read_times, time, traces[bit]) > traces["clk"].max() / 2
        try:
            threshold, flips = find_threshold(levels, states, direction)
        except MeasureError as error:
            raise MeasureError(f"{bit}: {error}") from None
        ideal = taps * lsb
        span = float(np.interp(sample_times, time, traces["vrefp"] - traces["vrefn"]).mean())
        results.append((bit, threshold, ideal, threshold - ideal, float(np.interp(sample_times, time, common).mean()),
                        flips, threshold - taps * span / 7.5))
    return results


def worst(results):
    # largest error by size, keeping its sign for the report
    return max((result[3] for result in results), key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=None)
    parser.add_argument("--windows", default="q0:up:-7,q7:down:0,q14:up:7")
    parser.add_argument("--lead", type=int, default=6)
    parser.add_argument("--settle", type=int, default=4)
    parser.add_argument("--steps", type=int, default=16)
    parser.add_argument("--lsb", type=float, default=0.5 / 7.5)
    args = parser.parse_args(argv)
    path = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "thresholds.txt")
    try:
        print(f"reading {path}")
        time, traces = load_record(path)
        results = measure(time, traces, parse_windows(args.windows), args.lead, args.settle, args.steps, args.lsb)
    except MeasureError as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    for bit, threshold, ideal, error, common, flips, own in results:
        print(f"{bit}: threshold {threshold * 1e3:.2f} mV, ideal {ideal * 1e3:.2f} mV, error {error * 1e3:.2f} mV "
              f"({own * 1e3:.2f} mV against the ladder's own reference), y2 common mode {common * 1e3:.1f} mV, {flips} flips")
    print(f"err_mv = {abs(worst(results)) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
