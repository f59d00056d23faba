#!/usr/bin/env python3
# ----------------------------------------------------------------------
# weight.py
# branch currents and branch net loads of dac10_array
# ----------------------------------------------------------------------

import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from transistorgrid import linearity, ngspice          # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

UNIT_FILE  = ROOT / "designs" / "dac10" / "unit.toml"
CELL       = "dac10_array"
MODEL      = "sky130_fd_pr__pfet_g5v0d10v5"
NAME       = "weight"
ENVIRON    = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")

REFERENCE  = 16
IREF       = 16e-6
VSD        = 1.0
# Count untied_substrate as ground too, since Magic hangs the substrate caps there
# and ties it to 0 with 1 milliohm.
GROUND     = ("0", "untied_substrate")
PER_LINE   = 20
# KLU, because the reduced rc network of the VDD grid is dense and the default
# solver took ten times as long. reltol is tightened tenfold because the 0.02 LSB
# bar is 0.13 % of a branch and the default is 0.1 %. At 1e-6 with abstol 1e-15
# the fs corner ran for over 5 min against 34 s, and gave the same figure.
OPTIONS    = "klu reltol=1e-5"

NETS       = [f"BR{index}" for index in range(linearity.BRANCHES)]
PINS       = ["VDD", "VBP"] + NETS


class WeightError(ValueError):
    pass


# ----------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------

def environment(env):
    missing = [name for name in ENVIRON if not env.get(name)]
    if missing:
        raise WeightError(f"{', '.join(missing)} not set; run the bench through signoff")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise WeightError(f"SIGNOFF_VDD is '{env['SIGNOFF_VDD']}', not a number") from None
    if not math.isfinite(vdd) or vdd <= VSD:
        raise WeightError(f"SIGNOFF_VDD of {vdd} V leaves no room for a VSD of {VSD} V")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            raise WeightError(f"{name} names {env[name]}, which is not a file")
    if not os.path.isdir(env["SIGNOFF_DIR"]):
        raise WeightError(f"SIGNOFF_DIR names {env['SIGNOFF_DIR']}, which is not a folder")
    return {"folder": Path(env["SIGNOFF_DIR"]), "header": env["SIGNOFF_HEADER"],
            "netlist": env["SIGNOFF_NETLIST"], "vdd": vdd}


def unit_size(path=UNIT_FILE):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        w, l = float(table["w"]), float(table["l"])
    except (OSError, KeyError, ValueError, TypeError, tomllib.TOMLDecodeError) as error:
        raise WeightError(f"no unit w and l in {path}: {error}") from None
    if not (w > 0 and l > 0):
        raise WeightError(f"{path} gives a unit of {w} x {l} um")
    return w, l


# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------

