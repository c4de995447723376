# ==============================================================================
# budget.py  mismatch budget of the chain gain and input offset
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
MODEL_KINDS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
RESISTOR_MODEL = r"sky130_fd_pr__res_high_po_(\d+)p(\d+)"
BLOCKS = ("gain_stage", "chain", "offset_dac", "bias")

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# name: (file, device pattern). Sizes and counts are read from the netlists.
# A stage group is shifted one stage at a time.
STAGE_GROUPS = {
    "tail":  ("gain_stage", r"XMtail\d"),
    "load":  ("gain_stage", r"XMload[pn]"),
    "bleed": ("gain_stage", r"XMbleed[pn]"),
}
RAIL_GROUPS = {
    "rail_sink":    ("chain", r"XMrsink\d+"),
    "rail_replica": ("chain", r"XMrep\d+"),
    "widlar_sink":  ("chain", r"XMwsink\d+"),
    "widlar_ref":   ("chain", r"XMwref\d+"),
    "widlar_wide":  ("chain", r"XMwide\d+"),
    "dac_balance":  ("offset_dac", r"XMbal[pn]"),
    "bias_diode":   ("bias", r"XMdio\d"),
    "bias_degen":   ("bias", r"XMdeg\d+"),
    "bias_mirror":  ("bias", r"XMmir\d"),
    "bias_pdiode":  ("bias", r"XMpdio\d"),
}
RESISTOR = ("chain", r"XRw\d+")

# name: (file, shifted side, other side)
# At code 64 the 56 units of bit 6 feed s1p and the 59 units of bits 5 to 0
# feed s1n, so each half of the array is a side.
OFFSET_STAGE_GROUPS = {
    "input": ("gain_stage", r"XMinp", r"XMinn"),
    "load":  ("gain_stage", r"XMloadp", r"XMloadn"),
    "bleed": ("gain_stage", r"XMbleedp", r"XMbleedn"),
}
OFFSET_GROUPS = {
    "dac_balance": ("offset_dac", r"XMbalp", r"XMbaln"),
    "dac_array":   ("offset_dac", r"XMu6_\d+", r"XMu[0-5]_\d+"),
}
OFFSET_HEADING = ("input offset by side (tails, rail, bias and the DAC's source and gate bias "
                  "are common to both sides and left out)")


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def _lines(text):
    """Lines with continuations joined and spaces around = removed."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def _settings(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def _number(text, parameters, where):
    """A positive plain number, or a parameter in braces that holds one."""
    value = text.strip("{}")
    value = parameters.get(value, value).strip("{}")
    try:
        number = float(value)
    except ValueError:
        raise BudgetError(f"{where}: cannot read {text}") from None
    if not math.isfinite(number) or number <= 0:
        raise BudgetError(f"{where}: {text} is no size")
    return number


def devices(text, pattern, group, parameters=None):
    """Kind, width, length and count of the devices that match, which must share one size."""
    parameters = parameters or {}
    sizes = []
    for line in _lines(text):
        fields = line.split()
        if not fields or not re.fullmatch(pattern, fields[0]):
            continue
        model = [field for field in fields if "=" not in field][-1]
        if model not in MODEL_KINDS:
            raise BudgetError(f"{group}: {fields[0]} is {model}, which has no threshold coefficient here")
        settings = _settings(fields)
        size = [MODEL_KINDS[model]]
        for key in ("w", "l"):
            if key not in settings:
                raise BudgetError(f"{group}: {fields[0]} has no {key}=")
            size.append(_number(settings[key], parameters, f"{group}: {fields[0]} {key}"))
        multiple = settings.get("mult", settings.get("m", "1"))
        sizes += [tuple(size)] * round(_number(multiple, parameters, f"{group}: {fields[0]} mult"))
    if not sizes:
        raise BudgetError(f"no device of group {group}")
    if len(set(sizes)) > 1:
        raise BudgetError(f"group {group} mixes sizes " + ", ".join(sorted({f"{w:g}/{l:g}" for _k, w, l in sizes})))
    kind, width, length = sizes[0]
    return kind, width, length, len(sizes)


def stage_parameters(texts, stage):
    """Parameters that a stage's units pass to gain_stage over its defaults, and the unit count."""
    header = re.search(r"^\.subckt\s+gain_stage\b(.*)$", "\n".join(_lines(texts["gain_stage"])), re.M | re.I)
    if header is None:
        raise BudgetError("gain_stage has no .subckt line")
    parameters = _settings(header.group(1).split())
    tag = stage.upper()
    units = [line for line in _lines(texts["chain"]) if re.match(rf"X{tag}_\d+\s.*\bgain_stage\b", line)]
    if not units:
        raise BudgetError(f"no unit of {tag} in chain.spice")
    passed = {tuple(sorted(_settings(unit.split()).items())) for unit in units}
    if len(passed) > 1:
        raise BudgetError(f"the units of {tag} pass different parameters")
    parameters.update(dict(passed.pop()))
    return parameters, len(units)


