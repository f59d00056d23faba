#!/usr/bin/env python3
# ----------------------------------------------------------------------
# array_report.py
# dac10_array weights, loads and VDD grid report
# ----------------------------------------------------------------------

import argparse
import importlib.util
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import klayout.db as kdb                                     # noqa: E402

from transistorgrid import draw, linearity, ngspice, router  # noqa: E402
from rst import commit, heading, paragraph, table            # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


weight = load("weight", ROOT / "benches" / "weight.py")

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

BUILD_SCRIPT = ROOT / "designs" / "dac10" / "build.py"
GDS          = ROOT / "build" / "gds" / "dac10_array.gds"
REPORT       = ROOT / "doc" / "array.rst"
RUNS         = ROOT / "build" / "array_report"
CONFIG       = "signoff/dac10.toml"
COMMAND      = "make array-report"
BENCH        = "weight"
CELL         = "dac10_array"
NOMINAL      = "tt"
TITLE        = "dac10 array weights and supply"
TECH         = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"

FIGURES = ("branch_dev_lsb", "worst_branch", "bit0_error_lsb", "bit1_error_lsb",
           "bit2_error_lsb", "bit3_error_lsb", "branch_mean_ua", "array_current_ma",
           "vdd_drop_mv", "branch_cvss_sum_ff", "branch_cvss_max_ff", "vbp_cvss_ff")

# magic types of the hand figures
METAL_TYPE   = "allm4"
CONTACT_TYPE = "mvpdc"

# rnode positions are in Magic's internal unit of 5 nm, not the GDS unit
MAGIC_UNIT   = 5
SPAN_SHARE   = 0.95

# bars
RATIO        = (0.7, 1.4)
CAP_BUDGET   = 65.0
SOURCE_LIMIT = 0.3

NODE    = re.compile(r"(.+)\.([nt])(\d+)")
RNODE   = re.compile(r'rnode "([^"]+)" (\S+) (\S+) (\S+) (\S+) (\S+)')
QUOTED  = re.compile(r'"([^"]*)"')
PIECE   = re.compile(r"v\(xdut\.(vdd__\S+)\) = (\S+)")
SUPPLY  = re.compile(r"v\(vdd\) = (\S+)")
SUMMARY = re.compile(r"(\S+) (\S+): (.*)")
ITEM    = re.compile(r"(\w+)=(\S+)")
ROW     = re.compile(r"row (\w+), ([^:]+): (.*)")


class ReportError(ValueError):
    pass


class RunFailure(ReportError):
    def __init__(self, message, reason):
        super().__init__(message)
        self.reason = reason


def fail(message):
    raise ReportError(message)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not finite")
    return value


