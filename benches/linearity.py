#!/usr/bin/env python3
# ----------------------------------------------------------------------
# linearity.py
# INL and DNL of dac10 from the swept branch weights
# ----------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from transistorgrid import linearity, ngspice          # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

BRANCHES  = linearity.BRANCHES
THERMO    = linearity.THERMO
BINARY    = linearity.BINARY
CODES     = linearity.CODES
DNL_LIMIT = 0.5
INL_LIMIT = 1.0
UNITS     = 16
TABLE     = "weights.txt"
COLUMNS   = ("wp", "wn", "isup")


class LinearityBenchError(ValueError):
    pass


# ----------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------

def read(text, branches=BRANCHES):
    """IOUTP, IOUTN and supply current at each point of the index sweep, in A."""
    try:
        found = ngspice.table(text, COLUMNS, where=TABLE)
    except ngspice.NgspiceError as error:
        raise LinearityBenchError(str(error)) from None
    index = next(iter(found.values()))
    if index != [float(k) for k in range(branches)]:
        raise LinearityBenchError(f"{TABLE} holds {len(index)} sweep points, not the index "
                                  f"0 to {branches - 1} in steps of 1")
    series = {column: found[column] for column in COLUMNS}
    for k, weight in enumerate(series["wp"]):
        if not weight > 0:
            raise LinearityBenchError(f"branch {k} gives {weight:.6g} A into IOUTP when it is "
                                      "the one branch steered there")
    return series


# ----------------------------------------------------------------------
# independent end-point fit
# ----------------------------------------------------------------------

def code_level(weights, code):
    """Output of one code from its bits: the six upper bits count thermometer
    branches switched in order, the four lower bits pick the binary branches."""
    count = 0
    for bit in range(6):
        if (code >> (BINARY + bit)) & 1:
            count += 1 << bit
    parts = list(weights[:count])
    for bit in range(BINARY):
        if (code >> bit) & 1:
            parts.append(weights[THERMO + bit])
    return math.fsum(parts)


def endpoint_fit(weights):
    """Worst |INL| and |DNL| in LSB against the line through codes 0 and 1023."""
    if len(weights) != BRANCHES:
        raise LinearityBenchError(f"{len(weights)} branch weights, not {BRANCHES}")
    levels = [code_level(weights, code) for code in range(CODES)]
    first, last = levels[0], levels[-1]
    lsb = (last - first) / (CODES - 1)
    if not lsb > 0:
        raise LinearityBenchError("the full-scale code is not above the zero code")
    inl = dnl = 0.0
    for code in range(CODES):
        line = first + code * lsb
        inl = max(inl, abs(levels[code] - line) / lsb)
        if code:
            dnl = max(dnl, abs((levels[code] - levels[code - 1]) / lsb - 1.0))
    return inl, dnl


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------

def unit_sigma(weights):
    """Spread of the thermometer branches over their mean, scaled to one of 16 units, in %."""
    thermo = weights[:THERMO]
    mean = math.fsum(thermo) / THERMO
    spread = math.sqrt(math.fsum((w - mean) ** 2 for w in thermo) / (THERMO - 1))
    return 100 * spread / mean * math.sqrt(UNITS)


def figures(series):
    weights = series["wp"]
    found = linearity.report(weights)
    fit_inl, fit_dnl = endpoint_fit(weights)
    totals = [p + n for p, n in zip(series["wp"], series["wn"])]
    mean = math.fsum(weights[:THERMO]) / THERMO
    lsb = mean / UNITS
    result = {
        "dnl_max_lsb":    found["dnl_max_lsb"],
        "inl_max_lsb":    found["inl_max_lsb"],
        "dnl_pass":       1 if found["dnl_max_lsb"] <= DNL_LIMIT else 0,
        "inl_pass":       1 if found["inl_max_lsb"] <= INL_LIMIT else 0,
        "dnl_code":       found["dnl_code"],
        "inl_code":       found["inl_code"],
        "fit_dnl_lsb":    fit_dnl,
        "fit_inl_lsb":    fit_inl,
        "fit_diff_lsb":   max(abs(fit_inl - found["inl_max_lsb"]),
                              abs(fit_dnl - found["dnl_max_lsb"])),
        "unit_sigma_pct": unit_sigma(weights),
        "branch_mean_ua": mean * 1e6,
        "ifs_ma":         math.fsum(weights) * 1e3,
        "total_span_lsb": (max(totals) - min(totals)) / lsb,
        "supply_span_ua": (max(series["isup"]) - min(series["isup"])) * 1e6,
    }
    for bit in range(BINARY):
        result[f"bit{bit}_error_lsb"] = weights[THERMO + bit] / lsb - (1 << bit)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / TABLE
    else:
        print("linearity: give the weights file or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        result = figures(read(path.read_text()))
    except OSError as error:
        print(f"linearity: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except (LinearityBenchError, linearity.LinearityError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"linearity: worst DNL at code {result['dnl_code']}, worst INL at code {result['inl_code']}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if name != "fit_diff_lsb" else f"{name} = {value:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
