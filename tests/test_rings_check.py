# ----------------------------------------------------------------------
# test_rings_check.py
# guard ring and dummy ring check on drawn cases
# ----------------------------------------------------------------------

import json
import os

import klayout.db as kdb
import pytest

from transistorgrid import CentroidArray, Device, GuardRing, Router
from transistorgrid import draw, rings_check
from transistorgrid.array import Site, placement_path
from transistorgrid.extract import LayoutError

from gds_files import copy_gds, later

PFET = "pfet_g5v0d10v5"
SMALL = [16] * 3 + [1, 2, 4, 8]
CELL = "ring_case"


def unit():
    return Device(PFET, w=1.005, l=6.03)



# ---- drawn cases -----------------------------------------------------

def draw_case(folder, placed=None, ringed=None, routed=None, route=True):
    """A 4 x 4 array with dummy ring, guard ring and routing, changed on the way."""
    array = CentroidArray(unit=unit(), groups=SMALL, grid=(4, 4), name=CELL).place()
    if placed:
        placed(array)
    guard = GuardRing(array)
    if ringed:
        ringed(array, guard)
    if route:
        Router(array).route()
    if routed:
        routed(array)
    path = os.path.join(str(folder), CELL + ".gds")
    array.write_gds(path, unrouted=not route)
    return path


def instance_at(array, site):
    return next(instance for instance in array.cell.each_inst()
                if array.site_index(instance.trans.disp) == site)


def drop_site(array):
    instance_at(array, (-1, 1)).delete()


def gate_on_vbp(array):
    # the same four gates as a dummy, but untied, so the router takes VBP to them
    site = Site(array.unit, [None] * 4)
    site.dummy = False
    site.draw(array.layout)
    array.sites[site.name] = site
    old = instance_at(array, (-1, 1))
    trans = old.trans
    old.delete()
    instance = array.cell.insert(kdb.CellInstArray(site.cell.cell_index(), trans))
    instance.set_property(1, "- - - -")


def untie(array, guard):
    guard.tie = lambda rows=(), columns=(): None


def met1_gap(array):
    # one contact pitch of met1 cut out of the upper side, between two ties
    guard = array.guard
    plan = array.routed.plan
    x = (plan.lane(0, 0) + plan.lane(1, 0)) // 2
    gap = kdb.Box(x - 1000, guard.inner.top - 10, x + 1000, guard.outer.top + 10)
    shapes = array.cell.shapes(draw.layer_index(array.layout, "met1"))
    metal = kdb.Region(shapes) - kdb.Region(gap)
    shapes.clear()
    shapes.insert(metal)


def cut(array, name, box):
    shapes = array.cell.shapes(draw.layer_index(array.layout, name))
    kept = kdb.Region(shapes) - kdb.Region(box)
    shapes.clear()
    shapes.insert(kept)


def corner_contact(array):
    centre = array.guard.centre
    cut(array, "licon", kdb.Box(centre.left - 300, centre.bottom - 300,
                                centre.left + 300, centre.bottom + 300))


def met1_thread(array):
    # the met1 ring cut from outside in, 5 nm left at its inner edge
    guard = array.guard
    x = guard.centre.center().x
    band = kdb.Region(array.cell.shapes(draw.layer_index(array.layout, "met1"))) & \
        kdb.Region(kdb.Box(x - 10, guard.inner.top, x + 10, guard.outer.top))
    edge = band.bbox().bottom
    cut(array, "met1", kdb.Box(x - 1000, edge + 5, x + 1000, guard.outer.top + 10))
    left = kdb.Region(array.cell.shapes(draw.layer_index(array.layout, "met1"))) & \
        kdb.Region(kdb.Box(x - 10, guard.inner.top, x + 10, guard.outer.top))
    assert left.bbox().height() == 5


