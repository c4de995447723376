# ==============================================================================
# top.py  whole-circuit figures from the top benches
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import (MeasureError, code, deck_params, first_rise, mean, read_wrdata,
                              residual_offset, tone)

CARRIER_HZ = 125e3
SETTLE = 16e-6          # two carrier periods before any average
RSSI_RISE = 1.01        # a carrier must lift rssi by at least 1 %
RAMP_SKIP = 1 / 8       # share of each ramp left out before its crossing is looked for
LIMIT_SWING = 0.2       # outp - outn peak-to-peak that counts as limiting, in volts


def figures(data, params):
    """The top bench's figures from its waveforms and schedule; a figure that cannot be had is left out."""
    time = data["time"]
    high = float(np.max(data["vdd"]))
    found, problems = {}, []

    # ready
    t_en, t_stop = params["t_en"], params["t_stop"]
    t_ready = first_rise(time, data["ready"], high / 2, after=t_en)
    if t_ready is None or t_ready > t_stop:
        problems.append("ready did not rise before the clock stopped")
    else:
        found["ready_us"] = (t_ready - t_en) * 1e6
    bits = [float(np.interp(t_stop, time, data[f"trim{bit}"])) for bit in range(6, -1, -1)]
    held = code(bits, high)
    found["code"] = held
    if held in (0, 127):
        problems.append(f"held code {held} is a rail code")

    # receive current, clock stopped
    idle = (params["t_idle"] + SETTLE, params["t_idle"] + params["t_idle_len"])
    big = (params["t_big"] + SETTLE, params["t_big"] + params["t_big_len"])
    supply = -data["isupply"]
    found["idd_idle_ua"] = mean(time, supply, *idle) * 1e6
    found["idd_200mvpp_ua"] = mean(time, supply, *big) * 1e6
    found["idd_ua"] = max(found["idd_idle_ua"], found["idd_200mvpp_ua"])

    # residual from the two ramps; each window opens an eighth of a ramp late, so that the
    # output's recovery from the step onto the first ramp is not taken for its crossing
    start, length = params["t_ramp"], params["t_ramp_len"]
    late = length * RAMP_SKIP
    try:
        residual = residual_offset(time, data["vin"], data["vout"], (start + late, start + length),
                                   (start + length + late, start + 2 * length))
        found["residual_signed_mv"] = residual * 1e3
        found["residual_mv"] = abs(residual) * 1e3
    except MeasureError as error:
        problems.append(str(error))

    # small carrier response
    small = (params["t_small"] + SETTLE, params["t_small"] + params["t_small_len"])
    frequency, swing = tone(time, data["vout"], *small)
    rssi_idle = mean(time, data["irssi"], *idle)
    rssi_small = mean(time, data["irssi"], *small)
    found["carrier_khz"] = frequency / 1e3
    found["rssi_rise_pct"] = 100 * (rssi_small / rssi_idle - 1) if rssi_idle > 0 else float("nan")
    if abs(frequency / CARRIER_HZ - 1) > 0.05:
        problems.append(f"outputs toggle at {frequency / 1e3:.1f} kHz, not at the carrier")
    if swing < LIMIT_SWING:
        problems.append(f"outputs swing {swing:.3f} V, not limiting")
    if not rssi_small > RSSI_RISE * rssi_idle:
        problems.append(f"rssi {rssi_small * 1e9:.2f} nA with the carrier against {rssi_idle * 1e9:.2f} nA without")

    # carrier detect: low with no carrier, high by the end of the large carrier
    cd = data["cd"]
    in_idle = (time >= idle[0]) & (time <= idle[1])
    if not np.any(in_idle):
        raise MeasureError("no samples in the idle window")
    found["cd_idle"] = int(np.max(cd[in_idle]) > high / 2)
    found["cd_carrier"] = int(float(np.interp(params["t_big"] + params["t_big_len"], time, cd)) > high / 2)

    found["works"] = int(not problems and "ready_us" in found)
    return found, problems


def main(arguments):
    if len(arguments) < 1:
        raise SystemExit("usage: python3 -m measure.top DECK [INCLUDE ...]")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = deck_params(*arguments)
    for name in ("t_en", "t_stop", "t_idle", "t_idle_len", "t_ramp", "t_ramp_len", "t_small", "t_small_len",
                 "t_big", "t_big_len"):
        if name not in params:
            raise SystemExit(f"the deck sets no .param {name}")
    try:
        found, problems = figures(read_wrdata(folder / "top.dat"), params)
    except (MeasureError, KeyError) as error:
        print(f"measure.top: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"note: {problem}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
