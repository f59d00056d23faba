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


def test_smallest_size_builds(tmp_path, monkeypatch):
    # the router widens the 3.4 um sites of L = 0.5 um for fifteen trunks a column
    monkeypatch.setattr(sweep, "FOLDER", tmp_path)
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    entry = sweep.build(0.42, 0.5)
    assert "refused" not in entry
    assert (entry["width"], entry["height"]) == (243.125, 132.34)
    assert (tmp_path / "sweep_w0p42_l0p5.spice").read_text().count("XMBR0_") == 16


@pytest.mark.parametrize("w, l, message", [
    (0.415, 6.03, "w = 0.415 um is below the minimum of 0.42 um"),
    (1.0, 0.495, "l = 0.495 um is below the minimum of 0.5 um"),
    (1.0, 20.205, "l = 20.205 um is above the largest model bin of 20.2 um")])
def test_size_past_a_legal_bound_refused(w, l, message):
    entry = sweep.build(w, l)
    assert message in entry["refused"]


# ---- sweep ends in CI ------------------------------------------------

@pytest.mark.parametrize("size", sweep.sizes.ENDS)
def test_end_netlist_matches_its_generator(size):
    name = sweep.name_of(*size)
    with open(os.path.join(ROOT, "designs", "sweep", f"{name}.spice")) as handle:
        assert handle.read() == sweep.sizes.array(*size).spice(sweep.sizes.header(name))


def test_end_names_read_back():
    assert [sweep.sizes.size_of(sweep.name_of(*size)) for size in sweep.sizes.ENDS] == \
        [(0.42, 0.5), (5.0, 20.0)]


@pytest.mark.parametrize("name", ["sweep_w0p42", "sweep_w0.42_l0p5", "dac10_array", ""])
def test_garbled_end_name_refused(name):
    with pytest.raises(ValueError, match="not a sweep cell name"):
        sweep.sizes.size_of(name)


def test_ends_are_the_sweep_corners():
    assert sweep.sizes.ENDS == ((min(sweep.WIDTHS), min(sweep.LENGTHS)),
                                (max(sweep.WIDTHS), max(sweep.LENGTHS)))
