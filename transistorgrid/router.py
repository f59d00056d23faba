# ----------------------------------------------------------------------
# router.py
# branch nets, VBP and VDD grid of an array
# ----------------------------------------------------------------------

import klayout.db as kdb

from . import draw
from .array import ArrayError

# ---- wiring (nm) -----------------------------------------------------

WIDTH  = 340    # every branch wire, met2 and met3
LANE   = 640    # met3 lane pitch
TRACK  = 700    # met2 track pitch in the channel
GAP    = 600    # sites to first channel track
MARGIN = 500    # outer wires to the edge of the routing area
SPINE  = 700    # VBP spine centre left of the sites
STRAP  = 1500   # half height of a met4 VDD row strap
COLUMN = 600    # half width of a met4 VDD column strap

HALF      = WIDTH // 2
VIA_STUB  = 320   # half length of a met2 stub over two via cuts
VIA2_STUB = 385   # half length of a met2 stub under two via2 cuts
PAD       = 260   # met1 width under a via
M2_SPACE  = 140   # met2 spacing (m2.2)


class RouteError(ArrayError):
    pass


# ---- plan ------------------------------------------------------------

def vdd_stack(site):
    """Centre and met2/met3 pad span of the via stack on a site's VDD strap corner."""
    centre = site.strap.left - 105
    return centre, (centre - 395, centre + 395)


def _ends(site, pitch_x):
    """Centres of the leftmost and rightmost trunk lane a column can hold."""
    _, pad = vdd_stack(site)
    return pad[1] - pitch_x + 300 + HALF, pad[0] - 300 - HALF


