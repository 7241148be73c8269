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
    # white noise of known power, in-band share 8 / 128 of the total; the noise of many records is
    # averaged so the estimate sits within 0.5 dB, and a noise power off by 2 (3 dB) fails either way
    n = np.arange(256)
    rng = np.random.default_rng(11)
    sigma = 0.05
    expected = 10 * math.log10((5.0 ** 2 / 2) / (sigma ** 2 * 8 / 128))
    ratios = []
    for _ in range(400):
        values = 7.5 + 5.0 * np.sin(2 * math.pi * 3 * n / 256) + sigma * rng.standard_normal(256)
        ratios.append(10 ** (-codes.sndr_db(values, 3, 8) / 10))
    measured = -10 * math.log10(np.mean(ratios))
    assert measured == pytest.approx(expected, abs=0.5)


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
    (tmp_path / "run.log").write_text("Transient analysis time = 12.5\nAccepted timepoints = 7000\n")
    with pytest.raises(codes.MeasureError, match="cpu.txt"):
        codes.simulator_cost(tmp_path)
    (tmp_path / "cpu.txt").write_text("12.0\n")
    (tmp_path / "run.log").write_text("Transient analysis time = 12.5\n")
    with pytest.raises(codes.MeasureError, match="rusage"):
        codes.simulator_cost(tmp_path)
    assert codes.main(["dc", "--ideal", "11.25", "--folder", str(tmp_path)]) == 1


