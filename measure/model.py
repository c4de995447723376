# ==============================================================================
# model.py  chain model fitted from block runs, against the transistors
# ==============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, least_squares

from measure.fsm import RUN_ERROR
from measure.waveform import MeasureError, read_wrdata

STAGES = 6
INPUT_RECTIFIERS = 2            # R0 and R0B on the chain input
DAC_UNITS = 115                 # 56 + 28 + 16 + 8 + 4 + 2 + 1
MODEL_AMPLITUDES = np.round(np.logspace(0, np.log10(200), 25), 3)
CONFORMITY_SPAN = (1.0, 200.0)  # mVpp
FIT_TOLERANCE = 0.03            # share of the next rectifier's tail

DECKS = ["model_dac.sp", "model_chain.sp", "model_rectifier.sp", "model_rssi.sp"]
MODEL_SOURCES = ["model/chain_model.sv", "benches/model_rssi_tb.sv"]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def rectifier_law(v, tail, ratio, slope):
    """Narrow-side currents of the two unbalanced pairs."""
    u = np.clip(np.asarray(v, dtype=float) / slope, -40, 40)
    return tail * (1 / (1 + ratio * np.exp(u)) + 1 / (1 + ratio * np.exp(-u)))


def fit_rectifier(v, current):
    """Tail current, wide-to-narrow ratio and slope voltage of the rectifier."""
    v, current = _pair(v, current)
    top = float(np.max(current))
    if top <= 0:
        raise MeasureError("rectifier current is never positive")
    # fitted against the largest current, so every parameter is near one
    try:
        found, _ = curve_fit(rectifier_law, v, current / top, p0=[1.0, 4.0, 0.04],
                             bounds=([0.1, 0.5, 1e-3], [10, 50, 0.5]))
    except RuntimeError as error:
        raise MeasureError(f"rectifier fit failed ({error})") from None
    return {"tail_a": found[0] * top, "ratio": found[1], "slope_v": found[2]}


def stage_law(x, gain, clip, offset, pair_v, bleed):
    """Steady state of the model's stage: diode drops of the two sides, output clipped by tanh."""
    split = np.tanh((np.asarray(x, dtype=float) - offset) / pair_v)
    slope = gain * pair_v * (1 - bleed) / 2

    def drop(need):
        return np.where(need > 0, slope * np.log(np.maximum(need, 1e-300)), -clip).clip(min=-clip)

    negative = drop((1 + split - bleed) / (1 - bleed))
    positive = drop((1 - split - bleed) / (1 - bleed))
    return clip * np.tanh((negative - positive) / clip)


def zero_crossing(x, y):
    """Input at which y crosses zero, by linear interpolation near the crossing."""
    x, y = _pair(x, y)
    order = np.argsort(x)
    x, y = x[order], y[order]
    change = np.nonzero((y[:-1] == 0) | (y[:-1] * y[1:] < 0))[0]
    if change.size == 0:
        raise MeasureError("the transfer never crosses zero")
    # the crossing nearest the middle of the sweep
    k = change[np.argmin(np.abs(change - x.size / 2))]
    if y[k] == 0:
        return float(x[k])
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def fit_stage(x, y, gain, weigh=None):
    """Offset, pair slope, bleed share and clipping level of a stage of known gain.

    The error is taken mostly through weigh, the next rectifier's law when one
    is given, so the fit follows what the RSSI sees. The turn-off of the
    starved diode is too steep to fit in volts alone.
    """
    x, y = _pair(x, y)
    if gain <= 0:
        raise MeasureError(f"stage gain {gain} is not positive")
    offset = zero_crossing(x, y)
    if np.polyfit(x, y, 1)[0] <= 0:
        raise MeasureError("stage output falls as its input rises")
    swing = float(np.max(np.abs(y)))
    if swing <= 0:
        raise MeasureError("stage output never moves")
    weigh = weigh or (lambda value: value / swing)

    def error(values):
        model = stage_law(x, gain, values[2], offset, values[0], values[1])
        return np.concatenate([weigh(model) - weigh(y), 0.3 * (model - y) / swing])

    # The cost has a kink where the starved diode turns off, so the search
    # may stop on its evaluation count. The fit is judged by its error instead.
    found = least_squares(error, [0.068, 0.6, swing], bounds=([0.005, 0.0, swing / 100], [0.5, 0.95, 4 * swing]),
                          x_scale=[0.05, 0.3, swing], max_nfev=400)
    misfit = float(np.max(np.abs(error(found.x)[:x.size])))
    if misfit > FIT_TOLERANCE:
        raise MeasureError(f"stage fit misses by {misfit:.3g} of full scale")
    pair_v, bleed, clip = (float(value) for value in found.x)
    return {"gain": gain, "clip": clip, "offset": offset, "pair_v": pair_v, "bleed": bleed}


