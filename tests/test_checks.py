# ---------------------------------------------------------------------------
#  test_checks.py : guard ring, strap and label checks on edited copies
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from llampsizer import checks
from llampsizer.layout import build_all, pcells

ROOT    = Path(__file__).parents[1]
SIZES   = ROOT / "design" / "channel.toml"
NETLIST = ROOT / "netlist" / "preamp.spice"
CHECKS  = {"labels":     lambda gds: checks.labels(gds, NETLIST),
           "guard_ring": checks.guard_ring,
           "straps":     checks.straps}

# Kit drawing grid in database units
GRID = round(pcells.rule("grid") / pcells.DBU)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build_all(SIZES, ROOT / "netlist", tmp_path_factory.mktemp("layout"), cells=["preamp"])["preamp"]


@pytest.fixture(scope="module")
def device(gds):
    found = checks.Extraction(gds, "preamp")
    inputs = found.input_gates("IN")
    (ring, hole), = found.rings(inputs)
    return found, sorted(inputs.each(), key=lambda polygon: polygon.bbox().bottom), ring, hole


# ---------------------------------------------------------------------------
#  Editing a copy
# ---------------------------------------------------------------------------

def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("preamp")
    top.flatten(True)
    change(layout, top)
    layout.write(str(target))
    return target


def shapes(layout, top, name, purpose="drawing"):
    return top.shapes(layout.find_layer(*pcells.layer_of(name, purpose)))


def cut(layout, top, names, region):
    for name in names:
        layer = shapes(layout, top, name)
        kept = db.Region(layer) - region
        layer.clear()
        layer.insert(kept)


def place(box, dbu=pcells.DBU):
    centre = box.center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f})"


# ---------------------------------------------------------------------------
#  Guard ring
# ---------------------------------------------------------------------------

