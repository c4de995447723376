# ==============================================================================
# test_top.py  tests of the whole-circuit figures
# ==============================================================================
import numpy as np
import pytest

from measure.top import figures, main

PARAMS = {"t_en": 20e-6, "t_stop": 400e-6, "t_idle": 400e-6, "t_idle_len": 64e-6, "t_ramp": 464e-6,
          "t_ramp_len": 100e-6, "t_small": 664e-6, "t_small_len": 64e-6, "t_big": 728e-6, "t_big_len": 64e-6}
HIGH = 1.8


def run(idle_ua=1.0, big_ua=1.1, offset=0.1e-3, ready_at=300e-6, held=83, carrier=True, lag=0.0,
        detect=True, idle_glitch=False):
    """A whole-circuit run as the bench would write it: the input steps onto the ramp, and the
    output follows the input late by lag."""
    time = np.linspace(0, 800e-6, 160001)
    start, length = PARAMS["t_ramp"], PARAMS["t_ramp_len"]
    vin = np.interp(time, [0, start, start + 1e-6, start + length, start + 2 * length, start + 2 * length + 1e-6,
                           800e-6], [0, 0, -2e-3, 2e-3, -2e-3, 0, 0])
    in_small = (time > PARAMS["t_small"]) & (time < PARAMS["t_small"] + PARAMS["t_small_len"])
    in_big = time > PARAMS["t_big"]
    burst = np.sin(2 * np.pi * 125e3 * time) * (in_small * 1e-3 + in_big * 0.1) * carrier
    vin = vin + burst
    vout = 0.4 * np.tanh(700 * (np.interp(time - lag, time, vin) + offset) / 0.4)
    supply = np.where(in_big, big_ua, idle_ua) * 1e-6
    data = {"time": time, "vdd": np.full_like(time, HIGH), "vin": vin, "vout": vout,
            "ready": np.where(time > ready_at, HIGH, 0.0), "isupply": -supply,
            "irssi": 40e-9 + 20e-9 * (in_small | in_big) * carrier,
            "cd": HIGH * ((in_small | in_big) & carrier & detect)}
    if idle_glitch:
        glitch = (time > PARAMS["t_idle"] + 40e-6) & (time < PARAMS["t_idle"] + 41e-6)
        data["cd"] = np.where(glitch, HIGH, data["cd"])
    for bit in range(7):
        data[f"trim{bit}"] = np.full_like(time, HIGH * ((held >> bit) & 1))
    return data


def test_good_run():
    found, problems = figures(run(), PARAMS)
    assert problems == []
    assert found["works"] == 1
    assert found["ready_us"] == pytest.approx(280, abs=0.5)
    assert found["residual_mv"] == pytest.approx(0.1, abs=0.005)
    assert found["residual_signed_mv"] > 0
    assert found["code"] == 83
    assert found["carrier_khz"] == pytest.approx(125, rel=0.01)
    assert found["cd_idle"] == 0 and found["cd_carrier"] == 1


def test_carrier_detect_missed():
    found, _ = figures(run(detect=False), PARAMS)
    assert found["cd_carrier"] == 0 and found["cd_idle"] == 0


def test_carrier_detect_idle_glitch():
    found, _ = figures(run(idle_glitch=True), PARAMS)
    assert found["cd_idle"] == 1 and found["cd_carrier"] == 1


def test_carrier_detect_missing_column():
    data = run()
    del data["cd"]
    with pytest.raises(KeyError):
        figures(data, PARAMS)


@pytest.mark.parametrize("idle, big", [(1.0, 1.3), (1.3, 1.0)])
def test_supply_takes_larger(idle, big):
    found, _ = figures(run(idle_ua=idle, big_ua=big), PARAMS)
    assert found["idd_ua"] == pytest.approx(1.3, rel=1e-3)


def test_negative_residual():
    found, _ = figures(run(offset=-0.2e-3), PARAMS)
    assert found["residual_signed_mv"] == pytest.approx(-0.2, abs=0.005)
    assert found["residual_mv"] == pytest.approx(0.2, abs=0.005)


@pytest.mark.parametrize("offset", [0.1e-3, -0.1e-3])
def test_residual_ignores_step_recovery(offset):
    # before the ramp the output sits on the side of the offset; a 3 us lag makes it cross zero
    # after the step onto the ramp's start, which is not the ramp's crossing
    found, _ = figures(run(offset=offset, lag=3e-6), PARAMS)
    assert found["residual_signed_mv"] == pytest.approx(offset * 1e3, abs=0.005)


@pytest.mark.parametrize("held", [0, 127])
def test_rail_code_fails(held):
    found, problems = figures(run(held=held), PARAMS)
    assert found["works"] == 0 and any("rail" in problem for problem in problems)


def test_no_ready_fails():
    found, problems = figures(run(ready_at=500e-6), PARAMS)
    assert found["works"] == 0 and "ready_us" not in found


def test_no_carrier_response_fails():
    found, problems = figures(run(carrier=False), PARAMS)
    assert found["works"] == 0


def test_missing_schedule(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param t_en=20u\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        main([str(deck)])


def test_missing_data(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + "".join(f".param {name}={value}\n" for name, value in PARAMS.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        main([str(deck)])
