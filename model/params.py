"""Loop parameters from block decks"""

import math
import os
import re
import subprocess

import numpy as np

from model.loop import NOMINAL_THRESHOLDS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")

# benches drive the input through 50 ohm a side, which adds to Rin in every modulator run
SOURCE_OHMS = 50.0

FS = 64e6
LSB = 1 / 15
Y1_STEP = -0.07
NOISE_BAND = (1e3, 2e6)
SEARCH_START = 0.048
SEARCH_STEPS = 8


class ParameterError(Exception):
    pass


def environment():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise ParameterError(f"{missing} is not set; run under a signoff command bench") from None
    if not os.path.isfile(header):
        header = deck_header(folder, netlist)
    return header, netlist, folder


def deck_header(folder, netlist):
    # In a deck's post, $SIGNOFF_HEADER names a file that is not written, so the corner lines are taken
    # from the deck that signoff ran, up to its include of the netlist.
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise ParameterError(f"no corner header: neither $SIGNOFF_HEADER nor {deck} exists")
    lines = []
    with open(deck) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line)
            if match and os.path.basename(match.group(1)) == os.path.basename(netlist):
                break
            lines.append(line)
        else:
            raise ParameterError(f"{deck}: no include of {os.path.basename(netlist)}")
    if not any(line.lstrip().lower().startswith(".lib") for line in lines):
        raise ParameterError(f"{deck}: no model library before the netlist")
    path = os.path.join(folder, "params_header.spice")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


def assemble(body_path, name, folder, header, netlist, params=None):
    # title first, then the corner, the cells and the deck body
    with open(body_path) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], lines[1:]
    text = [title, f".include {header}", f".include {netlist}"]
    if params:
        text.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
    for line in body:
        match = re.match(r"\s*\.include\s+(spice/\S+)", line)
        if match and match.group(1) == "spice/core.sp":
            continue
        if match:
            line = f".include {os.path.join(ROOT, match.group(1))}"
        text.append(line)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return path


def simulate(deck, folder):
    name = os.path.splitext(os.path.basename(deck))[0]
    log = os.path.join(folder, f"{name}.log")
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with {result.returncode}")
    for marker in ("Error:", "error:", "Fatal", "simulation(s) aborted", "doAnalyses"):
        if marker in text:
            raise ParameterError(f"{name}: ngspice reported '{marker}', see {log}")
    return text


