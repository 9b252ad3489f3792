# ---------------------------------------------------------------------------
#  test_timewalk_count.py : the time-walk bench's count of OUT after a hit
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from llampsizer import ngspice

BENCH   = Path("benches/timewalk.sp")
FIRST   = "*  Rises of OUT, and its highest level after the last fall"
LAST    = "*  End of the count"
FIGURES = ("rises", "after", "once", "rising", "edge")
VDDD    = 3.3
HIT_NS  = 10.0
STOP_NS = 410.0


def count_lines():
    """The bench's counting lines, cut from it at their two labels."""
    lines = [line.strip() for line in BENCH.read_text().splitlines()]
    assert lines.count(FIRST) == 1 and lines.count(LAST) == 1
    return lines[lines.index(FIRST) + 1:lines.index(LAST)]


def write_raw(path, time, out, name="v(out)"):
    """An ngspice ASCII raw file of a transient plot holding OUT."""
    lines = ["Title: written waveform", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", "No. Variables: 2", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", f"\t1\t{name}\tvoltage", "Values:"]
    for index, (moment, value) in enumerate(zip(time, out)):
        lines += [f" {index}\t{moment:.17e}", f"\t{value:.17e}"]
    path.write_text("\n".join(lines) + "\n")


def deck(raw):
    return "\n".join(["count on a written waveform", "V1 a 0 1", "R1 a 0 1", ".control",
                      f"set half = {VDDD / 2!r}", f"set low = {VDDD / 10!r}", "op",
                      f"load {raw}", *count_lines(),
                      *(f'echo "{name} = $&{name}"' for name in FIGURES), ".endc", ".end", ""])


def waveform(*corners, rest=0.0046, step=0.5):
    """OUT on a 0.5 ns grid to the end of the window, piecewise linear
    through (ns, V) corners, at rest before the first."""
    time = np.arange(0.0, STOP_NS + step / 2, step)
    points = [(0.0, rest)] + list(corners) + [(STOP_NS, corners[-1][1] if corners else rest)]
    at, level = zip(*points)
    return time * 1e-9, np.interp(time, at, level)


def pulse(rise, fall, edge=0.4):
    return [(rise, 0.0046), (rise + edge, VDDD), (fall, VDDD), (fall + edge, 0.0046)]


def glitch(at, height, width=2.0):
    return [(at, 0.0046), (at + width / 2, height), (at + width, 0.0046)]


def run(tmp_path, cases):
    runs = []
    for name, (time, out, *vector) in cases.items():
        raw = (tmp_path / f"{name}.raw").resolve()
        write_raw(raw, time, out, *vector)
        runs.append(ngspice.Run(name, deck(raw), FIGURES))
    return {result.name: result for result in ngspice.run_batch(runs, tmp_path / "runs", 2)}


# ---------------------------------------------------------------------------
#  One pulse per hit
# ---------------------------------------------------------------------------

CASES = {
    "one_rise":             (waveform(*pulse(40, 60)), 1, 1),
    "two_rises":            (waveform(*pulse(40, 60), *pulse(90, 110)), 2, 0),
    "glitch_over_a_tenth":  (waveform(*pulse(40, 60), *glitch(200, 0.34)), 1, 0),
    "glitch_under_a_tenth": (waveform(*pulse(40, 60), *glitch(200, 0.32)), 1, 1),
    "no_rise":              (waveform((40, 0.2), (60, 0.0046)), 0, 0),
    "rise_never_falls":     (waveform((40, 0.0046), (40.4, VDDD)), 1, 0),
    "high_at_rest":         (waveform((8, VDDD), (8.4, 0.0046), *pulse(40, 60), rest=VDDD), 1, 0),
    "glitch_at_the_end":    (waveform(*pulse(40, 60), *glitch(STOP_NS - 2.0, 0.34)), 1, 0),
    "rising_at_the_end":    (waveform(*pulse(40, 60), (STOP_NS - 1.0, 0.0046), (STOP_NS, 0.34)), 1, 0),
    "slow_fall":            (waveform(*pulse(40, 60, edge=10.0)), 1, 1),
    "fall_stalls_at_0v5":   (waveform(*pulse(40, 60)[:3], (60.4, 0.5)), 1, 0),
    # the greatest level after the fall, in both orders
    "low_then_high_glitch": (waveform(*pulse(40, 60), *glitch(150, 0.20), *glitch(250, 0.34)), 1, 0),
    "high_then_low_glitch": (waveform(*pulse(40, 60), *glitch(150, 0.34), *glitch(250, 0.20)), 1, 0),
    "both_glitches_under":  (waveform(*pulse(40, 60), *glitch(150, 0.20), *glitch(250, 0.32)), 1, 1),
    "under_then_lower":     (waveform(*pulse(40, 60), *glitch(150, 0.32), *glitch(250, 0.20)), 1, 1),
}


@pytest.fixture(scope="module")
def counted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("count")
    return run(folder, {name: case[0] for name, case in CASES.items()})


@pytest.mark.parametrize("name", CASES)
def test_the_count_of_each_written_hit(counted, name):
    _, rises, once = CASES[name]
    figures = counted[name].check().figures
    assert (figures["rises"], figures["once"]) == (rises, once)


def test_the_highest_level_after_the_last_fall_is_read(counted):
    for name in ("low_then_high_glitch", "high_then_low_glitch"):
        assert counted[name].check().figures["after"] == pytest.approx(0.34, abs=1e-9)
    for name in ("both_glitches_under", "under_then_lower"):
        assert counted[name].check().figures["after"] == pytest.approx(0.32, abs=1e-9)


def test_the_first_rise_is_timed_between_points(tmp_path):
    # a linear edge from 40.1 ns to 41.1 ns crosses half VDDD at 40.6 ns,
    # between the points at 40.5 ns and 41.0 ns
    case = waveform((40.1, 0.0), (41.1, VDDD), (60.0, VDDD), (60.4, 0.0), rest=0.0)
    figures = run(tmp_path, {"timed": case})["timed"].check().figures
    assert figures["edge"] == pytest.approx(40.6e-9, abs=1e-15)
    assert figures["rising"] == 1


def test_out_high_at_rest_is_no_rising_hit(counted):
    assert counted["high_at_rest"].check().figures["rising"] == 0
    assert counted["one_rise"].check().figures["rising"] == 1


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    time, out = waveform(*pulse(40, 60))
    raw = (tmp_path / "garbled.raw").resolve()
    write_raw(raw, time, out)
    text = raw.read_text().splitlines()
    text[-5] = "\tnot-a-number"
    raw.write_text("\n".join(text) + "\n")
    runs = [ngspice.Run("garbled", deck(raw), FIGURES)]
    missing = (tmp_path / "missing.raw").resolve()
    write_raw(missing, time, out, name="v(other)")
    runs.append(ngspice.Run("missing", deck(missing), FIGURES))
    runs.append(ngspice.Run("no_file", deck((tmp_path / "absent.raw").resolve()), FIGURES))
    for result in ngspice.run_batch(runs, tmp_path / "runs", 2):
        assert not result.ok, result.name
