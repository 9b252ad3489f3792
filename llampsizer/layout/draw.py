# ---------------------------------------------------------------------------
#  draw.py : shapes, vias, rings, device rows and channel routing
# ---------------------------------------------------------------------------

import math
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from llampsizer.layout import pcells
from llampsizer.layout.pcells import rule

CUTS   = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
          ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}
LEVELS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# Extra distance added to every rule value, so that no edge lands on a limit
SLACK = 0.04


class LayoutError(Exception):
    pass


# ---------------------------------------------------------------------------
#  Rule values
# ---------------------------------------------------------------------------

class Rules:
    def __init__(self):
        self.grid       = rule("grid")
        self.contact    = rule("Cnt_a")
        self.cont_space = rule("Cnt_b")
        self.cont_activ = rule("Cnt_c")
        self.cont_poly  = rule("Cnt_d")
        self.via        = max(rule("V1_a"), rule("Vn_a"))
        self.via_space  = max(rule("V1_b"), rule("Vn_b")) + SLACK
        self.endcap     = max(rule("V1_c1"), rule("Vn_c1"), rule("Mn_c1"), rule("M1_c1"))

        # metal pitch pieces, with the wide-line spacing everywhere
        self.pad        = self.via + 2 * self.endcap
        self.space      = {"Metal1": rule("M1_e") + SLACK}
        for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
            self.space[name] = rule("Mn_e") + SLACK
        self.space["TopMetal1"] = rule("TM1_b") + SLACK
        self.width      = {"Metal1": rule("M1_a"), "TopMetal1": rule("TM1_a")}
        for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
            self.width[name] = rule("Mn_a")

        # big pads where a pad is the whole shape on its layer (M4.d)
        self.area_pad   = _ceil(math.sqrt(rule("Mn_d")) + SLACK, self.grid)

        # thick oxide, implants and wells
        self.tgo_over   = max(rule("TGO_a"), rule("TGO_c")) + SLACK
        self.tgo_gap    = rule("TGO_b") + SLACK
        self.psd_over   = rule("pSD_c") + SLACK
        self.nwell_tap  = rule("NW_e") + 0.16
        self.nwell_gap  = rule("NW_b1") + SLACK

        # contacted Metal1 strips and taps drawn beside a device
        self.strip      = _ceil(self.contact + 2 * (rule("M1_c1") + SLACK), self.grid)
        self.strip_gap  = self.space["Metal1"]
        self.tap        = _ceil(self.contact + 2 * self.cont_activ + 0.2, self.grid)

        # MIM top plate connection
        self.topvia     = rule("TV1_a")
        self.topvia_m5  = rule("TV1_c")
        self.topvia_tm1 = rule("TV1_d")
        self.tm1_width  = rule("TM1_a")
        self.topvia_island = max(self.topvia + 2 * self.topvia_m5, self.area_pad)
        self.mim_plate  = rule("Mim_c")


def _ceil(value, grid):
    return math.ceil(value / grid - 1e-9) * grid


# ---------------------------------------------------------------------------
#  Canvas
# ---------------------------------------------------------------------------

