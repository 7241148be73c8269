#!/usr/bin/env python3
"""Case files for the calibration logic bench"""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from model import calibration as cal  # noqa: E402
from model import run  # noqa: E402
from model.loop import Loop, Params  # noqa: E402

LEN_LOG2 = 10
HOLD_LOG2 = 5
D_DIV = 960
WINDOW = 1 << LEN_LOG2
BLOCK = 256
START = 2 + cal.SKIP
SETTINGS = dict(len_log2=LEN_LOG2, hold_log2=HOLD_LOG2, lag=run.LAG, sign=run.SIGN,
                expect=run.EXPECT, d_div=D_DIV)


# codes as the logic sees them in an altered window, from the codes and the reference
ALTERATIONS = {
    "stuck": lambda codes, reference: np.full_like(codes, 7),
    "mirrored": lambda codes, reference: 15 - codes,
    "boosted": lambda codes, reference: np.clip(codes + 2 * np.sign(reference), 0, 15),
    "doubled": lambda codes, reference: np.clip(2 * codes - 7, 0, 15),
}


def simulate(cycles, settings, events=(), disabled=(), altered=None, seed=1):
    """Run the loop model with the calibration, one block at a time

    events are pd pulses (start, length) in clock cycles, disabled are
    (start, length) stretches with cal_en low, and altered maps an
    active-cycle window to one of ALTERATIONS, applied to the codes that
    the logic sees (the loop itself runs on).
    """
    params = run.with_unit_errors(Params.nominal(), 0.01, seed)
    loop = Loop(params, seed=seed)
    source = run.tone(-3.0, 0.5e6)
    calibration = cal.Calibration(**settings)
    pd, reset = run.power_down(0, cycles, events)
    enable = np.ones(cycles, bool)
    for start, length in disabled:
        enable[start:start + length] = False

    # split blocks where cal_en changes, since the model holds it per block
    edges = set(range(0, cycles, BLOCK)) | {cycles}
    for start, length in disabled:
        edges |= {start, min(start + length, cycles)}
    edges = sorted(edges)

    codes = np.empty(cycles, np.int64)
    seen = np.empty(cycles, np.int64)
    y = np.empty(cycles, np.int64)
    for first, last in zip(edges[:-1], edges[1:]):
        calibration.cal_en = bool(enable[first])
        tst, sel = calibration.drive(pd[first:last])
        block = loop.run(source(first, last - first), tst, sel, reset[first:last])
        codes[first:last] = block

        # altered codes as the logic sees them, by active-cycle window
        view = np.array(block, np.int64)
        for window, alteration in (altered or {}).items():
            count = calibration.active_index
            inside = (count >> settings["len_log2"]) == window
            reference = calibration.schedule.reference(count[inside])
            view[inside] = ALTERATIONS[alteration](view[inside], reference)
        seen[first:last] = view
        y[first:last] = calibration.take(view)
        if first // (8 * WINDOW) != last // (8 * WINDOW):
            print(f"  cycle {last} of {cycles}, window {calibration.window}", flush=True)
    return pd, enable, seen, y, calibration


def place(pulses, cycles):
    """pd pulses (active index, length) as clock-cycle events

    Each pulse makes the active cycle of that index the first one frozen,
    since pd reaches the estimator two cycles after the pin.
    """
    events = []
    for index, length in pulses:
        pd, _ = run.power_down(0, cycles, events)
        probe = cal.Calibration(len_log2=LEN_LOG2, hold_log2=HOLD_LOG2, expect=run.EXPECT)
        probe.drive(pd)
        clock = int(np.flatnonzero(probe.active_index == index)[0])
        events.append((clock - 2, length))
    return events


