# ----------------------------------------------------------------------
# gradient.py
# INL of a drawn array under linear gradients
# ----------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import os
import sys

import numpy as np

from . import linearity
from .array import SLOTS, placement_path
from .extract import Extraction, LayoutError, newer

GRADIENT = 0.01
ANGLES = tuple(range(0, 180, 15))
MATCH_NM = 1.0


class GradientError(LayoutError):
    pass


# ---- units from the GDS ----------------------------------------------

def extract(gds, cell=None):
    """Every pfet gate of a GDS with the nets at its terminals, named by its pins.

    Returns the cell name and a list of dicts: x, y (gate centre, nm),
    w, l (um), and the names and ids of the source, drain and gate nets.
    """
    found = Extraction(gds, cell, needed=("nwell", "diff", "poly", "psdm", "hvi"))
    if not found.devices:
        raise GradientError(f"{gds} holds no pfet gates")
    return found.top.name, found.devices


def branches(devices, nets, placed=None):
    """Units of each branch net: [(x, y), ...] by net, from drawn drains.

    A unit belongs to the branch pin that its source or drain reaches
    through the drawn wiring. A unit with source and drain on one net is
    a dummy. A unit with no branch net, or with one on both sides, is
    refused, named by the branch that `placed` ({net: [(x, y), ...]})
    gives it where it is known.
    """
    wanted = set(nets)
    if not any(device[end] in wanted for device in devices for end in ("source", "drain")):
        raise GradientError("no unit reaches a branch pin; the pins must be met3 labels "
                            "in the top cell")
    owners = {}
    for net, points in (placed or {}).items():
        for x, y in points:
            owners[(round(x), round(y))] = net

    def owner(device):
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                net = owners.get((round(device["x"]) + dx, round(device["y"]) + dy))
                if net:
                    return net + ": "
        return ""

    units = {net: [] for net in nets}
    for device in devices:
        ends = (device["source"], device["drain"])
        if device["source_id"] is not None and device["source_id"] == device["drain_id"]:
            continue
        found = [name for name in ends if name in wanted]
        where = f"{owner(device)}unit at ({device['x'] / 1000:.3f}, {device['y'] / 1000:.3f}) um"
        if not found:
            raise GradientError(f"{where} reaches no branch pin "
                                f"(source {ends[0]}, drain {ends[1]})")
        if len(found) != 1:
            raise GradientError(f"{where} joins {len(found)} branch nets "
                                f"(source {ends[0]}, drain {ends[1]})")
        if device["gate_id"] in (device["source_id"], device["drain_id"]):
            raise GradientError(f"{where} of {found[0]} has its gate on its source or drain")
        units[found[0]].append((device["x"], device["y"]))
    return units


def active_slots(devices):
    """Gates that are not a ring dummy: every unit and the dummy slots among them."""
    return [(device["x"], device["y"]) for device in devices
            if device["gate_id"] is None or device["gate_id"] != device["source_id"]]


# ---- extracted netlist -------------------------------------------------

def _length_um(text):
    """A length in um: bare (Magic's scale), with a u suffix, or in metres below 1 nm."""
    text = text.lower()
    value = float(text[:-1]) if text.endswith("u") else float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value * 1e6 if value < 1e-3 and not text.endswith("u") else value


