# ----------------------------------------------------------------------
# resistor.py
# precision poly resistor of straight segments in series
# ----------------------------------------------------------------------

import functools
import numbers
import os
import re

import klayout.db as kdb

from . import draw
from .device import _length
from .tech import KIT, MODEL_PREFIX, kit_root, nm, rule

DRAWN = ("nwell", "tap", "poly", "poly.res", "licon", "li", "mcon", "met1",
         "hvi", "nsdm", "psdm", "npc", "urpm")

# ---- kinds -----------------------------------------------------------

# Only the subcircuits of fixed width are offered: Magic extracts a body of
# any other width as the generic sky130_fd_pr__res_xhigh_po, which the
# schematics do not use.
WRAPPERS = os.path.join("libs.tech", "combined", "rescap", "sky130_fd_pr__model__res.model.spice")

KINDS = {
    "xhigh_po": {"implant": "urpm", "width_rule": "urpm.1a"},
}

# Terms of sky130_fd_pr__res_xhigh_po in combined/continuous/models_resistors.spice
LENGTH_LOSS   = 0.0592   # leff = l - 0.0592
WIDTH_LOSS    = 0.056    # weff = w - 0.056
CROWDING      = 0.0672   # width lost to current crowding below 0.69 um
CROWDING_EDGE = 0.69
HEAD          = 188.2    # ohm um, each contact head
HEAD_WIDTH    = 1.41
# body temperature terms: tc1 = -1.47e-3 - 5e-7 * sheet, tc2 = 2.7e-6, about 25 C;
# ngspice leaves them out of the behavioural body
TC1           = (-1.47e-3, -5e-7)
TC2           = 2.7e-6
TNOM          = 25.0


class ResistorError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def kit_widths(kind, kit=KIT):
    """Widths in nm of the fixed-width subcircuits of a kind in the kit."""
    path = os.path.join(kit_root(kit), WRAPPERS)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ResistorError(f"model file {os.path.basename(path)} cannot be read: {error}") from None
    found = re.findall(rf"^\.subckt\s+{MODEL_PREFIX}res_{kind}_(\d+)p(\d+)\s", text,
                       re.IGNORECASE | re.MULTILINE)
    widths = sorted({int(whole) * 1000 + int(part.ljust(3, "0")) for whole, part in found})
    if not widths:
        raise ResistorError(f"model file {os.path.basename(path)} offers no {kind} widths")
    return tuple(widths)


def _text(units):
    return f"{units / 1000:.3f}".rstrip("0").rstrip(".")


