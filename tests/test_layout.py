# ---------------------------------------------------------------------------
#  test_layout.py : preamplifier, shaper and comparator layouts and their checks
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from llampsizer import checks, netlist
from llampsizer.layout import DRAWERS, build_all, channel, circuit, comparator, pcells, shaper
from llampsizer.layout.draw import LayoutError
from llampsizer.layout.draw import size

ROOT       = Path(__file__).parents[1]
SIZES      = ROOT / "design" / "channel.toml"
NETLIST    = ROOT / "netlist" / "preamp.spice"
SHAPER     = ROOT / "netlist" / "shaper.spice"
COMPARATOR = ROOT / "netlist" / "comparator.spice"
CHANNEL    = ROOT / "netlist" / "channel.spice"
PAIR       = ROOT / "netlist" / "channel_pair.spice"
PITCH      = 80.0


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return build_all(SIZES, ROOT / "netlist", tmp_path_factory.mktemp("layout"))


@pytest.fixture(scope="module")
def gds(cells):
    return cells["preamp"]


@pytest.fixture(scope="module")
def drawing():
    drawn = shaper.Shaper(circuit.load(SIZES, SHAPER, "shaper"))
    drawn.draw()
    return drawn


@pytest.fixture(scope="module")
def sketch():
    drawn = comparator.Comparator(circuit.load(SIZES, COMPARATOR, "comparator"))
    drawn.draw()
    return drawn


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell("preamp"))
    layout.write(str(target))
    return target


def index(layout, name, purpose="drawing"):
    return layout.find_layer(*pcells.layer_of(name, purpose))


# ---------------------------------------------------------------------------
#  Built layout
# ---------------------------------------------------------------------------

def test_every_port_labelled(gds):
    assert checks.labels(gds, NETLIST) == []


def test_ring_closed_around_input(gds):
    assert checks.guard_ring(gds) == []


def test_input_fingers_strapped(gds):
    assert checks.straps(gds) == []


# ---------------------------------------------------------------------------
#  Shaper
# ---------------------------------------------------------------------------

def test_every_shaper_port_labelled(cells):
    assert checks.labels(cells["shaper"], SHAPER, "shaper") == []


def test_shaper_fits_channel_pitch(cells):
    assert size(cells["shaper"])[1] <= 80.0


def test_resistor_lengths_within_a_percent(drawing):
    for resistor in drawing.resistors.resistors:
        assert resistor.plan.error(resistor.spec.l) < 0.01, resistor.spec.name


def test_matched_pairs_see_equal_gaps(drawing):
    rows = [{device.spec.name: device.activ for device in drawing.lower.devices},
            {resistor.spec.name: resistor.box for resistor in drawing.resistors.resistors}]
    for first, second in shaper.MATCHED:
        row = next(row for row in rows if first in row)
        names, boxes = list(row), list(row.values())
        at = names.index(first)
        before, one, other, after = boxes[at - 1: at + 3]
        assert names[at + 1] == second
        assert (one.width(), one.height(), one.bottom) == \
            pytest.approx((other.width(), other.height(), other.bottom), abs=1e-6)
        assert one.left - before.right == pytest.approx(after.left - other.right, abs=1e-6)


# ---------------------------------------------------------------------------
#  Comparator
# ---------------------------------------------------------------------------

def test_every_comparator_port_labelled(cells):
    assert checks.labels(cells["comparator"], COMPARATOR, "comparator") == []


def test_comparator_fits_channel_pitch(cells):
    assert size(cells["comparator"])[1] <= 80.0


def test_each_well_in_its_own_ring(cells):
    found = checks.Extraction(cells["comparator"], "comparator")
    metal1 = found.l2n.layer_by_name("Metal1")
    fingers = {}
    for mos in circuit.read_netlist(COMPARATOR, "comparator").mos:
        if mos.kind == "pmos":
            fingers[mos.nets["b"]] = fingers.get(mos.nets["b"], 0) + mos.ng

    # gates held by each closed ntap ring, by the ring's net
    held, taps = {}, (found.activ & found.nwell) - found.psd
    for ring in taps.each():
        assert ring.holes() == 1
        hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        well = found.nwell.interacting(db.Region(ring))
        assert well.count() == 1 and taps.interacting(well).count() == 1
        corner = ring.bbox().p1
        held[found.net_id(metal1, db.Point(corner.x + 2, corner.y + 2))] = (found.all_gates & hole).count()

    # labelled supplies by name, the tail well's net by what is left
    assert len(held) == len(fingers)
    names = {name: count for (_, name), count in held.items() if name}
    assert names == {net: fingers[net] for net in names}
    assert sorted(count for (_, name), count in held.items() if not name) == \
        sorted(count for net, count in fingers.items() if net not in names)


