# ---------------------------------------------------------------------------
#  checks.py : the project's own checks
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from llampsizer.kit import KitError
from llampsizer.layout import pcells
from llampsizer.layout.draw import LayoutError
from llampsizer.layout.circuit import read_ports

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
STACK  = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
          "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
FEOL   = ("Activ", "GatPoly", "pSD", "Cont", "Metal1")

# Probe offset just outside a gate edge, in database units
STEP = 2


class CheckError(Exception):
    """A check that cannot run; never read as a pass."""


# ---------------------------------------------------------------------------
#  Reading
# ---------------------------------------------------------------------------

def _load(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{path} holds no cell {cell}")
    return layout, top


def _index(layout, name, purpose="drawing", required=True):
    index = layout.find_layer(*pcells.layer_of(name, purpose))
    if index is None and required:
        raise CheckError(f"the layout has no {name}.{purpose} layer")
    return index


def _ports(netlist, cell):
    try:
        return read_ports(netlist, cell)
    except LayoutError as error:
        raise CheckError(str(error)) from None


def _where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f})"


def _region(layout, top, name, purpose="drawing", required=False):
    """Every shape of a layer under the top cell; empty where an optional layer is absent."""
    index = _index(layout, name, purpose, required)
    return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()


def _holds(region, point):
    """Whether a polygon of the region has the point inside or on its edge."""
    near = region.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    return any(polygon.inside(point) for polygon in near.each())


# ---------------------------------------------------------------------------
#  (a) Port labels
# ---------------------------------------------------------------------------

def labels(gds, netlist="netlist/preamp.spice", cell="preamp"):
    """Every port of the schematic as a text on metal over a pin shape, in the top cell."""
    ports = _ports(netlist, cell)
    layout, top = _load(gds, cell)

    found = {}
    for metal in METALS:
        text = _index(layout, metal, "text", required=False)
        if text is None:
            continue
        pin   = _index(layout, metal, "pin", required=False)
        pins  = db.Region(top.shapes(pin)) if pin is not None else db.Region()
        drawn = _index(layout, metal, required=False)
        metal_region = db.Region(top.begin_shapes_rec(drawn)) if drawn is not None else db.Region()
        for shape in top.shapes(text).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((metal, shape.text_pos, pins, metal_region))
    if not found:
        raise CheckError(f"{gds} has no text on any metal text layer")

    faults = []
    for port in ports:
        if port not in found:
            faults.append(f"port {port} has no label on metal")
            continue
        placed = any(_holds(pins, point) and _holds(metal_region, point)
                     for _, point, pins, metal_region in found[port])
        if not placed:
            metal, point, _, _ = found[port][0]
            faults.append(f"label {port} at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) "
                          f"is on no {metal} pin shape over {metal}")
    return faults


# ---------------------------------------------------------------------------
#  Connectivity of a flattened copy
# ---------------------------------------------------------------------------

