# ----------------------------------------------------------------------
# test_linearity_bench.py
# INL and DNL figures from the linearity bench's table
# ----------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linearity as bench                         # noqa: E402
import linearity_deck                             # noqa: E402
from transistorgrid import linearity as reporter  # noqa: E402

# A power-of-two LSB keeps every level exact, so a DNL built at 0.5 lands on
# 0.5 and a flat INL run peaks at its first code, not wherever rounding wins.
LSB     = 2.0 ** -20
UNITS   = [16] * 63 + [1, 2, 4, 8]
NAMES   = ("v-sweep", "wp", "wn", "isup")
SUPPLY  = 1.2e-3


def weights_with(errors):
    return [(units + errors.get(k, 0.0)) * LSB for k, units in enumerate(UNITS)]


def series(weights):
    total = sum(weights)
    return {"wp": list(weights), "wn": [total - w for w in weights],
            "isup": [-SUPPLY] * len(weights)}


def table(weights, index=None, names=NAMES):
    """Text as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    index = range(len(weights)) if index is None else index
    columns = series(weights)
    lines = ["".join(f" {name:<15}" for name in names)]
    for k, wp, wn, isup in zip(index, columns["wp"], columns["wn"], columns["isup"]):
        lines.append("".join(f"{value: .13e} " for value in (k, wp, wn, isup)))
    return "\n".join(lines) + "\n"


def spread(inl):
    """First and last eight thermometer branches off by opposite shares of `inl`."""
    share = inl / 8
    return {**{k: share for k in range(8)}, **{k: -share for k in range(55, 63)}}


def plateaus(first, second):
    """INL of `first` from code 176, then `second` from code 336, then zero from 496."""
    return {10: first, 20: second - first, 30: -second}


def both(weights):
    found = reporter.report(weights)
    fit_inl, fit_dnl = bench.endpoint_fit(weights)
    return found, fit_inl, fit_dnl


NOMINAL = weights_with({})
RANDOM  = list(np.array(UNITS) * (1 + 0.02 * np.random.default_rng(1).standard_normal(67)) * 1e-6)


# ---- limits ----------------------------------------------------------

@pytest.mark.parametrize("dnl, passed", [(0.49, 1), (0.5, 1), (0.51, 0)])
def test_dnl_at_the_limit(dnl, passed):
    weights = weights_with({10: dnl, 40: -dnl})
    found, fit_inl, fit_dnl = both(weights)
    assert found["dnl_max_lsb"] == pytest.approx(dnl, abs=1e-9)
    assert fit_dnl              == pytest.approx(dnl, abs=1e-9)
    assert found["inl_max_lsb"] == pytest.approx(dnl, abs=1e-9)
    assert fit_inl              == pytest.approx(dnl, abs=1e-9)

    result = bench.figures(series(weights))
    assert (result["dnl_pass"], result["inl_pass"]) == (passed, 1)


def test_dnl_of_half_an_lsb_exactly_passes():
    result = bench.figures(series(weights_with({10: 0.5, 40: -0.5})))
    assert result["dnl_max_lsb"] == 0.5
    assert result["fit_dnl_lsb"] == 0.5
    assert result["dnl_pass"] == 1


@pytest.mark.parametrize("inl, passed", [(0.99, 1), (1.0, 1), (1.01, 0)])
def test_inl_at_the_limit(inl, passed):
    weights = weights_with(spread(inl))
    found, fit_inl, fit_dnl = both(weights)
    assert found["inl_max_lsb"] == pytest.approx(inl, abs=1e-9)
    assert fit_inl              == pytest.approx(inl, abs=1e-9)
    assert found["dnl_max_lsb"] == pytest.approx(inl / 8, abs=1e-9)
    assert fit_dnl              == pytest.approx(inl / 8, abs=1e-9)

    result = bench.figures(series(weights))
    assert (result["dnl_pass"], result["inl_pass"]) == (1, passed)


# ---- worst code ------------------------------------------------------

@pytest.mark.parametrize("errors, code", [({5: 0.5, 50: -0.25, 30: -0.25}, 96),
                                          ({5: -0.25, 50: 0.5, 30: -0.25}, 816)])
def test_worst_dnl_follows_the_larger_step(errors, code):
    found, _, fit_dnl = both(weights_with(errors))
    assert found["dnl_code"] == code
    assert found["dnl_max_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert fit_dnl              == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("first, second, code", [(0.75, -0.5, 176), (-0.5, 0.75, 336),
                                                 (-0.75, 0.5, 176), (0.5, -0.75, 336)])
def test_worst_inl_follows_the_larger_run(first, second, code):
    found, fit_inl, _ = both(weights_with(plateaus(first, second)))
    assert found["inl_code"] == code
    assert found["inl_max_lsb"] == pytest.approx(0.75, abs=1e-9)
    assert fit_inl              == pytest.approx(0.75, abs=1e-9)


# ---- agreement of the two methods ------------------------------------

def test_methods_agree_on_spread_weights():
    result = bench.figures(series(RANDOM))
    assert result["dnl_max_lsb"] > 0.1
    assert result["fit_diff_lsb"] < 1e-9


def test_wrong_fit_shows_in_the_difference(monkeypatch):
    level = bench.code_level
    monkeypatch.setattr(bench, "code_level", lambda weights, code: level(weights, code & ~8))
    assert bench.figures(series(RANDOM))["fit_diff_lsb"] > 1


# ---- broken tables ---------------------------------------------------

def garbled(word):
    lines = table(NOMINAL).splitlines(keepends=True)
    lines[21] = lines[21].replace(f"{NOMINAL[20]: .13e}", word)
    return "".join(lines)


BROKEN = {
    "empty":            "",
    "header only":      table([]),
    "66 points":        table(NOMINAL[:66]),
    "68 points":        table(NOMINAL + [LSB]),
    "index in twos":    table(NOMINAL, index=[2 * k for k in range(67)]),
    "index from one":   table(NOMINAL, index=[k + 1 for k in range(67)]),
    "cut number":       garbled("1.6e-"),
    "nan":              garbled("nan"),
    "short row":        table(NOMINAL).replace(f" {66:.13e} ", " "),
    "no wp column":     table(NOMINAL, names=("v-sweep", "i(voutp)", "wn", "isup")),
    "zero branch":      table(weights_with({20: -16})),
    "negative branch":  table(weights_with({20: -16.5})),
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_broken_table_fails(tmp_path, capsys, name):
    with pytest.raises(bench.LinearityBenchError):
        bench.read(BROKEN[name])

    path = tmp_path / "weights.txt"
    path.write_text(BROKEN[name])
    assert bench.main([str(path)]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("linearity: ")


def test_missing_table_fails(tmp_path, capsys):
    assert bench.main([str(tmp_path / "weights.txt")]) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("linearity: cannot read ")


# ---- printed figures -------------------------------------------------

def test_table_to_printed_figures(tmp_path, capsys):
    weights = weights_with({10: 0.25, 40: -0.25})
    path = tmp_path / "weights.txt"
    path.write_text(table(weights))
    assert bench.main([str(path)]) == 0

    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert lines[0] == "linearity: worst DNL at code 176, worst INL at code 176"
    printed = dict(line.split(" = ") for line in lines[1:])
    assert list(printed) == list(bench.figures(series(weights)))
    for name in ("dnl_max_lsb", "inl_max_lsb", "dnl_pass", "inl_pass", "fit_dnl_lsb",
                 "fit_inl_lsb", "fit_diff_lsb"):
        assert name in printed

    values = {name: float(word) for name, word in printed.items()}
    assert values["dnl_max_lsb"]  == pytest.approx(0.25, abs=1e-6)
    assert values["inl_max_lsb"]  == pytest.approx(0.25, abs=1e-6)
    assert values["fit_dnl_lsb"]  == pytest.approx(0.25, abs=1e-6)
    assert values["fit_inl_lsb"]  == pytest.approx(0.25, abs=1e-6)
    assert values["fit_diff_lsb"] < 1e-9
    assert (values["dnl_pass"], values["inl_pass"]) == (1, 1)
    assert values["ifs_ma"] == pytest.approx(1023 * LSB * 1e3)


# ---- deck ------------------------------------------------------------

def test_committed_deck_is_generated():
    with open(os.path.join(ROOT, "benches", "linearity.sp")) as handle:
        assert handle.read() == linearity_deck.deck()


def test_deck_sweeps_every_branch_once():
    deck = linearity_deck.deck()
    assert "dc VIDX 0 66 1" in deck
    for k in range(67):
        assert f"BSWP{k} swp{k} 0 V = abs(v(idx) - {k}) < 0.5 ? 0 : v(vsup)" in deck
        assert f"BSWN{k} swn{k} 0 V = abs(v(idx) - {k}) < 0.5 ? v(vsup) : 0" in deck
