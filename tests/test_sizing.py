# ----------------------------------------------------------------------
# test_sizing.py
# Pelgrom fit, yield model and unit size
# ----------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from transistorgrid import linearity, sizing

CASES = os.path.join(os.path.dirname(__file__), "cases")
SMALL = os.path.join(CASES, "pelgrom_small.out")
GROUPS = {"xlow": 4, "xhigh": 4}
TRIALS = 4000


def small_text():
    with open(SMALL) as handle:
        return handle.read()


# ---- ngspice results -------------------------------------------------

def test_small_run_parses():
    devices, figures = sizing.read_show(SMALL, GROUPS)
    assert figures == {"vsg_low": 1.4, "vsg_high": 1.7}
    assert devices["xhigh"]["id"][0] == pytest.approx(1.40238e-06)
    assert devices["xlow"]["vth"][-1] == pytest.approx(0.933301)
    assert all(len(devices[g][row]) == 4 for g in GROUPS for row in sizing.SHOW_ROWS)


def test_missing_results_fail():
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read_show(os.path.join(CASES, "no_such_run.out"), GROUPS)


def test_empty_results_fail():
    with pytest.raises(sizing.SizingError, match="no device block"):
        sizing.parse_show("Circuit: nothing\n", GROUPS)


def test_lost_row_fails():
    text = small_text().replace("      vdsat              0.399965              0.398428\n", "")
    with pytest.raises(sizing.SizingError, match="no 'vdsat' row"):
        sizing.parse_show(text, GROUPS)


def test_garbled_number_fails():
    text = small_text().replace("0.947233", "0.94x233")
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.parse_show(text, GROUPS)


def test_figure_printed_twice_fails():
    text = small_text().replace("vsg_high = 1.700000e+00", "vsg_high = 1.700000e+00\nvsg_low = 1.5")
    with pytest.raises(sizing.SizingError, match="line 18: vsg_low printed twice"):
        sizing.parse_show(text, GROUPS)


def test_garbled_figure_fails():
    text = small_text().replace("1.700000e+00", "1.7x")
    with pytest.raises(sizing.SizingError, match="small.out line 17: vsg_high: '1.7x' is not"):
        sizing.parse_show(text, GROUPS, where="small.out")


def test_short_row_fails():
    text = small_text().replace("           1.44838e-06", "")
    with pytest.raises(sizing.SizingError, match="'id' values"):
        sizing.parse_show(text, GROUPS)


def test_wrong_device_count_fails():
    with pytest.raises(sizing.SizingError, match="expected 5"):
        sizing.parse_show(small_text(), {"xlow": 5, "xhigh": 4})


def test_unknown_group_fails():
    with pytest.raises(sizing.SizingError, match="unknown groups: xlow"):
        sizing.parse_show(small_text(), {"xhigh": 4})


def test_group_without_mismatch_fails():
    devices = {"id": np.full(8, 1e-6), "vth": np.full(8, 0.94),
               "gm": np.full(8, 3e-6), "vdsat": np.full(8, 0.5)}
    with pytest.raises(sizing.SizingError, match="without mismatch"):
        sizing.point(devices, 1.0, 6.0, "1 uA", 1.55)


# ---- Pelgrom fit -----------------------------------------------------

def synthetic(a_vt, a_beta, seed=3, count=2000):
    """Points of single devices whose current follows dVT at a known slope."""
    rng = np.random.default_rng(seed)
    points = []
    for w, l in ((0.6, 3.0), (1.0, 6.0), (2.5, 12.0)):
        for vsg, slope in ((1.4, 4.2), (1.7, 2.6)):
            area = w * l
            shift = rng.normal(0, a_vt / math.sqrt(area), count)
            beta = rng.normal(0, a_beta / math.sqrt(area), count)
            current = 1e-6 * (1 - slope * shift + beta)
            devices = {"id": current, "vth": 0.94 + shift,
                       "gm": current * slope * 0.92, "vdsat": np.full(count, 0.5)}
            points.append(sizing.point(devices, w, l, "fixed", vsg))
    return points


