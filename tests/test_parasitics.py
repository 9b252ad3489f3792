# ---------------------------------------------------------------------------
#  test_parasitics.py : exact reduction of an extracted resistor network
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from llampsizer import parasitics


def write(tmp_path, body, ports="A B C", name="cell"):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* {name}, extracted by Magic\n.subckt {name} {ports}\n{body}\n.ends {name}\n")
    return path


def reduced(tmp_path, body, ports="A B C"):
    source = write(tmp_path, body, ports)
    target = tmp_path / "reduced.spice"
    counts = parasitics.reduce_file(source, target)
    return counts, target.read_text(), parasitics.read(target)


def resistance(subcircuit, first, second):
    """Resistance between two nodes of a subcircuit's resistors, from the
    pseudo-inverse of the conductance Laplacian."""
    graph = parasitics.conductances(subcircuit.resistors)
    nodes = sorted(graph)
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for node, row in graph.items():
        for other, value in row.items():
            laplacian[index[node], index[other]] -= value
            laplacian[index[node], index[node]] += value
    inverse = np.linalg.pinv(laplacian)
    a, b = index[first], index[second]
    return inverse[a, a] + inverse[b, b] - 2 * inverse[a, b]


# ---------------------------------------------------------------------------
#  Eliminations worked by hand
# ---------------------------------------------------------------------------

def test_a_chain_becomes_one_resistor(tmp_path):
    (before, after, eliminated), text, cell = reduced(
        tmp_path, "R1 A n1 100\nR2 n1 n2 200\nR3 n2 B 300", ports="A B")
    assert (before, after, eliminated) == (3, 1, 2)
    assert [(a, b) for _, a, b, _ in cell.resistors] == [("A", "B")]
    assert cell.resistors[0][3] == pytest.approx(600.0)
    assert "n1" not in text and "n2" not in text


def test_a_star_becomes_a_triangle(tmp_path):
    # Y to delta: R_AB = (Ra Rb + Rb Rc + Rc Ra) / Rc and so on
    (_, after, eliminated), _, cell = reduced(tmp_path, "R1 A c 10\nR2 B c 20\nR3 C c 30")
    assert (after, eliminated) == (3, 1)
    found = {tuple(sorted((a, b))): ohms for _, a, b, ohms in cell.resistors}
    assert found[("A", "B")] == pytest.approx(1100 / 30)
    assert found[("B", "C")] == pytest.approx(1100 / 10)
    assert found[("A", "C")] == pytest.approx(1100 / 20)


def test_parallel_resistors_merge(tmp_path):
    (_, after, _), _, cell = reduced(tmp_path, "R1 A B 100\nR2 B A 300\nR3 A A 5", ports="A B")
    assert after == 1
    assert cell.resistors[0][3] == pytest.approx(75.0)


# ---------------------------------------------------------------------------
#  Nodes that must stay
# ---------------------------------------------------------------------------

def test_a_node_with_a_capacitor_stays(tmp_path):
    (before, after, eliminated), text, cell = reduced(
        tmp_path, "R1 A m 100\nR2 m B 200\nC1 m 0 1e-15", ports="A B")
    assert (before, after, eliminated) == (2, 2, 0)
    assert "C1 m 0 1e-15" in text
    assert resistance(cell, "A", "B") == pytest.approx(300.0)


def test_a_device_terminal_stays(tmp_path):
    body = ("R1 A m 100\nR2 m d 200\n"
            "X1 d B C C sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0")
    (before, after, eliminated), text, cell = reduced(tmp_path, body)
    # m is inner and goes; d is a drain and stays
    assert (before, after, eliminated) == (2, 1, 1)
    assert [tuple(sorted((a, b))) for _, a, b, _ in cell.resistors] == [("A", "d")]
    assert cell.resistors[0][3] == pytest.approx(300.0)
    assert "X1 d B C C sg13_hv_nmos" in text


