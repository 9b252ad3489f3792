# ---------------------------------------------------------------------------
#  preamp.py : preamplifier layout
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from llampsizer import channel
from llampsizer.layout.devices import Capacitor, Device, InputDevice, Row, substrate_row, well_row
from llampsizer.layout.draw import Canvas, Channel, LayoutError, Router, Terminal, around

CELL   = "preamp"
INPUT  = "IN"
OUTPUT = "OUT"
KINDS  = {model: kind for kind, model in channel.MODELS.items()}
CAP    = "cap_cmim"

# Input device rows, and gaps between the blocks of the floorplan
INPUT_ROWS = 4
BLOCK_GAP  = 1.5
CLEAR      = 0.3


@dataclass
class Mos:
    name: str
    kind: str
    nets: dict
    w:    float
    l:    float
    ng:   int


@dataclass
class Cap:
    name:  str
    plus:  str
    minus: str
    w:     float
    l:     float


@dataclass
class Circuit:
    ports: list
    mos:   list
    caps:  list


# ---------------------------------------------------------------------------
#  Schematic and sizes
# ---------------------------------------------------------------------------

def _length(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n|m)?", text)
    if not match:
        raise LayoutError(f"{where}: cannot read the value {text!r}")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def read_netlist(path, name=CELL):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError(f"{path} cannot be read ({error})") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports, body = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
            continue
        if ports is not None:
            if words[0].lower() == ".ends":
                break
            body.append(words)
    if ports is None:
        raise LayoutError(f"{path} holds no subcircuit {name}")

    circuit = Circuit(ports, [], [])
    for words in body:
        label = words[0]
        if not label.upper().startswith("X"):
            raise LayoutError(f"{path}: {label} is not a subcircuit call")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain  = [word for word in words[1:] if "=" not in word]
        device = label[1:]
        where  = f"{path}: {label}"
        try:
            if len(plain) == 5 and plain[4] in KINDS:
                nets = dict(zip("dgsb", plain[:4]))
                circuit.mos.append(Mos(device, KINDS[plain[4]], nets, _length(params["w"], where),
                                       _length(params["l"], where), int(params.get("ng", "1"))))
            elif len(plain) == 3 and plain[2] == CAP:
                circuit.caps.append(Cap(device, plain[0], plain[1], _length(params["w"], where),
                                        _length(params["l"], where)))
            else:
                raise LayoutError(f"{where}: the layout draws no {' '.join(plain[len(plain) - 1:])}")
        except KeyError as error:
            raise LayoutError(f"{where}: missing {error}") from None
    return circuit


def apply_sizes(circuit, sizes, block=CELL):
    """Sizes come from the TOML file; a netlist that disagrees is stale."""
    table = channel.load(sizes, block)
    for item in circuit.mos + circuit.caps:
        entry = (table.mos if isinstance(item, Mos) else table.cap).get(item.name)
        if entry is None:
            raise LayoutError(f"{sizes} gives no size for {item.name}")
        pairs = [("w", item.w, entry.w), ("l", item.l, entry.l)]
        if isinstance(item, Mos):
            pairs.append(("ng", item.ng, entry.ng))
            if entry.type != item.kind:
                raise LayoutError(f"{item.name} is {item.kind} in the netlist and {entry.type} in {sizes}")
        for key, drawn, sized in pairs:
            if abs(drawn - sized) > 1e-6 * max(1.0, abs(sized)):
                raise LayoutError(f"{item.name}: {key} = {drawn:g} in the netlist but {sized:g} in "
                                  f"{sizes}; the netlist is stale (make netlist)")
        item.w, item.l = entry.w, entry.l
        if isinstance(item, Mos):
            item.ng = entry.ng
    return circuit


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


