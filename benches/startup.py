#!/usr/bin/env python3
# ----------------------------------------------------------------------
# startup.py
# settling times of the bias after power-up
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
DATA     = "startup.txt"
SIGNALS  = ("vsg", "x", "branch")
BAND     = 0.01
# The last tenth of the run must lie inside the band, so that a signal still
# drifting at the end is not taken as settled.
TAIL     = 0.1
NAMES    = {"vsg": "settle_vbp_us", "x": "settle_vbc_us", "branch": "settle_branch_us"}


class StartupError(ValueError):
    pass


# ----------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------

def settled(text):
    """Operating point values of the signals, from RAW lines of the log."""
    try:
        return ngspice.values(text, SIGNALS, raw=True, where="the log")
    except ngspice.NgspiceError as error:
        raise StartupError(str(error)) from None


def waveforms(text):
    """Time and signal columns of the wrdata file."""
    try:
        columns = ngspice.table(text, SIGNALS, where="the waveform file")
    except ngspice.NgspiceError as error:
        raise StartupError(str(error)) from None
    scale = next(iter(columns))
    if scale != "time":
        raise StartupError(f"the waveform file has the scale {scale}, not time")
    times = columns["time"]
    if len(times) < 2:
        raise StartupError("the waveform file holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StartupError("the times of the waveform file do not rise")
    return columns


# ----------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------

def settle_time(times, values, final):
    """Time after which the signal stays within BAND of its settled value."""
    if final == 0:
        raise StartupError("a settled value of zero gives no band")
    band = BAND * abs(final)
    outside = [time for time, value in zip(times, values) if abs(value - final) > band]
    if not outside:
        return times[0]
    last = outside[-1]
    if last >= times[-1] - TAIL * (times[-1] - times[0]):
        raise StartupError(f"still {abs(values[-1] - final) / abs(final):.2%} off at "
                           f"{times[-1] * 1e6:g} us, so it has not settled")
    return last


def figures(log, data):
    finals = settled(log)
    columns = waveforms(data)
    result = {}
    for name in SIGNALS:
        try:
            result[NAMES[name]] = settle_time(columns["time"], columns[name], finals[name]) * 1e6
        except StartupError as error:
            raise StartupError(f"{name}: {error}") from None
    result["settle_us"] = max(result.values())
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2:
        log, data = Path(argv[0]), Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        log, data = folder / LOG, folder / DATA
    else:
        print("startup: give the ngspice log and waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        result = figures(log.read_text(), data.read_text())
    except (OSError, StartupError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
