# ----------------------------------------------------------------------
# array.py
# common-centroid current-source array
# ----------------------------------------------------------------------

import hashlib
import json
import numbers
import os
from fractions import Fraction

import klayout.db as kdb

from . import draw
from .device import Device
from .tech import nm, rule, snap

SLOTS = 4
SPLIT = 4
BINARY = (1, 2, 4, 8)

# binary bits in the four central sites, lower left, lower right, upper
# left and upper right unit of each, so bits 1 to 3 are exact and bit 0
# takes the unit nearest the centre
BINARY_SLOTS = ((8, 8, 4, 2), (8, 8, 1, 4), (4, None, 8, 8), (2, 4, 8, 8))
TAG = 1
NET = "BR{}"
FORMATS = {".gds": "GDS2", ".oas": "OASIS"}
SITE_NAMES = ("cs_quarter", "cs_dummy")

# nsdm spacing is the widest rule between the outer shapes of two sites
SITE_SPACE = 380

# The well taps carry no current, so their contacts stand 2 um apart. Each
# contact is a node of the rc extraction, and at the rule pitch the taps
# made three quarters of the array's resistors.
TAP_PITCH = 2000


class ArrayError(ValueError):
    pass


class CentroidError(ArrayError):
    pass


# ---- site ------------------------------------------------------------

def pattern(slots):
    """Slot nets as letters in order of first use, x for a dummy slot."""
    letters, text = {}, ""
    for net in slots:
        if net is None:
            text += "x"
            continue
        letters.setdefault(net, "abcd"[len(letters)])
        text += letters[net]
    return text


