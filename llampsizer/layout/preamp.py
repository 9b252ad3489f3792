# ---------------------------------------------------------------------------
#  preamp.py : preamplifier layout
# ---------------------------------------------------------------------------

import klayout.db as db

from llampsizer.layout import circuit as schematic
from llampsizer.layout.devices import (Capacitor, Device, InputDevice, Row, device_nets, ring_foot,
                                       substrate_row, well_row)
from llampsizer.layout.draw import Canvas, Channel, LayoutError, Router
from llampsizer.layout.resistors import Resistor, ResistorRow

CELL   = "preamp"
INPUT  = "IN"
OUTPUT = "OUT"

# Input device rows, and gaps between the blocks of the floorplan
INPUT_ROWS = 4
BLOCK_GAP  = 1.5
CLEAR      = 0.3


# ---------------------------------------------------------------------------
#  Floorplan
# ---------------------------------------------------------------------------

def _rows_for(fingers):
    divisors = [count for count in range(1, fingers + 1) if fingers % count == 0]
    return min(divisors, key=lambda count: (abs(count - INPUT_ROWS), -count))


def _first_fit(devices, limit, gap):
    rows = []
    for device in devices:
        for row in rows:
            if sum(each.width() for each in row) + gap * len(row) + device.width() <= limit:
                row.append(device)
                break
        else:
            rows.append([device])
    return rows


def _ordered(nets, first):
    return [net for net in first if net in nets] + sorted(net for net in nets if net not in first)


