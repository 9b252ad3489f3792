# ---------------------------------------------------------------------------
#  channel.py : channel and two-channel layouts from the drawn blocks
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import permutations
from pathlib import Path

import klayout.db as db

from llampsizer.layout import circuit as schematic
from llampsizer.layout import pcells
from llampsizer.layout.draw import Canvas, LayoutError, via

CELL   = "channel"
PAIR   = "channel_pair"
BLOCKS = ("preamp", "shaper", "comparator")

GROUND, SUPPLY, LOGIC = "VSS", "VDD", "VDDD"
INPUT, OUTPUT = "IN", "OUT"

# The comparator's own return leaves on Metal3 at the right edge, beside OUT,
# because it must not touch the VSS rail or its taps anywhere in the channel
RETURN = "VSSD"

# Rails, clearances and the gaps between blocks, in um
RAIL       = 1.5
LOGIC_RAIL = 1.0
CLEAR      = 0.6
MARGIN     = 3.0
EDGE_GAP   = 1.0
STRAP      = 1.0
STRAPS     = 4
PIN        = 1.0


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


@dataclass
class Block:
    """A drawn block placed in the channel, with its geometry in channel coordinates."""
    name:  str
    drawn: object
    nets:  dict
    x:     float = 0.0
    y:     float = 0.0

    @property
    def canvas(self):
        return self.drawn.canvas

    def width(self):
        return self.canvas.cell.dbbox().width()

    def height(self):
        return self.canvas.cell.dbbox().height()

    def box(self, inner):
        """A box of the block's drawing, moved into the channel."""
        shift = self.canvas.shift + db.DVector(self.x, self.y)
        return inner.moved(shift.x, shift.y)

    def pin(self, port):
        found = self.canvas.pins.get(port)
        if not found:
            raise LayoutError(f"{self.name} has no pin {port}")
        metal, box = found[0]
        return metal, self.box(box)

    def outline(self):
        return db.DBox(self.x, self.y, self.x + self.width(), self.y + self.height())


# ---------------------------------------------------------------------------
#  Channel netlist
# ---------------------------------------------------------------------------

def instances(netlist, name=CELL):
    """Block calls of the channel subcircuit, each as its block name and a map of pins to nets."""
    path = Path(netlist)
    ports, calls, current = {}, [], None
    for line in schematic._lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            ports[words[1]] = words[2:]
            current = words[1]
        elif words[0].upper().startswith("X") and current == name:
            calls.append((words[-1], words[1:-1]))
    found = {}
    for block, nets in calls:
        if block not in ports or len(ports[block]) != len(nets):
            raise LayoutError(f"{path}: the call of {block} does not match its subcircuit")
        found[block] = dict(zip(ports[block], nets))
    missing = [block for block in BLOCKS if block not in found]
    if missing:
        raise LayoutError(f"{path}: the channel calls no {', '.join(missing)}")
    return found, ports.get(name, [])


# ---------------------------------------------------------------------------
#  Channel
# ---------------------------------------------------------------------------

