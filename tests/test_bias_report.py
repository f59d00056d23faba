# ----------------------------------------------------------------------
# test_bias_report.py
# parsing and hand figures of the bias report
# ----------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bias_report  # noqa: E402

OUTPUT = """\
headroom tt temp=-40 vdd=3.0: margin_v=0.3, margin_m1_v=0.3, margin_m2_v=0.6
headroom tt: margin_v=0.4, margin_m1_v=0.4, margin_m2_v=0.8
row branch_margin, met: 0.3 V (at least 0.1) at tt temp=-40 vdd=3.0
"""


# ---- signoff output --------------------------------------------------

def test_points_with_and_without_crossing():
    points = bias_report.parse_sim(OUTPUT, "headroom")
    assert points[("tt", -40.0, 3.0)]["margin_v"] == 0.3
    assert points[("tt", None, None)]["margin_m2_v"] == 0.8


@pytest.mark.parametrize("text, message", [
    ("", "no headroom"),
    ("headroom tt: margin_v=abc\n", "not a number"),
    ("headroom tt: margin_v=nan\n", "not finite"),
    ("headroom tt: margin_v\n", "name=number"),
    ("headroom tt margin_v=1\n", "is not"),
    ("headroom tt: margin_v=1\nheadroom tt: margin_v=2\n", "second line"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(bias_report.ReportError, match=message):
        bias_report.parse_sim(text, "headroom")


# ---- hand figures ----------------------------------------------------

def test_rc_at_its_corner():
    corner, attenuation = bias_report.hand_rc(1e-12, 1 / (2 * math.pi * 1e-12 * 1e6))
    assert corner == pytest.approx(1e6)
    assert attenuation == pytest.approx(1 / math.sqrt(2))


def test_rc_refuses_zero():
    with pytest.raises(bias_report.ReportError):
        bias_report.hand_rc(0.0, 1e6)


def test_vbp_capacitance_grows_with_units():
    assert bias_report.vbp_capacitance(1023) > bias_report.vbp_capacitance(16)
    step = bias_report.vbp_capacitance(17) - bias_report.vbp_capacitance(16)
    assert step == pytest.approx(bias_report.COX * 2 / 3 * 1.005 * 6.03)


@pytest.mark.parametrize("measured, hand", [(0.0612, 0.0612), (0.1, 0.0612), (0.0612, 0.1)])
def test_compare_inside_the_ratio(measured, hand):
    assert bias_report.compare(measured, hand, "x") == pytest.approx(measured / hand)


@pytest.mark.parametrize("measured, hand", [(0.2001, 0.1), (0.1, 0.2001), (0.0, 0.1), (0.1, 0.0)])
def test_compare_just_past_a_factor_of_two_fails(measured, hand):
    with pytest.raises(bias_report.ReportError):
        bias_report.compare(measured, hand, "x")


# ---- replica check ---------------------------------------------------

def test_replicas_agree_with_the_circuit():
    text = open(os.path.join(ROOT, "tests", "cases", "headroom_tt.out")).read()
    values = bias_report.headroom.read(text)
    lines = [f"RAW circuit_vdsat_{d} {values['vdsat_' + d]}" for d in ("m1", "m2", "m3")]
    replica, direct = bias_report.compare_replicas(text + "\n".join(lines) + "\n")
    assert replica == direct


def test_replica_off_by_more_than_the_bar_fails():
    text = open(os.path.join(ROOT, "tests", "cases", "headroom_tt.out")).read()
    values = bias_report.headroom.read(text)
    lines = [f"RAW circuit_vdsat_m1 {values['vdsat_m1'] + 0.021}",
             f"RAW circuit_vdsat_m2 {values['vdsat_m2']}",
             f"RAW circuit_vdsat_m3 {values['vdsat_m3']}"]
    with pytest.raises(bias_report.ReportError, match="M1"):
        bias_report.compare_replicas(text + "\n".join(lines) + "\n")


def test_missing_circuit_value_fails():
    text = open(os.path.join(ROOT, "tests", "cases", "headroom_tt.out")).read()
    with pytest.raises(bias_report.ReportError, match="in-circuit"):
        bias_report.compare_replicas(text)
