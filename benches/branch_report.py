#!/usr/bin/env python3
# ----------------------------------------------------------------------
# branch_report.py
# branch nets of the binary cells against a thermometer branch
# ----------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rst import commit, paragraph, table                   # noqa: E402
from transistorgrid import ngspice                         # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

REPORT   = ROOT / "doc" / "branches.rst"
RUNS     = ROOT / "build" / "branch_report"
COMMAND  = "make branch-report"
CELLS    = ("dac10_bias", "cs_quarter", "sw_cell", "sw_bit0", "sw_bit1", "sw_bit2", "sw_bit3")
BITS     = (1, 2, 4, 8)
MODEL    = "sky130_fd_pr__pfet_g5v0d10v5"
UNIT     = "W=1.005 L=6.03"
OUTPUT_V = 0.256
NEEDED   = ["vdd", "br_t", "i_t", "gds", "id"] + [f"br_{b}" for b in BITS] + \
           [f"i_{b}" for b in BITS]


class ReportError(ValueError):
    pass


def fail(message):
    raise ReportError(message)


# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------

def deck():
    """Bias, one thermometer branch and the four binary branches at tt, outputs held."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set, so the models cannot be read")
    lines = ["binary branch nets against a thermometer branch",
             f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27"]
    lines += [f".include {ROOT / 'designs' / 'dac10' / (name + '.spice')}" for name in CELLS]
    lines += ["VDD vdd 0 3.3", "XBIAS vdd 0 iref vbp vbc dac10_bias", "ISINK iref 0 16u",
              f"VOUT out 0 {OUTPUT_V}", "VT out_t out 0"]
    lines += [f"XQ{index} vdd vbp br_t cs_quarter" for index in range(4)]
    lines += ["XSWT vdd vbc br_t 0 vdd out_t out sw_cell"]
    for bit, units in enumerate(BITS):
        lines.append(f"V{units} out_{units} out 0")
        lines += [f"XU{units}_{index} br_{units} vbp vdd vdd {MODEL} {UNIT}"
                  for index in range(units)]
        lines.append(f"XSW{units} vdd vbc br_{units} 0 vdd out_{units} out sw_bit{bit}")
    lines += [".control", "set num_threads=1", "op",
              'echo "RAW vdd $&v(vdd)"', 'echo "RAW br_t $&v(br_t)"', 'echo "RAW i_t $&i(VT)"',
              f'echo "RAW gds $&@m.xq0.xm1a.m{MODEL}[gds]"',
              f'echo "RAW id $&@m.xq0.xm1a.m{MODEL}[id]"']
    for units in BITS:
        lines += [f'echo "RAW br_{units} $&v(br_{units})"', f'echo "RAW i_{units} $&i(V{units})"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(text):
    try:
        return ngspice.values(text, NEEDED, raw=True, where="branches.log")
    except ngspice.NgspiceError as error:
        raise ReportError(str(error)) from None


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------

def figures(values):
    """Per bit: branch net, its offset from the thermometer net, and the weight error in LSB."""
    lsb = values["i_t"] / 16
    if lsb <= 0 or values["id"] == 0:
        fail("the thermometer branch carries no current")
    # output conductance over current of one M1 unit, per volt
    slope = abs(values["gds"] / values["id"])
    rows = []
    for units in BITS:
        offset = values[f"br_{units}"] - values["br_t"]
        simulated = values[f"i_{units}"] / lsb - units
        # a lower branch net is a larger VSD across M1, so more current
        hand = -units * slope * offset
        rows.append({"units": units, "net": values[f"br_{units}"], "offset": offset,
                     "simulated": simulated, "hand": hand})
    return rows, slope


def write(rows, slope, values, head):
    out = [".. " + "-" * 70, ".. branches.rst", ".. branch nets of the binary cells, written by "
           "make branch-report", ".. " + "-" * 70, ""]
    title = "dac10 binary branches"
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += paragraph(
        "Each binary branch has its own cascode and switch pair (sw_bit0 to sw_bit3), sized to "
        "the current density of the thermometer cell sw_cell, so that its branch net sits where "
        "a thermometer branch net sits and M1's output conductance gives every unit the same "
        "current. Below the least width of 0.42 um the length grows instead, which keeps the "
        "density but not the exact shape of the cascode.")
    out += paragraph(
        f"Every figure comes from ``{COMMAND}`` at commit {head}. It runs one operating point "
        "of the schematics of dac10_bias, one thermometer branch (four cs_quarter cells and "
        "sw_cell) and the four binary branches (1, 2, 4 and 8 M1 units with their cells) at "
        f"tt, 27 C and 3.3 V, with every output held at {OUTPUT_V} V and IREF an ideal 16 uA.")
    out += paragraph(
        f"The thermometer branch net sits at {values['br_t']:.4f} V. The following table gives "
        "the branch net of every binary branch, its offset from that of the thermometer branch, "
        "and the weight error in LSB against its ideal weight, simulated and by hand from the "
        f"offset through M1's output conductance ({100 * slope:.2f} % of its current per volt).")
    rows_text = [[f"bit {index}", f"{row['units']}", f"{row['net']:.4f}",
                  f"{1000 * row['offset']:+.1f}", f"{row['simulated']:+.5f}",
                  f"{row['hand']:+.5f}"] for index, row in enumerate(rows)]
    out += table(["Branch", "Units", "Net (V)", "Offset (mV)", "Error (LSB)", "Hand (LSB)"],
                 rows_text, [12, 10, 14, 14, 16, 16], f"Binary branch nets (commit {head})")
    out += paragraph(
        "The simulated error also holds the mismatch-free difference of the units' own "
        "surroundings, which the hand figure leaves out.")
    REPORT.write_text("\n".join(out).rstrip() + "\n")


def main():
    argparse.ArgumentParser(description="binary branch nets against a thermometer branch").parse_args()
    try:
        RUNS.mkdir(parents=True, exist_ok=True)
        try:
            log = ngspice.run(RUNS, deck(), name="branches")
        except ngspice.NgspiceError as error:
            raise ReportError(str(error)) from None
        values = read(log.read_text())
        rows, slope = figures(values)
        write(rows, slope, values, commit(ROOT, [REPORT], fail))
    except ReportError as error:
        print(f"branch_report: {error}", file=sys.stderr)
        return 1
    for index, row in enumerate(rows):
        print(f"branch_report: bit {index} net {row['net']:.4f} V, offset "
              f"{1000 * row['offset']:+.1f} mV, error {row['simulated']:+.5f} LSB "
              f"(hand {row['hand']:+.5f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
