#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dac10_timing.py
# ngspice transient time of dac10, schematic against rc
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from transistorgrid import ngspice                     # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

ROOT      = Path(__file__).resolve().parent.parent
BUILD     = ROOT / "build" / "ci_budget"
DESIGN    = ROOT / "designs" / "dac10"
SCHEMATIC = [DESIGN / name for name in ("dac10.spice", "dac10_array.spice", "dac10_bias.spice",
                                        "sw_cell.spice", "sw_bit0.spice", "sw_bit1.spice",
                                        "sw_bit2.spice", "sw_bit3.spice")]
EXTRACTED = [ROOT / "build" / "extracted" / "dac10.spice"]
VDD       = 3.3
IREF      = 16e-6
IREF_R    = 62.5e6
IREF_C    = 50e-15
LOAD      = 250
THERMO    = 63
BITS      = 4
PERIOD    = 10e-9
EDGE      = 100e-12
STEP      = 100e-12
CEILING   = 1e-9

# a ramp: each sample turns on four more thermometer branches and adds one LSB
CODES     = [65 * sample for sample in range(16)]
STOP      = PERIOD * len(CODES)
PRINTED   = ("i(voutp)[last]", "i(voutn)[last]")


class TimingError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------

def branch_on(code, branch):
    if branch < THERMO:
        return branch < code >> BITS
    return bool(code >> (branch - THERMO) & 1)


def source(name, node, levels):
    points = [(0.0, levels[0])]
    for sample in range(1, len(levels)):
        if levels[sample] != levels[sample - 1]:
            start = sample * PERIOD
            points += [(start, levels[sample - 1]), (start + EDGE, levels[sample])]
    points.append((STOP, levels[-1]))
    pairs = " ".join(f"{moment * 1e9:.1f}n {level:g}" for moment, level in points)
    return f"{name} {node} 0 PWL({pairs})"


def gates():
    lines = []
    for branch in range(THERMO + BITS):
        state = [branch_on(code, branch) for code in CODES]
        lines.append(source(f"VSWP{branch}", f"swp{branch}", [0 if on else VDD for on in state]))
        lines.append(source(f"VSWN{branch}", f"swn{branch}", [VDD if on else 0 for on in state]))
    return lines


def deck(netlists, fixed=True):
    branches = range(THERMO + BITS)
    pins = " ".join([f"swp{branch}" for branch in branches] + [f"swn{branch}" for branch in branches])
    lines = [f"dac10 timing: {len(CODES)} codes, one every {PERIOD * 1e9:g} ns",
             f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt']
    lines += [f'.include "{netlist}"' for netlist in netlists]

    # The rc netlist holds some 130k parasitics: keep the initial solution
    # out of the log and save only the output currents.
    lines += [".options klu",
              ".options noinit",
              f"VSUP vsup 0 {VDD}",
              f"IREF iref 0 {IREF}",
              f"RREF iref 0 {IREF_R:g}",
              f"CREF iref 0 {IREF_C:g}",
              "VOUTP ioutp outp 0",
              "VOUTN ioutn outn 0",
              f"ROUTP outp 0 {LOAD}",
              f"ROUTN outn 0 {LOAD}"]
    lines += gates()
    lines += [f"XDUT vsup 0 iref ioutp ioutn {pins} dac10",
              ".control",
              "set num_threads=1",
              "save i(voutp) i(voutn)",
              # with a loose ceiling ngspice still lands on every PWL corner
              f"tran {STEP * 1e12:g}p {STOP * 1e9:g}n 0 {(STEP if fixed else CEILING) * 1e12:g}p",
              "let last = length(time) - 1",
              "print i(voutp)[last] i(voutn)[last]",
              "rusage all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------

def environment():
    if "PDK_ROOT" not in os.environ:
        raise TimingError("PDK_ROOT is not set")
    return dict(os.environ, OMP_NUM_THREADS="1")


def version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, env=environment())
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise TimingError("ngspice -v gives no version line")


def run(name, netlists, fixed=True):
    for netlist in netlists:
        if not netlist.is_file():
            raise TimingError(f"no netlist at {netlist.relative_to(ROOT)}; "
                              "run signoff extract signoff/dac10.toml dac10 first")
    folder = BUILD / f"dac10_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    text = deck([netlist.resolve() for netlist in netlists], fixed)

    start = time.monotonic()
    try:
        log = ngspice.run(folder, text, name="tran")
        seconds = time.monotonic() - start
        output = log.read_text()
        found = ngspice.values(output, PRINTED, where=str(log))
    except ngspice.NgspiceError as error:
        raise TimingError(f"the {name} transient: {error}") from None

    points = re.search(r"^Accepted timepoints = (\d+)$", output, re.M)
    return seconds, int(points.group(1)) if points else None, [found[probe] for probe in PRINTED]


def main():
    print(version())
    times = {}
    runs = (("schematic", SCHEMATIC, True), ("rc", EXTRACTED, True), ("rc_breaks", EXTRACTED, False))
    for name, netlists, fixed in runs:
        seconds, points, currents = run(name, netlists, fixed)
        times[name] = seconds
        if points:
            steps = f"{points:5d} points {seconds / points * 1e3:7.2f} ms a point"
        else:
            steps = "no point count in the log"
        print(f"{name:<10} {seconds:7.1f} s  {steps}  "
              f"I(VOUTP) {currents[0] * 1e6:8.2f} uA  I(VOUTN) {currents[1] * 1e6:8.2f} uA")
    print(f"rc slowdown {times['rc'] / times['schematic']:.2f}, "
          f"{times['rc_breaks'] / times['schematic']:.2f} with the PWL corners as breakpoints alone")


if __name__ == "__main__":
    try:
        main()
    except TimingError as error:
        sys.exit(f"dac10_timing: {error}")
