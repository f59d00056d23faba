# ----------------------------------------------------------------------
# test_tech.py
# layer table, rule values and grid
# ----------------------------------------------------------------------

import os

import pytest

from transistorgrid import tech


def test_layers_are_unique():
    pairs = list(tech.LAYERS.values())
    assert len(pairs) == len(set(pairs))


def test_thick_oxide_layers():
    assert tech.layer("hvi") == (75, 20)
    assert tech.layer("nwell") == (64, 20)
    assert tech.layer("hvntm") == (125, 20)


def test_rules_on_grid():
    for name, value in tech.RULES.items():
        if name in ("li.6", "m1.6", "m2.6"):
            continue
        assert tech.nm(value) > 0, name


def test_hv_rules():
    assert tech.rule("nwell.8") == 2.0
    assert tech.rule("difftap.8hv") == 0.33
    assert tech.rule("poly.13") == 0.5
    assert tech.rule("difftap.14") == 0.29


@pytest.mark.parametrize("value, units", [(0.005, 5), (6.0, 6000), (0.415, 415)])
def test_nm(value, units):
    assert tech.nm(value) == units


@pytest.mark.parametrize("value", [0.001, 0.0049, 1.0025])
def test_nm_off_grid(value):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        tech.nm(value)


def test_kit_root():
    assert os.path.isdir(tech.kit_root())


def test_kit_not_installed():
    with pytest.raises(ValueError, match="kit 'nokit' is not installed"):
        tech.kit_root("nokit")


def test_unknown_rule():
    with pytest.raises(KeyError):
        tech.rule("poly.99")