class Preamp:
    def __init__(self, circuit):
        self.circuit = circuit
        missing = [port for port in (INPUT, OUTPUT) if port not in circuit.ports]
        if missing:
            raise LayoutError(f"the subcircuit has no port {', '.join(missing)}")

        gated = [mos for mos in circuit.mos if mos.kind == "nmos" and mos.nets["g"] == INPUT]
        if not gated:
            raise LayoutError(f"no NMOS has its gate on {INPUT}")
        self.input = max(gated, key=lambda mos: mos.w)
        self.ground = self.input.nets["b"]
        wells = {mos.nets["b"] for mos in circuit.mos if mos.kind == "pmos"}
        bodies = {mos.nets["b"] for mos in circuit.mos if mos.kind == "nmos"} | {res.body for res in circuit.res}
        if len(wells) != 1 or bodies != {self.ground}:
            raise LayoutError("every NMOS and resistor body must be one ground and every PMOS body one supply")
        self.supply = wells.pop()

    def draw(self):
        self.canvas = Canvas(CELL)
        self.rules  = self.canvas.rules
        self.router = Router(self.canvas)
        self._place()
        self._route()
        self._label()
        return self.canvas.finish()

    # -----------------------------------------------------------------------
    #  Placement
    # -----------------------------------------------------------------------

    def _place(self):
        canvas, rules, circuit = self.canvas, self.rules, self.circuit

        # input device in its guard ring, at the origin
        self.first = InputDevice(canvas, self.input, _rows_for(self.input.ng))
        self.guard = self.first.draw(canvas, 0.0, 0.0)
        left = self.guard.left - rules.psd_over
        top  = self.guard.top + rules.psd_over

        # devices, signal path at the inner ends
        touches = lambda mos: INPUT in mos.nets.values() or OUTPUT in mos.nets.values()
        nmos = sorted((mos for mos in circuit.mos if mos.kind == "nmos" and mos is not self.input),
                      key=lambda mos: not touches(mos))
        pmos = sorted((mos for mos in circuit.mos if mos.kind == "pmos"), key=lambda mos: (touches(mos), mos.w))
        self.upper = Row([Device(canvas, mos, self.supply) for mos in pmos])
        lower = [Device(canvas, mos, self.ground) for mos in nmos]
        self.caps = [Capacitor(canvas, cap) for cap in circuit.caps]

        # the well band sets the width, NMOS rows fill the space right of the input device
        margin = rules.nwell_tap + rules.tap + rules.tgo_gap + 0.7
        self.start = self.guard.right + rules.psd_over + BLOCK_GAP
        limit = max(left + 2 * margin + self.upper.width() - self.start, max(each.width() for each in lower))
        self.rows = [Row(devices) for devices in _first_fit(lower, limit, Row.GAP)]
        self._channels()

        # NMOS rows downwards from the top of the guard ring, each rail bridged to the ring
        ceiling = top
        for number, row in enumerate(self.rows):
            if number:
                lane = self.extra[number - 1]
                lane.bottom = ceiling - lane.height(rules)
                ceiling = lane.bottom - CLEAR
            row.place(canvas, self.start, ceiling - row.above(rules))
            floor = substrate_row(canvas, row, self.ground)
            rail  = floor + rules.psd_over + rules.tap / 2
            if not self.guard.bottom + rules.tap <= rail <= self.guard.top - rules.tap:
                raise LayoutError("an NMOS row lies beyond the side of the guard ring")
            canvas.rect("Metal1", self.guard.right - rules.tap / 2, rail - rules.tap / 2,
                        row.oxide(canvas).left + 0.5, rail + rules.tap / 2, self.ground)
            ceiling = floor - CLEAR

        # resistors right of the NMOS rows, heads up under channel A
        right = max(row.oxide(canvas).right for row in self.rows)
        self.resistors = ResistorRow([Resistor(canvas, res, top - self.guard.bottom, facing="up")
                                      for res in circuit.res])
        self.resistors.place(canvas, right + BLOCK_GAP, top)

        # channel A, capacitors below it, well band above it
        self.main.bottom = top + CLEAR
        x = self.start + 0.5
        for cap in self.caps:
            cap.place(canvas, x, self.main.bottom - CLEAR - cap.height())
            x += cap.width() + 2 * rules.tm1_width
        base = self.main.top(rules) + CLEAR + rules.nwell_tap + rules.tap + rules.tgo_gap + self.upper.below()
        self.upper.place(canvas, left + margin, base)
        self.ntap, well = well_row(canvas, self.upper, self.supply)
        self.well.bottom = well.top + CLEAR

    def _channels(self):
        """Track lists: A over the input device, one under each further NMOS row, B over the well."""
        drain = self.first.spec.nets["d"]
        main  = device_nets(self.rows[0].devices, self.ground) + [drain, INPUT, self.ground]
        main += [cap.plus for cap in self.circuit.caps] + [cap.minus for cap in self.circuit.caps]
        main += [res.plus for res in self.circuit.res] + [res.minus for res in self.circuit.res]
        lower = [device_nets(row.devices, self.ground) for row in self.rows[1:]]
        if any(self.supply in nets for nets in [main] + lower):
            main.append(self.supply)
        order = [drain, INPUT, self.ground, OUTPUT, self.supply]
        self.main  = Channel("A", _ordered(set(main), order))
        self.extra = [Channel(f"A{number + 1}", _ordered(set(nets), order)) for number, nets in enumerate(lower)]
        self.well  = Channel("B", _ordered(set(device_nets(self.upper.devices, self.supply)), order))

    # -----------------------------------------------------------------------
    #  Routing
    # -----------------------------------------------------------------------

    def _route(self):
        canvas, rules = self.canvas, self.rules

        # stubs: single places first, then drains, then gates
        wanted = [(terminal, self.main) for terminal in self.first.terminals(rules)]
        for number, row in enumerate(self.rows):
            lane = self.main if number == 0 else self.extra[number - 1]
            wanted += [(terminal, lane) for terminal in row.terminals(rules)]
        wanted += [(terminal, self.main) for terminal in self.resistors.terminals(rules)]
        wanted += [(terminal, self.well) for terminal in self.upper.terminals(rules)]
        if self.supply in self.main.nets:
            wanted.append((ring_foot(self.ntap, self.supply, rules, "ntap"), self.main))
        for terminal, lane in sorted(wanted, key=lambda item: (len(item[0].xs) > 1, item[0].layer == "Metal1")):
            self.router.stub(terminal, lane)

        for cap in self.caps:
            cap.connect(canvas, self.main)

        # risers between channels that hold the same net
        box = canvas.cell.dbbox()
        extents = {self.main.name: (box.left, box.right), self.well.name: (self.ntap.left, self.ntap.right)}
        for lane in self.extra:
            extents[lane.name] = (self.start, box.right)
        self.channels = [self.well, self.main] + self.extra
        self.router.join(self.channels, extents)

    # -----------------------------------------------------------------------
    #  Pins
    # -----------------------------------------------------------------------

    def _label(self):
        """The input on the left edge, other signals on the right edge, supplies on their rings."""
        canvas, rules = self.canvas, self.rules
        signals = [port for port in self.circuit.ports if port not in (self.ground, self.supply)]
        self.router.pins(signals, [self.main] + self.extra, left=(INPUT,))
        for lane in self.channels:
            self.router.tracks(lane)

        for net, ring in ((self.ground, self.guard), (self.supply, self.ntap)):
            middle = ring.center().y
            canvas.pin("Metal1", net, db.DBox(ring.left, middle - 0.5, ring.left + rules.tap, middle + 0.5))


# ---------------------------------------------------------------------------
#  Entry point
# ---------------------------------------------------------------------------

def build(sizes="design/channel.toml", netlist="netlist/preamp.spice", out="build/layout/preamp.gds"):
    return Preamp(schematic.load(sizes, netlist, CELL)).draw().save(out)