def read_netlist(path, cell=CELL):
    """Ports, node names and capacitors of subcircuit `cell` in a SPICE file.

    Capacitors come back as (node, node, farads) with the nodes in lower
    case, as ngspice names them.
    """
    if not os.path.isfile(path):
        raise WeightError(f"no netlist at {path}")
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            elif line and not line.startswith("*"):
                lines.append((number, line))

    ports, nodes, caps = None, set(), []
    inside = False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if ports is not None:
                raise WeightError(f"{path} defines subcircuit {cell} twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and not keyword.startswith("."):
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
            if keyword.startswith("c"):
                if len(words) < 4:
                    raise WeightError(f"{path} line {number}: capacitor with no value")
                try:
                    value = ngspice.number(words[3])
                except ngspice.NgspiceError:
                    raise WeightError(f"{path} line {number}: capacitor value "
                                      f"'{words[3]}' is not a number") from None
                caps.append((words[1].lower(), words[2].lower(), value))
    if ports is None:
        raise WeightError(f"{path} has no subcircuit {cell}")
    if inside:
        raise WeightError(f"{path}: subcircuit {cell} has no .ends")
    return {"ports": ports, "nodes": nodes, "caps": caps}


def check_ports(ports):
    """The cell must have exactly the pins VDD, VBP and BR0 to BR66, in any order."""
    names = [port.upper() for port in ports]
    missing = [pin for pin in PINS if pin not in names]
    extra = [port for port in ports if port.upper() not in PINS]
    if missing or extra or len(set(names)) != len(names):
        raise WeightError(f"{CELL} has pins {' '.join(ports[:6])} ...; missing "
                          f"{' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'}")


def vdd_pieces(nodes):
    return sorted(node for node in nodes if node.startswith("vdd__"))


def net_of(node):
    """The net a node is a piece of: BR5 for br5 and br5__3, VBP for vbp__label1xt0."""
    match = re.fullmatch(r"(br\d+|vbp|vdd)(?:__.*)?", node)
    return match.group(1).upper() if match else None


def ground_caps(caps, nets, ground=GROUND):
    """Capacitance of each net (all its pieces) to the ground node, in farads.

    Capacitors between two nets that are not ground are left out. A net
    that no capacitor reaches cannot have been extracted and is refused.
    """
    wanted = set(nets)
    totals = {net: 0.0 for net in nets}
    seen = set()
    for first, second, value in caps:
        ends = [net_of(first), net_of(second)]
        seen.update(end for end in ends if end in wanted)
        if first in ground and ends[1] in wanted:
            totals[ends[1]] += value
        elif second in ground and ends[0] in wanted:
            totals[ends[0]] += value
    if not any(first in ground or second in ground for first, second, _ in caps):
        raise WeightError(f"none of the {len(caps)} capacitors reaches the ground node "
                          f"({' or '.join(ground)})")
    unseen = [net for net in nets if net not in seen]
    if unseen:
        raise WeightError(f"no capacitor reaches {', '.join(unseen[:8])}"
                          f"{' ...' if len(unseen) > 8 else ''}; the extraction lost these nets")
    return totals


# ----------------------------------------------------------------------
# deck and run
# ----------------------------------------------------------------------

def deck(header, netlist, vdd, ports, size, pieces):
    w, l = size
    lines = [f"weight: branch currents of {CELL} at one bias",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f".option {OPTIONS}",
             "",
             f"VDD   vdd  0 {vdd:.6g}",
             f"IREF  vbp  0 {IREF:.6g}",
             f"VHOLD hold 0 {vdd - VSD:.6g}"]
    lines += [f"XREF{index} vbp vbp vdd vdd {MODEL} W={w:g} L={l:g}" for index in range(REFERENCE)]
    lines += [f"V{net.lower()} {net.lower()} hold 0" for net in NETS]
    lines += [f"XDUT {' '.join(port.lower() for port in ports)} {CELL}",
              "",
              ".control",
              "set num_threads=1",
              "set numdgt=12",
              "op"]
    probes = [f"i(v{net.lower()})" for net in NETS] + ["v(vdd)", "v(vbp)"]
    probes += [f"v(xdut.{piece})" for piece in pieces]
    for start in range(0, len(probes), PER_LINE):
        lines.append("print " + " ".join(probes[start:start + PER_LINE]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def simulate(folder, text):
    """Run the deck as weight.sp in `folder`; the path of weight.log."""
    try:
        return ngspice.run(folder, text, name=NAME)
    except ngspice.NgspiceError as error:
        raise WeightError(str(error)) from None


def read_output(path, names):
    """Values of `names` printed in the ngspice log at `path`, each exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WeightError(f"no ngspice output at {path}: {error.strerror}") from None
    try:
        return ngspice.values(text, names, where=str(path))
    except ngspice.NgspiceError as error:
        raise WeightError(str(error)) from None


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------

def worst_deviation(currents):
    """Largest |I - mean| of the thermometer branches in LSB, its branch, and the LSB.

    The LSB is the thermometer mean over 16. The first branch wins a tie.
    """
    if len(currents) != linearity.BRANCHES:
        raise WeightError(f"{len(currents)} branch currents, not {linearity.BRANCHES}")
    thermo = currents[:linearity.THERMO]
    mean = sum(thermo) / len(thermo)
    if not mean > 0:
        raise WeightError(f"the thermometer branches carry a mean of {mean:.6g} A; "
                          "the array is not biased")
    lsb = mean / linearity.SEGMENT
    deviations = [abs(current - mean) / lsb for current in thermo]
    worst = max(range(len(deviations)), key=lambda index: (deviations[index], -index))
    return deviations[worst], worst, lsb


def bit_errors(currents, lsb):
    bits = currents[linearity.THERMO:]
    return [current / lsb - (1 << bit) for bit, current in enumerate(bits)]


def figure(name, value, digits=6):
    # round first, so that a residue of -1e-12 is not printed as -0.000000
    return f"{name} = {round(value, digits) + 0.0:.{digits}f}"


def vdd_drop(values, pieces):
    """Largest drop of a VDD piece below the VDD pin, in V."""
    return max(values["v(vdd)"] - values[f"v(xdut.{piece})"] for piece in pieces)


# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------

def measure(env):
    setting = environment(env)
    size = unit_size()
    netlist = read_netlist(setting["netlist"])
    check_ports(netlist["ports"])
    pieces = vdd_pieces(netlist["nodes"])
    text, probes = deck(setting["header"], setting["netlist"], setting["vdd"],
                        netlist["ports"], size, pieces)
    values = read_output(simulate(setting["folder"], text), probes)

    currents = [values[f"i(v{net.lower()})"] for net in NETS]
    deviation, worst, lsb = worst_deviation(currents)
    lines = [figure("branch_dev_lsb", deviation), f"worst_branch = {worst}"]
    lines += [figure(f"bit{bit}_error_lsb", error)
              for bit, error in enumerate(bit_errors(currents, lsb))]
    lines += [figure("branch_mean_ua", lsb * linearity.SEGMENT * 1e6),
              figure("array_current_ma", sum(currents) * 1e3),
              figure("reference_vsg_v", values["v(vdd)"] - values["v(vbp)"])]

    if pieces:
        lines.append(figure("vdd_drop_mv", vdd_drop(values, pieces) * 1e3, 4))
    else:
        lines.append("note: the netlist has no VDD pieces (VDD__*), so vdd_drop_mv is not measured")

    if netlist["caps"]:
        branch = ground_caps(netlist["caps"], NETS)
        vbp = ground_caps(netlist["caps"], ["VBP"])["VBP"]
        lines += [figure("branch_cvss_sum_ff", sum(branch.values()) * 1e15, 4),
                  figure("branch_cvss_max_ff", max(branch.values()) * 1e15, 4),
                  figure("vbp_cvss_ff", vbp * 1e15, 4)]
        bare = [net for net in NETS if branch[net] == 0]
        if bare:
            lines.append(f"note: {len(bare)} branch nets have no capacitance to ground "
                         f"({', '.join(bare[:8])}{' ...' if len(bare) > 8 else ''})")
    else:
        lines.append("note: the netlist has no capacitors, so branch_cvss_sum_ff, "
                     "branch_cvss_max_ff and vbp_cvss_ff are not measured")
    return lines


def main():
    try:
        lines = measure(os.environ)
    except WeightError as error:
        print(f"weight: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
