# ----------------------------------------------------------------------
# test_router.py
# guard ring, branch routing, VBP and VDD grid
# ----------------------------------------------------------------------

import klayout.db as kdb
import pytest

from transistorgrid import ArrayError, CentroidArray, Device, GuardRing, RouteError, Router
from transistorgrid import draw, rings, router

PFET = "pfet_g5v0d10v5"
DAC = [16] * 63 + [1, 2, 4, 8]
SMALL = [16] * 3 + [1, 2, 4, 8]


def unit():
    return Device(PFET, w=1.005, l=6.03)


def small():
    return CentroidArray(unit=unit(), groups=SMALL, grid=(4, 4)).place()


@pytest.fixture(scope="module")
def dac():
    array = CentroidArray(unit=unit(), groups=DAC, grid=(16, 16), name="dac10_array")
    array.place()
    GuardRing(array)
    return array, Router(array).route()


def region(array, name):
    return kdb.Region(array.cell.begin_shapes_rec(draw.layer_index(array.layout, name))).merged()


def labels(array, name):
    index = draw.layer_index(array.layout, name)
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in array.cell.shapes(index).each() if shape.is_text()]


# ---- guard ring ------------------------------------------------------

def test_guard_ring_closed_around_the_well(dac):
    array, _ = dac
    tap = kdb.Region(array.cell.shapes(draw.layer_index(array.layout, "tap"))).merged()
    ring = [polygon for polygon in tap.each() if polygon.holes() == 1]
    assert len(ring) == 1
    hole = kdb.Polygon(list(ring[0].each_point_hole(0))).bbox()
    inner = array.guard.inner
    assert hole == inner
    assert ring[0].bbox() == array.guard.outer
    assert array.content().inside(inner)
    assert router.routing_area(array).inside(inner)
    well = region(array, "nwell")
    assert well.count() == 1
    assert array.guard.outer.inside(well.bbox())
    for name in ("li", "met1"):
        metal = kdb.Region(array.cell.shapes(draw.layer_index(array.layout, name))).merged()
        assert any(polygon.holes() == 1 and polygon.bbox().inside(array.guard.outer)
                   and array.content().inside(polygon.bbox()) for polygon in metal.each())


def test_guard_ring_cuts_do_not_overlap(dac):
    array, _ = dac
    for name in ("licon", "mcon"):
        cuts = kdb.Region(array.cell.shapes(draw.layer_index(array.layout, name)))
        ring = cuts & kdb.Region(array.guard.outer) - kdb.Region(array.guard.inner)
        assert ring.count() > 100
        assert ring.merged().count() == ring.count()


@pytest.mark.parametrize("name", ["licon", "mcon"])
def test_guard_ring_cuts_round_the_corners(dac, name):
    # grown by half the space of two cuts a pitch apart, the cuts close into one ring
    from transistorgrid import rings_check

    array, _ = dac
    cuts = kdb.Region(array.cell.shapes(draw.layer_index(array.layout, name)))
    ring = cuts & kdb.Region(array.guard.outer) - kdb.Region(array.guard.inner)
    gates = kdb.Region(array.content())
    size = next(iter(ring.each())).bbox().width()
    assert rings_check.cut_ring(ring, gates, gap=rings.CUT_PITCH - size) is not None
    assert rings_check.cut_ring(ring, gates, gap=rings.CUT_PITCH - size - 400) is None


@pytest.mark.parametrize("start, end, places", [
    (0, 10000, [0, 2000, 4000, 6000, 8000, 10000]),
    (0, 2005, [0, 1000, 2005]),
    (-1000, 1000, [-1000, 1000]),
])
def test_spread_at_most_a_pitch(start, end, places):
    assert rings.spread(start, end) == places


def test_cell_ends_at_the_ring_well(dac):
    array, _ = dac
    assert array.cell.bbox() == array.well


def test_ptap_ring_outside_the_well():
    array = small()
    ring = GuardRing(array, kind="ptap")
    assert array.well.inside(ring.inner)
    implant = region(array, "psdm") & kdb.Region(ring.outer.enlarged(200, 200)) - kdb.Region(ring.inner)
    assert not implant.is_empty()
    assert ("VSS" in [text for text, _, _ in labels(array, "met1.label")])


@pytest.mark.parametrize("kind", ["nokit", "pwell", None])
def test_unknown_ring_kind_refused(kind):
    with pytest.raises(ArrayError, match="unknown guard ring kind"):
        GuardRing(small(), kind=kind)


def test_ring_needs_placed_array():
    array = CentroidArray(unit=unit(), groups=SMALL, grid=(4, 4))
    with pytest.raises(ArrayError, match="place the array before adding its guard ring"):
        GuardRing(array)


