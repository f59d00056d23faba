# ----------------------------------------------------------------------
# sizing.py
# Pelgrom fit and unit size from the yield target
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from statistics import NormalDist

import numpy as np

from . import linearity, ngspice

INL_LIMIT = 1.0
DNL_LIMIT = 0.5
ROW_SAMPLES = 30
ROW_FAILS = 1
ROW_PROBABILITY = 0.99
MIN_AREA = 6.0
GRID = 0.005

# weights in LSB: 63 thermometer branches of 16 units, then bits 0 to 3
UNITS = np.array([16] * linearity.THERMO + [1, 2, 4, 8], dtype=float)

SHOW_ROWS = ("id", "vth", "gm", "vdsat")


class SizingError(ValueError):
    pass


# ----------------------------------------------------------------------
# ngspice results
# ----------------------------------------------------------------------

def read_show(path, expected):
    """parse_show on a saved ngspice log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError(f"cannot read the Monte Carlo results {path}: {error.strerror}") from None
    return parse_show(text, expected, where=str(path))


def parse_show(text, expected, where="ngspice output"):
    """Device values from the output of 'show m : id vth gm vdsat'.

    `expected` maps each group (the top instance name, lower case) to its
    device count. Returns {group: {row: array}} and the printed 'name =
    value' figures. Anything that does not parse is an error.
    """
    groups, printed, seen = {}, [], set()
    block = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            block = _close(block, groups, seen)
            continue
        if line.startswith(" BSIM4"):
            block = _close(block, groups, seen)
            block = {"line": number}
            continue
        if block is None:
            match = ngspice.EQUALS.fullmatch(line.strip())
            if match and match.group(1) not in printed:
                printed.append(match.group(1))
            continue
        key = words[0]
        if key == "device":
            block["device"] = words[1:]
        elif key == "model":
            block["model"] = words[1:]
        elif key in SHOW_ROWS:
            block[key] = [_number(word, f"{where} line {number}") for word in words[1:]]
        else:
            raise SizingError(f"line {number}: unexpected row '{key}' in a device block")
    _close(block, groups, seen)

    # figures
    try:
        figures = ngspice.values(text, printed, where=where)
    except ngspice.NgspiceError as error:
        raise SizingError(str(error)) from None

    # device groups
    if not groups:
        raise SizingError("no device block found: the run printed no 'show' table")
    for name, count in expected.items():
        found = len(groups.get(name, {}).get("id", []))
        if found != count:
            raise SizingError(f"group '{name}' has {found} devices in the results, expected {count}")
    extra = sorted(set(groups) - set(expected))
    if extra:
        raise SizingError(f"results hold devices of unknown groups: {', '.join(extra)}")
    return ({name: {row: np.array(values) for row, values in rows.items()}
             for name, rows in groups.items()}, figures)


def _number(word, place):
    try:
        return ngspice.number(word)
    except ngspice.NgspiceError as error:
        raise SizingError(f"{place}: {error}") from None


def _close(block, groups, seen):
    if block is None:
        return None
    names = block.get("device")
    if names is None:
        raise SizingError(f"block at line {block['line']} has no device row")
    for row in SHOW_ROWS:
        values = block.get(row)
        if values is None:
            raise SizingError(f"block at line {block['line']} has no '{row}' row")
        if len(values) != len(names):
            raise SizingError(f"block at line {block['line']}: {len(values)} '{row}' values "
                              f"for {len(names)} devices")
    for index, name in enumerate(names):
        if name in seen:
            raise SizingError(f"device '{name}' appears twice in the results")
        seen.add(name)
        parts = name.split(".")
        if len(parts) < 3 or parts[0] != "m":
            raise SizingError(f"device name '{name}' has no group")
        rows = groups.setdefault(parts[1], {row: [] for row in SHOW_ROWS})
        for row in SHOW_ROWS:
            rows[row].append(block[row][index])
    return None


# ----------------------------------------------------------------------
# point statistics
# ----------------------------------------------------------------------

@dataclass
class Point:
    w: float
    l: float
    bias: str
    count: int
    vsg: float
    current: float
    sigma_current: float     # sigma(dI/I), fraction
    sigma_vt: float          # sigma(dVT), V
    sensitivity: float       # -d(dI/I)/d(dVT) over the devices, 1/V
    sigma_residual: float    # sigma(dI/I) left once the VT term is removed
    gm_over_i: float
    vth: float
    vdsat: float

    @property
    def area(self):
        return self.w * self.l

    @property
    def overdrive(self):
        return self.vsg - self.vth


def point(devices, w, l, bias, vsg):
    """Mismatch statistics of one group of equal devices."""
    current = np.asarray(devices["id"], dtype=float)
    if current.size < 3:
        raise SizingError(f"{bias} group of W={w} L={l} has {current.size} devices, too few")
    if not (np.all(current > 0) or np.all(current < 0)):
        raise SizingError(f"{bias} group of W={w} L={l} has drain currents of both signs")
    current = np.abs(current)
    vth = np.abs(np.asarray(devices["vth"], dtype=float))
    gm = np.asarray(devices["gm"], dtype=float)
    mean = current.mean()
    relative = current / mean - 1.0
    shift = vth - vth.mean()
    if not np.ptp(shift) > 0:
        raise SizingError(f"{bias} group of W={w} L={l} has no threshold spread: "
                          "the run used models without mismatch")
    slope, offset = np.polyfit(shift, relative, 1)
    residual = relative - (slope * shift + offset)
    return Point(w=w, l=l, bias=bias, count=int(current.size), vsg=vsg,
                 current=float(mean),
                 sigma_current=float(np.std(relative, ddof=1)),
                 sigma_vt=float(np.std(shift, ddof=1)),
                 sensitivity=float(-slope),
                 sigma_residual=float(np.std(residual, ddof=2)),
                 gm_over_i=float(np.mean(gm / current)),
                 vth=float(vth.mean()),
                 vdsat=float(np.mean(np.abs(devices["vdsat"]))))


# ----------------------------------------------------------------------
# Pelgrom fit
# ----------------------------------------------------------------------

@dataclass
class Fit:
    a_vt: float       # V um, one device against the mean
    a_vt_se: float
    a_beta: float     # fraction um, current spread not explained by VT
    points: int

    def optimum_overdrive(self):
        """Overdrive where the VT and beta terms are equal, or None without a beta term."""
        if self.a_beta <= 0:
            return None
        return 2 * self.a_vt / self.a_beta


def _pooled(values, areas, counts):
    """Area-scaled variance pooled over points, weighted by their sampling error."""
    scaled = np.asarray(values) ** 2 * areas
    weights = (counts - 1) / 2 / np.maximum(scaled, 1e-30) ** 2
    mean = float(np.sum(weights * scaled) / np.sum(weights))
    return mean, math.sqrt(1 / np.sum(weights))


def fit_pelgrom(points):
    """A_VT and A_beta of single devices from mismatch points.

    sigma(dVT)^2 = A_VT^2 / WL gives A_VT. Each device's dI/I is split into
    a part that follows its threshold and a residual, and the residual
    spread gives A_beta.
    """
    if len(points) < 3:
        raise SizingError(f"the fit needs 3 or more points, not {len(points)}")
    areas = np.array([p.area for p in points])
    if len(set(np.round(areas, 6))) < 2:
        raise SizingError("the fit needs points of two or more gate areas")
    overdrives = np.array([p.overdrive for p in points])
    if np.ptp(overdrives) < 0.05:
        raise SizingError("the fit needs points of two or more overdrives")
    counts = np.array([p.count for p in points], dtype=float)
    vt_squared, vt_error = _pooled([p.sigma_vt for p in points], areas, counts)
    beta_squared, _ = _pooled([p.sigma_residual for p in points], areas, counts)
    a_vt = math.sqrt(vt_squared)
    return Fit(a_vt=a_vt, a_vt_se=vt_error / (2 * a_vt),
               a_beta=math.sqrt(beta_squared), points=len(points))


def unit_sigma(fit, sensitivity, area):
    """sigma(dI/I) of one device of gate area `area` um2.

    `sensitivity` is the relative current change per volt of threshold at
    the bias of the device.
    """
    return math.sqrt((sensitivity * fit.a_vt) ** 2 + fit.a_beta ** 2) / math.sqrt(area)


# ----------------------------------------------------------------------
# yield model
# ----------------------------------------------------------------------

@dataclass
class Yields:
    sigma: float
    trials: int
    inl_fails: int
    dnl_fails: int
    both_fail: int

    @property
    def inl(self):
        return 1 - self.inl_fails / self.trials

    @property
    def dnl(self):
        return 1 - self.dnl_fails / self.trials

    def row_pass(self):
        """Probability that each row, and both together, pass on 30 samples."""
        inl_only = (self.inl_fails - self.both_fail) / self.trials
        dnl_only = (self.dnl_fails - self.both_fail) / self.trials
        both = self.both_fail / self.trials
        return {"inl": row_pass(1 - self.inl), "dnl": row_pass(1 - self.dnl),
                "both": joint_row_pass(inl_only, dnl_only, both)}


def row_pass(fail, samples=ROW_SAMPLES, allowed=ROW_FAILS):
    """Probability of at most `allowed` failing samples out of `samples`."""
    if not 0 <= fail <= 1:
        raise SizingError(f"a failure probability of {fail} is not between 0 and 1")
    return sum(math.comb(samples, k) * fail ** k * (1 - fail) ** (samples - k)
               for k in range(allowed + 1))


def joint_row_pass(inl_only, dnl_only, both, samples=ROW_SAMPLES):
    """Probability that the INL and the DNL row both see at most one failing sample."""
    good = 1 - inl_only - dnl_only - both
    if min(inl_only, dnl_only, both, good) < 0:
        raise SizingError("sample outcome probabilities must lie between 0 and 1")
    return (good ** samples
            + samples * good ** (samples - 1) * (inl_only + dnl_only + both)
            + samples * (samples - 1) * good ** (samples - 2) * inl_only * dnl_only)


def yields(sigma, trials=20000, seed=1, chunk=2000):
    """INL and DNL yield of the 6+4 DAC for a unit sigma(dI/I) of `sigma`.

    Every call with one seed draws the same normal numbers, so the yield
    falls steadily as sigma grows.
    """
    if not sigma > 0:
        raise SizingError(f"unit sigma must be above zero, not {sigma}")
    rng = np.random.default_rng(seed)
    inl_fails = dnl_fails = both = 0
    done = 0
    while done < trials:
        size = min(chunk, trials - done)
        draw = rng.standard_normal((size, linearity.BRANCHES))
        weights = UNITS + sigma * np.sqrt(UNITS) * draw
        inl, dnl = linearity.inl_dnl(linearity.transfer(weights))
        inl_bad = linearity.worst(inl)[0] > INL_LIMIT
        dnl_bad = linearity.worst(dnl)[0] > DNL_LIMIT
        inl_fails += int(inl_bad.sum())
        dnl_fails += int(dnl_bad.sum())
        both += int((inl_bad & dnl_bad).sum())
        done += size
    return Yields(sigma=sigma, trials=trials, inl_fails=inl_fails,
                  dnl_fails=dnl_fails, both_fail=both)


def meets(result, probability=ROW_PROBABILITY):
    return result.row_pass()["both"] >= probability


def _largest_sigma(passes, low, high, steps):
    if not passes(low):
        raise SizingError(f"even a unit sigma of {low:.2%} misses the target")
    if passes(high):
        raise SizingError(f"a unit sigma of {high:.2%} still meets the target; widen the search")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def sigma_target(probability=ROW_PROBABILITY, trials=20000, seed=1,
                 low=0.002, high=0.05, steps=24):
    """Largest unit sigma at which both 30-sample rows pass with `probability`."""
    def passes(sigma):
        return meets(yields(sigma, trials, seed), probability)
    return _largest_sigma(passes, low, high, steps)


def sigma_for_yield(level, measure, trials=20000, seed=1, low=0.002, high=0.05, steps=24):
    """Largest unit sigma at which the INL or the DNL yield alone reaches `level`."""
    if measure not in ("inl", "dnl"):
        raise SizingError(f"measure must be 'inl' or 'dnl', not {measure!r}")

    def passes(sigma):
        return getattr(yields(sigma, trials, seed), measure) >= level
    return _largest_sigma(passes, low, high, steps)


# ----------------------------------------------------------------------
# hand figures
# ----------------------------------------------------------------------

def vdb_sigma(target_yield, bits=10, inl=INL_LIMIT):
    """Unit sigma from the INL yield formula of Van den Bosch et al.

    sigma(I)/I <= 1 / (2 C sqrt(2^bits)) for 0.5 LSB, with
    C = inv_norm(0.5 + yield / 2), scaled here to a limit of `inl` LSB.
    """
    c = NormalDist().inv_cdf(0.5 + target_yield / 2)
    return inl / (c * math.sqrt(2 ** bits))


def kolmogorov_quantile(target_yield, steps=60):
    """x with P(sup |Brownian bridge| <= x) equal to `target_yield`."""
    def tail(x):
        return 2 * sum((-1) ** (k - 1) * math.exp(-2 * k * k * x * x) for k in range(1, 60))

    low, high = 0.3, 5.0
    for _ in range(steps):
        middle = (low + high) / 2
        if tail(middle) > 1 - target_yield:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bridge_sigma(target_yield, inl=INL_LIMIT, units=linearity.CODES - 1):
    """Unit sigma for an INL yield, with end-point INL as a Brownian bridge."""
    return inl / (kolmogorov_quantile(target_yield) * math.sqrt(units))


def expected_vdb_ratio(target_yield):
    """Ratio of the bridge sigma to the Van den Bosch sigma, C over the Kolmogorov quantile."""
    return NormalDist().inv_cdf(0.5 + target_yield / 2) / kolmogorov_quantile(target_yield)


def carry_sigma(target_yield, dnl=DNL_LIMIT):
    """Unit sigma for a DNL yield from the 63 major carries alone.

    Each carry steps one 16-unit branch in and 15 binary units out, a spread
    of sqrt(31) sigma, and the carries are taken as independent.
    """
    per_carry = target_yield ** (1 / linearity.THERMO)
    z = NormalDist().inv_cdf(0.5 + per_carry / 2)
    return dnl / (z * math.sqrt(2 * linearity.SEGMENT - 1))


# ----------------------------------------------------------------------
# model bins and unit size
# ----------------------------------------------------------------------

def model_bins(path, model="phv_model"):
    """(lmin, lmax, wmin, wmax) in um of every bin of `model` in a kit file."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SizingError(f"cannot read the kit model file: {error}") from None
    bins = []
    pattern = re.compile(rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", re.M)
    for match in pattern.finditer(text):
        values = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)", match.group(1)))
        if len(values) != 4:
            raise SizingError(f"a bin of {model} lacks one of lmin, lmax, wmin and wmax")
        bins.append(tuple(float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
    if not bins:
        raise SizingError(f"no bin of {model} in the kit model file")
    return bins


def bin_of(w, l, bins, margin=GRID):
    """Index of the one bin that holds W and L at least `margin` inside its edges."""
    inside = [index for index, (lmin, lmax, wmin, wmax) in enumerate(bins)
              if lmin + margin <= l + 1e-9 and l <= lmax - margin + 1e-9
              and wmin + margin <= w + 1e-9 and w <= wmax - margin + 1e-9]
    return inside[0] if len(inside) == 1 else None


@dataclass
class Unit:
    w: float
    l: float
    sigma: float
    needed_area: float
    bin: int

    @property
    def area(self):
        return self.w * self.l

    @property
    def bound_by(self):
        return "area" if self.needed_area < MIN_AREA else "sigma"


def _grid_up(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def derive_unit(fit, sensitivity, target, bins, aspect=6.0, min_area=MIN_AREA, steps=2000):
    """Smallest unit on the grid, of length `aspect` times its width, that meets `target`.

    The area is at least `min_area`, and W and L lie inside one model bin.
    """
    if not target > 0:
        raise SizingError(f"the unit sigma target must be above zero, not {target}")
    needed = ((sensitivity * fit.a_vt) ** 2 + fit.a_beta ** 2) / target ** 2
    area = max(min_area, needed)
    w = _grid_up(math.sqrt(area / aspect))
    for _ in range(steps):
        l = _grid_up(aspect * w)
        if w * l < area - 1e-9:
            l = _grid_up(area / w)
        index = bin_of(w, l, bins)
        if index is not None:
            w, l = round(w, 3), round(l, 3)
            return Unit(w=w, l=l, sigma=unit_sigma(fit, sensitivity, w * l),
                        needed_area=needed, bin=index)
        w = round(w + GRID, 3)
    raise SizingError(f"no unit of L/W = {aspect} within {steps} grid steps lies inside one model bin")
