#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sweep_cells.py
# the array of dac10's groups at any unit size
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))

from transistorgrid import CentroidArray, Device, GuardRing, Router  # noqa: E402

DEVICE = "pfet_g5v0d10v5"
GROUPS = [16] * 63 + [1, 2, 4, 8]

# the smallest and the largest size of the sweep, signed off in CI
ENDS = ((0.42, 0.5), (5.0, 20.0))
NAME = re.compile(r"^sweep_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)$")


def name_of(w, l):
    return f"sweep_w{w:g}_l{l:g}".replace(".", "p")


def size_of(name):
    """(w, l) in um from a cell name such as sweep_w0p42_l0p5."""
    match = NAME.match(name)
    if match is None:
        raise ValueError(f"{name!r} is not a sweep cell name such as {name_of(*ENDS[0])}")
    return tuple(float(part.replace("p", ".")) for part in match.groups())


def array(w, l):
    """dac10's groups on the 16 x 16 grid at W = w, L = l, ringed and routed."""
    built = CentroidArray(unit=Device(DEVICE, w=w, l=l), groups=GROUPS, split=4, grid=(16, 16),
                          name=name_of(w, l)).place()
    GuardRing(built, kind="ntap")
    Router(built).route()
    return built


def header(name):
    return ["* " + "-" * 70,
            f"* {name}.spice",
            "* array of dac10's groups at one unit size, written by designs/sweep/sweep_cells.py",
            "* " + "-" * 70,
            ""]


def main():
    parser = argparse.ArgumentParser(description="write sweep arrays")
    parser.add_argument("--out", default="build/gds", help="folder of the GDS and placement reports")
    parser.add_argument("--spice", help="write the netlists into this folder instead")
    parser.add_argument("cells", nargs="*", default=[name_of(*size) for size in ENDS])
    args = parser.parse_args()
    for name in args.cells:
        try:
            built = array(*size_of(name))
        except ValueError as error:
            sys.exit(f"sweep_cells: {error}")
        if args.spice:
            path = built.write_spice(os.path.join(args.spice, f"{name}.spice"), header(name))
        else:
            path = built.write_gds(os.path.join(args.out, f"{name}.gds"))
        print(f"{built.summary()} -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
