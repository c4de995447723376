# ==============================================================================
# test_waveform.py  tests of the measurement primitives
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import (MeasureError, code, crossings, deck_params, mean, read_wrdata,
                              residual_offset, spice_number, tone)

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Numbers and files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("1meg", 1e6), ("3m", 3e-3), ("2.5e-3", 2.5e-3),
                                         ("-4n", -4e-9), ("10kOhm", 1e4), ("0.9", 0.9)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(MeasureError):
        spice_number("u20")


def test_deck_params():
    params = deck_params(CASES / "schedule.sp")
    assert params["t_en"] == pytest.approx(20e-6)
    assert params["t_stop"] == pytest.approx(400e-6)
    assert params["t_ramp_len"] == pytest.approx(100e-6)
    assert params["t_big"] == pytest.approx(700e-6)
    assert "vcm_case" not in params


def test_read_wrdata_missing():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "absent.dat")


@pytest.mark.parametrize("name", ["garbled.dat", "short_columns.dat"])
def test_read_wrdata_garbled(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) \n 0 1\n 1e-6 2\n 2e-6 4\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"][-1] == 4


# ------------------------------------------------------------------------------
# Averages and crossings
# ------------------------------------------------------------------------------

def test_mean_non_uniform():
    time = np.sort(np.concatenate([np.linspace(0, 1e-3, 2001), np.random.default_rng(7).uniform(0, 1e-3, 3000)]))
    value = 3e-9 + 1e-9 * np.sin(2 * np.pi * 125e3 * time)
    assert mean(time, value, 0, 8e-5) == pytest.approx(3e-9, rel=2e-3)
    assert mean(time, time, 0, 1e-3) == pytest.approx(0.5e-3)


def test_mean_outside_run():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError):
        mean(time, time, 0, 2e-3)


def test_crossing_edges():
    time = np.linspace(0, 1, 101)
    value = np.where(time < 0.305, -1.0, 1.0) * np.where(time > 0.705, -1, 1)
    found = crossings(time, value)
    assert [sign for _, sign in found] == [1, -1]
    assert found[0][0] == pytest.approx(0.305, abs=0.01)
    assert crossings(time, value, edge="fall")[0][0] == pytest.approx(0.705, abs=0.01)


# ------------------------------------------------------------------------------
# Residual offset
# ------------------------------------------------------------------------------

def ramp_pair(offset, lag=2e-6, gain=700.0):
    """A chain with an input offset and a delay, driven up and then down a 2 mV ramp."""
    time = np.linspace(0, 200e-6, 20001)
    vin = np.interp(time, [0, 100e-6, 200e-6], [-2e-3, 2e-3, -2e-3])
    delayed = np.interp(time - lag, time, vin)
    vout = 0.3 * np.tanh(gain * (delayed + offset) / 0.3)
    return time, vin, vout


@pytest.mark.parametrize("offset", [0.12e-3, -0.12e-3, 0.03e-3])
def test_residual_sign_and_size(offset):
    time, vin, vout = ramp_pair(offset)
    found = residual_offset(time, vin, vout, (0, 100e-6), (100e-6, 200e-6))
    assert found == pytest.approx(offset, abs=2e-6)


def test_residual_lag_cancels():
    time, vin, vout = ramp_pair(0.1e-3, lag=5e-6)
    one_ramp = -np.interp(next(t for t, _ in crossings(time[:10001], vout[:10001])), time, vin)
    assert abs(one_ramp - 0.1e-3) > 0.15e-3
    assert residual_offset(time, vin, vout, (0, 100e-6), (100e-6, 200e-6)) == pytest.approx(0.1e-3, abs=2e-6)


def test_residual_no_crossing():
    time, vin, vout = ramp_pair(5e-3)
    with pytest.raises(MeasureError):
        residual_offset(time, vin, vout, (0, 100e-6), (100e-6, 200e-6))


# ------------------------------------------------------------------------------
# Tone and code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [125e3, 62.5e3])
def test_tone(frequency):
    time = np.linspace(0, 100e-6, 50001)
    value = 1.2 + 0.4 * np.sign(np.sin(2 * np.pi * frequency * time + 0.3))
    found, swing = tone(time, value, 10e-6, 90e-6)
    assert found == pytest.approx(frequency, rel=0.01)
    assert swing == pytest.approx(0.8)


def test_tone_flat():
    time = np.linspace(0, 100e-6, 1001)
    found, swing = tone(time, np.full_like(time, 0.9), 0, 100e-6)
    assert found == 0 and swing == 0


@pytest.mark.parametrize("levels, value", [([1.8, 0, 0, 0, 0, 0, 0], 64), ([0, 0, 0, 0, 0, 0, 1.79], 1),
                                           ([1.8, 0, 1.8, 0, 0, 1.8, 1.8], 83)])
def test_code(levels, value):
    assert code(levels, 1.8) == value


def test_code_undecided():
    with pytest.raises(MeasureError):
        code([1.8, 0.9, 0, 0, 0, 0, 0], 1.8)