class Channel:
    def __init__(self, drawn, netlist):
        calls, self.ports = instances(netlist)
        self.blocks = [Block(name, drawn[name], calls[name]) for name in BLOCKS]
        for block in self.blocks:
            unknown = [pin for pin in block.nets if pin not in block.canvas.pins]
            if unknown:
                raise LayoutError(f"{block.name} has no pin labelled {', '.join(unknown)}")

    def draw(self):
        self.canvas = Canvas(CELL)
        self.rules  = self.canvas.rules
        self._copy()
        self._place()
        self._signals()
        self._supplies()
        self._label()
        return self.canvas.finish()

    # -----------------------------------------------------------------------
    #  Blocks as subcells, without their own labels
    # -----------------------------------------------------------------------

    def _copy(self):
        layout = self.canvas.layout
        self.cells = {}
        for block in self.blocks:
            cell = layout.create_cell(block.name)
            cell.copy_tree(block.canvas.cell)
            strip_labels(layout, cell)
            self.cells[block.name] = cell

    # -----------------------------------------------------------------------
    #  Floorplan: blocks in a row on the ground rail, a gap after each
    # -----------------------------------------------------------------------

    def _gap_nets(self, number):
        """Nets whose uprights stand in the gap right of a block: bias first, then links."""
        block = self.blocks[number]
        after = self.blocks[number + 1] if number + 1 < len(self.blocks) else None
        shared = set(after.nets.values()) if after else set()
        bias, links = [], []
        for pin, net in block.nets.items():
            if net in (GROUND, SUPPLY, LOGIC, INPUT, OUTPUT, RETURN):
                continue
            metal, box = block.pin(pin)
            if box.center().x < block.x + block.width() / 2:
                continue
            (links if net in shared else bias).append(net)
        return sorted(bias), sorted(links)

    def _place(self):
        rules = self.rules
        pitch = rules.pad + rules.space["Metal2"] + 0.1
        self.bottom = RAIL + CLEAR
        x = MARGIN
        self.gaps = []
        for number, block in enumerate(self.blocks):
            block.x, block.y = x, self.bottom
            bias, links = self._gap_nets(number)
            count = len(bias) + len(links)
            start = x + block.width() + EDGE_GAP
            self.gaps.append((start, bias, links))
            x = start + max(count - 1, 0) * pitch + EDGE_GAP + rules.pad
            if number == len(self.blocks) - 1:
                x += STRAP + rules.space["Metal1"]
        self.width  = x
        self.top    = self.bottom + max(block.height() for block in self.blocks)
        self.height = self.top + CLEAR + RAIL
        self.pitch  = pitch
        for block in self.blocks:
            self.canvas.place(self.cells[block.name], db.DTrans(block.x, block.y))

    # -----------------------------------------------------------------------
    #  Signals: bias pins to the lower edge, links between neighbouring blocks
    # -----------------------------------------------------------------------

    def _pin_of(self, block, net):
        for pin, name in block.nets.items():
            if name == net:
                return block.pin(pin)
        raise LayoutError(f"{block.name} has no pin on {net}")

    def _stub(self, canvas, block, net, x, side):
        """Metal3 from a block's pin at its edge to an upright at x; returns the pin's y."""
        rules = self.rules
        metal, box = self._pin_of(block, net)
        if metal != "Metal3":
            raise LayoutError(f"{block.name} pin of {net} is on {metal}, the channel joins Metal3 pins")
        y = canvas.snap(box.center().y)
        half = rules.pad / 2
        edge = block.x + block.width() if side == "right" else block.x
        inner = edge - 0.3 if side == "right" else edge + 0.3
        canvas.rect("Metal3", min(inner, x) - half, y - half, max(inner, x) + half, y + half, net)
        return y

    def _signals(self):
        canvas, rules = self.canvas, self.rules
        half = rules.pad / 2
        self.bias_pins, self.links = {}, {}
        for number, (start, bias, links) in enumerate(self.gaps):
            block = self.blocks[number]
            xs = [canvas.snap(start + half + count * self.pitch) for count in range(len(bias) + len(links))]

            # bias uprights down to the lower edge
            for net, x in zip(bias, xs):
                y = self._stub(canvas, block, net, x, "right")
                via(canvas, "Metal2", "Metal3", x, y, net)
                canvas.rect("Metal2", x - half, 0.0, x + half, y + half, net)
                self.bias_pins[net] = db.DBox(x - half, 0.0, x + half, PIN)
            if links:
                self._link(number, links, xs[len(bias):])

        # input pad on the left edge, output and return carried to the right edge
        first, last = self.blocks[0], self.blocks[-1]
        metal, box = self._pin_of(first, INPUT)
        y = canvas.snap(box.center().y)
        canvas.rect("Metal3", 0.0, y - half, first.x + 0.3, y + half, INPUT)
        pad = MARGIN - 2 * rules.space["Metal3"]
        self.input_pad = canvas.rect("Metal3", 0.0, y - 2 * pad, pad, y + 2 * pad, INPUT)
        y = self._stub(canvas, last, OUTPUT, self.width - half, "right")
        self.output_pin = db.DBox(self.width - PIN, y - half, self.width, y + half)
        y = self._stub(canvas, last, RETURN, self.width - half, "right")
        self.return_pin = db.DBox(self.width - PIN, y - half, self.width, y + half)

    def _link(self, number, nets, xs):
        """Links between two neighbours, in the first order of uprights whose metal stays clear."""
        left, right = self.blocks[number], self.blocks[number + 1]
        for order in permutations(nets):
            trial = Canvas("trial")
            for name, shapes in self.canvas.nets.items():
                trial.nets[name] = list(shapes)
            self._draw_links(trial, left, right, order, xs)
            if not trial.verify():
                self._draw_links(self.canvas, left, right, order, xs)
                return
        raise LayoutError(f"no order of {', '.join(nets)} joins {left.name} to {right.name} cleanly")

    def _draw_links(self, canvas, left, right, order, xs):
        rules = self.rules
        half = rules.pad / 2
        for net, x in zip(order, xs):
            low  = self._stub(canvas, left, net, x, "right")
            high = self._stub(canvas, right, net, x, "left")
            bottom, top = min(low, high), max(low, high)
            if top - bottom >= rules.via + rules.via_space:
                canvas.rect("Metal2", x - half, bottom - half, x + half, top + half, net)
                via(canvas, "Metal2", "Metal3", x, low, net, pads=False)
                via(canvas, "Metal2", "Metal3", x, high, net, pads=False)
            else:
                # Two cuts this close would merge into one oblong cut, so the
                # stubs are joined on Metal3 and one cut drops to a Metal2
                # pad of the least area that carries the label
                middle = canvas.snap((low + high) / 2)
                reach = max(half, canvas.snap(rules.area_pad ** 2 / rules.pad / 2 + rules.grid))
                canvas.rect("Metal3", x - half, bottom - half, x + half, top + half, net)
                canvas.rect("Metal2", x - half, middle - reach, x + half, middle + reach, net)
                via(canvas, "Metal2", "Metal3", x, middle, net, pads=False)
            self.links[net] = (x, low, high)

    # -----------------------------------------------------------------------
    #  Supplies: rails on both edges, straps to every ring and tap rail
    # -----------------------------------------------------------------------

    def _metal(self, block, name):
        """A block's shapes on one layer, flattened into channel coordinates."""
        layout = self.canvas.layout
        index = layout.find_layer(*pcells.layer_of(name))
        region = db.Region()
        if index is not None:
            cell = self.cells[block.name]
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            region.transform(db.DCplxTrans(block.x, block.y).to_itrans(layout.dbu))
        return region

    def _free(self, region, box):
        """True when box, widened by the Metal1 space, touches none of region."""
        space = self.rules.space["Metal1"]
        probe = box.enlarged(db.DVector(space, space)).to_itype(pcells.DBU)
        return region.interacting(db.Region(probe)).is_empty()

    def _straps(self, block, target, net, upward):
        """Metal1 straps from a ring side or tap rail to the rail above or below."""
        canvas = self.canvas
        metal = self._metal(block, "Metal1")
        half = STRAP / 2
        clear = self.rules.space["Metal1"] + 0.01
        if upward:
            low, high = target.top, self.height - RAIL / 2
            join = target.top - self.rules.tap / 2
            probe = (low + clear, high)
        else:
            low, high = RAIL / 2, target.bottom
            join = target.bottom + self.rules.tap / 2
            probe = (low, high - clear)
        span = target.width() - STRAP - 1.0
        places = [target.left + 0.5 + half + span * (number + 0.5) / STRAPS for number in range(STRAPS)]
        step = 0.25
        trials = [x + sign * count * step for x in places for count in range(40) for sign in (1, -1)]
        used = []
        for x in trials:
            x = canvas.snap(x)
            if any(abs(x - other) < 4 * STRAP for other in used) or \
                    not target.left + half <= x <= target.right - half:
                continue
            if not self._free(metal, db.DBox(x - half, probe[0], x + half, probe[1])):
                continue
            canvas.rect("Metal1", x - half, min(low, join), x + half, max(high, join), net)
            used.append(x)
            if len(used) == STRAPS:
                break
        if not used:
            raise LayoutError(f"no free place for a {net} strap of {block.name}")
        return used

    def _supplies(self):
        canvas, rules = self.canvas, self.rules
        canvas.rect("Metal1", 0.0, 0.0, self.width, RAIL, GROUND)
        canvas.rect("Metal1", 0.0, self.height - RAIL, self.width, self.height, SUPPLY)

        preamp, shaper, comparator = self.blocks
        self._straps(preamp, preamp.box(preamp.drawn.guard), GROUND, upward=False)
        self._straps(preamp, preamp.box(preamp.drawn.ntap), SUPPLY, upward=True)
        self._straps(shaper, shaper.box(shaper.drawn.rail_box), GROUND, upward=False)
        self._straps(shaper, shaper.box(shaper.drawn.ntap), SUPPLY, upward=True)
        self._straps(comparator, comparator.box(comparator.drawn.rail_box), GROUND, upward=False)
        rings = {}
        for net, ring in comparator.drawn.rings:
            channel_net = comparator.nets.get(net)
            if channel_net is not None:
                rings[channel_net] = comparator.box(ring)
        self._straps(comparator, rings[SUPPLY], SUPPLY, upward=True)

        # logic supply: a Metal2 rail under the supply rail, reached from the right side of its ring
        ring = rings[LOGIC]
        low = self.height - RAIL - CLEAR - LOGIC_RAIL
        self.logic_rail = canvas.rect("Metal2", comparator.x - 0.5, low, self.width, low + LOGIC_RAIL, LOGIC)
        x = canvas.snap(self.width - rules.space["Metal1"] - STRAP / 2)
        y = canvas.snap(ring.center().y)
        half = STRAP / 2
        metal = self._metal(comparator, "Metal1")
        clear = rules.space["Metal1"] + 0.01
        reach = db.DBox(ring.right + clear, y - half, comparator.x + comparator.width(), y + half)
        if not self._free(metal, reach):
            raise LayoutError(f"no free path from the {LOGIC} ring to the right edge of {comparator.name}")
        canvas.rect("Metal1", ring.right - rules.tap / 2, y - half, x + half, y + half, LOGIC)
        canvas.rect("Metal1", x - half, y - half, x + half, low + LOGIC_RAIL / 2 + rules.pad / 2, LOGIC)
        via(canvas, "Metal1", "Metal2", x, low + LOGIC_RAIL / 2, LOGIC)

    # -----------------------------------------------------------------------
    #  Ports and probe labels
    # -----------------------------------------------------------------------

    def _label(self):
        canvas = self.canvas
        canvas.pin("Metal3", INPUT, self.input_pad)
        canvas.pin("Metal3", OUTPUT, self.output_pin)
        canvas.pin("Metal3", RETURN, self.return_pin)
        canvas.pin("Metal1", GROUND, db.DBox(0.0, 0.0, 2.0, RAIL))
        canvas.pin("Metal1", SUPPLY, db.DBox(0.0, self.height - RAIL, 2.0, self.height))
        box = self.logic_rail
        canvas.pin("Metal2", LOGIC, db.DBox(box.right - 2.0, box.bottom, box.right, box.top))
        for net, box in self.bias_pins.items():
            canvas.pin("Metal2", net, box)
        missing = [port for port in self.ports if port not in canvas.pins]
        if missing:
            raise LayoutError(f"the channel has no pin for {', '.join(missing)}")

        # inner nets that the benches probe, named on their uprights
        for net, (x, low, high) in self.links.items():
            canvas.label("Metal2", net, db.DPoint(x, (low + high) / 2))
        metal, box = self._pin_of(self.blocks[0], "PA_OUT")
        canvas.label("Metal3", "PA_OUT", db.DPoint(box.right + 0.3, box.center().y))


