# ----------------------------------------------------------------------
# test_mc.py
# yield intervals and readers of the mismatch study
# ----------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import mc  # noqa: E402
from mc import McError  # noqa: E402

POST_LOG = """\
linearity: worst DNL at code 112, worst INL at code 492
dnl_max_lsb = {dnl}
inl_max_lsb = {inl}
dnl_pass = {dnl_pass}
inl_pass = {inl_pass}
dnl_code = 112
inl_code = 492
fit_dnl_lsb = {dnl}
fit_inl_lsb = {inl}
fit_diff_lsb = 2.021e-13
unit_sigma_pct = {sigma}
branch_mean_ua = 15.8228
ifs_ma = 1.01168
total_span_lsb = 0.00033295
supply_span_ua = 0.0003293
bit0_error_lsb = -0.00405216
bit1_error_lsb = -0.0423079
bit2_error_lsb = 0.000847898
bit3_error_lsb = 0.051518
"""

SAMPLES = [
    {"dnl": 0.19, "inl": 0.52, "dnl_pass": 1, "inl_pass": 1, "sigma": 1.4},
    {"dnl": 0.55, "inl": 0.38, "dnl_pass": 0, "inl_pass": 1, "sigma": 1.6},
    {"dnl": 0.28, "inl": 1.10, "dnl_pass": 1, "inl_pass": 0, "sigma": 1.5},
]

SOURCE = "# make mc ran signoff sim signoff/dac10.toml linearity --samples {count} " \
         "at commit c43b652, netlist schematic"


def post_log(**figures):
    return POST_LOG.format(**figures)


def run_tree(tmp_path, samples=SAMPLES, numbers=None):
    runs = tmp_path / "spec" / "linearity"
    for number, figures in zip(numbers or range(1, len(samples) + 1), samples):
        folder = runs / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(post_log(**figures))
    for corner in mc.CORNERS:
        folder = runs / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(post_log(dnl=0.005, inl=0.0049, dnl_pass=1, inl_pass=1,
                                                  sigma=0))
    count = len(samples)
    dnl = sum(figures["dnl_pass"] for figures in samples) / count
    inl = sum(figures["inl_pass"] for figures in samples) / count
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f'dnl_yield,"tt, mean of {count} samples",{dnl},,schematic\n'
        f'inl_yield,"tt, mean of {count} samples",{inl},,schematic\n'
        "dnl_nominal,tt,0.005,LSB,schematic\n")
    return tmp_path


def sample_log(tmp_path, number):
    return tmp_path / "spec" / "linearity" / f"tt_sample_{number}" / "post.log"


# ---- yield intervals -------------------------------------------------

def test_all_passing_lower_bound():
    lower, upper = mc.clopper_pearson(30, 30)
    assert lower == pytest.approx(0.8843, abs=5e-5)
    assert upper == 1.0


def test_none_passing_upper_bound():
    lower, upper = mc.clopper_pearson(0, 10)
    assert lower == 0.0
    assert upper == pytest.approx(0.3085, abs=5e-5)


def test_interval_of_passes_mirrors_that_of_failures():
    lower, upper = mc.clopper_pearson(7, 10)
    assert lower == pytest.approx(0.3475, abs=5e-5)
    assert upper == pytest.approx(0.9333, abs=5e-5)
    other = mc.clopper_pearson(3, 10)
    assert other[0] == pytest.approx(1 - upper, abs=1e-9)
    assert other[1] == pytest.approx(1 - lower, abs=1e-9)


def test_large_counts_keep_their_interval():
    lower, upper = mc.clopper_pearson(497, 500)
    assert 0.98 < lower < 497 / 500 < upper < 1.0


@pytest.mark.parametrize("passed, count", [(11, 10), (-1, 10), (0, 0), (1.0, 2)])
def test_impossible_counts_fail(passed, count):
    with pytest.raises(McError):
        mc.clopper_pearson(passed, count)


@pytest.mark.parametrize("dnl_flags, inl_flags", [((1, 1, 0, 1), (1, 1, 1, 1)),
                                                  ((1, 1, 1, 1), (1, 1, 0, 1))])
def test_yield_of_each_row_from_its_own_flags(dnl_flags, inl_flags):
    samples = [{"dnl_pass": dnl, "inl_pass": inl} for dnl, inl in zip(dnl_flags, inl_flags)]
    found = mc.yields(samples)
    for row, flags in (("dnl_yield", dnl_flags), ("inl_yield", inl_flags)):
        passed, count, value, lower, upper = found[row]
        assert (passed, count) == (sum(flags), 4)
        assert value == sum(flags) / 4
        if passed == 3:
            assert (lower, upper) == pytest.approx((0.1941, 0.9937), abs=5e-5)
        else:
            assert lower == pytest.approx(0.025 ** 0.25, abs=1e-9)
            assert upper == 1.0


def test_unit_sigma_is_the_root_mean_square():
    sigma, error = mc.unit_sigma([{"unit_sigma_pct": 3.0}, {"unit_sigma_pct": 4.0}])
    assert sigma == pytest.approx(math.sqrt(12.5))
    assert error == pytest.approx(1 / math.sqrt(2 * 62 * 2))


