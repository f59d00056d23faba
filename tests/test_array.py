# ----------------------------------------------------------------------
# test_array.py
# CentroidArray placement, centroids and refused inputs
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as kdb
import pytest

from transistorgrid import (ArrayError, CentroidArray, CentroidError, Device, DummyRing,
                            GuardRing, Router)
from transistorgrid import array as placer

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "designs", "dac10"))

import array_netlist  # noqa: E402

PFET = "pfet_g5v0d10v5"
DAC = [16] * 63 + [1, 2, 4, 8]


def small_unit():
    return Device(PFET, w=1.0, l=0.5)


def small_array():
    return CentroidArray(unit=small_unit(), groups=[16] * 3 + [1, 2, 4, 8], grid=(4, 4))


@pytest.fixture(scope="module")
def dac():
    array = CentroidArray(unit=Device(PFET, w=1.005, l=6.03), groups=DAC, grid=(16, 16))
    array.place()
    return array


# ---- small grid by hand ----------------------------------------------

def test_small_grid_centroids_by_hand():
    array = small_array().place()
    report = array.check_centroids(strict=True)
    for net in ("BR0", "BR1", "BR2", "BR4", "BR5", "BR6"):
        assert report[net]["exact"]
        assert report[net]["offset_um"] == (0.0, 0.0)

    # bit 0 is the upper left unit of the site right of and below the centre
    row = Device(PFET, w=1.0, l=0.5, fingers=2)
    pitch_x, pitch_y = array.pitch
    lower_y = row.w_nm / 2
    upper_y = sum(row.drain_bus) - row.w_nm / 2
    dx = pitch_x / 2 - row.pitch / 2
    dy = -pitch_y / 2 + (upper_y - lower_y) / 2
    offset = report["BR3"]["offset_um"]
    assert offset == pytest.approx((dx / 1000, dy / 1000), abs=1e-9)
    assert not report["BR3"]["exact"] and report["BR3"]["ok"]


def test_dac_bit0_offset_in_um(dac):
    offset = dac.check_centroids()["BR63"]["offset_um"]
    assert offset == pytest.approx((4.065, -1.6175), abs=1e-9)