def resistor(text, pattern, group):
    """Width and total length of the segments that match, which must share one width."""
    widths, total = set(), 0.0
    for line in _lines(text):
        fields = line.split()
        if not fields or not re.fullmatch(pattern, fields[0]):
            continue
        model = re.search(RESISTOR_MODEL, line)
        if model is None:
            raise BudgetError(f"{group}: {fields[0]} is no res_high_po of known width")
        widths.add(float(f"{model.group(1)}.{model.group(2)}"))
        settings = _settings(fields)
        if "l" not in settings:
            raise BudgetError(f"{group}: {fields[0]} has no l=")
        total += _number(settings["l"], {}, f"{group}: {fields[0]} l")
    if not widths:
        raise BudgetError(f"no segment of group {group}")
    if len(widths) > 1:
        raise BudgetError(f"group {group} mixes widths")
    return widths.pop(), total


# ------------------------------------------------------------------------------
# Scratch copy with series gate sources
# ------------------------------------------------------------------------------

def _shift_gates(text, pattern, param, tag=""):
    """Move the gate of each matching device onto a node that a source holds param volts above it."""
    lines, count = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and re.fullmatch(pattern, fields[0]):
            gate = fields[2]
            node = f"g{tag}_{fields[0].lower()}"
            fields[2] = node
            lines.append(" ".join(fields))
            lines.append(f"V{fields[0][1:]}{tag} {node} {gate} {{{param}}}")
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


def offset_parameters():
    names = [f"o_{group}_{stage}" for group in OFFSET_STAGE_GROUPS for stage in STAGE_UNITS]
    return names + [f"o_{group}" for group in OFFSET_GROUPS]


def scratch(design, out):
    """Write copies of the blocks with a series gate source on every device of each group."""
    out.mkdir(parents=True, exist_ok=True)
    files = {path.stem: path.read_text() for path in design.glob("*.spice")}
    for name in BLOCKS:
        if name not in files:
            raise BudgetError(f"missing design/{name}.spice")

    # stage groups through instance parameters
    stage = files["gain_stage"]
    header = re.search(r"^\.subckt gain_stage .*$", stage, re.M)
    if header is None:
        raise BudgetError("gain_stage has no .subckt line")
    defaults = " ".join(f"d_{group}=0" for group in STAGE_GROUPS)
    defaults += " " + " ".join(f"o_{group}=0" for group in OFFSET_STAGE_GROUPS)
    stage = stage.replace(header.group(0), f"{header.group(0)} {defaults}")
    for group, (_, pattern) in STAGE_GROUPS.items():
        stage, _count = _shift_gates(stage, pattern, f"d_{group}")

    # one side only, in series with any gain source on the same gate
    for group, (_, side, _other) in OFFSET_STAGE_GROUPS.items():
        stage, _count = _shift_gates(stage, side, f"o_{group}", "_o")
    files["gain_stage"] = stage

    chain = files["chain"]
    for stage_name in STAGE_UNITS:
        tag = stage_name.upper()
        extra = [f"d_{group}={{d_{group}_{stage_name}}}" for group in STAGE_GROUPS]
        extra += [f"o_{group}={{o_{group}_{stage_name}}}" for group in OFFSET_STAGE_GROUPS]
        chain, found = re.subn(rf"^(X{tag}_\d+ .*gain_stage.*)$", rf"\1 {' '.join(extra)}", chain, flags=re.M)
        if found != STAGE_UNITS[stage_name]:
            raise BudgetError(f"{tag} has {found} units in chain.spice, not {STAGE_UNITS[stage_name]}")
    files["chain"] = chain

    for group, (block, pattern) in RAIL_GROUPS.items():
        files[block], _count = _shift_gates(files[block], pattern, f"d_{group}")
    block, pattern = RESISTOR
    files[block], _count = _stretch_resistors(files[block], pattern, "d_widlar_res")
    for group, (block, side, _other) in OFFSET_GROUPS.items():
        files[block], _count = _shift_gates(files[block], side, f"o_{group}", "_o")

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
# Gain budget
# ------------------------------------------------------------------------------

def read_sensitivities(log, names=None):
    """Sensitivities as the budget bench prints them, dB or volts per volt."""
    names = parameters() if names is None else names
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*s_(\w+)\s*=\s*(\S+)\s*$", line)
        if match is None:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError("no sensitivity for " + ", ".join(missing))
    return found


def budget(sensitivity, coefficients, texts):
    """Rows of group, sensitivity, sigma and product (dB), with the root sum square."""
    rows = []
    for group, (block, pattern) in STAGE_GROUPS.items():
        for stage in STAGE_UNITS:
            parameters, units = stage_parameters(texts, stage)
            kind, width, length, per_unit = devices(texts[block], pattern, f"{group} {stage}", parameters)
            sigma = sigma_vt(kind, width, length, coefficients) / math.sqrt(per_unit * units)
            slope = sensitivity[f"d_{group}_{stage}"]
            rows.append((f"{group} {stage}", slope * 1e-3, sigma * 1e3, abs(slope) * sigma))
    for group, (block, pattern) in RAIL_GROUPS.items():
        kind, width, length, count = devices(texts[block], pattern, group)
        sigma = sigma_vt(kind, width, length, coefficients) / math.sqrt(count)
        slope = sensitivity[f"d_{group}"]
        rows.append((group, slope * 1e-3, sigma * 1e3, abs(slope) * sigma))
    block, pattern = RESISTOR
    width, length = resistor(texts[block], pattern, "widlar_res")
    sigma = coefficients["res"] / math.sqrt(width * length)
    slope = sensitivity["d_widlar_res"]
    rows.append(("widlar_res", slope / 100, sigma * 100, abs(slope) * sigma))
    total_db = math.sqrt(sum(row[3] ** 2 for row in rows))
    return rows, total_db


