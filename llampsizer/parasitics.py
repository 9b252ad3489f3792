# ---------------------------------------------------------------------------
#  parasitics.py : exact reduction of an extracted resistor network
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

GROUND = "0"


class ParasiticsError(ValueError):
    pass


# ---------------------------------------------------------------------------
#  Reading
# ---------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE value with an optional scale suffix."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            head, factor = lowered[:-len(suffix)], SCALE[suffix]
            break
    else:
        head, factor = lowered, 1.0
    try:
        value = float(head) * factor
    except ValueError:
        raise ParasiticsError(f"not a value: {text}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ParasiticsError(f"not a finite value: {text}")
    return value


@dataclass
class Subcircuit:
    name:      str
    ports:     list
    header:    list = field(default_factory=list)   # comments before .subckt
    resistors: list = field(default_factory=list)   # (name, a, b, ohms)
    others:    list = field(default_factory=list)   # every other line, as read
    elements:  list = field(default_factory=list)   # nodes of each device and capacitor

    @property
    def terminals(self):
        return {node for nodes in self.elements for node in nodes}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ParasiticsError("a continuation line opens the file")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device_nodes(words):
    """Nodes of an element line: every word after the name up to the model
    or subcircuit name, which is the last word that is no parameter."""
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) < 4:
            raise ParasiticsError(f"a capacitor needs two nodes and a value: {' '.join(words)}")
        number(words[3])
        return words[1:3]
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if kind != "x" or len(plain) < 3:
        raise ParasiticsError(f"element not read: {' '.join(words)}")
    return words[1:plain[-1]]


def read(path):
    """The one subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such file")
    found, header, current = [], [], None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if current is None:
            if keyword == ".subckt":
                if len(words) < 2:
                    raise ParasiticsError(f"{path}: .subckt without a name")
                current = Subcircuit(words[1], words[2:], header)
            elif keyword.startswith("*"):
                header.append(line)
            else:
                raise ParasiticsError(f"{path}: outside a subcircuit: {line}")
            continue
        if keyword == ".ends":
            found.append(current)
            current, header = None, []
            continue
        if keyword.startswith("*"):
            current.others.append(line)
            continue
        if keyword.startswith("."):
            raise ParasiticsError(f"{path}: {words[0]} inside {current.name}")
        if keyword.startswith("r"):
            if len(words) != 4:
                raise ParasiticsError(f"{path}: a resistor needs two nodes and a value: {line}")
            ohms = number(words[3])
            if ohms <= 0:
                raise ParasiticsError(f"{path}: resistance {words[3]} is not positive: {line}")
            current.resistors.append((words[0], words[1], words[2], ohms))
            continue
        current.elements.append(device_nodes(words))
        current.others.append(line)
    if current is not None:
        raise ParasiticsError(f"{path}: {current.name} has no .ends")
    if len(found) != 1:
        raise ParasiticsError(f"{path}: {len(found)} subcircuits, one expected")
    return found[0]


# ---------------------------------------------------------------------------
#  Reduction
# ---------------------------------------------------------------------------

def conductances(resistors):
    """Node to node conductance, parallel resistors merged and loops dropped."""
    graph = {}
    for _, a, b, ohms in resistors:
        if a == b:
            continue
        graph.setdefault(a, {})
        graph.setdefault(b, {})
        graph[a][b] = graph[a].get(b, 0.0) + 1.0 / ohms
        graph[b][a] = graph[a][b]
    return graph


def links(subcircuit, graph):
    """Pairs of nodes that share an entry of the circuit matrix: a resistor,
    a capacitor, or two terminals of one device."""
    linked = {node: set(graph[node]) for node in graph}
    for nodes in subcircuit.elements:
        for first in nodes:
            for second in nodes:
                if first != second:
                    linked.setdefault(first, set()).add(second)
    return linked


def growth(linked, node):
    """Matrix entries added less entries removed by eliminating a node."""
    neighbours = list(linked[node])
    added = sum(1 for index, first in enumerate(neighbours) for second in neighbours[index + 1:]
                if second not in linked[first])
    return added - len(neighbours)


def eliminate(graph, linked, node):
    """Star-mesh transform: the node's conductances to its neighbours become
    conductances between each pair of them, g_ij = g_i g_j / sum(g)."""
    star = graph.pop(node)
    total = sum(star.values())
    neighbours = list(star)
    for first in neighbours:
        del graph[first][node]
        linked[first].discard(node)
    del linked[node]
    for index, first in enumerate(neighbours):
        for second in neighbours[index + 1:]:
            added = star[first] * star[second] / total
            graph[first][second] = graph[first].get(second, 0.0) + added
            graph[second][first] = graph[first][second]
            linked[first].add(second)
            linked[second].add(first)


def inner_nodes(subcircuit, graph):
    """Nodes that only resistors touch: not a port, not ground, no device
    terminal and no capacitor."""
    kept = set(subcircuit.ports) | subcircuit.terminals | {GROUND}
    return {node for node in graph if node not in kept}


def reduce(subcircuit):
    """Eliminate resistor-only inner nodes in minimum-degree order while the
    count of matrix entries does not grow. Returns the conductance graph and
    the count of nodes eliminated."""
    graph = conductances(subcircuit.resistors)
    linked = links(subcircuit, graph)
    candidates = inner_nodes(subcircuit, graph)
    eliminated = 0
    while candidates:
        order = sorted(candidates, key=lambda node: (len(graph[node]), node))
        chosen = next((node for node in order if growth(linked, node) <= 0), None)
        if chosen is None:
            break
        eliminate(graph, linked, chosen)
        candidates.discard(chosen)
        eliminated += 1
    return graph, eliminated


# ---------------------------------------------------------------------------
#  Writing
# ---------------------------------------------------------------------------

def edges(graph):
    seen = []
    for first in sorted(graph):
        for second in sorted(graph[first]):
            if first < second:
                seen.append((first, second, 1.0 / graph[first][second]))
    return seen


def render(subcircuit, graph, note):
    lines = [*subcircuit.header, f"* {note}",
             f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    lines += [line for line in subcircuit.others]
    lines += [f"Rr{index} {first} {second} {ohms:.12g}"
              for index, (first, second, ohms) in enumerate(edges(graph))]
    lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines) + "\n"


def reduce_file(source, target):
    subcircuit = read(source)
    graph, eliminated = reduce(subcircuit)
    before = len(subcircuit.resistors)
    after = len(edges(graph))
    note = (f"resistor network reduced by llampsizer.parasitics from {Path(source).name}: "
            f"{before} resistors to {after}, {eliminated} inner nodes eliminated")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(render(subcircuit, graph, note))
    return before, after, eliminated


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m llampsizer.parasitics",
                                     description="exact reduction of an extracted RC netlist")
    parser.add_argument("source", help="extracted subcircuit, as signoff extract writes it")
    parser.add_argument("target", help="reduced subcircuit to write")
    args = parser.parse_args(argv)
    try:
        before, after, eliminated = reduce_file(args.source, args.target)
    except ParasiticsError as error:
        sys.exit(f"parasitics: {error}")
    print(f"{args.target}: {before} resistors to {after}, {eliminated} inner nodes eliminated")


if __name__ == "__main__":
    main()
