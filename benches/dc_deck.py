#!/usr/bin/env python3
# ----------------------------------------------------------------------
# dc_deck.py
# writes the dc bench of dac10
# ----------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dc.sp"
MODEL = "sky130_fd_pr__pfet_g5v0d10v5"


def load_module(name, file):
    spec = importlib.util.spec_from_file_location(name, ROOT / "designs" / "dac10" / file)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_build():
    return load_module("dac10_build", "build.py")


def sizes(build):
    """(cascode w, l) and (switch w, l) of every branch's cell, per finger."""
    thermo = ((build.CASCODE_W, build.CASCODE_L), (build.SWITCH_W, build.SWITCH_L))
    result = [thermo] * 63
    for name in sorted(build.BINARY):
        cascode, switch = build.BINARY[name]
        result.append((cascode[:2], switch[:2]))
    return result


# IREF sunk by 16 uA in parallel with 62.5 Mohm and 50 fF, 250 ohm loads
SINK_AND_LOADS = ["VSINK    iref   sink   DC 0", "ISINK    sink   0      DC {iref}",
                  "RSINK    sink   0      62.5Meg", "CSINK    sink   0      50f",
                  "VOUTP    ioutp  loadp  DC 0", "RLOADP   loadp  0      {load}",
                  "VOUTN    ioutn  loadn  DC 0", "RLOADN   loadn  0      {load}"]


def instance(count):
    """XDUT of dac10 with every branch on IOUTP: SWP on ground, SWN on vsup."""
    words = ["vsup", "0", "iref", "ioutp", "ioutn"] + ["0"] * count + ["vsup"] * count + ["dac10"]
    return load_module("dac10_top_netlist", "top_netlist.py").wrapped(words, "XDUT")


def deck():
    build = load_build()
    branches = sizes(build)
    count = len(branches)
    lines = ["dc operating point of dac10",
             "* ----------------------------------------------------------------------",
             "* dc.sp",
             "* full scale, supply current and margins, written by dc_deck.py",
             "* ----------------------------------------------------------------------",
             "",
             "* Every branch is steered to IOUTP. The margins come from replica devices",
             "* at ideal copies of the block's node voltages, because the extracted",
             "* devices are renumbered; the replicas draw nothing from the block.",
             "* The supply node is vsup, not vdd: with the parameter vdd defined, ngspice",
             "* read the later vdd nodes of the long XDUT line as the parameter {vdd}.",
             "",
             ".param load = 250",
             ".param iref = 16u",
             "",
             "* ---- supply, sink and loads ------------------------------------------",
             "VDD      vsup   0      DC {vdd}"]
    lines += instance(count) + SINK_AND_LOADS
    lines += ["", "* ---- replicas --------------------------------------------------------",
              "ECVDD    cvdd   0      vsup   0      1",
              "ECVBP    cvbp   0      xdut.vbp 0    1",
              "ECVBC    cvbc   0      xdut.vbc 0    1",
              "ECOUT    cout   0      ioutp  0      1"]
    unit = f"W={build.UNIT_W:g} L={build.UNIT_L:g}"
    for index, (cascode, switch) in enumerate(branches):
        lines += [f"ECBR{index} cbr{index} 0 xdut.br{index} 0 1",
                  f"ECCN{index} ccn{index} 0 xdut.xsw{index}.cn 0 1",
                  f"XRA{index} cbr{index} cvbp cvdd cvdd {MODEL} {unit}",
                  f"XRB{index} ccn{index} cvbc cbr{index} cvdd {MODEL} W={cascode[0]:g} L={cascode[1]:g}",
                  f"XRC{index} cout 0 ccn{index} ccn{index} {MODEL} W={switch[0]:g} L={switch[1]:g}"]
    lines += ["", ".control", "set num_threads=1", "op",
              'echo "RAW vdd $&v(vsup)"', 'echo "RAW vbp $&v(cvbp)"', 'echo "RAW ioutp $&v(ioutp)"',
              'echo "RAW isupply $&i(VDD)"', 'echo "RAW iref $&i(VSINK)"',
              'echo "RAW ioutp_dc $&i(VOUTP)"', 'echo "RAW ioutn_dc $&i(VOUTN)"']
    for index in range(count):
        lines += [f'echo "RAW br{index} $&v(cbr{index})"', f'echo "RAW cn{index} $&v(ccn{index})"',
                  f'echo "RAW vdsat_m1_{index} $&@m.xra{index}.m{MODEL}[vdsat]"',
                  f'echo "RAW vdsat_m2_{index} $&@m.xrb{index}.m{MODEL}[vdsat]"',
                  f'echo "RAW vdsat_m3_{index} $&@m.xrc{index}.m{MODEL}[vdsat]"',
                  f'echo "RAW gds_m1_{index} $&@m.xra{index}.m{MODEL}[gds]"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    DECK.write_text(deck())
    print(f"dc_deck: wrote {DECK.relative_to(ROOT)}", file=sys.stderr)
