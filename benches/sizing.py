#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sizing.py
# Pelgrom runs, fit and unit size report
# ----------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from transistorgrid import ngspice, sizing             # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

DECK       = ROOT / "benches" / "pelgrom.sp"
LIMITS     = ROOT / "signoff" / "dac10.limits.toml"
UNIT_FILE  = ROOT / "designs" / "dac10" / "unit.toml"
REPORT     = ROOT / "doc" / "sizing.rst"
BUILD      = ROOT / "build" / "sizing"
KIT        = "sky130A/libs.tech/combined"
MODELS     = "continuous/models_fet.spice"
GLOBALS    = "continuous/models_global.spice"
KIT_AVT    = "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"

PLANNING    = (1.0, 6.0)
ASPECT      = 6.0
FIT_SIZES   = [(0.6, 3.0), (1.5, 3.0), PLANNING, (2.5, 12.0)]
SEED        = 20261201
UNIT_SEED   = SEED + 100
TRIALS      = 20000
YIELD_SEED  = 1
DEVICES     = 256
REFERENCE   = 16
WORKERS     = 2

# agreement demanded of each second calculation
KIT_MATCH   = 0.10
HAND_MATCH  = 0.05
UNIT_MATCH  = 0.15
VDSAT_SHIFT = 0.010

GROUPS      = {"xlow": "low", "xhigh": "high", "xunit": "1 uA"}
FIGURES     = {"xlow": "vsg_low", "xhigh": "vsg_high", "xunit": "vsg_unit"}

TOKENS = {
    "lib":  re.compile(r"^\.lib \$PDK_ROOT/\S+ (\w+)$", re.M),
    "temp": re.compile(r"^\.temp \S+$", re.M),
    "seed": re.compile(r"^\.option seed=\d+$", re.M),
    "vdd":  re.compile(r"^\.param vdd=\S+$", re.M),
    "size": re.compile(r"^\.param w=\S+ l=\S+$", re.M),
}


# ----------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def deck_for(corner, size, seed):
    text = DECK.read_text()
    for name, pattern in TOKENS.items():
        if len(pattern.findall(text)) != 1:
            raise SystemExit(f"sizing: {DECK.name} must hold exactly one '{name}' line")
    lib = f".lib $PDK_ROOT/{KIT}/sky130.lib.spice {corner['process']}_mm"
    text = TOKENS["lib"].sub(lambda _: lib, text)
    text = TOKENS["temp"].sub(lambda _: f".temp {corner['temp']}", text)
    text = TOKENS["seed"].sub(lambda _: f".option seed={seed}", text)
    text = TOKENS["vdd"].sub(lambda _: f".param vdd={corner['vdd']}", text)
    text = TOKENS["size"].sub(lambda _: f".param w={size[0]:g} l={size[1]:g}", text)
    return text


def run(name, corner, size, seed):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = ngspice.run(folder, deck_for(corner, size, seed), name="run")
    except ngspice.NgspiceError as error:
        raise SystemExit(f"sizing: {error}") from None
    expected = {group: DEVICES for group in GROUPS}
    expected["xref"] = REFERENCE
    try:
        devices, figures = sizing.read_show(log, expected)
        points = {}
        for group, bias in GROUPS.items():
            if FIGURES[group] not in figures:
                raise sizing.SizingError(f"the run printed no {FIGURES[group]}")
            points[bias] = sizing.point(devices[group], size[0], size[1], bias,
                                        figures[FIGURES[group]])
    except sizing.SizingError as error:
        raise SystemExit(f"sizing: {folder}: {error}") from None
    return points


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(run, *job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


# ----------------------------------------------------------------------
# kit figures
# ----------------------------------------------------------------------

def kit_avt(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"sizing: cannot read the kit's mismatch coefficients: {error.strerror}")
    match = re.search(rf"^\+?\s*{KIT_AVT}\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not match:
        raise SystemExit(f"sizing: {KIT_AVT} not found in the kit")
    return float(match.group(1))


def commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout
    head = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    own = {str(p.relative_to(ROOT)) for p in (REPORT, UNIT_FILE)}
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if line[3:] not in own]
    return head + (" with uncommitted changes" if changed else "")


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

def percent(value, digits=2):
    return f"{100 * value:.{digits}f} %"


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 72) + [""]