def split_supply(array):
    # the met4 grid cut between two columns, and the ring tied on its left side only
    centre = array.guard.centre
    x = 2 * array.pitch[0] - 100
    cut(array, "met4", kdb.Box(x - 300, -10 ** 6, x + 300, 10 ** 6))
    cut(array, "via3", kdb.Box(x, centre.top - 400, centre.right + 400, centre.top + 400))
    cut(array, "via3", kdb.Box(centre.right - 400, centre.bottom - 400,
                               centre.right + 400, centre.top + 400))


def supply_on_vbp(array):
    plan = array.routed.plan
    y = plan.bus
    draw.box(array.cell, "via3", plan.spine - 100, y - 100, plan.spine + 100, y + 100)


def own_well(array):
    # a frame cut out of the nwell just inside the ring
    frame = kdb.Region(array.guard.inner.enlarged(-50, -50)) - \
        kdb.Region(array.guard.inner.enlarged(-250, -250))
    for name in ("nwell", "hvi"):
        shapes = array.cell.shapes(draw.layer_index(array.layout, name))
        kept = kdb.Region(shapes) - frame
        shapes.clear()
        shapes.insert(kept)


def turned_dummy(array):
    # a dummy site turned by 180 degrees about its own slot centre
    site = array.sites["cs_dummy"]
    mean = [sum(axis) // (2 * len(site.centres2)) for axis in zip(*site.centres2)]
    old = instance_at(array, (4, 1))
    disp = old.trans.disp
    old.delete()
    trans = kdb.Trans(2, False, disp.x + 2 * mean[0], disp.y + 2 * mean[1])
    instance = array.cell.insert(kdb.CellInstArray(site.cell.cell_index(), trans))
    instance.set_property(1, "- - - -")


def active_on_ring(array):
    old = instance_at(array, (-1, 1))
    trans = old.trans
    old.delete()
    instance = array.cell.insert(kdb.CellInstArray(array.sites["cs_quarter"].cell.cell_index(),
                                                   trans))
    instance.set_property(1, "BR0 BR0 BR0 BR0")


CASES = {
    "good": ({}, 1, 1),
    "met1_gap": ({"routed": met1_gap}, 0, 1),
    "met1_thread": ({"routed": met1_thread}, 0, 1),
    "corner_contact": ({"routed": corner_contact}, 0, 1),
    "ring_off_vdd": ({"ringed": untie}, 0, 1),
    "ring_own_well": ({"routed": own_well}, 0, 1),
    "split_supply": ({"routed": split_supply}, 0, 0),
    "supply_on_vbp": ({"routed": supply_on_vbp}, 0, 0),
    "dummy_missing": ({"placed": drop_site}, 1, 0),
    "dummy_gate_on_vbp": ({"placed": gate_on_vbp}, 1, 0),
    "dummy_turned": ({"routed": turned_dummy}, 1, 0),
    "active_on_ring": ({"placed": active_on_ring}, 1, 0),
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    found = {}
    for name, (changes, _, _) in CASES.items():
        path = draw_case(tmp_path_factory.mktemp(name), **changes)
        found[name] = (path, rings_check.measure(path, CELL))
    return found


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_figures(cases, name):
    _, figures = cases[name]
    _, guard, dummy = CASES[name]
    assert (figures["guard_ring_ok"], figures["dummy_ring_ok"]) == (guard, dummy), figures


def test_good_case_has_no_reasons(cases):
    figures = cases["good"][1]
    assert figures["guard_reasons"] == [] and figures["dummy_reasons"] == []
    assert figures["gates"] == 6 * 6 * 4


def test_met1_gap_is_the_only_reason(cases):
    assert cases["met1_gap"][1]["guard_reasons"] == ["met1 does not close around the 144 gates"]


def test_untied_ring_named(cases):
    reasons = cases["ring_off_vdd"][1]["guard_reasons"]
    assert len(reasons) == 1
    assert reasons[0].startswith("the ring tap is on an unnamed net") and reasons[0].endswith(
        "not on the VDD pin")


def test_missing_site_named(cases):
    assert cases["dummy_missing"][1]["dummy_reasons"] == ["site (-1, 1) holds 0 gates, not 4"]


def test_vbp_gates_named(cases):
    reasons = cases["dummy_gate_on_vbp"][1]["dummy_reasons"]
    assert len(reasons) == 4
    assert all(reason.startswith("site (-1, 1), gate at") and
               reason.endswith("has its gate on VBP, not VDD") for reason in reasons)


@pytest.mark.parametrize("name, figure, text", [
    ("met1_thread", "guard", "met1 does not close around the 144 gates"),
    ("corner_contact", "guard", "licon cuts on the ring leave a gap"),
    ("ring_own_well", "guard", "the ring tap is not wholly inside the nwell of the gates"),
    ("split_supply", "guard", "the 2 VDD pins lie on 2 separate nets"),
    ("split_supply", "dummy", "the 2 VDD pins lie on 2 separate nets"),
    ("supply_on_vbp", "guard", "the VDD pins share their net with the pins VBP"),
    ("dummy_turned", "dummy", "site (4, 1) differs from an active site on"),
    ("active_on_ring", "dummy", "site (-1, 1), gate at"),
])
def test_case_reasons(cases, name, figure, text):
    reasons = cases[name][1][figure + "_reasons"]
    assert any(reason.startswith(text) for reason in reasons), reasons


def test_active_unit_on_ring_named(cases):
    reasons = cases["active_on_ring"][1]["dummy_reasons"]
    assert any("has its drain on BR0" in reason or "has its source on BR0" in reason
               for reason in reasons), reasons


def test_supply_label_off_metal_refused(tmp_path):
    def away(array):
        shapes = array.cell.shapes(draw.layer_index(array.layout, "met4.label"))
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        for text in texts:
            shapes.insert(text.moved(0, 10 ** 6))

    path = draw_case(tmp_path, routed=away)
    with pytest.raises(LayoutError, match="the label VDD at .* lies on no met4"):
        rings_check.measure(path, CELL)


def test_command_prints_figures(cases, capsys):
    path, _ = cases["met1_gap"]
    assert rings_check.main([path, "--cell", CELL]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "guard_ring_ok = 0" in out and "dummy_ring_ok = 1" in out
    assert "guard ring: met1 does not close around the 144 gates" in out


# ---- refused inputs ----------------------------------------------------

@pytest.fixture
def copy(cases, tmp_path):
    """A fresh copy of the good case, placement report first."""
    path, _ = cases["good"]
    target = str(tmp_path / (CELL + ".gds"))
    return copy_gds(path, target)


def test_stale_gds_refused(copy, capsys):
    later(placement_path(copy), 20)
    with pytest.raises(LayoutError, match="older than its placement"):
        rings_check.measure(copy, CELL)
    assert rings_check.main([copy, "--cell", CELL]) == 1
    assert "ring_ok" not in capsys.readouterr().out


def test_gds_older_than_an_input_refused(copy, tmp_path):
    source = tmp_path / "inputs"
    source.mkdir()
    (source / "build.py").write_text("\n")
    later(str(source / "build.py"), 60)
    with pytest.raises(LayoutError, match="older than its input .*build.py"):
        rings_check.measure(copy, CELL, after=[str(source)])
    rings_check.measure(copy, CELL, after=[str(tmp_path / (CELL + ".place.json"))])


def test_missing_input_refused(copy, tmp_path):
    with pytest.raises(LayoutError, match="no input at"):
        rings_check.measure(copy, CELL, after=[str(tmp_path / "nothing.py")])


def test_missing_gds_refused(copy):
    os.remove(copy)
    with pytest.raises(LayoutError, match="no GDS at"):
        rings_check.measure(copy, CELL)


def test_garbled_gds_refused(copy):
    import hashlib

    with open(copy, "w") as handle:
        handle.write("not a stream file\n")
    with open(copy, "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()
    with open(placement_path(copy)) as handle:
        report = json.load(handle)
    report["gds_sha256"] = digest
    with open(placement_path(copy), "w") as handle:
        json.dump(report, handle)
    later(copy, 20)
    with pytest.raises(LayoutError, match="not a readable GDS"):
        rings_check.measure(copy, CELL)


def test_other_cell_refused(copy):
    with pytest.raises(LayoutError, match="placement report is of ring_case, not dac10_array"):
        rings_check.measure(copy, "dac10_array")


def test_empty_layer_refused(tmp_path):
    path = draw_case(tmp_path, route=False)
    with pytest.raises(LayoutError, match="layer via of ring_case holds nothing"):
        rings_check.measure(path, CELL)


def test_report_off_the_drawing_refused(copy):
    with open(placement_path(copy)) as handle:
        report = json.load(handle)
    report["centre_nm"][1] += report["pitch_nm"][1]
    with open(placement_path(copy), "w") as handle:
        json.dump(report, handle)
    later(copy, 20)
    with pytest.raises(LayoutError, match="placement grid does not fit the drawing"):
        rings_check.measure(copy, CELL)


# ---- closure by hand ---------------------------------------------------

GATE = kdb.Region(kdb.Box(-1000, -200, 1000, 200))


def square(half, width=420):
    return kdb.Region(kdb.Box(-half, -half, half, half)) - \
        kdb.Region(kdb.Box(-half + width, -half + width, half - width, half - width))


def cut_loop(left, right, size=170):
    """Cuts round a square of half side 5000 nm, with the lower side's middle pair at `left` and `right`."""
    centres = [(x, -5000) for x in range(-5000, -1000, 1000)] + [(left, -5000), (right, -5000)]
    centres += [(x, -5000) for x in range(2000, 5001, 1000)]
    for step in range(-4000, 5001, 1000):
        centres += [(5000, step), (-5000, step)]
    centres += [(x, 5000) for x in range(-4000, 5000, 1000)]
    half = size // 2
    return kdb.Region([kdb.Box(x - half, y - half, x + half, y + half) for x, y in centres])


def test_closed_and_open_rings():
    assert rings_check.enclosing(square(5000), GATE) is not None
    opened = square(5000) - kdb.Region(kdb.Box(-1000, -6000, 1000, -4000))
    assert rings_check.enclosing(opened, GATE) is None
    # a ring round part of the devices is no ring round all of them
    assert rings_check.enclosing(square(5000), GATE + kdb.Region(kdb.Box(6000, 0, 7000, 100))) is None


@pytest.mark.parametrize("left, right, closed", [
    (-1085, 1085, True),     # 2.000 um between the cuts
    (-1088, 1087, False),    # 2.005 um
])
def test_cut_gap_either_side_of_limit(left, right, closed):
    assert (rings_check.cut_ring(cut_loop(left, right), GATE) is not None) is closed


class Drawn:
    """Flat layers of a hand-drawn ring in place of an extraction."""

    def __init__(self, margin=330, net="VDD", psdm=False):
        # every layer of the ring centred on the square of the cuts
        tap = square(5210)
        self.flat = {"diff": GATE, "poly": GATE, "tap": tap, "li": square(5170, 340),
                     "met1": square(5150, 300), "licon": cut_loop(-1000, 1000),
                     "mcon": cut_loop(-1000, 1000), "nsdm": tap.sized(125),
                     "psdm": tap if psdm else kdb.Region(),
                     "nwell": kdb.Region(kdb.Box(-5210, -5210, 5210, 5210)).sized(margin)}
        self.ntap = None
        self.net = net

    def probe(self, region, point):
        return None if self.net is None else (NETS[self.net], self.net)


NETS = {"VDD": 1, "VBP": 2, "BR0": 3, "BR1": 4, "BR3": 5, None: None}
ON_VDD = {NETS["VDD"]}


@pytest.mark.parametrize("margin, good", [(330, True), (335, False)])
def test_well_margin_either_side_of_limit(margin, good):
    reasons = rings_check.guard_ring(Drawn(margin=margin), ON_VDD)
    assert (reasons == []) is good, reasons


@pytest.mark.parametrize("change, reason", [
    ({"net": "VBP"}, "the ring tap is on VBP, not on the VDD pin"),
    ({"net": None}, "the ring tap is on no net, not on the VDD pin"),
    ({"psdm": True}, "the ring tap is not wholly nsdm, so it is no ntap"),
])
def test_hand_ring_faults(change, reason):
    assert rings_check.guard_ring(Drawn(**change), ON_VDD) == [reason]


def test_ring_outside_the_well_named():
    drawn = Drawn()
    drawn.flat["nwell"] = kdb.Region(kdb.Box(-5000, -5000, 5000, 5000))
    assert rings_check.guard_ring(drawn, ON_VDD) == ["the ring tap is not wholly inside the nwell of the gates"]


# ---- dummy sites by hand -------------------------------------------------

PITCH = (10000, 5000)
SLOTS = [(2000, 1000), (7000, 1000), (2000, 4000), (7000, 4000)]


def fake_devices(site, gate="VDD", drain="VDD", size=(6030, 1005), slots=SLOTS, l=6.03):
    column, row = site
    return [{"x": column * PITCH[0] + x, "y": row * PITCH[1] + y, "w": 1.005, "l": l,
             "size": size, "gate": gate, "source": "VDD", "drain": drain,
             "gate_id": NETS[gate], "source_id": NETS["VDD"], "drain_id": NETS[drain]}
            for x, y in slots]


class Found:
    def __init__(self, changes=None, active=None):
        devices = []
        for row in range(-1, 3):
            for column in range(-1, 3):
                inner = 0 <= row < 2 and 0 <= column < 2
                kind = {"gate": "VBP", "drain": f"BR{row}"} if inner else {}
                kind.update((changes or {}).get((column, row), {}))
                devices += fake_devices((column, row), **kind)
        self.devices = devices
        self.flat = {name: kdb.Region() for name in rings_check.SITE_LAYERS}


# the centre of the report is the mean of the inner gates
PLACED = {"grid": (2, 2), "pitch": PITCH, "centre": (9500, 5000),
          "units": {f"BR{row}": [(device["x"], device["y"]) for device in Found().devices
                                 if device["drain"] == f"BR{row}"] for row in range(2)}}


def test_fake_ring_good():
    assert rings_check.dummy_ring(Found(), PLACED, ON_VDD) == []


def test_fake_unit_off_the_drawing_refused():
    moved = dict(PLACED, units={"BR0": [(9500.0, 5000.0)]})
    with pytest.raises(rings_check.RingError, match="BR0 in the placement at .* has no gate"):
        rings_check.dummy_ring(Found(), moved, ON_VDD)


@pytest.mark.parametrize("change, text", [
    ({"size": (1005, 6030)}, "outline of (1005, 6030)"),
    ({"l": 6.0}, "L = 6 um"),
    ({"drain": "BR3"}, "has its drain on BR3, not VDD"),
    ({"slots": [(2000, 1000), (7000, 1000), (2000, 4000), (7000, 4300)]}, "away from the slots"),
])
def test_fake_ring_faults_named(change, text):
    reasons = rings_check.dummy_ring(Found({(2, 0): change}), PLACED, ON_VDD)
    assert reasons and all(reason.startswith("site (2, 0)") for reason in reasons)
    assert any(text in reason for reason in reasons), reasons


@pytest.mark.parametrize("values", [[1, 1, 2], [2, 1, 1]])
def test_common_takes_the_majority_either_order(values):
    assert rings_check._common(values, "unit") == 1


def test_common_of_nothing_refused():
    with pytest.raises(rings_check.RingError, match="no active unit"):
        rings_check._common([], "unit")
