# ----------------------------------------------------------------------
# test_psrr.py
# supply rejection from the psrr deck's log
# ----------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import psrr        # noqa: E402
import psrr_deck   # noqa: E402


def output(**changes):
    values = {"ifs": 1.0174e-3, "ripple_re": 8.44655e-06, "ripple_im": 2.63641e-06}
    values.update(changes)
    return "".join(f"RAW {name} {value!r}\n" for name, value in values.items())


def test_figure_against_hand():
    result = psrr.figures(psrr.read(output()))
    ripple = math.hypot(8.44655e-06, 2.63641e-06)
    assert result["ripple_na"] == pytest.approx(8848.4, abs=0.1)
    assert result["psrr_db"] == pytest.approx(-20 * math.log10(ripple / 1.0174e-3))
    assert result["psrr_db"] == pytest.approx(41.21, abs=0.01)


def test_just_under_the_row():
    # 46 dB is 0.5012 % of full scale a volt
    ripple = 1e-3 * 10 ** (-45.99 / 20)
    result = psrr.figures(psrr.read(output(ifs=1e-3, ripple_re=ripple, ripple_im=0.0)))
    assert result["psrr_db"] == pytest.approx(45.99)
    assert result["psrr_db"] < 46


@pytest.mark.parametrize("ifs, re, im", [(1e-3, 5e-6, 1e-6), (-1e-3, -5e-6, -1e-6),
                                          (1e-3, -5e-6, 1e-6), (-1e-3, 1e-6, -5e-6)])
def test_sense_of_the_current_leaves_the_figure(ifs, re, im):
    result = psrr.figures(psrr.read(output(ifs=ifs, ripple_re=re, ripple_im=im)))
    assert result["psrr_db"] == pytest.approx(-20 * math.log10(math.hypot(5e-6, 1e-6) / 1e-3))


def test_zero_ripple_fails():
    with pytest.raises(psrr.PsrrError, match="no ripple"):
        psrr.figures(psrr.read(output(ripple_re=0.0, ripple_im=0.0)))


def test_no_full_scale_fails():
    with pytest.raises(psrr.PsrrError, match="no current"):
        psrr.figures(psrr.read(output(ifs=0.0)))


def test_missing_ac_result_fails():
    text = output().replace("RAW ripple_im", "RAW other")
    with pytest.raises(psrr.PsrrError, match="ripple_im"):
        psrr.read(text)


@pytest.mark.parametrize("line", ["RAW ripple_re nan\n", "RAW ripple_re\n", "RAW ripple_re x\n"])
def test_garbled_output_fails(line):
    with pytest.raises(psrr.PsrrError):
        psrr.read(output() + line)


def test_main_fails_on_missing_log(tmp_path):
    assert psrr.main([str(tmp_path / "none.log")]) == 1


def test_committed_deck_is_generated():
    with open(os.path.join(ROOT, "benches", "psrr.sp")) as handle:
        assert handle.read() == psrr_deck.deck()


def test_high_gates_follow_the_supply():
    lines = psrr_deck.deck().splitlines()
    words = " ".join(line.lstrip("+") for line in lines if line.startswith(("XDUT", "+"))).split()
    gates = words[6:-1]
    assert gates[:67] == ["0"] * 67 and gates[67:] == ["vsup"] * 67
    assert "VDD      vsup   0      DC {vdd} AC 1" in lines