def heading(title):
    return [title, "=" * len(title), ""]


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_unit(unit, made):
    UNIT_FILE.write_text(
        "# ----------------------------------------------------------------------\n"
        "# unit.toml\n"
        "# M1 unit size, written by make sizing\n"
        "# ----------------------------------------------------------------------\n\n"
        f"# {made}\n"
        f"w = {unit.w:g}\n"
        f"l = {unit.l:g}\n")


def unit_section(c):
    unit, target = c["unit"], c["target"]
    lines = heading("1. Unit")
    lines += paragraph(f"""
        The M1 unit is a pfet_g5v0d10v5 of W = {unit.w:g} um and L = {unit.l:g} um
        ({unit.area:.2f} um2) in kit model bin {unit.bin + 1}, carrying 1 uA. The
        length is {ASPECT:g} times the width, the aspect of the planning unit (W = 1 um,
        L = 6 um) for which the headroom window of the architecture, section 3.4,
        was drawn. A larger overdrive would push the lower edge of that window
        up, and a smaller one would raise the spread.""")
    if unit.bound_by == "area":
        lines += paragraph(f"""
            The yield target asks for {unit.needed_area:.2f} um2, below the floor of
            {sizing.MIN_AREA:g} um2, so the floor sets the area. The planning width of
            1 um lies on the edge between the bins for 0.75 um to 1 um and for 1 um to
            3 um, where the bin that ngspice picks turns on rounding, so the width is
            moved one grid step into the upper bin.""")
    else:
        lines += paragraph(f"The yield target asks for {unit.needed_area:.2f} um2 and sets the area.")
    lines += paragraph("The unit is summarised in the following table.")
    lines += table(["Figure", "Value"], [
        ["W x L", f"{unit.w:g} um x {unit.l:g} um"],
        ["Gate area", f"{unit.area:.2f} um2 (floor {sizing.MIN_AREA:g} um2)"],
        ["Unit sigma(dI/I) target at tt", percent(target, 3)],
        ["Predicted sigma(dI/I) at tt", percent(unit.sigma, 3)],
        ["Measured sigma(dI/I) at tt", percent(c["corner_points"]["tt"].sigma_current, 3)],
        ["INL and DNL yield at the predicted sigma",
         f"{percent(c['unit_yields'].inl)} and {percent(c['unit_yields'].dnl)}"],
        ["Probability that both 30-sample rows pass",
         f"{c['unit_yields'].row_pass()['both']:.4f}"],
    ], [50, 40])
    return lines


def bench_section(c):
    sizes = ", ".join(f"{w:g} x {l:g}" for w, l in FIT_SIZES)
    lines = heading("2. Mismatch bench")
    lines += paragraph(f"""
        ``benches/pelgrom.sp`` holds three groups of {DEVICES} single devices of one
        size on the mismatch models (the ``_mm`` sections of the kit library),
        with the drains 1.0 V below the sources. Two groups have a fixed VSG of
        1.40 V and 1.70 V. The third is biased at 1 uA a device from a 16-device
        diode fed with 16 uA, as the array is. ngspice reports id, vth, gm and
        vdsat of every device, one thread a run, with a fixed seed for each size.
        The fit runs at tt use the sizes {sizes} (W x L in um). Each spread is a
        sample standard deviation over {DEVICES} devices, whose own relative error
        is about {100 / (2 * (DEVICES - 1)) ** 0.5:.1f} %. The points are listed in
        the following table.""")
    rows = []
    for p in c["fit_points"]:
        rows.append([f"{p.w:g} x {p.l:g}", p.bias, f"{p.overdrive:.3f}", f"{p.current * 1e6:.3f}",
                     f"{p.gm_over_i:.2f}", f"{p.sensitivity:.2f}", f"{p.sigma_vt * 1e3:.2f}",
                     f"{p.sigma_vt * 1e3 * p.area ** 0.5:.2f}", percent(p.sigma_current),
                     percent(p.sigma_residual, 3)])
    lines += table(["W x L (um)", "Bias", "VSG - VT (V)", "I (uA)", "gm/I (1/V)", "S (1/V)",
                    "sigma VT (mV)", "x sqrt(WL) (mV um)", "sigma dI/I", "Residual dI/I"],
                   rows, [10, 8, 8, 8, 8, 8, 8, 10, 8, 10])
    ratios = [p.sensitivity / p.gm_over_i for p in c["fit_points"]]
    lines += paragraph(f"""
        S is the slope of dI/I against dVT over the devices of a group, and the
        residual is the spread of dI/I about that line. In every group S lies
        between {min(ratios):.3f} and {max(ratios):.3f} times gm/I, because the
        mobility term of the model depends on the threshold as well as on the
        gate drive. The sizing therefore uses S rather than gm/I.""")
    return lines


