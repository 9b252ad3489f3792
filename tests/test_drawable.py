# ---------------------------------------------------------------------------
#  test_drawable.py : least drawable sizes from the kit's rule values
# ---------------------------------------------------------------------------

import math
import re
import types
from pathlib import Path

import pytest

from llampsizer import drawable, refine, size
from llampsizer.kit import KitError
from llampsizer.layout import pcells
from llampsizer.layout.draw import Rules

GRID = 0.005
RULES = {"TM1_a": 1.64, "Mim_a": 1.14}


def planted(values):
    def rule(name):
        if name not in values:
            raise KitError(f"the kit gives no rule {name}")
        return values[name]
    return rule


def stepped_plate(side):
    # one 1.26 um column of vias up to 2.4 um, two from there, as the kit's PCell
    columns = math.floor((side + 0.12) / 1.26 + 1e-9)
    return columns * 1.26, columns * 1.26


# ---------------------------------------------------------------------------
#  MIM least side
# ---------------------------------------------------------------------------

def test_kit_mim_side_is_set_by_topmetal_width():
    limits = drawable.limits()
    assert limits.mim_side.value == pytest.approx(2.4)
    assert "TM1.a" in limits.mim_side.rule


def test_kit_pcell_plate_at_the_bound_and_just_under():
    width = pcells.rule("TM1_a")
    assert min(drawable.top_plate(2.4)) >= width
    assert min(drawable.top_plate(2.395)) < width


def test_topmetal_side_on_a_planted_plate():
    assert drawable.topmetal_side(planted(RULES), GRID, stepped_plate) == pytest.approx(2.4)


def test_topmetal_side_follows_the_width_rule():
    # a rule one column wide is met at the kit's least side
    rules = {**RULES, "TM1_a": 1.26}
    assert drawable.topmetal_side(planted(rules), GRID, stepped_plate) == pytest.approx(1.14)


def test_topmetal_side_that_no_plate_reaches_fails():
    rules = {**RULES, "TM1_a": 100.0}
    with pytest.raises(KitError, match="TM1.a"):
        drawable.topmetal_side(planted(rules), GRID, stepped_plate)


def test_missing_rule_value_fails():
    rules = dict(RULES)
    del rules["TM1_a"]
    with pytest.raises(KitError, match="TM1_a"):
        drawable.topmetal_side(planted(rules), GRID, stepped_plate)


def test_missing_kit_value_fails_the_layout_rules(monkeypatch):
    values = {key: value for key, value in pcells._tech().items() if key != "Mn_e"}
    monkeypatch.setattr(pcells, "_tech", lambda: values)
    pcells.rules.cache_clear()
    try:
        with pytest.raises(KitError, match="Mn_e"):
            Rules()
    finally:
        monkeypatch.undo()
        pcells.rules.cache_clear()


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_binding_picks_the_greatest_in_any_order(order):
    bounds = [drawable.Bound(1.14, "a"), drawable.Bound(2.4, "b"), drawable.Bound(1.24, "c")]
    assert drawable.binding([bounds[index] for index in order]).rule == "b"


def test_binding_of_nothing_fails():
    with pytest.raises(KitError):
        drawable.binding([])


def test_garbled_kit_value_fails(monkeypatch):
    # a value that is not a number is no rule at all
    monkeypatch.setattr(pcells, "_tech", lambda: {"TM1_a": "1.6x4", "Mim_a": "1.14"})
    pcells.rules.cache_clear()
    try:
        with pytest.raises(KitError, match="no rule TM1_a"):
            pcells.rule("TM1_a")
        assert pcells.rule("Mim_a") == 1.14
    finally:
        monkeypatch.undo()
        pcells.rules.cache_clear()


def layout_rules(space=0.28):
    return types.SimpleNamespace(area_pad=0.42, topvia_island=0.62, space={"Metal5": space},
                                 mim_plate=0.6, grid=GRID)


def test_metal5_side_by_hand():
    # pad 0.42, island 0.62, space 0.28: 2 * (0.28 + 0.63 + 0.31 - 0.6)
    assert drawable.metal5_side(layout_rules()) == pytest.approx(1.24)


def test_metal5_side_grows_with_the_space_rule():
    assert drawable.metal5_side(layout_rules(0.48)) == pytest.approx(1.64)


def test_metal5_side_of_the_kit_matches_the_layout_rules():
    assert drawable.metal5_side(Rules()) == pytest.approx(1.24)