class PolyResistor:
    """A precision poly resistor of `segments` straight bodies in series.

    Each body is `w` wide and `l` long (um), `l` being the length of the
    poly.res marker between the contact slots of its two heads, which is
    the l that Magic extracts. The bodies stand side by side along y and
    are joined alternately at their top and bottom heads by li, so A is
    the bottom head of the first and B the free head of the last. With
    `well` the resistor sits in an nwell under hvi, so it keeps the HV
    nwell rules of the thick-oxide devices, tied by an ntap strip above
    the top heads, pin W. Origin at the lower left corner of the first
    body.
    """

    def __init__(self, w=0.35, l=27.0, segments=10, kind="xhigh_po", well=True, kit=KIT):
        if kind not in KINDS:
            known = ", ".join(sorted(KINDS))
            raise ResistorError(f"unknown resistor kind {kind!r}: known kinds are {known}")
        try:
            kit_root(kit)
        except ValueError as error:
            raise ResistorError(str(error)) from None
        self.kind = kind
        self.kit = kit
        self.w_nm = _length("w", w, ResistorError)
        self.l_nm = _length("l", l, ResistorError)
        if isinstance(segments, bool) or not isinstance(segments, numbers.Integral) or segments < 1:
            raise ResistorError(f"segments must be a whole number of 1 or more, not {segments!r}")
        self.segments = int(segments)
        self.well = bool(well)

        widths = kit_widths(kind, kit)
        if self.w_nm not in widths:
            offered = ", ".join(_text(width) for width in widths)
            raise ResistorError(f"w = {w} um is not a width the kit offers for {kind}: "
                                f"{offered} um")
        # Magic reads the body less 0.08 um at each head as uhrpoly and
        # checks its width both ways, so the kit's own l of 0.50 um fails.
        shortest = nm(rule("P+ poly.1a")) + 2 * nm(rule("li.5"))
        if self.l_nm < shortest:
            raise ResistorError(f"l = {l} um is below the shortest body of {_text(shortest)} um "
                                f"for {kind}: Magic's P+ poly.1a past the 0.08 um of each head")
        self.w = self.w_nm / 1000
        self.l = self.l_nm / 1000
        self._plan()

    # ---- names --------------------------------------------------------

    @property
    def model(self):
        return f"{MODEL_PREFIX}res_{self.kind}_{_text(self.w_nm).replace('.', 'p')}"

    @property
    def cell_name(self):
        name = f"res_{self.kind}_w{_text(self.w_nm)}_l{_text(self.l_nm)}_s{self.segments}"
        name = name.replace(".", "p")
        return name if self.well else name + "_nowell"

    def __repr__(self):
        return (f"PolyResistor(w={self.w:g}, l={self.l:g}, segments={self.segments}, "
                f"kind='{self.kind}', well={self.well})")

    # ---- figures ------------------------------------------------------

    def resistance(self, sheet=2000.0):
        """A to B in ohm from the model's equations, without its voltage and temperature terms."""
        crowded = max(CROWDING_EDGE - self.w, 0.0) * CROWDING
        width = self.w - WIDTH_LOSS - crowded
        body = sheet * (self.l - LENGTH_LOSS) / width
        heads = 2 * HEAD / (width + HEAD_WIDTH)
        return self.segments * (body + heads)

    def resistance_at(self, temp, sheet=2000.0):
        """A to B in ohm at `temp` C, with the body's temperature terms of the kit model."""
        step = temp - TNOM
        tc1 = TC1[0] + TC1[1] * sheet
        return self.resistance(sheet) * (1 + tc1 * step + TC2 * step * step)

    def spice_lines(self, name, a, b, body):
        """Schematic lines of the segments from net a to net b over net body."""
        nets = [a] + [f"{name}_{index}" for index in range(1, self.segments)] + [b]
        return [f"X{name}_{index} {nets[index]} {nets[index + 1]} {body} {self.model} "
                f"l={_text(self.l_nm)}" for index in range(self.segments)]

    # ---- floor plan ---------------------------------------------------

    def _plan(self):
        self.surround = nm(rule("li.5"))
        self.slot = (nm(rule("licon.1b")), nm(rule("licon.1c")))
        self.head = self.slot[1] + self.surround
        self.space = nm(rule("poly.9"))
        self.pitch = self.w_nm + self.space
        self.span = self.segments * self.pitch - self.space

    def segment_x(self, index):
        return index * self.pitch

    def head_box(self, index, top):
        """Poly of one head, from the body end to the poly end."""
        x = self.segment_x(index)
        if top:
            return kdb.Box(x, self.l_nm, x + self.w_nm, self.l_nm + self.head)
        return kdb.Box(x, -self.head, x + self.w_nm, 0)

    # ---- drawing ------------------------------------------------------

    def draw(self, layout=None):
        """Draw the resistor into a new cell of `layout`, with pins."""
        layout = layout or draw.new_layout()
        self.layout = layout
        cell = layout.create_cell(self.cell_name)
        self.pins = {}

        # bodies and heads
        slot_width, slot_length = self.slot
        columns, start = draw.fit(self.w_nm, slot_width, nm(rule("licon.2c")), self.surround)
        heads = {}
        for index in range(self.segments):
            x = self.segment_x(index)
            draw.box(cell, "poly", x, -self.head, x + self.w_nm, self.l_nm + self.head)
            draw.box(cell, "poly.res", x, 0, x + self.w_nm, self.l_nm)
            for top in (False, True):
                head = self.head_box(index, top)
                inner = head.bottom if top else head.top - slot_length
                for column in range(columns):
                    left = x + start + column * (slot_width + nm(rule("licon.2c")))
                    draw.box(cell, "licon", left, inner, left + slot_width, inner + slot_length)
                if top:
                    head.bottom -= self.surround
                else:
                    head.top += self.surround
                heads[index, top] = draw.box(cell, "li", head.left, head.bottom,
                                             head.right, head.top)

        # joints, alternately top and bottom
        for index in range(self.segments - 1):
            top = index % 2 == 0
            near, far = heads[index, top], heads[index + 1, top]
            draw.box(cell, "li", near.left, near.bottom, far.right, far.top)

        # terminals
        self.pins["A"] = ("met1", self._terminal(cell, heads[0, False]))
        last = self.segments - 1
        self.pins["B"] = ("met1", self._terminal(cell, heads[last, self.segments % 2 == 1]))

        # implants and marker over all segments
        poly = kdb.Box(0, -self.head, self.span, self.l_nm + self.head)
        npc = poly.enlarged(nm(rule("rpm.5")), nm(rule("rpm.5")))
        draw.box(cell, "npc", npc.left, npc.bottom, npc.right, npc.top)
        psdm = poly.enlarged(nm(rule("rpm.4")), nm(rule("rpm.4")))
        draw.box(cell, "psdm", psdm.left, psdm.bottom, psdm.right, psdm.top)
        marker = poly.enlarged(nm(rule("rpm.3")), nm(rule("rpm.3")))
        short = nm(rule(KINDS[self.kind]["width_rule"])) - marker.width()
        if short > 0:
            grow = -(-short // 10) * 5
            marker = marker.enlarged(grow, 0)
        implant = KINDS[self.kind]["implant"]
        draw.box(cell, implant, marker.left, marker.bottom, marker.right, marker.top)

        if self.well:
            self._draw_well(cell, poly, marker)

        for name, (metal, shape) in self.pins.items():
            draw.port(cell, metal, shape, name)
        self.cell = cell
        return cell

    def _terminal(self, cell, li):
        """mcon column and met1 pad on the li of a free head."""
        mcon = nm(rule("ct.1"))
        x = li.left + ((li.width() - mcon) // 10) * 5
        vias = draw.cut_row(cell, "mcon", li.bottom, li.top, x, mcon,
                            nm(rule("ct.2")), 0, vertical=True)
        reach = draw.span(vias)
        end = nm(rule("m1.5"))
        return draw.box(cell, "met1", li.left, reach.bottom - end, li.right, reach.top + end)

    def _draw_well(self, cell, poly, marker):
        # The tap stands off by the implant rules, not by poly.9 alone,
        # because Magic checks the urpm it regenerates against the nsdm
        # around the tap (rpm.3 + rpm.6 + nsd.5a).
        gap = max(nm(rule("poly.9")),
                  nm(rule("rpm.3")) + nm(rule("rpm.6")) + nm(rule("nsd.psd.5")))
        height = draw.tap_height()
        centre = poly.top + gap + height // 2
        strap = draw.tap_strip(cell, marker.left, marker.right, centre)
        self.pins["W"] = ("met1", strap)

        # well and thick oxide over the resistor and tap
        tap = kdb.Box(marker.left, centre - height // 2, marker.right, centre + height // 2)
        grow = nm(rule("difftap.19"))
        outline = draw.span([marker, tap.enlarged(grow, grow)])
        draw.box(cell, "nwell", outline.left, outline.bottom, outline.right, outline.top)
        draw.box(cell, "hvi", outline.left, outline.bottom, outline.right, outline.top)

    # ---- placement ----------------------------------------------------

    def place(self, target, x=0, y=0):
        """Copy the drawn shapes into `target`, flat, without the pins.

        Returns the pin boxes in the coordinates of `target`.
        """
        layout = target.layout()
        if getattr(self, "layout", None) is not layout:
            self.draw(layout)
        trans = kdb.Trans(x, y)
        for name in DRAWN:
            index = draw.layer_index(layout, name)
            for shape in self.cell.shapes(index).each():
                target.shapes(index).insert(shape.polygon.transformed(trans))
        return {name: shape.transformed(trans) for name, (metal, shape) in self.pins.items()}

    def bodies(self):
        """Width and length in um of every body found in the drawn cell, from poly AND poly.res."""
        layout = self.cell.layout()
        poly = kdb.Region(self.cell.begin_shapes_rec(draw.layer_index(layout, "poly")))
        marker = kdb.Region(self.cell.begin_shapes_rec(draw.layer_index(layout, "poly.res")))
        found = []
        for body in (poly & marker).merged().each():
            bbox = body.bbox()
            found.append((bbox.width() / 1000, bbox.height() / 1000))
        return sorted(found)
