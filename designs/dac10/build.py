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
from transistorgrid.region import BranchCell, SwitchRegion, copy_flat, pins_of  # noqa: E402
from transistorgrid.array import Site, format_centroids  # noqa: E402
from transistorgrid import draw                          # noqa: E402
from transistorgrid.tech import nm, rule                 # noqa: E402

# ---- sizes (um) ------------------------------------------------------

HERE = os.path.dirname(os.path.abspath(__file__))

with open(os.path.join(HERE, "unit.toml"), "rb") as handle:
    UNIT = tomllib.load(handle)
UNIT_W, UNIT_L = UNIT["w"], UNIT["l"]
CASCODE_W, CASCODE_L, CASCODE_FINGERS = 4.0, 1.0, 2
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
    "sw_bit0": ((0.5, 1.0, 1), (0.42, 1.68, 1)),
    "sw_bit1": ((1.0, 1.0, 1), (0.42, 0.84, 1)),
    "sw_bit2": ((2.0, 1.0, 1), (0.5, 0.5, 1)),
    "sw_bit3": ((4.0, 1.0, 1), (1.0, 0.5, 1)),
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

    # met2 landings: every signal port on two via cuts
    draw.port(cell, "met1", vdd, "VDD")
    draw.port(cell, "met2", landing(cell, m2["G"], vertical=True), "VBC")
    draw.port(cell, "met2", landing(cell, m2["S"]), "BR")
    draw.port(cell, "met2", landing(cell, m3["G"]), "SWP")
    draw.port(cell, "met2", landing(cell, m4["G"]), "SWN")
    gate_top = max(m3["G"].top, m4["G"].top)
    for name, drain in (("IOUTP", m3["D"]), ("IOUTN", m4["D"])):
        pad = draw.kdb.Box(drain.left, gate_top + LANDING_GAP, drain.right,
                           gate_top + LANDING_GAP + 2 * LINE_HALF)
        draw.box(cell, "met1", drain.left, drain.bottom, drain.right, pad.top)
        draw.port(cell, "met2", landing(cell, pad), name)
    return cell


LANDING_GAP = 200   # gate pin to drain landing, met1


def landing(cell, pin, vertical=False):
    """Two via cuts centred on a met1 pin, its met1 grown to hold them, and their met2 pad.

    Side by side the pad is 0.64 um long and as high as the pin; one above
    the other it is as wide as the pin and 0.64 um high.
    """
    centre = pin.center()
    draw.cut_pair(cell, "via", centre.x, centre.y, vertical=vertical)
    reach = 320
    if vertical:
        pad = draw.kdb.Box(pin.left, centre.y - reach, pin.right, centre.y + reach)
    else:
        pad = draw.kdb.Box(centre.x - reach, pin.bottom, centre.x + reach, pin.top)
    for metal in ("met1", "met2"):
        draw.box(cell, metal, pad.left, pad.bottom, pad.right, pad.top)
    return pad


# ---- dac10_bias ------------------------------------------------------

NFET                = "nfet_g5v0d10v5"
SINK_W, SINK_L      = 5.0, 4.0
SINK_FINGERS        = 4
STACK_W, STACK_L    = 4.0, 1.0
CAP_W, CAP_L        = 10.0, 10.0
VBP_CAPS            = 4
VBC_CAP_ROWS        = 10
VBP_CAP_ROWS        = 2
VBC_CAP_FINGERS     = 10
RESISTOR_L          = 27.0
RESISTOR_SEGMENTS   = 10
# the IREF sink path asks 1.2 Mohm at the kit's low sheet (res_low, 1700
# ohm/sq) and 125 C
RESISTOR_FLOOR      = 1.2e6
LOW_SHEET           = 1700.0
HOT                 = 125.0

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
    if resistor.resistance_at(HOT, LOW_SHEET) < RESISTOR_FLOOR:
        raise ValueError(f"the VBP resistor falls to {resistor.resistance_at(HOT, LOW_SHEET):.4g} "
                         f"ohm at the low sheet and {HOT:g} C, under {RESISTOR_FLOOR:.4g}")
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

    # VBP and VBC capacitors, one row each
    for net in ["VBP"] * VBP_CAP_ROWS + ["VBC"] * VBC_CAP_ROWS:
        device_y = row_top + ROW_GAP + 1000
        pins = vbc_cap.place(cell, 1200, device_y)
        well_parts.append(pins["B"])
        connections.append((net, pins["G"].left, pins["G"].center().y, pins["G"]))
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
    # the well tie crosses the stack on met3, above the N1 route on met2
    tie_y = well_tie.top - 500
    tie = draw.box(cell, "met1", well_tie.left - 60, tie_y - 400, well_tie.right + 60, tie_y + 400)
    via_stack(cell, tie.center().x, tie.center().y, top="met3")
    via_stack(cell, spine.center().x, tie.center().y, top="met3")
    hline(cell, "met3", tie.center().x, spine.center().x, tie.center().y)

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


