# ==============================================================================
# test_budget.py  tests of the mismatch budget
# ==============================================================================
import math

import pytest

from measure import budget as budget_module
from measure.budget import (BudgetError, budget, devices, kit_coefficients, largest, main, offset_budget,
                            offset_parameters, pair_sigma, parameters, read_sensitivities, scratch, sigma_vt,
                            worst)

COEFFICIENTS = {"nfet": 3.356e-3, "pfet": 5.856e-3, "res": 2.06e-2}
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po_0p35"
UNITS = {"S1": 16, "S2": 6, "S3": 2, "S4": 1, "S5": 1, "S6": 1}


def device(name, model, width, length):
    return f"{name} a b c d {model} w={width} l={length} nf=1 ad=0.58 as=0.58\n"


def bank(prefix, count, model, width, length):
    return "".join(device(f"{prefix}{i}", model, width, length) for i in range(1, count + 1))


def netlists(rails=6, replica_length=16, s1_bleed="16.8", s1_units=16):
    """Block texts as in design/, with the sizes of the present design."""
    stage = ".subckt gain_stage vdd vss vbn vbl inp inn outp outn lbleed=16\n"
    stage += device("XMinp", NFET, 4, 1) + device("XMinn", NFET, 4, 1) + bank("XMtail", 3, NFET, 2, 4)
    stage += device("XMloadp", PFET, 4, 0.5) + device("XMloadn", PFET, 4, 0.5)
    stage += device("XMbleedp", PFET, 2, "{lbleed}") + device("XMbleedn", PFET, 2, "{lbleed}")
    stage += ".ends gain_stage\n"
    units = dict(UNITS, S1=s1_units)
    chain = "".join(f"X{tag}_{i} vdd vss vbn vbl a b c d gain_stage"
                    f"{' lbleed=' + s1_bleed if tag == 'S1' else ''}\n"
                    for tag, count in units.items() for i in range(1, count + 1))
    chain += bank("XMrsink", rails, NFET, 2, 4) + bank("XMrep", 8, PFET, 2, replica_length)
    chain += bank("XMwsink", 4, NFET, 2, 4) + bank("XMwref", 4, PFET, 4, 1) + bank("XMwide", 32, PFET, 4, 1)
    chain += "".join(f"XRw{i} a b vss {RES} l=152.5\n" for i in range(1, 11))
    dac = device("XMbalp", PFET, 2, 3.15) + device("XMbaln", PFET, 2, 3.15)
    dac += bank("XMu6_", 56, PFET, 0.42, 4) + bank("XMu5_", 28, PFET, 0.42, 4) + bank("XMu4_", 31, PFET, 0.42, 4)
    bias = bank("XMdio", 3, NFET, 2, 4) + bank("XMdeg", 24, NFET, 2, 4)
    bias += bank("XMmir", 3, PFET, 2, 4) + bank("XMpdio", 3, PFET, 2, 4)
    return {"gain_stage": stage, "chain": chain, "offset_dac": dac, "bias": bias}


def log_with(values):
    return "".join(f"s_{name} = {values.get(name, 0.0)}\n" for name in parameters() + offset_parameters())


def sigmas(texts, sensitivity=None):
    rows, _total = budget(read_sensitivities(log_with(sensitivity or {})), COEFFICIENTS, texts)
    return {row[0]: row[2] for row in rows}


def offsets(values, texts=None):
    sensitivity = read_sensitivities(log_with(values), offset_parameters())
    return offset_budget(sensitivity, COEFFICIENTS, texts or netlists())


# ------------------------------------------------------------------------------
# Kit sigma
# ------------------------------------------------------------------------------

def test_pfet_sigma_is_coefficient_over_root_area():
    assert sigma_vt("pfet", 2, 4, COEFFICIENTS) == pytest.approx(5.856e-3 / math.sqrt(8))


def test_nfet_sigma_carries_the_kit_size_factor():
    assert sigma_vt("nfet", 2, 4, COEFFICIENTS) == pytest.approx(1.309e-3, rel=2e-3)


def test_kit_coefficients_need_the_kit(tmp_path):
    with pytest.raises(BudgetError, match="missing"):
        kit_coefficients(tmp_path)


# ------------------------------------------------------------------------------
# Sizes from the netlists
# ------------------------------------------------------------------------------

def test_group_sizes_come_from_the_device_lines():
    found = sigmas(netlists())
    assert found["rail_replica"] == pytest.approx(0.366, abs=5e-4)
    assert found["widlar_ref"] == pytest.approx(1.464, abs=5e-4)
    assert found["widlar_res"] == pytest.approx(2.06 / math.sqrt(0.35 * 1525), rel=1e-9)


