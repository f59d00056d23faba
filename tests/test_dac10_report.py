# ----------------------------------------------------------------------
# test_dac10_report.py
# signoff values, balances and binary drains of the dac10 report
# ----------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bias_report  # noqa: E402
import dac10_report as report  # noqa: E402
from bias_report import ReportError  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def values_file(tmp_path, lines=None, drop=None):
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        if corner == drop:
            continue
        rows += [f"full_scale,{corner} temp=-40 vdd=3.0,1.01,mA,layout",
                 f"full_scale,{corner} temp=125 vdd=3.6,1.02,mA,layout",
                 f"supply_current,{corner} vdd=3.3,1.05,mA,layout",
                 f"dc_margin,{corner} temp=-40 vdd=3.0,0.3,V,layout",
                 f"dc_margin,{corner} temp=125 vdd=3.6,0.2,V,layout",
                 f"psrr,{corner} vdd=3.3,46.5,dB,layout"]
    rows += lines or []
    path = tmp_path / "values.csv"
    path.write_text("\n".join(rows) + "\n")
    return path


# ---- signoff values --------------------------------------------------

def test_values_by_corner_and_point(tmp_path):
    rows = report.read_values(values_file(tmp_path))
    assert rows["full_scale"][("tt", -40.0, 3.0)] == 1.01
    assert rows["supply_current"][("ss", None, 3.3)] == 1.05


def test_other_rows_are_left_alone(tmp_path):
    path = values_file(tmp_path, ["array_area,the bounding box of dac10_array,40450,um2,layout"])
    assert "array_area" not in report.read_values(path)


def test_corner_table_takes_range_and_least_margin(tmp_path):
    lines = report.corner_table(report.read_values(values_file(tmp_path)))
    assert [line["corner"] for line in lines] == list(CORNERS)
    assert (lines[0]["ifs_low"], lines[0]["ifs_high"]) == (1.01, 1.02)
    assert lines[0]["margin"] == 0.2


@pytest.mark.parametrize("first, second", [(0.3, 0.25), (0.25, 0.3)])
def test_least_margin_in_either_order(tmp_path, first, second):
    path = tmp_path / "values.csv"
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        rows += [f"full_scale,{corner} temp=27 vdd=3.3,1.0,mA,layout",
                 f"supply_current,{corner},1.05,mA,layout",
                 f"dc_margin,{corner} temp=-40 vdd=3.0,{first},V,layout",
                 f"dc_margin,{corner} temp=125 vdd=3.0,{second},V,layout",
                 f"psrr,{corner} vdd=3.3,46.5,dB,layout"]
    path.write_text("\n".join(rows) + "\n")
    lines = report.corner_table(report.read_values(path))
    assert lines[0]["margin"] == 0.25


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        report.read_values(tmp_path / "none.csv")


def test_missing_corner_fails(tmp_path):
    with pytest.raises(ReportError, match="no full_scale value at fs"):
        report.read_values(values_file(tmp_path, drop="fs"))


@pytest.mark.parametrize("line, message", [
    ("full_scale,tt temp=-40 vdd=3.0,1.0,mA,layout", "second value"),
    ("full_scale,tt temp=-40 volts=3,1.0,mA,layout", "is not"),
    ("full_scale,tt,abc,mA,layout", "not a number"),
])
def test_garbled_values_fail(tmp_path, line, message):
    with pytest.raises(ReportError, match=message):
        report.read_values(values_file(tmp_path, [line]))


def test_values_without_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(ReportError, match="columns"):
        report.read_values(path)


# ---- balances --------------------------------------------------------

def point(idd_ma, ifs_ma=1.0, ioutn_ua=0.0):
    return {"idd_ma": idd_ma, "ifs_ma": ifs_ma, "ioutn_ua": ioutn_ua}


def test_supply_balance_at_hand():
    expected, residue = report.balance(point(1.0322), 16.2)
    assert expected == pytest.approx(1032.2)
    assert residue == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.81, -0.81])
def test_supply_balance_just_past_its_limit_fails(shift):
    with pytest.raises(ReportError, match="misses"):
        report.balance(point(1.0322 + shift * 1e-3), 16.2)


def test_missing_reference_current_shows():
    with pytest.raises(ReportError):
        report.balance(point(1.0162), 16.2)


def test_sum_against_weight():
    assert report.against_weight(1.004, 1.0) == pytest.approx(0.004)


@pytest.mark.parametrize("ifs", [1.0 + 0.5 * 16 / 1023 + 1e-4, 1.0 - 0.5 * 16 / 1023 - 1e-4])
def test_sum_just_past_half_a_branch_fails(ifs):
    with pytest.raises(ReportError, match="half a thermometer branch"):
        report.against_weight(ifs, 1.0)


def test_branch_counted_twice_fails():
    with pytest.raises(ReportError):
        report.against_weight(1.0 + 16 / 1023, 1.0)