class Site:
    """Four units as two mirrored rows of two gates sharing the drain band.

    `slots` names the net of each unit (lower left, lower right, upper left,
    upper right), with None for a dummy unit whose drain is tied to VDD. A
    row of one net is source-drain-source, a row of two nets is
    drain-source-drain with split drains. A site of dummies only has its
    gates on VDD as well.
    """

    def __init__(self, unit, slots):
        if len(slots) != SLOTS:
            raise ArrayError(f"a site holds {SLOTS} units, not {len(slots)}")
        self.unit = unit
        self.slots = tuple(slots)
        self.pattern = pattern(self.slots)
        rows = (self.pattern[:2], self.pattern[2:])
        self.shared = tuple(row[0] == row[1] for row in rows)
        self.dummy = self.pattern == "xxxx"
        self.devices = [Device(unit.name, w=unit.w, l=unit.l, fingers=2, kit=unit.kit,
                               source_first=shared, split_drains=not shared)
                        for shared in self.shared]

    @property
    def name(self):
        if self.pattern == "aaaa":
            return "cs_quarter"
        if self.dummy:
            return "cs_dummy"
        return "cs_site_" + self.pattern

    def draw(self, layout, ports=False):
        """Draw the site cell into `layout`; drain pads as {letter: [boxes]}."""
        cell = layout.create_cell(self.name)
        lower_device, upper_device = self.devices

        lower = lower_device.place(cell, 0, 0)
        shift = sum(lower_device.drain_bus)
        upper = upper_device.place(cell, 0, shift, mirror=True)

        # VBP strap along the gate pads
        gate = lower["G"] + upper["G"]
        draw.box(cell, "met1", gate.left, gate.bottom, gate.right, gate.top)

        # VDD strap beside the last stripes, clear of a drain there
        right = lower["S"].right
        strap = right + nm(rule("m1.2"))
        self.strap = draw.box(cell, "met1", strap, lower["S"].bottom, strap + 230, upper["S"].top)
        for bus in (lower["S"], upper["S"]):
            draw.box(cell, "met1", right, bus.bottom, strap, bus.top)

        # drains by slot, dummies tied down to their source bus
        self.drains = {}
        self.connections = []
        for row, pins in enumerate((lower, upper)):
            letters = self.pattern[2 * row:2 * row + 2]
            if self.shared[row]:
                pads = [(letters[0], pins["D"])]
            else:
                pads = [(letters[0], pins["D0"]), (letters[1], pins["D1"])]
            for letter, pad in pads:
                if letter == "x":
                    source = pins["S"]
                    draw.box(cell, "met1", pad.left, min(pad.bottom, source.bottom),
                             pad.right, max(pad.top, source.top))
                else:
                    self.drains.setdefault(letter, []).append(pad)
                    if all(pad != seen for _, seen, _ in self.connections):
                        self.connections.append((letter, pad, row))

        # gates of a dummy site on VDD
        if self.dummy:
            source = lower["S"]
            draw.box(cell, "met1", gate.left, source.bottom, gate.right, gate.top)
            draw.box(cell, "met1", gate.left, source.bottom, source.left + 230, source.top)

        # taps under both source buses
        length = lower_device.length
        taps = [draw.tap_strip(cell, 0, length, bus.center().y, pitch=TAP_PITCH)
                for bus in (lower["S"], upper["S"])]
        width = lower_device.w_nm
        parts = [kdb.Box(0, 0, length, width), kdb.Box(0, shift - width, length, shift)]
        parts += [kdb.Box(0, t.bottom - 65, length, t.top + 65) for t in taps]
        self.well = draw.hv_well(cell, parts)

        if ports:
            draw.port(cell, "met1", lower["S"], "VDD")
            if not self.dummy:
                draw.port(cell, "met1", gate, "VBP")
            for letter, pads in self.drains.items():
                draw.port(cell, "met1", pads[0], "D" if len(self.drains) == 1 else "D" + letter)

        # unit centres in slot order, doubled to stay on integers
        centres = []
        for row in range(2):
            device = self.devices[row]
            for finger in range(2):
                x2 = 2 * device.gate_x(finger) + device.l_nm
                y2 = device.w_nm if row == 0 else 2 * shift - device.w_nm
                centres.append((x2, y2))
        self.centres2 = centres
        self.cell = cell
        self.gate = gate
        self.source = lower["S"]
        self.mirror_y = shift
        self.content = self._content()
        return cell

    def _content(self):
        layout = self.cell.layout()
        content = kdb.Box()
        for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "nsdm", "psdm", "npc"):
            content += self.cell.bbox_per_layer(draw.layer_index(layout, name))
        return content

    def pitch(self):
        """Site pitch (x, y) in nm: outer shapes apart by SITE_SPACE, wells merged."""
        content = self.content
        return (snap(max(content.width() + SITE_SPACE, self.well.width())),
                snap(max(content.height() + SITE_SPACE, self.well.height())))


# ---- array -----------------------------------------------------------