def test_dc_mode_end_to_end(tmp_path, capsys):
    sequence = [11, 12, 11, 11] * 35
    write_bits(tmp_path / "codes.txt", sequence)
    write_nodes(tmp_path / "nodes.txt", 141)
    (tmp_path / "run.log").write_text("Transient analysis time = 100.0\nAccepted timepoints = 7000\n")
    (tmp_path / "cpu.txt").write_text("80.0\n")
    assert codes.main(["dc", "--ideal", "11.25", "--folder", str(tmp_path), "--settle", "32", "--loop-start", "16", "--count", "64", "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "err_lsb = 0" in printed
    assert "code_rms = 0.433013" in printed
    assert "points_per_cycle = 50" in printed


def test_idle_mode_adds_magnitudes(tmp_path, capsys):
    # a current from vrefp back into vrefn must not cancel; the input pin is its own figure
    with open(tmp_path / "currents.txt", "w") as table:
        for step in range(1101):
            table.write(f"{step * 1e-9:.6e} -1e-6 -200e-6 200e-6 -8e-6\n")
    assert codes.main(["idle", "--folder", str(tmp_path), "--pd-rise", "0", "--wait", "0"]) == 0
    printed = capsys.readouterr().out
    assert "idd_ua = 401" in printed
    assert "iin_ua = 8" in printed


def test_idle_mode_reads_only_the_late_window(tmp_path, capsys):
    # converting cycles at the start draw far more and must not enter the power-down figure
    with open(tmp_path / "currents.txt", "w") as table:
        for step in range(2001):
            active = step < 800
            supply = -1e-3 if active else -2e-6
            table.write(f"{step * 1e-9:.6e} {supply:.3e} 0 0 0\n")
    assert codes.main(["idle", "--folder", str(tmp_path), "--pd-rise", "0", "--wait", "0.9e-6"]) == 0
    assert "idd_ua = 2\n" in capsys.readouterr().out
    short = tmp_path / "short"
    short.mkdir()
    with open(short / "currents.txt", "w") as table:
        for step in range(501):
            table.write(f"{step * 1e-9:.6e} -2e-6 0 0 0\n")
    assert codes.main(["idle", "--folder", str(short), "--pd-rise", "0", "--wait", "0"]) == 1


def test_idle_mode_refuses_a_window_too_soon_after_pd(tmp_path, capsys):
    # a window that starts less than the wait after pd rises reads a current still rising
    with open(tmp_path / "currents.txt", "w") as table:
        for step in range(2001):
            table.write(f"{step * 1e-9:.6e} -2e-6 0 0 0\n")
    assert codes.main(["idle", "--folder", str(tmp_path), "--pd-rise", "0.1e-6"]) == 1
    assert "1.00 us needed" in capsys.readouterr().err
    assert codes.main(["idle", "--folder", str(tmp_path)]) == 1
    assert codes.main(["idle", "--folder", str(tmp_path), "--pd-rise", "0.1e-6", "--wait", "0.5e-6"]) == 0


def write_nodes(path, cycles, swing1=0.2, swing2=0.25, stuck_after=None, ripple=0.002, vdd=1.2, points=40):
    # integrator outputs as sines about vcm, the test unit toggling every cycle after each falling edge
    with open(path, "w") as table:
        for cycle in range(cycles + 1):
            for step in range(points):
                t = cycle * T + step * T / points
                phase = 2 * math.pi * t / (37 * T)
                y1 = swing1 * math.sin(phase)
                y2 = swing2 * math.cos(phase)
                toggled = cycle if stuck_after is None else min(cycle, stuck_after)
                tst = vdd if (toggled % 2 == 1) == (step >= points // 2) else 0.0
                # a spike within each pulse, and a pulse mean that alternates by +/- ripple
                spike = 0.01 if step == 5 else 0.0
                rail = 0.5 + spike + (ripple if (cycle + (step >= points // 2)) % 2 else -ripple)
                row = [t, 0.6 + y1, 0.6 - y1, 0.6 + y2, 0.6 - y2, 0.6, tst, 0.6 + rail / 2, 0.6 - rail / 2]
                table.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_loop_figures_known_answers(tmp_path):
    write_nodes(tmp_path / "nodes.txt", 200)
    time, nodes = codes.load_table(tmp_path / "nodes.txt", len(codes.NODES))
    figures = codes.loop_figures(time, nodes, 50, 128, 1.2)
    assert figures["y1_swing_v"] == pytest.approx(0.2, abs=2e-3)
    # y2 reaches 0.85 V, so 0.35 V from either rail
    assert figures["y2_headroom_v"] == pytest.approx(0.35, abs=2e-3)
    assert codes.loop_figures(time, nodes, 50, 128, 1.0)["y2_headroom_v"] == pytest.approx(0.15, abs=2e-3)
    # pulses run from falling edge to falling edge, so each holds one level: rms of +/- 2 mV is 2 mV,
    # less the 1/40-cycle ramp of the table at each edge
    assert figures["ripple_mv"] == pytest.approx(2.0, rel=3e-2)
    assert figures["tst_missed"] == 0


def test_loop_figures_take_the_worst_side(tmp_path):
    # y1p and y1n swing in antiphase, so the worst side is found whichever carries the peak;
    # the y2 headroom is the nearer of the two rails
    for swing in (0.1, 0.3):
        write_nodes(tmp_path / "nodes.txt", 120, swing1=swing, swing2=swing + 0.2)
        time, nodes = codes.load_table(tmp_path / "nodes.txt", len(codes.NODES))
        figures = codes.loop_figures(time, nodes, 20, 64, 1.2)
        assert figures["y1_swing_v"] == pytest.approx(swing, abs=2e-3)
        assert figures["y2_headroom_v"] == pytest.approx(0.4 - swing, abs=2e-3)
    nodes[:, 0] += 0.1
    assert codes.loop_figures(time, nodes, 20, 64, 1.2)["y1_swing_v"] == pytest.approx(0.4, abs=2e-3)
    nodes[:, 0] -= 0.1
    nodes[:, 1] -= 0.15
    assert codes.loop_figures(time, nodes, 20, 64, 1.2)["y1_swing_v"] == pytest.approx(0.45, abs=2e-3)


def test_loop_figures_count_a_stuck_test_unit(tmp_path):
    write_nodes(tmp_path / "nodes.txt", 200, stuck_after=100)
    time, nodes = codes.load_table(tmp_path / "nodes.txt", len(codes.NODES))
    assert codes.loop_figures(time, nodes, 50, 128, 1.2)["tst_missed"] == 77
    with pytest.raises(codes.MeasureError):
        codes.loop_figures(time, nodes, 150, 128, 1.2)


def test_record_start_after_int1_release():
    # release at 10 ns falls in cycle 1; int1 follows 17 cycles later, then 32 cycles of settling
    assert codes.record_start(10e-9) == 1 + 17 + 32
    assert codes.record_start(200e-9) == 13 + 17 + 32
    assert codes.record_start(0.0, 16, 32) == 48


def test_samples_before_the_edge_not_after(tmp_path):
    # codes that change 0.2 ns after each rising edge: a sample taken after the edge reads the next code
    sequence = [2, 9, 4, 13, 6, 1, 11]
    times, rows = [], []
    for cycle, code in enumerate([0] + sequence):
        for t in (cycle * T + 0.2e-9, cycle * T + 0.5 * T, (cycle + 1) * T - 0.1e-9):
            times.append(t)
            rows.append([1.2 if bit < code else 0.0 for bit in range(codes.BITS)])
    path = tmp_path / "codes.txt"
    with open(path, "w") as table:
        for t, row in zip(times, rows):
            table.write(" ".join(f"{value:.9e}" for value in [t, *row]) + "\n")
    time, bits = codes.load_table(path, codes.BITS)
    _, sampled = codes.sample_codes(time, bits, len(sequence))
    assert list(sampled) == [0] + sequence[:-1]


def test_wake_needs_a_hold_after_settling():
    edges = T * np.arange(1, 121)
    values = np.full(120, 11.25)
    values[:70] = 2.0
    # the mean comes in at cycle 85, leaving 35 cycles of a 32-cycle hold
    assert codes.settle_time(edges, values, 11.25, 0.0) == pytest.approx(edges[85])
    values[:80] = 2.0
    with pytest.raises(codes.MeasureError):
        codes.settle_time(edges, values, 11.25, 0.0)


def test_wake_mode_end_to_end_non_periodic(tmp_path, capsys):
    # codes at 0 until cycle 60, then a non-periodic pattern with a mean of 11.25
    rng = np.random.default_rng(3)
    settled = []
    while len(settled) < 100:
        block = [11, 11, 11, 12]
        rng.shuffle(block)
        settled += block
    sequence = [0] * 60 + settled
    write_bits(tmp_path / "codes.txt", sequence)
    write_nodes(tmp_path / "nodes.txt", len(sequence) + 1)
    (tmp_path / "run.log").write_text("Transient analysis time = 100.0\nAccepted timepoints = 7000\n")
    (tmp_path / "cpu.txt").write_text("80.0\n")
    assert codes.main(["wake", "--ideal", "11.25", "--release", "200e-9", "--folder", str(tmp_path), "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    # one code of 0 keeps a 16-cycle mean 0.7 low, so the mean comes in at edge 76, the first
    # whose window holds settled codes alone
    expected = (76 * T - codes.SAMPLE_BEFORE_EDGE - 200e-9) * 1e6
    value = float(printed.split("settle_us = ")[1].split()[0])
    assert value == pytest.approx(expected, abs=1e-5)
    assert "tst_missed = 0" in printed