# ---- dac10 -----------------------------------------------------------

BIAS_GAP    = 3000    # array nwell to bias nwell, and bias to the ring
VDD_STRAP   = 4000    # met4 VDD strap above the array
PORT        = 500     # port pin length at the cell edge
THERMOMETER = 63


def branch_cells(layout):
    """Switch cell of every branch: 63 thermometer cells, then bits 0 to 3."""
    thermometer = BranchCell(sw_cell(layout))
    bits = [BranchCell(binary_cell(name)(layout)) for name in sorted(BINARY)]
    return [thermometer] * THERMOMETER + bits


def dac10():
    """dac10_array, the switch region below it and dac10_bias on its left, in one cell."""
    array, report = dac10_array()
    layout = array.layout
    top = layout.create_cell("dac10")
    copy_flat(top, array.cell, draw.kdb.Trans())
    frame = array.cell.bbox()
    array_pins = pins_of(array.cell)
    names = array.names()
    pins = [array_pins[net][0][1].center().x for net in names]

    # switch region under the branch pins
    region = SwitchRegion(top, branch_cells(layout), pins, frame.bottom)
    region.build(region.centred())
    bottom = region.bottom

    # bias on the left, mirrored so its trunks face the array
    bias = dac10_bias(layout)
    bias_pins = pins_of(bias)
    box = bias.bbox()
    mirror = draw.kdb.Trans(2, True, 0, 0)
    turned = box.transformed(mirror)
    shift = draw.kdb.Trans(frame.left - BIAS_GAP - turned.right, region.ring.outer.bottom - turned.bottom)
    place = shift * mirror
    copy_flat(top, bias, place)
    pin = {name: (entries[0][0], entries[0][1].transformed(place))
           for name, entries in bias_pins.items()}

    # VBP: bias trunk up beside the array, across to the array pin
    vbp_trunk = pin["VBP"][1]
    vbp_pin = array_pins["VBP"][0][1]
    y = frame.bottom - 600
    x0, x1 = vbp_trunk.center().x, vbp_pin.center().x
    draw.box(top, "met3", vbp_trunk.left, vbp_trunk.top - 10, vbp_trunk.right, y + 400)
    via_stack2(top, x0, y)
    hline(top, "met2", x0, x1, y)
    via_stack2(top, x1, y)
    draw.box(top, "met3", vbp_pin.left, y - 400, vbp_pin.right, frame.bottom + 10)

    # VBC: bias trunk to the spine of the region along the upper row's line
    vbc_trunk = pin["VBC"][1]
    x0, x1 = vbc_trunk.center().x, region.vbc_x
    y = free_y(top, x0 - 400, x1 - 600, region.vbc[0], vbc_trunk.bottom + 400,
               vbc_trunk.top - 400)
    via_stack2(top, x0, y)
    hline(top, "met2", x0, x1, y)
    if y != region.vbc[0]:
        via_stack2(top, x1, y)
        draw.box(top, "met3", x1 - 200, min(y, region.vbc[0]), x1 + 200, max(y, region.vbc[0]))

    # VSS: the sink's source spine down below the bias and over to the ring
    vss = pin["VSS"][1]
    ring = region.ring
    line_y = min(bottom, box.transformed(place).bottom - 2000)
    draw.box(top, "met1", vss.left, line_y - 400, vss.right, vss.top)
    draw.box(top, "met1", vss.left, line_y - 400, ring.metal.left + 800, line_y + 400)
    draw.box(top, "met1", ring.metal.left, line_y - 400, ring.metal.left + 800, ring.centre.bottom)
    bottom = min(bottom, line_y - 400 - PORT)
    draw.port(top, "met1", draw.kdb.Box(vss.left, bottom, vss.right, bottom + PORT), "VSS")
    draw.box(top, "met1", vss.left, bottom, vss.right, line_y)

    # IREF: bias trunk down to the lower edge
    iref = pin["IREF"][1]
    draw.box(top, "met3", iref.left, bottom, iref.right, iref.top)
    draw.port(top, "met3", draw.kdb.Box(iref.left, bottom, iref.right, bottom + PORT), "IREF")

    # VDD: a met4 strap above the array on both spines, one down the left
    spines = sorted((entry[1] for entry in array_pins["VDD"]), key=lambda b: b.left)
    left, right = spines[0], spines[-1]
    strap_top = frame.top + VDD_STRAP
    draw.box(top, "met4", left.left, left.top - 1000, right.right, strap_top)
    centre = (left.left + right.right) // 2
    draw.port(top, "met4", draw.kdb.Box(centre - 2000, strap_top - PORT, centre + 2000, strap_top),
              "VDD")
    feed = draw.box(top, "met4", left.left, region.rails[-1].bottom - 1000, left.right,
                    left.bottom + 1000)
    for rail in region.rails:
        x = rail.left + 300
        via_stack(top, x, rail.center().y, top="met4")
        draw.box(top, "met4", feed.left, rail.center().y - 400, x + 200, rail.center().y + 400)
    plane = region.plane
    via_stack(top, feed.left + 400, plane.bottom + 500, top="met4")
    vdd = pin["VDD"][1]
    y = vdd.center().y
    via_stack(top, vdd.center().x, y, top="met4")
    draw.box(top, "met4", vdd.center().x - 200, y - 400, feed.right, y + 400)

    # ports of the region on the lower edge
    for name, (metal, port) in region.ports.items():
        draw.box(top, metal, port.left, bottom, port.right, port.top)
        draw.port(top, metal, draw.kdb.Box(port.left, bottom, port.right, bottom + PORT), name)
    return top, region, report