def relative(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        fail(f"no {what} at {relative(path)}: {error.strerror}")


# ----------------------------------------------------------------------
# configuration and kit
# ----------------------------------------------------------------------

def load_config(path=CONFIG):
    """Corners and spec rows of a signoff configuration and its includes."""
    tables, pending = [], [path]
    while pending:
        name = pending.pop(0)
        try:
            with open(ROOT / name, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            fail(f"cannot read {name}: {error}")
        tables.append(table)
        include = table.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
    corners = [corner for table in tables for corner in table.get("corner", [])]
    specs = [spec for table in tables for spec in table.get("spec", [])]
    if not corners:
        fail(f"{path} and its includes define no corner")
    if NOMINAL not in [corner.get("name") for corner in corners]:
        fail(f"{path} has no corner {NOMINAL}")
    return {"corners": corners, "specs": specs}


def tech_path():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set, so the Magic tech file cannot be read")
    return Path(kit) / TECH


def parse_tech(text, where="tech file"):
    """Sheet and contact resistances of the nominal extraction variant, milliohm."""
    inside, style, variants = False, 0, None
    entries = {}
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        if line == "extract":
            inside = True
            continue
        if not inside:
            continue
        if line == "end":
            break
        words = line.split()
        if words[0] == "style":
            style += 1
            variants = None
        elif words[0] == "variants":
            variants = {name.strip("() ") for name in " ".join(words[1:]).split(",")}
        elif style == 1 and words[0] in ("resist", "contact") and \
                (variants is None or "*" in variants or "" in variants):
            for name in words[1].split("/")[0].strip("()").split(","):
                entries.setdefault((words[0], name), []).append((count, words[2:3]))

    values = {}
    for key, kind, name in (("metal_sheet", "resist", METAL_TYPE),
                            ("source_contact", "contact", CONTACT_TYPE)):
        found = entries.get((kind, name), [])
        if len(found) != 1:
            fail(f"{where} gives {len(found)} nominal {kind} lines of {name}, not one")
        count, value = found[0]
        if not value:
            fail(f"{where} line {count}: the {kind} of {name} has no value")
        values[key] = number(value[0], f"{where} line {count}")
    return values


# ----------------------------------------------------------------------
# corner runs
# ----------------------------------------------------------------------

def parse_sim(text, corner, bench=BENCH):
    """Figures and row verdicts that signoff sim printed for one corner."""
    figures, rows = None, {}
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"signoff output line {count}"
        if line.startswith(f"{bench} "):
            match = SUMMARY.fullmatch(line)
            if not match or match.group(1) != bench:
                fail(f"{where}: '{line}' is not '{bench} CORNER: name=number, ...'")
            if match.group(2).rstrip(":") != corner:
                fail(f"{where}: figures of corner {match.group(2)}, the run was for {corner}")
            if figures is not None:
                fail(f"{where}: a second line of {bench} figures at {corner}")
            figures = {}
            for item in match.group(3).split(", "):
                found = ITEM.fullmatch(item.strip())
                if not found:
                    fail(f"{where}: '{item}' is not name=number")
                name = found.group(1)
                if name in figures:
                    fail(f"{where}: {name} printed twice")
                figures[name] = number(found.group(2), f"{where}, {name}")
        elif line.startswith("row "):
            match = ROW.fullmatch(line)
            if not match:
                fail(f"{where}: '{line}' is not 'row NAME, VERDICT: ...'")
            rows[match.group(1)] = match.group(2)
    if figures is None:
        fail(f"signoff printed no {bench} figures at {corner}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        fail(f"signoff printed no {', '.join(missing)} at {corner}")
    if figures["worst_branch"] != int(figures["worst_branch"]):
        fail(f"worst_branch at {corner} is {figures['worst_branch']}, not a branch number")
    return figures, rows


def run_corner(signoff, corner, folder):
    command = shlex.split(signoff) + ["sim", CONFIG, BENCH, "--corner", corner,
                                      "--out", str(relative(folder))]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        fail(f"{command[0]} is not on the PATH")
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).replace(f"{ROOT}/", "").strip().splitlines()
        own = [line.split(": ", 1)[1] for line in lines if line.startswith(f"{BENCH} {corner}: ")]
        reason = own[0] if own else (lines[-1] if lines else "no output")
        reason = reason.split("; see ")[0]
        raise RunFailure(f"signoff sim at {corner} failed with exit status "
                         f"{result.returncode}: {reason}", reason)
    return parse_sim(result.stdout, corner)


def solver_warnings(folder, corner):
    log = folder / "spec" / BENCH / corner / "weight.log"
    if not log.is_file():
        return []
    return [line.strip()[len("Warning: "):] for line in log.read_text().splitlines()
            if line.strip().startswith("Warning: ")]


def sim_command(corner):
    return f"signoff sim {CONFIG} {BENCH} --corner {corner} --out {relative(RUNS)}/{corner}"


# ----------------------------------------------------------------------
# extracted VDD pieces
# ----------------------------------------------------------------------

@dataclass
class Piece:
    node: str
    rnode: str
    net: str
    kind: str
    x: float
    y: float
    drop: float


def parse_log(text, where="weight.log"):
    """VDD supply and the voltage of every VDD piece from ngspice's print lines."""
    nodes = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        place = f"{where} line {count}"
        if line.startswith("v(xdut.vdd__"):
            match = PIECE.fullmatch(line)
            if not match:
                fail(f"{place}: '{line}' is not 'v(xdut.vdd__NODE) = number'")
            nodes.append(match.group(1))
        elif line.startswith("v(vdd)") and not SUPPLY.fullmatch(line):
            fail(f"{place}: '{line}' is not 'v(vdd) = number'")
    if not nodes:
        fail(f"{where} has no VDD piece (v(xdut.vdd__...))")

    names = ["v(vdd)"] + [f"v(xdut.{node})" for node in dict.fromkeys(nodes)]
    try:
        values = ngspice.values(text, names, where=where)
    except ngspice.NgspiceError as error:
        raise ReportError(str(error)) from None
    return values["v(vdd)"], {node: values[f"v(xdut.{node})"] for node in nodes}


def parse_res(text, where="flat.res.ext"):
    """rnode positions (Magic units) and device terminals of a res.ext file."""
    nodes, devices = {}, []
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        place = f"{where} line {count}"
        keyword = line.split()[0]
        if keyword == "rnode":
            match = RNODE.fullmatch(line)
            if not match:
                fail(f"{place}: '{line}' is not 'rnode \"NAME\" R C X Y TYPE'")
            name = match.group(1)
            if name in nodes:
                fail(f"{place}: rnode {name} given twice")
            nodes[name] = (number(match.group(4), place), number(match.group(5), place))
        elif keyword == "device":
            names = QUOTED.findall(line)
            if len(names) != 4:
                fail(f"{place}: a device with {len(names)} terminals, not substrate, gate "
                     "and two diffusions")
            devices.append({"substrate": names[0], "gate": names[1], "terminals": names[2:]})
        elif keyword not in ("resist", "scale"):
            fail(f"{place}: unknown line '{keyword}'")
    if not nodes:
        fail(f"{where} has no rnode")
    return nodes, devices


def net_of(rnode):
    match = NODE.fullmatch(rnode)
    return match.group(1) if match else rnode


def join(supply, voltages, nodes, where="flat.res.ext"):
    """VDD pieces of the netlist with their rnode, kind, position (nm) and drop (V).

    A netlist node is its rnode name less the dots, in lower case, after
    the VDD__ of its net.
    """
    keyed = {}
    for name in nodes:
        key = name.replace(".", "").lower()
        if key in keyed:
            fail(f"{where}: rnodes {keyed[key]} and {name} give the same netlist name")
        keyed[key] = name
    pieces = []
    for node, volts in sorted(voltages.items()):
        rnode = keyed.get(node[len("vdd__"):])
        if rnode is None:
            fail(f"the VDD piece {node} has no rnode in {where}")
        match = NODE.fullmatch(rnode)
        if not match:
            fail(f"the VDD piece {node} is rnode {rnode}, which is not NET.nK or NET.tK")
        x, y = nodes[rnode]
        pieces.append(Piece(node, rnode, match.group(1), match.group(2),
                            x * MAGIC_UNIT, y * MAGIC_UNIT, supply - volts))
    nets = sorted({piece.net for piece in pieces})
    if len(nets) != 1:
        fail(f"the VDD pieces belong to {len(nets)} rnode nets ({', '.join(nets[:4])})")
    if nets[0] not in nodes:
        fail(f"{where} has no rnode {nets[0]} for the VDD port")
    return pieces, nets[0]


def check_unit(nodes, bbox):
    """rnode x range in nm against the GDS box in nm; the unit must fill it."""
    xs = [x * MAGIC_UNIT for x, _ in nodes.values()]
    low, high = min(xs), max(xs)
    share = (high - low) / bbox.width()
    if low < bbox.left or high > bbox.right or share < SPAN_SHARE:
        fail(f"rnodes span x = {low:.0f} to {high:.0f} nm at {MAGIC_UNIT} nm a unit, the GDS "
             f"{bbox.left} to {bbox.right} nm; the unit is not {MAGIC_UNIT} nm")
    return {"low": low, "high": high, "share": share}


def window(pieces, low, high, kind):
    return [piece for piece in pieces if piece.kind == kind and low <= piece.x < high]


def mean_drop(pieces, what):
    if not pieces:
        fail(f"no VDD piece in {what}")
    return sum(piece.drop for piece in pieces) / len(pieces)


def unit_sources(devices, net, pieces):
    """VDD diffusion terminal of every device whose gate and other diffusion are off VDD."""
    by_rnode = {piece.rnode: piece for piece in pieces}
    found = []
    for device in devices:
        if net_of(device["gate"]) == net:
            continue
        on_vdd = [terminal for terminal in device["terminals"] if net_of(terminal) == net]
        if len(on_vdd) != 1:
            continue
        if on_vdd[0] not in by_rnode:
            fail(f"the unit source {on_vdd[0]} has no VDD piece in the ngspice output")
        found.append(by_rnode[on_vdd[0]])
    return found


# ----------------------------------------------------------------------
# hand figures
# ----------------------------------------------------------------------

def hand_drop(current, sheet, width, length, start, end):
    """Drop (V) from start to end along a strip fed at 0 that loses its current evenly to length.

    The current still flowing at x is current (length - x) / length, and
    the strip has sheet / width ohm a unit length.
    """
    carried = (end - start) - (end * end - start * start) / (2 * length)
    return sheet / width * current * carried


def check_ratio(measured, hand, what, limits=RATIO):
    if not hand > 0:
        fail(f"the hand figure of {what} is {hand:.4g}, not positive")
    ratio = measured / hand
    if not limits[0] <= ratio <= limits[1]:
        fail(f"{what}: measured {measured * 1e3:.4f} mV against {hand * 1e3:.4f} mV by hand, "
             f"a ratio of {ratio:.3f}, outside {limits[0]} to {limits[1]}")
    return ratio


# ----------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------

def load_array():
    array, _ = load("dac10_build", BUILD_SCRIPT).dac10_array()
    return array


def read_gds():
    if not GDS.is_file():
        fail(f"no layout at {relative(GDS)}; run make gds")
    layout = kdb.Layout()
    layout.read(str(GDS))
    cells = [cell for cell in layout.top_cells() if cell.name == CELL]
    if not cells:
        fail(f"{relative(GDS)} has no top cell {CELL}")
    return layout, cells[0]


def met4_of(layout, cell):
    return kdb.Region(cell.begin_shapes_rec(draw.layer_index(layout, "met4"))).merged()


def horizontal(metal, x, bbox):
    """(bottom, top) of every met4 piece that a vertical line at x crosses."""
    line = kdb.Region(kdb.Box(x, bbox.bottom, x + 1, bbox.top))
    return sorted((piece.bbox().bottom, piece.bbox().top) for piece in (metal & line).each())


def grid_geometry(array, gds_metal):
    """Row straps and the guard-ring strap under the two column centres, in nm."""
    plan = array.routed.plan
    pitch_x = array.pitch[0]
    bbox = array.cell.bbox()
    metal = met4_of(array.layout, array.cell)
    rows = len(plan.rows)
    heights = set()
    for column in (0, array.side - 1):
        x = column * pitch_x + pitch_x // 2
        pieces = horizontal(metal, x, bbox)
        if pieces != horizontal(gds_metal, x, bbox):
            fail(f"the met4 of {relative(GDS)} under x = {x} nm is not that of the array in memory")
        if len(pieces) != rows + 1:
            fail(f"a vertical line at x = {x} nm crosses {len(pieces)} met4 pieces, "
                 f"not {rows} row straps and the guard-ring strap")
        straps = [top - bottom for bottom, top in pieces[:-1]]
        if set(straps) != {2 * router.STRAP}:
            fail(f"the row straps under x = {x} nm are {sorted(set(straps))} nm high, "
                 f"not {2 * router.STRAP}")
        if pieces[-1][0] < plan.content.top:
            fail(f"the top met4 piece under x = {x} nm starts below the sites")
        heights.add(pieces[-1][1] - pieces[-1][0])
    if len(heights) != 1:
        fail(f"the guard-ring strap is {sorted(heights)} nm high at the two column centres")
    top = heights.pop()
    return {"rows": rows, "strap": 2 * router.STRAP, "top": top,
            "width": rows * 2 * router.STRAP + top, "column": 2 * router.COLUMN}


def vdd_port(array):
    """Left and right VDD pin boxes on met4, from their labels."""
    labels = [shape.text for shape in
              array.cell.shapes(draw.layer_index(array.layout, "met4.label")).each()
              if shape.is_text() and shape.text.string == "VDD"]
    pins = [shape.box for shape in
            array.cell.shapes(draw.layer_index(array.layout, "met4.pin")).each() if shape.is_box()]
    boxes = sorted((pin for pin in pins
                    if any(pin.contains(kdb.Point(text.x, text.y)) for text in labels)),
                   key=lambda box: box.left)
    if len(boxes) != 2:
        fail(f"{len(boxes)} met4 VDD pins with labels, not the left and right spines")
    return boxes


def source_contacts(array):
    """licon cuts on the diffusion of one source stripe of a quarter site."""
    site = array.sites["cs_quarter"]
    layout = array.layout
    diff = kdb.Region(site.cell.begin_shapes_rec(draw.layer_index(layout, "diff")))
    licon = kdb.Region(site.cell.begin_shapes_rec(draw.layer_index(layout, "licon")))
    cuts = (licon & diff).count()
    stripes = sum(device.fingers + 1 for device in site.devices)
    if cuts == 0 or cuts % stripes:
        fail(f"{cuts} diffusion contacts on the {stripes} stripes of a quarter site")
    return cuts // stripes


def site_cells(array):
    return {array.site_index(instance.trans.disp): instance.cell.name
            for instance in array.cell.each_inst()}


# ----------------------------------------------------------------------
# VDD grid
# ----------------------------------------------------------------------

def grid_figures(array, gds, folder, figures, tech):
    layout, cell = gds
    bbox = cell.bbox()
    if bbox != array.cell.bbox():
        fail(f"{relative(GDS)} spans {bbox}, the array in memory {array.cell.bbox()}")
    geometry = grid_geometry(array, met4_of(layout, cell))

    # extraction and operating point
    log = folder / "spec" / BENCH / NOMINAL / "weight.log"
    res = folder / "cells" / CELL / "rc" / "flat.res.ext"
    supply, voltages = parse_log(read_text(log, "ngspice output"), log.name)
    nodes, devices = parse_res(read_text(res, "resistance extraction"), res.name)
    unit = check_unit(nodes, bbox)
    pieces, net = join(supply, voltages, nodes, res.name)

    # port on the left spine
    left, right = vdd_port(array)
    port_x, port_y = (value * MAGIC_UNIT for value in nodes[net])
    if not (left.left <= port_x <= left.right and left.bottom <= port_y <= left.top):
        fail(f"the VDD port rnode {net} lies at ({port_x:.0f}, {port_y:.0f}) nm, off the "
             f"left spine pin {left}")

    # column windows
    pitch_x, pitch_y = array.pitch
    last = array.side - 1
    windows = {column: (column * pitch_x, (column + 1) * pitch_x) for column in (0, last)}
    means = {}
    for kind in "nt":
        for column, (low, high) in windows.items():
            means[(kind, column)] = mean_drop(window(pieces, low, high, kind),
                                              f"column {column} ({kind} nodes)")
    counts = {(kind, column): len(window(pieces, *windows[column], kind))
              for kind in "nt" for column in windows}

    # hand figure
    current = figures["array_current_ma"] * 1e-3
    sheet = tech["metal_sheet"] / 1000
    length = array.side * pitch_x / 1000
    start, end = (column * pitch_x / 1000 + pitch_x / 2000 for column in (0, last))
    width = geometry["width"] / 1000
    hand = hand_drop(current, sheet, width, length, start, end)
    measured = {kind: means[(kind, last)] - means[(kind, 0)] for kind in "nt"}
    ratios = {kind: check_ratio(measured[kind], hand, f"column {last} against column 0, "
                                f"{kind} nodes") for kind in "nt"}

    # largest drop of the grid
    inner = [piece for piece in pieces if piece.kind == "n"]
    worst = max(inner, key=lambda piece: piece.drop)

    # unit sources
    sources = unit_sources(devices, net, pieces)
    units = sum(array.groups)
    if len(sources) != units:
        fail(f"{len(sources)} unit sources in {res.name}, the array has {units} units")
    cells = site_cells(array)
    active = array.assignment()
    column_mean = {}
    local = []
    for source in sources:
        site = (math.floor(source.x / pitch_x), math.floor(source.y / pitch_y))
        if site not in active:
            fail(f"the unit source {source.rnode} lies in site {site}, outside the active grid")
        if site[0] not in column_mean:
            low = site[0] * pitch_x
            column_mean[site[0]] = mean_drop(window(pieces, low, low + pitch_x, "n"),
                                             f"column {site[0]} (n nodes)")
        local.append((source, site, cells[site], source.drop - column_mean[site[0]]))
    quarter = [entry for entry in local if entry[2] == "cs_quarter"]
    split = [entry for entry in local if entry[2] != "cs_quarter"]
    if not quarter or not split:
        fail("the unit sources do not fall into quarter sites and central sites")
    edge = {column: [entry[3] for entry in quarter if entry[1][0] == column]
            for column in (0, last)}
    if not all(edge.values()):
        fail("no quarter-site unit source in column 0 or the last column")
    contacts = source_contacts(array)
    unit_current = figures["branch_mean_ua"] * 1e-6 / linearity.SEGMENT
    contact_drop = unit_current * tech["source_contact"] / 1000 / contacts

    low_source = min(sources, key=lambda piece: piece.drop)
    high_source = max(sources, key=lambda piece: piece.drop)
    outer = [entry[0].drop for entry in quarter]
    return {
        "geometry": geometry, "unit": unit, "supply": supply, "pieces": len(pieces),
        "kinds": {kind: sum(1 for piece in pieces if piece.kind == kind) for kind in "nt"},
        "net": net, "port": (port_x, port_y), "left": left, "right": right,
        "means": means, "counts": counts, "measured": measured, "hand": hand,
        "ratios": ratios, "current": current, "sheet": sheet, "length": length,
        "start": start, "end": end, "width": width, "worst": worst,
        "worst_site": (math.floor(worst.x / pitch_x), math.floor(worst.y / pitch_y)),
        "sources": len(sources), "contacts": contacts, "unit_current": unit_current,
        "contact_drop": contact_drop,
        "edge": {column: sum(values) / len(values) for column, values in edge.items()},
        "quarter": (min(entry[3] for entry in quarter), max(entry[3] for entry in quarter),
                    len(quarter)),
        "split": max(split, key=lambda entry: entry[3]), "split_units": len(split),
        "split_sites": sorted({entry[1] for entry in split}),
        "low_source": low_source, "high_source": high_source,
        "high_site": (math.floor(high_source.x / pitch_x), math.floor(high_source.y / pitch_y)),
        "outer_spread": max(outer) - min(outer),
    }


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

def mv(volts, digits=4):
    return f"{volts * 1e3:.{digits}f}"


def um(nm, digits=2):
    return f"{nm / 1000:.{digits}f}"


def site_name(array, site):
    column, row = site
    inside = 0 <= column < array.side and 0 <= row < array.side
    return f"({column}, {row})" + ("" if inside else " of the dummy ring")


def array_section(c):
    array, made, bbox = c["array"], c["made"], c["bbox"]
    pitch_x, pitch_y = array.pitch
    side, ring = array.side, array.ring
    area = bbox.width() * bbox.height() / 1e6
    lines = heading("1. Array")
    area_row = c["area_row"]
    lines += paragraph(f"""
        The array is summarised in the following table. Its outline is the
        bounding box of the cell in the built GDS, guard ring included. The
        array_area row allows at most {area_row['max']:g} {area_row['unit']}.""")
    rows = [
        ["Active grid", f"{side} x {side} sites, {um(side * pitch_x)} um x "
                        f"{um(side * pitch_y)} um"],
        ["Array with dummy ring", f"{side + 2 * ring} x {side + 2 * ring} sites"],
        ["Site pitch", f"{um(pitch_x, 3)} um x {um(pitch_y, 3)} um"],
        ["Units", f"{sum(array.groups)} in {len(array.thermo)} thermometer branches and "
                  f"{len(array.binary)} binary bits"],
        ["Outline", f"{um(bbox.width(), 3)} um x {um(bbox.height(), 3)} um"],
        ["Area", f"{area:.1f} um2"],
    ]
    lines += table(["Figure", "Value"], rows, [40, 50], f"Array ({COMMAND}, commit {made})")
    return lines


def weights_section(c):
    made, corners, runs = c["made"], c["corners"], c["runs"]
    names = [corner["name"] for corner in corners]
    limit = c["weight_row"]
    lines = heading("2. Branch weights")
    lines += paragraph(f"""
        The weight bench holds every branch pin at VDD - {weight.VSD:.1f} V,
        biases the array from a reference of {weight.REFERENCE} units fed with
        {weight.IREF * 1e6:g} uA, and takes one operating point of the
        rc-extracted netlist. branch_dev_lsb is the largest deviation of a
        thermometer branch from the thermometer mean, in LSB of that mean over
        {linearity.SEGMENT}, and the branch_weight row allows at most
        {limit['max']:g} {limit['unit']}. The bit errors are those of the binary
        bits against 1, 2, 4 and 8 LSB. vdd_drop_mv is the largest drop of any
        VDD piece below the VDD pin. The figures of every corner are listed in
        the following table, each from ``{sim_command('CORNER')}``.""")
    failed = [name for name in names if "failure" in runs[name]]
    header = ["Figure"] + names
    conditions = [["Process"] + [corner["process"] for corner in corners],
                  ["VDD (V)"] + [f"{corner['vdd']:.1f}" for corner in corners],
                  ["Temperature (C)"] + [f"{corner['temp']:g}" for corner in corners]]
    labels = (("branch_dev_lsb", "branch_dev_lsb (LSB)", 6),
              ("worst_branch", "worst_branch", 0),
              ("bit0_error_lsb", "bit0_error_lsb (LSB)", 6),
              ("bit1_error_lsb", "bit1_error_lsb (LSB)", 6),
              ("bit2_error_lsb", "bit2_error_lsb (LSB)", 6),
              ("bit3_error_lsb", "bit3_error_lsb (LSB)", 6),
              ("branch_mean_ua", "branch_mean_ua (uA)", 3),
              ("array_current_ma", "array_current_ma (mA)", 4),
              ("vdd_drop_mv", "vdd_drop_mv (mV)", 4))
    rows = conditions + [[label] + ["run failed" if name in failed else
                                    f"{runs[name]['figures'][key]:.{digits}f}" for name in names]
                         for key, label, digits in labels]
    rows.append([f"branch_weight row (at most {limit['max']:g} {limit['unit']})"]
                + ["run failed" if name in failed else
                   runs[name]["rows"].get("branch_weight", "not printed") for name in names])
    width = 60 // len(names)
    lines += table(header, rows, [30] + [width] * len(names),
                   f"Branch weights ({COMMAND}, commit {made})")
    for name in failed:
        run = runs[name]
        solver = ""
        if run["warnings"]:
            found = run["warnings"]
            listed = ", ".join(found[:-1]) + " and " + found[-1] if len(found) > 1 else found[0]
            solver = f" Its ngspice output holds the warnings {listed}."
        lines += paragraph(f"""
            The run at {name} gave no figures. signoff reported
            ``{run['failure']}``.{solver} The figures of this corner are
            therefore missing from this report, and ``{COMMAND}`` ended with a
            failure.""")
    return lines


def load_section(c):
    made, corners, runs = c["made"], c["corners"], c["runs"]
    groups = {}
    failed = [corner["name"] for corner in corners if "failure" in runs[corner["name"]]]
    for corner in corners:
        if corner["name"] in failed:
            continue
        figures = runs[corner["name"]]["figures"]
        key = tuple(figures[name] for name in ("branch_cvss_sum_ff", "branch_cvss_max_ff",
                                               "vbp_cvss_ff"))
        groups.setdefault(key, []).append(corner)
    lines = heading("3. Branch net loads")
    lines += paragraph(f"""
        The weight bench sums, for every branch net and for VBP, the
        capacitance of all its extracted pieces to the substrate. The dac10
        architecture plan (section 3.6) allows {CAP_BUDGET:g} fF for all branch
        nets together. The sum and the largest net are listed beside that budget
        in the following table, one row for each set of corners that gives the
        same figures, each from ``{sim_command('CORNER')}``.""")
    rows = []
    for (total, largest, vbp), members in groups.items():
        text = ", ".join(corner["name"] + (f" (cap {corner['cap']})" if "cap" in corner else "")
                         for corner in members)
        rows.append([text, f"{total:.4f}", f"{largest:.4f}",
                     f"{vbp:.4f}", f"{CAP_BUDGET:g}", f"{100 * total / CAP_BUDGET:.0f} %"])
    lines += table(["Corners", "Branch nets, sum (fF)", "Largest branch net (fF)", "VBP (fF)",
                    "Budget (fF)", "Share of budget"], rows, [24, 16, 16, 12, 12, 12],
                   f"Branch net capacitance to the substrate ({COMMAND}, commit {made})")
    totals = [key[0] for key in groups]
    measured = "every corner" if not failed else "every corner that gave figures"
    if len(groups) == 1:
        lines += paragraph(f"The figures are the same at {measured}.")
    else:
        lines += paragraph(f"""
            The sum ranges from {min(totals):.4f} fF to {max(totals):.4f} fF over
            {measured}, {100 * max(totals) / CAP_BUDGET:.0f} % of the budget at
            most.""")
    if failed:
        lines += paragraph(f"The run at {', '.join(failed)} failed (section 2).")
    return lines


def grid_section(c):
    array, made, grid, tech = c["array"], c["made"], c["grid"], c["tech"]
    geometry = grid["geometry"]
    last = array.side - 1
    pitch_x = array.pitch[0]
    command = sim_command(NOMINAL)
    port_x, port_y = grid["port"]
    left = grid["left"]
    lines = heading("4. VDD grid")
    lines += paragraph(f"""
        VDD reaches the sites through a met4 grid of one horizontal strap a site
        row ({geometry['rows']} straps, {um(geometry['strap'])} um wide), one
        vertical strap a column gap ({um(geometry['column'])} um wide), a spine
        on each side of the sites and one strap of {um(geometry['top'])} um over
        the top of the guard ring. Both spines carry a VDD pin. The extracted
        netlist has one VDD port, which lies at ({um(port_x)}, {um(port_y)}) um
        on the left spine, whose pin spans x = {um(left.left)} um to
        {um(left.right)} um, so the whole array current enters the grid from the
        left.""")
    unit = grid["unit"]
    lines += paragraph(f"""
        The figures of this section come from ``{command}`` at commit {made}.
        The voltage of each of the {grid['pieces']} VDD pieces
        ({grid['kinds']['n']} internal nodes and {grid['kinds']['t']} device
        terminals) is taken from the ngspice output of the weight bench, and its
        position from the rnode of the same piece in the resistance extraction of
        Magic. The rnode positions are in units of {MAGIC_UNIT} nm. At that unit
        they span x = {um(unit['low'])} um to {um(unit['high'])} um, inside the
        bounding box of the GDS and {100 * unit['share']:.1f} % of its width. The
        drop of a piece is VDD ({grid['supply']:g} V) minus its voltage.""")
    lines += paragraph(f"""
        The drop between the two edge columns of the active grid is taken from
        the pieces in column 0 (x from 0 to {um(pitch_x)} um) and in column
        {last} (x from {um(last * pitch_x)} um to {um((last + 1) * pitch_x)} um),
        for the internal nodes and the device terminals apart. The mean drop in
        each column and their difference are compared with the hand figure in the
        following table.""")
    rows = []
    for kind, label in (("n", "Internal nodes"), ("t", "Device terminals")):
        means, counts = grid["means"], grid["counts"]
        rows.append([label, f"{counts[(kind, 0)]}, {counts[(kind, last)]}",
                     mv(means[(kind, 0)]), mv(means[(kind, last)]), mv(grid["measured"][kind]),
                     mv(grid["hand"]), f"{grid['ratios'][kind]:.3f}"])
    lines += table(["Pieces", f"Count (column 0, {last})", "Column 0 (mV)",
                    f"Column {last} (mV)", "Difference (mV)", "Hand (mV)", "Ratio"], rows,
                   [18, 14, 12, 12, 14, 12, 10],
                   f"VDD drop across the active grid ({COMMAND}, {NOMINAL} run, commit {made})")
    carried = (grid["end"] - grid["start"]) - \
        (grid["end"] ** 2 - grid["start"] ** 2) / (2 * grid["length"])
    lines += paragraph(f"""
        The hand figure lets the array current I = {grid['current'] * 1e3:.4f} mA
        (array_current_ma at {NOMINAL}) enter at the left and leave evenly along
        the active width L = {grid['length']:.2f} um, so I (L - x) / L still
        flows at x. The horizontal met4 crossing a vertical line through the
        array is W = {geometry['rows']} x {um(geometry['strap'])} um +
        {um(geometry['top'])} um = {grid['width']:.2f} um wide. With the met4
        sheet resistance of {tech['metal_sheet']:g} milliohm per square from the
        Magic tech file of the kit, R' = {grid['sheet']:g} ohm / {grid['width']:.2f}
        um = {grid['sheet'] / grid['width'] * 1e3:.4f} milliohm per um. The drop
        between the column centres x0 = {grid['start']:.3f} um and
        x15 = {grid['end']:.3f} um is R' I times the integral of (L - x) / L
        from x0 to x15, which is {carried:.3f} um, so it is {mv(grid['hand'])} mV.
        The ratio of the measured difference to the hand figure must lie between
        {RATIO[0]} and {RATIO[1]}.""")
    worst = grid["worst"]
    far = worst.x > array.side * pitch_x / 2
    lines += paragraph(f"""
        The largest drop of an internal node is {mv(worst.drop)} mV, at node
        {worst.node}, ({um(worst.x)}, {um(worst.y)}) um, in site
        {site_name(array, grid['worst_site'])}. It lies in the
        {'right half of the array, away from' if far else 'left half of the array, near'}
        the VDD port.""")
    return lines


def source_section(c):
    array, made, grid, tech = c["array"], c["made"], c["grid"], c["tech"]
    last = array.side - 1
    command = sim_command(NOMINAL)
    contacts = grid["contacts"]
    resistance = tech["source_contact"] / 1000
    low, high = grid["low_source"], grid["high_source"]
    spread = high.drop - low.drop
    split_source, split_site, _, split_local = grid["split"]
    quarter_low, quarter_high, quarter_units = grid["quarter"]
    lines = heading("5. Drop at the unit sources")
    lines += paragraph(f"""
        A device terminal lies beyond the source contacts, so the source
        terminal of a unit sees a further drop below the met1 of its site. Each
        source stripe of a quarter site has {contacts} diffusion contacts of
        {resistance:g} ohm (the Magic tech file of the kit), and in a quarter site
        every source stripe feeds one unit. At the unit current of
        {grid['unit_current'] * 1e6:.4f} uA (branch_mean_ua / {linearity.SEGMENT} at {NOMINAL})
        the contacts alone drop {mv(grid['contact_drop'])} mV. The local drop of
        a unit is taken as the drop of its source terminal less the mean drop of
        the internal nodes of its column. The source terminals are the VDD
        diffusion terminals of the {grid['sources']} devices whose gate and
        other diffusion are off VDD. The figures are listed in the following
        table, from ``{command}`` at commit {made}.""")
    rows = [
        [f"Contacts alone, {contacts} x {resistance:g} ohm in parallel",
         mv(grid["contact_drop"])],
        ["Local drop, quarter sites of column 0, mean", mv(grid["edge"][0])],
        [f"Local drop, quarter sites of column {last}, mean", mv(grid["edge"][last])],
        [f"Local drop, all {quarter_units} quarter-site units", f"{mv(quarter_low)} to "
                                                                f"{mv(quarter_high)}"],
        [f"Local drop, largest of the {grid['split_units']} central-site units "
         f"(site {site_name(array, split_site)})", mv(split_local)],
        [f"Source terminal drop, all {grid['sources']} units",
         f"{mv(low.drop)} to {mv(high.drop)}"],
        ["Source terminal drop, quarter-site units, spread", mv(grid["outer_spread"])],
    ]
    lines += table(["Figure", "Value (mV)"], rows, [70, 30],
                   f"Drop at the unit sources ({COMMAND}, {NOMINAL} run, commit {made})")
    lines += paragraph(f"""
        The local drop of the quarter sites is the same in column 0 and column
        {last} within {mv(abs(grid['edge'][last] - grid['edge'][0]))} mV, so the
        terminals show the same drop across the grid as the internal nodes
        (section 4). In column 0 it is {grid['edge'][0] / grid['contact_drop']:.2f}
        times the drop of the contacts alone.""")
    sites = ", ".join(f"({column}, {row})" for column, row in grid["split_sites"])
    verdict = "within" if spread < SOURCE_LIMIT * 1e-3 else "above"
    printed = c["runs"][NOMINAL]["figures"]["vdd_drop_mv"]
    if abs(high.drop * 1e3 - printed) < 1e-4:
        bench = "which is the vdd_drop_mv of the bench"
    else:
        bench = f"against a vdd_drop_mv of {printed:.4f} mV from the bench"
    lines += paragraph(f"""
        Each of the central sites {sites}, which hold the binary bits, has one
        row with split drains, in which one source stripe between the two gates
        serves both slots, and their local drop reaches {mv(split_local)} mV.
        The highest source terminal drop, {mv(high.drop)} mV, is that of
        {high.node} in site {site_name(array, grid['high_site'])}, {bench}. The
        source terminals of all units therefore span {mv(spread)} mV, {verdict}
        the {SOURCE_LIMIT:g} mV that the dac10 architecture plan (section 4.3)
        allows between any two unit sources.
        Without the central sites the span is {mv(grid['outer_spread'])} mV.""")
    return lines


def write_report(context):
    array, made = context["array"], context["made"]
    names = ", ".join(corner["name"] for corner in context["corners"])
    failed = [name for name, run in context["runs"].items() if "failure" in run]
    missing = f" The run at {', '.join(failed)} failed and gave no figures (section 2)." \
        if failed else ""
    lines = [
        ".. ----------------------------------------------------------------------",
        ".. array.rst",
        ".. dac10_array report, written by make array-report",
        ".. ----------------------------------------------------------------------",
        "",
        "=" * len(TITLE),
        TITLE,
        "=" * len(TITLE),
        "",
    ]
    lines += paragraph(f"""
        dac10_array holds the {sum(array.groups)} PMOS current sources of dac10 in
        a {array.side} x {array.side} grid of sites inside a ring of dummy sites
        and an ntap guard ring. The branch nets run on met2 and met3 to pins on
        the lower edge, and VDD reaches every site through a grid on met4.""")
    lines += paragraph(f"""
        The report is generated by benches/array_report.py, which
        ``{COMMAND}`` runs after building the array layout. It runs
        ``{sim_command('CORNER')}`` for the corners {names}, one after another,
        each on its own extraction of the built GDS, and reads the ngspice output
        and the resistance extraction of the {NOMINAL} run. Every figure comes
        from ``{COMMAND}`` at commit {made}. The other benches, DRC, LVS and the
        verdict of ``signoff run`` are not part of this report.{missing}""")
    for section in (array_section, weights_section, load_section, grid_section,
                    source_section):
        lines += section(context)
    REPORT.write_text("\n".join(lines).rstrip() + "\n")


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------

def measure(signoff):
    made = commit(ROOT, (REPORT,), fail)
    config = load_config()
    rows = {name: [spec for spec in config["specs"] if spec.get("name") == name]
            for name in ("branch_weight", "array_area")}
    for name, found in rows.items():
        if len(found) != 1:
            fail(f"{CONFIG} and its includes have {len(found)} {name} rows, not one")
    tech = parse_tech(read_text(tech_path(), "Magic tech file"), "the Magic tech file")

    # layout
    array = load_array()
    gds = read_gds()

    # corners one after another
    runs = {}
    for corner in config["corners"]:
        name = corner["name"]
        print(f"array_report: {sim_command(name)}", flush=True)
        try:
            figures, verdicts = run_corner(signoff, name, RUNS / name)
        except ReportError as error:
            if name == NOMINAL:
                raise
            print(f"array_report: {error}", file=sys.stderr, flush=True)
            runs[name] = {"failure": getattr(error, "reason", str(error)),
                          "warnings": solver_warnings(RUNS / name, name)}
            continue
        runs[name] = {"figures": figures, "rows": verdicts}

    grid = grid_figures(array, gds, RUNS / NOMINAL, runs[NOMINAL]["figures"], tech)
    return dict(array=array, made=made, bbox=gds[1].bbox(), corners=config["corners"],
                runs=runs, grid=grid, tech=tech, weight_row=rows["branch_weight"][0],
                area_row=rows["array_area"][0])


def main():
    parser = argparse.ArgumentParser(description="dac10_array weights, loads and VDD grid report")
    parser.add_argument("--signoff", default="signoff", help="signoff command")
    args = parser.parse_args()
    try:
        context = measure(args.signoff)
        write_report(context)
    except ReportError as error:
        print(f"array_report: {error}", file=sys.stderr)
        return 1
    grid = context["grid"]
    print(f"array_report: VDD drop column 15 - column 0, n {mv(grid['measured']['n'])} mV, "
          f"t {mv(grid['measured']['t'])} mV, hand {mv(grid['hand'])} mV "
          f"(W = {grid['width']:.2f} um, rho = {grid['sheet']:g} ohm/sq), "
          f"ratio {grid['ratios']['n']:.3f} and {grid['ratios']['t']:.3f}")
    print(f"array_report: wrote {REPORT.relative_to(ROOT)}")
    failed = [name for name, run in context["runs"].items() if "failure" in run]
    if failed:
        print(f"array_report: the run at {', '.join(failed)} failed, so the report lacks "
              "its figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