def ring_slot(device, height):
    """A cut across the ring's left side, between two of its contacts."""
    found, _, ring, hole = device
    ring_box, hole_box = ring.bbox(), hole.bbox()
    side = db.Region(db.Box(ring_box.left, hole_box.bottom, hole_box.left, hole_box.top))
    contacts = sorted((contact.bbox() for contact in (found.cont & ring & side).each()),
                      key=lambda box: box.bottom)
    below, above = contacts[len(contacts) // 4: len(contacts) // 4 + 2]
    y = (below.top + above.bottom) // 2
    return db.Box(ring_box.left - 1000, y, hole_box.left + 200, y + height)


@pytest.mark.parametrize("gap", [GRID, 1], ids=["one grid step", "one database unit"])
def test_ring_with_a_narrow_gap_reported_open(gds, device, tmp_path, gap):
    slot = db.Region(ring_slot(device, gap))
    broken = edited(gds, tmp_path / "gap.gds",
                    lambda layout, top: cut(layout, top, ("Activ", "pSD", "Metal1"), slot))
    faults = checks.guard_ring(broken)
    assert len(faults) == 1
    assert "the guard ring around the input device is open" in faults[0]


def test_ring_of_two_abutting_pieces_is_closed(gds, device, tmp_path):
    slot = db.Region(ring_slot(device, GRID))

    def split(layout, top):
        for name in ("Activ", "pSD", "Metal1"):
            piece = db.Region(shapes(layout, top, name)) & slot
            cut(layout, top, (name,), slot)
            shapes(layout, top, name).insert(piece)

    assert checks.guard_ring(edited(gds, tmp_path / "split.gds", split)) == []


def test_ring_with_a_tab_beyond_its_corner_is_clean(gds, device, tmp_path):
    _, _, ring, _ = device
    box = ring.bbox()
    tab = db.Box(box.left - 1000, box.center().y, box.left, box.center().y + 500)

    def add_tab(layout, top):
        for name in ("Activ", "pSD", "Metal1"):
            shapes(layout, top, name).insert(tab)

    assert checks.guard_ring(edited(gds, tmp_path / "tab.gds", add_tab)) == []


def test_ring_holding_another_gate_reported(gds, device, tmp_path):
    _, fingers, _, hole = device
    # a small gate in the space between the ring and the input fingers
    left, y = hole.bbox().left, hole.bbox().center().y
    activ = db.Box(left + 300, y - 500, fingers[0].bbox().left - 700, y + 500)
    poly = db.Box(activ.left - 50, y - 100, activ.right + 50, y + 100)

    def add_device(layout, top):
        shapes(layout, top, "Activ").insert(activ)
        shapes(layout, top, "GatPoly").insert(poly)

    faults = checks.guard_ring(edited(gds, tmp_path / "stranger.gds", add_device))
    assert faults == [f"the guard ring holds another device's gate at {place(activ & poly)}"]


def test_ring_on_another_net_reported(gds, device, tmp_path):
    _, _, ring, _ = device

    def rename_ground(layout, top):
        for shape in shapes(layout, top, "Metal1", "text").each():
            if shape.text_string == "VSS":
                shape.text_string = "GND"

    faults = checks.guard_ring(edited(gds, tmp_path / "renamed.gds", rename_ground))
    assert faults == [f"the guard ring at {place(ring.bbox())} is on ['GND'], not VSS"]


def outer_ring(layout, top, contacts):
    """A closed ptap ring on VSS round the whole cell, with or without contacts."""
    outside = top.bbox().enlarged(2000, 2000)
    band = db.Region(outside) - db.Region(outside.enlarged(-500, -500))
    for name in ("Activ", "pSD", "Metal1"):
        shapes(layout, top, name).insert(band)
    if contacts:
        middle = outside.center()
        for x, y in ((outside.left + 250, middle.y), (outside.right - 250, middle.y),
                     (middle.x, outside.bottom + 250), (middle.x, outside.top - 250)):
            shapes(layout, top, "Cont").insert(db.Box(x - 80, y - 80, x + 80, y + 80))
    shapes(layout, top, "Metal1", "text").insert(db.Text("VSS", outside.left + 250, outside.center().y))


def test_inner_ring_judged_when_it_is_the_faulty_one(gds, device, tmp_path):
    _, _, ring, _ = device

    def strip_inner(layout, top):
        cut(layout, top, ("Cont",), ring)
        outer_ring(layout, top, contacts=True)

    faults = checks.guard_ring(edited(gds, tmp_path / "inner.gds", strip_inner))
    assert f"the guard ring at {place(ring.bbox())} carries no contact" in faults
    assert not any("another device" in fault for fault in faults)


def test_inner_ring_judged_when_the_outer_one_is_faulty(gds, tmp_path):
    broken = edited(gds, tmp_path / "outer.gds", lambda layout, top: outer_ring(layout, top, contacts=False))
    assert checks.guard_ring(broken) == []


# ---------------------------------------------------------------------------
#  Straps
# ---------------------------------------------------------------------------
# The gate poly of every row is a comb joined to a contacted bar at both
# ends, so a finger cut from one bar still reaches IN through the other bar.

def gate_slot(device, end):
    """A cut through one finger's poly between its active area and the bar at one end."""
    found, fingers, _, _ = device
    finger = fingers[len(fingers) // 3].bbox()
    if end == "left":
        slot = db.Box(finger.left - 80, finger.bottom - 20, finger.left - 40, finger.top + 20)
    else:
        slot = db.Box(finger.right + 40, finger.bottom - 20, finger.right + 80, finger.top + 20)
    assert not (found.poly & db.Region(slot)).is_empty()
    return finger, db.Region(slot)


@pytest.mark.parametrize("end", ["left", "right"])
def test_gate_strap_missing_at_one_end(gds, device, tmp_path, end):
    finger, slot = gate_slot(device, end)
    broken = edited(gds, tmp_path / "gate.gds", lambda layout, top: cut(layout, top, ("GatPoly",), slot))
    assert checks.straps(broken) == [f"input finger at {place(finger)}: gate strap missing at the {end} end"]

    # the gate is still on IN, so LVS passes
    copy = checks.Extraction(broken, "preamp")
    assert "IN" in copy.net(copy.poly_layer, finger.center())


@pytest.fixture(scope="module")
def second_strap(gds, device, tmp_path_factory):
    """One source strip left with its via to the last source strap only."""
    found, fingers, _, _ = device
    finger = fingers[len(fingers) // 3]
    source = next(point for point in found.sides(finger) if "VSS" in found.net(found.sd_layer, point))
    strip = found.diffusion.interacting(db.Region(db.Box(source, source).enlarged(1, 1))).bbox()

    def drop_vias(layout, top):
        vias = shapes(layout, top, "Via1")
        inside = sorted((shape for shape in vias.each() if strip.contains(shape.bbox().center())),
                        key=lambda shape: shape.bbox().left)
        assert len(inside) > 2
        for shape in inside[:-1]:
            vias.erase(shape)

    target = tmp_path_factory.mktemp("strap") / "second_strap.gds"
    return edited(gds, target, drop_vias), source


def test_source_through_a_second_strap_stays_on_ground(second_strap):
    broken, source = second_strap
    copy = checks.Extraction(broken, "preamp")
    assert "VSS" in copy.net(copy.sd_layer, source)


@pytest.mark.xfail(strict=True, reason="the strap check reads connectivity only, so a source strip that "
                                       "reaches VSS through one far strap passes (miss:straps_second_strap)")
def test_source_through_a_second_strap_reported(second_strap):
    broken, _ = second_strap
    assert checks.straps(broken) != []


@pytest.mark.parametrize("minority", ["bottom", "top"])
def test_split_drain_reports_the_smaller_part(gds, device, tmp_path, minority):
    found, fingers, _, hole = device
    rows = {}
    for finger in fingers:
        activ = found.activ.interacting(db.Region(finger)).bbox()
        rows.setdefault(activ.bottom, []).append(finger)
    rows = [rows[bottom] for bottom in sorted(rows)]
    assert len(rows) > 2

    # Metal2 cut between two rows, which splits every drain strap
    lower, upper = (rows[0], rows[1]) if minority == "bottom" else (rows[-2], rows[-1])
    y = (lower[-1].bbox().top + upper[0].bbox().bottom) // 2
    band = db.Region(db.Box(hole.bbox().left, y - 100, hole.bbox().right, y + 100))
    broken = edited(gds, tmp_path / "split.gds", lambda layout, top: cut(layout, top, ("Metal2",), band))

    apart = rows[0] if minority == "bottom" else rows[-1]
    expected = {f"input finger at {place(finger.bbox())}: drain not joined to the other fingers' drain"
                for finger in apart}
    faults = checks.straps(broken)
    assert len(faults) == len(apart) and set(faults) == expected


# ---------------------------------------------------------------------------
#  Labels
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0, -1, -GRID], ids=["on the edge", "one unit off", "one grid step off"])
def test_label_just_off_its_pin(gds, tmp_path, offset):
    found = {}

    def move_output(layout, top):
        for metal in checks.METALS:
            text = layout.find_layer(*pcells.layer_of(metal, "text"))
            pin = layout.find_layer(*pcells.layer_of(metal, "pin"))
            if text is None or pin is None:
                continue
            for shape in top.shapes(text).each():
                if shape.is_text() and shape.text_string == "OUT":
                    box = next(each.bbox() for each in top.shapes(pin).each()
                               if each.bbox().contains(shape.text_pos))
                    point = db.Point(box.left + offset, shape.text_pos.y)
                    shape.text = db.Text("OUT", db.Trans(point.to_v()))
                    found.update(metal=metal, point=point)

    faults = checks.labels(edited(gds, tmp_path / "label.gds", move_output), NETLIST)
    metal, point = found["metal"], found["point"]
    if offset == 0:
        assert faults == []
    else:
        assert faults == [f"label OUT at ({point.x * pcells.DBU:.3f}, {point.y * pcells.DBU:.3f}) "
                          f"is on no {metal} pin shape over {metal}"]


# ---------------------------------------------------------------------------
#  Inputs that cannot be read
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("check", CHECKS)
def test_missing_gds_fails(tmp_path, check):
    with pytest.raises(checks.CheckError, match="missing"):
        CHECKS[check](tmp_path / "none.gds")


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("garble", ["truncated", "text", "empty"])
def test_garbled_gds_fails(gds, tmp_path, check, garble):
    whole = Path(gds).read_bytes()
    contents = {"truncated": whole[: len(whole) // 2], "text": b"not a layout\n", "empty": b""}[garble]
    path = tmp_path / "garbled.gds"
    path.write_bytes(contents)
    with pytest.raises(checks.CheckError, match="cannot be read"):
        CHECKS[check](path)


def test_missing_netlist_fails(gds, tmp_path):
    with pytest.raises(checks.CheckError, match="cannot be read"):
        checks.labels(gds, tmp_path / "none.spice")


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

def test_command_passes_a_clean_cell(gds, run_checks):
    result = run_checks(gds)
    assert (result.returncode, result.stdout) == (0, "")


def test_command_fails_an_open_ring(gds, device, tmp_path, run_checks):
    slot = db.Region(ring_slot(device, GRID))
    broken = edited(gds, tmp_path / "gap.gds",
                    lambda layout, top: cut(layout, top, ("Activ", "pSD", "Metal1"), slot))
    result = run_checks(broken, "--only", "guard_ring")
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["guard_ring: the guard ring around the input device is open "
                                          f"(no closed ptap ring surrounds its {len(device[1])} gates)"]


def test_command_fails_a_missing_gate_strap(gds, device, tmp_path, run_checks):
    finger, slot = gate_slot(device, "left")
    broken = edited(gds, tmp_path / "gate.gds", lambda layout, top: cut(layout, top, ("GatPoly",), slot))
    result = run_checks(broken)
    assert result.returncode == 1
    assert result.stdout.splitlines() == \
        [f"straps: input finger at {place(finger)}: gate strap missing at the left end"]


@pytest.mark.parametrize("case", ["missing gds", "garbled gds", "missing netlist"])
def test_command_that_cannot_run_exits_2(gds, tmp_path, case, run_checks):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    args = {"missing gds":     [tmp_path / "none.gds"],
            "garbled gds":     [garbled],
            "missing netlist": [gds, "--netlist", tmp_path / "none.spice", "--only", "labels"]}[case]
    result = run_checks(*args)
    assert result.returncode == 2
    assert "cannot run" in result.stderr
