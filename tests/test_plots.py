# ==============================================================================
# test_plots.py  tests of the datasheet plots' readers
# ==============================================================================
import numpy as np
import pytest

from doc.plots import chain_view, read_columns, read_rssi, run_name, trim_code
from measure.waveform import MeasureError


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# RSSI tables
# ------------------------------------------------------------------------------

def test_read_rssi(tmp_path):
    path = write(tmp_path / "rssi.csv", "amplitude_mvpp,rssi_na\n10,55.5\n1,40.25\n200,88\n")
    amplitude, rssi = read_rssi(path)
    assert amplitude == pytest.approx([1, 10, 200])
    assert rssi == pytest.approx([40.25, 55.5, 88])


def test_read_rssi_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_rssi(tmp_path / "rssi.csv")


@pytest.mark.parametrize("text", [
    "",
    "amplitude,rssi\n1,40\n10,55\n",
    "amplitude_mvpp,rssi_na\n1,40\n",
    "amplitude_mvpp,rssi_na\n1,40\n10,fifty\n",
    "amplitude_mvpp,rssi_na\n1,40\n10,55,3\n",
    "amplitude_mvpp,rssi_na\n1,40\n10\n",
    "amplitude_mvpp,rssi_na\n0,40\n10,55\n",
    "amplitude_mvpp,rssi_na\n1,nan\n10,55\n",
])
def test_read_rssi_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_rssi(write(tmp_path / "rssi.csv", text))


# ------------------------------------------------------------------------------
# Waveforms and run folders
# ------------------------------------------------------------------------------

def test_read_columns_missing_column(tmp_path):
    path = write(tmp_path / "gain.dat", " frequency gain\n 1e3 58\n 1e4 57\n")
    assert read_columns(path, ["frequency", "gain"])["gain"] == pytest.approx([58, 57])
    with pytest.raises(MeasureError):
        read_columns(path, ["frequency", "phase"])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "gain.dat", ["frequency", "gain"])


def test_chain_view(tmp_path):
    write(tmp_path / "cells.spice", "* The cells of bench ac\n* chain, extracted by Magic\n.subckt chain vdd\n")
    assert chain_view(tmp_path) == "extracted chain"
    write(tmp_path / "cells.spice", "* The cells of bench ac\n.subckt bias vdd\n")
    with pytest.raises(MeasureError):
        chain_view(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError):
        chain_view(tmp_path)


def test_run_name(tmp_path):
    folder = tmp_path / "spec" / "ac" / "ss_cold"
    folder.mkdir(parents=True)
    assert run_name(folder) == "bench ac at ss_cold"
    write(folder / "run.sp", "* run at ss_cold, 1.62 V, -40 C\n")
    assert run_name(folder) == "bench ac at ss_cold, 1.62 V, -40 C"
    write(folder / "run.sp", "* run at ss, 1.62 V, -40 C, res high, cap high\n")
    assert run_name(folder) == "bench ac at ss_cold (ss, 1.62 V, -40 C, res high, cap high)"
    with pytest.raises(MeasureError):
        run_name(tmp_path / "absent")


def test_trim_code():
    high = 1.8
    data = {"time": np.arange(2.0), "vdd": np.full(2, high)}
    for bit, levels in zip(range(6, -1, -1), [(high, high), (0, 0), (0, 0), (0, 0), (0, 0), (0, high), (high, 0)]):
        data[f"trim{bit}"] = np.array(levels, dtype=float)
    assert list(trim_code(data)) == [65, 66]