class Canvas:
    """Top cell with every metal shape recorded against its net."""

    def __init__(self, name):
        self.layout = pcells.new_layout()
        self.cell   = self.layout.create_cell(name)
        self.rules  = Rules()
        self.nets   = defaultdict(list)
        self.cuts   = defaultdict(list)
        self.pins   = {}
        self.shift  = db.DVector()
        self._index = {}

    def snap(self, value):
        return round(value / self.rules.grid) * self.rules.grid

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._index:
            self._index[key] = self.layout.layer(*pcells.layer_of(name, purpose))
        return self._index[key]

    def rect(self, name, x1, y1, x2, y2, net=None, purpose="drawing"):
        box = db.DBox(self.snap(min(x1, x2)), self.snap(min(y1, y2)),
                      self.snap(max(x1, x2)), self.snap(max(y1, y2)))
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {name} box at {box}")
        self.cell.shapes(self.index(name, purpose)).insert(box)
        if net is not None:
            self.nets[name].append((net, box))
        return box

    def square(self, name, x, y, size, net=None):
        x, y = self.snap(x), self.snap(y)
        return self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def record(self, name, box, net):
        self.nets[name].append((net, box))

    def cut(self, name, x, y, size):
        self.cuts[name].append(self.square(name, x, y, size))

    def place(self, cell, trans):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pin(self, metal, text, box):
        self.rect(metal, box.left, box.bottom, box.right, box.top, purpose="pin")
        self.label(metal, text, box.center())
        self.pins.setdefault(text, []).append((metal, box))

    def label(self, metal, text, point):
        self.cell.shapes(self.index(metal, "text")).insert(db.DText(text, db.DTrans(point.x, point.y)))

    def finish(self):
        """Refuse faulty metal, then move the origin to the lower left corner."""
        faults = self.verify()
        if faults:
            raise LayoutError("the drawn metal has faults:\n  " + "\n  ".join(faults[:20]))
        box = self.cell.dbbox()
        self.shift = db.DVector(-box.left, -box.bottom)
        self.cell.transform(db.DTrans(self.shift))
        return self

    def save(self, out):
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)

        # Write the PCells as plain cells, so that a reader holding SG13_dev never redraws them.
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(out), options)
        return out

    # -----------------------------------------------------------------------
    #  Spacing queries
    # -----------------------------------------------------------------------

    def free(self, name, box, net):
        space = self.rules.space[name]
        for other_net, other in self.nets[name]:
            distance = _distance(box, other)
            if other_net == net and (box & other).area() > 0:
                continue
            if distance < space - 1e-6:
                return False
        return True

    def cut_free(self, name, x, y, size):
        x, y = self.snap(x), self.snap(y)
        box = db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return all(_distance(box, other) >= self.rules.via_space - 1e-6 for other in self.cuts[name])

    def verify(self):
        """Shorts and spacing faults among the recorded metal shapes."""
        faults = []
        for name, shapes in self.nets.items():
            by_net = defaultdict(db.Region)
            for net, box in shapes:
                by_net[net].insert(box.to_itype(pcells.DBU))
            every = db.Region()
            for region in by_net.values():
                every += region
            for net, region in by_net.items():
                others = db.Region()
                for other_net, other in by_net.items():
                    if other_net != net:
                        others += other
                touching = region.merged() & others.merged()
                if not touching.is_empty():
                    box = touching.bbox()
                    faults.append(f"{name}: net {net} meets another net at "
                                  f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})")
            limit = round((self.rules.space[name] - SLACK) / pcells.DBU)
            for pair in every.merged().space_check(limit).each():
                box = pair.bbox()
                faults.append(f"{name}: space under {limit / 1000} um at "
                              f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})")
            limit = round(self.rules.width[name] / pcells.DBU)
            for pair in every.merged().width_check(limit).each():
                box = pair.bbox()
                faults.append(f"{name}: width under {limit / 1000} um at "
                              f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})")
        return faults