def test_fit_recovers_known_coefficients():
    fit = sizing.fit_pelgrom(synthetic(0.012, 0.01))
    assert fit.a_vt == pytest.approx(0.012, rel=0.03)
    assert fit.a_beta == pytest.approx(0.01, rel=0.05)
    assert fit.optimum_overdrive() == pytest.approx(2 * fit.a_vt / fit.a_beta)


def test_fit_without_beta_term_never_divides():
    fit = sizing.fit_pelgrom(synthetic(0.012, 0.0))
    assert fit.a_beta < 1e-9
    fit.a_beta = 0.0
    assert fit.optimum_overdrive() is None
    assert sizing.unit_sigma(fit, 3.0, 6.0) == pytest.approx(3.0 * fit.a_vt / math.sqrt(6.0))


def test_slope_not_gm_sets_the_sigma():
    point = synthetic(0.012, 0.0)[2]
    assert point.sensitivity == pytest.approx(4.2, rel=0.01)
    assert point.gm_over_i == pytest.approx(4.2 * 0.92, rel=0.01)


def test_fit_needs_two_areas():
    points = [p for p in synthetic(0.012, 0.01) if p.w == 1.0] * 2
    with pytest.raises(sizing.SizingError, match="two or more gate areas"):
        sizing.fit_pelgrom(points)


# ---- linearity -------------------------------------------------------

def weights_with(errors):
    weights = np.array(sizing.UNITS)
    for branch, error in errors.items():
        weights[branch] += error
    return weights


def test_ideal_weights_are_linear():
    result = linearity.report(sizing.UNITS)
    assert result["inl_max_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["dnl_max_lsb"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, second, code", [(0.4, -0.2, 96), (0.2, -0.4, 816)])
def test_worst_dnl_code_in_both_orders(first, second, code):
    result = linearity.report(weights_with({5: first, 50: second}))
    assert result["dnl_code"] == code
    assert result["dnl_max_lsb"] == pytest.approx(max(abs(first), abs(second)), rel=0.01)


@pytest.mark.parametrize("first, last, code", [(0.6, 0.3, 16), (0.3, 0.6, 1007)])
def test_worst_inl_code_in_both_orders(first, last, code):
    # first and last thermometer branches high: the end-point line tilts up
    result = linearity.report(weights_with({0: first, 62: last}))
    lsb = (1023 + first + last) / 1023
    by_hand = {16: (16 + first) / lsb - 16, 1007: (1007 + first) / lsb - 1007}
    assert result["inl_code"] == code
    assert result["inl_max_lsb"] == pytest.approx(abs(by_hand[code]), rel=1e-9)


def test_inl_by_hand_for_one_branch():
    # one thermometer branch 0.5 LSB high: every code from 16 on is lifted
    levels = linearity.transfer(weights_with({0: 0.5}))
    inl, dnl = linearity.inl_dnl(levels)
    lsb = 1023.5 / 1023
    assert inl[16] == pytest.approx(16.5 / lsb - 16)
    assert dnl[15] == pytest.approx(16.5 / lsb - 15 / lsb - 1)


def test_weights_of_the_wrong_count_fail():
    with pytest.raises(linearity.LinearityError, match="67 entries"):
        linearity.transfer(np.ones(66))


def test_weights_with_nan_fail():
    weights = np.array(sizing.UNITS)
    weights[3] = np.nan
    with pytest.raises(linearity.LinearityError, match="finite"):
        linearity.transfer(weights)


# ---- yield and row pass ----------------------------------------------

def test_row_pass_at_the_target_yield():
    hand = 0.995 ** 30 + 30 * 0.995 ** 29 * 0.005
    assert sizing.row_pass(0.005) == pytest.approx(hand)
    assert sizing.row_pass(0.005) >= 0.99
    assert sizing.row_pass(0.0051) < 0.99


def test_joint_pass_reduces_to_one_row():
    assert sizing.joint_row_pass(0.01, 0.0, 0.0) == pytest.approx(sizing.row_pass(0.01))
    assert sizing.joint_row_pass(0.0, 0.01, 0.0) == pytest.approx(sizing.row_pass(0.01))


def test_joint_pass_allows_one_fail_of_each_row():
    both = sizing.joint_row_pass(0.01, 0.01, 0.0)
    assert both > sizing.row_pass(0.02)
    assert both < sizing.row_pass(0.01)


