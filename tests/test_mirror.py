# ----------------------------------------------------------------------
# test_mirror.py
# Mirror drawing, wiring and refused inputs
# ----------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from transistorgrid import Device, DeviceError, Mirror, MirrorError
from transistorgrid import draw

PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"

CASES = {
    "p16x8":   (dict(name=PFET, w=1.005, l=6.03), dict(ratio=(16, 8), rows=2, diode=0)),
    "n4x4cc":  (dict(name=NFET, w=5, l=4), dict(ratio=(4, 4), common_centroid=True, diode=0)),
    "p1x4f2":  (dict(name=PFET, w=2, l=1, fingers=2), dict(ratio=(1, 4), diode=None)),
    "n3x2x1":  (dict(name=NFET, w=1, l=0.5, fingers=3), dict(ratio=(3, 2, 1), rows=3, diode=1)),
    "n5x3blk": (dict(name=NFET, w=0.65, l=0.5), dict(ratio=(5, 3), interdigitate=False, rows=2)),
}


def mirror(case):
    device, options = CASES[case]
    return Mirror(Device(**device), **options)


def labels(cell, name):
    index = draw.layer_index(cell.layout(), name)
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in cell.shapes(index).each() if shape.is_text()]


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), name)))


def gates(cell):
    """(x, y) centre in nm and (W, L) in um of every gate, from diff AND poly."""
    found = []
    for gate in (region(cell, "diff") & region(cell, "poly")).merged().each():
        box = gate.bbox()
        found.append((box.center().x, box.center().y, box.height() / 1000, box.width() / 1000))
    return found


def owners(built, points):
    """Unit (side, row) of each point (x, y) in nm: nearest unit of its row."""
    rows = sorted({y for _, y in points})
    units = built.units
    found = []
    for x, y in points:
        row = rows.index(y)
        side, _, _ = min((u for u in units if u[1] == row), key=lambda u: abs(u[2] * 1000 - x))
        found.append((side, row))
    return found


def terminals(cell):
    """Gate net and the two diffusion nets of every gate, by its centre in nm.

    Nets are joined through poly, diffusion, contacts and metal up to met2
    and named by the met1 labels.
    """
    layout = cell.layout()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    names = ("diff", "poly", "tap", "licon", "li", "mcon", "met1", "via", "met2")
    shapes = {name: l2n.make_layer(draw.layer_index(layout, name), name) for name in names}
    gate = shapes["diff"] & shapes["poly"]
    diffusion = shapes["diff"] - gate
    l2n.register(gate, "gate")
    l2n.register(diffusion, "sd")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": diffusion, "G": gate, "P": shapes["poly"]})
    for lower in (diffusion, shapes["poly"], shapes["tap"]):
        l2n.connect(lower)
        l2n.connect(lower, shapes["licon"])
    chain = [shapes[name] for name in names[3:]]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    for layer in chain:
        l2n.connect(layer)
    l2n.connect(shapes["met1"], l2n.make_text_layer(draw.layer_index(layout, "met1.label"), "labels"))
    l2n.extract_netlist()

    mos = kdb.DeviceClassMOS3Transistor
    found = {}
    for device in l2n.netlist().circuit_by_name(cell.name).each_device():
        centre = device.trans.disp * 1000.0
        source, gate, drain = (device.net_for_terminal(index).name
                               for index in (mos.TERMINAL_S, mos.TERMINAL_G, mos.TERMINAL_D))
        found[(round(centre.x), round(centre.y))] = (gate, {source, drain})
    return found


# ---- drawn units -----------------------------------------------------

@pytest.mark.parametrize("case, counts", [
    ("p16x8", (16, 8)), ("n4x4cc", (4, 4)), ("p1x4f2", (1, 4)), ("n3x2x1", (3, 2, 1)),
    ("n5x3blk", (5, 3)),
])
def test_gates_of_each_side(case, counts):
    built = mirror(case)
    cell = built.draw()
    device = built.device
    drawn = gates(cell)
    assert len(drawn) == len(built.units) * device.fingers
    for _, _, w, l in drawn:
        assert (w, l) == pytest.approx((device.w, device.l))

    sides = [side for side, _ in owners(built, [(x, y) for x, y, _, _ in drawn])]
    assert built.counts == counts
    for k, count in enumerate(counts):
        assert sides.count(k) == count * device.fingers
    dummies = sum(1 for side, _, _ in built.units if side is None)
    assert sides.count(None) == dummies * device.fingers


def test_odd_ratio_doubled_for_common_centroid():
    built = Mirror(Device(PFET, w=1.0, l=1.0), ratio=(1, 2), common_centroid=True)
    assert built.counts == (2, 4)
    assert built.text() == "xBABx\nxBABx"


@pytest.mark.parametrize("case", sorted(CASES))
def test_dummies_at_row_ends(case):
    built = mirror(case)
    rows = {}
    for side, row, x in built.units:
        rows.setdefault(row, []).append((x, side))
    assert len(rows) == built.rows
    for members in rows.values():
        members.sort()
        assert members[0][1] is None and members[-1][1] is None
        assert len(members) == len(rows[0])