def _square(x, y, size):
    return db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _distance(first, second):
    dx = max(0.0, second.left - first.right, first.left - second.right)
    dy = max(0.0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


# ---------------------------------------------------------------------------
#  Vias and contacts
# ---------------------------------------------------------------------------

def via(canvas, lower, upper, x, y, net, pads=True):
    """One cut between two adjacent metals, with a pad on each."""
    rules = canvas.rules
    canvas.cut(CUTS[(lower, upper)], x, y, rules.via)
    if pads:
        canvas.square(lower, x, y, rules.pad, net)
        canvas.square(upper, x, y, rules.pad, net)


def contact_row(canvas, x1, x2, y, net=None):
    """Contacts along x, centred on y, spread evenly between x1 and x2."""
    rules = canvas.rules
    pitch = rules.contact + rules.cont_space
    count = int((x2 - x1 - rules.contact) / pitch + 1e-9) + 1
    if x2 - x1 < rules.contact - 1e-9:
        raise LayoutError(f"no room for a contact between {x1:.3f} and {x2:.3f}")
    start = canvas.snap((x1 + x2) / 2 - (count - 1) * pitch / 2)
    for number in range(count):
        canvas.square("Cont", start + number * pitch, y, rules.contact)


def contact_column(canvas, x, y1, y2):
    rules = canvas.rules
    pitch = rules.contact + rules.cont_space
    count = int((y2 - y1 - rules.contact) / pitch + 1e-9) + 1
    if y2 - y1 < rules.contact - 1e-9:
        raise LayoutError(f"no room for a contact between {y1:.3f} and {y2:.3f}")
    start = canvas.snap((y1 + y2) / 2 - (count - 1) * pitch / 2)
    for number in range(count):
        canvas.square("Cont", x, start + number * pitch, rules.contact)


# ---------------------------------------------------------------------------
#  Taps and rings
# ---------------------------------------------------------------------------

def tap_strip(canvas, x1, x2, y, kind, net):
    """A contacted tap along x, centred on y: p for substrate, n for a well."""
    rules = canvas.rules
    half  = rules.tap / 2
    canvas.rect("Activ", x1, y - half, x2, y + half)
    canvas.rect("Metal1", x1, y - half, x2, y + half, net)
    contact_row(canvas, x1 + rules.cont_activ, x2 - rules.cont_activ, y)
    if kind == "p":
        over = rules.psd_over
        canvas.rect("pSD", x1 - over, y - half - over, x2 + over, y + half + over)


def ring(canvas, inner, kind, net):
    """Closed contacted tap ring around the box inner; returns its outer box."""
    rules = canvas.rules
    width = rules.tap
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    sides = [(x1 - width, y1 - width, x2 + width, y1),
             (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2),
             (x2, y1, x2 + width, y2)]
    for side in sides:
        canvas.rect("Activ", *side)
        canvas.rect("Metal1", *side, net=net)

    # contacts: full rows top and bottom, columns between them
    edge = rules.cont_activ
    contact_row(canvas, x1 - width + edge, x2 + width - edge, y1 - width / 2)
    contact_row(canvas, x1 - width + edge, x2 + width - edge, y2 + width / 2)
    clear = rules.cont_space + rules.contact / 2
    contact_column(canvas, x1 - width / 2, y1 + clear, y2 - clear)
    contact_column(canvas, x2 + width / 2, y1 + clear, y2 - clear)

    if kind == "p":
        over = rules.psd_over
        outer = (x1 - width - over, y1 - width - over, x2 + width + over, y2 + width + over)
        hole  = (x1 + over, y1 + over, x2 - over, y2 - over)
        canvas.rect("pSD", outer[0], outer[1], outer[2], hole[1])
        canvas.rect("pSD", outer[0], hole[3], outer[2], outer[3])
        canvas.rect("pSD", outer[0], hole[1], hole[0], hole[3])
        canvas.rect("pSD", hole[2], hole[1], outer[2], hole[3])
    return db.DBox(x1 - width, y1 - width, x2 + width, y2 + width)


# ---------------------------------------------------------------------------
#  Terminals, channels and routing
# ---------------------------------------------------------------------------

@dataclass
class Terminal:
    """Where a device net can be picked up by a vertical Metal2 stub."""
    net:   str
    layer: str            # Metal1 or Metal2
    y:     float
    xs:    list           # candidate x positions, best first
    count: int = 1        # stubs wanted, spread along xs
    owner: str = ""


@dataclass
class Channel:
    name:   str
    nets:   list
    bottom: float = 0.0
    spans:  dict = field(default_factory=dict)
    ends:   dict = field(default_factory=dict)

    def pitch(self, rules):
        return rules.pad + rules.space["Metal3"] + 0.1

    def height(self, rules):
        return 2 * 0.5 + rules.pad + (len(self.nets) - 1) * self.pitch(rules)

    def track(self, rules, net):
        if net not in self.nets:
            raise LayoutError(f"channel {self.name} has no track for {net}")
        return self.bottom + 0.5 + rules.pad / 2 + self.nets.index(net) * self.pitch(rules)

    def top(self, rules):
        return self.bottom + self.height(rules)

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))


