# ----------------------------------------------------------------------
# test_branch_report.py
# binary branch figures from the deck's output
# ----------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import branch_report  # noqa: E402


def output(**changes):
    values = {"vdd": 3.3, "br_t": 2.38, "i_t": 16e-6, "gds": 1.6e-8, "id": -4e-6}
    for units in branch_report.BITS:
        values[f"br_{units}"] = 2.38
        values[f"i_{units}"] = units * 1e-6
    values.update(changes)
    return "".join(f"RAW {name} {value!r}\n" for name, value in values.items())


def test_equal_nets_give_no_error():
    rows, slope = branch_report.figures(branch_report.read(output()))
    assert slope == pytest.approx(0.004)
    assert all(row["offset"] == 0 and row["hand"] == 0 for row in rows)
    assert all(row["simulated"] == pytest.approx(0) for row in rows)


@pytest.mark.parametrize("offset, sign", [(-0.05, 1), (0.05, -1)])
def test_lower_net_gives_more_current(offset, sign):
    rows, _ = branch_report.figures(branch_report.read(output(br_8=2.38 + offset)))
    bit3 = rows[-1]
    assert bit3["hand"] == pytest.approx(sign * 8 * 0.004 * 0.05)


def test_missing_value_fails():
    text = "".join(line + "\n" for line in output().splitlines() if not line.startswith("RAW i_4"))
    with pytest.raises(branch_report.ReportError, match="i_4"):
        branch_report.read(text)


@pytest.mark.parametrize("line", ["RAW br_t abc", "RAW br_t nan", "RAW br_t", "RAW vdd 3.3"])
def test_garbled_output_fails(line):
    with pytest.raises(branch_report.ReportError):
        branch_report.read(output() + line + "\n")


def test_branch_without_current_fails():
    with pytest.raises(branch_report.ReportError, match="no current"):
        branch_report.figures(branch_report.read(output(i_t=0.0)))