@pytest.mark.parametrize("case", sorted(CASES))
def test_every_terminal_on_its_net(case):
    built = mirror(case)
    cell = built.draw()
    found = terminals(cell)
    assert len(found) == len(built.units) * built.device.fingers
    places = list(found)
    for (side, _), place in zip(owners(built, places), places):
        gate, diffusion = found[place]
        if side is None:
            assert (gate, diffusion) == ("S", {"S"})
        else:
            drain = "G" if side == built.diode else f"D{side}"
            assert (gate, diffusion) == ("G", {"S", drain})


def test_body_taps():
    pfet, nfet = mirror("p16x8"), mirror("n4x4cc")
    for built, implant in ((pfet, "nsdm"), (nfet, "psdm")):
        taps = region(built.draw(), "tap")
        assert taps.count() == built.rows + 1
        assert (taps - region(built.cell, implant)).is_empty()
    assert (region(pfet.cell, "tap") - region(pfet.cell, "nwell")).is_empty()
    assert region(pfet.cell, "nwell").merged().count() == 1
    assert region(nfet.cell, "nwell").is_empty()
    assert region(nfet.cell, "hvi").merged().count() == 1


# ---- pins ------------------------------------------------------------

@pytest.mark.parametrize("case, ports", [
    ("p16x8", ["D1", "G", "S"]),
    ("p1x4f2", ["D0", "D1", "G", "S"]),
    ("n3x2x1", ["D0", "D2", "G", "S"]),
])
def test_pins_labelled_on_metal(case, ports):
    built = mirror(case)
    cell = built.draw()
    texts = labels(cell, "met1.label")
    assert sorted(text for text, _, _ in texts) == ports
    pins = [shape.box for shape in cell.shapes(draw.layer_index(cell.layout(), "met1.pin")).each()]
    metal = region(cell, "met1")
    for text, x, y in texts:
        point = kdb.Point(x, y)
        assert any(box.contains(point) for box in pins), text
        assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count(), text
    assert cell.bbox().p1 == kdb.Point(0, 0)


def test_place_copies_without_labels():
    built = mirror("p1x4f2")
    layout = draw.new_layout()
    top = layout.create_cell("top")
    pins = built.place(top, 5000, 7000)
    assert not labels(top, "met1.label")
    assert top.bbox() == built.cell.bbox().moved(5000, 7000)
    metal = region(top, "met1")
    for name, box in pins.items():
        assert box == built.pins[name].moved(5000, 7000)
        assert (kdb.Region(box) - metal).is_empty(), name


def test_caller_device_left_undrawn():
    unit = Device(PFET, w=1.0, l=1.0, source_first=False, split_drains=True)
    Mirror(unit, ratio=(1, 1)).draw()
    assert getattr(unit, "cell", None) is None
    assert gates(Mirror(unit, ratio=(1, 1)).draw())


# ---- centroids -------------------------------------------------------

@pytest.mark.parametrize("ratio, options", [
    ((1, 1), dict(common_centroid=True)),
    ((1, 2), dict(common_centroid=True)),
    ((2, 2), dict(common_centroid=True)),
    ((4, 4), dict(common_centroid=True)),
    ((1, 4), dict()),
    ((16, 8), dict()),
    ((16, 8), dict(rows=2)),
    ((16, 8), dict(rows=3)),
    ((2, 4, 8), dict(rows=2)),
])
def test_centroids_on_the_centre(ratio, options):
    built = Mirror(Device(PFET, w=1.0, l=1.0), ratio=ratio, **options)
    assert built.centroids() == [(0.0, 0.0)] * len(ratio)


def test_interdigitated_patterns():
    unit = Device(PFET, w=1.0, l=1.0)
    assert Mirror(unit, ratio=(1, 4)).text() == "xBBABBx"
    assert Mirror(unit, ratio=(2, 2), common_centroid=True).text() == "xBAx\nxABx"
    assert Mirror(unit, ratio=(4, 4), common_centroid=True).text() == "xBABAx\nxABABx"
    assert Mirror(unit, ratio=(1, 4), interdigitate=False).text() == "xABBBBx"


def test_blocks_off_centre():
    built = Mirror(Device(PFET, w=1.0, l=1.0), ratio=(4, 4), interdigitate=False)
    (ax, ay), (bx, by) = built.centroids()
    assert ax == -bx < 0 and ay == by == 0


def test_odd_counts_as_central_as_they_allow():
    built = Mirror(Device(PFET, w=1.0, l=1.0), ratio=(1, 1))
    pitch = (built.units[1][2] - built.units[0][2])
    (ax, _), (bx, _) = built.centroids()
    assert (ax, bx) == pytest.approx((-pitch / 2, pitch / 2))


# ---- refused inputs --------------------------------------------------

