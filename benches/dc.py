#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dc.py
# full scale, supply current and margins of dac10
# ----------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import headroom  # noqa: E402

LOG      = "run.log"
BRANCHES = 67
COMMON   = ("vdd", "ioutp", "isupply", "iref", "ioutp_dc", "ioutn_dc")
EACH     = ("br", "cn", "vdsat_m1_", "vdsat_m2_", "vdsat_m3_")


class DcError(ValueError):
    pass


def read(text, branches=BRANCHES):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] != ["RAW"]:
            continue
        if len(words) != 3:
            raise DcError(f"line {number}: expected 'RAW name value', got {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise DcError(f"line {number}: {words[1]} is not a number: {words[2]!r}") from None
        if not math.isfinite(value):
            raise DcError(f"line {number}: {words[1]} is {words[2]}")
        if words[1] in values:
            raise DcError(f"line {number}: {words[1]} printed twice")
        values[words[1]] = value
    needed = list(COMMON) + [f"{name}{index}" for index in range(branches) for name in EACH]
    missing = [name for name in needed if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise DcError(f"the deck printed no value for {shown}")
    return values


def figures(values, branches=BRANCHES):
    """Full scale and supply current in mA, and the smallest margin with its branch and device."""
    least = None
    for index in range(branches):
        point = {"vdd": values["vdd"], "ioutp": values["ioutp"],
                 "br": values[f"br{index}"], "cn": values[f"cn{index}"]}
        for device in headroom.DEVICES:
            point[f"vdsat_{device}"] = values[f"vdsat_{device}_{index}"]
        device, margin = headroom.smallest(headroom.margins(point))
        if least is None or margin < least[2]:
            least = (index, device, margin)
    if values["ioutp_dc"] <= 0:
        raise DcError(f"IOUTP carries {values['ioutp_dc']:g} A, so no branch is on")
    return {"ifs_ma": values["ioutp_dc"] * 1e3,
            "idd_ma": -values["isupply"] * 1e3,
            "margin_v": least[2]}, least


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / LOG
    else:
        print("dc: give the ngspice log or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        result, least = figures(read(path.read_text()))
    except (OSError, DcError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    print(f"dc: smallest margin on {least[1].upper()} of branch {least[0]}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
