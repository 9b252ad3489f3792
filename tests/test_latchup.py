# ---------------------------------------------------------------------------
#  test_latchup.py : the substrate-tie distance check on small drawn cells
# ---------------------------------------------------------------------------
# Each case draws a cell of a few boxes, so that the distance from the far
# end of its N+ active to the nearest tie follows from the boxes' coordinates.

import math

import klayout.db as db
import pytest

from llampsizer import checks
from llampsizer.layout import pcells

LIMIT = pcells.rule("LU_b")
TIE   = (0.0, 0.0, 2.0, 2.0)


def drawn(tmp_path, nactive=(), ties=(), bare=(), wells=(), name="lu"):
    """A cell of N+ active boxes, contacted and bare ptap boxes and NWell boxes, in um.
    Every N+ box carries a contact too, so that the cell has a Cont layer."""
    layout = db.Layout()
    layout.dbu = pcells.DBU
    top = layout.create_cell("lu")

    def put(layer, box, purpose="drawing"):
        top.shapes(layout.layer(*pcells.layer_of(layer, purpose))).insert(db.DBox(*box))

    def contact(box):
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        put("Cont", (x - 0.08, y - 0.08, x + 0.08, y + 0.08))

    for box in nactive:
        put("Activ", box)
        contact(box)
    for box in list(ties) + list(bare):
        put("Activ", box)
        put("pSD", box)
    for box in ties:
        contact(box)
    for box in wells:
        put("NWell", box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def figures(faults):
    """(place, distance) of each fault line."""
    found = []
    for fault in faults:
        place = fault.split(" at ")[1].split(" lies")[0]
        found.append((place, float(fault.split("up to ")[1].split(" um")[0])))
    return found


# ---------------------------------------------------------------------------
#  Distances across the limit, each computed from the boxes' coordinates
# ---------------------------------------------------------------------------

def test_kit_gives_twenty_um():
    assert LIMIT == 20.0


def test_bar_just_past_the_limit_reported(tmp_path):
    # far end at x = 22.1, the tie's edge at x = 2: 20.1 um
    gds = drawn(tmp_path, nactive=[(10.0, 0.0, 22.1, 2.0)], ties=[TIE])
    (place, distance), = figures(checks.latchup(gds, "lu"))
    assert distance == pytest.approx(20.1, abs=0.01)


def test_given_limit_named_in_the_fault(tmp_path):
    gds = drawn(tmp_path, nactive=[(10.0, 0.0, 18.1, 2.0)], ties=[TIE])
    faults = checks.latchup(gds, "lu", limit=16.0)
    (place, distance), = figures(faults)
    assert distance == pytest.approx(16.1, abs=0.01)
    assert faults[0].endswith("from the nearest substrate tie, over the given 16 um")
    assert checks.latchup(gds, "lu") == []


def test_bar_just_within_the_limit_clean(tmp_path):
    gds = drawn(tmp_path, nactive=[(10.0, 0.0, 21.9, 2.0)], ties=[TIE])
    assert checks.latchup(gds, "lu") == []


def test_distance_is_euclidean(tmp_path):
    # 12.1 um right and 16.1 um up from the tie's corner: 20.14 um away at the
    # nearest point, though no axis alone reaches 20 um; the far corner is
    # hypot(13.1, 17.1) = 21.54 um away
    gds = drawn(tmp_path, nactive=[(14.1, 18.1, 15.1, 19.1)], ties=[TIE])
    (place, distance), = figures(checks.latchup(gds, "lu"))
    assert distance == pytest.approx(math.hypot(13.1, 17.1), abs=0.01)
    assert place == "(14.60, 18.60)"


def test_diagonal_square_within_the_limit_clean(tmp_path):
    # far corner hypot(11.9, 15.9) = 19.86 um away
    gds = drawn(tmp_path, nactive=[(13.7, 17.7, 13.9, 17.9)], ties=[TIE])
    assert checks.latchup(gds, "lu") == []


def test_middle_of_a_ring_measured(tmp_path):
    # a tie ring of 2 um round a hole from 2 to 58 um; the N+ square's centre
    # is 28 um from every inner edge, its corners 27 um
    ring = [(0.0, 0.0, 60.0, 2.0), (0.0, 58.0, 60.0, 60.0), (0.0, 2.0, 2.0, 58.0), (58.0, 2.0, 60.0, 58.0)]
    gds = drawn(tmp_path, nactive=[(29.0, 29.0, 31.0, 31.0)], ties=ring)
    (place, distance), = figures(checks.latchup(gds, "lu"))
    assert distance == pytest.approx(28.0, abs=0.01)


def test_part_between_two_ties_measured_at_its_middle(tmp_path):
    # ties end at x = 2 and start at x = 44: the bar's middle, x = 23, is 21 um from both
    gds = drawn(tmp_path, nactive=[(2.5, 0.0, 43.5, 2.0)], ties=[TIE, (44.0, 0.0, 46.0, 2.0)])
    (place, distance), = figures(checks.latchup(gds, "lu"))
    assert distance == pytest.approx(21.0, abs=0.01)
    assert place == "(23.00, 1.00)"


# ---------------------------------------------------------------------------
#  The greatest distance, whichever side it lies on
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["right", "left"])
def test_far_end_found_on_either_side(tmp_path, side):
    bar = (10.0, 0.0, 23.0, 2.0) if side == "right" else (-21.0, 0.0, -8.0, 2.0)
    gds = drawn(tmp_path, nactive=[bar], ties=[TIE])
    (place, distance), = figures(checks.latchup(gds, "lu"))
    assert distance == pytest.approx(21.0, abs=0.01)


