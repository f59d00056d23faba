#!/usr/bin/env python3
# ----------------------------------------------------------------------
# placement.py
# dac10 array placement map and gradient report
# ----------------------------------------------------------------------

import argparse
import importlib.util
import math
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import klayout.db as kdb                                  # noqa: E402
import klayout.lay as lay                                 # noqa: E402
import numpy as np                                        # noqa: E402

from transistorgrid import gradient, linearity            # noqa: E402
from rst import commit, heading, paragraph, table         # noqa: E402

# ----------------------------------------------------------------------
# settings
# ----------------------------------------------------------------------

BUILD_SCRIPT  = ROOT / "designs" / "dac10" / "build.py"
GDS           = ROOT / "build" / "gds" / "dac10_array.gds"
REPORT        = ROOT / "doc" / "placement.rst"
PICTURE       = ROOT / "doc" / "placement.png"
COMMAND       = "make placement"

LINEAR        = gradient.GRADIENT
QUADRATIC     = 0.01
HAND_MATCH    = 0.05
EXACT         = 1e-9

PICTURE_WIDTH = 700
PICTURE_LIMIT = 100_000
# a gap much below 1 um falls between pixels at 700 px and is lost
SITE_GAP      = 1200

RAMP          = (0x440154, 0x3b528b, 0x21918c, 0x5ec962, 0xfde725)
BINARY_COLOUR = 0xe6550d
DUMMY_COLOUR  = 0xbdbdbd
DARK_TEXT     = 0x000000
LIGHT_TEXT    = 0xffffff
WHITE         = 0xffffff

SHAPES = {
    "r2": ("r^2 (centred)", lambda x, y, X, Y: (x * x + y * y) / (X * X + Y * Y)),
    "x2": ("x^2 only", lambda x, y, X, Y: x * x / (X * X)),
    "y2": ("y^2 only", lambda x, y, X, Y: y * y / (Y * Y)),
    "xy": ("xy", lambda x, y, X, Y: x * y / (X * Y)),
}


def fail(message):
    raise SystemExit(f"placement: {message}")


# ----------------------------------------------------------------------
# array in memory
# ----------------------------------------------------------------------

