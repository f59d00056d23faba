# ----------------------------------------------------------------------
# test_cells.py
# dac10 leaf cells against their schematics
# ----------------------------------------------------------------------

import os
import re
import sys

import klayout.db as kdb
import pytest

from transistorgrid import draw

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "designs", "dac10"))

import build  # noqa: E402


def schematic(name):
    """Ports and (W, L) of every device in a cell's schematic."""
    path = os.path.join(ROOT, "designs", "dac10", f"{name}.spice")
    ports, sizes = None, []
    for line in open(path):
        words = line.split()
        if words[:2] == [".subckt", name]:
            ports = words[2:]
        elif words and words[0].upper().startswith("X") and "fet_g5v0d10v5" in line:
            values = dict(re.findall(r"(\w+)=([\d.]+)", line))
            sizes.append((float(values["W"]), float(values["L"])))
    return ports, sizes


def drawn(name):
    layout = draw.new_layout()
    cell = build.CELLS[name](layout)
    diff = kdb.Region(cell.begin_shapes_rec(draw.layer_index(layout, "diff")))
    poly = kdb.Region(cell.begin_shapes_rec(draw.layer_index(layout, "poly")))
    gates = [(g.bbox().height() / 1000, g.bbox().width() / 1000)
             for g in (diff & poly).merged().each()]
    texts = []
    for metal in ("met1", "met2", "met3", "met4"):
        index = draw.layer_index(layout, metal + ".label")
        texts += [s.text.string for s in cell.shapes(index).each() if s.is_text()]
    return gates, texts


@pytest.mark.parametrize("name", sorted(build.CELLS))
def test_ports_labelled_on_metal(name):
    ports, _ = schematic(name)
    _, texts = drawn(name)
    assert sorted(texts) == sorted(ports)


# end dummies of the mirrors, which LVS drops as shorted devices
DUMMIES = {"dac10_bias": [(build.UNIT_W, build.UNIT_L)] * 4 + [(build.SINK_W, build.SINK_L)] * 4}


@pytest.mark.parametrize("name", sorted(build.CELLS))
def test_total_gate_area(name):
    _, sizes = schematic(name)
    sizes = sizes + DUMMIES.get(name, [])
    gates, _ = drawn(name)
    assert sum(w * l for w, l in gates) == pytest.approx(sum(w * l for w, l in sizes))
    assert {l for _, l in gates} == {l for _, l in sizes}


def test_quarter_has_four_units_of_the_sized_unit():
    gates, _ = drawn("cs_quarter")
    assert gates == [(build.UNIT_W, build.UNIT_L)] * 4
    _, sizes = schematic("cs_quarter")
    assert sizes == [(build.UNIT_W, build.UNIT_L)] * 4


def test_pelgrom_deck_runs_the_sized_unit():
    deck = open(os.path.join(ROOT, "benches", "pelgrom.sp")).read()
    size = re.search(r"^\.param w=(\S+) l=(\S+)$", deck, re.M)
    assert (float(size.group(1)), float(size.group(2))) == (build.UNIT_W, build.UNIT_L)
