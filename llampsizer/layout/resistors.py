# ---------------------------------------------------------------------------
#  resistors.py : rppd resistors as chains of kit PCells
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from llampsizer.layout import pcells
from llampsizer.layout.draw import LayoutError, Terminal, around
from llampsizer.layout.pcells import quantity, rule

# Plan kinds: one straight PCell lying along x, an even count of upright straight
# PCells joined at alternate ends, or PCells of one bend each joined at their feet
FLAT, UPRIGHT, FOLDED = "flat", "upright", "folded"

SHORTEST = 2.0
LONGEST  = 64

# Longest resistor that lies flat, its heads at both ends of one edge
FLAT_LENGTH = 30.0

# LVS compares lengths within 1 %, and the extracted netlist is held to the same
TOLERANCE = 0.01


@dataclass(frozen=True)
class Plan:
    kind:     str
    count:    int
    stripe:   float
    drawn:    float          # length that LVS reads from the layout
    modelled: float          # length that the model simulates, contact ends included

    def error(self, length):
        return max(abs(self.drawn - length), abs(self.modelled - length)) / length


# ---------------------------------------------------------------------------
#  Lengths
# ---------------------------------------------------------------------------

def terms(w):
    """Length added by one bend as drawn and as modelled, and by one more pair of contact ends."""
    weff  = w + quantity("rppdG2_lwd")
    space = quantity("rppd_defPS")
    ends  = 2 * rule("rppd_rzspec") / (w * 1e-6) * weff / rule("rppdG2_rspec")
    return 2 * w + space, 2 / rule("rppd_kappa") * weff + space, ends


def plan(w, length, reach, flat):
    """The layout whose drawn and modelled lengths both come closest to the schematic's.

    LVS reads a bend as its centre line, 2 w + ps, while the model counts it as
    2 w / kappa + ps, and each further PCell adds the resistance of two contact
    ends. The stripe is set halfway between the two, so both errors are equal."""
    grid = 2 * rule("grid")
    bend_drawn, bend_model, ends = terms(w)
    found = []
    if length <= flat:
        found.append(Plan(FLAT, 1, length, length, length))
    for count in range(2, LONGEST + 1, 2):
        stripe = round((2 * length - (count - 1) * ends) / (2 * count) / grid) * grid
        if SHORTEST <= stripe <= reach:
            found.append(Plan(UPRIGHT, count, stripe, count * stripe, count * stripe + (count - 1) * ends))
            break
    for count in range(1, LONGEST + 1):
        stripe = (2 * length - count * (bend_drawn + bend_model) - (count - 1) * ends) / (4 * count)
        stripe = round(stripe / grid) * grid
        if SHORTEST <= stripe <= reach:
            found.append(Plan(FOLDED, count, stripe, count * (2 * stripe + bend_drawn),
                              count * (2 * stripe + bend_model) + (count - 1) * ends))
            break
    best = min(found, key=lambda each: (round(each.error(length), 5), each.count), default=None)
    if best is None or best.error(length) >= TOLERANCE:
        raise LayoutError(f"an rppd of w = {w:g} um and l = {length:g} um cannot be drawn within "
                          f"{TOLERANCE:.0%} under {reach:.2f} um")
    return best


# ---------------------------------------------------------------------------
#  One resistor
# ---------------------------------------------------------------------------