def fit_section(c):
    fit, kit = c["fit"], c["kit_avt"]
    lines = heading("3. Pelgrom fit")
    lines += paragraph("""
        A_VT is fitted to sigma(VT)^2 = A_VT^2 / WL over every point, and A_beta
        to the residual as sigma^2 = A_beta^2 / WL, each point weighted by the
        sampling error of its variance. The coefficients are for one device
        against the mean. For the difference of a pair, as in the sizing formula
        of the 10-bit DAC thesis (Part 2, section 5.1), each is larger by the
        square root of 2. The results are listed in the following table.""")
    lines += table(["Coefficient", "Fitted", "Kit"], [
        ["A_VT, one device", f"{fit.a_vt * 1e3:.2f} +- {fit.a_vt_se * 1e3:.2f} mV um",
         f"{kit * 1e3:.2f} mV um ({KIT_AVT})"],
        ["A_VT of a pair", f"{fit.a_vt * 2 ** 0.5 * 1e3:.2f} mV um",
         f"{kit * 2 ** 0.5 * 1e3:.2f} mV um"],
        ["A_beta, one device", f"{100 * fit.a_beta:.4f} % um", "no beta term in the model"],
    ], [30, 35, 35])
    share = fit.a_beta / (c["planning_sensitivity"] * fit.a_vt)
    optimum = fit.optimum_overdrive()
    where = ("does not exist" if optimum is None else
             f"would be {optimum:.0f} V, far beyond the supply")
    lines += paragraph(f"""
        The fitted A_VT lies {abs(fit.a_vt / kit - 1) * 100:.1f} % from the
        coefficient in the kit model file. The kit varies only the threshold of
        this device, and the residual A_beta is {100 * share:.2f} % of the
        threshold term of the unit, the part of that term that is not linear in
        dVT. The overdrive at which the two terms are equal {where}, so the
        overdrive is set by headroom instead (section 1). The sizing adds A_beta
        to the threshold term and never divides by it.""")
    return lines


def yield_section(c):
    target, hand = c["target"], c["hand"]
    at_target = c["target_yields"]
    passes = at_target.row_pass()
    lines = heading("4. Yield target")
    lines += paragraph(f"""
        The yield model draws the 63 thermometer branches and 4 binary bits with
        independent unit spreads, builds the 1024 codes, fits the end points and
        takes the worst |INL| and |DNL| of each trial against 1 LSB and 0.5 LSB.
        It runs {TRIALS} trials with a fixed seed. A row of 30 samples passes
        with at most one failing sample, and the target is the largest unit
        sigma at which both rows pass together with a probability of at least
        {sizing.ROW_PROBABILITY}. The target and the figures at it are listed in
        the following table.""")
    lines += table(["Figure", "Value"], [
        ["Unit sigma target", percent(target, 3)],
        ["INL yield, at most 1 LSB", percent(at_target.inl)],
        ["DNL yield, at most 0.5 LSB", percent(at_target.dnl)],
        ["inl_yield row passes", f"{passes['inl']:.4f}"],
        ["dnl_yield row passes", f"{passes['dnl']:.4f}"],
        ["Both rows pass", f"{passes['both']:.4f}"],
    ], [50, 40])
    lines += paragraph("""
        The model is compared with three hand figures in the following table. The
        INL alone and the DNL alone are each solved for the unit sigma that gives
        a yield of 99.5 %.""")
    lines += table(["Figure", "Model", "Hand", "Ratio"], [
        ["INL, Brownian bridge of the end-point fit", percent(hand["inl"], 3),
         percent(hand["bridge"], 3), f"{hand['inl'] / hand['bridge']:.3f}"],
        ["DNL, 63 major carries of sqrt(31) sigma", percent(hand["dnl"], 3),
         percent(hand["carry"], 3), f"{hand['dnl'] / hand['carry']:.3f}"],
        ["INL, formula of Van den Bosch et al.", percent(hand["inl"], 3),
         percent(hand["vdb"], 3), f"{hand['inl'] / hand['vdb']:.3f}"],
    ], [45, 15, 15, 15])
    lines += paragraph(f"""
        The formula of Van den Bosch et al. (An accurate statistical yield model
        for CMOS current-steering D/A converters), sigma(I)/I <= 1 / (2 C sqrt(N))
        with C = inv_norm(0.5 + Y / 2) for 0.5 LSB, is taken here at 1 LSB. It
        holds one output of spread sigma sqrt(N) within C times that spread. The
        end-point fit halves the spread at mid-scale, and the worst of all codes
        of a bridge lies at the Kolmogorov quantile x rather than at C / 2, so the
        model is expected to allow C / x = {hand['expected_vdb_ratio']:.3f} times
        the formula's sigma. The DNL hand figure takes the carries as independent
        and leaves out the binary steps inside each segment.""")
    return lines


