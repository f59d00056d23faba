# ----------------------------------------------------------------------
# rings_check.py
# guard ring and dummy ring of a drawn array
# ----------------------------------------------------------------------

import argparse
import math
import sys

import klayout.db as kdb

from .extract import Extraction, LayoutError, newer
from .gradient import MATCH_NM, netlist_units, read_placement, same_devices
from .tech import nm, rule

SUPPLY = "VDD"
CUT_GAP = 2000                        # nm, largest space between neighbouring ring contacts
WELL_MARGIN = nm(rule("difftap.19"))  # nm, nwell past the outer edge of the ring
NEEDED = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2",
          "via2", "met3", "via3", "met4", "nsdm", "psdm", "hvi")
SITE_LAYERS = ("diff", "tap", "poly", "licon", "li", "nsdm", "psdm", "npc")
SITE_MARGIN = 190                     # nm, half the least space between the shapes of two sites
REASONS_SHOWN = 20

# the ring on each layer, its least width, and the cuts that join it to the next
RING_LAYERS = {"tap": "difftap.1", "li": "li.1", "met1": "m1.1"}
RING_CUTS = (("licon", "tap", "li"), ("mcon", "li", "met1"))


class RingError(LayoutError):
    pass


# ---- closure ---------------------------------------------------------

def enclosing(region, gates):
    """The polygon of `region` with a hole that holds every gate, or None."""
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            inner = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if gates.not_inside(inner).is_empty():
                return polygon
    return None


def solid_ring(region, gates, width):
    """The closed ring of `region` that holds every gate, where it is `width` wide or more.

    The layer is shrunk by just under half its least width first, so a
    ring that narrows to a thread anywhere does not count as closed.
    """
    shrink = width // 2 - 5
    if enclosing(region.merged().sized(-shrink), gates) is None:
        return None
    return enclosing(region, gates)


def cut_ring(cuts, gates, gap=CUT_GAP, band=None):
    """The cuts closed into a ring when each is grown by half the allowed gap.

    The grown cuts are clipped to `band`, the ring that they sit on, so two
    cuts beside an empty corner do not meet across it.
    """
    half = gap // 2
    grown = kdb.Region([polygon.bbox().enlarged(half, half) for polygon in cuts.each()])
    if band is not None:
        grown &= band
    return enclosing(grown, gates)


def inside_point(polygon):
    """A point 1 nm inside a polygon, for probing its net."""
    shrunk = kdb.Region(polygon).sized(-1)
    if shrunk.is_empty():
        return None
    point = next(next(iter(shrunk.each())).each_point_hull())
    return point.x, point.y


# ---- supply ----------------------------------------------------------

def supply(found):
    """Net ids under the VDD pins, and what is wrong with that supply."""
    nets = found.pin_nets(SUPPLY)
    if not nets:
        raise RingError(f"{found.gds}: {found.top.name} has no {SUPPLY} pin on met3 or met4")
    ids = {net_id for net_id, _ in nets}
    problems = []
    if len(ids) > 1:
        problems.append(f"the {len(nets)} {SUPPLY} pins lie on {len(ids)} separate nets")
    others = sorted({part for _, name in nets for part in (name or "").split(",")} - {SUPPLY, ""})
    if others:
        problems.append(f"the {SUPPLY} pins share their net with the pins {', '.join(others)}")
    return ids, problems


# ---- guard ring ------------------------------------------------------

def guard_ring(found, supply_ids, gap=CUT_GAP, margin=WELL_MARGIN):
    """Reasons why no closed ntap ring on VDD surrounds the devices and their well.

    The ring must close on tap, li and met1 around every gate at no less
    than each layer's least width, its licon and mcon cuts must run all
    the way round with no two neighbours more than `gap` apart, the tap
    must be an ntap in the nwell of the gates, the nwell may reach at most
    `margin` past the outer edge of the ring, and the tap must be on the
    net of the VDD pins through metal.
    """
    flat = found.flat
    gates = flat["diff"] & flat["poly"]
    count = gates.count()
    reasons = []
    rings = {}
    for name, width in RING_LAYERS.items():
        rings[name] = solid_ring(flat[name], gates, nm(rule(width)))
        if rings[name] is None:
            reasons.append(f"{name} does not close around the {count} gates")

    for name, lower, upper in RING_CUTS:
        band = None
        for side in (lower, upper):
            if rings[side] is not None:
                ring = kdb.Region(rings[side])
                band = ring if band is None else band & ring
        cuts = flat[name] if band is None else flat[name] & band
        if cut_ring(cuts, gates, gap, band) is None:
            reasons.append(f"{name} cuts on the ring leave a gap of more than {gap / 1000:g} um "
                           f"or do not run all the way round")

    tap = rings["tap"]
    if tap is not None:
        body = kdb.Region(tap)
        if not (body - flat["nsdm"]).is_empty() or not (body & flat["psdm"]).is_empty():
            reasons.append("the ring tap is not wholly nsdm, so it is no ntap")
        well = flat["nwell"].merged().interacting(gates)
        if not (body - well).is_empty():
            reasons.append("the ring tap is not wholly inside the nwell of the gates")
        hull = kdb.Region(kdb.Polygon(list(tap.each_point_hull())))
        outside = flat["nwell"] - hull.sized(margin)
        if not outside.is_empty():
            box = outside.bbox()
            reasons.append(f"the nwell reaches more than {margin / 1000:g} um past the ring, "
                           f"up to ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; "
                           f"{box.right / 1000:.3f}, {box.top / 1000:.3f}) um")
        point = inside_point(tap)
        net = None if point is None else found.probe(found.ntap, point)
        if net is None or net[0] not in supply_ids:
            name = "no net" if net is None else net[1] or "an unnamed net"
            reasons.append(f"the ring tap is on {name}, not on the {SUPPLY} pin")
    return reasons