def fit_pole(frequency, driven, response):
    """Low-frequency gain and one pole of response over driven."""
    frequency, driven = _pair(frequency, driven)
    _, response = _pair(frequency, response)
    ratio = response / driven
    gain = float(ratio[0])
    if gain <= 0:
        raise MeasureError("stage response is not positive")

    def law(f, pole):
        return gain / np.sqrt(1 + (f / pole) ** 2)

    keep = ratio > gain / 10
    try:
        found, _ = curve_fit(law, frequency[keep], ratio[keep], p0=[1e6], bounds=(1e3, 1e9))
    except RuntimeError as error:
        raise MeasureError(f"pole fit failed ({error})") from None
    return gain, float(found[0])


def dac_weights(currents):
    """Bit weights and half cell in units, from the DAC run's differential currents."""
    needed = ["none", "all", "cal"] + [f"bit{bit}" for bit in range(7)]
    missing = [name for name in needed if name not in currents]
    if missing:
        raise MeasureError(f"DAC run lacks {', '.join(missing)}")
    unit = (currents["none"] - currents["all"]) / (2 * DAC_UNITS)
    if unit <= 0:
        raise MeasureError("DAC unit current is not positive")
    weights = [(currents["none"] - currents[f"bit{bit}"]) / (2 * unit) for bit in range(7)]
    half = (currents["cal"] - currents["none"]) / (2 * unit)
    return weights, half


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

def worst(values):
    """Largest magnitude, whatever the order of the values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(np.max(np.abs(values)))


def log_line(amplitude_mvpp, rssi):
    """Least-squares line of RSSI against input level in dB."""
    amplitude_mvpp, rssi = _pair(amplitude_mvpp, rssi)
    level = 20 * np.log10(amplitude_mvpp)
    slope, intercept = np.polyfit(level, rssi, 1)
    if slope <= 0:
        raise MeasureError("RSSI does not rise with amplitude")
    return slope, intercept


def log_error_db(amplitude_mvpp, rssi):
    """Input-referred distance from the best line, worst over the span, in dB."""
    amplitude_mvpp, rssi = _pair(amplitude_mvpp, rssi)
    slope, intercept = log_line(amplitude_mvpp, rssi)
    level = 20 * np.log10(amplitude_mvpp)
    return worst((rssi - (slope * level + intercept)) / slope)


def agreement_db(model_mvpp, model_rssi, transistor_mvpp, transistor_rssi):
    """Model against transistors at the transistor amplitudes, in dB of input.

    The difference is divided by the transistors' own log slope.
    """
    model_mvpp, model_rssi = _pair(model_mvpp, model_rssi)
    transistor_mvpp, transistor_rssi = _pair(transistor_mvpp, transistor_rssi)
    if transistor_mvpp.min() < model_mvpp.min() or transistor_mvpp.max() > model_mvpp.max():
        raise MeasureError("transistor amplitudes lie outside the model's")
    slope, _ = log_line(transistor_mvpp, transistor_rssi)
    level = 20 * np.log10(model_mvpp)
    order = np.argsort(level)
    at = np.interp(20 * np.log10(transistor_mvpp), level[order], np.asarray(model_rssi)[order])
    return worst((at - transistor_rssi) / slope)


def _pair(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 2:
        raise MeasureError("data columns are missing or of unequal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a value is not finite")
    return x, y


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_pairs(path):
    """Lines of 'name value'; the first line may be a header."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines()):
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: unreadable line '{line}'")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            if number > 0:
                raise MeasureError(f"{path}: unreadable line '{line}'") from None
    if not found:
        raise MeasureError(f"{path}: no values")
    return found


