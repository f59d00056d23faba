#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dac10_report.py
# dac10 floorplan, ports and dc figures
# ----------------------------------------------------------------------

import argparse
import csv
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_report                                         # noqa: E402
import dc                                                  # noqa: E402
import headroom                                            # noqa: E402
from bias_report import ReportError, fail, number          # noqa: E402
from rst import commit, paragraph, table                   # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

REPORT    = ROOT / "doc" / "dac10.rst"
PICTURE   = ROOT / "doc" / "dac10.png"
GDS       = ROOT / "build" / "gds"
RUNS      = ROOT / "build" / "dac10_report"
SIGNOFF   = ROOT / "build" / "signoff" / "dac10"
COMMAND   = "make dac10-report"
CORNERS   = ("tt", "ss", "ff", "sf", "fs")
NOMINAL   = "tt"
IREF_UA   = 16.0
WEIGHT_VSD = 1.0
UNITS     = 1023
THERMO    = 63
BITS      = (1, 2, 4, 8)
CELLS     = ("dac10", "dac10_array", "dac10_bias", "sw_cell", "sw_bit0", "sw_bit1", "sw_bit2",
             "sw_bit3")

# a millivolt of VSG moves an M1 unit by about 0.3 %
GM_PER_I  = 3.0

# a thermometer branch is 16 / 1023 of full scale, so the sum of the
# weight bench must meet ifs within half of that, and the supply balance
# within a twentieth of the reference current
SUM_LIMIT     = 0.5 * 16 / UNITS
BALANCE_LIMIT = 0.8

# picture
WIDTH_PX  = 1100
COLOURS   = {(64, 20): 0xb0b0b0, (65, 20): 0x2ca02c, (66, 20): 0xd62728, (68, 20): 0x1f77b4,
             (69, 20): 0xe377c2, (70, 20): 0x17becf, (71, 20): 0xff7f0e}
ROWS      = ("full_scale", "supply_current", "dc_margin")
POINT     = re.compile(r"(\w+)((?: (?:temp|vdd)=\S+)*)")


# ----------------------------------------------------------------------
# signoff run figures
# ----------------------------------------------------------------------

