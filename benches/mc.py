#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mc.py
# dac10 linearity yield over mismatch samples
# ----------------------------------------------------------------------

import argparse
import csv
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

import linearity as bench                                   # noqa: E402
from rst import commit, heading, paragraph, table           # noqa: E402
from transistorgrid import ngspice                          # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

CONFIG     = "signoff/dac10_full.toml"
LIMITS     = ROOT / "signoff" / "dac10.limits.toml"
BENCH      = "linearity"
FOLDER     = ROOT / "build" / "mc"
DATA       = ROOT / "doc" / "linearity"
NOMINAL    = DATA / "nominal.csv"
REPORT     = ROOT / "doc" / "linearity.rst"
PICTURE    = ROOT / "doc" / "linearity.png"
COMPARISON = DATA / "weight_compare.csv"
SIZING     = ROOT / "doc" / "sizing.rst"
COMMAND    = "make mc"
CORNERS    = ("tt", "ss", "ff", "sf", "fs")
CODES      = bench.CODES
DNL_LIMIT  = bench.DNL_LIMIT
INL_LIMIT  = bench.INL_LIMIT
THERMO     = bench.THERMO
CONFIDENCE = 0.95

SAMPLE_FIGURES  = ("dnl_max_lsb", "inl_max_lsb", "dnl_pass", "inl_pass", "unit_sigma_pct")
NOMINAL_FIGURES = ("dnl_max_lsb", "inl_max_lsb", "dnl_code", "inl_code", "branch_mean_ua",
                   "bit0_error_lsb", "bit1_error_lsb", "bit2_error_lsb", "bit3_error_lsb",
                   "fit_diff_lsb")
FLAGS      = ("dnl_pass", "inl_pass")
CODE_NAMES = ("dnl_code", "inl_code")
ROWS       = {"dnl_yield": "dnl_pass", "inl_yield": "inl_pass"}

PREDICTED_SIGMA = "Predicted sigma(dI/I) at tt"
PREDICTED_YIELD = "INL and DNL yield at the predicted sigma"

SAMPLE_FOLDER = re.compile(r"tt_sample_(.*)")
SAMPLES_FILE  = re.compile(r"samples_(\d+)\.csv")
SOURCE_LINE   = re.compile(r"# make mc ran (signoff sim \S.*?) at commit (\S.*?), netlist (\S+)")
COMPARE_LINE  = re.compile(r"# written by benches/weight_compare.py from (\S.*?) and (\S.*?), "
                           r"commit ([0-9a-f]{7,40})")
COMPARE_NAMES = ("linearity_ua", "weight_ua", "linearity_lsb", "weight_lsb", "diff_lsb")
SIZING_RUN    = re.compile(r"``(make sizing)``\s+at\s+commit\s+([0-9a-f]{7,40})")


class McError(RuntimeError):
    pass


def fail(message):
    raise McError(message)


# ----------------------------------------------------------------------
# statistics
# ----------------------------------------------------------------------

def binomial_cdf(passed, count, p):
    """Probability of at most `passed` successes in `count` trials at p."""
    if passed < 0:
        return 0.0
    if passed >= count or p <= 0.0:
        return 1.0
    if p >= 1.0:
        return 0.0
    total = math.fsum(math.exp(math.log(math.comb(count, k)) + k * math.log(p)
                               + (count - k) * math.log1p(-p))
                      for k in range(passed + 1))
    return min(total, 1.0)


