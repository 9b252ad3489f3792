# ---------------------------------------------------------------------------
#  test_comparator.py : offset and time-walk benches against second runs
# ---------------------------------------------------------------------------
# Design review R3: the offset bench is compared at one point with a hand
# calculation from its own sweep, and its AC gain with the transient gain of
# the response bench; the time-walk bench's threshold is compared with a
# threshold found by bisection on the input charge. All at tt and 3.3 V on
# the schematic.

import math
import re
from pathlib import Path

import numpy as np
import pytest

from llampsizer import kit, netlist, ngspice

CHANNEL = Path("netlist/channel.spice")


def corner(name="tt"):
    return {c.name: c for c in kit.load_corners()}[name]


def run(tmp_path, name, text, figures):
    result = ngspice.run_batch([ngspice.Run(name, text, figures)], tmp_path, 1)[0]
    result.check()
    return result


def offset_run(tmp_path, name, subcircuits=CHANNEL):
    deck = Path("benches/offset.sp").read_text()
    # both sweeps themselves, for the hand calculation
    for line, written in (('echo "follower_gain = $&follower_gain"', "offset_coarse.txt v(out) diff"),
                          ('echo "trip_mv = $&trip_mv"', "offset_fine.txt v(out)")):
        assert deck.count(line) == 1
        deck = deck.replace(line, f"{line}\nwrdata {written}")
    path = tmp_path / f"{name}.sp"
    path.write_text(deck)
    text = netlist.bench_deck(path, subcircuits, corner(), 3.3)
    result = run(tmp_path, name, text, ("trip_mv", "follower_gain", "ac_gain_mv_fc", "offset_fc"))
    return result, result.figures


# ---------------------------------------------------------------------------
#  Offset: hand calculation from the sweep's own numbers
# ---------------------------------------------------------------------------

def test_offset_by_hand_from_the_sweep(tmp_path):
    result, values = offset_run(tmp_path, "offset_hand")
    # wrdata repeats the sweep variable before each vector
    coarse = np.loadtxt(result.folder / "offset_coarse.txt")
    fine = np.loadtxt(result.folder / "offset_fine.txt")
    half = 3.3 / 2
    # both sweeps run from the quiet side, so the threshold falls
    for data, step in ((coarse, -4e-3), (fine, -0.2e-3)):
        assert np.allclose(np.diff(data[:, 0]), step)
    # one rise in each sweep, the fine one inside the coarse step that holds it
    trips = []
    for data in (coarse, fine):
        dth, out = data[:, 0], data[:, 1]
        rises = np.nonzero((out[:-1] < half) & (out[1:] >= half))[0]
        assert len(rises) == 1
        k = rises[0]
        trips.append(dth[k] + (half - out[k]) * (dth[k + 1] - dth[k]) / (out[k + 1] - out[k]))
    assert fine[-1, 0] <= trips[0] <= fine[0, 0]
    trip = trips[1]
    dth, diff = coarse[:, 0], coarse[:, 3]
    assert dth[0] == pytest.approx(0.06) and dth[-1] == pytest.approx(-0.06)
    # the follower gain between -40 mV and 40 mV, inside the wider sweep
    low, high = int(np.argmin(abs(dth + 0.04))), int(np.argmin(abs(dth - 0.04)))
    assert dth[low] == pytest.approx(-0.04) and dth[high] == pytest.approx(0.04)
    gain_f = -(diff[high] - diff[low]) / (dth[high] - dth[low])
    assert result.figures["trip_mv"] == pytest.approx(trip * 1e3, abs=0.01)
    assert result.figures["follower_gain"] == pytest.approx(gain_f, rel=1e-4)
    # the charge at which a channel with zero threshold fires
    by_hand = -gain_f * trip * 1e3 / values["ac_gain_mv_fc"]
    assert values["offset_fc"] == pytest.approx(by_hand, rel=1e-3)


def test_a_planted_input_offset_moves_the_trip_by_its_size_and_sense(tmp_path):
    # 2 mV in series with the comparator's INP: the comparator sees its M12
    # side 2 mV higher, fires 2 mV earlier, and the channel's threshold in
    # charge falls by 2 mV over the gain
    text = CHANNEL.read_text()
    planted = text.replace("XCMP CMP_P   CMP_N", "VPLANT CMP_P CMP_PX dc -2m\nXCMP CMP_PX  CMP_N")
    assert planted != text
    path = tmp_path / "planted.spice"
    path.write_text(planted)
    _, clean = offset_run(tmp_path, "offset_clean")
    _, moved = offset_run(tmp_path, "offset_planted", path)
    expected = -2.0 / clean["ac_gain_mv_fc"]
    assert moved["offset_fc"] - clean["offset_fc"] == pytest.approx(expected, rel=0.05)


def long_offset_run(tmp_path, name, subcircuits=CHANNEL):
    text = netlist.bench_deck(Path("benches/long/offset.sp"), subcircuits, corner(), 3.3)
    result = run(tmp_path, name, text, ("trip_mv", "follower_gain"))
    return result.figures


def planted_trip(tmp_path, target_mv, nominal=None):
    """The channel with a source in series with INP that puts the trip at
    the pins at target_mv, from the long form's nominal trip and A_f; the
    source moves the trip at the pins by -V / A_f."""
    nominal = nominal or long_offset_run(tmp_path, "long_nominal")
    planted_mv = -(target_mv - nominal["trip_mv"]) * nominal["follower_gain"]
    text = CHANNEL.read_text()
    planted = text.replace("XCMP CMP_P   CMP_N", f"VPLANT CMP_P CMP_PX dc {planted_mv:.6f}m\nXCMP CMP_PX  CMP_N")
    assert planted != text
    path = tmp_path / f"planted_{target_mv:g}.spice"
    path.write_text(planted)
    return path