def strip_labels(layout, cell):
    """Remove the texts and pin shapes that a block carries as a cell of its own."""
    for metal in METALS:
        for purpose in ("text", "pin"):
            index = layout.find_layer(*pcells.layer_of(metal, purpose))
            if index is not None:
                cell.shapes(index).clear()


# ---------------------------------------------------------------------------
#  Two channels, the second mirrored about the shared ground rail
# ---------------------------------------------------------------------------

class Pair:
    def __init__(self, channel):
        self.channel = channel

    def draw(self):
        canvas = self.canvas = Canvas(PAIR)
        layout = canvas.layout
        cell = layout.create_cell(CELL)
        cell.copy_tree(self.channel.canvas.cell)
        strip_labels(layout, cell)
        canvas.place(cell, db.DTrans())
        canvas.place(cell, db.DTrans(db.DTrans.M0))

        # every port of each channel, the mirrored one numbered 2; shared ones named once
        pins = self.channel.canvas.pins
        shift = self.channel.canvas.shift
        for name, found in pins.items():
            for metal, box in found:
                box = box.moved(shift.x, shift.y)
                mirrored = box.transformed(db.DTrans(db.DTrans.M0))
                if name in (INPUT, OUTPUT):
                    canvas.pin(metal, f"{name}1", box)
                    canvas.pin(metal, f"{name}2", mirrored)
                elif name == GROUND:
                    canvas.pin(metal, name, box)
                elif name in (SUPPLY, LOGIC, RETURN):
                    canvas.pin(metal, name, box)
                    canvas.pin(metal, name, mirrored)
                else:
                    canvas.pin(metal, name, box + mirrored)
        return canvas.finish()


# ---------------------------------------------------------------------------
#  Entry point
# ---------------------------------------------------------------------------

def build(drawn, netlist="netlist/channel.spice", out_dir="build/layout"):
    """Channel and pair GDS from the drawn blocks; returns both paths by cell."""
    out_dir = Path(out_dir)
    channel = Channel(drawn, netlist)
    channel.draw().save(out_dir / f"{CELL}.gds")
    pair = Pair(channel)
    pair.draw().save(out_dir / f"{PAIR}.gds")
    return {CELL: out_dir / f"{CELL}.gds", PAIR: out_dir / f"{PAIR}.gds"}
