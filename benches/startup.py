#!/usr/bin/env python3
# ----------------------------------------------------------------------
# startup.py
# settling times of the bias after power-up
# ----------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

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

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise StartupError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise StartupError(f"{what} is {text}")
    return value


def settled(text):
    """Operating point values of the signals, from RAW lines of the log."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["RAW"]:
            continue
        if len(words) != 3 or words[1] not in SIGNALS:
            raise StartupError(f"unexpected line in the log: {line.strip()!r}")
        if words[1] in values:
            raise StartupError(f"{words[1]} printed twice")
        values[words[1]] = number(words[2], words[1])
    missing = [name for name in SIGNALS if name not in values]
    if missing:
        raise StartupError(f"the log holds no operating point for {', '.join(missing)}")
    return values


def waveforms(text):
    """Time and signal columns of the wrdata file, with its header."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise StartupError("the waveform file is empty")
    header = lines[0]
    if header[:1] != ["time"] or sorted(header[1:]) != sorted(SIGNALS):
        raise StartupError(f"the waveform file has columns {header}, not time and {SIGNALS}")
    columns = {name: [] for name in header}
    for row, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise StartupError(f"row {row} of the waveform file has {len(words)} columns")
        for name, word in zip(header, words):
            columns[name].append(number(word, f"{name} in row {row}"))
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
