# ----------------------------------------------------------------------
# extract.py
# devices and nets of a drawn GDS
# ----------------------------------------------------------------------

import os

import klayout.db as kdb

from .tech import layer


class LayoutError(ValueError):
    pass


# ---- connectivity ----------------------------------------------------

DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2",
         "via2", "met3", "via3", "met4", "psdm", "nsdm", "hvi", "npc")
STACK = (("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
         ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"))
PINS = (("met3", "met3.label"), ("met4", "met4.label"))
BUCKET = 100   # nm, gate outlines looked up by centre


def newer(gds, inputs):
    """Refuse a GDS older than any input; a folder stands for the files directly in it.

    Subfolders are left out on purpose, because __pycache__ is rewritten
    whenever the library is imported.
    """
    if not gds or not os.path.isfile(gds):
        raise LayoutError(f"no GDS at {gds}")
    stamp = os.path.getmtime(gds)
    for path in inputs:
        if os.path.isdir(path):
            files = sorted(os.path.join(path, name) for name in os.listdir(path))
            files = [name for name in files if os.path.isfile(name)]
        elif os.path.isfile(path):
            files = [path]
        else:
            raise LayoutError(f"no input at {path}")
        for name in files:
            if os.path.getmtime(name) > stamp:
                raise LayoutError(f"{gds} is older than its input {name}; rebuild the GDS")


def read(gds, cell=None):
    """Layout of a GDS and its cell: the one named, or the one top cell."""
    if not gds or not os.path.isfile(gds):
        raise LayoutError(f"no GDS at {gds}")
    layout = kdb.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LayoutError(f"{gds} is not a readable GDS: {error}") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise LayoutError(f"{gds} has no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{gds} has {len(tops)} top cells, not one")
    return layout, tops[0]


class Extraction:
    """Every thick-oxide pfet of a cell with the nets at its terminals.

    Nets are joined through diffusion, taps, contacts and metal up to
    met4, and named by the met3 and met4 labels of the cell itself, the
    ports that the router draws. The nwell is not joined to its taps, so
    a supply that is joined only through the well stays apart. Every
    layer in `needed` must hold shapes.
    """

    def __init__(self, gds, cell=None, needed=DRAWN):
        self.gds = gds
        layout, top = read(gds, cell)
        self.layout, self.top = layout, top

        # labels of the cell itself, before the sites are flattened into it,
        # one scratch layer a metal so that a label names only its own metal
        self.labels = {}
        self.pins = []
        for metal, name in PINS:
            scratch = self.labels[metal] = layout.insert_layer(kdb.LayerInfo())
            for shape in top.shapes(layout.layer(*layer(name))).each():
                if shape.is_text():
                    top.shapes(scratch).insert(shape.text)
                    self.pins.append((shape.text.string, metal, shape.text.x, shape.text.y))
        top.flatten(True)

        self.flat = {}
        for name in DRAWN:
            region = kdb.Region(top.begin_shapes_rec(layout.layer(*layer(name))))
            if name in needed and region.is_empty():
                raise LayoutError(f"{gds}: layer {name} of {top.name} holds nothing")
            self.flat[name] = region
        self._netlist()
        for text, metal, x, y in self.pins:
            if self.probe(self.shapes[metal], (x, y)) is None:
                raise LayoutError(f"{gds}: the label {text} at ({x / 1000:.3f}, {y / 1000:.3f}) um "
                                  f"lies on no {metal}")

    def _netlist(self):
        layout, top = self.layout, self.top
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        shapes = {name: l2n.make_layer(layout.layer(*layer(name)), name) for name in DRAWN}

        active = shapes["diff"] & shapes["psdm"] & shapes["nwell"] & shapes["hvi"]
        gate = active & shapes["poly"]
        diffusion = active - gate
        ntap = shapes["tap"] & shapes["nsdm"] & shapes["nwell"]
        ptap = shapes["tap"] & shapes["psdm"] - shapes["nwell"]
        for name, region in (("gate", gate), ("pdiff", diffusion), ("ntap", ntap), ("ptap", ptap)):
            l2n.register(region, name)

        extractor = kdb.DeviceExtractorMOS4Transistor("PFET")
        l2n.extract_devices(extractor, {"SD": diffusion, "G": gate, "P": shapes["poly"],
                                        "W": shapes["nwell"]})
        for region in (diffusion, shapes["poly"], ntap, ptap, shapes["nwell"]):
            l2n.connect(region)
        for name in ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"):
            l2n.connect(shapes[name])
        for region in (diffusion, shapes["poly"], ntap, ptap):
            l2n.connect(region, shapes["licon"])
        for lower, upper in STACK:
            l2n.connect(shapes[lower], shapes[upper])
        for metal, _ in PINS:
            l2n.connect(shapes[metal], l2n.make_text_layer(self.labels[metal], metal + "_labels"))
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(top.name)
        if circuit is None:
            raise LayoutError(f"no netlist extracted for {top.name}")
        self.l2n, self.circuit, self.shapes = l2n, circuit, shapes
        self.ntap, self.ptap = ntap, ptap

        # gate outlines by centre, for the drawn orientation
        flat = self.flat
        outlines = {}
        self.gates = flat["diff"] & flat["psdm"] & flat["nwell"] & flat["hvi"] & flat["poly"]
        for polygon in self.gates.each():
            box = polygon.bbox()
            centre = box.center()
            outlines.setdefault((centre.x // BUCKET, centre.y // BUCKET), []).append(box)

        self.devices = []
        # the extractor puts each gate's abstract at the centre of the gate, in um
        for device in circuit.each_device():
            centre = device.trans.disp * 1000.0
            record = {"x": centre.x, "y": centre.y, "w": device.parameter("W"),
                      "l": device.parameter("L")}
            for key, index in (("source", kdb.DeviceClassMOS4Transistor.TERMINAL_S),
                               ("drain", kdb.DeviceClassMOS4Transistor.TERMINAL_D),
                               ("gate", kdb.DeviceClassMOS4Transistor.TERMINAL_G)):
                net = device.net_for_terminal(index)
                record[key] = net.name if net is not None and net.name else None
                record[key + "_id"] = net.cluster_id if net is not None else None
            record["size"] = _outline(outlines, centre.x, centre.y)
            self.devices.append(record)

    def probe(self, region, point):
        """(id, name) of the net of `region` at a point in nm, or None off the region."""
        net = self.l2n.probe_net(region, kdb.DPoint(point[0] / 1000.0, point[1] / 1000.0))
        if net is None:
            return None
        return net.cluster_id, net.name or None

    def pin_nets(self, text):
        """(id, name) of the net under every label `text` of the cell, on its metal."""
        return [self.probe(self.shapes[metal], (x, y))
                for name, metal, x, y in self.pins if name == text]


def _outline(outlines, x, y):
    """Width and height (nm) of the gate whose centre lies within 2 nm of (x, y)."""
    column, row = int(x // BUCKET), int(y // BUCKET)
    for dx in (-1, 0, 1):
        for dy in (-1, 0, 1):
            for box in outlines.get((column + dx, row + dy), []):
                centre = box.center()
                if abs(centre.x - x) <= 2 and abs(centre.y - y) <= 2:
                    return box.width(), box.height()
    return None
