# ----------------------------------------------------------------------
# test_array_report.py
# array report parsers, column windows and hand figure
# ----------------------------------------------------------------------

import importlib.util
import os
import shlex
import sys

import klayout.db as kdb
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
LOG = os.path.join(CASES, "array_report_weight.out")
RES = os.path.join(CASES, "array_report_flat.res.txt")
BENCH = os.path.join(ROOT, "benches", "array_report.py")

SPEC = importlib.util.spec_from_file_location("array_report", BENCH)
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

PITCH = 14450
LAST = 15

SIM = ("weight tt: branch_dev_lsb=0.000408, worst_branch=30, bit0_error_lsb=-0.00083, "
       "bit1_error_lsb=-0.001624, bit2_error_lsb=-0.002084, bit3_error_lsb=-0.00013, "
       "branch_mean_ua=15.854, array_current_ma=1.0136, reference_vsg_v=1.5634, "
       "vdd_drop_mv=0.6129, branch_cvss_sum_ff=26.193, branch_cvss_max_ff=3.4872, vbp_cvss_ff=0\n"
       "row branch_weight, met: 0.000408 LSB (at most 0.02) at tt\n"
       "Not a sign-off. Extracted netlists\n")

TECH = """\
extract
 style ngspice variants (),(hrhc)
 variants (),(hrhc)
 lambda 1E6
variants ()
 resist (allm3)/metal3   47
 resist (allm4)/metal4   47
 contact mvpdc,mvpsc     585000
variants (hrhc)
 resist (allm4)/metal4   56
 contact mvpdc,mvpsc     840000
variants *
 resist blocktypes       None
 end
"""


def text(path):
    with open(path) as handle:
        return handle.read()


@pytest.fixture
def pieces():
    supply, voltages = report.parse_log(text(LOG))
    nodes, _ = report.parse_res(text(RES))
    return report.join(supply, voltages, nodes)


# ---- parsers ---------------------------------------------------------

def test_log_fixture():
    supply, voltages = report.parse_log(text(LOG))
    assert supply == 3.3
    assert len(voltages) == 12
    assert voltages["vdd__label7xn2"] == pytest.approx(3.2999)


def test_res_fixture():
    nodes, devices = report.parse_res(text(RES))
    assert nodes["label7x"] == (-3288, 8959)
    assert nodes["label7x.n7"] == (46239, 9093)
    assert len(devices) == 2
    assert devices[0]["gate"] == "label6x.t4"


def test_join(pieces):
    found, net = pieces
    assert net == "label7x"
    by_node = {piece.node: piece for piece in found}
    assert by_node["vdd__label7xn3"].x == 2889 * 5
    assert by_node["vdd__label7xt0"].kind == "t"
    assert by_node["vdd__label7xn2"].drop == pytest.approx(1e-4)


def test_sim_output():
    figures, rows = report.parse_sim(SIM, "tt")
    assert figures["array_current_ma"] == 1.0136
    assert figures["worst_branch"] == 30
    assert rows == {"branch_weight": "met"}


def test_tech_nominal_variant():
    values = report.parse_tech(TECH)
    assert values == {"metal_sheet": 47.0, "source_contact": 585000.0}


def test_unit_sources(pieces):
    found, net = pieces
    _, devices = report.parse_res(text(RES))
    assert [piece.rnode for piece in report.unit_sources(devices, net, found)] == ["label7x.t0"]


# ---- column windows --------------------------------------------------

@pytest.mark.parametrize("column, kind, inside", [
    (0, "n", ["vdd__label7xn2", "vdd__label7xn3"]),
    (LAST, "n", ["vdd__label7xn6", "vdd__label7xn7"]),
    (0, "t", ["vdd__label7xt0"]),
    (LAST, "t", ["vdd__label7xt2"]),
])
def test_window_edges(pieces, column, kind, inside):
    found, _ = pieces
    chosen = report.window(found, column * PITCH, (column + 1) * PITCH, kind)
    assert sorted(piece.node for piece in chosen) == inside


def test_window_means(pieces):
    found, _ = pieces
    first = report.mean_drop(report.window(found, 0, PITCH, "n"), "column 0")
    last = report.mean_drop(report.window(found, LAST * PITCH, (LAST + 1) * PITCH, "n"), "last")
    assert (first, last) == (pytest.approx(1.5e-4), pytest.approx(3.5e-4))


