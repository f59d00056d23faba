#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dac10_report.py
# dac10 floorplan, ports and dc figures
# ----------------------------------------------------------------------

import argparse
import cmath
import csv
import hashlib
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_report                                         # noqa: E402
import dc                                                  # noqa: E402
import headroom                                            # noqa: E402
from bias_report import ReportError, fail, number          # noqa: E402
from rst import commit, paragraph, table                   # noqa: E402
from transistorgrid import ngspice                         # noqa: E402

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
ROWS      = ("full_scale", "supply_current", "dc_margin", "psrr")
EXTRA_ROWS = ("bias_start",)
SWEEP_PNG = ROOT / "doc" / "dac10_psrr.png"
PSRR_MIN  = 46.0
SWEEP_POINTS = 41
OFFGATE   = ROOT / "benches" / "offgate_ripple.sp"
# the one-branch probe of the off-gate path, scaled by the branch count and
# with the extracted wiring from the high gates added, must meet the
# core's within these ratios
OFFGATE_RATIO = (0.8, 1.25)
FREQUENCY = 1e6
HIGH_GATE = re.compile(r"SWN\d+(__|$)")
GATE_VICTIM = re.compile(r"(IOUTP|xsw\d+_cn)(__|$)")

# psrr of the rc extraction at tt, ss, ff, sf and fs, from signoff sim
# signoff/dac10.toml psrr, attempts 1 to 3 on trees of commit e8c9576 with
# each change made, attempt 4 at commit cf00b81
ATTEMPTS = (
    ("none, the layout of commit e8c9576", (41.21, 40.72, 41.70, 41.83, 40.09)),
    ("1. cascode L = 1 um at the same W/L a finger, in every cell and in MB",
     (43.57, 42.91, 44.12, 43.81, 42.91)),
    ("2. as 1, with the VBC decoupling doubled to 80 capacitors", (46.23, 45.75, 46.58, 46.05, 45.94)),
    ("3. as 2, with 44 VBP capacitors and the VBP resistor cut to 7 segments (1.39 Mohm)",
     (47.69, 47.26, 48.00, 47.54, 47.46)),
    ("4. as 2, with 24 VBP capacitors on the 10-segment resistor and 100 VBC capacitors",
     (47.73, 47.33, 48.02, 47.47, 47.58)),
)

# paths of plan section 3.6 that a rerun can take out, with their budget
# in % of full scale a volt
PATHS = (("gate", "off switch gates held at VDD by the drivers", 0.11),
         ("bias", "VBP and VBC ripple against VDD, both taken ideal", None),
         ("vbp", "VBP ripple against VDD", 0.03),
         ("vbc", "VBC ripple against VDD, through the branch nets", None),
         ("sink", "IREF sink, 62.5 Mohm and 50 fF", 0.02),
         ("brcap", "branch-net wire capacitance to VSS", 0.04))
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
            if line["row"] not in ROWS + EXTRA_ROWS:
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


def check_inputs(path, root=ROOT):
    """Fail unless every input that the sign-off run hashed still has that content."""
    try:
        inputs = json.loads(Path(path).read_text())["inputs"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"cannot read the inputs of the sign-off run from {path}: {error}")
    if not inputs:
        fail(f"{path} lists no inputs")
    for name, digest in inputs.items():
        try:
            data = (root / name).read_bytes()
        except OSError:
            fail(f"{name}, an input of the sign-off run, is gone")
        if hashlib.sha256(data).hexdigest() != digest:
            fail(f"{name} has changed since the sign-off run; run it again")
    return len(inputs)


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


def simulate(signoff, bench, folder):
    return bias_report.run_sim(signoff, bench, [NOMINAL], folder)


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
# supply rejection paths
# ----------------------------------------------------------------------

def replace_once(text, old, new, what):
    if text.count(old) != 1:
        fail(f"the psrr deck has {text.count(old)} places for {what}, not one")
    return text.replace(old, new)


