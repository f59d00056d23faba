#!/usr/bin/env python3
# ----------------------------------------------------------------------
# headroom.py
# saturation margins and tracking of one branch
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from transistorgrid import ngspice                     # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

LOG      = "run.log"
NEEDED   = ("vdd", "br", "cn", "ioutp", "vbc", "vbp", "vdsat_m1", "vdsat_m2", "vdsat_m3",
            "isupply", "iref", "ioutp_dc", "ioutn_dc",
            "ripple_vbc", "ripple_vbp", "ripple_out", "rc_iref", "rc_vbp")
DEVICES  = ("m1", "m2", "m3")


class HeadroomError(ValueError):
    pass


# ----------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------

def read(text, needed=NEEDED):
    """RAW name value lines of the deck, each needed name exactly once."""
    try:
        return ngspice.values(text, needed, raw=True)
    except ngspice.NgspiceError as error:
        raise HeadroomError(str(error)) from None


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------

def margins(values):
    """VDS - VDSAT of M1, M2 and the on switch, in V."""
    drops = {"m1": values["vdd"] - values["br"],
             "m2": values["br"] - values["cn"],
             "m3": values["cn"] - values["ioutp"]}
    return {device: drops[device] - abs(values[f"vdsat_{device}"]) for device in DEVICES}


def smallest(found):
    """Device and value of the smallest margin."""
    device = min(found, key=lambda name: found[name])
    return device, found[device]


def figures(values):
    found = margins(values)
    device, least = smallest(found)
    branch = values["ioutp_dc"] + values["ioutn_dc"]
    if values["ioutp_dc"] <= 0:
        raise HeadroomError(f"IOUTP carries {values['ioutp_dc']:g} A, so the branch is off")
    if values["rc_iref"] <= 0:
        raise HeadroomError("the reference node shows no signal, so the VBP attenuation is undefined")
    result = {
        "margin_v":        least,
        "margin_m1_v":     found["m1"],
        "margin_m2_v":     found["m2"],
        "margin_m3_v":     found["m3"],
        "x_v":             values["vdd"] - values["vbc"],
        "vsg_v":           values["vdd"] - values["vbp"],
        "ibranch_ua":      branch * 1e6,
        "ibias_ua":        (-values["isupply"] - values["iref"] - branch) * 1e6,
        "vbc_track":       values["ripple_vbc"],
        "vbp_track":       values["ripple_vbp"],
        "vbp_atten":       values["rc_vbp"] / values["rc_iref"],
        "ripple_pct_per_v": 100 * values["ripple_out"] / values["ioutp_dc"],
    }
    return device, result


def run(tool, argv, compute):
    """Figures of the log named in argv, or of run.log in SIGNOFF_DIR; the exit status."""
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / LOG
    else:
        print(f"{tool}: give the ngspice log or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        headline, result = compute(path.read_text())
    except (OSError, HeadroomError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    print(f"{tool}: {headline}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    def compute(text):
        device, result = figures(read(text))
        return f"smallest margin on {device.upper()}", result
    return run("headroom", sys.argv[1:] if argv is None else argv, compute)


if __name__ == "__main__":
    sys.exit(main())
