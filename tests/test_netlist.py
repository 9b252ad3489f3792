# ---------------------------------------------------------------------------
#  test_netlist.py : sizes, rendering and bench decks
# ---------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from llampsizer import channel, kit, netlist

SIZES = Path("design/channel.toml")
INSTANCE = re.compile(r"^X(\S+)\s+(.*)$")


def instances(text):
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            found[match[1]] = match[2]
    return found


def parameters(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


# ---------------------------------------------------------------------------
#  Rendering
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("block", ["preamp", "shaper"])
def test_every_size_is_in_the_netlist(block):
    sizes = tomllib.loads(SIZES.read_text())[block]
    found = instances(netlist.render_block(channel.load(SIZES, block)))

    for name, entry in sizes["mos"].items():
        values = parameters(found[name])
        copies = int(values.get("m", 1))
        assert copies == entry.get("m", 1), name
        assert float(values["w"].rstrip("u")) * copies == pytest.approx(entry["w"]), name
        assert float(values["l"].rstrip("u")) == entry["l"], name
        assert int(values["ng"]) * copies == entry["ng"], name
        assert channel.MODELS[entry["type"]] in found[name], name
    for kind in ("cap", "res"):
        for name, entry in sizes.get(kind, {}).items():
            values = parameters(found[name])
            assert float(values["w"].rstrip("u")) == entry["w"], name
            assert float(values["l"].rstrip("u")) == entry["l"], name

    expected = set(sizes["mos"]) | set(sizes.get("cap", {})) | set(sizes.get("res", {}))
    assert set(found) == expected


@pytest.mark.parametrize("block", ["preamp", "shaper"])
def test_committed_netlist_is_current(block):
    rendered = netlist.render_block(channel.load(SIZES, block))
    assert Path(f"netlist/{block}.spice").read_text() == rendered


def test_no_multiplier_on_own_subcircuits():
    for path in Path("netlist").glob("*.spice"):
        for line in path.read_text().splitlines():
            if line.startswith("X") and not re.search(r"sg13_hv_|cap_cmim|rppd|rhigh", line):
                assert not re.search(r"\bm\s*=", line), f"{path}: {line}"


# ---------------------------------------------------------------------------
#  Size checks
# ---------------------------------------------------------------------------

def write_sizes(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("kind, length, good", [
    ("nmos", 0.45, True), ("nmos", 0.44, False),
    ("pmos", 0.40, True), ("pmos", 0.39, False),
])
def test_minimum_length(tmp_path, kind, length, good):
    path = write_sizes(tmp_path, f'[preamp.mos.MX]\ntype = "{kind}"\nw = 2.0\nl = {length}\nng = 1\n')
    if good:
        assert channel.load(path).mos["MX"].l == length
    else:
        with pytest.raises(channel.SizeError, match="minimum"):
            channel.load(path)


@pytest.mark.parametrize("text, message", [
    ('[preamp.mos.MX]\ntype = "nmos"\nw = 2.0\nng = 1\n', "needs"),
    ('[preamp.mos.MX]\ntype = "nfet"\nw = 2.0\nl = 1.0\nng = 1\n', "neither"),
    ('[preamp.mos.MX]\ntype = "nmos"\nw = "wide"\nl = 1.0\nng = 1\n', "needs"),
    ('[preamp.cap.CX]\nw = 2.395\nl = 5.0\n', "least drawable 2.4 um"),
    ('[comparator]\n', "no block"),
    ('[preamp.mos.MX]\ntype = "nmos"\nw = 2.0\nl = 1.0\nng = 3\nm = 2\n', "split"),
    ('[preamp.res.RX]\nw = 0.495\nl = 5.0\n', "minimum 0.5"),
])
def test_bad_sizes_fail(tmp_path, text, message):
    with pytest.raises(channel.SizeError, match=message):
        channel.load(write_sizes(tmp_path, text))


def test_garbled_and_missing_sizes_fail(tmp_path):
    with pytest.raises(channel.SizeError, match="not TOML"):
        channel.load(write_sizes(tmp_path, "[preamp.mos.M1\n"))
    with pytest.raises(channel.SizeError, match="No such file"):
        channel.load(tmp_path / "none.toml")


# ---------------------------------------------------------------------------
#  Bench decks
# ---------------------------------------------------------------------------

def test_bench_deck_sets_corner_and_supply(tmp_path):
    corner = {c.name: c for c in kit.load_corners()}["ss_hot"]
    deck = netlist.bench_deck(Path("benches/preamp.sp"), Path("netlist/preamp.spice"), corner, 3.0)
    lines = deck.splitlines()

    assert lines[0] == Path("benches/preamp.sp").read_text().splitlines()[0]
    assert ".lib cornerMOShv.lib mos_ss" in lines
    assert ".lib cornerRES.lib res_wcs" in lines
    assert ".lib cornerCAP.lib cap_wcs" in lines
    assert ".temp 60" in lines
    assert "Vdd   VDD 0 3" in lines
    assert "{vdd}" not in deck.split(".control")[0]
