# ----------------------------------------------------------------------
# test_region.py
# switch region placer, channel router and tap ring
# ----------------------------------------------------------------------

import os
import sys
from collections import Counter

import klayout.db as kdb
import pytest

from transistorgrid import GuardRing, draw
from transistorgrid.array import ArrayError
from transistorgrid.region import (CLEAR, GAP, PORTS, UPPER_TARGET, WELL_SPACE, WIDTH,
                                   BranchCell, RegionError, SwitchRegion, columns,
                                   copy_flat, fanout)
from transistorgrid.rings import PTAP_SPACE, RING_TAP, TapRing

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "designs", "dac10"))

import build  # noqa: E402

BRANCHES    = 67
COLUMNS     = 34
ARRAY_WIDTH = 263690
GATES       = [f"{net}{branch}" for branch in range(BRANCHES) for net in ("SWP", "SWN")]
TOP_PORTS   = ["VDD", "VSS", "IREF", "IOUTP", "IOUTN"] + GATES


# ---- helpers ---------------------------------------------------------

@pytest.fixture
def layout():
    return draw.new_layout()


def fake_cell(layout, well=kdb.Box(0, 0, 4000, 6000), skip=(), metals=None, stray=()):
    """A cell with one nwell box and the seven branch pins, changed on the way."""
    metals = metals or {}
    cell = layout.create_cell("fake")
    if well is not None:
        draw.box(cell, "nwell", well.left, well.bottom, well.right, well.top)
    for index, name in enumerate(PORTS):
        if name in skip:
            continue
        metal = metals.get(name, "met1" if name == "VDD" else "met2")
        pin = kdb.Box(500, 500 + 700 * index, 1000, 840 + 700 * index)
        draw.box(cell, metal, pin.left, pin.bottom, pin.right, pin.top)
        draw.port(cell, metal, pin, name)
        if name in stray:
            # label moved off its pin
            labels = cell.shapes(draw.layer_index(layout, metal + ".label"))
            label = next(shape for shape in labels.each() if shape.text.string == name)
            label.text = kdb.Text(name, kdb.Trans(2000, pin.center().y))
    return cell


def texts(cell, layer):
    index = draw.layer_index(cell.layout(), layer)
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def touches_edge(box, frame):
    return (box.left == frame.left or box.right == frame.right
            or box.bottom == frame.bottom or box.top == frame.top)


# ---- columns ---------------------------------------------------------

def test_columns_of_the_dac():
    lefts = columns([5220] * BRANCHES)
    assert len(lefts) == COLUMNS
    assert lefts[0] == 0
    assert lefts[1] == 5220 + GAP


@pytest.mark.parametrize("widths", [[3000, 5000, 1000], [5000, 3000, 1000]])
def test_column_as_wide_as_its_wider_well(widths):
    assert columns(widths) == [0, 5000 + GAP]
    assert columns(widths, gap=WELL_SPACE) == [0, 5000 + WELL_SPACE]


@pytest.mark.parametrize("widths, gap", [
    ([],               GAP),
    ([3000, 0],        GAP),
    ([0, 3000],        GAP),
    ([3000, -10],      GAP),
    ([3000, 3000],     WELL_SPACE - 1),
])
def test_columns_refused(widths, gap):
    with pytest.raises(RegionError):
        columns(widths, gap)


# ---- fanout ----------------------------------------------------------

def test_straight_net_needs_no_track():
    assert fanout([0], [0]) == [None]
    assert fanout([0, 5000], [0, 8000]) == [None, 0]


def test_overlapping_jogs_take_different_tracks():
    assert fanout([0, 2000], [5000, 7000]) == [0, 1]
    assert fanout([2000, 0], [7000, 5000]) == [1, 0]


@pytest.mark.parametrize("space, tracks", [(CLEAR, [0, 0]), (CLEAR - 1, [0, 1])])
def test_jogs_share_a_track_from_clear_apart(space, tracks):
    # two jogs come nearest where a enters and b leaves, so b hangs below a
    starts = [2000, 4000 + space]
    ends = [0, 2000 + space]
    assert fanout(starts, ends) == tracks
    assert fanout(starts[::-1], ends[::-1]) == tracks[::-1]


@pytest.mark.parametrize("space, tracks", [(CLEAR - 1, [1, 0]), (CLEAR, [0, 0])])
def test_net_entering_over_an_exit_goes_above(space, tracks):
    # left-edge order alone would put net k, the leftmost, on top
    starts = [0, 3000 + space]
    ends = [3000, 8000]
    assert fanout(starts, ends) == tracks
    assert fanout(starts[::-1], ends[::-1]) == tracks[::-1]