def read_values(path):
    """Rows of a signoff run as {row: {(corner, temp, vdd): value}}; temp or vdd None where not given."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        fail(f"cannot read {path}: {error}; run signoff run signoff/dac10.toml first")
    rows = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            fail(f"{path} has no row, where and value columns")
        for count, line in enumerate(reader, 2):
            if line["row"] not in ROWS:
                continue
            match = POINT.fullmatch(line["where"] or "")
            if not match:
                fail(f"{path} line {count}: '{line['where']}' is not 'CORNER [temp=T] [vdd=V]'")
            at = dict(item.split("=") for item in match.group(2).split())
            key = (match.group(1),) + tuple(
                None if name not in at else number(at[name], f"{path} line {count}")
                for name in ("temp", "vdd"))
            points = rows.setdefault(line["row"], {})
            if key in points:
                fail(f"{path} line {count}: a second value of {line['row']} at {line['where']}")
            points[key] = number(line["value"], f"{path} line {count}")
    for row in ROWS:
        for corner in CORNERS:
            if not any(key[0] == corner for key in rows.get(row, {})):
                fail(f"{path} holds no {row} value at {corner}")
    return rows


def corner_table(rows):
    """One line a corner: ifs range over its points, idd at 3.3 V, smallest margin."""
    lines = []
    for corner in CORNERS:
        ifs = [value for key, value in rows["full_scale"].items() if key[0] == corner]
        idd = [value for key, value in rows["supply_current"].items() if key[0] == corner]
        margin = [value for key, value in rows["dc_margin"].items() if key[0] == corner]
        lines.append({"corner": corner, "ifs_low": min(ifs), "ifs_high": max(ifs),
                      "points": len(ifs), "idd": max(idd), "margin": min(margin)})
    return lines


def parse_points(text, bench):
    """Lines 'BENCH CORNER [temp=T] [vdd=V]: name=number, ...' as {(corner, temp, vdd): figures}."""
    points = {}
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith(f"{bench} "):
            continue
        head, _, tail = line.partition(": ")
        match = POINT.fullmatch(head[len(bench) + 1:])
        if not match or not tail:
            fail(f"signoff output line {count}: '{line}' is not '{bench} CORNER: name=number, ...'")
        at = dict(item.split("=") for item in match.group(2).split())
        key = (match.group(1),) + tuple(None if name not in at else number(at[name], f"line {count}")
                                        for name in ("temp", "vdd"))
        if key in points:
            fail(f"signoff output line {count}: a second line for {key}")
        figures = {}
        for item in tail.split(", "):
            name, equal, value = item.partition("=")
            if not equal or not name.isidentifier():
                fail(f"signoff output line {count}: '{item}' is not name=number")
            figures[name] = number(value, f"line {count}, {name}")
        points[key] = figures
    if not points:
        fail(f"signoff printed no {bench} figures")
    return points


def simulate(signoff, bench, folder):
    command = shlex.split(signoff) + ["sim", bias_report.CONFIG, bench, "--corner", NOMINAL,
                                      "--out", str(folder.relative_to(ROOT))]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        fail(f"{command[0]} is not on the PATH")
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        fail(f"signoff sim {bench} failed with exit status {result.returncode}: {' / '.join(tail)}")
    return parse_points(result.stdout, bench)


# ----------------------------------------------------------------------
# hand checks
# ----------------------------------------------------------------------

def balance(point, bias_ua):
    """VDD current against what leaves through the outputs, the bias and IREF, in uA."""
    expected = point["ifs_ma"] * 1e3 + point["ioutn_ua"] + bias_ua + IREF_UA
    residue = point["idd_ma"] * 1e3 - expected
    if abs(residue) > BALANCE_LIMIT:
        fail(f"idd {point['idd_ma']:.4f} mA misses ifs + ioutn + bias + IREF = "
             f"{expected / 1e3:.4f} mA by {residue:.2f} uA")
    return expected, residue


def against_weight(ifs_ma, array_ma):
    """Relative gap of ifs to the weight bench's sum of branch currents."""
    if array_ma <= 0:
        fail(f"the weight bench summed {array_ma:g} mA of branch current")
    gap = ifs_ma / array_ma - 1
    if abs(gap) > SUM_LIMIT:
        fail(f"ifs {ifs_ma:.4f} mA is {gap * 100:+.2f} % off the weight bench's "
             f"{array_ma:.4f} mA, more than half a thermometer branch")
    return gap


def expected_gap(vsg_dc, vsg_weight, vsd_dc, vsd_weight, conductance):
    """Relative current change of a unit from its VSG and source-drain voltage, by hand.

    `conductance` is the unit's output conductance over its current, per volt.
    """
    return GM_PER_I * (vsg_dc - vsg_weight) + conductance * (vsd_dc - vsd_weight)


def binary_drains(values):
    """Branch net of each bit beside the thermometer mean, and its weight error in LSB.

    The error is the change of the bit's current through the output
    conductance of its M1 units, taken from the replica at that bit's own
    branch net, over one LSB, which is full scale over 1023.
    """
    thermo = [values[f"br{index}"] for index in range(THERMO)]
    mean = sum(thermo) / len(thermo)
    lsb = values["ioutp_dc"] / UNITS
    if lsb <= 0:
        fail("IOUTP carries no current, so there is no LSB")
    bits = []
    for bit, units in enumerate(BITS):
        index = THERMO + bit
        shift = values[f"br{index}"] - mean
        # a higher branch net leaves M1 less source-drain voltage
        error = -units * values[f"gds_m1_{index}"] * shift / lsb
        bits.append({"bit": bit, "units": units, "drain": values[f"br{index}"],
                     "shift_mv": shift * 1e3, "error_lsb": error})
    return mean, (min(thermo), max(thermo)), bits


def own_log(folder):
    path = folder / "spec" / "dc" / f"{NOMINAL}_vdd_3.3" / "run.log"
    try:
        return path.read_text()
    except OSError as error:
        fail(f"cannot read the dc log of {NOMINAL}: {error}")


# ----------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------

def areas():
    import klayout.db as kdb
    found = {}
    for name in CELLS:
        path = GDS / f"{name}.gds"
        if not path.is_file():
            fail(f"no {path.relative_to(ROOT)}; run make gds first")
        layout = kdb.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        box = top.dbbox()
        found[name] = (box.width(), box.height())
    return found


