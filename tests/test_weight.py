# ----------------------------------------------------------------------
# test_weight.py
# branch weight bench, its parsers and two real runs
# ----------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
OUTPUT = os.path.join(CASES, "weight_op.out")
CAPS = os.path.join(CASES, "weight_caps.spice")
STANDIN = os.path.join(CASES, "weight_standin.spice")
BENCH = os.path.join(ROOT, "benches", "weight.py")

SPEC = importlib.util.spec_from_file_location("weight", BENCH)
weight = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(weight)

BITS = [1.0, 2.0, 4.0, 8.0]
PROBES = [f"i(v{net.lower()})" for net in weight.NETS] + ["v(vdd)", "v(vbp)"]

# tt lines of the header that signoff writes, with the kit under PDK_ROOT
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.temp 27
"""

CONFIG = """include = "signoff/dac10.limits.toml"

[[cell]]
name      = "dac10_array"
layout    = ""
schematic = "designs/dac10/dac10_array.spice"

[[bench]]
name    = "weight"
cell    = "dac10_array"
command = "build/venv/bin/python benches/weight.py"
"""


def thermo(changes):
    """63 branches of 16 with some moved, in LSB, and the four bits."""
    currents = [16.0] * 63
    for index, step in changes.items():
        currents[index] += step
    return currents + BITS


def output_text():
    with open(OUTPUT) as handle:
        return handle.read()


def figures(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


# ---- worst branch ----------------------------------------------------

def test_worst_branch_first():
    deviation, worst, lsb = weight.worst_deviation(thermo({0: 0.3, 1: -0.2, 2: -0.1}))
    assert (worst, lsb) == (0, pytest.approx(1.0))
    assert deviation == pytest.approx(0.3)


def test_worst_branch_last():
    deviation, worst, _ = weight.worst_deviation(thermo({60: -0.1, 61: -0.2, 62: 0.3}))
    assert worst == 62
    assert deviation == pytest.approx(0.3)


def test_worst_branch_below_the_mean():
    deviation, worst, _ = weight.worst_deviation(thermo({10: 0.2, 30: -0.5, 50: 0.3}))
    assert (worst, deviation) == (30, pytest.approx(0.5))


def test_tie_goes_to_the_first_branch():
    _, worst, _ = weight.worst_deviation(thermo({20: 0.25, 40: -0.25}))
    assert worst == 20


@pytest.mark.parametrize("step, past", [(0.0201, True), (0.0199, False)])
def test_deviation_about_the_bar(step, past):
    deviation, worst, _ = weight.worst_deviation(thermo({7: step, 8: -step}))
    assert worst == 7
    assert deviation == pytest.approx(step, rel=1e-9)
    assert (deviation > 0.02) == past


def test_lsb_follows_the_mean():
    currents = [value * 1e-6 for value in thermo({})]
    deviation, _, lsb = weight.worst_deviation(currents)
    assert lsb == pytest.approx(1e-6)
    assert deviation == pytest.approx(0.0, abs=1e-9)
    assert weight.bit_errors(currents, lsb) == pytest.approx([0.0] * 4, abs=1e-9)


def test_bit_errors():
    currents = [16.0] * 63 + [1.1, 2.0, 3.8, 8.0]
    assert weight.bit_errors(currents, 1.0) == pytest.approx([0.1, 0.0, -0.2, 0.0])


def test_unbiased_array_fails():
    with pytest.raises(weight.WeightError, match="not biased"):
        weight.worst_deviation([0.0] * 67)


def test_negative_residue_prints_as_zero():
    assert weight.figure("bit0_error_lsb", -1e-12) == "bit0_error_lsb = 0.000000"


# ---- ngspice output --------------------------------------------------

def test_output_parses():
    values = weight.read_output(OUTPUT, PROBES)
    assert values["i(vbr0)"] == pytest.approx(1.587661695069e-05)
    assert values["i(vbr66)"] == pytest.approx(7.938308475321e-06)
    assert values["v(vdd)"] == 3.3


def test_missing_output_fails(tmp_path):
    with pytest.raises(weight.WeightError, match="no ngspice output at"):
        weight.read_output(tmp_path / "weight.log", PROBES)


def read_log(folder, text):
    path = folder / "weight.log"
    path.write_text(text)
    return weight.read_output(path, PROBES)


def test_missing_current_fails(tmp_path):
    text = re.sub(r"^i\(vbr5\) = .*\n", "", output_text(), flags=re.M)
    with pytest.raises(weight.WeightError, match=r"weight.log holds no value for i\(vbr5\)"):
        read_log(tmp_path, text)


@pytest.mark.parametrize("word", ["1.58766.1e-05", "nan", "-inf", "1.5e-05x"])
def test_garbled_current_fails(tmp_path, word):
    text = re.sub(r"^i\(vbr12\) = .*$", f"i(vbr12) = {word}", output_text(), flags=re.M)
    with pytest.raises(weight.WeightError, match=r"weight.log line \d+: i\(vbr12\)"):
        read_log(tmp_path, text)


def test_current_printed_twice_fails(tmp_path):
    text = output_text() + "i(vbr3) = 1.0e-05\n"
    with pytest.raises(weight.WeightError, match="twice"):
        read_log(tmp_path, text)


def test_failing_ngspice_stops(tmp_path):
    with pytest.raises(weight.WeightError, match="ngspice failed"):
        weight.simulate(tmp_path, "broken\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n")


def test_missing_ngspice_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(weight.WeightError, match="not on the PATH"):
        weight.simulate(tmp_path, "title\n.end\n")


# ---- inputs ----------------------------------------------------------

def test_missing_variable_fails(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": CAPS, "SIGNOFF_NETLIST": CAPS}
    with pytest.raises(weight.WeightError, match="SIGNOFF_VDD not set"):
        weight.environment(env)


def test_missing_netlist_fails(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": CAPS, "SIGNOFF_VDD": "3.3",
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    with pytest.raises(weight.WeightError, match="SIGNOFF_NETLIST names .* not a file"):
        weight.environment(env)
    with pytest.raises(weight.WeightError, match="no netlist at"):
        weight.read_netlist(tmp_path / "cells.spice")


def test_unit_size_from_the_design():
    assert weight.unit_size() == (1.005, 6.03)


def test_pins_must_be_the_array_pins():
    weight.check_ports(list(reversed(weight.PINS)))
    with pytest.raises(weight.WeightError, match="missing BR66"):
        weight.check_ports(weight.PINS[:-1])
    with pytest.raises(weight.WeightError, match="unknown VSUBS"):
        weight.check_ports(weight.PINS + ["VSUBS"])


@pytest.mark.parametrize("text, value", [("1.5e-16", 1.5e-16), ("0.4f", 0.4e-15), ("1p", 1e-12),
                                         ("2meg", 2e6), ("1m", 1e-3), ("3fF", 3e-15)])
def test_cap_values_in_spice_numbers(tmp_path, text, value):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt dac10_array VDD BR0\nC1 BR0 untied_substrate {text}\n.ends\n")
    assert weight.read_netlist(path)["caps"] == [("br0", "untied_substrate", pytest.approx(value))]


# ---- branch capacitance ----------------------------------------------

def test_caps_to_ground_of_each_net():
    netlist = weight.read_netlist(CAPS)
    assert netlist["ports"] == ["VDD", "VBP", "BR0", "BR1", "BR10"]
    totals = weight.ground_caps(netlist["caps"], ["BR0", "BR1", "BR10"])
    assert {net: value * 1e15 for net, value in totals.items()} == \
        {"BR0": pytest.approx(0.40), "BR1": pytest.approx(0.52), "BR10": pytest.approx(0.90)}
    assert sum(totals.values()) * 1e15 == pytest.approx(1.82)
    assert max(totals.values()) * 1e15 == pytest.approx(0.90)
    assert weight.ground_caps(netlist["caps"], ["VBP"])["VBP"] * 1e15 == pytest.approx(0.65)


def test_caps_between_nets_are_left_out():
    caps = [("br0", "br1", 3e-15), ("br0__2", "vdd__label0xt2", 2e-15), ("br1", "untied_substrate", 1e-16)]
    totals = weight.ground_caps(caps, ["BR0", "BR1"])
    assert totals == {"BR0": 0.0, "BR1": pytest.approx(1e-16)}


def test_caps_with_no_ground_fail():
    with pytest.raises(weight.WeightError, match="reaches the ground node"):
        weight.ground_caps([("br0", "vdd", 1e-15), ("br1", "vdd", 1e-15)], ["BR0", "BR1"])


def test_net_without_caps_fails():
    with pytest.raises(weight.WeightError, match="no capacitor reaches BR1"):
        weight.ground_caps([("br0", "untied_substrate", 1e-15)], ["BR0", "BR1"])


def test_garbled_cap_value_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt dac10_array VDD BR0\nC1 BR0 untied_substrate 1.2.3f\n.ends\n")
    with pytest.raises(weight.WeightError, match="line 2: capacitor value"):
        weight.read_netlist(path)


def test_vdd_pieces_of_the_standin():
    pieces = weight.vdd_pieces(weight.read_netlist(STANDIN)["nodes"])
    assert len(pieces) == 67 and "vdd__40" in pieces


# ---- real runs -------------------------------------------------------

def run_bench(folder, netlist):
    header = folder / "header.spice"
    header.write_text(HEADER)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=netlist, SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, BENCH], env=env, capture_output=True, text=True)


def test_standin_run(tmp_path):
    # BR40 of the stand-in hangs on 100 ohm from VDD, so it is the weak branch and sets the drop
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit"
    result = run_bench(tmp_path, STANDIN)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["worst_branch"] == 40
    assert found["branch_dev_lsb"] > 0.05
    weak = found["branch_mean_ua"] * (1 - found["branch_dev_lsb"] / 16) * 1e-6
    assert found["vdd_drop_mv"] == pytest.approx(weak * 100 * 1e3, rel=1e-4)
    assert found["branch_cvss_sum_ff"] == pytest.approx(69.0)
    assert found["branch_cvss_max_ff"] == pytest.approx(3.0)
    assert found["vbp_cvss_ff"] == pytest.approx(5.0)
    assert "note:" not in result.stdout


def test_broken_netlist_run_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    with open(STANDIN) as handle:
        netlist.write_text(handle.read().replace("VBP VDD__7 VDD sky130_fd_pr__pfet_g5v0d10v5",
                                                 "VBP VDD__7 VDD sky130_fd_pr__pfet_none"))
    result = run_bench(tmp_path, str(netlist))
    assert result.returncode == 1
    assert "weight: ngspice failed" in result.stderr
    assert "branch_dev_lsb" not in result.stdout


def test_schematic_run_at_tt(tmp_path):
    # A schematic branch is 16 units like the diode, and carries a little
    # under 16 uA because it sees 1.0 V where the diode sees its VSG.
    config = tmp_path / "weight_unit_test.toml"
    config.write_text(CONFIG)
    result = subprocess.run(["signoff", "sim", str(config), "weight", "--corner", "tt",
                             "--schematic"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    line = re.search(r"^weight tt: (.*)$", result.stdout, re.M)
    assert line, result.stdout
    found = {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", line.group(1))}
    assert found["branch_dev_lsb"] == pytest.approx(0.0, abs=1e-6)
    for bit in range(4):
        assert found[f"bit{bit}_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert 15.5 < found["branch_mean_ua"] < 16.0
    assert found["array_current_ma"] == pytest.approx(1.023 * found["branch_mean_ua"] / 16, rel=1e-3)
    assert "vdd_drop_mv" not in found and "branch_cvss_sum_ff" not in found
