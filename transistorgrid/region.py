# ----------------------------------------------------------------------
# region.py
# switch region: branch cells in two rows under the branch pins
# ----------------------------------------------------------------------

import klayout.db as kdb

from . import draw
from .array import ArrayError
from .rings import PTAP_SPACE, RING_TAP, TapRing

# ---- wiring (nm) -----------------------------------------------------

WIDTH      = 340     # every branch and gate wire, met2 and met3
HALF       = WIDTH // 2
GAP        = 2200    # well of one column to the next
WELL_SPACE = 2000    # HV nwell to any nwell (nwell.8)
LANES      = (400, 1100, 1800)   # gap lanes right of a column's upper well: SWP, SWN, branch
TRACK      = 700     # met2 track pitch of the fan-out channel
CLEAR      = 1100    # nearest two met3 lines of different nets in the channel, centre to centre
VIA2_STUB  = 385     # half length of a met2 or met3 pad over two via2 cuts
VIA2_SIDE  = 185     # half width of that pad, 0.085 um past the cuts
OUT_WIDTH  = 1500    # output trunks, met2
OUT_SPACE  = 500     # output trunk to output trunk
SHIELD     = 400     # VSS shield past an output trunk, met1
RAIL       = 290     # VDD rail height, as the cell's VDD strap
STEP       = 10      # drawing grid
SWP_SHIFT  = 560     # SWP via2 right of its pad, clear of the branch lane on its left
UPPER_TARGET = 1265  # upper row branch wire from the column's left well edge


class RegionError(ArrayError):
    pass