# ---- dummy ring ------------------------------------------------------

def _site(point, origin, pitch):
    return (math.floor((point[0] - origin[0]) / pitch[0]),
            math.floor((point[1] - origin[1]) / pitch[1]))


def _corner(site, origin, pitch):
    return (origin[0] + site[0] * pitch[0], origin[1] + site[1] * pitch[1])


def _offsets(devices, site, origin, pitch):
    corner = _corner(site, origin, pitch)
    return sorted((round(device["x"] - corner[0]), round(device["y"] - corner[1]))
                  for device in devices)


def _same_slots(mine, theirs):
    return len(mine) == len(theirs) and all(
        abs(a[0] - b[0]) <= MATCH_NM and abs(a[1] - b[1]) <= MATCH_NM for a, b in zip(mine, theirs))


def _unit(device):
    return (round(device["w"] * 1000), round(device["l"] * 1000), device["size"])


def _common(values, what):
    counts = {}
    for value in values:
        counts[value] = counts.get(value, 0) + 1
    if not counts:
        raise RingError(f"no active {what} inside the grid")
    return max(counts, key=lambda value: (counts[value], str(value)))


def site_shapes(flat, sites, origin, pitch, window=None):
    """Device layers of each site, moved to the site corner, by layer name.

    A shape belongs to the site that holds the centre of its box, and with
    `window`, a box about the site corner, only when the centre lies in it.
    """
    wanted = set(sites)
    found = {site: {name: [] for name in SITE_LAYERS} for site in wanted}
    for name in SITE_LAYERS:
        for polygon in flat[name].each():
            centre = polygon.bbox().center()
            site = _site((centre.x, centre.y), origin, pitch)
            if site not in wanted:
                continue
            corner = _corner(site, origin, pitch)
            if window is None or window.contains(kdb.Point(round(centre.x - corner[0]),
                                                           round(centre.y - corner[1]))):
                found[site][name].append(polygon)
    shapes = {}
    for site, layers in found.items():
        corner = _corner(site, origin, pitch)
        move = kdb.Trans(-round(corner[0]), -round(corner[1]))
        shapes[site] = {name: tuple(sorted(str(polygon) for polygon in
                                           kdb.Region(polygons).merged().transformed(move).each()))
                        for name, polygons in layers.items()}
    return shapes


def _check_report(found, placement):
    """The report's grid must be the drawn one: its units drawn, its centre theirs."""
    pitch = placement["pitch"]
    points = [point for units in placement["units"].values() for point in units]
    if not points:
        raise RingError("the placement report holds no units")
    mean = [sum(axis) / len(points) for axis in zip(*points)]
    for axis in (0, 1):
        if abs(mean[axis] - placement["centre"][axis]) > pitch[axis] / 4:
            raise RingError(f"the placement grid does not fit the drawing: its centre is "
                            f"{abs(mean[axis] - placement['centre'][axis]) / 1000:.3f} um "
                            f"from the mean of its units")
    drawn = {(round(device["x"]), round(device["y"])) for device in found.devices}
    for net, units in placement["units"].items():
        for point in units:
            near = {(round(point[0]) + dx, round(point[1]) + dy)
                    for dx in (-1, 0, 1) for dy in (-1, 0, 1)}
            if not near & drawn:
                raise RingError(f"a unit of {net} in the placement at ({point[0] / 1000:.3f}, "
                                f"{point[1] / 1000:.3f}) um has no gate drawn there")


