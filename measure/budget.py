# ==============================================================================
# budget.py  mismatch budget of the chain gain by device group
# ==============================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

STAGE_UNITS = {"s1": 16, "s2": 6, "s3": 2, "s4": 1, "s5": 1, "s6": 1}
STEP_V = 1e-3
MODEL_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# name: (file, device pattern, type, w, l, devices per unit)
# A stage group is shifted one stage at a time. S1's bleeds are L=4.2.
STAGE_GROUPS = {
    "tail":  ("gain_stage", r"XMtail\d", "nfet", 2, 4, 3),
    "load":  ("gain_stage", r"XMload[pn]", "pfet", 4, 0.5, 2),
    "bleed": ("gain_stage", r"XMbleed[pn]", "pfet", 2, 4, 2),
}
STAGE_LENGTH = {("bleed", "s1"): 4.2}
RAIL_GROUPS = {
    "rail_sink":    ("chain", r"XMrsink\d+", "nfet", 2, 4),
    "rail_replica": ("chain", r"XMrep\d+", "pfet", 2, 4),
    "widlar_sink":  ("chain", r"XMwsink\d+", "nfet", 2, 4),
    "widlar_ref":   ("chain", r"XMwref\d+", "pfet", 4, 1),
    "widlar_wide":  ("chain", r"XMwide\d+", "pfet", 4, 1),
    "dac_balance":  ("offset_dac", r"XMbal[pn]", "pfet", 2, 3.15),
    "bias_diode":   ("bias", r"XMdio\d", "nfet", 2, 4),
    "bias_degen":   ("bias", r"XMdeg\d+", "nfet", 2, 4),
    "bias_mirror":  ("bias", r"XMmir\d", "pfet", 2, 4),
    "bias_pdiode":  ("bias", r"XMpdio\d", "pfet", 2, 4),
}
RESISTOR = ("chain", r"XRw\d+", 0.35)


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Scratch copy with series gate sources
# ------------------------------------------------------------------------------

def _shift_gates(text, pattern, param):
    """Move the gate of each matching device onto a node that a source holds param volts above it."""
    lines, count = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and re.fullmatch(pattern, fields[0]):
            gate = fields[2]
            node = f"g_{fields[0].lower()}"
            fields[2] = node
            lines.append(" ".join(fields))
            lines.append(f"V{fields[0][1:]} {node} {gate} {{{param}}}")
            count += 1
        else:
            lines.append(line)
    if count == 0:
        raise BudgetError(f"no device matches {pattern}")
    return "\n".join(lines) + "\n", count


def _stretch_resistors(text, pattern, param):
    lines, count = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and re.fullmatch(pattern, fields[0]):
            line = re.sub(r"\bl=([0-9.]+)", lambda m: f"l={{{m.group(1)}*(1+{param})}}", line)
            count += 1
        lines.append(line)
    if count == 0:
        raise BudgetError(f"no resistor matches {pattern}")
    return "\n".join(lines) + "\n", count


def parameters():
    names = [f"d_{group}_{stage}" for group in STAGE_GROUPS for stage in STAGE_UNITS]
    return names + [f"d_{group}" for group in RAIL_GROUPS] + ["d_widlar_res"]


def scratch(design, out):
    """Write copies of the blocks with a series gate source on every device of each group."""
    out.mkdir(parents=True, exist_ok=True)
    files = {path.stem: path.read_text() for path in design.glob("*.spice")}
    for name in ("gain_stage", "chain", "offset_dac", "bias"):
        if name not in files:
            raise BudgetError(f"missing design/{name}.spice")

    # stage groups through instance parameters
    stage = files["gain_stage"]
    header = re.search(r"^\.subckt gain_stage .*$", stage, re.M)
    if header is None:
        raise BudgetError("gain_stage has no .subckt line")
    stage = stage.replace(header.group(0), header.group(0) + " d_tail=0 d_load=0 d_bleed=0")
    for group, (_, pattern, *_rest) in STAGE_GROUPS.items():
        stage, _count = _shift_gates(stage, pattern, f"d_{group}")
    files["gain_stage"] = stage

    chain = files["chain"]
    for stage_name in STAGE_UNITS:
        tag = stage_name.upper()
        extra = " ".join(f"d_{group}={{d_{group}_{stage_name}}}" for group in STAGE_GROUPS)
        chain, found = re.subn(rf"^(X{tag}_\d+ .*gain_stage.*)$", rf"\1 {extra}", chain, flags=re.M)
        if found != STAGE_UNITS[stage_name]:
            raise BudgetError(f"{tag} has {found} units in chain.spice, not {STAGE_UNITS[stage_name]}")
    files["chain"] = chain

    for group, (block, pattern, *_rest) in RAIL_GROUPS.items():
        files[block], _count = _shift_gates(files[block], pattern, f"d_{group}")
    block, pattern, _width = RESISTOR
    files[block], _count = _stretch_resistors(files[block], pattern, "d_widlar_res")

    for name, text in files.items():
        (out / f"{name}.spice").write_text(text)