class Resistor:
    """Both outer heads on one edge, facing a channel below (down) or above (up)."""

    def __init__(self, canvas, spec, height, flat=FLAT_LENGTH, facing="down"):
        self.spec, self.facing = spec, facing
        reach = height
        while True:
            self.plan = plan(spec.w, spec.l, reach, flat)
            self.cell = self._create(canvas)
            turn = db.DTrans.R90 if self.plan.kind == FLAT else db.DTrans.R180 if facing == "up" else db.DTrans.R0
            self.trans = db.DTrans(turn)
            self.box = self.cell.dbbox().transformed(self.trans)
            if self.box.height() <= height + 1e-6:
                break
            reach = self.plan.stripe - (self.box.height() - height)
            canvas.layout.delete_cell(self.cell.cell_index())
        self.foot = int(facing == "up" and self.plan.kind != FLAT)
        self.heads = [box.transformed(self.trans) for box in pcells.boxes(self.cell, "Metal1")]
        wanted = 2 * self.plan.count
        if len(self.heads) != wanted:
            raise LayoutError(f"{spec.name}: the rppd PCell gave {len(self.heads)} heads, not {wanted}")

    def _create(self, canvas):
        w, kind, count = self.spec.w, self.plan.kind, self.plan.count
        space = quantity("rppd_defPS")
        parameters = {"w": pcells.length(w), "l": pcells.length(self.plan.stripe), "b": int(kind == FOLDED)}
        # The PCell's own serial links would short the two heads of a folded segment,
        # so the segments are drawn apart and linked by _join.
        if count > 1:
            head = w - 2 * rule("CntB_d") + 2 * rule("M1_c1")
            pitch = 2 * (w + space) if kind == FOLDED else max(w + space, head + canvas.rules.space["Metal1"])
            parameters.update(NumberOfSegments=count, SegmentConnection="None",
                              SegmentSpacing=pcells.length(canvas.snap(pitch)))
        return pcells.create(canvas.layout, "rppd", **parameters)

    def width(self):
        return self.box.width()

    def height(self):
        return self.box.height()

    def place(self, canvas, x, y):
        """x, y is the lower left corner of the PCell's extent."""
        dx, dy = canvas.snap(x - self.box.left), canvas.snap(y - self.box.bottom)
        trans = db.DTrans(db.DVector(dx, dy)) * self.trans
        canvas.place(self.cell, trans)
        self.box   = self.box.moved(dx, dy)
        self.heads = [box.moved(dx, dy) for box in self.heads]
        self._join(canvas)

    def _join(self, canvas):
        """Links between the PCells, and the nets of every head."""
        name, heads = self.spec.name, sorted(self.heads, key=lambda box: (box.left, box.bottom))
        if self.plan.kind == UPRIGHT:
            # lower and upper head of each PCell, outer heads on the foot side
            pairs = [heads[2 * number: 2 * number + 2] for number in range(self.plan.count)]
            sides = [1 - self.foot if number % 2 == 0 else self.foot for number in range(self.plan.count - 1)]
            links = [(pairs[number][side], pairs[number + 1][side]) for number, side in enumerate(sides)]
            self.ends = (pairs[0][self.foot], pairs[-1][self.foot])
        else:
            links = [(heads[2 * number + 1], heads[2 * number + 2]) for number in range(self.plan.count - 1)]
            self.ends = (heads[0], heads[-1])
        for number, (first, second) in enumerate(links):
            net = f"{name}.{number}"
            canvas.rect("Metal1", first.left, min(first.bottom, second.bottom), second.right,
                        max(first.top, second.top), net)
            canvas.record("Metal1", first, net)
            canvas.record("Metal1", second, net)
        for head, net in zip(self.ends, (self.spec.plus, self.spec.minus)):
            canvas.record("Metal1", head, net)

    def terminals(self, rules):
        half = rules.pad / 2
        found = []
        for head, net in zip(self.ends, (self.spec.plus, self.spec.minus)):
            xs = around(head.center().x, head.left + half, head.right - half, 0.05)
            found.append(Terminal(net, "Metal1", head.center().y, xs, 1, self.spec.name))
        return found


class ResistorRow:
    GAP = 1.0

    def __init__(self, resistors):
        self.resistors = resistors

    def width(self):
        return sum(each.width() for each in self.resistors) + self.GAP * (len(self.resistors) - 1)

    def place(self, canvas, x, y):
        """x is the left end, y the edge that the heads face."""
        self.left = x
        for each in self.resistors:
            each.place(canvas, x, y - each.height() if each.facing == "up" else y)
            x += each.width() + self.GAP
        self.right = x - self.GAP

    def terminals(self, rules):
        return [terminal for each in self.resistors for terminal in each.terminals(rules)]
