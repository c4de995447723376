# ==============================================================================
# fsm.py  runs the calibration logic benches in Icarus
# ==============================================================================
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

RTL = "rtl/limiter_cal.sv"
MODELS = ("model/chain_model.sv", "model/carrier_detect_model.sv")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# vvp reports some run-time errors, and $error, with a zero exit status.
RUN_ERROR = re.compile(r"VVP ERROR|^ERROR:|^FATAL:|%\S+ error:")

# The sweep runs the model at 500 ns rather than the bench's 100 ns. The model
# sub-steps long steps, so the latch still samples a settled output 20 us after
# each trial code.
SWEEP_STEP_NS = 500


class BenchError(Exception):
    pass


@dataclass
class Bench:
    top: str
    sources: tuple
    final: str
    names: frozenset


BENCH = Bench("fsm_bench", (RTL, *MODELS, "benches/fsm_bench.sv"), "failures",
              frozenset({"cases", "flip_cases", "out_of_range", "thr_zero_cases", "thr_full_cases",
                         "copy_drift_units", "worst_residual_lsb", "ready_us", "failures"}))
RESET = Bench("fsm_reset", (RTL, "benches/fsm_reset.sv"), "reset_unknown",
              frozenset({"reset_samples", "reset_unknown"}))


def compile_bench(bench, folder, parameters=None):
    """Compiles a bench from the sources as they stand, into folder."""
    for source in bench.sources:
        if not Path(source).is_file():
            raise BenchError(f"{bench.top}: no source {source}")
    target = Path(folder) / f"{bench.top}.vvp"
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", bench.top, "-o", str(target)]
    command += [f"-P{bench.top}.{name}={value}" for name, value in (parameters or {}).items()]
    command += list(bench.sources)
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"{bench.top}: iverilog failed with status {result.returncode}")
    return target


def figures(bench, lines):
    """The figures of a run's output, which must end with its final figure, printed once."""
    errors = [line for line in lines if RUN_ERROR.search(line)]
    if errors:
        raise BenchError(f"{bench.top}: the run reported errors, first: {errors[0].strip()}")
    found = []
    for line in lines:
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    names = [name for name, _ in found]
    if bench.final not in names:
        raise BenchError(f"{bench.top}: the run did not print {bench.final}")
    if names.count(bench.final) != 1 or names[-1] != bench.final:
        raise BenchError(f"{bench.top}: {bench.final} must be printed once, as the last figure")
    strays = [name for name in names if name not in bench.names]
    if strays:
        raise BenchError(f"{bench.top}: unexpected figures {', '.join(strays)}")
    return dict(found)


def run_bench(bench, target, plusargs=(), out=sys.stdout):
    """Runs a compiled bench, passing its output through, and returns its figures."""
    process = subprocess.Popen(["vvp", "-n", str(target), *plusargs], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        out.write(line)
        out.flush()
        lines.append(line.rstrip("\n"))
    status = process.wait()
    if status != 0:
        raise BenchError(f"{bench.top}: vvp stopped with status {status}")
    return figures(bench, lines)


class Tee:
    def __init__(self, *streams):
        self.streams = streams

    def write(self, text):
        for stream in self.streams:
            stream.write(text)

    def flush(self):
        for stream in self.streams:
            stream.flush()


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.fsm")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/fsm"))
    parser.add_argument("--sweep", type=int, metavar="OFFSETS", help="offset sweep with this many offsets")
    parser.add_argument("--draws", type=int, default=4, help="weight sets of the sweep, the first as loaded")
    parser.add_argument("--draw-offsets", type=int, default=1000, help="offsets for each drawn weight set")
    parser.add_argument("--seed", type=int, default=20261)
    parser.add_argument("--params", help="model parameter file")
    parser.add_argument("--results", help="file that gets a copy of the output")
    options = parser.parse_args(arguments)

    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    results = open(options.results, "w") if options.results else None
    out = Tee(sys.stdout, results) if results else sys.stdout
    plusargs = []
    if options.params:
        if not Path(options.params).is_file():
            print(f"measure.fsm: no parameter file {options.params}", file=sys.stderr)
            return 1
        plusargs.append(f"+model_parameters={Path(options.params).resolve()}")
    try:
        if options.sweep:
            target = compile_bench(BENCH, folder, {"STEP_NS": SWEEP_STEP_NS})
            plusargs += [f"+sweep_offsets={options.sweep}", f"+draws={options.draws}",
                         f"+draw_offsets={options.draw_offsets}", f"+seed={options.seed}"]
            run_bench(BENCH, target, plusargs, out)
        else:
            for bench in (BENCH, RESET):
                target = compile_bench(bench, folder)
                run_bench(bench, target, plusargs if bench is BENCH else (), out)
    except BenchError as error:
        print(f"measure.fsm: {error}", file=sys.stderr)
        return 1
    finally:
        if results:
            results.close()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
