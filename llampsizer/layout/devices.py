# ---------------------------------------------------------------------------
#  devices.py : transistor rows, input device block and MIM capacitors
# ---------------------------------------------------------------------------

import klayout.db as db

from llampsizer.layout import pcells
from llampsizer.layout.draw import LayoutError, Terminal, around, contact_column, contact_row, ring, tap_strip, via

CELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}

# Room left of a device whose source leaves on its own stub
LANE = 0.75


def _shifted(boxes, dx, dy):
    return [box.moved(dx, dy) for box in boxes]


# ---------------------------------------------------------------------------
#  One multi-finger transistor, fingers upright
# ---------------------------------------------------------------------------

class Device:
    """A MOS PCell with a gate strap above, a source strap below and a drain bar on Metal2.

    A drain on the source net (a MOS capacitor) joins the source strap. spaced keeps a
    lane's room free beside a device that needs none, so a matched neighbour sees equal gaps."""

    def __init__(self, canvas, spec, supply, spaced=False):
        self.spec   = spec
        self.cell   = pcells.create(canvas.layout, CELLS[spec.kind], w=pcells.length(spec.w),
                                    l=pcells.length(spec.l), ng=spec.ng)
        activ       = pcells.boxes(self.cell, "Activ")
        self.activ  = max(activ, key=lambda box: box.area())
        self.strips = pcells.boxes(self.cell, "Metal1")
        self.poly   = pcells.boxes(self.cell, "GatPoly")
        self.oxide  = pcells.boxes(self.cell, "ThickGateOx")
        if len(self.strips) != spec.ng + 1 or len(self.poly) != spec.ng or not self.oxide:
            raise LayoutError(f"{spec.name}: the PCell gave {len(self.strips)} strips and "
                              f"{len(self.poly)} gates for ng = {spec.ng}")
        self.lane   = spec.nets["s"] != supply
        self.room   = LANE if self.lane or spaced else 0.0
        self.tied   = spec.nets["d"] == spec.nets["s"]

        rules = canvas.rules
        self.gate_low  = self.activ.top + rules.strip_gap
        self.gate_high = self.gate_low + rules.strip

    # extents against the bottom of the active area
    def below(self):
        return self.activ.bottom - min(box.bottom for box in self.oxide)

    def above(self, rules):
        oxide = max(box.top for box in self.oxide)
        return max(oxide, self.gate_high + rules.tgo_over) - self.activ.bottom

    def width(self):
        return self.activ.width() + self.room

    def place(self, canvas, x, y):
        """x is the left of the footprint, y the bottom of the active area."""
        dx = x + self.room - self.activ.left
        dy = y - self.activ.bottom
        dx, dy = canvas.snap(dx), canvas.snap(dy)
        canvas.place(self.cell, db.DTrans(dx, dy))
        self.activ  = self.activ.moved(dx, dy)
        self.strips = _shifted(self.strips, dx, dy)
        self.poly   = _shifted(self.poly, dx, dy)
        self.oxide  = _shifted(self.oxide, dx, dy)
        self.gate_low  += dy
        self.gate_high += dy

    def oxide_box(self):
        box = db.DBox()
        for each in self.oxide:
            box += each
        return box

    @property
    def source_strips(self):
        return self.strips[0::2]

    @property
    def drain_strips(self):
        return self.strips[1::2]

    def source_bar(self, rules):
        high = self.activ.bottom - rules.strip_gap
        return high - rules.strip, high

    def lane_x(self):
        return self.activ.left - LANE / 2

    def draw(self, canvas, rail_top=None):
        """Straps of one device; rail_top joins the source to a supply rail below."""
        rules = canvas.rules
        nets  = self.spec.nets
        for number, strip in enumerate(self.strips):
            canvas.record("Metal1", strip, nets["s"] if number % 2 == 0 else nets["d"])

        # gate strap: poly bar over the finger ends, contacted to a Metal1 strip
        gate_y    = (self.gate_low + self.gate_high) / 2
        poly_top  = max(box.top for box in self.poly)
        poly_low  = self.poly[0].left
        poly_high = self.poly[-1].right
        canvas.rect("GatPoly", poly_low, poly_top - 0.05, poly_high,
                    gate_y + rules.contact / 2 + rules.cont_poly)
        contact_row(canvas, poly_low + rules.cont_poly, poly_high - rules.cont_poly, gate_y)
        canvas.rect("Metal1", self.strips[0].left, self.gate_low, self.strips[-1].right,
                    self.gate_high, nets["g"])

        # source strap below the fingers
        low, high = self.source_bar(rules)
        joined = self.strips if self.tied else self.source_strips
        left = self.lane_x() - rules.pad / 2 if self.lane else self.strips[0].left
        canvas.rect("Metal1", left, low, joined[-1].right, high, nets["s"])
        for strip in joined:
            canvas.rect("Metal1", strip.left, low, strip.right, strip.bottom + 0.1, nets["s"])
        if rail_top is not None and not self.lane:
            canvas.rect("Metal1", left, rail_top - 0.1, joined[-1].right, low + 0.1, nets["s"])
        if self.tied:
            return

        # drain bar on Metal2 across the drain strips
        self.drain_y = canvas.snap(self.activ.center().y)
        centres = [strip.center().x for strip in self.drain_strips]
        for x in centres:
            via(canvas, "Metal1", "Metal2", x, self.drain_y, nets["d"])
        half = rules.pad / 2
        canvas.rect("Metal2", centres[0] - half, self.drain_y - half, centres[-1] + half,
                    self.drain_y + half, nets["d"])

    def terminals(self, rules):
        nets  = self.spec.nets
        width = self.strips[-1].right - self.strips[0].left
        middle = (self.strips[0].center().x + self.strips[-1].center().x) / 2
        centres = sorted((strip.center().x for strip in self.drain_strips), key=lambda x: abs(x - middle))
        found = []
        if not self.tied:
            found.append(Terminal(nets["d"], "Metal2", self.drain_y, centres, 1 + int(width // 10), self.spec.name))
        gate_xs = around(middle, self.strips[0].center().x, self.strips[-1].center().x, 0.25)
        found.append(Terminal(nets["g"], "Metal1", (self.gate_low + self.gate_high) / 2, gate_xs,
                              1 + int(width // 20), self.spec.name))
        if self.lane:
            low, high = self.source_bar(rules)
            found.append(Terminal(nets["s"], "Metal1", (low + high) / 2, [self.lane_x()], 1, self.spec.name))
        return found


# ---------------------------------------------------------------------------
#  Row of devices on one active baseline
# ---------------------------------------------------------------------------

class Row:
    GAP = 1.0

    def __init__(self, devices):
        self.devices = devices

    def width(self):
        return sum(device.width() for device in self.devices) + self.GAP * (len(self.devices) - 1)

    def below(self):
        return max(device.below() for device in self.devices)

    def above(self, rules):
        return max(device.above(rules) for device in self.devices)

    def place(self, canvas, x, y):
        self.left, self.base = x, y
        for device in self.devices:
            device.place(canvas, x, y)
            x += device.width() + self.GAP
        self.right = x - self.GAP

    def oxide(self, canvas):
        rules = canvas.rules
        box = db.DBox(self.left, self.base - self.below(), self.right, self.base + self.above(rules))
        for device in self.devices:
            box += device.oxide_box()
        return box

    def draw(self, canvas, rail_top=None):
        box = self.oxide(canvas)
        canvas.rect("ThickGateOx", box.left, box.bottom, box.right, box.top)
        for device in self.devices:
            device.draw(canvas, rail_top)
        return box

    def terminals(self, rules):
        return [terminal for device in self.devices for terminal in device.terminals(rules)]


def ordered(items, order):
    """Items with a name, in the given order of names; unnamed ones last."""
    rank = {name: number for number, name in enumerate(order)}
    return sorted(items, key=lambda item: rank.get(item.name, len(order)))


def unique(nets):
    """Nets in their first order, each once."""
    return list(dict.fromkeys(nets))


def device_nets(devices, rail):
    """Drain, gate and source nets of placed devices that need a track, each once;
    a drain tied to its source and a source on the rail need none."""
    nets = []
    for device in devices:
        spec = device.spec
        nets += ([] if device.tied else [spec.nets["d"]]) + [spec.nets["g"]]
        if spec.nets["s"] != rail:
            nets.append(spec.nets["s"])
    return unique(nets)


def substrate_row(canvas, row, ground):
    """Draw an NMOS row with its ptap rail below; returns the rail's lowest edge."""
    rules = canvas.rules
    oxide = row.oxide(canvas)
    bars  = min(device.source_bar(rules)[0] for device in row.devices)
    high  = min(oxide.bottom - rules.tgo_gap, bars - rules.strip_gap)
    rail  = high - rules.tap / 2
    row.draw(canvas, rail_top=high)
    tap_strip(canvas, oxide.left, oxide.right, rail, "p", ground)
    return rail - rules.tap / 2 - rules.psd_over


def well_row(canvas, row, supply):
    """Draw a PMOS row inside its own n-well and ntap ring; returns the ring's outer box."""
    rules = canvas.rules
    oxide = row.oxide(canvas)
    inner = oxide.enlarged(db.DVector(rules.tgo_gap, rules.tgo_gap))
    row.draw(canvas, rail_top=inner.bottom)
    outer = ring(canvas, inner, "n", supply)
    well  = outer.enlarged(db.DVector(rules.nwell_tap, rules.nwell_tap))
    canvas.rect("NWell", well.left, well.bottom, well.right, well.top)
    return outer, well


def ring_foot(ring, net, rules, owner):
    """Stub places along the lower side of a tap ring."""
    xs = around(ring.center().x, ring.left + 1.0, ring.right - 1.0, 0.5)
    return Terminal(net, "Metal1", ring.bottom + rules.tap / 2, xs, 1, owner)


# ---------------------------------------------------------------------------
#  Input transistor: rows of long fingers lying along x, in a ptap ring
# ---------------------------------------------------------------------------

class InputDevice:
    STRAP_PITCH = 5.0
    ROW_GAP     = 0.6

    def __init__(self, canvas, spec, rows):
        if spec.ng % rows:
            raise LayoutError(f"{spec.name}: ng = {spec.ng} does not split into {rows} rows")
        self.spec = spec
        self.rows = rows
        self.cell = pcells.create(canvas.layout, "nmosHV", w=pcells.length(spec.w / rows),
                                  l=pcells.length(spec.l), ng=spec.ng // rows)
        self.activ  = max(pcells.boxes(self.cell, "Activ"), key=lambda box: box.area())
        self.strips = pcells.boxes(self.cell, "Metal1")
        self.poly   = pcells.boxes(self.cell, "GatPoly")
        self.oxide  = pcells.boxes(self.cell, "ThickGateOx")
        if len(self.strips) != spec.ng // rows + 1:
            raise LayoutError(f"{spec.name}: the PCell gave {len(self.strips)} strips")

    def draw(self, canvas, x, y):
        """Fingers start at x; the first row's active area starts at y. Returns the ring's outer box."""
        rules  = canvas.rules
        nets   = self.spec.nets
        finger = self.activ.height()
        across = self.activ.width()
        self.strip_rows, self.gate_rows, oxide = [], [], db.DBox()

        # rows turned by 90 degrees, so the fingers run along x
        for number in range(self.rows):
            base  = y + number * (across + self.ROW_GAP)
            trans = db.DTrans(db.DTrans.R90, db.DVector(canvas.snap(x + self.activ.top),
                                                        canvas.snap(base - self.activ.left)))
            canvas.place(self.cell, trans)
            self.strip_rows.append([box.transformed(trans) for box in self.strips])
            self.gate_rows.append([box.transformed(trans) for box in self.poly])
            for box in self.oxide:
                oxide += box.transformed(trans)
        for strips in self.strip_rows:
            for number, strip in enumerate(strips):
                canvas.record("Metal1", strip, nets["s"] if number % 2 == 0 else nets["d"])

        # gate straps at both ends of every finger
        self.columns = []
        left, right = x, x + finger
        for side in (-1, 1):
            edge   = left if side < 0 else right
            inner  = edge + side * rules.strip_gap
            outer  = inner + side * rules.strip
            middle = (inner + outer) / 2
            poly_end = min(box.left for box in self.gate_rows[0]) if side < 0 else \
                       max(box.right for box in self.gate_rows[0])
            for gates in self.gate_rows:
                low, high = gates[0].bottom, gates[-1].top
                far = middle + side * (rules.contact / 2 + rules.cont_poly)
                canvas.rect("GatPoly", far, low, poly_end - side * 0.05, high)
                contact_column(canvas, middle, low + rules.cont_poly, high - rules.cont_poly)
            low, high = self.gate_rows[0][0].bottom, self.gate_rows[-1][-1].top
            canvas.rect("Metal1", inner, low, outer, high, nets["g"])
            self.columns.append((middle, high))
            oxide += db.DBox(min(inner, outer), low, max(inner, outer), high)

        # thick oxide over the whole device, ring just outside it
        oxide = oxide.enlarged(db.DVector(rules.tgo_over, rules.tgo_over))
        canvas.rect("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
        inner = oxide.enlarged(db.DVector(rules.tgo_gap, rules.tgo_gap))
        self.inner = inner
        outer = ring(canvas, inner, "p", nets["s"])
        self._straps(canvas, x, finger)
        return outer

    def _straps(self, canvas, x, finger):
        """Metal2 straps across every row: sources to the ring, drains up to the routing."""
        rules = canvas.rules
        nets  = self.spec.nets
        half  = rules.pad / 2
        count = max(1, round(finger / self.STRAP_PITCH))
        ring_low  = self.inner.bottom - rules.tap / 2
        ring_high = self.inner.top + rules.tap / 2
        self.sources, self.drains = [], []
        for number in range(count):
            source = canvas.snap(x + (number + 0.25) * finger / count)
            drain  = canvas.snap(x + (number + 0.75) * finger / count)
            self.sources.append(source)
            self.drains.append(drain)

            canvas.rect("Metal2", source - half, ring_low - half, source + half, ring_high + half, nets["s"])
            via(canvas, "Metal1", "Metal2", source, ring_low, nets["s"])
            via(canvas, "Metal1", "Metal2", source, ring_high, nets["s"])
            levels = []
            for strips in self.strip_rows:
                for strip in strips[0::2]:
                    via(canvas, "Metal1", "Metal2", source, strip.center().y, nets["s"])
                for strip in strips[1::2]:
                    via(canvas, "Metal1", "Metal2", drain, strip.center().y, nets["d"])
                    levels.append(strip.center().y)
            canvas.rect("Metal2", drain - half, min(levels) - half, drain + half, max(levels) + half, nets["d"])
        self.drain_top = max(levels)

    def terminals(self, rules):
        nets = self.spec.nets
        found = [Terminal(nets["d"], "Metal2", self.drain_top, [x], 1, self.spec.name) for x in self.drains]
        middle = self.sources[len(self.sources) // 2]
        found.append(Terminal(nets["s"], "Metal2", self.inner.top + rules.tap / 2, [middle], 1, self.spec.name))
        for x, high in self.columns:
            found.append(Terminal(nets["g"], "Metal1", high - rules.pad / 2 - 0.05, [x], 1, self.spec.name))
        return found


# ---------------------------------------------------------------------------
#  MIM capacitor with its plates brought to two tracks
# ---------------------------------------------------------------------------

class Capacitor:
    def __init__(self, canvas, spec):
        self.spec = spec
        self.cell = pcells.create(canvas.layout, "cmim", w=pcells.length(spec.w), l=pcells.length(spec.l))
        self.bottom = pcells.boxes(self.cell, "Metal5")[0]
        self.top    = pcells.boxes(self.cell, "TopMetal1")[0]

    def width(self):
        return self.bottom.width()

    def height(self):
        return self.bottom.height()

    def place(self, canvas, x, y):
        """x, y is the lower left corner of the bottom plate."""
        dx, dy = canvas.snap(x - self.bottom.left), canvas.snap(y - self.bottom.bottom)
        canvas.place(self.cell, db.DTrans(dx, dy))
        self.bottom, self.top = self.bottom.moved(dx, dy), self.top.moved(dx, dy)
        canvas.record("Metal5", self.bottom, self.spec.minus)
        canvas.record("TopMetal1", self.top, self.spec.plus)

    def connect(self, canvas, channel):
        """Top plate and bottom plate each stacked down to their channel tracks."""
        rules = canvas.rules
        plus, minus = self.spec.plus, self.spec.minus

        # top plate: TopMetal1 strap, TopVia1, Metal5 island, then down to Metal3
        x = canvas.snap(self.top.center().x)
        y = channel.track(rules, plus)
        reach = rules.topvia / 2 + rules.topvia_tm1
        half  = max(self.top.width(), rules.tm1_width) / 2
        canvas.rect("TopMetal1", x - half, self.top.top - 0.1, x + half, y + reach, plus)
        canvas.square("TopVia1", x, y, rules.topvia)
        self._stack(canvas, x, y, rules.topvia_island, plus)
        channel.reach(plus, x)

        # bottom plate: Metal5 strap from its upper edge
        x = canvas.snap(self.bottom.left + rules.area_pad)
        y = channel.track(rules, minus)
        half = rules.area_pad / 2
        canvas.rect("Metal5", x - half, self.bottom.top - 0.1, x + half, y + half, minus)
        self._stack(canvas, x, y, rules.area_pad, minus)
        channel.reach(minus, x)

    def _stack(self, canvas, x, y, island, net):
        rules = canvas.rules
        canvas.square("Metal5", x, y, island, net)
        canvas.cut("Via4", x, y, rules.via)
        canvas.square("Metal4", x, y, rules.area_pad, net)
        canvas.cut("Via3", x, y, rules.via)
        canvas.square("Metal3", x, y, rules.area_pad, net)