@pytest.mark.parametrize("right, left", [(20.5, 21.0), (21.0, 20.5)])
def test_each_part_keeps_its_own_distance(tmp_path, right, left):
    # one bar right of the tie and one left of it, at unequal distances
    bars = [(10.0, 0.0, 2.0 + right, 2.0), (-left, 0.0, -8.0, 2.0)]
    gds = drawn(tmp_path, nactive=bars, ties=[TIE])
    found = figures(checks.latchup(gds, "lu"))
    # the far parts are listed from left to right
    assert [float(place[1:].split(",")[0]) < 0 for place, _ in found] == [True, False]
    assert [distance for _, distance in found] == [pytest.approx(left, abs=0.01),
                                                   pytest.approx(right, abs=0.01)]


# ---------------------------------------------------------------------------
#  What is and is not a tie or an NMOS
# ---------------------------------------------------------------------------

def test_ptap_without_a_contact_is_no_tie(tmp_path):
    gds = drawn(tmp_path, nactive=[(3.0, 0.0, 10.0, 2.0)], bare=[TIE], ties=[(-40.0, 0.0, -38.0, 2.0)])
    (place, distance), = figures(checks.latchup(gds, "lu"))
    assert distance == pytest.approx(48.0, abs=0.01)


def test_ptap_in_a_well_is_no_tie(tmp_path):
    gds = drawn(tmp_path, nactive=[(3.0, 0.0, 10.0, 2.0)], ties=[TIE], wells=[(-1.0, -1.0, 2.5, 3.0)])
    assert checks.latchup(gds, "lu") == \
        ["no contacted ptap in the cell, so none of its 1 N+ active parts is tied"]


def test_n_active_in_a_well_is_no_nmos(tmp_path):
    # an NMOS next to the tie, and an N+ bar 32 um away inside a well
    gds = drawn(tmp_path, nactive=[(3.0, 0.0, 10.0, 2.0), (30.0, 0.0, 34.0, 2.0)], ties=[TIE],
                wells=[(29.0, -1.0, 35.0, 3.0)])
    assert checks.latchup(gds, "lu") == []


# ---------------------------------------------------------------------------
#  A check that cannot run
# ---------------------------------------------------------------------------

def test_missing_or_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    for path, message in ((tmp_path / "none.gds", "missing"), (garbled, "cannot be read")):
        with pytest.raises(checks.CheckError, match=message):
            checks.latchup(path, "lu")


def test_cell_with_no_nmos_fails(tmp_path):
    # the only N+ active lies in a well, so nothing is measured
    gds = drawn(tmp_path, nactive=[(30.0, 0.0, 34.0, 2.0)], ties=[TIE], wells=[(29.0, -1.0, 35.0, 3.0)])
    with pytest.raises(checks.CheckError, match="nothing to measure"):
        checks.latchup(gds, "lu")


def test_missing_cell_or_layer_fails(tmp_path):
    gds = drawn(tmp_path, nactive=[(3.0, 0.0, 10.0, 2.0)], ties=[TIE])
    with pytest.raises(checks.CheckError, match="no cell"):
        checks.latchup(gds, "preamp")
    bare = drawn(tmp_path, nactive=[(3.0, 0.0, 10.0, 2.0)], name="nopsd")
    with pytest.raises(checks.CheckError, match="pSD"):
        checks.latchup(bare, "lu")


def test_command_fails_a_far_part(tmp_path, run_checks):
    gds = drawn(tmp_path, nactive=[(10.0, 0.0, 22.1, 2.0)], ties=[TIE])
    result = run_checks(gds, "--cell", "lu", "--only", "latchup")
    assert result.returncode == 1
    # the part past 20 um runs from x = 22 to 22.1
    assert result.stdout.startswith("latchup: N+ active at (22.05, 1.00) lies up to 20.10")


def test_command_that_cannot_run_exits_2(tmp_path, run_checks):
    result = run_checks(tmp_path / "none.gds", "--cell", "lu", "--only", "latchup")
    assert result.returncode == 2
    assert "cannot run" in result.stderr