class Router:
    def __init__(self, canvas):
        self.canvas = canvas

    def stub(self, terminal, channel, metal="Metal2"):
        """Upright wire from a terminal to its track, on Metal2 or, above the tracks, Metal4."""
        canvas, rules = self.canvas, self.canvas.rules
        track = channel.track(rules, terminal.net)
        half  = rules.pad / 2
        first, last = LEVELS.index(terminal.layer), LEVELS.index(metal)
        stack   = list(zip(LEVELS[first:last], LEVELS[first + 1:last + 1]))
        landing = ("Metal2", "Metal3") if metal == "Metal2" else ("Metal3", metal)
        used  = []
        spread = 2.0
        for x in terminal.xs:
            x = canvas.snap(x)
            if any(abs(x - other) < spread for other in used):
                continue
            wire = db.DBox(x - half, min(terminal.y, track) - half, x + half, max(terminal.y, track) + half)
            if not canvas.free(metal, wire, terminal.net) or \
                    not canvas.cut_free(CUTS[landing], x, track, rules.via):
                continue
            # pads of the stack, islands between the ends big enough on their own (Mn.d)
            pads = {name: _square(x, terminal.y, rules.pad if name in (terminal.layer, metal) else rules.area_pad)
                    for name in LEVELS[first:last + 1]}
            if not all(canvas.free(name, pad, terminal.net) for name, pad in pads.items()) or \
                    not all(canvas.cut_free(CUTS[pair], x, terminal.y, rules.via) for pair in stack):
                continue
            for pair in stack:
                canvas.cut(CUTS[pair], x, terminal.y, rules.via)
            for name, pad in pads.items():
                canvas.rect(name, pad.left, pad.bottom, pad.right, pad.top, terminal.net)
            canvas.rect(metal, wire.left, wire.bottom, wire.right, wire.top, terminal.net)
            via(canvas, *landing, x, track, terminal.net, pads=False)
            channel.reach(terminal.net, x)
            used.append(x)
            if len(used) == terminal.count:
                break
        if not used:
            raise LayoutError(f"no free place for a stub of {terminal.owner} {terminal.net} "
                              f"into channel {channel.name}")
        return used

    def riser(self, net, channels, xs):
        """Metal4 line joining the tracks of one net in several channels."""
        canvas, rules = self.canvas, self.canvas.rules
        half   = rules.pad / 2
        tracks = [channel.track(rules, net) for channel in channels]
        for x in xs:
            x = canvas.snap(x)
            wire = db.DBox(x - half, min(tracks) - half, x + half, max(tracks) + half)

            # clear of every other Metal4 shape, its own net's stacks too, to keep Via3 cuts apart
            if not canvas.free("Metal4", wire, None):
                continue
            if not all(canvas.cut_free("Via3", x, track, rules.via) for track in tracks):
                continue
            canvas.rect("Metal4", wire.left, wire.bottom, wire.right, wire.top, net)
            for channel, track in zip(channels, tracks):
                via(canvas, "Metal3", "Metal4", x, track, net, pads=False)
                channel.reach(net, x)
            return x
        raise LayoutError(f"no free place for a riser of {net}")

    def tracks(self, channel):
        canvas, rules = self.canvas, self.canvas.rules
        half = rules.pad / 2
        for net, (low, high) in channel.spans.items():
            low, high = channel.ends.get(net, (low, high))
            if high - low < 2 * rules.pad:
                middle = (low + high) / 2
                low, high = middle - rules.pad, middle + rules.pad
            y = channel.track(rules, net)
            canvas.rect("Metal3", low - half, y - half, high + half, y + half, net)

    def join(self, channels, extents):
        """Metal4 risers between every pair of channels that hold the same net."""
        for net in sorted({net for lane in channels for net in lane.nets}):
            holding = [lane for lane in channels if net in lane.nets]
            if len(holding) < 2:
                continue
            low  = max(extents[lane.name][0] for lane in holding) + 0.5
            high = min(extents[lane.name][1] for lane in holding) - 0.5
            middles = [sum(lane.spans[net]) / 2 for lane in holding if net in lane.spans]
            preferred = sum(middles) / len(middles) if middles else (low + high) / 2
            self.riser(net, holding, around(min(max(preferred, low), high), low, high, 0.1))

    def pins(self, ports, channels, left=()):
        """Ports on Metal3 at the cell edge, each carried there along its own track."""
        canvas, rules = self.canvas, self.canvas.rules
        box  = canvas.cell.dbbox()
        half = rules.pad / 2
        for port in ports:
            lane = next((each for each in channels if port in each.spans), None)
            if lane is None:
                raise LayoutError(f"port {port} reaches no channel")
            low, high = lane.spans[port]
            edge  = box.left if port in left else box.right
            inner = edge + (1.0 if port in left else -1.0)
            lane.ends[port] = (min(low, edge), max(high, edge))
            y = lane.track(rules, port)
            canvas.pin("Metal3", port, db.DBox(min(edge, inner), y - half, max(edge, inner), y + half))


def size(path):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def around(preferred, low, high, step):
    """Positions in a range, nearest to the preferred one first."""
    count = int((high - low) / step + 1e-9) + 1
    found = [low + number * step for number in range(count)]
    return sorted(found, key=lambda x: abs(x - preferred))
