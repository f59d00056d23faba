# ----------------------------------------------------------------------
# test_gradient.py
# gradient command on a built array and on hand cases
# ----------------------------------------------------------------------

import hashlib
import json
import os

import klayout.db as kdb
import pytest

from transistorgrid import CentroidArray, Device, GuardRing, Router
from transistorgrid import gradient
from transistorgrid.array import placement_path
from transistorgrid.extract import LayoutError

from gds_files import copy_gds, later

PFET = "pfet_g5v0d10v5"
DAC = [16] * 63 + [1, 2, 4, 8]
NETS = [f"BR{index}" for index in range(67)]



def routed(router=Router):
    array = CentroidArray(unit=Device(PFET, w=1.005, l=6.03), groups=DAC, grid=(16, 16),
                          name="dac10_array")
    array.place()
    GuardRing(array)
    router(array).route()
    return array


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    array = routed()
    path = str(folder / "dac10_array.gds")
    array.write_gds(path)
    return array, path, gradient.measure(path)


@pytest.fixture
def copy(built, tmp_path):
    """A fresh copy of the built GDS and its placement, in write order."""
    _, path, _ = built
    target = str(tmp_path / "dac10_array.gds")
    return copy_gds(path, target)


# ---- built array against hand figures ----------------------------------

def test_every_unit_rebuilt(built):
    assert built[2]["units"] == 1023


def test_drawn_inl_is_bit0_offset(built):
    # only bit 0 misses the centre; 1 % over 16 rows of sites at 90 degrees
    array, _, figures = built
    dy = array.check_centroids()["BR63"]["offset_um"][1] * 1000
    hand = abs(gradient.GRADIENT * dy / (16 * array.pitch[1]))
    assert figures["gradient_inl_lsb"] == pytest.approx(hand, rel=0.05)
    assert figures["gradient_angle_deg"] == 90


def test_rowfill_inl_against_hand(built):
    hand = gradient.GRADIENT * 1024 / 8
    assert built[2]["rowfill_inl_lsb"] == pytest.approx(hand, rel=0.2)


def test_netlist_with_same_devices_accepted(built, tmp_path):
    _, path, figures = built
    deck = tmp_path / "cells.spice"
    lines = [".subckt dac10_array VDD VBP"]
    lines += [f"X{index} a b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.005 l=6.03"
              for index in range(1296)]
    deck.write_text("\n".join(lines + [".ends"]) + "\n")
    again = gradient.measure(path, netlist=str(deck))
    assert again["gradient_inl_lsb"] == figures["gradient_inl_lsb"]


# ---- refused inputs ----------------------------------------------------

def test_stale_gds_refused(copy):
    later(placement_path(copy), 20)
    with pytest.raises(gradient.GradientError, match="older than its placement"):
        gradient.measure(copy)
    assert gradient.main([copy]) == 1


def test_gds_older_than_an_input_refused(copy, tmp_path):
    source = tmp_path / "build.py"
    source.write_text("\n")
    later(str(source), 60)
    with pytest.raises(LayoutError, match="older than its input"):
        gradient.measure(copy, after=[str(source)])
    assert gradient.main([copy, "--after", str(source)]) == 1


def test_missing_gds_refused(copy):
    os.remove(copy)
    with pytest.raises(gradient.GradientError, match="no GDS"):
        gradient.measure(copy)


def rewrite(gds, change):
    """Edit the placement report of a copy, and keep the GDS the newer file."""
    path = placement_path(gds)
    with open(path) as handle:
        report = json.load(handle)
    change(report)
    with open(path, "w") as handle:
        json.dump(report, handle)
    later(gds, 20)


