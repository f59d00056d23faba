# ----------------------------------------------------------------------
# gradient.py
# INL of a drawn array under linear gradients
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import sys

import klayout.db as kdb
import numpy as np

from . import linearity
from .array import placement_path
from .tech import layer

GRADIENT = 0.01
ANGLES = tuple(range(0, 180, 15))
MATCH_NM = 1.0


class GradientError(ValueError):
    pass


# ---- units from the GDS ----------------------------------------------

def _texts(layout, top, name):
    """Labels of one layer in the top cell only, copied to a scratch layer."""
    source = layout.layer(*layer(name))
    scratch = layout.layer(10000, 0)
    for shape in top.shapes(source).each():
        if shape.is_text():
            top.shapes(scratch).insert(shape.text)
    return scratch


def extract(gds):
    """Every pfet gate of a GDS with the nets at its terminals.

    Returns a list of dicts: x, y (gate centre, nm), w, l (um), and the
    names of the source, drain and gate nets, from labels of the top cell.
    """
    if not os.path.isfile(gds):
        raise GradientError(f"no GDS at {gds}")
    layout = kdb.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise GradientError(f"{gds} is not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GradientError(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    labels = _texts(layout, top, "met1.label")
    top.flatten(True)

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    shapes = {name: l2n.make_layer(layout.layer(*layer(name)), name)
              for name in ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1",
                           "psdm", "nsdm", "hvi")}
    text = l2n.make_text_layer(labels, "labels")

    active = shapes["diff"] & shapes["psdm"] & shapes["nwell"] & shapes["hvi"]
    gate = active & shapes["poly"]
    diffusion = active - gate
    ntap = shapes["tap"] & shapes["nsdm"] & shapes["nwell"]
    for name, region in (("gate", gate), ("pdiff", diffusion), ("ntap", ntap)):
        l2n.register(region, name)

    extractor = kdb.DeviceExtractorMOS4Transistor("PFET")
    l2n.extract_devices(extractor, {"SD": diffusion, "G": gate, "P": shapes["poly"],
                                    "W": shapes["nwell"]})
    for region in (diffusion, shapes["poly"], shapes["licon"], shapes["li"], shapes["mcon"],
                   shapes["met1"], shapes["nwell"], ntap):
        l2n.connect(region)
    for lower, upper in ((diffusion, shapes["licon"]), (shapes["poly"], shapes["licon"]),
                         (ntap, shapes["licon"]), (shapes["licon"], shapes["li"]),
                         (shapes["li"], shapes["mcon"]), (shapes["mcon"], shapes["met1"]),
                         (ntap, shapes["nwell"])):
        l2n.connect(lower, upper)
    l2n.connect(shapes["met1"], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise GradientError(f"no netlist extracted for {top.name}")
    devices = []
    # the extractor puts each gate's abstract at the centre of the gate
    for device in circuit.each_device():
        centre = device.trans.disp * (1 / layout.dbu)
        names = {}
        for key, index in (("source", kdb.DeviceClassMOS4Transistor.TERMINAL_S),
                           ("drain", kdb.DeviceClassMOS4Transistor.TERMINAL_D),
                           ("gate", kdb.DeviceClassMOS4Transistor.TERMINAL_G)):
            net = device.net_for_terminal(index)
            names[key] = net.name if net is not None and net.name else None
            names[key + "_id"] = net.cluster_id if net is not None else None
        devices.append({"x": centre.x, "y": centre.y, "w": device.parameter("W"),
                        "l": device.parameter("L"), **names})
    if not devices:
        raise GradientError(f"{gds} holds no pfet gates")
    return devices


def branches(devices, nets):
    """Units of each branch net: [(x, y), ...] by net, from drawn drains.

    A unit belongs to the net of `nets` that one of its source and drain
    carries. A unit with source and drain on one net is a dummy. A unit
    with no branch net, or with one on both sides, is refused.
    """
    wanted = set(nets)
    units = {net: [] for net in nets}
    for device in devices:
        ends = (device["source"], device["drain"])
        if device["source_id"] is not None and device["source_id"] == device["drain_id"]:
            continue
        found = [name for name in ends if name in wanted]
        where = f"unit at ({device['x'] / 1000:.3f}, {device['y'] / 1000:.3f}) um"
        if len(found) != 1:
            raise GradientError(f"{where} joins {len(found)} branch nets "
                                f"(source {ends[0]}, drain {ends[1]})")
        units[found[0]].append((device["x"], device["y"]))
    return units


# ---- extracted netlist -------------------------------------------------

def _length_um(text):
    """A length in um, written bare (Magic) or with a u suffix."""
    text = text.lower()
    return float(text[:-1] if text.endswith("u") else text)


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
    inside, found, sizes = False, False, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword[0] in "xm" and any(model in word for word in words):
            values = {}
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    values[key.lower()] = value
            try:
                sizes.append((round(_length_um(values["w"]) * 1000),
                              round(_length_um(values["l"]) * 1000)))
            except (KeyError, ValueError):
                raise GradientError(f"{path}: no w and l in '{line[:80]}'") from None
    if not found:
        raise GradientError(f"{path} has no subcircuit {cell}")
    if not sizes:
        raise GradientError(f"{path}: subcircuit {cell} holds no {model}")
    return sorted(sizes)


def same_devices(devices, sizes):
    """The GDS read here must hold the devices of the extracted netlist."""
    drawn = sorted((round(d["w"] * 1000), round(d["l"] * 1000)) for d in devices)
    if drawn != sizes:
        raise GradientError(f"the GDS holds {len(drawn)} pfet gates and the netlist "
                            f"{len(sizes)}, or their sizes differ")


# ---- placement report --------------------------------------------------

def read_placement(gds, path=None):
    """The placement that the GDS was written from; an older GDS is refused."""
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
        groups = report["groups"]
        grid = report["grid"]
        pitch = report["pitch_nm"]
        centre = report["centre_nm"]
        sizes = {net: int(entry["size"]) for net, entry in groups.items()}
        placed = {net: [tuple(point) for point in entry["units"]] for net, entry in groups.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GradientError(f"{path} is not a placement report: {error}") from None
    if len(grid) != 2 or len(pitch) != 2 or len(centre) != 2:
        raise GradientError(f"{path} is not a placement report: grid, pitch or centre malformed")
    return {"cell": report.get("cell"), "grid": grid, "pitch": pitch, "centre": centre,
            "sizes": sizes, "units": placed}


def agree(units, placement):
    """Drawn units of every branch must be the placement's, within MATCH_NM."""
    for net, size in placement["sizes"].items():
        drawn = sorted(units.get(net, []))
        placed = sorted(placement["units"][net])
        if len(drawn) != size or len(placed) != size:
            raise GradientError(f"{net}: {len(drawn)} units drawn, {len(placed)} placed, "
                                f"group of {size}")
        for (x0, y0), (x1, y1) in zip(drawn, placed):
            if abs(x0 - x1) > MATCH_NM or abs(y0 - y1) > MATCH_NM:
                raise GradientError(f"{net}: unit drawn at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um "
                                    f"is not in the placement")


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
    columns, rows = placement["grid"]
    pitch, centre = placement["pitch"], placement["centre"]
    sites = {}
    for net in split:
        for x, y in units[net]:
            key = (math.floor((y - centre[1]) / pitch[1] + rows / 2),
                   math.floor((x - centre[0]) / pitch[0] + columns / 2))
            sites.setdefault(key, []).append((x, y))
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

def measure(gds, placement_file=None, netlist=None, angles=ANGLES, strength=GRADIENT):
    placement = read_placement(gds, placement_file)
    nets = list(placement["sizes"])
    sizes = None if netlist is None else netlist_units(netlist, placement["cell"])
    devices = extract(gds)
    if sizes is not None:
        same_devices(devices, sizes)
    units = branches(devices, nets)
    agree(units, placement)
    if len(nets) != linearity.BRANCHES:
        raise GradientError(f"{len(nets)} branches placed, the DAC has {linearity.BRANCHES}")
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
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.placement, args.netlist)
    except GradientError as error:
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