def read_csv(path):
    """amplitude_mvpp,rssi_na rows."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != "amplitude_mvpp,rssi_na":
        raise MeasureError(f"{path}: header is not amplitude_mvpp,rssi_na")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: unreadable row") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 2:
        raise MeasureError(f"{path}: too few rows")
    return rows[:, 0], rows[:, 1]


def write_parameters(path, parameters):
    with open(path, "w") as out:
        for name, index, value in parameters:
            out.write(f"{name} {index} {value:.9g}\n")


# ------------------------------------------------------------------------------
# Model from the block runs
# ------------------------------------------------------------------------------

def fit_model(folder):
    """Model parameters from the outputs of the DAC, rectifier and chain runs."""
    folder = Path(folder)
    rectifier = read_wrdata(folder / "rectifier.dat")
    law = fit_rectifier(rectifier["v-sweep"], rectifier["current"])

    weights, half = dac_weights(read_pairs(folder / "dac.txt"))
    nulls = read_pairs(folder / "nulls.txt")
    unit_v = (nulls["null32"] - nulls["null96"]) / weights[6]
    if unit_v <= 0:
        raise MeasureError("a higher code does not lower the input null")

    wide = read_wrdata(folder / "wide.dat")
    near = read_wrdata(folder / "near.dat")
    names = [name for name in wide if name != "v-sweep"]
    if len(names) != STAGES + 2 or names != [name for name in near if name != "v-sweep"]:
        raise MeasureError("chain sweeps do not hold the seven taps and the RSSI")
    taps = [np.concatenate([wide[name], near[name]]) for name in names[:STAGES + 1]]
    rssi = np.concatenate([wide[names[-1]], near[names[-1]]])

    response = read_wrdata(folder / "response.dat")
    frequency = response["frequency"]

    def rectify(v):
        return rectifier_law(v, 1.0, law["ratio"], law["slope_v"])

    parameters = []
    for k in range(1, STAGES + 1):
        gain, pole = fit_pole(frequency, response[f"a{k - 1}"], response[f"a{k}"])
        stage = fit_stage(taps[k - 1], taps[k], gain, weigh=rectify)
        parameters += [("gain", k, gain), ("clip", k, stage["clip"]), ("pair_v", k, stage["pair_v"]),
                       ("bleed", k, stage["bleed"]), ("pole_hz", k, pole), ("offset", k, stage["offset"])]

    # Only the mirror ratio is fitted to the chain's own RSSI, so the law of
    # the rectifier block stays what the model sees.
    total = law["tail_a"] * (INPUT_RECTIFIERS * rectify(taps[0])
                             + np.sum([rectify(tap) for tap in taps[1:]], axis=0))
    mirror = float(np.sum(total * rssi) / np.sum(total * total))
    if mirror <= 0:
        raise MeasureError("RSSI does not follow the rectifier sum")

    parameters += [("weight", bit, weights[bit]) for bit in range(7)]
    parameters += [("half", 0, half), ("unit_v", 0, unit_v),
                   ("mid_units", 0, weights[6] + half),
                   ("tail_a", 0, law["tail_a"]), ("ratio", 0, law["ratio"]),
                   ("slope_v", 0, law["slope_v"]), ("mirror", 0, mirror)]
    return parameters


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, folder, log):
    with open(Path(folder) / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = (Path(folder) / log).read_text()
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode} (see {log})")
    # ngspice reports errors in its log, and vvp some of its own with status 0
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or RUN_ERROR.search(line)]
    if errors:
        raise MeasureError(f"{' '.join(command)}: {errors[0]}")
    return text


def prepare(root, folder):
    """Run folder with the signoff header and cells, and the project's benches and design."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise MeasureError(f"{variable} does not name a file")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    for name in ("benches", "design", "model"):
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(root / name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run_model(folder, code, amplitudes):
    """RSSI of the model at each amplitude, the transistor run's code applied."""
    sources = [str(Path(folder) / source) for source in MODEL_SOURCES]
    run(["iverilog", "-g2012", "-s", "model_rssi_tb", "-o", "model.vvp"] + sources, folder, "iverilog.log")
    text = run(["vvp", "-n", "model.vvp", "+model_parameters=model_parameters.txt",
                f"+code={int(code)}", "+amplitudes=amplitudes.txt"], folder, "vvp.log")
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("rssi ")]
    if len(rows) != len(amplitudes):
        raise MeasureError(f"model printed {len(rows)} of {len(amplitudes)} amplitudes")
    return np.array([[float(word) for word in row] for row in rows])


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "model")).resolve()
    prepare(root, folder)
    # Each deck runs as a copy in the run folder. Run through the linked
    # benches folder, the DC sweeps fell back to gmin stepping at every point.
    for deck in DECKS:
        if deck == "model_rectifier.sp":
            drop = read_pairs(folder / "nulls.txt")["sum_drop"]
            if not 0.2 < drop < 1.5:
                raise MeasureError(f"sum node {drop:.3f} V below the supply is not a diode drop")
            (folder / "sum_node.inc").write_text(f".param sum_drop = {drop:.6f}\n")
        shutil.copyfile(root / "benches" / deck, folder / deck)
        run(["ngspice", "-b", deck], folder, deck.replace(".sp", ".log"))

    write_parameters(folder / "model_parameters.txt", fit_model(folder))
    code = read_pairs(folder / "rssi_code.txt")["code"]
    transistor_mvpp, transistor_na = read_csv(folder / "rssi_transistor.csv")

    amplitudes = np.union1d(MODEL_AMPLITUDES, transistor_mvpp)
    (folder / "amplitudes.txt").write_text("".join(f"{value}\n" for value in amplitudes))
    model = run_model(folder, code, amplitudes)
    model_mvpp, model_na = model[:, 0], model[:, 1] * 1e9
    with open(folder / "rssi_model.csv", "w") as out:
        out.write("amplitude_mvpp,rssi_na\n")
        out.writelines(f"{a:g},{r:.6g}\n" for a, r in zip(model_mvpp, model_na))

    low, high = CONFORMITY_SPAN
    span = (model_mvpp >= low) & (model_mvpp <= high)
    print(f"log_error_db = {log_error_db(model_mvpp[span], model_na[span]):.4g}")
    print(f"agreement_db = {agreement_db(model_mvpp, model_na, transistor_mvpp, transistor_na):.4g}")
    print(f"code = {int(code)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
