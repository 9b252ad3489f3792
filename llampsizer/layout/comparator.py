# ---------------------------------------------------------------------------
#  comparator.py : comparator layout
# ---------------------------------------------------------------------------

import klayout.db as db

from llampsizer.layout import circuit as schematic
from llampsizer.layout.devices import Device, Row, device_nets, ordered, substrate_row, unique, well_row
from llampsizer.layout.draw import Canvas, Channel, LayoutError, Router, Terminal, around
from llampsizer.layout.resistors import Resistor, ResistorRow

CELL   = "comparator"
INPUTS = ("INP", "INN")

# Order from left to right; the PMOS fall into one well for each body net
NMOS_ORDER     = ("MC0", "MC1", "MK", "M25", "M26", "M27", "MIN")
PMOS_ORDER     = ("ML1", "M17", "M18", "ML2", "MCP", "MT17", "MT23", "M23", "M24", "MT27", "MIP")
RESISTOR_ORDER = ("RA1", "RA2", "RB")
MATCHED        = (("M17", "M18"), ("M23", "M24"), ("M25", "M26"), ("RA1", "RA2"))

# Pairs that flank a matched pair, one device on each side
FLANKS = {("M17", "M18"): ("ML1", "ML2")}

BLOCK_GAP = 1.5
CLEAR     = 0.3

# Taller resistor stripes need fewer PCells, and so fewer bends and contact ends that
# LVS and the model count differently. The band grows from RESISTOR_BAND in steps
# until every resistor can be drawn, at most to the channel pitch.
RESISTOR_BAND = 12.0
BAND_STEP     = 0.5
BAND_LIMIT    = 80.0


def _spill(device):
    """Thick oxide of the first device beyond the left end of its row."""
    oxide = min(box.left for box in device.oxide)
    return max(0.0, device.activ.left - device.room - oxide)


