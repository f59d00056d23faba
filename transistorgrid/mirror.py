# ----------------------------------------------------------------------
# mirror.py
# ratioed current mirror of matched units
# ----------------------------------------------------------------------

import numbers
from fractions import Fraction

import klayout.db as kdb

from . import draw
from .device import DRAWN, Device
from .tech import nm, rule

# ---- wiring (nm) -----------------------------------------------------

# The gate pad of every unit is widened to the left for two via cuts, and
# 1 um between the units keeps it clear of the stripes of the unit there.
UNIT_SPACE  = 1000   # diffusion of one unit to the next

# Magic asks 0.37 um from n+ diffusion to a p+ tap (diff/tap.15b), so the
# taps sit 25 nm lower than under the array sites, for both polarities.
TAP_DROP    = 600    # diffusion bottom to the centre of the tap below

LINE        = 280    # met2 lines, and the met1 pads and risers under them
LINE_PITCH  = 420
VIA_PAD     = 640    # met1 or met2 length over two via cuts side by side
TRUNK       = 300    # met1 trunks of G and the drains
TRUNK_PITCH = 800
SPINE       = 400    # met1 spine joining the tap straps on S

HALF = LINE // 2
WIRED = DRAWN + ("via", "met2")


class MirrorError(ValueError):
    pass


# ---- patterns --------------------------------------------------------

# Sides are 0, 1, ...; None is a dummy that fills a short row.

def _order(side):
    return (side is None, side or 0)


