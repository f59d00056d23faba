#!/usr/bin/env python3
# ----------------------------------------------------------------------
# core_timing.py
# ngspice wall time of the planned dac10 core
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

ROOT       = Path(__file__).resolve().parent.parent
BUILD      = ROOT / "build" / "ci_budget"
DEVICE     = "sky130_fd_pr__pfet_g5v0d10v5"
CORNER     = "tt"
TEMP       = 27
VDD        = 3.3

# Hold VBC 2.1 V below VDD. At 1.6 V the cascode's 1.24 V VSG leaves the
# L=6 units at VDS 0.36 V against a VDSAT of 0.52 V, and the branches read 13.8 uA.
VBC_DROP   = 2.1
VOUT       = 0.13
IREF       = 16e-6
UNIT_W     = 1
UNIT_L     = 6
CASCODE_W  = 4
CASCODE_L  = 0.5
MIN_W      = 0.42
REF_UNITS  = 16
THERMO     = 63
BINARY     = (1, 2, 4, 8)
RUNS       = 2
SEARCH     = re.compile(r"^(\S+) = (\S+)$")


# ----------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------

def branches():
    binary = [(f"b{i}", units) for i, units in enumerate(BINARY)]
    thermo = [(f"t{i:02d}", 16) for i in range(THERMO)]
    return binary + thermo


def switch_width(units):
    return max(MIN_W, round(CASCODE_W * units / 16, 3))


def fet(name, drain, gate, source, bulk, width, length):
    return f"{name} {drain} {gate} {source} {bulk} {DEVICE} W={width} L={length}"


def header(title):
    pdk = os.environ["PDK_ROOT"]
    return [
        f"* {title}",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER}",
        f".temp {TEMP}",
        "",
        f"vdd vdd 0 {VDD}",
    ]


def core_lines():
    lines = []
    count = 0

    lines.append("* reference")
    lines.append(f"iref vbp 0 {IREF:g}")
    for i in range(REF_UNITS):
        lines.append(fet(f"xref_{i:02d}", "vbp", "vbp", "vdd", "vdd", UNIT_W, UNIT_L))
        count += 1
    lines.append(f"vbc vdd vbc {VBC_DROP}")

    lines.append("")
    lines.append("* outputs held at a fixed voltage")
    lines.append(f"vioutp ioutp 0 {VOUT}")
    lines.append(f"vioutn ioutn 0 {VOUT}")
    lines.append("vidx idx 0 0")

    for k, (name, units) in enumerate(branches()):
        width = switch_width(units)
        lines.append("")
        lines.append(f"* branch {name}")
        for i in range(units):
            lines.append(fet(f"xm1_{name}_{i:02d}", f"c_{name}", "vbp", "vdd", "vdd", UNIT_W, UNIT_L))
        lines.append(fet(f"xm2_{name}", f"n_{name}", "vbc", f"c_{name}", "vdd", width, CASCODE_L))
        lines.append(fet(f"xm3_{name}", "ioutp", f"swp_{name}", f"n_{name}", f"n_{name}", width, CASCODE_L))
        lines.append(fet(f"xm4_{name}", "ioutn", f"swn_{name}", f"n_{name}", f"n_{name}", width, CASCODE_L))
        lines.append(f"bswp_{name} swp_{name} 0 v = abs(v(idx) - {k}) < 0.5 ? 0 : v(vdd)")
        lines.append(f"bswn_{name} swn_{name} 0 v = v(vdd) - v(swp_{name})")
        count += units + 3

    return lines, count


def sweep_control():
    points = len(branches())
    return [
        ".control",
        "set num_threads=1",
        f"dc vidx 0 {points - 1} 1",
        "let weight = vioutp#branch * 1e6",
        "print weight[0] weight[1] weight[2] weight[3] weight[4] weight[35] weight[66]",
        f"print vecmin(weight[4,{points - 1}]) vecmax(weight[4,{points - 1}])",
        "let total = (vioutp#branch + vioutn#branch) * 1e6",
        "print total[0]",
        "rusage all",
        ".endc",
    ]


