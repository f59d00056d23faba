#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dc.py
# full scale, supply current and margins of dac10
# ----------------------------------------------------------------------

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
    needed = list(COMMON) + [f"{name}{index}" for index in range(branches) for name in EACH]
    try:
        return headroom.read(text, needed)
    except headroom.HeadroomError as error:
        raise DcError(str(error)) from None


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
