"""Modulator code measurements"""

import argparse
import math
import os
import re
import sys

import numpy as np

from tables import MeasureError, read_table

PERIOD = 15.625e-9
SAMPLE_BEFORE_EDGE = 1e-9
BITS = 15
NODES = ["y1p", "y1n", "y2p", "y2n", "vcm", "d15", "vr1p", "vr1n"]


def load_table(path, columns):
    # time and the given number of traces, time never running back
    data, _ = read_table(path, columns + 1)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: garbled time axis")
    return data[:, 0], data[:, 1:]


def sample_codes(time, bits, count, period=PERIOD):
    # count the high bits just before each rising edge from the second on
    high = bits.max(initial=0.0) / 2
    if high <= 0:
        raise MeasureError("no bit ever rises")
    edges = period * np.arange(1, count + 1) - SAMPLE_BEFORE_EDGE
    if edges[-1] > time[-1]:
        raise MeasureError(f"record ends at {time[-1]:.4g} s, before cycle {count}")
    levels = np.column_stack([np.interp(edges, time, bits[:, column]) for column in range(bits.shape[1])])
    return edges, (levels > high).sum(axis=1).astype(float)


def mean_error(codes, start, count, ideal):
    # mean code over a window against its ideal value
    window = codes[start:start + count]
    if len(window) != count:
        raise MeasureError(f"only {len(window)} of {count} codes after cycle {start}")
    return float(window.mean() - ideal)


def settle_time(times, codes, ideal, start_time, window=16, tolerance=0.5, hold=32):
    # find when the running mean enters the band for good, which must be at least hold cycles
    # before the record ends: a record that stops just after the mean comes in proves nothing
    if len(codes) < window + hold:
        raise MeasureError("record shorter than the running mean and the hold")
    running = np.convolve(codes, np.ones(window) / window, mode="valid")
    ends = times[window - 1:]
    outside = np.nonzero(np.abs(running - ideal) > tolerance)[0]
    if len(outside) == 0:
        settled = 0
    elif outside[-1] == len(running) - 1:
        raise MeasureError("running mean still outside the band at the end of the record")
    else:
        settled = outside[-1] + 1
    if len(running) - settled < hold:
        raise MeasureError(f"running mean in the band for only {len(running) - settled} of {hold} cycles")
    return max(0.0, float(ends[settled] - start_time))


def hann_spectrum(codes):
    # complex spectrum of a record through a periodic Hann window, less the window-weighted mean,
    # which empties the DC bin of the windowed record; a plain mean carries the noise at the
    # record's ends into DC, and the window spreads that DC into bin 1. Returns it with the
    # window's sum, half of which scales a bin to the amplitude of a coherent sine.
    window = np.hanning(len(codes) + 1)[:-1]
    level = (window * codes).sum() / window.sum()
    return np.fft.rfft((codes - level) * window), window.sum()


def sndr_db(codes, signal_bin, band_bins):
    # in-band signal over noise and distortion of a coherent record, through a periodic Hann window:
    # without it the shaped noise near fs/2, which is not periodic in the record, leaks into the band
    # through the sidelobes of the rectangular window. The tone fills bins signal_bin - 1 to + 1;
    # the noise under them is taken as the mean of the other in-band bins.
    if not 1 < signal_bin < band_bins < len(codes) // 2:
        raise MeasureError("signal bins outside the band")
    spectrum = np.abs(hann_spectrum(codes)[0]) ** 2
    signal = spectrum[signal_bin - 1:signal_bin + 2].sum()
    others = [k for k in range(1, band_bins + 1) if abs(k - signal_bin) > 1]
    noise = spectrum[others].sum() * band_bins / len(others)
    if signal <= 0:
        raise MeasureError("no signal in the record")
    if noise <= 0:
        return math.inf
    return float(10 * math.log10(signal / noise))