class Extraction:
    """Nets of the flattened top cell, named by the metal labels."""

    def __init__(self, gds, cell):
        layout, top = _load(gds, cell)
        for name in FEOL:
            _index(layout, name)
        top.flatten(True)
        self.dbu = layout.dbu

        def flat(name):
            return _region(layout, top, name)

        self.activ = flat("Activ").merged()
        self.poly  = flat("GatPoly").merged()
        self.psd   = flat("pSD").merged()
        self.nwell = flat("NWell").merged()
        self.cont  = flat("Cont").merged()
        self.metal1 = flat("Metal1").merged()
        self.field  = (self.poly - self.activ).merged()
        self.gates  = (self.poly & self.activ) - self.nwell
        self.all_gates = self.poly & self.activ
        self.diffusion = self.activ - self.poly - self.psd - self.nwell
        self.ptap = (self.activ & self.psd) - self.nwell

        # netlist: diffusion and poly through the contact and metal stack
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for name in STACK:
            index = _index(layout, name, required=False)
            if index is not None:
                layers[name] = l2n.make_layer(index, name)
        poly = l2n.make_layer(_index(layout, "GatPoly"), "poly")
        activ = l2n.make_layer(_index(layout, "Activ"), "activ")
        psd = l2n.make_layer(_index(layout, "pSD"), "psd")
        nwell_index = _index(layout, "NWell", required=False)
        nwell = l2n.make_layer(nwell_index, "nwell") if nwell_index is not None else l2n.make_layer("nwell")
        self.sd_layer = activ - poly - psd - nwell
        self.tap_layer = (activ & psd) - nwell
        l2n.register(self.sd_layer, "sd")
        l2n.register(self.tap_layer, "tap")
        self.poly_layer = poly

        for layer in (poly, self.sd_layer, self.tap_layer):
            l2n.connect(layer)
            l2n.connect(layer, layers["Cont"])
        for name in layers:
            l2n.connect(layers[name])
        for lower, upper in zip(STACK, STACK[1:]):
            if lower in layers and upper in layers:
                l2n.connect(layers[lower], layers[upper])
        for metal in METALS:
            text = _index(layout, metal, "text", required=False)
            if text is not None and metal in layers:
                l2n.connect(layers[metal], l2n.make_text_layer(text, f"{metal}_text"))
        l2n.extract_netlist()
        self.l2n = l2n

    def net(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        return net.name.split(",") if net is not None and net.name else []

    def net_id(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        return None if net is None else (net.cluster_id, net.name)

    def input_gates(self, gate):
        """NMOS gates whose poly reaches the label of the gate net."""
        found = db.Region()
        for polygon in self.gates.each():
            if gate in self.net(self.poly_layer, polygon.bbox().center()):
                found.insert(polygon)
        return found

    def sides(self, polygon):
        """Probe points in the diffusion on either side of a gate."""
        box = polygon.bbox()
        centre = box.center()
        pairs = [(db.Point(box.left - STEP, centre.y), db.Point(box.right + STEP, centre.y)),
                 (db.Point(centre.x, box.bottom - STEP), db.Point(centre.x, box.top + STEP))]
        for first, second in pairs:
            hits = [not self.diffusion.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
                    for point in (first, second)]
            if all(hits):
                return first, second
        return None

    def rings(self, gates):
        """Tap polygons with a hole that holds every given gate; each as (ring, hole)."""
        found = []
        for polygon in self.ptap.each():
            for number in range(polygon.holes()):
                hole = db.Region(db.Polygon([point for point in polygon.each_point_hole(number)]))
                if (gates - hole).is_empty():
                    found.append((db.Region(polygon), hole))
        return found


# ---------------------------------------------------------------------------
#  (b) Guard ring around the input device
# ---------------------------------------------------------------------------

def guard_ring(gds, cell="preamp", ground="VSS", gate="IN"):
    """A closed ptap ring on the ground label round every input gate, holding no other gate."""
    found = Extraction(gds, cell)
    inputs = found.input_gates(gate)
    if inputs.is_empty():
        return [f"no NMOS gate is joined to the {gate} label, so the input device is not found"]

    rings = found.rings(inputs)
    if not rings:
        return [f"the guard ring around the input device is open "
                f"(no closed ptap ring surrounds its {inputs.count()} gates)"]

    faults = []
    ring, hole = min(rings, key=lambda pair: pair[1].area())
    place = _where(ring.bbox(), found.dbu)
    contacts = ring & found.cont
    if contacts.is_empty():
        faults.append(f"the guard ring at {place} carries no contact")
    bare = ring - found.metal1
    if not bare.is_empty():
        faults.append(f"the guard ring is not covered by Metal1 at {_where(bare.bbox(), found.dbu)}")

    # net probed at a contact, because a corner of the ring's box need not lie on the ring
    if not contacts.is_empty():
        names = found.net(found.tap_layer, next(contacts.each()).bbox().center())
        if ground not in names:
            faults.append(f"the guard ring at {place} is on {names or 'no labelled net'}, not {ground}")
    strangers = found.all_gates.interacting(hole) - inputs
    for polygon in strangers.each():
        faults.append(f"the guard ring holds another device's gate at {_where(polygon.bbox(), found.dbu)}")
    return faults


# ---------------------------------------------------------------------------
#  (c) Straps of the input device
# ---------------------------------------------------------------------------

def straps(gds, cell="preamp", ground="VSS", gate="IN"):
    """Every input finger strapped by metal to the gate net, the ground and one common drain."""
    found = Extraction(gds, cell)
    inputs = found.input_gates(gate)
    if inputs.is_empty():
        return [f"no NMOS gate is joined to the {gate} label, so the input device is not found"]

    # fingers: gates on the input net, and any other NMOS gate inside its guard ring
    fingers = inputs.dup()
    for _, hole in found.rings(inputs):
        fingers += found.gates.interacting(hole)
    fingers.merge()

    # connectivity only, so a strip that reaches its net through a farther strap passes
    faults, drains = [], {}
    for polygon in fingers.each():
        place = f"input finger at {_where(polygon.bbox(), found.dbu)}"
        if gate not in found.net(found.poly_layer, polygon.bbox().center()):
            faults.append(f"{place}: gate not joined to {gate}")
        faults.extend(f"{place}: gate strap missing at the {end} end" for end in _bare_ends(found, polygon))
        sides = found.sides(polygon)
        if sides is None:
            faults.append(f"{place}: no diffusion on both sides")
            continue
        nets = [found.net_id(found.sd_layer, point) for point in sides]
        grounded = [net for net in nets if net is not None and ground in net[1].split(",")]
        if not grounded:
            faults.append(f"{place}: source not joined to {ground}")
            continue
        other = nets[1] if nets[0] in grounded else nets[0]
        drains.setdefault(other, []).append(place)

    if drains:
        common = max(drains, key=lambda net: len(drains[net]))
        if common is None:
            faults.append("the input device's drains are on no net")
        for net, places in drains.items():
            if net != common:
                faults.extend(f"{place}: drain not joined to the other fingers' drain" for place in places)
    return faults


def _bare_ends(found, polygon):
    """Ends of a finger whose own poly beyond the active area reaches no contact.

    The poly outside the active area is taken alone, because a comb joined
    at both ends would otherwise reach the far contacts through the other
    fingers' gates, as LVS does."""
    sides = found.sides(polygon)
    box = polygon.bbox()
    if sides is not None and sides[0].x == sides[1].x:
        ends = {"left":   db.Box(box.left - STEP, box.bottom, box.left - 1, box.top),
                "right":  db.Box(box.right + 1, box.bottom, box.right + STEP, box.top)}
    else:
        ends = {"bottom": db.Box(box.left, box.bottom - STEP, box.right, box.bottom - 1),
                "top":    db.Box(box.left, box.top + 1, box.right, box.top + STEP)}
    bare = []
    for end, probe in ends.items():
        poly = found.field.interacting(db.Region(probe))
        if (poly & found.cont).is_empty():
            bare.append(end)
    return bare


# ---------------------------------------------------------------------------
#  (d) Substrate ties within the kit's latch-up distance
# ---------------------------------------------------------------------------
# The kit's rule LU.b bounds the distance from each part of N+ active in the
# p-well to a pSD tie. The kit's KLayout deck flags an N+ active polygon only
# when no part of it lies within that distance of a ptap, so a wide device
# whose far end is out of reach passes there; this check measures each part.

# Corners of the disc that stands for the distance; its vertices lie on the
# circle, rounded to the database unit, so the disc falls short of the true
# one by at most d (1 - cos(pi / N)), 1.5 nm at 20 um
DISC_CORNERS = 256
# Resolution of the reported distance, um
RESOLUTION = 0.005


def _disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_CORNERS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_CORNERS)))
                       for k in range(DISC_CORNERS)])


