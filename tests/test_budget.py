# ==============================================================================
# test_budget.py  tests of the mismatch budget
# ==============================================================================
import math

import pytest

from measure.budget import (BudgetError, budget, kit_coefficients, parameters, read_sensitivities,
                            scratch, sigma_vt)

COEFFICIENTS = {"nfet": 3.356e-3, "pfet": 5.856e-3, "res": 2.06e-2}


def group_texts(rails=6):
    chain = "\n".join(f"XMrsink{i} vbl vbn vss vss nfet" for i in range(1, rails + 1))
    chain += "\nXMrep1 vbl vbl vdd vdd pfet\nXMrep2 vbl vbl vdd vdd pfet\n"
    chain += "XMwsink1 wg vbn vss vss nfet\nXMwref1 wg wg vdd vdd pfet\nXMwide1 vbl wg ws ws pfet\n"
    chain += "XRw1 vdd ws vss res l=100\n"
    texts = {name: chain for name in ("rail_sink", "rail_replica", "widlar_sink", "widlar_ref",
                                      "widlar_wide", "widlar_res")}
    texts["dac_balance"] = "XMbalp outp vbp vdd vdd pfet\nXMbaln outn vbp vdd vdd pfet\n"
    texts.update({name: "XMdio1 a\nXMdeg1 a\nXMmir1 a\nXMpdio1 a\n"
                  for name in ("bias_diode", "bias_degen", "bias_mirror", "bias_pdiode")})
    return texts


def log_with(values):
    return "".join(f"s_{name} = {values.get(name, 0.0)}\n" for name in parameters())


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
# Budget
# ------------------------------------------------------------------------------

def test_one_group_gives_slope_times_group_sigma():
    rows, total = budget(read_sensitivities(log_with({"d_rail_sink": 2000.0})), COEFFICIENTS,
                         group_texts(rails=6))
    expected = 2000.0 * sigma_vt("nfet", 2, 4, COEFFICIENTS) / math.sqrt(6)
    assert dict((row[0], row[3]) for row in rows)["rail_sink"] == pytest.approx(expected)
    assert total == pytest.approx(expected)


def test_more_devices_shrink_the_group():
    few = budget(read_sensitivities(log_with({"d_rail_sink": 2000.0})), COEFFICIENTS, group_texts(3))[1]
    many = budget(read_sensitivities(log_with({"d_rail_sink": 2000.0})), COEFFICIENTS, group_texts(12))[1]
    assert few == pytest.approx(2 * many)


def test_groups_add_in_root_sum_square_whatever_the_sign():
    values = {"d_rail_sink": 1000.0, "d_rail_replica": -3000.0}
    rows, total = budget(read_sensitivities(log_with(values)), COEFFICIENTS, group_texts())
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


# ------------------------------------------------------------------------------
# Scratch copies
# ------------------------------------------------------------------------------

def test_scratch_puts_a_source_on_every_gate_of_a_group(tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    (design / "gain_stage.spice").write_text(
        ".subckt gain_stage vdd vss vbn vbl inp inn outp outn lbleed=4\n"
        "XMtail1 tail vbn vss vss n w=2 l=4\nXMloadp outp outp vdd vdd p w=4 l=0.5\n"
        "XMbleedp outp vbl vdd vdd p w=2 l={lbleed}\n.ends\n")
    units = {"S1": 16, "S2": 6, "S3": 2, "S4": 1, "S5": 1, "S6": 1}
    chain = "".join(f"X{stage}_{i} a b gain_stage\n" for stage, count in units.items()
                    for i in range(1, count + 1))
    chain += "XMrsink1 vbl vbn vss vss n\nXMrep1 vbl vbl vdd vdd p\nXMwsink1 wg vbn vss vss n\n"
    chain += "XMwref1 wg wg vdd vdd p\nXMwide1 vbl wg ws ws p\nXRw1 vdd ws vss r l=305\n"
    (design / "chain.spice").write_text(chain)
    (design / "offset_dac.spice").write_text("XMbalp outp vbp vdd vdd p\nXMbaln outn vbp vdd vdd p\n")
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


def test_scratch_fails_without_a_group(tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    for name in ("gain_stage", "chain", "offset_dac", "bias"):
        (design / f"{name}.spice").write_text(".subckt gain_stage a b\n.ends\n")
    with pytest.raises(BudgetError):
        scratch(design, tmp_path / "out")


def test_group_with_no_device_fails():
    texts = group_texts()
    texts["rail_replica"] = "XMother1 a b c d pfet\n"
    with pytest.raises(BudgetError, match="rail_replica"):
        budget(read_sensitivities(log_with({})), COEFFICIENTS, texts)