def snap(value):
    return (value // STEP) * STEP


# ---- cell views ------------------------------------------------------

PORTS = ("VDD", "VBC", "BR", "SWP", "SWN", "IOUTP", "IOUTN")


def pins_of(cell, metals=("met1", "met2", "met3", "met4")):
    """Pin boxes of a cell by label, {name: [(metal, box), ...]}."""
    layout = cell.layout()
    found = {}
    for metal in metals:
        label = draw.layer_index(layout, metal + ".label")
        shapes = [shape.box for shape in cell.shapes(draw.layer_index(layout, metal + ".pin")).each()
                  if shape.is_box()]
        for text in cell.shapes(label).each():
            if not text.is_text():
                continue
            point = kdb.Point(text.text.x, text.text.y)
            for box in shapes:
                if box.contains(point):
                    found.setdefault(text.text.string, []).append((metal, box))
                    break
    return found


class BranchCell:
    """Pins, well and metal extents of one cascode and switch cell, in its own nm."""

    def __init__(self, cell):
        layout = cell.layout()
        self.cell = cell
        self.pins = {name: entries[0] for name, entries in pins_of(cell, ("met1", "met2")).items()}
        missing = [name for name in PORTS if name not in self.pins]
        if missing:
            raise RegionError(f"cell {cell.name} has no pin {', '.join(missing)}")
        if self.pins["VDD"][0] != "met1" or any(self.pins[name][0] != "met2"
                                                 for name in PORTS if name != "VDD"):
            raise RegionError(f"cell {cell.name}: VDD must be on met1 and the other pins on met2")
        self.well = kdb.Region(cell.begin_shapes_rec(draw.layer_index(layout, "nwell"))).bbox()
        self.metal = kdb.Region(cell.begin_shapes_rec(draw.layer_index(layout, "met1"))).bbox()
        if self.well.empty():
            raise RegionError(f"cell {cell.name} has no nwell")

    def box(self, name):
        return self.pins[name][1]


# ---- placement -------------------------------------------------------

def columns(widths, gap=GAP):
    """Left well edges of the columns, from 0, for the well widths of the branches.

    Branch 2c goes to the upper row of column c and branch 2c + 1 to the
    lower row; a column is as wide as its wider well plus the gap.
    """
    if not widths:
        raise RegionError("a switch region needs at least one branch")
    if any(width <= 0 for width in widths):
        raise RegionError(f"well widths must be positive, not {widths}")
    if gap < WELL_SPACE:
        raise RegionError(f"a gap of {gap} nm is below the {WELL_SPACE} nm between HV nwells")
    lefts = []
    x = 0
    for column in range((len(widths) + 1) // 2):
        lefts.append(x)
        x += max(widths[2 * column:2 * column + 2]) + gap
    return lefts


def fanout(starts, ends, clear=CLEAR):
    """Track of every net of a channel, 0 at the top, or None where it needs no jog.

    Net k enters at x = starts[k] from above and leaves at x = ends[k] below.
    Its upper vertical must end above the lower vertical of every other net
    within `clear` of it, and nets whose jogs come within `clear` of one
    another take different tracks. Tracks are filled from the top, each
    with the nets in the order of their left ends (the left-edge rule).
    """
    if len(starts) != len(ends):
        raise RegionError(f"{len(starts)} starts against {len(ends)} ends")
    count = len(starts)
    for k in range(count):
        for j in range(k + 1, count):
            if abs(starts[k] - starts[j]) < clear or abs(ends[k] - ends[j]) < clear:
                raise RegionError(f"nets {k} and {j} enter or leave less than {clear} nm apart")
    # a net that needs no jog runs straight down; no other net can meet it,
    # because both its ends keep `clear` from every other end
    straight = [abs(starts[k] - ends[k]) < STEP for k in range(count)]
    jogs = [k for k in range(count) if not straight[k]]
    # above[k]: nets whose track must lie above that of k
    above = {k: {j for j in jogs if j != k and abs(starts[j] - ends[k]) < clear} for k in jogs}
    track = {k: None for k in range(count)}
    placed = {k for k in range(count) if straight[k]}
    order = sorted(jogs, key=lambda k: min(starts[k], ends[k]))
    level = 0
    while len(placed) < count:
        used = []
        done = []
        for k in order:
            if k in placed:
                continue
            if any(j not in placed for j in above[k]):
                continue
            left, right = sorted((starts[k], ends[k]))
            if any(left < other_right + clear and other_left < right + clear
                   for other_left, other_right in used):
                continue
            used.append((left, right))
            done.append(k)
            track[k] = level
        if not done:
            raise RegionError("the channel has a cycle of nets that must each pass above "
                              "the other")
        placed.update(done)
        level += 1
    return [track[k] for k in range(count)]


# ---- region ----------------------------------------------------------

class SwitchRegion:
    """Branch cells under the branch pins of an array, wired, shielded and ringed.

    `cells` holds one BranchCell a branch and `pins` the x of each branch
    pin on the lower edge `edge` of the array (met3, WIDTH wide). Every
    cell is drawn flipped, cascode up: the upper row hangs below a fan-out
    channel, the outputs of each row run on two met2 trunks below it over
    a met1 VSS shield, and the gate lines of both rows run down on met3 to
    ports on the lower edge `bottom` below a ptap ring.
    """

    def __init__(self, target, cells, pins, edge):
        if len(cells) != len(pins):
            raise RegionError(f"{len(cells)} cells against {len(pins)} pins")
        if sorted(pins) != list(pins):
            raise RegionError("branch pins must be in order from left to right")
        self.target = target
        self.cells = cells
        self.pins = list(pins)
        self.edge = edge
        # a column spans both of its wells, lined up on the further left edge
        widths = []
        for branch in range(len(cells)):
            members = cells[branch - branch % 2:branch - branch % 2 + 2]
            widths.append(max(cell.well.right for cell in members) -
                          min(cell.well.left for cell in members))
        self.lefts = columns(widths)
        self.wires = {}        # net -> list of (layer, box) of its wires
        self.ports = {}        # port -> (metal, box) on the lower edge

    # ---- helpers ----------------------------------------------------------

    def _wire(self, net, layer, x0, y0, x1, y1):
        box = draw.box(self.target, layer, x0, y0, x1, y1)
        self.wires.setdefault(net, []).append((layer, box))
        return box

    def _vline(self, net, layer, x, y0, y1):
        """A wire from (x, y0) to (x, y1), with square ends HALF past both."""
        return self._wire(net, layer, x - HALF, min(y0, y1) - HALF, x + HALF, max(y0, y1) + HALF)

    def _hline(self, net, layer, y, x0, x1):
        return self._wire(net, layer, min(x0, x1) - HALF, y - HALF, max(x0, x1) + HALF, y + HALF)

    def _via2(self, x, y, vertical=True):
        draw.cut_pair(self.target, "via2", x, y, vertical=vertical)
        half_x, half_y = (VIA2_SIDE, VIA2_STUB) if vertical else (VIA2_STUB, VIA2_SIDE)
        for metal in ("met2", "met3"):
            draw.box(self.target, metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def _stack(self, x, y, top):
        """Two cuts on each level from met1 to `top`, with 0.4 x 0.8 um pads."""
        levels = [("via", "met1", "met2"), ("via2", "met2", "met3"), ("via3", "met3", "met4")]
        for cut, lower, upper in levels:
            draw.cut_pair(self.target, cut, x, y)
            for metal in (lower, upper):
                draw.box(self.target, metal, x - 200, y - 400, x + 200, y + 400)
            if upper == top:
                break

    # ---- geometry ---------------------------------------------------------

    def targets(self, offset):
        """Origins, gap lanes and branch targets of the columns for a first well edge at `offset`."""
        cells = self.cells
        count = len(cells)
        origins, rights = [], []
        for column in range((count + 1) // 2):
            members = cells[2 * column:2 * column + 2]
            origin = offset + self.lefts[column] - min(cell.well.left for cell in members)
            origins.append(origin)
            rights.append(origin + max(cell.well.right for cell in members))
        lanes = [[right + lane for lane in LANES] for right in rights]
        ends = []
        for branch in range(count):
            column, row = divmod(branch, 2)
            if row == 0:
                ends.append(offset + self.lefts[column] + UPPER_TARGET)
            else:
                ends.append(lanes[column][2])
        return origins, rights, lanes, ends

    def centred(self):
        """Offset that makes the median jog of the fan-out channel zero."""
        _, _, _, ends = self.targets(0)
        shifts = sorted(pin - end for pin, end in zip(self.pins, ends))
        return snap(shifts[len(shifts) // 2])

    def build(self, offset):
        """Draw everything; `offset` is the left well edge of the first column."""
        cells = self.cells
        target = self.target
        count = len(cells)
        ncol = (count + 1) // 2
        top_well = max(cell.well.top for cell in cells)      # VDD well top, unflipped
        depth = max(cell.cell.bbox().top for cell in cells)  # drain pads, unflipped

        self.x, rights, lanes, ends = self.targets(offset)
        tracks = fanout(self.pins, ends)
        levels = 1 + max([t for t in tracks if t is not None], default=-1)

        # vertical plan, from the array edge down
        fan_top = self.edge - 1200
        self.fan_top = fan_top
        track_y = [fan_top - TRACK * index for index in range(levels)]
        fan_bottom = (track_y[-1] if track_y else fan_top) - 1200
        ring_top = fan_bottom - 600                       # outer edge of the ring's upper side
        ring_inner_top = ring_top - RING_TAP
        upper_y = snap(ring_inner_top - PTAP_SPACE - top_well)   # origin y of the upper row
        channel_u = self._channel_levels(upper_y - depth)
        lower_y = snap(channel_u["bottom"] - 1000 - top_well)
        channel_l = self._channel_levels(lower_y - depth)
        ring_inner_bottom = channel_l["bottom"] - 400
        self.bottom = ring_inner_bottom - RING_TAP - 2000
        self.rows = (upper_y, lower_y)
        self.channels = (channel_u, channel_l)

        # cells, flipped, with their origin at (x, row y)
        self.boxes = []
        for branch, cell in enumerate(cells):
            column, row = divmod(branch, 2)
            trans = kdb.Trans(0, True, self.x[column], self.rows[row])
            copy_flat(target, cell.cell, trans)
            self.boxes.append({name: (metal, box.transformed(trans))
                               for name, (metal, box) in cell.pins.items()})

        # fan-out channel, over a met1 VDD plane
        first = min(min(self.pins), min(ends)) - 2000
        last = max(max(self.pins), max(ends)) + 2000
        self.plane = draw.box(target, "met1", first, fan_bottom + 200, last, self.edge - 400)
        for branch in range(count):
            net = f"BR{branch}"
            x0, x1 = self.pins[branch], ends[branch]
            if tracks[branch] is None:
                continue
            y = track_y[tracks[branch]]
            self._vline(net, "met3", x0, self.edge, y)
            self._via2(x0, y, vertical=False)
            self._hline(net, "met2", y, x0, x1)
            self._via2(x1, y, vertical=False)
        self.ends = ends
        self.tracks = tracks

        # branch nets from the channel to the cells
        for branch in range(count):
            net = f"BR{branch}"
            column, row = divmod(branch, 2)
            start = self.edge if tracks[branch] is None else track_y[tracks[branch]]
            pad = self.boxes[branch]["BR"][1]
            land = self.rows[row] + top_well + 600
            x = ends[branch]
            self._vline(net, "met3", x, start, land)
            self._via2(x, land)
            cx = pad.center().x
            if x != cx:
                self._hline(net, "met2", land, x, cx)
            self._vline(net, "met2", cx, land, pad.center().y)

        # ring, with its inner edge PTAP_SPACE from every well
        wells = kdb.Region()
        for branch, cell in enumerate(cells):
            column, row = divmod(branch, 2)
            trans = kdb.Trans(0, True, self.x[column], self.rows[row])
            wells.insert(cell.well.transformed(trans))
        joins = self._outputs(lanes, rights)
        inner_left = min(wells.bbox().left - PTAP_SPACE, self.vbc_x - 1200)
        inner_right = max(wells.bbox().right + PTAP_SPACE, joins + 1200)
        inner = kdb.Box(inner_left, ring_inner_bottom, inner_right, ring_inner_top)
        self.ring = TapRing(target, inner, kind="ptap", label=False)
        self._shields()
        self._gates(lanes)
        self._supplies(rights)
        return self

    def lengths(self):
        """Centre-line length of every branch net from its array pin to its cell, in nm."""
        total = {}
        for net, wires in self.wires.items():
            if net.startswith("BR"):
                total[net] = sum(max(box.width(), box.height()) - WIDTH for _, box in wires)
        return total

    def _channel_levels(self, top):
        """y of the gate jogs, the IOUTN via2 and the two trunks below a row."""
        swn = top - 700
        swp = swn - 1200
        outn = swp - 1100
        trunk_p = outn - VIA2_STUB - 300 - OUT_WIDTH // 2
        trunk_n = trunk_p - OUT_WIDTH - OUT_SPACE
        return {"top": top, "SWN": swn, "SWP": swp, "OUTN": outn, "IOUTP": trunk_p,
                "IOUTN": trunk_n, "bottom": trunk_n - OUT_WIDTH // 2 - SHIELD - 600}

    # ---- outputs ----------------------------------------------------------

    def _outputs(self, lanes, rights):
        """Drain drops to the two trunks of each row, joins at the right, ports below."""
        target = self.target
        half = OUT_WIDTH // 2
        end = max(lane[-1] for lane in lanes) + 2000
        self.join_x = {"IOUTP": end, "IOUTN": end + 1500}
        for row, channel in enumerate(self.channels):
            for net in ("IOUTP", "IOUTN"):
                y = channel[net]
                left = self.x[0] - 500
                draw.box(target, "met2", left, y - half, self.join_x[net] + VIA2_STUB, y + half)
            for branch in range(row, len(self.cells), 2):
                boxes = self.boxes[branch]
                p = boxes["IOUTP"][1].center()
                draw.box(target, "met2", p.x - HALF, channel["IOUTP"], p.x + HALF, p.y)
                n = boxes["IOUTN"][1].center()
                draw.box(target, "met2", n.x - HALF, channel["OUTN"], n.x + HALF, n.y)
                self._via2(n.x, channel["OUTN"])
                draw.box(target, "met3", n.x - HALF, channel["IOUTN"], n.x + HALF, channel["OUTN"])
                self._via2(n.x, channel["IOUTN"], vertical=False)
        for net, x in self.join_x.items():
            upper, lower = (channel[net] for channel in self.channels)
            self._via2(x, upper, vertical=False)
            self._via2(x, lower, vertical=False)
            draw.box(target, "met3", x - HALF, self.bottom, x + HALF, upper)
            self.ports[net] = ("met3", kdb.Box(x - HALF, self.bottom, x + HALF, self.bottom + 500))
        self.vbc_x = self.x[0] - 3000
        return self.join_x["IOUTN"]

    def _shields(self):
        """met1 VSS under both trunks of each row and under the joins, into the ring."""
        target = self.target
        ring = self.ring.centre
        half = OUT_WIDTH // 2
        for channel in self.channels:
            top = channel["IOUTP"] + half + SHIELD
            bottom = channel["IOUTN"] - half - SHIELD
            draw.box(target, "met1", ring.left, bottom, ring.right, top)
        upper, lower = self.channels
        x0 = self.join_x["IOUTP"] - 1000
        draw.box(target, "met1", x0, lower["IOUTN"] - half - SHIELD, ring.right,
                 upper["IOUTP"] + half + SHIELD)

    # ---- gates ------------------------------------------------------------

    def _gates(self, lanes):
        target = self.target
        for branch in range(len(self.cells)):
            column, row = divmod(branch, 2)
            channel = self.channels[row]
            boxes = self.boxes[branch]
            for net, lane in (("SWP", 0), ("SWN", 1)):
                name = f"{net}{branch}"
                pad = boxes[net][1].center()
                y = channel[net]
                # the SWN stub passes the IOUTP landing at the metal spacing or more
                stub = pad.x
                if net == "SWN":
                    stub = max(pad.x, boxes["IOUTP"][1].right + 140 + HALF)
                self._vline(name, "met2", stub, pad.y, y)
                # SWP lands right of its pad, clear of the branch lane on its left
                via = stub + (SWP_SHIFT if net == "SWP" else 0)
                self._via2(via, y, vertical=net != "SWP")
                if via != stub:
                    self._wire(name, "met2", stub - HALF, y - VIA2_SIDE, via, y + VIA2_SIDE)
                if row == 0:
                    x = lanes[column][lane]
                    self._hline(name, "met3", y, via, x)
                else:
                    x = via
                self._vline(name, "met3", x, y, self.bottom + HALF)
                self.ports[name] = ("met3", kdb.Box(x - HALF, self.bottom, x + HALF,
                                                    self.bottom + 500))

    # ---- supplies ---------------------------------------------------------

    def _supplies(self, rights):
        """VDD rails on the cells' straps, VDD shields in the upper gaps, VBC lines."""
        target = self.target
        first = self.x[0] - 1000
        last = max(rights) + 500
        self.rails = []
        for row, y0 in enumerate(self.rows):
            strap = self.boxes[row]["VDD"][1]
            self.rails.append(draw.box(target, "met1", first, strap.bottom, last, strap.top))
        # gap shields of the upper row, from its rail to above the jogs
        upper = self.channels[0]
        rail = self.rails[0]
        for column in range(len(self.x) - 1):
            x0 = max(self.x[column] + c.metal.right for c in
                     self.cells[2 * column:2 * column + 2]) + 140
            x1 = min(self.x[column + 1] + c.metal.left for c in
                     self.cells[2 * column + 2:2 * column + 4]) - 140
            if x1 - x0 >= 400:
                draw.box(target, "met1", x0, upper["IOUTP"] + OUT_WIDTH // 2 + SHIELD + 300,
                         x1, rail.top)
        # VBC: one met2 line a row through every cascode gate pad, a met3 spine on the left
        self.vbc = []
        for row in range(2):
            pads = [self.boxes[b]["VBC"][1] for b in range(row, len(self.cells), 2)]
            # the line runs at the pad nearest the cells' tops, above every gate pad
            level = max(pad.center().y for pad in pads)
            self._hline("VBC", "met2", level, self.vbc_x, max(p.right for p in pads))
            for pad in pads:
                if pad.center().y != level:
                    self._vline("VBC", "met2", pad.center().x, pad.center().y, level)
            self._via2(self.vbc_x, level)
            self.vbc.append(level)
        draw.box(target, "met3", self.vbc_x - HALF, min(self.vbc) - VIA2_STUB,
                 self.vbc_x + HALF, max(self.vbc) + VIA2_STUB)


def copy_flat(target, source, trans):
    """Copy every drawn layer of `source` flat into `target` under `trans`, without pins or labels."""
    layout = target.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16) or (info.layer, info.datatype) in ((64, 59), (122, 16)):
            continue
        region = kdb.Region(source.begin_shapes_rec(index))
        if not region.is_empty():
            target.shapes(index).insert(region.transformed(trans))