def _covers(ties, part, distance, dbu):
    """Whether every point of the part lies within the distance of a tie."""
    near = ties.interacting(db.Region(part.bbox().enlarged(math.ceil(distance / dbu))))
    return (part - near.minkowski_sum(_disc(distance / dbu))).is_empty()


def _farthest(part, ties, low, dbu):
    """Greatest distance from a point of the part to the nearest tie, in um;
    the part is known to reach past low."""
    box = part.bbox()
    high = low + math.hypot(box.width(), box.height()) * dbu
    while not _covers(ties, part, high, dbu):
        low, high = high, 2 * high
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if _covers(ties, part, middle, dbu):
            high = middle
        else:
            low = middle
    return high


def latchup(gds, cell="preamp", limit=None):
    """Each part of N+ active outside NWell within the limit (by default the
    kit's LU.b distance) of a contacted ptap outside NWell."""
    bound = "LU.b's" if limit is None else "the given"
    limit = pcells.rule("LU_b") if limit is None else limit
    layout, top = _load(gds, cell)
    dbu = layout.dbu

    activ, psd, cont = (_region(layout, top, name, required=True) for name in ("Activ", "pSD", "Cont"))
    nwell = _region(layout, top, "NWell")
    block = _region(layout, top, "nSD", "block")
    nactive = (activ - psd - block - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    if nactive.is_empty():
        raise CheckError(f"{gds} holds no N+ active outside NWell in {cell}, so there is nothing to measure")
    if ties.is_empty():
        return [f"no contacted ptap in the cell, so none of its {nactive.count()} N+ active parts is tied"]

    far = (nactive - ties.minkowski_sum(_disc(limit / dbu))).merged()
    faults = []
    for part in sorted(far.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        distance = _farthest(db.Region(part), ties, limit, dbu)
        faults.append(f"N+ active at {_where(part.bbox(), dbu)} lies up to {distance:.3f} um from the "
                      f"nearest substrate tie, over {bound} {limit:g} um")
    return faults


# ---------------------------------------------------------------------------
#  All layout checks of one cell
# ---------------------------------------------------------------------------

LAYOUT_CHECKS = ("labels", "guard_ring", "straps", "latchup")


def layout_faults(gds, netlist="netlist/preamp.spice", cell="preamp", ground="VSS", gate="IN",
                  only=LAYOUT_CHECKS):
    run = {"labels":     lambda: labels(gds, netlist, cell),
           "guard_ring": lambda: guard_ring(gds, cell, ground, gate),
           "straps":     lambda: straps(gds, cell, ground, gate),
           "latchup":    lambda: latchup(gds, cell)}
    return {name: run[name]() for name in only}


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m llampsizer.checks",
                                     description="layout checks of one cell: "
                                                 "exit 0 when clean, 1 on faults, 2 when a check cannot run")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="schematic of the cell's ports (default netlist/CELL.spice)")
    parser.add_argument("--cell", default="preamp")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--gate", default="IN", help="net on the input device's gate")
    parser.add_argument("--only", action="append", choices=LAYOUT_CHECKS,
                        help="one check; may be repeated (default every check)")
    args = parser.parse_args(argv)
    netlist = args.netlist or f"netlist/{args.cell}.spice"

    faulty = False
    for name in args.only or LAYOUT_CHECKS:
        try:
            faults = layout_faults(args.gds, netlist, args.cell, args.ground, args.gate, only=(name,))[name]
        except (CheckError, KitError, OSError) as error:
            print(f"{name}: cannot run: {error}", file=sys.stderr)
            return 2
        for fault in faults:
            print(f"{name}: {fault}")
        faulty = faulty or bool(faults)
    return 1 if faulty else 0


if __name__ == "__main__":
    sys.exit(main())
