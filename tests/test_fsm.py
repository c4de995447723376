# ==============================================================================
# test_fsm.py  tests of the logic bench runner
# ==============================================================================
import io

import pytest

from measure.fsm import BENCH, Bench, BenchError, compile_bench, figures, run_bench

NAMES = frozenset({"cases", "failures"})


def tiny(tmp_path, body):
    source = tmp_path / "tiny.sv"
    source.write_text(f"module tiny;\n  initial begin\n{body}\n  end\nendmodule\n")
    return Bench("tiny", (str(source),), "failures", NAMES)


def outcome(tmp_path, body):
    bench = tiny(tmp_path, body)
    target = compile_bench(bench, tmp_path)
    return run_bench(bench, target, out=io.StringIO())


def test_good_output():
    found = figures(Bench("b", (), "failures", NAMES), ["case 1  offset 0.1 mV", "cases = 3", "failures = 0"])
    assert found == {"cases": 3.0, "failures": 0.0}


def test_good_bench(tmp_path):
    found = outcome(tmp_path, '    $display("cases = 2");\n    $display("failures = 1");\n    $finish;')
    assert found["failures"] == 1


def test_failed_compile(tmp_path):
    bench = tiny(tmp_path, "    this is not verilog;")
    with pytest.raises(BenchError, match="iverilog failed"):
        compile_bench(bench, tmp_path)


def test_missing_source(tmp_path):
    bench = Bench("tiny", (str(tmp_path / "absent.sv"),), "failures", NAMES)
    with pytest.raises(BenchError, match="no source"):
        compile_bench(bench, tmp_path)


def test_missing_figure(tmp_path):
    with pytest.raises(BenchError, match="did not print failures"):
        outcome(tmp_path, '    $display("cases = 2");\n    $finish;')


def test_fatal_run(tmp_path):
    with pytest.raises(BenchError, match="status"):
        outcome(tmp_path, '    $display("failures = 0");\n    $fatal(1, "watchdog");')


@pytest.mark.parametrize("lines", [["failures = 0", "failures = 0"], ["failures = 0", "cases = 1"]])
def test_final_figure_once_and_last(lines):
    with pytest.raises(BenchError, match="once"):
        figures(Bench("b", (), "failures", NAMES), lines)


def test_stray_figure():
    with pytest.raises(BenchError, match="unexpected"):
        figures(Bench("b", (), "failures", NAMES), ["offset_mv = 0.1", "failures = 0"])


def test_failure_lines_are_not_figures():
    found = figures(Bench("b", (), "failures", NAMES),
                    ["FAIL  case 3 (coarse sweep) at 10.000 us: 6 strobe pulses, not 7", "failures = 1"])
    assert found == {"failures": 1.0}


@pytest.mark.parametrize("line", ["VVP ERROR: %cmp/u operand width mismatch", "ERROR: tiny.sv:3: bad state"])
def test_run_errors(line):
    with pytest.raises(BenchError, match="reported errors"):
        figures(Bench("b", (), "failures", NAMES), [line, "failures = 0"])


def test_error_call(tmp_path):
    with pytest.raises(BenchError, match="reported errors"):
        outcome(tmp_path, '    $error("bad state");\n    $display("failures = 0");\n    $finish;')


def test_bench_figures_of_the_threshold_search():
    lines = ["cases = 292", "flip_cases = 512", "out_of_range = 14", "thr_zero_cases = 20", "thr_full_cases = 31",
             "copy_drift_units = 0.0682", "worst_residual_lsb = 0.5000", "ready_us = 382.500", "failures = 0"]
    found = figures(BENCH, lines)
    assert found["flip_cases"] == 512
    assert found["ready_us"] == 382.5


def test_bench_compiles_the_detector_model():
    assert "model/carrier_detect_model.sv" in BENCH.sources
