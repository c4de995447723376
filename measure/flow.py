# ==============================================================================
# flow.py  OpenROAD flow and routed timing of the calibration logic
# ==============================================================================
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
STAGE = Path("sky130hd") / "limiter_cal" / "base"
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")
STA_KEYS = ("setup", "hold", "sync_enable", "sync_setup", "sync_hold", "electrical")

FLOW_MINUTES = 8
STA_MINUTES = 5

ROUTE_DRC = "detailedroute__route__drc_errors"
ROUTE_ANTENNA = "detailedroute__antenna__violating__nets"
CORE_AREA = "finish__design__core__area"
INSTANCES = "finish__design__instance__count"
TAP_CELLS = "finish__design__instance__count__class:tap_cell"

ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def read_metrics(path, keys):
    """Numbers under the given keys of one of the flow's metrics files."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics table")
    found = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path} has no number under {key}")
        found[key] = value
    return found


def count_drc(path):
    """Violations listed in the detailed router's DRC report, which is empty when clean."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"{path}:{number} is not part of a violation: {line.strip()!r}")
    return count


def count_antenna(path):
    """Net violations of the last antenna check in the routing log."""
    counts = ANTENNA_LINE.findall(read_text(path))
    if not counts:
        raise FlowError(f"{path} holds no antenna check")
    return int(counts[-1])


def read_sta(path):
    """The slacks in ns and the count of electrical violations that sta.tcl writes, a name and a number a line."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in STA_KEYS or words[0] in found:
            raise FlowError(f"{path}:{number} is not a slack: {line!r}")
        try:
            value = float(words[1])
        except ValueError as error:
            raise FlowError(f"{path}:{number} is not a slack: {line!r}") from error
        if not math.isfinite(value) or (words[0] == "electrical" and not value.is_integer()):
            raise FlowError(f"{path}:{number} holds {words[1]}")
        found[words[0]] = value
    missing = [key for key in STA_KEYS if key not in found]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return found


def violations(work):
    """Routing DRC plus antenna violations, each read twice and required to agree."""
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    metrics = read_metrics(logs / "5_2_route.json", (ROUTE_DRC, ROUTE_ANTENNA))
    drc = count_drc(reports / "5_route_drc.rpt")
    antenna = count_antenna(logs / "5_2_route.log")
    if drc != metrics[ROUTE_DRC]:
        raise FlowError(f"DRC report lists {drc} violations, route metrics {metrics[ROUTE_DRC]}")
    if antenna != metrics[ROUTE_ANTENNA]:
        raise FlowError(f"route log gives {antenna} antenna nets, route metrics {metrics[ROUTE_ANTENNA]}")
    return drc + antenna


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def run(command, log, minutes, env=None):
    # A calling make passes its command-line variables down through MAKEFLAGS, and
    # some of their names (CORNER, for one) are also ORFS variables.
    env = {name: value for name, value in (env or os.environ).items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=log.parent, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired as error:
            # make leaves openroad and yosys running when only make itself is stopped
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{command[0]} ran over {minutes} minutes, see {log}") from error
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def orfs(work, *targets):
    return ["make", f"--file={os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *targets]


def liberty(work):
    """The slow and fast Liberty files as config.mk gives them to the flow."""
    log = work / "corners.log"
    run(orfs(work, "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"), log, 1)
    found = dict(line.split(": ", 1) for line in read_text(log).splitlines() if ": " in line)
    files = {}
    for corner in CORNERS:
        names = found.get(f"{corner.upper()}_LIB_FILES", "").split()
        if len(names) != 1 or not Path(names[0]).is_file():
            raise FlowError(f"{corner} corner needs one Liberty file, config.mk gives {names}")
        files[corner] = names[0]
    return files


def sta(work, corner, lib):
    results = work / "results" / STAGE
    figures = work / f"sta_{corner}.txt"
    figures.unlink(missing_ok=True)
    env = dict(os.environ, FLOW_CORNER=corner, FLOW_LIB=lib, FLOW_RESULTS=str(results),
               FLOW_REPORTS=str(work), FLOW_SDC=str(SDC))
    run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], work / f"sta_{corner}.log", STA_MINUTES, env)
    return read_sta(figures)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def main(arguments):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # ORFS rebuilds only what is older than its inputs, and config.mk is not one of them.
    for folder in ORFS_FOLDERS:
        if (work / folder).exists():
            shutil.rmtree(work / folder)

    files = liberty(work)
    run(orfs(work, "finish"), work / "flow.log", FLOW_MINUTES)

    found = {"violations": violations(work)}
    slacks = {corner: sta(work, corner, files[corner]) for corner in CORNERS}
    for corner, slack in slacks.items():
        found[f"slack_{corner}_ns"] = min(slack["setup"], slack["hold"])
    for corner, slack in slacks.items():
        found[f"setup_slack_{corner}_ns"] = slack["setup"]
        found[f"hold_slack_{corner}_ns"] = slack["hold"]
        found[f"sync_slack_{corner}_ns"] = min(slack["sync_enable"], slack["sync_setup"], slack["sync_hold"])
    found["electrical_violations"] = sum(int(slack["electrical"]) for slack in slacks.values())

    final = read_metrics(work / "logs" / STAGE / "6_report.json", (CORE_AREA, INSTANCES, TAP_CELLS))
    found["core_area_um2"] = final[CORE_AREA]
    found["cells"] = final[INSTANCES] - final[TAP_CELLS]

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        sys.exit(f"flow: {error}")