def test_s1_bleed_length_comes_from_the_chain_instances():
    found = sigmas(netlists())
    assert found["bleed s1"] == pytest.approx(5.856 / math.sqrt(2 * 16.8) / math.sqrt(32), rel=1e-9)
    assert found["bleed s2"] == pytest.approx(5.856 / math.sqrt(2 * 16) / math.sqrt(12), rel=1e-9)


def test_a_quarter_of_the_length_doubles_the_sigma():
    assert sigmas(netlists(replica_length=4))["rail_replica"] \
        == pytest.approx(2 * sigmas(netlists(replica_length=16))["rail_replica"])
    assert sigmas(netlists(s1_bleed="4.2"))["bleed s1"] == pytest.approx(2 * sigmas(netlists())["bleed s1"])


@pytest.mark.parametrize("block, old, new, match", [
    ("chain", "XMrep3 a b c d sky130_fd_pr__pfet_01v8 w=2 l=16",
     "XMrep3 a b c d sky130_fd_pr__pfet_01v8 w=2", "rail_replica: XMrep3 has no l="),
    ("bias", "XMdeg7 a b c d sky130_fd_pr__nfet_01v8 w=2",
     "XMdeg7 a b c d sky130_fd_pr__nfet_01v8 w=2u", "bias_degen"),
    ("chain", "XMwide5 a b c d sky130_fd_pr__pfet_01v8 w=4 l=1",
     "XMwide5 a b c d sky130_fd_pr__pfet_01v8 w=4 l=2", "widlar_wide mixes sizes"),
    ("chain", "XMrsink2 a b c d sky130_fd_pr__nfet_01v8",
     "XMrsink2 a b c d sky130_fd_pr__nfet_01v8_lvt", "nfet_01v8_lvt"),
], ids=["no length", "garbled size", "mixed sizes", "another model"])
def test_unreadable_device_fails(block, old, new, match):
    texts = netlists()
    assert old in texts[block]
    texts[block] = texts[block].replace(old, new)
    with pytest.raises(BudgetError, match=match):
        sigmas(texts)


def test_bleed_length_with_no_value_fails():
    texts = netlists(s1_bleed="{lbleed}")
    texts["gain_stage"] = texts["gain_stage"].replace(" lbleed=16", "")
    with pytest.raises(BudgetError, match="cannot read"):
        sigmas(texts)


def test_continuation_line_is_read():
    kind, width, length, count = devices(f"XMx a b c d {PFET}\n+ w=2 l=16\n", r"XMx", "x")
    assert (kind, width, length, count) == ("pfet", 2, 16, 1)


# ------------------------------------------------------------------------------
# Gain budget
# ------------------------------------------------------------------------------

def test_one_group_gives_slope_times_group_sigma():
    rows, total = budget(read_sensitivities(log_with({"d_rail_sink": 2000.0})), COEFFICIENTS,
                         netlists(rails=6))
    expected = 2000.0 * sigma_vt("nfet", 2, 4, COEFFICIENTS) / math.sqrt(6)
    assert dict((row[0], row[3]) for row in rows)["rail_sink"] == pytest.approx(expected)
    assert total == pytest.approx(expected)


def test_more_devices_shrink_the_group():
    few = budget(read_sensitivities(log_with({"d_rail_sink": 2000.0})), COEFFICIENTS, netlists(3))[1]
    many = budget(read_sensitivities(log_with({"d_rail_sink": 2000.0})), COEFFICIENTS, netlists(12))[1]
    assert few == pytest.approx(2 * many)


def test_groups_add_in_root_sum_square_whatever_the_sign():
    values = {"d_rail_sink": 1000.0, "d_rail_replica": -3000.0}
    rows, total = budget(read_sensitivities(log_with(values)), COEFFICIENTS, netlists())
    products = dict((row[0], row[3]) for row in rows)
    assert total == pytest.approx(math.hypot(products["rail_sink"], products["rail_replica"]))
    assert products["rail_replica"] > products["rail_sink"]


def test_missing_sensitivity_fails():
    log = log_with({}).replace("s_d_rail_sink", "s_d_other")
    with pytest.raises(BudgetError, match="d_rail_sink"):
        read_sensitivities(log)


def test_garbled_sensitivity_fails():
    log = log_with({}).replace("s_d_tail_s4 = 0.0", "s_d_tail_s4 = nan dB")
    with pytest.raises(BudgetError, match="d_tail_s4"):
        read_sensitivities(log)


