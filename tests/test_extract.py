# ----------------------------------------------------------------------
# test_extract.py
# devices and nets read back from drawn GDS
# ----------------------------------------------------------------------

import os

import klayout.db as kdb
import pytest

from transistorgrid import Device, draw
from transistorgrid.extract import Extraction, LayoutError, newer


def write(layout, path):
    layout.write(str(path))
    return str(path)


def crossing(tmp_path):
    """A met3 wire under a met4 wire, each with its own label at the crossing."""
    layout = draw.new_layout()
    cell = layout.create_cell("cross")
    draw.box(cell, "met3", 0, -200, 10000, 200)
    draw.box(cell, "met4", 4800, -5000, 5200, 5000)
    for name, text in (("met4.label", "VDD"), ("met3.label", "BR0")):
        cell.shapes(draw.layer_index(layout, name)).insert(kdb.Text(text, kdb.Trans(5000, 0)))
    return write(layout, tmp_path / "cross.gds")


def test_label_names_its_own_metal_only(tmp_path):
    found = Extraction(crossing(tmp_path), needed=())
    assert found.probe(found.shapes["met3"], (1000, 0))[1] == "BR0"
    assert found.probe(found.shapes["met4"], (5000, 4000))[1] == "VDD"
    assert [name for _, name in found.pin_nets("VDD")] == ["VDD"]


def test_device_terminals_and_outline(tmp_path):
    layout = draw.new_layout()
    device = Device("pfet_g5v0d10v5", w=1.0, l=2.0)
    cell = device.draw(layout)
    found = Extraction(write(layout, tmp_path / "unit.gds"), cell.name,
                       needed=("diff", "poly", "nwell"))
    assert len(found.devices) == 1
    unit = found.devices[0]
    assert (unit["w"], unit["l"]) == pytest.approx((1.0, 2.0))
    assert unit["size"] == (2000, 1000)


def test_missing_cell_refused(tmp_path):
    with pytest.raises(LayoutError, match="has no cell other"):
        Extraction(crossing(tmp_path), "other", needed=())


def test_two_top_cells_refused(tmp_path):
    layout = draw.new_layout()
    for name in ("one", "two"):
        draw.box(layout.create_cell(name), "met1", 0, 0, 100, 100)
    with pytest.raises(LayoutError, match="has 2 top cells"):
        Extraction(write(layout, tmp_path / "two.gds"), needed=())


def test_empty_layer_refused(tmp_path):
    with pytest.raises(LayoutError, match="layer poly of cross holds nothing"):
        Extraction(crossing(tmp_path), needed=("met3", "poly"))


@pytest.mark.parametrize("path", ["", "missing.gds"])
def test_missing_gds_refused(tmp_path, path):
    with pytest.raises(LayoutError, match="no GDS at"):
        Extraction(str(tmp_path / path) if path else path)


def test_garbled_gds_refused(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(LayoutError, match="not a readable GDS"):
        Extraction(str(path))


# ---- build inputs ----------------------------------------------------

def test_newer_than_files_and_folders(tmp_path):
    folder = tmp_path / "library"
    folder.mkdir()
    (folder / "a.py").write_text("\n")
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"")
    stamp = os.path.getmtime(folder / "a.py") + 10
    os.utime(gds, (stamp, stamp))
    newer(str(gds), [str(folder), str(folder / "a.py")])

    os.utime(folder / "a.py", (stamp + 1, stamp + 1))
    with pytest.raises(LayoutError, match="older than its input .*a.py"):
        newer(str(gds), [str(folder)])
    with pytest.raises(LayoutError, match="no input at"):
        newer(str(gds), [str(tmp_path / "nothing")])
