# ---------------------------------------------------------------------------
#  drawable.py : least sizes that the layout draws clean
# ---------------------------------------------------------------------------
# Every bound here comes from the kit's rule values or from the kit's PCells,
# and is shared by the design file reader, the sizing and the refinement, so
# that a size that DRC would refuse is never proposed.

import math
from dataclasses import dataclass
from functools import cache

from llampsizer.kit import KitError

MODELS = {"nmos": "nmosHV", "pmos": "pmosHV"}

# Largest MIM side searched for the least one, um
SEARCH_SIDE = 20.0


@dataclass(frozen=True)
class Bound:
    value: float
    rule:  str          # the rule or PCell value that sets it, for messages


@dataclass(frozen=True)
class Limits:
    grid:        float
    mos_length:  dict   # kind -> Bound
    mos_finger:  dict   # kind -> Bound, narrowest finger
    mim_side:    Bound  # least side
    mim_area:    Bound  # greatest area
    res_width:   Bound
    res_length:  Bound


# ---------------------------------------------------------------------------
#  MIM capacitor
# ---------------------------------------------------------------------------

def top_plate(side):
    """Width and height of the TopMetal1 plate that the cmim PCell draws on a
    square MIM of this side."""
    from llampsizer.layout import pcells
    layout = pcells.new_layout()
    cell = pcells.create(layout, "cmim", w=pcells.length(side), l=pcells.length(side))
    plates = pcells.boxes(cell, "TopMetal1")
    if len(plates) != 1:
        raise KitError(f"the cmim PCell of side {side:g} um drew {len(plates)} TopMetal1 plates, not one")
    return plates[0].width(), plates[0].height()


def _least(passes, low, high, grid):
    """Least value on the grid in low..high for which passes holds, passes
    being false below some point and true from it on."""
    steps = round((high - low) / grid)
    if not passes(low + steps * grid):
        return None
    if passes(low):
        return low
    below, above = 0, steps
    while above - below > 1:
        middle = (below + above) // 2
        below, above = (below, middle) if passes(low + middle * grid) else (middle, above)
    return round(low + above * grid, 6)


def topmetal_side(rule, grid, plate=top_plate):
    """Least square MIM whose PCell top plate is as wide as TopMetal1's width
    rule. The PCell fits its plate to whole TopVia1 columns, so the plate of
    one column is narrower than the rule whatever the side."""
    width = rule("TM1_a")
    found = _least(lambda side: min(plate(side)) >= width - 1e-6, rule("Mim_a"), SEARCH_SIDE, grid)
    if found is None:
        raise KitError(f"no cmim up to {SEARCH_SIDE:g} um draws a top plate {width:g} um wide (TM1.a)")
    return found


def metal5_side(rules):
    """Least square MIM at which the Metal5 island under the top plate's via
    keeps the layout's Metal5 space to the bottom plate's strap, as
    Capacitor.connect draws them: the island at the plate's centre, the
    strap one pad in from the plate's left edge. rules is the layout's own
    rule set (layout.draw.Rules)."""
    pad, island = rules.area_pad, rules.topvia_island
    # centre of the island from the plate's edge: Mim_c + side / 2
    side = 2 * (rules.space["Metal5"] + 1.5 * pad + island / 2 - rules.mim_plate)
    return round(math.ceil(side / rules.grid - 1e-9) * rules.grid, 6)


# ---------------------------------------------------------------------------
#  Limits from the kit
# ---------------------------------------------------------------------------

def binding(bounds):
    """The greatest of several least sizes, the one that binds."""
    if not bounds:
        raise KitError("no bound to choose from")
    return max(bounds, key=lambda bound: bound.value)


@cache
def limits():
    from llampsizer.layout import pcells
    from llampsizer.layout.draw import Rules
    rule, quantity = pcells.rule, pcells.quantity
    grid = rule("grid")
    lengths, fingers = {}, {}
    for kind, cell in MODELS.items():
        lengths[kind] = Bound(quantity(f"{cell}_minL"), f"{cell}_minL")
        fingers[kind] = Bound(quantity(f"{cell}_minW"), f"{cell}_minW")
    mim = binding((Bound(rule("Mim_a"), f"Mim_a {rule('Mim_a'):g} um"),
                   Bound(topmetal_side(rule, grid),
                         f"TM1.a, TopMetal1 at least {rule('TM1_a'):g} um wide over the cmim top plate"),
                   Bound(metal5_side(Rules()),
                         f"M5.e, Metal5 space {rule('Mn_e'):g} um from the top plate's island to the bottom strap")))
    return Limits(grid, lengths, fingers,
                  Bound(round(mim.value, 6), mim.rule),
                  Bound(rule("Mim_g"), f"Mim_g, MIM area at most {rule('Mim_g'):g} um2"),
                  Bound(quantity("rppd_minW"), "rppd_minW"),
                  Bound(quantity("rppd_minL"), "rppd_minL"))


# ---------------------------------------------------------------------------
#  Checks of one size, each giving the fault's text or None
# ---------------------------------------------------------------------------

def _not_finite(*values):
    return not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)


def mos_fault(kind, w, l, ng, bounds=None):
    if _not_finite(w, l):
        return f"w = {w} um and l = {l} um are not both finite numbers"
    bounds = bounds or limits()
    least = bounds.mos_length[kind]
    if l < least.value - 1e-9:
        return f"l = {l:g} um is under the minimum {least.value:g} um ({least.rule})"
    finger = bounds.mos_finger[kind]
    if ng < 1 or w <= 0 or w / ng < finger.value - 1e-9:
        return (f"w = {w:g} um in {ng} fingers is not drawable, each finger at least "
                f"{finger.value:g} um ({finger.rule})")
    return None


def cap_fault(w, l, bounds=None):
    if _not_finite(w, l):
        return f"w = {w} um and l = {l} um are not both finite numbers"
    bounds = bounds or limits()
    least, area = bounds.mim_side, bounds.mim_area
    if min(w, l) < least.value - 1e-9:
        return f"a cmim side of {min(w, l):g} um is under the least drawable {least.value:g} um ({least.rule})"
    if w * l > area.value + 1e-9:
        return f"a cmim of {w * l:g} um2 is over {area.value:g} um2 ({area.rule})"
    return None


def res_fault(w, l, bounds=None):
    if _not_finite(w, l):
        return f"w = {w} um and l = {l} um are not both finite numbers"
    bounds = bounds or limits()
    for value, least, side in ((w, bounds.res_width, "w"), (l, bounds.res_length, "l")):
        if value < least.value - 1e-9:
            return f"an rppd {side} of {value:g} um is under the minimum {least.value:g} um ({least.rule})"
    return None
