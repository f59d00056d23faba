# ----------------------------------------------------------------------
# array_netlist.py
# writes the dac10_array schematic
# ----------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)

import build  # noqa: E402

HEADER = ["* ----------------------------------------------------------------------",
          "* dac10_array.spice",
          "* current-source array, written by array_netlist.py",
          "* ----------------------------------------------------------------------",
          "",
          "* Units of the dummy ring have drain, gate and source on VDD and are",
          "* not listed. The free slot of the binary sites shares its gate bar",
          "* with a bit 2 unit, so its gate is on VBP and its drain on VDD.",
          ""]


def netlist():
    """The subcircuit of the array as the library draws it for dac10."""
    array, _ = build.dac10_array()
    return array.spice(HEADER)


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "dac10_array.spice")
    with open(path, "w") as handle:
        handle.write(netlist())
