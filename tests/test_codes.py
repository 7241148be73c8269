"""Tests of the modulator code measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codes  # noqa: E402

T = codes.PERIOD


def write_bits(path, sequence, vdd=1.2, points=40):
    # build a waveform whose code after edge k is sequence[k-1], changing mid-cycle
    times, rows = [], []
    for cycle, code in enumerate([0] + list(sequence)):
        for step in range(points):
            t = (cycle - 0.5) * T + step * T / points
            if t < 0:
                continue
            times.append(t)
            rows.append([vdd if bit < code else 0.0 for bit in range(codes.BITS)])
    with open(path, "w") as table:
        for t, row in zip(times, rows):
            table.write(" ".join(f"{value:.9e}" for value in [t, *row]) + "\n")


def test_samples_codes_before_each_edge(tmp_path):
    sequence = [3, 7, 12, 0, 15, 9]
    path = tmp_path / "codes.txt"
    write_bits(path, sequence)
    time, bits = codes.load_table(path, codes.BITS)
    _, sampled = codes.sample_codes(time, bits, len(sequence) - 1)
    # the code valid at edge k was set half a cycle earlier
    assert list(sampled) == sequence[:-1]


def test_mean_error_sign_and_scale():
    values = np.array([11.0] * 10 + [12.0] * 10)
    assert codes.mean_error(values, 0, 20, 11.25) == pytest.approx(0.25)
    assert codes.mean_error(values, 10, 10, 11.25) == pytest.approx(0.75)
    assert codes.mean_error(values, 0, 10, 11.25) == pytest.approx(-0.25)
    with pytest.raises(codes.MeasureError):
        codes.mean_error(values, 15, 10, 11.25)


def test_settle_time_takes_last_excursion_in_either_order():
    edges = T * np.arange(1, 201)
    for first, second in ((40, 80), (80, 40)):
        values = np.full(200, 11.25)
        values[first] = 30.0
        values[second] = 20.0
        late = max(first, second)
        expected = edges[late + 16]
        assert codes.settle_time(edges, values, 11.25, 0.0) == pytest.approx(expected)
    assert codes.settle_time(edges, values, 11.25, edges[50]) == pytest.approx(edges[96] - edges[50])


def test_settle_time_fails_when_never_settled():
    edges = T * np.arange(1, 101)
    with pytest.raises(codes.MeasureError):
        codes.settle_time(edges, np.full(100, 5.0), 11.25, 0.0)


def test_sndr_of_known_tone_and_spur():
    n = np.arange(256)
    # a spur on bin 6 counts at the mean of the five noise bins times eight: 10 log10(8 / 5) more
    for signal, spur in ((5.0, 0.05), (5.0, 0.01)):
        values = 7.5 + signal * np.sin(2 * math.pi * 3 * n / 256) + spur * np.cos(2 * math.pi * 6 * n / 256)
        # the Hann window spreads tone and spur alike over three bins (5 to 7 for the spur, all noise bins)
        expected = 20 * math.log10(signal / spur) - 10 * math.log10(8 / 5)
        assert codes.sndr_db(values, 3, 8) == pytest.approx(expected, abs=1e-6)
    # a spur outside the band does not count, one inside it does
    values = 7.5 + 5.0 * np.sin(2 * math.pi * 3 * n / 256) + 0.05 * np.sin(2 * math.pi * 20 * n / 256) + 0.005 * np.sin(2 * math.pi * 6 * n / 256)
    assert codes.sndr_db(values, 3, 8) == pytest.approx(60.0 - 10 * math.log10(8 / 5), abs=1e-6)


def test_sndr_ignores_noise_near_half_the_clock():
    # shaped noise that is not periodic in the record stays out of the band: a tone near fs/2 off
    # the bin grid, 34 dB below the signal, moves the figure by less than 1 dB from a 66 dB floor
    n = np.arange(256)
    rng = np.random.default_rng(7)
    floor = 0.01 * rng.standard_normal(256)
    clean = 7.5 + 5.0 * np.sin(2 * math.pi * 3 * n / 256) + floor
    loud = clean + 0.1 * np.sin(2 * math.pi * 0.4713 * n + 0.3)
    assert abs(codes.sndr_db(loud, 3, 8) - codes.sndr_db(clean, 3, 8)) < 1


def test_sndr_keeps_end_effects_out_of_dc():
    # an fs/2 toggle with one extra step in the last cycle moves a plain mean by 1/256 LSB, which
    # the window would spread into bin 1 (about 62 dB); the window-weighted mean ignores it
    n = np.arange(256)
    toggle = 0.5 * (-1.0) ** n
    toggle[-1] += 1.0
    values = 7.5 + 5.0 * np.sin(2 * math.pi * 3 * n / 256) + toggle
    assert codes.sndr_db(values, 3, 8) > 90


def test_sndr_of_white_noise_floor():
    # white noise of known power: in-band share 8 / 128 of the total
    n = np.arange(256)
    rng = np.random.default_rng(11)
    sigma = 0.05
    values = 7.5 + 5.0 * np.sin(2 * math.pi * 3 * n / 256) + sigma * rng.standard_normal(256)
    expected = 10 * math.log10((5.0 ** 2 / 2) / (sigma ** 2 * 8 / 128))
    assert codes.sndr_db(values, 3, 8) == pytest.approx(expected, abs=3)


def test_mean_over_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    values = 2.0 * time
    assert codes.mean_over(time, values, 0.0, 10.0) == pytest.approx(10.0)
    with pytest.raises(codes.MeasureError):
        codes.mean_over(time, values, 0.0, 20.0)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(codes.MeasureError):
        codes.load_table(tmp_path / "absent.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2 3\n1e-9 1 2\n")
    with pytest.raises(codes.MeasureError):
        codes.load_table(garbled, 3)
    garbled.write_text("0 1 2 3\n1e-9 1 x 3\n")
    with pytest.raises(codes.MeasureError):
        codes.load_table(garbled, 3)
    log = tmp_path / "run.log"
    log.write_text("Transient analysis time = 12.5\n")
    with pytest.raises(codes.MeasureError):
        codes.simulator_cost(log)
    assert codes.main(["dc", "--ideal", "11.25", "--folder", str(tmp_path)]) == 1


def test_dc_mode_end_to_end(tmp_path, capsys):
    sequence = [11, 12, 11, 11] * 35
    write_bits(tmp_path / "codes.txt", sequence)
    (tmp_path / "run.log").write_text("Transient analysis time = 100.0\nAccepted timepoints = 7000\n")
    assert codes.main(["dc", "--ideal", "11.25", "--folder", str(tmp_path), "--settle", "32", "--loop-start", "16", "--count", "64"]) == 0
    printed = capsys.readouterr().out
    assert "err_lsb = 0" in printed
    assert "cpu_s = 100" in printed


def test_idle_mode_adds_magnitudes(tmp_path, capsys):
    # a current from vrefp back into vrefn must not cancel
    with open(tmp_path / "currents.txt", "w") as table:
        for step in range(101):
            table.write(f"{step * 1e-9:.6e} -1e-6 -200e-6 200e-6\n")
    assert codes.main(["idle", "--folder", str(tmp_path)]) == 0
    assert "idd_ua = 401" in capsys.readouterr().out