def mean_over(time, values, start, stop):
    # time average on the simulator's uneven steps
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or time[inside][-1] - time[inside][0] < 0.9 * (stop - start):
        raise MeasureError("averaging window not covered by the record")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def simulator_cost(folder):
    # ngspice's own CPU time, written by cputime.py, and its timepoints and analysis time from the
    # log; ngspice times the analysis by the wall clock, which runs fast on a shared machine
    log_path = os.path.join(folder, "run.log")
    cpu_path = os.path.join(folder, "cpu.txt")
    for path in (log_path, cpu_path):
        if not os.path.exists(path):
            raise MeasureError(f"{path}: missing")
    text = open(log_path, errors="replace").read()
    elapsed = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
    points = re.findall(r"Accepted timepoints\s*=\s*([0-9]+)", text)
    if not elapsed or not points:
        raise MeasureError(f"{log_path}: no rusage lines")
    try:
        cpu = float(open(cpu_path).read().split()[0])
    except (ValueError, IndexError):
        raise MeasureError(f"{cpu_path}: no CPU seconds") from None
    return cpu, float(elapsed[-1]), int(points[-1])


def loop_figures(time, nodes, first, count, supply, period=PERIOD):
    # swing of y1 a side, room left between y2 and the rails, test-unit toggles and the rms ripple of
    # DAC1's reference from pulse to pulse over the record. Columns: y1p y1n y2p y2n vcm d15 vr1p vr1n. y1 swing is taken against vcm,
    # so a common-mode error counts too. y2 carries the comparators' kickback and the ELD step, which
    # settle before the sample, so its bound is the room to the rails rather than a swing.
    if nodes.shape[1] != len(NODES):
        raise MeasureError(f"{nodes.shape[1]} node columns, expected {len(NODES)}")
    start, stop = first * period, (first + count) * period
    inside = (time >= start) & (time <= stop)
    if stop > time[-1] or inside.sum() < 2 * count:
        raise MeasureError("node record does not cover the code record")
    window = nodes[inside]
    vcm = window[:, 4]
    y1 = np.abs(window[:, 0:2] - vcm[:, None]).max()
    y2 = min(supply - window[:, 2:4].max(), window[:, 2:4].min())
    # DAC1 reference over each DAC pulse (falling edge to falling edge): its spread from pulse to pulse
    # is what the integrator sees, while the spikes within a pulse integrate out
    grid = start + period / 2 + period * np.arange(count - 1)[:, None] + period * (np.arange(64)[None, :] + 0.5) / 64
    reference = np.interp(grid, time, nodes[:, 6] - nodes[:, 7]).mean(axis=1)
    ripple = reference.std()

    # test unit drive, sampled like the codes
    high = nodes[:, 5].max(initial=0.0) / 2
    edges = period * np.arange(first + 1, first + count + 1) - SAMPLE_BEFORE_EDGE
    drive = np.interp(edges, time, nodes[:, 5]) > high
    missed = (count - 1) - int(np.count_nonzero(drive[1:] != drive[:-1]))
    return {"y1_swing_v": float(y1), "y2_headroom_v": float(y2), "tst_missed": missed, "ripple_mv": float(ripple) * 1e3}


def read_codes(folder):
    # codes at every rising edge of a modulator run
    time, bits = load_table(os.path.join(folder, "codes.txt"), BITS)
    cycles = int((time[-1] + SAMPLE_BEFORE_EDGE) / PERIOD)
    edges, values = sample_codes(time, bits, cycles)
    return edges, values