def variant(name, deck, cells, op):
    """Deck and netlist of the psrr run with one path taken out."""
    if name == "gate":
        # the high gates move to a quiet source at the same level
        line = re.search(r"^XDUT .*?(?=^VSINK)", deck, re.M | re.S)
        if not line:
            fail("the psrr deck has no XDUT line")
        quiet = line.group(0).replace(" vsup", " vhigh").replace("XDUT vhigh", "XDUT vsup", 1)
        deck = deck.replace(line.group(0), "VHIGH    vhigh  0      DC {vdd}\n" + quiet)
    elif name in ("bias", "vbp", "vbc"):
        forced = []
        if name in ("bias", "vbp"):
            forced.append(f"VFVBP    vsup   xdut.vbp DC {op['vdd'] - op['vbp']:.6f}")
        if name in ("bias", "vbc"):
            forced.append(f"VFVBC    vsup   xdut.vbc DC {op['vdd'] - op['vbc']:.6f}")
        deck = replace_once(deck, "VSINK ", "\n".join(forced) + "\nVSINK ", "the forced biases")
    elif name == "sink":
        deck = replace_once(deck, "RSINK    sink   0      62.5Meg\n", "", "the sink resistor")
        deck = replace_once(deck, "CSINK    sink   0      50f\n", "", "the sink capacitor")
    elif name == "brcap":
        kept = [line for line in cells.splitlines()
                if not re.match(r"C\S* (VSS br\d+__\S+|br\d+__\S+ VSS) ", line)]
        if len(kept) == len(cells.splitlines()):
            fail("the extracted dac10 has no branch-net capacitance to VSS")
        cells = "\n".join(kept) + "\n"
    else:
        fail(f"no psrr variant {name}")
    return deck, cells


PROBE = ('echo "RAW vdd $&v(vsup)"\necho "RAW vbp $&v(xdut.vbp)"\necho "RAW vbc $&v(xdut.vbc)"\n'
         'echo "RAW ifs $&i(VOUTP)"')


def run_deck(folder, deck, cells):
    """Log text of the deck run as run.sp in `folder` beside its cells.spice."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    try:
        return ngspice.run(folder, deck, name="run").read_text()
    except ngspice.NgspiceError as error:
        raise ReportError(f"{folder.relative_to(ROOT)}: {error}") from None


def phasor(values):
    return complex(values["ripple_re"], values["ripple_im"])


def paths(folder):
    """Ripple of IOUTP with each path taken out, and each path as the difference."""
    deck = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    deck = replace_once(deck, 'echo "RAW ifs $&i(VOUTP)"', PROBE, "the operating point probes")
    needed = ("vdd", "vbp", "vbc", "ifs", "ripple_re", "ripple_im")
    full = headroom.read(run_deck(RUNS / "paths" / "full", deck, cells), needed)

    def one(name):
        text, netlist = variant(name, deck, cells, full)
        return name, headroom.read(run_deck(RUNS / "paths" / name, text, netlist), needed)
    with ThreadPoolExecutor(max(1, len(os.sched_getaffinity(0)))) as pool:
        rest = dict(pool.map(one, [name for name, _, _ in PATHS]))
    scale = 100 / abs(full["ifs"])
    whole = phasor(full)
    table = []
    for name, what, budget in PATHS:
        path = whole - phasor(rest[name])
        # share along the whole ripple: negative where a path cancels
        along = abs(path) * math.cos(cmath.phase(path) - cmath.phase(whole))
        table.append({"name": name, "what": what, "budget": budget, "left": abs(phasor(rest[name])) * scale,
                      "size": abs(path) * scale, "along": along * scale, "phasor": path})
    return full, whole * scale, table


def offgate(widths):
    """Off-gate path of one branch of benches/offgate_ripple.sp at today's sizes, in A a volt."""
    text = OFFGATE.read_text()
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", ""))
    (cascode_w, cascode_l), (switch_w, switch_l) = widths
    for device, size in (("XM2       common vbc  mid     vdd    sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5",
                          f"XM2       common vbc  mid     vdd    sky130_fd_pr__pfet_g5v0d10v5 "
                          f"W={cascode_w:g} L={cascode_l:g}"),
                         ("XM3       ioutp  swp  common  common sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5",
                          f"XM3       ioutp  swp  common  common sky130_fd_pr__pfet_g5v0d10v5 "
                          f"W={switch_w:g} L={switch_l:g}"),
                         ("XM4       ioutn  swn  common  common sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5",
                          f"XM4       ioutn  swn  common  common sky130_fd_pr__pfet_g5v0d10v5 "
                          f"W={switch_w:g} L={switch_l:g}")):
        text = replace_once(text, device, size, "a branch device")
    folder = RUNS / "offgate"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = ngspice.run(folder, text, name="offgate")
        found = ngspice.values(log.read_text(), ["mag(iout_difference)"], where="offgate.log")
    except ngspice.NgspiceError as error:
        raise ReportError(f"benches/offgate_ripple.sp: {error}") from None
    return found["mag(iout_difference)"]


