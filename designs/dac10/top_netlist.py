# ----------------------------------------------------------------------
# top_netlist.py
# writes the dac10 schematic
# ----------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

THERMO = 63
BINARY = ["sw_bit0", "sw_bit1", "sw_bit2", "sw_bit3"]
BRANCHES = THERMO + len(BINARY)


def ports():
    return (["VDD", "VSS", "IREF", "IOUTP", "IOUTN"] + [f"SWP{k}" for k in range(BRANCHES)]
            + [f"SWN{k}" for k in range(BRANCHES)])


def wrapped(words, first):
    """SPICE lines of `words`, continued with '+' at about 100 characters."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def netlist():
    lines = ["* ----------------------------------------------------------------------",
             "* dac10.spice",
             "* dac10 analog core, written by top_netlist.py",
             "* ----------------------------------------------------------------------",
             ""]
    lines += wrapped(ports(), ".subckt dac10")
    lines += wrapped(["VDD", "VBP"] + [f"BR{k}" for k in range(BRANCHES)] + ["dac10_array"],
                     "XARRAY")
    lines.append("XBIAS VDD VSS IREF VBP VBC dac10_bias")
    for branch in range(BRANCHES):
        cell = "sw_cell" if branch < THERMO else BINARY[branch - THERMO]
        lines.append(f"XSW{branch} VDD VBC BR{branch} SWP{branch} SWN{branch} IOUTP IOUTN {cell}")
    lines.append(".ends dac10")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "dac10.spice")
    with open(path, "w") as handle:
        handle.write(netlist())
