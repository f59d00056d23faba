#!/usr/bin/env python3
# ----------------------------------------------------------------------
# linearity_deck.py
# writes the linearity bench of dac10
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dc_deck  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
DECK     = ROOT / "benches" / "linearity.sp"
BRANCHES = 67
LOAD     = 250
HALF     = 512e-6
TABLE    = "weights.txt"


def instance(count):
    """XDUT of dac10 with every gate on its own behavioural source."""
    words = (["vsup", "0", "iref", "ioutp", "ioutn"]
             + [f"swp{k}" for k in range(count)] + [f"swn{k}" for k in range(count)] + ["dac10"])
    return dc_deck.load_module("dac10_top_netlist", "top_netlist.py").wrapped(words, "XDUT")


def gates(count):
    """Branch k on IOUTP at index k, every other branch on IOUTN."""
    lines = []
    for k in range(count):
        lines += [f"BSWP{k} swp{k} 0 V = abs(v(idx) - {k}) < 0.5 ? 0 : v(vsup)",
                  f"BSWN{k} swn{k} 0 V = abs(v(idx) - {k}) < 0.5 ? v(vsup) : 0"]
    return lines


def deck(count=BRANCHES):
    lines = ["linearity of dac10, one branch on IOUTP at each point",
             "* ----------------------------------------------------------------------",
             "* linearity.sp",
             "* branch weights by an index sweep, written by linearity_deck.py",
             "* ----------------------------------------------------------------------",
             "",
             "* Point k of the index sweep steers branch k to IOUTP and the other 66",
             "* to IOUTN, so the total is steered, never switched off. Both outputs",
             "* are held at the voltage that 250 ohm gives at half scale. The currents",
             f"* go to {TABLE} at 13 digits, which echo would cut to 6.",
             "",
             f".param vout = {LOAD * HALF:g}",
             ".param iref = 16u",
             "",
             "* At the default pivrel of 1e-3 the solves of some extractions are not",
             "* accurate enough for Newton, which then stalls at switching points and",
             "* falls back to gmin stepping, 50 s a point on one tt extraction against",
             "* 2.6 s at 0.01.",
             ".options pivrel=0.01",
             "",
             "* ---- supply, sink and outputs ----------------------------------------",
             "VDD      vsup   0      DC {vdd}",
             "VIDX     idx    0      DC 0"]
    lines += instance(count)
    lines += ["VSINK    iref   sink   DC 0", "ISINK    sink   0      DC {iref}",
              "RSINK    sink   0      62.5Meg", "CSINK    sink   0      50f",
              "VOUTP    ioutp  0      DC {vout}",
              "VOUTN    ioutn  0      DC {vout}"]
    lines += ["", "* ---- gate drivers ---------------------------------------------------"]
    lines += gates(count)
    lines += ["", ".control",
              "set num_threads=1",
              f"dc VIDX 0 {count - 1} 1",
              "let wp = i(voutp)",
              "let wn = i(voutn)",
              "let isup = i(vdd)",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {TABLE} wp wn isup",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    DECK.write_text(deck())
    print(f"linearity_deck: wrote {DECK.relative_to(ROOT)}", file=sys.stderr)
