# ----------------------------------------------------------------------
# array_netlist.py
# writes the dac10_array schematic
# ----------------------------------------------------------------------

import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))

from transistorgrid.array import BINARY_SLOTS  # noqa: E402
THERMO, BITS = 63, 4
MODEL = "sky130_fd_pr__pfet_g5v0d10v5"


def netlist():
    with open(os.path.join(HERE, "unit.toml"), "rb") as handle:
        unit = tomllib.load(handle)
    sizes = [16] * THERMO + [1 << bit for bit in range(BITS)]
    branches = [f"BR{index}" for index in range(len(sizes))]
    lines = ["* ----------------------------------------------------------------------",
             "* dac10_array.spice",
             "* current-source array, written by array_netlist.py",
             "* ----------------------------------------------------------------------",
             "",
             "* Units of the dummy ring have drain, gate and source on VDD and are",
             "* not listed. The free slot of the binary sites shares its gate bar",
             "* with a bit 2 unit, so its gate is on VBP and its drain on VDD.",
             "",
             ".subckt dac10_array VDD VBP " + " ".join(branches)]
    for branch, size in zip(branches, sizes):
        for index in range(size):
            lines.append(f"XM{branch}_{index} {branch} VBP VDD VDD {MODEL} "
                         f"W={unit['w']:g} L={unit['l']:g}")
    free = sum(slot is None for site in BINARY_SLOTS for slot in site)
    for index in range(free):
        lines.append(f"XMDUMMY_{index} VDD VBP VDD VDD {MODEL} W={unit['w']:g} L={unit['l']:g}")
    lines.append(".ends dac10_array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "dac10_array.spice")
    with open(path, "w") as handle:
        handle.write(netlist())