def test_second_ring_and_ring_after_routing_refused():
    array = small()
    GuardRing(array)
    with pytest.raises(ArrayError, match="already has a guard ring"):
        GuardRing(array)
    routed = small()
    Router(routed).route()
    with pytest.raises(ArrayError, match="before routing"):
        GuardRing(routed)


# ---- refused routing -------------------------------------------------

def test_route_needs_placed_array():
    array = CentroidArray(unit=unit(), groups=SMALL, grid=(4, 4))
    with pytest.raises(RouteError, match="place the array before routing it"):
        Router(array)


@pytest.fixture(scope="module")
def short():
    # at L = 0.5 um a site is 3.4 um wide, three lanes for fifteen trunks
    array = CentroidArray(unit=Device(PFET, w=0.42, l=0.5), groups=DAC, grid=(16, 16)).place()
    drawn = array.pitch
    GuardRing(array)
    return array, drawn, Router(array).route()


def test_short_unit_widened_to_the_least_pitch(short):
    array, drawn, _ = short
    assert drawn[0] == 3405
    assert array.pitch == (13890, drawn[1])
    found = router.drains(array)
    router.assign(array, found, array.pitch[0])
    # one lane less fails, in column 8, whose 18 trunks include split drains
    with pytest.raises(RouteError, match=r"column 8 needs 18 trunks and its sites offer 19 met3 lanes"):
        router.assign(array, found, array.pitch[0] - 640)
    assert router.fitting_pitch(array) == array.pitch[0]


def test_short_unit_routed_and_centred(short):
    array, _, routed = short
    assert len(routed.pins) == len(DAC)
    report = array.check_centroids(strict=True)
    assert sum(entry["exact"] for entry in report.values()) == len(DAC) - 1
    for layer in ((69, 20), (70, 20)):
        metal = kdb.Region(array.cell.begin_shapes_rec(array.layout.layer(*layer))).merged()
        assert metal.space_check(140 if layer[0] == 69 else 300).is_empty()
        # the pin lanes of a wide gap once reached past the VBP spine and the ring
        inside = array.guard.outer if layer[0] == 69 else array.well
        assert (metal - kdb.Region(inside)).is_empty()
    assert router.routing_area(array).inside(array.guard.inner)
    pins = [(x, text) for text, x, _ in labels(array, "met3.label") if text.startswith("BR")]
    assert [text for _, text in sorted(pins)] == array.names()


def test_widened_lanes_clear_of_the_site_stacks(short):
    array, _, _ = short
    plan = router.Plan(array)
    pad = plan.vdd_pad
    for x in plan.slots:
        assert x + router.HALF + 300 <= pad[0]
        assert x - router.HALF - 300 >= pad[1] - array.pitch[0]


def test_spread_refused_once_ringed(short):
    array, _, _ = short
    with pytest.raises(ArrayError, match="only before the guard ring"):
        array.widen(array.pitch[0] + 640)


@pytest.mark.parametrize("pitch", [3400, 3407, 3405.0, True])
def test_spread_pitch_refused(pitch):
    array = CentroidArray(unit=Device(PFET, w=0.42, l=0.5), groups=SMALL, grid=(4, 4)).place()
    with pytest.raises(ArrayError, match="off the 5 nm grid or below the drawn 3405 nm"):
        array.widen(pitch)


def test_refusal_names_the_fitting_pitch():
    # a ring drawn around the narrow sites leaves the router no room to widen them
    from types import SimpleNamespace

    array = CentroidArray(unit=Device(PFET, w=0.42, l=1.0), groups=DAC, grid=(16, 16)).place()
    array.guard = SimpleNamespace(inner=kdb.Box(-10 ** 8, -10 ** 8, 10 ** 8, 10 ** 8))
    with pytest.raises(RouteError, match=r"column 0 needs 15 trunks and its sites offer 5 met3 "
                                         r"lanes; a site pitch of 13\.89 um fits, against the "
                                         r"4\.39 um drawn"):
        Router(array)


def test_pitch_of_the_dac_unit_kept(dac):
    array, _ = dac
    assert array.pitch == array.sites["cs_quarter"].pitch()


def test_routed_twice_refused():
    array = small()
    Router(array).route()
    with pytest.raises(RouteError, match="routed already"):
        Router(array)


# ---- branch nets -----------------------------------------------------

def test_every_branch_segment_one_width(dac):
    array, routed = dac
    assert sorted(routed.segments) == sorted(array.names())
    for net, segments in routed.segments.items():
        widths = {min(box.width(), box.height()) for _, box in segments}
        assert widths == {router.WIDTH}, net