# ---- run folder ------------------------------------------------------

def test_run_folder_reads(tmp_path):
    samples, nominal = mc.read_run(run_tree(tmp_path), 3)
    assert [sample["sample"] for sample in samples] == [1, 2, 3]
    assert samples[1]["dnl_pass"] == 0 and samples[2]["inl_pass"] == 0
    assert samples[0]["unit_sigma_pct"] == 1.4
    assert set(nominal) == set(mc.CORNERS)
    assert nominal["ss"]["dnl_code"] == 112
    assert mc.read_values(tmp_path, samples) == "schematic"


def test_missing_sample_fails(tmp_path):
    run_tree(tmp_path, SAMPLES[:2], numbers=[1, 3])
    with pytest.raises(McError, match=r"not hold exactly the samples 1 to 3: lacks 2"):
        mc.read_run(tmp_path, 3)


def test_extra_sample_fails(tmp_path):
    run_tree(tmp_path, SAMPLES + SAMPLES[:1])
    with pytest.raises(McError, match=r"spec.linearity does not hold .* holds 4 too"):
        mc.read_run(tmp_path, 3)


def test_unnumbered_sample_fails(tmp_path):
    run_tree(tmp_path, SAMPLES, numbers=[1, 2, "03"])
    with pytest.raises(McError, match="tt_sample_03 has no sample number"):
        mc.read_run(tmp_path, 3)


def test_missing_post_log_fails(tmp_path):
    run_tree(tmp_path)
    sample_log(tmp_path, 2).unlink()
    with pytest.raises(McError, match=r"tt_sample_2.post\.log is missing"):
        mc.read_run(tmp_path, 3)


def test_missing_corner_fails(tmp_path):
    run_tree(tmp_path)
    (tmp_path / "spec" / "linearity" / "fs" / "post.log").unlink()
    with pytest.raises(McError, match=r"fs.post\.log is missing"):
        mc.read_run(tmp_path, 3)


def test_post_log_without_flag_fails(tmp_path):
    run_tree(tmp_path)
    log = sample_log(tmp_path, 3)
    log.write_text(log.read_text().replace("dnl_pass = 1\n", ""))
    with pytest.raises(McError, match="tt_sample_3.post.log holds no value for dnl_pass"):
        mc.read_run(tmp_path, 3)


def test_flag_of_two_fails(tmp_path):
    run_tree(tmp_path)
    log = sample_log(tmp_path, 1)
    log.write_text(log.read_text().replace("inl_pass = 1", "inl_pass = 2"))
    with pytest.raises(McError, match="inl_pass = 2, not 0 or 1"):
        mc.read_run(tmp_path, 3)


def test_garbled_value_fails(tmp_path):
    run_tree(tmp_path)
    log = sample_log(tmp_path, 2)
    log.write_text(log.read_text().replace("inl_max_lsb = 0.38", "inl_max_lsb = 0.3.8"))
    with pytest.raises(McError, match="inl_max_lsb: '0.3.8' is not a number"):
        mc.read_run(tmp_path, 3)


def test_signoff_yield_that_disagrees_fails(tmp_path):
    run_tree(tmp_path)
    samples, _ = mc.read_run(tmp_path, 3)
    samples[1]["dnl_pass"] = 1
    with pytest.raises(McError, match="dnl_yield row gives 0.666667, the post.log files 1"):
        mc.read_values(tmp_path, samples)


# ---- data files ------------------------------------------------------

