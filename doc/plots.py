# ==============================================================================
# plots.py  datasheet plots from bench run folders
# ==============================================================================
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.waveform import MeasureError, deck_params, first_rise, read_wrdata

SIZE            = (8, 5)
DPI             = 100
TRIM_BITS       = [f"trim{bit}" for bit in range(6, -1, -1)]
RSSI_HEADER     = "amplitude_mvpp,rssi_na"
AMPLITUDE_TICKS = [1, 2, 5, 10, 20, 50, 100, 200]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def conditions(folder):
    """Corner, supply and temperature of a run folder, which signoff sim lays out as spec/BENCH/CORNER."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    deck = folder / "run.sp"
    title = deck.read_text().partition("\n")[0] if deck.is_file() else ""
    if not title.startswith("* run at "):
        return folder.name
    settings = title[9:].strip()
    return settings if settings.startswith(folder.name + ",") else f"{folder.name} ({settings})"


def run_name(folder):
    return f"bench {Path(folder).parent.name} at {conditions(folder)}"


def chain_view(folder):
    cells = Path(folder) / "cells.spice"
    text = cells.read_text()
    if "* chain, extracted" in text:
        return "extracted chain"
    if ".subckt chain " in text:
        return "schematic chain"
    raise MeasureError(f"{cells}: the chain is not in the bench's cells")


def read_columns(path, names):
    data = read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return data


def read_rssi(path):
    """Amplitude in mVpp and RSSI in nA from a two-column CSV with the header amplitude_mvpp,rssi_na."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != RSSI_HEADER:
        raise MeasureError(f"{path}: the header is not {RSSI_HEADER}")
    rows = []
    for line in lines[1:]:
        words = line.split(",")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: unreadable row {line!r}") from None
        if len(row) != 2:
            raise MeasureError(f"{path}: row {line!r} does not have two columns")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(table[:, 0] <= 0):
        raise MeasureError(f"{path}: an amplitude is not positive")
    order = np.argsort(table[:, 0])
    return table[order, 0], table[order, 1]


def trim_code(data):
    """Trim code at every time point, each bit read against half the supply."""
    code = np.zeros(len(data["time"]), dtype=int)
    for name in TRIM_BITS:
        code = 2 * code + (data[name] > data["vdd"] / 2)
    return code


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_calibration(folder, path):
    data = read_columns(Path(folder) / "top.dat", ["time", "vdd", "vout", "ready"] + TRIM_BITS)
    time_us = data["time"] * 1e6
    code = trim_code(data)
    enable_at = deck_params(Path(folder) / "run.sp").get("t_en")
    if enable_at is None:
        raise MeasureError(f"{folder}: the deck sets no .param t_en")
    ready_at = first_rise(data["time"], data["ready"], np.median(data["vdd"]) / 2, enable_at)
    if ready_at is None:
        raise MeasureError(f"{folder}: ready never rises after enable")

    figure, (out, held, ready) = plt.subplots(3, 1, sharex=True, figsize=SIZE,
                                              gridspec_kw={"height_ratios": [2, 2, 1]})
    out.plot(time_us, data["vout"], linewidth=0.6)
    out.set_ylabel("vout (V)")
    held.step(time_us, code, where="post", linewidth=0.9)
    held.set_ylabel("trim code")
    held.set_ylim(-4, 131)
    held.set_yticks([0, 32, 64, 96, 127])
    held.annotate(f"held code {code[-1]}", (time_us[-1], code[-1]), xytext=(-6, 6),
                  textcoords="offset points", ha="right")
    ready.plot(time_us, data["ready"], linewidth=0.9)
    ready.set_ylabel("ready (V)")
    ready.set_xlabel("time (us)")
    for axes in (out, held, ready):
        for moment in (enable_at, ready_at):
            axes.axvline(moment * 1e6, color="grey", linestyle=":", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    ready.set_xlim(time_us[0], time_us[-1])
    out.set_title(f"Calibration and receive, {run_name(folder)}, {chain_view(folder)}\n"
                  f"en rises at {enable_at * 1e6:.0f} us, ready {(ready_at - enable_at) * 1e6:.0f} us later",
                  fontsize=10)
    figure.tight_layout()
    save(figure, path)


def plot_gain(folders, path):
    figure, axes = plt.subplots(figsize=SIZE)
    views, spread = set(), 0.0
    for folder in folders:
        held = read_columns(Path(folder) / "gain.dat", ["frequency", "gain"])
        nulled = read_columns(Path(folder) / "gain_nulled.dat", ["frequency", "gain"])
        if not np.array_equal(held["frequency"], nulled["frequency"]):
            raise MeasureError(f"{folder}: the two sweeps have different frequencies")
        spread = max(spread, float(np.max(np.abs(held["gain"] - nulled["gain"]))))
        axes.semilogx(held["frequency"], held["gain"], label=conditions(folder))
        views.add(chain_view(folder))
    axes.axvline(125e3, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(held["frequency"][0], held["frequency"][-1])
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Gain with the calibrated code, bench ac, {', '.join(sorted(views))}\n"
                   f"input at zero, within {spread:.1f} dB of the sweep with the input at the servo's null",
                   fontsize=10)
    figure.tight_layout()
    save(figure, path)


def plot_rssi(folder, path):
    transistor = read_rssi(Path(folder) / "rssi_transistor.csv")
    model = read_rssi(Path(folder) / "rssi_model.csv")
    cells = Path(folder) / "cells.spice"
    transistors = f"transistors ({chain_view(folder)})" if cells.is_file() else "transistors"

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(*transistor, marker="o", markersize=4, label=transistors)
    axes.semilogx(*model, linestyle="--", label="model")
    axes.set_xlim(1, 200)
    axes.set_xticks(AMPLITUDE_TICKS, [str(tick) for tick in AMPLITUDE_TICKS])
    axes.set_xlabel("input amplitude (mVpp)")
    axes.set_ylabel("RSSI (nA)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title(f"RSSI against input amplitude, {run_name(folder)}\n{transistors} and model", fontsize=10)
    figure.tight_layout()
    save(figure, path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from bench run folders")
    parser.add_argument("--top", help="run folder of bench top")
    parser.add_argument("--ac", nargs="+", help="run folders of bench ac, one a corner")
    parser.add_argument("--model", help="run folder of bench model")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    if not (args.top or args.ac or args.model):
        parser.error("no run folder given")

    out = Path(args.out)
    if args.top:
        plot_calibration(args.top, out / "calibration.png")
    if args.ac:
        plot_gain(args.ac, out / "gain.png")
    if args.model:
        plot_rssi(args.model, out / "rssi.png")


if __name__ == "__main__":
    main()