def bisect(falling, target):
    """The p in 0 to 1 at which the falling function meets target."""
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if falling(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def clopper_pearson(passed, count, confidence=CONFIDENCE):
    """Exact two-sided interval of a yield of `passed` of `count`."""
    if not (isinstance(passed, int) and isinstance(count, int)) or count < 1 \
            or not 0 <= passed <= count:
        fail(f"no yield interval for {passed} of {count}")
    tail = (1 - confidence) / 2
    lower = 0.0 if passed == 0 else bisect(lambda p: binomial_cdf(passed - 1, count, p),
                                           1 - tail)
    upper = 1.0 if passed == count else bisect(lambda p: binomial_cdf(passed, count, p), tail)
    return lower, upper


def yields(samples):
    """{row: (passed, count, yield, lower, upper)} of the pass flags of the samples."""
    count = len(samples)
    found = {}
    for row, flag in ROWS.items():
        passed = sum(1 for sample in samples if sample[flag] == 1)
        found[row] = (passed, count, passed / count) + clopper_pearson(passed, count)
    return found


def unit_sigma(samples):
    """Root mean square of the samples' unit spreads, in %, and its relative standard error.

    Each sample's spread is a sample deviation of 63 branches, so the pooled
    variance has 62 degrees of freedom a sample."""
    mean_square = math.fsum(sample["unit_sigma_pct"] ** 2 for sample in samples) / len(samples)
    return math.sqrt(mean_square), 1 / math.sqrt(2 * (THERMO - 1) * len(samples))


def samples_to_confirm(predicted, confidence=CONFIDENCE):
    """Samples, all passing, at which the interval's lower end reaches `predicted`."""
    if predicted >= 1.0:
        return None
    return math.ceil(math.log((1 - confidence) / 2) / math.log(predicted))


# ----------------------------------------------------------------------
# run folder
# ----------------------------------------------------------------------

def read_log(path, names):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        return ngspice.values(path.read_text(), names, where=str(path))
    except ngspice.NgspiceError as error:
        fail(str(error))


def check_flags(found, where):
    for flag in FLAGS:
        if found[flag] not in (0.0, 1.0):
            fail(f"{where}: {flag} = {found[flag]:g}, not 0 or 1")
        found[flag] = int(found[flag])


def check_codes(found, where):
    for name in CODE_NAMES:
        value = found[name]
        if value != int(value) or not 0 <= value < CODES:
            fail(f"{where}: {name} = {value:g} is not a code of 0 to {CODES - 1}")
        found[name] = int(value)


def read_run(folder, count):
    """Figures of samples 1 to `count` and of the nominal corners from a signoff sim folder."""
    runs = Path(folder) / "spec" / BENCH
    if not runs.is_dir():
        fail(f"{runs} is missing")

    # sample folders
    found = {}
    for path in runs.iterdir():
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if not match:
            continue
        if not re.fullmatch(r"[1-9]\d*", match.group(1)):
            fail(f"{runs}: sample folder {path.name} has no sample number")
        found[int(match.group(1))] = path
    wanted = set(range(1, count + 1))
    missing = sorted(wanted - set(found))
    extra = sorted(set(found) - wanted)
    if missing or extra:
        parts = ([f"lacks {', '.join(map(str, missing[:8]))}"] if missing else []) + \
                ([f"holds {', '.join(map(str, extra[:8]))} too"] if extra else [])
        fail(f"{runs} does not hold exactly the samples 1 to {count}: {' and '.join(parts)}")

    # figures
    samples = []
    for number in range(1, count + 1):
        log = found[number] / "post.log"
        figures = read_log(log, SAMPLE_FIGURES)
        check_flags(figures, log)
        if not figures["unit_sigma_pct"] > 0:
            fail(f"{log}: unit_sigma_pct = {figures['unit_sigma_pct']:g} is not above 0")
        samples.append({"sample": number, **figures})
    nominal = {}
    for corner in CORNERS:
        log = runs / corner / "post.log"
        figures = read_log(log, NOMINAL_FIGURES)
        check_codes(figures, log)
        nominal[corner] = figures
    return samples, nominal


def read_values(folder, samples):
    """Netlist of the run, after checking signoff's own yields against the samples'."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        fail(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") in ROWS]
    measured = yields(samples)
    netlists = set()
    for name in ROWS:
        lines = [row for row in rows if row["row"] == name]
        if len(lines) != 1:
            fail(f"{path} holds {len(lines)} lines of the {name} row, not one")
        line = lines[0]
        if f"mean of {len(samples)} samples" not in (line.get("where") or ""):
            fail(f"{path}: the {name} row is not the mean of {len(samples)} samples")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            fail(f"{path}: the {name} row has no value")
        if abs(value - measured[name][2]) > 1e-6:
            fail(f"{path}: the {name} row gives {value:g}, the post.log files "
                 f"{measured[name][2]:g}")
        netlists.add(line.get("netlist") or "")
    if len(netlists) != 1 or "" in netlists:
        fail(f"{path} names no single netlist for the yield rows")
    return netlists.pop()


# ----------------------------------------------------------------------
# data files
# ----------------------------------------------------------------------

def source_line(command, head, netlist):
    return f"# make mc ran {command} at commit {head}, netlist {netlist}"


def write_samples(path, samples, source):
    lines = [source, ",".join(("sample",) + SAMPLE_FIGURES)]
    for sample in samples:
        lines.append(",".join([str(sample["sample"])]
                              + [str(sample[name]) if name in FLAGS else f"{sample[name]:.6g}"
                                 for name in SAMPLE_FIGURES]))
    path.write_text("\n".join(lines) + "\n")


def write_nominal(path, nominal, source):
    lines = [source, ",".join(("corner",) + NOMINAL_FIGURES)]
    for corner in CORNERS:
        figures = nominal[corner]
        lines.append(",".join([corner] + [str(figures[name]) if name in CODE_NAMES
                                          else f"{figures[name]:.6g}"
                                          for name in NOMINAL_FIGURES]))
    path.write_text("\n".join(lines) + "\n")


def read_table(path, key, names):
    """Source and rows of a data file written by write_samples or write_nominal."""
    if not path.is_file():
        fail(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        fail(f"{path} is empty")
    match = SOURCE_LINE.fullmatch(lines[0].strip())
    if not match:
        fail(f"{path}: the first line does not name the command and commit")
    header = (key,) + names
    if len(lines) < 2 or tuple(lines[1].split(",")) != header:
        fail(f"{path}: the second line is not the header {','.join(header)}")
    rows = []
    for count, line in enumerate(lines[2:], 3):
        words = line.split(",")
        if len(words) != len(header):
            fail(f"{path} line {count}: {len(words)} fields, not {len(header)}")
        row = {key: words[0]}
        for name, word in zip(names, words[1:]):
            try:
                row[name] = ngspice.number(word)
            except ngspice.NgspiceError:
                fail(f"{path} line {count}: {name} '{word}' is not a number")
        rows.append(row)
    source = {"command": match.group(1), "commit": match.group(2), "netlist": match.group(3)}
    return source, rows


def read_samples(path):
    """Source and sample rows of samples_N.csv, which must hold samples 1 to N."""
    path = Path(path)
    match = SAMPLES_FILE.fullmatch(path.name)
    if not match or int(match.group(1)) < 1:
        fail(f"{path} is not named samples_N.csv")
    count = int(match.group(1))
    source, rows = read_table(path, "sample", SAMPLE_FIGURES)
    if len(rows) != count:
        fail(f"{path} holds {len(rows)} samples, not {count}")
    for number, row in enumerate(rows, 1):
        if row["sample"] != str(number):
            fail(f"{path}: row {number} is sample {row['sample']}")
        row["sample"] = number
        check_flags(row, f"{path} sample {number}")
    ran = re.search(r"--samples (\d+)(?: |$)", source["command"])
    if not ran or int(ran.group(1)) != count:
        fail(f"{path}: its command does not run {count} samples")
    source["count"] = count
    return source, rows


def read_nominal(path):
    source, rows = read_table(Path(path), "corner", NOMINAL_FIGURES)
    corners = tuple(row["corner"] for row in rows)
    if corners != CORNERS:
        fail(f"{path} holds the corners {', '.join(corners) or 'none'}, "
             f"not {', '.join(CORNERS)}")
    for row in rows:
        check_codes(row, f"{path} corner {row['corner']}")
    return source, {row["corner"]: row for row in rows}


# ----------------------------------------------------------------------
# sizing report
# ----------------------------------------------------------------------

def list_row(lines, label, path):
    places = [k for k, line in enumerate(lines) if line.strip() == f"* - {label}"]
    if len(places) != 1:
        fail(f"{path} holds {len(places)} rows '{label}', not one")
    at = places[0] + 1
    if at >= len(lines) or not lines[at].strip().startswith("- "):
        fail(f"{path}: the row '{label}' has no value")
    return lines[at].strip()[2:].strip()


def read_comparison(path=COMPARISON):
    """Sources and the 67 branch rows of the weight comparison of weight_compare.py."""
    if not path.is_file():
        fail(f"{path} is missing; run benches/weight_compare.py with --out")
    lines = path.read_text().splitlines()
    match = COMPARE_LINE.fullmatch(lines[0].strip()) if lines else None
    if not match:
        fail(f"{path}: the first line does not name the two runs and the commit")
    header = ("branch",) + COMPARE_NAMES
    if len(lines) < 2 or tuple(lines[1].split(",")) != header:
        fail(f"{path}: the second line is not the header {','.join(header)}")
    rows = []
    for count, line in enumerate(lines[2:], 3):
        words = line.split(",")
        if len(words) != len(header) or words[0] != str(len(rows)):
            fail(f"{path} line {count}: not branch {len(rows)} with {len(header)} fields")
        try:
            rows.append({name: ngspice.number(word) for name, word in zip(COMPARE_NAMES, words[1:])})
        except ngspice.NgspiceError:
            fail(f"{path} line {count}: a field is not a number")
    if len(rows) != bench.BRANCHES:
        fail(f"{path} holds {len(rows)} branches, not {bench.BRANCHES}")
    source = {"linearity": match.group(1), "weight": match.group(2), "commit": match.group(3)}
    return source, rows


def read_sizing(path=SIZING):
    """Predicted unit sigma and yields, in %, and the run that made them."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    text = path.read_text()
    lines = text.splitlines()
    sigma = re.fullmatch(r"(\d+\.?\d*) %", list_row(lines, PREDICTED_SIGMA, path))
    if not sigma:
        fail(f"{path}: the row '{PREDICTED_SIGMA}' is not a figure in %")
    both = re.fullmatch(r"(\d+\.?\d*) % and (\d+\.?\d*) %", list_row(lines, PREDICTED_YIELD, path))
    if not both:
        fail(f"{path}: the row '{PREDICTED_YIELD}' is not two figures in %")
    run = SIZING_RUN.search(text)
    if not run:
        fail(f"{path} names no make sizing run and commit")
    return {"sigma_pct": float(sigma.group(1)), "inl_yield_pct": float(both.group(1)),
            "dnl_yield_pct": float(both.group(2)), "command": run.group(1),
            "commit": run.group(2)}


def read_conditions(path=LIMITS):
    """'tt, 3.3 V, 27 C' for each corner of the limits file."""
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    found = {}
    for corner in corners:
        try:
            found[corner["name"]] = (f"{corner['process']}, {corner['vdd']:g} V, "
                                     f"{corner['temp']:g} C")
        except (KeyError, TypeError, ValueError):
            fail(f"{path}: corner {corner.get('name', '?')} lacks a process, vdd or temp")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        fail(f"{path} has no corner {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------
# picture
# ----------------------------------------------------------------------

def plot(samples, count, path=PICTURE):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=110)
    panels = (("dnl_max_lsb", DNL_LIMIT, "worst |DNL| (LSB)"),
              ("inl_max_lsb", INL_LIMIT, "worst |INL| (LSB)"))
    for axis, (name, limit, label) in zip(axes, panels):
        data = [sample[name] for sample in samples]
        top = max(1.2 * limit, 1.05 * max(data))
        axis.hist(data, bins=[top * k / 30 for k in range(31)], color="#1f77b4",
                  edgecolor="white", linewidth=0.5)
        axis.axvline(limit, color="#d62728", linestyle="--", linewidth=1)
        axis.set_xlim(0, top)
        axis.set_xlabel(label)
        axis.set_ylabel(f"samples of {count}")
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

def percent(value, digits=2):
    return f"{100 * value:.{digits}f} %"


def netlist_words(netlist):
    return "the schematic" if netlist == "schematic" else f"the {netlist} netlist"


def against(predicted, lower, upper):
    if predicted > upper:
        return "above"
    if predicted < lower:
        return "below"
    return "inside"


def comparison_section(comparison):
    source, rows = comparison
    thermo = rows[:THERMO]
    ratio = (math.fsum(row["linearity_ua"] for row in thermo)
             / math.fsum(row["weight_ua"] for row in thermo))
    worst = max(range(THERMO), key=lambda k: abs(rows[k]["diff_lsb"]))
    out = heading("7. Against the weight bench")
    out += paragraph(
        f"The 67 weights of ``{source['linearity']}`` were compared with the branch currents "
        f"of ``{source['weight']}``, which holds every branch pin of ``dac10_array`` alone at "
        f"VDD - 1.0 V, both at commit {source['commit']}, by ``benches/weight_compare.py`` "
        "(``doc/linearity/weight_compare.csv``). Each branch is scaled to 16 times its "
        "bench's mean thermometer branch, so that a swapped binary branch or a shifted "
        "branch index shows as a difference of 1 LSB or more. The thermometer branches are "
        "equal by design, and a swap among them leaves no trace. The binary branches and "
        "the worst thermometer branch are listed in the following table.")
    names = {THERMO + bit: f"bit {bit}" for bit in range(4)}
    picked = [worst] + list(range(THERMO, bench.BRANCHES))
    table_rows = [[names.get(k, f"branch {k}"), f"{rows[k]['linearity_lsb']:.4f}",
                   f"{rows[k]['weight_lsb']:.4f}", f"{rows[k]['diff_lsb']:+.4f}"] for k in picked]
    out += table(["Branch", "Linearity bench (LSB)", "Weight bench (LSB)", "Difference (LSB)"],
                 table_rows, [18, 26, 26, 26], "weights of the two benches")
    out += paragraph(
        f"The mean thermometer branch of the top is {ratio:.4f} times that of the array "
        "alone. By hand at commit 6ccf714, the top runs M1 at 1.63 mV more VSG than the "
        "weight bench, which a single operating point of the weight deck puts at +0.48 %, "
        "and at 0.16 V less VSD, at -0.31 %. Together they gave +0.17 % against the "
        "+0.19 % of the two benches.")
    return out


def write_report(runs, nominal, sizing, conditions, comparison):
    """runs: [(source, samples)] in order of sample count; nominal: (source, {corner: figures})."""
    largest_source, largest = runs[-1]
    largest_count = largest_source["count"]
    nominal_source, corners = nominal
    predicted = {"inl_yield": sizing["inl_yield_pct"] / 100,
                 "dnl_yield": sizing["dnl_yield_pct"] / 100}
    labels = {"dnl_yield": "dnl_yield, |DNL| <= 0.5 LSB", "inl_yield": "inl_yield, |INL| <= 1 LSB"}

    # banner and sources
    out = [".. " + "-" * 70, ".. linearity.rst",
           ".. dac10 linearity over mismatch, written by make mc", ".. " + "-" * 70, ""]
    for source, _ in runs:
        out.append(f".. samples_{source['count']}.csv from {source['command']} "
                   f"at commit {source['commit']}")
    out.append(f".. nominal.csv from {nominal_source['command']} at commit "
               f"{nominal_source['commit']}")
    out += [f".. predictions from {sizing['command']} at commit {sizing['commit']}", ""]
    title = "dac10 linearity over mismatch"
    out += ["=" * len(title), title, "=" * len(title), ""]
    out += paragraph(
        "dac10 is the analog core of a 10-bit current-steering DAC with a 1 uA LSB, segmented "
        "as 6 thermometer bits and 4 binary bits. Its 63 thermometer branches carry 16 units "
        "each and its binary branches 1, 2, 4 and 8 units, all of them M1 units of "
        "dac10_array with a cascode and a switch pair. The linearity rows of the "
        "specification ask that at least 95 % of the mismatch samples at tt keep the worst "
        "|DNL| at 0.5 LSB or less (dnl_yield) and the worst |INL| against the end-point line "
        "at 1 LSB or less (inl_yield).")
    out += paragraph(
        f"This report is written by ``{COMMAND}`` from the data files in ``doc/linearity/``. "
        "Each figure comes from the run named with its data file in section 1, and the "
        f"predictions from ``{sizing['command']}`` at commit {sizing['commit']} "
        "(``doc/sizing.rst``).")

    # bench
    out += heading("1. Bench")
    out += paragraph(
        "The linearity bench (``benches/linearity.sp``) sweeps an index over the 67 branches "
        "and steers the one branch it points at to IOUTP and the others to IOUTN, with both "
        "outputs held at the voltage of half scale into 250 ohm, so that each point gives one "
        "branch weight. ``benches/linearity.py`` builds the 1024 codes from the weights, the "
        "six upper bits counting thermometer branches in switching order and the four lower "
        "bits picking binary branches, and takes the worst |INL| and |DNL| against the line "
        "through codes 0 and 1023. The mismatch samples run at tt on the mismatch models with "
        "fixed seeds, and the corners run without mismatch.")
    out += paragraph("The runs behind the data files are listed in the following table.")
    rows = [[f"``samples_{source['count']}.csv``", f"``{source['command']}``", source["commit"],
             source["netlist"]] for source, _ in runs]
    rows.append(["``nominal.csv``", f"``{nominal_source['command']}``", nominal_source["commit"],
                 nominal_source["netlist"]])
    out += table(["Data file", "Command", "Commit", "Netlist"], rows, [18, 50, 20, 12],
                 "linearity runs")

    # yield
    out += heading("2. Yield")
    out += paragraph(
        "The yield of a row is the share of the samples that pass it. The yields at each "
        "sample count are listed in the following table with their 95 % Clopper-Pearson "
        "intervals, the exact binomial bounds.")
    rows = []
    found = {}
    for source, samples in runs:
        count = source["count"]
        found[count] = yields(samples)
        for row in ROWS:
            passed, _, value, lower, upper = found[count][row]
            rows.append([str(count), labels[row], f"{passed} of {count}", percent(value),
                         f"{percent(lower)} to {percent(upper)}"])
    out += table(["Samples", "Row", "Passed", "Yield", "95 % interval"], rows,
                 [10, 34, 14, 14, 28], "linearity yield")

    # distribution
    out += heading("3. Worst INL and DNL")
    out += paragraph(
        f"The worst |DNL| and |INL| of each of the {largest_count} samples of "
        f"``samples_{largest_count}.csv`` are summarised in the following table.")
    rows = []
    for name, limit, label in (("dnl_max_lsb", DNL_LIMIT, "Worst |DNL|"),
                               ("inl_max_lsb", INL_LIMIT, "Worst |INL|")):
        data = [sample[name] for sample in largest]
        mean = math.fsum(data) / len(data)
        spread = (math.sqrt(math.fsum((value - mean) ** 2 for value in data) / (len(data) - 1))
                  if len(data) > 1 else float("nan"))
        over = sum(1 for value in data if value > limit)
        rows.append([label, f"{mean:.3f}", f"{spread:.3f}" if len(data) > 1 else "",
                     f"{max(data):.3f}", f"{limit:g}", f"{over} of {len(data)}"])
    out += table(["Figure (LSB)", "Mean", "Standard deviation", "Largest", "Limit",
                  "Samples over the limit"], rows, [18, 12, 18, 12, 10, 20], "worst INL and DNL")
    out += paragraph(
        "Their histograms are shown in the following picture, with the limits of 0.5 LSB "
        "and 1 LSB as dashed lines.")
    out += [".. image:: linearity.png", "   :width: 100%", ""]

    # unit spread
    out += heading("4. Unit spread")
    out += paragraph(
        "Each sample gives the spread of its 63 thermometer branches over their mean, scaled "
        "by the square root of 16 to one unit. It holds the branch-to-branch spread only, "
        "because a shift common to every branch, such as a mismatch of the bias mirror, "
        "moves the full scale and leaves INL and DNL alone. The root mean square over the "
        "samples is compared with the predicted sigma(dI/I) of the sizing report in the "
        "following table. The relative standard error is that of a pooled deviation with "
        "62 degrees of freedom a sample.")
    rows = []
    sigmas = {}
    for source, samples in runs:
        sigma, error = unit_sigma(samples)
        sigmas[source["count"]] = sigma
        rows.append([str(source["count"]), f"{sigma:.3f} %", percent(error, 1),
                     f"{sizing['sigma_pct']:.3f} %", f"{sigma / sizing['sigma_pct']:.3f}"])
    out += table(["Samples", "Measured unit sigma", "Relative standard error", "Predicted",
                  "Measured over predicted"], rows, [12, 22, 18, 16, 22], "unit spread")

    # corners
    out += heading("5. Corners without mismatch")
    out += paragraph(
        "The figures of each corner without mismatch are listed in the following table, from "
        "``nominal.csv``. The codes are those of the worst step and the worst level.")
    rows = [[corner, conditions[corner], f"{figures['dnl_max_lsb']:.4f}",
             f"{figures['inl_max_lsb']:.4f}", str(figures["dnl_code"]), str(figures["inl_code"]),
             f"{figures['branch_mean_ua']:.3f}"] for corner, figures in corners.items()]
    out += table(["Corner", "Conditions", "Worst |DNL| (LSB)", "Worst |INL| (LSB)", "DNL code",
                  "INL code", "Branch mean (uA)"], rows, [8, 20, 14, 14, 10, 10, 14],
                 "corners without mismatch")
    out += paragraph(
        "The error of each binary branch against its share of the mean thermometer branch "
        "is listed in the following table. The last column is the largest difference between "
        "the worst |INL| and |DNL| of the library and those of the independent end-point fit "
        "in the post script.")
    rows = [[corner] + [f"{figures[f'bit{bit}_error_lsb']:+.4f}" for bit in range(4)]
            + [f"{figures['fit_diff_lsb']:.1e}"] for corner, figures in corners.items()]
    out += table(["Corner", "Bit 0 (LSB)", "Bit 1 (LSB)", "Bit 2 (LSB)", "Bit 3 (LSB)",
                  "Fit difference (LSB)"], rows, [10, 14, 14, 14, 14, 20], "binary branch errors")

    # prediction
    out += heading("6. Against the sizing report")
    out += paragraph(
        f"The sizing report predicts an INL yield of {sizing['inl_yield_pct']:.2f} % and a "
        f"DNL yield of {sizing['dnl_yield_pct']:.2f} % at its predicted unit sigma of "
        f"{sizing['sigma_pct']:.3f} %. The measured yields are set against those figures in "
        "the following table.")
    rows = []
    for source, _ in runs:
        count = source["count"]
        for row in ROWS:
            _, _, value, lower, upper = found[count][row]
            rows.append([str(count), row, percent(predicted[row]), percent(value),
                         f"{100 * (value - predicted[row]):+.2f} points",
                         against(predicted[row], lower, upper)])
    out += table(["Samples", "Row", "Predicted", "Measured", "Measured minus predicted",
                  "Prediction against the interval"], rows, [10, 12, 14, 14, 22, 28],
                 "yield against prediction")
    for source, _ in runs:
        count = source["count"]
        words = []
        for row in ("inl_yield", "dnl_yield"):
            passed, _, value, lower, upper = found[count][row]
            place = against(predicted[row], lower, upper)
            opening = f"At {count} samples the {row} row" if not words else f"The {row} row"
            sentence = (f"{opening} passes {passed} of {count}, and the predicted "
                        f"{percent(predicted[row])} lies {place} its interval of "
                        f"{percent(lower)} to {percent(upper)}")
            if place == "above":
                sentence += ", so the row fails more samples than the sizing predicts."
            elif place == "below":
                sentence += ", so the row fails fewer samples than the sizing predicts."
            else:
                sentence += ", so the run is consistent with the prediction."
            words.append(sentence)
        ratio = sigmas[count] / sizing["sigma_pct"]
        words.append(f"The measured unit sigma is {ratio:.3f} times the predicted one.")
        out += paragraph(" ".join(words))
    confirm = samples_to_confirm(predicted["inl_yield"])
    if confirm is not None:
        out += paragraph(
            f"With every sample passing, the lower end of the interval reaches the predicted "
            f"INL yield of {percent(predicted['inl_yield'])} only at {confirm} samples. Runs of "
            "the sizes above can show a yield well short of the prediction but cannot confirm "
            "it to its last digit.")

    out += comparison_section(comparison)
    REPORT.write_text("\n".join(out).rstrip() + "\n")
    plot(largest, largest_count)


def report():
    """Regenerate the report from every data file present."""
    files = sorted(DATA.glob("samples_*.csv"),
                   key=lambda path: int(SAMPLES_FILE.fullmatch(path.name).group(1))
                   if SAMPLES_FILE.fullmatch(path.name) else 0)
    if not files:
        fail(f"{DATA.relative_to(ROOT)} holds no samples_N.csv; run make mc first")
    runs = [read_samples(path) for path in files]
    write_report(runs, read_nominal(NOMINAL), read_sizing(), read_conditions(), read_comparison())
    return runs


# ----------------------------------------------------------------------
# run
# ----------------------------------------------------------------------

def command_line(count, schematic):
    return f"signoff sim {CONFIG} {BENCH} --samples {count}" + (" --schematic" if schematic else "")


def simulate(args):
    folder = Path(args.out).resolve() / str(args.samples)
    folder.parent.mkdir(parents=True, exist_ok=True)
    head = commit(ROOT, [REPORT, PICTURE] + list(DATA.glob("*.csv")), fail)
    command = shlex.split(args.signoff) + ["sim", CONFIG, BENCH, "--samples", str(args.samples),
                                           "-j", str(args.jobs), "--out", str(folder)]
    if args.schematic:
        command.append("--schematic")
    print(f"mc: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        fail(f"signoff sim exited with status {result.returncode}; its run is in {folder}")

    samples, nominal = read_run(folder, args.samples)
    netlist = read_values(folder, samples)
    source = source_line(command_line(args.samples, args.schematic), head, netlist)
    DATA.mkdir(parents=True, exist_ok=True)
    write_samples(DATA / f"samples_{args.samples}.csv", samples, source)
    write_nominal(NOMINAL, nominal, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="dac10 linearity yield over mismatch samples")
    parser.add_argument("--samples", type=int, help="mismatch samples at tt")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="cores for signoff sim (default: those this process may use)")
    parser.add_argument("--signoff", default="signoff", help="signoff command")
    parser.add_argument("--out", default=str(FOLDER), help="run folders, one a sample count")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic")
    parser.add_argument("--report-only", action="store_true",
                        help="rewrite the report from the data files in doc/linearity")
    args = parser.parse_args(argv)
    if not args.report_only and (args.samples is None or args.samples < 1):
        parser.error("--samples N of 1 or more is needed unless --report-only is given")
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        if not args.report_only:
            simulate(args)
        runs = report()
    except McError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    for source, samples in runs:
        found = yields(samples)
        sigma, _ = unit_sigma(samples)
        print(f"mc: {source['count']} samples, " + ", ".join(
            f"{row} {found[row][0]} of {found[row][1]} ({percent(found[row][3])} to "
            f"{percent(found[row][4])})" for row in ROWS) + f", unit sigma {sigma:.3f} %")
    written = [REPORT, PICTURE] + ([] if args.report_only else
                                   [DATA / f"samples_{args.samples}.csv", NOMINAL])
    print("mc: wrote " + ", ".join(str(path.relative_to(ROOT)) for path in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