def floorplan():
    top, region, _ = bias_report.build.dac10()
    lengths = sorted(region.lengths().values())
    outer = region.ring.outer
    return {"region": (outer.width() / 1000, outer.height() / 1000),
            "columns": len(region.x),
            "tracks": 1 + max(track for track in region.tracks if track is not None),
            "lengths": [length / 1000 for length in lengths]}


def picture():
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS / "dac10.gds"), True)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if key in COLOURS:
            props.fill_color = props.frame_color = COLOURS[key]
            props.dither_pattern = 0 if key == (64, 20) else 1
        view.set_layer_properties(layers, props)
        layers.next()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH_PX * box.height() / box.width())
    view.save_image_with_options(str(PICTURE), WIDTH_PX, height, 0, 0, 0, box, False)


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

def write_report(context):
    size = context["areas"]
    plan = context["plan"]
    out = [".. " + "-" * 70, ".. dac10.rst", ".. dac10 datasheet start, written by make dac10-report",
           ".. " + "-" * 70, ""]
    title = "dac10"
    out += ["=" * len(title), title, "=" * len(title), ""]
    width, height = size["dac10"]
    out += paragraph(
        "dac10 is the analog core of a 10-bit segmented current-steering DAC with a 1 uA LSB "
        "on a 3.3 V supply, drawn in SKY130 thick-oxide devices. Its 1023 current-source "
        "units of dac10_array feed 63 thermometer branches of 16 units and four binary bits "
        "of 1, 2, 4 and 8 units. Each branch has a cascode and a switch pair in the switch "
        "region below the array, and dac10_bias on the left generates the source gate voltage "
        "VBP and the cascode gate voltage VBC from a 16 uA reference current. Full scale is "
        "1.023 mA into IOUTP with every branch steered there. The block measures "
        f"{width:.2f} um by {height:.2f} um.")
    out += paragraph(
        f"The figures of section 4 come from ``signoff run signoff/dac10.toml`` and the rest from "
        f"``{COMMAND}``, both at commit {context['commit']}. The report reads the values that "
        "the sign-off run left, and runs the dc, headroom and weight benches at tt through "
        "``signoff sim`` for the checks of section 5.")

    # ports
    out += ["1. Ports", "========", ""]
    out += paragraph("The ports of dac10 are listed in the following table. Every port is a pin "
                     "on metal in the top cell, at the cell edge.")
    rows = [["VDD", "supply", "met4, upper edge", "3.3 V nominal, on a strap over the array that "
             "feeds both sides of its grid"],
            ["VSS", "supply", "met1, lower edge", "ground, the substrate ring and the bias sink"],
            ["IREF", "input", "met3, lower edge", "16 uA reference current, sunk by the next stage"],
            ["IOUTP, IOUTN", "output", "met3, lower edge", "differential current outputs"],
            ["SWP0 to SWP66", "input", "met3, lower edge",
             "gate of the switch to IOUTP, low steers the branch to IOUTP"],
            ["SWN0 to SWN66", "input", "met3, lower edge", "gate of the switch to IOUTN"]]
    out += table(["Port", "Direction", "Pin", "Description"], rows, [18, 12, 20, 50], "dac10 ports")
    out += paragraph("Branches 0 to 62 are the thermometer branches and 63 to 66 the bits 0 to 3.")

    # floorplan
    region_w, region_h = plan["region"]
    lengths = plan["lengths"]
    out += ["2. Floorplan", "============", ""]
    out += paragraph(
        f"The layout is shown in the following picture, drawn from the built GDS (nwell grey, "
        "diffusion green, poly red, met1 blue, met2 pink, met3 cyan, met4 orange).")
    out += [".. image:: dac10.png", "   :width: 100%", ""]
    out += paragraph(
        "dac10_array sits at the top with its 67 branch pins on its lower edge. Below it a "
        f"fan-out channel of {plan['tracks']} met2 tracks over a met1 VDD plane brings the "
        f"branch nets to {plan['columns']} columns of switch cells in two rows, branch 2c in "
        "the upper row of column c and 2c + 1 below it. The cells are drawn cascode up. A "
        "branch net of the upper row drops straight onto its cascode source, and one of the "
        "lower row runs down the gap beside its column over a met1 VDD shield. Below each row "
        "the two met2 output trunks run over a met1 VSS shield and join at the right end, and "
        "the gate lines run down on met3 to the lower edge. A ptap ring tied to VSS closes "
        f"around the switch region, which measures {region_w:.2f} um by {region_h:.2f} um in "
        "its ring. dac10_bias is mirrored so that its VBP, VBC and IREF trunks face the array. "
        "VBP runs below the array edge to the array pin, and VBC along each row to every "
        "cascode gate.")
    out += paragraph(
        f"The branch nets from the array pins to the cells measure {sum(lengths):.1f} um in all, "
        f"from {lengths[0]:.1f} um to {lengths[-1]:.1f} um each. The longest are those of the "
        "pins that the array crowds at its ends, where the channel spreads ten pins in about "
        "13 um over five columns of about 37 um.")
    out += paragraph("The cells of dac10 and their sizes are listed in the following table.")
    rows = []
    for name in CELLS:
        w, h = size[name]
        rows.append([name, f"{w:.3f}", f"{h:.3f}", f"{w * h:,.0f}"])
    rows.append(["switch region, in its ring", f"{region_w:.3f}", f"{region_h:.3f}",
                 f"{region_w * region_h:,.0f}"])
    out += table(["Cell", "Width (um)", "Height (um)", "Area (um2)"], rows, [36, 20, 20, 20],
                 "dac10 cell sizes")

    # binary cells
    drains = context["drains"]
    mean, spread, bits = drains
    out += ["3. Binary branches", "==================", ""]
    out += paragraph(
        "The binary cells run their cascode and switch at the current density of the "
        "thermometer cell where the least width allows, and at a longer L below it. Their "
        "branch nets therefore sit near those of the thermometer branches. The following table "
        f"gives the branch net of each bit at {NOMINAL}, 27 C and 3.3 V, from the dc run on the "
        f"rc extraction, beside the mean of the 63 thermometer branch nets ({mean:.4f} V, "
        f"{spread[0]:.4f} V to {spread[1]:.4f} V). The weight error is the change of the bit "
        "current through the output conductance of its M1 units at that voltage, over one LSB.")
    rows = [[f"bit {entry['bit']}", str(entry["units"]), f"{entry['drain']:.4f}",
             f"{entry['shift_mv']:+.1f}", f"{entry['error_lsb']:+.5f}"] for entry in bits]
    out += table(["Branch", "Units", "Branch net (V)", "Against thermometer (mV)",
                  "Weight error (LSB)"], rows, [14, 10, 20, 28, 24], "binary branch nets")

    # corners
    out += ["4. Full scale and supply current", "================================", ""]
    out += paragraph(
        "The dc bench steers every branch to IOUTP, loads IOUTP and IOUTN with 250 ohm each and "
        "sinks IREF with 16 uA in parallel with 62.5 Mohm and 50 fF. The full_scale row is "
        "judged at each corner at 3.0, 3.3 and 3.6 V and at -40, 27 and 125 C, the "
        "supply_current row at 3.3 V and the dc_margin row (the smallest VDS - VDSAT of M1, "
        "the cascode and the on switch over the 67 branches) at the same nine points as full "
        "scale. The figures of the rc extraction of dac10 are listed in the following table.")
    rows = [[line["corner"], f"{line['ifs_low']:.4f} to {line['ifs_high']:.4f}",
             f"{line['idd']:.4f}", f"{line['margin']:.3f}"] for line in context["corners"]]
    out += table(["Corner", "Full scale (mA)", "Supply current at 3.3 V (mA)",
                  "Smallest margin (V)"], rows, [12, 30, 30, 28], "dac10 dc figures")
    out += paragraph(
        "The limits are 0.9207 mA to 1.1253 mA of full scale, at most 1.3 mA of supply current "
        "and a margin of at least 0.1 V.")

    # checks
    check = context["check"]
    out += ["5. Checks", "=========", ""]
    out += paragraph(
        f"At {NOMINAL}, 27 C and 3.3 V the supply current is {check['idd']:.4f} mA. The current "
        f"into IOUTP ({check['ifs']:.4f} mA), the leakage of the off switches into IOUTN "
        f"({check['ioutn']:.3f} uA), the current of dac10_bias from the headroom bench "
        f"({check['bias']:.2f} uA) and IREF (16 uA) add up to {check['expected'] / 1e3:.4f} mA, "
        f"{check['residue']:+.2f} uA away. A missing bias or reference current would show as "
        "16 uA.")
    out += paragraph(
        f"The weight bench holds every branch pin of dac10_array 1.0 V below VDD and sums "
        f"{check['array']:.4f} mA of branch current at a reference VSG of "
        f"{check['weight_vsg']:.4f} V, against a VSG of {check['dc_vsg']:.4f} V of VBP in the dc "
        f"run. Full scale is {check['gap'] * 100:+.2f} % off that sum, where a thermometer branch "
        "counted twice or left out would move it by 1.56 %. By hand, 0.3 % a millivolt of VSG "
        f"and an output conductance of {check['conductance'] * 100:.2f} % a volt of M1 (from "
        f"the replica of branch 0) over the {check['vsd'] - WEIGHT_VSD:+.3f} V by which the "
        f"branch nets of the dc run ({check['vsd']:.3f} V below VDD) differ from the weight "
        f"bench's give {check['hand'] * 100:+.2f} %.")
    REPORT.write_text("\n".join(out).rstrip() + "\n")