def record_start(release, loop_start=17, settle=32):
    # first cycle of the record, after int1 is released and the loop settles
    return int(math.ceil(release / PERIOD)) + loop_start + settle


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["dc", "tone", "wake", "idle"])
    parser.add_argument("--ideal", type=float, help="ideal mean code")
    parser.add_argument("--release", type=float, default=0.0, help="power-down release time, s")
    parser.add_argument("--settle", type=int, default=32, help="cycles of settling after the loop is released")
    parser.add_argument("--count", type=int, default=64, help="cycles averaged or recorded")
    parser.add_argument("--loop-start", type=int, default=17, help="cycles from release to the release of int1")
    parser.add_argument("--pd-rise", type=float, help="time at which pd rises in the idle record, s")
    parser.add_argument("--wait", type=float, default=1e-6, help="time from pd rising to the idle window, s")
    parser.add_argument("--signal-bin", type=int, default=3)
    parser.add_argument("--band-bins", type=int, default=8)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)
    folder = options.folder

    try:
        if options.mode == "idle":
            # supply pins by magnitude, then the input pin, late in power-down
            time, currents = load_table(os.path.join(folder, "currents.txt"), 4)
            stop = time[-1]
            begin = stop - options.count * PERIOD
            # the leakage is still rising for about 0.75 us after pd rises
            if options.pd_rise is None:
                raise MeasureError("idle needs the time at which pd rises")
            if begin < options.pd_rise + options.wait:
                raise MeasureError(f"idle window starts {(begin - options.pd_rise) * 1e6:.2f} us after pd rises, "
                                   f"{options.wait * 1e6:.2f} us needed")
            total = sum(abs(mean_over(time, currents[:, pin], begin, stop)) for pin in range(3))
            report("idd_ua", total * 1e6)
            report("iin_ua", abs(mean_over(time, currents[:, 3], begin, stop)) * 1e6)
            return 0

        edges, codes = read_codes(folder)
        cycles = len(codes)
        # the DC mean's 32 cycles of settling count from the power-down release and take in the
        # wake sequence, as a user sees the converter; the tone record starts after int1 settles
        loop_start = 0 if options.mode == "dc" else options.loop_start
        first = record_start(options.release, loop_start, options.settle)
        print(f"read {cycles} cycles, record from cycle {first}", flush=True)
        ntime, nodes = load_table(os.path.join(folder, "nodes.txt"), len(NODES))
        if not math.isfinite(options.vdd):
            raise MeasureError("supply voltage unknown")

        if options.mode == "dc":
            report("err_lsb", mean_error(codes, first, options.count, options.ideal))
            report("code_rms", float(codes[first:first + options.count].std()))
            figures = loop_figures(ntime, nodes, first, options.count, options.vdd)
        elif options.mode == "wake":
            report("settle_us", settle_time(edges, codes, options.ideal, options.release) * 1e6)
            # from the release of int1 to the end, so the wake-up swing counts
            begin = int(math.ceil(options.release / PERIOD)) + options.loop_start
            figures = loop_figures(ntime, nodes, begin, cycles - begin - 1, options.vdd)
        else:
            record = codes[first:first + options.count]
            if len(record) != options.count:
                raise MeasureError(f"only {len(record)} of {options.count} codes in the record")
            report("sndr_db", sndr_db(record, options.signal_bin, options.band_bins))
            ptime, supply = load_table(os.path.join(folder, "supply.txt"), 2)
            if not math.isfinite(options.vdd):
                raise MeasureError("supply voltage unknown")
            drawn = -(supply[:, 0] + supply[:, 1])
            start, stop = first * PERIOD, (first + options.count) * PERIOD
            report("p_mw", options.vdd * mean_over(ptime, drawn, start, stop) * 1e3)
            figures = loop_figures(ntime, nodes, first, options.count, options.vdd)
        for name, value in figures.items():
            report(name, value)

        # simulator cost; seconds are printed for the record and judged nowhere, timepoints are judged
        cpu, elapsed, points = simulator_cost(folder)
        print(f"cost: {cpu:.0f} CPU-s, {cpu / cycles:.2f} CPU-s a cycle, {points} timepoints, "
              f"{elapsed:.0f} s of analysis by the wall clock", flush=True)
        report("points_per_cycle", points / cycles)
    except MeasureError as error:
        print(f"codes: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
