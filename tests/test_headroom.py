# ----------------------------------------------------------------------
# test_headroom.py
# branch margin and tracking figures from the deck's log
# ----------------------------------------------------------------------

import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import headroom  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "headroom_tt.out")


def log_text():
    with open(CASE) as handle:
        return handle.read()


def values(**changes):
    found = headroom.read(log_text())
    found.update(changes)
    return found


def log_of(found):
    return "\n".join(f"RAW {name} {value!r}" for name, value in found.items()) + "\n"


# ---- figures ---------------------------------------------------------

def test_recorded_tt_run():
    device, result = headroom.figures(values())
    assert device == "m1"
    assert result["margin_v"] == pytest.approx(0.4018, abs=1e-4)
    assert result["x_v"] == pytest.approx(3.3 - values()["vbc"])
    assert 15.5 < result["ibranch_ua"] < 16.5
    assert 15.5 < result["ibias_ua"] < 16.5


def test_margin_just_under_limit_is_reported():
    found = values()
    drop = found["vdd"] - found["br"]
    found["vdsat_m1"] = drop - 0.0999
    device, result = headroom.figures(found)
    assert device == "m1"
    assert result["margin_v"] == pytest.approx(0.0999)
    assert result["margin_v"] < 0.1


def test_vdsat_sign_does_not_matter():
    found = values()
    _, plain = headroom.figures(found)
    found["vdsat_m2"] = -found["vdsat_m2"]
    _, flipped = headroom.figures(found)
    assert plain == flipped


@pytest.mark.parametrize("small, large", [("m1", "m2"), ("m2", "m1"), ("m3", "m1"), ("m1", "m3")])
def test_smallest_margin_in_both_orders(small, large):
    assert headroom.smallest({small: 0.2, large: 0.3}) == (small, 0.2)
    assert headroom.smallest({large: 0.3, small: 0.2}) == (small, 0.2)


def test_bias_current_is_supply_less_iref_and_branch():
    found = values(isupply=-50e-6, iref=16e-6, ioutp_dc=15e-6, ioutn_dc=1e-6)
    _, result = headroom.figures(found)
    assert result["ibias_ua"] == pytest.approx(18.0)


def test_vbp_attenuation_is_vbp_over_reference():
    _, result = headroom.figures(values(rc_iref=0.02, rc_vbp=0.0012))
    assert result["vbp_atten"] == pytest.approx(0.06)


def test_reference_without_signal_fails():
    with pytest.raises(headroom.HeadroomError, match="no signal"):
        headroom.figures(values(rc_iref=0.0))


def test_branch_ripple_in_percent_per_volt():
    found = values(ripple_out=16e-9, ioutp_dc=16e-6)
    _, result = headroom.figures(found)
    assert result["ripple_pct_per_v"] == pytest.approx(0.1)


# ---- refused logs ----------------------------------------------------

def test_missing_value_fails():
    text = "\n".join(line for line in log_text().splitlines() if not line.startswith("RAW vdsat_m2"))
    with pytest.raises(headroom.HeadroomError, match="vdsat_m2"):
        headroom.read(text)


def test_empty_log_fails():
    with pytest.raises(headroom.HeadroomError, match="no value"):
        headroom.read("")


@pytest.mark.parametrize("line, message", [
    ("RAW br abc", "not a number"),
    ("RAW br nan", "br: 'nan' is not a finite number"),
    ("RAW br", "expected"),
    ("RAW br 1.0 2.0", "expected"),
    ("RAW vdd 3.3", "twice"),
])
def test_garbled_line_fails(line, message):
    text = re.sub(r"^RAW br \S+$", line, log_text(), flags=re.M)
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.read(text)


def test_branch_off_fails():
    with pytest.raises(headroom.HeadroomError, match="off"):
        headroom.figures(values(ioutp_dc=0.0))


def test_main_fails_without_log(tmp_path, capsys):
    assert headroom.main([str(tmp_path / "run.log")]) == 1
    assert "headroom:" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_of(values()))
    assert headroom.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["margin_v"]) == pytest.approx(0.4018, abs=1e-4)
