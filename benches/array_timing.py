#!/usr/bin/env python3
# ----------------------------------------------------------------------
# array_timing.py
# ngspice time of dac10_array, schematic against rc
# ----------------------------------------------------------------------

import os
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from transistorgrid import ngspice                     # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parent.parent
BUILD     = ROOT / "build" / "ci_budget"
SCHEMATIC = ROOT / "designs" / "dac10" / "dac10_array.spice"
EXTRACTED = ROOT / "build" / "signoff" / "dac10" / "netlists" / "dac10_array.spice"
UNIT      = ROOT / "designs" / "dac10" / "unit.toml"
MODEL     = "sky130_fd_pr__pfet_g5v0d10v5"
VDD       = 3.3
IREF      = 16e-6
POINTS    = 67
BRANCHES  = 67

# the pins sweep over 0.33 V below VDD - 1 V, one point a branch as in the
# linearity bench
START     = VDD - 1.2
STEP      = 0.005
PRINTED   = ("i(vb0)[0]", "i(vb0)[66]")


class TimingError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------

def deck(netlist):
    with open(UNIT, "rb") as handle:
        unit = tomllib.load(handle)
    pins = " ".join(f"br{index}" for index in range(BRANCHES))
    lines = [f"array timing: {POINTS}-point dc sweep of dac10_array",
             f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
             f'.include "{netlist}"',
             ".options klu",
             f"VDD vdd 0 {VDD}",
             f"IREF vbp 0 {IREF}",
             f"VPIN pin 0 {START}"]
    lines += [f"XREF{index} vbp vbp vdd vdd {MODEL} W={unit['w']:g} L={unit['l']:g}"
              for index in range(16)]
    lines += [f"VB{index} br{index} pin 0" for index in range(BRANCHES)]
    lines += [f"XDUT vdd vbp {pins} dac10_array",
              ".control",
              "set num_threads=1",
              f"dc VPIN {START:.4f} {START + STEP * (POINTS - 1):.4f} {STEP}",
              "print i(VB0)[0] i(VB0)[66]",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(name, netlist):
    if not Path(netlist).is_file():
        raise TimingError(f"no netlist at {netlist}; run signoff first")
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(Path(netlist).resolve())
    start = time.monotonic()
    try:
        log = ngspice.run(folder, text, name="sweep")
        seconds = time.monotonic() - start
        found = ngspice.values(log.read_text(), PRINTED, where=str(log))
    except ngspice.NgspiceError as error:
        raise TimingError(f"the {name} sweep: {error}") from None
    return seconds, [found[probe] for probe in PRINTED]


def main():
    times = {}
    for name, netlist in (("schematic", SCHEMATIC), ("rc", EXTRACTED)):
        seconds, currents = run(name, netlist)
        times[name] = seconds
        print(f"{name:<9} {POINTS} points {seconds:7.1f} s  "
              f"I(BR0) {currents[0] * 1e6:.4f} to {currents[1] * 1e6:.4f} uA")
    print(f"rc slowdown {times['rc'] / times['schematic']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except TimingError as error:
        sys.exit(f"array_timing: {error}")