@pytest.mark.parametrize("options, message", [
    (dict(ratio=(2.5, 1)), "ratio entry 0 is 2.5; a side holds a whole number of units"),
    (dict(ratio=(16, "4")), "ratio entry 1 is '4'; a side holds a whole number of units"),
    (dict(ratio=(True, 4)), "ratio entry 0 is True; a side holds a whole number of units"),
    (dict(ratio=(0, 4)), "ratio entry 0 is 0; a side holds at least one unit"),
    (dict(ratio=(4, -1)), "ratio entry 1 is -1; a side holds at least one unit"),
    (dict(ratio=()), "ratio () has 0 side(s); a mirror has two or more"),
    (dict(ratio=(8,)), "ratio (8,) has 1 side(s); a mirror has two or more"),
    (dict(ratio="16,8"), "ratio must be a list or tuple of unit counts"),
    (dict(ratio=(1, 4), diode=2), "diode=2 names no side; the sides are 0 to 1"),
    (dict(ratio=(1, 4), diode=-1), "diode=-1 names no side"),
    (dict(ratio=(1, 4), diode=True), "diode=True names no side"),
    (dict(ratio=(1, 4), rows=0), "rows is 0; a mirror has at least one row"),
    (dict(ratio=(1, 4), rows=6), "rows is 6, more rows than the 5 units to fill them"),
    (dict(ratio=(16, 8), rows=25), "rows is 25, more rows than the 24 units to fill them"),
    (dict(ratio=(1, 4), rows=1.5), "rows is 1.5; it must be a whole number"),
    (dict(ratio=(2, 2), rows=3, common_centroid=True), "rows is 3; a common-centroid mirror"),
    (dict(ratio=(1, 1), rows=5, common_centroid=True), "rows is 5, more rows than the 4 units"),
    (dict(ratio=(1, 4), name=""), "cell name '' must be a non-empty string"),
])
def test_refused(options, message):
    with pytest.raises(MirrorError, match=re.escape(message)):
        Mirror(Device(PFET, w=1.0, l=1.0), **options)


@pytest.mark.parametrize("options", [
    dict(ratio=(1, 1)), dict(ratio=(1, 4), rows=5), dict(ratio=(16, 8), rows=24),
    dict(ratio=(1, 4), diode=1), dict(ratio=(1, 1), rows=4, common_centroid=True),
])
def test_limits_themselves_accepted(options):
    built = Mirror(Device(PFET, w=1.0, l=1.0), **options)
    assert sum(1 for side, _, _ in built.units if side is not None) == sum(built.counts)


@pytest.mark.parametrize("unit", [None, "pfet_g5v0d10v5", 4])
def test_unit_must_be_a_device(unit):
    with pytest.raises(MirrorError, match="unit must be a Device, not"):
        Mirror(unit, ratio=(1, 4))


@pytest.mark.parametrize("kwargs, message", [
    (dict(name="pfet_g5v0d10v6", w=1.0, l=1.0),
     "unknown device 'pfet_g5v0d10v6': known devices are nfet_g5v0d10v5, pfet_g5v0d10v5"),
    (dict(name=PFET, w=1.0, l=1.0, kit="nokit"), "kit 'nokit' is not installed under PDK_ROOT"),
])
def test_device_refusals_are_clear(kwargs, message):
    with pytest.raises(DeviceError, match=re.escape(message)):
        Mirror(Device(**kwargs), ratio=(1, 4))


def test_narrow_unit_refused():
    with pytest.raises(MirrorError, match=re.escape("w = 0.625 um fits one contact in a drain "
                                                    "stripe; every drain connection of a mirror "
                                                    "takes two cuts a level, from w = 0.63 um")):
        Mirror(Device(PFET, w=0.625, l=1.0), ratio=(1, 4))
    assert Mirror(Device(PFET, w=0.63, l=1.0), ratio=(1, 4)).device.w == 0.63


# ---- line pitch ------------------------------------------------------

def met2_lines(mirror):
    cell = mirror.draw()
    region = kdb.Region(cell.shapes(draw.layer_index(cell.layout(), "met2"))).merged()
    return sorted(box.bbox().center().y for box in region.each())


def test_line_pitch_spreads_the_lines():
    unit = Device(PFET, w=1.005, l=6.03)
    narrow = met2_lines(Mirror(unit=unit, ratio=(2, 2), diode=0))
    wide = met2_lines(Mirror(unit=unit, ratio=(2, 2), diode=0, line_pitch=1.5))
    assert narrow[-1] - narrow[-2] == 420
    assert wide[-1] - wide[-2] == 1500


@pytest.mark.parametrize("pitch, message", [
    (0.415, "below"),
    (0.4201, "grid"),
    ("1", "not a number"),
    (True, "not a number"),
])
def test_refused_line_pitch(pitch, message):
    with pytest.raises(MirrorError, match=message):
        Mirror(unit=Device(PFET, w=1.005, l=6.03), ratio=(2, 2), line_pitch=pitch)