@pytest.mark.parametrize("past", [0.05, -0.05], ids=["above", "below"])
def test_a_trip_just_past_a_coarse_step_reads_as_in_the_long_form(tmp_path, past):
    # ngspice 45 misreads a crossing in the first interval of a .dc sweep, so
    # the short form's fine sweep starts one point beyond the coarse step on
    # either side; a trip planted 0.05 mV either side of a coarse point must
    # read as the long form reads it
    nominal = long_offset_run(tmp_path, "long_nominal")
    grid = -40 + 4 * math.floor((nominal["trip_mv"] + 40) / 4)
    path = planted_trip(tmp_path, grid + past, nominal)
    long_form = long_offset_run(tmp_path, "long_planted", path)
    assert grid - 0.2 < long_form["trip_mv"] < grid + 0.2
    assert (long_form["trip_mv"] > grid) == (past > 0)
    short, _ = offset_run(tmp_path, "short_planted", path)
    assert short.figures["trip_mv"] == pytest.approx(long_form["trip_mv"], abs=0.005)


# The coarse sweep spans 60 mV either way from the quiet side. meas misreads
# a crossing in its first interval, 60 mV to 56 mV, and the fine sweep then
# misses the trip, so a trip is found from -60 mV to 56 mV and one outside
# fails the run.

@pytest.mark.parametrize("target", [55.0, -59.5])
def test_a_trip_inside_the_coarse_sweep_is_found(tmp_path, target):
    path = planted_trip(tmp_path, target)
    short, _ = offset_run(tmp_path, "short_inside", path)
    assert short.figures["trip_mv"] == pytest.approx(target, abs=0.3)


@pytest.mark.parametrize("target", [57.0, 61.0, -61.0])
def test_a_trip_past_the_coarse_sweep_fails(tmp_path, target):
    path = planted_trip(tmp_path, target)
    deck = netlist.bench_deck(Path("benches/offset.sp"), path, corner(), 3.3)
    result = ngspice.run_batch([ngspice.Run("beyond", deck, ("trip_mv", "offset_fc"))],
                               tmp_path, 1)[0]
    assert not result.ok
    assert "offset_fc" not in result.figures


# ---------------------------------------------------------------------------
#  Offset: AC pulse gain against the transient gain of the response bench
# ---------------------------------------------------------------------------

def test_ac_gain_matches_the_transient_gain(tmp_path):
    _, values = offset_run(tmp_path, "offset_gain")
    text = netlist.bench_deck(Path("benches/response.sp"), CHANNEL, corner(), 3.3)
    response = run(tmp_path, "response", text, ("gain_mv_fc", "peaking_ns", "power_mw"))
    assert values["ac_gain_mv_fc"] == pytest.approx(response.figures["gain_mv_fc"], rel=0.02)


# ---------------------------------------------------------------------------
#  Time walk: the searched threshold against a bisection on the charge
# ---------------------------------------------------------------------------

CHARGE_SEARCH = """\
.control
set num_threads=1
set lo = 0.7
set hi = 1.3
foreach halving 1 2 3 4 5 6 7 8 9 10
  let mid_v = ($lo + $hi) / 2
  set mid = "$&mid_v"
  let amp = $mid * 1e-6
  alter @iq[pulse] = [ 0 $&amp 20n 0.1n 0.1n 0.9n 1 ]
  tran 0.05n 120n 0 0.25n
  meas tran orest avg v(out) from=10n to=19n
  meas tran omax  max v(out) from=20n to=120n
  let fired = (orest lt 0.33) and (omax gt 1.65)
  if fired = 1
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let fire_fc = ($lo + $hi) / 2
echo "fire_fc = $&fire_fc"
.endc
.end
"""


def test_walk_threshold_matches_a_charge_bisection(tmp_path):
    text = netlist.bench_deck(Path("benches/timewalk.sp"), CHANNEL, corner(), 3.3)
    walk = run(tmp_path, "timewalk", text, ("threshold_mv", "walk_ns", "rising_on_hit",
                                            "quiet_at_zero", "fires_at_3p5", "follower_gain"))
    # every operating point starts from the nodeset or from its restart
    assert "gmin stepping" not in (walk.folder / ngspice.LOG).read_text()
    threshold = walk.figures["threshold_mv"] * 1e-3
    deck = Path("benches/timewalk.sp").read_text()
    deck = deck[:deck.index("\n.control\n") + 1] + CHARGE_SEARCH
    deck, found = re.subn(r"^Vdth  VTH_P VTH_N 0$", f"Vdth  VTH_P VTH_N {threshold:.6g}", deck,
                          flags=re.M)
    assert found == 1
    path = tmp_path / "charge.sp"
    path.write_text(deck)
    search = run(tmp_path, "charge", netlist.bench_deck(path, CHANNEL, corner(), 3.3), ("fire_fc",))
    # the charge that just fires at the walk bench's threshold is 1 fC; a
    # bench that set the 1 fC amplitude as the pin threshold would find
    # about A_f = 0.83 fC here
    assert search.figures["fire_fc"] == pytest.approx(1.0, abs=0.02)
    assert 0 < walk.figures["walk_ns"] < 16