def _size(index, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ArrayError(f"group {index} has size {value!r}; give a group size as an integer "
                         "number of units")
    if value < 1:
        raise ArrayError(f"group {index} has size {value}; a group holds at least one unit")
    return int(value)


def orbits(side):
    """Quarter-site representatives (dx, dy) in half-site steps, centre orbit excluded."""
    half = side // 2
    return [(2 * a + 1, 2 * b + 1) for b in range(half) for a in range(half) if (a, b) != (0, 0)]


def rotations(dx, dy):
    return [(dx, dy), (-dy, dx), (-dx, -dy), (dy, -dx)]


def switching_order(errors, target=0):
    """Keys of `errors` in an order whose running sum stays near `target`.

    Errors are integers. The band about the target is narrowed by
    bisection. Inside a band the
    largest error that keeps the sum within it is taken next, so the large
    errors are spent while there is room. Ties go to the negative error,
    then to the lower key.
    """
    def within(band):
        running, left, order = 0, sorted(errors, key=lambda key: key[::-1]), []
        while left:
            fits = [key for key in left if abs(running + errors[key] - target) <= band]
            if not fits:
                return None
            best = min(fits, key=lambda key: (-abs(errors[key]), errors[key], key[::-1]))
            order.append(best)
            left.remove(best)
            running += errors[best]
        return order

    low = abs(target) - 1
    high = low + sum(abs(value) for value in errors.values())
    while high - low > 1:
        middle = (low + high) // 2
        if within(middle) is None:
            low = middle
        else:
            high = middle
    return within(high)


class CentroidArray:
    """Groups of units placed about the centre of a square grid of sites.

    Every group of the largest size is split into four quarter sites at 90
    degree rotations about the centre. The other groups are the binary
    weights, packed into the four central sites. The groups are branches in
    switching order, with drain nets BR0, BR1 and so on.
    """

    def __init__(self, unit, groups, split=SPLIT, grid=(16, 16), name="centroid_array", net=NET):
        if not isinstance(unit, Device):
            raise ArrayError(f"unit must be a Device, not {unit!r}")
        if unit.fingers != 1:
            raise ArrayError("unit is one gate; the sites draw their own rows of two")
        if unit.polarity != "p":
            raise ArrayError(f"the sites are drawn in an nwell for pfet units, not for {unit.name}")
        if not isinstance(name, str) or not name or name in SITE_NAMES or name.startswith("cs_site_"):
            raise ArrayError(f"array name {name!r} is empty or taken by a site cell")
        self.unit = unit
        self.name = name
        self.net = net
        self.groups = [_size(index, value) for index, value in enumerate(groups)]
        if not self.groups:
            raise ArrayError("no groups to place")
        if isinstance(split, bool) or not isinstance(split, numbers.Integral) or split != SPLIT:
            raise ArrayError(f"split must be {SPLIT}, the quarters at 90 degree rotations, not {split!r}")
        self.split = split

        try:
            columns, rows = grid
        except (TypeError, ValueError):
            raise ArrayError(f"grid must be (columns, rows), not {grid!r}") from None
        for value in (columns, rows):
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 2:
                raise ArrayError(f"grid must hold whole numbers of sites of 2 or more, not {grid!r}")
        if columns != rows or columns % 2:
            raise ArrayError(f"a {columns} x {rows} grid has no 90 degree symmetry; "
                             "it must be square with an even side")
        self.grid = (int(columns), int(rows))
        self.side = int(columns)

        largest = max(self.groups)
        if largest % split or largest // split != SLOTS:
            raise ArrayError(f"a group of {largest} units cannot be split into {split} "
                             f"quarter sites of {SLOTS} units")
        self.thermo = [index for index, size in enumerate(self.groups) if size == largest]
        self.binary = [index for index, size in enumerate(self.groups) if size != largest]
        sizes = sorted(self.groups[index] for index in self.binary)
        wanted = list(BINARY)
        for index in self.binary:
            if self.groups[index] not in wanted:
                raise ArrayError(f"group {index} of {self.groups[index]} units cannot be split into "
                                 f"quarter sites, and the central sites pack binary groups of "
                                 f"{', '.join(map(str, wanted))} units only")

        room = len(orbits(self.side))
        grid_text = f"a {self.side} x {self.side} grid"
        if len(self.thermo) > room:
            raise ArrayError(f"grid too small: {len(self.thermo)} split groups need as many "
                             f"rotation orbits of four sites, and {grid_text} has {room} "
                             f"beside its four central sites")
        if len(self.thermo) < room:
            raise ArrayError(f"the groups do not fill the grid: {len(self.thermo)} split groups "
                             f"take {len(self.thermo)} of the {room} rotation orbits of {grid_text}")
        if sizes != wanted:
            raise ArrayError(f"the groups do not fill the grid: the four central sites take "
                             f"binary groups of {', '.join(map(str, wanted))} units, not "
                             f"{', '.join(map(str, sizes)) or 'none'}")
        if self.thermo != list(range(len(self.thermo))) or \
                [self.groups[index] for index in self.binary] != wanted:
            raise ArrayError("groups must list the split groups first and then the binary "
                             f"groups of {', '.join(map(str, wanted))} units in bit order")
        self.layout = None
        self.cell = None
        self.guard = None
        self.routed = None

    # ---- placement ----------------------------------------------------

    def names(self):
        return [self.net.format(index) for index in range(len(self.groups))]

    def _site_of(self, dx, dy):
        centre2 = self.side - 1
        return ((centre2 + dx) // 2, (centre2 + dy) // 2)

    def _quadratic_errors(self):
        """Orbit and binary errors under a centred r^2 gradient, about the unit mean.

        Every orbit of four sites at 90 degree rotations cancels a linear
        gradient and the cross term of a quadratic one, and any centred
        quadratic gradient gives it an error in proportion to dx^2 + dy^2.
        The binary bits sit at the centre and come out light, so their sum
        is returned beside the orbits. Lengths are scaled to integers so
        that equal orbits tie exactly.
        """
        site = Site(self.unit, ("a",) * SLOTS)
        site.draw(draw.new_layout())
        pitch = site.pitch()
        slots = site.centres2
        sum_x = sum(x for x, _ in slots)
        sum_y = sum(y for _, y in slots)

        def square(column, row, slot):
            x = 2 * SLOTS * (2 * column - self.side + 1) * pitch[0] + 2 * SLOTS * slots[slot][0] - 2 * sum_x
            y = 2 * SLOTS * (2 * row - self.side + 1) * pitch[1] + 2 * SLOTS * slots[slot][1] - 2 * sum_y
            return x * x + y * y

        totals = {rep: sum(square(*self._site_of(*turn), slot)
                           for turn in rotations(*rep) for slot in range(SLOTS))
                  for rep in orbits(self.side)}
        binary = [square(column, row, slot)
                  for (column, row), groups in self._binary_sites().items()
                  for slot, group in enumerate(groups) if group is not None]
        units = SLOTS * SPLIT
        count = units * len(totals) + len(binary)
        grand = sum(totals.values()) + sum(binary)
        errors = {rep: total * count - units * grand for rep, total in totals.items()}
        return errors, sum(binary) * count - len(binary) * grand

    def _thermo_sites(self):
        """Branch index -> its four sites, in switching order.

        The running error of the thermometer branches is held halfway
        between zero and minus the binary error, because a code with every
        binary bit set adds that error to it.
        """
        errors, binary = self._quadratic_errors()
        order = switching_order(errors, target=-binary // 2)
        return {branch: [self._site_of(*r) for r in rotations(*rep)]
                for branch, rep in zip(self.thermo, order)}

    def _binary_sites(self):
        half = self.side // 2
        central = [(half - 1, half - 1), (half, half - 1), (half - 1, half), (half, half)]
        by_size = {self.groups[index]: index for index in self.binary}
        return {site: tuple(None if size is None else by_size[size] for size in slots)
                for site, slots in zip(central, BINARY_SLOTS)}

    def assignment(self):
        """Every active site (column, row) -> group index of each slot."""
        sites = {}
        for branch, places in self._thermo_sites().items():
            for site in places:
                sites[site] = (branch,) * SLOTS
        sites.update(self._binary_sites())
        return sites

    def place(self, dummy_ring=1):
        """Draw every site; a DummyRing of `dummy_ring` sites unless it is 0."""
        self.layout = draw.new_layout()
        self.cell = self.layout.create_cell(self.name)
        self.sites = {}
        quarter = Site(self.unit, ("a",) * SLOTS)
        quarter.draw(self.layout)
        self.sites[quarter.name] = quarter
        self.pitch = quarter.pitch()
        self._fill(dummy_ring)
        return self

    def _fill(self, dummy_ring):
        self.guard = None
        self.routed = None
        names = self.names()
        for (column, row), slots in sorted(self.assignment().items(), key=lambda item: item[0][::-1]):
            self._put(column, row, [None if g is None else names[g] for g in slots])
        self.ring = 0
        self._label_supplies()
        if dummy_ring:
            DummyRing(self, width=dummy_ring)
        else:
            self.draw_well()

    def widen(self, pitch_x):
        """Place every site again on a lattice `pitch_x` nm wide, for routing lanes.

        The extra width lies between each site and its left neighbour, so
        every site, dummies included, keeps the same surroundings.
        """
        if self.cell is None:
            raise ArrayError("place() has not been run")
        if self.guard is not None or self.routed is not None:
            raise ArrayError("the sites can be spread only before the guard ring and the routing")
        if isinstance(pitch_x, bool) or not isinstance(pitch_x, numbers.Integral) or \
                pitch_x < self.pitch[0] or snap(pitch_x) != pitch_x:
            raise ArrayError(f"a site pitch of {pitch_x!r} nm is off the 5 nm grid or below "
                             f"the drawn {self.pitch[0]} nm")
        ring = self.ring
        self.cell.clear()
        self.pitch = (int(pitch_x), self.pitch[1])
        self._fill(ring)
        return self

    def _label_supplies(self):
        """VDD and VBP labels on the first quarter site, the ports of the cell."""
        first = next(instance for instance in self.cell.each_inst()
                     if instance.cell.name == "cs_quarter")
        site = self.sites["cs_quarter"]
        label = draw.layer_index(self.layout, "met1.label")
        for text, box in (("VDD", site.source), ("VBP", site.gate)):
            centre = box.transformed(first.trans).center()
            self.cell.shapes(label).insert(kdb.Text(text, kdb.Trans(centre.x, centre.y)))

    def _put(self, column, row, nets):
        site = Site(self.unit, nets)
        key = site.name
        if key not in self.sites:
            site.draw(self.layout)
            self.sites[key] = site
        site = self.sites[key]
        letters = {}
        for letter, net in zip(site.pattern, nets):
            if net is not None:
                letters[letter] = net
        x, y = column * self.pitch[0], row * self.pitch[1]
        trans = kdb.Trans(x, y)
        instance = self.cell.insert(kdb.CellInstArray(site.cell.cell_index(), trans))
        instance.set_property(TAG, " ".join("-" if net is None else net for net in nets))

        label = draw.layer_index(self.layout, "met1.label")
        for letter, pads in site.drains.items():
            for pad in pads:
                centre = pad.transformed(trans).center()
                self.cell.shapes(label).insert(kdb.Text(letters[letter], kdb.Trans(centre.x, centre.y)))
        return instance

    def content(self):
        """Box of the drawn sites without their wells, in nm."""
        outline = kdb.Box()
        for instance in self.cell.each_inst():
            outline += self.sites[instance.cell.name].content.transformed(instance.trans)
        return outline

    def draw_well(self, extent=None):
        """One nwell and hvi over every site and `extent`, so the wells merge."""
        for name in ("nwell", "hvi"):
            self.cell.shapes(draw.layer_index(self.layout, name)).clear()
        outline = kdb.Box() if extent is None else kdb.Box(extent)
        for instance in self.cell.each_inst():
            site = self.sites[instance.cell.name]
            outline += site.well.transformed(instance.trans)
        self.well = outline
        for name in ("nwell", "hvi"):
            draw.box(self.cell, name, outline.left, outline.bottom, outline.right, outline.top)

    # ---- centroids ----------------------------------------------------

    def units(self):
        """(net, x2, y2) of every unit of every drawn instance, doubled nm."""
        if self.cell is None:
            raise ArrayError("place() has not been run")
        found = []
        for instance in self.cell.each_inst():
            tag = instance.property(TAG)
            if tag is None:
                raise ArrayError(f"instance of {instance.cell.name} at {instance.trans} has no group tag")
            nets = tag.split()
            site = self.sites[instance.cell.name]
            shift = instance.trans.disp
            for net, (x2, y2) in zip(nets, site.centres2):
                if net != "-":
                    found.append((net, x2 + 2 * shift.x, y2 + 2 * shift.y))
        return found

    def site_index(self, shift):
        """Nearest grid site (column, row) of an instance displacement."""
        return round(shift.x / self.pitch[0]), round(shift.y / self.pitch[1])

    def grid_centre(self):
        """Centre of the unit slots of the active grid on the site lattice, in nm."""
        slots = self.sites["cs_quarter"].centres2
        return tuple(Fraction((self.side - 1) * pitch, 2) + Fraction(sum(axis), 2 * len(slots))
                     for pitch, axis in zip(self.pitch, zip(*slots)))

    def misplaced(self):
        """Nets of instances turned, off the site lattice, or sharing a site."""
        bad, seen = set(), {}
        for instance in self.cell.each_inst():
            shift = instance.trans.disp
            column, row = self.site_index(shift)
            nets = set((instance.property(TAG) or "").split()) - {"-"}
            lattice = (column * self.pitch[0], row * self.pitch[1])
            if instance.trans.rot != 0 or instance.trans.is_mirror() or (shift.x, shift.y) != lattice:
                bad |= nets
            seen.setdefault((column, row), []).append(nets)
        for members in seen.values():
            if len(members) > 1:
                bad = bad.union(*members)
        return bad

    def check_centroids(self, strict=False):
        """Centroid offset of every group from the centre of its units.

        Groups of even size must sit exactly on the centre, odd ones within
        half a site pitch on each axis, and every site of a group must lie
        unturned on the site lattice with no other site on it. With
        `strict` a group that fails raises CentroidError. Otherwise the
        report says so.
        """
        units = self.units()
        centre = self.grid_centre()
        misplaced = self.misplaced()
        members = {}
        for net, x2, y2 in units:
            members.setdefault(net, []).append((x2, y2))
        tolerance = (self.pitch[0] / 2, self.pitch[1] / 2)
        report = CentroidReport()
        for net in self.names():
            points = members.get(net, [])
            size = self.groups[self.names().index(net)]
            if len(points) != size:
                report[net] = {"size": size, "drawn": len(points), "offset_um": None,
                               "exact": False, "ok": False}
                continue
            offset = (Fraction(sum(p[0] for p in points), 2 * size) - centre[0],
                      Fraction(sum(p[1] for p in points), 2 * size) - centre[1])
            exact = offset == (0, 0)
            if size % 2 == 0:
                ok, limit = exact, (0.0, 0.0)
            else:
                ok = abs(offset[0]) < tolerance[0] and abs(offset[1]) < tolerance[1]
                limit = (tolerance[0] / 1000, tolerance[1] / 1000)
            placed = net not in misplaced
            report[net] = {"size": size, "drawn": size, "placed": placed,
                           "offset_um": (float(offset[0]) / 1000, float(offset[1]) / 1000),
                           "tolerance_um": limit, "exact": exact, "ok": ok and placed}
        self.centre = (float(centre[0]), float(centre[1]))
        report.summary = self.summary() + "; " + report.count()
        self.centroids = report
        bad = [net for net, entry in report.items() if not entry["ok"]]
        if strict and bad:
            raise CentroidError(f"{len(bad)} group(s) off the centre: {', '.join(bad[:8])}")
        return report

    # ---- output -------------------------------------------------------

    def placement(self):
        """Placement report: grid, pitch, sites, units and centroid offsets."""
        report = self.check_centroids()
        units = {}
        for net, x2, y2 in self.units():
            units.setdefault(net, []).append([x2 / 2, y2 / 2])
        sites = []
        for instance in self.cell.each_inst():
            disp = instance.trans.disp
            column, row = self.site_index(disp)
            sites.append({"column": column, "row": row,
                          "cell": instance.cell.name, "slots": instance.property(TAG).split()})
        sites.sort(key=lambda site: (site["row"], site["column"]))
        return {"cell": self.name, "grid": list(self.grid), "ring": self.ring,
                "pitch_nm": list(self.pitch), "centre_nm": list(self.centre),
                "groups": {net: {"size": self.groups[index], "units": units.get(net, []),
                                 "offset_um": report[net]["offset_um"],
                                 "exact": report[net]["exact"]}
                           for index, net in enumerate(self.names())},
                "sites": sites}

    def write_gds(self, path, unrouted=False):
        """Write the placement report (path.place.json) and the layout, in that order.

        `.gds` writes GDS2 and `.oas` OASIS. An array that is not routed
        has no pins, so it is written only with `unrouted=True`. Nothing
        is left behind when a write fails.
        """
        if self.cell is None:
            raise ArrayError("place() has not been run")
        if not isinstance(path, (str, os.PathLike)) or not os.fspath(path):
            raise ArrayError(f"no layout path given ({path!r})")
        path = os.fspath(path)
        extension = os.path.splitext(path)[1].lower()
        if extension not in FORMATS:
            raise ArrayError(f"{path}: the extension must be .gds or .oas, which name the format")
        if self.routed is None and not unrouted:
            raise ArrayError(f"{path}: the array is not routed, so its layout would have no pins; "
                             "route it, or pass unrouted=True to write it without them")
        report_path = placement_path(path)
        for target in (path, report_path):
            if os.path.isdir(target):
                raise ArrayError(f"{target} is a folder")
        directory = os.path.dirname(path)
        # the report carries the layout digest, so both are written aside, the
        # report moved in first, and the layout moved in and touched after it
        parts = [path + ".part", report_path + ".part"]
        try:
            if directory:
                os.makedirs(directory, exist_ok=True)
            options = kdb.SaveLayoutOptions()
            options.format = FORMATS[extension]
            options.select_cell(self.cell.cell_index())
            self.layout.write(parts[0], options)
            with open(parts[0], "rb") as handle:
                digest = hashlib.sha256(handle.read()).hexdigest()
            report = self.placement()
            report["gds_sha256"] = digest
            with open(parts[1], "w") as handle:
                json.dump(report, handle, indent=1)
                handle.write("\n")
            os.replace(parts[1], report_path)
            os.replace(parts[0], path)
            os.utime(path)
        except (OSError, RuntimeError) as error:
            for part in parts:
                if os.path.exists(part):
                    os.remove(part)
            cause = getattr(error, "strerror", None) or str(error).splitlines()[0]
            raise ArrayError(f"cannot write {path}: {cause}") from None
        return path

    def spice(self, header=()):
        """SPICE subcircuit of the drawn units, pins VDD, VBP and the groups in order.

        Units of the dummy ring have drain, gate and source on VDD, so LVS
        drops them, and they are not listed. A free slot inside the grid
        keeps its gate on VBP with its drain on VDD and is listed as a dummy.
        """
        if self.cell is None:
            raise ArrayError("place() has not been run")
        count = {}
        for net, _, _ in self.units():
            count[net] = count.get(net, 0) + 1
        free = 0
        for instance in self.cell.each_inst():
            column, row = self.site_index(instance.trans.disp)
            if 0 <= column < self.side and 0 <= row < self.side:
                free += instance.property(TAG).split().count("-")
        names = self.names()
        size = f"W={self.unit.w:g} L={self.unit.l:g}"
        model = f"sky130_fd_pr__{self.unit.name}"
        lines = list(header) + [f".subckt {self.name} VDD VBP " + " ".join(names)]
        for net in names:
            lines += [f"XM{net}_{index} {net} VBP VDD VDD {model} {size}"
                      for index in range(count.get(net, 0))]
        lines += [f"XMDUMMY_{index} VDD VBP VDD VDD {model} {size}" for index in range(free)]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write_spice(self, path, header=()):
        """Write spice() to `path` whole, or nothing when the write fails."""
        text = self.spice(header)
        path = os.fspath(path)
        part = path + ".part"
        try:
            with open(part, "w") as handle:
                handle.write(text)
            os.replace(part, path)
        except OSError as error:
            if os.path.exists(part):
                os.remove(part)
            raise ArrayError(f"cannot write {path}: {error.strerror}") from None
        return path

    def summary(self):
        """One line: cell name, size, area, groups and pins."""
        if self.cell is None:
            return f"{self.name}: not placed, {len(self.groups)} groups of a {self.unit.name}"
        box = self.cell.dbbox()
        pins = len(self.names()) + 2 if self.routed is not None else 0
        return (f"{self.name}: {box.width():.3f} x {box.height():.3f} um, "
                f"{box.width() * box.height():.0f} um2, {len(self.groups)} groups, "
                f"{pins} pins" + ("" if self.routed is not None else " (not routed)"))

    def __repr__(self):
        state = "routed" if self.routed is not None else "placed" if self.cell is not None \
            else "not placed"
        return (f"CentroidArray({self.name!r}, {self.unit.name} w={self.unit.w:g} "
                f"l={self.unit.l:g}, {len(self.groups)} groups on {self.side} x {self.side}, "
                f"{state})")


# ---- centroid report -------------------------------------------------

class CentroidReport(dict):
    """Group name -> centroid entry, in group order; str() is a one-line summary."""

    summary = ""

    def count(self):
        exact = [net for net, entry in self.items() if entry["ok"] and entry["exact"]]
        within = [net for net, entry in self.items() if entry["ok"] and not entry["exact"]]
        bad = [net for net, entry in self.items() if not entry["ok"]]
        text = f"{len(exact)} of {len(self)} centroids exact"
        if within:
            text += f", {len(within)} within tolerance ({', '.join(within[:4])})"
        if bad:
            text += f", {len(bad)} off ({', '.join(bad[:4])}{', ...' if len(bad) > 4 else ''})"
        return text

    def __str__(self):
        return self.summary or self.count()


# ---- dummy ring ------------------------------------------------------

class DummyRing:
    """Rings of dummy sites around the grid of a placed CentroidArray.

    A dummy site is drawn exactly like an active one, with its gates,
    drains and sources on VDD, so every active unit sees the same
    surroundings.
    """

    def __init__(self, array, width=1):
        if isinstance(width, bool) or not isinstance(width, numbers.Integral) or width < 1:
            raise ArrayError(f"dummy ring width must be a whole number of sites of 1 or more, "
                             f"not {width!r}")
        if getattr(array, "cell", None) is None:
            raise ArrayError("place the array before adding its dummy ring")
        if array.ring:
            raise ArrayError("the array already has a dummy ring")
        self.array = array
        self.width = int(width)
        side = array.side
        self.sites = [(column, row)
                      for row in range(-self.width, side + self.width)
                      for column in range(-self.width, side + self.width)
                      if not (0 <= column < side and 0 <= row < side)]
        for column, row in self.sites:
            array._put(column, row, [None] * SLOTS)
        array.ring = self.width
        array.draw_well()


def placement_path(gds):
    root, _ = os.path.splitext(gds)
    return root + ".place.json"


def format_centroids(report):
    """Centroid report as text lines, one a group."""
    lines = [f"{'group':<6} {'units':>5} {'dx um':>9} {'dy um':>9}  status"]
    for net, entry in report.items():
        if entry["offset_um"] is None:
            lines.append(f"{net:<6} {entry['drawn']:>5} {'':>9} {'':>9}  "
                         f"{entry['drawn']} of {entry['size']} units drawn")
            continue
        dx, dy = entry["offset_um"]
        status = "off the site lattice or stacked" if not entry["placed"] else "exact" if entry["exact"] else (
            f"within {entry['tolerance_um'][0]:.3f} x {entry['tolerance_um'][1]:.3f} um"
            if entry["ok"] else "off centre")
        lines.append(f"{net:<6} {entry['size']:>5} {dx:>9.4f} {dy:>9.4f}  {status}")
    return lines
