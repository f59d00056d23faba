# ----------------------------------------------------------------------
# build.py
# dac10 leaf cell layouts
# ----------------------------------------------------------------------

import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from transistorgrid import (CentroidArray, Device, GuardRing, Mirror,   # noqa: E402
                            PolyResistor, Router)
from transistorgrid.array import Site, format_centroids  # noqa: E402
from transistorgrid import draw                          # noqa: E402
from transistorgrid.tech import nm, rule                 # noqa: E402

# ---- sizes (um) ------------------------------------------------------

HERE = os.path.dirname(os.path.abspath(__file__))

with open(os.path.join(HERE, "unit.toml"), "rb") as handle:
    UNIT = tomllib.load(handle)
UNIT_W, UNIT_L = UNIT["w"], UNIT["l"]
CASCODE_W, CASCODE_L, CASCODE_FINGERS = 2.0, 0.5, 2
SWITCH_W, SWITCH_L, SWITCH_FINGERS = 1.0, 0.5, 2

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

# cascode and switch (w, l, fingers) of each binary cell, at the current
# density of the thermometer cell; below the least width L grows instead
BINARY = {
    "sw_bit0": ((0.42, 0.84, 1), (0.42, 1.68, 1)),
    "sw_bit1": ((0.5, 0.5, 1), (0.42, 0.84, 1)),
    "sw_bit2": ((1.0, 0.5, 1), (0.5, 0.5, 1)),
    "sw_bit3": ((2.0, 0.5, 1), (1.0, 0.5, 1)),
}


def sw_cell(layout):
    """Cascode M2 in a VDD well under the switch pair M3/M4 in a common-node well."""
    return switch_cell(layout, "sw_cell", (CASCODE_W, CASCODE_L, CASCODE_FINGERS),
                       (SWITCH_W, SWITCH_L, SWITCH_FINGERS))


def binary_cell(name):
    return lambda layout: switch_cell(layout, name, *BINARY[name])


def switch_cell(layout, name, cascode_size, switch_size):
    cell = layout.create_cell(name)
    cascode = Device(PFET, w=cascode_size[0], l=cascode_size[1], fingers=cascode_size[2])
    switch = Device(PFET, w=switch_size[0], l=switch_size[1], fingers=switch_size[2])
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


# ---- dac10_bias ------------------------------------------------------

NFET                = "nfet_g5v0d10v5"
SINK_W, SINK_L      = 5.0, 4.0
SINK_FINGERS        = 4
STACK_W, STACK_L    = 2.0, 0.5
CAP_W, CAP_L        = 10.0, 10.0
VBP_CAPS            = 4
VBC_CAP_ROWS        = 4
VBC_CAP_FINGERS     = 10
RESISTOR_L          = 27.0
RESISTOR_SEGMENTS   = 10

# ND is the one VSS-referred net of the channel, so its trunk stands apart,
# nearest the cells and off the well that the others run over
TRUNKS      = {"ND": -1500, "VBC": -4000, "VBP": -5000, "IREF": -6000}
LINE_PITCH  = 1.5
TRUNK_HALF  = 200
LINE_HALF   = 150
ROW_GAP     = 1200
SINK_GAP    = 3000
SPINE_WIDTH = 1000

PIN_LAYERS = ("nwell.pin", "nwell.label", "sub.pin", "sub.label", "li.pin", "li.label",
              "met1.pin", "met1.label", "met2.pin", "met2.label", "met3.pin", "met3.label",
              "met4.pin", "met4.label")


def put(target, source, pins, rotation, x, y):
    """Copy `source` flat into `target`, turned by `rotation` quarter turns, its box at (x, y)."""
    layout = target.layout()
    turn = draw.kdb.Trans(rotation, False, 0, 0)
    box = source.bbox().transformed(turn)
    trans = draw.kdb.Trans(rotation, False, x - box.left, y - box.bottom)
    skip = {draw.layer_index(layout, name) for name in PIN_LAYERS}
    for index in layout.layer_indexes():
        if index in skip:
            continue
        region = draw.kdb.Region(source.begin_shapes_rec(index))
        if not region.is_empty():
            target.shapes(index).insert(region.transformed(trans))
    boxes = {name: (value[1] if isinstance(value, tuple) else value).transformed(trans)
             for name, value in pins.items()}
    return boxes, source.bbox().transformed(trans)


def via_stack(cell, x, y, top="met3"):
    """Two cuts on each level from met1 up to `top`, with their pads, centred on (x, y)."""
    levels = [("via", "met1", "met2"), ("via2", "met2", "met3"), ("via3", "met3", "met4")]
    for cut, lower, upper in levels:
        draw.cut_pair(cell, cut, x, y)
        for metal in (lower, upper):
            draw.box(cell, metal, x - 200, y - 400, x + 200, y + 400)
        if upper == top:
            break


def trunk_via(cell, x, y):
    """Two via cuts side by side on a 0.64 um met1 trunk, with their met2 pad."""
    draw.cut_pair(cell, "via", x, y, vertical=False)
    for metal in ("met1", "met2"):
        draw.box(cell, metal, x - 320, y - LINE_HALF, x + 320, y + LINE_HALF)