def test_group_with_no_device_fails():
    texts = netlists()
    texts["chain"] = texts["chain"].replace("XMrep", "XMother")
    with pytest.raises(BudgetError, match="rail_replica"):
        budget(read_sensitivities(log_with({})), COEFFICIENTS, texts)


# ------------------------------------------------------------------------------
# Offset budget
# ------------------------------------------------------------------------------

def test_one_side_gives_slope_times_root_two_side_sigma():
    rows, total = offsets({"o_input_s1": 0.5})
    products = dict((row[0], row[4]) for row in rows)
    # 16 W=4 L=1 nfets a side: 1.842 mV a device, 0.4605 mV a side
    assert products["input s1"] == pytest.approx(0.5 * 0.4605 * math.sqrt(2), rel=1e-3)
    assert total == pytest.approx(products["input s1"])


def test_sign_of_the_slope_does_not_matter():
    assert offsets({"o_load_s2": -0.3})[1] == pytest.approx(offsets({"o_load_s2": 0.3})[1])


def test_more_devices_on_a_side_shrink_the_offset():
    four = offsets({"o_input_s1": 1.0}, netlists(s1_units=4))[1]
    sixteen = offsets({"o_input_s1": 1.0}, netlists(s1_units=16))[1]
    assert four == pytest.approx(2 * sixteen)


def test_unequal_sides_add_their_own_sigmas():
    rows, _total = offsets({"o_dac_array": 0.02})
    sigma = dict((row[0], row[3]) for row in rows)["dac_array"]
    unit = sigma_vt("pfet", 0.42, 4, COEFFICIENTS) * 1e3
    assert sigma == pytest.approx(unit * math.sqrt(1 / 56 + 1 / 59))
    assert pair_sigma(("pfet", 0.42, 4, 56), ("pfet", 0.42, 4, 59), COEFFICIENTS) \
        == pytest.approx(pair_sigma(("pfet", 0.42, 4, 59), ("pfet", 0.42, 4, 56), COEFFICIENTS))


def test_offset_groups_add_in_root_sum_square():
    rows, total = offsets({"o_input_s1": 1.0, "o_bleed_s1": -0.5, "o_dac_array": 0.02})
    products = [row[4] for row in rows if row[4] > 0]
    assert len(products) == 3
    assert total == pytest.approx(math.sqrt(sum(product ** 2 for product in products)))


def test_missing_offset_sensitivity_fails():
    log = log_with({}).replace("s_o_dac_array = 0.0\n", "")
    with pytest.raises(BudgetError, match="o_dac_array"):
        read_sensitivities(log, offset_parameters())


def test_garbled_offset_sensitivity_fails():
    log = log_with({}).replace("s_o_input_s3 = 0.0", "s_o_input_s3 = 1.2.3")
    with pytest.raises(BudgetError, match="o_input_s3"):
        read_sensitivities(log, offset_parameters())


def test_offset_side_with_no_device_fails():
    texts = netlists()
    texts["offset_dac"] = texts["offset_dac"].replace("XMu6_", "XMu7_")
    with pytest.raises(BudgetError, match="dac_array"):
        offsets({}, texts)


def test_largest_group_is_picked_in_either_order():
    small, big = ("input s2", "6", 1.0, 1.0, 0.2), ("input s1", "16", 1.0, 1.0, 0.7)
    assert largest([small, big])[0] == "input s1"
    assert largest([big, small])[0] == "input s1"


def test_worst_corner_is_picked_in_either_order():
    assert worst({"tt": 0.8, "ss_cold": 0.9}) == ("ss_cold", 0.9)
    assert worst({"ss_cold": 0.9, "tt": 0.8}) == ("ss_cold", 0.9)
    assert worst({"tt": 0.9, "ss_cold": 0.8}) == ("tt", 0.9)


def test_no_corner_fails():
    with pytest.raises(BudgetError):
        worst({})


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

@pytest.fixture
def design(monkeypatch):
    texts = netlists()
    monkeypatch.setattr(budget_module, "kit_coefficients", lambda _root: COEFFICIENTS)
    monkeypatch.setattr(budget_module, "block_texts", lambda _design: texts)


def test_table_prints_the_offset_after_the_gain(tmp_path, design, capsys):
    log = tmp_path / "ss_cold" / "run.log"
    log.parent.mkdir()
    log.write_text(log_with({"d_rail_sink": 2000.0, "o_input_s1": 0.5}))
    assert main(["table", str(log)]) == 0
    out = capsys.readouterr().out
    assert out.index("==== ss_cold\n") < out.index("==== ss_cold, input offset")
    assert "common to both sides" in out
    assert "largest group    input s1" in out