def lanes(site, pitch_x):
    """Trunk lanes over a column's sites and pin lanes in its gap, x in nm of the site.

    The trunk lanes run from the VDD stack of the left neighbour to the
    site's own, so a wider pitch adds lanes on the left.
    """
    left, right = _ends(site, pitch_x)
    slots = [left + LANE * index for index in range((right - left) // LANE + 1)]
    gap = []
    x = slots[-1] + LANE
    while x + LANE <= left + pitch_x:
        gap.append(x)
        x += LANE
    return slots, gap


def drains(array):
    """(net, column, row, pad, level) of every drain connection of the placed sites."""
    found = []
    for instance in array.cell.each_inst():
        site = array.sites[instance.cell.name]
        letters = {}
        for letter, net in zip(site.pattern, instance.property(1).split()):
            if net != "-":
                letters[letter] = net
        column, row = array.site_index(instance.trans.disp)
        for letter, pad, level in site.connections:
            found.append((letters[letter], column, row, pad, level))
    return found


def assign(array, found, pitch_x):
    """Trunk slot of every (column, net) and pin lane x of every net at `pitch_x`.

    A net whose drains lie left of the middle takes a left lane and one on
    the right a right lane, so the two jogs of a split drain row never
    overlap. Only the net, column and pad of each drain in `found` enter.
    Raises RouteError when the lanes run out.
    """
    site = array.sites["cs_quarter"]
    slots, gap = lanes(site, pitch_x)
    middle = site.connections[0][1].center().x
    split = [pad.center().x for other in array.sites.values()
             for _, pad, _ in other.connections if pad.center().x != middle]
    low = (middle + min(split, default=middle - 2)) / 2
    high = (middle + max(split, default=middle + 2)) / 2
    names = array.names()
    order = {net: index for index, net in enumerate(names)}
    by_column = {}
    for net, column, _, pad, _ in found:
        by_column.setdefault(column, {}).setdefault(net, []).append(pad.center().x)

    trunks = {}
    for column, nets in sorted(by_column.items()):
        if len(nets) > len(slots):
            raise RouteError(f"column {column} needs {len(nets)} trunks and its sites "
                             f"offer {len(slots)} met3 lanes")

        def side(net):
            mean = sum(nets[net]) / len(nets[net])
            return -1 if mean < low else 1 if mean > high else 0
        ranked = sorted(nets, key=lambda net: (side(net), order[net]))
        left = [net for net in ranked if side(net) < 0]
        right = [net for net in ranked if side(net) > 0]
        centre = [net for net in ranked if side(net) == 0]
        chosen = {}
        for index, net in enumerate(left):
            chosen[net] = index
        for index, net in enumerate(reversed(right)):
            chosen[net] = len(slots) - 1 - index
        free = list(range(len(left) + 1, len(slots) - len(right) - 1))
        if len(free) < len(centre):
            raise RouteError(f"column {column} needs {len(nets)} trunks and its sites "
                             f"offer {len(slots)} met3 lanes beside its split drains")
        for index, net in enumerate(centre):
            pick = round(index * (len(free) - 1) / (len(centre) - 1)) if len(centre) > 1 \
                else len(free) // 2
            chosen[net] = free[pick]
        for net, slot in chosen.items():
            trunks[(column, net)] = slot

    # pin lanes right of the VBP spine, which a wide gap would reach
    used = {(column, slot) for (column, _), slot in trunks.items()}
    spine = -array.ring * pitch_x + site.content.left - SPINE
    free_lanes = []
    for column in range(-array.ring, array.side + array.ring):
        free_lanes += [column * pitch_x + x for slot, x in enumerate(slots)
                       if (column, slot) not in used]
        free_lanes += [column * pitch_x + x for x in gap]
    free_lanes = sorted(x for x in free_lanes if x >= spine + LANE)
    count = len(names)
    if len(free_lanes) < count:
        raise RouteError(f"{count} groups need as many pin lanes in the channel and "
                         f"the grid offers {len(free_lanes)}")
    picks = [round(index * (len(free_lanes) - 1) / (count - 1)) for index in range(count)] \
        if count > 1 else [len(free_lanes) // 2]
    return trunks, {net: free_lanes[pick] for net, pick in zip(names, picks)}


def fitting_pitch(array, found=None):
    """Smallest site pitch in nm, from the drawn one up, at which every column routes."""
    found = drains(array) if found is None else found
    site = array.sites["cs_quarter"]
    pitch_x = array.pitch[0]
    # every step adds one lane a column, and no column needs more lanes than
    # the groups and two spares, nor the channel more pin lanes than groups
    for _ in range(len(array.names()) + 3):
        try:
            assign(array, found, pitch_x)
            return pitch_x
        except RouteError:
            left, right = _ends(site, pitch_x)
            pitch_x += LANE - (right - left) % LANE
    raise RouteError(f"no site pitch up to {pitch_x / 1000:g} um routes the array")


class Plan:
    """Lanes, bands and channel of a placed array, in nm of the top cell.

    Before the guard ring and the routing are drawn, a site pitch whose
    columns lack lanes for their trunks is widened to the smallest that has
    them.
    """

    def __init__(self, array):
        if getattr(array, "cell", None) is None:
            raise RouteError("place the array before routing it")
        if array.guard is None and array.routed is None:
            pitch_x = fitting_pitch(array)
            if pitch_x > array.pitch[0]:
                array.widen(pitch_x)
        self.array = array
        self.pitch = array.pitch
        site = array.sites["cs_quarter"]
        self.site = site
        ring = array.ring
        self.columns = range(-ring, array.side + ring)
        self.rows = range(-ring, array.side + ring)
        self.content = array.content()

        # bands of the site: drain stacks, VBP line, VDD stack
        device = site.devices[0]
        self.lower = (device.w_nm // 20) * 10
        self.upper = site.mirror_y - self.lower
        self.vbp = site.gate.center().y
        self.bus = site.source.center().y
        # via, via2 and via3 pairs stacked on the corner of bus and strap
        self.vdd_centre, self.vdd_pad = vdd_stack(site)
        if self.lower + VIA2_STUB + 140 > site.gate.center().y - VIA_STUB or \
                self.bus + 165 + 140 > self.lower - VIA2_STUB:
            raise RouteError(f"a unit of W = {device.w} um leaves no room for the drain stacks "
                             "between the source bus and the VBP line")

        # met3 lanes of a column, clear of the VDD stacks on both sides
        self.slots, self.gap_lanes = lanes(site, self.pitch[0])

        # channel of one met2 track a group below the sites
        count = len(array.groups)
        self.channel_top = self.content.bottom - GAP
        self.tracks = [self.channel_top - VIA2_STUB - index * TRACK for index in range(count)]
        self.channel_bottom = self.tracks[-1] - VIA2_STUB
        self.spine = self.content.left - SPINE
        self.area = kdb.Box(self.spine - HALF - MARGIN, self.channel_bottom - MARGIN,
                            self.content.right + MARGIN, self.content.top + MARGIN)

    def lane(self, column, slot):
        return column * self.pitch[0] + self.slots[slot]


def routing_area(array):
    """Box that the router fills, sites and channel, in nm."""
    return Plan(array).area


# ---- router ----------------------------------------------------------

class Router:
    """Branch nets to pins on the lower edge, VBP to every gate, VDD grid on met4.

    Each drain connection rises through two via cuts to a met2 jog, which
    meets the met3 trunk of its net in that column through two via2 cuts.
    The trunks run down out of the sites into a channel of one met2 track a
    group, and every track drops on met3 to its pin. Branch pins follow the
    group order from left to right.
    """

    def __init__(self, array):
        self.plan = Plan(array)
        self.array = array
        if array.routed:
            raise RouteError("the array is routed already")
        guard = array.guard
        if guard is not None and not self.plan.area.inside(guard.inner):
            raise RouteError("the guard ring does not enclose the routing area")
        self.segments = {}
        self.connections = []
        self._assign()

    # ---- assignment ---------------------------------------------------

    def _drains(self):
        """(net, column, row, pad, band y) of every drain connection."""
        plan = self.plan
        return [(net, column, row, pad, plan.lower if level == 0 else plan.upper)
                for net, column, row, pad, level in drains(self.array)]

    def _assign(self):
        plan = self.plan
        self.drains = self._drains()
        try:
            self.trunks, self.pins = assign(self.array, self.drains, plan.pitch[0])
        except RouteError as error:
            fits = fitting_pitch(self.array, self.drains)
            raise RouteError(f"{error}; a site pitch of {fits / 1000:g} um fits, against the "
                             f"{plan.pitch[0] / 1000:g} um drawn, and the router widens the "
                             "sites itself only before the guard ring is drawn") from None

    # ---- drawing ------------------------------------------------------

    def _wire(self, net, name, x0, y0, x1, y1):
        box = draw.box(self.cell, name, x0, y0, x1, y1)
        self.segments.setdefault(net, []).append((name, box))
        return box

    def route(self):
        array = self.array
        if array.routed:
            raise RouteError("the array is routed already")
        self.cell = array.cell
        plan = self.plan
        if array.guard is None:
            array.draw_well(plan.area)
        self.edge = array.well.bottom

        # the pins drawn here are the ports, so the site labels go
        label = draw.layer_index(array.layout, "met1.label")
        supplies = [shape for shape in self.cell.shapes(label).each()
                    if shape.is_text() and shape.text.string in ("VDD", "VBP")]
        for shape in supplies:
            self.cell.shapes(label).erase(shape)
        self._branches()
        self._vbp()
        self._vdd()
        array.routed = self
        return self

    def _branches(self):
        plan = self.plan
        cell = self.cell
        px, py = plan.pitch
        tops = {}
        # the drain of a right split row lands at its right end, clear of the gate strap
        middle = plan.site.connections[0][1].center().x
        for index, (net, column, row, pad, band) in enumerate(self.drains):
            x0 = column * px
            y = row * py + band
            drain = x0 + pad.center().x
            if pad.center().x > middle:
                metal = (x0 + pad.right - PAD, x0 + pad.right)
            else:
                metal = (drain - PAD // 2, drain + PAD // 2)
            drain = (metal[0] + metal[1]) // 2
            draw.box(cell, "met1", metal[0], y - VIA_STUB, metal[1], y + VIA_STUB)
            cuts = {"via": draw.cut_pair(cell, "via", drain, y)}
            self._wire(net, "met2", drain - HALF, y - VIA_STUB, drain + HALF, y + VIA_STUB)

            trunk = plan.lane(column, self.trunks[(column, net)])
            self._wire(net, "met2", min(drain, trunk) - HALF, y - HALF, max(drain, trunk) + HALF, y + HALF)
            # pads that nearly meet leave notches above and below the jog
            if 0 < abs(trunk - drain) - 2 * HALF < M2_SPACE:
                draw.box(cell, "met2", min(drain, trunk) - HALF, y - VIA_STUB,
                         max(drain, trunk) + HALF, y + VIA_STUB)
            self._wire(net, "met2", trunk - HALF, y - VIA2_STUB, trunk + HALF, y + VIA2_STUB)
            cuts["via2"] = draw.cut_pair(cell, "via2", trunk, y)
            key = (column, net)
            tops[key] = max(tops.get(key, y), y)
            self.connections.append({"net": net, "site": (column, row), "drain": drain,
                                     "band": y, "trunk": trunk, "cuts": cuts})

        # trunks down to the channel and one track a group
        names = self.array.names()
        track = dict(zip(names, plan.tracks))
        reach = {net: [self.pins[net]] for net in names}
        for (column, net), top in tops.items():
            x = plan.lane(column, self.trunks[(column, net)])
            bottom = track[net] - VIA2_STUB
            self._wire(net, "met3", x - HALF, bottom, x + HALF, top + VIA2_STUB)
            self._wire(net, "met2", x - HALF, track[net] - VIA2_STUB, x + HALF, track[net] + VIA2_STUB)
            draw.cut_pair(cell, "via2", x, track[net])
            reach[net].append(x)
        for net in names:
            y = track[net]
            self._wire(net, "met2", min(reach[net]) - HALF, y - HALF, max(reach[net]) + HALF, y + HALF)

            # pin drop to the lower edge
            x = self.pins[net]
            self._wire(net, "met2", x - HALF, y - VIA2_STUB, x + HALF, y + VIA2_STUB)
            draw.cut_pair(cell, "via2", x, y)
            self._wire(net, "met3", x - HALF, self.edge, x + HALF, y + VIA2_STUB)
            draw.port(cell, "met3", kdb.Box(x - HALF, self.edge, x + HALF, self.edge + 500), net)

    def _vbp(self):
        """Gate stubs, one met2 line a row of active sites, a met3 spine to the pin."""
        plan = self.plan
        cell = self.cell
        px, py = plan.pitch
        gate = plan.site.gate
        gate_x = (gate.left + gate.right) // 2
        rows = {}
        for instance in self.array.cell.each_inst():
            if instance.cell.name == "cs_dummy":
                continue
            column, row = self.array.site_index(instance.trans.disp)
            rows.setdefault(row, []).append(column)
        top = None
        for row, columns in sorted(rows.items()):
            y = row * py + plan.vbp
            for column in columns:
                x = column * px + gate_x
                draw.cut_pair(cell, "via", x, y)
                draw.box(cell, "met2", x - HALF, y - VIA_STUB, x + HALF, y + VIA_STUB)
            right = max(columns) * px + gate_x + HALF
            draw.box(cell, "met2", plan.spine - HALF, y - HALF, right, y + HALF)
            draw.box(cell, "met2", plan.spine - HALF, y - VIA2_STUB, plan.spine + HALF, y + VIA2_STUB)
            draw.cut_pair(cell, "via2", plan.spine, y)
            top = y
        spine = kdb.Box(plan.spine - HALF, self.edge, plan.spine + HALF, top + VIA2_STUB)
        draw.box(cell, "met3", spine.left, spine.bottom, spine.right, spine.top)
        draw.port(cell, "met3", kdb.Box(spine.left, self.edge, spine.right, self.edge + 500), "VBP")

    def _vdd(self):
        """A via stack on every site's VDD strap under a met4 grid fed from both sides."""
        plan = self.plan
        cell = self.cell
        px, py = plan.pitch
        centre = plan.vdd_centre
        pad = plan.vdd_pad
        for instance in self.array.cell.each_inst():
            x0, y0 = instance.trans.disp.x, instance.trans.disp.y
            y = y0 + plan.bus
            for name in ("via", "via2", "via3"):
                draw.cut_pair(cell, name, x0 + centre, y, vertical=False)
            draw.box(cell, "met2", pad[0] + x0 + 10, y - 160, pad[1] + x0 - 10, y + 160)
            draw.box(cell, "met3", pad[0] + x0, y - 165, pad[1] + x0, y + 165)

        guard = self.array.guard
        reach = guard.centre.enlarged(300, 300) if guard is not None else plan.area
        left, right, top = reach.left, reach.right, reach.top
        columns = list(plan.columns)
        rows = list(plan.rows)
        bottom = rows[0] * py + plan.bus - STRAP

        # grid: one strap a row, one a column gap, spines on both sides
        metal = kdb.Region()
        for row in rows:
            y = row * py + plan.bus
            metal.insert(kdb.Box(left, y - STRAP, right, y + STRAP))
        for column in columns:
            x = column * px + centre
            metal.insert(kdb.Box(x - COLUMN, bottom, x + COLUMN, top))
        spines = [kdb.Box(left, bottom, plan.content.left - 200, top),
                  kdb.Box(plan.content.right + 200, bottom, right, top)]
        for spine in spines:
            metal.insert(spine)
        metal.insert(kdb.Box(left, plan.content.top + 200, right, top))
        layer = draw.layer_index(self.array.layout, "met4")
        cell.shapes(layer).insert(metal.merged())
        for spine in spines:
            draw.port(cell, "met4", spine, "VDD")
        if guard is not None:
            guard.tie(rows=[row * py + plan.bus for row in rows],
                      columns=[column * px + centre for column in columns])
