# ----------------------------------------------------------------------
# test_device.py
# Device drawing and refused inputs
# ----------------------------------------------------------------------

import math
import os
import re

import klayout.db as kdb
import numpy
import pytest

from transistorgrid import Device, DeviceError
from transistorgrid import bins, draw
from transistorgrid.tech import DEVICES, KIT, rule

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


# ---- model bins ------------------------------------------------------

CARD = """\
.model sky130_fd_pr__pfet_g5v0d10v5__model.0 pmos
* DC IV MOS Parameters
+ lmin = {lmin} lmax = 1.0e-04 wmin = 4.2e-07 wmax = 1.0e-4
+ level = 54.0
"""

SUBCIRCUIT = """\
.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {{l}} w = {{w}} nf = {{nf}}
+ delvto = 0

.model phv_model.1 pmos
+ level = 54 lmin = {lmin} lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 1.01E-3 version = 4.5
.ends sky130_fd_pr__pfet_g5v0d10v5
"""

GOOD       = SUBCIRCUIT.format(lmin="5E-7")
PFET_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"


def tightest(name):
    """Tightest W and L limits over both model sets of the kit."""
    sets = bins.model_sets(name)
    return bins.Bin(max(each.limits("l")[0] for each in sets),
                    min(each.limits("l")[1] for each in sets),
                    max(each.limits("w")[0] for each in sets),
                    min(each.limits("w")[1] for each in sets))


def tightest_set(name, term):
    return min(bins.model_sets(name), key=lambda each: each.limits(term)[1])


@pytest.mark.parametrize("name", [PFET, NFET])
@pytest.mark.parametrize("read", [bins.device_bins, bins.continuous_bins])
def test_bin_units(name, read):
    smallest = bins.extent(read(name))
    assert smallest.l_min == pytest.approx(rule("poly.13"))
    assert smallest.w_min == pytest.approx(DEVICES[name]["w_min"])


@pytest.mark.parametrize("name", [PFET, NFET])
def test_continuous_models_set_the_length(name):
    assert tightest_set(name, "l").name == "continuous"
    assert tightest(name).l_max < bins.extent(bins.device_bins(name)).l_max


@pytest.mark.parametrize("name", [PFET, NFET])
def test_largest_bin_accepted(name):
    largest = tightest(name)
    device = Device(name, w=largest.w_max, l=largest.l_max)
    assert (device.w, device.l) == (largest.w_max, largest.l_max)


@pytest.mark.parametrize("name", [PFET, NFET])
@pytest.mark.parametrize("term", ["w", "l"])
def test_above_largest_bin_refused(name, term):
    limit = tightest_set(name, term)
    high = limit.limits(term)[1]
    size = dict(w=1.0, l=1.0)
    size[term] = round(high + 0.005, 3)
    message = (f"{term} = {size[term]} um is above the largest model bin of {high:g} um "
               f"for {name} in the {limit.name} models ({limit.source})")
    with pytest.raises(DeviceError, match=re.escape(message)):
        Device(name, **size)


@pytest.mark.parametrize("name", [PFET, NFET])
def test_just_above_lower_limits_accepted(name):
    smallest = tightest(name)
    w = round(smallest.w_min + 0.005, 3)
    l = round(smallest.l_min + 0.005, 3)
    device = Device(name, w=w, l=l)
    assert (device.w, device.l) == (w, l)


def test_bins_read_once():
    assert bins.device_bins(PFET) is bins.device_bins(PFET)
    assert bins.continuous_bins(PFET) is bins.continuous_bins(PFET)


# ---- discrete model file ---------------------------------------------

def test_missing_model_file(tmp_path):
    with pytest.raises(bins.BinError, match="model file absent.pm3.spice is missing"):
        bins.read(str(tmp_path / "absent.pm3.spice"), PFET_MODEL)