def read_params(text, name, keys):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*param\s+(\w+)\s+(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ParameterError(f"{name}: unparsed value in '{line.strip()}'") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise ParameterError(f"{name}: no value for {', '.join(missing)}")
    for key in keys:
        if not math.isfinite(found[key]):
            raise ParameterError(f"{name}: {key} is {found[key]}")
    return found


def read_columns(path, count):
    # wrdata with vector names: a header row, then x and y pairs for every vector
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParameterError(f"{os.path.basename(path)}: {error}") from None
    if data.shape[0] < 5 or data.shape[1] != count:
        raise ParameterError(f"{os.path.basename(path)}: {data.shape[0]} rows of {data.shape[1]} columns, "
                             f"expected {count} columns")
    if not np.all(np.isfinite(data)):
        raise ParameterError(f"{os.path.basename(path)}: values that are not finite")
    return data


def open_loop(freq, gain):
    # dc gain, first falling unity crossing and a second pole from the phase there
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > 0.2:
        raise ParameterError(f"open-loop gain has phase {math.degrees(phase[0]):.0f} deg at {freq[0]:.3g} Hz")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ParameterError("open-loop gain never falls below one in the sweep")
    k = below[0]
    if np.any(magnitude[k:] > 1.0):
        raise ParameterError("open-loop gain comes back above one after its crossing")
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    ugf = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    phase_ugf = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    excess = -phase_ugf - math.pi / 2
    pole2 = ugf / math.tan(excess) if excess > 1e-3 else 1e12
    return float(magnitude[0]), ugf, pole2


def swing_gain(y1, x1):
    # incremental gain of op-amp 1 against its differential output
    order = np.argsort(y1)
    y1, x1 = y1[order], x1[order]
    slope = np.diff(y1) / np.diff(x1)
    middle = 0.5 * (y1[1:] + y1[:-1])
    if np.any(~np.isfinite(slope)):
        raise ParameterError("swing sweep: repeated points")
    return middle, slope


def passives(folder, header, netlist):
    deck = assemble(os.path.join(DECKS, "passives.sp"), "passives", folder, header, netlist)
    keys = ["rin", "r2", "rg", "c1", "c2", "celd"]
    return read_params(simulate(deck, folder), "passives", keys)


def blocks(folder, header, netlist):
    deck = assemble(os.path.join(DECKS, "blocks.sp"), "blocks", folder, header, netlist)
    simulate(deck, folder)
    flips = read_columns(os.path.join(folder, "flips.txt"), 3)
    if flips.shape[0] != 19 or np.any(np.abs(flips[:, 0] - np.arange(19)) > 1e-6):
        raise ParameterError("flips.txt: not the nineteen points of the unit sweep")
    y1 = flips[:, 1] - flips[0, 1]
    up, down = y1[17], y1[18]
    if not (up > 0 > down or up < 0 < down):
        raise ParameterError("flips.txt: the input steps do not move y1 apart")
    values = {"vref1": float(flips[0, 2])}

    # input that moves y1 as far as each flip, on the side that the flip went
    for unit in range(16):
        shift = y1[unit + 1]
        step = up if np.sign(shift) == np.sign(up) else down
        if np.sign(shift) != np.sign(step) or not 0.5 < shift / step < 2:
            raise ParameterError(f"unit {unit}: flip of {shift:.4g} V against input steps of {up:.4g} and {down:.4g} V")
        values[f"unit{unit}"] = float(LSB * shift / step)
    amp = read_columns(os.path.join(folder, "amp1.txt"), 3)
    values["amp1"] = open_loop(amp[:, 0], amp[:, 1] + 1j * amp[:, 2])
    swing = read_columns(os.path.join(folder, "swing.txt"), 3)
    values["swing"] = swing_gain(swing[:, 1], swing[:, 2])
    return values


def amp2(folder, header, netlist):
    deck = assemble(os.path.join(DECKS, "amp2.sp"), "amp2", folder, header, netlist)
    values = read_params(simulate(deck, folder), "amp2", ["y2cm", "y2d", "vref2"])
    # op-amp 2's own offset, times the bench DC path's gain of about 21, moved y2 by 0.21 V at a fast
    # mismatch sample; within 0.4 V each output stays 0.2 V from its common mode, in its linear range
    if abs(values["y2d"]) > 0.4:
        raise ParameterError(f"amp2: y2 sits {values['y2d']:.3f} V apart, the unit balance is off")
    amp = read_columns(os.path.join(folder, "amp2.txt"), 3)
    values["amp2"] = open_loop(amp[:, 0], amp[:, 1] + 1j * amp[:, 2])
    unit = np.loadtxt(os.path.join(folder, "unit2.txt"), skiprows=1, ndmin=2)
    if unit.shape != (3, 2) or not np.all(np.isfinite(unit)):
        raise ParameterError("unit2.txt: not the three points of the DAC2 unit sweep")
    values["unit2_flip"] = float(unit[1, 1] - unit[0, 1])
    values["unit2_step"] = float(unit[2, 1] - unit[0, 1])
    return values


def search(decide, nominal, start=SEARCH_START, steps=SEARCH_STEPS):
    """Successive approximation of every threshold at once

    decide(guess) gives, for each comparator, whether it called its input
    guess high. A threshold whose every decision went the same way lies at or
    beyond the end of the range and is refused.
    """
    nominal = np.asarray(nominal, float)
    guess = nominal.copy()
    high = np.zeros(len(guess), int)
    step = start
    for index in range(steps):
        above = np.asarray(decide(index, guess.copy()), bool)
        if above.shape != guess.shape:
            raise ParameterError(f"search step {index}: {above.size} decisions for {guess.size} comparators")
        high += above
        guess += np.where(above, -step, step)
        step /= 2
    pinned = np.nonzero((high == 0) | (high == steps))[0]
    if pinned.size:
        raise ParameterError(f"threshold {', '.join(map(str, pinned))} at the end of the "
                             f"+/-{2 * start * 1e3:.0f} mV search range")
    return guess


def thresholds(folder, header, netlist, y2cm):
    # all fifteen comparators on the ladder, one deck a step
    keys = [f"q{j}" for j in range(15)] + ["vdd"]

    def decide(index, guess):
        params = {"y2cm": y2cm, **{f"x{j}": guess[j] for j in range(15)}}
        deck = assemble(os.path.join(DECKS, "flash.sp"), f"flash{index}", folder, header, netlist, params)
        found = read_params(simulate(deck, folder), f"flash{index}", keys)
        levels = np.array([found[f"q{j}"] / found["vdd"] for j in range(15)])
        middle = np.nonzero((levels > 0.2) & (levels < 0.8))[0]
        if middle.size:
            raise ParameterError(f"flash{index}: comparator {middle[0]} output at {levels[middle[0]]:.2f} of the supply")
        return levels > 0.5

    return search(decide, NOMINAL_THRESHOLDS)


def delays(folder, header, netlist):
    deck = assemble(os.path.join(DECKS, "delay.sp"), "delay", folder, header, netlist)
    found = read_params(simulate(deck, folder), "delay", ["sample", "dac1", "test"])
    for key, value in found.items():
        if not 0 < value < 5e-9:
            raise ParameterError(f"delay: {key} = {value:.3g} s")
    return max(found["dac1"], found["test"]) - found["sample"]


def noise(folder, header, netlist):
    deck = assemble(os.path.join(DECKS, "noise.sp"), "noise", folder, header, netlist)
    total = read_params(simulate(deck, folder), "noise", ["vn_uv"])["vn_uv"] * 1e-6
    return total / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])