@pytest.mark.parametrize("starts, ends", [
    ([0, CLEAR - 1],  [0, 5000]),
    ([CLEAR - 1, 0],  [5000, 0]),
    ([0, 5000],       [3000, 3000 + CLEAR - 1]),
    ([5000, 0],       [3000 + CLEAR - 1, 3000]),
    ([0, 0],          [0, 5000]),
])
def test_nets_closer_than_clear_refused(starts, ends):
    with pytest.raises(RegionError):
        fanout(starts, ends)


def test_nets_clear_apart_pass():
    assert fanout([0, CLEAR], [0, CLEAR]) == [None, None]
    with pytest.raises(RegionError):
        fanout([0, CLEAR], [0, CLEAR], clear=CLEAR + 10)


@pytest.mark.parametrize("starts, ends", [
    ([0, 5000],   [5000, 0]),
    ([0, 5500],   [5000, 500]),
    ([5500, 0],   [500, 5000]),
])
def test_cycle_refused(starts, ends):
    with pytest.raises(RegionError):
        fanout(starts, ends)


@pytest.mark.parametrize("starts, ends", [([0, 5000], [0]), ([0], [0, 5000]), ([0], [])])
def test_fanout_lengths_must_match(starts, ends):
    with pytest.raises(RegionError):
        fanout(starts, ends)


# ---- branch cell -----------------------------------------------------

@pytest.fixture(scope="module")
def switch_layout():
    return draw.new_layout()


@pytest.fixture(scope="module")
def switch(switch_layout):
    return BranchCell(build.sw_cell(switch_layout))


def test_branch_cell_finds_every_pin(switch):
    assert sorted(switch.pins) == sorted(PORTS)
    assert switch.pins["VDD"][0] == "met1"
    assert {switch.pins[name][0] for name in PORTS if name != "VDD"} == {"met2"}
    assert not switch.well.empty()


def test_fake_cell_accepted(layout):
    assert sorted(BranchCell(fake_cell(layout)).pins) == sorted(PORTS)


@pytest.mark.parametrize("name", PORTS)
def test_missing_pin_refused(layout, name):
    with pytest.raises(RegionError, match=name):
        BranchCell(fake_cell(layout, skip=[name]))


@pytest.mark.parametrize("name", ["VDD", "BR"])
def test_label_off_its_pin_refused(layout, name):
    with pytest.raises(RegionError, match=name):
        BranchCell(fake_cell(layout, stray=[name]))


@pytest.mark.parametrize("metals", [
    {"VDD": "met2"},
    {"SWN": "met1"},
    {"VDD": "met2", "VBC": "met1"},
])
def test_pin_on_wrong_metal_refused(layout, metals):
    with pytest.raises(RegionError, match="met1"):
        BranchCell(fake_cell(layout, metals=metals))


def test_cell_without_nwell_refused(layout):
    with pytest.raises(RegionError, match="nwell"):
        BranchCell(fake_cell(layout, well=None))


# ---- switch region ---------------------------------------------------

def probe_region(layout, cells, pins=None):
    target = layout.create_cell("probe")
    return SwitchRegion(target, cells, pins or list(range(len(cells))), 0)


@pytest.mark.parametrize("count, pins", [(3, [0, 2, 1]), (3, [0, 1]), (2, [0, 1, 2])])
def test_region_refuses_bad_pins(switch, switch_layout, count, pins):
    with pytest.raises(RegionError):
        probe_region(switch_layout, [switch] * count, pins)


def test_targets_follow_offset(switch, switch_layout):
    region = probe_region(switch_layout, [switch] * 3)
    origins, rights, lanes, ends = region.targets(0)
    moved = region.targets(1000)
    assert moved[0] == [x + 1000 for x in origins]
    assert moved[1] == [x + 1000 for x in rights]
    assert moved[3] == [x + 1000 for x in ends]

    # upper row at its well, lower row in the branch lane of its column
    assert ends[0] == region.lefts[0] + UPPER_TARGET
    assert ends[2] == region.lefts[1] + UPPER_TARGET
    assert ends[1] == lanes[0][2]