def test_garbled_gds_refused(copy):
    with open(copy, "w") as handle:
        handle.write("not a stream file\n")
    with open(copy, "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()
    rewrite(copy, lambda report: report.update(gds_sha256=digest))
    with pytest.raises(LayoutError, match="not a readable GDS"):
        gradient.measure(copy)


def test_other_gds_refused(copy):
    array = CentroidArray(unit=Device(PFET, w=1.005, l=6.03), groups=DAC, grid=(16, 16),
                          name="dac10_array")
    other = copy.replace(".gds", "_other.gds")
    array.place().write_gds(other, unrouted=True)
    os.replace(other, copy)
    later(copy, 20)
    with pytest.raises(gradient.GradientError, match="not the GDS written with"):
        gradient.measure(copy)


def test_renamed_top_refused(built, tmp_path):
    array, _, _ = built
    path = str(tmp_path / "dac10_array.gds")
    array.cell.name = "renamed"
    try:
        array.write_gds(path)
    finally:
        array.cell.name = "dac10_array"
    rewrite(path, lambda report: report.update(cell="dac10_array"))
    with pytest.raises(gradient.GradientError, match="top cell is renamed"):
        gradient.measure(path)


def scale_pitch(report):
    report["pitch_nm"] = [value * 2 for value in report["pitch_nm"]]


def shift_centre(report):
    report["centre_nm"][0] += 10


def first_unit_nan(report):
    report["groups"]["BR0"]["units"][0] = [float("nan"), 0.0]


@pytest.mark.parametrize("change, message", [
    (lambda report: report.update(grid=[32, 32]), "grid holds 4096"),
    (scale_pitch, "do not fall 4 to a site"),
    (shift_centre, "drawn grid centre"),
    (lambda report: report.update(groups=dict(sorted(report["groups"].items()))), "in that order"),
])
def test_placement_against_drawing_refused(copy, change, message):
    rewrite(copy, change)
    with pytest.raises(gradient.GradientError, match=message):
        gradient.measure(copy)


@pytest.mark.parametrize("change", [
    first_unit_nan,
    lambda report: report["groups"]["BR0"].update(size=16.7),
    lambda report: report["groups"]["BR0"].update(size=True),
    lambda report: report.update(groups=[]),
    lambda report: report["groups"]["BR0"]["units"].__setitem__(0, [1, 2, 3]),
    lambda report: report.update(pitch_nm=[0, 5730]),
    lambda report: report.update(pitch_nm=[float("nan"), 5730]),
    lambda report: report.update(grid="16 x 16"),
    lambda report: report.update(grid=[16.0, 16]),
    lambda report: report.update(centre_nm=None),
    lambda report: report.pop("gds_sha256"),
    lambda report: report.update(cell=7),
])
def test_placement_fields_refused(copy, change):
    rewrite(copy, change)
    with pytest.raises(gradient.GradientError, match="not a placement report"):
        gradient.measure(copy)


def test_missing_placement_refused(copy):
    os.remove(placement_path(copy))
    with pytest.raises(gradient.GradientError, match="no placement report"):
        gradient.measure(copy)


@pytest.mark.parametrize("text", ["{", "{}", '{"groups": {}, "grid": [16], "pitch_nm": [1, 1], '
                                              '"centre_nm": [0, 0]}'])
def test_garbled_placement_refused(copy, text):
    with open(placement_path(copy), "w") as handle:
        handle.write(text)
    later(copy, 20)
    with pytest.raises(gradient.GradientError, match="not a placement report"):
        gradient.measure(copy)


def test_placement_that_disagrees_refused(copy):
    path = placement_path(copy)
    with open(path) as handle:
        report = json.load(handle)
    first, second = report["groups"]["BR0"]["units"], report["groups"]["BR1"]["units"]
    first[0], second[0] = second[0], first[0]
    with open(path, "w") as handle:
        json.dump(report, handle)
    later(copy, 20)
    with pytest.raises(gradient.GradientError, match="BR0: unit drawn at"):
        gradient.measure(copy)


@pytest.mark.parametrize("body, message", [
    (None, "no netlist"),
    (".subckt dac10_array A\nX1 a b c c sky130_fd_pr__pfet_g5v0d10v5 w=1.005 l=6.03\n",
     "has no .ends"),
    (".subckt dac10_array A\n.ends\n.subckt dac10_array A\n.ends\n", "2 times"),
    (".subckt dac10_array A\nX1 a b c c sky130_fd_pr__pfet_g5v0d10v5 w=1.005 l=6.03 m=2\n.ends\n",
     "m=2"),
    (".subckt dac10_array A\nX1 a b c c sky130_fd_pr__pfet_g5v0d10v5 w=1.005 l=6.03 nf=2\n.ends\n",
     "nf=2"),
    (".subckt other A\n.ends\n", "no subcircuit dac10_array"),
    (".subckt dac10_array A\nR1 A B 1k\n.ends\n", "holds no pfet"),
    (".subckt dac10_array A\nX1 a b c c sky130_fd_pr__pfet_g5v0d10v5 w=1.005\n.ends\n",
     "no w and l"),
    (".subckt dac10_array A\nX1 a b c c sky130_fd_pr__pfet_g5v0d10v5 w=one l=6.03\n.ends\n",
     "no w and l"),
    (".subckt dac10_array A\nX1 a b c c sky130_fd_pr__pfet_g5v0d10v5 w=1.005 l=6.03\n.ends\n",
     "1296 pfet gates and the netlist 1"),
])
def test_netlist_refused(copy, tmp_path, body, message):
    deck = tmp_path / "cells.spice"
    if body is not None:
        deck.write_text(body)
    with pytest.raises(gradient.GradientError, match=message):
        gradient.measure(copy, netlist=str(deck))


def test_netlist_sizes_compared_one_by_one(copy, tmp_path):
    deck = tmp_path / "cells.spice"
    lines = [".subckt dac10_array VDD VBP"]
    lines += [f"X{index} a b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.005 l=6.03"
              for index in range(1295)]
    lines += ["X1295 a b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=6.03", ".ends"]
    deck.write_text("\n".join(lines) + "\n")
    with pytest.raises(gradient.GradientError, match="1000 x 6030 nm in the netlist"):
        gradient.measure(copy, netlist=str(deck))


def test_netlist_case_and_continuation(tmp_path):
    deck = tmp_path / "cells.spice"
    deck.write_text(".SUBCKT DAC10_ARRAY A\nXM1 a b c c SKY130_FD_PR__PFET_G5V0D10V5\n"
                    "+ W=1.005e-6 L=6.03U\n.ENDS\n")
    assert gradient.netlist_units(str(deck), "dac10_array") == [(1005, 6030)]


def test_netlist_lengths():
    assert gradient._length_um("1.005") == 1.005
    assert gradient._length_um("6.03u") == 6.03
    assert gradient._length_um("6.03e-6") == pytest.approx(6.03)
    for text in ("6.03e", "0", "-1", "nan"):
        with pytest.raises(ValueError):
            gradient._length_um(text)


# ---- unit grouping -----------------------------------------------------

def device(source, drain, same=False, gate=3):
    return {"x": 0, "y": 0, "w": 1.0, "l": 1.0, "source": source, "drain": drain,
            "source_id": 1, "drain_id": 1 if same else 2, "gate": "VBP", "gate_id": gate}


def test_branches_grouped_by_drain():
    units = gradient.branches([device("VDD", "BR1"), device("BR0", "VDD"),
                               device(None, None, same=True)], ["BR0", "BR1"])
    assert {net: len(points) for net, points in units.items()} == {"BR0": 1, "BR1": 1}


@pytest.mark.parametrize("ends, message", [
    (("VDD", None), "reaches no branch pin"),
    (("VDD", "VBP"), "reaches no branch pin"),
    (("BR0", "BR1"), "joins 2 branch nets"),
])
def test_branches_refused(ends, message):
    with pytest.raises(gradient.GradientError, match=message):
        gradient.branches([device("VDD", "BR0"), device(*ends)], ["BR0", "BR1"])


def test_unconnected_unit_named_by_its_branch():
    with pytest.raises(gradient.GradientError, match=r"^BR1: unit at \(0.000, 0.000\) um reaches no"):
        gradient.branches([device("VDD", "BR0"), device("VDD", None)], ["BR0", "BR1"],
                          {"BR1": [(0.4, -0.6)]})


def test_unlabelled_array_refused():
    with pytest.raises(gradient.GradientError, match="no unit reaches a branch pin"):
        gradient.branches([device("VDD", None)], ["BR0"])


@pytest.mark.parametrize("gate", [1, 2])
def test_gate_on_source_or_drain_refused(gate):
    with pytest.raises(gradient.GradientError, match="gate on its source or drain"):
        gradient.branches([device("VDD", "BR0", gate=gate)], ["BR0"])


# ---- gradient model by hand --------------------------------------------

def centred(moves):
    """Every unit at the centre except the moved branches (dx, dy in nm)."""
    units = {net: [(0.0, 0.0)] * size for net, size in zip(NETS, DAC)}
    for net, (dx, dy) in moves.items():
        units[net] = [(dx, dy)] * len(units[net])
    return units


def branch0_shift(target, extent):
    # one branch of 16 off by e LSB gives an end-point INL of 1007 e / (1023 + e)
    error = 1023 * target / (1007 - target)
    return error * extent / (16 * gradient.GRADIENT)


@pytest.mark.parametrize("target, above", [(0.101, True), (0.099, False)])
def test_inl_either_side_of_limit(target, above):
    extent = (200000.0, 100000.0)
    units = centred({"BR0": (branch0_shift(target, extent[0]), 0.0)})
    figure = gradient.inl(units, NETS, 0, extent=extent)
    assert figure == pytest.approx(target, rel=1e-9)
    assert (figure > 0.1) is above


@pytest.mark.parametrize("angles", [(0, 90), (90, 0)])
def test_worst_angle_either_order(angles):
    extent = (200000.0, 100000.0)
    units = centred({"BR0": (branch0_shift(0.05, extent[0]), 0.0),
                     "BR1": (0.0, branch0_shift(0.08, extent[1]))})
    figure, angle = gradient.worst_angle(units, NETS, angles, extent=extent)
    assert angle == 90
    assert figure == pytest.approx(gradient.inl(units, NETS, 90, extent=extent))

    swapped = centred({"BR0": (branch0_shift(0.08, extent[0]), 0.0),
                       "BR1": (0.0, branch0_shift(0.05, extent[1]))})
    figure, angle = gradient.worst_angle(swapped, NETS, angles, extent=extent)
    assert angle == 0


def test_no_angles_refused():
    with pytest.raises(gradient.GradientError, match="no gradient angles"):
        gradient.worst_angle(centred({}), NETS, ())


def test_gradient_spans_the_grid_at_45_degrees():
    # corner to corner along 45 degrees: the span is (width + height) / sqrt 2
    units = {"A": [(100.0, 50.0)], "B": [(-100.0, -50.0)]}
    weights = gradient.weights(units, ["A", "B"], 45, extent=(200.0, 100.0))
    assert weights[0] - weights[1] == pytest.approx(gradient.GRADIENT)


# ---- site wiring -------------------------------------------------------

def test_every_site_one_source_net(tmp_path):
    # the well is not a wire here, so each site must join its rows in metal:
    # a site holds one source net beside one net a drain letter
    array = CentroidArray(unit=Device(PFET, w=1.0, l=0.5), groups=[16] * 3 + [1, 2, 4, 8],
                          grid=(4, 4))
    path = str(tmp_path / "small.gds")
    array.place().write_gds(path, unrouted=True)
    _, devices = gradient.extract(path)
    nets = {}
    for device in devices:
        site = (round((device["x"] - array.pitch[0] / 2) / array.pitch[0]),
                round((device["y"] - array.pitch[1] / 2) / array.pitch[1]))
        nets.setdefault(site, set()).update((device["source_id"], device["drain_id"]))
    assert len(nets) == 6 * 6
    for instance in array.cell.each_inst():
        pattern = array.sites[instance.cell.name].pattern
        site = array.site_index(instance.trans.disp)
        assert len(nets[site]) == 1 + len(set(pattern) - {"x"}), (site, pattern)


# ---- routed connectivity -----------------------------------------------

def test_unrouted_array_refused(tmp_path):
    # the drain pads carry met1 labels of their branch, which must not count
    array = CentroidArray(unit=Device(PFET, w=1.005, l=6.03), groups=DAC, grid=(16, 16),
                          name="dac10_array")
    path = str(tmp_path / "dac10_array.gds")
    array.place().write_gds(path, unrouted=True)
    with pytest.raises(gradient.GradientError, match="no unit reaches a branch pin"):
        gradient.measure(path)


class SwappedRouter(Router):
    """Router that takes the drains of two quarter sites in one column to each other's branch."""

    swapped = None

    def _drains(self):
        drains = super()._drains()
        nets = {}
        for net, column, row, _, _ in drains:
            if column == 3:
                nets.setdefault((column, row), set()).add(net)
        quarters = [site for site, found in sorted(nets.items()) if len(found) == 1]
        first = quarters[0]
        second = next(site for site in quarters[1:] if nets[site] != nets[first])
        swap = {first: nets[second].copy().pop(), second: nets[first].copy().pop()}
        SwappedRouter.swapped = sorted(swap.values())
        return [(swap.get((column, row), net), column, row, pad, band)
                for net, column, row, pad, band in drains]


def test_swapped_quarter_drains_named(tmp_path):
    array = routed(SwappedRouter)
    path = str(tmp_path / "dac10_array.gds")
    array.write_gds(path)
    names = "|".join(SwappedRouter.swapped)
    with pytest.raises(gradient.GradientError, match=rf"^({names}): unit drawn at .* is not in the placement"):
        gradient.measure(path)


def test_open_drain_named_by_its_branch(tmp_path):
    array = routed()
    connection = array.routed.connections[0]
    shapes = array.cell.shapes(array.layout.layer(68, 44))
    cuts = kdb.Region(shapes) - kdb.Region(connection["cuts"]["via"])
    shapes.clear()
    shapes.insert(cuts)
    path = str(tmp_path / "dac10_array.gds")
    array.write_gds(path)
    with pytest.raises(gradient.GradientError, match=rf"^{connection['net']}: unit at .* reaches no branch pin"):
        gradient.measure(path)


def test_ring_dummy_on_vbp_left_to_the_ring_check(tmp_path, built):
    from test_rings_check import gate_on_vbp

    array = CentroidArray(unit=Device(PFET, w=1.005, l=6.03), groups=DAC, grid=(16, 16),
                          name="dac10_array")
    array.place()
    gate_on_vbp(array)
    GuardRing(array)
    Router(array).route()
    path = str(tmp_path / "dac10_array.gds")
    array.write_gds(path)
    assert gradient.measure(path)["gradient_inl_lsb"] == built[2]["gradient_inl_lsb"]


def test_swapped_thermometer_pins_named(copy):
    # netgen matched such a layout, so the placement must catch it
    layout = kdb.Layout()
    layout.read(copy)
    top = layout.top_cell()
    index = layout.layer(70, 5)
    names = {"BR3": "BR10", "BR10": "BR3"}
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text.string in names:
            text = shape.text
            text.string = names[text.string]
            shape.text = text
    layout.write(copy)
    with open(copy, "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()
    rewrite(copy, lambda report: report.update(gds_sha256=digest))
    later(copy, 20)
    with pytest.raises(gradient.GradientError, match=r"^(BR3|BR10): unit drawn at .* is not in the placement"):
        gradient.measure(copy)
