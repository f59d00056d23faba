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

DISCRETE   = os.path.join("libs.ref", "sky130_fd_pr", "spice")
CONTINUOUS = os.path.join("libs.tech", "combined", "continuous", "models_fet.spice")
CORNER     = "tt"
LIMITS     = ("lmin", "lmax", "wmin", "wmax")

# Both model sets give the bin limits in metres. The kit's .option
# scale=1.0u (models_global.spice in the continuous set) scales only the
# instance sizes, and the shortest L bin of either set reads lmin = 5e-07,
# the 0.5 um of poly.13.
UM_PER_METRE = 1e6

# ngspice takes a bin when a size lies between its limits or within 1e-15 m
# of either one, so a size equal to a limit is inside.
EDGE = 1e-15 * UM_PER_METRE

CARD   = re.compile(r"^\.model\s+(\S+)", re.IGNORECASE)
LIMIT  = re.compile(r"(?<![\w.])(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS   = re.compile(r"^\.ends\b", re.IGNORECASE)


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


@dataclass(frozen=True)
class ModelSet:
    """Bins of one device in one set of kit models."""

    name: str
    source: str
    bins: tuple

    def limits(self, term):
        """Smallest and largest `term` ("w" or "l") over the bins, in um."""
        size = extent(self.bins)
        return getattr(size, f"{term}_min"), getattr(size, f"{term}_max")


def model_file(name, kit=KIT):
    """Typical-corner model file of a device in the kit."""
    return os.path.join(kit_root(kit), DISCRETE, _discrete_name(name))


def continuous_file(kit=KIT):
    """FET file of the continuous models that the simulations load."""
    return os.path.join(kit_root(kit), CONTINUOUS)


def _discrete_name(name):
    return f"{MODEL_PREFIX}{name}__{CORNER}.pm3.spice"


def device_bins(name, kit=KIT):
    return read(model_file(name, kit), MODEL_PREFIX + name)


def continuous_bins(name, kit=KIT):
    return read_subcircuit(continuous_file(kit), MODEL_PREFIX + name)


def model_sets(name, kit=KIT):
    """Bins of a device in the discrete and in the continuous models.

    The sign-off decks load the continuous models through
    combined/sky130.lib.spice, and their L bins stop far shorter than those
    of the discrete files, so a size must lie inside both sets.
    """
    return (ModelSet("discrete", os.path.join(str(kit), DISCRETE, _discrete_name(name)),
                     device_bins(name, kit)),
            ModelSet("continuous", os.path.join(str(kit), CONTINUOUS),
                     continuous_bins(name, kit)))


def extent(bins):
    """Smallest and largest W and L over a set of bins."""
    return Bin(min(b.l_min for b in bins), max(b.l_max for b in bins),
               min(b.w_min for b in bins), max(b.w_max for b in bins))


def _lines(path):
    source = os.path.basename(path)
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise BinError(f"model file {source} is missing from the kit") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BinError(f"model file {source} cannot be read: {error}") from None


@functools.lru_cache(maxsize=None)
def read(path, model):
    """Bins of the cards `model`__model.N in a SPICE model file."""
    source = os.path.basename(path)
    bins = _card_bins(source, enumerate(_lines(path), 1), f"{model}__model.")
    if not bins:
        raise BinError(f"model file {source} holds no model cards of {model}")
    return bins


@functools.lru_cache(maxsize=None)
def read_subcircuit(path, subcircuit):
    """Bins of the model that the MOSFET inside `subcircuit` names.

    In the continuous models the device is a subcircuit whose one MOSFET
    names a binned model (phv_model for the thick-oxide pfet), and the cards
    phv_model.1, phv_model.2 and on follow inside the same subcircuit.
    """
    source = os.path.basename(path)
    lines = _lines(path)

    # the subcircuit
    starts = []
    for number, line in enumerate(lines, 1):
        match = SUBCKT.match(line.strip())
        if match and match.group(1).lower() == subcircuit.lower():
            starts.append(number)
    if not starts:
        raise BinError(f"model file {source} holds no subcircuit {subcircuit}")
    if len(starts) > 1:
        raise BinError(f"{source} lines {starts[0]} and {starts[1]}: "
                       f"subcircuit {subcircuit} is defined twice")
    start = starts[0]
    body = []
    for number in range(start + 1, len(lines) + 1):
        text = lines[number - 1].strip()
        if ENDS.match(text):
            break
        if SUBCKT.match(text):
            raise BinError(f"{source} line {number}: subcircuit {subcircuit} "
                           f"holds another subcircuit")
        body.append((number, text))
    else:
        raise BinError(f"{source} line {start}: subcircuit {subcircuit} has no .ends")

    # model named by the MOSFET
    models = {}
    for number, text in body:
        words = text.split()
        if words and words[0][0] in "mM":
            following = words[6] if len(words) > 6 else ""
            if (len(words) < 6 or any("=" in word for word in words[1:6])
                    or following.startswith("=")):
                raise BinError(f"{source} line {number}: cannot read the model of {words[0]}")
            models.setdefault(words[5].lower(), words[5])
    if not models:
        raise BinError(f"{source} line {start}: subcircuit {subcircuit} holds no MOSFET")
    if len(models) > 1:
        raise BinError(f"{source} line {start}: the MOSFETs of subcircuit {subcircuit} "
                       f"name more than one model")
    (model,) = models.values()

    # Take the cards from inside the subcircuit only, because ngspice
    # scopes a card to the subcircuit that holds it, and other families in
    # the file carry like names (nhvnative_model beside nhv_model).
    bins = _card_bins(source, body, f"{model}.")
    if not bins:
        raise BinError(f"model file {source} holds no model cards of {model} "
                       f"in subcircuit {subcircuit}")
    return bins


def _card_bins(source, numbered, prefix):
    """Bins of the cards whose names start with `prefix`, from (number, line) pairs."""

    # cards and their continuation lines
    cards = []
    card = None
    for number, line in numbered:
        text = line.strip()
        match = CARD.match(text)
        if match:
            card = None
            if match.group(1).lower().startswith(prefix.lower()):
                card = (number, [(number, text)])
                cards.append(card)
        elif card and text.startswith("+"):
            card[1].append((number, text))
        elif text and not text.startswith("*"):
            card = None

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