# ------------------------------------------------------------------------------
# Offset budget
# ------------------------------------------------------------------------------

def pair_sigma(side, other, coefficients):
    """Sigma in volts of the difference of two sides, each given as kind, width, length and count."""
    return math.hypot(*(sigma_vt(kind, width, length, coefficients) / math.sqrt(count)
                        for kind, width, length, count in (side, other)))


def offset_budget(sensitivity, coefficients, texts):
    """Rows of group, shifted side, null slope, pair sigma (mV) and product (mV), with the root sum square.

    One side is shifted in the bench. The other side's slope is taken as equal and opposite."""
    rows = []

    def add(name, side, other, slope):
        sigma = pair_sigma(side, other, coefficients)
        kind, width, length, count = side
        rows.append((name, f"{count} W={width:g} L={length:g}", slope, sigma * 1e3, abs(slope) * sigma * 1e3))

    for group, (block, side, other) in OFFSET_STAGE_GROUPS.items():
        for stage in STAGE_UNITS:
            parameters, units = stage_parameters(texts, stage)
            found = []
            for pattern in (side, other):
                kind, width, length, per_unit = devices(texts[block], pattern, f"{group} {stage}", parameters)
                found.append((kind, width, length, per_unit * units))
            add(f"{group} {stage}", *found, sensitivity[f"o_{group}_{stage}"])
    for group, (block, side, other) in OFFSET_GROUPS.items():
        add(group, devices(texts[block], side, group), devices(texts[block], other, group),
            sensitivity[f"o_{group}"])
    total_mv = math.sqrt(sum(row[4] ** 2 for row in rows))
    return rows, total_mv


def largest(rows):
    """The row with the largest product, the last field."""
    if not rows:
        raise BudgetError("no rows")
    return max(rows, key=lambda row: row[-1])


def worst(totals):
    """Corner and total of the largest total."""
    if not totals:
        raise BudgetError("no corners")
    return max(totals.items(), key=lambda item: item[1])


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def block_texts(design):
    texts = {}
    for name in BLOCKS:
        path = design / f"{name}.spice"
        if not path.is_file():
            raise BudgetError(f"missing {path}")
        texts[name] = path.read_text()
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch budget of the chain gain and offset")
    sub = parser.add_subparsers(dest="step", required=True)
    make = sub.add_parser("scratch", help="copies of the blocks with series gate sources")
    make.add_argument("out", type=Path)
    table = sub.add_parser("table", help="budgets from the bench's sensitivities")
    table.add_argument("logs", type=Path, nargs="+")
    args = parser.parse_args(argv)
    design = Path(__file__).resolve().parent.parent / "design"

    try:
        if args.step == "scratch":
            scratch(design, args.out)
            return 0
        coefficients = kit_coefficients(os.environ.get("PDK_ROOT", ""))
        texts = block_texts(design)
        gains, offsets = {}, {}
        for log in args.logs:
            if not log.is_file():
                raise BudgetError(f"missing {log}")
            text = log.read_text()
            corner = log.parent.name
            gains[corner] = budget(read_sensitivities(text), coefficients, texts)
            offsets[corner] = offset_budget(read_sensitivities(text, offset_parameters()), coefficients, texts)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    # gain
    for corner, (rows, total) in gains.items():
        print(f"==== {corner}")
        print(f"{'group':<16} {'dB per mV or %':>15} {'sigma mV or %':>14} {'product dB':>11}")
        for name, slope, sigma, product in rows:
            print(f"{name:<16} {slope:>15.3f} {sigma:>14.3f} {product:>11.3f}")
        print(f"{'root sum square':<16} {'':>15} {'':>14} {total:>11.3f}")

    # offset
    for corner, (rows, total) in offsets.items():
        print(f"==== {corner}, {OFFSET_HEADING}")
        print(f"{'group':<16} {'shifted side':<16} {'mV per mV':>10} {'sigma mV':>9} {'product mV':>11}")
        for name, side, slope, sigma, product in rows:
            print(f"{name:<16} {side:<16} {slope:>10.4f} {sigma:>9.3f} {product:>11.3f}")
        print(f"{'root sum square':<16} {'':<16} {'':>10} {'':>9} {total:>11.3f}")
        print(f"{'four sigma':<16} {'':<16} {'':>10} {'':>9} {4 * total:>11.3f}")
        print(f"{'largest group':<16} {largest(rows)[0]}")
    corner, total = worst({corner: offset[1] for corner, offset in offsets.items()})
    print(f"==== largest offset sigma {total:.3f} mV at {corner}, four sigma {4 * total:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