def load_array():
    spec = importlib.util.spec_from_file_location("dac10_build", BUILD_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.dac10_array()


def unit_positions(array):
    """Units of every branch net as (x, y) in nm."""
    units = {net: [] for net in array.names()}
    for net, x2, y2 in array.units():
        units[net].append((x2 / 2, y2 / 2))
    return units


def placement_of(array):
    return {"sizes": dict(zip(array.names(), array.groups)), "grid": list(array.grid),
            "pitch": list(array.pitch), "centre": list(array.centre)}


def same_as_gds(units):
    """The array built here must be the one written to the GDS."""
    try:
        gradient.agree(units, gradient.read_placement(str(GDS)))
    except gradient.GradientError as error:
        fail(f"the array in memory is not the one in {GDS.name}: {error}")


def representatives(array):
    """Thermometer branch -> its upper-right quarter site (column, row)."""
    half = array.side // 2
    found = {}
    for site, slots in array.assignment().items():
        if len(set(slots)) != 1 or slots[0] not in array.thermo:
            continue
        if site[0] >= half and site[1] >= half:
            if slots[0] in found:
                fail(f"branch {slots[0]} has two quarters in the upper-right quadrant")
            found[slots[0]] = site
    missing = [branch for branch in array.thermo if branch not in found]
    if missing:
        fail(f"branches without an upper-right quarter: {missing[:8]}")
    return found


def orbit_key(array, site):
    """(dx, dy) of a site centre from the grid centre, in half-site steps."""
    return 2 * site[0] - array.side + 1, 2 * site[1] - array.side + 1


def orbit_rho(array, site):
    dx, dy = orbit_key(array, site)
    return dx * dx + dy * dy


def bit_nets(array):
    """Binary bit number -> net, from the size of each group."""
    names = array.names()
    bits = {}
    for index in array.binary:
        size = array.groups[index]
        bits[size.bit_length() - 1] = names[index]
    if sorted(array.thermo) != list(range(linearity.THERMO)):
        fail(f"thermometer groups are not branches 0 to {linearity.THERMO - 1}")
    if sorted(bits) != list(range(linearity.BINARY)):
        fail(f"binary groups {sorted(array.groups[i] for i in array.binary)} are not bits 0 to 3")
    return bits


# ----------------------------------------------------------------------
# placement map
# ----------------------------------------------------------------------

def ramp(fraction):
    stops = len(RAMP) - 1
    index = min(int(fraction * stops), stops - 1)
    part = fraction * stops - index
    low, high = RAMP[index], RAMP[index + 1]
    channels = [round(((low >> s) & 255) + part * (((high >> s) & 255) - ((low >> s) & 255)))
                for s in (16, 8, 0)]
    return (channels[0] << 16) | (channels[1] << 8) | channels[2]


def text_colour(fill):
    red, green, blue = (fill >> 16) & 255, (fill >> 8) & 255, fill & 255
    return DARK_TEXT if 0.299 * red + 0.587 * green + 0.114 * blue > 120 else LIGHT_TEXT


def draw_map(array, path):
    """Sites coloured by switching order, binary and dummy sites flat."""
    assignment = array.assignment()
    last = max(array.thermo)
    pitch_x, pitch_y = array.pitch
    gap = SITE_GAP // 2

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("placement_map")
    colours = {}

    def shapes_for(colour):
        if colour not in colours:
            colours[colour] = layout.layer(len(colours) + 1, 0)
        return top.shapes(colours[colour])

    # sites
    labels = []
    ring = array.ring
    for row in range(-ring, array.side + ring):
        for column in range(-ring, array.side + ring):
            box = kdb.Box(column * pitch_x + gap, row * pitch_y + gap,
                          (column + 1) * pitch_x - gap, (row + 1) * pitch_y - gap)
            slots = assignment.get((column, row))
            if slots is None:
                fill, label = DUMMY_COLOUR, None
            elif len(set(slots)) == 1 and slots[0] in array.thermo:
                fill, label = ramp(slots[0] / last), str(slots[0])
            else:
                fill, label = BINARY_COLOUR, "B"
            shapes_for(fill).insert(box)
            if label:
                labels.append((label, box.center(), text_colour(fill)))

    # branch numbers
    text_layers = {DARK_TEXT: layout.layer(1000, 0), LIGHT_TEXT: layout.layer(1001, 0)}
    for label, centre, colour in labels:
        text = kdb.Text(label, kdb.Trans(centre.x, centre.y))
        text.halign = kdb.HAlign.HAlignCenter
        text.valign = kdb.VAlign.VAlignCenter
        top.shapes(text_layers[colour]).insert(text)

    # view
    view = lay.LayoutView()
    view.set_config("background-color", f"#{WHITE:06x}")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.clear_layers()
    for colour, index in list(colours.items()) + list(text_layers.items()):
        info = layout.get_info(index)
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    bbox = top.bbox().enlarged(SITE_GAP, SITE_GAP)
    height = round(PICTURE_WIDTH * bbox.height() / bbox.width())
    target = kdb.DBox(bbox.left, bbox.bottom, bbox.right, bbox.top) * layout.dbu
    pixels = view.get_pixels_with_options(PICTURE_WIDTH, height, 1, 1, 0, target)

    # every fill must reach the picture
    seen = {pixels.pixel(x, y) & 0xffffff for y in range(height) for x in range(PICTURE_WIDTH)}
    lost = [f"#{colour:06x}" for colour in colours if colour not in seen]
    if lost:
        fail(f"the map drew no pixel of {len(lost)} fill colours ({', '.join(lost[:4])})")
    pixels.write_png(str(path))

    size = path.stat().st_size
    if size > PICTURE_LIMIT:
        fail(f"{path.name} is {size} bytes, above {PICTURE_LIMIT}")
    return PICTURE_WIDTH, height


# ----------------------------------------------------------------------
# quadratic gradient
# ----------------------------------------------------------------------

def half_extent(array):
    half = array.side / 2
    return half * array.pitch[0], half * array.pitch[1]


def shape_weights(units, nets, shape, centre, extent, strength=QUADRATIC):
    X, Y = extent
    result = []
    for net in nets:
        points = np.asarray(units[net], dtype=float).reshape(-1, 2) - np.asarray(centre)
        result.append(float(np.sum(1.0 + strength * shape(points[:, 0], points[:, 1], X, Y))))
    return np.array(result)


def inl(weights):
    return linearity.report(weights)["inl_max_lsb"]


def model_sums(weights):
    """S_j (INL at the codes 16 j) and B (INL at code 15) of one set of weights."""
    levels, _ = linearity.inl_dnl(linearity.transfer(weights))
    return levels[linearity.SEGMENT::linearity.SEGMENT], float(levels[linearity.SEGMENT - 1])


def peak(values):
    """Largest magnitude of a sequence over the boundaries and its code."""
    magnitudes = np.abs(np.asarray(values, dtype=float))
    index = int(np.argmax(magnitudes))
    return float(magnitudes[index]), (index + 1) * linearity.SEGMENT


def steps(sums):
    return np.diff(np.concatenate([[0.0], sums]))


def compared(hand, hand_code, model, model_code):
    return {"hand": hand, "hand_code": hand_code, "model": model, "model_code": model_code}


def quadratic(array, units):
    nets = array.names()
    centre = array.centre
    extent = half_extent(array)
    reps = representatives(array)
    rho = {branch: orbit_rho(array, site) for branch, site in reps.items()}
    thermo = sorted(array.thermo)
    binary = sorted(array.binary)
    plain = sorted(thermo, key=lambda branch: reps[branch][::-1])
    filled = gradient.row_fill(units, nets, placement_of(array))

    def reorder(weights, order):
        return np.concatenate([weights[order], weights[len(thermo):]])

    figures = {}
    drawn_weights = {}
    for key, (_, shape) in SHAPES.items():
        weights = shape_weights(units, nets, shape, centre, extent)
        drawn_weights[key] = weights
        figures[key] = {"drawn": inl(weights), "plain": inl(reorder(weights, plain)),
                        "rowfill": inl(shape_weights(filled, nets, shape, centre, extent))}
        if not all(math.isfinite(value) for value in figures[key].values()):
            fail(f"no INL under the {key} shape")

    # every orbit cancels xy and sees r^2, x^2 and y^2 alike
    mean_rho = float(Fraction(sum(rho.values()), len(rho)))
    expected = np.array([QUADRATIC / 32 * (rho[branch] - mean_rho) for branch in thermo])
    for key in ("r2", "x2", "y2"):
        thermo_weights = drawn_weights[key][thermo]
        deviation = thermo_weights - thermo_weights.mean()
        if np.max(np.abs(deviation - expected)) > EXACT:
            fail(f"thermometer weights under {key} are not (q / 32)(rho - mean)")
    cross = drawn_weights["xy"][thermo]
    cross_spread = float(np.max(cross) - np.min(cross))
    if cross_spread > EXACT:
        fail(f"thermometer weights under xy spread by {cross_spread:.3g} units")

    # binary bits under xy and B under each even shape
    sizes = np.array(array.groups, dtype=float)
    cross_errors = drawn_weights["xy"] / (np.sum(drawn_weights["xy"]) / np.sum(sizes)) - sizes
    cross_bit = max(binary, key=lambda index: abs(cross_errors[index]))
    shape_binary = [model_sums(drawn_weights[key])[1] for key in ("r2", "x2", "y2")]

    # hand figure of the centred shape
    weights = drawn_weights["r2"]
    factors = (weights - sizes) / QUADRATIC
    thermo_mean = float(np.sum(factors[thermo]) / np.sum(sizes[thermo]))
    binary_mean = float(np.sum(factors[binary]) / np.sum(sizes[binary]))
    unit_mean = float(np.sum(factors) / np.sum(sizes))
    binary_units = int(np.sum(sizes[binary]))
    per_code = binary_units / (linearity.CODES - 1) * QUADRATIC * (thermo_mean - binary_mean)
    errors = {branch: QUADRATIC / 32 * (rho[branch] - mean_rho) + linearity.SEGMENT * per_code
              for branch in thermo}
    binary_term = binary_units * QUADRATIC * (binary_mean - unit_mean)
    terms = {"thermo_mean": thermo_mean, "binary_mean": binary_mean, "unit_mean": unit_mean,
             "binary_units": binary_units}
    hand = {}
    for name, order in (("drawn", thermo), ("plain", plain)):
        sums = np.cumsum([errors[branch] for branch in order])
        model, _ = model_sums(reorder(weights, order))
        hand[name] = compared(*peak(sums), *peak(model))

    # switching order of the drawn placement
    sums = np.cumsum([errors[branch] for branch in thermo])
    model, model_binary = model_sums(weights)
    binary_code = linearity.SEGMENT - 1
    switching = {
        "binary": compared(binary_term, binary_code, model_binary, binary_code),
        "step": compared(*peak(steps(sums)), *peak(steps(model))),
        "band": compared(*peak(sums + binary_term / 2), *peak(model + model_binary / 2)),
    }

    # the placer's integer errors are the model's, to scale
    placer_errors, placer_binary = array._quadratic_errors()
    scaled = np.array([placer_errors[orbit_key(array, reps[branch])] for branch in thermo],
                      dtype=float) * model_binary / placer_binary
    if np.max(np.abs(scaled - steps(model))) > EXACT * np.max(np.abs(steps(model))):
        fail("the orbit errors of the placer are not those of the r^2 model")

    largest = thermo[switching["step"]["hand_code"] // linearity.SEGMENT - 1]
    last = thermo[-1]
    return {"figures": figures, "hand": hand, "switching": switching, "terms": terms,
            "cross_bit": array.groups[cross_bit].bit_length() - 1,
            "cross_error": float(cross_errors[cross_bit]),
            "shape_binary_spread": max(shape_binary) - min(shape_binary),
            "largest": largest, "largest_rho": rho[largest],
            "last": last, "last_error": errors[last], "last_rho": rho[last],
            "smallest_error": min(abs(value) for value in errors.values())}


# ----------------------------------------------------------------------
# linear gradient
# ----------------------------------------------------------------------

FIGURES = ("units", "gradient_angle_deg", "gradient_inl_lsb", "rowfill_angle_deg",
           "rowfill_inl_lsb")


def run_gradient():
    result = subprocess.run([sys.executable, "-m", "transistorgrid.gradient", str(GDS)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"the gradient command failed ({result.returncode}): "
             f"{(result.stderr or result.stdout).strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        fail(f"the gradient command printed no {', '.join(missing)}")
    try:
        values = {name: float(figures[name]) for name in FIGURES}
    except ValueError:
        fail(f"the gradient command printed a figure that is not a number: {figures}")
    if not all(math.isfinite(value) for value in values.values()):
        fail(f"the gradient command printed a figure that is not finite: {figures}")
    return values


def linear(array, centroids, bits):
    figures = run_gradient()
    if figures["units"] != sum(array.groups):
        fail(f"the gradient command found {figures['units']:g} units, "
             f"the array has {sum(array.groups)}")
    dx, dy = centroids[bits[0]]["offset_um"]
    span_x, span_y = (array.side * pitch / 1000 for pitch in array.pitch)
    return {**figures, "bit0_dx_um": dx, "bit0_dy_um": dy, "span_x_um": span_x,
            "span_y_um": span_y, "hand_drawn": LINEAR * abs(dy) / span_y,
            "hand_drawn_x": LINEAR * abs(dx) / span_x,
            "hand_rowfill": LINEAR * linearity.CODES / 8}


# ----------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------

def check(array, centroids, bits, line, quadratic_result):
    problems = []
    off = [net for net in (array.names()[i] for i in array.thermo) if not centroids[net]["exact"]]
    if off:
        problems.append(f"thermometer branches off the centre: {', '.join(off[:8])}")
    for bit in (1, 2, 3):
        if not centroids[bits[bit]]["exact"]:
            problems.append(f"bit {bit} is off the centre")
    if not centroids[bits[0]]["ok"]:
        problems.append("bit 0 is outside half a site pitch of the centre")
    for name, hand in (("gradient", "hand_drawn"), ("rowfill", "hand_rowfill")):
        if line[f"{name}_angle_deg"] != 90:
            problems.append(f"{name}_inl_lsb peaks at {line[f'{name}_angle_deg']:g} degrees, "
                            "the hand calculation is at 90")
        if abs(line[f"{name}_inl_lsb"] / line[hand] - 1) > HAND_MATCH:
            problems.append(f"{name}_inl_lsb {line[f'{name}_inl_lsb']:.6f} is more than "
                            f"{HAND_MATCH:.0%} from the hand figure {line[hand]:.6f}")
    entries = {f"{name} order": entry for name, entry in quadratic_result["hand"].items()}
    entries.update((f"switching {name}", entry)
                   for name, entry in quadratic_result["switching"].items())
    for name, entry in entries.items():
        if entry["hand_code"] != entry["model_code"] or \
                abs(entry["model"] / entry["hand"] - 1) > HAND_MATCH:
            problems.append(f"{name}: model {entry['model']:.4f} LSB at code "
                            f"{entry['model_code']}, hand {entry['hand']:.4f} LSB at code "
                            f"{entry['hand_code']}")
    return problems


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------

def lsb(value):
    return f"{value:.4f}" if abs(value) >= 1e-4 else f"{value:.1e}"


def slot_name(array, group):
    if group is None:
        return "dummy"
    return f"bit {array.groups[group].bit_length() - 1}"


def placement_section(c):
    array, made = c["array"], c["made"]
    pitch_x, pitch_y = (p / 1000 for p in array.pitch)
    side, ring = array.side, array.ring
    lines = heading("1. Placement")
    lines += paragraph(f"""
        The 63 thermometer branches of 16 units are each split into four quarter
        sites. The quarters of a branch are placed at the four 90 degree rotations
        of one site about the centre of the grid, so the centroid of every branch
        lies on that centre. The rotation is taken on site indices. The site is
        {pitch_x / pitch_y:.2f} times as wide as it is high, so the four quarters
        do not lie on one circle, but their centroid is still exact (section 2).
        Branch k is switched on at thermometer code k + 1. The four central sites
        hold the binary bits 0 to 3 and one dummy slot. The split into quarter
        sites on a 16 x 16 grid inside a dummy ring follows Design of a 10-bit
        current steering DAC in 130nm CMOS (Part 2, chapter 7). The grid is
        summarised in the following table.""")
    lines += table(["Figure", "Value"], [
        ["Active grid", f"{side} x {side} sites, "
                        f"{side * pitch_x:.2f} um x {side * pitch_y:.2f} um"],
        ["Array with dummy ring", f"{side + 2 * ring} x {side + 2 * ring} sites"],
        ["Site pitch", f"{pitch_x:.3f} um x {pitch_y:.3f} um"],
        ["Units in a site", "4, two mirrored rows of two gates"],
        ["Thermometer branches", f"{len(array.thermo)}, four quarter sites each"],
        ["Binary bits", "0 to 3 (1, 2, 4 and 8 units) in the four central sites"],
        ["Unit slots of the active grid", f"{4 * side * side}, {sum(array.groups)} units "
                                          f"and {4 * side * side - sum(array.groups)} dummy"],
    ], [40, 50], f"Grid ({COMMAND}, commit {made})")

    half = side // 2
    central = [(half - 1, half - 1), (half, half - 1), (half - 1, half), (half, half)]
    assignment = array.assignment()
    rows = []
    for column, row in central:
        slots = assignment[(column, row)]
        rows.append([f"({column}, {row})"] + [slot_name(array, group) for group in slots])
    lines += paragraph("""
        The slots of the four central sites are listed in the following table.
        Columns and rows are counted from the lower left active site, from 0.""")
    lines += table(["Site (column, row)", "Lower left", "Lower right", "Upper left", "Upper right"],
                   rows, [20, 18, 18, 18, 18], f"Central sites ({COMMAND}, commit {made})")

    lines += paragraph(f"""
        The switching order is chosen against the quadratic part of a gradient,
        as the dac10 architecture plan asks in section 4.1, after the Q2 random
        walk schemes of the literature. Under a centred r^2 gradient the placer
        computes the error of every branch, against 16 units at the mean of all
        {sum(array.groups)}, in exact integers from the positions of its units.
        The error is a constant plus a term in proportion to dx^2 + dy^2, where
        (dx, dy) is the position of the upper right quarter of the branch from
        the centre in half-site steps. Scaled to LSB, these errors agree with
        the r^2 model of section 4 to within 10^{round(math.log10(EXACT))} of
        the largest. The binary bits lie in the central sites and come out
        light, with a summed error B. The INL at code 16 j is the running sum
        S_j of the errors of the first j branches, and the INL at code 16 j + 15
        is S_j + B. The errors of all units sum to zero, so
        S_{len(array.thermo)} = -B, and S_j is held about -B / 2, halfway
        between 0 and -B. The band about -B / 2 is narrowed by bisection. Inside
        a band the branch switched next is the one of largest error magnitude
        that keeps S_j within the band, so the large errors are spent while
        there is room. Ties go to the negative error,
        then to the lower row and column of the upper right quarter.""")
    width, height = c["picture"]
    lines += paragraph(f"""
        The placement is shown in the following picture ({width} x {height} pixels),
        drawn by ``{COMMAND}`` at commit {made} from the placement in memory. Each
        thermometer site carries the number of its branch and is coloured by it,
        from dark purple (branch 0, switched first) to yellow (branch
        {max(array.thermo)}, switched last). The four central binary sites are
        orange and marked B, and the dummy ring is grey. The picture keeps the
        aspect of the sites.""")
    lines += [".. image:: placement.png",
              "   :alt: dac10_array sites coloured by switching order", ""]
    return lines


def centroid_section(c):
    array, made, centroids, bits = c["array"], c["made"], c["centroids"], c["bits"]
    lines = heading("2. Centroids")
    lines += paragraph(f"""
        The centroid of every group is taken from the drawn instances, with each
        unit at the centre of its gate, against the centre of all
        {4 * array.side ** 2} unit slots of the active grid. All
        {len(array.thermo)} thermometer branches lie exactly on the centre. A
        group of even size must do so, and a group of odd size must lie within
        half a site pitch on each axis. The binary bits are listed in the
        following table.""")
    rows = []
    for bit in range(linearity.BINARY):
        entry = centroids[bits[bit]]
        dx, dy = entry["offset_um"]
        limit = entry["tolerance_um"]
        if entry["exact"]:
            status = "exact"
        else:
            status = "within tolerance" if entry["ok"] else "off centre"
        tolerance = "0" if limit == (0.0, 0.0) else f"{limit[0]:.4f} x {limit[1]:.4f}"
        rows.append([f"{bit} ({bits[bit]})", str(entry["size"]), f"{dx:.4f}", f"{dy:.4f}",
                     tolerance, status])
    lines += table(["Bit (net)", "Units", "dx (um)", "dy (um)", "Tolerance (um)", "Status"],
                   rows, [14, 8, 12, 12, 22, 18], f"Binary centroids ({COMMAND}, commit {made})")
    return lines


def linear_section(c):
    made, line, array = c["made"], c["linear"], c["array"]
    lines = heading("3. Linear gradient")
    lines += paragraph(f"""
        The gradient command reads the built GDS, rebuilds every branch from the
        connectivity of its drains, and applies a linear current gradient of
        {100 * LINEAR:g} % from one edge of the active grid to the other, at 12
        angles in 15 degree steps. It gives the worst end-point INL of the drawn
        placement (gradient_inl_lsb) and of the same sites dealt out row by row
        from the bottom in switching order (rowfill_inl_lsb). The gradient_inl
        row of the specification (the dac10 architecture plan, section 2)
        allows at most 0.1 LSB. The figures are compared
        with hand calculations in the following table.""")
    rows = []
    for name, label, hand in (("gradient", "gradient_inl_lsb, drawn placement", "hand_drawn"),
                              ("rowfill", "rowfill_inl_lsb, row fill", "hand_rowfill")):
        value = line[f"{name}_inl_lsb"]
        rows.append([label, f"{value:.6f}", f"{line[f'{name}_angle_deg']:g}",
                     f"{line[hand]:.6f}", f"{value / line[hand]:.3f}"])
    lines += table(["Figure", "Command (LSB)", "Angle (deg)", "Hand (LSB)", "Ratio"],
                   rows, [36, 16, 12, 16, 10], f"Linear gradient ({COMMAND}, commit {made})")
    lines += paragraph(f"""
        The thermometer branches and bits 1 to 3 have exact centroids, so a
        linear gradient moves bit 0 alone. At 90 degrees its error is
        g dy / (16 pitch_y) = {LINEAR:g} x {abs(line['bit0_dy_um']):.4f} um /
        {line['span_y_um']:.2f} um = {line['hand_drawn']:.6f} LSB, with dy from
        section 2. At 0 degrees its x offset gives {LINEAR:g} x
        {abs(line['bit0_dx_um']):.4f} um / {line['span_x_um']:.2f} um =
        {line['hand_drawn_x']:.6f} LSB. The row fill takes the thermometer
        branches up the gradient in switching order, so its INL is the bow of a
        linear ramp, g N / 8 = {LINEAR:g} x {linearity.CODES} / 8 =
        {line['hand_rowfill']:.2f} LSB.""")
    return lines


def quadratic_section(c):
    made, quadratic_result, array = c["made"], c["quadratic"], c["array"]
    X, Y = (value / 1000 for value in half_extent(array))
    R = math.hypot(X, Y)
    figures, hand = quadratic_result["figures"], quadratic_result["hand"]
    terms = quadratic_result["terms"]
    lines = heading("4. Quadratic gradient")
    lines += paragraph(f"""
        The centred quadratic model gives every unit a current factor of
        1 + q r^2 / R^2, where r is the distance of the unit from the centre of
        the grid, R = {R:.2f} um is the distance from the centre to a corner of
        the active grid and q = {100 * QUADRATIC:g} %. The anisotropic shapes
        x^2, y^2 and xy are each scaled to q at that corner (q x^2 / X^2 and so
        on, with X = {X:.2f} um and Y = {Y:.2f} um). Three orders of the same
        sites are compared. The drawn order is the placement and switching order
        of section 1. The plain order switches the same 63 orbits in raster order
        of their upper right quarters, row by row from the centre outwards. The
        row fill is that of section 3. The worst end-point INL of each is listed
        in the following table.""")
    rows = [[label, lsb(figures[key]["drawn"]), lsb(figures[key]["plain"]),
             lsb(figures[key]["rowfill"])] for key, (label, _) in SHAPES.items()]
    lines += table(["Shape", "Drawn order (LSB)", "Plain order (LSB)", "Row fill (LSB)"],
                   rows, [25, 25, 25, 25], f"Quadratic gradient INL ({COMMAND}, commit {made})")

    centred = figures["r2"]
    lines += paragraph(f"""
        The four quarters of every orbit cancel the xy term. Under xy the
        {len(array.thermo)} thermometer weights agree within
        10^{round(math.log10(EXACT))} units, so the figure of the drawn and
        plain orders comes from the binary bits alone. The largest error among
        them is that of bit {quadratic_result['cross_bit']},
        {lsb(quadratic_result['cross_error'])} LSB. Under r^2, x^2 and y^2 every
        thermometer weight lies (q / 32)(dx^2 + dy^2 - mean) units from the
        mean, whatever the shape. The binary term B of the three shapes (the
        INL at code {linearity.SEGMENT - 1}) differs by
        {lsb(quadratic_result['shape_binary_spread'])} LSB at most, so an order
        that suits one of them suits them all. Under r^2 the plain order
        gives {centred['plain'] / centred['drawn']:.1f} times the INL of the
        drawn order. The row fill gives {lsb(figures['x2']['rowfill'])} LSB
        under x^2, because every row holds the same spread of x, but
        {lsb(figures['y2']['rowfill'])} LSB under y^2.""")

    units = sum(array.groups)
    lines += paragraph(f"""
        A hand figure for the centred shape takes the error of each thermometer
        branch as (q / 32)(rho - mean) + {linearity.SEGMENT} x
        {terms['binary_units']} / {units} x q (a_t - a_b), where
        rho = dx^2 + dy^2 of its upper right quarter, and
        a_t = {terms['thermo_mean']:.4f} and a_b = {terms['binary_mean']:.4f}
        are the mean r^2 / R^2 of the thermometer and binary units. The second
        term arises because the binary bits lie in the central sites, where the
        gradient is weakest. Each binary bit is taken at the mean factor of its
        own units, so B = {terms['binary_units']} q (a_b - a_u), where
        a_u = {terms['unit_mean']:.4f} is the mean over all {units} units. The
        INL at code 16 j is then S_j, the running sum of the branch errors. The
        hand figure is compared with the model over the {len(array.thermo)}
        segment boundaries (codes {linearity.SEGMENT} to
        {linearity.SEGMENT * len(array.thermo)}) in the following table.""")
    rows = [[name, lsb(entry["hand"]), str(entry["hand_code"]), lsb(entry["model"]),
             str(entry["model_code"]), f"{entry['model'] / entry['hand']:.3f}"]
            for name, entry in (("Drawn order", hand["drawn"]), ("Plain order", hand["plain"]))]
    lines += table(["Order", "Hand (LSB)", "Code", "Model (LSB)", "Code", "Ratio"],
                   rows, [20, 16, 10, 16, 10, 10],
                   f"Quadratic gradient, r^2, hand figure ({COMMAND}, commit {made})")

    switching = quadratic_result["switching"]
    lines += paragraph(f"""
        Code {linearity.SEGMENT - 1} switches the binary bits alone, so its INL
        is B whatever the thermometer order, and the magnitude of B is a floor
        for every order with the binary bits at the centre. At code 16 j the INL
        is S_j and at code 16 j + {linearity.SEGMENT - 1} it is S_j + B. The
        larger of the two magnitudes is that of S_j + B / 2 plus half that of B.
        One step of S_j adds the error of one branch, so in every order the
        magnitude of S_j + B / 2 reaches at least half the largest branch error
        e_max. B, e_max and the largest magnitude of S_j + B / 2 in the drawn
        order are compared with the model in the following table. The model
        takes S_j as the INL at code 16 j and B as the INL at code
        {linearity.SEGMENT - 1}.""")
    labels = (("binary", "Binary term B"),
              ("step", f"Largest branch error e_max (branch {quadratic_result['largest']}, "
                       f"rho = {quadratic_result['largest_rho']})"),
              ("band", "Largest magnitude of S_j + B / 2"))
    rows = [[label, lsb(switching[key]["hand"]), str(switching[key]["hand_code"]),
             lsb(switching[key]["model"]), str(switching[key]["model_code"]),
             f"{switching[key]['model'] / switching[key]['hand']:.3f}"] for key, label in labels]
    lines += table(["Figure", "Hand (LSB)", "Code", "Model (LSB)", "Code", "Ratio"],
                   rows, [36, 14, 8, 14, 8, 10],
                   f"Quadratic gradient, r^2, switching order ({COMMAND}, commit {made})")

    floor = (abs(switching["binary"]["hand"]) + switching["step"]["hand"]) / 2
    last, last_error = quadratic_result["last"], quadratic_result["last_error"]
    carries = f"{lsb(last_error)} LSB (rho = {quadratic_result['last_rho']})"
    if abs(last_error) <= quadratic_result["smallest_error"] + EXACT:
        carries = (f"the smallest branch error of the {len(array.thermo)}, {carries}, "
                   "because the largest error that fits the band is taken at each step")
    else:
        carries = f"a branch error of {carries}"
    lines += paragraph(f"""
        Every order of these orbits therefore has a worst INL of at least half
        the sum of the magnitudes of B and e_max, which is {lsb(floor)} LSB in
        the hand figure, against {lsb(hand['drawn']['hand'])} LSB at code
        {hand['drawn']['hand_code']} for the drawn order. The last branch
        switched, {last}, carries {carries}.""")
    return lines


def write_report(context):
    array = context["array"]
    unit = array.unit
    lines = [
        ".. ----------------------------------------------------------------------",
        ".. placement.rst",
        ".. dac10 array placement report, written by make placement",
        ".. ----------------------------------------------------------------------",
        "",
        "=====================",
        "dac10 array placement",
        "=====================",
        "",
    ]
    lines += paragraph(f"""
        The current sources of dac10 sit in dac10_array, a {array.side} x
        {array.side} grid of sites inside a ring of dummy sites. Each site holds
        four M1 units ({unit.name}, W = {unit.w:g} um, L = {unit.l:g} um) as two
        mirrored rows of two gates, so the grid holds {4 * array.side ** 2} unit
        slots for the {sum(array.groups)} units of the {len(array.thermo)}
        thermometer branches and the {len(array.binary)} binary bits.""")
    lines += paragraph(f"""
        This report and its picture are generated by benches/placement.py, which
        ``{COMMAND}`` runs after building the array layout. Every figure comes
        from ``{COMMAND}`` at commit {context['made']}.""")
    for section in (placement_section, centroid_section, linear_section, quadratic_section):
        lines += section(context)
    REPORT.write_text("\n".join(lines).rstrip() + "\n")


# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="dac10 array placement map and gradient report")
    parser.parse_args()
    made = commit(ROOT, (REPORT, PICTURE), fail)

    # array in memory, checked against the GDS
    array, centroids = load_array()
    missing = [net for net, entry in centroids.items() if entry["offset_um"] is None]
    if missing:
        fail(f"no centroid for {', '.join(missing[:8])}")
    units = unit_positions(array)
    same_as_gds(units)
    bits = bit_nets(array)

    # figures
    line = linear(array, centroids, bits)
    quadratic_result = quadratic(array, units)
    problems = check(array, centroids, bits, line, quadratic_result)
    if problems:
        fail("; ".join(problems))

    # outputs
    picture = draw_map(array, PICTURE)
    context = dict(array=array, made=made, centroids=centroids, bits=bits, linear=line,
                   quadratic=quadratic_result, picture=picture)
    write_report(context)
    centred = quadratic_result["figures"]["r2"]
    print(f"placement: gradient_inl_lsb {line['gradient_inl_lsb']:.6f} "
          f"(hand {line['hand_drawn']:.6f}), rowfill_inl_lsb {line['rowfill_inl_lsb']:.6f} "
          f"(hand {line['hand_rowfill']:.2f})")
    print(f"placement: r^2 INL drawn {centred['drawn']:.4f}, plain {centred['plain']:.4f}, "
          f"row fill {centred['rowfill']:.4f} LSB")
    switching = quadratic_result["switching"]
    print(f"placement: r^2 B {switching['binary']['hand']:.4f}, largest |S_j + B / 2| "
          f"{switching['band']['hand']:.4f} LSB at code {switching['band']['hand_code']}")
    print(f"placement: wrote {REPORT.relative_to(ROOT)} and {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