def test_empty_weight_sum_fails():
    with pytest.raises(ReportError, match="summed"):
        report.against_weight(1.0, 0.0)


# ---- binary drains ---------------------------------------------------

def raw(bit_drains, gds=1e-8):
    values = {"ioutp_dc": 1.023e-3}
    values.update({f"br{index}": 2.40 for index in range(63)})
    for bit, drain in enumerate(bit_drains):
        values[f"br{63 + bit}"] = drain
        values[f"gds_m1_{63 + bit}"] = gds
    return values


def test_higher_branch_net_lowers_the_bit():
    mean, spread, bits = report.binary_drains(raw([2.44, 2.36, 2.40, 2.40]))
    assert mean == pytest.approx(2.40)
    # 1 unit, 10 nS, +40 mV against 1 uA
    assert bits[0]["error_lsb"] == pytest.approx(-4e-4)
    assert bits[1]["error_lsb"] == pytest.approx(2 * 4e-4)
    assert bits[2]["error_lsb"] == pytest.approx(0.0)


def test_bit_error_scales_with_units():
    _, _, bits = report.binary_drains(raw([2.41] * 4))
    assert bits[3]["error_lsb"] == pytest.approx(8 * bits[0]["error_lsb"])


def test_no_output_current_fails():
    values = raw([2.4] * 4)
    values["ioutp_dc"] = 0.0
    with pytest.raises(ReportError, match="no current"):
        report.binary_drains(values)


# ---- signoff output --------------------------------------------------

OUTPUT = """\
dc tt temp=-40 vdd=3.0: ifs_ma=1.0132, idd_ma=1.0454
dc tt vdd=3.3: ifs_ma=1.0174, idd_ma=1.0496
weight tt: array_current_ma=1.0136, worst_branch=30
row full_scale, met: 1.01325 mA (at least 0.9207, at most 1.1253) at tt temp=-40 vdd=3.0
"""


def test_points_with_and_without_crossing():
    points = bias_report.parse_sim(OUTPUT, "dc")
    assert points[("tt", -40.0, 3.0)]["ifs_ma"] == 1.0132
    assert points[("tt", None, 3.3)]["idd_ma"] == 1.0496
    assert bias_report.parse_sim(OUTPUT, "weight")[("tt", None, None)]["worst_branch"] == 30