def test_every_drain_has_two_cuts_each_level(dac):
    array, routed = dac
    cuts = {name: kdb.Region(array.cell.begin_shapes_rec(draw.layer_index(array.layout, name)))
            for name in ("licon", "mcon", "via", "via2")}
    drains = 0
    for instance in array.cell.each_inst():
        site = array.sites[instance.cell.name]
        for letter, pad, level in site.connections:
            drains += 1
            strip = pad.transformed(instance.trans)
            # the drain strip runs from the pad down into its row, or up
            device = site.devices[level]
            reach = device.w_nm + 400
            column = kdb.Box(strip.left, strip.bottom - reach, strip.right, strip.top) if level == 0 \
                else kdb.Box(strip.left, strip.bottom, strip.right, strip.top + reach)
            for name in ("licon", "mcon"):
                assert (cuts[name] & kdb.Region(column)).count() >= 2, (name, strip)
    assert drains == len(routed.connections)
    for connection in routed.connections:
        for name in ("via", "via2"):
            boxes = connection["cuts"][name]
            assert len(boxes) >= 2
            assert (cuts[name] & kdb.Region(boxes)).count() == len(boxes)


def test_branch_pins_in_order_on_the_lower_edge(dac):
    array, routed = dac
    pins = [(text, x, y) for text, x, y in labels(array, "met3.label") if text.startswith("BR")]
    assert sorted(text for text, _, _ in pins) == sorted(array.names())
    edge = array.cell.bbox().bottom
    assert all(y - edge < 500 for _, _, y in pins)
    ordered = [text for text, _, _ in sorted(pins, key=lambda pin: pin[1])]
    assert ordered == array.names()


def test_vbp_one_pin_vdd_two_sides(dac):
    array, _ = dac
    vbp = [label for label in labels(array, "met3.label") if label[0] == "VBP"]
    assert len(vbp) == 1
    vdd = [x for text, x, _ in labels(array, "met4.label") if text == "VDD"]
    box = array.cell.bbox()
    assert len(vdd) == 2
    assert min(vdd) < array.content().left and max(vdd) > array.content().right
    assert min(vdd) > box.left and max(vdd) < box.right


def test_branch_metal_over_the_well(dac):
    array, routed = dac
    well = region(array, "nwell")
    for net, segments in routed.segments.items():
        metal = kdb.Region([box for _, box in segments])
        assert (metal - well).is_empty(), net


def test_every_site_fed_from_the_grid(dac):
    array, _ = dac
    via3 = kdb.Region(array.cell.shapes(draw.layer_index(array.layout, "via3")))
    grid = region(array, "met4")
    assert grid.count() == 1
    sites = sum(1 for _ in array.cell.each_inst())
    assert (via3 & grid).count() >= 2 * sites


# ---- met2 notches ----------------------------------------------------

def test_no_met2_notch_at_a_long_unit():
    # at L = 12 um a drain pad and a trunk pad ended 15 nm apart
    array = CentroidArray(unit=Device("pfet_g5v0d10v5", w=1.005, l=12.0),
                          groups=[16] * 63 + [1, 2, 4, 8], grid=(16, 16)).place()
    GuardRing(array)
    Router(array).route()
    metal = kdb.Region(array.cell.begin_shapes_rec(array.layout.layer(69, 20))).merged()
    assert metal.space_check(140).is_empty()
    assert metal.notch_check(140).is_empty()


def test_widened_array_keeps_its_rings_and_gradient(short, tmp_path):
    # both checks read the pitch from the placement report, so a widened lattice must reach it
    from transistorgrid import gradient, rings_check

    array, _, _ = short
    path = array.write_gds(tmp_path / "short.gds")
    rings = rings_check.measure(path, array.name)
    assert (rings["guard_ring_ok"], rings["dummy_ring_ok"]) == (1, 1), rings
    figures = gradient.measure(path)
    assert figures["units"] == 1023
    assert figures["gradient_inl_lsb"] < figures["rowfill_inl_lsb"] / 10


def test_widen_needs_a_placed_array():
    with pytest.raises(ArrayError, match="place"):
        CentroidArray(unit=unit(), groups=SMALL, grid=(4, 4)).widen(20000)


def test_widened_dummy_site_with_an_extra_cut_fails(tmp_path):
    from transistorgrid import rings_check

    array = CentroidArray(unit=Device(PFET, w=0.42, l=0.5), groups=DAC, grid=(16, 16)).place()
    GuardRing(array)
    Router(array).route()
    content = array.sites["cs_dummy"].content
    x, y = -array.pitch[0] + content.center().x, 5 * array.pitch[1] + content.bottom + 100
    draw.box(array.cell, "licon", x - 85, y - 85, x + 85, y + 85)
    rings = rings_check.measure(array.write_gds(tmp_path / "cut.gds"), array.name)
    assert rings["dummy_ring_ok"] == 0
    assert rings["dummy_reasons"] == ["site (-1, 5) differs from an active site on licon"]
