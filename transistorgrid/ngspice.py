# ----------------------------------------------------------------------
# ngspice.py
# runs ngspice on one thread and reads its output
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
EQUALS   = re.compile(r"(\S+)\s+=\s+(\S+)")
SPICEINIT = "set ng_nomodcheck\nset num_threads=1\n"


class NgspiceError(ValueError):
    pass


# ----------------------------------------------------------------------
# numbers
# ----------------------------------------------------------------------

def number(word):
    """A SPICE number such as 1.5u, 2meg or 3e-6, as a finite float."""
    match = NUMBER.fullmatch(word.strip().lower())
    if not match:
        raise NgspiceError(f"'{word}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise NgspiceError(f"'{word}' is not a finite number")
    return value


def _plain(word, where):
    try:
        value = float(word)
    except ValueError:
        raise NgspiceError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise NgspiceError(f"{where}: '{word}' is not a finite number")
    return value


# ----------------------------------------------------------------------
# printed values
# ----------------------------------------------------------------------

def values(text, names, raw=False, where="ngspice output"):
    """Values of `names`, each printed exactly once.

    Lines are 'name = value' (print, meas, echo), or 'RAW name value' with
    raw=True for values that are not figures of the bench. Other lines and
    other names are passed over.
    """
    wanted = set(names)
    found = {}
    for count, line in enumerate(text.splitlines(), 1):
        place = f"{where} line {count}"
        if raw:
            words = line.split()
            if not words or words[0] != "RAW":
                continue
            if len(words) != 3:
                raise NgspiceError(f"{place}: expected 'RAW name value', got '{line.strip()}'")
            name, word = words[1], words[2]
        else:
            match = EQUALS.fullmatch(line.strip())
            if not match:
                continue
            name, word = match.groups()
        if name not in wanted:
            continue
        if name in found:
            raise NgspiceError(f"{place}: {name} printed twice")
        found[name] = _plain(word, f"{place}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:6]) + (" and more" if len(missing) > 6 else "")
        raise NgspiceError(f"{where} holds no value for {shown}")
    return found


def table(text, columns, where="wrdata file"):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise NgspiceError(f"{where} is empty")
    header = lines[0]
    if len(set(header)) != len(header):
        raise NgspiceError(f"{where}: the header names a column twice")
    missing = [column for column in columns if column not in header]
    if missing:
        raise NgspiceError(f"{where} has no column {', '.join(missing)}")
    if len(lines) < 2:
        raise NgspiceError(f"{where} holds no rows")
    result = {column: [] for column in header}
    for count, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise NgspiceError(f"{where} line {count}: {len(words)} values under "
                               f"{len(header)} columns")
        for column, word in zip(header, words):
            result[column].append(_plain(word, f"{where} line {count}"))
    return {column: result[column] for column in [header[0]] + list(columns)}


# ----------------------------------------------------------------------
# running
# ----------------------------------------------------------------------

def run(folder, deck, name="bench"):
    """Run ngspice in batch on one thread in `folder`; the path of its log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise NgspiceError(f"{folder} is not a folder")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the PATH") from None
    log.write_text(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise NgspiceError(f"ngspice failed ({first}); see {log}")
    return log
