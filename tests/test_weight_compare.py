# ----------------------------------------------------------------------
# test_weight_compare.py
# linearity weights against the weight bench, synthetic runs
# ----------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import weight_compare as compare          # noqa: E402

UNIT   = 1e-6
UNITS  = [16] * 63 + [1, 2, 4, 8]
NAMES  = ("v-sweep", "wp", "wn", "isup")
SUPPLY = 1.05e-3


def currents(errors=None, scale=1.0, units=UNITS):
    """Branch currents in A with some branches moved by a number of LSB.

    What the moved thermometer branches add is taken evenly from the others,
    so the thermometer mean and with it the LSB stay put.
    """
    errors = dict(errors or {})
    moved = [k for k in errors if k < 63]
    if moved:
        share = sum(errors[k] for k in moved) / (63 - len(moved))
        errors.update({k: -share for k in range(63) if k not in moved})
    return [(count + errors.get(k, 0.0)) * UNIT * scale for k, count in enumerate(units)]


def weights_text(values, index=None):
    """weights.txt as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    index = range(len(values)) if index is None else index
    total = sum(values)
    lines = ["".join(f" {name:<15}" for name in NAMES)]
    for k, wp in zip(index, values):
        lines.append("".join(f"{value: .13e} " for value in (k, wp, total - wp, -SUPPLY)))
    return "\n".join(lines) + "\n"


def log_text(values):
    """The part of weight.log that prints the branch currents."""
    lines = ["", "Note: No compatibility mode selected!", "", "No. of Data Rows : 1"]
    lines += [f"i(vbr{k}) = {value:.12e}" for k, value in enumerate(values)]
    lines += ["v(vdd) = 3.300000000000e+00", "v(vbp) = 1.736596137422e+00"]
    return "\n".join(lines) + "\n"


def inputs(folder, linearity_values, weight_values):
    weights, log = folder / "weights.txt", folder / "weight.log"
    weights.write_text(weights_text(linearity_values))
    log.write_text(log_text(weight_values))
    return weights, log


def run(folder, linearity_values, weight_values, *extra):
    weights, log = inputs(folder, linearity_values, weight_values)
    return compare.main([str(weights), str(log), *extra])


def printed(out):
    return dict(line.split(" = ") for line in out.splitlines())


def one_line(err):
    lines = err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("weight_compare: ")
    return lines[0]


# ---- correct pair ----------------------------------------------------

def test_correct_pair_passes_and_writes_the_table(tmp_path, capsys):
    out = tmp_path / "doc" / "weight_compare.csv"
    code = run(tmp_path, currents({64: 0.008}, scale=1.002), currents(),
               "--out", str(out), "--commit", "6ccf714")
    assert code == 0
    found = printed(capsys.readouterr().out)
    assert found == {"worst_diff_lsb": "0.008000", "worst_branch": "64",
                     "mean_ratio": "1.002000"}

    lines = out.read_text().splitlines()
    assert lines[0] == ("# written by benches/weight_compare.py from "
                        "signoff sim signoff/dac10_full.toml linearity --corner tt --samples 0 "
                        "and signoff sim signoff/dac10.toml weight --corner tt, commit 6ccf714")
    assert lines[1] == "branch,linearity_ua,weight_ua,linearity_lsb,weight_lsb,diff_lsb"
    assert len(lines) == 2 + 67
    assert lines[2 + 64] == "64,2.012016,2.000000,2.008000,2.000000,0.008000"


def test_out_needs_a_commit(tmp_path, capsys):
    assert run(tmp_path, currents(), currents(), "--out", str(tmp_path / "a.csv")) == 1
    assert "--commit" in one_line(capsys.readouterr().err)
    assert not (tmp_path / "a.csv").exists()


# ---- bars ------------------------------------------------------------

@pytest.mark.parametrize("branch", [5, 63, 66])
@pytest.mark.parametrize("diff, code", [(0.099, 0), (-0.099, 0), (0.101, 1), (-0.101, 1)])
def test_branch_bar(tmp_path, capsys, branch, diff, code):
    assert run(tmp_path, currents({branch: diff}), currents()) == code
    captured = capsys.readouterr()
    assert printed(captured.out)["worst_branch"] == str(branch)
    if code:
        assert f"branch {branch} differs by 0.1010 LSB" in one_line(captured.err)


@pytest.mark.parametrize("ratio, code", [(1.0099, 0), (0.9901, 0), (1.0101, 1), (0.9899, 1)])
def test_ratio_bar(tmp_path, capsys, ratio, code):
    assert run(tmp_path, currents(scale=ratio), currents()) == code
    captured = capsys.readouterr()
    assert printed(captured.out)["worst_diff_lsb"] == "0.000000"
    if code:
        assert "ratio" in one_line(captured.err)


# ---- faults the bars are for -----------------------------------------

@pytest.mark.parametrize("first, second", [(63, 64), (64, 65), (65, 66), (63, 66)])
def test_swapped_binary_branches_fail(tmp_path, capsys, first, second):
    swapped = list(UNITS)
    swapped[first], swapped[second] = swapped[second], swapped[first]
    assert run(tmp_path, currents(units=swapped), currents()) == 1
    assert f"branch {first} differs" in one_line(capsys.readouterr().err)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_factor_of_two_fails(tmp_path, capsys, scale):
    assert run(tmp_path, currents(), currents(scale=scale)) == 1
    captured = capsys.readouterr()
    assert printed(captured.out)["mean_ratio"] == f"{1 / scale:.6f}"
    assert "ratio" in one_line(captured.err)


def test_thermometer_shifted_onto_a_binary_branch_fails(tmp_path, capsys):
    shifted = [16] * 62 + [1, 16, 2, 4, 8]
    assert run(tmp_path, currents(units=shifted), currents()) == 1
    captured = capsys.readouterr()
    assert float(printed(captured.out)["worst_diff_lsb"]) > 8
    assert "branch 63 differs" in one_line(captured.err)


def test_thermometer_swap_is_not_seen(tmp_path, capsys):
    assert run(tmp_path, currents({3: 0.05, 40: -0.05}), currents({3: -0.05, 40: 0.05})) == 0
    capsys.readouterr()


# ---- worst branch ----------------------------------------------------

@pytest.mark.parametrize("errors, branch", [({5: 0.03, 64: -0.05}, 64),
                                            ({5: -0.05, 64: 0.03}, 5)])
def test_worst_branch(errors, branch):
    result = compare.compare(currents(errors), currents())
    assert result["worst_branch"] == branch
    assert result["worst_diff_lsb"] == pytest.approx(max(abs(e) for e in errors.values()),
                                                     abs=1e-9)


# ---- bad inputs ------------------------------------------------------

def test_missing_files(tmp_path, capsys):
    weights, log = inputs(tmp_path, currents(), currents())
    assert compare.main([str(tmp_path / "none.txt"), str(log)]) == 1
    assert "cannot read" in one_line(capsys.readouterr().err)
    assert compare.main([str(weights), str(tmp_path / "none.log")]) == 1
    assert "no ngspice output" in one_line(capsys.readouterr().err)


def test_missing_branch(tmp_path, capsys):
    weights, log = inputs(tmp_path, currents(), currents())
    log.write_text(log_text(currents()).replace("i(vbr30) =", "i(vbr3O) ="))
    assert compare.main([str(weights), str(log)]) == 1
    assert "i(vbr30)" in one_line(capsys.readouterr().err)

    values = currents()
    weights.write_text(weights_text(values[:30] + values[31:], index=[*range(30), *range(31, 67)]))
    log.write_text(log_text(values))
    assert compare.main([str(weights), str(log)]) == 1
    assert "66 sweep points" in one_line(capsys.readouterr().err)


def test_66_branches(tmp_path, capsys):
    assert run(tmp_path, currents()[:66], currents()) == 1
    assert "66 sweep points" in one_line(capsys.readouterr().err)
    assert run(tmp_path, currents(), currents()[:66]) == 1
    assert "i(vbr66)" in one_line(capsys.readouterr().err)


def test_garbled_number(tmp_path, capsys):
    weights, log = inputs(tmp_path, currents(), currents())
    text = log.read_text()
    log.write_text(text.replace("i(vbr12) = 1.6", "i(vbr12) = 1.6x"))
    assert compare.main([str(weights), str(log)]) == 1
    assert "i(vbr12)" in one_line(capsys.readouterr().err)

    log.write_text(text)
    lines = weights.read_text().splitlines()
    lines[5] = lines[5].replace("e-05", "e-0S", 1)
    weights.write_text("\n".join(lines) + "\n")
    assert compare.main([str(weights), str(log)]) == 1
    assert "is not a number" in one_line(capsys.readouterr().err)


def test_bad_commit(tmp_path, capsys):
    assert run(tmp_path, currents(), currents(), "--out", str(tmp_path / "a.csv"),
               "--commit", "HEAD") == 1
    assert "--commit" in one_line(capsys.readouterr().err)