@pytest.mark.parametrize("text, message", [
    ("garbled\n", "no model cards of sky130_fd_pr__pfet_g5v0d10v5"),
    (CARD.format(lmin="{lmin_pfet}"), "line 3: cannot read lmin = {lmin_pfet}"),
    (CARD.format(lmin="-5e-07"), "line 3: lmin = -5e-07 is not a length"),
    (CARD.format(lmin="5e-07 lmin = 6e-07"), "line 3: lmin is given twice"),
    (CARD.format(lmin="2e-04"), "line 1: the card has a minimum at or above its maximum"),
    (CARD.format(lmin="5e-07").replace("wmax = 1.0e-4", ""), "line 1: the card has no wmax"),
])
def test_garbled_model_file(tmp_path, text, message):
    path = tmp_path / "garbled.pm3.spice"
    path.write_text(text)
    with pytest.raises(bins.BinError, match=re.escape(message)):
        bins.read(str(path), PFET_MODEL)


def test_model_file_of_another_device(tmp_path):
    path = tmp_path / "pfet.pm3.spice"
    path.write_text(CARD.format(lmin="5e-07"))
    with pytest.raises(bins.BinError, match="no model cards of sky130_fd_pr__nfet_g5v0d10v5"):
        bins.read(str(path), "sky130_fd_pr__nfet_g5v0d10v5")


def test_good_card_read(tmp_path):
    path = tmp_path / "good.pm3.spice"
    path.write_text(CARD.format(lmin="5e-07"))
    (size,) = bins.read(str(path), PFET_MODEL)
    assert (size.l_min, size.l_max, size.w_min, size.w_max) == (0.5, 100.0, 0.42, 100.0)


# ---- continuous model file -------------------------------------------

def test_missing_continuous_file(tmp_path):
    with pytest.raises(bins.BinError, match="model file models_fet.spice is missing"):
        bins.read_subcircuit(str(tmp_path / "models_fet.spice"), PFET_MODEL)


@pytest.mark.parametrize("text, message", [
    ("garbled\n", "models_fet.spice holds no subcircuit sky130_fd_pr__pfet_g5v0d10v5"),
    (GOOD + GOOD, "lines 1 and 10: subcircuit sky130_fd_pr__pfet_g5v0d10v5 is defined twice"),
    (GOOD.replace(".ends sky130_fd_pr__pfet_g5v0d10v5\n", ""),
     "line 1: subcircuit sky130_fd_pr__pfet_g5v0d10v5 has no .ends"),
    (GOOD.replace(".model", ".subckt inner a b\n.model"),
     "line 6: subcircuit sky130_fd_pr__pfet_g5v0d10v5 holds another subcircuit"),
    (GOOD.replace("Msky130", "*Msky130"),
     "line 1: subcircuit sky130_fd_pr__pfet_g5v0d10v5 holds no MOSFET"),
    (GOOD.replace("d g s b phv_model", "d g"), "line 3: cannot read the model of Msky130"),
    (GOOD.replace("+ delvto = 0", "M2 d g s b nhv_model"),
     "the MOSFETs of subcircuit sky130_fd_pr__pfet_g5v0d10v5 name more than one model"),
    (GOOD.replace("phv_model.1", "nhv_model.1"),
     "holds no model cards of phv_model in subcircuit sky130_fd_pr__pfet_g5v0d10v5"),
    (SUBCIRCUIT.format(lmin="{lmin}"), "line 7: cannot read lmin = {lmin}"),
    (SUBCIRCUIT.format(lmin="0"), "line 7: lmin = 0 is not a length"),
    (GOOD.replace("wmax = 1.01E-3", ""), "line 6: the card has no wmax"),
])
def test_garbled_continuous_file(tmp_path, text, message):
    path = tmp_path / "models_fet.spice"
    path.write_text(text)
    with pytest.raises(bins.BinError, match=re.escape(message)):
        bins.read_subcircuit(str(path), PFET_MODEL)


def test_continuous_cards_of_each_device(tmp_path):
    nfet = (GOOD.replace("pfet", "nfet").replace("phv_model", "nhv_model")
            .replace("lmax = 2.02E-5", "lmax = 1.0E-5"))
    decoy = GOOD.replace("pfet", "nfet").replace("phv_model", "nhvnative_model")
    path = tmp_path / "models_fet.spice"
    path.write_text(decoy.replace("_g5v0d10v5", "_05v0_nvt") + GOOD + nfet)
    (pfet,) = bins.read_subcircuit(str(path), PFET_MODEL)
    (nfet,) = bins.read_subcircuit(str(path), "sky130_fd_pr__nfet_g5v0d10v5")
    assert (pfet.l_min, pfet.l_max, pfet.w_min, pfet.w_max) == (0.5, 20.2, 0.42, 1010.0)
    assert (nfet.l_min, nfet.l_max) == (0.5, 10.0)


