#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sweep.py
# array over a sweep of unit sizes, DRC and LVS
# ----------------------------------------------------------------------

import argparse
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "designs" / "sweep"))

from rst import commit, heading, paragraph, table                   # noqa: E402
from transistorgrid import ArrayError, DeviceError                  # noqa: E402
import sweep_cells as sizes                                             # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

WIDTHS   = (0.42, 1.005, 2.0, 5.0)
LENGTHS  = (0.5, 1.0, 6.03, 12.0, 20.0)
DEVICE   = sizes.DEVICE
FOLDER   = ROOT / "build" / "sweep"
REPORT   = ROOT / "doc" / "sizes.rst"
COMMAND  = "make sweep"
WORKERS  = 2
VERDICT  = re.compile(r"^(PASS|FAIL|ERROR)\s+(drc|lvs)\b(.*)$", re.M)


class SweepError(RuntimeError):
    pass


name_of = sizes.name_of


# ----------------------------------------------------------------------
# build
# ----------------------------------------------------------------------

def build(w, l):
    """Layout, netlist and sign-off configuration of one size, or the reason it was refused."""
    name = name_of(w, l)
    try:
        array = sizes.array(w, l)
    except (ArrayError, DeviceError) as error:
        return {"name": name, "w": w, "l": l, "refused": str(error)}
    gds = array.write_gds(FOLDER / f"{name}.gds")
    spice = array.write_spice(FOLDER / f"{name}.spice", sizes.header(name))
    config = FOLDER / f"{name}.toml"
    config.write_text("\n".join([
        "# ----------------------------------------------------------------------",
        f"# {name}.toml",
        "# one size of the array sweep, written by sweep.py",
        "# ----------------------------------------------------------------------",
        "",
        'include = "signoff/dac10.limits.toml"',
        "",
        "[[cell]]",
        f'name      = "{name}"',
        f'layout    = "{Path(gds).relative_to(ROOT)}"',
        f'schematic = "{Path(spice).relative_to(ROOT)}"',
        ""]))
    box = array.cell.dbbox()
    return {"name": name, "w": w, "l": l, "config": config, "width": box.width(),
            "height": box.height(), "pitch": array.pitch[0] / 1000,
            "site": array.sites["cs_quarter"].pitch()[0] / 1000}


# ----------------------------------------------------------------------
# sign-off
# ----------------------------------------------------------------------

def verdicts(text):
    """{'drc': (passed, detail), 'lvs': ...} from the summary lines of a signoff run."""
    found = {}
    for state, check, rest in VERDICT.findall(text):
        found[check] = (state == "PASS", rest.strip())
    missing = [check for check in ("drc", "lvs") if check not in found]
    if missing:
        raise SweepError(f"signoff printed no verdict for {', '.join(missing)}")
    return found


def judge(entry, signoff):
    start = time.monotonic()
    command = shlex.split(signoff) + ["run", str(entry["config"].relative_to(ROOT)),
                                      "--only", "drc,lvs"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    entry["seconds"] = time.monotonic() - start
    details = ""
    for line in (result.stdout + result.stderr).splitlines():
        if line.strip().startswith("fail "):
            details += " " + line.strip()[5:]
    entry["details"] = details.strip()
    try:
        entry["checks"] = verdicts(result.stdout)
    except SweepError as error:
        entry["checks"] = {"drc": (False, str(error)), "lvs": (False, str(error))}
    return entry


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

def write_report(entries, head):
    out = [".. " + "-" * 70, ".. sizes.rst", ".. array over unit sizes, written by make sweep",
           ".. " + "-" * 70, ""]
    title = "Array over unit sizes"
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += paragraph(
        "The current-source array of dac10 is built by the library with dac10's groups on its "
        "16 x 16 grid, with guard ring and routing, at every unit size of a sweep of the "
        f"{DEVICE} over its legal range, and each build goes through DRC and LVS against the "
        "netlist that the library writes of the same drawing. Every figure comes from "
        f"``{COMMAND}`` at commit {head}, two sign-off runs at a time.")
    out += paragraph(
        "A site holds two rows of two units, and the met3 trunks of its column run over it. "
        "Where a short unit leaves a column fewer lanes than it has branches, the router "
        "widens the site pitch to the smallest that holds them before the guard ring is "
        "drawn, and the pitch column gives the routed pitch with the drawn one in "
        "parentheses. The two sizes at the ends of the sweep are also signed off in CI, "
        "with extraction, as cells of the dac10 configuration.")
    out += heading("1. Results")
    out += paragraph("The sizes and their results are listed in the following table.")
    rows = []
    for entry in entries:
        size = [f"{entry['w']:g}", f"{entry['l']:g}"]
        if "refused" in entry:
            rows.append(size + ["", "", "", "", "refused", "refused", entry["refused"]])
            continue
        checks = entry["checks"]
        pitch = f"{entry['pitch']:.3f}" + (f" ({entry['site']:.3f})"
                                           if entry["pitch"] != entry["site"] else "")
        rows.append(size + [pitch, f"{entry['width']:.2f}", f"{entry['height']:.2f}",
                            f"{entry['width'] * entry['height']:,.0f}",
                            "pass" if checks["drc"][0] else "fail",
                            "pass" if checks["lvs"][0] else "fail",
                            f"{entry['seconds']:.0f} s" + (f"; {entry['details']}"
                                                           if entry["details"] else "")])
    out += table(["W (um)", "L (um)", "Site pitch (um)", "Width (um)", "Height (um)",
                  "Area (um2)", "DRC", "LVS", "Run time and findings"], rows,
                 [6, 6, 12, 9, 9, 9, 6, 6, 37], "array sizes")
    REPORT.write_text("\n".join(out).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description="array over a sweep of unit sizes")
    parser.add_argument("--signoff", default="signoff", help="signoff command")
    args = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)
    entries = [build(w, l) for w in WIDTHS for l in LENGTHS]
    built = [entry for entry in entries if "refused" not in entry]
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda entry: judge(entry, args.signoff), built))
    write_report(entries, commit(ROOT, [REPORT], lambda message: sys.exit(f"sweep: {message}")))
    failed = [entry["name"] for entry in built
              if not all(passed for passed, _ in entry["checks"].values())]
    refused = [entry["name"] for entry in entries if "refused" in entry]
    print(f"sweep: {len(built)} of {len(entries)} sizes built, {len(failed)} failed DRC or LVS; "
          f"wrote {REPORT.relative_to(ROOT)}")
    for name in refused + failed:
        print(f"sweep: {name} {'refused' if name in refused else 'failed'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