@pytest.mark.parametrize("sides, found", [
    ((2.4, 2.4), None), ((2.395, 2.4), "under the least"), ((2.4, 2.395), "under the least"),
    ((75.0, 75.0), None), ((75.0, 75.005), "over 5625"), ((math.nan, 3.0), "finite"),
])
def test_cap_fault_at_each_bound(sides, found):
    fault = drawable.cap_fault(*sides)
    assert fault is None if found is None else found in fault


@pytest.mark.parametrize("kind, w, l, ng, found", [
    ("nmos", 0.3, 0.45, 1, None), ("nmos", 0.295, 0.45, 1, "finger"),
    ("nmos", 0.3, 0.445, 1, "minimum 0.45"), ("pmos", 0.6, 0.4, 2, None),
    ("pmos", 0.59, 0.4, 2, "finger"), ("pmos", 1.0, 0.395, 1, "minimum 0.4"),
    ("nmos", 1.0, math.inf, 1, "finite"),
])
def test_mos_fault_at_each_bound(kind, w, l, ng, found):
    fault = drawable.mos_fault(kind, w, l, ng)
    assert fault is None if found is None else found in fault


@pytest.mark.parametrize("w, l, found", [
    (0.5, 0.5, None), (0.495, 5.0, "rppd w"), (2.0, 0.495, "rppd l"),
])
def test_res_fault_at_each_bound(w, l, found):
    fault = drawable.res_fault(w, l)
    assert fault is None if found is None else found in fault


@pytest.mark.parametrize("passes, found", [
    (lambda value: value >= 2.0, 2.0), (lambda value: True, 1.0), (lambda value: False, None),
])
def test_least_on_the_grid(passes, found):
    assert drawable._least(passes, 1.0, 3.0, 0.005) == found


# ---------------------------------------------------------------------------
#  The layout's own width check and the sizing's bounds
# ---------------------------------------------------------------------------

def with_c3(text, side):
    changed, count = re.subn(r"(\[shaper\.cap\.C3\]\nw\s*=\s*)\S+(\nl\s*=\s*)\S+",
                             rf"\g<1>{side}\g<2>{side}", text)
    assert count == 1
    return changed


def test_layout_refuses_a_topmetal_plate_under_its_width(monkeypatch):
    # with the reader's bound lifted, the layout's own check still refuses it
    monkeypatch.setattr(drawable, "cap_fault", lambda w, l, bounds=None: None)
    text = Path("design/channel.toml").read_text()
    with pytest.raises(size.SizingError, match="TopMetal1: width under 1.64"):
        size.trial_draw(with_c3(text, 2.395))


def test_sizing_bounds_start_at_the_kit_side():
    rules = size.Rules(size.load_setup())
    assert rules.cap_side[0] == pytest.approx(2.4)
    with pytest.raises(size.SizingError, match="TM1.a"):
        rules.cap("C3", 1e-15)
    assert rules.cap("C3", rules.cap_range()[0])["w"] == pytest.approx(2.4)


@pytest.mark.parametrize("height, good", [(80.0, True), (80.001, False)])
def test_pitch_at_the_row_and_just_over(height, good):
    rows = size.load_rows()
    if good:
        assert "80 um" in size.check_pitch(height, rows)
    else:
        with pytest.raises(size.SizingError, match="row channel_pitch"):
            size.check_pitch(height, rows)


# ---------------------------------------------------------------------------
#  The refinement's bounds
# ---------------------------------------------------------------------------

def variable(name, target, low, high):
    return refine.Variable(name, (tuple(target.split(".")),), low, high, 0.005)


@pytest.mark.parametrize("low, good", [(2.4, True), (2.395, False)])
def test_refine_mim_bound_at_the_side_and_just_under(low, good):
    design = refine.load_design("design/channel.toml")
    variables = [variable("c3", "shaper.cap.C3.side", low, 5.0)]
    if good:
        refine.check_drawable(design, variables, "planted")
    else:
        with pytest.raises(refine.RefineError, match=r"c3: low = 2.395 is not drawable.*TM1.a"):
            refine.check_drawable(design, variables, "planted")


def test_refine_finger_bound_reads_the_start_finger_count():
    design = refine.load_design("design/channel.toml")
    ng = design["comparator"]["mos"]["M17"]["ng"]
    good = [variable("pair", "comparator.mos.M17.w", 0.3 * ng, 16.0)]
    refine.check_drawable(design, good, "planted")
    bad = [variable("pair", "comparator.mos.M17.w", 0.3 * ng - 0.005, 16.0)]
    with pytest.raises(refine.RefineError, match="finger"):
        refine.check_drawable(design, bad, "planted")


def test_committed_refine_table_is_drawable():
    settings = refine.load_settings("design/channel.toml")
    refine.check_drawable(refine.load_design("design/channel.toml"), settings.variables,
                          "design/channel.toml")