def free_level(cell, x0, x1, low, high, taken):
    """Lowest y in (low, high) where a met2 line from x0 to x1 clears every met2 shape."""
    metal = draw.kdb.Region(cell.shapes(draw.layer_index(cell.layout(), "met2")))
    reach = LINE_HALF + 140 + 10
    y = low + reach
    while y < high - reach:
        probe = draw.kdb.Region(draw.kdb.Box(min(x0, x1), y - reach, max(x0, x1), y + reach))
        if (probe & metal).is_empty() and all(abs(y - other) > 2 * reach + 400 for other in taken):
            return y
        y += 10
    raise ValueError(f"no free met2 level between {low} and {high} nm")


def hline(cell, metal, x0, x1, y):
    return draw.box(cell, metal, x0, y - LINE_HALF, x1, y + LINE_HALF)


def dac10_bias(layout):
    """IREF reference with its RC to VBP, the VBC generator and their decoupling."""
    cell = layout.create_cell("dac10_bias")
    unit_device = unit()

    reference = Mirror(unit=unit_device, ratio=(16, 8), rows=2, diode=0, name="bias_reference",
                       line_pitch=LINE_PITCH)
    sink = Mirror(unit=Device(NFET, w=SINK_W, l=SINK_L), ratio=(SINK_FINGERS, SINK_FINGERS),
                  common_centroid=True, diode=0, name="bias_sink", line_pitch=LINE_PITCH)
    resistor = PolyResistor(l=RESISTOR_L, segments=RESISTOR_SEGMENTS)
    stack_top = Device(PFET, w=UNIT_W, l=UNIT_L, fingers=2)
    stack_bottom = Device(PFET, w=STACK_W, l=STACK_L)
    vbp_cap = Device(PFET, w=CAP_W, l=CAP_L, fingers=VBP_CAPS)
    vbc_cap = Device(PFET, w=CAP_W, l=CAP_L, fingers=VBC_CAP_FINGERS)
    for part in (reference, sink, resistor, stack_top, stack_bottom, vbp_cap, vbc_cap):
        part.draw(layout)

    connections = []          # (net, x, y, pad) of met1 lines to the channel
    upper_connections = []    # (net, x, y, on a mirror trunk) of met2 lines to the channel
    vdd_ends = []             # met1 boxes that the VDD spine must reach

    # sink, turned so its gate and drain trunks face the channel
    pins, box = put(cell, sink.cell, sink.pins, 2, 0, 0)
    taken = []
    for net, name in (("ND", "G"), ("VBC", "D1")):
        pin = pins[name]
        taken.append(free_level(cell, min(TRUNKS.values()), pin.right, pin.bottom, pin.top,
                                taken))
        upper_connections.append((net, pin.center().x, taken[-1], True))
    vss = pins["S"]
    sink_top = box.top

    # reference mirror, the same way round
    base = sink_top + SINK_GAP
    pins, box = put(cell, reference.cell, reference.pins, 2, 0, base)
    taken = []
    for net, name in (("IREF", "G"), ("ND", "D1")):
        pin = pins[name]
        taken.append(free_level(cell, min(TRUNKS.values()), pin.right, pin.bottom, pin.top,
                                taken))
        upper_connections.append((net, pin.center().x, taken[-1], True))
    vdd_ends.append(pins["S"])
    well_parts = [box]

    # resistor, turned so both ends face the channel
    row = box.top + ROW_GAP
    pins, box = put(cell, resistor.cell, resistor.pins, 3, 0, row)
    for net, name in (("IREF", "A"), ("VBP", "B")):
        connections.append((net, pins[name].left, pins[name].center().y, pins[name]))
    well_tie = pins["W"]
    well_parts.append(box)
    device_y = row + 1000
    x = box.right + 2000

    # stack: MB diode, then MA in triode
    bottom = stack_bottom.place(cell, x - stack_bottom.cell.bbox().left, device_y)
    x = bottom["B"].right + 2400
    top = stack_top.place(cell, x - stack_top.cell.bbox().left, device_y)
    well_parts += [bottom["B"], top["B"]]

    gate, drain = bottom["G"], bottom["D"]
    draw.box(cell, "met1", gate.left, gate.bottom, gate.right, device_y + stack_bottom.drain_bus[1])
    draw.box(cell, "met1", gate.left, drain.bottom, drain.right, drain.top)
    riser = draw.box(cell, "met1", gate.left, drain.top, gate.right, drain.top + 1200)
    upper_connections.append(("VBC", riser.center().x, riser.top - 400, False))
    draw.box(cell, "met1", drain.right, drain.bottom, top["G"].right, drain.top)
    draw.box(cell, "met1", top["G"].left, top["G"].bottom, top["G"].right, drain.top)

    # N1 from MB's source to MA's drain over met2
    source = bottom["S"]
    tail = draw.box(cell, "met1", source.left, source.bottom, bottom["B"].right + 700, source.top)
    start = (tail.right - 200, tail.center().y)
    end = (top["D"].center().x, top["D"].center().y)
    draw.box(cell, "met1", end[0] - 200, end[1] - 400, end[0] + 200, end[1] + 400)
    level = device_y + stack_bottom.drain_bus[1] + 300
    for point in (start, end):
        via_stack(cell, *point, top="met2")
    draw.box(cell, "met2", start[0] - 150, start[1], start[0] + 150, level + 150)
    draw.box(cell, "met2", start[0] - 150, level - 150, end[0] + 150, level + 150)
    draw.box(cell, "met2", end[0] - 150, end[1], end[0] + 150, level + 150)
    stack_source = top["S"]
    draw.tap_strip(cell, top["B"].left + 330, top["B"].right - 330, stack_source.center().y)

    # VBP capacitor
    x = top["B"].right + 2400
    pins = vbp_cap.place(cell, x + 330, device_y)
    well_parts.append(pins["B"])
    connections.append(("VBP", pins["G"].left, pins["G"].center().y, pins["G"]))
    draw.tap_strip(cell, pins["B"].left + 330, pins["B"].right - 330, pins["S"].center().y)
    draw.box(cell, "met1", stack_source.left, stack_source.bottom, pins["S"].left, stack_source.top)
    vdd_ends += [pins["S"], pins["D"]]
    row_top = max(pins["B"].top, pins["D"].top, box.top)

    # VBC capacitors, one row each
    for _ in range(VBC_CAP_ROWS):
        device_y = row_top + ROW_GAP + 1000
        pins = vbc_cap.place(cell, 1200, device_y)
        well_parts.append(pins["B"])
        connections.append(("VBC", pins["G"].left, pins["G"].center().y, pins["G"]))
        draw.tap_strip(cell, pins["B"].left + 330, pins["B"].right - 330, pins["S"].center().y)
        vdd_ends += [pins["S"], pins["D"]]
        row_top = pins["D"].top

    # one well over every PMOS part
    well = draw.span(well_parts)
    taps = draw.kdb.Region(cell.shapes(draw.layer_index(layout, "tap")))
    taps &= draw.kdb.Region(well.enlarged(5000, 5000))
    well = (well + taps.bbox().enlarged(330, 330)).enlarged(200, 200)
    # the channel lies over the well too, so its trunks load VDD rather than VSS
    well = draw.kdb.Box(min(TRUNKS.values()) - 1000, max(well.bottom, sink_top + 1000),
                        well.right, well.top)
    for name in ("nwell", "hvi"):
        draw.box(cell, name, well.left, well.bottom, well.right, well.top)

    # the well goes on down under the channel beside the sink, clear of its hvi
    column = draw.kdb.Box(well.left, 0, -SINK_GAP, well.bottom)
    for name in ("nwell", "hvi"):
        draw.box(cell, name, column.left, column.bottom, column.right, column.top)

    # VDD spine on the right
    spine_left = max(end.right for end in vdd_ends) + 600
    spine = draw.box(cell, "met1", spine_left, well.bottom + 400, spine_left + SPINE_WIDTH,
                     row_top)
    for end in vdd_ends:
        draw.box(cell, "met1", end.right - 10, end.bottom, spine_left + 10, end.top)
    tie_y = well_tie.top - 500
    tie = draw.box(cell, "met1", well_tie.left - 60, tie_y - 400, well_tie.right + 60, tie_y + 400)
    via_stack(cell, tie.center().x, tie.center().y, top="met2")
    via_stack(cell, spine.center().x, tie.center().y, top="met2")
    hline(cell, "met2", tie.center().x, spine.center().x, tie.center().y)

    # channel trunks on met3, each only as long as its connections need
    trunk_x = TRUNKS
    levels = {net: [entry[2] for entry in connections + upper_connections if entry[0] == net]
              for net in trunk_x}
    trunks = {net: draw.box(cell, "met3", x - TRUNK_HALF, min(levels[net]) - 400,
                            x + TRUNK_HALF, max(levels[net]) + 400)
              for net, x in trunk_x.items()}
    for net, x, y, pad in connections:
        hline(cell, "met1", trunk_x[net], pad.right, y)
        via_stack(cell, trunk_x[net], y)
    for net, x, y, on_trunk in upper_connections:
        if on_trunk:
            trunk_via(cell, x, y)
        else:
            via_stack(cell, x, y, top="met2")
        hline(cell, "met2", trunk_x[net], x, y)
        via_stack(cell, trunk_x[net], y)

    # ports
    for net in ("VBC", "VBP", "IREF"):
        draw.port(cell, "met3", trunks[net], net)
    draw.port(cell, "met1", spine, "VDD")
    draw.port(cell, "met1", vss, "VSS")
    return cell


CELLS = {"cs_quarter": cs_quarter, "sw_cell": sw_cell, "dac10_bias": dac10_bias}
CELLS.update({name: binary_cell(name) for name in BINARY})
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
