# ----------------------------------------------------------------------
# test_resistor.py
# PolyResistor drawing, figures and refused inputs
# ----------------------------------------------------------------------

import klayout.db as kdb
import pytest

from transistorgrid import PolyResistor, ResistorError, draw


def labels(cell, name):
    index = draw.layer_index(cell.layout(), name)
    return {shape.text.string: kdb.Point(shape.text.x, shape.text.y)
            for shape in cell.shapes(index).each() if shape.is_text()}


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(draw.layer_index(cell.layout(), name))).merged()


# ---- drawn bodies ----------------------------------------------------

@pytest.mark.parametrize("w, l, segments", [
    (0.35, 27.0, 10),
    (0.35, 0.51, 1),
    (0.69, 3.0, 3),
])
def test_bodies(w, l, segments):
    resistor = PolyResistor(w=w, l=l, segments=segments)
    resistor.draw()
    bodies = resistor.bodies()
    assert len(bodies) == segments
    for width, length in bodies:
        assert width == pytest.approx(w, abs=1e-6)
        assert length == pytest.approx(l, abs=1e-6)


def test_segments_are_separate_poly():
    resistor = PolyResistor(l=5.0, segments=4)
    cell = resistor.draw()
    assert region(cell, "poly").count() == 4
    assert region(cell, "urpm").count() == 1


def test_well_under_everything():
    resistor = PolyResistor(l=5.0, segments=3)
    cell = resistor.draw()
    well = region(cell, "nwell")
    assert well.count() == 1
    assert (region(cell, "poly") - well).is_empty()
    assert (region(cell, "tap") - well).is_empty()
    assert (well ^ region(cell, "hvi")).is_empty()


def test_no_well():
    resistor = PolyResistor(l=5.0, segments=2, well=False)
    cell = resistor.draw()
    for name in ("nwell", "hvi", "tap", "nsdm"):
        assert region(cell, name).is_empty(), name
    assert sorted(labels(cell, "met1.label")) == ["A", "B"]


# ---- pins ------------------------------------------------------------

@pytest.mark.parametrize("segments, b_on_top", [(10, False), (3, True)])
def test_terminals_on_met1(segments, b_on_top):
    resistor = PolyResistor(l=5.0, segments=segments)
    cell = resistor.draw()
    texts = labels(cell, "met1.label")
    assert sorted(texts) == ["A", "B", "W"]
    pins = [shape.box for shape in cell.shapes(draw.layer_index(cell.layout(), "met1.pin")).each()]
    met1 = region(cell, "met1")
    for name, point in texts.items():
        assert any(pin.contains(point) for pin in pins), name
        assert met1.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count(), name
    assert texts["A"].x < texts["B"].x
    assert (texts["B"].y > resistor.l_nm) == b_on_top
    assert texts["W"].y > texts["A"].y


def test_place_moves_pins():
    layout = draw.new_layout()
    top = layout.create_cell("top")
    resistor = PolyResistor(l=5.0, segments=2)
    pins = resistor.place(top, 1000, 2000)
    assert pins["A"] == resistor.pins["A"][1].moved(1000, 2000)
    assert not labels(top, "met1.label")
    assert region(top, "poly.res").count() == 2


# ---- figures ---------------------------------------------------------

def test_resistance_by_hand():
    # weff = 0.35 - 0.056 - 0.0672 * 0.34 = 0.271152
    body = 2000 * (27 - 0.0592) / 0.271152
    heads = 2 * 188.2 / (0.271152 + 1.41)
    assert body + heads == pytest.approx(198937.5, abs=1)
    assert PolyResistor(l=27, segments=10).resistance() == pytest.approx(1989375, rel=1e-6)
    assert PolyResistor(w=1.41, l=10, segments=1).resistance(sheet=1000) == pytest.approx(
        1000 * 9.9408 / 1.354 + 2 * 188.2 / 2.764, rel=1e-9)


def test_spice_lines():
    lines = PolyResistor(l=27.005, segments=3).spice_lines("R1", "A", "B", "VDD")
    assert lines == [
        "XR1_0 A R1_1 VDD sky130_fd_pr__res_xhigh_po_0p35 l=27.005",
        "XR1_1 R1_1 R1_2 VDD sky130_fd_pr__res_xhigh_po_0p35 l=27.005",
        "XR1_2 R1_2 B VDD sky130_fd_pr__res_xhigh_po_0p35 l=27.005",
    ]
    single = PolyResistor(w=0.69, l=2, segments=1).spice_lines("RB", "X", "Y", "W")
    assert single == ["XRB_0 X Y W sky130_fd_pr__res_xhigh_po_0p69 l=2"]


# ---- refused inputs --------------------------------------------------

@pytest.mark.parametrize("kwargs, message", [
    (dict(w=0.345), "w = 0.345 um is not a width the kit offers for xhigh_po"),
    (dict(w=0.355), "w = 0.355 um is not a width the kit offers for xhigh_po"),
    (dict(w=0.3501), "off the 5 nm grid"),
    (dict(segments=0), "segments must be a whole number of 1 or more"),
    (dict(segments=2.5), "segments must be a whole number"),
    (dict(segments=True), "segments must be a whole number"),
    (dict(l=27.001), "off the 5 nm grid"),
    (dict(l=0.505), "l = 0.505 um is below the shortest body of 0.51 um"),
    (dict(l="27"), "l must be a number"),
    (dict(kind="high_po"), "unknown resistor kind 'high_po'"),
    (dict(kind="xhigh"), "unknown resistor kind 'xhigh'"),
    (dict(kit="nokit"), "kit 'nokit' is not installed"),
])
def test_refused(kwargs, message):
    with pytest.raises(ResistorError, match=message.replace(".", r"\.")):
        PolyResistor(**kwargs)


def test_limits_themselves_accepted():
    resistor = PolyResistor(w=0.35, l=0.51, segments=1)
    assert (resistor.w, resistor.l, resistor.segments) == (0.35, 0.51, 1)
    assert PolyResistor(w=5.73, l=0.51).w == 5.73


# ---- temperature -----------------------------------------------------

def test_temperature_terms_by_hand():
    resistor = PolyResistor(l=27.0, segments=10)
    assert resistor.resistance_at(25.0) == pytest.approx(resistor.resistance())
    # tc1 = -1.47e-3 - 5e-7 * 2000, tc2 = 2.7e-6, 100 K above 25 C
    factor = 1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2
    assert resistor.resistance_at(125.0) == pytest.approx(resistor.resistance() * factor)
    assert resistor.resistance_at(-40.0) > resistor.resistance() > resistor.resistance_at(125.0)


def test_low_sheet_lowers_the_coefficient():
    resistor = PolyResistor(l=27.0, segments=10)
    low = resistor.resistance_at(125.0, 1700.0)
    assert low == pytest.approx(resistor.resistance(1700.0) * (1 - 2.32e-3 * 100 + 2.7e-6 * 1e4))


@pytest.mark.parametrize("segments, passes", [(10, True), (9, True), (8, False), (7, False)])
def test_bias_resistor_floor(segments, passes):
    resistor = PolyResistor(l=27.0, segments=segments)
    assert (resistor.resistance_at(125.0, 1700.0) >= 1.2e6) == passes
