"""Tests of the first integrator linearity measurement"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import int1lin  # noqa: E402

FIN = 500e3
STEP = 2e-9


def tone(swing, hd3_dbc, hd2_dbc=-200.0, periods=2, start=6e-6):
    time = start + STEP * np.arange(int(round(periods / FIN / STEP)))
    phase = 2 * np.pi * FIN * time
    values = swing * (np.sin(phase) + 10 ** (hd2_dbc / 20) * np.sin(2 * phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 0.3))
    return time, values


def sweep_table(path, devices, peak=0.6, points=161):
    # a quasi-static sweep where y1 falls linearly and each margin is linear in y1
    drive = np.linspace(-0.04, 0.04, points)
    output = -drive / 0.04 * peak
    names = ["v-sweep", "y1d"]
    columns = [drive, output]
    for device, (kind, slope, offset) in devices.items():
        vdsat = 0.15 + 0 * output
        names += [f"@n.xamp1.x{device}.nsg13_lv_{kind}[vds]", f"@n.xamp1.x{device}.nsg13_lv_{kind}[vdss]"]
        columns += [vdsat + offset + slope * output, vdsat]
    with open(path, "w") as table:
        table.write(" ".join(names) + "\n")
        for row in zip(*columns):
            table.write(" ".join(f"{value:.10e}" for value in row) + "\n")


@pytest.mark.parametrize("hd3, hd2, tolerance", [(-74.0, -40.0, 0.01), (-90.0, -60.0, 0.05)])
def test_third_harmonic_of_a_known_tone(hd3, hd2, tolerance):
    # the second case puts HD2 30 dB above HD3, so a leak from bin 2 would show
    time, values = tone(0.3717, hd3, hd2_dbc=hd2)
    assert int1lin.third_harmonic_dbc(time, values, FIN, 0.3717) == pytest.approx(hd3, abs=tolerance)


def doubled_swing():
    return tone(0.3717 * 2, -80.0)


def partial_period():
    return tone(0.3717, -80.0, periods=1.5)


def uneven_step():
    time, values = tone(0.3717, -80.0)
    time[100] += 0.5 * STEP
    return time, values


@pytest.mark.parametrize("record, message", [
    (doubled_swing, "fundamental"),
    (partial_period, "whole number"),
    (uneven_step, "even time step"),
])
def test_bad_tone_record_fails(record, message):
    time, values = record()
    with pytest.raises(int1lin.MeasureError, match=message):
        int1lin.third_harmonic_dbc(time, values, FIN, 0.3717)


@pytest.mark.parametrize("order", [("m6", "m8"), ("m8", "m6")])
def test_least_margin_over_devices_and_peaks(tmp_path, order):
    # m6 loses margin as y1 rises, m8 as it falls, with unequal slopes
    devices = {"m6": ("pmos", -0.2, 0.12), "m8": ("nmos", 0.1, 0.15)}
    path = tmp_path / "sweep.txt"
    sweep_table(path, {name: devices[name] for name in order})
    sweep, names = int1lin.load_table(path)
    margins = int1lin.device_margins(sweep, names, 0.5)
    assert margins["m6"] == pytest.approx(0.12 - 0.2 * 0.5, abs=1e-6)
    assert margins["m8"] == pytest.approx(0.15 - 0.1 * 0.5, abs=1e-6)
    assert min(margins, key=margins.get) == "m6"


def short_sweep(path):
    sweep_table(path, {"m6": ("pmos", -0.2, 0.12)}, peak=0.4)


def sweep_without_vdsat(path):
    sweep_table(path, {"m6": ("pmos", -0.2, 0.12)})
    text = open(path).read().replace("[vdss]", "[vgs]")
    open(path, "w").write(text)


def plain_sweep(path):
    sweep_table(path, {"m6": ("pmos", -0.2, 0.12)})


def fold(sweep):
    sweep["y1d"][80] = sweep["y1d"][78]


@pytest.mark.parametrize("write, spoil, peak, message", [
    (short_sweep, None, 0.525, "sweep covers"),
    (sweep_without_vdsat, None, 0.5, "pairs"),
    (plain_sweep, fold, 0.5, "monotonic"),
])
def test_bad_sweep_fails(tmp_path, write, spoil, peak, message):
    path = tmp_path / "sweep.txt"
    write(path)
    sweep, names = int1lin.load_table(path)
    if spoil:
        spoil(sweep)
    with pytest.raises(int1lin.MeasureError, match=message):
        int1lin.device_margins(sweep, names, peak)


def test_whole_run_reports_both_figures(tmp_path, capsys):
    time, values = tone(0.3717, -78.0)
    with open(tmp_path / "int1_tone.txt", "w") as table:
        table.write("time y1d\n")
        for row in zip(np.append(time, time[-1] + STEP), np.append(values, values[0])):
            table.write(f"{row[0]:.12e} {row[1]:.10e}\n")
    sweep_table(tmp_path / "int1_sweep.txt", {"m6": ("pmos", -0.2, 0.12), "m8": ("nmos", 0.1, 0.15)})
    arguments = ["--fin", "500e3", "--swing", "0.3717", "--peaks", "0.3717", "0.525", "--folder", str(tmp_path)]
    assert int1lin.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "hd3_dbc = -78" in printed
    assert printed.count("sat_margin_mv = ") == 2
    assert "sat_margin_mv = 15" in printed


def test_missing_record_fails(tmp_path):
    arguments = ["--fin", "500e3", "--swing", "0.3717", "--peaks", "0.3717", "--folder", str(tmp_path)]
    assert int1lin.main(arguments) == 1