def test_table_fails_on_a_log_without_offsets(tmp_path, design, capsys):
    log = tmp_path / "ss_cold" / "run.log"
    log.parent.mkdir()
    log.write_text("".join(f"s_{name} = 1.0\n" for name in parameters()))
    assert main(["table", str(log)]) == 1
    assert "o_input_s1" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Scratch copies
# ------------------------------------------------------------------------------

def test_scratch_puts_a_source_on_every_gate_of_a_group(tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    (design / "gain_stage.spice").write_text(
        ".subckt gain_stage vdd vss vbn vbl inp inn outp outn lbleed=4\n"
        "XMinp outn inp tail vss n w=4 l=1\nXMinn outp inn tail vss n w=4 l=1\n"
        "XMtail1 tail vbn vss vss n w=2 l=4\nXMloadp outp outp vdd vdd p w=4 l=0.5\n"
        "XMloadn outn outn vdd vdd p w=4 l=0.5\nXMbleedp outp vbl vdd vdd p w=2 l={lbleed}\n.ends\n")
    chain = "".join(f"X{stage}_{i} a b gain_stage\n" for stage, count in UNITS.items()
                    for i in range(1, count + 1))
    chain += "XMrsink1 vbl vbn vss vss n\nXMrep1 vbl vbl vdd vdd p\nXMwsink1 wg vbn vss vss n\n"
    chain += "XMwref1 wg wg vdd vdd p\nXMwide1 vbl wg ws ws p\nXRw1 vdd ws vss r l=305\n"
    (design / "chain.spice").write_text(chain)
    (design / "offset_dac.spice").write_text("XMbalp outp vbp vdd vdd p\nXMbaln outn vbp vdd vdd p\n"
                                             "XMu6_1 d6 vg n6 vdd p\nXMu5_1 d5 vg n6 vdd p\n")
    (design / "bias.spice").write_text("XMdio1 vbn vbn vss vss n\nXMdeg1 vbp vbn rs vss n\n"
                                       "XMmir1 vbn vbp vdd vdd p\nXMpdio1 vbp vbp vdd vdd p\n")
    scratch(design, tmp_path / "out")
    stage = (tmp_path / "out" / "gain_stage.spice").read_text()
    assert "XMtail1 tail g_xmtail1 vss vss" in stage
    assert "VMtail1 g_xmtail1 vbn {d_tail}" in stage
    assert "VMloadp g_xmloadp outp {d_load}" in stage
    scratched = (tmp_path / "out" / "chain.spice").read_text()
    assert "XS4_1 a b gain_stage d_tail={d_tail_s4}" in scratched
    assert "l={305*(1+d_widlar_res)}" in scratched


def test_scratch_shifts_one_side_for_the_offset(tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    texts = netlists()
    texts["gain_stage"] = texts["gain_stage"].replace(" a b c d ", " outp g s b ")
    texts["offset_dac"] = texts["offset_dac"].replace(" a b c d ", " d vg s b ")
    for name, text in texts.items():
        (design / f"{name}.spice").write_text(text)
    scratch(design, tmp_path / "out")
    stage = (tmp_path / "out" / "gain_stage.spice").read_text()
    assert "VMinp_o g_o_xminp g {o_input}" in stage
    assert "VMloadp_o g_o_xmloadp g_xmloadp {o_load}" in stage
    assert "VMbleedp_o g_o_xmbleedp g_xmbleedp {o_bleed}" in stage
    assert "VMinn_o" not in stage and "VMloadn_o" not in stage and "VMbleedn_o" not in stage
    assert "o_input=0 o_load=0 o_bleed=0" in stage
    assert "o_input={o_input_s1} o_load={o_load_s1} o_bleed={o_bleed_s1}" in \
        (tmp_path / "out" / "chain.spice").read_text()
    dac = (tmp_path / "out" / "offset_dac.spice").read_text()
    assert dac.count("{o_dac_array}") == 56
    assert "VMbalp_o g_o_xmbalp g_xmbalp {o_dac_balance}" in dac
    assert "VMbaln_o" not in dac


def test_scratch_fails_without_a_group(tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    for name in ("gain_stage", "chain", "offset_dac", "bias"):
        (design / f"{name}.spice").write_text(".subckt gain_stage a b\n.ends\n")
    with pytest.raises(BudgetError):
        scratch(design, tmp_path / "out")