# ------------------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------------------

def kit_coefficients(pdk_root):
    """Threshold and sheet mismatch coefficients of the kit, in V um and um."""
    path = Path(pdk_root) / MODEL_GLOBALS
    if not path.is_file():
        raise BudgetError(f"missing {path}")
    text = path.read_text()
    found = {}
    for key, name in (("nfet", "sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
                      ("pfet", "sw_mm_vth0_sky130_fd_pr__pfet_01v8"),
                      ("res", "sw_mm_sky130_fd_pr__res_high_po")):
        match = re.search(rf"{name}\s*=\s*([-+0-9.eE]+)", text)
        if match is None:
            raise BudgetError(f"{name} not in {path}")
        found[key] = float(match.group(1))
    return found


def sigma_vt(kind, width, length, coefficients):
    """Threshold sigma of one device in volts, with the kit's size factor on the nfet."""
    sigma = coefficients[kind] / math.sqrt(width * length)
    if kind == "nfet":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) \
            * (0.001 * 56 / (width * length) + 0.999)
    return sigma


# ------------------------------------------------------------------------------
# Budget table
# ------------------------------------------------------------------------------

def read_sensitivities(log):
    """Sensitivities in dB per volt, as the budget bench prints them."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*s_(d_\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in parameters() if name not in found]
    if missing:
        raise BudgetError("no sensitivity for " + ", ".join(missing))
    return found


def budget(sensitivity, coefficients, texts):
    """Rows of group, sensitivity, sigma and product (dB), with the root sum square."""
    rows = []
    for group, (_, _pattern, kind, width, length, per_unit) in STAGE_GROUPS.items():
        for stage, units in STAGE_UNITS.items():
            sigma = sigma_vt(kind, width, STAGE_LENGTH.get((group, stage), length),
                             coefficients) / math.sqrt(per_unit * units)
            slope = sensitivity[f"d_{group}_{stage}"]
            rows.append((f"{group} {stage}", slope * 1e-3, sigma * 1e3, abs(slope) * sigma))
    for group, (_, pattern, kind, width, length) in RAIL_GROUPS.items():
        count = len(re.findall(rf"^{pattern}\s", texts[group], re.M))
        if count == 0:
            raise BudgetError(f"no device of group {group}")
        sigma = sigma_vt(kind, width, length, coefficients) / math.sqrt(count)
        slope = sensitivity[f"d_{group}"]
        rows.append((group, slope * 1e-3, sigma * 1e3, abs(slope) * sigma))
    _block, pattern, width = RESISTOR
    segments = re.findall(rf"^{pattern}\s.*\bl=([0-9.]+)", texts["widlar_res"], re.M)
    if not segments:
        raise BudgetError("no Widlar resistor segments")
    total = sum(float(length) for length in segments)
    sigma = coefficients["res"] / math.sqrt(width * total)
    slope = sensitivity["d_widlar_res"]
    rows.append(("widlar_res", slope / 100, sigma * 100, abs(slope) * sigma))
    total_db = math.sqrt(sum(row[3] ** 2 for row in rows))
    return rows, total_db


def group_texts(design):
    texts = {}
    for group, (block, *_rest) in RAIL_GROUPS.items():
        texts[group] = (design / f"{block}.spice").read_text()
    texts["widlar_res"] = (design / f"{RESISTOR[0]}.spice").read_text()
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch budget of the chain gain")
    sub = parser.add_subparsers(dest="step", required=True)
    make = sub.add_parser("scratch", help="copies of the blocks with series gate sources")
    make.add_argument("out", type=Path)
    table = sub.add_parser("table", help="budget from the bench's sensitivities")
    table.add_argument("logs", type=Path, nargs="+")
    args = parser.parse_args(argv)
    design = Path(__file__).resolve().parent.parent / "design"

    try:
        if args.step == "scratch":
            scratch(design, args.out)
            return 0
        coefficients = kit_coefficients(os.environ.get("PDK_ROOT", ""))
        texts = group_texts(design)
        for log in args.logs:
            if not log.is_file():
                raise BudgetError(f"missing {log}")
            rows, total = budget(read_sensitivities(log.read_text()), coefficients, texts)
            print(f"==== {log.parent.name}")
            print(f"{'group':<16} {'dB per mV or %':>15} {'sigma mV or %':>14} {'product dB':>11}")
            for name, slope, sigma, product in rows:
                print(f"{name:<16} {slope:>15.3f} {sigma:>14.3f} {product:>11.3f}")
            print(f"{'root sum square':<16} {'':>15} {'':>14} {total:>11.3f}")
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
