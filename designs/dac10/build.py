# ----------------------------------------------------------------------
# build.py
# dac10 leaf cell layouts
# ----------------------------------------------------------------------

import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from transistorgrid import CentroidArray, Device, GuardRing, Router  # noqa: E402
from transistorgrid.array import Site, format_centroids  # noqa: E402
from transistorgrid import draw                          # noqa: E402
from transistorgrid.tech import nm, rule                 # noqa: E402

# ---- sizes (um) ------------------------------------------------------

HERE = os.path.dirname(os.path.abspath(__file__))

with open(os.path.join(HERE, "unit.toml"), "rb") as handle:
    UNIT = tomllib.load(handle)
UNIT_W, UNIT_L = UNIT["w"], UNIT["l"]
CASCODE_W, CASCODE_L, CASCODE_FINGERS = 2.0, 0.5, 2
SWITCH_W, SWITCH_L, SWITCH_FINGERS = 2.0, 0.5, 2

PFET = "pfet_g5v0d10v5"


def diffusion(device, x, y, mirror=False):
    top = y - device.w_nm if mirror else y + device.w_nm
    return draw.kdb.Box(x, min(y, top), x + device.length, max(y, top))


# ---- cs_quarter ------------------------------------------------------

def unit():
    return Device(PFET, w=UNIT_W, l=UNIT_L)


def cs_quarter(layout):
    """Four M1 units as two mirrored rows of two fingers sharing the drain bus."""
    site = Site(unit(), ("D",) * 4)
    return site.draw(layout, ports=True)


# ---- dac10_array -----------------------------------------------------

def dac10_array():
    """63 thermometer branches in quarters and 4 binary bits, ringed and routed."""
    array = CentroidArray(unit=unit(), groups=[16] * 63 + [1, 2, 4, 8], split=4,
                          grid=(16, 16), name="dac10_array")
    array.place()
    report = array.check_centroids()
    GuardRing(array, kind="ntap")
    Router(array).route()
    return array, report


# ---- sw_cell ---------------------------------------------------------

def sw_cell(layout):
    """Cascode M2 in a VDD well under the switch pair M3/M4 in a common-node well."""
    cell = layout.create_cell("sw_cell")
    cascode = Device(PFET, w=CASCODE_W, l=CASCODE_L, fingers=CASCODE_FINGERS)
    switch = Device(PFET, w=SWITCH_W, l=SWITCH_L, fingers=SWITCH_FINGERS)
    metal_space = nm(rule("m1.2"))

    # cascode and its VDD tap below the branch bus
    m2 = cascode.place(cell, 0, 0)
    tap_half = 145
    vdd_y = m2["S"].bottom - metal_space - tap_half
    vdd = draw.tap_strip(cell, 0, cascode.length, vdd_y)
    vdd_well = draw.hv_well(cell, [diffusion(cascode, 0, 0),
                           draw.kdb.Box(0, vdd.bottom - 65, cascode.length, vdd.top + 65)])

    # switch pair in its own well, tap on the common node
    grow = nm(rule("difftap.8hv"))
    tap_reach = -switch.source_bus[0] + 65
    base = vdd_well.top + nm(rule("nwell.8")) + grow + tap_reach
    base = -(-base // 10) * 10
    bar_end = switch.gate_x(switch.fingers - 1) + switch.l_nm
    npc_overhang = nm(rule("licon.15")) - nm(rule("licon.8a"))
    second = bar_end + 2 * npc_overhang + nm(rule("npc.2")) + switch.tab
    second = -(-second // 10) * 10
    m3 = switch.place(cell, 0, base)
    m4 = switch.place(cell, second, base)
    common = draw.tap_strip(cell, 0, second + switch.length, m3["S"].center().y)
    draw.hv_well(cell, [diffusion(switch, 0, base), diffusion(switch, second, base),
                draw.kdb.Box(0, common.bottom - 65, second + switch.length, common.top + 65)])

    # common node riser
    drain = m2["D"]
    draw.box(cell, "met1", drain.left, drain.bottom, drain.right, common.top)

    draw.port(cell, "met1", vdd, "VDD")
    draw.port(cell, "met1", m2["G"], "VBC")
    draw.port(cell, "met1", m2["S"], "BR")
    draw.port(cell, "met1", m3["G"], "SWP")
    draw.port(cell, "met1", m4["G"], "SWN")
    draw.port(cell, "met1", m3["D"], "IOUTP")
    draw.port(cell, "met1", m4["D"], "IOUTN")
    return cell


CELLS = {"cs_quarter": cs_quarter, "sw_cell": sw_cell}
ARRAYS = {"dac10_array": dac10_array}


def main():
    parser = argparse.ArgumentParser(description="write the dac10 layouts")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS) + sorted(ARRAYS))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for name in args.cells:
        path = os.path.join(args.out, f"{name}.gds")
        if name in ARRAYS:
            array, report = ARRAYS[name]()
            exact = sum(1 for entry in report.values() if entry["exact"])
            print(f"{name}: {exact} of {len(report)} group centroids exact")
            lines = format_centroids(report)
            rest = [line for line, entry in zip(lines[1:], report.values()) if not entry["exact"]]
            for line in lines[:1] + rest if rest else []:
                print(f"{name}: {line}")
            array.write_gds(path)
            cell = array.cell
        elif name in CELLS:
            layout = draw.new_layout()
            cell = CELLS[name](layout)
            for other in [c for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
                other.delete()
            layout.write(path)
        else:
            parser.error(f"unknown cell '{name}'")
        area = cell.bbox().width() * cell.bbox().height() / 1e6
        print(f"{name}: {cell.bbox().width() / 1000:.3f} x {cell.bbox().height() / 1000:.3f} um, "
              f"{area:.1f} um2 -> {path}")


if __name__ == "__main__":
    main()
