"""Tests of the flash threshold measurement"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import thresholds  # noqa: E402

PERIOD = 15.625e-9
LSB = 0.5 / 7.5
WINDOWS = [("q0", "up", -7), ("q7", "down", 0), ("q14", "up", 7)]


def staircase(lead=6, settle=4, steps=16, step=3e-3, offsets=(0.0, 0.0, 0.0), cycles=None):
    # build a record like the deck's: levels after each edge, bits flipping 2 ns after the edge that samples them
    count = lead + (settle + steps) * len(WINDOWS) + 3 if cycles is None else cycles
    levels = []
    for cycle in range(count):
        window = min(max((cycle - lead) // (settle + steps), 0), len(WINDOWS) - 1)
        position = max(cycle - lead - (settle + steps) * window - settle, 0) if cycle >= lead else 0
        _, direction, taps = WINDOWS[window]
        sign = 1 if direction == "up" else -1
        levels.append(taps * LSB + sign * (position - steps / 2 + 0.5) * step)
    time = np.arange(0, (count + 1) * PERIOD, 20e-12)
    edges = PERIOD / 2 + PERIOD * np.arange(count + 1)
    clock = np.where(((time - PERIOD / 2) % PERIOD) < PERIOD / 2, 1.2, 0.0)
    clock[time < PERIOD / 2] = 0.0
    level_index = np.clip(np.floor((time - edges[0] - 1e-9) / PERIOD).astype(int), 0, count - 1)
    y2 = np.array(levels)[level_index]
    bits = {}
    for (bit, _, taps), offset in zip(WINDOWS, offsets):
        decision_index = np.clip(np.floor((time - edges[0] - 2e-9) / PERIOD).astype(int), 0, count - 1)
        sampled = np.array(levels)[np.clip(decision_index - 1, 0, count - 1)]
        bits[bit] = np.where(sampled > taps * LSB + offset, 1.2, 0.0)
    traces = {"clk": clock, "y2p": 0.6 + y2 / 2, "y2n": 0.6 - y2 / 2,
              "vrefp": np.full_like(time, 0.85), "vrefn": np.full_like(time, 0.35)}
    traces.update(bits)
    return time, traces


def run(time, traces):
    return thresholds.measure(time, traces, WINDOWS, 6, 4, 16, LSB)


def write(path, time, traces):
    with open(path, "w") as table:
        for index in range(len(time)):
            values = [time[index]] + [traces[name][index] for name in thresholds.COLUMNS]
            table.write(" ".join(f"{value:.9e}" for value in values) + "\n")


def test_known_offsets_are_found_with_their_signs():
    print("staircase with offsets of +10, -4 and -13 mV")
    time, traces = staircase(offsets=(10e-3, -4e-3, -13e-3))
    results = run(time, traces)
    errors = [result[3] for result in results]
    assert errors[0] == pytest.approx(10.5e-3, abs=1.6e-3)
    assert errors[1] == pytest.approx(-4.5e-3, abs=1.6e-3)
    assert errors[2] == pytest.approx(-13.5e-3, abs=1.6e-3)
    assert thresholds.worst(results) == pytest.approx(-13.5e-3, abs=1.6e-3)


def test_worst_picks_the_largest_in_either_order():
    print("worst error in both orders")
    first = [("a", 0, 0, 0.004, 0.6, 1), ("b", 0, 0, -0.009, 0.6, 1)]
    assert thresholds.worst(first) == -0.009
    assert thresholds.worst(first[::-1]) == -0.009
    second = [("a", 0, 0, 0.011, 0.6, 1), ("b", 0, 0, -0.002, 0.6, 1)]
    assert thresholds.worst(second) == 0.011
    assert thresholds.worst(second[::-1]) == 0.011


def test_zero_offset_reads_within_half_a_step():
    print("ideal flash")
    time, traces = staircase()
    for result in run(time, traces):
        assert abs(result[3]) <= 1.6e-3
        assert result[4] == pytest.approx(0.6)


def test_swapped_direction_fails():
    print("window measured the wrong way")
    time, traces = staircase()
    with pytest.raises(thresholds.MeasureError):
        thresholds.measure(time, traces, [("q0", "down", -7), ("q7", "down", 0), ("q14", "up", 7)], 6, 4, 16, LSB)


def test_threshold_outside_window_fails():
    print("offset beyond the window")
    time, traces = staircase(offsets=(0.0, 0.0, 40e-3))
    with pytest.raises(thresholds.MeasureError, match="not flipped"):
        run(time, traces)


def test_inverted_bit_fails():
    print("bit of the wrong polarity")
    time, traces = staircase()
    traces["q7"] = 1.2 - traces["q7"]
    with pytest.raises(thresholds.MeasureError):
        run(time, traces)


def test_short_record_fails():
    print("record cut short")
    time, traces = staircase(cycles=60)
    with pytest.raises(thresholds.MeasureError, match="clock edges"):
        run(time, traces)


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing and garbled records")
    assert thresholds.main(["--record", str(tmp_path / "none.txt")]) == 1
    time, traces = staircase()
    path = tmp_path / "thresholds.txt"
    write(path, time, traces)
    assert thresholds.main(["--record", str(path)]) == 0
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert thresholds.main(["--record", str(path)]) == 1
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines[:50]) + "\n")
    assert thresholds.main(["--record", str(path)]) == 1


def test_first_flip_is_taken_when_the_bit_dithers():
    print("bit that flips back once near its threshold")
    levels = np.array([-6.0, -3.0, 0.0, 3.0, 6.0, 9.0]) * 1e-3
    states = np.array([False, False, True, False, True, True])
    threshold, flips = thresholds.find_threshold(levels, states, "up")
    assert threshold == pytest.approx(-1.5e-3)
    assert flips == 3
    threshold, flips = thresholds.find_threshold(levels[::-1], states[::-1], "down")
    assert threshold == pytest.approx(4.5e-3)
    assert flips == 3
