# ---------------------------------------------------------------------------
#  circuit.py : subcircuits read for drawing, checked against the sizes
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from llampsizer import channel
from llampsizer.layout.draw import LayoutError

KINDS    = {model: kind for kind, model in channel.MODELS.items()}
CAP      = "cap_cmim"
RESISTOR = "rppd"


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
class Res:
    name:  str
    plus:  str
    minus: str
    body:  str
    w:     float
    l:     float


@dataclass
class Circuit:
    name:  str
    ports: list
    mos:   list
    caps:  list
    res:   list = field(default_factory=list)


# ---------------------------------------------------------------------------
#  Reading
# ---------------------------------------------------------------------------

def _length(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n|m)?", text)
    if not match:
        raise LayoutError(f"{where}: cannot read the value {text!r}")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def _lines(path):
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
    return lines


def read_ports(path, name):
    """Ports of one subcircuit, in their order."""
    path = Path(path)
    for line in _lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return words[2:]
    raise LayoutError(f"{path} holds no subcircuit {name}")


def read_netlist(path, name):
    path = Path(path)
    ports, body = None, []
    for line in _lines(path):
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

    circuit = Circuit(name, ports, [], [])
    for words in body:
        label = words[0]
        if not label.upper().startswith("X"):
            raise LayoutError(f"{path}: {label} is not a subcircuit call")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain  = [word for word in words[1:] if "=" not in word]
        device = label[1:]
        where  = f"{path}: {label}"
        try:
            w, l = _length(params["w"], where), _length(params["l"], where)
            if len(plain) == 5 and plain[4] in KINDS:
                # m kit devices in parallel are drawn as one device of m times the fingers
                nets   = dict(zip("dgsb", plain[:4]))
                copies = int(params.get("m", "1"))
                circuit.mos.append(Mos(device, KINDS[plain[4]], nets, w * copies, l,
                                       int(params.get("ng", "1")) * copies))
            elif len(plain) == 3 and plain[2] == CAP:
                circuit.caps.append(Cap(device, plain[0], plain[1], w, l))
            elif len(plain) == 4 and plain[3] == RESISTOR:
                if any(key in params for key in ("b", "m")):
                    raise LayoutError(f"{where}: the layout draws a resistor from its w and l alone")
                circuit.res.append(Res(device, plain[0], plain[1], plain[2], w, l))
            else:
                raise LayoutError(f"{where}: the layout draws no {' '.join(plain[len(plain) - 1:])}")
        except KeyError as error:
            raise LayoutError(f"{where}: missing {error}") from None
    return circuit


# ---------------------------------------------------------------------------
#  Sizes
# ---------------------------------------------------------------------------

def apply_sizes(circuit, sizes):
    """Sizes come from the TOML file; a netlist that disagrees is stale."""
    table = channel.load(sizes, circuit.name)
    groups = [(circuit.mos, table.mos), (circuit.caps, table.cap), (circuit.res, table.res or {})]
    for items, entries in groups:
        for item in items:
            entry = entries.get(item.name)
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


def load(sizes, netlist, name):
    return apply_sizes(read_netlist(netlist, name), sizes)