# ----------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------

def measure(signoff):
    values = read_values(SIGNOFF / "spec" / "values.csv")
    folder = RUNS / "dc"
    points = simulate(signoff, "dc", folder)
    own = points.get((NOMINAL, None, 3.3))
    if own is None:
        fail(f"signoff printed no dc figures at the own point of {NOMINAL}")
    text = own_log(folder)
    raw = dc.read(text)
    raw_needed = [f"gds_m1_{index}" for index in [0] + list(range(THERMO, THERMO + len(BITS)))]
    raw.update(headroom.read(text, raw_needed))

    bias = simulate(signoff, "headroom", RUNS / "headroom")
    weight = simulate(signoff, "weight", RUNS / "weight")
    weight = weight.get((NOMINAL, None, None))
    if weight is None or not {"array_current_ma", "reference_vsg_v"} <= set(weight):
        fail(f"the weight bench printed no array current and reference VSG at {NOMINAL}")

    bias_ua = bias[(NOMINAL, None, None)]["ibias_ua"]
    expected, residue = balance(own, bias_ua)
    gap = against_weight(own["ifs_ma"], weight["array_current_ma"])
    branches = [raw[f"br{index}"] for index in range(THERMO)]
    vsd = raw["vdd"] - sum(branches) / len(branches)
    conductance = raw["gds_m1_0"] / (raw["ioutp_dc"] / UNITS)
    hand = expected_gap(own["vsg_v"], weight["reference_vsg_v"], vsd, WEIGHT_VSD, conductance)
    if abs(gap - hand) > SUM_LIMIT:
        fail(f"ifs is {gap * 100:+.2f} % off the weight bench, against {hand * 100:+.2f} % by hand")
    check = {"idd": own["idd_ma"], "ifs": own["ifs_ma"], "ioutn": own["ioutn_ua"], "bias": bias_ua,
             "expected": expected, "residue": residue, "array": weight["array_current_ma"],
             "weight_vsg": weight["reference_vsg_v"], "dc_vsg": own["vsg_v"], "gap": gap,
             "vsd": vsd, "conductance": conductance, "hand": hand}
    picture()
    return {"areas": areas(), "plan": floorplan(), "corners": corner_table(values),
            "drains": binary_drains(raw), "check": check,
            "commit": commit(ROOT, [REPORT, PICTURE], fail)}


def main():
    parser = argparse.ArgumentParser(description="dac10 floorplan, ports and dc figures")
    parser.add_argument("--signoff", default="signoff", help="signoff command")
    args = parser.parse_args()
    try:
        context = measure(args.signoff)
        write_report(context)
    except (ReportError, headroom.HeadroomError) as error:
        print(f"dac10_report: {error}", file=sys.stderr)
        return 1
    check = context["check"]
    print(f"dac10_report: ifs {check['ifs']:.4f} mA against {check['array']:.4f} mA of branch "
          f"current ({check['gap'] * 100:+.2f} %); idd {check['idd']:.4f} mA, "
          f"{check['residue']:+.2f} uA off the balance")
    print(f"dac10_report: wrote {REPORT.relative_to(ROOT)} and {PICTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