def write_case(name, cycles, source, settings=SETTINGS, **conditions):
    print(f"{name}: {cycles} cycles", flush=True)
    pd, enable, codes, y, calibration = simulate(cycles, settings, **conditions)
    words = cal.thermometer(codes)
    tst, sel, pin_y, rotation, writes = cal.pin_reference(pd, words, enable, **settings)

    # the block model and the pin reference must agree before anything is written
    if not np.array_equal(pin_y[2:], y[:-2]):
        raise SystemExit(f"{name}: block model and pin reference disagree on y")
    expected = [(unit, value) for _, unit, value, _ in calibration.history if value is not None]
    if [(unit, value) for _, unit, value in writes] != expected[:len(writes)]:
        raise SystemExit(f"{name}: block model and pin reference disagree on the factors")
    bad = sum(value is None for _, _, value, _ in calibration.history)
    clamped = sum(value is not None and abs(value) == cal.CLAMP for _, _, value, _ in calibration.history)
    print(f"  {len(calibration.history)} divisions, {len(writes)} factor writes, {bad} bad windows, "
          f"{clamped} clamped, rotation {calibration.rotation}", flush=True)

    changes = {cycle: (unit, value) for cycle, unit, value in writes}
    path = os.path.join(ROOT, "tests", "cases", f"cal_{name}.txt")
    with open(path, "w") as handle:
        handle.write(f"# generated by tb/make_cases.py from {source}, do not edit\n")
        handle.write("parameters {len_log2} {hold_log2} {lag} {sign} {expect} {d_div}".format(**settings)
                     + f" {cycles}\n")
        for cycle in range(cycles):
            control = int(pd[cycle]) | int(enable[cycle]) << 1
            line = (f"{control:x} {words[cycle]:04x} {tst[cycle]:x} {1 << sel[cycle]:04x} "
                    f"{int(pin_y[cycle]) & 0xFFFFF:05x} {rotation[cycle]:x}")
            if cycle in changes:
                unit, value = changes[cycle]
                line += f" {unit:x} {value & 0xFFFF:04x}"
            handle.write(line + "\n")
        handle.write(f"end {cycles}\n")
    print(f"  wrote {os.path.relpath(path, ROOT)}", flush=True)
    return bad, len(writes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=["loop", "pd", "bad", "other"], help="write one case")
    arguments = parser.parse_args()
    source = "the loop model (1 % unit errors, -3 dBFS tone at 0.5 MHz)"

    # two whole rotations and the test-unit window that closes the second
    if arguments.only in (None, "loop"):
        write_case("loop", START + 61 * WINDOW + D_DIV + 64, source)

    # pd pulses inside a window, inside a chop period, over a window end and over the divider
    if arguments.only in (None, "pd"):
        cycles = START + 12 * WINDOW + 2000
        pulses = [(WINDOW + 200 + 8, 37), (WINDOW + 600 + 3, 1), (2 * WINDOW - 3, 9),
                  (3 * WINDOW + 5, 12), (5 * WINDOW + D_DIV - 1, 2), (6 * WINDOW + 500, 300),
                  (8 * WINDOW + 12, 150)]
        events = place(pulses, cycles)
        disabled = [(events[-1][0] + 2000, 77)]
        write_case("pd", cycles, source, events=events, disabled=disabled)

    # Codes stuck for one test-unit window, so that its correlation falls
    # below a quarter, then a unit window seen mirrored (negative correlation)
    # and two with a larger correlation (moved with the reference for a ratio
    # above 2, doubled for one just past the clamp), for both clamps.
    if arguments.only in (None, "bad"):
        altered = {4: "stuck", 7: "mirrored", 9: "boosted", 11: "doubled"}
        text = (", codes stuck in window 4, mirrored in window 7, boosted in window 9, "
                "doubled in window 11")
        bad, _ = write_case("bad", START + 13 * WINDOW + D_DIV + 64, source + text, altered=altered)
        if bad != 2:
            raise SystemExit("the stuck window did not make the divisions on both sides bad")

    # other lengths, lag and divider latency than the product's
    if arguments.only in (None, "other"):
        settings = dict(SETTINGS, len_log2=11, hold_log2=4, lag=1, d_div=1000)
        write_case("other", START + 7 * 2 * WINDOW + 1000 + 64, source + ", len_log2 11, hold_log2 4, lag 1",
                   settings=settings)


if __name__ == "__main__":
    main()
