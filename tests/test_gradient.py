# ----------------------------------------------------------------------
# test_gradient.py
# gradient command on a built array and on hand cases
# ----------------------------------------------------------------------

import json
import os

import pytest

from transistorgrid import CentroidArray, Device
from transistorgrid import gradient
from transistorgrid.array import placement_path

PFET = "pfet_g5v0d10v5"
DAC = [16] * 63 + [1, 2, 4, 8]
NETS = [f"BR{index}" for index in range(67)]


def later(path, seconds=10):
    stamp = os.path.getmtime(path) + seconds
    os.utime(path, (stamp, stamp))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    array = CentroidArray(unit=Device(PFET, w=1.005, l=6.03), groups=DAC, grid=(16, 16),
                          name="dac10_array")
    path = str(folder / "dac10_array.gds")
    array.place().write_gds(path)
    return array, path, gradient.measure(path)


@pytest.fixture
def copy(built, tmp_path):
    """A fresh copy of the built GDS and its placement, in write order."""
    _, path, _ = built
    target = str(tmp_path / "dac10_array.gds")
    with open(placement_path(path)) as source, open(placement_path(target), "w") as sink:
        sink.write(source.read())
    with open(path, "rb") as source, open(target, "wb") as sink:
        sink.write(source.read())
    later(target)
    return target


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


def test_missing_gds_refused(copy):
    os.remove(copy)
    with pytest.raises(gradient.GradientError, match="no GDS"):
        gradient.measure(copy)


def test_garbled_gds_refused(copy):
    with open(copy, "w") as handle:
        handle.write("not a stream file\n")
    later(copy, 20)
    with pytest.raises(gradient.GradientError, match="not a readable GDS"):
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


def test_netlist_lengths():
    assert gradient._length_um("1.005") == 1.005
    assert gradient._length_um("6.03u") == 6.03
    with pytest.raises(ValueError):
        gradient._length_um("6.03e")


# ---- unit grouping -----------------------------------------------------

def device(source, drain, same=False):
    return {"x": 0, "y": 0, "w": 1.0, "l": 1.0, "source": source, "drain": drain,
            "source_id": 1, "drain_id": 1 if same else 2, "gate": "VBP"}


def test_branches_grouped_by_drain():
    units = gradient.branches([device("VDD", "BR1"), device("BR0", "VDD"),
                               device(None, None, same=True)], ["BR0", "BR1"])
    assert {net: len(points) for net, points in units.items()} == {"BR0": 1, "BR1": 1}


@pytest.mark.parametrize("ends, message", [
    (("VDD", None), "joins 0 branch nets"),
    (("VDD", "VBP"), "joins 0 branch nets"),
    (("BR0", "BR1"), "joins 2 branch nets"),
])
def test_branches_refused(ends, message):
    with pytest.raises(gradient.GradientError, match=message):
        gradient.branches([device(*ends)], ["BR0", "BR1"])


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