def gate_wiring(cells):
    """Wiring capacitance of the extracted block from the high gates to IOUTP and the common nodes."""
    total = 0.0
    for line in cells.splitlines():
        words = line.split()
        if len(words) < 4 or not line.startswith("C"):
            continue
        first, second = words[1], words[2]
        if (HIGH_GATE.match(first) and GATE_VICTIM.match(second)) or \
                (HIGH_GATE.match(second) and GATE_VICTIM.match(first)):
            total += number(words[3], f"capacitor {words[0]}")
    return total


def compare_offgate(core, branch, branches, wiring):
    """Ratio of the core's off-gate path to the probe's branches plus the gate wiring's current."""
    expected = branch * branches + 2 * math.pi * FREQUENCY * wiring
    ratio = core / expected
    if not OFFGATE_RATIO[0] <= ratio <= OFFGATE_RATIO[1]:
        fail(f"the off-gate path of the core ({core * 1e9:.1f} nA) is {ratio:.2f} times one branch "
             f"of the probe ({branch * 1e9:.2f} nA) scaled by {branches:g} with "
             f"{wiring * 1e15:.1f} fF of gate wiring")
    return ratio


def sweep(folder):
    """IOUTP ripple from 10 kHz to 100 MHz at tt, in % of full scale a volt."""
    deck = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    deck = replace_once(deck, "ac lin 1 1meg 1meg", "ac dec 10 10k 100meg", "the AC line")
    deck = replace_once(deck, 'echo "RAW ripple_im $&ripple_im"',
                        'echo "RAW ripple_im $&ripple_im"\nlet sweep_f = real(frequency)\n'
                        'let sweep_i = mag(i(VOUTP))\nprint sweep_f sweep_i',
                        "the sweep print")
    text = run_deck(RUNS / "sweep", deck, cells)
    return sweep_points(text, headroom.read(text, ("ifs",))["ifs"])


def sweep_points(text, ifs, count=SWEEP_POINTS):
    """(frequency, ripple in % of full scale a volt) from the printed table of the sweep."""
    data = []
    for line in text.splitlines():
        words = line.split()
        # index, the scale frequency, sweep_f and sweep_i
        if len(words) == 4 and words[0].isdigit():
            data.append((number(words[2], "sweep frequency"),
                         number(words[3], "sweep ripple") / abs(ifs) * 100))
    if len(data) != count:
        fail(f"the sweep printed {len(data)} points, not {count}")
    if ifs == 0 or any(value <= 0 for _, value in data):
        fail("the sweep has a point without ripple or no full scale")
    return data