def corner_section(c):
    fit, unit = c["fit"], c["unit"]
    lines = heading("5. Corners")
    lines += paragraph("""
        The unit was run at every corner of the specification with one seed, so
        each corner draws the same thresholds and the spread moves with S alone.
        The predicted sigma is S times A_VT over sqrt(WL), and the yields are
        those of the measured sigma. The cold corners, ss and fs at -40 C, have
        the largest S. The results are listed in the following table.""")
    rows = []
    for name, p in c["corner_points"].items():
        y = c["corner_yields"][name]
        corner = c["corners"][name]
        rows.append([f"{name}, {corner['vdd']:g} V, {corner['temp']} C", f"{p.vsg:.3f}",
                     f"{p.gm_over_i:.2f}", f"{p.sensitivity:.2f}",
                     percent(sizing.unit_sigma(fit, p.sensitivity, unit.area)),
                     percent(p.sigma_current), percent(y.inl), percent(y.dnl),
                     f"{y.row_pass()['both']:.3f}"])
    lines += table(["Corner", "VSG (V)", "gm/I (1/V)", "S (1/V)", "Predicted sigma",
                    "Measured sigma", "INL yield", "DNL yield", "Rows pass"],
                   rows, [16, 8, 8, 8, 10, 10, 10, 10, 8])
    lines += paragraph("""
        The dnl_yield and inl_yield rows are judged at tt only. The cold corner
        figures show how far the yield falls where S is highest.""")
    return lines


def headroom_section(c):
    lines = heading("6. Headroom")
    lines += paragraph("""
        The VDSAT of the unit at 1 uA is compared with that of the planning unit
        (W = 1 um, L = 6 um) at every corner in the following table, from runs
        with one seed. The window of the architecture, section 3.4, holds while
        the two agree.""")
    rows = []
    for name, p in c["corner_points"].items():
        plan = c["planning_points"][name]
        rows.append([name, f"{plan.vdsat:.3f}", f"{p.vdsat:.3f}",
                     f"{(p.vdsat - plan.vdsat) * 1e3:+.1f}"])
    lines += table(["Corner", "Planning VDSAT (V)", "Unit VDSAT (V)", "Change (mV)"],
                   rows, [20, 25, 25, 20])
    return lines


def write_report(context):
    lines = [
        ".. ----------------------------------------------------------------------",
        ".. sizing.rst",
        ".. M1 unit sizing report, written by make sizing",
        ".. ----------------------------------------------------------------------",
        "",
        "=================",
        "dac10 unit sizing",
        "=================",
        "",
    ]
    lines += paragraph(f"""
        Every figure in this report comes from ``make sizing`` at commit
        {context['made']}, run with ngspice on the sky130A models under PDK_ROOT.
        The command writes this file and ``designs/dac10/unit.toml``, from which
        the layout build and the schematics take the unit.""")
    for section in (unit_section, bench_section, fit_section, yield_section,
                    corner_section, headroom_section):
        lines += section(context)
    REPORT.write_text("\n".join(lines).rstrip() + "\n")