def bias_control():
    probes = {
        "m1": "xm1_t00_00",
        "m2": "xm2_t00",
        "m3": "xm3_t00",
    }
    lines = [".control", "set num_threads=1", "alter vidx 4", "op", "print v(vbp) v(vbc) v(c_t00) v(n_t00)"]
    for label, instance in probes.items():
        model = f"@m.{instance}.m{DEVICE}"
        lines.append(f"let {label}_vds = {model}[vds]")
        lines.append(f"let {label}_vdsat = {model}[vdsat]")
        lines.append(f"print {label}_vds {label}_vdsat")
    lines.append(".endc")
    return lines


def write_core(path, control):
    body, count = core_lines()
    text = header("dac10 core, schematic level") + [""] + body + [""] + control + [".end"]
    path.write_text("\n".join(text) + "\n")
    return count


def write_load(path):
    text = header("model load") + [
        fet("xone", "vdd", "vdd", "vdd", "vdd", UNIT_W, UNIT_L),
        "",
        ".control",
        "set num_threads=1",
        "op",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(text) + "\n")


# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------

def ngspice(deck):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=BUILD,
        env=environment,
        capture_output=True,
        text=True,
    )
    elapsed = time.perf_counter() - start
    output = result.stdout + result.stderr
    failed = result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M)
    if failed:
        sys.stderr.write(output)
        raise SystemExit(f"ngspice failed on {deck.name}")
    return elapsed, output


def values(output):
    found = {}
    for line in output.splitlines():
        match = SEARCH.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def analysis_time(output):
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", output)
    return float(match.group(1)) if match else float("nan")


def version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    return "unknown"


def report(name, value):
    print(f"{name:<22} = {value}")


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------

def main():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")

    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    load_deck = BUILD / "load.sp"
    core_deck = BUILD / "core.sp"
    bias_deck = BUILD / "bias.sp"
    write_load(load_deck)
    devices = write_core(core_deck, sweep_control())
    write_core(bias_deck, bias_control())
    points = len(branches())

    report("ngspice", version())
    report("nproc", os.cpu_count())
    report("devices", devices)
    report("points", points)
    report("vdd", f"{VDD} V")
    report("vbc", f"{VDD - VBC_DROP:.2f} V")
    report("vout", f"{VOUT} V")

    # bias check
    _, output = ngspice(bias_deck)
    bias = values(output)
    for name in ("v(vbp)", "v(vbc)", "v(c_t00)", "v(n_t00)"):
        report(name, f"{float(bias[name]):.3f} V")
    for label in ("m1", "m2", "m3"):
        vds = abs(float(bias[f"{label}_vds"]))
        vdsat = abs(float(bias[f"{label}_vdsat"]))
        state = "sat" if vds > vdsat else "NOT sat"
        report(f"{label}_vds/vdsat", f"{vds:.3f} / {vdsat:.3f} V {state}")

    # model load
    load_times = [ngspice(load_deck)[0] for _ in range(RUNS)]
    for i, seconds in enumerate(load_times, 1):
        report(f"load_run{i}", f"{seconds:.2f} s")

    # full sweep
    core_times = []
    analysis_times = []
    for i in range(1, RUNS + 1):
        seconds, output = ngspice(core_deck)
        core_times.append(seconds)
        analysis_times.append(analysis_time(output))
        report(f"core_run{i}", f"{seconds:.2f} s")
        report(f"core_run{i}_analysis", f"{analysis_times[-1]:.2f} s")
    weights = values(output)
    for name, value in weights.items():
        report(name, f"{float(value):.3f} uA")

    per_point = (min(core_times) - min(load_times)) / points
    report("per_point", f"{per_point:.3f} s")
    report("per_point_analysis", f"{min(analysis_times) / points:.3f} s")


if __name__ == "__main__":
    main()
