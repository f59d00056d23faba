#!/usr/bin/env python3
# ----------------------------------------------------------------------
# psrr_deck.py
# writes the psrr bench of dac10
# ----------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dc_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "psrr.sp"
BRANCHES = 67
FREQUENCY = "1meg"


def deck(branches=BRANCHES):
    lines = ["psrr of dac10 at 1 MHz",
             "* ----------------------------------------------------------------------",
             "* psrr.sp",
             "* supply ripple into IOUTP at full scale, written by psrr_deck.py",
             "* ----------------------------------------------------------------------",
             "",
             "* Every branch is steered to IOUTP. A driver's high output follows its",
             "* own supply, so the high gates hang on vsup and carry its ripple, and",
             "* the low gates sit on ground. The supply node is vsup, not vdd, as in",
             "* the dc bench.",
             "",
             ".param load = 250",
             ".param iref = 16u",
             "",
             "* ---- supply, sink and loads ------------------------------------------",
             "VDD      vsup   0      DC {vdd} AC 1"]
    lines += dc_deck.instance(branches) + dc_deck.SINK_AND_LOADS
    lines += ["",
              ".control", "set num_threads=1", "op",
              'echo "RAW ifs $&i(VOUTP)"',
              f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              "let ripple_re = real(i(VOUTP))", "let ripple_im = imag(i(VOUTP))",
              'echo "RAW ripple_re $&ripple_re"', 'echo "RAW ripple_im $&ripple_im"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    DECK.write_text(deck())
    print(f"psrr_deck: wrote {DECK.relative_to(ROOT)}", file=sys.stderr)