def check(context):
    """Problems found by comparing each figure with its second calculation."""
    fit, kit, hand = context["fit"], context["kit_avt"], context["hand"]
    problems = []
    if abs(fit.a_vt / kit - 1) > KIT_MATCH:
        problems.append(f"fitted A_VT {fit.a_vt * 1e3:.2f} mV um is more than {KIT_MATCH:.0%} "
                        f"from the kit's {kit * 1e3:.2f} mV um")
    for name, other in (("inl", "bridge"), ("dnl", "carry")):
        if abs(hand[name] / hand[other] - 1) > HAND_MATCH:
            problems.append(f"{name} sigma {hand[name]:.3%} is more than {HAND_MATCH:.0%} "
                            f"from the {other} figure {hand[other]:.3%}")
    ratio = hand["inl"] / hand["vdb"] / hand["expected_vdb_ratio"]
    if abs(ratio - 1) > HAND_MATCH:
        problems.append(f"the model allows {ratio:.3f} of the expected multiple of the "
                        "Van den Bosch sigma")
    tt = context["corner_points"]["tt"]
    predicted = context["unit"].sigma
    if abs(tt.sigma_current / predicted - 1) > UNIT_MATCH:
        problems.append(f"measured unit sigma {tt.sigma_current:.3%} is more than {UNIT_MATCH:.0%} "
                        f"from the predicted {predicted:.3%}")
    if tt.sigma_current > context["target"]:
        problems.append(f"measured unit sigma {tt.sigma_current:.3%} is above the target "
                        f"{context['target']:.3%}")
    for name, point in context["corner_points"].items():
        shift = point.vdsat - context["planning_points"][name].vdsat
        if abs(shift) > VDSAT_SHIFT:
            problems.append(f"unit VDSAT at {name} moved {shift * 1e3:+.1f} mV from the planning "
                            "unit, outside the headroom window")
    return problems


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="size the dac10 M1 unit from Monte Carlo runs")
    parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("sizing: PDK_ROOT is not set")
    kit = Path(root) / KIT
    table_of = corners()
    tt = table_of["tt"]
    made = commit()

    # fit at tt
    fit_runs = run_all({size: (f"fit_{size[0]:g}x{size[1]:g}", tt, size, SEED + index)
                        for index, size in enumerate(FIT_SIZES)})
    fit_points = [p for size in FIT_SIZES for p in fit_runs[size].values()]
    fit = sizing.fit_pelgrom(fit_points)

    # target and unit
    target = sizing.sigma_target(trials=TRIALS, seed=YIELD_SEED)
    target_yields = sizing.yields(target, TRIALS, YIELD_SEED)
    planning_unit = fit_runs[PLANNING]["1 uA"]
    bins = sizing.model_bins(kit / MODELS)
    unit = sizing.derive_unit(fit, planning_unit.sensitivity, target, bins, aspect=ASPECT)
    unit_yields = sizing.yields(unit.sigma, TRIALS, YIELD_SEED)

    # corners
    jobs = {}
    for name, corner in table_of.items():
        jobs[("unit", name)] = (f"unit_{name}", corner, (unit.w, unit.l), UNIT_SEED)
        jobs[("planning", name)] = (f"planning_{name}", corner, PLANNING, UNIT_SEED)
    corner_runs = run_all(jobs)
    corner_points = {name: corner_runs[("unit", name)]["1 uA"] for name in table_of}
    planning_points = {name: corner_runs[("planning", name)]["1 uA"] for name in table_of}
    corner_yields = {name: sizing.yields(p.sigma_current, TRIALS, YIELD_SEED)
                     for name, p in corner_points.items()}

    # hand figures at 99.5 %
    level = 0.995
    hand = {
        "inl": sizing.sigma_for_yield(level, "inl", TRIALS, YIELD_SEED),
        "dnl": sizing.sigma_for_yield(level, "dnl", TRIALS, YIELD_SEED),
        "bridge": sizing.bridge_sigma(level),
        "carry": sizing.carry_sigma(level),
        "vdb": sizing.vdb_sigma(level),
        "expected_vdb_ratio": sizing.expected_vdb_ratio(level),
    }

    context = dict(fit=fit, unit=unit, made=made, kit_avt=kit_avt(kit / GLOBALS), target=target,
                   target_yields=target_yields, unit_yields=unit_yields, fit_points=fit_points,
                   corner_points=corner_points, planning_points=planning_points,
                   corner_yields=corner_yields, corners=table_of, hand=hand,
                   planning_sensitivity=planning_unit.sensitivity)
    problems = check(context)
    if problems:
        raise SystemExit("sizing: " + "; ".join(problems))
    write_report(context)
    write_unit(unit, f"make sizing at commit {made}")
    print(f"sizing: W = {unit.w:g} um, L = {unit.l:g} um, A_VT = {fit.a_vt * 1e3:.2f} mV um, "
          f"target {percent(target, 3)}, predicted {percent(unit.sigma, 3)}")
    print(f"sizing: wrote {REPORT.relative_to(ROOT)} and {UNIT_FILE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
