#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dc.py
# full scale, supply current and margins of dac10
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import headroom  # noqa: E402

BRANCHES = 67
COMMON   = ("vdd", "vbp", "ioutp", "isupply", "iref", "ioutp_dc", "ioutn_dc")
EACH     = ("br", "cn", "vdsat_m1_", "vdsat_m2_", "vdsat_m3_")


class DcError(headroom.HeadroomError):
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
            "margin_v": least[2],
            "ioutn_ua": values["ioutn_dc"] * 1e6,
            "vsg_v": values["vdd"] - values["vbp"]}, least


def main(argv=None):
    def compute(text):
        result, least = figures(read(text))
        return f"smallest margin on {least[1].upper()} of branch {least[0]}", result
    return headroom.run("dc", sys.argv[1:] if argv is None else argv, compute)


if __name__ == "__main__":
    sys.exit(main())