@pytest.mark.parametrize("shifts", [(-500, 100, 300), (300, -500, 100), (100, 300, -500)])
def test_centred_takes_the_median_jog(switch, switch_layout, shifts):
    ends = probe_region(switch_layout, [switch] * 3).targets(0)[3]
    pins = [end + shift for end, shift in zip(ends, shifts)]
    region = probe_region(switch_layout, [switch] * 3, pins)
    assert region.centred() == 100


WIDE   = kdb.Box(0, 0, 5000, 6000)
OFFSET = kdb.Box(-1000, 0, 3000, 6000)


@pytest.mark.parametrize("wells", [(WIDE, OFFSET, WIDE), (OFFSET, WIDE, WIDE)])
def test_column_wells_keep_the_well_space(layout, wells):
    cells = [BranchCell(fake_cell(layout, well=well)) for well in wells]
    region = probe_region(layout, cells)
    origins, rights, _, _ = region.targets(0)
    next_left = origins[1] + cells[2].well.left
    assert next_left - rights[0] >= WELL_SPACE


def test_small_region_builds(switch, switch_layout):
    ends = probe_region(switch_layout, [switch] * 3).targets(0)[3]
    region = probe_region(switch_layout, [switch] * 3, [end + 40000 for end in ends])
    region.build(region.centred())
    assert region.tracks == [None, None, None]
    assert sorted(region.ports) == sorted(["IOUTP", "IOUTN"] + GATES[:6])
    assert {port.bottom for _, port in region.ports.values()} == {region.bottom}


# ---- tap ring --------------------------------------------------------

def test_tap_ring_closed(layout):
    cell = layout.create_cell("ring")
    TapRing(cell, kdb.Box(0, 0, 10000, 6000))
    for name in ("tap", "met1"):
        region = kdb.Region(cell.shapes(draw.layer_index(cell.layout(), name))).merged()
        assert region.count() == 1
        assert next(region.each()).holes() == 1


def test_tap_ring_unknown_kind_refused(layout):
    with pytest.raises(ArrayError, match="nokit"):
        TapRing(layout.create_cell("ring"), kdb.Box(0, 0, 10000, 6000), kind="nokit")


@pytest.mark.parametrize("inner", [
    kdb.Box(0, 0, 2 * RING_TAP - 1, 5000),
    kdb.Box(0, 0, 5000, 2 * RING_TAP - 1),
    kdb.Box(),
])
def test_tap_ring_inner_box_too_small(layout, inner):
    with pytest.raises(ArrayError):
        TapRing(layout.create_cell("ring"), inner)


def test_tap_ring_least_inner_box(layout):
    cell = layout.create_cell("ring")
    TapRing(cell, kdb.Box(0, 0, 2 * RING_TAP, 2 * RING_TAP))
    metal = kdb.Region(cell.shapes(draw.layer_index(cell.layout(), "met1"))).merged()
    assert next(metal.each()).holes() == 1


@pytest.mark.parametrize("kind, net", [("ptap", "VSS"), ("ntap", "VDD")])
def test_tap_ring_labelled_on_its_metal(layout, kind, net):
    cell = layout.create_cell("ring")
    ring = TapRing(cell, kdb.Box(0, 0, 10000, 6000), kind=kind)
    labels = texts(cell, "met1.label")
    assert [text.string for text in labels] == [net]
    metal = kdb.Region(cell.shapes(draw.layer_index(cell.layout(), "met1")))
    point = kdb.Point(labels[0].x, labels[0].y)
    assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1
    assert ring.net == net


def test_tap_ring_without_label(layout):
    cell = layout.create_cell("ring")
    TapRing(cell, kdb.Box(0, 0, 10000, 6000), label=False)
    assert texts(cell, "met1.label") == []


def test_guard_ring_is_a_tap_ring():
    assert issubclass(GuardRing, TapRing)


# ---- dac10 -----------------------------------------------------------

@pytest.fixture(scope="module")
def dac():
    cell, region, _ = build.dac10()
    return cell, region


def test_every_port_labelled_once(dac):
    cell, _ = dac
    layout = cell.layout()
    found = Counter()
    for index in layout.layer_indexes():
        found.update(shape.text.string for shape in cell.shapes(index).each()
                     if shape.is_text())
    assert found == Counter(TOP_PORTS)
    pins = build.pins_of(cell)
    assert sorted(pins) == sorted(TOP_PORTS)
    assert all(len(entries) == 1 for entries in pins.values())


def test_ports_touch_the_cell_edge(dac):
    cell, _ = dac
    frame = cell.bbox()
    pins = build.pins_of(cell)
    assert [name for name in TOP_PORTS if not touches_edge(pins[name][0][1], frame)] == []


