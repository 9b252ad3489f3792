# ---------------------------------------------------------------------------
#  test_noise.py : noise contributions at the comparator input
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from llampsizer import kit, noise

SMALL = Path("tests/cases/noise/small_raw.txt")


def test_shares_of_the_small_case():
    # 4 nV and 3 nV over the same band: 16/25 and 9/25, the larger first
    parts = noise.shares(noise.read_raw(SMALL.read_text()))
    assert list(parts) == ["xpa.xm1", "xsh.xr4"]
    assert parts["xpa.xm1"] == pytest.approx(16 / 25)
    assert parts["xsh.xr4"] == pytest.approx(9 / 25)


def test_order_follows_size_not_position():
    vectors = noise.read_raw(SMALL.read_text())
    vectors["onoise_n.xdut.xpa.xm1.nsg13_hv_nmos"], vectors["onoise_n.xdut.xsh.xr4.nr1"] = (
        vectors["onoise_n.xdut.xsh.xr4.nr1"], vectors["onoise_n.xdut.xpa.xm1.nsg13_hv_nmos"])
    assert list(noise.shares(vectors)) == ["xsh.xr4", "xpa.xm1"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("\t3.0e-9", "\tthree", 1),
    lambda text: text.replace("Values:", "Numbers:"),
    lambda text: text.replace("\t3\tonoise_n.xdut.xsh.xr4.nr1\tvoltage-density\n", ""),
])
def test_garbled_raw_fails(change):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(change(SMALL.read_text()))


def test_no_device_or_frequency_fails():
    vectors = noise.read_raw(SMALL.read_text())
    with pytest.raises(noise.NoiseError):
        noise.shares({"frequency": vectors["frequency"]})
    with pytest.raises(noise.NoiseError):
        noise.shares({name: value for name, value in vectors.items() if name != "frequency"})


def test_devices_add_up_to_the_total(tmp_path):
    # the devices' noise powers, summed, against ngspice's own output spectrum
    corner = {c.name: c for c in kit.load_corners()}["tt"]
    enc, parts = noise.run("netlist/channel.spice", corner, 3.0, tmp_path)
    raw = noise.read_raw(next(tmp_path.glob("*/noise.raw")).read_text())
    total = np.trapezoid(raw["onoise_spectrum"] ** 2, raw["frequency"])
    devices = sum(np.trapezoid(density ** 2, raw["frequency"]) for name, density in raw.items()
                  if noise.TOTAL.match(name))
    assert devices == pytest.approx(total, rel=0.01)
    assert sum(parts.values()) == pytest.approx(1.0)
    assert 500 < enc < 3000
