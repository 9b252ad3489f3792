# ---------------------------------------------------------------------------
#  shaper.py : shaper layout
# ---------------------------------------------------------------------------

import klayout.db as db

from llampsizer.layout import circuit as schematic
from llampsizer.layout.devices import (Capacitor, Device, Row, device_nets, ordered, ring_foot,
                                       substrate_row, unique, well_row)
from llampsizer.layout.draw import Canvas, Channel, LayoutError, Router, Terminal, around
from llampsizer.layout.resistors import Resistor, ResistorRow

CELL  = "shaper"
INPUT = "IN"

# Order from left to right, with twin neighbours round each matched pair. RR8 only
# carries bias, so it closes the resistor row and gives RD1 and RD2, which stand
# over MT12 and M12, a neighbour on the right.
NMOS_ORDER     = ("M8", "MN9", "MR8", "MCF", "MS0", "MFN", "MFP", "MS1", "MT12", "M12", "M13", "MT13")
PMOS_ORDER     = ("MP8", "M9", "MSR8", "MSP")
RESISTOR_ORDER = ("R4", "R3", "RB1", "R11", "R12", "RF", "RD1", "RD2", "RR8")
MATCHED        = (("M12", "M13"), ("MFN", "MFP"), ("R11", "R12"), ("RD1", "RD2"))

BLOCK_GAP = 1.5
CLEAR     = 0.3

# Distance kept between the n-well and the resistors
WELL_GAP = 1.5

# Taller resistor stripes need fewer PCells, and so fewer bends and contact ends that
# LVS and the model count differently
RESISTOR_BAND = 22.0


