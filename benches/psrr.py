#!/usr/bin/env python3
# ----------------------------------------------------------------------
# psrr.py
# supply rejection of dac10 at 1 MHz
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import headroom  # noqa: E402

NEEDED = ("ifs", "ripple_re", "ripple_im")


class PsrrError(headroom.HeadroomError):
    pass


def read(text):
    try:
        return headroom.read(text, NEEDED)
    except headroom.HeadroomError as error:
        raise PsrrError(str(error)) from None


def figures(values):
    """Rejection in dB of the IOUTP current ripple against full scale, for 1 V on VDD."""
    full = abs(values["ifs"])
    ripple = math.hypot(values["ripple_re"], values["ripple_im"])
    if full == 0:
        raise PsrrError("IOUTP carries no current at the operating point")
    if ripple == 0:
        raise PsrrError("the AC run gives no ripple on IOUTP, so there is no rejection to judge")
    return {"psrr_db": -20 * math.log10(ripple / full),
            "ifs_ma": full * 1e3,
            "ripple_na": ripple * 1e9,
            "ripple_deg": math.degrees(math.atan2(values["ripple_im"], values["ripple_re"]))}


def main(argv=None):
    def compute(text):
        result = figures(read(text))
        return f"{result['ripple_na']:.3g} nA of IOUTP ripple a volt at 1 MHz", result
    return headroom.run("psrr", sys.argv[1:] if argv is None else argv, compute)


if __name__ == "__main__":
    sys.exit(main())