def test_gate_ports_on_the_lower_edge(dac):
    cell, _ = dac
    bottom = cell.bbox().bottom
    pins = build.pins_of(cell)
    assert {pins[name][0][1].bottom for name in GATES} == {bottom}
    assert {pins[name][0][0] for name in GATES} == {"met3"}


def test_branch_wires_one_width(dac):
    _, region = dac
    widths = {branch: {min(box.width(), box.height()) for _, box in region.wires[f"BR{branch}"]}
              for branch in range(BRANCHES)}
    assert widths == {branch: {WIDTH} for branch in range(BRANCHES)}


def test_every_net_reaches_its_own_cell(dac):
    # netgen cannot tell two thermometer branches apart, so a branch or gate
    # wire landing on the wrong cell is only caught here
    _, region = dac
    wrong = []
    for net, pin in [("BR", "BR"), ("SWP", "SWP"), ("SWN", "SWN")]:
        for branch in range(BRANCHES):
            wires = kdb.Region()
            for _, box in region.wires[f"{net}{branch}"]:
                wires.insert(box)
            reached = [other for other in range(BRANCHES)
                       if not (wires & kdb.Region(region.boxes[other][pin][1])).is_empty()]
            if reached != [branch]:
                wrong.append((f"{net}{branch}", reached))
    assert wrong == []


def test_cells_placed_in_columns(dac):
    cell, region = dac
    assert len(region.cells) == BRANCHES
    assert len(region.boxes) == BRANCHES
    assert len(region.x) == COLUMNS

    # two wells a cell inside the ring
    wells = kdb.Region(cell.shapes(draw.layer_index(cell.layout(), "nwell")))
    inside = wells.merged() & kdb.Region(region.ring.inner)
    assert inside.count() == 2 * BRANCHES


def test_ring_holds_every_well(dac):
    _, region = dac
    room = region.ring.inner.enlarged(-PTAP_SPACE, -PTAP_SPACE)
    outside = []
    for branch, member in enumerate(region.cells):
        column, row = divmod(branch, 2)
        trans = kdb.Trans(0, True, region.x[column], region.rows[row])
        if not member.well.transformed(trans).inside(room):
            outside.append(branch)
    assert outside == []


def test_region_no_wider_than_array(dac):
    cell, region = dac
    array = cell.layout().cell("dac10_array").bbox()
    assert array.width() == ARRAY_WIDTH
    assert region.ring.outer.width() <= array.width()
    assert max(region.pins) - min(region.pins) < region.ring.outer.width()


# ---- free_y ----------------------------------------------------------

def blocked(layout, *spans):
    cell = layout.create_cell("free")
    for bottom, top in spans:
        draw.box(cell, "met2", 0, bottom, 1000, top)
    return cell


def test_free_y_keeps_start_when_clear(layout):
    assert build.free_y(blocked(layout), 0, 1000, 0, -5000, 5000) == 0


@pytest.mark.parametrize("spans, expected", [
    ([(-100, 100), (1000, 1500)],    -1000),
    ([(-100, 100), (-1500, -1000)],   1000),
])
def test_free_y_takes_the_nearest_side(layout, spans, expected):
    assert build.free_y(blocked(layout, *spans), 0, 1000, 0, -5000, 5000) == expected


def test_free_y_refuses_a_full_window(layout):
    with pytest.raises(ValueError):
        build.free_y(blocked(layout, (-5000, 5000)), 0, 1000, 0, -3000, 3000)


def test_free_y_window_away_from_start(layout):
    assert build.free_y(blocked(layout), 0, 1000, 0, 5000, 6000) == 5000


# ---- copy_flat -------------------------------------------------------

def test_copy_flat_drops_pins_and_labels(layout):
    source = layout.create_cell("source")
    target = layout.create_cell("target")
    for name in ("met1", "met1.pin", "nwell.pin", "sub.pin", "sub.label", "met2.label"):
        draw.box(source, name, 0, 0, 1000, 500)
    draw.port(source, "met2", kdb.Box(0, 0, 1000, 500), "BR")
    copy_flat(target, source, kdb.Trans(2000, 0))

    kept = [index for index in layout.layer_indexes() if not target.shapes(index).is_empty()]
    assert [layout.get_info(index).datatype for index in kept] == [20]
    metal = target.shapes(draw.layer_index(layout, "met1"))
    assert [shape.bbox() for shape in metal.each()] == [kdb.Box(2000, 0, 3000, 500)]