def plot_sweep(data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=110)
    frequencies = [point[0] for point in data]
    rejection = [-20 * math.log10(point[1] / 100) for point in data]
    axis.semilogx(frequencies, rejection, color="#1f77b4")
    axis.axhline(PSRR_MIN, color="#d62728", linestyle="--", linewidth=1)
    axis.axvline(1e6, color="#7f7f7f", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR of IOUTP (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(SWEEP_PNG)
    plt.close(figure)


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
        f"The figures of sections 4 and 6 by corner come from ``signoff run signoff/dac10.toml`` "
        f"at commit {context['run_commit']} and the rest from ``{COMMAND}`` at commit "
        f"{context['commit']}, whose layout and bench inputs are those of the sign-off run. The "
        "report reads the values that the sign-off run left, and runs the dc, headroom, weight "
        "and psrr benches at tt through ``signoff sim`` for the checks of sections 5 and 6.")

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
    out += paragraph(
        "SWPk and SWNk must never be high together, at reset, in standby or during a "
        "transition. With both switches of a branch off, its branch net rises towards VDD, and "
        "on the next code the array pulls VBP through its gate-drain capacitance, so full scale "
        "reads far too high until VBP has settled through its filter.")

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
    out += psrr_section(context["psrr"])
    REPORT.write_text("\n".join(out).rstrip() + "\n")


def psrr_section(psrr):
    out = ["6. Supply rejection", "===================", ""]
    out += paragraph(
        "The psrr bench steers every branch to IOUTP, puts 1 V of AC on VDD and on every high "
        "switch gate, because a driver's high output follows its supply, and holds the low gates "
        "on VSS. The outputs and IREF are loaded as in the dc bench. The psrr row asks for "
        f"{PSRR_MIN:g} dB or more at 1 MHz, -20 log10 of the IOUTP ripple over full scale for "
        "1 V on VDD, at every corner at 3.3 V. The figures of the rc extraction of dac10 from "
        "the sign-off run are listed in the following table.")
    rows = [[corner, f"{psrr['corners'][corner]:.2f}",
             "met" if psrr["corners"][corner] >= PSRR_MIN else "missed"] for corner in CORNERS]
    out += table(["Corner", "PSRR at 1 MHz (dB)", "Row"], rows, [20, 30, 20], "dac10 psrr")
    out += paragraph(
        "The first layout of dac10 missed the row at every corner. A rerun at tt with each path "
        "taken out found VBP the largest path (0.73 % a volt), because the branch nets followed "
        "VDD to only 0.95 and carried their error into VBP through the gate-drain and wiring "
        "capacitance of the array (559 fF of wiring alone), and VBC next (0.29 %), because it "
        "followed VDD to only 0.977 and the cascode passed its error and its own drain swing "
        "on to the branch nets. The fixes therefore go at the branch nets' tracking and at the "
        "ratio of VBP's and VBC's decoupling to that coupling, one at a time. Each attempt is "
        "listed in the following table with its rejection in dB at the five corners, from "
        "``signoff sim signoff/dac10.toml psrr``, the first three on trees of commit e8c9576 with "
        "the change made and the fourth at commit cf00b81.")
    rows = [[change] + [f"{value:.2f}" for value in figures] for change, figures in ATTEMPTS]
    out += table(["Change"] + list(CORNERS), rows, [40, 12, 12, 12, 12, 12], "psrr attempts")
    out += paragraph(
        "Attempt 3 met the row but cut the resistor under the plan's 1.2 Mohm at the kit's low "
        "sheet and 125 C (0.94 Mohm by the model's temperature terms), and a rerun with the "
        "resistor scaled showed that the cut bought start-up time and no rejection, because "
        "at 1 MHz the capacitors set the impedance of VBP. Attempt 4 is the design. Its "
        "resistor keeps 1.34 Mohm at the low sheet and 125 C, fewer VBP capacitors hold the "
        "start-up, and more VBC capacitors make up the rejection. The bias_start row is met at "
        f"{psrr['start']:.1f} us at its slowest corner against 300 us.")
    whole = psrr["whole"]
    out += paragraph(
        f"At {NOMINAL} the IOUTP ripple is {abs(whole):.3f} % of full scale a volt. Each path "
        "of plan section 3.6 that a rerun can take out is listed in the following table, as "
        "the difference between the full run and the run without it, in % of full scale a "
        "volt. The share along the whole ripple is negative where a path cancels part of it. "
        "The gate path has the high gates on a quiet source at the same level. The VBP and VBC "
        "paths force those nodes with ideal sources from VDD at their operating point. The sink "
        "path leaves out the 62.5 Mohm and 50 fF of the IREF sink, and the branch-net path "
        "removes every capacitor between a branch net and VSS from the extracted netlist.")
    rows = []
    total = 0
    for line in psrr["table"]:
        budget = "" if line["budget"] is None else f"{line['budget']:.2f}"
        rows.append([line["what"], f"{line['size']:.3f}", f"{line['along']:+.3f}", budget])
        if line["name"] not in ("bias",):
            total += line["phasor"]
    out += table(["Path", "Size (%/V)", "Along the ripple (%/V)", "Budget (%/V)"], rows,
                 [46, 16, 22, 16], "psrr paths at tt")
    scale = 100 / abs(psrr["full"]["ifs"])
    out += paragraph(
        f"The separate paths other than the joint VBP and VBC line add up to "
        f"{abs(total) * scale:.3f} % a volt against the whole {abs(whole):.3f} %. They are "
        "not independent, because the branch nets carry the VBC error into VBP through their "
        "capacitance to it, so the joint line is not the sum of its two parts. The VBP line "
        "stands well over its budget, which counted capacitance of VBP to VSS only and not the "
        "array's coupling of VBP to the branch nets, while the whole stays under the 0.45 % a "
        "volt that the budget sums to.")
    out += paragraph(
        f"One branch of benches/offgate_ripple.sp, run with the cascode and switch sizes of "
        f"sw_cell, gives an off-gate path of {psrr['branch'] * 1e9:.2f} nA a volt. Scaled by "
        f"{psrr['branches']:.4g} branches (the binary switches worth 15/16 of one) that is "
        f"{psrr['branch'] * psrr['branches'] * 1e9:.0f} nA. The extracted block adds "
        f"{psrr['wiring'] * 1e15:.1f} fF of wiring from the high gates to IOUTP and the common "
        f"nodes, {2 * math.pi * FREQUENCY * psrr['wiring'] * 1e9:.0f} nA at 1 MHz, which the "
        f"probe has not. The core's off-gate path of {psrr['core'] * 1e9:.0f} nA is "
        f"{psrr['ratio']:.2f} times the sum.")
    out += paragraph("The rejection at tt from 10 kHz to 100 MHz is shown in the following "
                     "picture, with the row's limit dashed and 1 MHz dotted.")
    out += [".. image:: dac10_psrr.png", "   :width: 80%", ""]
    return out


# ----------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------

def measure(signoff, run_commit=None):
    check_inputs(SIGNOFF / "report.json")
    values = read_values(SIGNOFF / "spec" / "values.csv")
    if not values.get("bias_start"):
        fail("the sign-off run left no bias_start value")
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

    # supply rejection at tt: paths, the one-branch probe and the sweep
    runs = simulate(signoff, "psrr", RUNS / "psrr")
    if (NOMINAL, None, 3.3) not in runs:
        fail(f"signoff printed no psrr figures at {NOMINAL}")
    folder = RUNS / "psrr" / "spec" / "psrr" / f"{NOMINAL}_vdd_3.3"
    full, whole, table = paths(folder)
    gate = next(line for line in table if line["name"] == "gate")
    sizes = ((bias_report.build.CASCODE_W * bias_report.build.CASCODE_FINGERS,
              bias_report.build.CASCODE_L),
             (bias_report.build.SWITCH_W * bias_report.build.SWITCH_FINGERS,
              bias_report.build.SWITCH_L))
    branch = offgate(sizes)
    branches = THERMO + 15 / 16
    core = gate["size"] / 100 * abs(full["ifs"])
    data = sweep(folder)
    plot_sweep(data)
    wiring = gate_wiring((folder / "cells.spice").read_text())
    psrr = {"full": full, "whole": whole, "table": table, "branch": branch, "branches": branches,
            "core": core, "wiring": wiring, "ratio": compare_offgate(core, branch, branches, wiring),
            "corners": {key[0]: value for key, value in values["psrr"].items()},
            "start": max(values["bias_start"].values()),
            "sweep": data}
    return {"areas": areas(), "plan": floorplan(), "corners": corner_table(values),
            "drains": binary_drains(raw), "check": check, "psrr": psrr,
            "commit": commit(ROOT, [REPORT, PICTURE, SWEEP_PNG], fail),
            "run_commit": run_commit or commit(ROOT, [REPORT, PICTURE, SWEEP_PNG], fail)}


def main():
    parser = argparse.ArgumentParser(description="dac10 floorplan, ports and dc figures")
    parser.add_argument("--signoff", default="signoff", help="signoff command")
    parser.add_argument("--run-commit", help="commit of the last signoff run, if not HEAD")
    args = parser.parse_args()
    try:
        context = measure(args.signoff, args.run_commit)
        write_report(context)
    except (ReportError, headroom.HeadroomError) as error:
        print(f"dac10_report: {error}", file=sys.stderr)
        return 1
    check = context["check"]
    print(f"dac10_report: ifs {check['ifs']:.4f} mA against {check['array']:.4f} mA of branch "
          f"current ({check['gap'] * 100:+.2f} %); idd {check['idd']:.4f} mA, "
          f"{check['residue']:+.2f} uA off the balance")
    print(f"dac10_report: wrote {REPORT.relative_to(ROOT)}, {PICTURE.relative_to(ROOT)} and "
          f"{SWEEP_PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
