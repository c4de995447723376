# ==============================================================================
# test_model.py  tests of the chain model fits and comparisons
# ==============================================================================
import numpy as np
import pytest

from measure.model import (MeasureError, agreement_db, dac_weights, fit_model, fit_pole, fit_rectifier,
                           fit_stage, log_error_db, read_csv, read_pairs, rectifier_law, stage_law, worst)

# ------------------------------------------------------------------------------
# Stage fit
# ------------------------------------------------------------------------------
GAIN, CLIP, OFFSET, PAIR_V, BLEED = 3.0, 0.75, 0.2e-3, 0.068, 0.62


def known_stage():
    x = np.concatenate([np.linspace(-0.08, 0.08, 801), np.linspace(-2e-3, 2e-3, 401)])
    return x, stage_law(x, GAIN, CLIP, OFFSET, PAIR_V, BLEED)


def test_stage_fit_finds_known_clip_and_offset():
    x, y = known_stage()
    found = fit_stage(x, y, GAIN)
    assert found["clip"] == pytest.approx(CLIP, rel=0.05)
    assert found["offset"] == pytest.approx(OFFSET, abs=2e-6)


def test_stage_fit_with_double_gain_misses():
    x, y = known_stage()
    with pytest.raises(MeasureError, match="misses"):
        fit_stage(x, y, 2 * GAIN)


def test_stage_fit_catches_swapped_sign():
    x, y = known_stage()
    with pytest.raises(MeasureError, match="falls"):
        fit_stage(x, -y, GAIN)


def test_stage_fit_needs_a_crossing():
    x, y = known_stage()
    with pytest.raises(MeasureError, match="crosses"):
        fit_stage(x, np.abs(y) + 0.01, GAIN)


def test_pole_fit_finds_gain_and_pole():
    frequency = np.logspace(3, 7, 41)
    response = 3.0 / np.sqrt(1 + (frequency / 800e3) ** 2)
    gain, pole = fit_pole(frequency, np.ones_like(frequency), response)
    assert gain == pytest.approx(3.0, rel=1e-3)
    assert pole == pytest.approx(800e3, rel=0.01)


# ------------------------------------------------------------------------------
# Rectifier and DAC
# ------------------------------------------------------------------------------

def test_rectifier_fit_finds_known_law():
    v = np.linspace(-0.4, 0.4, 401)
    found = fit_rectifier(v, rectifier_law(v, 10e-9, 4.6, 0.039))
    assert found["tail_a"] == pytest.approx(10e-9, rel=0.01)
    assert found["ratio"] == pytest.approx(4.6, rel=0.01)
    assert found["slope_v"] == pytest.approx(0.039, rel=0.01)


def test_rectifier_fit_halves_with_halved_current():
    v = np.linspace(-0.4, 0.4, 401)
    found = fit_rectifier(v, rectifier_law(v, 5e-9, 4.6, 0.039))
    assert found["tail_a"] == pytest.approx(5e-9, rel=0.01)


def test_dac_weights_of_a_design_array():
    unit = 0.19e-9
    weights = [1, 2, 4, 8, 16, 28, 56]
    currents = {"none": 115 * unit, "all": -115 * unit, "cal": 116 * unit}
    currents.update({f"bit{bit}": (115 - 2 * weights[bit]) * unit for bit in range(7)})
    found, half = dac_weights(currents)
    assert found == pytest.approx(weights)
    assert half == pytest.approx(0.5)


def test_dac_weights_need_every_bit():
    with pytest.raises(MeasureError, match="bit3"):
        dac_weights({"none": 1e-9, "all": -1e-9, "cal": 1e-9})


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

def test_worst_in_either_order():
    assert worst([0.5, -1.7, 1.2]) == pytest.approx(1.7)
    assert worst([1.2, -1.7, 0.5]) == pytest.approx(1.7)
    assert worst([-0.2, 2.5]) == worst([2.5, -0.2]) == pytest.approx(2.5)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, np.nan])


def test_log_error_of_a_straight_law_is_zero():
    amplitude = np.logspace(0, np.log10(200), 25)
    assert log_error_db(amplitude, 30 + 0.8 * 20 * np.log10(amplitude)) == pytest.approx(0, abs=1e-9)


def test_log_error_of_a_step_in_level():
    amplitude = np.logspace(0, np.log10(200), 25)
    rssi = 0.8 * 20 * np.log10(amplitude)
    rssi[-5:] -= 0.8 * 6
    assert 2 < log_error_db(amplitude, rssi) < 6


def test_agreement_is_taken_in_db_of_input():
    amplitude = np.logspace(0, np.log10(200), 25)
    model = 30 + 0.8 * 20 * np.log10(amplitude)
    transistor_mvpp = np.array([1.0, 10.0, 100.0])
    transistor = 30 + 0.8 * 20 * np.log10(transistor_mvpp) + np.array([0.0, 0.8, 0.0])
    assert agreement_db(amplitude, model, transistor_mvpp, transistor) == pytest.approx(1.0, rel=0.05)


def test_agreement_outside_the_model_span_fails():
    amplitude = np.logspace(0, 2, 10)
    with pytest.raises(MeasureError, match="outside"):
        agreement_db(amplitude, amplitude, np.array([1.0, 300.0]), np.array([1.0, 2.0]))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_csv_fails(tmp_path):
    with pytest.raises(OSError):
        read_csv(tmp_path / "rssi_transistor.csv")


def test_garbled_csv_fails(tmp_path):
    path = tmp_path / "rssi_transistor.csv"
    path.write_text("amplitude_mvpp,rssi_na\n1,36.1\n3,forty\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_csv(path)
    path.write_text("amplitude,rssi\n1,36.1\n3,43.1\n")
    with pytest.raises(MeasureError, match="header"):
        read_csv(path)


def test_garbled_pairs_fail(tmp_path):
    path = tmp_path / "nulls.txt"
    path.write_text("null32 0.0016\nnull96 -0.0015 extra\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_pairs(path)


def test_fit_model_without_runs_fails(tmp_path):
    with pytest.raises((OSError, MeasureError)):
        fit_model(tmp_path)