def samples_file(tmp_path, count, rows):
    path = tmp_path / f"samples_{count}.csv"
    lines = [SOURCE.format(count=count), ",".join(("sample",) + mc.SAMPLE_FIGURES)]
    lines += [f"{k},0.2,0.5,1,1,1.5" for k in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_samples_file_round_trip(tmp_path):
    samples, _ = mc.read_run(run_tree(tmp_path / "run"), 3)
    path = tmp_path / "samples_3.csv"
    mc.write_samples(path, samples, SOURCE.format(count=3))
    source, rows = mc.read_samples(path)
    assert rows == samples
    assert source == {"command": "signoff sim signoff/dac10.toml linearity --samples 3",
                      "commit": "c43b652", "netlist": "schematic", "count": 3}


@pytest.mark.parametrize("rows", [[1, 2, 3], [1, 2, 3, 4, 5]])
def test_samples_file_of_wrong_count_fails(tmp_path, rows):
    with pytest.raises(McError, match=f"holds {len(rows)} samples, not 4"):
        mc.read_samples(samples_file(tmp_path, 4, rows))


def test_samples_file_out_of_order_fails(tmp_path):
    with pytest.raises(McError, match="row 2 is sample 3"):
        mc.read_samples(samples_file(tmp_path, 3, [1, 3, 2]))


def test_samples_file_without_source_fails(tmp_path):
    path = samples_file(tmp_path, 2, [1, 2])
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(McError, match="does not name the command and commit"):
        mc.read_samples(path)


def test_nominal_file_needs_every_corner(tmp_path):
    _, nominal = mc.read_run(run_tree(tmp_path / "run"), 3)
    path = tmp_path / "nominal.csv"
    mc.write_nominal(path, nominal, SOURCE.format(count=3))
    source, found = mc.read_nominal(path)
    assert found["fs"]["inl_code"] == 492
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(McError, match="corners tt, ss, ff, sf, not tt, ss, ff, sf, fs"):
        mc.read_nominal(path)


# ---- sizing report ---------------------------------------------------

SIZING = """\
Every figure in this report comes from ``make sizing`` at commit
cfae221, run with ngspice.

.. list-table::
   :header-rows: 1
   :widths: 50 40

   * - Figure
     - Value
   * - Predicted sigma(dI/I) at tt
     - 1.554 %
   * - INL and DNL yield at the predicted sigma
     - 99.95 % and 100.00 %
"""


def test_sizing_report_reads(tmp_path):
    path = tmp_path / "sizing.rst"
    path.write_text(SIZING)
    assert mc.read_sizing(path) == {"sigma_pct": 1.554, "inl_yield_pct": 99.95,
                                    "dnl_yield_pct": 100.0, "command": "make sizing",
                                    "commit": "cfae221"}


def test_project_sizing_report_reads():
    found = mc.read_sizing()
    assert 0 < found["sigma_pct"] < 5
    assert 0 < found["inl_yield_pct"] <= 100


@pytest.mark.parametrize("old, new, message", [
    ("   * - Predicted sigma(dI/I) at tt\n     - 1.554 %\n", "",
     r"0 rows 'Predicted sigma\(dI/I\) at tt'"),
    ("   * - INL and DNL yield at the predicted sigma\n", "",
     "0 rows 'INL and DNL yield at the predicted sigma'"),
    ("1.554 %", "1.554", "is not a figure in %"),
    ("99.95 % and 100.00 %", "99.95 %", "is not two figures in %"),
    ("at commit\ncfae221", "", "names no make sizing run")])
def test_sizing_report_without_a_figure_fails(tmp_path, old, new, message):
    path = tmp_path / "sizing.rst"
    path.write_text(SIZING.replace(old, new))
    with pytest.raises(McError, match=message):
        mc.read_sizing(path)


# ---- report ----------------------------------------------------------

def test_report_names_its_runs(tmp_path, monkeypatch):
    samples, nominal = mc.read_run(run_tree(tmp_path / "run"), 3)
    mc.write_samples(tmp_path / "samples_3.csv", samples, SOURCE.format(count=3))
    mc.write_nominal(tmp_path / "nominal.csv", nominal, SOURCE.format(count=3))
    monkeypatch.setattr(mc, "REPORT", tmp_path / "linearity.rst")
    monkeypatch.setattr(mc, "plot", lambda samples, count: None)
    sizing = tmp_path / "sizing.rst"
    sizing.write_text(SIZING)
    mc.write_report([mc.read_samples(tmp_path / "samples_3.csv")],
                    mc.read_nominal(tmp_path / "nominal.csv"), mc.read_sizing(sizing),
                    mc.read_conditions(), mc.read_comparison())
    text = (tmp_path / "linearity.rst").read_text()
    assert text.startswith(".. " + "-" * 70 + "\n.. linearity.rst\n")
    assert ".. samples_3.csv from signoff sim signoff/dac10.toml linearity --samples 3 " \
           "at commit c43b652" in text
    assert "     - 2 of 3\n     - 66.67 %\n     - 9.43 % to 99.16 %" in text
    assert "lies above its interval" in text
    assert "7. Against the weight bench" in text
    assert "bit 3" in text


# ---- weight comparison -----------------------------------------------

def comparison_file(path, rows=67, first=None, field="15.9"):
    lines = [first or "# written by benches/weight_compare.py from signoff sim a and "
             "signoff sim b, commit c43b652", ",".join(("branch",) + mc.COMPARE_NAMES)]
    lines += [f"{k},{field},15.9,16,16,0" for k in range(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_comparison_reads(tmp_path):
    source, rows = mc.read_comparison(comparison_file(tmp_path / "c.csv"))
    assert source == {"linearity": "signoff sim a", "weight": "signoff sim b", "commit": "c43b652"}
    assert len(rows) == 67 and rows[66]["diff_lsb"] == 0


def test_project_comparison_reads():
    source, rows = mc.read_comparison()
    assert max(abs(row["diff_lsb"]) for row in rows) < 0.1


@pytest.mark.parametrize("kwargs", [{"rows": 66}, {"first": "# no source"}, {"field": "x"}])
def test_broken_comparison_fails(tmp_path, kwargs):
    with pytest.raises(McError):
        mc.read_comparison(comparison_file(tmp_path / "c.csv", **kwargs))


def test_missing_comparison_fails(tmp_path):
    with pytest.raises(McError, match="missing"):
        mc.read_comparison(tmp_path / "c.csv")