def test_every_branch_rotates_about_the_centre(dac):
    side = dac.side
    for branch, sites in dac._thermo_sites().items():
        dx, dy = 2 * sites[0][0] - (side - 1), 2 * sites[0][1] - (side - 1)
        turned = [((side - 1 + x) // 2, (side - 1 + y) // 2) for x, y in placer.rotations(dx, dy)]
        assert sites == turned


def test_every_site_taken_once(dac):
    assignment = dac.assignment()
    assert len(assignment) == 256
    counts = {}
    for slots in assignment.values():
        for group in slots:
            counts[group] = counts.get(group, 0) + 1
    assert counts.pop(None) == 1
    assert [counts[index] for index in range(67)] == DAC


def test_dac_centroids_exact_but_bit0(dac):
    report = dac.check_centroids(strict=True)
    inexact = [net for net, entry in report.items() if not entry["exact"]]
    assert inexact == ["BR63"]


# ---- switching order -------------------------------------------------

def test_switching_order_small_case():
    # errors of -12, -4, 4 and 12: no order keeps the sum within 8 of zero
    # but -4, 12, -12, 4 (sums -4, 8, -4, 0)
    errors = {(1, 1): -12, (1, 3): -4, (3, 3): 4, (1, 5): 12}
    assert placer.switching_order(errors) == [(1, 3), (1, 5), (1, 1), (3, 3)]


def test_switching_order_follows_target():
    # errors of -5, 9, -7 and 3: about 0 the sums go -5, 4, -3, 0, and
    # about -4 they go -7, -4, -9, 0, both within 5 of the target
    errors = {(1, 1): -5, (1, 3): 9, (1, 5): -7, (1, 7): 3}
    assert placer.switching_order(errors) == [(1, 1), (1, 3), (1, 5), (1, 7)]
    assert placer.switching_order(errors, target=-4) == [(1, 5), (1, 7), (1, 1), (1, 3)]


@pytest.mark.xfail(strict=True, reason="listed miss: the band search takes the largest "
                   "error that fits, which is not always the narrowest order")
def test_switching_order_narrowest_band():
    # errors of 7, 5, 16, 8, -12 and -24 about 1: the order 5, 8, -24, 7,
    # 16, -12 stays within 12, the search returns a band of 13
    errors = {(1, 2 * index + 1): value for index, value in enumerate([7, 5, 16, 8, -12, -24])}
    order = placer.switching_order(errors, target=1)
    running, band = 0, 1
    for key in order:
        running += errors[key]
        band = max(band, abs(running - 1))
    assert band == 12


def test_quadratic_errors_sum_to_zero(dac):
    errors, binary = dac._quadratic_errors()
    assert len(errors) == 63
    assert sum(errors.values()) + binary == 0
    assert binary < 0


def test_switching_order_beats_plain_order(dac):
    errors, binary = dac._quadratic_errors()

    def peak(order):
        running, worst = 0, 0
        for key in order:
            worst = max(worst, abs(running), abs(running + binary))
            running += errors[key]
        return worst

    chosen = placer.switching_order(errors, target=-binary // 2)
    assert peak(chosen) * 5 < peak(placer.orbits(16))
    assert peak(chosen) < peak(placer.switching_order(errors))


# ---- rings and drawing -----------------------------------------------

def test_dummy_ring_added_by_default(dac):
    names = [instance.cell.name for instance in dac.cell.each_inst()]
    assert len(names) == 18 * 18
    assert names.count("cs_dummy") == 18 * 18 - 16 * 16
    assert dac.ring == 1


def test_no_ring_when_told():
    array = small_array().place(dummy_ring=0)
    assert sum(1 for _ in array.cell.each_inst()) == 16
    DummyRing(array, width=2)
    assert sum(1 for _ in array.cell.each_inst()) == 8 * 8


@pytest.mark.parametrize("width", [0, -1, 1.5, True])
def test_ring_width_refused(width):
    array = small_array().place(dummy_ring=0)
    with pytest.raises(ArrayError, match="whole number"):
        DummyRing(array, width=width)


def test_second_ring_and_unplaced_refused():
    with pytest.raises(ArrayError, match="place the array"):
        DummyRing(small_array())
    with pytest.raises(ArrayError, match="already"):
        DummyRing(small_array().place())


def test_one_well_over_every_site(dac):
    well = kdb.Region(dac.cell.begin_shapes_rec(dac.layout.layer(64, 20))).merged()
    assert well.count() == 1


# ---- centroid check on the drawn instances -----------------------------

def test_swapped_instances_seen():
    array = small_array().place()
    first = next(i for i in array.cell.each_inst() if i.property(placer.TAG).startswith("BR1 "))
    second = next(i for i in array.cell.each_inst() if i.property(placer.TAG).startswith("BR2 "))
    first.trans, second.trans = second.trans, first.trans
    report = array.check_centroids()
    assert not report["BR1"]["ok"] and not report["BR2"]["ok"] and report["BR0"]["ok"]
    with pytest.raises(CentroidError, match="BR1, BR2"):
        array.check_centroids(strict=True)


def test_untagged_instance_refused():
    array = small_array().place()
    instance = next(iter(array.cell.each_inst()))
    instance.delete_property(placer.TAG)
    with pytest.raises(ArrayError, match="no group tag"):
        array.check_centroids()


def test_unplaced_refused():
    with pytest.raises(ArrayError, match="place"):
        small_array().check_centroids()
    with pytest.raises(ArrayError, match="place"):
        small_array().write_gds("unused.gds")


def test_placement_written_before_gds(tmp_path):
    path = str(tmp_path / "array.gds")
    small_array().place().write_gds(path, unrouted=True)
    report = placer.placement_path(path)
    assert os.path.getmtime(report) <= os.path.getmtime(path)
    layout = kdb.Layout()
    layout.read(path)
    assert [cell.name for cell in layout.top_cells()] == ["centroid_array"]


# ---- refused inputs --------------------------------------------------

@pytest.mark.parametrize("groups, kwargs, message", [
    ([16] * 62 + [1, 2, 4, 8], {}, "do not fill the grid"),
    ([16] * 63 + [1, 2, 4], {}, "do not fill the grid"),
    ([16] * 63, {}, "do not fill the grid"),
    ([16] * 64 + [1, 2, 4, 8], {}, "grid too small"),
    ([16] * 63 + [1, 2, 4, 8], {"grid": (14, 14)}, "grid too small"),
    ([16] * 63 + [1, 2, 4, 8], {"split": 3}, "split must be 4"),
    ([16] * 63 + [1, 2, 4, 8], {"split": 4.0}, "split must be 4"),
    ([16] * 64, {}, "grid too small: 64 split groups"),
    ([16] * 63 + [8, 4, 2, 1], {}, "in bit order"),
    ([1, 2, 4, 8] + [16] * 63, {}, "in bit order"),
    ([16] * 63 + [1, 2, 4, 8], {"name": "cs_quarter"}, "taken by a site cell"),
    ([16] * 63 + [1, 2, 4, 8], {"name": "cs_site_aabc"}, "taken by a site cell"),
    ([16] * 63 + [1, 2, 4, 8], {"name": ""}, "empty"),
    ([15] * 63 + [1, 2, 4, 8], {}, "cannot be split"),
    ([20] * 63 + [1, 2, 4, 8], {}, "cannot be split"),
    ([16] * 62 + [12, 1, 2, 4, 8], {}, "cannot be split"),
    ([16] * 62 + [16.0, 1, 2, 4, 8], {}, "size 16.0; give a group size as an integer"),
    ([16] * 63 + [1, 2.5, 4, 8], {}, "integer number of units"),
    ([16] * 63 + [True, 2, 4, 8], {}, "integer number of units"),
    ([16] * 63 + [0, 2, 4, 8], {}, "at least one"),
    ([], {}, "no groups"),
    (DAC, {"grid": (16, 14)}, "square"),
    (DAC, {"grid": (15, 15)}, "square"),
    (DAC, {"grid": 16}, "columns, rows"),
    (DAC, {"grid": (16.0, 16)}, "whole numbers"),
])
def test_refused(groups, kwargs, message):
    with pytest.raises(ArrayError, match=message):
        CentroidArray(unit=small_unit(), groups=groups, **kwargs)


def test_unit_refused():
    with pytest.raises(ArrayError, match="Device"):
        CentroidArray(unit="pfet", groups=DAC)
    with pytest.raises(ArrayError, match="one gate"):
        CentroidArray(unit=Device(PFET, w=1.0, l=0.5, fingers=2), groups=DAC)
    with pytest.raises(ArrayError, match="not for nfet_g5v0d10v5"):
        CentroidArray(unit=Device("nfet_g5v0d10v5", w=1.0, l=0.5), groups=DAC)


# ---- schematic ---------------------------------------------------------

def test_schematic_matches_its_generator():
    with open(os.path.join(ROOT, "designs", "dac10", "dac10_array.spice")) as handle:
        assert handle.read() == array_netlist.netlist()


# ---- tolerances --------------------------------------------------------

@pytest.mark.parametrize("past, ok", [(5, False), (-5, True)])
def test_odd_group_tolerance_edge(past, ok):
    # the units move off the lattice too, so the group is judged on its offset alone
    array = small_array().place()
    offset = array.check_centroids()["BR3"]["offset_um"][0] * 1000
    limit = array.pitch[0] / 2
    site = next(i for i in array.cell.each_inst() if "BR3" in i.property(placer.TAG).split())
    site.transform(kdb.Trans(round(limit - offset) + past, 0))
    entry = array.check_centroids()["BR3"]
    assert (abs(entry["offset_um"][0] * 1000) < limit) is ok
    assert not entry["ok"]


def test_moved_site_judged_not_raised():
    array = small_array().place()
    site = next(i for i in array.cell.each_inst() if i.property(placer.TAG).startswith("BR0 "))
    site.transform(kdb.Trans(-5, 0))
    entry = array.check_centroids()["BR0"]
    assert not entry["placed"] and not entry["ok"]


def test_stacked_sites_seen():
    # quarters 0 and 2 moved onto 1 and 3 keep the centroid exact
    array = small_array().place()
    at = {(i.trans.disp.x, i.trans.disp.y): i for i in array.cell.each_inst()}
    quarters = [at[(column * array.pitch[0], row * array.pitch[1])]
                for column, row in array._thermo_sites()[0]]
    quarters[0].trans = quarters[1].trans
    quarters[2].trans = quarters[3].trans
    report = array.check_centroids()
    assert report["BR0"]["exact"] and not report["BR0"]["ok"]
    with pytest.raises(CentroidError, match="BR0"):
        array.check_centroids(strict=True)


def test_turned_site_seen():
    array = small_array().place()
    site = next(i for i in array.cell.each_inst() if i.property(placer.TAG).startswith("BR2 "))
    site.trans = kdb.Trans(2, False, site.trans.disp)
    assert not array.check_centroids()["BR2"]["ok"]


def test_even_group_one_step_off():
    array = small_array().place()
    site = next(i for i in array.cell.each_inst() if i.property(placer.TAG).startswith("BR0 "))
    site.transform(kdb.Trans(5, 0))
    entry = array.check_centroids()["BR0"]
    assert not entry["exact"] and not entry["ok"]


# ---- writing ---------------------------------------------------------

def routed_small():
    array = CentroidArray(unit=Device("pfet_g5v0d10v5", w=1.005, l=6.03),
                          groups=[16] * 3 + [1, 2, 4, 8], grid=(4, 4)).place()
    GuardRing(array)
    Router(array).route()
    return array


def test_unrouted_array_refused_without_asking(tmp_path):
    path = tmp_path / "array.gds"
    with pytest.raises(ArrayError, match="not routed"):
        small_array().place().write_gds(path)
    assert list(tmp_path.iterdir()) == []
    small_array().place().write_gds(path, unrouted=True)
    assert path.is_file()


def test_path_object_and_oasis(tmp_path):
    array = routed_small()
    assert array.write_gds(tmp_path / "array.oas") == str(tmp_path / "array.oas")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "array.oas"))
    assert [cell.name for cell in layout.top_cells()] == ["centroid_array"]
    with open(tmp_path / "array.oas", "rb") as handle:
        assert handle.read(13) == b"%SEMI-OASIS\r\n"


@pytest.mark.parametrize("name", ["array.gdsx", "array", "array.txt"])
def test_other_extensions_refused(tmp_path, name):
    with pytest.raises(ArrayError, match=".gds or .oas"):
        routed_small().write_gds(tmp_path / name)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("path", ["", None, 12])
def test_no_path_refused(path):
    with pytest.raises(ArrayError, match="no layout path"):
        routed_small().write_gds(path)


@pytest.mark.parametrize("folder", ["array.gds", "array.place.json"])
def test_folder_in_the_way_leaves_nothing(tmp_path, folder):
    (tmp_path / folder).mkdir()
    with pytest.raises(ArrayError, match="is a folder"):
        routed_small().write_gds(tmp_path / "array.gds")
    assert sorted(item.name for item in tmp_path.iterdir()) == [folder]


def test_unwritable_folder_leaves_nothing(tmp_path, monkeypatch):
    def refuse(self, path, options):
        raise RuntimeError(f"Unable to open file: {path} (errno=13)")
    monkeypatch.setattr(kdb.Layout, "write", refuse)
    with pytest.raises(ArrayError, match="cannot write .*array.gds: Unable to open file"):
        routed_small().write_gds(tmp_path / "array.gds")
    assert list(tmp_path.iterdir()) == []


def test_summary_and_repr():
    array = small_array()
    assert "not placed" in repr(array)
    array.place()
    assert "(not routed)" in array.summary()
    routed = routed_small()
    assert "routed" in repr(routed)
    assert routed.summary().startswith("centroid_array: ")
    assert routed.summary().endswith(f"{len(routed.groups) + 2} pins")


def test_centroid_report_summary(dac):
    report = dac.check_centroids()
    box = dac.cell.dbbox()
    assert str(report) == (f"centroid_array: {box.width():.3f} x {box.height():.3f} um, "
                           f"{box.width() * box.height():.0f} um2, 67 groups, 0 pins (not routed); "
                           "66 of 67 centroids exact, 1 within tolerance (BR63)")
    assert report == dac.centroids and list(report) == dac.names()


def test_centroid_summary_counts_a_group_off():
    array = small_array().place()
    instance = next(inst for inst in array.cell.each_inst() if "BR1" in inst.property(1))
    instance.transform(kdb.Trans(10, 0))
    assert str(array.check_centroids()).endswith(
        "5 of 7 centroids exact, 1 within tolerance (BR3), 1 off (BR1)")


# ---- module order ----------------------------------------------------

def imported(module):
    import ast
    import transistorgrid
    path = os.path.join(os.path.dirname(transistorgrid.__file__), module + ".py")
    with open(path) as handle:
        tree = ast.parse(handle.read())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found.add(node.module)
    return found


def test_array_imports_no_ring_or_router():
    assert not imported("array") & {"rings", "router"}
    assert "array" in imported("rings")


# ---- netlist of the drawing ------------------------------------------

def test_spice_lists_what_was_drawn():
    array = CentroidArray(unit=Device("pfet_g5v0d10v5", w=2.0, l=12.0),
                          groups=[16] * 3 + [1, 2, 4, 8], grid=(4, 4), name="small").place()
    text = array.spice(["* small"])
    lines = text.splitlines()
    assert lines[0] == "* small"
    assert lines[1] == ".subckt small VDD VBP " + " ".join(f"BR{index}" for index in range(7))
    devices = [line for line in lines if line.startswith("XM")]
    for index, size in enumerate([16] * 3 + [1, 2, 4, 8]):
        group = [line for line in devices if line.startswith(f"XMBR{index}_")]
        assert len(group) == size
        assert all(line.endswith("sky130_fd_pr__pfet_g5v0d10v5 W=2 L=12") for line in group)
    # the dummy ring of 20 sites is left out, the one free slot is not
    assert len(devices) == 3 * 16 + 15 + 1
    assert lines[-1] == ".ends small"


def test_spice_needs_a_placed_array():
    with pytest.raises(ArrayError, match="place"):
        small_array().spice()


def test_write_spice_leaves_nothing_on_failure(tmp_path):
    folder = tmp_path / "netlist.spice"
    folder.mkdir()
    with pytest.raises(ArrayError, match="cannot write"):
        small_array().place().write_spice(folder)
    assert sorted(item.name for item in tmp_path.iterdir()) == ["netlist.spice"]
    path = small_array().place().write_spice(tmp_path / "array.spice")
    with open(path) as handle:
        assert handle.read() == small_array().place().spice()
