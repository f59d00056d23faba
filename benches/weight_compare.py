#!/usr/bin/env python3
# ----------------------------------------------------------------------
# weight_compare.py
# linearity branch weights against the weight bench
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import linearity as bench                  # noqa: E402
import weight                              # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

BRANCHES  = bench.BRANCHES
THERMO    = bench.THERMO
UNITS     = bench.UNITS
PROBES    = [f"i(v{net.lower()})" for net in weight.NETS]
COMMIT    = re.compile(r"[0-9a-f]{7,40}")

# The pair at tt differs by 0.008 LSB at most (bit 1), while a swap of two binary
# branches moves each by 1 LSB or more and a thermometer branch shifted onto a
# binary one by 8 LSB or more. 0.1 LSB sits a decade clear of both.
DIFF_BAR  = 0.1
# The top runs the array at 1.6 mV more VSG (+0.5 %) and 0.16 V less VSD (-0.3 %)
# than the weight bench, so its mean is 0.2 % high. 1 % is twice the larger term
# and a factor of 2 lands 50 to 100 times beyond it.
RATIO_BAR = 0.01

LINEARITY_RUN = "signoff sim signoff/dac10_full.toml linearity --corner tt --samples 0"
WEIGHT_RUN    = "signoff sim signoff/dac10.toml weight --corner tt"
HEADER        = ("branch", "linearity_ua", "weight_ua", "linearity_lsb", "weight_lsb", "diff_lsb")


class CompareError(ValueError):
    pass


# ----------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------

def read_linearity(path):
    """Current into IOUTP with each branch alone steered there, in A."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    try:
        return bench.read(text)["wp"]
    except bench.LinearityBenchError as error:
        raise CompareError(f"{path}: {error}") from None


def read_weight(path):
    """Branch currents BR0 to BR66 printed in the weight bench's ngspice log, in A."""
    try:
        found = weight.read_output(path, PROBES)
    except weight.WeightError as error:
        raise CompareError(str(error)) from None
    return [found[probe] for probe in PROBES]


# ----------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------

def normalise(currents, name):
    """Branch currents in LSB of their own thermometer mean, and that mean in A."""
    if len(currents) != BRANCHES:
        raise CompareError(f"the {name} bench gives {len(currents)} branches, not {BRANCHES}")
    mean = math.fsum(currents[:THERMO]) / THERMO
    if not mean > 0:
        raise CompareError(f"the {name} bench gives a thermometer mean of {mean:.6g} A")
    return [UNITS * current / mean for current in currents], mean


def compare(linearity_currents, weight_currents):
    """Branch by branch difference in LSB, its worst branch, and the ratio of means.

    Thermometer branches are equal by design, so a swap among them leaves no
    trace here; only the binary bits and the boundary between the two groups
    are told apart. The first branch wins a tie.
    """
    ours, our_mean = normalise(linearity_currents, "linearity")
    theirs, their_mean = normalise(weight_currents, "weight")
    diffs = [first - second for first, second in zip(ours, theirs)]
    worst = max(range(BRANCHES), key=lambda k: (abs(diffs[k]), -k))
    return {"linearity_ua":   [current * 1e6 for current in linearity_currents],
            "weight_ua":      [current * 1e6 for current in weight_currents],
            "linearity_lsb":  ours,
            "weight_lsb":     theirs,
            "diff_lsb":       diffs,
            "worst_diff_lsb": abs(diffs[worst]),
            "worst_branch":   worst,
            "mean_ratio":     our_mean / their_mean}


def check(result):
    if not result["worst_diff_lsb"] <= DIFF_BAR:
        raise CompareError(f"branch {result['worst_branch']} differs by "
                           f"{result['worst_diff_lsb']:.4f} LSB between the benches, "
                           f"over the bar of {DIFF_BAR} LSB")
    if not abs(result["mean_ratio"] - 1) <= RATIO_BAR:
        raise CompareError(f"the thermometer means stand in a ratio of "
                           f"{result['mean_ratio']:.6f}, outside 1 +- {RATIO_BAR}")


# ----------------------------------------------------------------------
# output
# ----------------------------------------------------------------------

def figures(result):
    return [weight.figure("worst_diff_lsb", result["worst_diff_lsb"]),
            f"worst_branch = {result['worst_branch']}",
            weight.figure("mean_ratio", result["mean_ratio"])]


def write_table(path, result, commit):
    lines = [f"# written by benches/weight_compare.py from {LINEARITY_RUN} and {WEIGHT_RUN}, "
             f"commit {commit}", ",".join(HEADER)]
    for k in range(BRANCHES):
        lines.append(",".join([str(k)] + [f"{result[name][k]:.6f}" for name in HEADER[1:]]))
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise CompareError(f"cannot write {path}: {error.strerror}") from None


# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------

def run(args):
    if args.out and not args.commit:
        raise CompareError("--out needs --commit, the hash both runs were made at")
    if args.commit and not COMMIT.fullmatch(args.commit):
        raise CompareError(f"--commit '{args.commit}' is not a hash of 7 to 40 hex digits")
    result = compare(read_linearity(args.weights), read_weight(args.log))
    print("\n".join(figures(result)))
    check(result)
    if args.out:
        write_table(args.out, result, args.commit)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="linearity branch weights against the weight bench")
    parser.add_argument("weights", help="weights.txt of the linearity bench at tt")
    parser.add_argument("log", help="weight.log of the weight bench at tt")
    parser.add_argument("--out", help="CSV of both benches' normalised weights")
    parser.add_argument("--commit", help="short hash of the commit both runs were made at")
    try:
        run(parser.parse_args(argv))
    except CompareError as error:
        print(f"weight_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
