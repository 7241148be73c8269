"""Tests of the loop gain margins"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopgain  # noqa: E402

FREQUENCY = np.logspace(4, 9.5, 221)


def two_poles(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def shaped(level_db, phase_deg):
    # a loop gain given by its level and phase at every frequency
    return 10 ** (level_db / 20) * np.exp(1j * np.radians(phase_deg))


def write_sweep(path, columns):
    names = ["frequency"] + list(columns)
    with open(path, "w") as table:
        table.write(" ".join(names) + "\n")
        for row in zip(FREQUENCY, *columns.values()):
            table.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_two_pole_margin_matches_the_formula():
    loop = two_poles(1e4, 1e4, 2e8)
    crossing, margin = loopgain.phase_margin(FREQUENCY, loop)
    # solve |T| = 1 on a fine grid for the reference
    fine = np.logspace(7, 9, 200001)
    level = np.abs(1e4 / ((1 + 1j * fine / 1e4) * (1 + 1j * fine / 2e8)))
    expected = fine[np.argmin(np.abs(level - 1))]
    phase = -math.degrees(math.atan(expected / 1e4) + math.atan(expected / 2e8))
    assert crossing == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 + phase, abs=0.5)


def test_margin_past_minus_180_is_not_folded():
    level = 60 - 20 * np.log10(FREQUENCY / 1e4)
    phase = -250 * np.log10(FREQUENCY / 1e4) / np.log10(1e7 / 1e4)
    _, margin = loopgain.phase_margin(FREQUENCY, shaped(level, phase))
    # crossing at 10 MHz, where the phase reads -250 deg
    assert margin == pytest.approx(-70, abs=0.5)


def test_wrong_sign_fails():
    with pytest.raises(loopgain.MeasureError, match="wrong sign"):
        loopgain.phase_margin(FREQUENCY, -two_poles(1e4, 1e4, 2e8))


def test_margin_above_180_fails():
    level = 60 - 20 * np.log10(FREQUENCY / 1e4)
    phase = 20 * np.log10(FREQUENCY / 1e4) / 3
    with pytest.raises(loopgain.MeasureError, match="above 180"):
        loopgain.phase_margin(FREQUENCY, shaped(level, phase))


def test_gain_back_above_zero_fails():
    level = 40 - 20 * np.log10(FREQUENCY / 1e4) + 60 * (FREQUENCY > 1e8)
    with pytest.raises(loopgain.MeasureError, match="back above 0 dB"):
        loopgain.falling_crossing(FREQUENCY, shaped(level, -90 + 0 * level))


def test_first_crossing_not_last():
    # two falling crossings are refused, so a late one can never stand for the first
    level = np.where(FREQUENCY < 1e6, 20 - 20 * np.log10(FREQUENCY / 3e4), 40 - 20 * np.log10(FREQUENCY / 1e8))
    with pytest.raises(loopgain.MeasureError):
        loopgain.falling_crossing(FREQUENCY, shaped(level, -90 + 0 * level))


def test_gain_below_zero_at_the_start_fails():
    with pytest.raises(loopgain.MeasureError, match="no crossing"):
        loopgain.falling_crossing(FREQUENCY, two_poles(0.5, 1e4, 2e8))


def test_unity_gain_frequency_of_a_single_pole():
    gain = 1e3 * 1e5 / (1j * FREQUENCY)
    crossing, _, _ = loopgain.falling_crossing(FREQUENCY, gain)
    assert crossing == pytest.approx(1e8, rel=1e-3)


def test_reads_a_table_and_reports(tmp_path, capsys):
    loop = two_poles(1e4, 1e4, 2e8)
    gain = 1e3 * 1e5 / (1j * FREQUENCY)
    write_sweep(tmp_path / "loop.txt", {"t_re": loop.real, "t_im": loop.imag, "a_re": gain.real, "a_im": gain.imag})
    assert loopgain.main(["loop.txt", "--ugf", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "ugf_mhz = 100" in printed
    assert "pm_deg = " in printed


def test_missing_table_fails(tmp_path):
    assert loopgain.main(["loop.txt", "--folder", str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    loop = two_poles(1e4, 1e4, 2e8)
    path = tmp_path / "loop.txt"
    write_sweep(path, {"t_re": loop.real, "t_im": loop.imag})
    lines = open(path).read().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(loopgain.MeasureError, match="not a number"):
        loopgain.load_sweep(path)


def test_short_table_fails(tmp_path):
    path = tmp_path / "loop.txt"
    loop = two_poles(1e4, 1e4, 2e8)
    write_sweep(path, {"t_re": loop.real, "t_im": loop.imag})
    lines = open(path).read().splitlines()[:20]
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(loopgain.MeasureError, match="points"):
        loopgain.load_sweep(path)


def test_missing_column_fails(tmp_path):
    loop = two_poles(1e4, 1e4, 2e8)
    write_sweep(tmp_path / "loop.txt", {"t_re": loop.real, "t_im": loop.imag})
    assert loopgain.main(["loop.txt", "--ugf", "--folder", str(tmp_path)]) == 1