def dummy_ring(found, placement, supply_ids):
    """Reasons, site by site, why the outer ring of sites is not all dummies on VDD.

    Every site of the ring one site outside the grid of the placement must
    hold the gates of an active site at the same places, of the unit's W,
    L and outline, with gate, source and drain on the net of the VDD pins,
    and must match an active site on every device layer, which also
    fixes its orientation. The unit and the reference site are those of
    most active sites.
    """
    columns, rows = placement["grid"]
    pitch = placement["pitch"]
    centre = placement["centre"]
    origin = (centre[0] - columns * pitch[0] / 2, centre[1] - rows * pitch[1] / 2)
    _check_report(found, placement)

    by_site = {}
    for device in found.devices:
        by_site.setdefault(_site((device["x"], device["y"]), origin, pitch), []).append(device)

    def on_supply(device, terminal):
        return device[terminal + "_id"] in supply_ids

    inner = [(column, row) for row in range(rows) for column in range(columns)]
    active = [site for site in inner if any(
        not (on_supply(device, "source") and on_supply(device, "drain"))
        for device in by_site.get(site, []))]
    unit = _common((_unit(device) for site in active for device in by_site[site]), "unit")
    slots = _common((tuple(_offsets(by_site[site], site, origin, pitch)) for site in active),
                    "site")

    ring = [(column, row) for row in range(-1, rows + 1) for column in range(-1, columns + 1)
            if not (0 <= column < columns and 0 <= row < rows)]
    # A widened lattice leaves room between the sites, where the cuts of
    # the guard ring fall into the cells of the outer sites. Each site is
    # therefore judged inside the outline of an active one.
    shapes = site_shapes(found.flat, active, origin, pitch)
    reference = _common((tuple(shapes[site].items()) for site in active), "site")
    outline = kdb.Box()
    for _, drawn in reference:
        for text in drawn:
            outline += kdb.Polygon.from_s(text).bbox()
    window = outline.enlarged(SITE_MARGIN, SITE_MARGIN)
    shapes = site_shapes(found.flat, active + ring, origin, pitch, window)
    reference = _common((tuple(shapes[site].items()) for site in active), "site")

    reasons = []
    for site in ring:
        devices = by_site.get(site, [])
        where = f"site ({site[0]}, {site[1]})"
        if len(devices) != len(slots):
            reasons.append(f"{where} holds {len(devices)} gates, not {len(slots)}")
            continue
        differ = [name for name, drawn in reference if shapes[site][name] != drawn]
        if differ:
            reasons.append(f"{where} differs from an active site on {', '.join(differ)}")
        if not _same_slots(_offsets(devices, site, origin, pitch), list(slots)):
            reasons.append(f"{where} has its gates away from the slots of an active site")
        for device in devices:
            spot = f"{where}, gate at ({device['x'] / 1000:.3f}, {device['y'] / 1000:.3f}) um"
            if _unit(device) != unit:
                w, l, size = _unit(device)
                reasons.append(f"{spot} is W = {w / 1000:g} um, L = {l / 1000:g} um with an "
                               f"outline of {size}, not the unit's W = {unit[0] / 1000:g} um, "
                               f"L = {unit[1] / 1000:g} um and {unit[2]}")
            for terminal in ("gate", "source", "drain"):
                if not on_supply(device, terminal):
                    reasons.append(f"{spot} has its {terminal} on "
                                   f"{device[terminal] or 'an unnamed net'}, not {SUPPLY}")
    return reasons


# ---- command ---------------------------------------------------------

def measure(gds, cell, placement_file=None, netlist=None, after=()):
    """guard_ring_ok and dummy_ring_ok with the reasons for each 0."""
    placement = read_placement(gds, placement_file)
    newer(gds, after)
    if placement["cell"] != cell:
        raise RingError(f"the placement report is of {placement['cell']}, not {cell}")
    sizes = None if netlist is None else netlist_units(netlist, cell)
    found = Extraction(gds, cell, needed=NEEDED)
    if not found.devices:
        raise RingError(f"{gds}: {cell} holds no pfet gates")
    if sizes is not None:
        same_devices(found.devices, sizes)
    ids, problems = supply(found)
    guard = problems + guard_ring(found, ids)
    dummy = problems + dummy_ring(found, placement, ids)
    return {"guard_ring_ok": int(not guard), "guard_reasons": guard,
            "dummy_ring_ok": int(not dummy), "dummy_reasons": dummy,
            "gates": len(found.devices)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="guard ring and dummy ring of a drawn array")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--placement", help="placement report (default: next to the GDS)")
    parser.add_argument("--netlist", help="extracted netlist that must hold the same devices")
    parser.add_argument("--after", nargs="*", default=[],
                        help="build inputs that the GDS must be newer than; a folder stands "
                             "for the files directly in it")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.cell, args.placement, args.netlist, args.after)
    except LayoutError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1
    print(f"gates = {figures['gates']}")
    for name, reasons, good in (("guard ring", figures["guard_reasons"],
                                 f"closed ntap ring on {SUPPLY} around every gate"),
                                ("dummy ring", figures["dummy_reasons"],
                                 f"every outer site a dummy with its terminals on {SUPPLY}")):
        for reason in (reasons or [good])[:REASONS_SHOWN]:
            print(f"{name}: {reason}")
        if len(reasons) > REASONS_SHOWN:
            print(f"{name}: {len(reasons) - REASONS_SHOWN} more reasons")
    print(f"guard_ring_ok = {figures['guard_ring_ok']}")
    print(f"dummy_ring_ok = {figures['dummy_ring_ok']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
