# ----------------------------------------------------------------------
# test_device.py
# Device drawing and refused inputs
# ----------------------------------------------------------------------

import math

import klayout.db as kdb
import pytest

from transistorgrid import Device, DeviceError
from transistorgrid import draw

PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"


def labels(cell, name):
    index = draw.layer_index(cell.layout(), name)
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in cell.shapes(index).each() if shape.is_text()]


def pin_boxes(cell, name):
    index = draw.layer_index(cell.layout(), name)
    return [shape.box for shape in cell.shapes(index).each() if shape.is_box()]


# ---- drawn gates -----------------------------------------------------

@pytest.mark.parametrize("name, w, l, fingers", [
    (PFET, 1.0, 6.0, 4),
    (PFET, 2.0, 0.5, 2),
    (PFET, 0.42, 0.5, 1),
    (NFET, 3.5, 1.0, 3),
])
def test_gate_count_and_size(name, w, l, fingers):
    device = Device(name, w=w, l=l, fingers=fingers)
    device.draw()
    gates = device.gate_count()
    assert len(gates) == fingers
    for width, length in gates:
        assert width == pytest.approx(w, abs=1e-6)
        assert length == pytest.approx(l, abs=1e-6)


def test_gates_are_separate_fingers():
    device = Device(PFET, w=1.0, l=6.0, fingers=3)
    device.draw()
    layout = device.cell.layout()
    poly = kdb.Region(device.cell.begin_shapes_rec(draw.layer_index(layout, "poly")))
    diff = kdb.Region(device.cell.begin_shapes_rec(draw.layer_index(layout, "diff")))
    pieces = list((diff - poly).merged().each())
    assert len(pieces) == 4


def test_pfet_has_well_and_thick_oxide():
    device = Device(PFET, w=1.0, l=1.0)
    cell = device.draw()
    layout = cell.layout()
    diff = cell.bbox_per_layer(draw.layer_index(layout, "diff"))
    well = cell.bbox_per_layer(draw.layer_index(layout, "nwell"))
    oxide = cell.bbox_per_layer(draw.layer_index(layout, "hvi"))
    assert well.enlarged(-330, -330).contains(diff.p1)
    assert well.enlarged(-330, -330).contains(diff.p2)
    assert oxide.contains(well.p1) and oxide.contains(well.p2)


def test_nfet_has_no_nwell():
    device = Device(NFET, w=1.0, l=1.0)
    cell = device.draw()
    assert cell.bbox_per_layer(draw.layer_index(cell.layout(), "nwell")).empty()
    assert not cell.bbox_per_layer(draw.layer_index(cell.layout(), "hvntm")).empty()


# ---- pins ------------------------------------------------------------

@pytest.mark.parametrize("name, well", [(PFET, "nwell"), (NFET, "sub")])
def test_pins_carry_four_terminals(name, well):
    device = Device(name, w=1.0, l=0.5, fingers=2)
    cell = device.draw()
    texts = labels(cell, "met1.label") + labels(cell, well + ".label")
    assert sorted(text for text, _, _ in texts) == ["B", "D", "G", "S"]
    boxes = pin_boxes(cell, "met1.pin") + pin_boxes(cell, well + ".pin")
    for text, x, y in texts:
        assert any(box.contains(kdb.Point(x, y)) for box in boxes), text


def test_place_drops_pins():
    layout = draw.new_layout()
    top = layout.create_cell("top")
    device = Device(PFET, w=1.0, l=0.5)
    pins = device.place(top, 1000, 2000, mirror=True)
    assert not labels(top, "met1.label")
    assert pins["S"].bottom > pins["D"].top
    assert pins["G"].left < 1000


def test_drain_first_split_drains():
    device = Device(PFET, w=1.0, l=0.5, fingers=2, source_first=False, split_drains=True)
    cell = device.draw()
    texts = sorted(text for text, _, _ in labels(cell, "met1.label"))
    assert texts == ["D0", "D1", "G", "S"]
    assert len(device.gate_count()) == 2
    assert device.cell_name.endswith("_dfirst_split")

    # both drains at the outer stripes, the source bus under all three
    pins = {name: box for name, (_, box) in device.pins.items()}
    assert pins["D0"].left < device.gate_x(0) < device.gate_x(1) < pins["D1"].left
    assert pins["S"].left <= pins["D0"].left and pins["S"].right >= pins["D1"].right
    met1 = kdb.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), "met1"))).merged()
    touching = [piece for piece in met1.each()
                if kdb.Region(piece).interacting(kdb.Region(pins["D0"])).count()]
    assert len(touching) == 1
    assert not kdb.Region(touching[0]).interacting(kdb.Region(pins["D1"])).count()
    assert not kdb.Region(touching[0]).interacting(kdb.Region(pins["S"])).count()


def test_source_first_unchanged_by_default():
    device = Device(PFET, w=1.0, l=0.5, fingers=2)
    assert (device.source_first, device.split_drains) == (True, False)
    assert not device.cell_name.endswith("_split")


# ---- refused inputs --------------------------------------------------

@pytest.mark.parametrize("kwargs, message", [
    (dict(name="pfet_g5v0d10v6", w=1.0, l=1.0), "unknown device 'pfet_g5v0d10v6'"),
    (dict(name="pfet_01v8", w=1.0, l=1.0), "unknown device 'pfet_01v8'"),
    (dict(name=PFET, w=1.0, l=1.0, kit="nokit"), "kit 'nokit' is not installed"),
    (dict(name=PFET, w=0.415, l=1.0), "w = 0.415 um is below the minimum of 0.42 um"),
    (dict(name=PFET, w=1.0, l=0.495), "l = 0.495 um is below the minimum of 0.5 um"),
    (dict(name=NFET, w=0.415, l=1.0), "w = 0.415 um is below the minimum"),
    (dict(name=PFET, w=1.003, l=1.0), "off the 5 nm grid"),
    (dict(name=PFET, w=1.0, l=6.0001), "off the 5 nm grid"),
    (dict(name=PFET, w="1.0", l=1.0), "w must be a number"),
    (dict(name=PFET, w=None, l=1.0), "w must be a number"),
    (dict(name=PFET, w=1.0, l=True), "l must be a number"),
    (dict(name=PFET, w=math.nan, l=1.0), "w must be a finite number"),
    (dict(name=PFET, w=1.0, l=math.inf), "l must be a finite number"),
    (dict(name=PFET, w=1.0, l=1.0, fingers=0), "fingers must be a whole number"),
    (dict(name=PFET, w=1.0, l=1.0, fingers=1.5), "fingers must be a whole number"),
    (dict(name=PFET, w=1.0, l=1.0, fingers="2"), "fingers must be a whole number"),
])
def test_refused(kwargs, message):
    with pytest.raises(DeviceError, match=message.replace(".", r"\.")):
        Device(**kwargs)


def test_limits_themselves_accepted():
    device = Device(PFET, w=0.42, l=0.5)
    assert (device.w, device.l) == (0.42, 0.5)


def test_refused_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeviceError, match="PDK_ROOT is not set"):
        Device(PFET, w=1.0, l=1.0)