# ---- refused kit files -----------------------------------------------

def fake_kit(tmp_path, monkeypatch, discrete=True):
    """A kit under tmp_path with a good discrete file of the pfet, or none."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / KIT).mkdir()
    path = bins.model_file(PFET)
    if discrete:
        os.makedirs(os.path.dirname(path))
        with open(path, "w") as handle:
            handle.write(CARD.format(lmin="5e-07"))
    return path, bins.continuous_file()


def test_device_refused_without_model_file(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, discrete=False)
    with pytest.raises(DeviceError, match="no model bins for pfet_g5v0d10v5: .* is missing"):
        Device(PFET, w=1.0, l=1.0)


def test_device_refused_on_garbled_model_file(tmp_path, monkeypatch):
    discrete, _ = fake_kit(tmp_path, monkeypatch)
    with open(discrete, "w") as handle:
        handle.write(CARD.format(lmin="half"))
    with pytest.raises(DeviceError, match="no model bins for pfet_g5v0d10v5: .* cannot read lmin"):
        Device(PFET, w=1.0, l=1.0)


def test_device_refused_without_continuous_file(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(DeviceError, match="no model bins for pfet_g5v0d10v5: "
                                          "model file models_fet.spice is missing"):
        Device(PFET, w=1.0, l=1.0)


def test_device_refused_on_garbled_continuous_file(tmp_path, monkeypatch):
    _, continuous = fake_kit(tmp_path, monkeypatch)
    os.makedirs(os.path.dirname(continuous))
    with open(continuous, "w") as handle:
        handle.write(SUBCIRCUIT.format(lmin="half"))
    with pytest.raises(DeviceError, match="no model bins for pfet_g5v0d10v5: "
                                          "models_fet.spice line 7: cannot read lmin"):
        Device(PFET, w=1.0, l=1.0)


def test_device_in_fake_kit_takes_the_tighter_set(tmp_path, monkeypatch):
    _, continuous = fake_kit(tmp_path, monkeypatch)
    os.makedirs(os.path.dirname(continuous))
    with open(continuous, "w") as handle:
        handle.write(GOOD)
    assert Device(PFET, w=100.0, l=20.2).l == 20.2
    with pytest.raises(DeviceError, match="l = 20.205 um is above the largest model bin of "
                                          "20.2 um for pfet_g5v0d10v5 in the continuous models"):
        Device(PFET, w=1.0, l=20.205)
    with pytest.raises(DeviceError, match="w = 100.005 um is above the largest model bin of "
                                          "100 um for pfet_g5v0d10v5 in the discrete models"):
        Device(PFET, w=100.005, l=1.0)


# ---- float32 sizes ---------------------------------------------------

@pytest.mark.parametrize("w, l", [(0.42, 6.03), (6.03, 0.5)])
def test_float32_accepted(w, l):
    single = Device(PFET, w=numpy.float32(w), l=numpy.float32(l))
    double = Device(PFET, w=w, l=l)
    assert (single.w_nm, single.l_nm) == (double.w_nm, double.l_nm)
    assert (single.w, single.l) == (w, l)


@pytest.mark.parametrize("kwargs, message", [
    (dict(w=numpy.float32(0.423), l=1.0), "w = 0.423 um: .* off the 5 nm grid"),
    (dict(w=1.0, l=numpy.float32(6.0001)), "l = 6.0001 um: .* off the 5 nm grid"),
    (dict(w=numpy.float32(math.nan), l=1.0), "w must be a finite number"),
    (dict(w=1.0, l=numpy.float32(math.inf)), "l must be a finite number"),
    (dict(w=numpy.bool_(True), l=1.0), "w must be a number"),
])
def test_float32_refused(kwargs, message):
    with pytest.raises(DeviceError, match=message):
        Device(PFET, **kwargs)
