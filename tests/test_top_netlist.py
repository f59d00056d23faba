# ----------------------------------------------------------------------
# test_top_netlist.py
# dac10 schematic against its generator and the plan's ports
# ----------------------------------------------------------------------

import os
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "designs", "dac10"))

import top_netlist  # noqa: E402


def lines():
    text = open(os.path.join(ROOT, "designs", "dac10", "dac10.spice")).read()
    return text.replace("\n+", "").splitlines()


def test_committed_schematic_is_generated():
    assert open(os.path.join(ROOT, "designs", "dac10", "dac10.spice")).read() == top_netlist.netlist()


def test_ports_of_the_plan():
    head = next(line for line in lines() if line.startswith(".subckt dac10 "))
    ports = head.split()[2:]
    assert ports[:5] == ["VDD", "VSS", "IREF", "IOUTP", "IOUTN"]
    assert ports[5:] == [f"SWP{k}" for k in range(67)] + [f"SWN{k}" for k in range(67)]


def test_one_cell_a_branch_and_no_multiplier():
    cells = [line.split()[-1] for line in lines() if line.startswith("XSW")]
    assert cells == ["sw_cell"] * 63 + ["sw_bit0", "sw_bit1", "sw_bit2", "sw_bit3"]
    assert not any(" m=" in line.lower() for line in lines())
    branches = [line.split()[3] for line in lines() if line.startswith("XSW")]
    assert branches == [f"BR{k}" for k in range(67)]