def spread(counts):
    """Sides in an even spread: each place goes to the side furthest behind its share."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    order = []
    for index in range(1, total + 1):
        side = min(counts, key=lambda s: (placed[s] * total - counts[s] * index,
                                          -counts[s], _order(s)))
        placed[side] += 1
        order.append(side)
    return order


def symmetric(counts):
    """A row whose two halves mirror each other.

    Pairs of a side take mirrored places, spread evenly over the half row.
    The leftover units of the sides of odd count take the middle place
    and then the innermost pairs, the smallest counts nearest the centre.
    """
    odd = sorted((s for s, count in counts.items() if count % 2),
                 key=lambda s: (counts[s], _order(s)))
    middle = [odd.pop(0)] if sum(counts.values()) % 2 else []
    half = spread({s: count // 2 for s, count in counts.items() if count // 2})
    return half + odd[0::2][::-1] + middle + odd[1::2] + half[::-1]


def fold(counts, rows):
    """Counts of each side in each row, rows as full as each other.

    Leftover units go to the emptiest row, then to the mirror of a row
    that holds an unpaired one of the side. An odd leftover takes the
    middle row, an even one goes out in mirrored pairs, so the rows stay
    balanced about the middle.
    """
    share = [{s: count // rows for s, count in counts.items()} for _ in range(rows)]
    load = [sum(row.values()) for row in share]
    middle = (rows - 1) / 2
    for side in sorted(counts, key=lambda s: (counts[s] % rows % 2 == 0, -(counts[s] % rows),
                                              _order(s))):
        unpaired = set()
        for left in range(counts[side] % rows, 0, -1):
            row = min(range(rows), key=lambda r: (load[r], rows - 1 - r not in unpaired,
                                                  (r == middle) == (left % 2 == 0),
                                                  abs(r - middle), r))
            share[row][side] += 1
            load[row] += 1
            if rows - 1 - row in unpaired:
                unpaired.discard(rows - 1 - row)
            elif row != middle:
                unpaired.add(row)
    width = max(load)
    for row, count in zip(share, load):
        if count < width:
            row[None] = width - count
    return [{s: count for s, count in row.items() if count} for row in share]


# ---- checks ----------------------------------------------------------

def _ratio(ratio):
    if isinstance(ratio, (str, bytes)) or not isinstance(ratio, (list, tuple)):
        raise MirrorError(f"ratio must be a list or tuple of unit counts, one a side, not {ratio!r}")
    if len(ratio) < 2:
        raise MirrorError(f"ratio {tuple(ratio)!r} has {len(ratio)} side(s); a mirror has two or more")
    counts = []
    for index, value in enumerate(ratio):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise MirrorError(f"ratio entry {index} is {value!r}; a side holds a whole number of units")
        if value < 1:
            raise MirrorError(f"ratio entry {index} is {value}; a side holds at least one unit")
        counts.append(int(value))
    return tuple(counts)


# ---- mirror ----------------------------------------------------------

class Mirror:
    """Sides of matched units sharing one gate G and one source S.

    Every unit is a copy of `unit` (its W, L and fingers, drawn source
    first with its drains joined) in its own diffusion, all in one
    orientation, at one pitch along the rows. Side k gets ratio[k] units,
    and its drains join on net Dk. Every row has a dummy at both ends
    with gate, drain and source on S, and a tap strip on S along both
    long sides: ntap in one nwell for a pfet, ptap on the substrate for
    an nfet, so the body is S either way.

    `interdigitate` spreads the sides with mirrored row halves, so each
    side's centroid is as central as its count allows; otherwise the
    sides stand in blocks. `rows` folds the units into that many rows.
    `common_centroid` draws rows in pairs, each upper row the point
    mirror of a lower one, so every centroid lies on the centre. The
    lower rows then hold half of each side, and a ratio with an odd
    entry is doubled first: (1, 2) draws 2 and 4 units. `diode=k` joins
    the drains of side k to G, and Dk is then no port, because two ports
    on one net fail LVS. `line_pitch` (um) sets the pitch of the met2
    lines of G and the drains, which run the length of every row; a wider
    pitch lowers the capacitance between them.

    The cell's lower left corner is its origin. Pins are met1: S on the
    spine at the left, G and the drains on the trunks at the right.
    """

    def __init__(self, unit=None, ratio=(16, 8), interdigitate=True, diode=0, rows=1,
                 common_centroid=False, name=None, line_pitch=LINE_PITCH / 1000):
        if not isinstance(unit, Device):
            raise MirrorError(f"unit must be a Device, not {unit!r}")
        self.ratio = _ratio(ratio)
        sides = len(self.ratio)
        if diode is not None:
            if isinstance(diode, bool) or not isinstance(diode, numbers.Integral) \
                    or not 0 <= diode < sides:
                raise MirrorError(f"diode={diode!r} names no side; the sides are 0 to {sides - 1}, "
                                  "or None for no diode")
            diode = int(diode)
        self.diode = diode
        try:
            if isinstance(line_pitch, bool) or not isinstance(line_pitch, numbers.Real):
                raise ValueError("it is not a number")
            self.line_pitch = nm(line_pitch)
        except ValueError as error:
            raise MirrorError(f"line_pitch={line_pitch!r} um: {error}") from None
        if self.line_pitch < LINE_PITCH:
            raise MirrorError(f"line_pitch={line_pitch!r} um is below the {LINE_PITCH / 1000:g} um "
                              "of two met2 lines at their spacing")
        self.interdigitate = bool(interdigitate)
        self.common_centroid = bool(common_centroid)

        counts = self.ratio
        if self.common_centroid and any(count % 2 for count in counts):
            counts = tuple(2 * count for count in counts)
        self.counts = counts
        total = sum(counts)
        if isinstance(rows, bool) or not isinstance(rows, numbers.Integral):
            raise MirrorError(f"rows is {rows!r}; it must be a whole number")
        if rows < 1:
            raise MirrorError(f"rows is {rows}; a mirror has at least one row")
        if rows > total:
            raise MirrorError(f"rows is {rows}, more rows than the {total} units to fill them")
        if self.common_centroid:
            if rows % 2 and rows != 1:
                raise MirrorError(f"rows is {rows}; a common-centroid mirror draws its rows in "
                                  "pairs, so give an even number (1 stands for 2)")
            rows = max(rows, 2)
        self.rows = int(rows)

        # a private copy, so the caller's device is left as it was
        self.unit = unit
        self.device = Device(unit.name, w=unit.w, l=unit.l, fingers=unit.fingers, kit=unit.kit)
        self._check_cuts()
        if name is None:
            name = "mirror_" + "x".join(map(str, self.ratio)) + "_" + self.device.cell_name
        if not isinstance(name, str) or not name:
            raise MirrorError(f"cell name {name!r} must be a non-empty string")
        self.name = name

        self.device.draw(draw.new_layout())
        self.pattern = self._pattern()
        self._plan()
        self.layout = None
        self.cell = None
        self.pins = None

    def __repr__(self):
        return (f"Mirror({self.device!r}, ratio={self.ratio}, rows={self.rows}, "
                f"common_centroid={self.common_centroid}, diode={self.diode})")

    def _check_cuts(self):
        contact, space, margin = nm(rule("licon.1")), nm(rule("licon.2")), nm(rule("licon.5c"))
        count, _ = draw.fit(self.device.w_nm, contact, space, margin)
        if count < 2:
            least = (2 * contact + space + 2 * margin) / 1000
            raise MirrorError(f"w = {self.device.w:g} um fits one contact in a drain stripe; every "
                              f"drain connection of a mirror takes two cuts a level, from w = {least:g} um")

    # ---- placement ----------------------------------------------------

    def _pattern(self):
        """Rows bottom up, each a list of sides, None for a dummy, ends included."""
        counts = dict(enumerate(self.counts))
        if self.common_centroid:
            lower = self.rows // 2
            halves = fold({s: count // 2 for s, count in counts.items()}, lower)
            rows = [spread(row) if self.interdigitate else _blocks(row) for row in halves]
            rows += [row[::-1] for row in rows[::-1]]
        elif self.interdigitate:
            # Upper rows are drawn reversed, so that a side left off centre
            # in one row is put back by the row mirrored to it.
            rows = [symmetric(row) for row in fold(counts, self.rows)]
            rows = [row[::-1] if 2 * index > self.rows - 1 else row for index, row in enumerate(rows)]
        else:
            order = _blocks(counts)
            rows, start = [], 0
            for row in range(self.rows):
                size = len(order) // self.rows + (row < len(order) % self.rows)
                rows.append(order[start:start + size])
                start += size
            rows = [row + [None] * (len(rows[0]) - len(row)) for row in rows]
        return [[None] + row + [None] for row in rows]

    def text(self):
        """Pattern as letters, top row first: A for side 0, x for a dummy."""
        return "\n".join("".join("x" if s is None else chr(65 + s) for s in row)
                         for row in self.pattern[::-1])

    # ---- geometry -----------------------------------------------------

    def _plan(self):
        device = self.device
        self.pitch = device.length + UNIT_SPACE
        pad = device.pins["G"][1]
        self.gate_pad = kdb.Box(pad.right - VIA_PAD, pad.bottom, pad.right, pad.top)
        self.gate_y = pad.center().y
        self.lines = [device.drain_bus[1] + HALF + k * self.line_pitch
                      for k in range(len(self.counts))]
        strap_half = nm(rule("ct.1")) // 2 + nm(rule("m1.5"))
        top_tap = self.lines[-1] + HALF + nm(rule("m1.2")) + strap_half
        self.row_pitch = top_tap + TAP_DROP
        self.left = self.gate_pad.left
        self.right = (len(self.pattern[0]) - 1) * self.pitch + device.length
        first = self.right + nm(rule("m1.2")) + VIA_PAD // 2
        wired = [net for net in self.ports() if net != "S"]
        self.trunks = {net: first + index * TRUNK_PITCH for index, net in enumerate(wired)}
        if self.diode is not None:
            self.trunks[f"D{self.diode}"] = first

    def ports(self):
        """Port names: G, S and the drains of every side but the diode's, which is G."""
        return ["G", "S"] + [f"D{k}" for k in range(len(self.counts)) if k != self.diode]

    def _drain_stripes(self):
        device = self.device
        contact = nm(rule("licon.1"))
        side = nm(rule("m1.4"))
        stripes = []
        for stripe in range(1, device.fingers + 1, 2):
            x = device.stripe_x(stripe) + (device.sd - contact) // 2
            stripes.append((x - side, x + contact + side))
        return stripes

    # ---- drawing ------------------------------------------------------

    def draw(self, layout=None):
        """Draw the mirror into a new cell of `layout`, with pins."""
        layout = layout or draw.new_layout()
        cell = layout.create_cell(self.name)
        device = self.device
        drain_bus = device.pins["D"][1]
        half_pad = VIA_PAD // 2
        placed = []

        # units, their gate pads and drain risers
        for row, sides in enumerate(self.pattern):
            base = row * self.row_pitch
            for slot, side in enumerate(sides):
                x = slot * self.pitch
                _copy(device.cell, cell, kdb.Trans(x, base), DRAWN)
                gate = self.gate_pad.moved(x, base)
                draw.box(cell, "met1", gate.left, gate.bottom, gate.right, gate.top)
                placed.append((side, row, 2 * x + device.length, 2 * base + device.w_nm))
                if side is None:
                    draw.box(cell, "met1", gate.left, base - TAP_DROP, gate.right, gate.top)
                    for left, right in self._drain_stripes():
                        draw.box(cell, "met1", x + left, base - TAP_DROP,
                                 x + right, base + drain_bus.bottom)
                    continue
                draw.cut_pair(cell, "via", gate.center().x, base + self.gate_y, vertical=False)
                riser = x + drain_bus.center().x
                line = base + self.lines[side]
                draw.box(cell, "met1", riser - HALF, base + drain_bus.bottom, riser + HALF, line + HALF)
                draw.box(cell, "met1", riser - half_pad, line - HALF, riser + half_pad, line + HALF)
                draw.cut_pair(cell, "via", riser, line, vertical=False)

        # tap strips between the rows and beyond the outer ones
        kind = "n" if device.polarity == "p" else "p"
        straps = [draw.tap_strip(cell, self.left, self.right, row * self.row_pitch - TAP_DROP, kind)
                  for row in range(self.rows + 1)]
        spine = draw.box(cell, "met1", self.left - SPINE, straps[0].bottom, self.left, straps[-1].top)

        # well, thick oxide and tip implant
        diffusion = cell.bbox_per_layer(draw.layer_index(layout, "diff"))
        taps = cell.bbox_per_layer(draw.layer_index(layout, "tap"))
        if device.polarity == "p":
            draw.hv_well(cell, [diffusion, taps])
        else:
            oxide = draw.span([diffusion, taps]).enlarged(nm(rule("difftap.23")), nm(rule("difftap.23")))
            draw.box(cell, "hvi", oxide.left, oxide.bottom, oxide.right, oxide.top)
            tip = nm(rule("hvntm.3"))
            for row in range(self.rows):
                base = row * self.row_pitch
                draw.box(cell, "hvntm", -tip, base - tip, self.right + tip, base + device.w_nm + tip)

        # met2 lines to the trunks
        bottom = self.gate_y - HALF
        top = (self.rows - 1) * self.row_pitch + self.lines[-1] + HALF
        trunks = {}
        for net in self.ports():
            if net != "S":
                x = self.trunks[net]
                trunks[net] = draw.box(cell, "met1", x - TRUNK // 2, bottom, x + TRUNK // 2, top)
        for row, sides in enumerate(self.pattern):
            base = row * self.row_pitch
            levels = [("G", self.gate_y)]
            levels += [(f"D{k}", self.lines[k]) for k in sorted(set(sides) - {None})]
            for net, y in levels:
                x, y = self.trunks[net], base + y
                draw.box(cell, "met2", self.left, y - HALF, x + half_pad, y + HALF)
                draw.box(cell, "met1", x - half_pad, y - HALF, x + half_pad, y + HALF)
                draw.cut_pair(cell, "via", x, y, vertical=False)

        # origin to the lower left corner
        box = cell.bbox()
        shift = kdb.Trans(-box.left, -box.bottom)
        cell.transform(shift)
        trunks["S"] = spine
        self.pins = {net: trunks[net].transformed(shift) for net in self.ports()}
        for name, shape in self.pins.items():
            draw.port(cell, "met1", shape, name)
        self._centres2 = [(side, row, x2 - 2 * box.left, y2 - 2 * box.bottom)
                          for side, row, x2, y2 in placed]
        self.layout, self.cell = layout, cell
        return cell

    def _drawn(self):
        if self.cell is None:
            self.draw()

    # ---- placement ----------------------------------------------------

    def place(self, target, x=0, y=0):
        """Copy the drawn shapes into `target`, flat, without the pins.

        The lower left corner of the mirror goes to (x, y). Returns the pin
        boxes in the coordinates of `target`.
        """
        self._drawn()
        _copy(self.cell, target, kdb.Trans(x, y), WIRED)
        return {name: shape.moved(x, y) for name, shape in self.pins.items()}

    # ---- centroids ----------------------------------------------------

    @property
    def units(self):
        """(side, row, x) of every unit, side None for a dummy, x its centre in um."""
        self._drawn()
        return [(side, row, x2 / 2000) for side, row, x2, _ in self._centres2]

    def _centre2(self):
        xs = [entry[2] for entry in self._centres2]
        ys = [entry[3] for entry in self._centres2]
        return (Fraction(min(xs) + max(xs), 2), Fraction(min(ys) + max(ys), 2))

    def centre(self):
        """Centre (x, y) in um of the grid of units, dummies included."""
        self._drawn()
        return tuple(float(value) / 2000 for value in self._centre2())

    def centroids(self):
        """Offset (dx, dy) in um of each side's gate centroid from the centre of the grid."""
        self._drawn()
        centre = self._centre2()
        offsets = []
        for k, count in enumerate(self.counts):
            members = [(x2, y2) for side, _, x2, y2 in self._centres2 if side == k]
            offsets.append(tuple(float(Fraction(sum(axis), count) - middle) / 2000
                                 for axis, middle in zip(zip(*members), centre)))
        return offsets

    def gate_count(self):
        """Gates and their W x L found in the drawn cell, from diff AND poly."""
        self._drawn()
        layout = self.cell.layout()
        diff = kdb.Region(self.cell.begin_shapes_rec(draw.layer_index(layout, "diff")))
        poly = kdb.Region(self.cell.begin_shapes_rec(draw.layer_index(layout, "poly")))
        return [(gate.bbox().height() / 1000, gate.bbox().width() / 1000)
                for gate in (diff & poly).merged().each()]


def _blocks(counts):
    return [s for s in sorted(counts, key=_order) for _ in range(counts[s])]


def _copy(source, target, trans, names):
    """Shapes of `source` on the named layers into `target`, flat and moved."""
    source_layout, target_layout = source.layout(), target.layout()
    for name in names:
        shapes = target.shapes(draw.layer_index(target_layout, name))
        for shape in source.shapes(draw.layer_index(source_layout, name)).each():
            shapes.insert(shape.polygon.transformed(trans))
