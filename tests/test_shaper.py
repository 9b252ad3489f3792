# ---------------------------------------------------------------------------
#  test_shaper.py : shaper operating point and signal sense
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from llampsizer import headroom, kit, netlist, ngspice

CHANNEL = "netlist/channel.spice"


# ---------------------------------------------------------------------------
#  Rails
# ---------------------------------------------------------------------------

def test_rail_edges_both_sides():
    assert headroom.rail_faults({"a": 0.200, "b": 2.800}, 3.0) == []
    assert len(headroom.rail_faults({"a": 0.199}, 3.0)) == 1
    assert len(headroom.rail_faults({"b": 2.801}, 3.0)) == 1
    assert len(headroom.rail_faults({"c": float("nan")}, 3.0)) == 1


@pytest.mark.parametrize("text", ["nothing\n", "node_a = 1.0\nnode_a = 1.1\n", "node_a = x\n"])
def test_bad_node_logs_fail(text):
    with pytest.raises(ValueError):
        headroom.read_nodes(text)


def test_channel_parts_find_both_blocks():
    parts, nets = headroom.channel_parts(Path(CHANNEL).read_text())
    assert "xpa.xm1" in parts and "xsh.xm8" in parts
    assert "xsh.xmcf" not in parts and "xsh.xms0" not in parts
    assert "xsh.out1" in nets and "xsh.in" not in nets


# ---------------------------------------------------------------------------
#  Design review R2: operating point at every corner and slow and cold
# ---------------------------------------------------------------------------

def cases():
    found = [(corner, vdd) for corner in kit.load_corners() for vdd in (3.0, 3.3)]
    # slow and cold crossing, where the follower threshold is highest
    found.append((kit.Corner("ss_cold", "ss", 3.0, -30.0, "wcs", "wcs"), 3.0))
    return found


def test_every_transistor_saturated_and_no_node_near_a_rail(tmp_path):
    table = headroom.run_channel(CHANNEL, tmp_path, 2, cases())
    assert len(table) == 11
    for (corner, vdd), (values, nodes) in table.items():
        assert headroom.faults(values) == [], (corner, vdd)
        assert headroom.rail_faults(nodes, vdd) == [], (corner, vdd)


# ---------------------------------------------------------------------------
#  Design review R2: sense of the pulse at the comparator input
# ---------------------------------------------------------------------------

def test_charge_drives_the_m12_side_up_and_the_m13_side_down(tmp_path):
    deck = Path("benches/response.sp").read_text().replace(
        'echo "power_mw = $&power_mw"',
        'echo "power_mw = $&power_mw"\n'
        "meas tran p_rest avg v(xdut.cmp_p) from=10n to=19n\n"
        "meas tran p_top max v(xdut.cmp_p) from=20n to=100n\n"
        "meas tran n_rest avg v(xdut.cmp_n) from=10n to=19n\n"
        "meas tran n_low min v(xdut.cmp_n) from=20n to=100n\n"
        "let p_move = p_top - p_rest\nlet n_move = n_low - n_rest\n"
        'echo "p_move = $&p_move"\necho "n_move = $&n_move"')
    path = tmp_path / "sense.sp"
    path.write_text(deck)
    corner = {c.name: c for c in kit.load_corners()}["tt"]
    text = netlist.bench_deck(path, Path(CHANNEL), corner, 3.3)
    result = ngspice.run_batch([ngspice.Run("sense", text, ("p_move", "n_move"))], tmp_path, 1)[0]
    result.check()
    # 3.5 fC at about 60 mV/fC splits into about +0.1 V and -0.1 V
    assert result.figures["p_move"] > 0.05
    assert result.figures["n_move"] < -0.05
