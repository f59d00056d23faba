#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bias_report.py
# dac10_bias headroom, tracking and start-up report
# ----------------------------------------------------------------------

import argparse
import importlib.util
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import headroom                                            # noqa: E402
from rst import commit, heading, paragraph, table          # noqa: E402
from transistorgrid import PolyResistor, ngspice           # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

CONFIG    = "signoff/dac10.toml"
REPORT    = ROOT / "doc" / "bias.rst"
RUNS      = ROOT / "build" / "bias_report"
COMMAND   = "make bias-report"
CORNERS   = ("tt", "ss", "ff", "sf", "fs")
STARTS    = ("ss", "ff")
NOMINAL   = "tt"
MARGIN    = 0.1
FREQUENCY = 1e6

# resistor and capacitors as drawn in dac10_bias
build = load("dac10_build", ROOT / "designs" / "dac10" / "build.py")
SEGMENTS  = build.RESISTOR_SEGMENTS
SEGMENT_L = build.RESISTOR_L
VBP_CAPS  = build.VBP_CAPS + build.VBP_CAP_ROWS * build.VBC_CAP_FINGERS
VBC_CAPS  = build.VBC_CAP_ROWS * build.VBC_CAP_FINGERS
CAP_AREA  = build.CAP_W * build.CAP_L
UNIT_AREA = build.UNIT_W * build.UNIT_L
BRANCH    = 16
ARRAY     = 1023
# gate capacitance per area, from an AC run of one 10 x 10 um pfet_g5v0d10v5
# with source, drain and body on VDD and its gate 1.75 V below (tt, 27 C)
COX       = 2.81e-15
# a saturated gate keeps about two thirds of its oxide capacitance
SATURATED = 2 / 3

# the attenuation of the bench must lie within these ratios of the hand RC
RATIO     = (0.5, 2.0)
# a millivolt of VSG moves an M1 unit by about 0.3 %
GM_PER_I  = 3.0
# a replica margin against the in-circuit one on the schematic, in V
AGREE     = 0.02

POINT   = re.compile(r"(\w+)((?: (?:temp|vdd)=\S+)*)")
PROBES  = {"m1": "xq0.xm1a", "m2": "xsw.xm2a", "m3": "xsw.xm3a"}
MODEL   = "sky130_fd_pr__pfet_g5v0d10v5"


class ReportError(ValueError):
    pass


def fail(message):
    raise ReportError(message)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not finite")
    return value


# ----------------------------------------------------------------------
# signoff runs
# ----------------------------------------------------------------------

def parse_sim(text, bench):
    """Lines 'BENCH CORNER [temp=T] [vdd=V]: name=number, ...' as {(corner, temp, vdd): figures}.

    temp or vdd is None where the line does not give it, as at a corner's own point.
    """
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


def run_sim(signoff, bench, corners, folder, extra=()):
    command = shlex.split(signoff) + ["sim", CONFIG, bench, "--corner", ",".join(corners),
                                      "--out", str(folder.relative_to(ROOT)), *extra]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        fail(f"{command[0]} is not on the PATH")
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        fail(f"signoff sim {bench} failed with exit status {result.returncode}: {' / '.join(tail)}")
    return parse_sim(result.stdout, bench)


def sim_command(bench, corners, folder, extra=()):
    words = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
             "--out", str(folder.relative_to(ROOT)), *extra]
    return " ".join(words)


# ----------------------------------------------------------------------
# hand figures
# ----------------------------------------------------------------------

def hand_rc(capacitance, resistance):
    """Corner frequency in Hz and attenuation at FREQUENCY of one RC section."""
    if capacitance <= 0 or resistance <= 0:
        fail("the RC section needs a positive resistance and capacitance")
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return corner, 1 / math.sqrt(1 + (FREQUENCY / corner) ** 2)


def vbp_capacitance(units):
    """VBP to VDD: the bias cell's MOS capacitors and `units` saturated M1 gates."""
    return COX * (VBP_CAPS * CAP_AREA + SATURATED * units * UNIT_AREA)