def test_a_port_stays_and_every_other_line_is_kept(tmp_path):
    body = ("R1 A n 10\nR2 n B 10\nC1 A B 2e-15\n"
            "X2 B C 0 rppd l=9.05u w=0.5u b=1 ps=0.18u postsim=1\nRfloat0 f 0 1e15\nC2 f A 1e-15")
    _, text, cell = reduced(tmp_path, body)
    assert cell.ports == ["A", "B", "C"]
    for line in ("C1 A B 2e-15", "X2 B C 0 rppd l=9.05u w=0.5u b=1 ps=0.18u postsim=1",
                 "C2 f A 1e-15"):
        assert line in text
    # the floating node holds a capacitor, so its resistor to ground stays
    assert resistance(cell, "f", "0") == pytest.approx(1e15)


def test_a_node_whose_elimination_adds_entries_stays(tmp_path):
    # four unlinked neighbours: six new entries for four removed
    body = "R1 A c 10\nR2 B c 10\nR3 C c 10\nR4 D c 10"
    (_, after, eliminated), _, _ = reduced(tmp_path, body, ports="A B C D")
    assert (after, eliminated) == (4, 0)
    # the same star with its neighbours already linked by capacitors adds none
    linked = body + "\nC1 A B 1f\nC2 A C 1f\nC3 A D 1f\nC4 B C 1f\nC5 B D 1f\nC6 C D 1f"
    (_, after, eliminated), _, cell = reduced(tmp_path, linked, ports="A B C D")
    assert (after, eliminated) == (6, 1)
    assert resistance(cell, "A", "B") == pytest.approx(20.0)


def test_reduction_keeps_every_resistance_between_kept_nodes(tmp_path):
    # a ladder of inner nodes between three ports, with one inner node held
    # by a capacitor
    body = "\n".join(["R1 A n1 3", "R2 n1 n2 5", "R3 n2 B 7", "R4 n1 m 11", "R5 m n2 13",
                      "R6 m C 17", "R7 n2 n3 19", "R8 n3 C 23", "C1 m 0 1f"])
    source = write(tmp_path, body)
    before = parasitics.read(source)
    _, _, after = reduced(tmp_path, body)
    assert len(after.resistors) < len(before.resistors)
    for first, second in (("A", "B"), ("A", "C"), ("B", "C"), ("A", "m"), ("m", "C")):
        assert resistance(after, first, second) == pytest.approx(resistance(before, first, second),
                                                                rel=1e-9)


# ---------------------------------------------------------------------------
#  Garbled netlists
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("body", ["R1 A B", "R1 A B ten", "R1 A B -5", "R1 A B 0", "R1 A B nan",
                                  "M1 A B C C nmos", "C1 A 1f", ".include other.spice",
                                  "X1 w=1u", "X1 A"])
def test_garbled_elements_fail(tmp_path, body):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.read(write(tmp_path, body))


def test_garbled_files_fail(tmp_path):
    cases = {"open": "* cell\n.subckt cell A B\nR1 A B 10\n",
             "outside": "R1 A B 10\n.subckt cell A B\n.ends cell\n",
             "two": ".subckt one A\n.ends one\n.subckt two A\n.ends two\n",
             "none": "* nothing here\n",
             "continuation": "+ A B\n.subckt cell A B\n.ends cell\n"}
    for name, text in cases.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        with pytest.raises(parasitics.ParasiticsError):
            parasitics.read(path)
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.read(tmp_path / "missing.spice")


def test_values_with_scale_suffixes():
    assert parasitics.number("1.5k") == pytest.approx(1500.0)
    assert parasitics.number("2meg") == pytest.approx(2e6)
    assert parasitics.number("3m") == pytest.approx(3e-3)
    assert parasitics.number("4e15") == pytest.approx(4e15)
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.number("4x")


def test_command_writes_the_reduced_file_and_fails_on_a_garbled_one(tmp_path, capsys):
    source = write(tmp_path, "R1 A n 10\nR2 n B 20", ports="A B")
    parasitics.main([str(source), str(tmp_path / "out" / "cell.spice")])
    assert "2 resistors to 1" in capsys.readouterr().out
    assert parasitics.read(tmp_path / "out" / "cell.spice").resistors[0][3] == pytest.approx(30.0)
    garbled = write(tmp_path, "R1 A B ten", name="bad")
    with pytest.raises(SystemExit) as stop:
        parasitics.main([str(garbled), str(tmp_path / "bad_out.spice")])
    assert stop.value.code != 0
    assert not (tmp_path / "bad_out.spice").exists()
