# ----------------------------------------------------------------------
# test_dc.py
# full scale, supply current and margins from the dc deck's log
# ----------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dc        # noqa: E402
import dc_deck   # noqa: E402

BRANCHES = 3


def output(**changes):
    values = {"vdd": 3.3, "vbp": 1.75, "ioutp": 0.254, "isupply": -1.0476e-3, "iref": 16e-6,
              "ioutp_dc": 1.0155e-3, "ioutn_dc": 1e-10}
    for index in range(BRANCHES):
        values.update({f"br{index}": 2.38, f"cn{index}": 1.27, f"vdsat_m1_{index}": 0.5,
                       f"vdsat_m2_{index}": 0.27, f"vdsat_m3_{index}": 0.36})
    values.update(changes)
    return "".join(f"RAW {name} {value!r}\n" for name, value in values.items())


def test_figures_against_hand():
    result, least = dc.figures(dc.read(output(), BRANCHES), BRANCHES)
    assert result["ifs_ma"] == pytest.approx(1.0155)
    assert result["idd_ma"] == pytest.approx(1.0476)
    # M1: 3.3 - 2.38 - 0.5
    assert result["margin_v"] == pytest.approx(0.42)
    assert least[1] == "m1"
    assert result["vsg_v"] == pytest.approx(1.55)
    assert result["ioutn_ua"] == pytest.approx(1e-4)


@pytest.mark.parametrize("first, second", [(0.0999, 0.3), (0.3, 0.0999)])
def test_smallest_margin_in_either_branch(first, second):
    text = output(vdsat_m2_0=2.38 - 1.27 - first, vdsat_m2_2=2.38 - 1.27 - second)
    result, least = dc.figures(dc.read(text, BRANCHES), BRANCHES)
    assert result["margin_v"] == pytest.approx(0.0999)
    assert result["margin_v"] < 0.1
    assert least[0] == (0 if first < second else 2) and least[1] == "m2"


def test_missing_branch_value_fails():
    text = "".join(line + "\n" for line in output().splitlines() if not line.startswith("RAW cn2"))
    with pytest.raises(dc.DcError, match="cn2"):
        dc.read(text, BRANCHES)


@pytest.mark.parametrize("line", ["RAW br0 abc", "RAW br0 inf", "RAW br0", "RAW vdd 3.3"])
def test_garbled_output_fails(line):
    with pytest.raises(dc.DcError):
        dc.read(output() + line + "\n", BRANCHES)


def test_no_current_on_ioutp_fails():
    with pytest.raises(dc.DcError, match="no branch"):
        dc.figures(dc.read(output(ioutp_dc=0.0), BRANCHES), BRANCHES)


def test_committed_deck_is_generated():
    assert open(os.path.join(ROOT, "benches", "dc.sp")).read() == dc_deck.deck()


def test_deck_keeps_the_supply_node_off_the_parameter_name():
    deck = dc_deck.deck()
    top = deck.split("\nXDUT", 1)[1].split("\nVSINK")[0].split()
    assert "vdd" not in top and top.count("vsup") == 68