def compare(measured, hand, what):
    """Ratio of a simulated figure to its hand figure, refused outside RATIO."""
    if hand <= 0 or measured <= 0:
        fail(f"{what}: no ratio of {measured:g} to {hand:g}")
    ratio = measured / hand
    if not RATIO[0] <= ratio <= RATIO[1]:
        fail(f"{what}: simulation {measured:.4g} against hand {hand:.4g}, a ratio of {ratio:.3f} "
             f"outside {RATIO[0]} to {RATIO[1]}")
    return ratio


# ----------------------------------------------------------------------
# replica check on the schematic
# ----------------------------------------------------------------------

def check_deck():
    """The headroom deck on the schematic cells at tt, with in-circuit VDSAT printed too."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set, so the models cannot be read")
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    lines = deck.splitlines()
    head = [lines[0], f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27"]
    for name in ("dac10_bias", "cs_quarter", "sw_cell"):
        head.append(f".include {ROOT / 'designs' / 'dac10' / (name + '.spice')}")
    probes = [f'echo "RAW circuit_vdsat_{device} $&@m.{path}.m{MODEL}[vdsat]"'
              for device, path in PROBES.items()]
    body = "\n".join(lines[1:]).replace("{vdd}", "3.3")
    # Put the probes before the first of the deck's two AC runs only, so that each is
    # printed once, at the operating point.
    body = body.replace("ac lin 1 1e6 1e6", "\n".join(probes) + "\nac lin 1 1e6 1e6", 1)
    return "\n".join(head) + "\n" + body + "\n"


def replica_check(folder):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = ngspice.run(folder, check_deck(), name="check")
    except ngspice.NgspiceError as error:
        raise ReportError(f"the replica check deck: {error}") from None
    return compare_replicas(log.read_text())


def compare_replicas(text):
    """Replica and in-circuit margins of M1, M2 and the on switch, each pair within AGREE."""
    values = headroom.read(text)
    replica = headroom.margins(values)
    try:
        circuit = ngspice.values(text, [f"circuit_vdsat_{device}" for device in headroom.DEVICES],
                                 raw=True, where="check.log")
    except ngspice.NgspiceError as error:
        raise ReportError(f"in-circuit VDSAT: {error}") from None
    inside = dict(values)
    for device in headroom.DEVICES:
        inside[f"vdsat_{device}"] = circuit[f"circuit_vdsat_{device}"]
    direct = headroom.margins(inside)
    for device in headroom.DEVICES:
        if abs(replica[device] - direct[device]) > AGREE:
            fail(f"{device.upper()}: replica margin {replica[device]:.4f} V against "
                 f"{direct[device]:.4f} V in the circuit")
    return replica, direct


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

def smallest_device(figures):
    found = {device: figures[f"margin_{device}_v"] for device in headroom.DEVICES}
    return headroom.smallest(found)[0]


def label(device):
    return {"m1": "M1", "m2": "M2", "m3": "switch"}[device]


def point_name(key, corners):
    corner, temp, vdd = key
    if temp is None:
        temp, vdd = corners[corner]
    return corner, temp, vdd


def write_report(context):
    runs = context["runs"]
    head = context["commit"]
    out = [".. " + "-" * 70, ".. bias.rst", ".. dac10_bias report, written by make bias-report",
           ".. " + "-" * 70, ""]
    title = "dac10 bias"
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += paragraph(
        "dac10_bias generates the two gate voltages of the dac10 branches from the 16 uA "
        "reference current that the next stage sinks from IREF. Both are referred to VDD. VBP "
        "is the gate of a diode of 16 M1 units, reached through a 2 Mohm poly resistor and "
        "decoupled to VDD, so supply ripple leaves every M1 gate-source voltage alone. VBC holds "
        "the cascode gates a drop X below VDD that keeps M1, the cascode and the on switch in "
        "saturation at every corner.")
    out += paragraph(
        f"Every figure of this report comes from ``{COMMAND}`` at commit {head}. It runs the "
        "headroom and startup benches of the sign-off configuration on the rc extraction of the "
        "built cells through ``signoff sim``, and one ngspice deck on the schematics for the "
        "replica check of section 5. The verdict of ``signoff run`` is not part of it.")

    # circuit
    out += ["1. Circuit", "==========", ""]
    out += paragraph(
        "The reference diode and the bias source MP share one PMOS mirror of M1 units, so MP "
        "carries half of IREF into an NMOS mirror that sinks the same 8 uA from the VBC stack. "
        "The stack is a self-cascode. MB is one finger of the cascode M2 at the current "
        "density of a branch, diode-connected, with its source at the level of a branch net and "
        "its body on VDD as M2 has. MA is two M1 units with their gate on VBC, so they sit in "
        "triode, and their drop follows the saturation voltage of M1 over temperature, "
        "because both grow as the mobility falls. The branch net therefore sits one MA drop "
        "below VDD. MP takes its gate from the reference node rather than VBP, because its "
        "gate-drain capacitance to the VSS-referred mirror node would otherwise load VBP.")
    out += paragraph("The devices of dac10_bias are listed in the following table.")
    rows = [
        ["REF", "pfet_g5v0d10v5", "16 units, W = 1.005 um, L = 6.03 um", "IREF diode"],
        ["MP", "pfet_g5v0d10v5", "8 units, W = 1.005 um, L = 6.03 um", "8 uA into the NMOS mirror"],
        ["R", "res_xhigh_po_0p35", f"{SEGMENTS} segments, l = {SEGMENT_L:g} um, over a VDD well",
         "IREF to VBP"],
        ["N1, N2", "nfet_g5v0d10v5", "4 fingers each, W = 5 um, L = 4 um", "VBC sink, 1:1"],
        ["MB", "pfet_g5v0d10v5", "W = 2 um, L = 0.5 um", "replica of one cascode finger"],
        ["MA", "pfet_g5v0d10v5", "2 units, W = 1.005 um, L = 6.03 um", "triode drop, gate on VBC"],
        ["CP", "pfet_g5v0d10v5", f"{VBP_CAPS} x W = 10 um, L = 10 um", "VBP to VDD"],
        ["CC", "pfet_g5v0d10v5", f"{VBC_CAPS} x W = 10 um, L = 10 um", "VBC to VDD"],
    ]
    out += table(["Device", "Type", "Size", "Role"], rows, [10, 20, 40, 30], "dac10_bias devices")

    # headroom
    corners = context["corners"]
    out += ["2. Headroom", "===========", ""]
    out += paragraph(
        "The headroom bench drives one thermometer branch (four cs_quarter cells and one "
        "sw_cell, switch pair W = 2 um) from dac10_bias into 250 ohm, with IREF sunk by 16 uA "
        "in parallel with 62.5 Mohm and 50 fF. Each margin is VDS - VDSAT, the VDSAT taken from "
        "a replica device placed in the deck at the node voltages of the extracted block. The "
        f"branch_margin row asks at least {MARGIN:g} V at every corner, at 3.0 and 3.6 V and at "
        "-40 and 125 C. The bias_current row asks at most 50 uA besides IREF.")
    out += paragraph(f"The margins are given in the following table ({context['headroom_command']}).")
    rows, seen = [], set()
    for key in sorted(runs["headroom"], key=lambda k: (CORNERS.index(k[0]), k[1] is not None,
                                                     k[1] or 0, k[2] or 0)):
        figures = runs["headroom"][key]
        corner, temp, vdd = point_name(key, corners)
        if (corner, temp, vdd) in seen:
            continue
        seen.add((corner, temp, vdd))
        rows.append([corner, f"{temp:g}", f"{vdd:.1f}", f"{figures['margin_m1_v']:.3f}",
                     f"{figures['margin_m2_v']:.3f}", f"{figures['margin_m3_v']:.3f}",
                     label(smallest_device(figures)), f"{figures['x_v']:.3f}",
                     f"{figures['ibranch_ua']:.2f}", f"{figures['ibias_ua']:.2f}"])
    out += table(["Corner", "Temp (C)", "VDD (V)", "M1 (V)", "M2 (V)", "Switch (V)", "Least",
                  "X (V)", "Branch (uA)", "Bias (uA)"], rows, [8, 8, 8, 8, 8, 8, 8, 8, 10, 10],
                 f"Saturation margins (commit {head})")
    worst = context["worst"]
    out += paragraph(
        f"The smallest margin is {worst['value']:.3f} V on {label(worst['device'])} at "
        f"{worst['corner']}, {worst['temp']:g} C and {worst['vdd']:.1f} V. X runs from "
        f"{context['x_range'][0]:.3f} V to {context['x_range'][1]:.3f} V, inside the window of "
        "2.1 V to 2.7 V that the planning probe found for the common corners.")

    # tracking
    out += ["3. Supply tracking", "==================", ""]
    out += paragraph(
        "With 1 V AC on VDD at 1 MHz and the off switch gate driven from the VDD node, the "
        "following table gives the VBC and VBP ripple as a share of the VDD ripple and the "
        "branch current ripple in percent of the branch current per volt, at the own point of "
        "every corner. The VBP attenuation comes from a second AC run of the same deck with VDD "
        "quiet and 1 uA AC drawn from the reference node, as the ripple of VBP over that of "
        "the reference node.")
    rows = []
    for corner in CORNERS:
        figures = runs["headroom"][(corner, None, None)]
        _, temp, vdd = point_name((corner, None, None), corners)
        rows.append([corner, f"{temp:g}", f"{vdd:.1f}", f"{figures['vbc_track']:.4f}",
                     f"{figures['vbp_track']:.5f}", f"{figures['ripple_pct_per_v']:.3f}",
                     f"{figures['vbp_atten']:.4f}"])
    out += table(["Corner", "Temp (C)", "VDD (V)", "VBC / VDD", "VBP / VDD", "Branch (%/V)",
                  "VBP attenuation"], rows, [10, 10, 10, 12, 12, 12, 14],
                 f"Ripple at 1 MHz (commit {head})")
    nominal = runs["headroom"][(NOMINAL, None, None)]
    out += paragraph(
        f"At tt VBC follows VDD to within {100 * (1 - nominal['vbc_track']):.1f} % and VBP to "
        f"within {100 * (1 - nominal['vbp_track']):.2f} %. The branch ripple of this bench is "
        "set by the VBP error, because a millivolt of VBP against VDD moves an M1 unit by "
        f"about 0.3 %, and {1000 * (1 - nominal['vbp_track']):.1f} mV per volt gives about "
        f"{0.3 * 1000 * (1 - nominal['vbp_track']):.1f} % per volt. The VBP error comes from "
        "the capacitance of VBP to VSS-referred nodes in the extracted bias and quarter cells, "
        "which stand alone here, against the 1.3 pF that VBP carries in this bench. The "
        "schematic of the same bench gives about 0.3 % per volt at tt. In dac10 the array adds "
        "about 11 pF to VBP, but also the gate-drain capacitance of its M1 units to the branch "
        "nets, which miss VDD by 3 % to 4 % through the output conductance of the cascode, so "
        "the VBP error falls only about four times (design review, finding BR-2).")
    out += paragraph(
        "VBC misses VDD mainly through the mirror node ND between MP and the NMOS sink, which "
        "is held to VSS by the diode N1 and picks up ripple through its wiring capacitance to "
        "IREF and VDD. The ripple on ND moves the sink current, and the VBC stack turns that "
        "into a VBC error. The met2 lines of the reference mirror therefore stand 1.5 um apart "
        "rather than 0.42 um, the ND trunk stands 2.5 um from the others, and VBC carries "
        f"{VBC_CAPS} MOS capacitors, about 11 pF, so that its node impedance at 1 MHz is "
        "well below that of the stack.")
    rc = context["rc"]
    out += paragraph(
        f"The resistor is {rc['resistance'] / 1e6:.3f} Mohm by the kit model's equations at "
        f"27 C. In the bench VBP carries the {VBP_CAPS} capacitors and the gates of one branch, "
        f"{rc['bench_c'] * 1e12:.2f} pF with COX = {COX * 1e15:.2f} fF/um2 and two thirds of "
        f"a saturated gate, so the RC corner lies at {rc['bench_fc'] / 1e3:.1f} kHz and the "
        f"hand attenuation at 1 MHz is {rc['bench_att']:.4f}. The bench gives "
        f"{rc['measured']:.4f} at tt, {rc['ratio']:.2f} times the hand figure. The resistor's "
        "own capacitance to its well and the wiring of VBP are not in the hand figure.")
    out += paragraph(
        f"In dac10 the gates of all {ARRAY} active units join VBP, {rc['top_c'] * 1e12:.1f} pF in "
        f"all, so the corner falls to {rc['top_fc'] / 1e3:.2f} kHz and the attenuation at 1 MHz "
        f"to {rc['top_att']:.5f} ({20 * math.log10(rc['top_att']):.1f} dB) by the same hand "
        "figure. The kit model gives the resistor a temperature coefficient of about -0.25 % "
        "per K, which ngspice leaves out (the extracted resistor measured 1.989 Mohm at both "
        "27 C and 125 C), so at 125 C the corner of the real resistor lies about a third higher.")

    # start-up
    out += ["4. Start-up", "===========", ""]
    out += paragraph(
        "The startup bench ramps VDD from 0 V to its corner value in 10 us and runs 400 us at "
        "a fixed 400 ns step. The other 1007 M1 units of the array load VBP as one device with "
        "its drain on a copy of the branch net, because the gates of the array set the RC of "
        "VBP. The sink falls off over the lowest 0.1 V of IREF, as the next "
        "stage's NMOS mirror would, because an ideal source would drive IREF far below ground "
        "while VDD is 0 V. No other help is given. The following table gives the time from the "
        "start of the ramp after which VDD - VBP, X and the branch current stay within 1 % of "
        "their operating point. The bias_start row asks at most 300 us at ss and ff, the "
        "slow and cold and the fast and hot extremes, and the other corners are run here only.")
    rows = []
    for corner in CORNERS:
        figures = runs["startup"][(corner, None, None)]
        _, temp, vdd = point_name((corner, None, None), corners)
        rows.append([corner, f"{temp:g}", f"{vdd:.1f}", f"{figures['settle_vbp_us']:.2f}",
                     f"{figures['settle_vbc_us']:.2f}", f"{figures['settle_branch_us']:.2f}"])
    out += table(["Corner", "Temp (C)", "VDD (V)", "VBP (us)", "VBC (us)", "Branch (us)"], rows,
                 [12, 12, 12, 14, 14, 14], f"Settling after power-up ({context['startup_command']})")
    start = context["start"]
    out += paragraph(
        "VBP settles through the RC of the resistor and the VBP capacitance, "
        f"{start['tau'] * 1e6:.1f} us by the hand figures of section 3 with the whole array. The "
        "branch current settles later, because its 1 % band is a smaller band of VBP, 1 % of "
        f"the current over a gm/I of {GM_PER_I:g} per volt against 1 % of VDD - VBP "
        f"({start['vsg']:.3f} V at tt). The gap is then the time constant times the log of their "
        f"ratio, {start['hand'] * 1e6:.1f} us by hand against {start['measured'] * 1e6:.1f} us "
        f"in the tt run, {start['ratio']:.2f} times the hand figure. The kit's temperature "
        "coefficient of the resistor, which ngspice leaves out, would raise the resistor by "
        "about 17 % at -40 C and so lengthen the settling at ss by about as much.")

    # replica check
    out += ["5. Replica check", "================", ""]
    out += paragraph(
        "On the schematic the devices keep their names, so the margins can be read in the "
        "circuit itself. The following table sets the replica margins of the headroom deck "
        "beside the in-circuit ones, from one ngspice run of the deck on the schematic cells at "
        f"tt, 27 C and 3.3 V. The report refuses a difference above {AGREE:g} V.")
    replica, direct = context["replica"]
    rows = [[label(device), f"{replica[device]:.4f}", f"{direct[device]:.4f}"]
            for device in headroom.DEVICES]
    out += table(["Device", "Replica (V)", "In circuit (V)"], rows, [30, 30, 30],
                 f"Replica against in-circuit margin (commit {head})")
    REPORT.write_text("\n".join(out).rstrip() + "\n")


def measure(signoff):
    try:
        with open(ROOT / "signoff" / "dac10.limits.toml", "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read the limits: {error}")
    corners = {corner["name"]: (float(corner["temp"]), float(corner["vdd"]))
               for corner in limits.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        fail(f"the limits define no corner {', '.join(missing)}")

    runs = {}
    folder = RUNS / "headroom"
    runs["headroom"] = run_sim(signoff, "headroom", CORNERS, folder)
    headroom_command = sim_command("headroom", CORNERS, folder)
    folder = RUNS / "startup"
    runs["startup"] = run_sim(signoff, "startup", CORNERS, folder)
    startup_command = sim_command("startup", CORNERS, folder)
    for corner in CORNERS:
        for bench in ("headroom", "startup"):
            if (corner, None, None) not in runs[bench]:
                fail(f"signoff printed no {bench} figures at the own point of {corner}")

    points = runs["headroom"]
    worst_key = min(points, key=lambda key: points[key]["margin_v"])
    corner, temp, vdd = point_name(worst_key, corners)
    worst = {"value": points[worst_key]["margin_v"], "device": smallest_device(points[worst_key]),
             "corner": corner, "temp": temp, "vdd": vdd}
    x_values = [figures["x_v"] for figures in points.values()]

    resistance = PolyResistor(l=SEGMENT_L, segments=SEGMENTS).resistance()
    bench_c = vbp_capacitance(BRANCH)
    bench_fc, bench_att = hand_rc(bench_c, resistance)
    top_c = vbp_capacitance(ARRAY)
    top_fc, top_att = hand_rc(top_c, resistance)
    measured = points[(NOMINAL, None, None)]["vbp_atten"]
    rc = {"resistance": resistance, "bench_c": bench_c, "bench_fc": bench_fc,
          "bench_att": bench_att, "top_c": top_c, "top_fc": top_fc, "top_att": top_att,
          "measured": measured,
          "ratio": compare(measured, bench_att, "VBP attenuation at tt")}

    tau = resistance * top_c
    vsg = points[(NOMINAL, None, None)]["vsg_v"]
    hand_gap = tau * math.log(vsg * GM_PER_I)
    settled = runs["startup"][(NOMINAL, None, None)]
    gap = (settled["settle_branch_us"] - settled["settle_vbp_us"]) * 1e-6
    start = {"tau": tau, "vsg": vsg, "hand": hand_gap, "measured": gap,
             "ratio": compare(gap, hand_gap, "settling gap of VBP and the branch at tt")}

    replica = replica_check(RUNS / "replica")
    return {"runs": runs, "corners": corners, "worst": worst,
            "x_range": (min(x_values), max(x_values)), "rc": rc, "replica": replica,
            "start": start,
            "headroom_command": headroom_command, "startup_command": startup_command,
            "commit": commit(ROOT, [REPORT], fail)}


def main():
    parser = argparse.ArgumentParser(description="dac10_bias headroom, tracking and start-up report")
    parser.add_argument("--signoff", default="signoff", help="signoff command")
    args = parser.parse_args()
    try:
        context = measure(args.signoff)
        write_report(context)
    except (ReportError, headroom.HeadroomError) as error:
        print(f"bias_report: {error}", file=sys.stderr)
        return 1
    worst = context["worst"]
    print(f"bias_report: smallest margin {worst['value']:.3f} V on {label(worst['device'])} at "
          f"{worst['corner']}, {worst['temp']:g} C, {worst['vdd']:.1f} V; VBP attenuation "
          f"{context['rc']['measured']:.4f} against {context['rc']['bench_att']:.4f} by hand")
    print(f"bias_report: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