def free_y(cell, x0, x1, start, low, high, keep=1000):
    """y nearest `start` within (low, high) where a met2 line with via2 pads from x0 to x1 is clear.

    Any y but `start` itself keeps `keep` from it, so that a via there clears one at `start`.
    """
    layout = cell.layout()
    taken = draw.kdb.Region()
    for name in ("met2", "via2"):
        taken += draw.kdb.Region(cell.shapes(draw.layer_index(layout, name)))
    reach = 400 + 140 + 200
    places = sorted(range(low - low % 10, high + 1, 10), key=lambda y: (abs(y - start), y))
    for y in places:
        if y < low or 0 < abs(y - start) < keep:
            continue
        probe = draw.kdb.Region(draw.kdb.Box(x0, y - reach, x1, y + reach))
        if (probe & taken).is_empty():
            return y
    raise ValueError(f"no free met2 level from {x0} to {x1} nm between {low} and {high} nm")


def via_stack2(cell, x, y):
    """via2 pair between met2 and met3 with their pads, centred on (x, y)."""
    draw.cut_pair(cell, "via2", x, y)
    for metal in ("met2", "met3"):
        draw.box(cell, metal, x - 200, y - 400, x + 200, y + 400)


CELLS = {"cs_quarter": cs_quarter, "sw_cell": sw_cell, "dac10_bias": dac10_bias}
CELLS.update({name: binary_cell(name) for name in BINARY})
ARRAYS = {"dac10_array": dac10_array}


def main():
    parser = argparse.ArgumentParser(description="write the dac10 layouts")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS) + sorted(ARRAYS) + ["dac10"])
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
        elif name == "dac10":
            cell, region, report = dac10()
            lengths = sorted(region.lengths().values())
            outer = region.ring.outer
            print(f"dac10: switch region {outer.width() / 1000:.3f} x {outer.height() / 1000:.3f} um "
                  f"in its ring, {len(region.x)} columns, "
                  f"{1 + max(t for t in region.tracks if t is not None)} fan-out tracks")
            print(f"dac10: branch nets {sum(lengths) / 1000:.1f} um in all, "
                  f"{lengths[0] / 1000:.1f} to {lengths[-1] / 1000:.1f} um each")
            options = draw.kdb.SaveLayoutOptions()
            options.select_cell(cell.cell_index())
            options.no_empty_cells = True
            cell.layout().write(path, options)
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
