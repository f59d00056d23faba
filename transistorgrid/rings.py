# ----------------------------------------------------------------------
# rings.py
# dummy and guard rings around a centroid array
# ----------------------------------------------------------------------


import klayout.db as kdb

from . import draw
from .array import ArrayError, DummyRing  # noqa: F401  DummyRing is kept importable here
from .tech import DBU, GRID, nm, rule


# ---- guard ring ------------------------------------------------------

KINDS = {"ntap": ("nsdm", "VDD"), "ptap": ("psdm", "VSS")}
RING_SPACE = 300     # routing area to the inner edge of the tap
RING_TAP = 420       # tap width, one contact with its enclosures
PTAP_SPACE = 1000    # nwell edge to a substrate ring
CUT_PITCH  = 2000    # contacts along the ring, as in the site taps


def spread(start, end, pitch=CUT_PITCH):
    """Places from start to end, both included, evenly at most `pitch` apart on the grid."""
    count = max(1, -(-(end - start) // pitch))
    step = round(GRID / DBU)
    return [start + round((end - start) * index / count / step) * step for index in range(count + 1)]


class TapRing:
    """A closed tap ring of tap, implant, licon, li, mcon and met1 around a box of a cell.

    `inner` is the inner edge of the tap. An ntap ring (nsdm) belongs in an
    nwell tied to VDD; a ptap ring (psdm) sits in the substrate and is
    labelled VSS on its met1, on the middle of its left side.
    """

    def __init__(self, cell, inner, kind="ptap", label=True):
        if kind not in KINDS:
            raise ArrayError(f"unknown guard ring kind {kind!r}: the kinds are "
                             f"{', '.join(sorted(KINDS))}")
        if inner.empty() or inner.width() < 2 * RING_TAP or inner.height() < 2 * RING_TAP:
            raise ArrayError(f"a tap ring needs an inner box of at least {2 * RING_TAP} nm "
                             f"a side, not {inner}")
        self.cell = cell
        self.kind = kind
        self.implant, self.net = KINDS[kind]
        self.inner = inner
        self.outer = inner.enlarged(RING_TAP, RING_TAP)
        half = RING_TAP // 2
        self.centre = inner.enlarged(half, half)
        self._draw(label)

    def _ring(self, name, grow):
        """Closed ring of the tap outline grown by `grow` on both edges."""
        outer = self.outer.enlarged(grow, grow)
        inner = self.inner.enlarged(-grow, -grow)
        region = kdb.Region(outer) - kdb.Region(inner)
        self.cell.shapes(draw.layer_index(self.cell.layout(), name)).insert(region)
        return region

    def _cuts(self, name, size, inset):
        """Cuts on the centre line, corner to corner, at most CUT_PITCH apart.

        The corner cuts stand `inset` along the upper and lower sides, so the
        metal above them reaches past their outer edge by its one-direction
        enclosure.
        """
        centre = self.centre
        half = size // 2
        across = spread(centre.left + inset, centre.right - inset)
        up = spread(centre.bottom, centre.top)
        places = [(x, y) for x in across for y in (centre.bottom, centre.top)]
        places += [(x, y) for y in up[1:-1] for x in (centre.left, centre.right)]
        for x, y in places:
            draw.box(self.cell, name, x - half, y - half, x + half, y + half)

    def _draw(self, label):
        contact = nm(rule("licon.1"))
        mcon = nm(rule("ct.1"))
        li_side = (RING_TAP - contact) // 2 - 40
        m1_side = (RING_TAP - mcon) // 2 - nm(rule("m1.5"))
        self.tap = self._ring("tap", 0)
        self._ring(self.implant, nm(rule("nsd.psd.5")))
        self._cuts("licon", contact, nm(rule("li.5")) - (RING_TAP - 2 * li_side - contact) // 2)
        self._ring("li", -li_side)
        self._cuts("mcon", mcon, nm(rule("m1.5")) - (RING_TAP - 2 * m1_side - mcon) // 2)
        self.metal = self._ring("met1", -m1_side).bbox()
        if label:
            index = draw.layer_index(self.cell.layout(), "met1.label")
            point = kdb.Point(self.centre.left, self.centre.center().y)
            self.cell.shapes(index).insert(kdb.Text(self.net, kdb.Trans(point.x, point.y)))


class GuardRing(TapRing):
    """A closed tap ring of tap, implant, licon, li, mcon and met1 around an array.

    An ntap ring sits in the array nwell, which is grown to enclose it, and
    is tied to VDD, so the cell ends at the nwell edge just outside the
    ring. A ptap ring is the substrate ring of an NMOS block and sits
    outside the nwell, labelled VSS.
    """

    def __init__(self, array, kind="ntap"):
        if kind not in KINDS:
            raise ArrayError(f"unknown guard ring kind {kind!r}: the kinds are "
                             f"{', '.join(sorted(KINDS))}")
        if getattr(array, "cell", None) is None:
            raise ArrayError("place the array before adding its guard ring")
        if array.guard is not None:
            raise ArrayError("the array already has a guard ring")
        if array.routed is not None:
            raise ArrayError("add the guard ring before routing, so the pins reach past it")
        from .router import routing_area

        self.array = array
        area = routing_area(array)
        if kind == "ptap":
            array.draw_well(area)
            inner = array.well.enlarged(PTAP_SPACE, PTAP_SPACE)
        else:
            inner = area.enlarged(RING_SPACE, RING_SPACE)
        super().__init__(array.cell, inner, kind)
        if kind == "ntap":
            grow = nm(rule("difftap.19"))
            array.draw_well(self.outer.enlarged(grow, grow))
        array.guard = self
    def tie(self, rows=(), columns=()):
        """Via stacks from the ring metal to met4 on the left, right and top sides."""
        cell = self.array.cell
        centre = self.centre
        stacks = [(centre.left, y, True) for y in rows] + [(centre.right, y, True) for y in rows]
        stacks += [(x, centre.top, False) for x in columns]
        for x, y, vertical in stacks:
            for name in ("via", "via2", "via3"):
                draw.cut_pair(cell, name, x, y, vertical)
            for name, across, length in (("met2", 160, 385), ("met3", 195, 395)):
                half_x, half_y = (across, length) if vertical else (length, across)
                draw.box(cell, name, x - half_x, y - half_y, x + half_x, y + half_y)
