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

PFET = "pfet_g5v0d10v5"
SMALL = [16] * 3 + [1, 2, 4, 8]
CELL = "ring_case"


def unit():
    return Device(PFET, w=1.005, l=6.03)


def later(path, seconds=10):
    stamp = os.path.getmtime(path) + seconds
    os.utime(path, (stamp, stamp))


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
    array.write_gds(path)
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


CASES = {
    "good": ({}, 1, 1),
    "met1_gap": ({"routed": met1_gap}, 0, 1),
    "ring_off_vdd": ({"ringed": untie}, 0, 1),
    "dummy_missing": ({"placed": drop_site}, 1, 0),
    "dummy_gate_on_vbp": ({"placed": gate_on_vbp}, 1, 0),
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
    assert reasons[0].startswith("the ring tap is on unnamed net") and reasons[0].endswith(
        "not on the VDD pin")


def test_missing_site_named(cases):
    assert cases["dummy_missing"][1]["dummy_reasons"] == ["site (-1, 1) holds 0 gates, not 4"]


def test_vbp_gates_named(cases):
    reasons = cases["dummy_gate_on_vbp"][1]["dummy_reasons"]
    assert len(reasons) == 4
    assert all(reason.startswith("site (-1, 1), gate at") and
               reason.endswith("has its gate on VBP, not VDD") for reason in reasons)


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
    with open(placement_path(path)) as source, open(placement_path(target), "w") as sink:
        sink.write(source.read())
    with open(path, "rb") as source, open(target, "wb") as sink:
        sink.write(source.read())
    later(target)
    return target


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

    def net_at(self, region, point):
        return self.net


@pytest.mark.parametrize("margin, good", [(330, True), (335, False)])
def test_well_margin_either_side_of_limit(margin, good):
    reasons = rings_check.guard_ring(Drawn(margin=margin))
    assert (reasons == []) is good, reasons


@pytest.mark.parametrize("change, reason", [
    ({"net": "VBP"}, "the ring tap is on VBP, not on the VDD pin"),
    ({"net": None}, "the ring tap is on no net, not on the VDD pin"),
    ({"psdm": True}, "the ring tap is not wholly nsdm, so it is no ntap"),
])
def test_hand_ring_faults(change, reason):
    assert rings_check.guard_ring(Drawn(**change)) == [reason]


def test_ring_outside_the_well_named():
    drawn = Drawn()
    drawn.flat["nwell"] = kdb.Region(kdb.Box(-5000, -5000, 5000, 5000))
    assert rings_check.guard_ring(drawn) == ["the ring tap is not wholly inside the nwell"]


# ---- dummy sites by hand -------------------------------------------------

PITCH = (10000, 5000)
SLOTS = [(2000, 1000), (7000, 1000), (2000, 4000), (7000, 4000)]


def fake_devices(site, gate="VDD", drain="VDD", size=(6030, 1005), slots=SLOTS, l=6.03):
    column, row = site
    return [{"x": column * PITCH[0] + x, "y": row * PITCH[1] + y, "w": 1.005, "l": l,
             "size": size, "gate": gate, "source": "VDD", "drain": drain} for x, y in slots]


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


# the centre of the report is the mean of the inner gates
PLACED = {"grid": (2, 2), "pitch": PITCH, "centre": (9500, 5000),
          "units": {f"BR{row}": [(device["x"], device["y"]) for device in Found().devices
                                 if device["drain"] == f"BR{row}"] for row in range(2)}}


def test_fake_ring_good():
    assert rings_check.dummy_ring(Found(), PLACED) == []


def test_fake_unit_off_the_drawing_refused():
    moved = dict(PLACED, units={"BR0": [(2500.0, 1000.0)]})
    with pytest.raises(rings_check.RingError, match="BR0 in the placement at .* has no gate"):
        rings_check.dummy_ring(Found(), moved)


@pytest.mark.parametrize("change, text", [
    ({"size": (1005, 6030)}, "outline of (1005, 6030)"),
    ({"l": 6.0}, "L = 6 um"),
    ({"drain": "BR3"}, "has its drain on BR3, not VDD"),
    ({"slots": [(2000, 1000), (7000, 1000), (2000, 4000), (7000, 4300)]}, "away from the slots"),
])
def test_fake_ring_faults_named(change, text):
    reasons = rings_check.dummy_ring(Found({(2, 0): change}), PLACED)
    assert reasons and all(reason.startswith("site (2, 0)") for reason in reasons)
    assert any(text in reason for reason in reasons), reasons


@pytest.mark.parametrize("values", [[1, 1, 2], [2, 1, 1]])
def test_common_takes_the_majority_either_order(values):
    assert rings_check._common(values, "unit") == 1


def test_common_of_nothing_refused():
    with pytest.raises(rings_check.RingError, match="no active unit"):
        rings_check._common([], "unit")
