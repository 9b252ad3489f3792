# ---------------------------------------------------------------------------
#  test_timewalk_search.py : the time-walk bench's threshold search
# ---------------------------------------------------------------------------
# The bench's own control block runs on a stand-in channel whose firing
# threshold is known exactly (tests/cases/timewalk/standin.spice), with the
# overdrive planted inside the first bracket, just past each of its ends,
# and inside and just past each end of the widened bracket.

import re
from pathlib import Path

import pytest

from llampsizer import kit, netlist, ngspice

BENCH    = Path("benches/timewalk.sp")
STANDIN  = Path("tests/cases/timewalk/standin.spice")
FIGURES  = ("threshold_mv", "walk_ns", "rising_on_hit", "quiet_at_zero", "fires_at_3p5",
            "follower_gain", "single_pulse", "no_chatter", "ramp_edges")
GAIN_MV  = 70.0
FOLLOWER = 0.83
OFFSET   = 1.0


def deck_text():
    # the stand-in has none of the channel's nets, so the nodeset goes and
    # its restart keeps only the operating point and the reset
    text = BENCH.read_text()
    for line, instead in ((".include netlist/channel.nodeset\n", ""),
                          (".include netlist/channel.renodeset\n", "save v(out)\nop\nreset\n")):
        assert text.count(line) == 1
        text = text.replace(line, instead)
    return text


def search(tmp_path, name, overdrive_mv, standin=None, kick=0.0, figures=FIGURES):
    channel = (standin or STANDIN.read_text())
    channel, found = re.subn(r"od = [-0-9.e]+", f"od = {overdrive_mv * 1e-3:.6g}", channel)
    assert found == 1
    channel, found = re.subn(r"kick = [-0-9.e]+", f"kick = {kick:.6g}", channel)
    assert found == 1
    (tmp_path / "standin.spice").write_text(channel)
    (tmp_path / "timewalk.sp").write_text(deck_text())
    corner = {c.name: c for c in kit.load_corners()}["tt"]
    text = netlist.bench_deck(tmp_path / "timewalk.sp", tmp_path / "standin.spice", corner, 3.3)
    return ngspice.run_batch([ngspice.Run(name, text, figures)], tmp_path / "runs", 1)[0]


def expected_mv(overdrive_mv):
    trip = OFFSET / FOLLOWER
    return trip + (GAIN_MV - overdrive_mv) / FOLLOWER


@pytest.mark.parametrize("overdrive", [14.0, 5.5, 22.5, 34.0, -3.0],
                         ids=["first_bracket", "past_its_low_end", "past_its_high_end",
                              "inside_the_widened_low_end", "inside_the_widened_high_end"])
def test_the_threshold_is_found_within_the_last_halving(tmp_path, overdrive):
    result = search(tmp_path, "found", overdrive).check()
    threshold = result.figures["threshold_mv"]
    # lo fires and the last bracket is at most 0.3 mV wide; the transient
    # reads the stand-in's step 0.04 % high (70.028 mV), which moves the
    # threshold up by 0.03 mV
    assert expected_mv(overdrive) - 0.35 <= threshold <= expected_mv(overdrive) + 0.05
    assert result.figures["follower_gain"] == pytest.approx(FOLLOWER, rel=1e-3)
    assert (result.figures["rising_on_hit"], result.figures["quiet_at_zero"],
            result.figures["fires_at_3p5"]) == (1, 1, 1)
    assert result.figures["walk_ns"] >= 0
    # the ramp reaches 30 mV under the trip, so the widened low end's
    # overdrive never fires it
    fires = overdrive / FOLLOWER < 30.0
    assert result.figures["single_pulse"] == 1
    assert (result.figures["no_chatter"], result.figures["ramp_edges"]) == ((1, 2) if fires else (0, 0))


RAMP = ("ramp_fire_mv", "ramp_release_mv", "no_chatter", "ramp_edges", "single_pulse",
        "hit1p2_rises", "hit2_rises", "hit3p5_rises", "hit10_rises", "hit10_after_v")


def test_the_ramp_fires_and_releases_at_the_planted_overdrive(tmp_path):
    # without charge the stand-in fires and releases od / A_f under the trip;
    # its 1 ns output lag and the 2 ns step limit read each edge up to 0.15 mV
    # late on a ramp of 0.03 mV/ns, the firing lower and the release higher
    result = search(tmp_path, "ramp", 14.0, figures=RAMP).check()
    planted = -14.0 / FOLLOWER
    assert -0.15 < result.figures["ramp_fire_mv"] - planted <= 0
    assert 0 <= result.figures["ramp_release_mv"] - planted < 0.15
    assert all(result.figures[f"hit{charge}_rises"] == 1 for charge in ("1p2", "2", "3p5", "10"))
    assert result.figures["hit10_after_v"] < 0.33


def test_a_chattering_channel_stops_at_the_third_edge(tmp_path):
    # 33 mV of kick from OUT, more than the ramp's overdrive when it fires
    figures = ("ramp_fire_mv", "ramp_release_mv", "no_chatter", "ramp_edges", "single_pulse",
               "walk_ns")
    result = search(tmp_path, "chatter", 14.0, kick=0.01, figures=figures).check()
    assert (result.figures["no_chatter"], result.figures["ramp_edges"]) == (0, 3)
    assert result.figures["single_pulse"] == 0
    # the release comes right after the fire, on the way down
    assert result.figures["ramp_fire_mv"] > result.figures["ramp_release_mv"]


@pytest.mark.parametrize("overdrive", [36.0, -4.0], ids=["past_the_low_end", "past_the_high_end"])
def test_a_threshold_past_the_widened_bracket_fails(tmp_path, overdrive):
    result = search(tmp_path, "unbracketed", overdrive)
    assert not result.ok
    log = (result.folder / ngspice.LOG).read_text()
    assert "did not bracket the firing threshold" in log


@pytest.mark.parametrize("change", [("cmp_n VSS", "cmp_m VSS"), ("Bcmp  sw  VSS v = ", "Bcmp  sw  VSS v = 3.3 - ")],
                         ids=["missing_comparator_net", "out_resting_high"])
def test_a_missing_or_garbled_channel_fails(tmp_path, change):
    channel = STANDIN.read_text()
    assert channel.count(change[0]) == 1
    result = search(tmp_path, "broken", 14.0, channel.replace(*change))
    assert not result.ok