@pytest.mark.parametrize("text, message", [
    ("", "no dc"),
    ("dc tt: ifs_ma=abc\n", "not a number"),
    ("dc tt: ifs_ma=inf\n", "not finite"),
    ("dc tt: ifs_ma\n", "name=number"),
    ("dc tt ifs_ma=1\n", "is not"),
    ("dc tt: ifs_ma=1\ndc tt: ifs_ma=2\n", "second line"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(ReportError, match=message):
        bias_report.parse_sim(text, "dc")


def test_expected_gap_by_hand():
    # 1 mV more VSG at 0.3 % a mV, 0.1 V less VSD at 2 % a volt
    assert report.expected_gap(1.566, 1.565, 0.9, 1.0, 0.02) == pytest.approx(0.003 - 0.002)
    assert report.expected_gap(1.565, 1.566, 1.0, 0.9, 0.02) == pytest.approx(-0.003 + 0.002)


# ---- psrr paths ------------------------------------------------------

DECK = """\
VDD      vsup   0      DC {vdd} AC 1
XDUT vsup 0 iref ioutp ioutn 0 0 vsup vsup dac10
VSINK    iref   sink   DC 0
ISINK    sink   0      DC {iref}
RSINK    sink   0      62.5Meg
CSINK    sink   0      50f
"""
CELLS = """\
Cw1 VSS br12__a_1n2 2e-16
Cw2 br3__a_4n5 VSS 1e-16
Cw3 VDD br12__a_1n2 6e-15
Cw4 VSS vbc__a_1 3e-16
"""
OP = {"vdd": 3.3, "vbp": 1.735, "vbc": 0.988}


def test_quiet_gates_keep_the_supply_port():
    deck, cells = report.variant("gate", DECK, CELLS, OP)
    assert "XDUT vsup 0 iref ioutp ioutn 0 0 vhigh vhigh dac10" in deck
    assert "VHIGH    vhigh  0      DC {vdd}" in deck
    assert cells == CELLS


@pytest.mark.parametrize("name, forced", [("bias", ("VFVBP", "VFVBC")), ("vbp", ("VFVBP",)),
                                          ("vbc", ("VFVBC",))])
def test_forced_biases_sit_at_their_operating_point(name, forced):
    deck, _ = report.variant(name, DECK, CELLS, OP)
    assert ("VFVBP    vsup   xdut.vbp DC 1.565000" in deck) == ("VFVBP" in forced)
    assert ("VFVBC    vsup   xdut.vbc DC 2.312000" in deck) == ("VFVBC" in forced)


def test_sink_loses_its_resistor_and_capacitor():
    deck, _ = report.variant("sink", DECK, CELLS, OP)
    assert "RSINK" not in deck and "CSINK" not in deck and "ISINK" in deck


def test_sink_variant_without_a_sink_fails():
    with pytest.raises(ReportError, match="sink resistor"):
        report.variant("sink", DECK.replace("RSINK", "RLOAD"), CELLS, OP)


def test_branch_caps_to_vss_go_and_no_other():
    _, cells = report.variant("brcap", DECK, CELLS, OP)
    assert cells.splitlines() == ["Cw3 VDD br12__a_1n2 6e-15", "Cw4 VSS vbc__a_1 3e-16"]


def test_netlist_without_branch_caps_fails():
    with pytest.raises(ReportError, match="no branch-net"):
        report.variant("brcap", DECK, "Cw4 VSS vbc__a_1 3e-16\n", OP)


def test_unknown_variant_fails():
    with pytest.raises(ReportError, match="no psrr variant"):
        report.variant("nokit", DECK, CELLS, OP)


@pytest.mark.parametrize("text", ["", "VSINK a\nVSINK b\n"])
def test_forced_sources_need_one_place(text):
    with pytest.raises(ReportError, match="not one"):
        report.replace_once(text, "VSINK", "X", "the forced biases")


# ---- off-gate probe --------------------------------------------------

def test_offgate_within_its_ratio():
    # 64 branches of 10 nA and 10 fF at 1 MHz, 62.83 nA
    expected = 64 * 10e-9 + 2 * math.pi * 1e6 * 10e-15
    assert report.compare_offgate(expected, 10e-9, 64, 10e-15) == pytest.approx(1.0)


@pytest.mark.parametrize("ratio", [0.79, 1.26, 2.0, 0.5])
def test_offgate_off_by_its_ratio_fails(ratio):
    with pytest.raises(ReportError, match="times one branch"):
        report.compare_offgate(ratio * 640e-9, 10e-9, 64, 0.0)


def test_gate_wiring_counts_high_gates_to_outputs_and_common_nodes():
    cells = "\n".join(["Cw1 SWN3__a_1n2 IOUTP__b 1e-15", "Cw2 xsw3_cn__c SWN3 2e-15",
                        "Cw3 SWP3 IOUTP 4e-15", "Cw4 SWN3 IOUTN 8e-15", "Cw5 SWN12 VSS 16e-15",
                        "Cw6 SWN30 IOUTP 32e-15"])
    assert report.gate_wiring(cells) == pytest.approx(35e-15)


def test_garbled_gate_capacitor_fails():
    with pytest.raises(ReportError, match="Cw1"):
        report.gate_wiring("Cw1 SWN3 IOUTP x1f")


# ---- sign-off inputs -------------------------------------------------

def run_report(tmp_path, inputs):
    path = tmp_path / "report.json"
    path.write_text(__import__("json").dumps({"inputs": inputs}))
    return path


def test_unchanged_inputs_pass(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n")
    digest = __import__("hashlib").sha256(b"title\n").hexdigest()
    assert report.check_inputs(run_report(tmp_path, {"deck.sp": digest}), tmp_path) == 1


@pytest.mark.parametrize("content, message", [("changed\n", "has changed"), (None, "is gone")])
def test_changed_or_missing_input_fails(tmp_path, content, message):
    if content is not None:
        (tmp_path / "deck.sp").write_text(content)
    digest = __import__("hashlib").sha256(b"title\n").hexdigest()
    with pytest.raises(ReportError, match=message):
        report.check_inputs(run_report(tmp_path, {"deck.sp": digest}), tmp_path)


@pytest.mark.parametrize("text", ["", "{}", '{"inputs": {}}'])
def test_garbled_run_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ReportError):
        report.check_inputs(path, tmp_path)


# ---- sweep -----------------------------------------------------------

SWEEP = """\
Index   frequency       sweep_f         sweep_i
--------------------------------------------------------------------------------
0\t1.000000e+04\t1.000000e+04\t2.603142e-06\t
1\t1.258925e+04\t1.258925e+04\t2.648928e-06\t
"""


def test_sweep_points_in_percent():
    points = report.sweep_points(SWEEP, 1.0e-3, count=2)
    assert points[0] == pytest.approx((1.0e4, 0.2603142))


def test_short_sweep_fails():
    with pytest.raises(ReportError, match="1 points, not 2"):
        report.sweep_points(SWEEP.rsplit("1\t", 1)[0], 1.0e-3, count=2)


def test_sweep_without_ripple_fails():
    with pytest.raises(ReportError, match="without ripple"):
        report.sweep_points(SWEEP.replace("2.603142e-06", "0"), 1.0e-3, count=2)