def measure_values(folder=None):
    """Every block figure that the loop takes, at the corner and sample that signoff set"""
    header, netlist, run_folder = environment()
    folder = folder or os.path.join(run_folder, "params")
    os.makedirs(folder, exist_ok=True)

    print("params: passives", flush=True)
    values = passives(folder, header, netlist)

    print("params: op-amp 1, units and rails in place", flush=True)
    values.update(blocks(folder, header, netlist))

    print("params: op-amp 2 in place", flush=True)
    values.update(amp2(folder, header, netlist))

    # unit resistance from the input that carries as much current as its flip (vref1 / Ru1 a side)
    rin = values["rin"] + SOURCE_OHMS
    equivalent = np.array([values[f"unit{u}"] for u in range(16)])
    values["ru1_units"] = 2 * values["vref1"] * rin / equivalent

    # DAC2 unit likewise, against a y1 step through R2 and the 50 ohm of the y1 sources
    ratio = values["unit2_flip"] / values["unit2_step"]
    if not 0.5 < ratio < 2:
        raise ParameterError(f"DAC2 unit flip of {values['unit2_flip']:.4g} V against a y1 step of "
                             f"{values['unit2_step']:.4g} V")
    values["ru2_unit"] = 2 * values["vref2"] * (values["r2"] + SOURCE_OHMS) / (abs(Y1_STEP) * ratio)

    print("params: flash thresholds", flush=True)
    values["thresholds"] = thresholds(folder, header, netlist, values["y2cm"])

    print("params: DAC driver delay", flush=True)
    values["delay1"] = delays(folder, header, netlist)

    print("params: input noise", flush=True)
    values["noise"] = noise(folder, header, netlist)
    values["rin_loop"] = rin
    return values


def loop_params(values):
    # the loop's own parameters from the block figures
    from model.loop import Params

    swing, gain = values["swing"]
    keep = gain > 0
    return Params(
        fs=FS, delay=values["delay1"],
        rin=values["rin_loop"], c1=values["c1"], r2=values["r2"], c2=values["c2"], rg=values["rg"],
        ru1=np.asarray(values["ru1_units"], float), vref1=values["vref1"],
        ru2=np.full(15, values["ru2_unit"]), vref2=values["vref2"],
        celd=np.full(15, values["celd"]),
        amp1_dc_gain=values["amp1"][0], amp1_ugf=values["amp1"][1], amp1_pole2=values["amp1"][2],
        amp2_dc_gain=values["amp2"][0], amp2_ugf=values["amp2"][1], amp2_pole2=values["amp2"][2],
        amp1_swing=swing[keep], amp1_gain=gain[keep],
        thresholds=np.asarray(values["thresholds"], float),
        noise=values["noise"],
    )


def measure(folder=None):
    """Loop parameters of the corner and sample that signoff set"""
    values = measure_values(folder)
    params = loop_params(values)
    print(f"params: delay {params.delay * 1e9:.3f} ns, op-amp 1 {params.amp1_dc_gain:.0f} and "
          f"{params.amp1_ugf / 1e6:.0f} MHz, op-amp 2 {params.amp2_dc_gain:.0f} and {params.amp2_ugf / 1e6:.0f} MHz, "
          f"noise {params.noise * 1e9:.1f} nV/rtHz", flush=True)
    return params


if __name__ == "__main__":
    for key, value in measure_values().items():
        print(f"  {key}: {value}")