class Comparator:
    def __init__(self, circuit):
        self.circuit = circuit
        missing = [port for port in INPUTS if port not in circuit.ports]
        if missing:
            raise LayoutError(f"the subcircuit has no port {', '.join(missing)}")
        bodies = {mos.nets["b"] for mos in circuit.mos if mos.kind == "nmos"} | {res.body for res in circuit.res}
        if len(bodies) != 1:
            raise LayoutError("every NMOS and resistor body must be one ground")
        self.ground = bodies.pop()

        # one well for each PMOS body net
        pmos = ordered([mos for mos in circuit.mos if mos.kind == "pmos"], PMOS_ORDER)
        self.bodies = unique(mos.nets["b"] for mos in pmos)
        self.groups = {net: [mos for mos in pmos if mos.nets["b"] == net] for net in self.bodies}
        if self.ground in self.groups:
            raise LayoutError(f"a PMOS body is on the ground {self.ground}")

        # matched pairs side by side
        rows = [[mos.name for mos in ordered([mos for mos in circuit.mos if mos.kind == "nmos"], NMOS_ORDER)],
                [res.name for res in ordered(circuit.res, RESISTOR_ORDER)]]
        rows += [[mos.name for mos in group] for group in self.groups.values()]
        for pair in MATCHED:
            first, second = pair
            row = next((row for row in rows if first in row), None)
            if row is None:
                continue
            at = row.index(first)
            if row[at + 1: at + 2] != [second]:
                raise LayoutError(f"{first} and {second} are matched but not placed side by side")
            left, right = FLANKS.get(pair, (None, None))
            if left in row and row[max(at - 1, 0): at] + row[at + 2: at + 3] != [left, right]:
                raise LayoutError(f"{left} and {right} must stand either side of {first} and {second}")

    def draw(self):
        self.canvas = Canvas(CELL)
        self.rules  = self.canvas.rules
        self.router = Router(self.canvas)
        self._place()
        self._route()
        self._label()
        return self.canvas.finish()

    # -----------------------------------------------------------------------
    #  Devices
    # -----------------------------------------------------------------------

    def _row(self, specs, supply):
        """Devices of one row, each matched pair given the same gap on both sides.

        A device whose source leaves on its own stub keeps a lane's room on its left.
        Where only one of a pair and the device after it has that lane, all three get the room."""
        names = [spec.name for spec in specs]
        lanes = [spec.nets["s"] != supply for spec in specs]
        spaced = set()
        for first, second in MATCHED:
            if first in names and names.index(first) + 2 < len(names):
                at = names.index(first)
                if lanes[at] != lanes[at + 2]:
                    spaced.update(names[at: at + 3])
        return Row([Device(self.canvas, spec, supply, spaced=spec.name in spaced) for spec in specs])

    def _channels(self):
        """A over the NMOS row, the resistors and the wells beside them, B over the other wells."""
        circuit = self.circuit
        main  = device_nets(self.lower.devices, self.ground)
        main += [net for res in circuit.res for net in (res.plus, res.minus)]
        main += [net for net, row in self.beside for net in device_nets(row.devices, net)]
        upper = [net for net, row in self.wells for net in device_nets(row.devices, net)]

        # body nets that devices reach
        used = set(main) | set(upper)
        main += [net for net, _ in self.beside if net in used]
        upper += [net for net, _ in self.wells if net in used]
        if self.ground in used:
            main.append(self.ground)
        self.main = Channel("A", sorted(set(main)))
        self.well = Channel("B", [net for net in INPUTS if net in upper] + sorted(set(upper) - set(INPUTS)))

    # -----------------------------------------------------------------------
    #  Placement
    # -----------------------------------------------------------------------

    def _extent(self, row):
        """Width and height of a row's n-well."""
        rules = self.rules
        margin = rules.nwell_tap + rules.tap + rules.tgo_gap
        last = row.devices[-1]
        spill = max(0.0, max(box.right for box in last.oxide) - last.activ.right)
        return (2 * margin + _spill(row.devices[0]) + row.width() + spill,
                2 * margin + row.below() + row.above(rules))

    def _split(self, wells, lower, height):
        """Wells for the space beside the resistors, narrowest first, while each narrows the cell."""
        rules = self.rules
        extents = {net: self._extent(row) for net, row in wells}
        upper = sum(width for width, _ in extents.values()) + rules.nwell_gap * (len(wells) - 1)
        beside = []
        for net, row in sorted(wells, key=lambda pair: extents[pair[0]][0]):
            width, tall = extents[net]
            # channel B needs one well at least under it
            if len(beside) + 1 == len(wells) or tall > height:
                continue
            if max(upper - width - rules.nwell_gap, lower + BLOCK_GAP + width) < max(upper, lower):
                upper -= width + rules.nwell_gap
                lower += BLOCK_GAP + width
                beside.append(net)
        return ([(net, row) for net, row in wells if net in beside],
                [(net, row) for net, row in wells if net not in beside])

    def _well(self, net, row, x, y, top):
        """Row in its own n-well from x, the well's lower or upper edge at y."""
        rules = self.rules
        margin = rules.nwell_tap + rules.tap + rules.tgo_gap
        base = y - margin - row.above(rules) if top else y + margin + row.below()
        row.place(self.canvas, x + margin + _spill(row.devices[0]), base)
        ring, well = well_row(self.canvas, row, net)
        self.rings.append((net, ring))
        return well

    def _band(self, height):
        """Least height, from the given one up, at which every resistor can be drawn."""
        for spec in self.circuit.res:
            while True:
                try:
                    trial = Resistor(self.canvas, spec, height, facing="up")
                except LayoutError:
                    if height + BAND_STEP > BAND_LIMIT:
                        raise
                    height += BAND_STEP
                    continue
                self.canvas.layout.delete_cell(trial.cell.cell_index())
                break
        return height

    def _place(self):
        canvas, rules, circuit = self.canvas, self.rules, self.circuit
        nmos = ordered([mos for mos in circuit.mos if mos.kind == "nmos"], NMOS_ORDER)
        self.lower = self._row(nmos, self.ground)
        wells = [(net, self._row(self.groups[net], net)) for net in self.bodies]
        self.rings = []

        # NMOS row on its ptap rail
        self.lower.place(canvas, 0.0, 0.0)
        floor = substrate_row(canvas, self.lower, self.ground)
        self.rail = floor + rules.psd_over + rules.tap / 2
        oxide = self.lower.oxide(canvas)
        self.rail_box = db.DBox(oxide.left, self.rail - rules.tap / 2, oxide.right, self.rail + rules.tap / 2)

        # resistors beside it, heads up under channel A
        top, left = oxide.top, oxide.left - rules.psd_over
        band = self._band(max(top - floor, RESISTOR_BAND))
        specs = ordered(circuit.res, RESISTOR_ORDER)
        self.resistors = ResistorRow([Resistor(canvas, res, band, facing="up") for res in specs])
        self.resistors.place(canvas, oxide.right + BLOCK_GAP, top)
        right = max([oxide.right + rules.psd_over] + [each.box.right for each in self.resistors.resistors])

        # small wells beside the resistors
        self.beside, self.wells = self._split(wells, right - left, band)
        self._channels()
        x = right + BLOCK_GAP
        for net, row in self.beside:
            x = self._well(net, row, x, top, top=True).right + rules.nwell_gap
        self.main.bottom = top + CLEAR

        # other wells over channel A
        floor = self.main.top(rules) + CLEAR
        x, ceiling = left, floor
        for net, row in self.wells:
            well = self._well(net, row, x, floor, top=False)
            x, ceiling = well.right + rules.nwell_gap, max(ceiling, well.top)
        self.well.bottom = ceiling + CLEAR

    # -----------------------------------------------------------------------
    #  Routing
    # -----------------------------------------------------------------------

    def _ring_head(self, ring, net):
        """Stub places along the upper side of a tap ring."""
        rules = self.rules
        xs = around(ring.center().x, ring.left + 1.0, ring.right - 1.0, 0.5)
        return Terminal(net, "Metal1", ring.top - rules.tap / 2, xs, 1, "ntap")

    def _terminals(self, row):
        """Row terminals, gates with places on a finer step.

        A narrow device with a lane must fit its lane, gate and drain stubs into about
        1.3 um, where the usual 0.25 um step can miss the one free gate place."""
        found = []
        for device in row.devices:
            middle = (device.gate_low + device.gate_high) / 2
            first, last = device.strips[0].center().x, device.strips[-1].center().x
            for terminal in device.terminals(self.rules):
                if terminal.layer == "Metal1" and terminal.y == middle:
                    terminal.xs = around((first + last) / 2, first, last, 0.05)
                found.append(terminal)
        return found

    def _route(self):
        canvas, rules = self.canvas, self.rules
        wanted  = [(terminal, self.main) for terminal in self._terminals(self.lower)]
        wanted += [(terminal, self.main) for terminal in self.resistors.terminals(rules)]
        wanted += [(terminal, self.main) for _, row in self.beside for terminal in self._terminals(row)]
        wanted += [(terminal, self.well) for _, row in self.wells for terminal in self._terminals(row)]

        # body nets from their ring tops, ground from the rail
        lanes = {net: self.main for net, _ in self.beside} | {net: self.well for net, _ in self.wells}
        for net, ring in self.rings:
            if net in lanes[net].nets:
                wanted.append((self._ring_head(ring, net), lanes[net]))
        if self.ground in self.main.nets:
            box = self.rail_box
            xs = around(box.left + 0.5, box.left + 0.5, box.right - 0.5, 0.25)
            wanted.append((Terminal(self.ground, "Metal1", self.rail, xs, 1, "ptap"), self.main))
        for terminal, lane in sorted(wanted, key=lambda item: (len(item[0].xs) > 1, item[0].layer == "Metal1")):
            self.router.stub(terminal, lane)

        box = canvas.cell.dbbox()
        rings = [ring for net, ring in self.rings if lanes[net] is self.well]
        extents = {self.main.name: (box.left, box.right),
                   self.well.name: (min(ring.left for ring in rings), max(ring.right for ring in rings))}
        self.router.join([self.well, self.main], extents)

    # -----------------------------------------------------------------------
    #  Pins
    # -----------------------------------------------------------------------

    def _label(self):
        """Inputs on the left edge, other signals on the right edge, supplies on their rings and the rail."""
        canvas, rules = self.canvas, self.rules
        supplies = [net for net, _ in self.rings if net in self.circuit.ports]
        signals = [port for port in self.circuit.ports if port != self.ground and port not in supplies]
        self.router.pins(signals, [self.main, self.well], left=INPUTS)
        for lane in (self.main, self.well):
            self.router.tracks(lane)

        for net, ring in self.rings:
            if net in supplies:
                middle = ring.center().y
                canvas.pin("Metal1", net, db.DBox(ring.left, middle - 0.5, ring.left + rules.tap, middle + 0.5))
        box = self.rail_box
        canvas.pin("Metal1", self.ground, db.DBox(box.left, box.bottom, box.left + 1.0, box.top))


# ---------------------------------------------------------------------------
#  Entry point
# ---------------------------------------------------------------------------

def build(sizes="design/channel.toml", netlist="netlist/comparator.spice", out="build/layout/comparator.gds"):
    return Comparator(schematic.load(sizes, netlist, CELL)).draw().save(out)
