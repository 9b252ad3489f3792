# ---------------------------------------------------------------------------
#  test_nodeset.py : starting guess of the channel benches
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from llampsizer import kit, netlist, ngspice, nodeset

NODESET = Path("netlist/channel.nodeset")
RESTART = Path("netlist/channel.renodeset")
LINES = """\
* Intermediate Transient Solution
.ic v(vdd) = 3.3
.ic v(iref_in) = 0.82
.ic v(tcm) = 3
.ic v(xdut.pa_out) = 1.75
.ic v(xdut.xpa.d1) = 0.57
.ic v(xdut.xpa.xrbp.dt) = 0
"""


def test_only_the_channel_nets_are_kept(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(LINES)
    assert nodeset.read_nodes(path) == {"iref_in": 0.82, "xdut.pa_out": 1.75, "xdut.xpa.d1": 0.57}


@pytest.mark.parametrize("text, says", [
    (None, "no node voltages"),
    (LINES + ".ic v(xdut.xpa.vcp) = 1.5x\n", "not a number"),
    (LINES + "v(xdut.xpa.vcp) 1.5\n", "not a node voltage"),
    (LINES + ".ic v(xdut.xpa.vcp) = nan\n", "at nan V"),
    (".ic v(vdd) = 3.3\n.ic v(tcm) = 3\n", "no net of the channel"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, text, says):
    path = tmp_path / "nodes.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(nodeset.NodesetError, match=says):
        nodeset.read_nodes(path)


def test_each_net_is_a_line_in_the_supply():
    low = {"xdut.xpa.vcp": 1.20, "in": 0.62}
    high = {"xdut.xpa.vcp": 1.50, "in": 0.59}
    lines = nodeset.lines_of(low, high)
    assert lines == [".param ns_xdut_xpa_vcp = {-1.8000 + 1.0000 * supply}",
                     ".nodeset v(xdut.xpa.vcp) = {ns_xdut_xpa_vcp}",
                     ".param ns_in = {0.9200 - 0.1000 * supply}",
                     ".nodeset v(in) = {ns_in}"]
    with pytest.raises(nodeset.NodesetError):
        nodeset.lines_of(low, {"xdut.xpa.vcp": 1.5})


def test_the_restart_sets_every_parameter_from_its_net():
    lines = nodeset.restart_lines(["in", "xdut.xpa.vcp"])
    assert lines == ["save v(in) v(xdut.xpa.vcp)", "option reltol=1e-6", "op", "alterparam ns_in = $&v(in)",
                     "alterparam ns_xdut_xpa_vcp = $&v(xdut.xpa.vcp)", "reset"]


def test_two_nets_of_one_parameter_name_fail():
    with pytest.raises(nodeset.NodesetError, match="same parameter name"):
        nodeset.restart_lines(["xdut.xpa.d1", "xdut.xpa_d1"])


def test_the_committed_restart_names_the_nets_of_the_nodeset():
    nets = re.findall(r"^\.nodeset v\(([^)]+)\)", NODESET.read_text(), re.M)
    restart = RESTART.read_text().splitlines()
    assert nets and [line for line in restart if not line.startswith("*")] == nodeset.restart_lines(nets)


def test_every_bench_with_a_transient_restarts_the_nodeset_before_it():
    checked = set()
    for bench in Path("benches").glob("*.sp"):
        text = bench.read_text()
        if str(NODESET) not in text:
            continue
        control = text[text.index(".control"):]
        first_tran = re.search(r"^\s*tran\b", control, re.M)
        if first_tran:
            assert str(RESTART) in control[:first_tran.start()], bench
            checked.add(bench.name)
    assert {"timewalk.sp", "noise.sp", "cmpdelay.sp"} <= checked


def test_every_bench_with_the_nodeset_sets_its_supply():
    including = [bench for bench in Path("benches").glob("*.sp") if str(NODESET) in bench.read_text()]
    assert {Path("benches/offset.sp"), Path("benches/timewalk.sp")} <= set(including)
    for bench in including:
        assert ".param supply = {vdd}" in bench.read_text(), bench


def test_the_committed_nodeset_lets_newton_start_at_once(tmp_path):
    # the offset bench on the schematic at tt and 3.0 V: no operating point
    # of the run needs gmin stepping
    corner = {c.name: c for c in kit.load_corners()}["tt"]
    deck = netlist.bench_deck(Path("benches/offset.sp"), Path("netlist/channel.spice"), corner, 3.0)
    assert str(NODESET.resolve()) in deck
    result = ngspice.run_batch([ngspice.Run("offset", deck, ("trip_mv", "offset_fc"))], tmp_path, 1)[0]
    result.check()
    log = (result.folder / ngspice.LOG).read_text()
    assert "gmin stepping" not in log
    assert "Nodeset on non-existent node" not in log


def test_a_deck_that_includes_a_missing_file_is_refused(tmp_path):
    corner = {c.name: c for c in kit.load_corners()}["tt"]
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include netlist/no_such.nodeset\n.control\n.endc\n.end\n")
    with pytest.raises(ValueError, match="no_such.nodeset is missing"):
        netlist.bench_deck(deck, Path("netlist/channel.spice"), corner, 3.3)