def netlist_units(path, cell, model="pfet_g5v0d10v5"):
    """(w, l) in nm of every `model` instance of subcircuit `cell` in a SPICE file."""
    if not os.path.isfile(path):
        raise GradientError(f"no netlist at {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    inside, found, closed, sizes = False, 0, False, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
            found += 1
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside and keyword[0] in "xm" and any(model in word.lower() for word in words):
            values = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    values[key.lower()] = value
            for key in ("m", "nf", "mult"):
                if key in values and values[key] not in ("1", "1.0"):
                    raise GradientError(f"{path}: {key}={values[key]} in '{line[:80]}'; "
                                        "every unit must stand on its own line")
            try:
                sizes.append((round(_length_um(values["w"]) * 1000),
                              round(_length_um(values["l"]) * 1000)))
            except (KeyError, ValueError):
                raise GradientError(f"{path}: no w and l in '{line[:80]}'") from None
    if not found:
        raise GradientError(f"{path} has no subcircuit {cell}")
    if found > 1:
        raise GradientError(f"{path} defines subcircuit {cell} {found} times")
    if not closed:
        raise GradientError(f"{path}: subcircuit {cell} has no .ends")
    if not sizes:
        raise GradientError(f"{path}: subcircuit {cell} holds no {model}")
    return sorted(sizes)


def same_devices(devices, sizes):
    """The GDS read here must hold the devices of the extracted netlist."""
    drawn = sorted((round(d["w"] * 1000), round(d["l"] * 1000)) for d in devices)
    if len(drawn) != len(sizes):
        raise GradientError(f"the GDS holds {len(drawn)} pfet gates and the netlist {len(sizes)}")
    for mine, theirs in zip(drawn, sizes):
        if mine != theirs:
            raise GradientError(f"a gate of {mine[0]} x {mine[1]} nm in the GDS stands against "
                                f"{theirs[0]} x {theirs[1]} nm in the netlist")


# ---- placement report --------------------------------------------------

def _pair(value, positive=False):
    if not isinstance(value, list) or len(value) != 2:
        raise ValueError(f"{value!r} is not a pair")
    for number in value:
        if isinstance(number, bool) or not isinstance(number, (int, float)) \
                or not math.isfinite(number) or (positive and number <= 0):
            raise ValueError(f"{value!r} holds {number!r}")
    return tuple(value)


def read_placement(gds, path=None):
    """The placement that the GDS was written from; an older or other GDS is refused."""
    path = path or placement_path(gds)
    if not os.path.isfile(path):
        raise GradientError(f"no placement report at {path}")
    if not os.path.isfile(gds):
        raise GradientError(f"no GDS at {gds}")
    if os.path.getmtime(gds) < os.path.getmtime(path):
        raise GradientError(f"{gds} is older than its placement {path}; rebuild the GDS")
    try:
        with open(path) as handle:
            report = json.load(handle)
        cell, digest = report["cell"], report["gds_sha256"]
        if not isinstance(cell, str) or not isinstance(digest, str):
            raise ValueError("cell or gds_sha256 is not a string")
        grid = _pair(report["grid"], positive=True)
        if any(not isinstance(value, int) for value in grid):
            raise ValueError(f"grid {grid} is not whole sites")
        pitch = _pair(report["pitch_nm"], positive=True)
        centre = _pair(report["centre_nm"])
        sizes, placed = {}, {}
        for net, entry in report["groups"].items():
            size = entry["size"]
            if isinstance(size, bool) or not isinstance(size, int) or size < 1:
                raise ValueError(f"{net} has size {size!r}")
            sizes[net] = size
            placed[net] = [_pair(point) for point in entry["units"]]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise GradientError(f"{path} is not a placement report: {error}") from None
    with open(gds, "rb") as handle:
        if hashlib.sha256(handle.read()).hexdigest() != digest:
            raise GradientError(f"{gds} is not the GDS written with {path}")
    return {"cell": cell, "grid": grid, "pitch": pitch, "centre": centre,
            "sizes": sizes, "units": placed}


def dac_order(placement):
    """Groups must be BR0 to BR66 of the 6+4 DAC in switching and bit order."""
    wanted = [linearity.SEGMENT] * linearity.THERMO + [1 << bit for bit in range(linearity.BINARY)]
    names = [f"BR{index}" for index in range(linearity.BRANCHES)]
    if list(placement["sizes"]) != names or list(placement["sizes"].values()) != wanted:
        raise GradientError("the placement does not hold groups BR0 to BR66 of 16 units each "
                            "and then 1, 2, 4 and 8 units, in that order")
    return names


def agree(units, placement):
    """Drawn units of every branch must be the placement's, within MATCH_NM."""
    for net, size in placement["sizes"].items():
        drawn = sorted(units.get(net, []))
        placed = sorted(placement["units"][net])
        if len(drawn) != size or len(placed) != size:
            raise GradientError(f"{net}: {len(drawn)} units drawn, {len(placed)} placed, "
                                f"group of {size}")
        for (x0, y0), (x1, y1) in zip(drawn, placed):
            if not (abs(x0 - x1) <= MATCH_NM and abs(y0 - y1) <= MATCH_NM):
                raise GradientError(f"{net}: unit drawn at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um "
                                    f"is not in the placement")


def sites_of(points, placement):
    """Site (row, column) of each point on the report's grid about its centre."""
    columns, rows = placement["grid"]
    pitch, centre = placement["pitch"], placement["centre"]
    return [(math.floor((y - centre[1]) / pitch[1] + rows / 2),
             math.floor((x - centre[0]) / pitch[0] + columns / 2)) for x, y in points]


def same_grid(slots, placement):
    """The report's grid, pitch and centre must be those of the drawn unit slots.

    Gates outside the grid are left to the ring check and, where they
    reach a branch, to the branch check.
    """
    columns, rows = placement["grid"]
    inside = [slot for slot, (row, column) in zip(slots, sites_of(slots, placement))
              if 0 <= row < rows and 0 <= column < columns]
    if len(inside) != columns * rows * SLOTS:
        raise GradientError(f"{len(inside)} active unit slots drawn inside the grid of the "
                            f"placement report, and a {columns} x {rows} grid holds "
                            f"{columns * rows * SLOTS}")
    count = {}
    for key in sites_of(inside, placement):
        count[key] = count.get(key, 0) + 1
    if set(count.values()) != {SLOTS}:
        raise GradientError(f"the active units do not fall {SLOTS} to a site of the reported pitch")
    mean = np.mean(np.asarray(inside, dtype=float), axis=0)
    if not np.all(np.abs(mean - np.asarray(placement["centre"])) <= MATCH_NM):
        raise GradientError(f"the drawn grid centre ({mean[0] / 1000:.3f}, {mean[1] / 1000:.3f}) um "
                            f"is not the reported one")


# ---- gradient model --------------------------------------------------

def weights(units, nets, angle, strength=GRADIENT, centre=(0.0, 0.0), extent=(1.0, 1.0)):
    """Branch weights in units under a linear gradient.

    The current of a unit moves by `strength` from one edge of the grid to
    the other along `angle` (degrees), where the grid is `extent` (nm)
    wide and high about `centre`.
    """
    theta = math.radians(angle)
    direction = np.array([math.cos(theta), math.sin(theta)])
    span = abs(direction[0]) * extent[0] + abs(direction[1]) * extent[1]
    result = []
    for net in nets:
        points = np.asarray(units[net], dtype=float).reshape(-1, 2) - np.asarray(centre)
        result.append(float(np.sum(1.0 + strength * (points @ direction) / span)))
    return np.array(result)


def inl(units, nets, angle, **model):
    return linearity.report(weights(units, nets, angle, **model))["inl_max_lsb"]


def worst_angle(units, nets, angles=ANGLES, **model):
    """Largest INL over the angles, and the first angle that gives it."""
    if not angles:
        raise GradientError("no gradient angles given")
    figures = [(inl(units, nets, angle, **model), angle) for angle in angles]
    peak = max(figure for figure, _ in figures)
    angle = next(angle for figure, angle in figures if figure == peak)
    return peak, angle


def row_fill(units, nets, placement):
    """The same units with the split branches dealt out site by site, row by row.

    Sites of the split branches (the largest groups) are taken in rows from
    the bottom and given to those branches in switching order, a whole
    number of sites each. The other branches keep their units.
    """
    sizes = placement["sizes"]
    largest = max(sizes.values())
    split = [net for net in nets if sizes[net] == largest]
    sites = {}
    for net in split:
        for key, point in zip(sites_of(units[net], placement), units[net]):
            sites.setdefault(key, []).append(point)
    pool = sorted(sites)
    if not split or len(pool) % len(split):
        raise GradientError(f"{len(pool)} sites cannot be dealt out to {len(split)} branches")
    share = len(pool) // len(split)
    filled = dict(units)
    for index, net in enumerate(split):
        filled[net] = [point for key in pool[index * share:(index + 1) * share]
                       for point in sites[key]]
    return filled


# ---- command ---------------------------------------------------------

def measure(gds, placement_file=None, netlist=None, angles=ANGLES, strength=GRADIENT, after=()):
    placement = read_placement(gds, placement_file)
    newer(gds, after)
    nets = dac_order(placement)
    sizes = None if netlist is None else netlist_units(netlist, placement["cell"])
    top, devices = extract(gds)
    if top != placement["cell"]:
        raise GradientError(f"the GDS top cell is {top}, and the placement is of {placement['cell']}")
    if sizes is not None:
        same_devices(devices, sizes)
    units = branches(devices, nets, placement["units"])
    agree(units, placement)
    same_grid(active_slots(devices), placement)
    columns, rows = placement["grid"]
    extent = (columns * placement["pitch"][0], rows * placement["pitch"][1])
    model = {"strength": strength, "centre": placement["centre"], "extent": extent}
    drawn, drawn_angle = worst_angle(units, nets, angles, **model)
    filled, filled_angle = worst_angle(row_fill(units, nets, placement), nets, angles, **model)
    return {"gradient_inl_lsb": drawn, "gradient_angle_deg": drawn_angle,
            "rowfill_inl_lsb": filled, "rowfill_angle_deg": filled_angle,
            "units": sum(len(points) for points in units.values())}


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL of a drawn array under a 1 % linear gradient")
    parser.add_argument("gds")
    parser.add_argument("--placement", help="placement report (default: next to the GDS)")
    parser.add_argument("--netlist", help="extracted netlist that must hold the same devices")
    parser.add_argument("--after", nargs="*", default=[],
                        help="build inputs (files or folders) that the GDS must be newer than")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.placement, args.netlist, after=args.after)
    except (LayoutError, linearity.LinearityError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    print(f"units = {figures['units']}")
    print(f"gradient_angle_deg = {figures['gradient_angle_deg']}")
    print(f"gradient_inl_lsb = {figures['gradient_inl_lsb']:.6f}")
    print(f"rowfill_angle_deg = {figures['rowfill_angle_deg']}")
    print(f"rowfill_inl_lsb = {figures['rowfill_inl_lsb']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