def test_comparator_pairs_see_equal_gaps(sketch):
    rows = [{device.spec.name: device.activ for device in row.devices}
            for row in [sketch.lower] + [row for _, row in sketch.beside + sketch.wells]]
    rows.append({resistor.spec.name: resistor.box for resistor in sketch.resistors.resistors})
    for first, second in comparator.MATCHED:
        row = next((row for row in rows if first in row), None)
        if row is None:
            continue
        names, boxes = list(row), list(row.values())
        at = names.index(first)
        one, other = boxes[at], boxes[at + 1]
        assert names[at + 1] == second
        assert (one.width(), one.height(), one.bottom) == \
            pytest.approx((other.width(), other.height(), other.bottom), abs=1e-6)
        if 0 < at < len(names) - 2:
            assert one.left - boxes[at - 1].right == pytest.approx(boxes[at + 2].left - other.right, abs=1e-6)


# ---------------------------------------------------------------------------
#  Channel and pair
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def assembly():
    blocks = {}
    for name, drawer in DRAWERS.items():
        blocks[name] = drawer(circuit.load(SIZES, ROOT / "netlist" / f"{name}.spice", name))
        blocks[name].draw()
    drawn = channel.Channel(blocks, CHANNEL)
    drawn.draw()
    return drawn


def pins(drawn):
    shift = drawn.canvas.shift
    return {name: [box.moved(shift.x, shift.y) for _, box in found] for name, found in drawn.canvas.pins.items()}


def test_every_channel_port_labelled(cells):
    assert checks.labels(cells["channel"], CHANNEL, "channel") == []
    assert checks.labels(cells["channel_pair"], PAIR, "channel_pair") == []


def test_channel_input_device_ringed_and_strapped(cells):
    assert checks.guard_ring(cells["channel"], "channel") == []
    assert checks.straps(cells["channel"], "channel") == []


@pytest.mark.parametrize("name", ["preamp", "shaper", "comparator", "channel", "channel_pair"])
def test_every_nmos_within_reach_of_a_substrate_tie(cells, name):
    assert checks.latchup(cells[name], name) == []


@pytest.mark.parametrize("block, device", [("preamp", "CB1"), ("shaper", "MCF")])
def test_capacitor_in_one_finger_reported(tmp_path, block, device):
    # the MOS capacitor of 20 um by 20 um drawn in one finger: its far end
    # lies past LU.b from the rail of its row
    text = SIZES.read_text()
    start = text.index(f"[{block}.mos.{device}]")
    fingers = text.index("ng   = 2", start)
    sizes = tmp_path / "one_finger.toml"
    sizes.write_text(text[:fingers] + "ng   = 1" + text[fingers + len("ng   = 2"):])
    netlist.write_block(sizes, block, tmp_path)
    path = build_all(sizes, tmp_path, tmp_path, cells=[block])[block]
    faults = checks.latchup(path, block)
    assert len(faults) == 1 and faults[0].endswith("over LU.b's 20 um")


def test_channel_fits_its_pitch(cells):
    assert size(cells["channel"])[1] <= PITCH


def test_channel_floorplan(assembly):
    width, height = assembly.canvas.cell.dbbox().width(), assembly.canvas.cell.dbbox().height()
    found = pins(assembly)
    assert found["IN"][0].left == pytest.approx(0.0)
    assert found["OUT"][0].right == pytest.approx(width)
    assert found["VSSD"][0].right == pytest.approx(width)
    assert [metal for metal, _ in assembly.canvas.pins["VSSD"]] == ["Metal3"]
    assert found["VSS"][0].bottom == pytest.approx(0.0)
    assert found["VDD"][0].top == pytest.approx(height)
    for net in ("IREF_IN", "IREF_FB", "IREF_SH", "IREF_CMP", "VTH_P", "VTH_N"):
        assert found[net][0].bottom == pytest.approx(0.0), net

    # blocks in a row from the input, clear of each other and of both rails
    boxes = [block.outline() for block in assembly.blocks]
    assert [block.name for block in assembly.blocks] == ["preamp", "shaper", "comparator"]
    for left, right in zip(boxes, boxes[1:]):
        assert left.right < right.left
    shift = assembly.canvas.shift
    for box in boxes:
        box = box.moved(shift.x, shift.y)
        assert box.bottom > channel.RAIL and box.top < height - channel.RAIL