class Shaper:
    def __init__(self, circuit):
        self.circuit = circuit
        if INPUT not in circuit.ports:
            raise LayoutError(f"the subcircuit has no port {INPUT}")
        wells  = {mos.nets["b"] for mos in circuit.mos if mos.kind == "pmos"}
        bodies = {mos.nets["b"] for mos in circuit.mos if mos.kind == "nmos"} | {res.body for res in circuit.res}
        if len(wells) != 1 or len(bodies) != 1:
            raise LayoutError("every NMOS and resistor body must be one ground and every PMOS body one supply")
        self.ground, self.supply = bodies.pop(), wells.pop()

        inputs = [cap for cap in circuit.caps if cap.plus == INPUT]
        if len(inputs) != 1:
            raise LayoutError(f"exactly one capacitor must have its top plate on {INPUT}")
        self.coupling = inputs[0]

        # matched pairs must stand side by side in the order
        names = [mos.name for mos in ordered(circuit.mos, NMOS_ORDER)] + \
                [res.name for res in ordered(circuit.res, RESISTOR_ORDER)]
        for first, second in MATCHED:
            if first in names and second in names and names.index(second) != names.index(first) + 1:
                raise LayoutError(f"{first} and {second} are matched but not placed side by side")
        self.after_pairs = {names[names.index(second) + 1] for _, second in MATCHED
                            if second in names and names.index(second) + 1 < len(names)}

    def draw(self):
        self.canvas = Canvas(CELL)
        self.rules  = self.canvas.rules
        self.router = Router(self.canvas)
        self._place()
        self._route()
        self._label()
        return self.canvas.finish()

    # -----------------------------------------------------------------------
    #  Channels
    # -----------------------------------------------------------------------

    def _channels(self, nmos, pmos):
        """A between the NMOS row and the resistors, B over the well."""
        circuit = self.circuit
        main  = device_nets(nmos, self.ground)
        main += [net for res in circuit.res for net in (res.plus, res.minus)]
        main += [net for cap in circuit.caps for net in (cap.plus, cap.minus)]
        first = [INPUT, self.coupling.minus]
        self.main = Channel("A", unique(first + sorted(set(main) - set(first))))
        self.well = Channel("B", sorted(set(device_nets(pmos, self.supply))))

    # -----------------------------------------------------------------------
    #  Placement
    # -----------------------------------------------------------------------

    def _place(self):
        canvas, rules, circuit = self.canvas, self.rules, self.circuit
        nmos = [Device(canvas, mos, self.ground, spaced=mos.name in self.after_pairs)
                for mos in ordered([mos for mos in circuit.mos if mos.kind == "nmos"], NMOS_ORDER)]
        pmos = [Device(canvas, mos, self.supply)
                for mos in ordered([mos for mos in circuit.mos if mos.kind == "pmos"], PMOS_ORDER)]
        self.lower, self.upper = Row(nmos), Row(pmos)
        self._channels(nmos, pmos)

        # coupling capacitor at the input edge, NMOS row beside it with level tops
        self.caps = [Capacitor(canvas, cap) for cap in circuit.caps]
        coupling = next(cap for cap in self.caps if cap.spec is self.coupling)
        coupling.place(canvas, 0.0, 0.0)
        top = coupling.bottom.top
        self.start = coupling.bottom.right + BLOCK_GAP
        self.lower.place(canvas, self.start, top - self.lower.above(rules))
        floor = substrate_row(canvas, self.lower, self.ground)
        self.rail = floor + rules.psd_over + rules.tap / 2
        oxide = self.lower.oxide(canvas)
        self.rail_box = db.DBox(oxide.left, self.rail - rules.tap / 2, oxide.right, self.rail + rules.tap / 2)

        # channel A, further capacitors under it at the far end of the NMOS row, clear of the resistors
        self.main.bottom = max(top, oxide.top) + CLEAR
        x = oxide.right - 0.5
        for cap in self.caps:
            if cap is coupling:
                continue
            x -= cap.width()
            cap.place(canvas, x, self.main.bottom - CLEAR - cap.height())
            x -= 2 * rules.tm1_width

        # well band over the input capacitor, channel B over the well
        margin = rules.nwell_tap + rules.tap + rules.tgo_gap + 0.7
        floor  = self.main.top(rules) + CLEAR
        base = floor + rules.nwell_tap + rules.tap + rules.tgo_gap + self.upper.below()
        self.upper.place(canvas, margin, base)
        self.ntap, well = well_row(canvas, self.upper, self.supply)
        self.well.bottom = well.top + CLEAR

        # resistors right of the well
        ceiling = max(self.well.top(self.rules), floor + RESISTOR_BAND)
        resistors = [Resistor(canvas, res, ceiling - floor) for res in ordered(circuit.res, RESISTOR_ORDER)]
        self.resistors = ResistorRow(resistors)
        self.resistors.place(canvas, well.right + WELL_GAP, floor)

    # -----------------------------------------------------------------------
    #  Routing
    # -----------------------------------------------------------------------

    def _route(self):
        canvas, rules = self.canvas, self.rules
        for cap in self.caps:
            cap.connect(canvas, self.main)

        # resistor heads come down on Metal4, clear of the Metal2 stubs rising from the NMOS row
        for terminal in self.resistors.terminals(rules):
            self.router.stub(terminal, self.main, metal="Metal4")
        wanted  = [(terminal, self.main) for terminal in self.lower.terminals(rules)]
        wanted += [(terminal, self.well) for terminal in self.upper.terminals(rules)]
        if self.supply in self.main.nets:
            wanted.append((ring_foot(self.ntap, self.supply, rules, "ntap"), self.main))
        if self.ground in self.main.nets:
            box = self.rail_box
            xs = around(box.left + 0.5, box.left + 0.5, box.right - 0.5, 0.25)
            wanted.append((Terminal(self.ground, "Metal1", self.rail, xs, 1, "ptap"), self.main))
        for terminal, lane in sorted(wanted, key=lambda item: (len(item[0].xs) > 1, item[0].layer == "Metal1")):
            self.router.stub(terminal, lane)

        box = canvas.cell.dbbox()
        extents = {self.main.name: (box.left, box.right), self.well.name: (self.ntap.left, self.ntap.right)}
        self.router.join([self.well, self.main], extents)

    # -----------------------------------------------------------------------
    #  Pins
    # -----------------------------------------------------------------------

    def _label(self):
        """The input on the left edge, other signals on the right edge, supplies on ring and rail."""
        canvas, rules = self.canvas, self.rules
        signals = [port for port in self.circuit.ports if port not in (self.ground, self.supply)]
        self.router.pins(signals, [self.main], left=(INPUT,))
        for lane in (self.main, self.well):
            self.router.tracks(lane)

        middle = self.ntap.center().y
        canvas.pin("Metal1", self.supply,
                   db.DBox(self.ntap.left, middle - 0.5, self.ntap.left + rules.tap, middle + 0.5))
        box = self.rail_box
        canvas.pin("Metal1", self.ground, db.DBox(box.left, box.bottom, box.left + 1.0, box.top))


# ---------------------------------------------------------------------------
#  Entry point
# ---------------------------------------------------------------------------

def build(sizes="design/channel.toml", netlist="netlist/shaper.spice", out="build/layout/shaper.gds"):
    return Shaper(schematic.load(sizes, netlist, CELL)).draw().save(out)