def _nets(devices, rail):
    found = []
    for device in devices:
        nets = device.spec.nets
        for net in (nets["d"], nets["g"]) + ((nets["s"],) if nets["s"] != rail else ()):
            if net not in found:
                found.append(net)
    return found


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
        bodies = {mos.nets["b"] for mos in circuit.mos if mos.kind == "nmos"}
        if len(wells) != 1 or bodies != {self.ground}:
            raise LayoutError("every NMOS body must be one ground and every PMOS body one supply")
        self.supply = wells.pop()

    def draw(self):
        self.canvas = Canvas(CELL)
        self.rules  = self.canvas.rules
        self.router = Router(self.canvas)
        self._place()
        self._route()
        self._label()

        faults = self.canvas.verify()
        if faults:
            raise LayoutError("the drawn metal has faults:\n  " + "\n  ".join(faults[:20]))

        # origin at the lower left corner
        box = self.canvas.cell.dbbox()
        self.canvas.cell.transform(db.DTrans(-box.left, -box.bottom))
        return self.canvas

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
        main  = _nets(self.rows[0].devices, self.ground) + [drain, INPUT, self.ground]
        main += [cap.plus for cap in self.circuit.caps] + [cap.minus for cap in self.circuit.caps]
        lower = [_nets(row.devices, self.ground) for row in self.rows[1:]]
        if any(self.supply in nets for nets in [main] + lower):
            main.append(self.supply)
        order = [drain, INPUT, self.ground, OUTPUT, self.supply]
        self.main  = Channel("A", _ordered(set(main), order))
        self.extra = [Channel(f"A{number + 1}", _ordered(set(nets), order)) for number, nets in enumerate(lower)]
        self.well  = Channel("B", _ordered(set(_nets(self.upper.devices, self.supply)), order))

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
        wanted += [(terminal, self.well) for terminal in self.upper.terminals(rules)]
        if self.supply in self.main.nets:
            xs = around(self.ntap.center().x, self.ntap.left + 1.0, self.ntap.right - 1.0, 0.5)
            tap = Terminal(self.supply, "Metal1", self.ntap.bottom + rules.tap / 2, xs, 1, "ntap")
            wanted.append((tap, self.main))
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
        for net in sorted({net for lane in self.channels for net in lane.nets}):
            holding = [lane for lane in self.channels if net in lane.nets]
            if len(holding) < 2:
                continue
            low  = max(extents[lane.name][0] for lane in holding) + 0.5
            high = min(extents[lane.name][1] for lane in holding) - 0.5
            middles = [sum(lane.spans[net]) / 2 for lane in holding if net in lane.spans]
            preferred = sum(middles) / len(middles) if middles else (low + high) / 2
            self.router.riser(net, holding, around(min(max(preferred, low), high), low, high, 0.1))

    # -----------------------------------------------------------------------
    #  Pins
    # -----------------------------------------------------------------------

    def _label(self):
        """The input on the left edge, other signals on the right edge, supplies on their rings."""
        canvas, rules = self.canvas, self.rules
        box  = canvas.cell.dbbox()
        half = rules.pad / 2
        for port in self.circuit.ports:
            if port in (self.ground, self.supply):
                continue
            lane = next((each for each in [self.main] + self.extra if port in each.spans), None)
            if lane is None:
                raise LayoutError(f"port {port} reaches no channel")
            low, high = lane.spans[port]
            edge  = box.left if port == INPUT else box.right
            inner = edge + (1.0 if port == INPUT else -1.0)
            lane.ends[port] = (min(low, edge), max(high, edge))
            y = lane.track(rules, port)
            canvas.pin("Metal3", port, db.DBox(min(edge, inner), y - half, max(edge, inner), y + half))
        for lane in self.channels:
            self.router.tracks(lane)

        for net, ring in ((self.ground, self.guard), (self.supply, self.ntap)):
            middle = ring.center().y
            canvas.pin("Metal1", net, db.DBox(ring.left, middle - 0.5, ring.left + rules.tap, middle + 0.5))


# ---------------------------------------------------------------------------
#  Entry point
# ---------------------------------------------------------------------------

def build(sizes="design/channel.toml", netlist="netlist/preamp.spice", out="build/layout/preamp.gds"):
    circuit = apply_sizes(read_netlist(netlist), sizes)
    canvas  = Preamp(circuit).draw()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)

    # Write the PCells as plain cells, so that a reader holding SG13_dev never redraws them.
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    canvas.layout.write(str(out), options)
    return out


def size(path):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()