def test_bad_probability_fails():
    with pytest.raises(sizing.SizingError):
        sizing.row_pass(1.2)
    with pytest.raises(sizing.SizingError):
        sizing.joint_row_pass(0.6, 0.6, 0.0)


def test_target_just_past_the_row_probability_flips_the_decision():
    sigma = sizing.sigma_target(trials=TRIALS, seed=5, steps=18)
    assert sizing.meets(sizing.yields(sigma, TRIALS, 5))
    assert not sizing.meets(sizing.yields(sigma + 1e-5, TRIALS, 5))
    probability = sizing.yields(sigma, TRIALS, 5).row_pass()["both"]
    assert sizing.meets(sizing.yields(sigma, TRIALS, 5), probability)
    assert not sizing.meets(sizing.yields(sigma, TRIALS, 5), probability + 1e-6)


def test_yield_falls_with_sigma():
    low = sizing.yields(0.015, TRIALS, 2)
    high = sizing.yields(0.022, TRIALS, 2)
    assert low.inl > high.inl
    assert low.dnl >= high.dnl


# ---- hand figures ----------------------------------------------------

def test_inl_model_against_brownian_bridge():
    model = sizing.sigma_for_yield(0.99, "inl", TRIALS, 4, steps=16)
    assert model == pytest.approx(sizing.bridge_sigma(0.99), rel=0.05)


def test_dnl_model_against_major_carries():
    model = sizing.sigma_for_yield(0.99, "dnl", TRIALS, 4, steps=16)
    assert model == pytest.approx(sizing.carry_sigma(0.99), rel=0.05)


def test_van_den_bosch_formula():
    c = 2.807033768
    assert sizing.vdb_sigma(0.995, bits=10, inl=0.5) == pytest.approx(1 / (2 * c * 32), rel=1e-6)
    model = sizing.sigma_for_yield(0.99, "inl", TRIALS, 4, steps=16)
    ratio = model / sizing.vdb_sigma(0.99)
    assert ratio == pytest.approx(sizing.expected_vdb_ratio(0.99), rel=0.05)


def test_kolmogorov_quantile():
    assert sizing.kolmogorov_quantile(0.995) == pytest.approx(math.sqrt(math.log(400) / 2), rel=1e-4)


# ---- bins and unit ---------------------------------------------------

MODELS = """\
.model phv_model.29 pmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ rdwmin = 0 rswmin = 0
.model phv_model.36 pmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 7.5E-7
+ wmax = 1E-6 version = 4.5
+ rdwmin = 0 rswmin = 0
"""


@pytest.fixture
def bins(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(MODELS)
    return sizing.model_bins(path)


def test_bins_parse(bins):
    assert bins == [(4.0, 8.0, 1.0, 3.0), (4.0, 8.0, 0.75, 1.0)]


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.model_bins(tmp_path / "none.spice")


def test_model_file_without_bins_fails(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(".model other.1 pmos\n+ level = 54\n")
    with pytest.raises(sizing.SizingError, match="no bin"):
        sizing.model_bins(path)


def test_bin_edge_is_refused(bins):
    assert sizing.bin_of(1.0, 6.0, bins) is None
    assert sizing.bin_of(1.005, 6.0, bins) == 0
    assert sizing.bin_of(0.995, 6.0, bins) == 1


def test_unit_leaves_the_bin_edge(bins):
    fit = sizing.Fit(a_vt=0.012, a_vt_se=0.0, a_beta=0.0, points=12)
    unit = sizing.derive_unit(fit, 3.2, 0.018, bins)
    assert (unit.w, unit.l) == (1.005, 6.03)
    assert unit.bound_by == "area"


def test_tighter_target_grows_the_unit(bins):
    fit = sizing.Fit(a_vt=0.012, a_vt_se=0.0, a_beta=0.0, points=12)
    floor = sizing.derive_unit(fit, 3.2, 0.0160, bins)
    grown = sizing.derive_unit(fit, 3.2, 0.0150, bins)
    assert floor.area < sizing.MIN_AREA * 1.02
    assert grown.area > floor.area
    assert grown.sigma <= 0.0150
    assert grown.bound_by == "sigma"