def test_unit_against_layout():
    nodes, _ = report.parse_res(text(RES))
    assert report.check_unit(nodes, kdb.Box(-16500, 0, 231300, 1))["share"] > 0.95
    with pytest.raises(report.ReportError, match="the unit is not 5 nm"):
        report.check_unit(nodes, kdb.Box(-16500, 0, 500000, 1))


# ---- hand figure and ratio -------------------------------------------

def test_hand_drop():
    # 1 mA into 0.05 ohm / 50 um, L = 100 um: the integral from 10 to 90 is 80 - 40 um
    assert report.hand_drop(1e-3, 0.05, 50, 100, 10, 90) == pytest.approx(4e-5)


@pytest.mark.parametrize("ratio", [0.7001, 1.3999])
def test_ratio_inside(ratio):
    assert report.check_ratio(ratio * 1e-4, 1e-4, "case") == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.6999, 1.4001, -1.0, 2.0, 0.5])
def test_ratio_outside(ratio):
    with pytest.raises(report.ReportError, match="outside 0.7 to 1.4"):
        report.check_ratio(ratio * 1e-4, 1e-4, "case")


# ---- failures --------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(report.ReportError, match="no ngspice output at .*weight.log"):
        report.read_text(tmp_path / "weight.log", "ngspice output")


def test_unparsable_number():
    garbled = text(LOG).replace("3.299800000000e+00", "3.2998x")
    with pytest.raises(report.ReportError, match=r"line 21: v\(xdut.vdd__label7xn3\): '3.2998x' is not a number"):
        report.parse_log(garbled)


def test_garbled_line():
    garbled = text(LOG).replace("v(xdut.vdd__label7xn3) = ", "v(xdut.vdd__label7xn3) ")
    with pytest.raises(report.ReportError, match="line 21: .* is not 'v\\(xdut.vdd__NODE\\)"):
        report.parse_log(garbled)


def test_garbled_rnode():
    garbled = text(RES).replace('"label7x.n4" 0 25.6 2890', '"label7x.n4" 0 25.6 2,890')
    with pytest.raises(report.ReportError, match="line 10: '2,890' is not a number"):
        report.parse_res(garbled)


def test_node_missing_from_res():
    supply, voltages = report.parse_log(text(LOG))
    nodes, _ = report.parse_res(text(RES))
    del nodes["label7x.n6"]
    with pytest.raises(report.ReportError, match="vdd__label7xn6 has no rnode"):
        report.join(supply, voltages, nodes)


def test_missing_figure():
    with pytest.raises(report.ReportError, match="printed no array_current_ma at tt"):
        report.parse_sim(SIM.replace("array_current_ma=1.0136, ", ""), "tt")


def test_unparsable_figure():
    with pytest.raises(report.ReportError, match="vdd_drop_mv: '0.61x' is not a number"):
        report.parse_sim(SIM.replace("0.6129", "0.61x"), "tt")


def test_no_figures():
    with pytest.raises(report.ReportError, match="printed no weight figures at ss"):
        report.parse_sim("row branch_weight, met: 0.0004 LSB\n", "ss")


def test_failed_run(tmp_path):
    script = "import sys; print('weight: ngspice failed'); sys.exit(3)"
    failing = f"{shlex.quote(sys.executable)} -c {shlex.quote(script)}"
    with pytest.raises(report.ReportError, match="at tt failed with exit status 3: .*ngspice"):
        report.run_corner(failing, "tt", tmp_path)


def test_failure_reason(tmp_path):
    script = ("import sys; print('weight tt: ngspice failed; see " + str(report.ROOT) +
              "/build/weight.log'); sys.exit(1)")
    with pytest.raises(report.RunFailure) as failure:
        report.run_corner(f"{shlex.quote(sys.executable)} -c {shlex.quote(script)}", "tt", tmp_path)
    assert failure.value.reason == "ngspice failed"


def test_missing_tool(tmp_path):
    with pytest.raises(report.ReportError, match="no-such-signoff is not on the PATH"):
        report.run_corner("no-such-signoff", "tt", tmp_path)


def test_tech_without_metal():
    with pytest.raises(report.ReportError, match="0 nominal resist lines of allm4"):
        report.parse_tech(TECH.replace("(allm4)", "(allm9)"))
