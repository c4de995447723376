# ==============================================================================
# test_flow.py  tests of the flow report parsers
# ==============================================================================
import json

import pytest

from measure.flow import (STAGE, FlowError, count_antenna, count_drc, read_metrics, read_sta,
                          violations)

DRC_REPORT = """violation type: Short
\tsrcs: net:net3 net:state\\[4\\]
\tbbox = (12.1200, 31.0400) - (12.2600, 31.1800) on Layer met1
violation type: Metal Spacing
\tsrcs: net:net11 net:clknet_0_clk
\tbbox = (36.8450, 39.2000) - (36.9600, 39.3850) on Layer met1
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

STA_FIGURES = """setup 1000.016
hold 0.7313
sync_enable 1000.016
sync_setup 9997.25
sync_hold 0.808
electrical 0
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def routed(work, drc_text="", log_text=ROUTE_LOG, drc=0, antenna=1):
    write(work / "reports" / STAGE / "5_route_drc.rpt", drc_text)
    write(work / "logs" / STAGE / "5_2_route.log", log_text)
    metrics = {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}
    write(work / "logs" / STAGE / "5_2_route.json", json.dumps(metrics))
    return work


# ------------------------------------------------------------------------------
# DRC report
# ------------------------------------------------------------------------------

def test_drc_clean_report_is_empty(tmp_path):
    assert count_drc(write(tmp_path / "drc.rpt", "")) == 0


def test_drc_counts_violations(tmp_path):
    assert count_drc(write(tmp_path / "drc.rpt", DRC_REPORT)) == 2


def test_drc_garbled_line_raises(tmp_path):
    with pytest.raises(FlowError):
        count_drc(write(tmp_path / "drc.rpt", "Number of violations: none\n" + DRC_REPORT))


def test_drc_detail_before_any_violation_raises(tmp_path):
    with pytest.raises(FlowError):
        count_drc(write(tmp_path / "drc.rpt", "\tsrcs: net:a net:b\n"))


def test_drc_missing_report_raises(tmp_path):
    with pytest.raises(FlowError):
        count_drc(tmp_path / "drc.rpt")


# ------------------------------------------------------------------------------
# Antenna check
# ------------------------------------------------------------------------------

def test_antenna_takes_last_check(tmp_path):
    assert count_antenna(write(tmp_path / "route.log", ROUTE_LOG)) == 1


def test_antenna_log_without_check_raises(tmp_path):
    with pytest.raises(FlowError):
        count_antenna(write(tmp_path / "route.log", "[INFO DRT-0199]   Number of violations = 0.\n"))


# ------------------------------------------------------------------------------
# Metrics
# ------------------------------------------------------------------------------

def test_metrics_read(tmp_path):
    path = write(tmp_path / "m.json", json.dumps({"a": 3, "b": 1.5, "c": "x"}))
    assert read_metrics(path, ("a", "b")) == {"a": 3, "b": 1.5}


@pytest.mark.parametrize("text", ['{"a": "3"}', '{"b": 3}', '{"a": true}', '{"a": NaN}', '[3]', '{"a": 3',
                                  ""])
def test_metrics_garbled_raise(tmp_path, text):
    with pytest.raises(FlowError):
        read_metrics(write(tmp_path / "m.json", text), ("a",))


def test_metrics_missing_file_raises(tmp_path):
    with pytest.raises(FlowError):
        read_metrics(tmp_path / "m.json", ("a",))


# ------------------------------------------------------------------------------
# Timing figures
# ------------------------------------------------------------------------------

def test_sta_figures_read(tmp_path):
    found = read_sta(write(tmp_path / "sta.txt", STA_FIGURES))
    assert found["hold"] == pytest.approx(0.7313)
    assert found["electrical"] == 0


@pytest.mark.parametrize("text", [
    STA_FIGURES.replace("hold 0.7313\n", ""),
    STA_FIGURES.replace("0.7313", "nan"),
    STA_FIGURES.replace("0.7313", "INF"),
    STA_FIGURES.replace("0.7313", "0.73.1"),
    STA_FIGURES.replace("electrical 0", "electrical 0.5"),
    STA_FIGURES + "Error: sta.tcl, 40 missing close-bracket\n",
    STA_FIGURES.replace("setup", "slack"),
    STA_FIGURES + "hold 5.0\n",
    "",
])
def test_sta_garbled_raise(tmp_path, text):
    with pytest.raises(FlowError):
        read_sta(write(tmp_path / "sta.txt", text))


def test_sta_missing_file_raises(tmp_path):
    with pytest.raises(FlowError):
        read_sta(tmp_path / "sta.txt")


# ------------------------------------------------------------------------------
# Violations of a routed run
# ------------------------------------------------------------------------------

def test_violations_add_drc_and_antenna(tmp_path):
    assert violations(routed(tmp_path, DRC_REPORT, drc=2)) == 3


def test_violations_clean_run(tmp_path):
    clean_log = ROUTE_LOG.replace("Found 1 net", "Found 0 net")
    assert violations(routed(tmp_path, log_text=clean_log, antenna=0)) == 0


def test_violations_disagreeing_drc_raises(tmp_path):
    with pytest.raises(FlowError):
        violations(routed(tmp_path, "", drc=2))


def test_violations_disagreeing_antenna_raises(tmp_path):
    with pytest.raises(FlowError):
        violations(routed(tmp_path, antenna=0))


def test_violations_missing_report_raises(tmp_path):
    work = routed(tmp_path)
    (work / "reports" / STAGE / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowError):
        violations(work)
