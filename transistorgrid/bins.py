# ----------------------------------------------------------------------
# bins.py
# model bin limits read from the kit
# ----------------------------------------------------------------------

import functools
import math
import os
import re
from dataclasses import dataclass

from .tech import KIT, MODEL_PREFIX, kit_root

MODELS = os.path.join("libs.ref", "sky130_fd_pr", "spice")
CORNER = "tt"
LIMITS = ("lmin", "lmax", "wmin", "wmax")

# The bin limits are in metres. The kit's .option scale=1.0u scales only
# the instance sizes, and the shortest L bin reads lmin = 5e-07, the
# 0.5 um of poly.13.
UM_PER_METRE = 1e6

# ngspice takes a bin when a size lies between its limits or within 1e-15 m
# of either one, so a size equal to a limit is inside.
EDGE = 1e-15 * UM_PER_METRE

CARD  = re.compile(r"^\.model\s+(\S+)", re.IGNORECASE)
LIMIT = re.compile(r"(?<![\w.])(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", re.IGNORECASE)


class BinError(ValueError):
    pass


@dataclass(frozen=True)
class Bin:
    """W and L range of one model card, in um."""

    l_min: float
    l_max: float
    w_min: float
    w_max: float

    def covers(self, w, l):
        return (self.l_min - EDGE <= l <= self.l_max + EDGE
                and self.w_min - EDGE <= w <= self.w_max + EDGE)


def model_file(name, kit=KIT):
    """Typical-corner model file of a device in the kit."""
    return os.path.join(kit_root(kit), MODELS, f"{MODEL_PREFIX}{name}__{CORNER}.pm3.spice")


def device_bins(name, kit=KIT):
    return read(model_file(name, kit), MODEL_PREFIX + name)


def extent(bins):
    """Smallest and largest W and L over a set of bins."""
    return Bin(min(b.l_min for b in bins), max(b.l_max for b in bins),
               min(b.w_min for b in bins), max(b.w_max for b in bins))


@functools.lru_cache(maxsize=None)
def read(path, model):
    """Bins of the cards `model`__model.N in a SPICE model file."""
    source = os.path.basename(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise BinError(f"model file {source} is missing from the kit") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BinError(f"model file {source} cannot be read: {error}") from None

    # cards and their continuation lines
    cards = []
    card = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        match = CARD.match(text)
        if match:
            card = None
            if match.group(1).lower().startswith(f"{model}__model.".lower()):
                card = (number, [(number, text)])
                cards.append(card)
        elif card and text.startswith("+"):
            card[1].append((number, text))
        elif text and not text.startswith("*"):
            card = None
    if not cards:
        raise BinError(f"model file {source} holds no model cards of {model}")

    # limits of each card
    bins = []
    for start, body in cards:
        found = {}
        for number, text in body:
            for key, value in LIMIT.findall(text):
                key = key.lower()
                if key in found:
                    raise BinError(f"{source} line {number}: {key} is given twice in one card")
                try:
                    metres = float(value)
                except ValueError:
                    raise BinError(f"{source} line {number}: cannot read {key} = {value}") from None
                if not math.isfinite(metres) or metres <= 0:
                    raise BinError(f"{source} line {number}: {key} = {value} is not a length")
                found[key] = metres * UM_PER_METRE
        missing = [key for key in LIMITS if key not in found]
        if missing:
            raise BinError(f"{source} line {start}: the card has no {', '.join(missing)}")
        size = Bin(found["lmin"], found["lmax"], found["wmin"], found["wmax"])
        if size.l_min >= size.l_max or size.w_min >= size.w_max:
            raise BinError(f"{source} line {start}: the card has a minimum at or above its maximum")
        bins.append(size)
    return tuple(bins)
