# ----------------------------------------------------------------------
# test_sweep.py
# sign-off verdicts and names of the size sweep
# ----------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sweep  # noqa: E402

RUN = """\
signoff 1.6c: sweep_w1_l6p03 (analog, sky130); logs in build/signoff/sweep_w1_l6p03
PASS  lvs          1 of 1 items passed, 3 s
FAIL  drc          0 of 1 items passed, 9 s
        fail sweep_w1_l6p03/m2.2: KLayout: 2 of 'm2.2 : min. m2 spacing : 0.14um'
SIGNOFF FAIL sweep_w1_l6p03 (not signed off): 1 passed; failed: drc
"""


def test_verdicts_of_both_checks():
    found = sweep.verdicts(RUN)
    assert found["lvs"][0] is True
    assert found["drc"][0] is False


@pytest.mark.parametrize("text", ["", RUN.replace("PASS  lvs", "NOTE  lvs"),
                                  RUN.replace("FAIL  drc", "N/A   drc")])
def test_missing_verdict_fails(text):
    with pytest.raises(sweep.SweepError, match="no verdict"):
        sweep.verdicts(text)


def test_names_keep_every_size_apart():
    names = {sweep.name_of(w, l) for w in sweep.WIDTHS for l in sweep.LENGTHS}
    assert len(names) == len(sweep.WIDTHS) * len(sweep.LENGTHS)
    assert sweep.name_of(1.005, 6.03) == "sweep_w1p005_l6p03"


def test_refused_size_is_recorded():
    entry = sweep.build(0.42, 0.5)
    assert "refused" in entry and "met3 lanes" in entry["refused"]
