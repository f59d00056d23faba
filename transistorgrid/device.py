# ----------------------------------------------------------------------
# device.py
# multi-finger thick-oxide MOSFET cell
# ----------------------------------------------------------------------

import math
import numbers
import sys

import klayout.db as kdb
import numpy

from . import bins, draw
from .tech import DEVICES, GRID, KIT, MODEL_PREFIX, kit_root, nm, rule

DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1",
         "hvi", "nsdm", "psdm", "npc", "hvntm")
PIN_LAYERS = ("met1.pin", "met1.label", "nwell.pin", "nwell.label",
              "sub.pin", "sub.label")


class DeviceError(ValueError):
    pass


# float32(0.42) reads back as 0.41999998688697815, so a float of less
# precision than a Python float is taken to the nearest grid point when
# it lies within this relative error of it.
SINGLE_TOLERANCE = 1e-6


def _length(name, value, refuse=DeviceError):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise refuse(f"{name} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise refuse(f"{name} must be a finite number in um, not {value!r}")
    number = float(value)

    # float32 and other short floats
    if isinstance(value, numpy.floating) and numpy.finfo(value.dtype).eps > sys.float_info.epsilon:
        steps = round(number / GRID)
        if abs(steps * GRID - number) <= SINGLE_TOLERANCE * abs(number):
            return steps * nm(GRID)

    try:
        return nm(number)
    except ValueError as error:
        raise refuse(f"{name} = {value!s} um: {error}") from None


class Device:
    """A thick-oxide MOSFET of `fingers` gates, each `w` wide and `l` long (um).

    Source and drain stripes alternate, source first unless `source_first`
    is false. Sources join on a met1 bus below the diffusion, drains on a
    met1 bus above the gate bar, and the gate bar ends in a met1 pad on the
    left. With `split_drains` every drain stripe keeps its own pin (D0, D1,
    ...) at the height of the drain bus. Origin at the lower left corner of
    the diffusion.

    `w` and `l` must lie inside the model bins of both model sets of the
    kit: the discrete typical-corner files of libs.ref and the continuous
    models of libs.tech/combined that the simulations load.

    The device draws no body tap. Give a wide device a tap strip on both
    sides, because with a single strip Magic flagged the latch-up rules
    LU.2 and LU.3 at W = 20 um.
    """

    def __init__(self, name, w, l, fingers=1, kit=KIT, source_first=True, split_drains=False):
        if name not in DEVICES:
            known = ", ".join(sorted(DEVICES))
            raise DeviceError(f"unknown device '{name}': known devices are {known}")
        try:
            kit_root(kit)
        except ValueError as error:
            raise DeviceError(str(error)) from None
        self.name = name
        self.kit = kit
        self.polarity = DEVICES[name]["polarity"]
        self.w_nm = _length("w", w)
        self.l_nm = _length("l", l)
        if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
            raise DeviceError(f"fingers must be a whole number of 1 or more, not {fingers!r}")
        self.fingers = int(fingers)
        self.source_first = bool(source_first)
        self.split_drains = bool(split_drains)

        w_min = max(DEVICES[name]["w_min"], rule("difftap.14"))
        l_min = max(DEVICES[name]["l_min"], rule("poly.13"))
        if self.w_nm < nm(w_min):
            raise DeviceError(f"w = {w} um is below the minimum of {w_min} um for {name}")
        if self.l_nm < nm(l_min):
            raise DeviceError(f"l = {l} um is below the minimum of {l_min} um for {name}")
        self.w = self.w_nm / 1000
        self.l = self.l_nm / 1000
        self._check_bins()
        self._plan()

    # ---- model bins ---------------------------------------------------

    def _check_bins(self):
        try:
            sets = bins.model_sets(self.name, self.kit)
        except ValueError as error:
            raise DeviceError(f"no model bins for {self.name}: {error}") from None
        edge = bins.EDGE

        # tightest limits over the sets
        for term, value in (("w", self.w), ("l", self.l)):
            upper = min(sets, key=lambda each: each.limits(term)[1])
            lower = max(sets, key=lambda each: each.limits(term)[0])
            high  = upper.limits(term)[1]
            low   = lower.limits(term)[0]
            if value > high + edge:
                raise DeviceError(f"{term} = {value} um is above the largest model bin "
                                  f"of {high:g} um for {self.name} in the {upper.name} "
                                  f"models ({upper.source})")
            if value < low - edge:
                raise DeviceError(f"{term} = {value} um is below the smallest model bin "
                                  f"of {low:g} um for {self.name} in the {lower.name} "
                                  f"models ({lower.source})")

        # a bin of each set, since the bins may leave gaps
        for each in sets:
            if not any(size.covers(self.w, self.l) for size in each.bins):
                raise DeviceError(f"no model bin of {self.name} in the {each.name} models "
                                  f"({each.source}) covers w = {self.w} um and l = {self.l} um")

    # ---- names --------------------------------------------------------

    @property
    def model(self):
        return MODEL_PREFIX + self.name

    @property
    def cell_name(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        name = f"{self.name}_w{text(self.w)}_l{text(self.l)}_f{self.fingers}"
        if not self.source_first:
            name += "_dfirst"
        if self.split_drains:
            name += "_split"
        return name

    def __repr__(self):
        return f"Device('{self.name}', w={self.w:g}, l={self.l:g}, fingers={self.fingers})"

    # ---- floor plan ---------------------------------------------------

    def _plan(self):
        contact = nm(rule("licon.1"))
        to_gate = nm(rule("licon.11")) + 5
        self.sd = contact + 2 * to_gate
        self.pitch = self.sd + self.l_nm
        self.length = self.fingers * self.l_nm + (self.fingers + 1) * self.sd

        self.gate_extension = 200
        self.bar_height = contact + 2 * nm(rule("licon.8a"))
        self.bar_bottom = self.w_nm + self.gate_extension
        self.bar_top = self.bar_bottom + self.bar_height
        self.tab = 800

        self.source_bus = (-720, -430)
        self.drain_bus = (self.bar_top + 70, self.bar_top + 360)

    def stripe_x(self, index):
        return index * self.pitch

    def gate_x(self, index):
        return self.sd + index * self.pitch

    # ---- drawing ------------------------------------------------------

    def draw(self, layout=None):
        """Draw the device into a new cell of `layout`, with pins."""
        layout = layout or draw.new_layout()
        self.layout = layout
        cell = layout.create_cell(self.cell_name)
        self.pins = {}
        contact = nm(rule("licon.1"))
        mcon = nm(rule("ct.1"))
        m1_side = nm(rule("m1.4"))
        m1_end = nm(rule("m1.5"))

        # active and implants
        draw.box(cell, "diff", 0, 0, self.length, self.w_nm)
        grow = nm(rule("nsd.psd.5"))
        implant = "psdm" if self.polarity == "p" else "nsdm"
        draw.box(cell, implant, -grow, -grow, self.length + grow, self.w_nm + grow)

        # gates and gate bar
        endcap = nm(rule("poly.8"))
        for finger in range(self.fingers):
            x = self.gate_x(finger)
            draw.box(cell, "poly", x, -endcap, x + self.l_nm, self.bar_bottom)
        bar_left = -self.tab
        bar_right = self.gate_x(self.fingers - 1) + self.l_nm
        draw.box(cell, "poly", bar_left, self.bar_bottom, bar_right, self.bar_top)
        poly_cuts = draw.cut_row(cell, "licon", bar_left, bar_right,
                                 self.bar_bottom + nm(rule("licon.8a")), contact,
                                 nm(rule("licon.2")), nm(rule("licon.8a")))
        cuts = draw.span(poly_cuts)
        npc = nm(rule("licon.15"))
        draw.box(cell, "npc", cuts.left - npc, cuts.bottom - npc,
                 cuts.right + npc, cuts.top + npc)
        draw.box(cell, "li", bar_left, cuts.bottom, bar_right, cuts.top)

        # gate pad
        centre = bar_left + self.tab // 2 - 45
        gate_mcon = draw.box(cell, "mcon", centre, cuts.bottom, centre + mcon, cuts.top)
        pad = 90
        gate_pad = draw.box(cell, "met1", gate_mcon.left - pad, gate_mcon.bottom - pad,
                            gate_mcon.right + pad, gate_mcon.top + pad)
        self.pins["G"] = ("met1", gate_pad)

        # source and drain stripes
        sources, drains = [], []
        li_end = nm(rule("li.5")) + 10
        for stripe in range(self.fingers + 1):
            x = self.stripe_x(stripe) + (self.sd - contact) // 2
            stack = draw.cut_row(cell, "licon", 0, self.w_nm, x, contact,
                                 nm(rule("licon.2")), nm(rule("licon.5c")), vertical=True)
            column = draw.span(stack)
            li = draw.box(cell, "li", x, column.bottom - li_end, x + contact, column.top + li_end)
            vias = draw.cut_row(cell, "mcon", li.bottom, li.top, x, mcon,
                                nm(rule("ct.2")), 0, vertical=True)
            reach = draw.span(vias)
            if (stripe % 2 == 0) == self.source_first:
                strip = draw.box(cell, "met1", x - m1_side, self.source_bus[0],
                                 x + contact + m1_side, reach.top + m1_end)
                sources.append(strip)
            else:
                strip = draw.box(cell, "met1", x - m1_side, reach.bottom - m1_end,
                                 x + contact + m1_side, self.drain_bus[1])
                drains.append(strip)

        # a drain-first row still gets a source bus across every stripe
        reach = sources if self.source_first else sources + drains
        source_bus = draw.box(cell, "met1", min(s.left for s in reach), self.source_bus[0],
                              max(s.right for s in reach), self.source_bus[1])
        self.pins["S"] = ("met1", source_bus)
        if self.split_drains:
            for index, strip in enumerate(drains):
                pad = kdb.Box(strip.left, self.drain_bus[0], strip.right, self.drain_bus[1])
                self.pins[f"D{index}"] = ("met1", pad)
        else:
            drain_bus = draw.box(cell, "met1", drains[0].left, self.drain_bus[0],
                                 drains[-1].right, self.drain_bus[1])
            self.pins["D"] = ("met1", drain_bus)

        # well, thick oxide and body
        if self.polarity == "p":
            enclosure = nm(rule("difftap.8hv"))
            well = draw.box(cell, "nwell", -enclosure, -enclosure,
                            self.length + enclosure, self.w_nm + enclosure)
            draw.box(cell, "hvi", well.left, well.bottom, well.right, well.top)
            self.pins["B"] = ("nwell", well)
        else:
            enclosure = nm(rule("difftap.23"))
            draw.box(cell, "hvi", -enclosure, -enclosure,
                     self.length + enclosure, self.w_nm + enclosure)
            tip = nm(rule("hvntm.3"))
            draw.box(cell, "hvntm", -tip, -tip, self.length + tip, self.w_nm + tip)
            body = kdb.Box(0, 0, self.length, self.w_nm)
            self.pins["B"] = ("sub", body)

        for name, (metal, shape) in self.pins.items():
            draw.port(cell, metal, shape, name)
        self.cell = cell
        return cell

    # ---- placement ----------------------------------------------------

    def place(self, target, x=0, y=0, mirror=False):
        """Copy the drawn shapes into `target`, flat, without the pins.

        `mirror` flips the device about its x axis before the move. Returns
        the pin boxes in the coordinates of `target`.
        """
        layout = target.layout()
        if getattr(self, "layout", None) is not layout:
            self.draw(layout)
        trans = kdb.Trans(0, bool(mirror), x, y)
        for name in DRAWN:
            index = draw.layer_index(layout, name)
            for shape in self.cell.shapes(index).each():
                target.shapes(index).insert(shape.polygon.transformed(trans))
        return {name: shape.transformed(trans) for name, (metal, shape) in self.pins.items()}

    def gate_count(self):
        """Gates and their W x L found in the drawn cell, from diff AND poly."""
        layout = self.cell.layout()
        diff = kdb.Region(self.cell.begin_shapes_rec(draw.layer_index(layout, "diff")))
        poly = kdb.Region(self.cell.begin_shapes_rec(draw.layer_index(layout, "poly")))
        gates = []
        for gate in (diff & poly).merged().each():
            bbox = gate.bbox()
            gates.append((bbox.height() / 1000, bbox.width() / 1000))
        return gates