def test_pair_mirrors_about_the_ground_rail(cells, assembly):
    width, height = size(cells["channel"])
    assert size(cells["channel_pair"]) == pytest.approx((width, 2 * height))
    layout = db.Layout()
    layout.read(str(cells["channel_pair"]))
    top = layout.cell("channel_pair")
    placed = sorted((each.dcplx_trans.is_mirror(), round(each.dcplx_trans.disp.y, 3)) for each in top.each_inst())
    assert placed == [(False, pytest.approx(height)), (True, pytest.approx(height))]


def test_channel_netlist_read(tmp_path):
    calls, ports = channel.instances(CHANNEL)
    assert ports[:2] == ["IN", "OUT"]
    assert calls["shaper"]["IN"] == "PA_OUT" and calls["comparator"]["INP"] == "CMP_P"

    text = CHANNEL.read_text()
    short = tmp_path / "short.spice"
    short.write_text(text.replace("XCMP CMP_P   CMP_N   OUT", "XCMP CMP_P   OUT"))
    with pytest.raises(LayoutError, match="does not match"):
        channel.instances(short)
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XSH")))
    with pytest.raises(LayoutError, match="calls no shaper"):
        channel.instances(missing)


# ---------------------------------------------------------------------------
#  Broken copies
# ---------------------------------------------------------------------------

def test_open_ring_reported(gds, tmp_path):
    def erase_left_side(layout, top):
        taps = (db.Region(top.shapes(index(layout, "Activ"))) &
                db.Region(top.shapes(index(layout, "pSD")))).merged()
        ring = next(polygon for polygon in taps.each() if polygon.holes())
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        side = db.Region(db.Box(ring.bbox().left - 10, hole.bottom, hole.left + 10, hole.top))
        for name in ("Activ", "pSD", "Cont", "Metal1"):
            shapes = top.shapes(index(layout, name))
            kept = db.Region(shapes) - side
            shapes.clear()
            shapes.insert(kept)

    broken = edited(gds, tmp_path / "open.gds", erase_left_side)
    faults = checks.guard_ring(broken)
    assert any("no closed ptap ring" in fault for fault in faults)


def test_missing_label_reported(gds, tmp_path):
    def drop_output_label(layout, top):
        for metal in checks.METALS:
            text = index(layout, metal, "text")
            if text is not None:
                for shape in list(top.shapes(text).each()):
                    if shape.is_text() and shape.text_string == "OUT":
                        shape.delete()

    broken = edited(gds, tmp_path / "unlabelled.gds", drop_output_label)
    assert checks.labels(broken, NETLIST) == ["port OUT has no label on metal"]


def test_lost_strap_reported(gds, tmp_path):
    def drop_lowest_vias(layout, top):
        gates = checks.Extraction(gds, "preamp").input_gates("IN").bbox()
        band = db.Region(db.Box(gates.left, gates.bottom - 1000, gates.right, gates.bottom))
        shapes = top.shapes(index(layout, "Via1"))
        kept = db.Region(shapes) - band
        shapes.clear()
        shapes.insert(kept)

    broken = edited(gds, tmp_path / "unstrapped.gds", drop_lowest_vias)
    assert any("source not joined" in fault for fault in checks.straps(broken))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.labels(tmp_path / "none.gds", NETLIST)
    with pytest.raises(checks.CheckError, match="missing"):
        checks.guard_ring(tmp_path / "none.gds")


def test_missing_cell_and_layer_fail(gds, tmp_path):
    with pytest.raises(checks.CheckError, match="no cell"):
        checks.guard_ring(gds, cell="shaper")

    def drop_poly(layout, top):
        layout.delete_layer(index(layout, "GatPoly"))

    broken = edited(gds, tmp_path / "no_poly.gds", drop_poly)
    with pytest.raises(checks.CheckError, match="GatPoly"):
        checks.straps(broken)
